import re
from pathlib import Path

import pytest

from tapro import model_parameters

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/model_parameters_tt.txt"


def test_round_trip(tmp_path):
    values = model_parameters.read(CASE)
    model_parameters.write(tmp_path / "copy.txt", values)
    assert model_parameters.read(tmp_path / "copy.txt") == pytest.approx(values, rel=1e-8)


def test_band_interpolation_between_grid_points():
    values = model_parameters.read(CASE)
    grid, hz = model_parameters.band_curve(values, 3)
    middle = (grid[3] + grid[4]) / 2
    assert model_parameters.band_hz(values, 3, middle) == pytest.approx((hz[3] + hz[4]) / 2)
    assert model_parameters.band_hz(values, 7, grid[3]) > model_parameters.band_hz(values, 0, grid[3])


def edited(tmp_path, change):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_missing_repeated_unknown_or_garbled_entries_fail(tmp_path):
    for change in (lambda lines: lines[1:],
                   lambda lines: lines + [lines[0]],
                   lambda lines: lines + ["nokit_gain 1.0"],
                   lambda lines: lines + ["r1_ohm"],
                   lambda lines: [line.replace("c0_f ", "c0_f x") for line in lines],
                   lambda lines: [line.replace("r1_ohm ", "r1_ohm -") for line in lines]):
        with pytest.raises(ValueError):
            model_parameters.read(edited(tmp_path, change))
    with pytest.raises(ValueError):
        model_parameters.read(tmp_path / "absent.txt")


def test_the_models_built_in_values_are_the_typical_case():
    """tapro_analog's defaults and the typical parameter file come from the same run at tt."""
    text = (ROOT / "model/tapro_analog.sv").read_text()
    values = model_parameters.read(CASE)
    found = {}
    for name in model_parameters.SCALARS:
        match = re.search(rf"real {name} = ([-+0-9.e]+);", text)
        assert match, f"tapro_analog has no default for {name}"
        found[name] = float(match.group(1))
    for array, count in (("icp_a", 8), ("tap_v", 3), ("fb_duty", 3), ("ring_v", 7), ("ring_hz", 56)):
        match = re.search(rf"real {array} \[[^\]]+\] = '\{{([^}}]*)\}};", text)
        assert match, f"tapro_analog has no default for {array}"
        numbers = [float(word) for word in match.group(1).replace("\n", " ").split(",")]
        assert len(numbers) == count
        names = [f"ring_hz_{k // 7}_{k % 7}" for k in range(56)] if array == "ring_hz" else \
            [f"{array}_{k}" for k in range(count)]
        found.update(zip(names, numbers))
    for name in model_parameters.names():
        assert found[name] == pytest.approx(values[name], rel=2e-3, abs=1e-18), name
