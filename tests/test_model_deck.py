import re

import numpy as np
import pytest

from model import deck, loopmodel
from model.deck import ModelError

FITS = {"vdd": 1.2,
        "ring": {"codes": [0, 8, 16, 24, 31], "freq": [1.3e9, 2.0e9, 3.0e9, 4.3e9, 6.0e9], "vmid": 0.6,
                 "k_codes": [8, 22], "k": [0.9, 0.94]},
        "pull": {"width_s": 30e-12, "centre": 12e-12, "cos1": 20e-12, "sin1": -35e-12, "cos2": 0.0, "sin2": 0.0},
        "dcdl": {"base_s": 1.66e-9, "coarse_s": 6.2e-12, "fine_s": 1.3e-12},
        "pump": {"i_up": 25e-6, "i_dn": 26e-6, "t_up": 300e-12, "t_dn": 250e-12, "overlap": 140e-12, "edge": 80e-12,
                 "q_tup": 4e-15, "q_tdn": 3e-15, "refbuf": 100e-12},
        "filter": {"r": 5e3, "c1": 160e-12, "c2": 6.4e-12}}


def rows(path):
    return [line.split() for line in path.read_text().splitlines()]


def test_reference_file_rises_and_falls_in_order(tmp_path):
    path = tmp_path / "ref.txt"
    edges = 10e-9 + 8e-9 * np.arange(3)
    deck.reference_file(path, edges, 20e-9)
    table = rows(path)
    times = [float(row[0]) for row in table]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert table[1] == ["1.000000000000000e-08", "1s", "1s"]
    states = {round(float(row[0]) * 1e12): (row[1], row[2]) for row in table}
    assert states[11000] == ("1s", "0s")
    assert states[14000] == ("0s", "0s")
    assert states[18000] == ("1s", "1s")
    assert 26000 not in states


def test_reference_file_merges_events_within_a_femtosecond(tmp_path):
    path = tmp_path / "ref.txt"
    edges = np.array([10e-9, 18e-9])
    deck.reference_file(path, edges, 30e-9, line_edges=edges + 1e-19)
    table = rows(path)
    assert len({row[0] for row in table}) == len(table)
    assert ["1.000000000000000e-08", "1s", "1s"] in table


def test_read_events_keeps_the_last_line_of_a_time(tmp_path):
    path = tmp_path / "events.txt"
    names = ["lock", "track"]
    path.write_text("**** Results Data ****\n\nTime or Step\nlock\ntrack\n\n0.0 0s 0s\n1e-6 1s 0s\n1e-6 1s 1s\n2e-6 0s Uu\n")
    times, events = deck.read_events(path, names)
    assert list(times) == [0.0, 1e-6, 2e-6]
    assert list(events["lock"]) == [0, 1, 0]
    assert list(events["track"]) == [0, 1, 0]


