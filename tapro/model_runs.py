"""Building and running the real-number model's benches under Icarus and Verilator."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import lock
from .model_parameters import MODULUS
from .presets import REFERENCE_HZ

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
SIMULATORS = ("icarus", "verilator")
PERIOD = 1 / REFERENCE_HZ


class ModelError(RuntimeError):
    """A model bench did not build, did not run to its end, or flagged a violation."""


def sources(top):
    files = [MODEL / "tapro_analog.sv", MODEL / "tapro_reference.sv"]
    if top == "tapro_model_bench":
        logic = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "rtl/sim").glob("*.sv"))
        if not logic:
            raise ModelError("rtl/ holds no control logic")
        files += [*logic, MODEL / "tapro_model.sv"]
    files.append(MODEL / f"{top}.sv")
    for path in files:
        if not path.is_file():
            raise ModelError(f"{path} does not exist")
    return files


def _call(command, folder, log_name):
    with open(folder / log_name, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / log_name).read_text()
    if result.returncode != 0:
        raise ModelError(f"{command[0]} failed in {folder}, see {log_name}:\n{text[-2000:]}")
    return text


def build(simulator, top, folder):
    """Compile a bench; the command that runs it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = [str(path) for path in sources(top)]
    if simulator == "icarus":
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise ModelError("Icarus Verilog (iverilog, vvp) is not installed")
        image = folder / f"{top}.vvp"
        _call(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), *files], folder, "build.log")
        return ["vvp", "-n", str(image)]
    if simulator == "verilator":
        if shutil.which("verilator") is None:
            raise ModelError("Verilator is not installed")
        # The model's delays are read from its parameter file, so none is known to be
        # non-zero when it is compiled.
        _call(["verilator", "--binary", "--timing", "--sched-zero-delay", "--build-jobs", "1",
               "--top-module", top, "-Mdir", "objects", "-o", top, *files], folder, "build.log")
        return [str(folder / "objects" / top)]
    raise ValueError(f"simulator must be icarus or verilator, not {simulator!r}")


def run(command, folder, plusargs, log_name="run.log"):
    """Run a built bench with its plusargs; its edge file, which must close with its end line."""
    folder = Path(folder)
    edges = folder / "edges.txt"
    if edges.exists():
        edges.unlink()
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    text = _call([*command, f"+edges={edges}", *arguments], folder, log_name)
    if any("error:" in line.lower() or "fatal:" in line.lower() for line in text.splitlines()):
        raise ModelError(f"the model flagged an error in {folder / log_name}:\n{text[-2000:]}")
    return read_edges(edges)


