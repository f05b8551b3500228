import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402
from sizing.kit import CELLS as KIT_CELLS, spiceinit  # noqa: E402

F_REF = 125e6
BAND = (10e3, 62.5e6)
OUTPUTS = (2.0e9, 4.0e9)

# the detector's reset pulse budget is 100 to 200 ps; its top is taken when no fit is given
PUMP_ON_S = 200e-12

# in the run state the main pump is held, and the tracking pair, half the main pair, opens for one pulse
# of about 4 fC every 16 reference cycles
TRACK_EVERY = 16
TRACK_CHARGE = 4e-15

STEPS_PER_CYCLE = 200
START_CYCLES = 3
CLEAN_CYCLES = 2
KICKS = 20
KICK_SPACING = 1.5
KICK_SETTLE = 0.5
KICK_CHARGE = 1e-15
OP_POINTS = 3
SWEEP = "dec 3 1k 100meg"
SENSE_OHM = 1.0
# every operating point of these decks fails its first 100 Newton iterations and then converges by gmin
# stepping, so noopiter starts them there; the points come out the same
GMIN_FIRST = ".options noopiter"

STAGES = (("op1", "on1"), ("tapp", "tapn"), ("op3", "on3"), ("ringp", "ringn"))
RING_NODES = [node for pair in STAGES for node in pair]
RING_INNER = ["op1", "on1", "op3", "on3"]
LINES = ["tsw", "tcc"]
SAVED = RING_NODES + LINES + ["ib_inj"]
PULSER_PATH = ["dlyn", "d0", "pn", "p1", "p2", "pulse"]
DCDL_PATH = ["refn", "u0"] + [f"{kind}{stage}" for stage in range(1, 10) for kind in ("l", "u") if (kind, stage) != ("u", 9)]
REFBUF_PATH = ["n1", "n2", "n3"]
DCODE = 64 << 3


class NoiseError(RuntimeError):
    pass


# numbers

def _array(values, name, minimum=1):
    if values is None:
        raise NoiseError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise NoiseError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds a value that is not finite")
    return array


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise NoiseError(f"{name} must be positive and finite, got {value!r}")
    return number


def integrate_jitter(freq, s_phi, f_out, band=BAND):
    """rms jitter in seconds of a one-sided phase noise S_phi (rad^2/Hz) over band, at carrier f_out."""
    freq = _array(freq, "frequency", 2)
    s_phi = _array(s_phi, "phase noise", 2)
    f_out = _positive(f_out, "carrier frequency")
    if freq.size != s_phi.size:
        raise NoiseError(f"{freq.size} frequencies for {s_phi.size} phase noise values")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise NoiseError("frequencies must be positive and increasing")
    if np.any(s_phi < 0):
        raise NoiseError("phase noise must not be negative")
    low, high = band
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise NoiseError(f"frequencies {freq[0]:.3g} to {freq[-1]:.3g} Hz do not cover {low:.3g} to {high:.3g} Hz")

    # power law between points, exact for white and 1/f^n segments
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    with np.errstate(divide="ignore"):
        log_values = np.interp(np.log(grid), np.log(freq), np.log(np.maximum(s_phi, 1e-300)))
    values = np.exp(log_values)
    total = 0.0
    for index in range(grid.size - 1):
        f1, f2, v1, v2 = grid[index], grid[index + 1], values[index], values[index + 1]
        slope = math.log(v2 / v1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += v1 * f1 * math.log(f2 / f1)
        else:
            total += v1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total) / (2 * math.pi * f_out)


def white_and_flicker(freq, psd):
    """Least-squares white level and 1/f coefficient of a spectrum, psd = white + flicker / f."""
    freq = _array(freq, "frequency", 2)
    psd = _array(psd, "spectrum", 2)
    if freq.size != psd.size:
        raise NoiseError(f"{freq.size} frequencies for {psd.size} spectrum values")
    if np.any(freq <= 0) or np.any(psd < 0):
        raise NoiseError("frequencies must be positive and the spectrum not negative")
    # relative weights, so every decade counts alike
    weight = 1 / np.maximum(psd, 1e-300)
    matrix = np.column_stack((np.ones_like(freq), 1 / freq)) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, psd * weight, rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


def worst(figures):
    """Largest of a mapping of figures, with its key; a missing or non-finite figure raises."""
    if not figures:
        raise NoiseError("no figures to pick a worst from")
    checked = {key: _positive(value, f"figure {key}") for key, value in figures.items()}
    key = max(checked, key=checked.get)
    return key, checked[key]


# impulse sensitivity

def kick_shifts(edges, kicks, charge, settle=KICK_SETTLE):
    """Timing shift per charge (s/C) of each kick, from the output's rising edges.

    The period is fitted as a straight line in time over the edge intervals that hold no kick and
    start at least settle periods after one, so slow drift of the ring does not enter the shifts.
    """
    edges = _array(edges, "edges", 4)
    kicks = _array(kicks, "kick times", 1)
    charge = _positive(charge, "kick charge")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edges and kick times must increase")

    rough = float(np.median(np.diff(edges)))
    clean_mid, clean_period = [], []
    for index in range(edges.size - 1):
        start, stop = edges[index], edges[index + 1]
        before = kicks[kicks < stop]
        if before.size and start - before[-1] < settle * rough:
            continue
        clean_mid.append(0.5 * (start + stop))
        clean_period.append(stop - start)
    if len(clean_mid) < 2:
        raise NoiseError("fewer than two clean periods to measure the ring's period")
    fit = np.polyfit(clean_mid, clean_period, 1 if len(clean_mid) > 2 else 0)

    shifts = np.empty(kicks.size)
    for number, kick in enumerate(kicks):
        earlier = np.flatnonzero(edges < kick)
        later = np.flatnonzero(edges > kick + settle * rough)
        if not earlier.size or not later.size:
            raise NoiseError(f"kick {number} at {kick:.4g} s has no edge before it or after it has settled")
        first, last = earlier[-1], later[0]
        if number + 1 < kicks.size and edges[last] > kicks[number + 1]:
            raise NoiseError(f"kick {number} has not settled before the next kick")
        periods = np.polyval(fit, 0.5 * (edges[first:last] + edges[first + 1:last + 1]))
        shifts[number] = (edges[last] - edges[first] - np.sum(periods)) / charge
    return shifts, float(np.mean(clean_period))


def kick_phases(stage_edges, kicks, period):
    """Phase of each kick in cycles, 0 to 1, after the kicked stage's own last rising zero crossing."""
    period = _positive(period, "period")
    phases = []
    for number, (edges, kick) in enumerate(zip(stage_edges, _array(kicks, "kick times"))):
        edges = _array(edges, f"stage edges of kick {number}", 1)
        earlier = edges[edges <= kick]
        if not earlier.size:
            raise NoiseError(f"kick {number} comes before its stage's first edge")
        phases.append(((kick - earlier[-1]) / period) % 1.0)
    if len(phases) != len(kicks):
        raise NoiseError("one list of stage edges is needed for every kick")
    return np.array(phases)


