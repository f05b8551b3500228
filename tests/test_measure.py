import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

F_OUT = 4.0e9
F_REF = 125e6
PERIOD = 1 / F_OUT
START = 3.1e-9


def amplitude_for(dbc):
    return 10 ** (dbc / 20) / (np.pi * F_OUT)


def clock(cycles, error=None):
    ideal = np.arange(cycles) * PERIOD
    shift = np.zeros(cycles) if error is None else error(ideal)
    return START + ideal + shift


def sine(amplitude, frequency, phase=0.3):
    return lambda time: amplitude * np.sin(2 * np.pi * frequency * time + phase)


def sawtooth(peak_to_peak, frequency):
    return lambda time: peak_to_peak * (np.mod(frequency * time + 0.25, 1.0) - 0.5)


# sinusoidal modulation

@pytest.mark.parametrize("dbc", [-40.0, -55.0])
@pytest.mark.parametrize("cycles", [2048, 2101])
def test_sine_spur_level(dbc, cycles):
    edges = clock(cycles, sine(amplitude_for(dbc), F_REF))
    level, offset = measure.reference_spur(edges, F_REF, F_OUT)
    assert offset == F_REF
    assert level == pytest.approx(dbc, abs=0.5)


def test_sine_spur_at_half_reference():
    edges = clock(4096, sine(amplitude_for(-38.0), F_REF / 2))
    levels = measure.spurs(edges, [F_REF / 2, F_REF, 2 * F_REF], F_OUT)
    assert levels[0] == pytest.approx(-38.0, abs=0.5)
    assert np.all(levels[1:] < -80)


def test_spur_without_f_out_uses_measured_rate():
    edges = clock(2048, sine(amplitude_for(-40.0), F_REF))
    assert measure.reference_spur(edges, F_REF)[0] == pytest.approx(-40.0, abs=0.5)


def test_spur_refuses_wrong_f_out():
    edges = clock(2048, sine(amplitude_for(-40.0), F_REF))
    with pytest.raises(MeasureError):
        measure.reference_spur(edges, F_REF, F_OUT / 2)


def test_spur_of_two_phase_modulation_levels_differs_by_6_db():
    small = measure.reference_spur(clock(2048, sine(amplitude_for(-46.0), F_REF)), F_REF, F_OUT)[0]
    large = measure.reference_spur(clock(2048, sine(2 * amplitude_for(-46.0), F_REF)), F_REF, F_OUT)[0]
    assert large - small == pytest.approx(20 * np.log10(2), abs=0.05)


# sawtooth at the reference rate, as left by a calibration residue

def test_sawtooth_spur():
    residue = 2e-12
    edges = clock(4096, sawtooth(residue, F_REF))
    levels = measure.spurs(edges, measure.reference_offsets(F_REF), F_OUT)
    by_offset = dict(zip(measure.reference_offsets(F_REF), levels))

    # harmonic h of a sawtooth of peak-to-peak p has amplitude p / (pi h)
    for order in (1, 2, 3, 4):
        expected = 20 * np.log10(F_OUT * residue / order)
        assert by_offset[order * F_REF] == pytest.approx(expected, abs=0.5)
    for offset in (F_REF / 2, 1.5 * F_REF):
        assert by_offset[offset] < -80

    level, offset = measure.reference_spur(edges, F_REF, F_OUT)
    assert offset == F_REF
    assert level == pytest.approx(20 * np.log10(F_OUT * residue), abs=0.5)


def test_sawtooth_spur_on_ten_reference_cycles():
    residue = 2e-12
    edges = clock(320, sawtooth(residue, F_REF))
    level, offset = measure.reference_spur(edges, F_REF, F_OUT)
    assert offset == F_REF
    assert level == pytest.approx(20 * np.log10(F_OUT * residue), abs=0.5)


# worst-of pick

@pytest.mark.parametrize("levels", [(-42.0, -48.0), (-48.0, -42.0)])
def test_worst_spur_pick(levels):
    at_reference, at_half = levels
    modulation = [sine(amplitude_for(at_reference), F_REF), sine(amplitude_for(at_half), F_REF / 2, 1.1)]
    edges = clock(4096, lambda time: sum(part(time) for part in modulation))
    level, offset = measure.reference_spur(edges, F_REF, F_OUT)
    assert level == pytest.approx(max(levels), abs=0.5)
    assert offset == (F_REF if at_reference > at_half else F_REF / 2)


def test_reference_offsets():
    expected = F_REF * np.array([0.5, 1, 1.5, 2, 3, 4])
    assert np.allclose(measure.reference_offsets(F_REF), expected)


# phase error sign and lag

def test_phase_error_follows_modulation():
    amplitude = amplitude_for(-40.0)
    modulation = sine(amplitude, F_REF)
    edges = clock(2048, modulation)
    error = measure.phase_error(edges)
    known = modulation(np.arange(2048) * PERIOD)
    assert np.max(np.abs(error - known)) < 0.05 * amplitude


