import math

import numpy as np

from model import measure
from model.blocks import LOCK_RANGE, LOCK_RANGE_SHARE, START, RingBench, reference_pwl
from model.spice import EDGE, F_REF, T_REF, SimulationFailed
from model.store import FitStore

ANCHORS = (0, 8, 16, 24, 31)
TARGETS = (2.0e9, 4.0e9)
K_SPAN = 0.08
# the ring deck starts from its operating point, and its ring starts in a mode of about twice its frequency
# that it leaves after two to four of its own cycles (3 ns in band 0 at slow); only the edges after that
# are timed
SETTLE = 1e-9
START_CYCLES = 5
WINDOW_CYCLES = 9
# bound of the largest step over the expected frequency; a ring that comes out faster is run again
STEP_MARGIN = 1.15
# the first anchor runs before any frequency is known: band 0 lies near 1.0, 1.45 and 2.2 GHz at slow,
# typical and fast
FIRST_GUESS = 2.6e9
FIRST_LOWEST = 0.9e9

# the loop bench's divide, whose band, trim and pull map the model bench shares
SHARED_DIVIDE = 32

# filter as drawn in ip/filter.sp
FILTER = {"r": 5e3, "c1": 160e-12, "c2": 6.4e-12}


def log_interpolate(codes, frequencies, code):
    """Frequency at a band code, straight between anchor bands on a log axis."""
    return float(np.exp(np.interp(code, codes, np.log(frequencies))))


def nearest_band(codes, frequencies, target):
    """The band whose interpolated frequency at the anchors' vctrl lies nearest the target on a log axis."""
    bands = np.arange(codes[0], codes[-1] + 1)
    spread = np.abs(np.log([log_interpolate(codes, frequencies, band) / target for band in bands]))
    return int(bands[np.argmin(spread)])


def target_tag(target):
    return f"{target / 1e9:.0f}g"


