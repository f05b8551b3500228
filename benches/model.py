#!/usr/bin/env python3
import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

# the script's own folder goes off the path, because this file's name would hide the model package
sys.path[0] = str(Path(__file__).resolve().parent.parent)
from model import deck, figures, measure, spice
from model.deck import CTRL_START, F_REF, T_REF, ModelError
from model.fits import FILTER, BlockFits
from model.noise import NoiseError, budget, model_fits

DIVIDES = range(16, 33)
FIRST_EDGE = 10e-9
COLD_STOP = 34e-6
HOLD = 2e-6

# die warming at 5 K/ms from after calibration: the ring slows by 0.31 %/K and the injection path grows by
# 0.8 ps/K
WARM_START = 24e-6
WARM_STOP = 100e-6
KELVIN_PER_S = 5e3
RING_TC = -3.1e-3
DELAY_PER_KELVIN = 0.8e-12
SPUR_WINDOW = 4e-6

# a warm-up fast enough to cross several bands within the run; it stresses the band step, not tracking
STEP_WARM_START = 24e-6
STEP_STOP = 100e-6
STEP_KELVIN_PER_S = 1.5e6

# the ring detuned after lock by 30 % of the way from the pull map's centre to its peak: little enough
# that inwin holds while the lock point moves, and enough that tracking of the wrong sign breaks lock soon
POLARITY_DETUNE_AT = 24e-6
POLARITY_STOP = 44e-6
POLARITY_SHARE = 0.3


