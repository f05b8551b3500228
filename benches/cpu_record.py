#!/usr/bin/env python3
"""CPU of each bench in one signoff run, from its run folders, as runs/ci-cpu.txt records it.

The project's own commands print their CPU (cpu_total_s, or cpu_s for the supply-ramp bench and
cpu_seconds for the logic bench). A deck bench runs one ngspice process a folder, single-threaded, so its
CPU is taken as the time from its deck to the last write of its log.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

PRINTED = re.compile(r"(?m)^(cpu_total_s|cpu_s|cpu_seconds)\s*=\s*([-+0-9.eE]+)")


def folder_cpu(folder):
    """CPU seconds of one run folder, printed or from its deck and log; None when neither is there."""
    command = folder / "command.log"
    if command.is_file():
        found = dict(PRINTED.findall(command.read_text(errors="replace")))
        for name in ("cpu_total_s", "cpu_s", "cpu_seconds"):
            if name in found:
                return float(found[name])
        raise ValueError(f"{command}: no cpu figure printed")
    deck, log = folder / "run.sp", folder / "run.log"
    if deck.is_file() and log.is_file():
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        if seconds < 0:
            raise ValueError(f"{folder}: log older than its deck")
        return seconds
    return None


def bench_cpu(spec):
    """CPU seconds by bench and by run folder (corner or sample) under one spec folder."""
    table = defaultdict(dict)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = folder_cpu(run)
            if seconds is not None:
                table[bench.name][run.name] = seconds
    return table


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff_folder", type=Path, help="build/signoff/NAME of a finished signoff run")
    parser.add_argument("--title", required=True, help="the run that made the folder")
    args = parser.parse_args(argv)
    spec = args.signoff_folder / "spec"
    if not spec.is_dir():
        sys.exit(f"{spec} is not a signoff spec folder")
    lines = [f"# CPU by bench, {args.title}; written by benches/cpu_record.py", "bench run cpu_min"]
    total = 0.0
    for bench, runs in bench_cpu(spec).items():
        for run, seconds in runs.items():
            lines.append(f"{bench} {run} {seconds / 60:.2f}")
        lines.append(f"{bench} all {sum(runs.values()) / 60:.2f}")
        total += sum(runs.values())
    faults = args.signoff_folder / "faults"
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else []:
        seconds = sum(sum(runs.values()) for runs in bench_cpu(fault / "run" / "spec").values()) \
            if (fault / "run" / "spec").is_dir() else 0.0
        lines.append(f"fault:{fault.name} all {seconds / 60:.2f}")
        total += seconds
    lines.append(f"benches_and_faults all {total / 60:.2f}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
