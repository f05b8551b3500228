"""Transistor fits that more than one bench makes at one corner, made once in a signoff run.

The loop, model and polarity benches each fitted the delay line and the pump, and the loop and model benches
each mapped the injection pull at N = 32 on the same band and within 3 mV of the same vctrl. Within one signoff
run they now share these fits: the first bench to need a fit makes it while it holds the fit's lock, and a bench
that needs it meanwhile waits for the lock and reads the result. A bench that dies frees its lock, and the next
one makes the fit itself. The store lies beside signoff's spec folder, which signoff empties at the start of
each run, and a fit is filed under a digest of the corner's header, the cells' netlist and the fitting code, so
that a planted fault's cells or another corner never read it. Outside a signoff run each bench makes its own.
"""
import fcntl
import hashlib
import json
import os
from pathlib import Path

import numpy as np

from model.spice import ROOT

# the code that makes the fits; a change to any of these files files the fits under a new digest
CODE = ("model/blocks.py", "model/fits.py", "model/measure.py", "model/spice.py", "model/store.py")
CORNER_KEYS = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_TEMP", "SIGNOFF_SEED")


def run_folder(folder):
    """The folder above signoff's spec folder of this run, or None outside a signoff run."""
    for parent in Path(folder).resolve().parents:
        if parent.name == "spec":
            return parent.parent
    return None


def _without_comments(path):
    # signoff heads each bench's netlist with a comment that names the bench
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lstrip().startswith("*")).encode()


def digest(sim):
    text = hashlib.sha256()
    for path in (sim.header, sim.netlist):
        text.update(_without_comments(path))
    for name in CODE:
        text.update((ROOT / name).read_bytes())
    for key in CORNER_KEYS:
        text.update(f"{key}={os.environ.get(key, '')};".encode())
    return text.hexdigest()[:16]


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} cannot be stored")


class FitStore:
    def __init__(self, sim):
        root = run_folder(sim.folder)
        self.folder = None if root is None else root / "shared-fits"
        self.key = digest(sim) if self.folder else None
        # each fit's source: "made" here or "read" from another bench of the run
        self.sources = {}

    def get(self, name, make):
        """The fit called name: read once another bench has made it, else made here by make() and filed."""
        if self.folder is None:
            self.sources[name] = "made"
            return make()
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / f"{name}.{self.key}.json"
        with open(path.with_suffix(".lock"), "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if path.exists():
                self.sources[name] = "read"
                return json.loads(path.read_text())
            value = make()
            partial = path.with_suffix(".partial")
            partial.write_text(json.dumps(value, default=_plain))
            partial.replace(path)
            self.sources[name] = "made"
            # what the other benches read is the stored form, so this one takes the same
            return json.loads(path.read_text())

    def figures(self):
        """1 for each fit that this bench read from another, 0 for each that it made."""
        return {f"fit_{name}_read": int(source == "read") for name, source in self.sources.items()}
