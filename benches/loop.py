#!/usr/bin/env python3
import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

# the benches folder goes off the path, because benches/model.py would hide the model package
BENCHES = Path(__file__).resolve().parent
sys.path[:] = [str(BENCHES.parent)] + [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
from model import measure, ratings, spice
from model.fits import shared_pump_fit
from model.measure import MeasureError
from model.blocks import (LOCK_RANGE, LOCK_RANGE_SHARE, PRESET_DCODE, SPINE_LOAD, START, DelayFit, RingBench,
                          filter_preset, largest_step, rated_devices, reference_points, reference_pwl)
from model.spice import EDGE, F_REF, T_REF, Codes, Session, SimulationFailed, printed
from model.store import FitStore

PHASE_STEP = 20e-12
TEN_CYCLES = 10
# the ring may still move this much in the cycle before the step
PRE_STEP_DRIFT = 1e-12
# a cycle whose ring moves less than this against the one before counts as settled for the spur
SETTLED_MOVE = 1e-12

# the whole deck has no operating point that Newton finds (doc/notes/loop-operating-point.md), so it
# starts from zero with vdd ramping fast, so that the filter keeps its preset; the bias cell, the ring's
# tail lines and the divider settle over 25 to 40 ns, and the run stops from FREE_FIRST on after each div
# edge until two div periods in a row differ by FREE_DRIFT at most
FREE_FIRST = 30e-9
FREE_LAST = 64e-9
FREE_DRIFT = 3e-5
# The logic leaves out one injection in 16 at a pseudo-random edge. The bench's wrapper puts the first one
# on edge 13, the last edge of the pull-in cycles and ten cycles, which the run stops before, so the run holds
# the cycles between two gates of the product.
FIRST_GATE = 13
MAX_PULL_IN = FIRST_GATE - TEN_CYCLES
# the early flop reads early once div leads ref by this much at its inputs (18.5 ps at typical, 17.5 ps at
# slow in the settling runs of doc/notes/loop-settling-run.md), where calibration leaves the loop
EARLY_LEAD = 18e-12
# the settling run's dcode walk: cycles after the first move and after each later one, the most that the first and
# the later moves shift the injection in ring periods, and how near div must come to EARLY_LEAD ahead of ref (the
# fine step is 1.3 ps, and the line's delay reads some 2 ps apart from cycle to cycle on the 160 ps step)
WALK_WAIT = 6
WALK_CYCLES = 3
WALK_FIRST = 0.2
WALK_REACH = 0.1
WALK_TOLERANCE = 3e-12
# the ring holds still at the injection once its phase there moves by less than this, in ring periods, a cycle
WALK_STILL = 0.03
# width of the settling run's behavioural injection pulse
PULSE_WIDTH = 30e-12
# the first reference edge comes at least this long after the stop, so that the source's change is no step
REFERENCE_LEAD = 0.3e-9

SETTLE_DECK = BENCHES / "loop" / "settle.sp"
BEHAVIOURAL = BENCHES / "loop" / "behavioural.sp"
WHOLE_DECK = BENCHES / "loop" / "whole.sp"


def pull_in_cycles(alpha, error=5e-12, drift=0.5e-12):
    """Reference cycles before the step for a start error to fall below the given drift a cycle, at the
    share alpha of the error removed each cycle; two at least, six at most."""
    share = min(max(alpha, 0.05), 1.0)
    if share * error <= drift or share >= 1.0:
        return 2
    cycles = math.ceil(math.log(drift / (share * error)) / math.log(1 - share))
    return min(max(cycles, 2), 6)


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
    settled = abs(drift) < PRE_STEP_DRIFT
    toward = moves[0] * step > 0 and 0.5 * abs(step) < np.mean(moves[-2:]) * np.sign(step) < 1.5 * abs(step)
    return bool(counted and settled and toward)



def settle_pull(coefficients):
    """The pull map's centre and first harmonic, for the settling run's behavioural ring. With the second
    harmonic the map's rising side spans most of a cycle and its falling side is steep, so a ring switched
    from fallback, where the detector leaves div some 95 ps behind ref at typical, fell to the lock point a
    ring period later than the plan, and early read late under both detunings."""
    centre, cos1, _, sin1, _ = (float(value) for value in coefficients)
    return np.array([centre, cos1, 0.0, sin1, 0.0])


def wrapped(cycles):
    """A phase difference in cycles, taken into -0.5 to 0.5."""
    return (cycles + 0.5) % 1.0 - 0.5


def settle_detune(coefficients):
    """Detuning of the settling run's behavioural ring: half of what its pull (centre and first harmonic) can
    take up on the narrower side of zero, so that both signs lock and each moves div by about a twelfth of a ring
    period. Half the two-harmonic map's range took the slow corner's ring outside its first harmonic's reach."""
    centre, cos1, _, sin1, _ = settle_pull(coefficients)
    reach = math.hypot(cos1, sin1) - abs(centre)
    if reach <= 0:
        raise SimulationFailed(f"settle: the pull's centre {centre * 1e12:.1f} ps lies outside its first harmonic")
    return 0.5 * reach / T_REF


def settle_controls(dcode, **levels):
    """Levels of the settling run's control sources: the ten dcode bits, and any of inj_en, hold and track."""
    return {f"dc{bit}": value for bit, value in enumerate(spice.bits(dcode, 10))} | levels


def control_alters(vdd, levels):
    """ngspice commands that set the settling run's control sources to the given levels."""
    return [f"alter vs_{name} dc = {value * vdd:.4g}" for name, value in levels.items()]


def free_drift(div):
    """Relative change between the last two div periods, each the mean of exactly N ring periods, so that the
    ring's modulation by the divider's own cycle drops out."""
    if div.size < 3:
        return math.inf
    periods = np.diff(div[-3:])
    return periods[1] / periods[0] - 1


def spur_window(moves, injections, step_at, stop, settled_before):
    """Time window for the spur: from the first cycle after the step from which the ring moves less than
    SETTLED_MOVE a cycle, when two reference periods or more remain, else the pull-in cycles before the step when
    the ring had settled there, else the last two cycles. Also gives the window's first cycle, counted from
    the first injection."""
    steps = np.abs(np.diff(moves))
    moving = np.flatnonzero(steps >= SETTLED_MOVE)
    first = step_at + (int(moving[-1]) + 2 if moving.size else 1)
    if first < injections.size and stop - injections[first] >= 2 * (injections[-1] - injections[-2]):
        return (injections[first], stop), first
    if settled_before and step_at >= 3:
        return (injections[1], injections[step_at]), 1
    return (injections[-2], stop), injections.size - 2


def plan_start(ring, div, lock_phase, refbuf_delay, delays, dcode, stop, divide, lead=0.0):
    """First reference edge and dcode for a ring whose free edges are known up to stop. The buffered reference
    edge lands lead after a div edge, as calibration leaves early balanced, and the injection lands at lock_phase of a
    ring period after a ring edge. Ring edges repeat with the div period, because the divider's own cycle
    modulates the ring, so the edges of the last whole div cycle foretell those to come. The fine residue of
    the code moves the reference edge."""
    div_period = div[-1] - div[-2]
    period = div_period / divide
    earliest = stop + REFERENCE_LEAD + refbuf_delay - lead
    cycles = math.ceil((earliest - div[-1]) / div_period)
    target_div = div[-1] + cycles * div_period
    first = target_div + lead - refbuf_delay
    last = ring[(ring >= div[-2]) & (ring < div[-1])]
    if last.size < divide // 2:
        raise SimulationFailed(f"whole: {last.size} ring edges in the last div cycle")
    coming = np.concatenate([last + (cycles + shift) * div_period for shift in (0, 1, 2)])
    landing = coming + lock_phase * period
    wanted = landing[np.argmin(np.abs(landing - first - delays.delay(dcode)))]
    code, residue = delays.code_for(wanted - first)
    return first + residue, code, residue


class LoopBench(RingBench):
    def __init__(self, sim, divide):
        super().__init__(sim, divide)
        self.reference_period = T_REF
        self.lock_cycles = 4
        self.devices = []
        self.refbuf_delay = 0.0
        # vctrl steps down while vdd ramps, through the pump, so the whole deck presets vctrl higher by the
        # step that the settling run saw
        self.kick = 0.0

    def trim_to_pull_centre(self, band, vctrl, points):
        """The ring's injection pull at the corner sets the trim, the lock spacing and the behavioural ring: the
        free ring is trimmed to N f_ref (1 + centre/T_ref), where the map's centre is cancelled."""
        fit = self.fit_pull_map(band, vctrl, points[-1][1])
        target = self.target * (1 + fit["centre"] / T_REF)
        if abs(target / points[-1][1] - 1) > LOCK_RANGE_SHARE * LOCK_RANGE:
            vctrl, points = self.trim_vctrl(band, LOCK_RANGE_SHARE * LOCK_RANGE, target, points)
        return vctrl, points, target

    # whole transistor deck from zero, for the full settling runs of loop_full.py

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

    def probe_delay(self, delays, code=PRESET_DCODE):
        """refbuf and the delay line at one code, loaded as the top level loads them (wire loads on ref and dly,
        the pulser's input gates), at the whole deck's largest step; the fit's steps then carry the delay to
        other codes. The fit's own deck and the settling run's coarse step both miss the whole deck's delay by
        some 30 to 40 ps."""
        ties = " ".join(spice.tie(bit) for bit in spice.bits(code, 10))
        edge = 12e-9
        lines = self.supplies(True) + [
            "xhi hi vdd 0 sg13g2_tiehi", "xlo lo vdd 0 sg13g2_tielo",
            reference_pwl(self.vdd, np.array([4e-9, edge])),
            "xrefbuf ref_in ref vdd 0 refbuf", "cwref ref 0 20f",
            f"xdcdl ref {ties} dly vdd 0 dcdl", "cwdly dly 0 10f",
            "xpulsein pulsein dly vdd 0 sg13g2_inv_2", "xpulsenext pulsenext pulsein vdd 0 sg13g2_inv_1",
            f".tran 0.5p {edge + 3e-9:.6e} 0 {largest_step(1.01 * self.target):.4e} uic",
            ".control", "run", "wrdata wave.txt v(ref) v(dly)", ".endc"]
        folder, _ = self.sim.run("delay_probe", self.sim.deck("* loop bench delay probe", "\n".join(lines), parents=False))
        time, data = self.sim.table(folder)
        ref = measure.crossings(time, data[:, 0], self.vdd / 2)
        dly = measure.crossings(time, data[:, 1], self.vdd / 2)
        if not np.any(ref > edge) or not np.any(dly > edge):
            raise SimulationFailed("delay_probe: no ref or dly edge after the second reference edge")
        self.refbuf_delay = float(ref[ref > edge][0] - edge)
        delay = float(dly[dly > edge][0] - edge)
        self.figures["delay_probe_ps"] = delay * 1e12
        self.figures["refbuf_delay_ps"] = self.refbuf_delay * 1e12
        return DelayFit(delay - (code & 7) * delays.fine_step, delays.coarse_step, delays.fine_step, code >> 3)

    # whole transistor deck: one run from zero, stopped once the ring runs steady and again at the end

    def logic_lines(self, dcode):
        """jamclk_ctrl in the bench's wrapper through Icarus, held in the run state until the first reference
        edge: the buffered reference clocks it, the detector's flags reach it through adc bridges, and dcode,
        hold, inj_en and track leave it through dac bridges into kit buffers. The sources of dcode_preset are
        set between stop and resume."""
        outputs = ([f"lb{bit}" for bit in range(4, -1, -1)] + [f"ln{bit}" for bit in range(5, -1, -1)]
                   + [f"ldc{bit}" for bit in range(9, -1, -1)] + ["len", "lpreset", "lhold", "linj_en", "ltrack"])
        driven = [f"dc{bit}" for bit in range(9, -1, -1)] + ["hold", "inj_en", "track"]
        inputs = ["xdut.ref", "div4", "early", "inwin", "vlo", "vhi"] + [f"preset{bit}" for bit in range(9, -1, -1)]
        lines = [f"vpreset{bit} preset{bit} 0 dc {((dcode >> bit) & 1) * self.vdd:.4g}" for bit in range(10)]
        bridged = " ".join("d" + name.replace(".", "_") for name in inputs)
        lines += [
            f"alogicin [{' '.join(inputs)}] [{bridged}] logicin",
            f".model logicin adc_bridge in_low={self.vdd / 2:.4g} in_high={self.vdd / 2:.4g} rise_delay=1e-12 "
            "fall_delay=1e-12",
            f"actrl [{bridged}] [{' '.join(outputs)}] controller",
            # outputs leave d_cosim 1 ns after their Icarus event, because with a shorter delay the shim runs
            # ahead of ngspice's time on a rejected step; the logic changes them while ref is low
            '.model controller d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=1e-9',
            f"alogicout [{' '.join('l' + name for name in driven)}] [{' '.join('a' + name for name in driven)}] logicout",
            f".model logicout dac_bridge out_low=0 out_high={self.vdd:.4g} out_undef={self.vdd / 2:.4g} "
            "t_rise=50e-12 t_fall=50e-12",
        ]
        for name in driven:
            lines += [f"r_{name} a{name} g{name} 1k", f"x_{name} {name} g{name} vdd 0 sg13g2_buf_1"]
        return lines

    def compile_logic(self, folder, band, first_gate):
        """Icarus build of the wrapper and the RTL into the run folder, for d_cosim."""
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "loop_params.svh").write_text(f"localparam int BAND = {band};\nlocalparam int DIVIDE = {self.divide};\n"
                                                f"`define LOOP_FIRST_GATE {first_gate}\n")
        sources = sorted((spice.ROOT / "rtl").glob("*.sv")) + [BENCHES / "loop" / "ctrl_run.sv"]
        result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "loop_ctrl", "-o", str(folder / "ctrl.vvp")]
                                + [str(path) for path in sources], capture_output=True, text=True)
        if result.returncode:
            raise SimulationFailed(f"iverilog: {result.stderr.strip()[-400:]}")

    def whole_deck(self, codes, vctrl, tstop, nodes):
        values = dict(VDD=self.vdd, VCC=self.vcc, BAND=" ".join(spice.tie(bit) for bit in spice.bits(codes.band, 5)),
                      DIVIDE=" ".join(spice.tie(bit) for bit in spice.bits(codes.divide, 6)),
                      REFERENCE=f"0 0 {tstop + 1e-9:.6e} 0",
                      LOGIC="\n".join(self.logic_lines(codes.dcode)), SPINE_LOAD=SPINE_LOAD.strip(),
                      INITIAL=filter_preset("xdut.", vctrl + self.kick, vctrl),
                      SAVE="\n".join(spice.save_lines(nodes)), TSTOP=f"{tstop:.6e}",
                      STEP=f"{largest_step(1.01 * self.target):.4e}")
        return self.sim.deck("* loop bench whole deck", spice.fill(WHOLE_DECK.read_text(), values))

    def whole_run(self, codes, vctrl, delays):
        """The free window and the ten cycles in one run. The run stops every few nanoseconds until the ring's
        period holds steady, the bench then sets the reference period, the first edge and dcode from the ring's
        period and phase, and the run goes on through the pull-in cycles, the 20 ps step and ten cycles."""
        # the first gated cycle of the logic falls past the run's last reference edge (see FIRST_GATE)
        self.compile_logic(self.sim.folder / "whole", codes.band, FIRST_GATE)
        # room for the longest start, six pull-in cycles and a reference 1 % slow
        bound = FREE_LAST + T_REF + REFERENCE_LEAD + 2 * T_REF + (6 + TEN_CYCLES + 1) * T_REF * 1.01
        self.devices = rated_devices(self.sim, self.whole_deck(codes, vctrl, bound, []))
        nodes = {f"v({node})" for node in ratings.nodes(self.devices)}
        nodes |= {"v(xdut.ref)", "v(div)", "v(xdut.ringp)", "v(xdut.ringn)", "v(xdut.dly)", "v(clkp_far)",
                  "v(clkn_far)", "v(xdut.vint)", "v(xdut.vctrl)", "v(early)", "i(vdd)", "i(vcc)"}
        deck = self.whole_deck(codes, vctrl, bound, sorted(nodes))

        session = Session(self.sim, "whole", deck)
        try:
            stop = FREE_FIRST
            session.send("set noaskquit", f"stop when time = {stop:.6e}", "run")
            while True:
                session.send("wrdata free.txt v(div) v(xdut.ringp,xdut.ringn) v(xdut.vctrl)")
                time, data = self.sim.table(session.folder, "free.txt")
                div = measure.crossings(time, data[:, 0], self.vdd / 2)
                drift = free_drift(div)
                if abs(drift) <= FREE_DRIFT or stop >= FREE_LAST:
                    break
                # on to just past the next div edge
                stop = max((div[-1] if div.size else stop) + T_REF + 0.5e-9, stop + 1e-9)
                session.send(f"stop when time = {stop:.6e}", "resume")
            self.figures["free_stop_ns"] = stop * 1e9
            self.figures["free_drift"] = drift
            first, code, edges, tstop = self.plan_run(time, data, delays, codes.dcode, stop)
            reference = reference_points(self.vdd, edges, self.reference_period)
            points = " ".join(f"{time:.6e} {volts:.4g}" for time, volts in reference)
            session.send(*[f"alter vpreset{bit} dc = {((code >> bit) & 1) * self.vdd:.4g}" for bit in range(10)],
                         f"alter @vref[pwl] = [ {points} ]", f"stop when time = {tstop:.6e}", "resume")
            start = max(0.0, tstop - 4 * self.reference_period)
            log = session.send(
                "wrdata wave.txt v(xdut.ref) v(div) v(xdut.ringp,xdut.ringn) v(xdut.dly) v(clkp_far,clkn_far) "
                "v(xdut.vint) v(early) v(xdut.vctrl)",
                "write whole.raw",
                "meas tran vctrl_start find v(xdut.vctrl) at=2e-9",
                f"meas tran vctrl_first_edge find v(xdut.vctrl) at={edges[0]:.6e}",
                "let clkd = v(clkp_far) - v(clkn_far)",
                f"meas tran idd avg i(vdd) from={start:.6e} to={tstop:.6e}",
                f"meas tran icc avg i(vcc) from={start:.6e} to={tstop:.6e}",
                f"meas tran clk_max max clkd from={start:.6e} to={tstop:.6e}",
                f"meas tran clk_min min clkd from={start:.6e} to={tstop:.6e}")
        finally:
            session.close()
        self.check_preset("whole", log, vctrl)
        self.figures["vctrl_start_v"] = printed(log, "vctrl_start")
        self.figures["vctrl_first_edge_v"] = printed(log, "vctrl_first_edge")
        time, data = self.sim.table(session.folder)
        self.sim.steps["whole"] = time.size
        raw_time, waves = spice.read_raw(session.folder / "whole.raw")
        (session.folder / "whole.raw").unlink()
        self.report_ratings(raw_time, waves, edges[0])
        return log, time, data, tstop, edges

    def plan_run(self, time, data, delays, dcode, stop):
        """Reference period, first edge, dcode and edges from the free window."""
        div = measure.crossings(time, data[:, 0], self.vdd / 2)
        ring = measure.crossings(time, data[:, 1], 0.0)
        div, ring = div[div < stop], ring[ring < stop]
        if div.size < 3:
            raise SimulationFailed(f"whole: {div.size} div edges before {stop * 1e9:.1f} ns")
        div_period = div[-1] - div[-2]
        period = div_period / self.divide
        self.figures["free_ghz"] = 1e-9 / period
        self.figures["whole_deck_offset_pct"] = (self.period / period - 1) * 100
        self.figures["free_vctrl_v"] = float(np.mean(data[(time > div[-2]) & (time < div[-1]), 2]))

        # The reference period is N free ring periods, so that each injection pulls by nothing on average. This
        # is where tracking leaves the product, since it takes its sign from the cycle after a gated one, and a
        # ring held at N f_ref (1 + centre/T_ref) instead is pulled back by the centre every period, a sawtooth
        # whose spur read -31.7 dBc at typical for a 5.9 ps centre (doc/notes/loop-one-run.md). The trim error
        # left is the drift of the div period while the ring ran free.
        self.reference_period = div_period
        self.figures["reference_mhz"] = 1e-6 / self.reference_period
        self.figures["trim_delta"] = abs(self.figures["free_drift"])
        phase = self.lock_phase(T_REF / self.divide)
        self.figures["alpha_lock"] = measure.alpha_at(self.pull["coefficients"], phase, period)
        # the map's alpha has read 1.02 at slow where the transistors' step read 0.58, so the run takes every
        # pull-in cycle that keeps the first gated edge past its end, and prints what the map's alpha asks for
        self.figures["lock_cycles_for_alpha"] = pull_in_cycles(self.figures["alpha_lock"])
        self.lock_cycles = MAX_PULL_IN
        self.figures["lock_cycles"] = self.lock_cycles

        first, code, residue = plan_start(ring, div, phase, self.refbuf_delay, delays, dcode, stop, self.divide,
                                          EARLY_LEAD)
        self.figures["dcode"] = code
        self.figures["dcode_residue_ps"] = residue * 1e12
        self.figures["dcdl_delay_planned_ps"] = delays.delay(code) * 1e12
        edges = first + self.reference_period * np.arange(self.lock_cycles + TEN_CYCLES + 1)
        edges[self.lock_cycles:] += PHASE_STEP
        return first, code, edges, edges[-1] - 0.4 * self.reference_period

    def judge(self, log, time, data, tstop, edges):
        ref = measure.crossings(time, data[:, 0], self.vdd / 2)
        div = measure.crossings(time, data[:, 1], self.vdd / 2)
        ring = measure.crossings(time, data[:, 2], 0.0)
        dly = measure.crossings(time, data[:, 3], self.vdd / 2)
        clock = measure.crossings(time, data[:, 4], 0.0)
        dly = dly[dly > edges[0]]
        step = self.lock_cycles
        if dly.size < step + TEN_CYCLES:
            raise SimulationFailed(f"whole: {dly.size} injections")
        self.figures["dcdl_delay_ps"] = (dly[0] - edges[0]) * 1e12
        before = np.searchsorted(ring, dly) - 1
        # the ring runs at N times the bench's reference, not at N f_ref
        period = self.reference_period / self.divide
        phases = ((dly[before >= 0] - ring[before[before >= 0]]) / period) % 1.0
        self.figures["injection_phase_first"] = phases[0]
        self.figures["injection_phase_locked"] = phases[min(step, phases.size) - 1]

        counts = cycle_counts(ring, dly, period)
        self.figures["ring_cycles_min"] = min(counts)
        self.figures["ring_cycles_max"] = max(counts)
        drift = corrections(ring, dly, step - 1, period, tstop)[0]
        moves = corrections(ring, dly, step, period, tstop)
        self.figures["pre_step_drift_ps"] = drift * 1e12
        self.figures["first_correction_ps"] = moves[0] * 1e12
        self.figures["settled_correction_ps"] = float(np.mean(moves[-2:])) * 1e12
        self.figures["alpha_step"] = moves[0] / PHASE_STEP
        self.figures["locked"] = int(locked(counts, moves, self.divide, PHASE_STEP, drift))

        # the spur over the cycles after the step in which the ring no longer moves, or else over the pull-in
        # cycles before it; a ring off N f_ref has no reference spur to speak of, and the row then fails
        # the last cycle ends at the stop, part of the way round the divider's modulation, so its move is left out
        window, settled_from = spur_window(moves[:-1], dly, step, tstop, abs(drift) < SETTLED_MOVE)
        self.figures["spur_settled_from_cycle"] = settled_from
        self.figures["spur_cycles"] = round((window[1] - window[0]) / self.reference_period, 2)
        settled = clock[(clock > window[0]) & (clock < window[1])]
        try:
            spur, offset = measure.reference_spur(settled, 1 / self.reference_period, self.divide / self.reference_period)
            self.figures["ref_spur_dbc"] = spur
            self.figures["ref_spur_offset_mhz"] = offset / 1e6
        except measure.MeasureError as error:
            print(f"whole: no reference spur: {error}", file=sys.stderr)
            self.figures["clock_ghz"] = 1e-9 / measure.mean_period(settled)

        # div against the buffered reference, and how often the early flop held early
        late = ref[ref > dly[-3] - self.reference_period]
        self.figures["static_offset_ps"] = float(np.mean(measure.lag(div, late[:2]))) * 1e12
        samples = ref[(ref > edges[0]) & (ref < tstop - self.reference_period / 2)] + self.reference_period / 2
        self.figures["early_share"] = float(np.mean(np.interp(samples, time, data[:, 6]) > self.vdd / 2))
        self.figures["vint_change_uv"] = float(np.interp(tstop, time, data[:, 5]) - np.interp(edges[0], time, data[:, 5])) * 1e6

        idd, icc = printed(log, "idd"), printed(log, "icc")
        self.figures["power_mw"] = (abs(idd) * self.vdd + abs(icc) * self.vcc) * 1e3
        self.figures["spine_swing_mv"] = (printed(log, "clk_max") - printed(log, "clk_min")) * 1e3

    def model_agreement(self, time, data, edges, vctrl, pump):
        """The loop model's answer to the same reference step, from this bench's own fits and pump fit, against
        the ten transistor cycles: how far div has followed the step at each reference edge, as an rms error in %
        of the step. Without a model that runs, no figure is printed and the row is not met."""
        step = self.lock_cycles
        try:
            from model.figures import response_error_pct
            from model.loopmodel import phase_step_response, step_moves
            ref = measure.crossings(time, data[:, 0], self.vdd / 2)
            div = measure.crossings(time, data[:, 1], self.vdd / 2)
            ref = ref[ref > edges[0]][:step + TEN_CYCLES]
            transistor = step_moves(measure.lag(div, ref), step, PHASE_STEP)
            fits = {"ring_hz": self.figures["free_ghz"] * 1e9, "k_per_v": self.figures["ring_k_per_v"],
                    "vctrl_v": vctrl, "pull": list(self.pull["coefficients"]),
                    "delay_s": self.figures["dcdl_delay_ps"] * 1e-12, "vdd": self.vdd, "pump": pump,
                    "alpha": self.figures["alpha_lock"]}
            folder = self.sim.folder / "model"
            folder.mkdir(parents=True, exist_ok=True)
            offsets = phase_step_response(fits, divide=self.divide, step=PHASE_STEP, step_at=step,
                                          cycles=TEN_CYCLES, first=edges[0], folder=folder,
                                          reference_period=self.reference_period)
            model = step_moves(offsets, step, PHASE_STEP)[:transistor.size]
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

    def steering_pairs(self, points):
        """The steering voltage and the ring frequency from the trim runs, extended linearly, as the behavioural
        ring's pwl takes them."""
        pairs = sorted({round(tcc - tsw, 6): frequency for _, frequency, tsw, tcc in points}.items())
        if len(pairs) < 2:
            raise SimulationFailed("steering fit: fewer than two distinct points")
        steer, frequency = [pair[0] for pair in pairs], [pair[1] for pair in pairs]
        slope = (frequency[-1] - frequency[0]) / (steer[-1] - steer[0])
        span = steer[-1] - steer[0]
        steer = [steer[0] - 2 * span] + steer + [steer[-1] + 2 * span]
        frequency = [frequency[0] - 2 * span * slope] + frequency + [frequency[-1] + 2 * span * slope]
        return [float(f"{x:.6g}") for x in steer], [float(f"{y:.8g}") for y in frequency]

    def steering_fit(self, points):
        return ", ".join(f"{x:.6g}, {y:.8g}" for x, y in zip(*self.steering_pairs(points)))

    def settle_deck(self, points, start, tstop, step):
        centre, cos1, cos2, sin1, sin2 = settle_pull(self.pull["coefficients"])
        controls = []
        for name, value in settle_controls(PRESET_DCODE, inj_en=0, hold=0, track=0).items():
            controls += [f"vs_{name} s_{name} 0 dc {value * self.vdd:.4g}", f"rs_{name} s_{name} g_{name} 1k",
                         f"xs_{name} {name} g_{name} vdd 0 sg13g2_buf_1"]
        values = dict(VDD=self.vdd, VCC=self.vcc, START=f"{START:.6e}", HIGH=f"{T_REF / 2 - EDGE:.6e}",
                      T_REF=f"{T_REF:.6e}", CONTROLS="\n".join(controls), FREQ=f"{self.target:.6e}",
                      WIDTH=PULSE_WIDTH, CENTRE=f"{centre:.4e}", COS1=f"{cos1:.4e}", COS2=f"{cos2:.4e}",
                      SIN1=f"{sin1:.4e}", SIN2=f"{sin2:.4e}", DIVIDE=self.divide, VCTRL=f"{start:.6f}", TH=f"{self.divide * 0.9:.6f}",
                      TSTOP=f"{tstop:.6e}", STEP=f"{step:.4e}")
        body = spice.fill(SETTLE_DECK.read_text(), values)
        return self.sim.deck("* loop bench settling run", body, parents=False,
                             behavioural=BEHAVIOURAL.read_text().replace("@FIT@", self.steering_fit(points)))

    def settle_state(self, session, stop):
        """At a stop of the settling run: div against the last buffered reference edge, the delay line's last delay
        from the reference source, the ring's phase half a pulse after each of the last two dly edges, and the
        behavioural ring's own frequency at the steering voltage of the last cycle."""
        session.send("wrdata walk.txt v(ref) v(div) v(th) v(dly) v(steer)")
        time, data = self.sim.table(session.folder, "walk.txt")
        ref = measure.crossings(time, data[:, 0], self.vdd / 2)
        div = measure.crossings(time, data[:, 1], self.vdd / 2)
        dly = measure.crossings(time, data[:, 3], self.vdd / 2)
        if ref.size < 3 or div.size < 3 or dly.size < 2:
            raise SimulationFailed(f"settle: no ref, div or dly edges before {stop * 1e9:.1f} ns")
        source = START + math.floor((dly[-1] - START) / T_REF) * T_REF
        phases = np.interp(dly[-2:] + PULSE_WIDTH / 2, time, data[:, 2]) % 1.0
        free = float(np.interp(np.mean(data[time > stop - T_REF, 4]), *self.steering))
        return float(measure.lag(div, ref[-1:])[0]), float(dly[-1] - source), phases, free

    def detune_command(self, free, detune):
        """Sets the behavioural ring's own detuning so that, running free at free, it runs detune away from
        N f_ref."""
        return f"alter vdetune dc = {self.target * (1 + detune) / free - 1:.6e}"

    def settle_move(self, session, delays, delay, move, stop, commands=()):
        """Moves the injection by move from the line's measured delay, and runs on to stop."""
        anchored = DelayFit(delay - (self.dcode & 7) * delays.fine_step, delays.coarse_step, delays.fine_step,
                            self.dcode >> 3)
        self.dcode, _ = anchored.code_for(delay + move)
        session.send(*commands, *control_alters(self.vdd, settle_controls(self.dcode)),
                     f"stop when time = {stop:.6e}", "resume")

    def settle_walk(self, session, delays, stop, t_track):
        """Calibration's dcode walk on the settling run's behavioural ring, with injection on and the pump on hold,
        so that div comes to rest EARLY_LEAD ahead of ref, where the early flop decides. The first move puts the
        injection where the map's lock phase foretells that div will rest, moved toward the target by at most
        WALK_FIRST of a ring period. The ring then runs WALK_WAIT cycles while vctrl relaxes onto vint (1.5 mV at
        typical once hold is on), and from then on each stop sets the behavioural ring's own detuning so that it runs at
        N f_ref at the steering voltage that vtoi gives. The behavioural pulse pulls by up to half as much again as the map, and later
        than it, so later moves take the measured lag, each only once the ring's phase at the injection holds
        still, and each by at most WALK_REACH of a ring period, so that a ring resting near the end of its locking
        range does not slip."""
        period = 1 / self.target
        lock = measure.lock_phase(settle_pull(self.pull["coefficients"]), 0.0)
        if lock is None:
            raise SimulationFailed("settle: the pull map has no lock phase at zero detuning")
        lag, delay, phases, _ = self.settle_state(session, stop)
        foretold = wrapped(phases[-1] - lock) * period
        aim = min(max(-EARLY_LEAD - lag, -WALK_FIRST * period), WALK_FIRST * period)
        stop += WALK_WAIT * T_REF
        self.settle_move(session, delays, delay, aim - foretold, stop,
                         control_alters(self.vdd, {"inj_en": 1, "hold": 1}))
        steps = 1
        while stop < t_track - T_REF / 2:
            lag, delay, phases, free = self.settle_state(session, stop)
            error = -EARLY_LEAD - lag
            stop = min(stop + WALK_CYCLES * T_REF, t_track)
            held = self.detune_command(free, 0.0)
            if abs(wrapped(phases[-1] - phases[-2])) < WALK_STILL and abs(error) > WALK_TOLERANCE:
                steps += 1
                self.settle_move(session, delays, delay, min(max(error, -WALK_REACH * period), WALK_REACH * period),
                                 stop, [held])
            else:
                session.send(held, f"stop when time = {stop:.6e}", "resume")
        self.figures["settle_walk_steps"] = steps
        self.figures["settle_dcode"] = self.dcode

    def settling_run(self, vctrl, points, delays, detune, fallback_cycles=50, walk_cycles=24, half_cycles=20):
        """Acquisition through the transistor pump from a frequency and phase error with injection off; then
        injection on with the pump on hold while dcode walks div to the early flop's decision point; then
        tracking on, with a known detuning of each sign in turn, against which tracking must move vint the right
        way."""
        slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        start = vctrl - 0.002 * self.target / slope
        # every stop falls late in a reference cycle, once ref and dly are low
        t_switch = START + (fallback_cycles + 0.9) * T_REF
        t_track = t_switch + walk_cycles * T_REF
        t_flip = t_track + half_cycles * T_REF
        tstop = t_flip + half_cycles * T_REF
        step = largest_step(F_REF)
        try:
            log = self.settle_session("settle", points, start, delays, t_switch, t_track, t_flip, tstop, detune, step)
        except SimulationFailed:
            # the npn13G2 thermal node can diverge on the 160 ps step when injection comes on; one rerun at a
            # quarter of the step, counted in the bench's CPU like any other run
            if "received NaN" not in (self.sim.folder / "settle" / "run.log").read_text(errors="replace"):
                raise
            self.figures["settle_reruns"] = 1
            log = self.settle_session("settle_fine", points, start, delays, t_switch, t_track, t_flip, tstop, detune,
                                      step / 4)
        self.settle_figures(log, points, start, t_switch, t_track, t_flip, tstop)

    def settle_session(self, name, points, start, delays, t_switch, t_track, t_flip, tstop, detune, step):
        self.steering = self.steering_pairs(points)
        self.dcode = PRESET_DCODE
        session = Session(self.sim, name, self.settle_deck(points, start, tstop, step))
        try:
            session.send("set noaskquit", f"stop when time = {t_switch:.6e}", "run")
            self.settle_walk(session, delays, t_switch, t_track)
            # each half starts exactly its detuning away, the negative one first
            *_, free = self.settle_state(session, t_track)
            self.figures["settle_walk_free_ppm"] = (free / self.target - 1) * 1e6
            session.send(self.detune_command(free, -detune), *control_alters(self.vdd, {"hold": 0, "track": 1}),
                         f"stop when time = {t_flip:.6e}", "resume")
            *_, free = self.settle_state(session, t_flip)
            self.figures["settle_steer_ppm"] = (free / self.target - 1) * 1e6
            session.send(self.detune_command(free, detune), "resume")
            return session.send("wrdata wave.txt v(ref) v(div) v(vint) v(vctrl) v(th) v(steer) v(early) v(dly)",
                                "meas tran vctrl_start find v(vctrl) at=2e-9",
                                f"meas tran steer_start find v(steer) at={START - 1e-9:.4e}")
        finally:
            session.close()
            self.settle_folder = session.folder

    def settle_figures(self, log, points, start, t_switch, t_track, t_flip, tstop):
        self.check_preset("settle", log, start)
        self.kick = start - printed(log, "vctrl_start")
        # the stand-in tail load must give vtoi the steering that the ring deck gave at the same vctrl
        steer_fit = np.interp(start, *zip(*sorted((point[0], point[3] - point[2]) for point in points)))
        self.figures["settle_steer_error_mv"] = (printed(log, "steer_start") - steer_fit) * 1e3
        time, data = self.sim.table(self.settle_folder)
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
        acquired = ref[(ref > t_switch - 24 * T_REF) & (ref < t_switch - T_REF)]
        lags = measure.lag(div, acquired)
        self.figures["settle_fallback_offset_ps"] = float(np.max(np.abs(lags))) * 1e12
        window = np.abs(measure.lag(div, ref[ref < t_switch - T_REF])) < 150e-12
        unlocked = np.flatnonzero(~window)
        self.figures["settle_fallback_lock_us"] = float(ref[min(unlocked[-1] + 1, ref.size - 1)] if unlocked.size else ref[0]) * 1e6
        fallback_locked = bool(np.all(np.abs(lags) < 150e-12))
        walked = ref[(ref > t_track - 2 * T_REF) & (ref < t_track)]
        self.figures["settle_walked_lag_ps"] = float(np.mean(measure.lag(div, walked))) * 1e12

        # injection and tracking: a positive detuning puts the ring early, so early must read early more often
        # than under the negative one, and tracking must pull vint lower; the difference of the two slopes
        # leaves out what leaks from vint either way
        slopes, shares = [], []
        for half, end in (("slow", t_flip), ("fast", tstop)):
            inside = (time > end - 12 * T_REF) & (time < end)
            slopes.append(np.polyfit(time[inside], data[inside, 2], 1)[0] * T_REF * 1e6)
            # early as the detector held it through each reference cycle of the window
            samples = ref[(ref > end - 12 * T_REF) & (ref < end - T_REF)] + T_REF / 2
            shares.append(float(np.mean(np.interp(samples, time, data[:, 6]) > self.vdd / 2)))
            self.figures[f"settle_early_share_{half}"] = shares[-1]
            self.figures[f"settle_div_lag_{half}_ps"] = float(np.mean(measure.lag(div, samples - T_REF / 2))) * 1e12
        self.figures["settle_vint_uv_per_cycle_slow"] = slopes[0]
        self.figures["settle_vint_uv_per_cycle_fast"] = slopes[1]
        self.figures["settle_tracking_uv_per_cycle"] = (slopes[0] - slopes[1]) / 2
        tracking_right = slopes[1] < slopes[0] and shares[1] > shares[0]
        self.figures["settle_locked"] = int(fallback_locked and tracking_right)


