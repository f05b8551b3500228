import math

import numpy as np
import pytest

from conftest import ROOT
from model import noise
from model.noise import NoiseError

CELLS = ROOT / "tests" / "cases" / "noise_cells.sp"
F_OUT = 4.0e9


# integration

def test_white_phase_noise_integrates_to_its_known_jitter():
    freq = np.logspace(3, 9, 61)
    level = 1e-14
    expected = math.sqrt(level * (62.5e6 - 10e3)) / (2 * math.pi * F_OUT)
    assert noise.integrate_jitter(freq, np.full_like(freq, level), F_OUT) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_squared_integrates_exactly_between_grid_points():
    freq = np.logspace(3, 9, 13)
    a = 1e-2
    expected = math.sqrt(a * (1 / 10e3 - 1 / 62.5e6)) / (2 * math.pi * F_OUT)
    assert noise.integrate_jitter(freq, a / freq ** 2, F_OUT) == pytest.approx(expected, rel=1e-9)


def test_jitter_halves_when_the_carrier_doubles():
    freq = np.logspace(3, 9, 61)
    level = np.full_like(freq, 1e-14)
    assert noise.integrate_jitter(freq, level, 2e9) == pytest.approx(2 * noise.integrate_jitter(freq, level, 4e9))


@pytest.mark.parametrize("freq, psd", [
    (None, [1.0, 1.0]),
    ([1e3, 1e9], None),
    (["a", "b"], [1.0, 1.0]),
    ([1e3, 1e9], [1.0, float("nan")]),
    ([1e3, 1e9], [1.0, -1.0]),
    ([1e3, 1e9], [1.0, 1.0, 1.0]),
    ([1e5, 1e9], [1.0, 1.0]),
    ([1e3, 1e7], [1.0, 1.0]),
    ([1e9, 1e3], [1.0, 1.0]),
])
def test_integration_refuses_missing_or_garbled_spectra(freq, psd):
    with pytest.raises(NoiseError):
        noise.integrate_jitter(freq, psd, F_OUT)


def test_white_and_flicker_parts_are_recovered():
    freq = np.logspace(3, 8, 21)
    white, flicker = noise.white_and_flicker(freq, 2e-22 + 3e-16 / freq)
    assert white == pytest.approx(2e-22, rel=1e-3)
    assert flicker == pytest.approx(3e-16, rel=1e-3)


def test_white_and_flicker_refuses_a_garbled_spectrum():
    with pytest.raises(NoiseError):
        noise.white_and_flicker([1e3, 1e4], [1e-20])
    with pytest.raises(NoiseError):
        noise.white_and_flicker([1e3, "x"], [1e-20, 1e-20])


# impulse sensitivity

def synthetic_ring(isf, stage_offset=0.0, drift=0.0):
    """Output edges of a ring of period 250 ps that the kicks of kick_schedule move by isf(phase) * q,
    the phase counted from the kicked stage's rising edge, which leads the output by stage_offset."""
    period = 250e-12
    charge = 1e-15
    kicks = noise.kick_schedule(period) + 1e-12
    edges, time, shift = [], 0.0, 0.0
    for index in range(200):
        moment = time + shift
        edges.append(moment)
        time += period * (1 + drift * index)
    edges = np.array(edges)
    phases = []
    for kick in kicks:
        stage_edges = edges - stage_offset
        last = stage_edges[stage_edges <= kick][-1]
        phase = ((kick - last) / period) % 1.0
        phases.append(phase)
        edges = np.where(edges > kick + 0.25 * period, edges + isf(phase) * charge, edges)
    return edges, kicks, charge, period, np.array(phases)


def test_kick_shifts_recover_a_known_isf_with_its_sign():
    isf = lambda phase: 2e3 * math.sin(2 * math.pi * phase) + 5e2  # noqa: E731  s/C
    edges, kicks, charge, period, phases = synthetic_ring(isf)
    shifts, clean = noise.kick_shifts(edges, kicks, charge)
    assert clean == pytest.approx(period, rel=1e-9)
    assert shifts == pytest.approx([isf(phase) for phase in phases], rel=1e-6, abs=1e-3)


