"""The control logic's self-checking bench under Icarus and Verilator, and its reset test under Icarus."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

RTL = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "rtl/sim").glob("*.sv"))
MODEL = ROOT / "model/tapro_analog.sv"
BENCH = ROOT / "tb/tapro_ctrl_tb.sv"
RESET_TEST = ROOT / "tb/tapro_ctrl_reset_tb.sv"

# Every case of tb/tapro_ctrl_tb.sv, in its order
CASES = (
    ["lock_n8", "lock_n10", "lock_n12",
     "cal_band7_slow", "cal_band0_fast", "cal_difference_not_positive", "cal_assist_runs_out",
     "reference_stop_locked", "reference_stop_band", "reference_stop_trim", "lock_drop_time",
     "fb_within_50ps", "count_on_carry",
     "reference_frequency_change", "acquire_timeout", "band0_fast_n8", "assist_correction"]
    + [f"trim_override_{code}" for code in range(8)]
    + ["band_override", "n_written_while_locked"]
    + [f"enable_toggle_{state}" for state in ("off", "bias", "band", "trim", "assist", "acquire", "locked", "retry")]
)

CASE_BEGINS = re.compile(r"^CASE (\S+) begins at ")
CASE_ENDS = re.compile(r"^CASE (\S+) ends checks=(\d+) failures=(\d+)$")
FAILED = re.compile(r"^FAIL (\S+): ")
SUMMARY = re.compile(r"^bench (cases|failures) = (\d+)$")
UNKNOWN = re.compile(r"^unknown_outputs = (.*)$")


class LogError(Exception):
    """A simulation log that does not say what the bench did."""


def parse_bench(text, expected=CASES):
    """Failed checks of a bench log, with each case's checks and failures.

    Every expected case must begin and end in order, and the counts of the FAIL lines, the case
    lines and the summary must agree."""
    cases, failed_lines, summary, open_case = {}, [], {}, None
    for line in text.splitlines():
        line = line.rstrip()
        if match := CASE_BEGINS.match(line):
            if open_case is not None:
                raise LogError(f"case {match.group(1)} begins inside case {open_case}")
            open_case = match.group(1)
        elif line.startswith("CASE "):
            match = CASE_ENDS.match(line)
            if not match:
                raise LogError(f"unreadable case line: {line}")
            if match.group(1) != open_case:
                raise LogError(f"case {match.group(1)} ends but {open_case} is running")
            cases[open_case] = (int(match.group(2)), int(match.group(3)))
            open_case = None
        elif match := FAILED.match(line):
            if match.group(1) != open_case:
                raise LogError(f"a failure of {match.group(1)} outside its case")
            failed_lines.append(line)
        elif line.startswith("bench "):
            match = SUMMARY.match(line)
            if not match or match.group(1) in summary:
                raise LogError(f"unreadable or repeated summary line: {line}")
            summary[match.group(1)] = int(match.group(2))

    if open_case is not None:
        raise LogError(f"case {open_case} never ends")
    if set(summary) != {"cases", "failures"}:
        raise LogError("the bench summary is missing")
    if list(cases) != list(expected):
        missing = [name for name in expected if name not in cases]
        extra = [name for name in cases if name not in expected]
        raise LogError(f"cases missing {missing}, unexpected {extra}, or out of order")
    if summary["cases"] != len(cases):
        raise LogError(f"the summary counts {summary['cases']} cases, the log {len(cases)}")
    per_case = sum(failures for _, failures in cases.values())
    if not summary["failures"] == per_case == len(failed_lines):
        raise LogError(f"failures disagree: summary {summary['failures']}, cases {per_case}, lines {len(failed_lines)}")
    return {"failures": per_case, "cases": cases, "failed_lines": failed_lines}


def parse_reset(text):
    """Output bits that the reset test saw unknown."""
    found = [UNKNOWN.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise LogError(f"the reset test printed {len(found)} counts of unknown outputs")
    value = found[0].group(1).strip()
    if not value.isdigit():
        raise LogError(f"unreadable count of unknown outputs: {value}")
    return int(value)


def run(command, folder, log_name):
    """Run one tool, keep its log, and stop the bench if it fails."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OBJCACHE": ""})
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-3000:] + result.stderr[-3000:])
        sys.exit(f"logic: {command[0]} exited with {result.returncode}, see {folder / log_name}")
    return result.stdout


def main():
    for tool in ("iverilog", "vvp", "verilator"):
        if shutil.which(tool) is None:
            sys.exit(f"logic: {tool} is not installed")
    for path in RTL + [MODEL, BENCH, RESET_TEST]:
        if not path.is_file():
            sys.exit(f"logic: {path} does not exist")

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in RTL]

    # reset test, Icarus only, because Verilator has no unknowns
    run(["iverilog", "-g2012", "-o", "reset.vvp", *sources, str(RESET_TEST)], folder, "reset_build.log")
    unknown = parse_reset(run(["vvp", "-n", "reset.vvp"], folder, "reset.log"))

    # bench under Icarus
    run(["iverilog", "-g2012", "-o", "bench.vvp", *sources, str(MODEL), str(BENCH)], folder, "icarus_build.log")
    icarus = parse_bench(run(["vvp", "-n", "bench.vvp"], folder, "icarus.log"))

    # The model's delays are computed at run time, which Verilator reports as ZERODLY.
    shutil.rmtree(folder / "verilator", ignore_errors=True)
    run(["verilator", "--binary", "--timing", "-Wno-ZERODLY", "--build-jobs", "1", "--top-module", "tapro_ctrl_tb",
         "-Mdir", "verilator", *sources, str(MODEL), str(BENCH)], folder, "verilator_build.log")
    verilator = parse_bench(run([str(folder / "verilator/Vtapro_ctrl_tb")], folder, "verilator.log"))

    for simulator, result in (("icarus", icarus), ("verilator", verilator)):
        for line in result["failed_lines"]:
            print(f"{simulator}: {line}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic_cases = {len(icarus['cases'])}")
    print(f"failures_icarus = {icarus['failures']}")
    print(f"failures_verilator = {verilator['failures']}")
    print(f"failures = {icarus['failures'] + verilator['failures']}")
    print(f"unknown_outputs = {unknown}")
    print(f"logic_cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60.0:.2f}")


if __name__ == "__main__":
    main()
