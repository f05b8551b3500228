import numpy as np

BAND = (10e3, 62.5e6)
MIN_EDGES = 8


class MeasureError(ValueError):
    pass


def _samples(values, name, minimum):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value at index {np.flatnonzero(~np.isfinite(array))[0]}")
    return array


def _increasing(array, name):
    steps = np.diff(array)
    if np.any(steps <= 0):
        raise MeasureError(f"{name} is not strictly increasing at index {np.flatnonzero(steps <= 0)[0] + 1}")
    return array


def _edges(edges, minimum=MIN_EDGES):
    return _increasing(_samples(edges, "edges", minimum), "edges")


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number) or number <= 0:
        raise MeasureError(f"{name} must be positive and finite, got {value!r}")
    return number


def crossings(time, value, level, edge="rising"):
    """Times at which value crosses level in the given direction, linearly interpolated."""
    time = _increasing(_samples(time, "time", 2), "time")
    value = _samples(value, "value", 2)
    if value.size != time.size:
        raise MeasureError(f"time has {time.size} points and value {value.size}")
    try:
        level = float(level)
    except (TypeError, ValueError):
        raise MeasureError(f"level is not a number: {level!r}") from None
    if not np.isfinite(level):
        raise MeasureError("level is not finite")

    before, after = value[:-1], value[1:]
    if edge == "rising":
        found = (before < level) & (after >= level)
    elif edge == "falling":
        found = (before > level) & (after <= level)
    else:
        raise MeasureError(f"edge must be 'rising' or 'falling', got {edge!r}")
    index = np.flatnonzero(found)
    if index.size == 0:
        raise MeasureError(f"no {edge} crossing of {level}")

    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def _fit(edges):
    index = np.arange(edges.size, dtype=float)
    relative = edges - edges[0]
    slope, intercept = np.polyfit(index, relative, 1)
    return slope, relative - (intercept + slope * index)


def mean_period(edges):
    """Least-squares period of a clock from its edge times."""
    return _fit(_edges(edges))[0]


def settled_edges(edges, tolerance=0.02, minimum=MIN_EDGES):
    """The edges from which on every period lies within tolerance of the final period (the median of the last
    four), so that a ring that started in a faster mode is timed only once it has left it."""
    edges = _edges(edges, minimum)
    periods = np.diff(edges)
    final = float(np.median(periods[-4:]))
    off = np.flatnonzero(np.abs(periods / final - 1) > tolerance)
    settled = edges[off[-1] + 1:] if off.size else edges
    if settled.size < minimum:
        raise MeasureError(f"{settled.size} edges after the ring settled, at least {minimum} needed")
    return settled


def phase_error(edges):
    """Time error of every edge against an ideal clock of the mean period, trend removed; positive is late."""
    return _fit(_edges(edges))[1]


def rms_jitter(edges):
    """Rms of the detrended time error of the edges."""
    return float(np.sqrt(np.mean(phase_error(edges) ** 2)))


def lag(edges, reference):
    """Time from each reference edge to the nearest clock edge; positive when the clock lags."""
    edges = _edges(edges, 2)
    reference = _edges(reference, 1)
    half = 0.5 * (edges[-1] - edges[0]) / (edges.size - 1)
    if reference[0] < edges[0] - half or reference[-1] > edges[-1] + half:
        raise MeasureError("reference edges reach beyond the clock record")

    after = np.clip(np.searchsorted(edges, reference), 1, edges.size - 1)
    late = edges[after] - reference
    early = edges[after - 1] - reference
    return np.where(np.abs(early) <= np.abs(late), early, late)


def reference_offsets(f_ref, harmonics=4):
    """The first harmonics of f_ref/2 and of f_ref, each offset once."""
    f_ref = _positive(f_ref, "f_ref")
    if int(harmonics) != harmonics or harmonics < 1:
        raise MeasureError(f"harmonics must be a positive integer, got {harmonics!r}")
    orders = np.arange(1, int(harmonics) + 1)
    return np.unique(np.concatenate((orders * f_ref / 2, orders * f_ref)))