def test_kick_shifts_follow_a_drifting_period():
    isf = lambda phase: 2e3 * math.cos(2 * math.pi * phase)  # noqa: E731
    edges, kicks, charge, _, phases = synthetic_ring(isf, drift=2e-6)
    shifts, _ = noise.kick_shifts(edges, kicks, charge)
    assert shifts == pytest.approx([isf(phase) for phase in phases], abs=5.0)


def test_kick_phases_count_from_the_kicked_stage():
    period = 250e-12
    stage = np.arange(10) * period + 40e-12
    phases = noise.kick_phases([stage, stage], [100e-12, 340e-12], period)
    assert phases == pytest.approx([0.24, 0.2])


def test_kick_measurement_refuses_bad_inputs():
    with pytest.raises(NoiseError):
        noise.kick_shifts([1.0, 2.0], [1.5], 1e-15)
    with pytest.raises(NoiseError):
        noise.kick_shifts(np.arange(10.0), [0.5], 0)
    with pytest.raises(NoiseError):
        noise.kick_shifts(np.arange(10.0), [-1.0], 1e-15)
    with pytest.raises(NoiseError):
        noise.kick_phases([[5.0]], [1.0], 1.0)


def test_fold_flips_the_second_half_cycle():
    phases, values = noise.fold([0.1, 0.7, 0.3], [1.0, 2.0, 3.0])
    assert phases == pytest.approx([0.1, 0.2, 0.3])
    assert values == pytest.approx([1.0, -2.0, 3.0])


def test_folded_isf_interpolates_an_antiperiodic_shape():
    samples = np.linspace(0, 0.5, 40, endpoint=False) + 0.005
    phases, values = noise.fold(samples, np.sin(2 * math.pi * samples))
    probe = np.array([0.0, 0.13, 0.5, 0.77, 0.99])
    assert noise.isf_at(phases, values, probe) == pytest.approx(np.sin(2 * math.pi * probe), abs=5e-3)


def test_ring_coefficients_of_a_square_isf():
    # operating points clear of the sign change at the fold, where samples are interpolated
    h, white, flicker = 2e3, 1e-21, 1e-15
    op_phases = np.linspace(0.02, 0.48, 16)
    folded = np.linspace(0.01, 0.49, 8)
    c_white, c_flicker = noise.ring_coefficients(folded, np.full(8, h), op_phases, np.full(16, white),
                                                 np.full(16, flicker))
    assert c_white == pytest.approx(4 * (h / 2) ** 2 * white)
    assert c_flicker == pytest.approx(4 * (h / 2) ** 2 * flicker / 2)


def test_ring_coefficients_refuse_a_gap_in_the_operating_points():
    folded = np.linspace(0.01, 0.49, 8)
    with pytest.raises(NoiseError):
        noise.ring_coefficients(folded, np.ones(8), [0.0, 0.01, 0.02, 0.03], np.ones(4), np.ones(4))


def test_ring_phase_noise_falls_20_db_a_decade():
    psd = noise.ring_phase_noise([1e5, 1e6], F_OUT, 1e-30, 0.0)
    assert psd[0] / psd[1] == pytest.approx(100)
    assert psd[1] == pytest.approx((F_OUT / 1e6) ** 2 * 1e-30)


# loop

LOOP = dict(i_cp=25e-6, r=5e3, c1=160e-12, c2=6.4e-12, k=0.4)


def test_loop_of_the_plan_crosses_near_1_mhz_with_its_margin():
    f_c, margin = noise.crossover(**LOOP)
    assert f_c == pytest.approx(1.0e6, rel=0.04)
    zero = 1 / (2 * math.pi * 5e3 * 160e-12)
    pole = 1 / (2 * math.pi * 5e3 * 160e-12 * 6.4e-12 / 166.4e-12)
    assert margin == pytest.approx(math.degrees(math.atan(f_c / zero) - math.atan(f_c / pole)), abs=0.1)


