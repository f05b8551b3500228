import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
F_REF = 125e6
T_REF = 1 / F_REF
EDGE = 100e-12
PARENTS = ["ip/divider.sp", "ip/jamclk.sp"]
sys.path.insert(0, str(ROOT))
from model import deck  # noqa: E402
from model.deck import ModelError  # noqa: E402
from sizing.kit import CELLS as KIT_CELLS  # noqa: E402


class SimulationFailed(RuntimeError):
    pass


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def tie(value):
    return "hi" if value else "lo"


class Codes:
    """Static codes of the transistor deck, each bit on a kit tie cell."""

    def __init__(self, band, dcode, divide, inj_en=0, track=0, hold=0, preset=0, en=1, rst_n=1):
        self.band, self.dcode, self.divide = band, dcode, divide
        self.inj_en, self.track, self.hold, self.preset, self.en, self.rst_n = inj_en, track, hold, preset, en, rst_n

    def replace(self, **changes):
        fields = dict(band=self.band, dcode=self.dcode, divide=self.divide, inj_en=self.inj_en, track=self.track,
                      hold=self.hold, preset=self.preset, en=self.en, rst_n=self.rst_n)
        return Codes(**(fields | changes))

    def ports(self):
        names = {f"band{bit}": tie(value) for bit, value in enumerate(bits(self.band, 5))}
        names |= {f"dc{bit}": tie(value) for bit, value in enumerate(bits(self.dcode, 10))}
        names |= {f"n{bit}": tie(value) for bit, value in enumerate(bits(self.divide, 6))}
        names |= {name: tie(getattr(self, name)) for name in ("inj_en", "track", "hold", "preset", "en", "rst_n")}
        return names


class Simulator:
    """Writes and runs the bench's decks in its own folder, with the corner's header and the cells' netlist."""

    def __init__(self, folder, header, netlist, vdd, vcc):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.vdd, self.vcc = vdd, vcc
        self.cpu = {}
        self.steps = {}
        # KLU took 42 ms a step on the whole deck at typical where the sparse solver took 53 ms
        self.solver = "klu"

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]))
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set; run the bench through signoff")

    def deck(self, title, body, parents=True, behavioural=None):
        # the kit's whole cell library after the netlist, for the tie cells and buffers of the bench;
        # ngspice keeps the first definition of a cell, so the netlist's own copies are simulated
        lines = [title, f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{KIT_CELLS}"']
        if self.solver == "klu":
            lines.append(".options klu")
        if parents:
            lines += [f'.include "{ROOT / path}"' for path in PARENTS]
        if behavioural:
            (self.folder / "behavioural.sp").write_text(behavioural)
            lines.append(f'.include "{self.folder / "behavioural.sp"}"')
        return "\n".join(lines + [body, ".end", ""])

    def run(self, name, deck, may_fail=()):
        """Runs a deck in its own folder; a failed measure of a name in may_fail is not a failure."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck)
        # each run is waited for on its own, so that its CPU time is its own when runs overlap; a run is
        # bounded by its stop time and largest step, never by the clock on the wall
        with open(folder / "run.log", "w") as output:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                       env=os.environ | {"OMP_NUM_THREADS": "1"})
            _, status, usage = os.wait4(process.pid, 0)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        log = (folder / "run.log").read_text(errors="replace")
        checked = log
        if may_fail:
            names = "|".join(re.escape(measure) for measure in may_fail)
            checked = re.sub(rf"(?mi)^\s*(meas\s+\w+\s+({names})\s.*failed!|error: measure\s+({names})\s.*)$", "", log)
        if os.waitstatus_to_exitcode(status) or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                                                         r"no such vector|failed!", checked):
            raise SimulationFailed(f"{name}: ngspice failed, see {folder / 'run.log'}")
        rows = re.search(r"No\. of Data Rows\s*:\s*(\d+)", log)
        self.steps[name] = int(rows[1]) if rows else 0
        return folder, log

    def table(self, folder, name="wave.txt"):
        path = Path(folder) / name
        if not path.exists():
            raise SimulationFailed(f"{path} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.size == 0:
            raise SimulationFailed(f"{path} is empty")
        # wrdata writes a time column before every vector
        return data[:, 0], data[:, 1::2]


def save_lines(vectors):
    """.save lines of ten vectors each, for a transient whose raw file holds only these vectors."""
    vectors = list(vectors)
    return [".save " + " ".join(vectors[start:start + 10]) for start in range(0, len(vectors), 10)]


def read_raw(path):
    """Time and node voltages from ngspice's binary raw file of one transient."""
    try:
        vectors = deck.read_raw(path)
    except ModelError as error:
        raise SimulationFailed(str(error)) from None
    waves = {name[2:-1]: values for name, values in vectors.items() if name.startswith("v(")}
    return vectors["time"], waves


def read_vectors(path):
    """Every vector of ngspice's binary raw file, by the name ngspice gives it."""
    try:
        return deck.read_raw(path)
    except ModelError as error:
        raise SimulationFailed(str(error)) from None


def fill(text, values):
    """A deck template with each @NAME@ replaced by its value; a name left over is an error."""
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise SimulationFailed(f"deck template: no value for {', '.join(sorted(set(left)))}")
    return text


def printed(log, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise SimulationFailed(f"{name} was not printed")
    return float(match[1])


def standalone(corner, folder):
    """A simulator outside signoff: the kit header of a corner and the cells read from ip/."""
    from sizing import kit

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    entry = kit.corner(corner)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    config = tomllib.loads((ROOT / "signoff" / "jamclk.toml").read_text())
    cells = config["library"]["cells"]
    netlist = folder / "cells.spice"
    parts = [(ROOT / "ip" / f"{cell}.sp").read_text() for cell in cells]
    netlist.write_text("\n".join(parts) + "\n")
    kit.spiceinit(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    os.environ.setdefault("PDK", "ihp-sg13g2")
    return Simulator(folder, header, netlist, entry["vdd"], entry["params"]["vcc"])


class Session:
    """ngspice in pipe mode, for a run that stops, is changed and goes on: the bench reads what the run has
    made so far between the commands it sends."""

    FAILURE = re.compile(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|failed!")

    def __init__(self, sim, name, deck):
        self.sim, self.name = sim, name
        self.folder = sim.folder / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "run.sp").write_text(deck)
        self.log = open(self.folder / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env=os.environ | {"OMP_NUM_THREADS": "1"})
        self.count = 0
        self.closed = False

    def send(self, *commands):
        """Runs the commands in turn and returns what ngspice printed for them."""
        self.count += 1
        marker = f"commands {self.count} done"
        self.process.stdin.write("\n".join(list(commands) + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            self.close()
            raise SimulationFailed(f"{self.name}: ngspice ended, see {self.folder / 'run.log'}")
        self.log.flush()
        text = "".join(lines)
        if self.FAILURE.search(text):
            self.close()
            raise SimulationFailed(f"{self.name}: ngspice failed, see {self.folder / 'run.log'}")
        return text

    def close(self):
        # a failed send closes the session before the caller's own close
        if self.closed:
            return
        self.closed = True
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        for line in self.process.stdout:
            self.log.write(line)
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.sim.cpu[self.name] = usage.ru_utime + usage.ru_stime
        self.log.close()
