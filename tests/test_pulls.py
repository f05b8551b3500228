import numpy as np
import pytest

from model import measure

PERIOD = 250e-12
SPACING = 8e-9


def injected_ring(pull, phases_per_step=1 / 8, pulses=9, start=1e-9):
    """Ring edges around injections at stepped phases; each injection shifts every later edge by pull(phase)."""
    first = start + 3e-9 + 0.3 * PERIOD
    injections = first + np.arange(pulses) * (SPACING + phases_per_step * PERIOD)
    ring = start + PERIOD * np.arange(int((injections[-1] + SPACING - start) / PERIOD))
    phases = []
    for at in injections:
        before = ring[ring < at]
        phases.append(((at - before[-1]) / PERIOD) % 1.0)
        ring = np.where(ring > at, ring + pull(phases[-1]), ring)
    return ring, injections, np.array(phases)


def sine(centre, half, lock=0.25):
    return lambda phase: centre + half * np.sin(2 * np.pi * (phase - lock))


def test_pulls_of_a_known_response():
    ring, injections, phases = injected_ring(sine(2e-12, 40e-12))
    found_phase, found_pull = measure.injection_pulls(ring, injections)
    assert found_phase == pytest.approx(phases[:-1], abs=1e-6)
    assert found_pull == pytest.approx(sine(2e-12, 40e-12)(phases[:-1]), abs=0.05e-12)


def test_map_of_a_known_response_catches_factor_and_sign():
    phases = np.arange(12) / 12 + 0.01
    fit = measure.pull_map(phases, sine(3e-12, 40e-12)(phases), PERIOD)
    assert fit["centre"] == pytest.approx(3e-12, abs=0.01e-12)
    assert fit["half_range"] == pytest.approx(40e-12, rel=0.01)
    assert fit["alpha_peak"] == pytest.approx(2 * np.pi * 40e-12 / PERIOD, rel=0.01)
    assert fit["harmonics"] == 1 and fit["pulses"] == 12 and not fit["needs_second"]
    assert fit["coefficients"].size == 5 and fit["coefficients"][2] == fit["coefficients"][4] == 0
    delayed = measure.pull_map(phases, sine(-3e-12, 20e-12)(phases), PERIOD)
    assert delayed["centre"] == pytest.approx(-3e-12, abs=0.01e-12)
    assert delayed["alpha_peak"] == pytest.approx(fit["alpha_peak"] / 2, rel=0.01)


def second(centre, first, other):
    return lambda phase: centre + first * np.sin(2 * np.pi * phase) + other * np.sin(4 * np.pi * phase)


def test_map_keeps_one_harmonic_unless_the_residual_needs_two():
    phases = (np.arange(12) * 5 / 12 + 0.02) % 1.0
    small = measure.pull_map(phases, second(0, 40e-12, 1e-12)(phases), PERIOD)
    assert small["harmonics"] == 1 and not small["needs_second"]
    large = measure.pull_map(phases, second(0, 40e-12, 15e-12)(phases), PERIOD)
    assert large["harmonics"] == 1 and large["needs_second"]
    more = np.concatenate((phases, (np.arange(8) * 3 / 8 + 0.07) % 1.0))
    both = measure.pull_map(more, second(0, 40e-12, 15e-12)(more), PERIOD)
    assert both["harmonics"] == 2 and not both["needs_second"]
    assert both["coefficients"][4] == pytest.approx(15e-12, rel=1e-6)
    assert both["residual"] < 1e-18


def test_map_needs_four_pulses_a_coefficient():
    phases = np.arange(11) / 11
    with pytest.raises(measure.MeasureError):
        measure.pull_map(phases, sine(0, 40e-12)(phases), PERIOD)
    phases = np.arange(16) / 16
    with pytest.raises(measure.MeasureError):
        measure.pull_map(phases, sine(0, 40e-12)(phases), PERIOD, harmonics=2)


def test_alpha_at_the_lock_phase():
    # pull = 2 + 40 sin(2 pi (phase - 0.25)) ps; the free ring needs 22 ps, reached on the rising side at
    # phase 0.25 + 1/12, where the slope is 2 pi 40 cos(pi / 6) ps a cycle
    coefficients = np.array([2e-12, -40e-12, 0.0, 0.0, 0.0])
    phase = measure.lock_phase(coefficients, 22e-12)
    assert phase == pytest.approx(0.25 + 1 / 12, abs=1e-4)
    alpha = measure.alpha_at(coefficients, phase, PERIOD)
    assert alpha == pytest.approx(2 * np.pi * 40e-12 * np.cos(np.pi / 6) / PERIOD, rel=1e-3)
    assert measure.alpha_at(coefficients * 2, phase, PERIOD) == pytest.approx(2 * alpha, rel=1e-9)
    assert measure.alpha_at(coefficients, phase, 2 * PERIOD) == pytest.approx(alpha / 2, rel=1e-9)
    # the falling side has the same pull and the opposite slope
    assert measure.alpha_at(coefficients, 0.75 - 1 / 12, PERIOD) == pytest.approx(-alpha, rel=1e-3)
    assert measure.lock_phase(coefficients, 50e-12) is None


