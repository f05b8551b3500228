import numpy as np
import pytest

from benches import ramp
from model.spice import SimulationFailed


def _raw(path, names, values, flags="real"):
    header = ["Title: * test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(values, dtype="<f8").tobytes())


def test_raw_file_gives_time_and_node_voltages(tmp_path):
    _raw(tmp_path / "a.raw", ["time", "v(vdd)", "v(xdut.ib_cml)", "i(vdd)"],
         [[0.0, 0.0, 0.0, 0.0], [1e-9, 1.2, 0.9, -1e-3]])
    time, waves = ramp.read_raw(tmp_path / "a.raw")
    assert time.tolist() == [0.0, 1e-9]
    assert sorted(waves) == ["vdd", "xdut.ib_cml"]
    assert waves["xdut.ib_cml"][1] == pytest.approx(0.9)


def test_short_or_ascii_raw_file_fails(tmp_path):
    _raw(tmp_path / "short.raw", ["time", "v(a)"], [[0.0, 0.0], [1e-9, 1.0]])
    (tmp_path / "short.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-8])
    with pytest.raises(SimulationFailed):
        ramp.read_raw(tmp_path / "short.raw")
    (tmp_path / "ascii.raw").write_text("Title: * test\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    with pytest.raises(SimulationFailed):
        ramp.read_raw(tmp_path / "ascii.raw")
