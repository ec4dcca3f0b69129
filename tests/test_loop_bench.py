import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from loop import FIT_SPAN, configured_corners, parameters_near_lock, table_presets  # noqa: E402
from tapro import model_parameters, presets  # noqa: E402

OSCILLATOR = {"centre": 0.66, "gain": 350e6, "curvature": -40e6, "lag": 3.2e-9}


def near_lock_file(settled=0.664, measured=599.97e6, band=3):
    typical = model_parameters.typical()
    return typical, parameters_near_lock(typical, typical, band, settled, measured, 351e6, OSCILLATOR)


def test_the_chosen_band_passes_through_the_transistor_point_with_the_fitted_gain():
    typical, values = near_lock_file()
    model_parameters.check(values)
    assert list(model_parameters.ring_grid(values)) == pytest.approx([0, 0.3, 0.604, 0.664, 0.724, 0.9, 1.2])
    assert model_parameters.band_hz(values, 3, 0.664) == pytest.approx(599.97e6)
    slope = (model_parameters.band_hz(values, 3, 0.664 + FIT_SPAN) - model_parameters.band_hz(values, 3, 0.664 - FIT_SPAN))
    assert slope / (2 * FIT_SPAN) == pytest.approx(351e6)
    assert model_parameters.band_hz(values, 3, 0.664 + FIT_SPAN) == pytest.approx(599.97e6 + 351e6 * 0.06 - 40e6 * 0.0036)
    assert values["tuning_tau_s"] == 3.2e-9


def test_the_other_bands_and_the_unread_entries_keep_their_curves_and_typical_values():
    typical, values = near_lock_file()
    for band in (0, 2, 4, 7):
        for volts in (0.0, 0.3, 0.604, 0.664, 0.9, 1.2):
            assert model_parameters.band_hz(values, band, volts) == pytest.approx(
                model_parameters.band_hz(typical, band, volts))
    for name in ("tap_v_1", "tap_vctrl_tau_s", "fb_duty_0", "ring_start_s"):
        assert values[name] == typical[name]


def test_the_other_bands_are_typical_where_only_the_chosen_band_was_measured():
    typical = model_parameters.typical()
    measured = {name: value for name, value in typical.items() if not name.startswith("ring_hz_")}
    measured |= {f"ring_hz_5_{k}": 1.1 * typical[f"ring_hz_5_{k}"] for k in range(model_parameters.RING_POINTS)}
    values = parameters_near_lock(measured, typical, 5, 0.664, 599.97e6, 351e6, OSCILLATOR)
    model_parameters.check(values)
    for band in (0, 4, 6, 7):
        assert model_parameters.band_hz(values, band, 0.9) == pytest.approx(model_parameters.band_hz(typical, band, 0.9))
    assert model_parameters.band_hz(values, 5, 0.9) == pytest.approx(1.1 * model_parameters.band_hz(typical, 5, 0.9))
    with pytest.raises(KeyError):
        parameters_near_lock(measured, typical, 3, 0.664, 599.97e6, 351e6, OSCILLATOR)


def test_presets_come_from_the_chosen_band_alone():
    # 500 MHz + 200 MHz/V in band 2, so 600 MHz at 0.5 V
    values = {"avdd_v": 1.2, **{f"ring_v_{k}": share * 1.2 for k, share in enumerate(model_parameters.RING_SHARES)}}
    values |= {f"ring_hz_2_{k}": 500e6 + 200e6 * share * 1.2 for k, share in enumerate(model_parameters.RING_SHARES)}
    trim, difference, estimate = table_presets(values, 2)
    assert estimate == pytest.approx(0.5)
    assert difference == presets.count_difference(560e6, 680e6, 12)
    assert trim == presets.trim_code(difference)
    with pytest.raises(KeyError):
        table_presets(values, 3)


def test_a_lock_voltage_next_to_a_tap_fails():
    with pytest.raises(ValueError):
        near_lock_file(settled=0.33)
    with pytest.raises(ValueError):
        near_lock_file(settled=0.86)


def test_corners_compared_with_the_model_need_the_pair():
    assert configured_corners(["--pair", "tt,ss", "--compare", "tt"]) == (["tt", "ss"], ["tt"])
    assert configured_corners(["--compare", "none", "--pair", "ff"]) == (["ff"], [])
    for arguments in (["--pair", "tt", "--compare", "ss"], ["--pair", "tt"], ["--pair", "tt", "--other", "tt"]):
        with pytest.raises(SystemExit):
            configured_corners(arguments)


def test_the_pump_keeps_its_measured_codes_and_takes_the_others_typical():
    typical = model_parameters.typical()
    measured = {name: value for name, value in typical.items()
                if not name.startswith(("icp_a_", "static_vctrl_", "static_zero_", "assist_ratio"))}
    measured |= {"icp_a_3": 2 * typical["icp_a_3"], "icp_a_6": 3 * typical["icp_a_6"]}
    values = parameters_near_lock(typical, measured, 3, 0.664, 599.97e6, 351e6, OSCILLATOR)
    model_parameters.check(values)
    assert (values["icp_a_3"], values["icp_a_6"]) == (2 * typical["icp_a_3"], 3 * typical["icp_a_6"])
    assert values["icp_a_5"] == typical["icp_a_5"] and values["assist_ratio"] == typical["assist_ratio"]
    assert values["static_vctrl_off_a_5_14"] == typical["static_vctrl_off_a_5_14"]