def read_edges(path):
    """Times in seconds of each kind of event in a bench's edge file, and the figures of its end line."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    events, end = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "end":
                end = {words[k]: float(words[k + 1]) for k in range(2, len(words) - 1, 2)}
                end["time"] = float(words[1]) * 1e-9
                continue
            if len(words) != 2:
                raise ValueError
            events.setdefault(words[0], []).append(float(words[1]) * 1e-9)
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number} is garbled: {line.strip()[:60]}") from None
    if end is None:
        raise ModelError(f"{path} has no end line, so its bench stopped early")
    if end.get("violations", 0) != 0:
        raise ModelError(f"{path}: the model counted {end['violations']:.0f} violations")
    result = {name: np.array(times) for name, times in events.items()}
    result["end"] = end
    return result


def forced_plusargs(parameters, n, band, trim, vctrl, **timing):
    """Plusargs of the forced-code bench; timing holds first_ns, pump_ns, stop_ns, cycles or modulation."""
    if n not in MODULUS:
        raise ValueError(f"N must be 8, 10 or 12, not {n}")
    if not (0 <= band <= 7 and 0 <= trim <= 7):
        raise ValueError("band and trim codes run from 0 to 7")
    arguments = {"tapro_params": Path(parameters).resolve(), "n": n, "band": band, "trim": trim,
                 "tapro_vctrl": f"{vctrl:.6f}"}
    for name, value in timing.items():
        arguments[name] = f"{value:.6f}" if isinstance(value, float) else value
    return arguments


# The loop bench's sequence on transistors, which the forced runs repeat
FB_AFTER = 105e-9
PRE_ROLL = 10e-9
SETTLE = 4.5e-6


def first_fb_edge(command, folder, parameters, n, band, trim, vctrl):
    """The first fb edge after 105 ns of a run with the pump off and no reference."""
    edges = run(command, folder, forced_plusargs(parameters, n, band, trim, vctrl, stop_ns=(FB_AFTER + 2 * PERIOD) * 1e9),
                log_name="phase.log")
    later = edges.get("fb", np.array([]))
    later = later[later > FB_AFTER]
    if later.size == 0:
        raise ModelError(f"fb has no edge after {FB_AFTER * 1e9:.0f} ns in {folder}")
    return later[0]


def step_start(command, folder, parameters, n, band, trim, vctrl, lead):
    """First reference edge, pump enable and step edge of a phase step of `lead` seconds.

    A first run with the pump off and no reference finds the first fb edge after 105 ns.
    The step edge lies `lead` ahead of it, the reference runs from the first of its edges
    after 10 ns, and the pump is enabled a quarter period before the step, as the loop
    bench does. With the pump off the model's fb does not depend on the reference, so the
    second run repeats the first until then.
    """
    if not 0 < lead < PERIOD / 4:
        raise ValueError(f"the reference's lead must lie between 0 and a quarter period, not {lead}")
    step = first_fb_edge(command, folder, parameters, n, band, trim, vctrl) - lead
    first = step - np.floor((step - PRE_ROLL) / PERIOD) * PERIOD
    return first, step - PERIOD / 4, step


def step_response(parameters, n, band, trim, vctrl, lead, folder, settle=SETTLE, simulator="icarus"):
    """fb minus reference at each reference edge after a phase step, with the codes held.

    tapro_analog runs with band, trim and N held, no sequencer, and vctrl and C0 preset to
    vctrl. The reference's edge at the step leads an fb edge by `lead`, and the run goes on
    `settle` seconds after it (see step_start). Returns the reference edges after the pump
    enable and fb minus reference at each, both in seconds; a cycle with no fb edge within
    half a period gives NaN.
    """
    folder = Path(folder)
    command = build(simulator, "tapro_forced_bench", folder)
    first, enable, step = step_start(command, folder, parameters, n, band, trim, vctrl, lead)
    stop = step + settle
    cycles = int(np.floor((stop - first) / PERIOD)) + 1
    edges = run(command, folder, forced_plusargs(parameters, n, band, trim, vctrl, first_ns=first * 1e9,
                                                 pump_ns=enable * 1e9, cycles=cycles))
    if "ref" not in edges or "fb" not in edges:
        raise ModelError(f"the bench in {folder} wrote no reference or fb edges")
    references = edges["ref"]
    references = references[(references > enable) & (references < stop - PERIOD / 2)]
    return references, lock.cycle_phases(references, edges["fb"], PERIOD)


def check_steps(parameters, n, band, trim, vctrl, phase, steps, cycles, folder, simulator="icarus",
                pump_lead=1e-9):
    """fb minus the reference at each reference edge of a run that starts in lock and takes phase steps.

    A first run with the pump off finds the first fb edge after 105 ns. The reference's edge
    that counts as cycle 0 lies `phase` ahead of it, so that fb lags the reference by `phase`,
    and the reference runs on a whole number of periods back to its first edge after 10 ns.
    The pump is enabled pump_lead before cycle 0. steps maps a cycle to a step of fb minus the
    reference from that cycle on, made by moving the reference the other way. Returns the
    reference edges from cycle 0 to cycle `cycles` - 1 and fb minus the reference at each.
    """
    folder = Path(folder)
    command = build(simulator, "tapro_forced_bench", folder)
    aligned = first_fb_edge(command, folder, parameters, n, band, trim, vctrl) - phase
    early = int(np.floor((aligned - PRE_ROLL) / PERIOD))
    first = aligned - early * PERIOD
    lines = []
    for cycle in sorted(steps):
        if not 0 < cycle < cycles:
            raise ValueError(f"a step at cycle {cycle} lies outside the run's {cycles} cycles")
        lines.append(f"{cycle + early} {-steps[cycle]:.6e}")
    (folder / "steps.txt").write_text("\n".join(lines) + "\n")
    enable = aligned - pump_lead
    edges = run(command, folder, forced_plusargs(parameters, n, band, trim, vctrl, first_ns=first * 1e9,
                                                 pump_ns=enable * 1e9, cycles=early + cycles,
                                                 steps=folder / "steps.txt"))
    if "ref" not in edges or "fb" not in edges:
        raise ModelError(f"the bench in {folder} wrote no reference or fb edges")
    references = edges["ref"][early:]
    if references.size != cycles:
        raise ModelError(f"the bench in {folder} wrote {references.size} reference edges from cycle 0, not {cycles}")
    return references, lock.cycle_phases(references, edges["fb"], PERIOD)