def test_read_events_refuses_a_file_without_events(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("nothing here\n")
    with pytest.raises(ModelError):
        deck.read_events(path, ["lock"])


def test_params_text_writes_n_and_the_control_word():
    text = deck.params_text(24, deck.CTRL_START | (1 << deck.CTRL_MODE_SHIFT))
    assert "DIVIDE = 16'd24;" in text
    assert "CTRL_WORD = 16'd3;" in text


def test_delay_line_adds_up_to_the_fitted_delay_at_code_512():
    lines = deck.delay_line(FITS)
    delays = {}
    for line in lines:
        match = re.match(r"\.model (\w+) d_buffer rise_delay=(\S+)", line)
        if match:
            delays[match[1]] = float(match[2])
    window = 3 * FITS["pull"]["width_s"] + deck.LEAD
    total = delays["linefixed"] + delays["weight9"] + 21 * deck.GATE_DELAY + delays["windowlength"] + delays["pulselead"]
    assert total == pytest.approx(FITS["dcdl"]["base_s"], abs=1e-15)
    assert delays["windowlength"] + delays["pulselead"] == pytest.approx(window)
    assert delays["weight3"] == pytest.approx(FITS["dcdl"]["coarse_s"])
    assert delays["weight2"] == pytest.approx(4 * FITS["dcdl"]["fine_s"])


def test_delay_line_refuses_a_base_below_code_zero():
    short = FITS | {"dcdl": {"base_s": 0.3e-9, "coarse_s": 6.2e-12, "fine_s": 1.3e-12}}
    with pytest.raises(ModelError):
        deck.delay_line(short)


def test_deck_carries_the_tracking_sign():
    forward = deck.deck_text(FITS, 32, 1e-6, rtl=False, static={"band": 22})
    swapped = deck.deck_text(FITS, 32, 1e-6, rtl=False, static={"band": 22}, polarity=-1)
    assert "btrack 0 vint i = 2.000000e-05*v(tupa) - 1.500000e-05*v(tdna)" in forward
    assert "btrack 0 vint i = -2.000000e-05*v(tupa) - -1.500000e-05*v(tdna)" in swapped


def test_ring_parameters_need_five_anchors():
    short = FITS | {"ring": FITS["ring"] | {"codes": [0, 31], "freq": [1e9, 6e9]}}
    with pytest.raises(ModelError):
        deck.ring_parameters(short, 32)


def test_lock_phase_on_the_rising_side():
    # centre 0, one sine of 20 ps: rising through 10 ps at a twelfth of a cycle
    coefficients = [0.0, 0.0, 0.0, 20e-12, 0.0]
    assert loopmodel.lock_phase(coefficients, 10e-12) == pytest.approx(1 / 12, abs=1e-3)
    with pytest.raises(ModelError):
        loopmodel.lock_phase(coefficients, 25e-12)


def test_step_moves_from_the_edge_before():
    offsets = np.array([5, 5, 5, -15, -5, 0, 3]) * 1e-12
    moves = loopmodel.step_moves(offsets, 3, 20e-12)
    assert np.allclose(moves, np.array([0, 10, 15, 18]) * 1e-12)
    with pytest.raises(ModelError):
        loopmodel.step_moves(offsets, 0, 20e-12)


LOOP_FITS = {"ring_hz": 4e9, "k_per_v": 0.9, "delay_s": 1.6e-9, "vctrl_v": 0.6,
             "pull": [2e-12, -40e-12, 0.0, 0.0, 0.0], "pump": FITS["pump"]}


def test_model_fits_refuse_a_missing_pull():
    with pytest.raises(ModelError):
        loopmodel.model_fits({name: value for name, value in LOOP_FITS.items() if name != "pull"})


def test_model_fits_take_the_pump_fit_as_given():
    model = loopmodel.model_fits(LOOP_FITS)
    assert model["pump"] == FITS["pump"]


@pytest.mark.parametrize("pump", [None, {}, FITS["pump"] | {"q_tdn": "x"}, FITS["pump"] | {"refbuf": float("nan")},
                                  FITS["pump"] | {"i_up": -25e-6},
                                  {name: value for name, value in FITS["pump"].items() if name != "q_tup"}])
def test_model_fits_refuse_a_missing_or_garbled_pump(pump):
    fits = LOOP_FITS | {"pump": pump}
    if pump is None:
        del fits["pump"]
    with pytest.raises(ModelError):
        loopmodel.model_fits(fits)


def test_lock_point_takes_the_reference_period():
    # the free ring at 4 GHz needs 22 ps from a reference 22 ps longer than 32 ring periods
    phase, alpha = loopmodel.lock_point(LOOP_FITS, 32, 8e-9 + 22e-12)
    assert phase == pytest.approx(0.25 + 1 / 12, abs=1e-4)
    assert alpha == pytest.approx(2 * np.pi * 40e-12 * np.cos(np.pi / 6) * 4e9, rel=1e-3)
    centred, peak = loopmodel.lock_point(LOOP_FITS, 32, 8e-9 + 2e-12)
    assert centred == pytest.approx(0.25, abs=1e-4) and peak > alpha


def test_lock_point_refuses_an_alpha_of_another_map():
    _, alpha = loopmodel.lock_point(LOOP_FITS, 32, 8e-9 + 22e-12)
    loopmodel.lock_point(LOOP_FITS | {"alpha": alpha}, 32, 8e-9 + 22e-12)
    for wrong in (2 * alpha, alpha / 2, -alpha):
        with pytest.raises(ModelError):
            loopmodel.lock_point(LOOP_FITS | {"alpha": wrong}, 32, 8e-9 + 22e-12)


def test_pull_at_scales_the_nearer_map_with_the_ring_period():
    low = {"target_hz": 2.0e9, "centre": 10e-12, "cos1": -40e-12, "sin1": 4e-12, "cos2": 0.0, "sin2": 0.0}
    high = {"target_hz": 4.0e9, "centre": 6e-12, "cos1": -20e-12, "sin1": 2e-12, "cos2": 0.0, "sin2": 0.0}
    pull = {"width_s": 30e-12, "maps": [low, high]}
    assert deck.pull_at(pull, 16)["cos1"] == pytest.approx(-40e-12)
    assert deck.pull_at(pull, 32)["centre"] == pytest.approx(6e-12)
    # 2.75 GHz lies nearer 2.0 GHz on a log axis, 3.0 GHz nearer 4.0 GHz
    assert deck.pull_at(pull, 22)["cos1"] == pytest.approx(-40e-12 * 2.0 / 2.75)
    assert deck.pull_at(pull, 24)["cos1"] == pytest.approx(-20e-12 * 4.0 / 3.0)
    assert deck.pull_at(pull | {"maps": [high, low]}, 22)["sin1"] == pytest.approx(4e-12 * 2.0 / 2.75)
    assert deck.pull_at(FITS["pull"], 22)["sin1"] == FITS["pull"]["sin1"]
    with pytest.raises(ModelError):
        deck.pull_at({"width_s": 30e-12, "maps": [low | {"target_hz": "x"}, high]}, 22)
    with pytest.raises(ModelError):
        deck.pull_at({"width_s": 30e-12}, 22)


def test_run_deck_accepts_only_a_short_shim_reversal(tmp_path, monkeypatch):
    def fake_ngspice(log):
        class Process:
            pid = 0

        def popen(command, cwd, stdout, stderr, env):
            stdout.write(log)
            (tmp_path / "model.raw").write_text("")
            (tmp_path / "events.txt").write_text("")
            return Process()
        monkeypatch.setattr(deck.subprocess, "Popen", popen)

        class Usage:
            ru_utime = ru_stime = 0.5
        monkeypatch.setattr(deck.os, "wait4", lambda pid, options: (pid, 0, Usage()))

    fake_ngspice("Error: time reversal (1.5554e-05->1.555384313e-05) in Icarus Shim VPI!\nNo. of Data Rows : 10\n")
    assert deck.run_deck(tmp_path, "* deck\n") == 1.0
    fake_ngspice("Error: time reversal (1.5554e-05->1.5552e-05) in Icarus Shim VPI!\n")
    with pytest.raises(ModelError):
        deck.run_deck(tmp_path, "* deck\n")
    fake_ngspice("Error: singular matrix\n")
    with pytest.raises(ModelError):
        deck.run_deck(tmp_path, "* deck\n")