def fold(phases, values):
    """Half-period fold of a differential ring's ISF, h(x + 1/2) = -h(x): phases into 0 to 1/2."""
    phases = _array(phases, "phases")
    values = _array(values, "ISF values")
    if phases.size != values.size:
        raise NoiseError(f"{phases.size} phases for {values.size} ISF values")
    phases = phases % 1.0
    upper = phases >= 0.5
    folded = np.where(upper, phases - 0.5, phases)
    signed = np.where(upper, -values, values)
    order = np.argsort(folded)
    return folded[order], signed[order]


def isf_at(folded_phases, folded_values, phases):
    """ISF at any phase from its folded samples, linear between them and antiperiodic over half a cycle."""
    folded_phases = _array(folded_phases, "folded phases", 3)
    folded_values = _array(folded_values, "folded ISF values", 3)
    if np.any(np.diff(folded_phases) <= 0) or folded_phases[0] < 0 or folded_phases[-1] >= 0.5:
        raise NoiseError("folded phases must increase within 0 to 1/2")
    x = np.concatenate((folded_phases - 0.5, folded_phases, folded_phases + 0.5))
    y = np.concatenate((-folded_values, folded_values, -folded_values))
    phases = np.asarray(phases, dtype=float) % 1.0
    upper = phases >= 0.5
    base = np.interp(np.where(upper, phases - 0.5, phases), x, y)
    return np.where(upper, -base, base)


def _periodic_weights(phases, period=0.5):
    order = np.argsort(phases)
    sorted_phases = phases[order]
    gaps = np.diff(np.concatenate((sorted_phases, [sorted_phases[0] + period])))
    if gaps.max() > period / 4:
        raise NoiseError(f"operating points leave a gap of {gaps.max() / period:.2f} of a half cycle")
    weights = np.empty_like(phases)
    weights[order] = 0.5 * (gaps + np.roll(gaps, 1))
    return weights / period


def ring_coefficients(folded_phases, folded_values, op_phases, white, flicker, stages=len(STAGES)):
    """White and flicker coefficients (s^2/Hz and s^2) of the ring's timing drift.

    The timing error drifts as S_t(f) = (c_white + c_flicker / f) / (2 pi f)^2. Each sample is one
    stage at one operating point: its phase after the stage's rising crossing and the white level
    and 1/f coefficient of its differential noise current i_p - i_n, which moves the timing by
    h/2 per coulomb for a differential ISF h. The stages are alike, so the samples of all stages pool
    into one half cycle. Flicker is taken as coherent within each half cycle, whose devices differ.
    """
    op_phases = _array(op_phases, "operating-point phases", 3) % 0.5
    white = _array(white, "white noise levels", 3)
    flicker = _array(flicker, "flicker coefficients", 3)
    if not op_phases.size == white.size == flicker.size:
        raise NoiseError("one white level and one flicker coefficient are needed for every operating point")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("noise levels must not be negative")
    weights = _periodic_weights(op_phases)
    h = isf_at(folded_phases, folded_values, op_phases) / 2
    c_white = stages * np.sum(weights * h * h * white)
    half = 0.5 * np.sum(weights * h * np.sqrt(flicker))
    c_flicker = stages * 2 * half * half
    return float(c_white), float(c_flicker)


def ring_phase_noise(freq, f_out, c_white, c_flicker):
    freq = _array(freq, "frequency")
    return (2 * math.pi * f_out) ** 2 * (c_white + c_flicker / freq) / (2 * math.pi * freq) ** 2


# loop

def filter_impedance(freq, r, c1, c2):
    s = 2j * math.pi * _array(freq, "frequency")
    branch = r + 1 / (s * c1)
    return 1 / (s * c2 + 1 / branch)


def open_loop(freq, i_cp, r, c1, c2, k, f_ref=F_REF):
    """G(f) of the fallback loop at the reference, I_cp Z(s) k f_ref / s, independent of N."""
    for value, name in ((i_cp, "I_cp"), (r, "R"), (c1, "C1"), (c2, "C2"), (k, "k")):
        _positive(value, name)
    s = 2j * math.pi * _array(freq, "frequency")
    return i_cp * filter_impedance(freq, r, c1, c2) * k * f_ref / s


def crossover(i_cp, r, c1, c2, k, f_ref=F_REF):
    """Unity-gain frequency and phase margin in degrees of the fallback loop."""
    freq = np.logspace(3, 9, 6001)
    gain = open_loop(freq, i_cp, r, c1, c2, k, f_ref)
    below = np.flatnonzero(np.abs(gain) < 1)
    if not below.size or below[0] == 0:
        raise NoiseError("the open loop has no unity-gain crossing between 1 kHz and 1 GHz")
    index = below[0]
    f1, f2 = freq[index - 1], freq[index]
    g1, g2 = np.log(abs(gain[index - 1])), np.log(abs(gain[index]))
    f_c = math.exp(math.log(f1) + (0 - g1) * (math.log(f2) - math.log(f1)) / (g2 - g1))
    g_c = open_loop([f_c], i_cp, r, c1, c2, k, f_ref)[0]
    return f_c, 180 + math.degrees(np.angle(g_c))


def vco_to_output(gain):
    """|1/(1 + G)|^2, the loop's high pass on noise that enters at the ring."""
    return np.abs(1 / (1 + np.asarray(gain))) ** 2


def pump_to_output(gain, n, i_cp):
    """|2 pi N / I_cp * G / (1 + G)|^2, rad^2 at the output per A^2 of pump noise current."""
    gain = np.asarray(gain)
    return np.abs(2 * math.pi * n / _positive(i_cp, "I_cp") * gain / (1 + gain)) ** 2


def _alpha(alpha):
    alpha = _positive(alpha, "alpha")
    if alpha >= 2:
        raise NoiseError(f"alpha {alpha:.3g} is not below 2, where injection locking is unstable")
    return alpha


def _delay(freq, f_ref):
    return np.exp(-2j * math.pi * _array(freq, "frequency") / _positive(f_ref, "reference frequency"))


def injection_highpass(freq, alpha, f_ref=F_REF):
    """|H|^2 of the ring's phase error under injection, |1 - z^-1|^2 / |1 - (1 - alpha) z^-1|^2 with
    z = exp(j 2 pi f / f_ref)."""
    alpha = _alpha(alpha)
    delay = _delay(freq, f_ref)
    return np.abs(1 - delay) ** 2 / np.abs(1 - (1 - alpha) * delay) ** 2


