import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tapro import blocks, model_parameters
from tapro.model_parameters import STATIC_STATES, STATIC_V
from tapro.waves import WaveformError

TOP = """cvctrl vctrl vss 30f  $ wire
czero zero vss 20f    $ wire
cfb fb vss 20f
"""


def test_wire_loads_take_the_tops_capacitors_onto_the_decks_nets():
    lines = blocks.wire_loads(TOP, {"vctrl": "fv", "zero": "fz"}, "filter")
    assert lines == ["cvctrlfilter fv 0 30f", "czerofilter fz 0 20f"]
    with pytest.raises(ValueError):
        blocks.wire_loads(TOP, {"tune": "tune"})


def test_line_fit_and_narrowest_pulse():
    widths = np.array([5, 10, 15, 20, 30, 50, 100, 200, 400]) * 1e-12
    charges = 12e-6 * widths + 0.2e-15
    charges[:2] = [0.0, 0.02e-15]
    slope, intercept = blocks.line_fit(widths, charges)
    assert slope == pytest.approx(12e-6, rel=1e-6)
    assert intercept == pytest.approx(0.2e-15, rel=1e-6)
    assert blocks.narrowest_pulse(widths[::-1], charges[::-1], slope, intercept) == pytest.approx(15e-12)


def test_line_fit_refuses_a_falling_or_thin_transfer():
    widths = np.array([20, 50, 100, 200]) * 1e-12
    with pytest.raises(WaveformError):
        blocks.line_fit(widths, -1e-6 * widths)
    with pytest.raises(WaveformError):
        blocks.line_fit(widths[:2], 1e-6 * widths[:2])


def flat_static(into_vctrl, into_zero):
    """Static tables that hold one current into each node at every code and point."""
    values = {f"static_v_{k}": volts for k, volts in enumerate(STATIC_V)}
    for state in STATIC_STATES:
        for code in range(8):
            for k in range(len(STATIC_V)):
                values[f"static_vctrl_{state}_a_{code}_{k}"] = into_vctrl
                values[f"static_zero_{state}_a_{code}_{k}"] = into_zero
    return values


def test_pump_currents_take_the_static_current_out():
    held = {code: (6 + code) * 1.4e-6 - 0.05e-6 for code in range(8)}
    icp = blocks.pump_currents(held, flat_static(-0.05e-6, 0.01e-6), 1.2)
    assert icp[3] == pytest.approx(9 * 1.4e-6, rel=1e-6)
    assert blocks.assist_currents(50e-6 + 0.01e-6, -48e-6 + 0.01e-6, flat_static(-0.05e-6, 0.01e-6),
                                  1.2) == pytest.approx((50e-6, 48e-6), rel=1e-6)
    # a static current of the wrong sign moves Icp by twice its size
    icp = blocks.pump_currents(held, flat_static(0.05e-6, 0.01e-6), 1.2)
    assert icp[3] == pytest.approx(9 * 1.4e-6 - 0.1e-6, rel=1e-6)
    # two codes, given in either order
    assert blocks.pump_currents(held, flat_static(-0.05e-6, 0.01e-6), 1.2, (5, 3)) == pytest.approx(
        [11 * 1.4e-6, 9 * 1.4e-6], rel=1e-6)
    held[5], held[6] = held[6], held[5]
    with pytest.raises(WaveformError):
        blocks.pump_currents(held, flat_static(-0.05e-6, 0.01e-6), 1.2)
    with pytest.raises(WaveformError):
        blocks.pump_currents(held, flat_static(-0.05e-6, 0.01e-6), 1.2, (6, 5))


CASES = Path(__file__).parent / "cases"


def split_sweep(folder):
    """The static sweep case written as the static deck's files, one for each state and code."""
    lines = [line.split() for line in (CASES / "static_sweep.txt").read_text().splitlines() if line.strip()]
    folder.mkdir(parents=True, exist_ok=True)
    for state in STATIC_STATES:
        for code in range(8):
            keep = [0, lines[0].index(f"i(vv{state}{code})"), lines[0].index(f"i(vz{state}{code})")]
            rows = [["v-sweep", "i(vvctrl)", "i(vzero)"]] + [[line[k] for k in keep] for line in lines[1:]]
            (folder / f"{state}{code}.txt").write_text("\n".join(" ".join(row) for row in rows) + "\n")


