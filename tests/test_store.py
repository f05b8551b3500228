import json
import multiprocessing
import time

import numpy as np
import pytest

from model.store import FitStore, run_folder


class FakeSim:
    def __init__(self, folder, netlist_text=".subckt pump up dn\n.ends\n"):
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        self.header = folder / "header.spice"
        self.header.write_text("* tt\n.temp 27\n")
        self.netlist = folder / "cells.spice"
        # signoff names the bench in the netlist's first line
        self.netlist.write_text(f"* The cells of bench {folder.parent.name}\n" + netlist_text)


def test_run_folder_is_above_spec(tmp_path):
    assert run_folder(tmp_path / "jamclk" / "spec" / "loop" / "tt") == (tmp_path / "jamclk").resolve()
    assert run_folder(tmp_path / "standalone" / "tt") is None


def test_outside_signoff_each_bench_makes_its_own(tmp_path):
    store = FitStore(FakeSim(tmp_path / "alone"))
    calls = []
    assert store.get("pump", lambda: calls.append(1) or {"i": 2.0}) == {"i": 2.0}
    assert store.get("pump", lambda: calls.append(1) or {"i": 3.0}) == {"i": 3.0}
    assert len(calls) == 2 and store.figures() == {"fit_pump_read": 0}


def test_second_bench_reads_what_the_first_made(tmp_path):
    loop = FitStore(FakeSim(tmp_path / "run" / "spec" / "loop" / "tt"))
    model = FitStore(FakeSim(tmp_path / "run" / "spec" / "model" / "tt"))
    made = loop.get("dcdl", lambda: {"coarse": np.float64(7.2e-12), "codes": np.arange(3)})
    read = model.get("dcdl", lambda: pytest.fail("the model bench made a fit that the loop bench had filed"))
    assert made == read == {"coarse": 7.2e-12, "codes": [0, 1, 2]}
    assert loop.figures() == {"fit_dcdl_read": 0} and model.figures() == {"fit_dcdl_read": 1}


def test_other_cells_or_corner_make_their_own(tmp_path, monkeypatch):
    first = FitStore(FakeSim(tmp_path / "run" / "spec" / "loop" / "tt"))
    first.get("pump", lambda: {"i": 1.0})
    patched = FitStore(FakeSim(tmp_path / "run" / "spec" / "polarity" / "tt", ".subckt pump dn up\n.ends\n"))
    assert patched.get("pump", lambda: {"i": 5.0}) == {"i": 5.0}
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    other = FitStore(FakeSim(tmp_path / "run" / "spec" / "model" / "tt"))
    assert other.get("pump", lambda: {"i": 9.0}) == {"i": 9.0}


def test_a_failed_fit_files_nothing(tmp_path):
    folder = tmp_path / "run" / "spec" / "loop" / "tt"

    def broken():
        raise RuntimeError("no operating point")

    with pytest.raises(RuntimeError):
        FitStore(FakeSim(folder)).get("pump", broken)
    assert FitStore(FakeSim(folder)).get("pump", lambda: {"i": 4.0}) == {"i": 4.0}


def test_unstorable_value_fails(tmp_path):
    store = FitStore(FakeSim(tmp_path / "run" / "spec" / "loop" / "tt"))
    with pytest.raises(TypeError):
        store.get("pump", lambda: {"fit": object()})


def _slow_maker(folder, queue):
    store = FitStore(FakeSim(folder))
    queue.put(store.get("map", lambda: time.sleep(1.0) or {"made_by": str(folder)}))


def test_a_waiting_bench_gets_the_first_bench_fit(tmp_path):
    queue = multiprocessing.Queue()
    first = multiprocessing.Process(target=_slow_maker, args=(tmp_path / "run" / "spec" / "loop" / "tt", queue))
    first.start()
    time.sleep(0.3)
    second = FitStore(FakeSim(tmp_path / "run" / "spec" / "model" / "tt"))
    got = second.get("map", lambda: {"made_by": "model"})
    first.join()
    assert got == queue.get() and got["made_by"].endswith("loop/tt")
    assert json.loads(next((tmp_path / "run" / "shared-fits").glob("map.*.json")).read_text()) == got
