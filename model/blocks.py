import math
import sys
from pathlib import Path

import numpy as np

from model import measure, ratings, spice
from model.spice import EDGE, F_REF, T_REF, SimulationFailed, printed

PRESET_DCODE = 64 << 3


# a ring deck without an operating point starts from zero, and its tail lines settle by about 36 ns at slow
START = 36e-9
STEPS_PER_CYCLE = 50
# twelve pulses, each 5/12 of a ring period later than the last, cover twelve phases evenly; a second run of
# eight at 3/8 is added when the map needs its second harmonic
PULL_PULSES = 12
PULL_STRIDE = 5 / 12
PULL_MORE_PULSES = 8
# free ring cycles before the first pulse, four of them for the ring to leave its faster starting mode, and
# after the last once its charge has gone
PULL_LEAD_CYCLES = 16
PULL_TAIL = 1e-9
PULL_TAIL_CYCLES = 6
PRESET_TOLERANCE = 5e-3
# the injection pulls the ring over about 0.25 % of N f_ref, and the loop bench trims the free ring to within a
# third of that
LOCK_RANGE = 0.0025
LOCK_RANGE_SHARE = 1 / 3
# bands lie several percent apart, so a band needs a shorter count than a trim
BAND_WINDOW = 4.5e-9
# the delay-line fit's reference rises at 2 and 8 ns and falls at 4 ns, so that the falling edge has left
# the slow corner's longest code (2.6 ns) before the measured edge enters; a 20 ps step moved the fine step
# by 5%, so the step stays at 5 ps
DELAY_EDGES = (2e-9, 4e-9, 8e-9)
DELAY_STOP = 11.5e-9
DELAY_STEP = 5e-12


def largest_step(frequency):
    """Largest time step for a deck whose fastest clock runs at frequency: 50 steps a cycle, because the
    npn13G2 thermal node diverges at larger steps and stops the run with a NaN."""
    return 1 / (STEPS_PER_CYCLE * frequency)


def filter_preset(prefix, vctrl, vint=None):
    """Initial voltages of the loop filter on its capacitors' own nodes: the kit's cap_cmim holds its
    capacitor behind a plate resistor, so an .ic on the port alone is lost under uic."""
    vint = vctrl if vint is None else vint
    return (f".ic v({prefix}vctrl)={vctrl:.6f} v({prefix}vint)={vint:.6f} "
            f"v({prefix}xfilter.xc1.1)={vint:.6f} v({prefix}xfilter.xc2.1)={vctrl:.6f}")

SPINE_LOAD = """
* spine wire: pi of 100 fF, 50 ohm, 100 fF on each side, then a spine buffer input
cwp1 clkp 0 100f
rwp clkp clkp_far 50
cwp2 clkp_far 0 100f
cwn1 clkn 0 100f
rwn clkn clkn_far 50
cwn2 clkn_far 0 100f
xrx clkp_far clkn_far vcc 0 spine_receiver
.subckt spine_receiver inp inn vcc vss
xq1 outn inp tail vss npn13G2 Nx=1
xq2 outp inn tail vss npn13G2 Nx=1
xr1 vcc outn vss rsil w=1e-6 l=42.5e-6
xr2 vcc outp vss rsil w=1e-6 l=42.5e-6
xrt tail vss vss rppd w=1e-6 l=5.5e-6
.ends
"""


def reference_edges(first, cycles, step_at=None, step=0.0):
    """Rising edge times of the reference, with a phase step from edge step_at on."""
    edges = first + T_REF * np.arange(cycles)
    if step_at is not None:
        edges[step_at:] += step
    return edges


def reference_points(vdd, edges, period=T_REF):
    """Points of the reference source's pwl: low until each rising edge, high for half a period."""
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + EDGE, 0.0)]
    return points


def reference_pwl(vdd, edges, node="ref_in"):
    """The reference as a PWL source through 50 ohm with 100 ps edges."""
    text = " ".join(f"{time:.6e} {volts:.4g}" for time, volts in reference_points(vdd, edges))
    return f"vref vref_src 0 pwl({text})\nrvref vref_src {node} 50\n"


def rated_devices(sim, deck_text):
    """Every rated device under the deck's jamclk instance and spine load, flattened as ngspice names them."""
    top = [line for line in deck_text.split("\n") if line.startswith(("xdut ", "xrx "))]
    texts = [Path(sim.netlist).read_text()] + [(spice.ROOT / path).read_text() for path in spice.PARENTS]
    return ratings.flatten(top, ratings.subcircuits("\n".join(texts + [SPINE_LOAD])))


