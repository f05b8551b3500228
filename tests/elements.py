import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "jamclk.toml"
PARENTS = ("divider", "jamclk")
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                      "sg13g2_stdcell.spice")

# kit devices and their terminal counts (model files, libs.tech/ngspice/models)
KIT_DEVICES = {
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
    "sg13_hv_nmos": 4,
    "sg13_hv_pmos": 4,
    "npn13g2": 4,
    "rppd": 3,
    "rsil": 3,
    "rhigh": 3,
    "cap_cmim": 2,
}
ALLOWED_CONTROL = (".subckt", ".ends", ".param")
ELEMENT_KINDS = {
    "r": "resistor", "c": "capacitor", "l": "inductor", "k": "coupling", "v": "voltage source",
    "i": "current source", "b": "behavioural source", "e": "controlled source", "f": "controlled source",
    "g": "controlled source", "h": "controlled source", "s": "switch", "w": "switch", "a": "XSPICE model",
    "m": "MOS primitive", "q": "bipolar primitive", "d": "diode primitive", "j": "JFET primitive",
    "z": "MESFET primitive", "t": "transmission line", "o": "transmission line", "u": "transmission line",
    "y": "transmission line", "n": "OSDI device", "p": "coupled line",
}


class CheckError(RuntimeError):
    pass


def standard_cells(path=STANDARD_CELLS):
    if not Path(path).is_file():
        raise CheckError(f"kit standard-cell netlist not found at {path}")
    cells = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1].lower()] = len(words) - 2
    if not cells:
        raise CheckError(f"no standard cells read from {path}")
    return cells


def listed_cells(configuration=CONFIGURATION):
    library = tomllib.loads(Path(configuration).read_text())["library"]
    cells = library["cells"]
    if not cells:
        raise CheckError(f"no cells listed in {configuration}")
    return cells, library["schematic"]


def _strip_comment(text):
    text = text.split(";", 1)[0]
    text = re.split(r"(?:^|\s)\$", text, maxsplit=1)[0]
    return text.rstrip()


def statements(text):
    """Logical lines of a netlist as (first line number, text), continuations joined."""
    result = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        content = _strip_comment(stripped)
        if not content.strip():
            continue
        if content.startswith("+"):
            if not result:
                raise CheckError(f"line {number}: continuation with nothing before it")
            first, joined = result[-1]
            result[-1] = (first, joined + " " + content[1:].strip())
        else:
            result.append((number, content))
    return result


def tokens(text):
    text = re.sub(r"\s*=\s*", "=", text)
    found = re.findall(r"[^\s{'\"]*(?:\{[^}]*\}|'[^']*'|\"[^\"]*\")[^\s]*|\S+", text)
    return [token for token in found if token.lower() != "params:"]


def _positional(words):
    for index, word in enumerate(words):
        if "=" in word:
            return words[:index]
    return words


def definitions(text):
    """Subcircuits defined in a netlist, as name -> port count."""
    found = {}
    for _, line in statements(text):
        words = tokens(line.lower())
        if words[0] == ".subckt":
            if len(words) < 2:
                raise CheckError(".subckt without a name")
            found[words[1]] = len(_positional(words[2:]))
    return found


def check_text(text, cell, label, standard, project, leaf=True):
    """Problems found in the netlist text of one cell, each naming its line."""
    problems = []
    try:
        lines = statements(text)
        local = definitions(text)
    except CheckError as error:
        return [f"{label}: cannot be parsed: {error}"]

    known = dict(project)
    if not leaf:
        known.update(local)

    names = [name for name in local]
    if cell not in local:
        problems.append(f"{label}: holds no .subckt {cell}")
    if leaf and len(names) > 1:
        problems.append(f"{label}: a leaf cell file must hold one .subckt, found {', '.join(names)}")

    inside = None
    for number, line in lines:
        where = f"{label}:{number}: {line}"
        words = tokens(line.lower())
        head = words[0]

        if head.startswith("."):
            if head == ".subckt":
                if inside is not None:
                    problems.append(f"{where}: nested .subckt inside {inside}")
                inside = words[1]
            elif head == ".ends":
                if inside is None:
                    problems.append(f"{where}: .ends without .subckt")
                inside = None
            elif head not in ALLOWED_CONTROL:
                problems.append(f"{where}: control line {head} is not allowed in a cell file")
            continue

        if inside is None:
            problems.append(f"{where}: element outside any .subckt")
            continue

        if head.startswith("x"):
            positional = _positional(words)
            if len(positional) < 3:
                problems.append(f"{where}: subcircuit instance without nodes")
                continue
            model, nodes = positional[-1], len(positional) - 2
            if model in KIT_DEVICES:
                expected = KIT_DEVICES[model]
            elif model.startswith("sg13g2_"):
                if model not in standard:
                    problems.append(f"{where}: {model} is not a kit standard cell")
                    continue
                expected = standard[model]
            elif model in known:
                expected = known[model]
            else:
                problems.append(f"{where}: unknown subcircuit {model}")
                continue
            if expected is not None and nodes != expected:
                problems.append(f"{where}: {model} takes {expected} nodes, given {nodes}")
        elif head.startswith("cw"):
            if len(_positional(words)) < 4:
                problems.append(f"{where}: wire-load capacitor needs two nodes and a value")
        else:
            kind = ELEMENT_KINDS.get(head[0], "unknown element")
            problems.append(f"{where}: {kind} is not a kit device")

    if inside is not None:
        problems.append(f"{label}: .subckt {inside} has no .ends")
    return problems


def check_file(path, cell, standard, project, leaf=True):
    path = Path(path)
    label = str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
    if not path.is_file():
        return [f"{label}: missing"]
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        return [f"{label}: cannot be read: {error}"]
    return check_text(text, cell, label, standard, project, leaf)


def project_ports(cells, schematic, root=ROOT):
    """Port count of every project cell whose file can be read, None where it can't."""
    ports = {}
    for cell in list(cells) + list(PARENTS):
        path = root / schematic.format(cell=cell)
        try:
            ports[cell] = definitions(path.read_text()).get(cell)
        except (OSError, UnicodeDecodeError, CheckError):
            ports[cell] = None
    return ports
