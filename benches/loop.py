#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import loopsim
from benches.loopsim import EDGE, F_REF, T_REF, Codes, SimulationFailed, printed
from model import measure, ratings

PRESET_DCODE = 64 << 3
PHASE_STEP = 20e-12
TEN_CYCLES = 10
LOCK_CYCLES = 3
LOCK_RANGE = 0.0025
LOCK_RANGE_SHARE = 1 / 3

# the whole deck has no operating point that Newton finds (doc/notes/loop-operating-point.md), so
# every whole-deck run starts from zero: vdd ramps fast so that the filter keeps its preset charge,
# vcc ramps in 0.5 ns, and the first reference edge waits for the bias cell to start
START = 20e-9
STEP = "10p"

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

TAIL_LOAD = """
* vtoi's load: the forty tail units of each line in the four ring stages, collectors on 250 ohm from vcc
xtailsw tailc tsw tailsw_e 0 npn13G2 Nx=1 m=40
xtailsw_r tailsw_e 0 0 rppd w=1e-6 l=7.5e-6 m=40
xtailcc tailc tcc tailcc_e 0 npn13G2 Nx=1 m=40
xtailcc_r tailcc_e 0 0 rppd w=1e-6 l=7.5e-6 m=40
xtailc vcc tailc 0 rppd w=1e-6 l=3.62e-6 m=4
"""


def reference_edges(first, cycles, step_at=None, step=0.0):
    """Rising edge times of the reference, with a phase step from edge step_at on."""
    edges = first + T_REF * np.arange(cycles)
    if step_at is not None:
        edges[step_at:] += step
    return edges


def reference_pwl(vdd, edges, node="ref_in"):
    """The reference as a PWL source through 50 ohm with 100 ps edges."""
    points = [(0.0, 0.0)]
    for rise in edges:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + EDGE, 0.0)]
    text = " ".join(f"{time:.6e} {volts:.4g}" for time, volts in points)
    return f"vref vref_src 0 pwl({text})\nrvref vref_src {node} 50\n"


def cycle_counts(ring, injections):
    """Ring edges between every two injections, from the second on."""
    return [int(np.sum((ring >= injections[j]) & (ring < injections[j + 1]))) for j in range(1, injections.size - 1)]


def corrections(ring, injections, step_at, period, stop):
    """Median shift of the ring edges in each cycle from step_at on, against a grid of the given period
    anchored in the cycle before; positive when the ring has moved later."""
    before = ring[(ring > injections[step_at - 1] + period) & (ring < injections[step_at])]
    if before.size == 0:
        raise SimulationFailed("no ring edge in the cycle before the step")
    anchor = float(np.median(before - period * np.round((before - before[0]) / period)))
    moves = []
    for j in range(step_at, injections.size):
        end = injections[j + 1] if j + 1 < injections.size else stop
        inside = ring[(ring > injections[j] + period) & (ring < end)]
        if inside.size:
            moves.append(float(np.median(inside - anchor - period * np.round((inside - anchor) / period))))
    if not moves:
        raise SimulationFailed("no ring edge after the step")
    return np.array(moves)


def locked(counts, moves, divide, step):
    """N ring cycles in every reference cycle, and a first correction and a settled shift toward the step."""
    counted = bool(counts) and min(counts) == max(counts) == divide
    toward = moves[0] * step > 0 and 0.5 * abs(step) < np.mean(moves[-2:]) * np.sign(step) < 1.5 * abs(step)
    return bool(counted and toward)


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