def test_static_currents_of_a_sweep(tmp_path):
    split_sweep(tmp_path)
    values = blocks.static_currents(tmp_path)
    assert [values[f"static_v_{k}"] for k in range(len(STATIC_V))] == pytest.approx(STATIC_V)
    # the case holds -(code + 1) nA into vctrl with pump_en high and +(code + 1) nA with it low,
    # and k pA into zero, so each table and each point can be told apart
    assert values["static_vctrl_on_a_5_0"] == pytest.approx(-6e-9)
    assert values["static_vctrl_off_a_5_0"] == pytest.approx(6e-9)
    assert values["static_zero_on_a_2_14"] == pytest.approx(14e-12 + 3e-15)
    assert values["static_zero_off_a_2_14"] == pytest.approx(14e-12 - 3e-15)
    assert len(values) == len(STATIC_V) * (1 + 4 * 8)


def test_static_currents_refuse_a_missing_column_a_short_sweep_or_a_missing_file(tmp_path):
    split_sweep(tmp_path)
    path = tmp_path / "off6.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(WaveformError):
        blocks.static_currents(tmp_path)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(WaveformError):
        blocks.static_currents(tmp_path)
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace("e-01", "e-00", 1)]) + "\n")
    with pytest.raises(WaveformError):
        blocks.static_currents(tmp_path)
    path.unlink()
    with pytest.raises(WaveformError):
        blocks.static_currents(tmp_path)
    # a file of another code is not missed when only the codes that are there are asked for
    assert "static_vctrl_on_a_6_0" not in blocks.static_currents(tmp_path, (3, 5))


def write_held(folder, currents):
    """Files of the held cases by name, each with its current into vctrl and into zero."""
    for name, (into_vctrl, into_zero) in currents.items():
        (folder / f"{name}.txt").write_text("i(vvctrl) i(vzero)\n" + f"{into_vctrl:.9e} {into_zero:.9e}\n")


def test_pump_values_read_the_static_folder(tmp_path):
    split_sweep(tmp_path / blocks.STATIC_DECK)
    static = blocks.static_currents(tmp_path / blocks.STATIC_DECK)
    drawn = [model_parameters.static_current(static, code, 0.6)[0] for code in range(8)]
    zero = model_parameters.static_current(static, blocks.TRIM_CODE, 0.6)[1]
    held = {f"held{code}": ((6 + code) * 1.4e-6 + drawn[code], 0.0) for code in range(8)}
    held |= {"assist_up": (0.0, 50e-6 + zero), "assist_dn": (0.0, zero - 48e-6)}
    write_held(tmp_path / blocks.STATIC_DECK, held)
    values = blocks.pump_values(tmp_path, 1.2)
    assert values["icp_a_3"] == pytest.approx(9 * 1.4e-6, rel=1e-6)
    assert values["icp_a_7"] == pytest.approx(13 * 1.4e-6, rel=1e-6)
    assert values["assist_ratio"] == pytest.approx(49e-6 / (9 * 1.4e-6), rel=1e-6)
    assert values["static_vctrl_on_a_5_0"] == static["static_vctrl_on_a_5_0"]
    assert values["static_vctrl_off_a_5_0"] == static["static_vctrl_off_a_5_0"]
    assert set(values) == {name for name in model_parameters.names()
                           if name.startswith(("static_", "icp_a_", "assist_ratio"))}
    (tmp_path / blocks.STATIC_DECK / "assist_dn.txt").unlink()
    with pytest.raises(WaveformError):
        blocks.pump_values(tmp_path, 1.2)
    (tmp_path / blocks.STATIC_DECK / "held4.txt").write_text("i(vvctrl) i(vzero)\n1.2e-05 x\n")
    with pytest.raises(WaveformError):
        blocks.pump_values(tmp_path, 1.2, assists=False)


