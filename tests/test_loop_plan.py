import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches.loop import (LoopBench, free_drift, plan_start, pull_in_cycles, reference_points, settle_controls,
                         settle_detune, spur_window)
from model.blocks import DelayFit
from model.spice import T_REF, SimulationFailed

DIVIDE = 32


def bench_with_map(centre, sin1, cos1=0.0):
    bench = LoopBench(SimpleNamespace(vdd=1.2, vcc=2.5), DIVIDE)
    bench.pull = {"coefficients": np.array([centre, cos1, 0.0, sin1, 0.0])}
    return bench


def period_for(needed):
    return (T_REF - needed) / DIVIDE


def test_lock_phase_on_the_rising_side():
    bench = bench_with_map(0.0, 40e-12)
    assert bench.lock_phase(period_for(20e-12)) == pytest.approx(1 / 12, abs=1e-3)
    assert bench.lock_phase(period_for(-20e-12)) == pytest.approx(1 - 1 / 12, abs=1e-3)
    flipped = bench_with_map(0.0, -40e-12)
    assert flipped.lock_phase(period_for(20e-12)) == pytest.approx(0.5 + 1 / 12, abs=1e-3)


def test_lock_phase_follows_the_centre():
    bench = bench_with_map(20e-12, 40e-12)
    assert bench.lock_phase(period_for(20e-12)) == pytest.approx(0.0, abs=1e-3) or \
        bench.lock_phase(period_for(20e-12)) == pytest.approx(1.0, abs=1e-3)
    assert bench.lock_phase(period_for(40e-12)) == pytest.approx(1 / 12, abs=1e-3)


def test_no_lock_point_outside_the_map():
    with pytest.raises(SimulationFailed):
        bench_with_map(0.0, 40e-12).lock_phase(period_for(50e-12))


def plan_for(lock, refbuf=180e-12, dcode=64 << 3, wobble=0.0):
    """A free ring whose edges repeat with the div period, wobbling within it, div edges 32 ring periods
    apart, and the plan for them."""
    period = period_for(20e-12)
    ring = 5.0173e-9 + period * np.arange(200)
    ring += wobble * np.sin(2 * np.pi * np.arange(200) / DIVIDE)
    div = ring[[10, 10 + DIVIDE, 10 + 2 * DIVIDE, 10 + 3 * DIVIDE]] + 40e-12
    stop = div[-1] + 2e-9
    ring = ring[ring < stop]
    delays = DelayFit(1.4e-9, 6.2e-12, 1.1e-12)
    first, code, residue = plan_start(ring, div, lock, refbuf, delays, dcode, stop, DIVIDE)
    return period, ring, div, delays, first, code, residue, stop


def landing_phase(period, ring, div, injection):
    """Phase of an injection after the ring edge that the div cycle before foretells."""
    coming = ring[(ring >= div[-2]) & (ring < div[-1])]
    shift = np.ceil((injection - coming[-1]) / (div[-1] - div[-2]))
    edges = np.sort(np.concatenate([coming + k * (div[-1] - div[-2]) for k in (shift - 1, shift, shift + 1)]))
    before = edges[edges <= injection][-1]
    return (injection - before) / period


def test_plan_puts_the_injection_on_the_lock_point():
    for lock in (1 / 12, 0.6):
        for wobble in (0.0, 3e-12):
            period, ring, div, delays, first, code, _, _ = plan_for(lock, wobble=wobble)
            phase = landing_phase(period, ring, div, first + delays.delay(code))
            assert phase == pytest.approx(lock, abs=1e-6)


def test_plan_puts_the_buffered_reference_on_a_div_edge():
    for refbuf in (150e-12, 250e-12):
        period, _, div, delays, first, _, residue, stop = plan_for(0.3, refbuf)
        lag = (first + refbuf - residue - div[-1]) % (div[-1] - div[-2])
        assert min(lag, div[-1] - div[-2] - lag) < 1e-15
        assert abs(residue) <= delays.fine_step / 2 + 1e-15
        assert first > stop + 0.3e-9


def test_plan_puts_div_ahead_of_the_buffered_reference_by_the_lead():
    period = period_for(20e-12)
    ring = 5.0173e-9 + period * np.arange(200)
    div = ring[[10, 10 + DIVIDE, 10 + 2 * DIVIDE]] + 40e-12
    delays = DelayFit(1.4e-9, 6.2e-12, 1.1e-12)
    for lead in (10e-12, 30e-12):
        first, _, residue = plan_start(ring[ring < div[-1] + 2e-9], div, 0.3, 180e-12, delays, 512, div[-1] + 2e-9,
                                       DIVIDE, lead)
        lag = (first + 180e-12 - residue - div[-1]) % (div[-1] - div[-2])
        assert lag == pytest.approx(lead, abs=1e-15)