class BlockFits:
    """The block fits of the loop model at one corner, on the transistor cells through the signoff header."""

    def __init__(self, sim, store=None):
        self.sim = sim
        self.store = store or FitStore(sim)
        self.bench = RingBench(sim, 32)
        self.figures = {}
        self.from_zero = False

    # ring

    def ring_run(self, band, vctrl, guess, name, lowest=None):
        """Open-loop ring frequency at 50 steps a cycle of STEP_MARGIN times the guess, over WINDOW_CYCLES
        settled cycles of the lowest frequency expected; a run whose ring came out faster is made again with a
        finer step, one too short to settle again for longer, and a run without an operating point starts
        from zero."""
        bound = STEP_MARGIN * guess
        lowest = lowest or guess / STEP_MARGIN
        window = (START_CYCLES + WINDOW_CYCLES) / lowest
        for attempt in range(3):
            step = 1 / (50 * bound)
            folder = None
            # once the deck has found no operating point, the later runs start from zero straight away
            if not self.from_zero:
                try:
                    folder, settle = self.bench.ring_deck(name, band, vctrl, SETTLE + window, step), SETTLE
                except SimulationFailed:
                    self.from_zero = True
            if folder is None:
                settle = START + SETTLE
                folder = self.bench.ring_deck(name + "_zero", band, vctrl, settle + window, step, from_zero=True)
            time, data = self.sim.table(folder)
            edges = measure.crossings(time, data[:, 0], 0.0)
            try:
                edges = measure.settled_edges(edges[edges > settle])
            except measure.MeasureError as error:
                if attempt == 2:
                    raise SimulationFailed(f"{name}: {error}") from None
                window *= 2
                name += "_long"
                continue
            frequency = 1 / measure.mean_period(edges)
            if frequency <= bound:
                return frequency
            bound = 1.1 * frequency
            name += "_fine"
        raise SimulationFailed(f"{name}: the ring ran faster than each step bound")

    def ring(self):
        vmid = self.sim.vdd / 2
        frequencies = []
        for band in ANCHORS:
            if not frequencies:
                found = self.ring_run(band, vmid, FIRST_GUESS / STEP_MARGIN, f"band{band}", FIRST_LOWEST)
            else:
                # the next anchor's ratio is below the last one's, because the bands' steps shrink upward
                ratio = frequencies[-1] / frequencies[-2] if len(frequencies) >= 2 else 1.6
                guess = frequencies[-1] * ratio ** ((band - previous) / 8)
                found = self.ring_run(band, vmid, guess, f"band{band}")
            frequencies.append(found)
            previous = band
            self.figures[f"fit_band{band}_ghz"] = found / 1e9
        points = {}
        for target in TARGETS:
            band = nearest_band(ANCHORS, frequencies, target)
            guess = log_interpolate(ANCHORS, frequencies, band)
            tag = target_tag(target)
            # both runs of a pair take one step, so that the step's own small effect on the frequency cancels in k
            high_guess = guess * math.exp(1.3 * K_SPAN)
            low = self.ring_run(band, vmid - K_SPAN, high_guess, f"k{tag}_low", guess * math.exp(-1.5 * K_SPAN))
            high = self.ring_run(band, vmid + K_SPAN, high_guess, f"k{tag}_high", guess)
            k = math.log(high / low) / (2 * K_SPAN)
            middle = math.sqrt(low * high)
            vctrl = vmid + math.log(target / middle) / k
            points[target] = {"band": band, "vctrl_v": vctrl, "k_per_v": k, "f_mid_hz": middle}
            self.figures[f"fit_band_{tag}"] = band
            self.figures[f"fit_k_per_v_{tag}"] = k
            self.figures[f"fit_vctrl_{tag}_v"] = vctrl
        low, high = points[TARGETS[0]], points[TARGETS[1]]
        return {"codes": list(ANCHORS), "freq": frequencies, "vmid": vmid,
                "k_codes": [low["band"], high["band"]], "k": [low["k_per_v"], high["k_per_v"]], "points": points}

    # injection pull, with pulses 8 ns apart, at the 2.0 and 4.0 GHz operating points; at 4.0 GHz the map is the loop
    # bench's, on the band that its search finds and at the vctrl that its trim finds (model/store.py), which were
    # the bands of the anchor fit and within 3 mV of its vctrl at typical, slow and fast in the CI of 2c0810e

    def pull(self, ring):
        maps = []
        for target in TARGETS:
            point = ring["points"][target]
            tag = target_tag(target)
            divide = round(target / F_REF)
            bench = RingBench(self.sim, divide)
            if divide == SHARED_DIVIDE:
                band, vctrl, _ = bench.shared_operating_point(self.store, LOCK_RANGE_SHARE * LOCK_RANGE)
                fit = bench.pull
                self.figures |= {f"fit_pull_band_{tag}": band, f"fit_pull_vctrl_{tag}_v": vctrl}
            else:
                fit = bench.fit_pull_map(point["band"], point["vctrl_v"], target, tag=f"_{tag}")
            centre, cos1, cos2, sin1, sin2 = (float(value) for value in fit["coefficients"])
            maps.append({"target_hz": target, "centre": centre, "cos1": cos1, "sin1": sin1, "cos2": cos2,
                         "sin2": sin2, "coefficients": [centre, cos1, cos2, sin1, sin2], "pulses": fit["pulses"],
                         "harmonics": fit["harmonics"], "residual_s": fit["residual"],
                         "lock_phase": fit["lock_phase"], "alpha_lock": fit["alpha_lock"],
                         "alpha_peak": fit["alpha_peak"], "alpha_local": fit["alpha_local"]})
            self.figures |= {f"fit_pull_pulses_{tag}": fit["pulses"], f"fit_pull_harmonics_{tag}": fit["harmonics"],
                             f"fit_pull_residual_ps_{tag}": fit["residual"] * 1e12,
                             f"fit_pull_centre_ps_{tag}": centre * 1e12,
                             f"fit_pull_half_range_ps_{tag}": fit["half_range"] * 1e12,
                             f"fit_lock_phase_{tag}": fit["lock_phase"],
                             f"fit_alpha_lock_{tag}": fit["alpha_lock"], f"fit_alpha_peak_{tag}": fit["alpha_peak"]}
            if fit["alpha_local"] is not None:
                self.figures[f"fit_alpha_local_{tag}"] = fit["alpha_local"]
        # the 4.0 GHz map stands at the top level for readers of a single map
        top = maps[-1]
        return {"width_s": 30e-12, "maps": maps, **{name: top[name] for name in ("centre", "cos1", "sin1", "cos2", "sin2")},
                "coefficients": top["coefficients"]}

    # delay line, from the reference edge to dly at code 64 << 3, with coarse and fine steps

    def delay_line(self):
        fit = self.bench.shared_delay_line(self.store)
        self.figures["fit_dcdl_base_ps"] = fit.base * 1e12
        self.figures["fit_dcdl_coarse_ps"] = fit.coarse_step * 1e12
        self.figures["fit_dcdl_fine_ps"] = fit.fine_step * 1e12
        return {"base_s": fit.base, "coarse_s": fit.coarse_step, "fine_s": fit.fine_step}

    # detector and pump

    def pump(self):
        return shared_pump_fit(self.sim, self.store, self.figures)


