#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

sys.path[0] = str(Path(__file__).resolve().parent.parent)
from benches.model import Bench
from model import spice
from model.fits import shared_pump_fit
from model.store import FitStore

# the ring, pull-map and delay-line fits come from the model bench's run at the same corner; the pump, whose
# tracking pair sets the polarity, is fitted here on the transistors
RECORD = "runs/model.{corner}.fits.json"
NEEDED = ("vdd", "filter", "ring", "pull", "dcdl")


def recorded_fits(corner):
    path = spice.ROOT / RECORD.format(corner=corner)
    if not path.is_file():
        sys.exit(f"polarity bench: no recorded model fits {path.relative_to(spice.ROOT)} for corner {corner}")
    fits = json.loads(path.read_text())
    source = fits.pop("generated_by", None)
    missing = [name for name in NEEDED if not fits.get(name)]
    if source is None or missing:
        sys.exit(f"polarity bench: {path.name} " + (f"lacks {', '.join(missing)}" if missing else "does not say which run made it"))
    print(f"polarity bench: ring, pull and delay-line fits from {path.name} ({source})", file=sys.stderr)
    return {name: fits[name] for name in NEEDED}


def main():
    sim = spice.Simulator.from_environment()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        sys.exit("polarity bench: SIGNOFF_CORNER is not set; run the bench through signoff")
    fits = recorded_fits(corner)
    bench = Bench(sim)

    # the pump fit is shared with the loop and model benches of the same signoff run (model/store.py)
    store = FitStore(sim)
    fits["pump"] = bench.part("fit_pump", lambda: shared_pump_fit(sim, store, bench.figures))
    bench.figures |= store.figures()
    if fits["pump"] is not None:
        bench.part("polarity", lambda: bench.polarity(fits))
    else:
        bench.failed.append("no pump fit, so no model run")

    bench.finish("polarity bench")


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    main()
