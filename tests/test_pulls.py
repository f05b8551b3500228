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
    phases = np.arange(8) / 8 + 0.01
    fit = measure.pull_map(phases, sine(3e-12, 40e-12)(phases), PERIOD)
    assert fit["centre"] == pytest.approx(3e-12, abs=0.01e-12)
    assert fit["half_range"] == pytest.approx(40e-12, rel=0.01)
    assert fit["alpha"] == pytest.approx(2 * np.pi * 40e-12 / PERIOD, rel=0.01)
    delayed = measure.pull_map(phases, sine(-3e-12, 20e-12)(phases), PERIOD)
    assert delayed["centre"] == pytest.approx(-3e-12, abs=0.01e-12)
    assert delayed["alpha"] == pytest.approx(fit["alpha"] / 2, rel=0.01)


def test_pull_sign_follows_the_shift():
    for value in (15e-12, -15e-12):
        ring, injections, _ = injected_ring(lambda phase, value=value: value)
        _, pulls = measure.injection_pulls(ring, injections)
        assert pulls == pytest.approx(np.full(pulls.size, value), abs=0.05e-12)


def test_missing_or_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.pull_map([0.1, 0.2], [1e-12, 2e-12], PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.pull_map(np.arange(8) / 8, [1e-12] * 7, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.pull_map(np.arange(8) / 8, ["x"] * 8, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.injection_pulls(None, [1e-9, 9e-9])
    ring = 1e-9 + PERIOD * np.arange(40)
    with pytest.raises(measure.MeasureError):
        measure.injection_pulls(ring, [1.5e-9, 9e-9])