# div's offset from ref in each cycle of the pump run: four detector cycles, one aligned cycle for the
# edge times, then tracking on with div early twice and late twice
PUMP_OFFSETS = (0.0, 300e-12, 100e-12, -100e-12, -300e-12, 0.0, -1e-9, -1e-9, 1e-9, 1e-9)
PUMP_FIRST = 1e-9
# largest step of the pump run, which carries only the 125 MHz reference and div
PUMP_STEP = 20e-12
TRACK_ON = PUMP_FIRST + 5 * T_REF + 6e-9
PUMP_VECTORS = "v(ref) v(div) v(up) v(dn) i(vsensec) i(vsensei)"


def pump_deck(sim):
    vdd = sim.vdd
    ref = PUMP_FIRST + T_REF * np.arange(len(PUMP_OFFSETS))
    div = ref + np.array(PUMP_OFFSETS)
    points = [(0.0, 0.0)]
    for rise in div:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + EDGE, 0.0)]
    div_pwl = " ".join(f"{time:.6e} {volts:.4g}" for time, volts in points)
    tstop = ref[-1] + T_REF - 1e-9
    lines = [
        f"vdd vdd 0 {vdd}", f"vcc vcc 0 {sim.vcc}",
        "xhi hi vdd 0 sg13g2_tiehi", "xlo lo vdd 0 sg13g2_tielo",
        reference_pwl(vdd, ref).strip(),
        f"vdiv div_src 0 pwl({div_pwl})", "rdiv div_src div_in 50",
        "* div through the output stage of cml2cmos, ref through refbuf",
        "xrefbuf ref_in ref vdd 0 refbuf",
        "xdivbuf div div_in vdd 0 sg13g2_buf_2",
        "xbias hi ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc 0 bias",
        "xvtoiload ib_vtoi ib_vtoi 0 0 sg13_lv_nmos w=2u l=1u",
        f"vtrack track_src 0 pwl(0 0 {TRACK_ON:.6e} 0 {TRACK_ON + 100e-12:.6e} {vdd})",
        "rtrack track_src track_in 1k",
        "xtrack track track_in vdd 0 sg13g2_buf_1",
        "xpfd ref div track hi up dn tup tdn early inwin vdd 0 pfd",
        "xpump up dn tup tdn lo lo ib_cp pctrl pint vlo vhi vdd 0 pump",
        "vsensec pctrl vctrl 0", "vsensei pint vint 0",
        "xfilter vctrl vint 0 filter",
        "xloade early_l early vdd 0 sg13g2_inv_1", "xloadw inwin_l inwin vdd 0 sg13g2_inv_1",
        "xloadl vlo_l vlo vdd 0 sg13g2_inv_1", "xloadh vhi_l vhi vdd 0 sg13g2_inv_1",
        f".ic v(vctrl)={vdd / 2:.6f} v(vint)={vdd / 2:.6f} v(pctrl)={vdd / 2:.6f} v(pint)={vdd / 2:.6f} "
        f"v(xfilter.xc1.1)={vdd / 2:.6f} v(xfilter.xc2.1)={vdd / 2:.6f}",
        "* the operating point always ends in gmin stepping, so it starts there",
        ".options noopiter",
        f".tran 1p {tstop:.6e} 0 {PUMP_STEP:.3e}",
        f".save {PUMP_VECTORS}",
        ".control", "run",
        f"wrdata wave.txt {PUMP_VECTORS}",
        ".endc",
    ]
    return "\n".join(lines), ref


def pump_fit(sim, figures):
    deck, ref = pump_deck(sim)
    folder, _ = sim.run("fit_pump", sim.deck("* model bench pump fit", deck, parents=False))
    time, data = sim.table(folder)
    return pump_figures(time, data, ref, sim.vdd, figures)


def shared_pump_fit(sim, store, figures):
    """The pump fit, made once a corner in a signoff run (model/store.py)."""
    def make():
        made = {}
        return {"fit": pump_fit(sim, made), "figures": made}
    record = store.get("pump", make)
    figures |= record["figures"]
    return record["fit"]


def _cycle(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(values[inside], time[inside]))


