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


def test_injection_highpass_at_half_the_reference_and_near_zero():
    for alpha in (0.3, 1.0, 1.6):
        assert noise.injection_highpass([62.5e6], alpha)[0] == pytest.approx(4 / (2 - alpha) ** 2, rel=1e-9)
        assert noise.injection_lowpass([62.5e6], alpha)[0] == pytest.approx(alpha ** 2 / (2 - alpha) ** 2, rel=1e-9)
        low = 1e3
        assert noise.injection_highpass([low], alpha)[0] == pytest.approx(
            (2 * math.pi * low / 125e6) ** 2 / alpha ** 2, rel=1e-3)
        assert noise.injection_lowpass([low], alpha)[0] == pytest.approx(1, rel=1e-3)


def test_injection_highpass_corner_follows_alpha():
    # for small alpha the corner is alpha f_ref / (2 pi), where the high pass is a half
    alpha = 0.02
    corner = alpha * 125e6 / (2 * math.pi)
    assert noise.injection_highpass([corner], alpha)[0] == pytest.approx(0.5, rel=0.02)
    # a weaker injection passes more of the ring's noise at every offset
    freq = np.array([1e5, 1e6, 1e7])
    assert np.all(noise.injection_highpass(freq, 0.25) > noise.injection_highpass(freq, 0.5))
    assert np.all(noise.injection_lowpass(freq, 0.25) < noise.injection_lowpass(freq, 0.5) * 1.0001)


def test_injection_paths_are_complementary():
    freq = np.logspace(4, math.log10(62.5e6), 9)
    for alpha in (0.2, 1.0, 1.8):
        delay = np.exp(-2j * math.pi * freq / 125e6)
        high = (1 - delay) / (1 - (1 - alpha) * delay)
        assert noise.injection_highpass(freq, alpha) == pytest.approx(np.abs(high) ** 2)
        assert noise.injection_lowpass(freq, alpha) == pytest.approx(np.abs(1 - high) ** 2)


@pytest.mark.parametrize("alpha", [None, "x", 0.0, -0.5, 2.0, 2.5, float("nan")])
def test_injection_shaping_refuses_an_alpha_outside_0_to_2(alpha):
    with pytest.raises(NoiseError):
        noise.injection_highpass([1e6], alpha)
    with pytest.raises(NoiseError):
        noise.injection_lowpass([1e6], alpha)


def test_tracking_current_reaches_vctrl_through_both_capacitors():
    low = noise.track_to_vctrl([1e3], 5e3, 160e-12, 6.4e-12)[0]
    assert low == pytest.approx(1 / (2 * math.pi * 1e3 * 166.4e-12) ** 2, rel=1e-3)
    pole = 1 / (2 * math.pi * 5e3 * 160e-12 * 6.4e-12 / 166.4e-12)
    at_pole = noise.track_to_vctrl([pole], 5e3, 160e-12, 6.4e-12)[0]
    assert at_pole == pytest.approx(0.5 / (2 * math.pi * pole * 166.4e-12) ** 2, rel=1e-6)
    with pytest.raises(NoiseError):
        noise.track_to_vctrl([1e3], 5e3, None, 6.4e-12)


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


POINT = {"band": 22, "vctrl_v": 0.6, "k_per_v": 0.9}
# a one-harmonic map of 40 ps amplitude at 4.0 GHz: its slope at the rising centre is 2 pi 40 ps a cycle
MAP_4G = {"target_hz": 4.0e9, "centre": 5e-12, "cos1": 0.0, "sin1": 40e-12, "cos2": 0.0, "sin2": 0.0}
MAP_2G = MAP_4G | {"target_hz": 2.0e9, "sin1": 80e-12}


def test_map_alpha_is_the_slope_at_the_rising_centre():
    assert noise.map_alpha(MAP_4G) == pytest.approx(2 * math.pi * 40e-12 * 4.0e9, rel=1e-6)
    # the falling centre of the same map is unstable and must not be taken
    assert noise.map_alpha(MAP_4G | {"sin1": -40e-12}) == pytest.approx(2 * math.pi * 40e-12 * 4.0e9, rel=1e-6)
    assert noise.map_alpha(MAP_4G | {"alpha_lock": 0.27}) == pytest.approx(0.27)


def test_map_alpha_takes_the_steeper_of_two_rising_centres():
    steep = MAP_4G | {"sin1": 20e-12, "sin2": 20e-12}
    slopes = [2 * math.pi * 20e-12 * (math.cos(2 * math.pi * x) + 2 * math.cos(4 * math.pi * x)) * 4e9
              for x in np.linspace(0, 1, 20001)]
    assert noise.map_alpha(steep) == pytest.approx(max(slopes), rel=1e-3)


@pytest.mark.parametrize("entry", [None, {}, MAP_4G | {"sin1": "x"}, {k: v for k, v in MAP_4G.items() if k != "cos2"},
                                   MAP_4G | {"target_hz": 0}, MAP_4G | {"sin1": 0.0},
                                   MAP_4G | {"alpha_lock": -0.2}, MAP_4G | {"alpha_lock": 2.4}])
