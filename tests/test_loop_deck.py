from pathlib import Path

import pytest

from model.spice import SimulationFailed, fill

SETTLE = Path(__file__).resolve().parent.parent / "benches" / "loop" / "settle.sp"


def test_fill_replaces_every_name():
    assert fill("vref a 0 pulse(0 @VDD@ @START@)\n.tran 1p @TSTOP@", {"VDD": 1.2, "START": "3.6e-08", "TSTOP": 5}) == \
        "vref a 0 pulse(0 1.2 3.6e-08)\n.tran 1p 5"


def test_fill_refuses_a_name_left_over():
    with pytest.raises(SimulationFailed, match="@TSTOP@"):
        fill(".tran 1p @TSTOP@ 0 @STEP@", {"STEP": "1e-10"})


def test_settling_deck_names_are_all_known():
    names = {"VDD", "VCC", "START", "HIGH", "T_REF", "CONTROLS", "FREQ", "WIDTH", "CENTRE", "COS1", "COS2", "SIN1",
             "SIN2", "DIVIDE", "VCTRL", "TH", "TSTOP", "STEP"}
    text = fill(SETTLE.read_text(), {name: 1 for name in names})
    assert "@" not in text
    with pytest.raises(SimulationFailed):
        fill(SETTLE.read_text(), {name: 1 for name in names - {"CONTROLS"}})
