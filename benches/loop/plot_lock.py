"""Lock transient of the loop bench's ten transistor cycles, drawn to doc/lock-transient.png.

Needs matplotlib, which is not in requirements.txt; CI does not run this script.
Usage: python benches/loop/plot_lock.py RUN_FOLDER [output png]
RUN_FOLDER is the whole-deck run of a loop bench run (.../spec/loop/tt/whole), whose wave.txt holds
v(xdut.ref), v(div), v(xdut.ringp,xdut.ringn), v(xdut.dly), v(clkp_far,clkn_far) and v(xdut.vint) first.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402

DIVIDE = 32


def main():
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "lock-transient.png"
    data = np.loadtxt(folder / "wave.txt", ndmin=2)
    time, waves = data[:, 0], data[:, 1::2]
    vdd = float(np.max(waves[:, 0]))
    ring = measure.crossings(time, waves[:, 2], 0.0)
    dly = measure.crossings(time, waves[:, 3], vdd / 2)
    ref = measure.crossings(time, waves[:, 0], vdd / 2)
    dly = dly[dly > ref[0]]
    # the step is the one reference period that is 20 ps longer than the others
    spacing = np.diff(ref)
    step_at = int(np.argmax(spacing)) + 1
    period = float(np.median(spacing)) / DIVIDE

    # ring edge times against a grid of N f_ref anchored on the cycle before the step
    before = ring[(ring > dly[step_at - 1] + period) & (ring < dly[step_at])]
    anchor = float(np.median(before - period * np.round((before - before[0]) / period)))
    shown = ring[ring > ref[0]]
    shift = shown - anchor - period * np.round((shown - anchor) / period)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    top.plot(shown * 1e9, shift * 1e12, ".", markersize=2, color="tab:blue", label="ring edges")
    top.step(np.append(dly, time[-1]) * 1e9, np.append(np.where(np.arange(dly.size) >= step_at, 20.0, 0.0), 20.0),
             where="post", color="tab:red", linewidth=1, label="reference phase step")
    top.set_ylabel("edge shift (ps)")
    top.legend(loc="lower right", fontsize=8)
    top.grid(alpha=0.3)
    shown = time > ref[0] - 2e-9
    level = np.interp(ref[0], time, waves[:, 5])
    bottom.plot(time[shown] * 1e9, (waves[shown, 5] - level) * 1e6, color="tab:green", linewidth=1)
    bottom.set_ylabel("vint change (uV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"loop bench ten cycles, {folder.parent.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