class LoopBench:
    def __init__(self, sim, divide):
        self.sim, self.divide = sim, divide
        self.vdd, self.vcc = sim.vdd, sim.vcc
        self.target = divide * F_REF
        self.period = T_REF / divide
        self.figures = {}
        self.devices = []
        self.rating_lines = []

    def supplies(self, ramp):
        if not ramp:
            return [f"vdd vdd 0 {self.vdd}", f"vcc vcc 0 {self.vcc}"]
        return [f"vdd vdd 0 pwl(0 0 20p {self.vdd})", f"vcc vcc 0 pwl(0 0 0.5n {self.vcc})"]

    # open-loop ring: bias, vtoi and ilro with their loads, vctrl held on the filter

    def ring_frequency(self, band, vctrl, name):
        """Open-loop ring frequency; the small deck has an operating point, and a start from zero is the fallback."""
        try:
            return self._ring_frequency(band, vctrl, name, from_zero=False)
        except SimulationFailed:
            return self._ring_frequency(band, vctrl, name + "_zero", from_zero=True)

    def _ring_frequency(self, band, vctrl, name, from_zero):
        settle = START if from_zero else 3e-9
        lines = self.supplies(from_zero) + [
            "xhi hi vdd 0 sg13g2_tiehi", "xlo lo vdd 0 sg13g2_tielo",
            "xbias hi ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc 0 bias",
            "xvtoi vctrl ib_vtoi ib_ring tsw tcc vdd vcc 0 vtoi",
            "xring tsw tcc " + " ".join(loopsim.tie(bit) for bit in loopsim.bits(band, 5))
            + " lo lo ib_inj ringp ringn tapp tapn vdd vcc 0 ilro",
            "xspine ringp ringn clkp clkn ib_cml vcc 0 spine",
            SPINE_LOAD,
            "xcmlbuf tapp tapn ckp ckn ib_cml vcc 0 cmlbuf",
            "* the first divider cell's clock input stands as 20 fF a side",
            "cwckp ckp 0 20f", "cwckn ckn 0 20f",
            "xfilter vctrl vint 0 filter",
            f".ic v(vctrl)={vctrl:.6f} v(vint)={vctrl:.6f}" + (" v(ringp)=0.1" if from_zero else ""),
            f".tran 0.5p {settle + 6e-9:.6e} 0 {STEP}" + (" uic" if from_zero else ""), ".control", "run",
            "wrdata wave.txt v(ringp,ringn) v(tsw) v(tcc)", ".endc",
        ]
        folder, _ = self.sim.run(name, self.sim.deck(f"* loop bench {name}", "\n".join(lines), parents=False))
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
            tried[band] = self.ring_frequency(band, self.vdd / 2, f"band{band}")[0]
            if tried[band] < self.target:
                low = band + 1
            else:
                high = band - 1
        for band in (low - 1, low):
            if 0 <= band <= 31 and band not in tried:
                tried[band] = self.ring_frequency(band, self.vdd / 2, f"band{band}")[0]
        best = min(tried, key=lambda band: abs(tried[band] / self.target - 1))
        self.figures["band_search_runs"] = len(tried)
        return best

    def trim_vctrl(self, band, tolerance):
        """Secant search of vctrl until the open-loop ring is within tolerance of N f_ref."""
        points = []
        for vctrl in (0.45 * self.vdd, 0.55 * self.vdd):
            points.append((vctrl, *self.ring_frequency(band, vctrl, f"trim{len(points)}")))
        for _ in range(6):
            (v0, f0, *_), (v1, f1, *_) = points[-2], points[-1]
            if abs(f1 / self.target - 1) <= tolerance:
                break
            if f1 == f0:
                raise SimulationFailed("trim: the ring frequency does not move with vctrl")
            vctrl = min(max(v1 + (self.target - f1) * (v1 - v0) / (f1 - f0), 0.3), self.vdd - 0.3)
            points.append((vctrl, *self.ring_frequency(band, vctrl, f"trim{len(points)}")))
        vctrl, frequency = points[-1][:2]
        self.figures["trim_runs"] = len(points)
        self.figures["trim_error_pct"] = abs(frequency / self.target - 1) * 100
        slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        self.figures["ring_k_per_v"] = slope / frequency
        if abs(frequency / self.target - 1) > tolerance:
            raise SimulationFailed(f"trim: {frequency / 1e9:.4f} GHz after {len(points)} runs")
        return vctrl, points

    # delay line fit

    def fit_delay_line(self):
        """Delay of the transistor line at three coarse codes and at the top fine code, each behind its own refbuf."""
        codes = [32 << 3, 64 << 3, 96 << 3, (64 << 3) | 7]
        lines = self.supplies(True) + ["xhi hi vdd 0 sg13g2_tiehi", "xlo lo vdd 0 sg13g2_tielo",
                                       reference_pwl(self.vdd, reference_edges(4e-9, 2))]
        vectors = []
        for index, code in enumerate(codes):
            ties = " ".join(loopsim.tie(bit) for bit in loopsim.bits(code, 10))
            lines += [f"xbuf{index} ref_in ref{index} vdd 0 refbuf",
                      f"xline{index} ref{index} {ties} dly{index} vdd 0 dcdl",
                      f"xpulse{index} dly{index} load{index} vdd 0 sg13g2_inv_2",
                      f"xnext{index} load{index} next{index} vdd 0 sg13g2_inv_1"]
            vectors += [f"v(ref{index})", f"v(dly{index})"]
        lines += [".tran 0.5p 18n 0 5p uic", ".control", "run", "wrdata wave.txt " + " ".join(vectors), ".endc"]
        folder, _ = self.sim.run("fit_dcdl", self.sim.deck("* loop bench dcdl fit", "\n".join(lines), parents=False))
        time, data = self.sim.table(folder)
        delays = []
        for index in range(len(codes)):
            starts = measure.crossings(time, data[:, 2 * index], self.vdd / 2)
            start = starts[starts > 11e-9][0]
            ends = measure.crossings(time, data[:, 2 * index + 1], self.vdd / 2)
            delays.append(float(ends[ends > start][0] - start))
        fit = DelayFit(delays[1], (delays[2] - delays[0]) / 64, (delays[3] - delays[1]) / 7)
        self.figures["dcdl_coarse_step_ps"] = fit.coarse_step * 1e12
        self.figures["dcdl_fine_step_ps"] = fit.fine_step * 1e12
        return fit

    # whole transistor deck, from zero

    def transistor_deck(self, name, codes, tstop, vctrl, edges, vectors, tstep=STEP):
        ports = codes.ports()
        order = (["ref_in", "en", "rst_n"] + [f"band{bit}" for bit in range(5)] + [f"dc{bit}" for bit in range(10)]
                 + [f"n{bit}" for bit in range(6)] + ["inj_en", "track", "hold", "preset"])
        nodes = [ports.get(port, port) for port in order]
        body = self.supplies(True) + [
            "xhi hi vdd 0 sg13g2_tiehi",
            "xlo lo vdd 0 sg13g2_tielo",
            reference_pwl(self.vdd, edges),
            "xdut " + " ".join(nodes) + " clkp clkn div div4 early inwin vlo vhi vdd vcc 0 jamclk",
            SPINE_LOAD,
            f".ic v(xdut.vctrl)={vctrl:.6f} v(xdut.vint)={vctrl:.6f}",
            f".tran 0.5p {tstop:.6e} 0 {tstep} uic",
            ".control", "run",
            "wrdata wave.txt " + " ".join(vectors),
        ]
        start = max(0.0, tstop - 4 * T_REF)
        body += ["let clkd = v(clkp_far) - v(clkn_far)",
                 f"meas tran idd avg i(vdd) from={start:.6e} to={tstop:.6e}",
                 f"meas tran icc avg i(vcc) from={start:.6e} to={tstop:.6e}",
                 f"meas tran clk_max max clkd from={start:.6e} to={tstop:.6e}",
                 f"meas tran clk_min min clkd from={start:.6e} to={tstop:.6e}"]
        deck = self.sim.deck(f"* loop bench {name}", "\n".join(body + [".endc"]))
        return deck

    def hold_run(self, codes, vctrl, cycles=3):
        """Injection on, pump on hold: the locked offset of div from ref, and the pull-in of the ring."""
        codes = codes.replace(hold=1, inj_en=1, track=0)
        edges = reference_edges(START, cycles + 1)
        tstop = START + (cycles + 0.6) * T_REF
        vectors = ["v(xdut.ref)", "v(div)", "v(xdut.ringp,xdut.ringn)", "v(xdut.dly)"]
        folder, _ = self.sim.run("hold", self.transistor_deck("hold", codes, tstop, vctrl, edges, vectors))
        time, data = self.sim.table(folder)
        ref = measure.crossings(time, data[:, 0], self.vdd / 2)
        div = measure.crossings(time, data[:, 1], self.vdd / 2)
        ring = measure.crossings(time, data[:, 2], 0.0)
        dly = measure.crossings(time, data[:, 3], self.vdd / 2)
        ref = ref[ref > START]
        dly = dly[dly > START]
        offset = float(np.mean(measure.lag(div, ref[-2:])))
        offset = (offset + T_REF / 2) % T_REF - T_REF / 2
        self.figures["hold_offset_ps"] = offset * 1e12
        before = np.searchsorted(ring, dly) - 1
        if np.any(before < 0):
            raise SimulationFailed("hold: an injection came before the first ring edge")
        self.figures["alpha_pull_in"] = self.fit_alpha(dly - ring[before])
        return offset

    def fit_alpha(self, offsets):
        """Share of a small phase error removed per injection, from a settling sequence of offsets."""
        half = self.period / 2
        error = (offsets - np.mean(offsets[-2:]) + half / 2) % half - half / 2
        first, second = error[:-1], error[1:]
        keep = np.abs(first) > 0.5e-12
        if np.sum(keep) < 2:
            return float("nan")
        return float(1 - np.dot(first[keep], second[keep]) / np.dot(first[keep], first[keep]))

    def plan(self, offset, delays, dcode):
        """Corrected dcode and reference shift that align div with ref, as a finished calibration would."""
        half = round(offset / (self.period / 2))
        residue = offset - half * self.period / 2
        code, left = delays.code_for(delays.delay(dcode) - residue)
        self.figures["dcode"] = code
        self.figures["dcode_residue_ps"] = abs(left) * 1e12
        return code, half * self.period / 2

    def ten_cycles(self, codes, vctrl, shift):
        """Track on, started in lock; the reference steps by 20 ps, and ten cycles follow."""
        codes = codes.replace(hold=0, inj_en=1, track=1)
        cycles = LOCK_CYCLES + TEN_CYCLES
        edges = reference_edges(START + shift, cycles + 1, LOCK_CYCLES, PHASE_STEP)
        tstop = edges[-1] - 0.4 * T_REF
        vectors = ["v(xdut.ref)", "v(div)", "v(xdut.ringp,xdut.ringn)", "v(xdut.dly)", "v(clkp_far,clkn_far)",
                   "v(xdut.vint)"]
        deck = self.transistor_deck("ten", codes, tstop, vctrl, edges, vectors)
        self.prepare_ratings(deck)
        deck = deck.replace(".endc", "\n".join(self.rating_lines) + "\n.endc")
        folder, log = self.sim.run("ten", deck)
        time, data = self.sim.table(folder)
        return log, time, data, tstop

    def judge(self, log, time, data, tstop):
        ref = measure.crossings(time, data[:, 0], self.vdd / 2)
        div = measure.crossings(time, data[:, 1], self.vdd / 2)
        ring = measure.crossings(time, data[:, 2], 0.0)
        dly = measure.crossings(time, data[:, 3], self.vdd / 2)
        clock = measure.crossings(time, data[:, 4], 0.0)
        dly = dly[dly > START]
        if dly.size < LOCK_CYCLES + TEN_CYCLES:
            raise SimulationFailed(f"ten: {dly.size} injections")

        counts = cycle_counts(ring, dly)
        self.figures["ring_cycles_min"] = min(counts)
        self.figures["ring_cycles_max"] = max(counts)
        step = LOCK_CYCLES
        moves = corrections(ring, dly, step, self.period, tstop)
        self.figures["first_correction_ps"] = moves[0] * 1e12
        self.figures["settled_correction_ps"] = float(np.mean(moves[-2:])) * 1e12
        self.figures["alpha_step"] = moves[0] / PHASE_STEP
        self.figures["locked"] = int(locked(counts, moves, self.divide, PHASE_STEP))

        settled = clock[clock > dly[step + 3]]
        spur, offset = measure.reference_spur(settled, F_REF, self.target)
        self.figures["ref_spur_dbc"] = spur
        self.figures["ref_spur_offset_mhz"] = offset / 1e6
        late = ref[ref > dly[-3] - T_REF]
        self.figures["static_offset_ps"] = float(np.mean(measure.lag(div, late[:2]))) * 1e12

        idd, icc = printed(log, "idd"), printed(log, "icc")
        self.figures["power_mw"] = (abs(idd) * self.vdd + abs(icc) * self.vcc) * 1e3
        self.figures["spine_swing_mv"] = (printed(log, "clk_max") - printed(log, "clk_min")) * 1e3

    # device ratings over the whole run, from zero

    def prepare_ratings(self, deck_text):
        top = [line for line in deck_text.split("\n") if line.startswith(("xdut ", "xrx "))]
        texts = [Path(self.sim.netlist).read_text()] + [(loopsim.ROOT / path).read_text() for path in loopsim.PARENTS]
        self.devices = ratings.flatten(top, ratings.subcircuits("\n".join(texts + [SPINE_LOAD])))
        self.rating_lines = ratings.control_lines(self.devices)

    def report_ratings(self, log):
        rows = ratings.read(log, self.devices)
        summary, over = ratings.worst(rows)
        table = ["device pair volts limit"] + [f"{row[0]} {row[2]} {row[3]:.4f} {row[4]}" for row in rows]
        (self.sim.folder / "ratings.txt").write_text("\n".join(table) + "\n")
        for group, row in summary.items():
            self.figures[f"vmax_{group}_v"] = row[3]
        self.figures["rating_violations"] = len(over)
        self.figures["rated_devices"] = len(self.devices)

    # settling run: transistor reference path, detector, pump, filter, vtoi and delay line around a behavioural ring

    def steering_fit(self, points):
        """pwl pairs of the steering voltage and the ring frequency from the trim runs, extended linearly."""
        pairs = sorted({round(tcc - tsw, 6): frequency for _, frequency, tsw, tcc in points}.items())
        if len(pairs) < 2:
            raise SimulationFailed("steering fit: fewer than two distinct points")
        steer, frequency = [pair[0] for pair in pairs], [pair[1] for pair in pairs]
        slope = (frequency[-1] - frequency[0]) / (steer[-1] - steer[0])
        span = steer[-1] - steer[0]
        steer = [steer[0] - 2 * span] + steer + [steer[-1] + 2 * span]
        frequency = [frequency[0] - 2 * span * slope] + frequency + [frequency[-1] + 2 * span * slope]
        return ", ".join(f"{x:.6g}, {y:.8g}" for x, y in zip(steer, frequency))

    def settling_run(self, dcode, vctrl, delays, points, alpha, fallback_us=1.2, inject_us=0.4, detune=5e-4):
        """Acquisition through the transistor pump from a frequency and phase error with injection off,
        then injection and tracking on, with a known detuning that must move vint down."""
        width = 30e-12
        theta0 = (self.target * (delays.delay(dcode) + width / 2)) % 0.5
        slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        start = vctrl - 0.002 * self.target / slope
        t_switch = START + fallback_us * 1e-6
        tstop = t_switch + inject_us * 1e-6
        cycles = int(tstop / T_REF) + 1
        ties = " ".join(loopsim.tie(bit) for bit in loopsim.bits(dcode, 10))
        lines = self.supplies(True) + [
            "xhi hi vdd 0 sg13g2_tiehi", "xlo lo vdd 0 sg13g2_tielo",
            f"vref vref_src 0 pulse(0 {self.vdd} {START:.6e} {EDGE:.3e} {EDGE:.3e} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})",
            "rvref vref_src ref_in 50",
            "xbias hi ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc 0 bias",
            "xrefbuf ref_in ref vdd 0 refbuf",
            f"xdcdl ref {ties} dly vdd 0 dcdl",
            "xpulsein dly pulsein vdd 0 sg13g2_inv_2",
            "xpulsenext pulsein pulsenext vdd 0 sg13g2_inv_1",
            "xvtoi vctrl ib_vtoi ib_ring tsw tcc vdd vcc 0 vtoi",
            TAIL_LOAD,
            "xpfd ref div track hi up dn tup tdn early inwin vdd 0 pfd",
            "xpump up dn tup tdn lo lo ib_cp vctrl vint vlo vhi vdd 0 pump",
            "xfilter vctrl vint 0 filter",
            "* the logic's switch from acquisition to injection, through kit buffers",
            f"vmode mode_src 0 pwl(0 0 {t_switch:.6e} 0 {t_switch + 100e-12:.6e} {self.vdd})",
            "rmode mode_src mode 1k",
            "xmodeinj mode inj_en vdd 0 sg13g2_buf_1",
            "xmodetrack mode track vdd 0 sg13g2_buf_1",
            "bsteer steer 0 v = v(tcc) - v(tsw)",
            f"xringm steer pinj th 0 ring_model theta0={theta0:.6f} alpha={alpha:.4f} width={width} "
            f"detune={detune} t_detune={t_switch + 0.1e-6:.6e}",
            f"xpulserm dly inj_en pinj vdd 0 pulser_model width={width}",
            f"xdivm th div vdd 0 divider_model divide={self.divide} latency=0 freq={self.target:.6e}",
            f".ic v(vctrl)={start:.6f} v(vint)={start:.6f} v(th)={self.divide * 0.9:.6f}",
            f".tran 1p {tstop:.6e} 0 100p uic",
            ".control", "run",
            "wrdata wave.txt v(ref) v(div) v(vint) v(vctrl) v(th)",
            ".endc",
        ]
        deck = self.sim.deck("* loop bench settling run", "\n".join(lines), parents=False, behavioural=True,
                             fit=self.steering_fit(points))
        folder, _ = self.sim.run("settle", deck)
        time, data = self.sim.table(folder)
        ref = measure.crossings(time, data[:, 0], self.vdd / 2)
        div = measure.crossings(time, data[:, 1], self.vdd / 2)
        ref = ref[ref > START + T_REF]

        # acquisition through the transistor pump, injection off
        acquired = ref[(ref > t_switch - 32 * T_REF) & (ref < t_switch - T_REF)]
        lags = measure.lag(div, acquired)
        self.figures["settle_fallback_offset_ps"] = float(np.max(np.abs(lags))) * 1e12
        window = np.abs(measure.lag(div, ref[ref < t_switch - T_REF])) < 150e-12
        unlocked = np.flatnonzero(~window)
        self.figures["settle_fallback_lock_us"] = float(ref[min(unlocked[-1] + 1, ref.size - 1)] if unlocked.size else ref[0]) * 1e6
        fallback_locked = bool(np.all(np.abs(lags) < 150e-12))

        # injection and tracking: a detuning of +5e-4 puts the ring early, so tracking must pull vint down
        injected = time > t_switch + 0.25e-6
        vint_slope = np.polyfit(time[injected], data[injected, 2], 1)[0]
        self.figures["settle_vint_uv_per_cycle"] = vint_slope * T_REF * 1e6
        tracking_right = vint_slope < 0
        self.figures["settle_locked"] = int(fallback_locked and tracking_right)


