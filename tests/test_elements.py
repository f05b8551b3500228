from pathlib import Path

import pytest

import elements

CASES = Path(__file__).resolve().parent / "cases"
CELLS, SCHEMATIC = elements.listed_cells()


@pytest.fixture(scope="module")
def standard():
    return elements.standard_cells()


@pytest.fixture(scope="module")
def project():
    return elements.project_ports(CELLS, SCHEMATIC)


# the project's own cells

@pytest.mark.parametrize("cell", CELLS)
def test_leaf_cell_is_kit_devices_only(cell, standard, project):
    path = elements.ROOT / SCHEMATIC.format(cell=cell)
    problems = elements.check_file(path, cell, standard, project, leaf=True)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("cell", elements.PARENTS)
def test_parent_cell_is_kit_devices_only(cell, standard, project):
    path = elements.ROOT / SCHEMATIC.format(cell=cell)
    if not path.is_file():
        pytest.skip(f"{path.relative_to(elements.ROOT)} not written yet")
    problems = elements.check_file(path, cell, standard, project, leaf=False)
    assert not problems, "\n".join(problems)


def test_cells_are_listed():
    assert {"ilro", "dcdl", "pump", "filter"} <= set(CELLS)
    assert "{cell}" in SCHEMATIC


def test_kit_standard_cells_read(standard):
    assert standard["sg13g2_inv_1"] == 4
    assert standard["sg13g2_dfrbp_1"] == 7


# the checker on netlists written here

CLEAN = """\
* element checker case
.subckt sample in out ib vdd vcc vss
.param wn=1u
XM1 out in vss vss sg13_lv_nmos w={2 * wn} l=0.13u ng=1 m=1
XM2 out in vdd vdd sg13_lv_pmos w=2u l=0.13u
+ ng=1 m=1 ; continued line
XM3 top ib out vss sg13_hv_nmos w = 1u l = 0.45u
XQ1 top ib emit vss npn13G2 Nx=1
XR1 emit vss vss rppd w=1e-6 l=4e-6
XR2 vcc top vss rsil w=1e-6 l=2e-6
XR3 vcc mid vss rhigh w=1e-6 l=4e-6
XC1 mid vss cap_cmim w=10e-6 l=10e-6
XU1 out nout vdd vss sg13g2_inv_1
Xlow code vdd vss sg13g2_tielo
Xbuf in ref vdd vss refbuf
cw1 out vss 2f
CW2 top vss 1.5f $ wire estimate
.ends sample
"""

BROKEN = {
    "resistor": ("R1 out vss 1k", "resistor"),
    "bsource": ("B1 out vss v=v(in)*2", "behavioural source"),
    "xspice": ("A1 in out inverter", "XSPICE model"),
    "unknown": ("X9 in out vdd vss opamp_ideal", "unknown subcircuit opamp_ideal"),
    "capacitor": ("C1 out vss 10f", "capacitor"),
    "mos": ("M1 out in vss vss nmos w=1u l=0.13u", "MOS primitive"),
    "vsource": ("V1 out vss 1.2", "voltage source"),
    "switch": ("S1 out vss in vss sw", "switch"),
    "stdcell": ("X2 in out vdd vss sg13g2_nokit_1", "not a kit standard cell"),
    "terminals": ("XR9 out vss rppd w=1e-6 l=4e-6", "rppd takes 3 nodes, given 2"),
    "include": (".include other.sp", "control line .include"),
}


def write_case(name, text):
    path = CASES / f"elements_{name}.sp"
    path.write_text(text)
    return path


def broken_text(line):
    lines = CLEAN.splitlines()
    position = lines.index(".ends sample")
    return "\n".join(lines[:position] + [line] + lines[position:]) + "\n"


def test_checker_passes_clean_cell(standard):
    path = write_case("clean", CLEAN)
    assert elements.check_file(path, "sample", standard, {"refbuf": 4}) == []


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_checker_refuses_element(name, standard):
    line, reason = BROKEN[name]
    path = write_case(name, broken_text(line))
    problems = elements.check_file(path, "sample", standard, {"refbuf": 4})
    assert len(problems) == 1, problems
    assert reason in problems[0]
    assert line.lower() in problems[0].lower()
    assert f":{broken_text(line).splitlines().index(line) + 1}:" in problems[0]


def test_checker_refuses_wrong_port_count_of_project_cell(standard):
    path = write_case("ports", CLEAN)
    problems = elements.check_file(path, "sample", standard, {"refbuf": 5})
    assert len(problems) == 1 and "refbuf takes 5 nodes, given 4" in problems[0]


def test_checker_refuses_missing_file(standard):
    path = CASES / "elements_absent.sp"
    path.unlink(missing_ok=True)
    problems = elements.check_file(path, "sample", standard, {})
    assert problems and "missing" in problems[0]


def test_checker_refuses_wrong_subckt_name(standard):
    path = write_case("name", CLEAN.replace("sample", "example"))
    problems = elements.check_file(path, "sample", standard, {"refbuf": 4})
    assert any("holds no .subckt sample" in problem for problem in problems)


def test_checker_refuses_second_subckt_in_leaf(standard):
    path = write_case("second", CLEAN + ".subckt helper a b\ncw9 a b 1f\n.ends helper\n")
    problems = elements.check_file(path, "sample", standard, {"refbuf": 4})
    assert len(problems) == 1 and "one .subckt" in problems[0]


def test_checker_allows_local_subckt_in_parent(standard):
    text = CLEAN.replace("Xbuf in ref vdd vss refbuf", "Xbuf in ref vdd vss helper")
    path = write_case("parent", text + ".subckt helper a b vdd vss\ncw9 a b 1f\n.ends helper\n")
    assert elements.check_file(path, "sample", standard, {}, leaf=False) == []


UNPARSABLE = {
    "ends": (CLEAN.replace(".ends sample\n", ""), "has no .ends"),
    "continuation": ("+ w=1u\n" + CLEAN, "cannot be parsed"),
    "outside": ("XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u\n" + CLEAN, "outside any .subckt"),
    "nameless": (CLEAN.replace(".subckt sample in out ib vdd vcc vss", ".subckt"), "cannot be parsed"),
}


@pytest.mark.parametrize("name", sorted(UNPARSABLE))
def test_checker_refuses_unparsable_netlist(name, standard):
    text, reason = UNPARSABLE[name]
    path = write_case(f"unparsable_{name}", text)
    problems = elements.check_file(path, "sample", standard, {"refbuf": 4})
    assert any(reason in problem for problem in problems), problems


def test_checker_refuses_unreadable_file(standard, tmp_path):
    path = tmp_path / "binary.sp"
    path.write_bytes(b"\xff\xfe\x00.subckt sample\n")
    problems = elements.check_file(path, "sample", standard, {})
    assert problems and "cannot be read" in problems[0]


def test_checker_fails_without_kit(tmp_path):
    with pytest.raises(elements.CheckError):
        elements.standard_cells(tmp_path / "nokit.spice")
