#!/usr/bin/env python3
import argparse
import json
import os
import sys
from pathlib import Path

sys.path[0] = str(Path(__file__).resolve().parent.parent)
from benches.model import COLD_STOP, Bench
from model.deck import CTRL_START, ModelError
from model.measure import MeasureError


class RunFolder:
    """The loop model needs no kit: a run folder and a CPU tally stand in for the bench's simulator."""

    def __init__(self, folder):
        self.folder = folder
        self.cpu = {}


def main():
    parser = argparse.ArgumentParser(description="one cold start of the loop model with the logic")
    parser.add_argument("--fits", type=Path, default=Path("runs/model.tt.fits.json"))
    parser.add_argument("--divide", type=int, default=32)
    parser.add_argument("--folder", type=Path, default=Path("build/coldstart"))
    args = parser.parse_args()
    if not 16 <= args.divide <= 32:
        sys.exit("coldstart: N must lie in 16 to 32")

    fits = json.loads(args.fits.read_text())
    source = fits.pop("generated_by", None)
    if source is None:
        sys.exit(f"coldstart: {args.fits} does not say which run made it")

    bench = Bench(RunFolder(args.folder.resolve()))
    bench.model_cpu = 0.0
    try:
        result = bench.run_model(f"cold{args.divide}", fits, args.divide, COLD_STOP, ctrl=CTRL_START)
        lock = bench.lock_of(result, args.divide, min(COLD_STOP, result["time"][-1]))
    except (ModelError, MeasureError) as error:
        sys.exit(f"coldstart: {error}")

    print(f"fits = {args.fits} ({source})")
    print(f"divide = {args.divide}")
    print(f"lock_us = {lock * 1e6:.3f}" if lock is not None else f"lock_us = none by {COLD_STOP * 1e6:.0f} us")
    print(f"final_ghz = {result['freq'][-1] / 1e9:.4f}")
    print(f"vctrl_final_v = {result['vctrl'][-1]:.4f}")
    print(f"cpu_s = {bench.model_cpu:.1f}")
    if lock is None:
        sys.exit(1)


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    main()
