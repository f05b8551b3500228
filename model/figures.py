import numpy as np

from model.measure import MeasureError, _increasing, _positive, _samples


def _phase(time, theta):
    time = _increasing(_samples(time, "time", 2), "time")
    theta = _samples(theta, "theta", 2)
    if theta.size != time.size:
        raise MeasureError(f"time has {time.size} points and theta {theta.size}")
    # a strong pull may turn the phase back by part of a cycle within a pulse, never by a whole one
    if np.any(np.maximum.accumulate(theta) - theta > 0.5):
        raise MeasureError("the ring's phase runs backwards by more than half a cycle")
    return time, theta


def _forward(time, theta):
    """The phase's running maximum and the times where it rises, for reading times at given phases: a
    phase reached again after a pull turned it back counts at its first arrival."""
    ahead = np.maximum.accumulate(theta)
    keep = np.concatenate(([True], np.diff(ahead) > 0))
    return ahead[keep], time[keep]


def ring_edges(time, theta, start=None, stop=None):
    """Rising edges of the ring, where its phase in cycles passes a whole number, interpolated on the phase."""
    time, theta = _phase(time, theta)
    first = np.ceil(theta[0])
    cycles = np.arange(first, np.floor(theta[-1]) + 1)
    if cycles.size < 2:
        raise MeasureError("the phase covers less than two ring cycles")
    edges = np.interp(cycles, *_forward(time, theta))
    inside = np.ones(edges.size, dtype=bool)
    if start is not None:
        inside &= edges >= start
    if stop is not None:
        inside &= edges <= stop
    return edges[inside]


def cycles_per_reference(time, theta, reference):
    """Ring cycles in each reference period, from the phase at successive reference edges."""
    time, theta = _phase(time, theta)
    reference = _increasing(_samples(reference, "reference", 2), "reference")
    if reference[0] < time[0] or reference[-1] > time[-1]:
        raise MeasureError("reference edges reach beyond the phase record")
    return np.diff(np.interp(reference, time, theta))


def div_offsets(time, theta, reference, divide):
    """Time from each reference edge to the nearest rising edge of div (a whole number of divide cycles of the
    phase); positive when div lags."""
    time, theta = _phase(time, theta)
    reference = _increasing(_samples(reference, "reference", 1), "reference")
    divide = _positive(divide, "divide")
    if reference[0] < time[0] or reference[-1] > time[-1]:
        raise MeasureError("reference edges reach beyond the phase record")
    at = np.interp(reference, time, theta)
    nearest = divide * np.round(at / divide)
    if nearest.min() < theta[0] or nearest.max() > theta[-1]:
        raise MeasureError("a div edge falls outside the phase record")
    return np.interp(nearest, *_forward(time, theta)) - reference


def peak_frequency(time, theta, reference, start=None):
    """Highest mean ring frequency over one reference period, from the period that starts at or after start."""
    counts = cycles_per_reference(time, theta, reference)
    periods = np.diff(reference)
    frequency = counts / periods
    if start is not None:
        frequency = frequency[reference[:-1] >= start]
    if frequency.size == 0:
        raise MeasureError("no whole reference period after the start")
    return float(frequency.max())


def _level(times, values, name):
    times = _increasing(_samples(times, f"{name} times", 1), f"{name} times")
    values = _samples(values, name, 1)
    if values.size != times.size:
        raise MeasureError(f"{name} has {values.size} values for {times.size} times")
    if not np.all((values == 0) | (values == 1)):
        raise MeasureError(f"{name} holds a value other than 0 and 1")
    return times, values.astype(bool)


def lock_time(times, lock, track, stop, hold):
    """First time from which lock and track are both high and lock stays high to stop, provided that leaves at
    least hold seconds of held lock; None when the record shows no such lock."""
    times, lock = _level(times, lock, "lock")
    _, track = _level(times, track, "track")
    stop, hold = _positive(stop, "stop"), _positive(hold, "hold")
    if times[-1] > stop:
        raise MeasureError("events run past the stop time")
    if not lock[-1]:
        return None
    dropped = np.flatnonzero(~lock)
    after = dropped[-1] + 1 if dropped.size else 0
    both = np.flatnonzero(lock[after:] & track[after:])
    if both.size == 0:
        return None
    start = float(times[after + both[0]])
    return start if stop - start >= hold else None


def held(counts, divide):
    """Whether every reference period holds exactly divide ring cycles, to the nearest cycle."""
    counts = _samples(counts, "counts", 1)
    return bool(np.all(np.round(counts) == divide))


def phase_margin(i_cp, resistance, c1, c2, k, f_ref):
    """Phase margin in degrees of the charge-pump loop with a series R C1 and a shunt C2, a pump of i_cp and
    a ring of fractional gain k per volt; the crossover does not depend on N."""
    values = [_positive(value, name) for value, name in
              ((i_cp, "i_cp"), (resistance, "resistance"), (c1, "c1"), (c2, "c2"), (k, "k"), (f_ref, "f_ref"))]
    i_cp, resistance, c1, c2, k, f_ref = values
    zero = resistance * c1
    pole = resistance * c1 * c2 / (c1 + c2)

    def gain(omega):
        s = 1j * omega
        return i_cp * k * f_ref * (1 + s * zero) / (s * s * (c1 + c2) * (1 + s * pole))

    low, high = 1e2, 1e11
    if abs(gain(low)) < 1 or abs(gain(high)) > 1:
        raise MeasureError("the loop gain does not cross unity between 16 Hz and 16 GHz")
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    crossover = np.sqrt(low * high)
    return float(180 + np.degrees(np.angle(gain(crossover)))), float(crossover / (2 * np.pi))


def worse_band(loops):
    """The band of smaller phase margin, from a mapping of band to (margin in degrees, crossover in Hz), as
    (band, margin, crossover). The filter's margin peaks between its zero and pole, so this is also the band
    whose crossover lies farther from that peak."""
    if not loops:
        raise MeasureError("no bands to pick the worse from")
    checked = {}
    for band, pair in loops.items():
        try:
            margin, crossover = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise MeasureError(f"band {band}: margin and crossover are garbled: {pair!r}") from None
        if not np.isfinite(margin) or not np.isfinite(crossover) or crossover <= 0:
            raise MeasureError(f"band {band}: margin {margin} and crossover {crossover} are not usable")
        checked[band] = (margin, crossover)
    band = min(checked, key=lambda key: checked[key][0])
    return band, *checked[band]


def response_error_pct(model, transistor, step):
    """Rms difference between two phase-step responses (div's move since the cycle before the step, one value
    a reference cycle), in percent of the step."""
    model = _samples(model, "model response", 2)
    transistor = _samples(transistor, "transistor response", 2)
    if model.size != transistor.size:
        raise MeasureError(f"the model gives {model.size} cycles and the transistors {transistor.size}")
    try:
        step = float(step)
    except (TypeError, ValueError):
        raise MeasureError(f"step is not a number: {step!r}") from None
    if not np.isfinite(step) or step == 0:
        raise MeasureError("step must be finite and not zero")
    return float(np.sqrt(np.mean((model - transistor) ** 2)) / abs(step) * 100)


def injection_lock(time, theta, event_times, lock, track, reference, divide, stop, hold):
    """Time of injection lock: the logic's lock and track both high from then to stop, at least hold seconds
    of it, and divide ring cycles in every reference period meanwhile; None otherwise."""
    start = lock_time(event_times, lock, track, stop, hold)
    if start is None:
        return None
    inside = reference[(reference >= start) & (reference <= min(stop, time[-1]))]
    if inside.size < 2:
        return None
    return start if held(cycles_per_reference(time, theta, inside), divide) else None