def test_crossover_doubles_with_the_pump_current():
    f_single, _ = noise.crossover(**LOOP)
    f_double, _ = noise.crossover(**(LOOP | {"i_cp": 50e-6}))
    assert 1.7 < f_double / f_single < 2.2


def test_loop_passes_pump_noise_in_band_and_high_passes_the_ring():
    gain = noise.open_loop([1e3, 1e8], **LOOP)
    high = noise.vco_to_output(gain)
    assert high[0] < 1e-4
    assert high[1] == pytest.approx(1, abs=0.01)
    pump = noise.pump_to_output(gain, 32, 25e-6)
    assert pump[0] == pytest.approx((2 * math.pi * 32 / 25e-6) ** 2, rel=1e-3)
    assert pump[1] < 1e-3 * pump[0]


def test_loop_refuses_a_missing_value():
    with pytest.raises(NoiseError):
        noise.open_loop([1e6], **(LOOP | {"k": None}))
    with pytest.raises(NoiseError):
        noise.open_loop([1e6], **(LOOP | {"r": -5e3}))


def test_injection_corner_at_the_weakest_alpha():
    corner = noise.injection_corner(0.5)
    assert corner == pytest.approx(0.5 * 125e6 / (2 * math.pi))
    assert noise.injection_highpass([corner], 0.5)[0] == pytest.approx(0.5)
    freq = np.array([1e4, 1e6, 1e8])
    total = noise.injection_highpass(freq, 0.5) + noise.injection_lowpass(freq, 0.5)
    assert total == pytest.approx(np.ones(3))
    assert noise.injection_highpass([1e6], 0.5)[0] == pytest.approx(1 / (1 + corner ** 2 / 1e12))
    with pytest.raises(NoiseError):
        noise.injection_corner(0)


def test_fm_noise_of_a_white_control_voltage():
    psd = noise.fm_phase_noise([1e4, 1e6], 1e-16, 0.9, F_OUT)
    assert psd == pytest.approx((0.9 * F_OUT) ** 2 * 1e-16 / np.array([1e8, 1e12]))


def test_edge_timing_of_white_noise_matches_its_per_edge_variance():
    current, window, white = 2e-4, 50e-12, 4e-23
    psd = noise.edge_timing_psd([1e6], [(current, window, white, 0.0)])[0]
    assert psd * 125e6 / 2 == pytest.approx(white * window / (2 * current ** 2))
    doubled = noise.edge_timing_psd([1e6], [(2 * current, window, white, 0.0)])[0]
    assert doubled == pytest.approx(psd / 4)
    with pytest.raises(NoiseError):
        noise.edge_timing_psd([1e6], [])
    with pytest.raises(NoiseError):
        noise.edge_timing_psd([1e6], [(0.0, window, white, 0.0)])


# worst and inputs

def test_worst_picks_the_larger_in_either_order():
    assert noise.worst({"2g0": 1.5, "4g0": 2.5}) == ("4g0", 2.5)
    assert noise.worst({"2g0": 2.5, "4g0": 1.5}) == ("2g0", 2.5)


@pytest.mark.parametrize("figures", [{}, {"2g0": None}, {"2g0": float("nan")}, {"2g0": "x"}, {"2g0": -1.0}])
def test_worst_refuses_missing_or_garbled_figures(figures):
    with pytest.raises(NoiseError):
        noise.worst(figures)


RING = {"f_low_ghz_band7": 1.6, "f_high_ghz_band7": 2.6, "f_low_ghz_band22": 3.1, "f_high_ghz_band22": 4.9,
        "f_low_ghz_band30": 4.2, "f_high_ghz_band30": 6.5}


def test_ring_point_takes_the_band_nearest_mid_range():
    point = noise.ring_point(RING, 4.0e9, 1.2)
    assert point["band"] == 22
    k = math.log(4.9 / 3.1) / 0.5
    assert point["k_per_v"] == pytest.approx(k)
    assert point["vctrl_v"] == pytest.approx(0.35 + math.log(4.0 / 3.1) / k)
    assert noise.ring_point(RING, 2.0e9, 1.2)["band"] == 7