def test_plan_keeps_the_code_near_its_start():
    period, _, _, delays, first, code, _, _ = plan_for(0.3)
    assert abs(delays.delay(code) - delays.delay(64 << 3)) <= period / 2 + delays.fine_step


def test_plan_needs_a_whole_div_cycle_of_ring_edges():
    period = period_for(20e-12)
    ring = 5e-9 + period * np.arange(10)
    with pytest.raises(SimulationFailed):
        plan_start(ring, np.array([1e-9, 9e-9]), 0.3, 180e-12, DelayFit(1.4e-9, 6.2e-12, 1.1e-12), 512, 10e-9, DIVIDE)


def test_free_drift_compares_the_last_two_div_periods():
    assert free_drift(np.array([0.0, 8e-9, 16.0008e-9])) == pytest.approx(1e-4)
    assert free_drift(np.array([0.0, 8.0008e-9, 16.0008e-9])) == pytest.approx(-1e-4, rel=1e-3)
    assert free_drift(np.array([0.0, 8e-9])) == math.inf


def test_pull_in_cycles_follow_alpha():
    assert pull_in_cycles(0.4) == 3
    assert pull_in_cycles(0.2) == 4
    assert pull_in_cycles(1.0) == 2
    # a weak pull drifts little in each cycle, so it needs no more cycles by this measure
    assert pull_in_cycles(0.02) == 2
    assert pull_in_cycles(0.1, error=40e-12) == 6
    assert pull_in_cycles(0.2) > pull_in_cycles(0.6)


def test_spur_window_takes_the_settled_cycles_after_the_step():
    injections = 10e-9 + T_REF * np.arange(14)
    moves = 20e-12 * (1 - 0.5 ** np.arange(1, 11))
    (start, stop), first = spur_window(moves, injections, 4, 120e-9, True)
    # the ring moves 1.25 ps in the third cycle after the step and 0.625 ps in the fourth
    assert first == 4 + 4
    assert start == injections[first] and stop == 120e-9


def test_spur_window_falls_back_to_the_pull_in_cycles():
    injections = 10e-9 + T_REF * np.arange(14)
    moves = 2e-12 * np.arange(1, 11)
    (start, stop), first = spur_window(moves, injections, 4, 120e-9, True)
    assert (start, stop, first) == (injections[1], injections[4], 1)
    (start, stop), first = spur_window(moves, injections, 4, 120e-9, False)
    assert (start, stop) == (injections[-2], 120e-9)


def test_reference_points_rise_at_each_edge():
    points = reference_points(1.2, [10e-9, 18e-9], T_REF)
    assert points[0] == (0.0, 0.0)
    assert points[1:3] == [(10e-9, 0.0), (10e-9 + 100e-12, 1.2)]
    assert points[4] == pytest.approx((10e-9 + T_REF / 2 + 100e-12, 0.0))
    assert points[5][0] == 18e-9


def test_settle_detune_takes_half_the_narrower_side_of_the_first_harmonic():
    # centre 5 ps, first harmonic of 30 ps (18 and 24 ps): 25 ps on the narrower side, half of it a period
    coefficients = [5e-12, 18e-12, 7e-12, 24e-12, -9e-12]
    assert settle_detune(coefficients) == pytest.approx(12.5e-12 / T_REF)
    assert settle_detune([-5e-12, 18e-12, 0.0, 24e-12, 0.0]) == pytest.approx(12.5e-12 / T_REF)
    assert settle_detune([5e-12, 36e-12, 0.0, 48e-12, 0.0]) == pytest.approx(27.5e-12 / T_REF)


def test_settle_detune_refuses_a_centre_beyond_the_first_harmonic():
    with pytest.raises(SimulationFailed, match="centre"):
        settle_detune([40e-12, 18e-12, 0.0, 24e-12, 0.0])
    with pytest.raises(ValueError):
        settle_detune([5e-12, 18e-12])


def test_settle_controls_give_each_dcode_bit_and_the_named_levels():
    levels = settle_controls(0b1000000101, hold=1, track=0)
    assert [levels[f"dc{bit}"] for bit in range(10)] == [1, 0, 1, 0, 0, 0, 0, 0, 0, 1]
    assert levels["hold"] == 1 and levels["track"] == 0
    assert "inj_en" not in levels


def test_wrapped_takes_a_phase_difference_into_half_a_cycle_either_way():
    from benches.loop import wrapped
    assert wrapped(0.2) == pytest.approx(0.2)
    assert wrapped(0.7) == pytest.approx(-0.3)
    assert wrapped(-0.7) == pytest.approx(0.3)
    assert wrapped(-0.2) == pytest.approx(-0.2)
    assert wrapped(1.25) == pytest.approx(0.25)