class Bench:
    def __init__(self, sim):
        self.sim = sim
        self.folder = Path(sim.folder) / "model"
        self.figures = {}
        self.cpu = {}
        self.failed = []

    def finish(self, title, record=None):
        """Prints every figure with the CPU of each part and of the whole process, and fails on a failed part."""
        for name, seconds in self.cpu.items():
            self.figures[f"cpu_{name}_s"] = seconds
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.figures["cpu_total_s"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        lines = [f"{name} = {value:.6g}" for name, value in self.figures.items()]
        print("\n".join(lines))
        if record:
            record.write_text("\n".join(lines) + "\n")
        if self.failed:
            print(f"{title} failed: " + "; ".join(self.failed), file=sys.stderr)
            sys.exit(1)

    def part(self, name, work):
        """Runs one part, adding the CPU of its ngspice runs; a failure is recorded and the bench goes on."""
        before = sum(self.sim.cpu.values())
        self.model_cpu = 0.0
        try:
            return work()
        except (spice.SimulationFailed, ModelError, NoiseError, measure.MeasureError) as error:
            self.failed.append(f"{name}: {error}")
            print(f"model bench: {name} failed: {error}", file=sys.stderr)
            return None
        finally:
            self.cpu[name] = sum(self.sim.cpu.values()) - before + self.model_cpu

    def run_model(self, name, fits, divide, stop, **options):
        reference = FIRST_EDGE + T_REF * np.arange(int((stop - FIRST_EDGE) / T_REF) + 1)
        result = deck.simulate(self.folder / name, fits, divide, stop, reference, **options)
        self.model_cpu += result["cpu"]
        result["reference"] = reference
        return result

    def lock_of(self, result, divide, stop):
        times, events = result["events"]
        inside = times <= stop
        return figures.injection_lock(result["time"], result["theta"], times[inside], events["lock"][inside],
                                      events["track"][inside], result["reference"], divide, stop, HOLD)

    # cold starts with the logic, N = 16 to 32; N = 32 is the start of the warm-up case

    def cold_starts(self, fits):
        times = {}
        for divide in DIVIDES:
            if divide == 32:
                result = self.warm_up(fits)
                stop = WARM_START
            else:
                result = self.run_model(f"cold{divide}", fits, divide, COLD_STOP, ctrl=CTRL_START)
                stop = COLD_STOP
            lock = self.lock_of(result, divide, min(stop, result["time"][-1]))
            times[divide] = lock
            self.figures[f"lock_us_n{divide}"] = lock * 1e6 if lock is not None else -1
        unlocked = [divide for divide, lock in times.items() if lock is None]
        self.figures["cold_start_unlocked"] = len(unlocked)
        if unlocked:
            print(f"model bench: no injection lock by {COLD_STOP * 1e6:.0f} us at N = {unlocked}", file=sys.stderr)
        # a start without lock counts as the whole run, which is over the limit
        self.figures["lock_us"] = max(COLD_STOP if lock is None else lock for lock in times.values()) * 1e6

    def warm_up(self, fits):
        """N = 32 from cold, then the ring and the injection path drift as the die warms at 5 K/ms."""
        divide = 32
        reference = FIRST_EDGE + T_REF * np.arange(int((WARM_STOP - FIRST_EDGE) / T_REF) + 1)
        line = reference + DELAY_PER_KELVIN * KELVIN_PER_S * np.clip(reference - WARM_START, 0, None)
        warm = {"kelvin_per_s": KELVIN_PER_S, "start_s": WARM_START, "tc": RING_TC}
        result = deck.simulate(self.folder / "warm", fits, divide, WARM_STOP, reference, ctrl=CTRL_START,
                               warm=warm, line_edges=line)
        self.model_cpu += result["cpu"]
        result["reference"] = reference
        held = self.lock_of(result, divide, WARM_STOP)
        self.figures["drift_locked"] = int(held is not None and held < WARM_START)
        end = result["time"][-1]
        edges = figures.ring_edges(result["time"], result["theta"], start=end - SPUR_WINDOW)
        try:
            spur, offset = measure.reference_spur(edges, F_REF, divide * F_REF)
            self.figures["drift_spur_dbc"] = spur
            self.figures["drift_spur_offset_mhz"] = offset / 1e6
        except measure.MeasureError as error:
            print(f"model bench: warm-up: no reference spur: {error}", file=sys.stderr)
        late = result["reference"][result["reference"] > WARM_START]
        offsets = figures.div_offsets(result["time"], result["theta"], late[[0, -2]], divide)
        self.figures["drift_div_move_ps"] = float(offsets[1] - offsets[0]) * 1e12
        self.figures["drift_delay_ps"] = DELAY_PER_KELVIN * KELVIN_PER_S * (WARM_STOP - WARM_START) * 1e12
        self.figures["drift_ring_pct"] = RING_TC * KELVIN_PER_S * (WARM_STOP - WARM_START) * 100
        return result

    # a warm-up across bands: peak mean frequency over a reference period once the output is valid

    def band_step(self, fits):
        divide = 32
        warm = {"kelvin_per_s": STEP_KELVIN_PER_S, "start_s": STEP_WARM_START, "tc": RING_TC}
        result = self.run_model("bandstep", fits, divide, STEP_STOP, ctrl=CTRL_START, warm=warm)
        times, events = result["events"]
        locked = np.flatnonzero(events["lock"])
        if locked.size == 0:
            raise ModelError("the band-step run never set lock")
        valid = float(times[locked[0]])
        band = sum(events[f"b{bit}"] << bit for bit in range(5))
        after = band[times >= valid]
        self.figures["band_steps"] = int(np.count_nonzero(np.diff(after)))
        peak = figures.peak_frequency(result["time"], result["theta"], result["reference"], start=valid)
        self.figures["band_step_peak_ratio"] = peak / (divide * F_REF)
        self.figures["band_step_warm_k"] = STEP_KELVIN_PER_S * (STEP_STOP - STEP_WARM_START)

    # tracking polarity: the fitted pump must hold lock against a detuning toward the map's edge, and the same
    # pump with its tracking pair swapped must lose it

    def polarity(self, fits):
        divide = 32
        pull = deck.pull_at(fits["pull"], divide)
        grid = np.linspace(0, 1, 721, endpoint=False)
        coefficients = [pull[name] for name in ("centre", "cos1", "cos2", "sin1", "sin2")]
        curve = measure.pull_curve(coefficients, grid)
        detune = POLARITY_SHARE * (curve.max() - pull["centre"]) / T_REF
        self.figures["polarity_detune_pct"] = detune * 100
        held = {}
        for sign, name in ((1, "fitted"), (-1, "swapped")):
            result = self.run_model(f"polarity_{name}", fits, divide, POLARITY_STOP, ctrl=CTRL_START, polarity=sign,
                                    detune=(detune, POLARITY_DETUNE_AT))
            lock = self.lock_of(result, divide, POLARITY_STOP)
            held[name] = lock is not None and lock < POLARITY_DETUNE_AT
            self.figures[f"polarity_{name}_held"] = int(held[name])
        self.figures["tracking_polarity"] = int(held["fitted"] and not held["swapped"])

    def phase_margin(self, fits):
        pump = fits["pump"]
        i_cp = (pump["i_up"] + pump["i_dn"]) / 2
        loops = {}
        for target, point in fits["ring"]["points"].items():
            tag = f"{target / 1e9:.0f}g"
            loops[tag] = figures.phase_margin(i_cp, FILTER["r"], FILTER["c1"], FILTER["c2"], point["k_per_v"], F_REF)
            self.figures[f"phase_margin_deg_{tag}"] = loops[tag][0]
            self.figures[f"crossover_mhz_{tag}"] = loops[tag][1] / 1e6
        _, margin, crossover = figures.worse_band(loops)
        self.figures["phase_margin_deg"] = margin
        self.figures["crossover_mhz"] = crossover / 1e6

    def noise(self, fits):
        values = budget(self.sim.folder, self.sim.header, self.sim.netlist, model_fits(fits))
        self.figures |= {f"noise_{name}": value for name, value in values.items()
                         if name not in ("jitter_inj_ps", "jitter_pll_ps")}
        self.model_cpu += values.get("noise_cpu_s", 0.0)
        self.figures["jitter_inj_ps"] = values["jitter_inj_ps"]
        self.figures["jitter_pll_ps"] = values["jitter_pll_ps"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", type=Path)
    args = parser.parse_args()
    sim = spice.Simulator.from_environment()
    bench = Bench(sim)
    blocks = BlockFits(sim)
    fits = {"vdd": sim.vdd, "filter": FILTER}

    fits["ring"] = bench.part("fit_ring", blocks.ring)
    if fits["ring"]:
        fits["pull"] = bench.part("fit_pull", lambda: blocks.pull(fits["ring"]))
    fits["dcdl"] = bench.part("fit_dcdl", blocks.delay_line)
    fits["pump"] = bench.part("fit_pump", blocks.pump)
    bench.figures |= blocks.figures | blocks.store.figures()
    bench.folder.mkdir(parents=True, exist_ok=True)
    (bench.folder / "fits.json").write_text(json.dumps(fits, indent=1, default=float))

    # MODEL_CASES (names, commas between them) narrows a run made by hand; signoff runs every case
    cases = {"phase_margin": bench.phase_margin, "cold_starts": bench.cold_starts, "band_step": bench.band_step,
             "polarity": bench.polarity, "noise": bench.noise}
    chosen = os.environ.get("MODEL_CASES")
    if chosen:
        unknown = set(chosen.split(",")) - set(cases)
        if unknown:
            sys.exit(f"model bench: no case {sorted(unknown)}")
        cases = {name: work for name, work in cases.items() if name in chosen.split(",")}
    if all(fits.get(name) for name in ("ring", "pull", "dcdl", "pump")):
        for name, work in cases.items():
            bench.part(name, lambda work=work: work(fits))
    else:
        bench.failed.append("block fits incomplete, so no model run")

    bench.finish("model bench", args.record)


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    main()