def run_loop(bench, band=None, settle=True):
    if band is None:
        band = bench.search_band()
    bench.figures["band"] = band
    codes = Codes(band=band, dcode=PRESET_DCODE, divide=bench.divide)
    vctrl, points = bench.trim_vctrl(band, LOCK_RANGE_SHARE * LOCK_RANGE)
    bench.figures["vctrl_trim_v"] = vctrl
    delays = bench.fit_delay_line()

    # the settling run goes first and takes the planned pull (alpha = 1), so that its figures stand
    # even when a whole-deck run stops
    if settle:
        bench.settling_run(codes.dcode, vctrl, delays, points, 1.0)

    offset = bench.hold_run(codes, vctrl)
    code, shift = bench.plan(offset, delays, codes.dcode)
    log, time, data, tstop = bench.ten_cycles(codes.replace(dcode=code), vctrl, shift)
    bench.judge(log, time, data, tstop)
    bench.report_ratings(log)
    steps = bench.sim.steps.get("ten", 0)
    bench.figures["ten_cycle_steps"] = steps
    if steps:
        bench.figures["cpu_ms_per_step"] = bench.sim.cpu["ten"] / steps * 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--divide", type=int, default=32)
    parser.add_argument("--band", type=int)
    parser.add_argument("--no-settle", action="store_true")
    parser.add_argument("--record", type=Path)
    args = parser.parse_args()
    bench = LoopBench(loopsim.Simulator.from_environment(), args.divide)
    try:
        run_loop(bench, args.band, settle=not args.no_settle)
    finally:
        for name, seconds in bench.sim.cpu.items():
            bench.figures[f"cpu_{name}_s"] = seconds
        bench.figures["cpu_total_s"] = sum(bench.sim.cpu.values())
        lines = [f"{name} = {value:.6g}" for name, value in bench.figures.items()]
        print("\n".join(lines))
        if args.record:
            args.record.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
