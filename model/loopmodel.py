import tempfile
from pathlib import Path

import numpy as np

from model import deck, figures, measure
from model.deck import T_REF, ModelError

PRESET_DCODE = 64 << 3
PULSE_WIDTH = 30e-12
FILTER = {"r": 5e3, "c1": 160e-12, "c2": 6.4e-12}


def lock_phase(coefficients, needed):
    """Ring phase at the injection, in cycles, where the pull map gives the delay needed each reference period,
    on the map's rising side (the stable point)."""
    grid = np.linspace(0.0, 1.0, 2000, endpoint=False)
    curve = measure.pull_curve(np.asarray(coefficients, dtype=float), grid)
    rising = np.flatnonzero((curve < needed) & (np.roll(curve, -1) >= needed))
    if rising.size == 0:
        raise ModelError(f"the free ring needs {needed * 1e12:.1f} ps a period, outside the pull map")
    slope = np.roll(curve, -1)[rising] - np.roll(curve, 1)[rising]
    return float(grid[rising[np.argmax(slope)]])


def model_fits(fits):
    """The model deck's fits for one band held near its lock point, from the loop bench's own fits."""
    try:
        frequency, k, delay, vctrl = (float(fits[name]) for name in ("ring_hz", "k_per_v", "delay_s", "vctrl_v"))
        centre, cos1, cos2, sin1, sin2 = (float(value) for value in fits["pull"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"loop fits: {error!r}") from None
    pump = fits.get("pump") or {"i_up": 25e-6, "i_dn": 25e-6, "t_up": 0.3e-9, "t_dn": 0.3e-9, "overlap": 140e-12,
                                "edge": 30e-12, "q_tup": 0.0, "q_tdn": 0.0,
                                "refbuf": float(fits.get("refbuf_s", 100e-12))}
    return {"vdd": float(fits.get("vdd", 1.2)),
            "ring": {"codes": [0, 8, 16, 24, 31], "freq": [frequency] * 5, "vmid": vctrl, "k_codes": [0, 31],
                     "k": [k, k]},
            "pull": {"width_s": float(fits.get("pull_width_s", PULSE_WIDTH)), "centre": centre, "cos1": cos1,
                     "sin1": sin1, "cos2": cos2, "sin2": sin2},
            "dcdl": {"base_s": delay, "coarse_s": 6e-12, "fine_s": 1e-12},
            "pump": pump, "filter": fits.get("filter", FILTER)}


def phase_step_response(fits, divide=32, step=20e-12, step_at=8, cycles=10, first=20e-9, folder=None):
    """div's offset from ref at each reference edge, in seconds (positive when div lags), for the model started
    in injection lock with track on and hold off, the reference stepping by step at edge step_at and running
    cycles more edges.

    fits holds the loop bench's own fits: ring_hz (the free-running ring at the trimmed vctrl), k_per_v,
    vctrl_v (the trimmed vctrl), pull (the pull map's coefficients in seconds: centre, cos1, cos2, sin1,
    sin2, as measure.pull_map gives them), delay_s (ref_in edge to dly at the run's code), and optionally
    vdd, pull_width_s, refbuf_s, pump (the model bench's pump fit) and filter."""
    model = model_fits(fits)
    frequency = model["ring"]["freq"][0]
    reference = first + T_REF * np.arange(step_at + cycles + 1)
    reference[step_at:] += step
    stop = reference[-1] + T_REF / 2

    # the first injection lands on the lock point, and div's edge on the reference edge, as a calibration
    # leaves them
    phase = lock_phase(fits["pull"], T_REF - divide / frequency)
    start = phase - frequency * (first + model["dcdl"]["base_s"])
    start += -round(start + frequency * first) % divide

    own = tempfile.TemporaryDirectory() if folder is None else None
    where = Path(own.name if own else folder)
    try:
        result = deck.simulate(where, model, divide, stop, reference, rtl=False,
                               static={"band": 0, "dcode": PRESET_DCODE, "inj_en": 1, "track": 1},
                               initial={"phase": start, "vctrl": model["ring"]["vmid"]})
    finally:
        if own:
            own.cleanup()
    return figures.div_offsets(result["time"], result["theta"], reference, divide)


def step_moves(offsets, step_at, step):
    """How far div has followed the reference step at each edge from the step on, against the edge before it:
    zero for a div that stays put, step once it has followed."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or step_at < 1 or step_at >= offsets.size:
        raise ModelError(f"step edge {step_at} is outside {offsets.size} offsets")
    return offsets[step_at:] - offsets[step_at - 1] + step