def injection_lowpass(freq, alpha, f_ref=F_REF):
    """|1 - H|^2, alpha^2 / |1 - (1 - alpha) z^-1|^2, that the injection instant's timing reaches the ring with."""
    alpha = _alpha(alpha)
    delay = _delay(freq, f_ref)
    return alpha ** 2 / np.abs(1 - (1 - alpha) * delay) ** 2


def track_to_vctrl(freq, r, c1, c2):
    """|Z|^2 (ohm^2) from a current into vint to the voltage at vctrl, 1 / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    for value, name in ((r, "R"), (c1, "C1"), (c2, "C2")):
        _positive(value, name)
    s = 2j * math.pi * _array(freq, "frequency")
    return np.abs(1 / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))) ** 2


def fm_phase_noise(freq, s_v, k, f_out):
    """S_phi (rad^2/Hz) of a control voltage noise s_v (V^2/Hz) through the ring's k (1/V) at f_out."""
    freq = _array(freq, "frequency")
    return (_positive(k, "k") * _positive(f_out, "output frequency")) ** 2 * np.asarray(s_v) / freq ** 2


def edge_timing_psd(freq, nodes, f_ref=F_REF):
    """One-sided PSD (s^2/Hz) of the timing of a chain of CMOS edges, one edge per reference period.

    Each node is (current at the crossing in A, transition window in s, white noise current level in
    A^2/Hz, 1/f coefficient in A^2). Noise charge within the window moves the crossing by 1/I per
    coulomb: white noise leaves an independent error of variance S_w tau / (2 I^2) on each edge, and
    flicker moves the edges together by tau / I times the slow current.
    """
    freq = _array(freq, "frequency")
    total = np.zeros_like(freq)
    if not nodes:
        raise NoiseError("no edge nodes given")
    for current, window, white, flicker in nodes:
        current, window = _positive(abs(current), "crossing current"), _positive(window, "window")
        if white < 0 or flicker < 0:
            raise NoiseError("noise levels must not be negative")
        total += (white * window / f_ref + window ** 2 * flicker / freq) / current ** 2
    return total


# decks

def expose(text, cell, nodes):
    """A copy of subcircuit cell, named cell_probe, with inner nodes added to its ports."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line + " ", re.I)), None)
    if start is None:
        raise NoiseError(f"no subcircuit {cell} in the netlist")
    stop = start + 1
    while stop < len(lines) and lines[stop].lstrip().startswith("+"):
        stop += 1
    words = " ".join([lines[start]] + [line.lstrip()[1:] for line in lines[start + 1:stop]]).split()
    if any("=" in word for word in words):
        raise NoiseError(f"subcircuit {cell} has parameters, which the probe copy does not carry")
    end = next((index for index in range(stop, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise NoiseError(f"subcircuit {cell} has no .ends")
    body = lines[stop:end]
    tokens = {word.lower() for line in body if not line.lstrip().startswith("*") for word in line.split()}
    missing = [node for node in nodes if node.lower() not in tokens]
    if missing:
        raise NoiseError(f"subcircuit {cell} has no nodes {', '.join(missing)}")
    head = [f".subckt {cell}_probe " + " ".join(words[2:] + list(nodes))]
    return "\n".join(head + body + [f".ends {cell}_probe", ""])


def pulser(text):
    """The pulse generator of ilro on its own: every ilro line on a pulser node, which are its kit
    gates and the injection switch, whose drain si becomes a port."""
    cell = expose(text, "ilro", PULSER_PATH).splitlines()
    nodes = {node.lower() for node in PULSER_PATH + ["d1", "d2", "d3", "d4", "d5"]}
    body = [line for line in cell[1:-1] if not line.lstrip().startswith(("*", "+"))
            and nodes & {word.lower() for word in line.split("$")[0].split()[1:]}]
    if not any(re.match(r"\s*x\w*\s+si\s", line, re.I) for line in body):
        raise NoiseError("no injection switch on the pulse node in ilro")
    ports = "dly inj_en si vdd vss " + " ".join(PULSER_PATH)
    return "\n".join([f".subckt pulser_probe {ports}"] + body + [".ends pulser_probe", ""])


def _ties(bits):
    return " ".join("hi" if bit else "lo" for bit in bits)


def ring_bench(band, vctrl, dly="lo", inj_en="lo", pump=""):
    """The ring bench's surroundings: bias, vtoi, ilro with exposed nodes, spine and its load, cmlbuf.
    ib_cp ends in the pump's input device, or in the pump itself when its lines are given."""
    band = int(band)
    if not 0 <= band < 32:
        raise NoiseError(f"band {band} is outside 0 to 31")
    sink = pump or "xmcp ib_cp ib_cp vss vss sg13_lv_nmos w=1u l=1u ng=1 m=5"
    return f"""vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
vvss vss 0 0
xen en vdd vss sg13g2_tiehi
xbias en ib_vtoi ib_cp ib_cml ib_ring ib_inj vdd vcc vss bias
{sink}
vvc vctrl 0 dc {float(vctrl):.6g} ac 1
xvtoi vctrl ib_vtoi ib_ring tsw tcc vdd vcc vss vtoi
xhi hi vdd vss sg13g2_tiehi
xlo lo vdd vss sg13g2_tielo
xring tsw tcc {_ties((band >> bit) & 1 for bit in range(5))} {dly} {inj_en} ib_inj ringp ringn tapp tapn vdd vcc vss
+ {" ".join(RING_INNER + PULSER_PATH)} ilro_probe
xspine ringp ringn clkp clkn ib_cml vcc vss spine
cs1 clkp 0 100f
rs1 clkp sp 50
cs2 sp 0 100f
cs3 clkn 0 100f
rs3 clkn sn 50
cs4 sn 0 100f
xrs5 vcc sbn vss rsil w=2e-6 l=34e-6
xrs6 vcc sbp vss rsil w=2e-6 l=34e-6
xqs5 sbn sp sbe vss npn13G2 Nx=2 m=2
xqs6 sbp sn sbe vss npn13G2 Nx=2 m=2
xqs7 sbe ib_cml sbu vss npn13G2 Nx=1 m=24
xrs7 sbu vss vss rppd w=1e-6 l=3.62e-6 m=24
xcmlbuf tapp tapn ckp ckn ib_cml vcc vss cmlbuf
cwk1 ckp 0 20f
cwk2 ckn 0 20f
* with the cascoded cmlbuf output the operating point fails to converge unless its outputs start near vcc
.nodeset v(ckp)={{vcc-0.15}} v(ckn)={{vcc-0.15}}
"""