def test_map_alpha_refuses_a_missing_or_garbled_map(entry):
    with pytest.raises(NoiseError):
        noise.map_alpha(entry)


def test_lock_alphas_match_each_map_to_its_output_in_either_order():
    for maps in ([MAP_2G, MAP_4G], [MAP_4G, MAP_2G]):
        alphas = noise.lock_alphas({"pull": {"maps": maps}})
        assert alphas[2.0e9] == pytest.approx(2 * math.pi * 80e-12 * 2.0e9, rel=1e-6)
        assert alphas[4.0e9] == pytest.approx(2 * math.pi * 40e-12 * 4.0e9, rel=1e-6)


def test_a_fits_key_alpha_lock_comes_before_the_maps():
    fits = {"pull": {"maps": [MAP_2G, MAP_4G]}}
    assert noise.lock_alphas(fits | {"alpha_lock": 0.4}) == {2.0e9: 0.4, 4.0e9: 0.4}
    by_output = noise.lock_alphas(fits | {"alpha_lock": {"2000000000.0": 0.3, 4.0e9: 0.6}})
    assert by_output == {2.0e9: 0.3, 4.0e9: 0.6}


@pytest.mark.parametrize("fits", [{}, {"pull": {}}, {"pull": {"maps": [MAP_4G]}}, {"pull": {"maps": [MAP_4G, {}]}},
                                  {"alpha_lock": {4.0e9: 0.5}}, {"alpha_lock": "x"}, {"alpha_lock": 0.0},
                                  {"alpha_lock": {"two": 0.5, 4.0e9: 0.5}}])
def test_lock_alphas_refuse_missing_or_garbled_fits(fits):
    with pytest.raises(NoiseError):
        noise.lock_alphas(fits)


def test_fits_need_both_ring_points_and_an_alpha():
    pull = {"pull": {"maps": [MAP_2G, MAP_4G]}}
    with pytest.raises(NoiseError):
        noise._fits({"ring": {4.0e9: POINT}} | pull)
    with pytest.raises(NoiseError):
        noise._fits({"ring": {2.0e9: POINT, 4.0e9: POINT | {"k_per_v": "x"}}} | pull)
    with pytest.raises(NoiseError):
        noise._fits({"ring": {2.0e9: POINT, 4.0e9: POINT}})
    points, alphas, i_cp, pump_on, charge = noise._fits({"ring": {2.0e9: POINT, 4.0e9: POINT}, "alpha_lock": 0.57})
    assert points[4.0e9] == (22, 0.6, 0.9) and alphas == {2.0e9: 0.57, 4.0e9: 0.57}
    assert i_cp is None and pump_on == noise.PUMP_ON_S and charge == noise.TRACK_CHARGE


RECORD = {"ring": {"points": {"2000000000.0": POINT | {"f_mid_hz": 2e9}, "4000000000.0": POINT | {"band": 21}}},
          "pull": {"maps": [MAP_2G, MAP_4G]},
          "pump": {"i_up": 25e-6, "i_dn": 27e-6, "overlap": 137e-12, "q_tup": 4.4e-15, "q_tdn": 4.2e-15}}


def test_model_fits_read_the_recorded_fits():
    fits = noise.model_fits(RECORD)
    assert fits["ring"][4.0e9] == POINT | {"band": 21}
    assert fits["i_cp_a"] == pytest.approx(26e-6) and fits["pump_on_s"] == pytest.approx(137e-12)
    assert fits["track_charge_c"] == pytest.approx(4.3e-15)
    points, alphas, i_cp, _, _ = noise._fits(fits)
    assert points[2.0e9] == (22, 0.6, 0.9) and alphas[4.0e9] == pytest.approx(2 * math.pi * 0.16, rel=1e-6)


def test_model_fits_refuse_a_garbled_record():
    with pytest.raises(NoiseError):
        noise.model_fits({"ring": RECORD["ring"], "pull": RECORD["pull"]})
    with pytest.raises(NoiseError):
        noise.model_fits(RECORD | {"pump": RECORD["pump"] | {"q_tup": "x"}})


# shaping of recorded sources

def flat_sources(level_v=1e-16, level_timing=1e-30, level_pump=1e-24, i_cp=25e-6):
    grid = noise.GRID.tolist()
    flat = lambda value: [value] * len(grid)  # noqa: E731
    output = lambda f_out: {"target_hz": f_out, "f_out": f_out, "band": 20, "vctrl_v": 0.6, "k_per_v": 0.5,  # noqa: E731
                            "ring": flat(1e-20), "vtoi": flat(level_v), "isf_peak_ps_per_fc": 2.5,
                            "ring_white_s2hz": 0.0, "ring_flicker_s2": 0.0}
    return {"grid": grid, "filter": {"r": 5e3, "c1": 160e-12, "c2": 6.4e-12, "psd": flat(0.0)},
            "timing": {"refbuf": flat(0.0), "dcdl": flat(level_timing), "pulser": flat(0.0)},
            "pump": {"i_cp_a": i_cp, "psd": flat(level_pump)},
            "outputs": {"4g0": output(4.0e9), "2g0": output(2.0e9)}}


