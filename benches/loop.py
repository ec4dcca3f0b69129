"""Tapro's closed loop at N = 12 on transistors, from presets that its own tuning sweep finds."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tapro import lock, presets, tuning  # noqa: E402
from tapro.waves import WaveformError, crossings, frequency, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TARGET_HZ = 600e6
N = 12
NSEL = (0, 1)  # s0, s1: divide by 6 after the divide by 2
REFERENCE_HZ = presets.REFERENCE_HZ
PERIOD = 1 / REFERENCE_HZ
STEP = 1 / (50 * TARGET_HZ)
ENABLE_AT = 100e-9
SETTLE = 4.5e-6
INITIAL_LEAD = 0.5e-9
REFERENCE_EDGE = 100e-12
SWEEP_STOP = 45e-9
SWEEP_FROM = 15e-9
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class Setting:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.dvdd = float(os.environ.get("SIGNOFF_DVDD", self.vdd))
        except KeyError as missing:
            sys.exit(f"loop: {missing} is not set; run this through signoff")
        for path in (self.header, self.netlist, STDCELL, ROOT / "spice/tapro_pll.spice"):
            if not path.is_file():
                sys.exit(f"loop: {path} does not exist")


def deck(setting, title, band, trim, vctrl, stop, pump_enable_at=None, reference_delay=None, save=()):
    """A deck of tapro_pll with its output load, codes held by sources, vctrl and the filter preset."""
    bits = lambda value, count: [(value >> index) & 1 for index in range(count)]
    high = setting.dvdd
    level = lambda bit: f"{high if bit else 0}"
    codes = dict(zip(("b0", "b1", "b2"), bits(band, 3))) | dict(zip(("t0", "t1", "t2"), bits(trim, 3)))
    codes |= {"s0": NSEL[0], "s1": NSEL[1], "sel_lo": 0, "sel_mid": 0, "sel_hi": 0, "en": 1}
    lines = [
        f"* {title}",
        f".include {setting.header}",
        f".include {setting.netlist}",
        f".include {STDCELL}",
        f".include {ROOT / 'spice/tapro_pll.spice'}",
        "vavdd avdd 0 {vdd}",
        "vdvdd dvdd 0 {dvdd}",
    ]
    lines += [f"v{name} {name} 0 {level(bit)}" for name, bit in codes.items()]
    if pump_enable_at is None:
        lines.append("vpump_en pump_en 0 0")
    else:
        lines.append(f"vpump_en pump_en 0 pwl(0 0 {pump_enable_at:.6e} 0 {pump_enable_at + 100e-12:.6e} {high})")
    width = PERIOD / 2 - REFERENCE_EDGE
    if reference_delay is None:
        lines.append("vrefsource refsource 0 0")
    else:
        lines.append(f"vrefsource refsource 0 pulse(0 {high} {reference_delay:.6e} {REFERENCE_EDGE:.3e} {REFERENCE_EDGE:.3e} {width:.6e} {PERIOD:.6e})")
    lines += [
        "* reference through 50 ohm with 100 ps edges",
        "rrefsource refsource refin 50",
        "xpll avdd 0 refin en pump_en b0 b1 b2 t0 t1 t2 s0 s1 sel_lo sel_mid sel_hi clkout fb ref tapro_pll",
        "* serializer load: eight flop clock pins and 20 fF of wire",
        "cclkout clkout 0 20f",
    ]
    lines += [f"xload{k} q{k} qb{k} clkout qb{k} dvdd dvdd 0 sg13g2_dfrbp_1" for k in range(8)]
    lines += [
        f".ic v(xpll.vctrl)={vctrl:.4f} v(xpll.xlf.zero)={vctrl:.4f} v(xpll.ph0)=0",
        ".save " + " ".join(["v(clkout)", "v(fb)", "v(refin)", *save]),
        ".control",
        "set num_threads=1",
        f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata wave.txt {' '.join(['v(clkout)', 'v(fb)', 'v(refin)', *save])}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(setting, name, text, stop):
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"loop: ngspice failed in {folder}, see run.log")
    waves = read_wrdata(folder / "wave.txt")
    if waves["time"][-1] < stop * (1 - 1e-6):
        sys.exit(f"loop: ngspice stopped at {waves['time'][-1]:.4g} s in {folder}, before {stop:.4g} s")
    return waves, time.monotonic() - started


def ring_frequency(setting, band, vctrl):
    waves, _ = simulate(setting, f"sweep_b{band}_{vctrl:.3f}", deck(setting, "tuning point", band, 3, vctrl, SWEEP_STOP), SWEEP_STOP)
    edges = crossings(waves["time"], waves["v(clkout)"], setting.vdd / 2, "rise", setting.vdd / 10)
    return frequency(edges[edges > SWEEP_FROM])


def find_presets(setting):
    """Band at the mid tap nearest 600 MHz, trim from the 0.3 V and 0.9 V counts, and the lock voltage."""
    middle, mid_volts = {}, setting.vdd / 2
    for band in range(8):
        middle[band] = ring_frequency(setting, band, mid_volts)
        print(f"sweep_f_mid_mhz_b{band} = {middle[band] / 1e6:.2f}")
        if middle[band] > TARGET_HZ:
            break
    band = tuning.best_band(middle, TARGET_HZ)
    points = {mid_volts: middle[band]}
    for volts in (setting.vdd / 4, 3 * setting.vdd / 4):
        points[volts] = ring_frequency(setting, band, volts)
    difference = presets.count_difference(points[setting.vdd / 4], points[3 * setting.vdd / 4], N)
    trim = presets.trim_code(difference)
    volts = sorted(points)
    estimate = tuning.vctrl_for(volts, [points[v] for v in volts], TARGET_HZ)
    points[estimate] = ring_frequency(setting, band, estimate)
    volts = sorted(points)
    vctrl = tuning.vctrl_for(volts, [points[v] for v in volts], TARGET_HZ)
    print(f"preset_band = {band}")
    print(f"preset_trim = {trim}")
    print(f"preset_count_difference = {difference}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    return band, trim, vctrl


def first_fb_edge(setting, band, trim, vctrl):
    """Time of the first fb rising edge after the pump would be enabled, with the pump off and no reference."""
    stop = ENABLE_AT + 2 * PERIOD
    waves, _ = simulate(setting, "phase", deck(setting, "fb phase with the pump off", band, trim, vctrl, stop), stop)
    edges = crossings(waves["time"], waves["v(fb)"], setting.vdd / 2, "rise", setting.vdd / 10)
    later = edges[edges > ENABLE_AT + 5e-9]
    if later.size == 0:
        sys.exit("loop: fb has no edge after the pump enable; the oscillator or dividers do not run")
    return later[0]


def main():
    setting = Setting()
    started = time.monotonic()
    band, trim, vctrl = find_presets(setting)

    # The reference stays low until its first edge, 0.5 ns ahead of the chosen fb edge, so the
    # run matches the pump-off run that found that edge until then.
    target_edge = first_fb_edge(setting, band, trim, vctrl)
    reference_edge = target_edge - INITIAL_LEAD
    delay = reference_edge - REFERENCE_EDGE / 2
    enable = reference_edge - 1e-9
    stop = enable + SETTLE
    text = deck(setting, "closed loop at N = 12", band, trim, vctrl, stop, enable, delay,
                save=("v(xpll.vctrl)", "i(vavdd)", "i(vdvdd)"))
    waves, seconds = simulate(setting, "loop", text, stop)

    t = waves["time"]
    refs = crossings(t, waves["v(refin)"], setting.dvdd / 2, "rise", setting.dvdd / 10)
    fbs = crossings(t, waves["v(fb)"], setting.vdd / 2, "rise", setting.vdd / 10)
    refs = refs[(refs > enable) & (refs < stop - PERIOD / 2)]
    phases = lock.cycle_phases(refs, fbs, PERIOD)
    np.savetxt(setting.folder / "phases.txt", np.column_stack([refs, phases]), header="reference_edge_s fb_minus_reference_s")
    locked = lock.locked_cycles(phases)
    print(f"locked_cycles = {locked}")
    print(f"initial_phase_ps = {phases[0] * 1e12:.1f}")
    if locked < 20:
        sys.exit("loop: the loop did not settle, so phase error, spur and power are not given")

    # figures over the settled tail
    print(f"phase_error_ps = {abs(lock.final_phase(phases)) * 1e12:.2f}")
    window = 20 * PERIOD
    outs = crossings(t, waves["v(clkout)"], setting.vdd / 2, "rise", setting.vdd / 10)
    tail = outs[outs > stop - window - PERIOD]
    cycles = int(round(TARGET_HZ / REFERENCE_HZ)) * 20
    if tail.size < cycles + 1:
        sys.exit("loop: too few output edges in the settled tail")
    print(f"clkout_mhz = {frequency(tail[:cycles + 1]) / 1e6:.3f}")
    print(f"spur_dbc = {lock.spur_dbc(tail[:cycles + 1], TARGET_HZ, REFERENCE_HZ):.2f}")
    avdd = -lock.mean_over(t, waves["i(vavdd)"], stop - window, stop) * setting.vdd
    dvdd = -lock.mean_over(t, waves["i(vdvdd)"], stop - window, stop) * setting.dvdd
    print(f"power_avdd_mw = {avdd * 1e3:.3f}")
    print(f"power_dvdd_mw = {dvdd * 1e3:.3f}")
    print(f"power_mw = {(avdd + dvdd) * 1e3:.3f}")
    ripple = waves["v(xpll.vctrl)"][t > stop - window]
    print(f"vctrl_final_v = {np.mean(ripple):.4f}")
    print(f"vctrl_ripple_mv = {(np.max(ripple) - np.min(ripple)) * 1e3:.3f}")

    loads = presets.device_count(STDCELL.read_text(), "sg13g2_dfrbp_1") * 8
    pll = presets.device_count(setting.netlist.read_text() + (ROOT / "spice/tapro_pll.spice").read_text(), "tapro_pll")
    print(f"devices = {pll + loads}")
    print(f"loop_run_minutes = {seconds / 60:.1f}")
    print(f"bench_minutes = {(time.monotonic() - started) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, ValueError) as error:
        sys.exit(f"loop: {error}")
