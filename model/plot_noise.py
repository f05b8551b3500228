"""Phase noise by source at 4.0 GHz, typical corner, from the spectra that the noise budget wrote,
drawn to doc/phase-noise.png.

Needs matplotlib, which is not in requirements.txt; CI does not run this script.
Usage: python model/plot_noise.py [spectra csv] [output png]
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPECTRA = ROOT / "runs" / "noise.tt.spectra_4g0.csv"
OUTPUT = ROOT / "doc" / "phase-noise.png"
RUN = "python3 -m model.noise --corner tt (runs/noise.tt.txt), schematic"
COLOURS = {"ring": "tab:blue", "vtoi": "tab:orange", "filter": "tab:green", "pump": "tab:red",
           "refbuf": "tab:purple", "dcdl": "tab:brown", "pulser": "tab:pink"}


def read(path):
    lines = Path(path).read_text().splitlines()
    title = lines[0].lstrip("# ")
    names = lines[1].split(",")
    if names[0] != "freq_hz" or len(names) < 3:
        raise ValueError(f"{path}: no spectra header")
    data = np.loadtxt(lines[2:], delimiter=",", ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled spectra")
    return title, names, data


def main(source=SPECTRA, output=OUTPUT):
    title, names, data = read(source)
    figure, axes = plt.subplots(1, 2, figsize=(8.4, 3.4), sharey=True)
    for axis, mode, label in ((axes[0], "inj", "injection, alpha 0.5"), (axes[1], "pll", "fallback PLL")):
        columns = [index for index, name in enumerate(names) if name.startswith(mode + "_")]
        total = 10 * np.log10(np.sum(10 ** (data[:, columns] / 10), axis=1))
        for index in columns:
            source = names[index][len(mode) + 1:]
            axis.semilogx(data[:, 0], data[:, index], linewidth=1.2, color=COLOURS.get(source), label=source)
        axis.semilogx(data[:, 0], total, color="black", linewidth=1, linestyle="--", label="sum")
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, which="major", linewidth=0.3)
        axis.set_ylim(-170, -70)
        axis.legend(fontsize=7, loc="lower left")
    axes[0].set_ylabel("L(f) (dBc/Hz)")
    figure.suptitle(f"{title}; {RUN}", fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=72)


if __name__ == "__main__":
    main(*sys.argv[1:3])