def holds(nodes):
    """A held source behind a noiseless sense resistor on every node, named vh_NODE."""
    lines = []
    for node in nodes:
        lines.append(f"vh_{node} h_{node} 0 dc 0")
        lines.append(f"rh_{node} {node} h_{node} {SENSE_OHM} noisy=0")
    return "\n".join(lines)


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def kick_schedule(period, kicks=KICKS):
    """Kick start times after the start and the clean cycles, every 1.5 + 1/KICKS periods, so that the
    kick phase steps through one cycle and an output edge falls between half a period after a kick
    and the next kick. Shifts read after half a period differed from those after a full one by
    under 0.06 ps/fC at tt."""
    start = (START_CYCLES + CLEAN_CYCLES) * period
    return start + np.arange(kicks) * (KICK_SPACING + 1 / kicks) * period


def kick_sources(times, width, charge):
    peak = 2 * charge / width
    lines = []
    for stage, (plus, minus) in enumerate(STAGES):
        points = [(0.0, 0.0)]
        for number in range(stage, len(times), len(STAGES)):
            start = times[number]
            points += [(start, 0.0), (start + width / 2, peak), (start + width, 0.0)]
        # current from minus through the source into plus, so plus gains the charge
        lines.append(f"ik{stage + 1} {minus} {plus} {_pwl(points)}")
    return "\n".join(lines)


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise NoiseError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        text = self.netlist.read_text()
        probe = [expose(text, "ilro", RING_INNER + PULSER_PATH), expose(text, "dcdl", DCDL_PATH),
                 expose(text, "refbuf", REFBUF_PATH), pulser(text)]
        self.probe = self.folder / "probe.spice"
        self.probe.write_text("* probe copies of the netlist's ilro, dcdl and refbuf and ilro's pulser, written by model/noise.py\n"
                              + "\n".join(probe))
        self.cpu = {}

    def run(self, name, body):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        # kit cells after the netlist, for the bench's tie cells; ngspice keeps the first definition
        deck = [f"* jamclk noise budget, {name}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                f'.include "{self.probe}"', f'.include "{KIT_CELLS}"', body, ".end", ""]
        (folder / "run.sp").write_text("\n".join(deck))
        env = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
        with open(folder / "run.log", "w") as output:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, env=env)
            _, status, usage = os.wait4(process.pid, 0)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        log = (folder / "run.log").read_text(errors="replace")
        if os.waitstatus_to_exitcode(status) or re.search(
                r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|failed!|"
                r"singular matrix", log):
            raise NoiseError(f"{name}: ngspice failed, see {folder / 'run.log'}")
        return folder, log


def _table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path} does not parse: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} does not hold {columns} finite columns")
    return data[:, 0], data[:, 1::2]


def _printed(log, name):
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
    if not match:
        raise NoiseError(f"{name} was not printed")
    value = float(match[1])
    if not math.isfinite(value):
        raise NoiseError(f"{name} is not finite")
    return value


def rising(time, value, level=0.0):
    before, after = value[:-1], value[1:]
    index = np.flatnonzero((before < level) & (after >= level))
    share = (level - before[index]) / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def crossing(time, value, level, after_time):
    """First crossing of level in either direction after after_time, and the slope there."""
    before, after = value[:-1], value[1:]
    index = np.flatnonzero(((before - level) * (after - level) < 0) & (time[1:] > after_time))
    if not index.size:
        return None
    first = index[0]
    share = (level - before[first]) / (after[first] - before[first])
    slope = (after[first] - before[first]) / (time[first + 1] - time[first])
    return time[first] + share * (time[first + 1] - time[first]), slope


# simulations

def ring_isf(runner, name, band, vctrl, f_target):
    """Kick transient of the ring: ISF samples, the clean period and the node voltages of one cycle."""
    # the step leaves the ring room to run 8% above its target before it breaks the bound
    period = 1 / f_target
    step = period / (STEPS_PER_CYCLE * 1.08)
    width = period / 50
    kicks = kick_schedule(period)
    stop = kicks[-1] + (KICK_SPACING + CLEAN_CYCLES + 1) * period
    deck = [ring_bench(band, vctrl), kick_sources(kicks, width, KICK_CHARGE),
            "ikick ringp 0 pulse(0 0.3m 20p 10p 10p 50p)", ".option method=trap"]
    body = "\n".join(deck + [".control", "save " + " ".join(f"v({node})" for node in SAVED),
                             f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
                             "wrdata wave.txt " + " ".join(f"v({node})" for node in SAVED), ".endc"])
    folder, _ = runner.run(name, body)
    time, waves = _table(folder / "wave.txt", len(SAVED))
    voltage = dict(zip(SAVED, waves.T))
    stage_edges = [rising(time, voltage[plus] - voltage[minus]) for plus, minus in STAGES]
    output = stage_edges[-1]
    output = output[output > START_CYCLES * period]
    if output.size < 10:
        raise NoiseError(f"{name}: the ring made {output.size} cycles after start-up")

    centres = kicks + width / 2
    shifts, clean = kick_shifts(output, centres, KICK_CHARGE)
    if step > clean / STEPS_PER_CYCLE * (1 + 1e-6):
        raise NoiseError(f"{name}: the ring ran at {1 / clean / 1e9:.3f} GHz, faster than its step allows")
    phases = kick_phases([stage_edges[number % len(STAGES)] for number in range(len(kicks))], centres, clean)
    folded_phases, folded_values = fold(phases, shifts)
    if np.any(np.diff(folded_phases) <= 0):
        raise NoiseError(f"{name}: two kicks fell on the same phase")

    # operating points over an eighth of a clean cycle after the kicks, where the amplitude has long
    # settled; each stage is an eighth of a cycle from the next, so the four fill half a cycle
    reference = output[output > kicks[-1] + period][0]
    times = reference + np.arange(OP_POINTS) * clean / (8 * OP_POINTS)
    points = [{node: float(np.interp(moment, time, voltage[node])) for node in SAVED} for moment in times]
    op_phases = np.array([[((moment - edges[edges <= moment][-1]) / clean) % 1.0 for edges in stage_edges]
                          for moment in times])
    return {"f": 1 / clean, "phases": folded_phases, "isf": folded_values, "points": points,
            "op_phases": op_phases, "kick_phases": phases, "shifts": shifts}


def _spectrum_lines(name, sweep, output, source):
    # noise leaves its integrated plot current; the spectra are in the plot before it
    return [f"noise {output} {source} {sweep}", "setplot previous", f"wrdata {name} onoise_spectrum inoise_spectrum"]


def _spectra(folder, name):
    freq, values = _table(Path(folder) / name, 2)
    return freq, values[:, 0] ** 2, values[:, 1] ** 2


