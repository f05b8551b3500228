import numpy as np
import pytest

from model import figures
from model.measure import MeasureError

F_OUT = 4e9
T_REF = 8e-9


def phase_record(stop=200e-9, step=0.5e-9, frequency=F_OUT, start=0.0):
    time = np.arange(0, stop + step / 2, step)
    return time, start + frequency * time


def test_ring_edges_fall_on_whole_cycles():
    time, theta = phase_record(start=0.25)
    edges = figures.ring_edges(time, theta)
    assert edges[0] == pytest.approx(0.75 / F_OUT, abs=1e-15)
    assert np.allclose(np.diff(edges), 1 / F_OUT)


def test_ring_edges_keep_the_first_arrival_after_a_pull_turns_back():
    time = np.array([0, 1, 2, 3, 4]) * 1e-10
    theta = np.array([0.2, 1.4, 1.1, 2.3, 3.3])
    edges = figures.ring_edges(time, theta)
    assert edges[0] == pytest.approx(0.8 / 1.2 * 1e-10)
    assert edges.size == 3


def test_ring_edges_refuse_a_phase_that_runs_back_a_cycle():
    with pytest.raises(MeasureError):
        figures.ring_edges([0, 1e-9, 2e-9, 3e-9], [0.0, 5.0, 3.5, 6.0])


def test_ring_edges_refuse_garbled_input():
    with pytest.raises(MeasureError):
        figures.ring_edges([0, 1e-9, 2e-9], [0.0, 1.0])
    with pytest.raises(MeasureError):
        figures.ring_edges([0, 1e-9, 2e-9], [0.0, np.nan, 2.0])
    with pytest.raises(MeasureError):
        figures.ring_edges(None, [0.0, 1.0])


def test_cycles_per_reference_counts_both_ways():
    time, theta = phase_record()
    reference = 10e-9 + T_REF * np.arange(5)
    assert np.allclose(figures.cycles_per_reference(time, theta, reference), 32)
    slow = theta * 31 / 32
    assert np.allclose(figures.cycles_per_reference(time, slow, reference), 31)


def test_div_offsets_sign_and_size():
    time, theta = phase_record()
    reference = 10e-9 + T_REF * np.arange(4)
    # div edges at whole multiples of 32 cycles, every 8 ns from 0; the reference is 2 ns later
    offsets = figures.div_offsets(time, theta, reference, 32)
    assert np.allclose(offsets, -2e-9)
    late = figures.div_offsets(time, theta - 0.4, reference, 32)
    assert np.allclose(late, -2e-9 + 0.1e-9)


def test_div_offsets_refuse_a_reference_beyond_the_record():
    time, theta = phase_record(stop=20e-9)
    with pytest.raises(MeasureError):
        figures.div_offsets(time, theta, [10e-9, 30e-9], 32)


def test_peak_frequency_picks_the_fast_period_in_either_order():
    time = np.linspace(0, 40e-9, 801)
    reference = T_REF * np.arange(6)
    rates = np.array([4.0e9, 4.0e9, 4.2e9, 4.0e9, 4.0e9])
    for order in (rates, rates[::-1]):
        theta = np.interp(time, reference, np.concatenate(([0], np.cumsum(order * T_REF))))
        assert figures.peak_frequency(time, theta, reference) == pytest.approx(4.2e9)
    theta = np.interp(time, reference, np.concatenate(([0], np.cumsum(rates * T_REF))))
    assert figures.peak_frequency(time, theta, reference, start=3 * T_REF) == pytest.approx(4.0e9)
    with pytest.raises(MeasureError):
        figures.peak_frequency(time, theta, reference, start=10 * T_REF)


def test_lock_time_takes_the_last_lock_that_holds():
    times = np.array([0, 1, 2, 3, 4, 5]) * 1e-6
    lock = np.array([0, 1, 0, 1, 1, 1])
    track = np.array([0, 1, 0, 0, 1, 1])
    assert figures.lock_time(times, lock, track, 10e-6, 2e-6) == pytest.approx(4e-6)
    assert figures.lock_time(times, lock, track, 10e-6, 7e-6) is None
    assert figures.lock_time(times, np.array([0, 1, 1, 1, 1, 0]), track, 10e-6, 1e-6) is None


