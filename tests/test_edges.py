import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tapro.edges import deviation, peak_to_peak, supply_gain, window
from tapro.waves import WaveformError, crossings

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def modulated_clock(frequency, amplitude, tone, stop, step=2e-12, rise=60e-12, offset=0.0):
    """A 1.2 V clock whose edges move by amplitude * cos(2 pi tone t), sampled every step."""
    time = np.arange(0, stop, step)
    # phase in cycles, so the edge of cycle n sits at n/f + amplitude cos(2 pi tone t)
    cycles = frequency * (time - amplitude * np.cos(2 * np.pi * tone * time)) + offset
    fraction = np.mod(cycles, 1.0)
    slope = rise * frequency
    value = np.clip(fraction / slope, 0, 1) - np.clip((fraction - 0.5) / slope, 0, 1)
    return time, 1.2 * value


def test_known_phase_modulation_gives_its_peak_to_peak():
    time, value = modulated_clock(600e6, 5e-12, 100e6, 100e-9)
    rises = crossings(time, value, 0.6, "rise", 0.1)
    edges = window(rises, 10e-9, 10e-9, 8)
    # the least-squares line takes a little of the tone's slope, so 10 ps reads about 10.5 ps
    assert peak_to_peak(edges) == pytest.approx(10.5e-12, abs=0.3e-12)
    in_phase, quadrature = supply_gain(edges, 100e6, 0.01)
    # 5 ps at 100 MHz on a 600 MHz clock is a frequency swing of 1.885 MHz for 10 mV
    assert in_phase == pytest.approx(188.5e6, rel=0.03)
    assert abs(quadrature) < 0.05 * in_phase


def test_sign_of_the_supply_term_follows_the_edges():
    time, value = modulated_clock(600e6, -4e-12, 100e6, 100e-9)
    rises = crossings(time, value, 0.6, "rise", 0.1)
    in_phase, _ = supply_gain(window(rises, 10e-9, 10e-9, 8), 100e6, 0.01)
    assert in_phase == pytest.approx(-150.8e6, rel=0.03)


def test_falling_edges_are_not_taken_for_rising_ones():
    # the high time changes with the modulation, so the falling edges carry a different deviation
    time = np.arange(0, 100e-9, 2e-12)
    shift = 5e-12 * np.cos(2 * np.pi * 100e6 * time)
    fraction = np.mod(600e6 * (time - shift), 1.0)
    fall = 0.5 + 600e6 * 3 * shift
    value = 1.2 * (np.clip(fraction / 0.036, 0, 1) - np.clip((fraction - fall) / 0.036, 0, 1))
    rises = window(crossings(time, value, 0.6, "rise", 0.1), 10e-9, 10e-9, 8)
    falls = window(crossings(time, value, 0.6, "fall", 0.1), 10e-9, 10e-9, 8)
    assert peak_to_peak(rises) == pytest.approx(10.5e-12, abs=0.3e-12)
    assert peak_to_peak(falls) > 25e-12


def test_a_steady_frequency_offset_leaves_no_deviation():
    edges = 1e-9 + np.arange(60) / 601.7e6
    residual, period = deviation(edges)
    assert np.max(np.abs(residual)) < 1e-18
    assert period == pytest.approx(1 / 601.7e6)


def test_deviation_in_either_order_of_its_peaks():
    base = np.arange(12) / 600e6
    early = base.copy()
    early[3] -= 2e-12
    early[8] += 1e-12
    late = base.copy()
    late[3] += 1e-12
    late[8] -= 2e-12
    assert peak_to_peak(early) == pytest.approx(peak_to_peak(late), rel=1e-9)
    assert 2.5e-12 < peak_to_peak(early) < 3.5e-12


def test_a_window_the_edges_do_not_cover_fails():
    edges = np.arange(30) / 600e6
    with pytest.raises(WaveformError):
        window(edges, 10e-9, 10e-9, 8)
    with pytest.raises(WaveformError):
        window(edges[::-1], 0, 10e-9, 1)
    with pytest.raises(WaveformError):
        deviation(edges[:3])


def run_post(folder):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "supply_post.py")],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def write_table(path, time, clkout, band=3, vctrl=0.6):
    bits = [1.2 * ((band >> k) & 1) for k in range(3)]
    with open(path, "w") as table:
        table.write("time v(clkout) v(vctrl) v(b0) v(b1) v(b2)\n")
        for t, v in zip(time, clkout):
            table.write(f"{t:.6e} {v:.6e} {vctrl} {bits[0]} {bits[1]} {bits[2]}\n")


def test_post_prints_the_ripple_figures(tmp_path):
    time, clean = modulated_clock(600e6, 0.0, 100e6, 110.004e-9, step=4e-12)
    _, moved = modulated_clock(600e6, 3e-12, 100e6, 110.004e-9, step=4e-12)
    clkout = np.where(time < 20e-9, clean, moved)
    write_table(tmp_path / "ripple.txt", time, clkout, band=5, vctrl=0.61)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["edge_pp_ps"]) == pytest.approx(6.0, abs=0.3)
    assert float(figures["quiet_edge_pp_ps"]) < 0.3
    assert figures["band"] == "5"
    assert float(figures["vctrl_v"]) == pytest.approx(0.61)
    assert float(figures["frequency_mhz"]) == pytest.approx(600.0, abs=0.1)


def test_post_fails_on_a_missing_table(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "ripple.txt" in result.stderr


def test_post_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "ripple.txt").write_text((CASES / "supply_garbled.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not numeric" in result.stderr


def test_post_fails_on_a_run_too_short_to_settle(tmp_path):
    time, clkout = modulated_clock(600e6, 3e-12, 100e6, 90e-9, step=4e-12)
    write_table(tmp_path / "ripple.txt", time, clkout)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "settle" in result.stderr
