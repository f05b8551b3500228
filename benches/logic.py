#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import fits  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
PACKAGE = ROOT / "tests" / "cases" / "logic_fits_pkg.sv"
MODEL = ROOT / "benches" / "logic" / "loop_model.sv"
BENCH = ROOT / "benches" / "logic" / "logic_tb.sv"
RESET = ROOT / "benches" / "logic" / "reset_tb.sv"

# every case of logic_tb.sv; one that goes missing from the output fails the bench
CASES = (
    "cold_start_n16", "cold_start_n24", "cold_start_n32",
    "calibration_cannot_succeed", "zero_near_code_end", "trim_end_recalibration", "late_vcc", "acquire_timeout",
    "window_run_warm_up", "window_fallback_drift", "reference_stopped", "reference_stopped_fallback", "manual_codes",
    "bad_n_write",
    "reset_mid_sequence", "random_div4_phase", "phase_hit_mode1_auto_recal", "phase_hit_mode0_auto_recal",
    "alpha_slow_corner", "mode_1_then_0_in_bias", "mode_0_then_1_in_bias", "mode_change_from_run",
    "dead_pump_after_step_warming", "dead_pump_after_step_cooling", "reference_outage_status",
)

CASE_LINE = re.compile(r"logic\.case (\w+) (pass|miss (\d+))$")
FAIL_LINE = re.compile(r"logic\.fail (\w+): .+$")
FIGURE_LINE = re.compile(r"logic\.figure (\w+) (-?\d+(?:\.\d+)?)$")
SUMMARY_LINE = re.compile(r"logic\.summary cases=(\d+) failures=(\d+)$")
RESET_LINE = re.compile(r"logic\.reset checks=(\d+) unknown_outputs=(\d+) states=([0-8]*)$")
# states the reset test must pass through after its release: idle, bias, search, acquire, calibration, run
RESET_STATES = "012345"


class BenchError(Exception):
    pass


def parse_bench(text, expected=CASES):
    """Cases, failed checks, missed cases and figures from the testbench's output."""
    outcome = {}
    fails = {}
    figures = {}
    summary = None
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("logic."):
            continue
        if line.startswith(("logic.info ", "logic.misses ")):
            continue
        if match := CASE_LINE.match(line):
            name = match.group(1)
            if name in outcome:
                raise BenchError(f"case {name} reported twice")
            outcome[name] = int(match.group(3) or 0)
        elif match := FIGURE_LINE.match(line):
            if match.group(1) in figures:
                raise BenchError(f"figure {match.group(1)} reported twice")
            figures[match.group(1)] = match.group(2)
        elif match := FAIL_LINE.match(line):
            fails[match.group(1)] = fails.get(match.group(1), 0) + 1
        elif match := SUMMARY_LINE.match(line):
            if summary is not None:
                raise BenchError("two summary lines")
            summary = (int(match.group(1)), int(match.group(2)))
        else:
            raise BenchError(f"unparsed line: {line!r}")

    if summary is None:
        raise BenchError("no summary line; the testbench did not finish")
    if summary[0] != len(outcome):
        raise BenchError(f"summary gives {summary[0]} cases, {len(outcome)} were reported")
    if summary[1] != sum(fails.values()):
        raise BenchError(f"summary gives {summary[1]} failures, {sum(fails.values())} were reported")
    for name, count in fails.items():
        if outcome.get(name) != count:
            raise BenchError(f"case {name}: {count} failed checks against its reported {outcome.get(name)}")
    for name, count in outcome.items():
        if count != fails.get(name, 0):
            raise BenchError(f"case {name} reports {count} misses with {fails.get(name, 0)} failed checks")
    if set(outcome) != set(expected):
        missing = sorted(set(expected) - set(outcome))
        extra = sorted(set(outcome) - set(expected))
        raise BenchError(f"cases differ from the list: missing {missing}, unknown {extra}")
    return {
        "cases": len(outcome),
        "failures": summary[1],
        "missed": [name for name in expected if outcome[name]],
        "figures": figures,
    }


def parse_reset(text):
    """Number of output ports that were unknown in or after reset."""
    found = [RESET_LINE.match(line.strip()) for line in text.splitlines() if line.strip().startswith("logic.reset checks")]
    if len(found) != 1 or found[0] is None:
        raise BenchError("no single reset summary line")
    checks, unknown, states = found[0].groups()
    if int(checks) == 0:
        raise BenchError("the reset test sampled nothing")
    if not set(RESET_STATES) <= set(states):
        raise BenchError(f"the reset test passed through states {states or 'none'}, not all of {RESET_STATES}")
    return int(unknown)


def simulate(folder, name, sources):
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {name} with code {ran.returncode}:\n{ran.stderr}")
    return ran.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"logic bench: {tool} not found")
    if PACKAGE.read_text() != fits.build():
        raise SystemExit(f"logic bench: {PACKAGE.relative_to(ROOT)} is stale; run benches/logic/fits.py")

    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()[:1]
    print(f"simulator: {' '.join(version) or 'iverilog, version not printed'}", file=sys.stderr)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "manual"))
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    try:
        bench = parse_bench(simulate(folder, "logic_tb", [PACKAGE] + RTL + [MODEL, BENCH]))
        unknown = parse_reset(simulate(folder, "reset_tb", RTL + [RESET]))
    except BenchError as error:
        raise SystemExit(f"logic bench: {error}")
    cpu = time.process_time() - started + sum(os.times()[2:4])

    print("missed cases: " + (", ".join(bench["missed"]) or "none"), file=sys.stderr)
    print(f"failures = {bench['failures']}")
    print(f"cases = {bench['cases']}")
    print(f"missed_cases = {len(bench['missed'])}")
    print(f"unknown_outputs = {unknown}")
    for name, value in bench["figures"].items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