def test_lock_time_refuses_levels_other_than_zero_and_one():
    with pytest.raises(MeasureError):
        figures.lock_time([0, 1e-6], [0, 2], [0, 1], 5e-6, 1e-6)
    with pytest.raises(MeasureError):
        figures.lock_time([0, 1e-6], [0, 1, 1], [0, 1], 5e-6, 1e-6)
    with pytest.raises(MeasureError):
        figures.lock_time([0, 6e-6], [0, 1], [0, 1], 5e-6, 1e-6)


def test_injection_lock_needs_whole_count():
    time, theta = phase_record(stop=10e-6, step=2e-9)
    reference = T_REF * np.arange(1, 1200)
    times = np.array([0.0, 3e-6])
    lock = np.array([0, 1])
    assert figures.injection_lock(time, theta, times, lock, lock, reference, 32, 10e-6, 1e-6) == pytest.approx(3e-6)
    slipping = theta + np.where(time > 6e-6, 0.5 * (time - 6e-6) / 8e-9, 0)
    assert figures.injection_lock(time, slipping, times, lock, lock, reference, 32, 10e-6, 1e-6) is None


def test_phase_margin_matches_the_plan_example():
    # I_cp 25 uA, R 5 kohm, k 0.4/V, C1 160 pF, C2 6.4 pF: about 1 MHz and 67 degrees
    margin, crossover = figures.phase_margin(25e-6, 5e3, 160e-12, 6.4e-12, 0.4, 125e6)
    assert crossover == pytest.approx(1.0e6, rel=0.08)
    zero, pole = 5e3 * 160e-12, 5e3 * 160e-12 * 6.4e-12 / 166.4e-12
    omega = 2 * np.pi * crossover
    assert margin == pytest.approx(np.degrees(np.arctan(omega * zero) - np.arctan(omega * pole)), abs=0.1)
    assert margin == pytest.approx(67.8, abs=1)
    double, faster = figures.phase_margin(50e-6, 5e3, 160e-12, 6.4e-12, 0.4, 125e6)
    assert faster == pytest.approx(2 * crossover, rel=0.15)
    assert double < margin - 2


def test_phase_margin_refuses_a_negative_gain():
    with pytest.raises(MeasureError):
        figures.phase_margin(25e-6, 5e3, 160e-12, 6.4e-12, -0.4, 125e6)


def test_response_error_is_rms_over_the_step():
    model = np.array([0, 10, 20, 20]) * 1e-12
    transistor = np.array([0, 5, 15, 20]) * 1e-12
    assert figures.response_error_pct(model, transistor, 20e-12) == pytest.approx(np.sqrt(50 / 4) / 20 * 100)
    assert figures.response_error_pct(transistor, model, -20e-12) == pytest.approx(np.sqrt(50 / 4) / 20 * 100)
    with pytest.raises(MeasureError):
        figures.response_error_pct(model, transistor[:3], 20e-12)
    with pytest.raises(MeasureError):
        figures.response_error_pct(model, transistor, 0)
    with pytest.raises(MeasureError):
        figures.response_error_pct(model, transistor, "twenty")


def test_worse_band_takes_the_smaller_margin_in_either_order():
    assert figures.worse_band({"2g": (61.7, 2.21e6), "4g": (60.1, 2.44e6)}) == ("4g", 60.1, 2.44e6)
    assert figures.worse_band({"2g": (60.1, 2.44e6), "4g": (61.7, 2.21e6)}) == ("2g", 60.1, 2.44e6)


def test_worse_band_pairs_the_margin_with_its_own_crossover():
    margin, crossover = figures.phase_margin(25e-6, 5e3, 160e-12, 6.4e-12, 0.4, 125e6)
    faster = figures.phase_margin(25e-6, 5e3, 160e-12, 6.4e-12, 0.9, 125e6)
    band, worse, at = figures.worse_band({"2g": (margin, crossover), "4g": faster})
    assert band == "4g" and worse == faster[0] and at == pytest.approx(2.2 * crossover, rel=0.15)


@pytest.mark.parametrize("loops", [{}, {"2g": None}, {"2g": (60.0,)}, {"2g": ("x", 1e6)}, {"2g": (60.0, float("nan"))},
                                   {"2g": (60.0, -1e6)}, {"2g": (60.0, 1e6), "4g": (float("nan"), 1e6)}])
def test_worse_band_refuses_missing_or_garbled_loops(loops):
    with pytest.raises(MeasureError):
        figures.worse_band(loops)