def spurs(edges, offsets, f_out=None):
    """Sideband of a clock at each offset in dBc, from the Fourier sum of its detrended time error."""
    edges = _edges(edges)
    offsets = _samples(offsets, "offsets", 1)
    if np.any(offsets <= 0):
        raise MeasureError("offsets must be positive")

    period, _ = _fit(edges)
    measured = 1.0 / period
    if f_out is None:
        f_out = measured
    else:
        f_out = _positive(f_out, "f_out")
        if abs(measured - f_out) > 0.01 * f_out:
            raise MeasureError(f"edges run at {measured:.6g} Hz, not at f_out = {f_out:.6g} Hz")
    if np.any(offsets >= f_out / 2):
        raise MeasureError(f"offsets must lie below half the edge rate ({f_out / 2:.6g} Hz)")

    # cut to whole periods of the lowest offset so that each harmonic of it falls on a bin;
    # the latest edges are kept because they are the most settled
    lowest = offsets.min()
    periods = np.floor(edges.size * period * lowest + 1e-3)
    if periods < 1:
        raise MeasureError(f"edges span {edges.size * period:.4g} s, less than one period of {lowest:.6g} Hz")
    keep = min(edges.size, int(round(periods / (lowest * period))))
    if keep < MIN_EDGES:
        raise MeasureError(f"only {keep} edges in whole periods of {lowest:.6g} Hz")
    period, error = _fit(edges[-keep:])

    time = np.arange(keep) * period
    amplitude = 2.0 / keep * np.abs(np.exp(-2j * np.pi * np.outer(offsets, time)) @ error)
    if np.any(amplitude <= 0):
        raise MeasureError("time error has no component at an offset")
    return 20 * np.log10(np.pi * f_out * amplitude)


def worst_spur(edges, offsets, f_out=None):
    """Largest sideband in dBc and the offset at which it lies."""
    offsets = _samples(offsets, "offsets", 1)
    levels = spurs(edges, offsets, f_out)
    worst = int(np.argmax(levels))
    return float(levels[worst]), float(offsets[worst])


def reference_spur(edges, f_ref, f_out=None):
    """Worst sideband over the first four harmonics of f_ref and of f_ref/2."""
    return worst_spur(edges, reference_offsets(f_ref), f_out)


def _log_level(frequency, level, at):
    return np.interp(np.log(at), np.log(frequency), level)


def _power_law_area(f_low, f_high, s_low, s_high):
    span = np.log(f_high / f_low)
    exponent = np.log(s_high / s_low) / span + 1.0
    growth = exponent * span
    factor = np.where(growth == 0, 1.0, np.expm1(growth) / np.where(growth == 0, 1.0, growth))
    return s_low * f_low * span * factor


