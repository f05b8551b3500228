from pathlib import Path

import pytest

from model import ratings

ROOT = Path(__file__).resolve().parent.parent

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


def test_pairs_and_limits():
    mos = ratings.Device("x", "sg13_lv_nmos", ["d", "g", "s", "b"])
    assert len(mos.pairs()) == 6
    assert {pair[3] for pair in mos.pairs()} == {1.6}
    npn = ratings.Device("q", "npn13G2", ["c", "b", "e", "0"])
    assert [(label, plus, minus) for label, plus, minus, _, _ in npn.pairs()] == [("vce", "c", "e"), ("veb", "e", "b")]


def _log(values):
    return "\n".join(f"{name} = {value:.6e}" for name, value in values.items())


def test_read_flags_a_device_over_its_rating_in_either_order():
    low = ratings.Device("xlow", "sg13_lv_nmos", ["d", "g", "s", "0"])
    high = ratings.Device("xhigh", "sg13_lv_nmos", ["d2", "g2", "s2", "0"])
    for devices in ([low, high], [high, low]):
        values = {}
        for index, device in enumerate(devices):
            volts = 2.0 if device is high else 1.0
            values |= {f"rt_{index}_{pair}": volts for pair in range(6)}
        rows = ratings.read(_log(values), devices)
        summary, over = ratings.worst(rows)
        assert summary["lv"][0] == "xhigh"
        assert summary["lv"][3] == pytest.approx(2.0)
        assert {row[0] for row in over} == {"xhigh"}


def test_npn_collector_emitter_sign_matters():
    npn = ratings.Device("q", "npn13G2", ["c", "b", "e", "0"])
    lines = ratings.control_lines([npn])
    assert "let rt_0_0 = vecmax(v(c)-v(e))" in lines
    assert "let rt_0_1 = vecmax(v(e)-v(b))" in lines
    mos = ratings.Device("m", "sg13_lv_nmos", ["d", "g", "0", "0"])
    assert "let rt_0_1 = vecmax(abs(v(d)-0))" in ratings.control_lines([mos])


def test_missing_or_garbled_values_fail():
    device = ratings.Device("x", "sg13_lv_nmos", ["d", "g", "s", "0"])
    values = {f"rt_0_{pair}": 1.0 for pair in range(5)}
    with pytest.raises(ratings.RatingError):
        ratings.read(_log(values), [device])
    with pytest.raises(ratings.RatingError):
        ratings.read("rt_0_0 = garbled", [device])
    with pytest.raises(ratings.RatingError):
        ratings.read("", [])
    with pytest.raises(ratings.RatingError):
        ratings.flatten(["xdut a top"], ratings.subcircuits(LIBRARY))


def _supply_ramp(corner, folder):
    from benches import loopsim
    from benches.loop import LoopBench, SPINE_LOAD, reference_edges
    from benches.loopsim import Codes

    sim = loopsim.standalone(corner, folder)
    bench = LoopBench(sim, 32)
    codes = Codes(band=16, dcode=64 << 3, divide=32, inj_en=1)
    deck = bench.transistor_deck("ramp", codes, 60e-9, 0.0, reference_edges(44e-9, 2), ["v(div)"], tstep="20p")
    supplies = f"vcc vcc 0 pwl(0 0 20n {sim.vcc})\nvdd vdd 0 pwl(0 0 30n 0 40n {sim.vdd})\n"
    deck = "\n".join(line for line in deck.split("\n") if not line.startswith(("vdd vdd", "vcc vcc")))
    deck = deck.replace(".control\nrun", supplies + ".control\nrun")
    top = [line for line in deck.split("\n") if line.startswith(("xdut ", "xrx "))]
    texts = [Path(sim.netlist).read_text()] + [(ROOT / path).read_text() for path in loopsim.PARENTS]
    devices = ratings.flatten(top, ratings.subcircuits("\n".join(texts + [SPINE_LOAD])))
    deck = deck.replace(".endc", "\n".join(ratings.control_lines(devices)) + "\n.endc")
    _, log = sim.run("ramp", deck, minutes=20)
    return ratings.read(log, devices)


def _check_ramp(corner, folder):
    rows = _supply_ramp(corner, folder)
    summary, over = ratings.worst(rows)
    report = "\n".join(f"{group}: {row[0]} {row[2]} = {row[3]:.3f} V (limit {row[4]})" for group, row in summary.items())
    print(report)
    assert not over, "over rating:\n" + "\n".join(f"{row[0]} {row[2]} = {row[3]:.3f} V" for row in over[:20])


@pytest.mark.xfail(reason="listed miss: the whole deck stops with a NaN in an npn13G2 temperature limit while the "
                          "bias cell starts (doc/notes/divider-converter-saturation.md)", strict=False)
def test_no_device_over_its_rating_while_vcc_ramps_before_vdd_typical(tmp_path):
    _check_ramp("tt", tmp_path)


@pytest.mark.xfail(reason="listed miss: the whole deck stops with a NaN in an npn13G2 temperature limit while the "
                          "bias cell starts (doc/notes/divider-converter-saturation.md)", strict=False)
def test_no_device_over_its_rating_while_vcc_ramps_before_vdd_fast(tmp_path):
    _check_ramp("fast", tmp_path)