def test_phase_error_of_late_edge_is_positive():
    edges = clock(256)
    edges[100] += 5e-12
    error = measure.phase_error(edges)
    assert error[100] == pytest.approx(5e-12, rel=0.02, abs=0)
    assert measure.mean_period(edges) == pytest.approx(PERIOD, rel=1e-6, abs=0)


@pytest.mark.parametrize("shift", [20e-12, -20e-12])
def test_lag_sign(shift):
    reference = START + np.arange(10) / F_REF
    divided = reference + shift
    assert np.allclose(measure.lag(divided, reference), shift, rtol=0, atol=1e-15)


def test_lag_refuses_reference_outside_record():
    reference = START + np.arange(10) / F_REF
    with pytest.raises(MeasureError):
        measure.lag(reference[:5], reference)


# jitter

def test_white_jitter():
    sigma = 0.5e-12
    generator = np.random.default_rng(20261220)
    edges = clock(20000) + generator.normal(0, sigma, 20000)
    assert measure.rms_jitter(edges) == pytest.approx(sigma, rel=0.1, abs=0)


def test_jitter_of_sine_is_amplitude_over_root_two():
    amplitude = amplitude_for(-40.0)
    edges = clock(2048, sine(amplitude, F_REF))
    assert measure.rms_jitter(edges) == pytest.approx(amplitude / np.sqrt(2), rel=0.01, abs=0)


def test_integrated_jitter_flat():
    level = -110.0
    frequency = np.logspace(3, 9, 61)
    expected = np.sqrt(2 * 10 ** (level / 10) * (62.5e6 - 10e3)) / (2 * np.pi * F_OUT)
    result = measure.integrated_jitter(frequency, np.full(61, level), F_OUT)
    assert result == pytest.approx(expected, rel=1e-9, abs=0)
    assert result == pytest.approx(1.4066e-12, rel=1e-3, abs=0)


def test_integrated_jitter_twenty_db_per_decade():
    frequency = np.logspace(3, 9, 37)
    level = -90.0 - 20 * np.log10(frequency / 1e6)
    low, high = measure.BAND
    expected = np.sqrt(2 * 10 ** (-90 / 10) * 1e12 * (1 / low - 1 / high)) / (2 * np.pi * F_OUT)
    assert measure.integrated_jitter(frequency, level, F_OUT) == pytest.approx(expected, rel=1e-9, abs=0)


def test_integrated_jitter_band_edges_on_grid():
    frequency = np.array([10e3, 1e6, 62.5e6])
    level = np.array([-100.0, -100.0, -100.0])
    expected = np.sqrt(2 * 1e-10 * (62.5e6 - 10e3)) / (2 * np.pi * 2e9)
    assert measure.integrated_jitter(frequency, level, 2e9) == pytest.approx(expected, rel=1e-9, abs=0)


# crossings and edge direction

def duty_clock(duty, cycles=40, rise=20e-12, step=2.5e-12):
    corners_time, corners_value = [], []
    for cycle in range(cycles):
        begin = cycle * PERIOD
        fall = begin + duty * PERIOD
        corners_time += [begin, begin + rise, fall, fall + rise]
        corners_value += [0.0, 1.2, 1.2, 0.0]
    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(0.5, 1.0, int(cycles * PERIOD / (0.75 * step)) + 10) * step)
    time = time[time < cycles * PERIOD]
    return time, np.interp(time, corners_time, corners_value), rise


def test_rising_crossings_are_rising_edges():
    time, value, rise = duty_clock(0.3)
    edges = measure.crossings(time, value, 0.6, "rising")
    expected = np.arange(40) * PERIOD + rise / 2
    assert edges.size == 40
    assert np.allclose(edges, expected, rtol=0, atol=1e-15)


def test_falling_crossings_are_falling_edges():
    time, value, rise = duty_clock(0.3)
    edges = measure.crossings(time, value, 0.6, "falling")
    expected = (np.arange(40) + 0.3) * PERIOD + rise / 2
    assert edges.size == 40
    assert np.allclose(edges, expected, rtol=0, atol=1e-15)


def test_crossings_refuse_unknown_direction():
    time, value, _ = duty_clock(0.3, cycles=4)
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.6, "up")


def test_crossings_refuse_level_never_crossed():
    time, value, _ = duty_clock(0.3, cycles=4)
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 2.0)


@pytest.mark.parametrize("garble", ["nan_value", "unsorted_time", "short", "length", "text", "missing"])
def test_crossings_refuse_garbled_waveform(garble):
    time, value, _ = duty_clock(0.3, cycles=4)
    if garble == "nan_value":
        value[10] = np.nan
    elif garble == "unsorted_time":
        time[[10, 11]] = time[[11, 10]]
    elif garble == "short":
        time, value = time[:1], value[:1]
    elif garble == "length":
        value = value[:-1]
    elif garble == "text":
        value = ["high"] * len(time)
    elif garble == "missing":
        value = None
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.6)