def ring_noise(runner, name, band, points):
    """Differential noise current of every stage at every operating point, one run a point on the
    default solver, with ilro alone.

    The stage outputs are held through noiseless sense resistors, and the tail lines and ib_inj are
    held at their levels, so that the vtoi's and the bias's noise enter once, through k. With the
    bias, vtoi, spine and cmlbuf present, the held points needed gmin stepping at about 20 s a point
    and one ended in a failed bias; ilro alone converges, by gmin stepping."""
    white = np.zeros((len(points), len(STAGES)))
    flicker = np.zeros_like(white)
    band = int(band)
    for index, point in enumerate(points):
        lines = [GMIN_FIRST, "vvdd vdd 0 {vdd}", "vvcc vcc 0 dc {vcc} ac 1", "vvss vss 0 0", "xhi hi vdd vss sg13g2_tiehi",
                 "xlo lo vdd vss sg13g2_tielo",
                 f"xring tsw tcc {_ties((band >> bit) & 1 for bit in range(5))} lo lo ib_inj ringp ringn tapp tapn"
                 f" vdd vcc vss {' '.join(RING_INNER + PULSER_PATH)} ilro_probe"]
        for node in RING_NODES:
            lines += [f"vh_{node} h_{node} 0 dc {point[node]:.9g}", f"rh_{node} {node} h_{node} {SENSE_OHM} noisy=0"]
        lines += [f"vl_{node} {node} 0 dc {point[node]:.9g}" for node in LINES + ["ib_inj"]]
        body = lines + [".control"]
        for stage, (plus, minus) in enumerate(STAGES):
            body += _spectrum_lines(f"ring_{stage}.txt", SWEEP, f"v({plus},{minus})", "vvcc")
        body += [".endc"]
        folder, _ = runner.run(f"{name}_{index}", "\n".join(body))
        for stage in range(len(STAGES)):
            freq, out, _ = _spectra(folder, f"ring_{stage}.txt")
            white[index, stage], flicker[index, stage] = white_and_flicker(freq, out / SENSE_OHM ** 2)
    return white, flicker


def vtoi_noise(runner, name, band, vctrl):
    """The vtoi's noise on its tail lines referred to vctrl, at the free ring's operating point.

    The ring follows the line voltages at once, so the output noise is referred through the transfer at
    the sweep's lowest frequency, not through its roll-off at each frequency."""
    body = [ring_bench(band, vctrl), GMIN_FIRST, ".control"]
    body += _spectrum_lines("vtoi.txt", SWEEP, "v(tsw,tcc)", "vvc") + [".endc"]
    folder, _ = runner.run(name, "\n".join(body))
    freq, output, referred = _spectra(folder, "vtoi.txt")
    if referred[0] <= 0 or output[0] <= 0:
        raise NoiseError(f"{name}: no transfer from vctrl to the tail lines")
    return freq, output * referred[0] / output[0]


def path_noise(runner, name):
    """Edges of the reference path (refbuf, dcdl at coarse 64, pulser) and the noise at each crossing."""
    # the path's fastest clock is the reference, so 4 ps is far inside the step bound; it resolves edges
    # of 30 ps. The pulse rose 2.0 ns after the reference edge at tt, with dcode at coarse 64.
    step = 4e-12
    path = [f"r{node}" for node in REFBUF_PATH] + ["ref"] + [f"d{node}" for node in DCDL_PATH] + ["dly"] + PULSER_PATH
    dcode = _ties((DCODE >> bit) & 1 for bit in range(10))
    # the pulser alone, its switch's drain at vss: with the whole ilro every operating point
    # needed gmin stepping at 1.5 s an op, against 0.1 s without it
    common = ["vvdd vdd 0 {vdd}", "vvss vss 0 0", "xhi hi vdd vss sg13g2_tiehi", "xlo lo vdd vss sg13g2_tielo",
              "xpulser dly hi vss vdd vss " + " ".join(PULSER_PATH) + " pulser_probe",
              "xrefbuf ref_in ref vdd vss " + " ".join(path[:3]) + " refbuf_probe",
              f"xdcdl ref {dcode} dly vdd vss " + " ".join(path[4:4 + len(DCDL_PATH)]) + " dcdl_probe",
              "cwref ref vss 20f", "cwdly dly vss 10f"]
    # the detector's clock load on ref in the transient only: its flops at a held mid-rail clock
    # keep the operating point from converging
    detector = "xpfd ref lo lo hi up dn tup tdn early inwin vdd vss pfd"
    edge_at = 0.2e-9

    # levels with ref low and selects at mid-rail, as in the dcdl bench: the chain's operating
    # point does not converge from zero
    levels = {node: (index % 2 == 0) for index, node in enumerate(path[:4] + path[4:4 + len(DCDL_PATH)] + ["dly"])}
    levels |= {"dlyn": True, "d0": False, "pn": True, "p1": False, "p2": True, "pulse": False}
    nodeset = [f"v({node})={{{'vdd' if high else '0'}}}" for node, high in levels.items()]
    selects = [f"v(xdcdl.{name})={{vdd/2}}" for name in
               [f"sel{index}" for index in range(1, 8)] + [f"on{index}" for index in range(1, 8)] +
               [f"on_b{index}" for index in range(7)]]
    body = common + [detector, ".nodeset " + " ".join(nodeset + selects), "vsrc src 0 pulse(0 {vdd} 0.2n 100p 100p 3.9n 8n)", "rsrc src ref_in 50",
                     ".option method=trap", ".save " + " ".join(f"v({node})" for node in path), ".control",
                     f"tran {step:.6e} 4n 0 {step:.6e}", "wrdata wave.txt " + " ".join(f"v({node})" for node in path),
                     ".endc"]
    folder, log = runner.run(name + "_tran", "\n".join(body))
    time, waves = _table(folder / "wave.txt", len(path))
    vdd = float(np.max(waves))
    voltage = dict(zip(path, waves.T))
    crossings = []
    moment = edge_at
    for node in path:
        # a strong stage on a slow input can cross mid-rail a little before its input does
        found = crossing(time, voltage[node], vdd / 2, moment - 30e-12)
        if found is None:
            raise NoiseError(f"{name}: node {node} of the reference path made no edge after {moment * 1e9:.3f} ns")
        moment, slope = found
        crossings.append((node, moment, slope))

    lines = common + ["vsrc ref_in 0 dc {vdd} ac 1", holds(path), ".nodeset " + " ".join(selects), GMIN_FIRST,
                      ".control"]
    for node, moment, _ in crossings:
        lines += [f"alter vh_{other} dc = {np.interp(moment, time, voltage[other]):.9g}" for other in path]
        lines += ["op", f"let cur = (v({node}) - v(h_{node}))/{SENSE_OHM}", f'echo "cur_{node} = $&cur"']
        lines += _spectrum_lines(f"path_{node}.txt", "dec 2 1k 100meg", f"v({node},h_{node})", "vsrc")
    lines += [".endc"]
    folder, log = runner.run(name + "_noise", "\n".join(lines))
    nodes = []
    for node, moment, slope in crossings:
        current = _printed(log, f"cur_{node}")
        freq, out, _ = _spectra(folder, f"path_{node}.txt")
        white, flicker = white_and_flicker(freq, out / SENSE_OHM ** 2)
        nodes.append((node, current, vdd / abs(slope), white, flicker))
    return nodes