def test_pump_values_of_two_codes_without_the_assists(tmp_path):
    split_sweep(tmp_path / blocks.STATIC_DECK)
    static = blocks.static_currents(tmp_path / blocks.STATIC_DECK)
    codes = (6, 3)
    drawn = {code: model_parameters.static_current(static, code, 0.6)[0] for code in codes}
    write_held(tmp_path / blocks.STATIC_DECK, {f"held{code}": ((6 + code) * 1.4e-6 + drawn[code], 0.0)
                                               for code in codes})
    values = blocks.pump_values(tmp_path, 1.2, codes, assists=False)
    assert values["icp_a_6"] == pytest.approx(12 * 1.4e-6, rel=1e-6)
    assert values["icp_a_3"] == pytest.approx(9 * 1.4e-6, rel=1e-6)
    assert "icp_a_5" not in values and "assist_ratio" not in values and "static_vctrl_on_a_5_0" not in values
    assert values["static_zero_off_a_6_14"] == static["static_zero_off_a_6_14"]
    with pytest.raises(WaveformError):
        blocks.pump_values(tmp_path, 1.2, codes)


def control_block(deck):
    return deck[deck.index(".control"):].splitlines()


def test_the_static_deck_holds_and_sweeps_one_pump_at_every_code():
    decks = blocks.static_decks([".include models.spice"])
    assert list(decks) == [blocks.STATIC_DECK]
    deck = decks[blocks.STATIC_DECK]
    # one pump, en high, dn tied low, and every other pin on a source that alter sets
    pumps = [line for line in deck.splitlines() if line.endswith("tapro_cp")]
    assert pumps == ["xpump avdd 0 en pump_en up 0 assist_up assist_dn t0 t1 t2 vctrl zero tapro_cp"]
    assert "vlevel level 0 {vdd/2}" in deck and "reset" not in deck
    control = control_block(deck)
    # tolerances only at or below ngspice's defaults
    options = dict(word.split("=") for line in control if line.startswith("option ")
                   for word in line.split()[1:] if "=" in word)
    for name, default in (("reltol", 1e-3), ("vntol", 1e-6), ("abstol", 1e-12)):
        assert float(options.get(name, default)) <= default
    runs = [k for k, line in enumerate(control) if line in ("op", "run") or line.startswith("dc ")]
    assert len(runs) == 8 + 2 + 2 * 8

    def pins_before(run):
        pins = {}
        for line in control[:run]:
            if line.startswith("alter "):
                pins[line.split()[1][1:]] = line.split()[-1]
        return pins

    def written(run):
        assert control[run + 1].startswith("wrdata ")
        return control[run + 1].split()[1]

    held = {written(run): pins_before(run) for run in runs if control[run] == "op"}
    for code in range(8):
        pins = held[f"held{code}.txt"]
        # pump_en high and UP (active low) closed
        assert (pins["pump_en"], pins["up"], pins["assist_up"], pins["assist_dn"]) == ("high", "0", "0", "0")
        assert [pins[f"t{k}"] for k in range(3)] == ["high" if code >> k & 1 else "0" for k in range(3)]
    for name, legs in (("assist_up", ("high", "0")), ("assist_dn", ("0", "high"))):
        pins = held[f"{name}.txt"]
        assert (pins["up"], pins["assist_up"], pins["assist_dn"]) == ("high", *legs)
        assert [pins[f"t{k}"] for k in range(3)] == ["high", "high", "0"]
    swept = {written(run): pins_before(run) for run in runs if control[run].startswith("dc ")}
    assert all(control[run] == "dc vlevel 0.25 0.95 0.0500" for run in runs if control[run].startswith("dc "))
    for state in STATIC_STATES:
        for code in range(8):
            pins = swept[f"{state}{code}.txt"]
            # both switches open, assists off, pump_en in its state
            assert pins["pump_en"] == ("high" if state == "on" else "0")
            assert (pins["up"], pins["assist_up"], pins["assist_dn"]) == ("high", "0", "0")
            assert [pins[f"t{k}"] for k in range(3)] == ["high" if code >> k & 1 else "0" for k in range(3)]
    # the held cases run before any sweep has moved the level from AVDD/2
    assert max(run for run in runs if control[run] == "op") < min(run for run in runs if control[run] != "op")
    # the loop's deck, at its trim code and code 3 with no assists
    control = control_block(blocks.static_decks([".include models.spice"], (6, 3), assists=False)[blocks.STATIC_DECK])
    assert sorted(line.split()[1] for line in control if line.startswith("wrdata ")) == sorted(
        ["held6.txt", "held3.txt", "on6.txt", "on3.txt", "off6.txt", "off3.txt"])
    with pytest.raises(ValueError):
        blocks.static_decks([".include models.spice"], (6, 5))
    with pytest.raises(ValueError):
        blocks.static_decks([".include models.spice"], (8, 3), assists=False)


