#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

# the benches folder goes off the path, because benches/model.py would hide the model package
BENCHES = Path(__file__).resolve().parent
sys.path[:] = [str(BENCHES.parent)] + [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
from model import measure, ratings, spice
from model.blocks import (PRESET_DCODE, SPINE_LOAD, START, DelayFit, RingBench, filter_preset,
                          largest_step, rated_devices, reference_edges, reference_pwl)
from model.spice import EDGE, F_REF, T_REF, Codes, SimulationFailed, printed

PHASE_STEP = 20e-12
TEN_CYCLES = 10
LOCK_CYCLES = 4
LOCK_RANGE = 0.0025
LOCK_RANGE_SHARE = 1 / 3
FREE_RUNS = 3
# the free run's window of ring edges before its reference edge
FREE_WINDOW = 3e-9
# div may lie this far from the reference edge when the ten cycles start
ALIGNMENT = 5e-12

SETTLE_DECK = BENCHES / "loop" / "settle.sp"
BEHAVIOURAL = BENCHES / "loop" / "behavioural.sp"


def cycle_counts(ring, injections, period):
    """Ring edges in every reference cycle from the second on, counted between instants half a ring period
    away from where the edges settle against the injections, so that a pull-in is not taken for a slip."""
    last = ring[(ring > injections[-2]) & (ring < injections[-1])]
    if last.size == 0:
        raise SimulationFailed("no ring edge in the last reference cycle")
    boundary = (float(np.median((last - injections[-2]) % period)) + period / 2) % period
    starts = injections + boundary
    covered = [j for j in range(1, injections.size - 1) if starts[j + 1] <= ring[-1]]
    return [int(np.sum((ring >= starts[j]) & (ring < starts[j + 1]))) for j in covered]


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


def locked(counts, moves, divide, step, drift=0.0):
    """N ring cycles in every reference cycle, a ring settled before the step, and a first correction and a
    settled shift toward the step."""
    counted = bool(counts) and min(counts) == max(counts) == divide
    settled = abs(drift) < 0.25 * abs(step)
    toward = moves[0] * step > 0 and 0.5 * abs(step) < np.mean(moves[-2:]) * np.sign(step) < 1.5 * abs(step)
    return bool(counted and settled and toward)



class LoopBench(RingBench):
    def __init__(self, sim, divide):
        super().__init__(sim, divide)
        self.free_edges = np.array([])
        self.devices = []
        # vctrl steps down while vdd ramps, through the pump, and then creeps back toward vint over about
        # 100 ns; the whole-deck runs preset vctrl higher by the step seen in the run before
        self.kick = 0.0
        self.free_kick = 0.0

    def trim_to_pull_centre(self, band, vctrl, points):
        """The ring's injection pull at the corner sets the trim, the lock spacing and the behavioural ring: the
        free ring is trimmed to N f_ref (1 + centre/T_ref), where the map's centre is cancelled."""
        fit = self.fit_pull_map(band, vctrl, points[-1][1])
        target = self.target * (1 + fit["centre"] / T_REF)
        if abs(target / points[-1][1] - 1) > LOCK_RANGE_SHARE * LOCK_RANGE:
            vctrl, points = self.trim_vctrl(band, LOCK_RANGE_SHARE * LOCK_RANGE, target, points)
        return vctrl, points, target

    # delay line fit


    # whole transistor deck, from zero

    def transistor_deck(self, name, codes, tstop, vctrl, edges, vectors, kick=0.0):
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
            filter_preset("xdut.", vctrl + kick, vctrl),
            f".tran 0.5p {tstop:.6e} 0 {largest_step(1.01 * self.target):.4e} uic",
            ".control", "run",
            "wrdata wave.txt " + " ".join(vectors),
            "meas tran vctrl_start find v(xdut.vctrl) at=2e-9",
            f"meas tran vctrl_first_edge find v(xdut.vctrl) at={edges[0]:.6e}",
        ]
        start = max(0.0, tstop - 4 * T_REF)
        body += ["let clkd = v(clkp_far) - v(clkn_far)",
                 f"meas tran idd avg i(vdd) from={start:.6e} to={tstop:.6e}",
                 f"meas tran icc avg i(vcc) from={start:.6e} to={tstop:.6e}",
                 f"meas tran clk_max max clkd from={start:.6e} to={tstop:.6e}",
                 f"meas tran clk_min min clkd from={start:.6e} to={tstop:.6e}"]
        deck = self.sim.deck(f"* loop bench {name}", "\n".join(body + [".endc"]))
        return deck

    def free_run(self, codes, vctrl, name):
        """The ten cycles' deck up to its first injection: the ring's and the divider's free-running edges on the
        whole deck once its tail lines have settled, and the delay from a reference edge to dly as the whole
        deck loads the line. The reference edge comes late enough that the injection it starts ends the
        window."""
        codes = codes.replace(hold=0, inj_en=1, track=1)
        edges = reference_edges(START + FREE_WINDOW, 1)
        tstop = edges[0] + 3e-9
        vectors = ["v(div)", "v(xdut.ringp,xdut.ringn)", "v(xdut.dly)", "v(xdut.vctrl)"]
        self.free_kick = self.kick
        folder, log = self.sim.run(name, self.transistor_deck(name, codes, tstop, vctrl, edges, vectors, self.kick))
        self.check_preset(name, log, vctrl)
        self.figures["vctrl_start_free_v"] = printed(log, "vctrl_start")
        self.kick += vctrl - printed(log, "vctrl_start")
        time, data = self.sim.table(folder)
        div = measure.crossings(time, data[:, 0], self.vdd / 2)
        ring = measure.crossings(time, data[:, 1], 0.0)
        dly = measure.crossings(time, data[:, 2], self.vdd / 2)
        dly = dly[dly > edges[0]]
        if dly.size == 0:
            raise SimulationFailed(f"{name}: no dly edge after the reference edge")
        free = (time > START) & (time < dly[0] - 0.1e-9)
        ring = ring[(ring > START) & (ring < dly[0] - 0.1e-9)]
        div = div[(div > START - 5e-9) & (div < dly[0] - 0.1e-9)]
        if div.size == 0:
            raise SimulationFailed(f"{name}: no div edge before the injection")
        period = measure.mean_period(ring)
        runs = self.figures.get("free_runs", 0) + 1
        self.figures["free_runs"] = runs
        self.figures["free_ghz"] = 1e-9 / period
        self.figures["free_error_pct"] = (self.period / period - 1) * 100
        # what the ring still drifts over the window
        half = ring.size // 2
        self.figures["free_drift_pct"] = (measure.mean_period(ring[:half + 1]) / measure.mean_period(ring[half:]) - 1) * 100
        self.figures["dcdl_delay_ps"] = (dly[0] - edges[0]) * 1e12
        self.figures["free_vctrl_v"] = float(np.mean(data[free, 3]))
        self.free_edges = ring
        return ring[-1], period, div[-1], dly[0] - edges[0]

    def plan(self, free, delays, dcode, lock_period=None):
        """First reference edge that puts the first injection on the ring's lock point with the free run's own
        dcode, nearest a div edge, and the dcode that would put that div edge on the reference edge, as a
        finished calibration leaves them. The ring's start-up phase in a run from zero changes with any tie
        in the deck, so only a ten-cycle run with the free run's very codes starts as the free run did. A ring
        about to be trimmed again takes the lock point of its new period."""
        edge, period, div, delay = free
        delays = DelayFit(delay - (dcode & 7) * delays.fine_step, delays.coarse_step, delays.fine_step, dcode >> 3)
        phase = self.lock_phase(lock_period or period)
        div_period = self.divide * period
        target_div = div + div_period * math.ceil((START + 1e-9 - div) / div_period)
        inject = edge + period * (phase + round((target_div + delays.delay(dcode) - edge) / period - phase))
        first = inject - delays.delay(dcode)
        ideal, left = delays.code_for(inject - target_div)
        self.figures["dcode"] = dcode
        self.figures["dcode_ideal"] = ideal
        self.figures["div_offset_planned_ps"] = (target_div - first) * 1e12
        self.figures["dcode_residue_ps"] = abs(left) * 1e12
        return ideal, first

    def ten_cycles(self, codes, vctrl, first):
        """Track on, started in lock; the reference steps by 20 ps, and ten cycles follow."""
        codes = codes.replace(hold=0, inj_en=1, track=1)
        cycles = LOCK_CYCLES + TEN_CYCLES
        edges = reference_edges(first, cycles + 1, LOCK_CYCLES, PHASE_STEP)
        tstop = edges[-1] - 0.4 * T_REF
        vectors = ["v(xdut.ref)", "v(div)", "v(xdut.ringp,xdut.ringn)", "v(xdut.dly)", "v(clkp_far,clkn_far)",
                   "v(xdut.vint)"]
        deck = self.transistor_deck("ten", codes, tstop, vctrl, edges, vectors, self.free_kick)
        self.devices = rated_devices(self.sim, deck)

        # the rated nodes go to a raw file, because a let and a print line for each pair cost ngspice
        # far more than the transient itself
        nodes = {f"v({node})" for node in ratings.nodes(self.devices)}
        nodes |= {"v(xdut.ref)", "v(div)", "v(xdut.ringp)", "v(xdut.ringn)", "v(xdut.dly)", "v(clkp_far)",
                  "v(clkn_far)", "v(xdut.vint)", "v(xdut.vctrl)", "i(vdd)", "i(vcc)"}
        nodes = sorted(nodes)
        deck = deck.replace(".control\nrun", "\n".join(spice.save_lines(nodes)) + "\n.control\nrun\nwrite ten.raw", 1)
        folder, log = self.sim.run("ten", deck)
        self.check_preset("ten", log, vctrl)
        self.figures["vctrl_start_ten_v"] = printed(log, "vctrl_start")
        self.figures["vctrl_first_edge_v"] = printed(log, "vctrl_first_edge")
        time, data = self.sim.table(folder)
        raw_time, waves = spice.read_raw(folder / "ten.raw")
        (folder / "ten.raw").unlink()
        self.report_ratings(raw_time, waves, edges[0])
        return log, time, data, tstop, edges[0]

    def judge(self, log, time, data, tstop, first_edge):
        ref = measure.crossings(time, data[:, 0], self.vdd / 2)
        div = measure.crossings(time, data[:, 1], self.vdd / 2)
        ring = measure.crossings(time, data[:, 2], 0.0)
        dly = measure.crossings(time, data[:, 3], self.vdd / 2)
        clock = measure.crossings(time, data[:, 4], 0.0)
        dly = dly[dly > first_edge]
        if dly.size < LOCK_CYCLES + TEN_CYCLES:
            raise SimulationFailed(f"ten: {dly.size} injections")

        # the free run must have foretold the ten cycles' ring up to the first injection, or the plan is void
        end = min(dly[0] - 0.1e-9, self.free_edges[-1] + self.period / 2) if self.free_edges.size else START
        lead = ring[(ring > START) & (ring < end)]
        if lead.size:
            gaps = lead[:, None] - self.free_edges[None, :]
            nearest = gaps[np.arange(lead.size), np.abs(gaps).argmin(axis=1)]
            self.figures["lead_in_offset_ps"] = float(np.median(nearest)) * 1e12
        before = np.searchsorted(ring, dly) - 1
        phases = ((dly[before >= 0] - ring[before[before >= 0]]) / self.period) % 1.0
        self.figures["injection_phase_first"] = phases[0]
        self.figures["injection_phase_locked"] = phases[min(LOCK_CYCLES, phases.size) - 1]

        counts = cycle_counts(ring, dly, self.period)
        self.figures["ring_cycles_min"] = min(counts)
        self.figures["ring_cycles_max"] = max(counts)
        step = LOCK_CYCLES
        drift = corrections(ring, dly, step - 1, self.period, tstop)[0]
        moves = corrections(ring, dly, step, self.period, tstop)
        self.figures["pre_step_drift_ps"] = drift * 1e12
        self.figures["first_correction_ps"] = moves[0] * 1e12
        self.figures["settled_correction_ps"] = float(np.mean(moves[-2:])) * 1e12
        self.figures["alpha_step"] = moves[0] / PHASE_STEP
        self.figures["locked"] = int(locked(counts, moves, self.divide, PHASE_STEP, drift))

        # a ring off N f_ref has no reference spur to speak of, so the figure is left out and its row fails
        settled = clock[clock > dly[step + 3]]
        try:
            spur, offset = measure.reference_spur(settled, F_REF, self.target)
            self.figures["ref_spur_dbc"] = spur
            self.figures["ref_spur_offset_mhz"] = offset / 1e6
        except measure.MeasureError as error:
            print(f"ten: no reference spur: {error}", file=sys.stderr)
            self.figures["clock_ghz"] = 1e-9 / measure.mean_period(settled)
        late = ref[ref > dly[-3] - T_REF]
        self.figures["static_offset_ps"] = float(np.mean(measure.lag(div, late[:2]))) * 1e12

        idd, icc = printed(log, "idd"), printed(log, "icc")
        self.figures["power_mw"] = (abs(idd) * self.vdd + abs(icc) * self.vcc) * 1e3
        self.figures["spine_swing_mv"] = (printed(log, "clk_max") - printed(log, "clk_min")) * 1e3

    def model_agreement(self, time, data, first_edge, delay, vctrl):
        """The loop model's answer to the same reference step, from this bench's own fits, against the ten
        transistor cycles: how far div has followed the step at each reference edge, as an rms error in % of
        the step. Without a model that runs, no figure is printed and the row is not met."""
        try:
            from model.figures import response_error_pct
            from model.loopmodel import phase_step_response, step_moves
            ref = measure.crossings(time, data[:, 0], self.vdd / 2)
            div = measure.crossings(time, data[:, 1], self.vdd / 2)
            ref = ref[ref > first_edge][:LOCK_CYCLES + TEN_CYCLES]
            transistor = step_moves(measure.lag(div, ref), LOCK_CYCLES, PHASE_STEP)
            fits = {"ring_hz": self.figures["free_ghz"] * 1e9, "k_per_v": self.figures["ring_k_per_v"],
                    "vctrl_v": vctrl, "pull": list(self.pull["coefficients"]), "delay_s": delay, "vdd": self.vdd}
            folder = self.sim.folder / "model"
            folder.mkdir(parents=True, exist_ok=True)
            offsets = phase_step_response(fits, divide=self.divide, step=PHASE_STEP, step_at=LOCK_CYCLES,
                                          cycles=TEN_CYCLES, first=first_edge, folder=folder)
            model = step_moves(offsets, LOCK_CYCLES, PHASE_STEP)[:transistor.size]
            error = response_error_pct(model, transistor, PHASE_STEP)
        except (ImportError, ValueError, RuntimeError, OSError) as failure:
            print(f"model agreement: {failure!r}", file=sys.stderr)
            return
        # the step's own edge comes before the shifted injection, so the first move shows at the next edge
        self.figures["model_first_move_ps"] = model[1] * 1e12
        self.figures["model_last_move_ps"] = model[-1] * 1e12
        self.figures["div_first_move_ps"] = transistor[1] * 1e12
        self.figures["div_last_move_ps"] = transistor[-1] * 1e12
        self.figures["model_error_pct"] = error

    # device ratings in operation, from the first reference edge on; the supply ramps have a bench of their own

    def report_ratings(self, time, waves, start):
        inside = time >= start
        rows = ratings.from_waveforms(self.devices, time[inside], {name: wave[inside] for name, wave in waves.items()})
        summary, over = ratings.worst(rows)
        table = ["device pair volts limit time_ns"] + [f"{row[0]} {row[2]} {row[3]:.4f} {row[4]} {row[5] * 1e9:.2f}"
                                                       for row in rows]
        (self.sim.folder / "ratings.txt").write_text("\n".join(table) + "\n")
        for group, row in summary.items():
            self.figures[f"vmax_{group}_v"] = row[3]
        self.figures["rating_violations"] = len(over)
        self.figures["rating_violations_mos"] = sum(1 for row in over if row[1] in ("lv", "hv"))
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

    def settle_code(self, delays, detune, width):
        """dcode that puts the behavioural ring's lock point under the reference once the detector has aligned
        div with ref, as calibration would, so that early answers the detuning and not a timing offset. The
        behavioural pulse acts half its width after dly, where the transistor pulser's latency is in the map."""
        period = 1 / self.target
        phase = self.lock_phase(T_REF / self.divide / (1 + detune))
        wanted = self.refbuf_delay + phase * period - width / 2
        wanted += period * round((delays.delay(PRESET_DCODE) - wanted) / period)
        code, _ = delays.code_for(wanted)
        return code

    def settle_deck(self, points, dcode, start, t_switch, t_flip, tstop, width, detune, step=None):
        centre, cos1, cos2, sin1, sin2 = self.pull["coefficients"]
        values = dict(VDD=self.vdd, VCC=self.vcc, START=f"{START:.6e}", HIGH=f"{T_REF / 2 - EDGE:.6e}",
                      T_REF=f"{T_REF:.6e}", DCODE=" ".join(spice.tie(bit) for bit in spice.bits(dcode, 10)),
                      T_SWITCH=f"{t_switch:.6e}", T_SWITCH_END=f"{t_switch + 100e-12:.6e}", FREQ=f"{self.target:.6e}",
                      WIDTH=width, CENTRE=f"{centre:.4e}", COS1=f"{cos1:.4e}", COS2=f"{cos2:.4e}",
                      SIN1=f"{sin1:.4e}", SIN2=f"{sin2:.4e}", DETUNE=detune, T_DETUNE=f"{t_switch + 0.05e-6:.6e}",
                      T_FLIP=f"{t_flip:.6e}", DIVIDE=self.divide, VCTRL=f"{start:.6f}", TH=f"{self.divide * 0.9:.6f}",
                      TSTOP=f"{tstop:.6e}", STEP=f"{step or largest_step(F_REF):.4e}", STEER_AT=f"{START - 1e-9:.4e}")
        body = spice.fill(SETTLE_DECK.read_text(), values)
        return self.sim.deck("* loop bench settling run", body, parents=False, 
                             behavioural=BEHAVIOURAL.read_text().replace("@FIT@", self.steering_fit(points)))

    def settling_run(self, vctrl, points, delays, fallback_cycles=60, inject_cycles=50, detune=1.5e-3):
        """Acquisition through the transistor pump from a frequency and phase error with injection off, then
        injection and tracking on, with a known detuning of each sign in turn, against which tracking must
        move vint the right way."""
        width = 30e-12
        slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        start = vctrl - 0.002 * self.target / slope

        # a short probe of the same deck gives the delay line's delay as this deck loads ref and dly
        code = self.settle_code(delays, 0.0, width)
        end = START + 1.5 * T_REF
        folder, _ = self.sim.run("settle_probe", self.settle_deck(points, code, start, 1.0, 1.0, end, width, detune))
        time, data = self.sim.table(folder)
        edge = START + T_REF
        ref = measure.crossings(time, data[:, 0], self.vdd / 2)
        dly = measure.crossings(time, data[:, 7], self.vdd / 2)
        if not np.any(ref > edge) or not np.any(dly > edge):
            raise SimulationFailed("settle_probe: no ref or dly edge after the second reference edge")
        delay = float(dly[dly > edge][0] - edge)
        self.refbuf_delay = float(ref[ref > edge][0] - edge)
        self.figures["settle_probe_error_ps"] = (delay - delays.delay(code)) * 1e12
        delays = DelayFit(delay - (code & 7) * delays.fine_step, delays.coarse_step, delays.fine_step, code >> 3)
        dcode = self.settle_code(delays, 0.0, width)
        self.figures["settle_dcode"] = dcode

        t_switch = START + fallback_cycles * T_REF
        t_flip = t_switch + inject_cycles // 2 * T_REF
        tstop = t_switch + inject_cycles * T_REF
        deck = self.settle_deck(points, dcode, start, t_switch, t_flip, tstop, width, detune)
        try:
            folder, log = self.sim.run("settle", deck)
        except SimulationFailed:
            # the npn13G2 thermal node can diverge on the 160 ps step when injection comes on; one rerun at a
            # quarter of the step, counted in the bench's CPU like any other run
            if "received NaN" not in (self.sim.folder / "settle" / "run.log").read_text(errors="replace"):
                raise
            self.figures["settle_reruns"] = 1
            deck = self.settle_deck(points, dcode, start, t_switch, t_flip, tstop, width, detune, step=largest_step(F_REF) / 4)
            folder, log = self.sim.run("settle_fine", deck)
        self.check_preset("settle", log, start)
        self.kick = start - printed(log, "vctrl_start")
        # the stand-in tail load must give vtoi the steering that the ring deck gave at the same vctrl
        steer_fit = np.interp(start, *zip(*sorted((point[0], point[3] - point[2]) for point in points)))
        self.figures["settle_steer_error_mv"] = (printed(log, "steer_start") - steer_fit) * 1e3
        time, data = self.sim.table(folder)
        ref = measure.crossings(time, data[:, 0], self.vdd / 2)
        div = measure.crossings(time, data[:, 1], self.vdd / 2)
        ref = ref[ref > START + T_REF]

        # gain of the behavioural ring through the transistor vtoi, against the ring deck's, over the acquisition
        acquiring = (time > START) & (time < t_switch)
        samples = np.arange(START, t_switch - T_REF, T_REF)
        phase = np.interp(samples, time, data[:, 4])
        control = np.interp(samples + T_REF / 2, time, data[:, 3])
        frequency = np.diff(np.append(phase, np.interp(samples[-1] + T_REF, time, data[:, 4]))) / T_REF
        if np.ptp(data[acquiring, 3]) > 2e-3:
            self.figures["settle_k_per_v"] = float(np.polyfit(control, frequency, 1)[0]) / self.target
        self.figures["settle_vctrl_span_mv"] = float(np.ptp(data[acquiring, 3])) * 1e3

        # acquisition through the transistor pump, injection off
        acquired = ref[(ref > t_switch - 32 * T_REF) & (ref < t_switch - T_REF)]
        lags = measure.lag(div, acquired)
        self.figures["settle_fallback_offset_ps"] = float(np.max(np.abs(lags))) * 1e12
        window = np.abs(measure.lag(div, ref[ref < t_switch - T_REF])) < 150e-12
        unlocked = np.flatnonzero(~window)
        self.figures["settle_fallback_lock_us"] = float(ref[min(unlocked[-1] + 1, ref.size - 1)] if unlocked.size else ref[0]) * 1e6
        fallback_locked = bool(np.all(np.abs(lags) < 150e-12))

        # injection and tracking: a positive detuning puts the ring early, so tracking must pull vint lower than
        # under the same detuning of the other sign; the difference leaves out what leaks from vint either way
        slopes = []
        for half, (begin, end) in zip(("fast", "slow"), ((t_flip - 0.12e-6, t_flip), (tstop - 0.12e-6, tstop))):
            inside = (time > begin) & (time < end)
            slopes.append(np.polyfit(time[inside], data[inside, 2], 1)[0] * T_REF * 1e6)
            # early as the detector held it through each reference cycle of the window
            samples = ref[(ref > begin) & (ref < end - T_REF)] + T_REF / 2
            self.figures[f"settle_early_share_{half}"] = float(np.mean(np.interp(samples, time, data[:, 6]) > self.vdd / 2))
        self.figures["settle_vint_uv_per_cycle_fast"] = slopes[0]
        self.figures["settle_vint_uv_per_cycle_slow"] = slopes[1]
        self.figures["settle_tracking_uv_per_cycle"] = (slopes[1] - slopes[0]) / 2
        tracking_right = slopes[0] < slopes[1]
        self.figures["settle_locked"] = int(fallback_locked and tracking_right)