def test_slope_of_the_second_harmonic():
    coefficients = np.array([0.0, 0.0, 0.0, 0.0, 10e-12])
    assert measure.alpha_at(coefficients, 0.0, PERIOD) == pytest.approx(4 * np.pi * 10e-12 / PERIOD)
    assert measure.alpha_at(coefficients, 0.25, PERIOD) == pytest.approx(-4 * np.pi * 10e-12 / PERIOD)


@pytest.mark.parametrize("coefficients, phase, period", [
    (None, 0.1, PERIOD), ([1e-12, 2e-12], 0.1, PERIOD), (["x", 0, 0, 0, 0], 0.1, PERIOD),
    ([1e-12, np.nan, 0, 0, 0], 0.1, PERIOD), ([1e-12, 0, 0, 0, 0], "x", PERIOD),
    ([1e-12, 0, 0, 0, 0], 0.1, 0.0), ([1e-12, 0, 0, 0, 0], 0.1, None)])
def test_alpha_refuses_garbled_input(coefficients, phase, period):
    with pytest.raises(measure.MeasureError):
        measure.alpha_at(coefficients, phase, period)


def test_pull_sign_follows_the_shift():
    for value in (15e-12, -15e-12):
        ring, injections, _ = injected_ring(lambda phase, value=value: value)
        _, pulls = measure.injection_pulls(ring, injections)
        assert pulls == pytest.approx(np.full(pulls.size, value), abs=0.05e-12)


def test_missing_or_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.pull_map([0.1, 0.2], [1e-12, 2e-12], PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.pull_map(np.arange(12) / 12, [1e-12] * 11, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.pull_map(np.arange(12) / 12, ["x"] * 12, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.injection_pulls(None, [1e-9, 9e-9])
    ring = 1e-9 + PERIOD * np.arange(40)
    with pytest.raises(measure.MeasureError):
        measure.injection_pulls(ring, [1.5e-9, 9e-9])


def test_gap_phases_split_the_widest_gaps():
    # gaps of 0.1, 0.1, 0.5 and 0.3: the 0.5 is split first, then the 0.3
    assert measure.gap_phases([0.0, 0.1, 0.2, 0.7], 2) == pytest.approx([0.45, 0.85])
    assert measure.gap_phases([0.7, 0.2, 0.1, 1.0], 2) == pytest.approx([0.45, 0.85])
    assert measure.gap_phases([0.95, 0.05], 1) == pytest.approx([0.5])
    with pytest.raises(measure.MeasureError):
        measure.gap_phases([], 2)
    with pytest.raises(measure.MeasureError):
        measure.gap_phases([0.1, "x"], 2)


def free_ring_with_pulls(edges, pull, start=1e-9):
    """Phase of a free ring of PERIOD at each injection edge, with every injection delaying the later ring."""
    origin, phases = start, []
    for at in edges:
        phases.append(((at - origin) / PERIOD) % 1.0)
        origin += pull(phases[-1])
    return np.array(phases)


def test_pulse_plan_puts_each_pulse_on_its_target():
    from model.blocks import RingBench

    class Plain(RingBench):
        def __init__(self):
            self.divide = 32

    response = sine(2e-12, 40e-12)
    coefficients = np.array([2e-12, -40e-12, 0.0, 0.0, 0.0])
    first = 5e-9 + 0.3 * PERIOD
    first_phase = free_ring_with_pulls([first], response)[0]
    targets = np.array([0.45, 0.05, 0.7, 0.2, 0.95])
    plan = Plain().pulse_plan(first, first_phase, targets, coefficients, PERIOD)
    assert free_ring_with_pulls(plan, response) == pytest.approx(targets, abs=1e-9)
    spacing = np.diff(plan)
    assert np.all(spacing >= 32 * PERIOD) and np.all(spacing < 33 * PERIOD)
    # a plan that ignores the pull misses its targets by the pull
    unpulled = Plain().pulse_plan(first, first_phase, targets, np.zeros(5), PERIOD)
    assert np.max(np.abs(free_ring_with_pulls(unpulled, response) - targets)) > 0.1


def test_local_alpha_of_a_sawtooth():
    # rising 100 ps over 0.8 of a cycle, falling back over 0.2: 125 ps a cycle on the rising side
    phases = (np.arange(20) * 7 / 20 + 0.013) % 1.0
    rising = phases < 0.8
    pulls = np.where(rising, -50e-12 + 125e-12 * phases, 50e-12 - 500e-12 * (phases - 0.8))
    assert measure.local_alpha(phases, pulls, 0.4, PERIOD) == pytest.approx(125e-12 / PERIOD, rel=1e-6)
    assert measure.local_alpha(phases, 2 * pulls, 0.4, PERIOD) == pytest.approx(250e-12 / PERIOD, rel=1e-6)
    assert measure.local_alpha(phases, pulls, 0.9, PERIOD, half_width=0.08) == pytest.approx(-500e-12 / PERIOD, rel=1e-6)
    # the same map half a cycle on, so that its rising side spans the wrap of the cycle
    shifted = (phases + 0.5) % 1.0
    assert measure.local_alpha(shifted, pulls, 0.0, PERIOD) == pytest.approx(125e-12 / PERIOD, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.local_alpha(phases[:2], pulls[:2], 0.4, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.local_alpha(phases, pulls[:-1], 0.4, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.local_alpha(phases, pulls, "x", PERIOD)