def test_filter_values_from_known_admittances():
    omega = 2 * math.pi * blocks.FILTER_HZ
    row = {"gv": 1 / 20e3, "bv": omega * 1.03e-12, "gz": 1 / 20e3, "bz": omega * 39.6e-12}
    assert blocks.filter_values(row) == pytest.approx((20e3, 39.6e-12, 1.03e-12))
    with pytest.raises(WaveformError):
        blocks.filter_values(row | {"bz": -1.0})


def test_tap_settling_of_an_exponential():
    time = np.linspace(0, 1.5e-6, 3001)
    value = 0.6 - 0.6 * np.exp(-time / 120e-9)
    final, tau = blocks.tap_settling(time + 50e-9, value, 50e-9, 1.55e-6)
    assert final == pytest.approx(0.6, abs=1e-5)
    assert tau == pytest.approx(120e-9, rel=0.02)
    with pytest.raises(WaveformError):
        blocks.tap_settling(time, 0.6 - 0.6 * np.exp(-time / 2e-6), 0, 1.5e-6)


def test_read_row(tmp_path):
    path = tmp_path / "row.txt"
    path.write_text(" frequency gv bv\n 1e7 5e-5 2e-3\n")
    assert blocks.read_row(path, ["gv", "bv"]) == {"gv": 5e-5, "bv": 2e-3}
    with pytest.raises(WaveformError):
        blocks.read_row(path, ["gz"])
    path.write_text(" frequency gv\n 1e7 x\n")
    with pytest.raises(WaveformError):
        blocks.read_row(path, ["gv"])
    with pytest.raises(WaveformError):
        blocks.read_row(tmp_path / "absent.txt", ["gv"])


def test_band_frequencies_on_each_plateau():
    plateaus = [blocks.Plateau(0, 0.0, 0.0, 40e-9), blocks.Plateau(0, 0.25, 40e-9, 60e-9)]
    time = np.linspace(0, 60e-9, 60001)
    rate = np.where(time < 40e-9, 400e6, 500e6)
    phase = np.cumsum(rate) * (time[1] - time[0])
    waves = {"time": time, "v(ph4)": 0.6 + 0.6 * np.sin(2 * np.pi * phase)}
    found = blocks.band_frequencies(waves, plateaus, 1.2)
    assert found[(0, 0.0)] == pytest.approx(400e6, rel=1e-3)
    assert found[(0, 0.25)] == pytest.approx(500e6, rel=1e-3)


def square(time, period, delay, vdd=1.2):
    """A clock of the given period whose edges cross mid-swing at delay + k period / 2."""
    phase = ((time - delay) / (period / 2)) % 2
    return np.where((time >= delay) & (phase < 1), vdd, 0.0)


def test_delays_from_the_ring_edge_before_each_output_edge():
    time = np.arange(0, 40e-9, 1e-12)
    waves = {"time": time, "v(ph4)": square(time, 2e-9, 1e-9), "v(clkout)": square(time, 2e-9, 1.23e-9)}
    assert blocks.output_delay(waves, 1.2) == pytest.approx(230e-12, abs=2e-12)
    waves["v(clkout)"] = square(time, 2e-9, 0.93e-9)
    # an output 70 ps ahead of ph4 is 930 ps after the edge before it
    assert blocks.output_delay(waves, 1.2) == pytest.approx(930e-12, abs=2e-12)


