import numpy as np
import pytest

from tapro import model_parameters, model_runs, static_phase, tuning
from tapro.model_runs import ModelError

N, BAND, TRIM = 12, 3, 3
# a point of the typical detector table near 150 ps, at trim code 3
PARKED, CHARGE = (table[21] for table in model_parameters.detector_table(model_parameters.typical()))


def flat(into_vctrl):
    values = model_parameters.typical()
    for code in range(8):
        for k in range(model_parameters.STATIC_POINTS):
            values[f"static_vctrl_on_a_{code}_{k}"] = into_vctrl
            values[f"static_zero_on_a_{code}_{k}"] = 0.0
    return values


def test_the_moved_curve_reaches_n_times_the_reference_at_each_voltage():
    values = model_parameters.typical()
    for vctrl in (0.3, 0.6, 0.9):
        grid, hz = model_parameters.band_curve(static_phase.moved(values, BAND, N, vctrl), BAND)
        assert tuning.vctrl_for(grid, hz, N * 50e6) == pytest.approx(vctrl, abs=1e-6)
    other = static_phase.moved(values, BAND, N, 0.3)
    assert model_parameters.band_curve(other, 2)[1] == pytest.approx(model_parameters.band_curve(values, 2)[1])


def test_the_prediction_parks_where_the_table_returns_the_static_charge():
    values = flat(-CHARGE * 50e6)
    assert static_phase.predicted(values, TRIM, 0.6) == pytest.approx(PARKED + values["refbuf_rise_s"], abs=0.1e-12)
    # the same current into the filter parks the loop on the DN side
    assert static_phase.predicted(flat(CHARGE * 50e6), TRIM, 0.6) < -100e-12


def test_the_prediction_goes_on_past_the_table_along_the_pulse_line():
    values = flat(-20e-6 * 0.8e-9 * 50e6)
    phases, charges = static_phase.pulse_transfer(values)
    assert phases[0] == pytest.approx(-5e-9) and phases[-1] == pytest.approx(5e-9)
    assert charges[-1] > 20e-15 and charges[0] < -20e-15
    assert 0.6e-9 < static_phase.predicted(values, TRIM, 0.6) < 1.4e-9


@pytest.fixture(scope="module")
def command(tmp_path_factory):
    return model_runs.build("icarus", "tapro_forced_bench", tmp_path_factory.mktemp("forced"))


def run(values, command, folder, vctrl, **options):
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "model_parameters.txt"
    model_parameters.write(parameters, static_phase.moved(values, BAND, N, vctrl))
    return static_phase.settled(command, folder, parameters, N, BAND, TRIM, vctrl, **options)


def test_the_model_settles_where_the_tables_predict_and_follows_the_sign(command, tmp_path):
    drawn = flat(-CHARGE * 50e6)
    phase = run(drawn, command, tmp_path / "drawn", 0.6)
    assert phase == pytest.approx(static_phase.predicted(drawn, TRIM, 0.6), abs=3e-12)
    charged = flat(CHARGE * 50e6)
    assert run(charged, command, tmp_path / "charged", 0.6) == pytest.approx(
        static_phase.predicted(charged, TRIM, 0.6), abs=3e-12)
    assert run(charged, command, tmp_path / "charged", 0.6) < -100e-12


def test_the_sweep_moves_the_lock_voltage_and_uses_its_static_current(command, tmp_path):
    values = flat(-CHARGE * 50e6)
    # a leak into the filter below 0.45 V only
    for k, volts in enumerate(model_parameters.static_grid(values)):
        if volts < 0.45:
            values[f"static_zero_on_a_{TRIM}_{k}"] = 2 * CHARGE * 50e6
    result = static_phase.sweep(values, BAND, TRIM, N, tmp_path, command, voltages=(0.3, 0.6))
    assert result[0.6][0] == pytest.approx(PARKED + values["refbuf_rise_s"], abs=3e-12)
    assert result[0.3][0] < -100e-12
    assert result[0.3][0] == pytest.approx(result[0.3][1], abs=3e-12)


def test_a_run_too_short_to_settle_fails(command, tmp_path):
    with pytest.raises(ModelError):
        run(flat(-CHARGE * 50e6), command, tmp_path / "short", 0.6, lead=4e-9, settle=0.5e-6)
