import numpy as np
import pytest

from benches.loop import corrections, cycle_counts, locked
from model.blocks import DelayFit, reference_edges, reference_pwl
from model.spice import T_REF, SimulationFailed

DIVIDE = 32
PERIOD = T_REF / DIVIDE


def ring_after_step(alpha, step, cycles=13, step_at=3, divide=DIVIDE, start=20e-9):
    """Ring edges that follow a reference step by a share alpha of the remaining error each injection."""
    base = start + T_REF * np.arange(cycles + 1) + 1.4e-9
    injections = base.copy()
    injections[step_at:] += step
    edges, shift = [], 0.0
    for j in range(cycles):
        if j >= step_at:
            shift += alpha * (step - shift)
        edges.append(base[j] + 10e-12 + shift + PERIOD * np.arange(divide))
    return np.concatenate(edges), injections


def test_counts_and_corrections_of_a_follow():
    ring, injections = ring_after_step(0.7, 20e-12)
    counts = cycle_counts(ring, injections, PERIOD)
    assert counts == [DIVIDE] * len(counts)
    moves = corrections(ring, injections, 3, PERIOD, injections[-1])
    assert moves[0] == pytest.approx(14e-12, abs=0.2e-12)
    assert moves[-1] == pytest.approx(20e-12, abs=0.2e-12)
    assert locked(counts, moves, DIVIDE, 20e-12)


def test_wrong_sign_and_no_follow_are_not_lock():
    ring, injections = ring_after_step(-0.7, 20e-12)
    moves = corrections(ring, injections, 3, PERIOD, injections[-1])
    assert moves[0] < 0
    assert not locked(cycle_counts(ring, injections, PERIOD), moves, DIVIDE, 20e-12)
    ring, injections = ring_after_step(0.0, 20e-12)
    moves = corrections(ring, injections, 3, PERIOD, injections[-1])
    assert not locked(cycle_counts(ring, injections, PERIOD), moves, DIVIDE, 20e-12)


def test_step_of_either_sign():
    for step in (20e-12, -20e-12):
        ring, injections = ring_after_step(0.7, step)
        moves = corrections(ring, injections, 3, PERIOD, injections[-1])
        assert np.sign(moves[0]) == np.sign(step)
        assert locked(cycle_counts(ring, injections, PERIOD), moves, DIVIDE, step)


def test_a_missed_count_is_not_lock():
    ring, injections = ring_after_step(0.7, 20e-12)
    ring = np.delete(ring, 200)
    counts = cycle_counts(ring, injections, PERIOD)
    assert min(counts) == DIVIDE - 1
    assert not locked(counts, corrections(ring, injections, 3, PERIOD, injections[-1]), DIVIDE, 20e-12)


def test_corrections_need_edges():
    with pytest.raises(SimulationFailed):
        corrections(np.array([1e-9, 2e-9]), np.array([10e-9, 20e-9, 30e-9]), 1, PERIOD, 40e-9)


def test_delay_fit_round_trip():
    fit = DelayFit(1.4e-9, 6.2e-12, 1.1e-12)
    assert fit.delay(64 << 3) == pytest.approx(1.4e-9)
    assert fit.delay((65 << 3) | 2) == pytest.approx(1.4e-9 + 6.2e-12 + 2.2e-12)
    for change in (-40e-12, -3e-12, 0.0, 7e-12, 55e-12):
        code, residue = fit.code_for(1.4e-9 + change)
        assert abs(residue) <= 0.56e-12 + 1e-18
        assert fit.delay(code) == pytest.approx(1.4e-9 + change, abs=0.6e-12)
    with pytest.raises(SimulationFailed):
        DelayFit(1e-9, -1e-12, 1e-12)


def test_reference_step_and_source():
    edges = reference_edges(10e-9, 5, 2, 20e-12)
    assert np.diff(edges) == pytest.approx([T_REF, T_REF + 20e-12, T_REF, T_REF])
    text = reference_pwl(1.2, edges[:1])
    assert text.startswith("vref vref_src 0 pwl(0.000000e+00 0 1.000000e-08 0 1.010000e-08 1.2")
    assert "rvref vref_src ref_in 50" in text


def test_count_is_not_fooled_by_a_pull_in_across_the_injection():
    base = 20e-9 + T_REF * np.arange(12)
    edges = []
    for j, start in enumerate(base):
        # the ring's edges sit 5 ps before each injection at first and settle 15 ps after it
        offset = -5e-12 + 20e-12 * (1 - 0.5 ** j)
        edges.append(start + offset + PERIOD * np.arange(DIVIDE))
    ring = np.concatenate(edges)
    assert cycle_counts(ring, base, PERIOD) == [DIVIDE] * (base.size - 2)
    slipped = np.sort(np.append(ring, base[5] + 0.5 * PERIOD + PERIOD * np.arange(DIVIDE)[:1]))
    assert max(cycle_counts(slipped, base, PERIOD)) == DIVIDE + 1


def test_a_ring_still_moving_before_the_step_is_not_lock():
    ring, injections = ring_after_step(0.7, 20e-12)
    moves = corrections(ring, injections, 3, PERIOD, injections[-1])
    counts = cycle_counts(ring, injections, PERIOD)
    assert locked(counts, moves, DIVIDE, 20e-12, drift=0.5e-12)
    assert not locked(counts, moves, DIVIDE, 20e-12, drift=1.5e-12)
    assert not locked(counts, moves, DIVIDE, 20e-12, drift=8e-12)
    assert not locked(counts, moves, DIVIDE, 20e-12, drift=-8e-12)