def test_reference_buffer_delays_of_each_edge():
    time = np.arange(0, 100e-9, 1e-12)
    waves = {"time": time, "v(refin)": square(time, 20e-9, 4e-9)}
    late_fall = square(time, 20e-9, 4.13e-9)
    waves["v(ref)"] = np.where(square(time, 20e-9, 4.05e-9) > 0, 1.2, late_fall)
    rise, fall = blocks.refbuf_delays(waves, 1.2, 1.2)
    assert rise == pytest.approx(50e-12, abs=2e-12)
    assert fall == pytest.approx(130e-12, abs=2e-12)


def divider_waves(timing, delays, first=16e-9, lag=0.0, step=5e-12, vdd=1.2):
    """ph4 at 500 MHz with an edge every ns from 1 ns, and fb from an ideal divider on the
    timing schedule, whose first period starts at first. delays gives (rise, fall) from the ph4
    edge before at each N. A period takes the modulus set lag before it starts, and its fall lies
    N ns after the ph4 edge of its rise."""
    time = np.arange(0, timing.stop, step)
    points, edge = [(0.0, 0.0)], first
    while edge < timing.stop:
        n = next((n for n, start in reversed(timing.moduli) if start <= edge - lag), timing.moduli[0][0])
        rise, fall = delays[n]
        for at, low, high in ((edge + rise, 0.0, vdd), (edge + n * 1e-9 + fall, vdd, 0.0)):
            points += [(at - 10e-12, low), (at + 10e-12, high)]
        edge += 2 * n * 1e-9
    return {"time": time, "v(ph4)": square(time, 2e-9, 1e-9), "v(fb)": np.interp(time, *zip(*points))}


def test_divider_figures_read_whole_periods_at_each_modulus_of_the_schedule():
    timing = blocks.Timing()
    # the delays of N = 10 lie between the others, so both medians are theirs
    delays = {8: (600e-12, 650e-12), 10: (660e-12, 710e-12), 12: (670e-12, 720e-12)}
    duties, rise, fall = blocks.divider_figures(divider_waves(timing, delays), timing, 1.2, 1.2)
    for n, (up, down) in delays.items():
        assert duties[n] == pytest.approx((n * 1e-9 + down - up) / (2 * n * 1e-9), abs=2e-6)
    assert rise == pytest.approx(660e-12, abs=3e-12)
    assert fall == pytest.approx(710e-12, abs=3e-12)
    # a fall swapped with the rise gives the other half of the period
    swapped = {n: (down, up) for n, (up, down) in delays.items()}
    duties = blocks.divider_figures(divider_waves(timing, swapped), timing, 1.2, 1.2)[0]
    assert duties[12] == pytest.approx((12e-9 - 50e-12) / 24e-9, abs=2e-6)


@pytest.mark.parametrize("first", [1e-9, 9e-9, 17e-9, 21e-9, 27e-9, 32e-9])
@pytest.mark.parametrize("lag", [0.0, 10e-9, 19e-9])
def test_the_schedule_gives_every_modulus_five_rises_wherever_fb_starts(first, lag):
    timing = blocks.Timing()
    delays = {n: (1e-9, 1.05e-9) for n in (8, 10, 12)}
    waves = divider_waves(timing, delays, first, lag)
    rises = blocks.crossings(waves["time"], waves["v(fb)"], 0.6, "rise", 0.12)
    for index, (n, start) in enumerate(timing.moduli):
        stop = timing.moduli[index + 1][1] if index + 1 < len(timing.moduli) else timing.stop
        assert np.count_nonzero((rises > start) & (rises < stop)) >= 5
    duties = blocks.divider_figures(waves, timing, 1.2, 1.2)[0]
    assert duties[10] == pytest.approx((10e-9 + 50e-12) / 20e-9, abs=2e-6)


def test_divider_figures_refuse_a_modulus_cut_short():
    timing = blocks.Timing()
    timing.stop = timing.moduli[-1][1] + 60e-9
    delays = {n: (0.7e-9, 0.75e-9) for n in (8, 10, 12)}
    with pytest.raises(WaveformError):
        blocks.divider_figures(divider_waves(timing, delays), timing, 1.2, 1.2)


