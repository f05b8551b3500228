import tempfile
from pathlib import Path

import numpy as np

from model import deck, figures, measure
from model.deck import T_REF, ModelError

PRESET_DCODE = 64 << 3
PULSE_WIDTH = 30e-12
FILTER = {"r": 5e3, "c1": 160e-12, "c2": 6.4e-12}
PUMP_KEYS = ("i_up", "i_dn", "t_up", "t_dn", "overlap", "edge", "q_tup", "q_tdn", "refbuf")
# the alpha that the caller read from its own map at its lock phase and the model's may differ by this share
ALPHA_TOLERANCE = 0.02


def lock_phase(coefficients, needed):
    """Ring phase at the injection, in cycles, where the pull map gives the delay needed each reference period,
    on the map's rising side (the stable point)."""
    try:
        phase = measure.lock_phase(coefficients, needed)
    except measure.MeasureError as error:
        raise ModelError(f"pull map: {error}") from None
    if phase is None:
        raise ModelError(f"the free ring needs {needed * 1e12:.1f} ps a period, outside the pull map")
    return phase


def pump_fit(fits):
    """The pump fit of the detector, pump, tracking source and refbuf, as BlockFits.pump gives it."""
    pump = fits.get("pump")
    if not isinstance(pump, dict):
        raise ModelError("loop fits: no pump fit; the model runs only with the transistors' own pump fit")
    try:
        values = {name: float(pump[name]) for name in PUMP_KEYS}
    except KeyError as missing:
        raise ModelError(f"loop fits: the pump fit has no {missing.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise ModelError(f"loop fits: the pump fit is garbled: {error!r}") from None
    if not all(np.isfinite(list(values.values()))):
        raise ModelError("loop fits: the pump fit holds a value that is not finite")
    if min(values[name] for name in ("i_up", "i_dn", "t_up", "t_dn", "overlap", "edge", "refbuf")) <= 0:
        raise ModelError("loop fits: the pump fit holds a current, delay or width that is not positive")
    return values


def model_fits(fits):
    """The model deck's fits for one band held near its lock point, from the loop bench's own fits."""
    try:
        frequency, k, delay, vctrl = (float(fits[name]) for name in ("ring_hz", "k_per_v", "delay_s", "vctrl_v"))
        centre, cos1, cos2, sin1, sin2 = (float(value) for value in fits["pull"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"loop fits: {error!r}") from None
    return {"vdd": float(fits.get("vdd", 1.2)),
            "ring": {"codes": [0, 8, 16, 24, 31], "freq": [frequency] * 5, "vmid": vctrl, "k_codes": [0, 31],
                     "k": [k, k]},
            "pull": {"width_s": float(fits.get("pull_width_s", PULSE_WIDTH)), "centre": centre, "cos1": cos1,
                     "sin1": sin1, "cos2": cos2, "sin2": sin2},
            "dcdl": {"base_s": delay, "coarse_s": 6e-12, "fine_s": 1e-12},
            "pump": pump_fit(fits), "filter": fits.get("filter", FILTER)}


def lock_point(fits, divide=32, reference_period=T_REF):
    """Lock phase and alpha of the model's first injection: where the map gives the pull that the free ring
    needs each reference period. With an alpha in fits, the model's must agree with it."""
    model = model_fits(fits)
    frequency = model["ring"]["freq"][0]
    phase = lock_phase(fits["pull"], reference_period - divide / frequency)
    alpha = measure.alpha_at(fits["pull"], phase, 1 / frequency)
    given = fits.get("alpha")
    if given is not None and abs(alpha - float(given)) > ALPHA_TOLERANCE * abs(float(given)):
        raise ModelError(f"the map gives alpha {alpha:.3f} at the lock phase {phase:.4f}, not {float(given):.3f}")
    return phase, alpha


def phase_step_response(fits, divide=32, step=20e-12, step_at=8, cycles=10, first=20e-9, folder=None,
                        reference_period=T_REF):
    """div's offset from ref at each reference edge, in seconds (positive when div lags), for the model started
    in injection lock with the pump on hold, as the logic keeps it between gated cycles, the reference stepping by step at edge step_at and running
    cycles more edges, one reference_period apart.

    fits holds the loop bench's own fits: ring_hz (the free-running ring at the trimmed vctrl), k_per_v,
    vctrl_v (the trimmed vctrl), pull (the pull map's coefficients in seconds: centre, cos1, cos2, sin1,
    sin2, as measure.pull_map gives them), delay_s (ref_in edge to dly at the run's code), pump (the pump fit
    of BlockFits.pump, with refbuf's delay and the tracking charges), and optionally alpha (alpha at the
    lock phase, which the model's must match), vdd, pull_width_s and filter."""
    model = model_fits(fits)
    frequency = model["ring"]["freq"][0]
    reference = first + reference_period * np.arange(step_at + cycles + 1)
    reference[step_at:] += step
    stop = reference[-1] + reference_period / 2

    # the first injection lands on the lock point, and div's edge on the reference edge, as a calibration
    # leaves them
    phase, _ = lock_point(fits, divide, reference_period)
    start = phase - frequency * (first + model["dcdl"]["base_s"])
    start += -round(start + frequency * first) % divide

    own = tempfile.TemporaryDirectory() if folder is None else None
    where = Path(own.name if own else folder)
    try:
        result = deck.simulate(where, model, divide, stop, reference, rtl=False,
                               static={"band": 0, "dcode": PRESET_DCODE, "inj_en": 1, "track": 1, "hold": 1},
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
