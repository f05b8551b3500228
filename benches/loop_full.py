#!/usr/bin/env python3
import argparse
import sys
import time
from pathlib import Path

import numpy as np

# the benches folder goes off the path, because benches/model.py would hide the model package
BENCHES = Path(__file__).resolve().parent
sys.path[:] = [str(BENCHES.parent)] + [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
from benches.loop import LOCK_RANGE, LOCK_RANGE_SHARE, LoopBench, cycle_counts
from model import spice
from model.blocks import PRESET_DCODE, START, reference_edges
from model.spice import T_REF, Codes, SimulationFailed
from model import measure


def settle(bench, cycles):
    """The whole transistor deck from the same presets as the loop bench, injection and tracking on, run
    until the ring's phase against the injections has settled; no behavioural block takes part."""
    band = bench.search_band()
    vctrl, points = bench.trim_vctrl(band, LOCK_RANGE_SHARE * LOCK_RANGE)
    vctrl, points, _ = bench.trim_to_pull_centre(band, vctrl, points)
    fit = bench.pull
    codes = Codes(band=band, dcode=PRESET_DCODE, divide=bench.divide, inj_en=1, track=1)
    edges = reference_edges(START, cycles + 1)
    tstop = edges[-1] - 0.4 * T_REF
    vectors = ["v(xdut.ref)", "v(div)", "v(xdut.ringp,xdut.ringn)", "v(xdut.dly)", "v(xdut.vint)"]
    folder, log = bench.sim.run("full", bench.transistor_deck("full", codes, tstop, vctrl, edges, vectors))
    bench.check_preset("full", log, vctrl)
    timeline, data = bench.sim.table(folder)
    ring = measure.crossings(timeline, data[:, 2], 0.0)
    dly = measure.crossings(timeline, data[:, 3], bench.vdd / 2)
    dly = dly[dly > START]
    before = np.searchsorted(ring, dly) - 1
    offsets = dly[before >= 0] - ring[before[before >= 0]]
    spacing = bench.lock_spacing
    error = (offsets - offsets[-1] + spacing / 2) % spacing - spacing / 2
    unsettled = np.flatnonzero(np.abs(error) > 2e-12)
    counts = cycle_counts(ring, dly, bench.period)
    figures = {
        "band": band,
        "vctrl_trim_v": vctrl,
        "pull_half_range_ps": fit["half_range"] * 1e12,
        "pull_centre_ps": fit["centre"] * 1e12,
        "cycles": cycles,
        "settled_after_cycles": int(unsettled[-1] + 1) if unsettled.size else 0,
        "first_phase_error_ps": float(error[0]) * 1e12,
        "final_phase_step_ps": float(abs(error[-2])) * 1e12,
        "ring_cycles_min_last10": min(counts[-10:]),
        "ring_cycles_max_last10": max(counts[-10:]),
        "ring_cycles_min": min(counts),
        "ring_cycles_max": max(counts),
        "locked": int(min(counts[-10:]) == max(counts[-10:]) == bench.divide and abs(error[-2]) < 1e-12
                      and unsettled.size < len(error) - 10),
    }
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--divide", type=int, required=True)
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--record", type=Path, required=True)
    args = parser.parse_args()
    folder = spice.ROOT / "build" / f"loop{args.divide}-full"
    bench = LoopBench(spice.standalone(args.corner, folder), args.divide)
    started = time.monotonic()
    lines = [f"corner = {args.corner}", "source = schematic", f"command = make loop{args.divide}-full"]
    try:
        figures = settle(bench, args.cycles)
        lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    except (SimulationFailed, measure.MeasureError) as failure:
        lines.append(f"failed = {failure}")
    lines.append(f"cpu_seconds = {sum(bench.sim.cpu.values()):.0f}")
    steps = bench.sim.steps.get("full", 0)
    if steps:
        lines.append(f"time_steps = {steps}")
        lines.append(f"cpu_ms_per_step = {bench.sim.cpu['full'] / steps * 1e3:.1f}")
    lines.append(f"wall_seconds = {time.monotonic() - started:.0f}")
    args.record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
