import re
from dataclasses import dataclass

import numpy as np

# largest voltage between the named terminals, from the kit's device ratings
RATINGS = {
    "lv": 1.6,
    "hv": 3.6,
    "npn_vce": 1.6,
    "npn_veb": 1.6,
}
MOS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
NPN = {"npn13g2"}
GROUND = {"0", "gnd", "vss!"}


class RatingError(ValueError):
    pass


@dataclass
class Device:
    path: str
    model: str
    nodes: list

    @property
    def kind(self):
        return MOS.get(self.model.lower(), "npn" if self.model.lower() in NPN else None)

    def pairs(self):
        """(label, plus, minus, limit, absolute) for every rated terminal pair."""
        if self.kind in ("lv", "hv"):
            names = ["d", "g", "s", "b"]
            found = []
            for first in range(4):
                for second in range(first + 1, 4):
                    found.append((f"v{names[first]}{names[second]}", self.nodes[first], self.nodes[second],
                                  RATINGS[self.kind], True))
            return found
        if self.kind == "npn":
            collector, base, emitter = self.nodes[:3]
            return [("vce", collector, emitter, RATINGS["npn_vce"], False),
                    ("veb", emitter, base, RATINGS["npn_veb"], False)]
        return []


def subcircuits(text):
    """Subcircuit definitions: name -> (ports, element lines), with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    current = None
    for line in joined.split("\n"):
        words = _strip(line).split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            # ngspice keeps the first definition of a subcircuit and ignores the later ones, and the
            # netlists carry a copy of a kit cell for every block that uses it
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = None if words[1].lower() in found else found.setdefault(words[1].lower(), (ports, []))
        elif head == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def _strip(line):
    """A netlist line without its inline comment ($ or ;)."""
    return re.sub(r"(\s\$|;).*", "", line)


def _instance(words):
    """Nodes and subcircuit name of an X line, parameters dropped."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise RatingError(f"unreadable instance: {' '.join(words)}")
    return plain[:-1], plain[-1].lower()


def flatten(top_lines, library):
    """Rated kit devices under the given instance lines, with ngspice's hierarchical node names."""
    devices = []

    def walk(words, prefix, mapping):
        name = words[0].lower()
        nodes, model = _instance(words)
        nodes = [mapping.get(node.lower(), node.lower() if node.lower() in GROUND else prefix + node.lower()) for node in nodes]
        path = prefix + name
        if model in MOS or model in NPN:
            devices.append(Device(path, model, nodes))
            return
        if model not in library:
            return
        ports, elements = library[model]
        if len(ports) != len(nodes):
            raise RatingError(f"{path}: {len(nodes)} nodes for {model}, which has {len(ports)} ports")
        inner = {port.lower(): node for port, node in zip(ports, nodes)}
        for element in elements:
            if element[0].lower().startswith("x"):
                walk(element, path + ".", inner)

    for line in top_lines:
        words = _strip(line).split()
        if words and words[0].lower().startswith("x"):
            walk(words, "", {})
    return devices


def _group(device, label):
    return f"npn_{label}" if device.kind == "npn" else device.kind


def nodes(devices):
    """Every node that a rated pair reads, ground left out."""
    return sorted({node for device in devices for _, plus, minus, _, _ in device.pairs() for node in (plus, minus)} - GROUND)


def from_waveforms(devices, time, waves):
    """Rows (device, group, pair, volts, limit, time of the maximum) from node waveforms keyed by node name."""
    time = np.asarray(time, dtype=float)
    zero = np.zeros_like(time)

    def wave(node):
        if node in GROUND:
            return zero
        if node not in waves:
            raise RatingError(f"no waveform for node {node}")
        values = np.asarray(waves[node], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise RatingError(f"the waveform of node {node} is not {time.size} finite points")
        return values

    rows = []
    for device in devices:
        for label, plus, minus, limit, absolute in device.pairs():
            difference = wave(plus) - wave(minus)
            if absolute:
                difference = np.abs(difference)
            at = int(np.argmax(difference))
            rows.append((device.path, _group(device, label), label, float(difference[at]), limit, float(time[at])))
    if not rows:
        raise RatingError("no rated device found")
    return rows


def worst(rows):
    """Largest voltage and its row for each kind of limit, and the rows over their limit."""
    summary = {}
    for row in rows:
        if row[1] not in summary or row[3] > summary[row[1]][3]:
            summary[row[1]] = row
    over = [row for row in rows if row[3] > row[4]]
    return summary, over