def test_the_timing_schedule_starts_the_reference_in_the_run():
    timing = blocks.Timing()
    assert timing.references[0] == pytest.approx(16e-9)
    assert np.all(np.diff(timing.references) == pytest.approx(blocks.PERIOD))
    assert timing.references[-1] < timing.stop
    top = "\n".join(f"c{net} {net} vss 5f" for net in ("ph4", "clkdiv", "div2", "fb", "ref"))
    deck = blocks.timing_deck([], top, timing)
    assert "tran 2.0000e-11 3.270000e-07" in deck


def steep_transfer(phases):
    """Pulse charge per cycle, 25 uA of phase over 0 to 60 ps and 12 uA beyond, 1 fC at 30 ps."""
    phases = np.asarray(phases, float)
    steep = 1e-15 + 25e-6 * (phases - 30e-12)
    return np.where(phases > 60e-12, 1.75e-15 + 12e-6 * (phases - 60e-12),
                    np.where(phases < 0, 0.25e-15 + 12e-6 * phases, steep))


GRID = np.array([-400, -200, -100, -50, -20, -10, 0, 10, 15, 20, 25, 30, 35, 40, 45, 50, 60, 100, 200, 400]) * 1e-12


def test_near_lock_finds_where_the_pulses_return_the_static_charge_and_the_slope_there():
    centre, slope = blocks.near_lock(GRID, steep_transfer(GRID), 1e-15)
    assert centre == pytest.approx(30e-12, abs=1e-15)
    assert slope == pytest.approx(25e-6, rel=1e-6)
    # the order of the points does not matter
    assert blocks.near_lock(GRID[::-1], steep_transfer(GRID)[::-1], 1e-15) == pytest.approx((centre, slope))


def test_near_lock_follows_the_charge_and_the_static_charge():
    centre, slope = blocks.near_lock(GRID, 2 * steep_transfer(GRID), 2e-15)
    assert centre == pytest.approx(30e-12, abs=1e-15)
    assert slope == pytest.approx(50e-6, rel=1e-6)
    # a bleed of half the charge parks the loop 20 ps earlier, on the same steep part
    assert blocks.near_lock(GRID, steep_transfer(GRID), 0.5e-15)[0] == pytest.approx(10e-12, abs=1e-15)


def test_near_lock_refuses_a_falling_thin_or_garbled_transfer():
    charges = steep_transfer(GRID)
    with pytest.raises(WaveformError):
        blocks.near_lock(GRID, -charges, 1e-15)
    with pytest.raises(WaveformError):
        blocks.near_lock(GRID, charges, 5e-15)
    with pytest.raises(WaveformError):
        blocks.near_lock(GRID[::4], charges[::4], 1e-15)
    with pytest.raises(WaveformError):
        blocks.near_lock(GRID, np.where(GRID == 0, np.nan, charges), 1e-15)
    with pytest.raises(WaveformError):
        blocks.near_lock(GRID[:-1], charges, 1e-15)
    with pytest.raises(WaveformError):
        blocks.near_lock(np.where(GRID == 10e-12, 0.0, GRID), charges, 1e-15)
    with pytest.raises(WaveformError):
        blocks.near_lock(GRID, charges, float("nan"))


def test_a_static_current_that_charges_the_filter_parks_the_loop_on_the_dn_side():
    # -1 fC a cycle is returned at 12 uA of phase below zero, at -104.2 ps
    assert blocks.parked_phase(GRID, steep_transfer(GRID), -1e-15) == pytest.approx(-1.25e-15 / 12e-6, abs=1e-15)
    # only -100 ps lies within 15 ps of there, too few points for a slope
    with pytest.raises(WaveformError):
        blocks.near_lock(GRID, steep_transfer(GRID), -1e-15)


DELAYS = {"up_set_s": 40e-12, "up_clear_s": 85e-12, "dn_set_s": 60e-12, "dn_clear_s": 55e-12}