def test_ring_point_refuses_an_unreachable_or_garbled_band():
    with pytest.raises(NoiseError):
        noise.ring_point(RING, 8.0e9, 1.2)
    with pytest.raises(NoiseError):
        noise.ring_point({"f_low_ghz_band3": 1.0}, 1.2e9, 1.2)
    with pytest.raises(NoiseError):
        noise.ring_point({"f_low_ghz_band3": 2.0, "f_high_ghz_band3": 1.0}, 1.5e9, 1.2)


def test_fits_need_both_ring_points():
    point = {"band": 22, "vctrl_v": 0.6, "k_per_v": 0.9}
    with pytest.raises(NoiseError):
        noise._fits({"ring": {4.0e9: point}})
    with pytest.raises(NoiseError):
        noise._fits({"ring": {2.0e9: point, 4.0e9: point | {"k_per_v": "x"}}})
    with pytest.raises(NoiseError):
        noise._fits({"ring": {2.0e9: point, 4.0e9: point}, "alpha": -0.5})
    points, alpha, i_cp, pump_on = noise._fits({"ring": {2.0e9: point, 4.0e9: point}, "alpha": 0.57})
    assert points[4.0e9] == (22, 0.6, 0.9) and alpha == {2.0e9: 0.57, 4.0e9: 0.57}
    assert i_cp is None and pump_on == noise.PUMP_ON_S


def test_alpha_for_each_output():
    point = {"band": 22, "vctrl_v": 0.6, "k_per_v": 0.9}
    _, alpha, _, _ = noise._fits({"ring": {2.0e9: point, 4.0e9: point}, "alpha": {2.0e9: 0.4, 4.0e9: 0.8}})
    assert alpha == {2.0e9: 0.4, 4.0e9: 0.8}
    with pytest.raises(NoiseError):
        noise._fits({"ring": {2.0e9: point, 4.0e9: point}, "alpha": {4.0e9: 0.8}})
    with pytest.raises(NoiseError):
        noise._fits({"ring": {2.0e9: point, 4.0e9: point}, "alpha": {2.0e9: 0.4, 4.0e9: -0.8}})


# probe copies

def test_expose_adds_inner_nodes_as_ports():
    text = noise.expose(CELLS.read_text(), "chain", ["m1", "m2"])
    assert text.splitlines()[0] == ".subckt chain_probe a y vdd vss m1 m2"
    assert "xi2 m2 m1 vdd vss sg13g2_inv_1" in text


def test_expose_reads_continued_port_lines():
    text = noise.expose(CELLS.read_text(), "ilro", ["op1"])
    assert text.splitlines()[0].endswith("vdd vcc vss extra op1")


def test_expose_refuses_a_missing_cell_or_node():
    with pytest.raises(NoiseError):
        noise.expose(CELLS.read_text(), "nocell", ["m1"])
    with pytest.raises(NoiseError):
        noise.expose(CELLS.read_text(), "chain", ["m9"])


def test_pulser_copy_keeps_the_gates_and_the_switch_only():
    lines = noise.pulser(CELLS.read_text()).splitlines()
    assert lines[0] == ".subckt pulser_probe dly inj_en si vdd vss dlyn d0 pn p1 p2 pulse"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["xu30", "xu31", "xu40", "xu41", "xu42", "xu43", "xu36", "xm50"]


# ngspice output

def test_tables_and_printed_values_refuse_garbled_output(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1e3 2e-9 1e3 4e-9\n1e4 2e-9 1e4 4e-9\n")
    freq, values = noise._table(good, 2)
    assert freq == pytest.approx([1e3, 1e4]) and values[:, 1] == pytest.approx([4e-9, 4e-9])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 2e-9 1e3\n1e4 nan 1e4\n")
    with pytest.raises(NoiseError):
        noise._table(garbled, 2)
    with pytest.raises(NoiseError):
        noise._table(tmp_path / "missing.txt", 2)
    assert noise._printed("cur_dl1 = -9.4e-04\n", "cur_dl1") == pytest.approx(-9.4e-4)
    with pytest.raises(NoiseError):
        noise._printed("cur_dl2 = 1.0\n", "cur_dl1")
