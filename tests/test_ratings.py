import numpy as np
import pytest

from model import ratings

LIBRARY = """
.subckt pair inp inn outp outn tail vcc vss
xq1 outn inp tail vss npn13G2 Nx=1
xq2 outp inn tail vss npn13G2 Nx=1
.ends
.subckt top a b vcc vdd vss
xp a b n1 n2 t vcc vss pair
xm1 n1 a vss vss sg13_lv_nmos w=1u l=0.13u $ the last word of this comment is pair
xm2 n2 b vcc vcc sg13_hv_pmos w=1u l=0.45u
.ends
"""


def test_flatten_names_nodes_as_ngspice_does():
    devices = ratings.flatten(["xdut in1 in2 vcc vdd 0 top"], ratings.subcircuits(LIBRARY))
    found = {device.path: device.nodes for device in devices}
    assert found == {
        "xdut.xp.xq1": ["xdut.n2", "in1", "xdut.t", "0"],
        "xdut.xp.xq2": ["xdut.n1", "in2", "xdut.t", "0"],
        "xdut.xm1": ["xdut.n1", "in1", "0", "0"],
        "xdut.xm2": ["xdut.n2", "in2", "vcc", "vcc"],
    }
    assert [device.kind for device in devices] == ["npn", "npn", "lv", "hv"]


def test_a_repeated_subcircuit_keeps_its_first_definition():
    text = LIBRARY + ".subckt pair inp inn outp outn tail vcc vss\nxq9 outn inp tail vss npn13G2 Nx=1\n.ends\n"
    devices = ratings.flatten(["xdut in1 in2 vcc vdd 0 top"], ratings.subcircuits(text))
    assert sorted(device.path for device in devices) == ["xdut.xm1", "xdut.xm2", "xdut.xp.xq1", "xdut.xp.xq2"]


def test_pairs_and_limits():
    mos = ratings.Device("x", "sg13_lv_nmos", ["d", "g", "s", "b"])
    assert len(mos.pairs()) == 6
    assert {pair[3] for pair in mos.pairs()} == {1.6}
    npn = ratings.Device("q", "npn13G2", ["c", "b", "e", "0"])
    assert [(label, plus, minus) for label, plus, minus, _, _ in npn.pairs()] == [("vce", "c", "e"), ("veb", "e", "b")]


def _waves(nodes, volts, points=3):
    """Waveforms that rise from 0 to volts at the middle point on each named node."""
    return {node: np.array([0.0, volts, volts / 2])[:points] for node in nodes}


def test_worst_flags_a_device_over_its_rating_in_either_order():
    low = ratings.Device("xlow", "sg13_lv_nmos", ["d", "g", "s", "0"])
    high = ratings.Device("xhigh", "sg13_lv_nmos", ["d2", "g2", "s2", "0"])
    waves = _waves(["d", "g", "s"], 1.0) | _waves(["d2"], 2.0) | _waves(["g2", "s2"], 0.0)
    for devices in ([low, high], [high, low]):
        rows = ratings.from_waveforms(devices, np.array([0.0, 1e-9, 2e-9]), waves)
        summary, over = ratings.worst(rows)
        assert summary["lv"][0] == "xhigh"
        assert summary["lv"][3] == pytest.approx(2.0)
        assert {row[0] for row in over} == {"xhigh"}


def test_npn_collector_emitter_sign_matters():
    npn = ratings.Device("q", "npn13G2", ["c", "b", "e", "0"])
    time = np.array([0.0, 1e-9])
    # the collector below the emitter and the emitter below the base: both pairs stay negative
    waves = {"c": np.array([-0.5, -2.0]), "b": np.array([0.5, 2.0]), "e": np.array([0.0, 0.0])}
    rows = {row[2]: row[3] for row in ratings.from_waveforms([npn], time, waves)}
    assert rows["vce"] == pytest.approx(-0.5)
    assert rows["veb"] == pytest.approx(-0.5)
    mos = ratings.Device("m", "sg13_lv_nmos", ["d", "g", "0", "0"])
    rows = {row[2]: row[3] for row in ratings.from_waveforms([mos], time, {"d": np.array([0.0, -1.7]), "g": np.zeros(2)})}
    assert rows["vds"] == pytest.approx(1.7)


def test_missing_or_garbled_values_fail():
    device = ratings.Device("x", "sg13_lv_nmos", ["d", "g", "s", "0"])
    with pytest.raises(ratings.RatingError):
        ratings.from_waveforms([device], np.zeros(3), _waves(["d", "g"], 1.0))
    garbled = _waves(["d", "g", "s"], 1.0)
    garbled["g"][1] = np.nan
    with pytest.raises(ratings.RatingError):
        ratings.from_waveforms([device], np.zeros(3), garbled)
    with pytest.raises(ratings.RatingError):
        ratings.from_waveforms([device], np.zeros(3), _waves(["d", "g"], 1.0) | _waves(["s"], 1.0, points=2))
    with pytest.raises(ratings.RatingError):
        ratings.from_waveforms([], np.zeros(3), {})
    with pytest.raises(ratings.RatingError):
        ratings.flatten(["xdut a top"], ratings.subcircuits(LIBRARY))


def test_maxima_from_waveforms_with_their_times():
    npn = ratings.Device("q", "npn13G2", ["c", "b", "e", "0"])
    mos = ratings.Device("m", "sg13_lv_nmos", ["d", "g", "0", "0"])
    time = np.array([0.0, 1e-9, 2e-9])
    waves = {"c": np.array([0.0, 2.0, 1.0]), "b": np.array([0.0, 0.8, 0.9]), "e": np.array([0.0, 0.1, 0.2]),
             "d": np.array([0.0, -1.7, 0.5]), "g": np.zeros(3)}
    assert ratings.nodes([npn, mos]) == ["b", "c", "d", "e", "g"]
    rows = {(row[0], row[2]): row for row in ratings.from_waveforms([npn, mos], time, waves)}
    assert rows["q", "vce"][3] == pytest.approx(1.9)
    assert rows["q", "vce"][5] == pytest.approx(1e-9)
    assert rows["q", "veb"][3] == pytest.approx(0.0)
    assert rows["m", "vds"][3] == pytest.approx(1.7)
    summary, over = ratings.worst(list(rows.values()))
    assert summary["npn_vce"][0] == "q"
    assert {(row[0], row[2]) for row in over} == {("q", "vce"), ("m", "vdg"), ("m", "vds"), ("m", "vdb")}


def test_missing_waveform_fails():
    device = ratings.Device("x", "sg13_lv_nmos", ["d", "g", "s", "0"])
    with pytest.raises(ratings.RatingError):
        ratings.from_waveforms([device], np.zeros(2), {"d": np.zeros(2), "g": np.zeros(2)})
