import pytest

from tapro import model_parameters


@pytest.fixture
def case(tmp_path):
    path = tmp_path / "typical.txt"
    model_parameters.write(path, model_parameters.typical())
    return path


def test_round_trip_of_the_typical_set(case, tmp_path):
    values = model_parameters.read(case)
    assert values == pytest.approx(model_parameters.typical(), rel=1e-8)
    assert len(values) == len(model_parameters.names()) + len(model_parameters.OPTIONAL)


def test_band_interpolation_between_grid_points():
    values = model_parameters.typical()
    grid, hz = model_parameters.band_curve(values, 3)
    middle = (grid[3] + grid[4]) / 2
    assert model_parameters.band_hz(values, 3, middle) == pytest.approx((hz[3] + hz[4]) / 2)
    assert model_parameters.band_hz(values, 7, grid[3]) > model_parameters.band_hz(values, 0, grid[3])


def edited(case, change):
    lines = case.read_text().splitlines()
    case.write_text("\n".join(change(lines)) + "\n")
    return case


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: lines + [lines[0]],
    lambda lines: lines + ["nokit_gain 1.0"],
    lambda lines: lines + ["r1_ohm"],
    lambda lines: [line.replace("c0_f ", "c0_f x") for line in lines],
    lambda lines: [line.replace("r1_ohm ", "r1_ohm -") for line in lines],
    lambda lines: ["ring_v_6 0.5" if line.startswith("ring_v_6 ") else line for line in lines],
    lambda lines: ["detector_phase_s_31 3e-10" if line.startswith("detector_phase_s_31 ") else line for line in lines],
    lambda lines: ["detector_phase_s_1 -5e-10" if line.startswith("detector_phase_s_1 ") else line for line in lines],
    lambda lines: ["detector_charge_c_31 -1e-14" if line.startswith("detector_charge_c_31 ") else line for line in lines],
])
def test_missing_repeated_unknown_or_garbled_entries_fail(case, change):
    with pytest.raises(ValueError):
        model_parameters.read(edited(case, change))


def test_the_tuning_lag_may_be_left_out_but_not_negative(case):
    lines = case.read_text().splitlines()
    edited(case, lambda lines: [line for line in lines if not line.startswith("tuning_tau_s ")])
    assert "tuning_tau_s" not in model_parameters.read(case)
    case.write_text("\n".join(lines + ["tuning_tau_s 4e-10"]) + "\n")
    with pytest.raises(ValueError):
        model_parameters.read(case)
    edited(case, lambda lines: [line for line in lines if not line.startswith("tuning_tau_s ")] + ["tuning_tau_s -1e-12"])
    with pytest.raises(ValueError):
        model_parameters.read(case)


def test_the_detector_table_takes_either_sign():
    phases, charges = model_parameters.detector_table(model_parameters.typical())
    assert phases[0] <= -200e-12 and phases[-1] >= 400e-12
    assert charges[0] < 0 < charges[-1]


def test_an_absent_file_fails(tmp_path):
    with pytest.raises(ValueError):
        model_parameters.read(tmp_path / "absent.txt")


def test_a_model_without_a_typical_value_fails(tmp_path):
    text = model_parameters.MODEL.read_text().replace("real c2_f =", "real c2_farad =")
    (tmp_path / "model.sv").write_text(text)
    with pytest.raises(ValueError):
        model_parameters.typical(tmp_path / "model.sv")


def flat(values, into_vctrl, into_zero=0.0, state="on"):
    """The values with one static current into each node at every code and point of a state."""
    values = dict(values)
    for code in range(model_parameters.CODES):
        for k in range(model_parameters.STATIC_POINTS):
            values[f"static_vctrl_{state}_a_{code}_{k}"] = into_vctrl
            values[f"static_zero_{state}_a_{code}_{k}"] = into_zero
    return values


def test_static_current_interpolates_and_holds_the_ends():
    values = model_parameters.typical()
    grid = model_parameters.static_grid(values)
    table = [values[f"static_vctrl_on_a_5_{k}"] for k in range(model_parameters.STATIC_POINTS)]
    zero = [values[f"static_zero_off_a_5_{k}"] for k in range(model_parameters.STATIC_POINTS)]
    middle = (grid[1] + grid[2]) / 2
    assert model_parameters.static_current(values, 5, middle)[0] == pytest.approx((table[1] + table[2]) / 2)
    assert model_parameters.static_current(values, 5, middle, "off")[1] == pytest.approx((zero[1] + zero[2]) / 2)
    assert model_parameters.static_current(values, 5, 0.1)[0] == pytest.approx(table[0])
    assert model_parameters.static_current(values, 5, 1.1)[0] == pytest.approx(table[-1])
    with pytest.raises(ValueError):
        model_parameters.static_current(values, 5, 0.6, "high")


def test_static_charge_is_drawn_from_both_nodes_in_units_of_code_3():
    values = flat(model_parameters.typical(), -80e-9, -20e-9)
    assert model_parameters.static_charge(values, 3, 0.6, 50e6) == pytest.approx(2e-15)
    ratio = values["icp_a_3"] / values["icp_a_7"]
    assert model_parameters.static_charge(values, 7, 0.6, 50e6) == pytest.approx(2e-15 * ratio)
    # a current that charges the filter is a charge returned, of the other sign
    assert model_parameters.static_charge(flat(values, 100e-9), 3, 0.6, 50e6) == pytest.approx(-2e-15)


def test_a_static_grid_short_of_the_range_fails(case):
    with pytest.raises(ValueError):
        model_parameters.read(edited(case, lambda lines: ["static_v_14 0.9" if line.startswith("static_v_14 ")
                                                          else line for line in lines]))