# refused edge records

def garbled_edges(kind):
    edges = clock(2048, sine(amplitude_for(-40.0), F_REF))
    if kind == "missing":
        return None
    if kind == "empty":
        return []
    if kind == "short":
        return edges[:3]
    if kind == "nan":
        edges[500] = np.nan
        return edges
    if kind == "inf":
        edges[500] = np.inf
        return edges
    if kind == "unsorted":
        edges[[500, 501]] = edges[[501, 500]]
        return edges
    if kind == "repeated":
        edges[501] = edges[500]
        return edges
    if kind == "text":
        return ["edge"] * 2048
    if kind == "matrix":
        return edges.reshape(64, 32)
    raise AssertionError(kind)


KINDS = ["missing", "empty", "short", "nan", "inf", "unsorted", "repeated", "text", "matrix"]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("function", [measure.phase_error, measure.rms_jitter, measure.mean_period,
                                      lambda edges: measure.reference_spur(edges, F_REF, F_OUT)])
def test_garbled_edges_raise(kind, function):
    with pytest.raises(MeasureError):
        function(garbled_edges(kind))


def test_record_shorter_than_lowest_offset_raises():
    edges = clock(40, sine(amplitude_for(-40.0), F_REF))
    with pytest.raises(MeasureError):
        measure.reference_spur(edges, F_REF, F_OUT)


@pytest.mark.parametrize("offsets", [[], [0.0, F_REF], [-F_REF], [F_OUT / 2], [np.nan], None])
def test_bad_offsets_raise(offsets):
    edges = clock(2048, sine(amplitude_for(-40.0), F_REF))
    with pytest.raises(MeasureError):
        measure.spurs(edges, offsets, F_OUT)


def test_ideal_clock_has_no_spur():
    level, _ = measure.reference_spur(clock(2048), F_REF, F_OUT)
    assert np.isfinite(level) and level < -150


@pytest.mark.parametrize("garble", ["nan", "unsorted", "length", "short", "text", "missing", "narrow", "f_out", "zero"])
def test_integrated_jitter_refuses_garbled_curve(garble):
    frequency = np.logspace(3, 9, 61)
    level = np.full(61, -110.0)
    f_out = F_OUT
    if garble == "nan":
        level[30] = np.nan
    elif garble == "unsorted":
        frequency[[30, 31]] = frequency[[31, 30]]
    elif garble == "length":
        level = level[:-1]
    elif garble == "short":
        frequency, level = frequency[:1], level[:1]
    elif garble == "text":
        level = ["-110 dBc"] * 61
    elif garble == "missing":
        level = None
    elif garble == "narrow":
        frequency = np.logspace(5, 9, 61)
    elif garble == "f_out":
        f_out = float("nan")
    elif garble == "zero":
        frequency = np.linspace(0, 1e9, 61)
    with pytest.raises(MeasureError):
        measure.integrated_jitter(frequency, level, f_out)


@pytest.mark.parametrize("kind", ["missing", "empty", "nan", "inf", "unsorted", "repeated", "text", "matrix"])
def test_lag_refuses_garbled_reference(kind):
    reference = garbled_edges(kind)
    with pytest.raises(MeasureError):
        measure.lag(clock(2048), reference)


@pytest.mark.parametrize("f_ref", [None, 0.0, -F_REF, float("nan"), float("inf"), "125 MHz"])
def test_bad_reference_frequency_raises(f_ref):
    with pytest.raises(MeasureError):
        measure.reference_spur(clock(2048, sine(amplitude_for(-40.0), F_REF)), f_ref, F_OUT)


def test_settled_edges_drop_a_faster_start():
    # a ring that starts at twice its frequency for three cycles, then runs at 1 ns
    start = np.cumsum([0.5e-9, 0.5e-9, 0.55e-9, 0.7e-9])
    edges = np.concatenate((start, start[-1] + 1e-9 * np.arange(1, 11)))
    settled = measure.settled_edges(edges)
    assert settled[0] == pytest.approx(start[-1])
    assert settled.size == 11
    assert measure.mean_period(settled) == pytest.approx(1e-9)
    assert measure.settled_edges(settled).size == 11


def test_settled_edges_refuse_a_ring_that_never_settles():
    edges = np.cumsum(1e-9 * (1 + 0.05 * (-1) ** np.arange(12)))
    with pytest.raises(measure.MeasureError):
        measure.settled_edges(edges)
    with pytest.raises(measure.MeasureError):
        measure.settled_edges(1e-9 * np.arange(5))
    with pytest.raises(measure.MeasureError):
        measure.settled_edges([1e-9, np.nan] + [2e-9] * 8)