class DelayFit:
    """Delay of the line against its code, linear in the coarse and in the fine code."""

    def __init__(self, base, coarse_step, fine_step, base_coarse=64):
        if coarse_step <= 0 or fine_step <= 0:
            raise SimulationFailed(f"dcdl fit: steps of {coarse_step * 1e12:.2f} and {fine_step * 1e12:.2f} ps")
        self.base, self.coarse_step, self.fine_step, self.base_coarse = base, coarse_step, fine_step, base_coarse

    def delay(self, code):
        return self.base + ((code >> 3) - self.base_coarse) * self.coarse_step + (code & 7) * self.fine_step

    def code_for(self, target):
        coarse = self.base_coarse + math.floor((target - self.base) / self.coarse_step)
        coarse = min(max(coarse, 0), 127)
        remaining = target - self.delay(coarse << 3)
        fine = min(max(round(remaining / self.fine_step), 0), 7)
        code = (coarse << 3) | fine
        return code, target - self.delay(code)


class RingBench:
    """The open-loop ring and the delay line on transistors: band search, trim, injection pull map and delay fit."""

    def __init__(self, sim, divide):
        self.sim, self.divide = sim, divide
        self.vdd, self.vcc = sim.vdd, sim.vcc
        self.target = divide * F_REF
        self.period = T_REF / divide
        self.figures = {}
        self.lock_spacing = self.period
        self.pull = None

    def supplies(self, ramp):
        if not ramp:
            return [f"vdd vdd 0 {self.vdd}", f"vcc vcc 0 {self.vcc}"]
        return [f"vdd vdd 0 pwl(0 0 20p {self.vdd})", f"vcc vcc 0 pwl(0 0 0.5n {self.vcc})"]

    # open-loop ring: bias, vtoi and ilro with their loads, vctrl held on the filter

    def ring_deck(self, name, band, vctrl, tstop, step, from_zero=False, reference=None):
        """The ring with its loads; with reference edges, injection is on and each edge reaches the pulser
        through an inv_2 and the inv_1 that ends the delay line, as in the injlock bench. The idle delay line
        and refbuf would cost more than a third of each step of the 100 ns pull map."""
        inject = reference is not None
        lines = self.supplies(from_zero) + [
            "xhi hi vdd 0 sg13g2_tiehi", "xlo lo vdd 0 sg13g2_tielo",
            "xbias hi ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc 0 bias",
            "xvtoi vctrl ib_vtoi ib_ring tsw tcc vdd vcc 0 vtoi",
            "xring tsw tcc " + " ".join(spice.tie(bit) for bit in spice.bits(band, 5))
            + (" dly hi" if inject else " lo lo") + " ib_inj ringp ringn tapp tapn vdd vcc 0 ilro",
            "xspine ringp ringn clkp clkn ib_cml vcc 0 spine",
            SPINE_LOAD,
            "xcmlbuf tapp tapn ckp ckn ib_cml vcc 0 cmlbuf",
            "* the first divider cell's clock input stands as 20 fF a side",
            "cwckp ckp 0 20f", "cwckn ckn 0 20f",
            "xfilter vctrl vint 0 filter",
            filter_preset("", vctrl) + (" v(ringp)=0.1" if from_zero else ""),
        ]
        vectors = "v(ringp,ringn) v(tsw) v(tcc)"
        if inject:
            lines += [reference_pwl(self.vdd, reference), "xlinein refn ref_in vdd 0 sg13g2_inv_2",
                      "xlineout dly refn vdd 0 sg13g2_inv_1", "cwdly dly 0 2f"]
            vectors += " v(dly)"
        lines += [f".tran 0.5p {tstop:.6e} 0 {step:.4e}" + (" uic" if from_zero else ""), ".control", "run",
                  f"meas tran vctrl_start find v(vctrl) at={min(2e-9, tstop / 2):.3e}",
                  f"wrdata wave.txt {vectors}", ".endc"]
        folder, log = self.sim.run(name, self.sim.deck(f"* loop bench {name}", "\n".join(lines), parents=False))
        self.check_preset(name, log, vctrl)
        return folder

    def check_preset(self, name, log, vctrl):
        start = printed(log, "vctrl_start")
        if abs(start - vctrl) > PRESET_TOLERANCE:
            raise SimulationFailed(f"{name}: vctrl started at {start:.4f} V, not at its preset {vctrl:.4f} V")

    def ring_frequency(self, band, vctrl, name, window=6e-9):
        """Open-loop ring frequency; the small deck has an operating point, and a start from zero is the fallback.
        A run whose ring came out faster than its step allows is made again with a finer step."""
        bound = 1.5 * self.target
        for attempt in range(3):
            try:
                result = self._ring_frequency(band, vctrl, name, False, bound, window)
            except SimulationFailed:
                result = self._ring_frequency(band, vctrl, name + "_zero", True, bound, window)
            if result[0] <= bound:
                return result
            bound = 1.1 * result[0]
            name += "_fine"
        raise SimulationFailed(f"{name}: the ring ran faster than each step bound")

    def _ring_frequency(self, band, vctrl, name, from_zero, bound, window):
        settle = START if from_zero else 3e-9
        folder = self.ring_deck(name, band, vctrl, settle + window, largest_step(bound), from_zero)
        time, data = self.sim.table(folder)
        edges = measure.crossings(time, data[:, 0], 0.0)
        edges = edges[edges > settle]
        if edges.size < 6:
            raise SimulationFailed(f"{name}: the ring gave {edges.size} edges after {settle * 1e9:.0f} ns")
        settled = time > settle
        return 1 / measure.mean_period(edges), float(np.mean(data[settled, 1])), float(np.mean(data[settled, 2]))

    def search_band(self):
        """Binary search over bands with vctrl at vdd/2, then the nearer neighbour."""
        low, high, tried = 0, 31, {}
        while low <= high:
            band = (low + high) // 2
            tried[band] = self.ring_frequency(band, self.vdd / 2, f"band{band}", BAND_WINDOW)[0]
            if tried[band] < self.target:
                low = band + 1
            else:
                high = band - 1
        for band in (low - 1, low):
            if 0 <= band <= 31 and band not in tried:
                tried[band] = self.ring_frequency(band, self.vdd / 2, f"band{band}", BAND_WINDOW)[0]
        best = min(tried, key=lambda band: abs(tried[band] / self.target - 1))
        self.figures["band_search_runs"] = len(tried)
        return best

    def trim_vctrl(self, band, tolerance, target=None, points=None):
        """Secant search of vctrl until the open-loop ring is within tolerance of the target, by default N f_ref."""
        target = self.target if target is None else target
        points = list(points or [])
        for vctrl in (0.45 * self.vdd, 0.55 * self.vdd)[len(points):]:
            points.append((vctrl, *self.ring_frequency(band, vctrl, f"trim{len(points)}")))
        for _ in range(6):
            (v0, f0, *_), (v1, f1, *_) = points[-2], points[-1]
            if abs(f1 / target - 1) <= tolerance:
                break
            if f1 == f0:
                raise SimulationFailed("trim: the ring frequency does not move with vctrl")
            vctrl = min(max(v1 + (target - f1) * (v1 - v0) / (f1 - f0), 0.3), self.vdd - 0.3)
            points.append((vctrl, *self.ring_frequency(band, vctrl, f"trim{len(points)}")))
        vctrl, frequency = points[-1][:2]
        self.figures["trim_runs"] = len(points)
        self.figures["trim_target_ghz"] = target / 1e9
        self.figures["trim_error_pct"] = abs(frequency / target - 1) * 100
        slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        self.figures["ring_k_per_v"] = slope / frequency
        if abs(frequency / target - 1) > tolerance:
            raise SimulationFailed(f"trim: {frequency / 1e9:.4f} GHz after {len(points)} runs")
        return vctrl, points

    def _pull_map_run(self, name, band, vctrl, frequency, plan, from_zero=False):
        """Pulses from plan(first edge), about one reference period apart, on the free-running ring; the phase
        of each at the pulser, the shift it leaves on the ring's edges, the free ring's period before the first
        pulse and the start of the run (the first edge and whether it started from zero)."""
        period = 1 / frequency
        for zero in ((True,) if from_zero else (False, True)):
            settle = START + 4e-9 if zero else 1e-9
            first = settle + PULL_LEAD_CYCLES * period
            edges = plan(first)
            tstop = edges[-1] + PULL_TAIL + PULL_TAIL_CYCLES * period + 0.2e-9
            try:
                folder = self.ring_deck(name + ("_zero" if zero else ""), band, vctrl, tstop,
                                        largest_step(1.01 * frequency), zero, edges)
                break
            except SimulationFailed:
                if zero:
                    raise
        time, data = self.sim.table(folder)
        ring = measure.crossings(time, data[:, 0], 0.0)
        dly = measure.crossings(time, data[:, 3], self.vdd / 2)
        if dly.size != edges.size:
            raise SimulationFailed(f"{name}: {dly.size} injections for {edges.size} reference edges")
        ring = ring[ring > settle]
        try:
            free = measure.settled_edges(ring[ring < dly[0]])
        except measure.MeasureError as error:
            raise SimulationFailed(f"{name}: before the first injection, {error}") from None
        phases, pulls = measure.injection_pulls(ring[ring >= free[0]], np.append(dly, time[-1]), settle=PULL_TAIL)
        return phases, pulls, measure.mean_period(free), (first, zero)

    def pulse_plan(self, first, first_phase, targets, coefficients, period):
        """Reference edges that put each pulse at its target phase: the first moved from the first run's first
        edge, whose pulse met the ring at first_phase, and each later one a reference period and the part of a
        ring period that the expected pull of the one before leaves to its target."""
        edge = first + ((targets[0] - first_phase) % 1.0) * period
        edges, phase = [edge], targets[0]
        for target in targets[1:]:
            pull = measure.pull_curve(coefficients, [phase])[0]
            edge += (self.divide + (target - phase + pull / period) % 1.0) * period
            edges.append(edge)
            phase = target
        return np.array(edges)

    def fit_pull_map(self, band, vctrl, frequency, tag=""):
        """Pull of single injections on the free-running ring, one every reference period. The stride must exceed
        the peak pull, or the ring locks to the pulses and the sweep stalls. One harmonic is fitted unless its
        residual needs a second, and a second run then brings the pulses to twenty."""
        period = 1 / frequency
        spacing = (self.divide + PULL_STRIDE) * period
        phases, pulls, free, (first, zero) = self._pull_map_run(
            f"pull_map{tag}", band, vctrl, frequency, lambda start: start + spacing * np.arange(PULL_PULSES))
        fit = measure.pull_map(phases, pulls, period)
        if fit["needs_second"]:
            # the pulls move the later pulses' phases, so that the first run leaves gaps; the second run
            # starts as the first did and aims a pulse at the middle of each of the widest
            targets = measure.gap_phases(phases, PULL_MORE_PULSES)
            plan = self.pulse_plan(first, phases[0], targets, fit["coefficients"], free)
            more = self._pull_map_run(f"pull_map{tag}_more", band, vctrl, frequency, lambda start: plan, zero)
            phases, pulls = np.concatenate((phases, more[0])), np.concatenate((pulls, more[1]))
            fit = measure.pull_map(phases, pulls, period)
        fit["period"] = period
        # the trimmed ring runs at N f_ref (1 + centre / T_ref), where the needed pull is the centre
        fit["lock_phase"] = measure.lock_phase(fit["coefficients"], fit["centre"])
        fit["alpha_lock"] = measure.alpha_at(fit["coefficients"], fit["lock_phase"], period)
        # the same slope read from the pulses near the lock phase, without the Fourier form
        try:
            fit["alpha_local"] = measure.local_alpha(phases, pulls, fit["lock_phase"], period)
        except measure.MeasureError as error:
            print(f"pull map{tag}: no local alpha: {error}", file=sys.stderr)
            fit["alpha_local"] = None
        first, second = np.hypot(*fit["coefficients"][[1, 3]]), np.hypot(*fit["coefficients"][[2, 4]])
        self.figures[f"pull{tag}_pulses"] = fit["pulses"]
        self.figures[f"pull{tag}_harmonics"] = fit["harmonics"]
        self.figures[f"pull{tag}_residual_ps"] = fit["residual"] * 1e12
        self.figures[f"pull{tag}_centre_ps"] = fit["centre"] * 1e12
        self.figures[f"pull{tag}_half_range_ps"] = fit["half_range"] * 1e12
        self.figures[f"pull{tag}_range_pct"] = fit["half_range"] / T_REF * 100
        self.figures[f"alpha{tag}_lock"] = fit["alpha_lock"]
        self.figures[f"alpha{tag}_peak"] = fit["alpha_peak"]
        if fit["alpha_local"] is not None:
            self.figures[f"alpha{tag}_local"] = fit["alpha_local"]
        # lock points repeat every ring period when one output is pulled, every half period from the tail
        self.lock_spacing = period if first >= second else period / 2
        self.pull = fit
        return fit

    # delay line fit

    def fit_delay_line(self):
        """Delay of the transistor line at three coarse codes and at the top fine code, each behind its own refbuf."""
        codes = [32 << 3, 64 << 3, 96 << 3, (64 << 3) | 7]
        rise, fall, measured = DELAY_EDGES
        points = [(0.0, 0.0), (rise, 0.0), (rise + EDGE, self.vdd), (fall, self.vdd), (fall + EDGE, 0.0),
                  (measured, 0.0), (measured + EDGE, self.vdd)]
        source = " ".join(f"{time:.6e} {volts:.4g}" for time, volts in points)
        lines = self.supplies(True) + ["xhi hi vdd 0 sg13g2_tiehi", "xlo lo vdd 0 sg13g2_tielo",
                                       f"vref vref_src 0 pwl({source})", "rvref vref_src ref_in 50"]
        vectors = []
        for index, code in enumerate(codes):
            ties = " ".join(spice.tie(bit) for bit in spice.bits(code, 10))
            lines += [f"xbuf{index} ref_in ref{index} vdd 0 refbuf",
                      f"xline{index} ref{index} {ties} dly{index} vdd 0 dcdl",
                      f"xpulse{index} load{index} dly{index} vdd 0 sg13g2_inv_2",
                      f"xnext{index} next{index} load{index} vdd 0 sg13g2_inv_1"]
            vectors += [f"v(ref{index})", f"v(dly{index})"]
        lines += [f".tran 0.5p {DELAY_STOP:.3e} 0 {DELAY_STEP:.3e} uic", ".control", "run", "wrdata wave.txt " + " ".join(vectors), ".endc"]
        folder, _ = self.sim.run("fit_dcdl", self.sim.deck("* loop bench dcdl fit", "\n".join(lines), parents=False))
        time, data = self.sim.table(folder)
        delays = []
        # from the source edge of the second reference edge, so that refbuf is inside the fitted delay
        start = measured
        buffered = measure.crossings(time, data[:, 0], self.vdd / 2)
        self.refbuf_delay = float(buffered[buffered > start][0] - start)
        for index in range(len(codes)):
            ends = measure.crossings(time, data[:, 2 * index + 1], self.vdd / 2)
            delays.append(float(ends[ends > start][0] - start))
        fit = DelayFit(delays[1], (delays[2] - delays[0]) / 64, (delays[3] - delays[1]) / 7)
        self.figures["dcdl_coarse_step_ps"] = fit.coarse_step * 1e12
        self.figures["dcdl_fine_step_ps"] = fit.fine_step * 1e12
        return fit

    def shared_delay_line(self, store):
        """The delay-line fit of fit_delay_line, made once a corner in a signoff run (model/store.py)."""
        def make():
            fit = self.fit_delay_line()
            return {"base": fit.base, "coarse": fit.coarse_step, "fine": fit.fine_step, "refbuf": self.refbuf_delay}
        record = store.get("dcdl", make)
        fit = DelayFit(record["base"], record["coarse"], record["fine"])
        self.refbuf_delay = record["refbuf"]
        self.figures["dcdl_coarse_step_ps"] = fit.coarse_step * 1e12
        self.figures["dcdl_fine_step_ps"] = fit.fine_step * 1e12
        return fit

    def shared_operating_point(self, store, tolerance):
        """The band nearest N f_ref at vdd/2, vctrl trimmed to N f_ref within tolerance and the pull map there, made
        once a corner in a signoff run (model/store.py); returns the band, vctrl and the trim runs' points, and
        leaves the map in self.pull."""
        def make():
            maker = RingBench(self.sim, self.divide)
            band = maker.search_band()
            vctrl, points = maker.trim_vctrl(band, tolerance)
            pull = maker.fit_pull_map(band, vctrl, points[-1][1])
            return {"band": band, "vctrl": vctrl, "points": points, "pull": pull, "lock_spacing": maker.lock_spacing,
                    "figures": maker.figures}
        record = store.get(f"point{self.divide}", make)
        self.pull = record["pull"] | {"coefficients": np.array(record["pull"]["coefficients"])}
        self.lock_spacing = record["lock_spacing"]
        self.figures |= record["figures"]
        return record["band"], record["vctrl"], [tuple(point) for point in record["points"]]

    # whole transistor deck, from zero

    def lock_phase(self, period):
        """Ring phase at the injection where the pull map gives the delay that the free ring needs each
        reference period, on the map's rising side, and alpha there."""
        needed = T_REF - self.divide * period
        self.figures["needed_pull_ps"] = needed * 1e12
        phase = measure.lock_phase(self.pull["coefficients"], needed)
        if phase is None:
            raise SimulationFailed(f"the free ring needs {needed * 1e12:.1f} ps a period, outside the pull map")
        self.figures["lock_phase"] = phase
        self.figures["alpha_lock_run"] = measure.alpha_at(self.pull["coefficients"], phase, period)
        return phase