def detector_waves(sweep, current, steady, step=2e-12, vdd=1.2):
    """Waveforms of an ideal detector and pump through the sweep, with the delays of DELAYS.

    UP (active low) and DN follow the detector's rules, and the pump moves `current` while a
    switch is closed, and the steady current all the time.
    """
    time = np.arange(0, sweep.stop, step)
    low = np.zeros_like(time, dtype=bool)
    ref, fb, up, dn = low.copy(), low.copy(), low.copy(), low.copy()
    for edge, phase in zip(sweep.references, sweep.phases):
        ref |= (time >= edge) & (time < edge + blocks.PERIOD / 2)
        fb |= (time >= edge + phase) & (time < edge + phase + blocks.PERIOD / 2)
        if phase > DELAYS["up_set_s"] - DELAYS["up_clear_s"]:
            up |= (time >= edge + DELAYS["up_set_s"]) & (time < edge + phase + DELAYS["up_clear_s"])
        if phase < DELAYS["dn_clear_s"] - DELAYS["dn_set_s"]:
            dn |= (time >= edge + phase + DELAYS["dn_set_s"]) & (time < edge + DELAYS["dn_clear_s"])
    return {"time": time, "v(ref)": vdd * ref, "v(fb)": vdd * fb, "v(up)": vdd * ~up, "v(dn)": vdd * dn,
            "i(vhold)": current * (up.astype(float) - dn) + steady}


SWEEP = blocks.Sweep(np.array([-400, -200, -100, -30, -10, 0, 10, 30, 50, 100, 200, 400]) * 1e-12)


def test_detector_figures_of_an_ideal_detector_and_pump():
    waves = detector_waves(SWEEP, 12e-6, -0.05e-6)
    figures = blocks.detector_figures(waves, SWEEP, 1.2, -0.05e-6)
    for name, delay in DELAYS.items():
        assert figures[name] == pytest.approx(delay, abs=3e-12)
    assert figures["up_current"] == pytest.approx(12e-6, rel=0.01)
    assert figures["dn_current"] == pytest.approx(12e-6, rel=0.01)
    assert figures["up_q0_c"] == pytest.approx(0, abs=0.03e-15)
    phases = SWEEP.phases[blocks.WARM_CYCLES::blocks.REPEATS]
    assert figures["phases"] == pytest.approx(phases, abs=3e-12)
    # between -5 and -45 ps both switches close in one cycle, and the net is their difference
    up = np.clip(phases + 45e-12, 0, None)
    dn = np.clip(-phases - 5e-12, 0, None)
    assert figures["charges"] == pytest.approx(12e-6 * (up - dn), abs=0.05e-15)
    # the steady current of the other sign leaves its charge over a period twice in each cycle
    swapped = blocks.detector_figures(waves, SWEEP, 1.2, 0.05e-6)
    assert swapped["charges"] - figures["charges"] == pytest.approx(np.full(phases.size, -2e-15), abs=0.01e-15)


def test_detector_figures_follow_the_current_and_its_sign():
    doubled = blocks.detector_figures(detector_waves(SWEEP, 24e-6, -0.05e-6), SWEEP, 1.2, -0.05e-6)
    assert doubled["up_current"] == pytest.approx(24e-6, rel=0.01)
    with pytest.raises(WaveformError):
        blocks.detector_figures(detector_waves(SWEEP, -12e-6, -0.05e-6), SWEEP, 1.2, -0.05e-6)


def test_detector_figures_refuse_a_run_that_does_not_follow_the_sweep():
    waves = detector_waves(SWEEP, 12e-6, -0.05e-6)
    shifted = blocks.Sweep(SWEEP.phases[blocks.WARM_CYCLES::blocks.REPEATS] + 100e-12)
    with pytest.raises(WaveformError):
        blocks.detector_figures(waves, shifted, 1.2, -0.05e-6)
    cut = {name: waves[name][: waves["time"].size // 2] for name in waves}
    with pytest.raises(WaveformError):
        blocks.detector_figures(cut, SWEEP, 1.2, -0.05e-6)