def pump_noise(runner, name, band, vctrl):
    """Pump current and the noise current of both sources on into a held vctrl."""
    pump = "\n".join(["rupon up hi 1", "rupoff up lo 1e12", "rdnon dn hi 1", "rdnoff dn lo 1e12",
                      "xpump up dn lo lo lo lo ib_cp pvctrl pvint vlo vhi vdd vss pump",
                      f"vh_pvctrl h_pvctrl 0 dc {float(vctrl):.6g}", f"rh_pvctrl pvctrl h_pvctrl {SENSE_OHM} noisy=0",
                      f"vpvint pvint 0 dc {float(vctrl):.6g} ac 1"])
    lines = [ring_bench(band, vctrl, pump=pump), GMIN_FIRST, ".control"]
    lines += _spectrum_lines("pump.txt", SWEEP, "v(pvctrl,h_pvctrl)", "vpvint")
    for label, up, dn in (("up", 1, 0), ("dn", 0, 1)):
        lines += [f"alter rupon = {1 if up else 1e12}", f"alter rupoff = {1e12 if up else 1}",
                  f"alter rdnon = {1 if dn else 1e12}", f"alter rdnoff = {1e12 if dn else 1}", "op",
                  f"let cur = (v(pvctrl) - v(h_pvctrl))/{SENSE_OHM}", f'echo "i_{label} = $&cur"']
    lines += [".endc"]
    folder, log = runner.run(name, "\n".join(lines))
    i_up, i_dn = _printed(log, "i_up"), _printed(log, "i_dn")
    if i_up <= 0 or i_dn >= 0:
        raise NoiseError(f"{name}: pump currents of the wrong sign, up {i_up:.3g} A, down {i_dn:.3g} A")
    freq, out, _ = _spectra(folder, "pump.txt")
    return 0.5 * (i_up - i_dn), freq, out / SENSE_OHM ** 2


def filter_noise(runner, name):
    """R, C1 and C2 of the filter from its admittance, and its noise voltage at vctrl with the pump off."""
    lines = ["vvss vss 0 0", "xfilter vctrl vint vss filter", "rdc vctrl 0 1e12 noisy=0", "iac 0 vctrl dc 0 ac 1",
             ".control", "ac lin 1 10 10", "let y = 1/v(vctrl)",
             'let g = real(y)', 'let b = imag(y)', 'echo "low_b = $&b"',
             "ac lin 1 100meg 100meg", "let y = 1/v(vctrl)", 'let g = real(y)', 'let b = imag(y)',
             'echo "high_g = $&g"', 'echo "high_b = $&b"']
    lines += _spectrum_lines("filter.txt", SWEEP, "v(vctrl)", "iac")
    lines += [".endc"]
    folder, log = runner.run(name, "\n".join(lines))
    low_b, high_g, high_b = (_printed(log, key) for key in ("low_b", "high_g", "high_b"))
    r = 1 / high_g
    c2 = high_b / (2 * math.pi * 100e6)
    c1 = low_b / (2 * math.pi * 10) - c2
    for value, label in ((r, "R"), (c1, "C1"), (c2, "C2")):
        _positive(value, f"{name}: fitted {label}")
    freq, out, _ = _spectra(folder, "filter.txt")
    return r, c1, c2, freq, out


# budget

REFERENCE_DBC = -150.0
GRID = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 241)


def _on_grid(freq, psd, name):
    freq, psd = _array(freq, f"{name} frequencies", 2), _array(psd, f"{name} spectrum", 2)
    if freq[0] > GRID[0] * (1 + 1e-6) or freq[-1] < GRID[-1] * (1 - 1e-6):
        raise NoiseError(f"{name} spectrum does not cover the band")
    return np.exp(np.interp(np.log(GRID), np.log(freq), np.log(np.maximum(psd, 1e-300))))


def _tag(f_out):
    return f"{f_out / 1e9:.1f}".replace(".", "g")


def _output(key):
    try:
        value = float(key)
    except (TypeError, ValueError):
        raise NoiseError(f"output frequency is not a number: {key!r}") from None
    for f_out in OUTPUTS:
        if abs(value / f_out - 1) < 0.01:
            return f_out
    return None


