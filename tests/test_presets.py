import pytest

from tapro.presets import count_difference, device_count, fb_count, trim_code


def test_fb_count_over_128_cycles():
    # 600 MHz at N = 12 is 50 MHz of fb, exactly one count per reference cycle
    assert fb_count(600e6, 12) == 128
    assert fb_count(599e6, 12) == 127
    assert fb_count(400e6, 8) == 128
    with pytest.raises(ValueError):
        fb_count(0, 12)


def test_count_difference_of_the_centre_oscillator():
    # Kvco = 360 MHz/V across the 0.6 V between the taps is 216 MHz
    assert count_difference(492e6, 708e6, 12) == 151 - 104
    assert count_difference(708e6, 492e6, 12) == -(151 - 104)


def test_trim_code_follows_the_count():
    assert trim_code(46) == 4
    assert trim_code(48) == 3
    # a slow oscillator gets more pump current, a fast one less, at the ends of the range
    assert trim_code(30) == 7
    assert trim_code(80) == 0
    assert trim_code(62) == 1
    with pytest.raises(ValueError):
        trim_code(0)
    with pytest.raises(ValueError):
        trim_code(-5)


NETLIST = """
.subckt leaf a b
XM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
XM2 a b 1 1 sg13_lv_pmos w=1u l=0.13u
XR1 a b 0 rppd w=0.5u l=5u
.ends
.subckt top a b
x1 a b leaf
x2 a b leaf
XC1 a 0 cap_cmim w=5u l=5u
C1 a 0 5f
.ends
"""


def test_device_count_expands_our_own_subcircuits():
    assert device_count(NETLIST, "leaf") == 3
    assert device_count(NETLIST, "top") == 7
    with pytest.raises(ValueError):
        device_count(NETLIST, "absent")
    with pytest.raises(ValueError):
        device_count(".subckt loop a\nx1 a loop\n.ends\n", "loop")
