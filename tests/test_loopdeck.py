import numpy as np
import pytest

from tapro.loopdeck import PERIOD, supply_power
from tapro.waves import WaveformError


def test_power_over_the_tail_of_a_run_that_stops_short():
    # the last sample falls a little before a round stop time, as ngspice's often does
    time = np.linspace(0, 4.609e-6 * (1 - 1e-9), 20001)
    current = np.where(time > 4.609e-6 - 20 * PERIOD, -1e-3, -5e-3)
    assert supply_power({"time": time, "i(vavdd)": current}, "i(vavdd)", 1.2) == pytest.approx(1.2e-3, rel=1e-3)
    assert supply_power({"time": time, "i(vavdd)": 2 * current}, "i(vavdd)", 1.2) == pytest.approx(2.4e-3, rel=1e-3)


def test_power_needs_a_run_longer_than_its_window():
    time = np.linspace(0, 10 * PERIOD, 101)
    with pytest.raises(WaveformError):
        supply_power({"time": time, "i(vavdd)": -np.ones_like(time)}, "i(vavdd)", 1.2)
