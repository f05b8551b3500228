#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

# the script's own folder goes off the path, because benches/model.py would hide the model package
sys.path[0] = str(Path(__file__).resolve().parent.parent)
from model import spice
from model.spice import ROOT, SimulationFailed

DECK = ROOT / "benches" / "injlock.sp"
CONFIG = ROOT / "signoff" / "jamclk.toml"
KIT_CELL = re.compile(r"\bsg13g2_[a-z0-9_]+\b", re.IGNORECASE)
DEFINITION = re.compile(r"(?ims)^\s*\.subckt\s+(sg13g2_[a-z0-9_]+)\b.*?^\s*\.ends\b[^\n]*\n?")
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
FIGURES = ["range_pct", "peak_pull_ps", "pull_max_ps", "pull_min_ps", "gate_peak_v", "centre_ps", "mid_ps", "alpha",
           "alpha_slope", "pulse_width_ps", "band", "vctrl_v", "f_free_ghz", "lock_plus", "lock_minus", "locked",
           "walk_plus_ps", "walk_minus_ps", "drift_plus_ps", "drift_minus_ps", "icc_added_ua", "idd_added_ua",
           "vce_max_v", "lv_max_v"]
# pulse_width_ps is left out where the gate never crosses vdd/2
OPTIONAL = {"pulse_width_ps"}
# the gate's crossings of vdd/2 are not found where the pulse is a runt
MAY_FAIL = ["tp", "tq"]


def kit_cells(*texts):
    """Kit standard cells that the texts instantiate, by their lower-case names."""
    cells = set()
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if words and words[0][0] in "xX":
                cells |= {word.lower() for word in words[1:] if KIT_CELL.fullmatch(word)}
    return sorted(cells)


def with_drawn_cells(netlist, drawn):
    """The netlist without its own kit cell definitions, followed by the drawn cells' extracted netlists;
    a cell that is used and has no extracted netlist is an error."""
    stripped = DEFINITION.sub("", netlist)
    missing = [cell for cell in kit_cells(stripped) if cell not in drawn]
    if missing:
        raise SimulationFailed(f"no extracted netlist for {', '.join(missing)}")
    for cell, text in drawn.items():
        found = [name.lower() for name in DEFINITION.findall(text)]
        if found != [cell]:
            raise SimulationFailed(f"the extracted netlist of {cell} defines {found or 'nothing'}")
    return stripped.rstrip("\n") + "\n" + "".join(drawn[cell].rstrip("\n") + "\n" for cell in sorted(drawn))


def extract(cells, folder):
    """The kit cells' layouts extracted with signoff, one netlist a cell."""
    target = folder / "cells"
    process = subprocess.run(["signoff", "extract", str(CONFIG), *cells, "-j", "1", "--out", str(folder / "log"),
                              "--to", str(target)], cwd=ROOT, capture_output=True, text=True)
    if process.returncode:
        raise SimulationFailed(f"signoff extract failed: {process.stderr.strip() or process.stdout.strip()}")
    drawn = {}
    for cell in cells:
        path = target / f"{cell}.spice"
        if not path.exists():
            raise SimulationFailed(f"signoff extract wrote no {path.name}")
        drawn[cell] = path.read_text()
    return drawn


def figures(log):
    """The deck's figures, each printed exactly once as a number."""
    found = {}
    for name in FIGURES:
        lines = re.findall(rf"(?m)^{name} = (.*)$", log)
        if not lines and name in OPTIONAL:
            continue
        if len(lines) != 1:
            raise SimulationFailed(f"{name} was printed {len(lines)} times")
        if not re.fullmatch(NUMBER, lines[0].strip()):
            raise SimulationFailed(f"{name} is not a number: {lines[0]!r}")
        found[name] = float(lines[0])
    return found


def main():
    sim = spice.Simulator.from_environment()
    deck = DECK.read_text()
    title, _, body = deck.partition("\n")
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    netlist = sim.netlist.read_text()
    try:
        cells = kit_cells(body, netlist)
        drawn = extract(cells, sim.folder / "extract")
        cells_file = sim.folder / "cells_drawn.spice"
        cells_file.write_text(with_drawn_cells(netlist, drawn))
        text = "\n".join([title, f'.include "{sim.header}"', f'.include "{cells_file}"', body.rstrip("\n"), ".end", ""])
        _, log = sim.run("injlock", text, may_fail=MAY_FAIL)
        found = figures(log)
    except SimulationFailed as error:
        raise SystemExit(f"injlock bench: {error}")
    found["cpu_seconds"] = round(sim.cpu["injlock"])
    print("\n".join(f"{name} = {value:.6g}" for name, value in found.items()))


if __name__ == "__main__":
    main()
