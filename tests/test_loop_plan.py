from types import SimpleNamespace

import numpy as np
import pytest

from benches.loop import LoopBench
from model.blocks import START, DelayFit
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


def plan_offsets(bench, run_code, lock_period=None):
    """Phase of the first injection and div's distance from the first reference edge, for a plan made with
    run_code in the free run and kept in the ten cycles."""
    period = period_for(20e-12)
    delays = DelayFit(1.4e-9, 6.2e-12, 1.1e-12)
    edge, div = 47.123e-9, 44.567e-9
    in_place = DelayFit(1.45e-9, 6.2e-12, 1.1e-12)
    ideal, first = bench.plan((edge, period, div, in_place.delay(run_code)), delays, run_code, lock_period)
    phase = ((first + in_place.delay(run_code) - edge) / period) % 1.0
    offset = (div - first) % (DIVIDE * period)
    assert first > START
    return ideal, phase, min(offset, DIVIDE * period - offset)


def test_plan_puts_the_injection_on_the_lock_point_with_the_run_code():
    bench = bench_with_map(0.0, 40e-12)
    ideal, phase, offset = plan_offsets(bench, (64 << 3) | 3)
    assert phase == pytest.approx(1 / 12, abs=2e-3)
    assert offset <= period_for(20e-12) / 2
    again, phase, offset = plan_offsets(bench, ideal)
    assert again == ideal
    assert phase == pytest.approx(1 / 12, abs=2e-3)
    assert offset < 0.6e-12


def test_plan_takes_the_lock_point_of_the_period_to_come():
    bench = bench_with_map(0.0, 40e-12)
    _, phase, _ = plan_offsets(bench, 64 << 3, lock_period=period_for(-20e-12))
    assert phase == pytest.approx(1 - 1 / 12, abs=2e-3)
