import pytest

from benches import injlock
from model.spice import SimulationFailed, Simulator

INV = """* sg13g2_inv_1, extracted by Magic
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 A Y 1.1e-16
.ends sg13g2_inv_1
"""
NAND = INV.replace("inv_1 Y A", "nand2_1 Y A B").replace("inv_1", "nand2_1")

NETLIST = """.subckt ilro dly pulse vdd vss
xu30 dlyn dly vdd vss sg13g2_inv_1
xu40 pulse dlyn dly vdd vss sg13g2_nand2_1
.ends ilro
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.SUBCKT sg13g2_nand2_1 Y A B VDD VSS
X0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS sg13g2_nand2_1
"""

LOG = """cj                  =  2.808279e-08
range_pct = 0.105
peak_pull_ps = 10.0
pull_max_ps = 11.7
pull_min_ps = -8.4
gate_peak_v = 0.61
centre_ps = 1.2
mid_ps = 1.6
alpha = 0.25
alpha_slope = 0.3
band = 21
vctrl_v = 0.61
f_free_ghz = 3.99
lock_plus = 0
lock_minus = 1
locked = 0
walk_plus_ps = 30
walk_minus_ps = 2
drift_plus_ps = 9
drift_minus_ps = 0.1
icc_added_ua = 4
idd_added_ua = 15
vce_max_v = 1.4
lv_max_v = 0.5
"""


def test_kit_cells_are_found_in_instances_only():
    assert injlock.kit_cells(NETLIST, "xr1 refn ref_in vdd vss sg13g2_inv_2\n* sg13g2_buf_8 in a comment") == [
        "sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_nand2_1"]


def test_drawn_cells_replace_the_kit_definitions():
    text = injlock.with_drawn_cells(NETLIST, {"sg13g2_inv_1": INV, "sg13g2_nand2_1": NAND})
    assert text.count(".subckt sg13g2_inv_1") == 1
    assert text.count("sg13g2_nand2_1 Y A B") == 1
    assert "Cw0 A Y" in text
    assert ".SUBCKT" not in text
    assert "xu40 pulse dlyn dly vdd vss sg13g2_nand2_1" in text


def test_a_used_cell_without_a_drawn_netlist_fails():
    with pytest.raises(SimulationFailed, match="sg13g2_nand2_1"):
        injlock.with_drawn_cells(NETLIST, {"sg13g2_inv_1": INV})


def test_a_garbled_drawn_netlist_fails():
    with pytest.raises(SimulationFailed, match="defines"):
        injlock.with_drawn_cells(NETLIST, {"sg13g2_inv_1": INV, "sg13g2_nand2_1": INV})
    with pytest.raises(SimulationFailed, match="defines"):
        injlock.with_drawn_cells(NETLIST, {"sg13g2_inv_1": INV, "sg13g2_nand2_1": "* empty\n"})


def test_figures_are_read_from_the_deck_lines():
    found = injlock.figures(LOG)
    assert found["range_pct"] == pytest.approx(0.105)
    assert found["pull_min_ps"] == pytest.approx(-8.4)
    assert (found["lock_plus"], found["lock_minus"], found["locked"]) == (0, 1, 0)
    assert "pulse_width_ps" not in found
    assert "cj" not in found
    assert injlock.figures(LOG + "pulse_width_ps = 14.2\n")["pulse_width_ps"] == pytest.approx(14.2)


def test_missing_twice_printed_or_garbled_figures_fail():
    with pytest.raises(SimulationFailed, match="gate_peak_v was printed 0 times"):
        injlock.figures(LOG.replace("gate_peak_v = 0.61\n", ""))
    with pytest.raises(SimulationFailed, match="locked was printed 2 times"):
        injlock.figures(LOG + "locked = 1\n")
    with pytest.raises(SimulationFailed, match="not a number"):
        injlock.figures(LOG.replace("range_pct = 0.105", "range_pct = nan"))


def _sim(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return Simulator(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 2.5)


DECK = """* measure that may fail
v1 a 0 pulse(0 1 1n 100p 100p 1n 4n)
r1 a 0 1k
.control
tran 10p 5n
let tp = -1
meas tran tp when v(a)=2 rise=1
meas tran tk when v(a)=0.5 rise=1
echo "found = $&tk"
.endc
.end
"""


def test_a_measure_named_in_may_fail_may_fail(tmp_path):
    sim = _sim(tmp_path)
    _, log = sim.run("allowed", DECK, may_fail=["tp"])
    assert "found = 1.05" in log


def test_other_failed_measures_still_fail(tmp_path):
    sim = _sim(tmp_path)
    with pytest.raises(SimulationFailed):
        sim.run("plain", DECK)
    with pytest.raises(SimulationFailed):
        sim.run("other", DECK, may_fail=["tq"])
    with pytest.raises(SimulationFailed):
        sim.run("second", DECK.replace("v(a)=0.5", "v(a)=3"), may_fail=["tp"])
