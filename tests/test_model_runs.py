import math

import numpy as np
import pytest

from tapro import lock, model_parameters, model_runs, presets, tuning
from tapro.model_runs import ModelError

PERIOD = 20e-9
N, BAND, TRIM = 12, 3, 4


@pytest.fixture
def typical(tmp_path):
    path = tmp_path / "typical.txt"
    values = model_parameters.typical()
    model_parameters.write(path, values)
    grid, hz = model_parameters.band_curve(values, BAND)
    return path, values, tuning.vctrl_for(grid, hz, N * 50e6)


def expected_first_change(values, vctrl, lead):
    """How far the first UP pulse pulls the next fb edge in, from the charge it moves.

    The detector sees the reference after the buffer, so its phase is the lead less the
    buffer's delay, and the charge is the detector table's there, scaled from trim code 3.
    It lands on C2 as the pulse ends, the detector's clear delay after the fb edge, and
    relaxes into C0. The ring takes the new
    frequency from its next edge, and the next fb edge follows the ring edge that makes it
    by the divider's delay, so the extra cycles are counted between those two ring edges.
    The pump's static current, the bleed near lock, flows from a quarter period before the
    step and pulls the other way.
    """
    phases, charges = model_parameters.detector_table(values)
    assert phases[0] < lead - values["refbuf_rise_s"] < phases[-1]
    charge = np.interp(lead - values["refbuf_rise_s"], phases, charges) * values[f"icp_a_{TRIM}"] / values[
        f"icp_a_{model_parameters.DETECTOR_TRIM}"]
    c0, c2, r1 = values["c0_f"], values["c2_f"], values["r1_ohm"]
    settled, jump = charge / (c0 + c2), charge / c2
    tau = r1 * c0 * c2 / (c0 + c2)
    frequency = model_parameters.band_hz(values, BAND, vctrl)
    kvco = (model_parameters.band_hz(values, BAND, vctrl + 5e-3) - model_parameters.band_hz(values, BAND, vctrl - 5e-3)) / 10e-3
    half = 0.5 / frequency
    # times from the pulse's end
    first = math.ceil((values["fb_rise_s"] + values["up_clear_s"]) / half) * half - values["fb_rise_s"] - values["up_clear_s"]
    last = PERIOD - values["fb_rise_s"] - values["up_clear_s"]
    area = settled * (last - first) + (jump - settled) * tau * (math.exp(-first / tau) - math.exp(-last / tau))

    # times from the pump enable, over the same fb period
    bleed = -sum(model_parameters.static_current(values, TRIM, vctrl))
    start = PERIOD / 4 + lead - values["fb_rise_s"]
    stop = start + PERIOD
    drop = r1 * bleed * c0 / (c0 + c2) * c0 / (c0 + c2)
    area -= bleed / (c0 + c2) * (stop ** 2 - start ** 2) / 2 + drop * (
        stop - start - tau * (math.exp(-start / tau) - math.exp(-stop / tau)))
    return kvco * area / frequency


def test_a_phase_step_starts_at_its_lead_and_closes_by_the_charge_it_moves(typical, tmp_path):
    path, values, vctrl = typical
    references, phases = model_runs.step_response(path, N, BAND, TRIM, vctrl, 0.5e-9, tmp_path / "icarus", settle=2e-6)
    assert np.all(np.diff(references) == pytest.approx(PERIOD, abs=1e-15))
    assert phases[0] == pytest.approx(0.5e-9, abs=3e-12)
    assert phases[0] - phases[1] == pytest.approx(expected_first_change(values, vctrl, 0.5e-9), rel=0.05)
    # the loop has settled within 2 us, on fb lagging by the bleed's UP pulse
    assert lock.locked_cycles(phases, tolerance=5e-12) > 20
    assert 0 < lock.final_phase(phases) < 0.2e-9


def test_a_larger_step_moves_more_charge(typical, tmp_path):
    path, values, vctrl = typical
    small = model_runs.step_response(path, N, BAND, TRIM, vctrl, 0.2e-9, tmp_path / "small", settle=0.2e-6)[1]
    large = model_runs.step_response(path, N, BAND, TRIM, vctrl, 0.8e-9, tmp_path / "large", settle=0.2e-6)[1]
    assert large[0] - large[1] > 2.5 * (small[0] - small[1])


def test_icarus_and_verilator_give_the_same_response(typical, tmp_path):
    path, values, vctrl = typical
    runs = [model_runs.step_response(path, N, BAND, TRIM, vctrl, 0.5e-9, tmp_path / simulator, settle=0.5e-6,
                                     simulator=simulator) for simulator in model_runs.SIMULATORS]
    assert np.allclose(runs[0][0], runs[1][0], rtol=0, atol=1e-15)
    assert np.allclose(runs[0][1], runs[1][1], rtol=0, atol=1e-15)


def test_the_model_flags_vctrl_below_zero(typical, tmp_path):
    path, values, vctrl = typical
    # 200 uA out of C0 at every code and point, far beyond what the pump's pulses can return
    for code in range(8):
        for k in range(model_parameters.STATIC_POINTS):
            values[f"static_zero_on_a_{code}_{k}"] = -200e-6
    model_parameters.write(path, values)
    with pytest.raises(ModelError, match="error"):
        model_runs.step_response(path, N, BAND, TRIM, vctrl, 0.5e-9, tmp_path / "run", settle=0.2e-6)