def integrated_jitter(frequency, noise_dbc, f_out, band=BAND):
    """Rms jitter in seconds from a single-sideband phase noise curve L(f) in dBc/Hz over band."""
    frequency = _samples(frequency, "frequency", 2)
    noise_dbc = _samples(noise_dbc, "noise_dbc", 2)
    if noise_dbc.size != frequency.size:
        raise MeasureError(f"frequency has {frequency.size} points and noise_dbc {noise_dbc.size}")
    _increasing(frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive")
    f_out = _positive(f_out, "f_out")
    low, high = (_positive(edge, "band edge") for edge in band)
    if low >= high:
        raise MeasureError(f"band {band} is empty")
    if low < frequency[0] or high > frequency[-1]:
        raise MeasureError(f"curve covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not the band {low:.4g} to {high:.4g} Hz")

    # L(f) is taken as straight between points on a log axis, so each segment is a power law
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    density = 10 ** (_log_level(frequency, noise_dbc, grid) / 10)
    area = np.sum(_power_law_area(grid[:-1], grid[1:], density[:-1], density[1:]))
    return float(np.sqrt(2 * area) / (2 * np.pi * f_out))


def injection_pulls(ring, injections, settle=1e-9, guard=0.1e-9):
    """Phase of the ring at each injection, in cycles from its last rising edge, and the shift that the
    injection leaves on the ring's edges in seconds, positive when the ring is delayed. Each injection is
    judged against one line through the free-running edges before it and after it."""
    ring = _edges(ring)
    injections = _edges(injections, 2)
    phases, pulls = [], []
    for k in range(injections.size - 1):
        start = injections[k - 1] + settle if k else ring[0]
        before = ring[(ring > start) & (ring < injections[k] - guard)]
        after = ring[(ring > injections[k] + settle) & (ring < injections[k + 1])]
        if before.size < 4 or after.size < 4:
            raise MeasureError(f"injection {k} has {before.size} free edges before it and {after.size} after it")
        period = mean_period(before) if before.size >= MIN_EDGES else float(np.mean(np.diff(before)))
        edges = np.concatenate((before, after))
        index = np.round((edges - before[0]) / period)
        shifted = np.concatenate((np.zeros(before.size), np.ones(after.size)))
        design = np.column_stack((np.ones(edges.size), index, shifted))
        (origin, period, pull), *_ = np.linalg.lstsq(design, edges, rcond=None)
        phases.append(((injections[k] - origin) / period) % 1.0)
        pulls.append(pull)
    return np.array(phases), np.array(pulls)


# a map takes at least this many pulses for each coefficient it fits
PULSES_PER_COEFFICIENT = 4
# a one-harmonic fit whose rms residual exceeds this share of its half-range needs the second harmonic
RESIDUAL_SHARE = 0.1


def _fourier_design(phases, harmonics):
    angle = 2 * np.pi * np.outer(phases, np.arange(1, harmonics + 1))
    return np.column_stack((np.ones(np.size(phases)), np.cos(angle), np.sin(angle)))


def _coefficients(coefficients):
    coefficients = _samples(coefficients, "coefficients", 3)
    if coefficients.size % 2 == 0:
        raise MeasureError(f"coefficients must be a centre and cosine and sine pairs, got {coefficients.size}")
    return coefficients


def pull_curve(coefficients, phases):
    """Pull at the given ring phases from pull_map's coefficients (centre, cosines, sines)."""
    coefficients = _coefficients(coefficients)
    return _fourier_design(phases, (coefficients.size - 1) // 2) @ coefficients


def pull_slope(coefficients, phases):
    """Derivative of the pull curve with respect to the ring phase in cycles, in seconds a cycle."""
    coefficients = _coefficients(coefficients)
    harmonics = (coefficients.size - 1) // 2
    orders = 2 * np.pi * np.arange(1, harmonics + 1)
    angle = np.outer(np.atleast_1d(np.asarray(phases, dtype=float)), orders)
    cosines, sines = coefficients[1:harmonics + 1], coefficients[harmonics + 1:]
    return (np.cos(angle) * orders) @ sines - (np.sin(angle) * orders) @ cosines


def alpha_at(coefficients, phase, period):
    """Share of a small timing error that one injection removes at the given ring phase: the local slope of the
    pull map over the ring period."""
    period = _positive(period, "period")
    try:
        phase = float(phase)
    except (TypeError, ValueError):
        raise MeasureError(f"phase is not a number: {phase!r}") from None
    if not np.isfinite(phase):
        raise MeasureError("phase is not finite")
    return float(pull_slope(coefficients, phase)[0] / period)


def lock_phase(coefficients, needed, points=2000):
    """Ring phase, in cycles, where the pull map gives the delay needed each reference period, on its rising
    side; of several rising crossings, the steepest. None when the map never reaches the needed pull."""
    coefficients = _coefficients(coefficients)
    try:
        needed = float(needed)
    except (TypeError, ValueError):
        raise MeasureError(f"needed pull is not a number: {needed!r}") from None
    grid = np.linspace(0.0, 1.0, points, endpoint=False)
    curve = pull_curve(coefficients, grid)
    rising = np.flatnonzero((curve < needed) & (np.roll(curve, -1) >= needed))
    if rising.size == 0:
        return None
    # the crossing itself, between its two grid points
    after = np.roll(curve, -1)[rising]
    phases = (grid[rising] + (needed - curve[rising]) / (after - curve[rising]) / points) % 1.0
    return float(phases[np.argmax(pull_slope(coefficients, phases))])


def local_alpha(phases, pulls, phase, period, half_width=0.125, minimum=3):
    """alpha from the measured pulls alone: the least-squares slope of the pull against the phase over the
    pulses within half_width of a cycle of the given phase, over the ring period."""
    phases = _samples(phases, "phases", minimum)
    pulls = _samples(pulls, "pulls", minimum)
    if phases.size != pulls.size:
        raise MeasureError(f"phases has {phases.size} points and pulls {pulls.size}")
    period = _positive(period, "period")
    try:
        phase = float(phase)
    except (TypeError, ValueError):
        raise MeasureError(f"phase is not a number: {phase!r}") from None
    distance = (phases - phase + 0.5) % 1.0 - 0.5
    near = np.abs(distance) <= half_width
    if np.count_nonzero(near) < minimum:
        raise MeasureError(f"{np.count_nonzero(near)} pulses within {half_width} of a cycle of phase {phase:.3f}")
    slope = np.polyfit(distance[near], pulls[near], 1)[0]
    return float(slope / period)


def gap_phases(phases, count):
    """Phases in cycles that fill the widest gaps of a set of phases, each one splitting the widest gap left."""
    points = list(np.asarray(_samples(phases, "phases", 1)) % 1.0)
    try:
        count = int(count)
    except (TypeError, ValueError):
        raise MeasureError(f"count is not a number: {count!r}") from None
    chosen = []
    for _ in range(count):
        ordered = np.sort(points)
        gaps = np.diff(np.append(ordered, ordered[0] + 1.0))
        widest = int(np.argmax(gaps))
        chosen.append(float((ordered[widest] + gaps[widest] / 2) % 1.0))
        points.append(chosen[-1])
    return np.array(chosen)


def pull_map(phases, pulls, period, harmonics=None):
    """Fourier fit of the pull against the ring's phase: its centre (mean pull), half-range, rms residual and
    peak alpha (the steepest rising slope over the ring period). Without harmonics given, one harmonic is kept
    unless its residual exceeds RESIDUAL_SHARE of its half-range and the pulses carry a second; needs_second
    then tells whether more pulses are needed. The coefficients are always five: centre, cos1, cos2, sin1,
    sin2, with zeros for a harmonic not fitted."""
    phases = _samples(phases, "phases", 1)
    pulls = _samples(pulls, "pulls", 1)
    if phases.size != pulls.size:
        raise MeasureError(f"phases has {phases.size} points and pulls {pulls.size}")
    period = _positive(period, "period")
    if harmonics not in (None, 1, 2):
        raise MeasureError(f"harmonics must be 1 or 2, got {harmonics!r}")
    needed = PULSES_PER_COEFFICIENT * (2 * (harmonics or 1) + 1)
    if phases.size < needed:
        raise MeasureError(f"{phases.size} pulses for {2 * (harmonics or 1) + 1} coefficients, at least {needed} needed")

    def fit(order):
        found, *_ = np.linalg.lstsq(_fourier_design(phases, order), pulls, rcond=None)
        residual = float(np.sqrt(np.mean((pulls - _fourier_design(phases, order) @ found) ** 2)))
        if order == 1:
            found = np.array([found[0], found[1], 0.0, found[2], 0.0])
        return found, residual

    kept = harmonics or 1
    coefficients, residual = fit(kept)
    grid = np.linspace(0.0, 1.0, 720, endpoint=False)
    half_range = float(np.ptp(pull_curve(coefficients, grid)) / 2)
    needs_second = harmonics is None and residual > RESIDUAL_SHARE * half_range
    if needs_second and phases.size >= PULSES_PER_COEFFICIENT * 5:
        kept = 2
        coefficients, residual = fit(kept)
        half_range = float(np.ptp(pull_curve(coefficients, grid)) / 2)
        needs_second = False
    slope = pull_slope(coefficients, grid) / period
    return {"centre": float(coefficients[0]), "half_range": half_range, "alpha_peak": float(slope.max()),
            "residual": residual, "harmonics": kept, "pulses": int(phases.size),
            "needs_second": bool(needs_second), "coefficients": coefficients}