def test_shape_integrates_each_source_through_its_own_path():
    alpha = 0.5
    found = flat_sources()
    figures, _ = noise.shape(found, {2.0e9: alpha, 4.0e9: alpha})
    grid = noise.GRID
    fm = (0.5 * 4.0e9) ** 2 * 1e-16 / grid ** 2
    expected = noise.integrate_jitter(grid, fm * noise.injection_highpass(grid, alpha), 4.0e9) * 1e12
    assert figures["jitter_inj_vtoi_ps_4g0"] == pytest.approx(expected, rel=1e-9)
    timing = (2 * math.pi * 4.0e9) ** 2 * 1e-30 * noise.injection_lowpass(grid, alpha)
    assert figures["jitter_inj_dcdl_ps_4g0"] == pytest.approx(
        noise.integrate_jitter(grid, timing, 4.0e9) * 1e12, rel=1e-9)
    gain = noise.open_loop(grid, 25e-6, 5e3, 160e-12, 6.4e-12, 0.5)
    assert figures["jitter_pll_vtoi_ps_4g0"] == pytest.approx(
        noise.integrate_jitter(grid, fm * noise.vco_to_output(gain), 4.0e9) * 1e12, rel=1e-9)
    assert figures["alpha_lock_4g0"] == alpha
    f_c, margin = noise.crossover(25e-6, 5e3, 160e-12, 6.4e-12, 0.5)
    assert figures["fc_mhz_4g0"] == pytest.approx(f_c / 1e6) and figures["phase_margin_deg_4g0"] == pytest.approx(margin)


def test_shape_passes_more_ring_side_noise_at_the_weaker_alpha():
    found = flat_sources(level_timing=0.0)
    strong, _ = noise.shape(found, {2.0e9: 1.0, 4.0e9: 1.0})
    weak, _ = noise.shape(found, {2.0e9: 0.25, 4.0e9: 0.25})
    # white frequency noise below the corner: the jitter goes as 1 / sqrt(alpha) for small alpha
    assert 1.6 < weak["jitter_inj_vtoi_ps_4g0"] / strong["jitter_inj_vtoi_ps_4g0"] < 2.4
    assert weak["jitter_inj_ps"] > strong["jitter_inj_ps"]


def test_shape_reports_the_worse_output_in_either_order():
    found = flat_sources(level_timing=0.0)
    low, _ = noise.shape(found, {2.0e9: 0.2, 4.0e9: 1.0})
    high, _ = noise.shape(found, {2.0e9: 1.0, 4.0e9: 0.2})
    assert low["jitter_inj_worst_ghz"] == 2.0 and high["jitter_inj_worst_ghz"] == 4.0
    assert low["jitter_inj_ps"] == pytest.approx(low["jitter_inj_ps_2g0"])
    assert high["jitter_inj_ps"] == pytest.approx(high["jitter_inj_ps_4g0"])


def test_shape_scales_the_tracking_pump_by_its_duty():
    found = flat_sources(level_v=0.0, level_timing=0.0)
    one, _ = noise.shape(found, {2.0e9: 0.5, 4.0e9: 0.5}, track_charge=4e-15)
    two, _ = noise.shape(found, {2.0e9: 0.5, 4.0e9: 0.5}, track_charge=8e-15)
    assert two["jitter_inj_pump_ps_4g0"] == pytest.approx(math.sqrt(2) * one["jitter_inj_pump_ps_4g0"], rel=1e-9)
    grid = noise.GRID
    s_track = 1e-24 / 4 * (2 * 4e-15 / 25e-6) * 125e6 / 16
    expected = noise.fm_phase_noise(grid, s_track * noise.track_to_vctrl(grid, 5e3, 160e-12, 6.4e-12), 0.5, 4.0e9)
    expected = noise.integrate_jitter(grid, expected * noise.injection_highpass(grid, 0.5), 4.0e9) * 1e12
    assert one["jitter_inj_pump_ps_4g0"] == pytest.approx(expected, rel=1e-9)


def test_shape_refuses_missing_or_garbled_sources():
    alphas = {2.0e9: 0.5, 4.0e9: 0.5}
    found = flat_sources()
    del found["timing"]["dcdl"]
    with pytest.raises(NoiseError):
        noise.shape(found, alphas)
    found = flat_sources()
    found["outputs"]["4g0"]["vtoi"] = found["outputs"]["4g0"]["vtoi"][:-1]
    with pytest.raises(NoiseError):
        noise.shape(found, alphas)
    found = flat_sources()
    found["pump"]["psd"][3] = float("nan")
    with pytest.raises(NoiseError):
        noise.shape(found, alphas)
    with pytest.raises(NoiseError):
        noise.shape(flat_sources(), {4.0e9: 0.5})
    with pytest.raises(NoiseError):
        noise.shape(flat_sources(), {2.0e9: 0.5, 4.0e9: 2.0})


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
