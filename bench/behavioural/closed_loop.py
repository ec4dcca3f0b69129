#!/usr/bin/env python3
"""Closed loop of tapro_pll at N = 12, any leaf behavioural or transistor, in plain ngspice."""

import argparse
import os
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tapro import lock, loopdeck, presets  # noqa: E402
from tapro.loopdeck import EDGE, ENABLE_AT, INITIAL_LEAD, PERIOD, SETTLE, TARGET_HZ  # noqa: E402
from tapro.waves import WaveformError  # noqa: E402

HERE = Path(__file__).resolve().parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = PDK / "libs.tech/ngspice/.spiceinit"

LEAVES = ("tapro_bias", "tapro_bands", "tapro_ring", "tapro_buffer", "tapro_div2", "tapro_div456",
          "tapro_refbuf", "tapro_pfd", "tapro_cp", "tapro_lf", "tapro_taps")
# The oscillator stand-ins pass the frequency itself on tune, so these three swap together.
OSCILLATOR = ("tapro_bias", "tapro_bands", "tapro_ring")

CORNERS = {
    "tt": dict(vdd=1.2, temp=27, mos="mos_tt", res="res_typ", cap="cap_typ"),
    "ss": dict(vdd=1.14, temp=125, mos="mos_ss", res="res_wcs", cap="cap_wcs"),
    "ff": dict(vdd=1.26, temp=-40, mos="mos_ff", res="res_bcs", cap="cap_bcs"),
}

# tuning law of the oscillator stand-ins, f = (5 + band) x unit x (1 + gain (vctrl - 0.6 V))
UNIT_HZ = 73e6
GAIN = 0.6


def standin_presets():
    """Band whose 600 MHz point lies nearest 0.6 V under the stand-in law, and that point."""
    points = {band: 0.6 + (TARGET_HZ / ((5 + band) * UNIT_HZ) - 1) / GAIN for band in range(8)}
    band = min(points, key=lambda code: abs(points[code] - 0.6))
    return band, points[band]


def models(corner, transistor):
    """Model, leaf and top lines of a plain ngspice deck at one corner."""
    values = CORNERS[corner]
    leaves = [ROOT / "spice" / f"{leaf}.spice" if leaf in transistor else HERE / f"{leaf}.spice" for leaf in LEAVES]
    return [
        f".lib cornerMOSlv.lib {values['mos']}",
        f".lib cornerRES.lib {values['res']}",
        f".lib cornerCAP.lib {values['cap']}",
        f".include {STDCELL}",
        *[f".include {path}" for path in leaves],
        f".include {ROOT / 'spice/tapro_pll.spice'}",
        f".param vdd={values['vdd']} dvdd={values['vdd']}",
        f".temp {values['temp']}",
        ".options method=trap",
    ]


def simulate(folder, text, stop):
    """Run one deck in its own folder with the kit's start-up file beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK.parent))
    return loopdeck.simulate(folder, text, stop, environment)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistor", default="", help="comma-separated leaves taken from spice/ (default none)")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--band", type=int, help="band code, needed with a transistor oscillator")
    parser.add_argument("--vctrl", type=float, help="lock voltage to preset, needed with a transistor oscillator")
    parser.add_argument("--trim", type=int, default=3, choices=range(8))
    parser.add_argument("--stop", type=float, default=SETTLE["tt"], help="settling time after the pump enable, s")
    parser.add_argument("--name", help="run folder under build/behavioural/")
    parser.add_argument("--quick", action="store_true",
                        help="screen with a capacitor in place of the eight flops, which take most of the run time")
    options = parser.parse_args()

    transistor = {leaf.strip() for leaf in options.transistor.split(",") if leaf.strip()}
    unknown = transistor - set(LEAVES)
    if unknown:
        sys.exit(f"closed_loop: {', '.join(sorted(unknown))} is not a leaf of tapro_pll")
    missing = [leaf for leaf in transistor if not (ROOT / "spice" / f"{leaf}.spice").is_file()]
    if missing:
        sys.exit(f"closed_loop: spice/ has no {', '.join(sorted(missing))} yet")
    swapped = transistor & set(OSCILLATOR)
    if swapped and swapped != set(OSCILLATOR):
        sys.exit("closed_loop: tapro_bias, tapro_bands and tapro_ring swap together, since the stand-ins carry frequency on tune")
    if swapped and (options.band is None or options.vctrl is None):
        sys.exit("closed_loop: a transistor oscillator needs --band and --vctrl from its tuning sweep")
    band, vctrl = standin_presets()
    band = band if options.band is None else options.band
    vctrl = vctrl if options.vctrl is None else options.vctrl
    vdd = CORNERS[options.corner]["vdd"]
    name = options.name or f"{options.corner}_" + ("_".join(sorted(leaf[6:] for leaf in transistor)) or "behavioural")
    name += "_quick" if options.quick and not options.name else ""
    folder = ROOT / "build/behavioural" / name
    print(f"output_load = {'44 fF lumped, screening only' if options.quick else 'eight sg13g2_dfrbp_1 and 20 fF'}")
    print(f"preset_band = {band}")
    print(f"preset_trim = {options.trim}")
    print(f"preset_vctrl_v = {vctrl:.4f}")

    # phase of fb with the pump held off
    lines = models(options.corner, transistor)
    ring = "tapro_ring" in transistor
    stop = ENABLE_AT + 2 * PERIOD
    text = loopdeck.deck("fb phase with the pump off", lines, band, options.trim, vctrl, stop,
                         flops=not options.quick, ring_kick=ring)
    waves, _ = simulate(folder / "phase", text, stop)

    # Reference leads that fb edge by 0.5 ns. A tri-state PFD holds either UP or DN for
    # a steady phase offset, whichever its start gave it, so one extra reference pulse
    # two cycles earlier sets UP. The pump starts 3 ns before the leading edge.
    reference_edge = loopdeck.first_fb_edge(waves, vdd) - INITIAL_LEAD
    enable = reference_edge - 3e-9
    stop = enable + options.stop
    text = loopdeck.deck(f"tapro_pll closed loop at N = 12, {options.corner}, transistor leaves: {', '.join(sorted(transistor)) or 'none'}",
                         lines, band, options.trim, vctrl, stop, pump_enable_at=enable,
                         reference_delay=(reference_edge - EDGE / 2) % PERIOD,
                         extra_pulse_at=reference_edge - 2 * PERIOD - 7e-9, flops=not options.quick, ring_kick=ring)
    waves, seconds = simulate(folder / "loop", text, stop)

    references, phases = loopdeck.phases(waves, vdd, vdd, enable, stop)
    np.savetxt(folder / "phases.txt", np.column_stack([references, phases]), header="reference_edge_s fb_minus_reference_s")
    devices = 0 if options.quick else presets.device_count(STDCELL.read_text(), "sg13g2_dfrbp_1") * 8
    devices += presets.device_count("\n".join(Path(path).read_text() for path in presets.include_paths(text)
                                              if Path(path).parent != STDCELL.parent), "tapro_pll")

    print(f"initial_phase_ps = {phases[0] * 1e12:.1f}")
    print(f"locked_cycles = {lock.locked_cycles(phases)}")
    print(f"run_minutes = {seconds / 60:.2f}")
    print(f"devices = {devices}")
    print(f"phase_error_ps = {lock.final_phase(phases) * 1e12:.2f}")
    figures = loopdeck.settled_figures(waves, vdd, stop)
    print(f"clkout_mhz = {figures['clkout_mhz']:.3f}")
    print(f"vctrl_final_v = {figures['vctrl_final_v']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, ValueError) as error:
        sys.exit(f"closed_loop: {error}")
