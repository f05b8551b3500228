"""ngspice runs on the SG13G2 kit at one corner of the specification."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "jamclk.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


class SimulationError(RuntimeError):
    pass


def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise KeyError(f"no corner {name} in {LIMITS.name}")


def header(name):
    entry = corner(name)
    process = entry["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{entry.get('res', 'typ')}",
                "CAP": f"cap_{entry.get('cap', 'typ')}", "HBT": f"hbt_{entry.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {MODELS}/models/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder):
    """Run one deck in its own folder and return the log; a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(deck)
    env = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or re.search(r"(?m)^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted", log):
        raise SimulationError(f"ngspice failed in {folder}, see run.log")
    return log


def table(path):
    """Columns of a wrdata file as lists of floats, one list for each column."""
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows:
        raise SimulationError(f"{path} is empty")
    return [list(column) for column in zip(*rows)]


def values(log):
    """Every 'name = number' line that a deck printed."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log):
        found[name] = float(number)
    return found