def run_loop(bench, band=None, settle=True):
    if band is None:
        band = bench.search_band()
    bench.figures["band"] = band
    codes = Codes(band=band, dcode=PRESET_DCODE, divide=bench.divide)
    vctrl, points = bench.trim_vctrl(band, LOCK_RANGE_SHARE * LOCK_RANGE)
    bench.figures["vctrl_trim_v"] = vctrl
    delays = bench.fit_delay_line()

    vctrl, points, target = bench.trim_to_pull_centre(band, vctrl, points)
    bench.figures["vctrl_trim_v"] = vctrl

    # the settling run goes first, so that its figures stand even when a whole-deck run stops
    if settle:
        # half the locking range that the pull map measured: it moves div by about a twelfth of a ring period
        # either way, well past the early flop's offset of some 18 ps, and stays inside the range at every corner
        bench.settling_run(vctrl, points, delays, detune=0.5 * bench.figures["pull_range_pct"] / 100)

    # the whole deck runs off the ring deck's trim, so the free run trims it again with the ring deck's gain,
    # and it is run again with the dcode that puts div on ref, because the ten cycles must share its codes
    dcode = codes.dcode
    for attempt in range(FREE_RUNS):
        free = bench.free_run(codes.replace(dcode=dcode), vctrl, f"free{attempt}" if attempt else "free")
        error = math.log(bench.figures["free_ghz"] * 1e9 / target)
        if not attempt:
            bench.figures["whole_deck_offset_pct"] = math.expm1(error) * 100
        trimmed = abs(error) <= LOCK_RANGE_SHARE * LOCK_RANGE
        ideal, first = bench.plan(free, delays, dcode, None if trimmed else 1 / target)
        aligned = abs(bench.figures["div_offset_planned_ps"]) <= ALIGNMENT * 1e12
        if (trimmed and aligned) or attempt == FREE_RUNS - 1:
            break
        if not trimmed:
            vctrl = bench.figures["free_vctrl_v"] - error / bench.figures["ring_k_per_v"]
            bench.figures["vctrl_trim_v"] = vctrl
        dcode = ideal
    log, time, data, tstop, first_edge = bench.ten_cycles(codes.replace(dcode=dcode), vctrl, first)
    bench.judge(log, time, data, tstop, first_edge)
    bench.model_agreement(time, data, first_edge, free[3], vctrl)
    if settle:
        # the two runs stand for one settling run on transistors, so lock needs both
        bench.figures["locked"] = int(bench.figures["locked"] and bench.figures["settle_locked"])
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
    bench = LoopBench(spice.Simulator.from_environment(), args.divide)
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