def map_alpha(entry):
    """alpha of one pull map at its lock point: the map's own alpha_lock when it holds one, otherwise the
    slope over the ring period where the map rises through its centre (its stable zero)."""
    if not isinstance(entry, dict):
        raise NoiseError("a pull map must be a mapping")
    if entry.get("alpha_lock") is not None:
        return _alpha(entry["alpha_lock"])
    try:
        period = 1 / _positive(entry["target_hz"], "pull map frequency")
        coefficients = [float(entry[name]) for name in ("centre", "cos1", "cos2", "sin1", "sin2")]
        phase = measure.lock_phase(coefficients, coefficients[0])
        if phase is None:
            raise NoiseError("the pull map never rises through its centre")
        return _alpha(measure.alpha_at(coefficients, phase, period))
    except KeyError as missing:
        raise NoiseError(f"pull map has no {missing.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise NoiseError(f"pull map is garbled: {error}") from None


def lock_alphas(fits):
    """alpha at the lock point for each output: a fits key alpha_lock (one number, or one for each output),
    otherwise the pull map fitted at that output."""
    given = fits.get("alpha_lock")
    if given is not None and not isinstance(given, dict):
        return dict.fromkeys(OUTPUTS, _alpha(given))
    if isinstance(given, dict):
        found = {_output(key): value for key, value in given.items()}
    else:
        maps = (fits.get("pull") or {}).get("maps") if isinstance(fits.get("pull"), dict) else None
        if not maps:
            raise NoiseError("fits give neither alpha_lock nor pull maps")
        found = {}
        for entry in maps:
            if not isinstance(entry, dict) or "target_hz" not in entry:
                raise NoiseError("a pull map has no target_hz")
            found[_output(entry["target_hz"])] = entry
    alphas = {}
    for f_out in OUTPUTS:
        if f_out not in found:
            raise NoiseError(f"no alpha at the lock point for {f_out / 1e9:.1f} GHz")
        value = found[f_out]
        alphas[f_out] = map_alpha(value) if isinstance(value, dict) else _alpha(value)
    return alphas


def model_fits(fits):
    """The budget's inputs from the model bench's block fits, as held in memory or in its fits.json."""
    try:
        points = {_output(key): point for key, point in fits["ring"]["points"].items()}
        pump = fits["pump"]
        return {"ring": {f_out: {key: points[f_out][key] for key in ("band", "vctrl_v", "k_per_v")}
                         for f_out in OUTPUTS if f_out in points},
                "pull": fits["pull"], "i_cp_a": (float(pump["i_up"]) + float(pump["i_dn"])) / 2,
                "pump_on_s": float(pump["overlap"]),
                "track_charge_c": (float(pump["q_tup"]) + float(pump["q_tdn"])) / 2}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise NoiseError(f"model fits are garbled: {error!r}") from None


def _fits(fits):
    if not isinstance(fits, dict) or not isinstance(fits.get("ring"), dict):
        raise NoiseError("fits need a ring entry for each output frequency")
    points = {}
    for f_out in OUTPUTS:
        entry = fits["ring"].get(f_out)
        if entry is None:
            raise NoiseError(f"fits have no ring point for {f_out / 1e9:.1f} GHz")
        try:
            band = int(entry["band"])
            points[f_out] = (band, float(entry["vctrl_v"]), _positive(entry["k_per_v"], "k"))
        except (KeyError, TypeError, ValueError) as error:
            raise NoiseError(f"ring point for {f_out / 1e9:.1f} GHz is garbled: {error!r}") from None
    alphas = lock_alphas(fits)
    i_cp = fits.get("i_cp_a")
    i_cp = None if i_cp is None else _positive(i_cp, "I_cp")
    pump_on = _positive(fits.get("pump_on_s", PUMP_ON_S), "pump on-time")
    track_charge = _positive(fits.get("track_charge_c", TRACK_CHARGE), "tracking charge")
    return points, alphas, i_cp, pump_on, track_charge


# sources, simulated once a corner

def sources(runner, points):
    """Noise of every source on the budget's grid: the ring's phase noise, vtoi's and the filter's voltage
    at vctrl, the pump's current with both sources on, and the timing of the reference path's edges."""
    r, c1, c2, freq, s_filter = filter_noise(runner, "filter")
    found = {"grid": GRID.tolist(), "filter": {"r": r, "c1": c1, "c2": c2,
                                               "psd": _on_grid(freq, s_filter, "filter").tolist()}}

    path = path_noise(runner, "path")
    groups = {"refbuf": [node for node in path if node[0].startswith("r")],
              "dcdl": [node for node in path if node[0].startswith("d") and node[0] not in PULSER_PATH],
              "pulser": [node for node in path if node[0] in PULSER_PATH]}
    found["timing"] = {group: edge_timing_psd(GRID, [entry[1:] for entry in nodes]).tolist()
                       for group, nodes in groups.items()}

    # one pump run, at the 4.0 GHz point; vctrl differs by tens of mV between the two points
    found["outputs"] = {}
    for f_target in sorted(OUTPUTS, reverse=True):
        tag = _tag(f_target)
        band, vctrl, k = points[f_target]
        isf = ring_isf(runner, f"isf_{tag}", band, vctrl, f_target)
        white, flicker = ring_noise(runner, f"ring_{tag}", band, isf["points"])
        vfreq, s_vtoi = vtoi_noise(runner, f"vtoi_{tag}", band, vctrl)
        if f_target == max(OUTPUTS):
            i_cp, pfreq, s_pump = pump_noise(runner, "pump", band, vctrl)
            found["pump"] = {"i_cp_a": i_cp, "psd": _on_grid(pfreq, s_pump, "pump").tolist()}
        c_white, c_flicker = ring_coefficients(isf["phases"], isf["isf"], isf["op_phases"].ravel(),
                                               white.ravel(), flicker.ravel())
        found["outputs"][tag] = {
            "target_hz": f_target, "f_out": isf["f"], "band": band, "vctrl_v": vctrl, "k_per_v": k,
            "ring": ring_phase_noise(GRID, isf["f"], c_white, c_flicker).tolist(),
            "vtoi": _on_grid(vfreq, s_vtoi, "vtoi").tolist(),
            "isf_peak_ps_per_fc": float(np.max(np.abs(isf["isf"]))) * 1e12 * 1e-15,
            "ring_white_s2hz": c_white, "ring_flicker_s2": c_flicker}
    return found


# shaping and integration

def _source(found, *keys):
    value = found
    try:
        for key in keys:
            value = value[key]
    except (KeyError, TypeError, IndexError):
        raise NoiseError(f"noise sources have no {'.'.join(keys)}") from None
    if isinstance(value, list):
        array = _array(value, ".".join(keys), GRID.size)
        if array.size != GRID.size:
            raise NoiseError(f"{'.'.join(keys)} holds {array.size} values for {GRID.size} grid points")
        return array
    return value


def shape(found, alphas, i_cp=None, pump_on=PUMP_ON_S, track_charge=TRACK_CHARGE):
    """Jitter in ps of every source with injection and in fallback, from the sources that sources() gives.

    With injection every source that moves the ring's frequency (its own devices, vtoi, the filter and the
    tracking pump) is high-passed by H, and the timing of the injection instant reaches the ring through
    1 - H, both at the corner's alpha at the lock point. In fallback the ring side is high-passed by
    1 / (1 + G), the pump reaches the output through 2 pi N / I_cp G / (1 + G) and the reference path
    through G / (1 + G).
    """
    grid = _source(found, "grid")
    if not np.allclose(grid, GRID, rtol=1e-9):
        raise NoiseError("noise sources are on another frequency grid")
    r, c1, c2 = (_positive(_source(found, "filter", name), f"filter {name}") for name in ("r", "c1", "c2"))
    s_filter = _source(found, "filter", "psd")
    timing = {group: _source(found, "timing", group) for group in ("refbuf", "dcdl", "pulser")}
    s_pump = _source(found, "pump", "psd")
    i_cp_measured = _positive(_source(found, "pump", "i_cp_a"), "measured I_cp")
    i_cp = i_cp_measured if i_cp is None else _positive(i_cp, "I_cp")
    pump_on, track_charge = _positive(pump_on, "pump on-time"), _positive(track_charge, "tracking charge")
    s_reference = 2 * 10 ** (REFERENCE_DBC / 10) * np.ones_like(GRID)

    # tracking pair: half the noise of one main source, on for 2 q / I_cp once every TRACK_EVERY cycles
    s_track = s_pump / 4 * (2 * track_charge / i_cp) * F_REF / TRACK_EVERY
    figures = {"pump_on_ps": pump_on * 1e12, "track_charge_fc": track_charge * 1e15,
               "reference_dbc": REFERENCE_DBC, "filter_r_kohm": r / 1e3, "filter_c1_pf": c1 * 1e12,
               "filter_c2_pf": c2 * 1e12, "i_cp_measured_ua": i_cp_measured * 1e6}
    spectra = {}
    for f_target in sorted(OUTPUTS, reverse=True):
        tag = _tag(f_target)
        if f_target not in alphas:
            raise NoiseError(f"no alpha at the lock point for {f_target / 1e9:.1f} GHz")
        alpha = _alpha(alphas[f_target])
        f_out = _positive(_source(found, "outputs", tag, "f_out"), "ring frequency")
        k = _positive(_source(found, "outputs", tag, "k_per_v"), "k")
        n = round(f_target / F_REF)

        free = {"ring": _source(found, "outputs", tag, "ring"),
                "vtoi": fm_phase_noise(GRID, _source(found, "outputs", tag, "vtoi"), k, f_out),
                "filter": fm_phase_noise(GRID, s_filter, k, f_out)}
        gain = open_loop(GRID, i_cp, r, c1, c2, k)
        f_c, margin = crossover(i_cp, r, c1, c2, k)
        closed = np.abs(gain / (1 + gain)) ** 2
        pll = {name: psd * vco_to_output(gain) for name, psd in free.items()}
        pll["pump"] = pump_to_output(gain, n, i_cp) * s_pump * pump_on * F_REF
        pll["refbuf"] = (2 * math.pi * f_out) ** 2 * timing["refbuf"] * closed

        high, low = injection_highpass(GRID, alpha), injection_lowpass(GRID, alpha)
        inj = {name: psd * high for name, psd in free.items()}
        inj["pump"] = fm_phase_noise(GRID, s_track * track_to_vctrl(GRID, r, c1, c2), k, f_out) * high
        for group, psd in timing.items():
            inj[group] = (2 * math.pi * f_out) ** 2 * psd * low

        figures[f"alpha_lock_{tag}"] = alpha
        for mode, parts, passed in (("inj", inj, low), ("pll", pll, closed)):
            for name, psd in parts.items():
                figures[f"jitter_{mode}_{name}_ps_{tag}"] = integrate_jitter(GRID, psd, f_out) * 1e12
            total = sum(parts.values())
            figures[f"jitter_{mode}_ps_{tag}"] = integrate_jitter(GRID, total, f_out) * 1e12
            with_reference = total + n * n * s_reference * passed
            figures[f"jitter_{mode}_ref_ps_{tag}"] = integrate_jitter(GRID, with_reference, f_out) * 1e12
            spectra[(tag, mode)] = parts

        one_mhz = np.argmin(abs(GRID - 1e6))
        figures |= {f"f_ring_ghz_{tag}": f_out / 1e9, f"band_{tag}": _source(found, "outputs", tag, "band"),
                    f"vctrl_v_{tag}": _source(found, "outputs", tag, "vctrl_v"), f"k_per_v_{tag}": k,
                    f"isf_peak_ps_per_fc_{tag}": _source(found, "outputs", tag, "isf_peak_ps_per_fc"),
                    f"ring_white_s2hz_{tag}": _source(found, "outputs", tag, "ring_white_s2hz"),
                    f"ring_flicker_s2_{tag}": _source(found, "outputs", tag, "ring_flicker_s2"),
                    f"ring_pn_1mhz_dbc_{tag}": 10 * math.log10(free["ring"][one_mhz] / 2),
                    f"free_pn_1mhz_dbc_{tag}": 10 * math.log10(sum(free.values())[one_mhz] / 2),
                    f"i_cp_ua_{tag}": i_cp * 1e6, f"fc_mhz_{tag}": f_c / 1e6, f"phase_margin_deg_{tag}": margin}

    for mode in ("inj", "pll"):
        key, value = worst({_tag(f): figures[f"jitter_{mode}_ps_{_tag(f)}"] for f in OUTPUTS})
        figures[f"jitter_{mode}_ps"] = value
        figures[f"jitter_{mode}_worst_ghz"] = float(key.replace("g", "."))
    return figures, spectra


def budget(folder, header, netlist, fits):
    """Jitter budget of one corner, rms over 10 kHz to 62.5 MHz with an ideal reference, in ps.

    The figures are estimates from simulated sensitivities and device noise: ngspice devices are
    silent in transient, so nothing here is the jitter of a simulated waveform. The sources are kept in
    noise/sources.json, which shape() can take again with other loop settings.
    """
    points, alphas, i_cp, pump_on, track_charge = _fits(fits)
    runner = Runner(Path(folder) / "noise", header, netlist)
    found = sources(runner, points)
    (Path(folder) / "noise" / "sources.json").write_text(json.dumps(found))
    figures, spectra = shape(found, alphas, i_cp, pump_on, track_charge)
    for tag in {key for key, _ in spectra}:
        f_out = found["outputs"][tag]["f_out"]
        _write_spectra(Path(folder) / "noise" / f"spectra_{tag}.csv", f_out, spectra[(tag, "inj")],
                       spectra[(tag, "pll")])
    for group in ("filter", "path", "isf", "ring", "vtoi", "pump"):
        figures[f"cpu_{group}_s"] = sum(cpu for run, cpu in runner.cpu.items() if run.startswith(group))
    figures["noise_cpu_s"] = sum(runner.cpu.values())
    return figures


def _write_spectra(path, f_out, inj, pll):
    names = [f"inj_{name}" for name in inj] + [f"pll_{name}" for name in pll]
    columns = [GRID] + [10 * np.log10(np.maximum(psd, 1e-300) / 2) for psd in list(inj.values()) + list(pll.values())]
    lines = [f"# single-sideband phase noise in dBc/Hz at {f_out / 1e9:.4f} GHz, estimated by model/noise.py",
             "freq_hz," + ",".join(names)]
    lines += [",".join(f"{value:.6g}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def _standalone(corner, folder):
    import tomllib
    from sizing import kit

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    cells = tomllib.loads((ROOT / "signoff" / "jamclk.toml").read_text())["library"]["cells"]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in cells) + "\n")
    return header, netlist


def main(argv=None):
    import argparse
    import time

    parser = argparse.ArgumentParser(description="noise budget of one corner outside signoff")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--fits", type=Path, help="the model bench's fits.json (runs/model.CORNER.fits.json)")
    parser.add_argument("--sources", type=Path, help="sources.json of an earlier budget, shaped again without ngspice")
    parser.add_argument("--alpha", type=float, help="alpha at the lock point for both outputs, in place of the maps'")
    arguments = parser.parse_args(argv)
    record = arguments.fits or ROOT / "runs" / f"model.{arguments.corner}.fits.json"
    fits = model_fits(json.loads(record.read_text()))
    if arguments.alpha is not None:
        fits["alpha_lock"] = arguments.alpha
    start = time.process_time()
    if arguments.sources:
        points, alphas, i_cp, pump_on, track_charge = _fits(fits)
        figures, _ = shape(json.loads(arguments.sources.read_text()), alphas, i_cp, pump_on, track_charge)
    else:
        header, netlist = _standalone(arguments.corner, arguments.out)
        figures = budget(arguments.out, header, netlist, fits)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"python_cpu_s = {time.process_time() - start:.3g}")


if __name__ == "__main__":
    main()