def run_loop(bench, band=None, settle=True):
    # the band search, the trim, the pull map, the delay line and the pump fit are shared with the model and
    # polarity benches of the same signoff run (model/store.py)
    store = FitStore(bench.sim)
    if band is None:
        band, vctrl, points = bench.shared_operating_point(store, LOCK_RANGE_SHARE * LOCK_RANGE)
    else:
        vctrl, points = bench.trim_vctrl(band, LOCK_RANGE_SHARE * LOCK_RANGE)
        bench.fit_pull_map(band, vctrl, points[-1][1])
    bench.figures["band"] = band
    codes = Codes(band=band, dcode=PRESET_DCODE, divide=bench.divide)
    bench.figures["vctrl_trim_v"] = vctrl
    delays = bench.shared_delay_line(store)

    # the settling run goes first, so that its figures stand even when the whole deck stops
    if settle:
        bench.settling_run(vctrl, points, delays, detune=settle_detune(bench.pull["coefficients"]))

    delays = bench.probe_delay(delays)
    log, time, data, tstop, edges = bench.whole_run(codes, vctrl, delays)
    bench.judge(log, time, data, tstop, edges)
    try:
        pump = shared_pump_fit(bench.sim, store, bench.figures)
    except (SimulationFailed, MeasureError) as failure:
        print(f"pump fit: {failure}", file=sys.stderr)
    else:
        bench.model_agreement(time, data, edges, vctrl, pump)
    if settle:
        # the two runs stand for one settling run on transistors, so lock needs both
        bench.figures["locked"] = int(bench.figures["locked"] and bench.figures["settle_locked"])
    bench.figures |= store.figures()
    steps = bench.sim.steps.get("whole", 0)
    bench.figures["whole_steps"] = steps
    if steps:
        bench.figures["cpu_ms_per_step"] = bench.sim.cpu["whole"] / steps * 1e3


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