@pytest.mark.parametrize("line", ["static_vctrl_on_a_8_0 1e-9", "static_zero_off_a_3_15 1e-9",
                                  "static_zero_off_a_3_1x 1e-9", "static_zero_of_a_3_1 1e-9", "static_v_15 0.9"])
def test_the_model_refuses_a_static_entry_outside_its_tables(typical, tmp_path, line):
    path, values, vctrl = typical
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ModelError):
        model_runs.step_response(path, N, BAND, TRIM, vctrl, 0.5e-9, tmp_path / "run", settle=0.2e-6)


def test_bad_inputs_fail(typical, tmp_path):
    path, values, vctrl = typical
    with pytest.raises(ValueError):
        model_runs.step_response(path, 9, BAND, TRIM, vctrl, 0.5e-9, tmp_path / "n9")
    with pytest.raises(ValueError):
        model_runs.step_response(path, N, BAND, TRIM, vctrl, 8e-9, tmp_path / "lead")
    with pytest.raises(ModelError):
        model_runs.step_response(tmp_path / "absent.txt", N, BAND, TRIM, vctrl, 0.5e-9, tmp_path / "absent")
    with pytest.raises(ModelError):
        model_runs.read_edges(tmp_path / "absent.txt")
    (tmp_path / "cut.txt").write_text("ref 10.0\nfb 10.5\n")
    with pytest.raises(ModelError):
        model_runs.read_edges(tmp_path / "cut.txt")
    (tmp_path / "garbled.txt").write_text("ref 10.0\nfb ten\nend 20.0 violations 0\n")
    with pytest.raises(ModelError):
        model_runs.read_edges(tmp_path / "garbled.txt")


def test_the_logic_locks_the_model_with_the_calibrations_codes(typical, tmp_path):
    path, values, vctrl = typical
    middle = values["avdd_v"] / 2
    band = tuning.best_band({code: model_parameters.band_hz(values, code, middle) for code in range(8)}, N * 50e6)
    difference = presets.count_difference(model_parameters.band_hz(values, band, values["tap_v_0"]),
                                          model_parameters.band_hz(values, band, values["tap_v_2"]), N)
    command = model_runs.build("icarus", "tapro_model_bench", tmp_path)
    edges = model_runs.run(command, tmp_path, {"tapro_params": path, "n": N, "cycles": 1200})
    assert edges["lock"][0] - edges["enable"][0] < 20e-6
    assert edges["end"]["band"] == band
    # a count over a window that starts at any phase of fb may read one more or one less
    assert edges["end"]["trim"] in {presets.trim_code(difference + step) for step in (-1, 0, 1)}
    references = edges["ref"][edges["ref"] > edges["lock"][0]]
    phases = lock.cycle_phases(references, edges["fb"], PERIOD)
    assert np.nanmax(np.abs(phases)) < PERIOD / 4


def test_check_steps_start_flat_and_step_either_way(typical, tmp_path):
    path, values, vctrl = typical
    references, phases = model_runs.check_steps(path, N, BAND, TRIM, vctrl, 140e-12, {40: 100e-12, 120: -100e-12}, 130,
                                                tmp_path / "steps")
    assert references.size == 130
    lag, flat = lock.step_response(phases, 40)
    lead, _ = lock.step_response(phases, 120)
    assert abs(flat) < 0.1e-12
    assert lag[0] == pytest.approx(100e-12, abs=1e-12) and lead[0] == pytest.approx(-100e-12, abs=1e-12)
    assert lag[0] - lag[-1] > 30e-12 and lead[-1] - lead[0] > 30e-12
    # the reference moves the other way, once at each step
    assert np.diff(references)[39] == pytest.approx(PERIOD - 100e-12, abs=1e-15)
    assert np.diff(references)[119] == pytest.approx(PERIOD + 100e-12, abs=1e-15)
    with pytest.raises(ValueError):
        model_runs.check_steps(path, N, BAND, TRIM, vctrl, 140e-12, {130: 100e-12}, 130, tmp_path / "late")


def test_the_tuning_lag_slows_the_first_correction(typical, tmp_path):
    """A lag of tau keeps 1 - tau/T (1 - exp(-T/tau)) of the phase that the first pulse's frequency
    step gains over the period T that follows it."""
    path, values, vctrl = typical
    first = {}
    for tau in (0.0, 10e-9):
        values["tuning_tau_s"] = tau
        model_parameters.write(tmp_path / f"lag{tau}.txt", values)
        phases = model_runs.check_steps(tmp_path / f"lag{tau}.txt", N, BAND, TRIM, vctrl, 140e-12, {20: 100e-12}, 30,
                                        tmp_path / f"lag{tau}")[1]
        response = lock.step_response(phases, 20)[0]
        first[tau] = response[0] - response[1]
    kept = 1 - 10e-9 / PERIOD * (1 - math.exp(-PERIOD / 10e-9))
    assert first[10e-9] / first[0.0] == pytest.approx(kept, abs=0.06)