def pump_figures(time, data, ref, vdd, figures):
    """Currents, edge times, overlap and tracking charges from the pump run. The pump's current into vctrl and
    vint flows through the sense sources."""
    half = vdd / 2
    ref_pin = measure.crossings(time, data[:, 0], half)
    div_pin = measure.crossings(time, data[:, 1], half)
    up_rise = measure.crossings(time, data[:, 2], half)
    up_fall = measure.crossings(time, data[:, 2], half, "falling")
    dn_rise = measure.crossings(time, data[:, 3], half)
    dn_fall = measure.crossings(time, data[:, 3], half, "falling")
    into_ctrl, into_int = data[:, 4], data[:, 5]

    def near(edges, when, window=1.5e-9):
        found = edges[(edges > when - 0.2e-9) & (edges < when + window)]
        if found.size == 0:
            raise SimulationFailed(f"pump fit: no edge near {when * 1e9:.2f} ns")
        return float(found[0])

    offsets, charges = [], []
    for cycle in range(1, 5):
        start = ref[cycle] - 1.5e-9
        offsets.append(near(div_pin, ref[cycle] + PUMP_OFFSETS[cycle] - 0.2e-9) - near(ref_pin, ref[cycle]))
        charges.append(_cycle(time, into_ctrl, start, start + T_REF))
    offsets, charges = np.array(offsets), np.array(charges)
    i_up = (charges[0] - charges[1]) / (offsets[0] - offsets[1])
    i_dn = (charges[2] - charges[3]) / (offsets[2] - offsets[3])
    if i_up <= 0 or i_dn <= 0:
        raise SimulationFailed(f"pump fit: currents of {i_up * 1e6:.2f} and {i_dn * 1e6:.2f} uA")
    if charges[1] * charges[2] > 0:
        raise SimulationFailed("pump fit: the charge does not change sign between +100 and -100 ps")
    zero = offsets[1] - charges[1] * (offsets[2] - offsets[1]) / (charges[2] - charges[1])

    # edge times and overlap in the aligned cycle, from the detector's pins; refbuf's delay from the source
    # edge is kept apart, because the model's reference starts at the source
    aligned = 5
    refbuf = near(ref_pin, ref[aligned]) - ref[aligned]
    t_up = near(up_rise, ref[aligned]) - near(ref_pin, ref[aligned])
    t_dn = near(dn_rise, ref[aligned]) - near(div_pin, ref[aligned])
    overlap = min(near(up_fall, ref[aligned]) - near(up_rise, ref[aligned]),
                  near(dn_fall, ref[aligned]) - near(dn_rise, ref[aligned]))
    rising = (time > ref[aligned]) & (time < ref[aligned] + 1e-9)
    low, high = 0.1 * vdd, 0.9 * vdd
    edge = (measure.crossings(time[rising], data[rising, 2], high)[0]
            - measure.crossings(time[rising], data[rising, 2], low)[0])

    # tracking charge into vint against a cycle without tracking
    base = _cycle(time, into_int, ref[4] - 1.5e-9, ref[4] - 1.5e-9 + T_REF)
    q_tdn = -(_cycle(time, into_int, ref[7] - 1.5e-9, ref[7] - 1.5e-9 + T_REF) - base)
    q_tup = _cycle(time, into_int, ref[9] - 1.5e-9, ref[9] - 1.5e-9 + T_REF) - base

    # the model's detector puts the zero-charge offset where the transistors have it
    x = overlap * (i_dn - i_up) / i_up if i_up < i_dn else -overlap * (i_up - i_dn) / i_dn
    t_dn_model = t_up + x - zero
    if t_dn_model <= 0:
        t_up, t_dn_model = t_up - t_dn_model + 1e-12, 1e-12
    fit = {"i_up": i_up, "i_dn": i_dn, "t_up": t_up, "t_dn": t_dn_model, "overlap": overlap, "edge": edge,
           "q_tup": q_tup, "q_tdn": q_tdn, "zero_s": zero, "t_dn_measured": t_dn, "refbuf": refbuf}
    figures |= {"fit_pump_up_ua": i_up * 1e6, "fit_pump_dn_ua": i_dn * 1e6, "fit_pump_zero_ps": zero * 1e12,
                "fit_pump_t_up_ps": t_up * 1e12, "fit_pump_t_dn_ps": t_dn * 1e12,
                "fit_pump_overlap_ps": overlap * 1e12, "fit_pump_edge_ps": edge * 1e12,
                "fit_refbuf_ps": refbuf * 1e12,
                "fit_track_up_fc": q_tup * 1e15, "fit_track_dn_fc": q_tdn * 1e15}
    return fit
