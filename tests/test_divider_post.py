import numpy as np
import pytest

import bench_scripts
from tapro.waves import WaveformError

divider_post = bench_scripts.load("divider_post")

VDD = 1.2
PERIOD = 769.23e-12
TIME = np.arange(0, 30e-9, 5e-12)


def square(rises, period, edge=40e-12):
    """A rail-to-rail wave that rises at each of rises and falls half a period later."""
    value = np.zeros_like(TIME)
    for rise in rises:
        value = np.maximum(value, np.clip((TIME - rise) / edge, 0, 1) * np.clip((rise + period / 2 - TIME) / edge + 1, 0, 1))
    return VDD * value


def div2_table(divide_until):
    """clkdiv from 2 ns on, and q halving it until divide_until, then following it."""
    clock = 2e-9 + PERIOD * np.arange(36)
    halved = [rise + 50e-12 for rise in clock[::2] if rise < divide_until]
    followed = [rise + 50e-12 for rise in clock if rise >= divide_until]
    q = np.maximum(square(halved, 2 * PERIOD), square(followed, PERIOD))
    return {"time": TIME, "v(clkdiv)": square(clock, PERIOD), "v(q)": q}


def test_div2_ok_on_a_clean_halving():
    assert divider_post.div2_ok(divider_post.first_part(div2_table(30e-9), 17.4e-9), VDD) == 1


def test_div2_ok_catches_a_missed_halving_inside_the_window():
    assert divider_post.div2_ok(divider_post.first_part(div2_table(10e-9), 17.4e-9), VDD) == 0


def test_first_part_leaves_out_what_comes_after_the_window():
    table = div2_table(20e-9)
    assert divider_post.div2_ok(table, VDD) == 0
    assert divider_post.div2_ok(divider_post.first_part(table, 17.4e-9), VDD) == 1


def test_first_part_of_a_run_shorter_than_the_window_fails():
    table = div2_table(30e-9)
    short = {name: values[TIME < 15e-9] for name, values in table.items()}
    with pytest.raises(WaveformError):
        divider_post.first_part(short, 17.4e-9)


def test_post_fails_without_the_div456_table(tmp_path):
    result = bench_scripts.run("divider_post", tmp_path)
    assert result.returncode != 0
    assert "div456.txt" in result.stderr
