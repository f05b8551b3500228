import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
F_REF = 125e6
T_REF = 1 / F_REF

# The ring's phase is a smooth state whose slope the filter sets, and the filter's fastest pole (R C2, 32 ns)
# is sixteen of these steps. Every detector, pump, tracking and injection edge is a digital event whose
# analog ramp gives the solver breakpoints, and the ring bounds the step near each rising edge of div itself.
# The step therefore never needs to resolve a ring cycle, and 2 ns (four a reference period) is enough
# for the figures taken from the phase: lock time, div offsets, peak frequency over a reference period, and
# the spur from ring edges interpolated on the phase.
MAX_STEP = T_REF / 4
BAND_EDGE = 100e-12
TRACK_PULSE = 200e-12
CAPTURE = 0.5e-9
WINDOW = 75e-12
PRESET_R = 10e3

# CTRL register fields
CTRL_START = 1
CTRL_MODE_SHIFT = 1
CTRL_AUTO_RECAL = 1 << 3

LINE_PULSE = 1e-9
GATE_DELAY = 1e-12
LEAD = 30e-12
REVERSAL = 1e-9

EVENTS = ["lock", "inj_en", "track", "hold", "preset", "fallback", "en"] + [f"b{bit}" for bit in range(5)] + \
    [f"dc{bit}" for bit in range(10)]


class ModelError(RuntimeError):
    pass


def _run(command, folder, what):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise ModelError(f"{what} failed: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result


# builds already made in this process, by their sources, so that a bench of many runs compiles each once
_built = {}


def _reuse(key, target):
    built = _built.get(key)
    if built is None or not built.is_file():
        return False
    if built != target:
        shutil.copyfile(built, target)
    return True


def compile_ring(folder):
    """OpenVAF compiles the ring into the run folder, or the build of an earlier run is copied there."""
    folder = Path(folder)
    target = folder / "ring.osdi"
    key = ("ring", (HERE / "ring.va").read_bytes())
    if not _reuse(key, target):
        _run(["openvaf", str(HERE / "ring.va"), "-o", str(target)], folder, "openvaf")
        _built[key] = target
    return target


def params_text(divide, ctrl):
    """The include file of the controller's wrapper: the cold start's writes."""
    return f"localparam logic [15:0] DIVIDE = 16'd{int(divide)};\nlocalparam logic [15:0] CTRL_WORD = 16'd{int(ctrl)};\n"


def compile_controller(folder, divide, ctrl, name="ctrl"):
    """Icarus build of jamclk_ctrl in its packed wrapper, for d_cosim."""
    folder = Path(folder)
    include = folder / f"{name}_params"
    include.mkdir(exist_ok=True)
    (include / "model_params.svh").write_text(params_text(divide, ctrl))
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ModelError("no RTL in rtl/")
    sources.append(HERE / "jamclk_model.sv")
    output = folder / f"{name}.vvp"
    key = ("ctrl", params_text(divide, ctrl)) + tuple(path.read_bytes() for path in sources)
    if not _reuse(key, output):
        _run(["iverilog", "-g2012", "-I", str(include), "-s", "jamclk_model", "-o", str(output)]
             + [str(path) for path in sources], folder, "iverilog")
        _built[key] = output
    return output


def reference_file(path, edges, stop, line_edges=None):
    """d_source events: the reference, rising at each time in edges and falling half a period later, and the
    delay line's input, a 1 ns pulse from each of line_edges (the same edges unless the path delay drifts)."""
    line_edges = edges if line_edges is None else line_edges
    # times in whole femtoseconds, so that events closer than that print as one row
    events = []
    for edge in edges[edges < stop]:
        events += [(round(edge * 1e15), 0, 1), (round((edge + T_REF / 2) * 1e15), 0, 0)]
    for edge in line_edges[line_edges < stop]:
        events += [(round(edge * 1e15), 1, 1), (round((edge + LINE_PULSE) * 1e15), 1, 0)]
    events.sort()
    state = [0, 0]
    rows = ["0.0 0s 0s"]
    for index, (time, column, value) in enumerate(events):
        state[column] = value
        if index + 1 < len(events) and events[index + 1][0] == time:
            continue
        rows.append(f"{time * 1e-15:.15e} {state[0]}s {state[1]}s")
    Path(path).write_text("\n".join(rows) + "\n")


PULL_TERMS = ("centre", "cos1", "sin1", "cos2", "sin2")


def pull_at(pull, divide):
    """The pull map for a ring at divide times f_ref. Of maps fitted at several targets the one nearest on a log
    axis is taken, scaled with the ring period, because a pull scales with it; a single map is taken as it is."""
    maps = pull.get("maps")
    try:
        if not maps:
            return {name: float(pull[name]) for name in PULL_TERMS}
        frequency = divide * F_REF
        nearest = min(maps, key=lambda entry: abs(math.log(float(entry["target_hz"]) / frequency)))
        scale = float(nearest["target_hz"]) / frequency
        return {name: float(nearest[name]) * scale for name in PULL_TERMS}
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"pull map: {error!r}") from None


def ring_parameters(fits, divide):
    ring, pull = fits["ring"], fits["pull"]
    codes, frequencies = ring["codes"], ring["freq"]
    if len(codes) != 5 or len(frequencies) != 5:
        raise ModelError("the ring fit needs five anchor bands")
    values = {f"code{index}": code for index, code in enumerate(codes)}
    values |= {f"f{index}": frequency for index, frequency in enumerate(frequencies)}
    values |= {"vmid": ring["vmid"], "kcode_low": ring["k_codes"][0], "kcode_high": ring["k_codes"][1],
               "k_low": ring["k"][0], "k_high": ring["k"][1], "width": pull["width_s"],
               "fnom": divide * F_REF, "divide": divide}
    return values | pull_at(pull, divide)


def delay_line(fits):
    """The delay line as XSPICE buffers: a fixed part, then one stage a code bit that adds its binary weight
    of the fitted coarse or fine step when the bit is high. The line's input is a 1 ns pulse, so that the
    line is empty by the time the logic changes dcode, while ref is low."""
    line = fits["dcdl"]
    width = fits["pull"]["width_s"]
    window_lead = 3 * width + LEAD
    fixed = line["base_s"] - 64 * line["coarse_s"] - 21 * GATE_DELAY - window_lead
    if fixed <= 0:
        raise ModelError(f"delay line fit leaves {fixed * 1e12:.1f} ps below code 0")
    weights = [line["fine_s"] * 2 ** bit for bit in range(3)] + [line["coarse_s"] * 2 ** bit for bit in range(7)]
    lines = ["aline0 linein tap0 linefixed", f".model linefixed d_buffer rise_delay={fixed:.6e} fall_delay={fixed:.6e}"]
    for bit, weight in enumerate(weights):
        lines += [f"aweight{bit} tap{bit} slow{bit} weight{bit}",
                  f".model weight{bit} d_buffer rise_delay={weight:.6e} fall_delay={weight:.6e}",
                  f"aselect{bit} [slow{bit} dc{bit}] pick{bit} gate",
                  f"abypass{bit} [tap{bit} ~dc{bit}] pass{bit} gate",
                  f"ajoin{bit} [pick{bit} pass{bit}] tap{bit + 1} join"]
    # events of one pulse, each shared where it can be, because the solver restarts its step at each:
    # window opens (tap10), window closes and warning starts (lead before the pulse), pulse starts, pulse
    # peaks and its mark starts, pulse and mark end with the warning; the delayed phase lines, whose
    # breakpoints fall one lookback after each of their own kinks, then add none of their own
    lines += ["* pulser: one pulse of the fitted width from each rising edge of dly while inj_en is high",
              "adlywarn tap10 dlywarn windowlength",
              f".model windowlength d_buffer rise_delay={window_lead - LEAD:.6e} fall_delay={window_lead - LEAD:.6e}",
              "adlylead dlywarn dlylead pulselead",
              f".model pulselead d_buffer rise_delay={LEAD:.6e} fall_delay={LEAD:.6e}",
              "adlyw dlylead dlyw pulsewidth",
              f".model pulsewidth d_buffer rise_delay={width:.6e} fall_delay={width:.6e}",
              "adlyend dlyw dlyend pulsewidth",
              "apinj [dlylead ~dlyw inj_en] pinj gate",
              "apinjlate [dlyw ~dlyend inj_en] pinjlate gate",
              "awarn [dlywarn ~dlyend inj_en] warn gate",
              "awindow [tap10 ~dlywarn inj_en] window gate",
              f".model join d_or rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}"]
    return lines


def deck_text(fits, divide, tstop, rtl=True, static=None, initial=None, warm=None, polarity=1, detune=None):
    """The model deck. With rtl, jamclk_ctrl drives every code through d_cosim; otherwise static gives band,
    dcode, inj_en, track, hold and preset, and vctrl if it is held."""
    vdd = fits["vdd"]
    pump, network = fits["pump"], fits["filter"]
    initial = initial or {}
    ring = ring_parameters(fits, divide)
    if warm:
        ring |= {"ramp": warm["kelvin_per_s"], "t_ramp": warm["start_s"], "tc": warm.get("tc", -3.1e-3)}
    if detune:
        ring |= {"detune": detune[0], "t_detune": detune[1]}
    width = fits["pull"]["width_s"]
    ring["lookback"] = 3 * width
    model = " ".join(f"{name}={value:.9g}" for name, value in ring.items())
    # tracking charge per pulse, as a current over the detector's tracking pulse
    i_tup, i_tdn = polarity * pump["q_tup"] / TRACK_PULSE, polarity * pump["q_tdn"] / TRACK_PULSE
    lines = [
        "* jamclk loop model",
        ".control", "pre_osdi ring.osdi", ".endc",
        "",
        "* reference and the delay line's input",
        "aref [ref linein] refsource",
        '.model refsource d_source input_file="ref.txt"',
        "* refbuf, so that the detector, its flops and the logic see the reference as the transistors do",
        "arefbuf ref refb refbufdelay",
        f".model refbufdelay d_buffer rise_delay={pump['refbuf']:.6e} fall_delay={pump['refbuf']:.6e}",
        "aone one pullup",
        "anothing nothing pulldown",
        ".model pullup d_pullup load=1e-15",
        ".model pulldown d_pulldown load=1e-15",
        f".model gate d_and rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}",
        "",
    ]
    if rtl:
        lines += [
            "* jamclk_ctrl in its wrapper through Icarus",
            "actrl [refb div4 early inwin vlo vhi] [b4 b3 b2 b1 b0 preset hold inj_en track lock fallback en "
            + " ".join(f"dc{bit}" for bit in range(9, -1, -1)) + "] controller",
            # outputs leave d_cosim 1 ns after their Icarus event: with a shorter delay the shim runs ahead
            # of ngspice's time on a rejected step and stops the run
            '.model controller d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=1e-9',
        ]
    else:
        static = static or {}
        band, dcode = int(static.get("band", 0)), int(static.get("dcode", 64 << 3))
        lines.append("* fixed codes")
        lines += [f"ab{bit} b{bit} {'pullup' if (band >> bit) & 1 else 'pulldown'}" for bit in range(5)]
        lines += [f"adc{bit} dc{bit} {'pullup' if (dcode >> bit) & 1 else 'pulldown'}" for bit in range(10)]
        lines += [f"a{name} {name} {'pullup' if static.get(name, 0) else 'pulldown'}"
                  for name in ("inj_en", "track", "hold", "preset")]
        lines += ["alock lock pulldown", "afallback fallback pulldown", "aen en pullup"]
    lines += ["", "* delay line"] + delay_line(fits) + [
        "",
        "* ring and divider",
        "aband [b0 b1 b2 b3 b4] [b0a b1a b2a b3a b4a] bandbridge",
        f".model bandbridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={BAND_EDGE} t_fall={BAND_EDGE}",
        # a bridge's ramp ends are no breakpoints, so the pulse is a triangle whose ramps last one width and
        # whose corners are events, the last one marked by a copy one width later; trapezoidal steps then
        # integrate its area exactly
        "apulse [pinj pinjlate warn] [pinja marka warna] pulsebridge",
        f".model pulsebridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={width:.6e} t_fall={width:.6e}",
        "rmark marka 0 1k",
        "rwarn warna 0 1k",
        "awindowb [window] [windowa] windowbridge",
        ".model windowbridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=10e-12 t_fall=10e-12",
        "rwindow windowa 0 1k",
        "nring vctrl b0a b1a b2a b3a b4a pinja marka warna windowa cosd sind ph cosph sinph diva div4a freq ringmodel",
        "* the ring's phase as cosine and sine, delayed by three pulse widths, matched at both ends; the lines",
        "* carry them only in the window before a pulse, because their step control stalls the solver where",
        "* the ring runs far from fnom, as in the band search",
        "bcos cossource 0 v = 2*v(cosph)*v(windowa)",
        "rcossource cossource cosline 50",
        f"tcos cosline 0 cosd 0 z0=50 td={3 * width:.6e}",
        "rcosd cosd 0 50",
        "bsin sinsource 0 v = 2*v(sinph)*v(windowa)",
        "rsinsource sinsource sinline 50",
        f"tsin sinline 0 sind 0 z0=50 td={3 * width:.6e}",
        "rsind sind 0 50",
        f".model ringmodel jamring {model}",
        "adiv [diva div4a] [div div4] divbridge",
        ".model divbridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12",
        "",
        "* detector, its delays and reset overlap from the pump fit",
        "aupff one refb nothing rstpfd up nup upflop",
        "adnff one div nothing rstpfd dn ndn dnflop",
        f".model upflop d_dff clk_delay={pump['t_up']:.6e} reset_delay=1e-12 set_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12",
        f".model dnflop d_dff clk_delay={pump['t_dn']:.6e} reset_delay=1e-12 set_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12",
        "arst [up dn] rstpfd resetand",
        f".model resetand d_and rise_delay={max(pump['overlap'] - 1e-12, 1e-12):.6e} fall_delay=1e-12",
        "aupg [up ~track ~hold ~preset] upg gate",
        "adng [dn ~track ~hold ~preset] dng gate",
        "",
        "* early and window flops",
        "aearly div refb nothing nothing early nearly captureflop",
        f".model captureflop d_dff clk_delay={CAPTURE} reset_delay=1e-12 set_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12",
        "arefw refb refw windowdelay",
        "adivw div divw windowdelay",
        f".model windowdelay d_buffer rise_delay={WINDOW} fall_delay={WINDOW}",
        "awin1 div refw nothing nothing win1 nwin1 flop",
        "awin2 refb divw nothing nothing win2 nwin2 flop",
        ".model flop d_dff clk_delay=1e-12 reset_delay=1e-12 set_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12",
        "awin [win1 win2] winboth gate",
        "arefc refb refc capturedelay",
        f".model capturedelay d_buffer rise_delay={CAPTURE} fall_delay={CAPTURE}",
        "ainwin winboth refc nothing nothing inwin ninwin flop",
        "",
        "* tracking pulse from each reference edge, its sign from early",
        "areft refb reft trackdelay",
        f".model trackdelay d_buffer rise_delay={TRACK_PULSE} fall_delay={TRACK_PULSE}",
        "atpulse [refb ~reft] tpulse gate",
        "atup [tpulse track ~early ~hold ~preset] tup gate",
        "atdn [tpulse track early ~hold ~preset] tdn gate",
        "",
        "* pump, filter and window comparators",
        "apump [upg dng tup tdn preset] [upa dna tupa tdna preseta] pumpbridge",
        f".model pumpbridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={pump['edge']:.4e} t_fall={pump['edge']:.4e}",
        f"bpump 0 vctrl i = {pump['i_up']:.6e}*v(upa) - {pump['i_dn']:.6e}*v(dna)",
        f"btrack 0 vint i = {i_tup:.6e}*v(tupa) - {i_tdn:.6e}*v(tdna)",
        f"bpreset vctrl 0 i = v(preseta)*(v(vctrl) - {vdd / 2:.6f})/{PRESET_R:g}",
        f"rfilter vctrl vint {network['r']:.6e}",
        f"cfilter1 vint 0 {network['c1']:.6e}",
        f"cfilter2 vctrl 0 {network['c2']:.6e}",
        f"bvlo vloa 0 v = 0.5*(1 - tanh((v(vctrl) - {0.29 * vdd:.6f})/1m))",
        f"bvhi vhia 0 v = 0.5*(1 + tanh((v(vctrl) - {0.71 * vdd:.6f})/1m))",
        "aflags [vloa vhia] [vlo vhi] flagbridge",
        ".model flagbridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12",
    ]
    if static and "vctrl" in static:
        lines += [f"vhold vctrlsource 0 {static['vctrl']:.6f}", "rhold vctrlsource vctrl 1"]
    vctrl0 = initial.get("vctrl", 0.0)
    lines += [
        "",
        f".ic v(ph)={initial.get('phase', 0.0):.9f} v(vctrl)={vctrl0:.6f} v(vint)={initial.get('vint', vctrl0):.6f}",
        f".tran 10p {tstop:.6e} 0 {MAX_STEP:.4e} uic",
        ".save v(ph) v(freq) v(vctrl) v(vint)",
        ".control",
        "set num_threads=1",
        "run",
        "write model.raw",
        "eprint " + " ".join(EVENTS) + " > events.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(folder, text):
    """Runs the deck in folder with one thread; returns the CPU seconds."""
    folder = Path(folder)
    (folder / "model.sp").write_text(text)
    with open(folder / "model.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "model.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   env=os.environ | {"OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
    log = (folder / "model.log").read_text(errors="replace")
    # the Icarus shim reports as an error each time ngspice's time falls behind its own after a rejected
    # step. An input that changes in that gap reaches the logic late by as much, and the logic takes every
    # input through two flops on ref, so a gap of up to 1 ns only moves a flag by one reference cycle at most
    # and is accepted
    gaps = [float(ahead) - float(behind) for ahead, behind in
            re.findall(r"(?m)^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!$", log)]
    if gaps and max(gaps) > REVERSAL:
        raise ModelError(f"the Icarus shim ran {max(gaps) * 1e12:.2f} ps ahead of ngspice in {folder}")
    checked = re.sub(r"(?m)^Error: time reversal .* in Icarus Shim VPI!$", "", log)
    if os.waitstatus_to_exitcode(status) or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|aborted", checked):
        raise ModelError(f"ngspice failed in {folder}, see model.log")
    if not (folder / "model.raw").exists() or not (folder / "events.txt").exists():
        raise ModelError(f"ngspice wrote no results in {folder}")
    return usage.ru_utime + usage.ru_stime


def read_raw(path):
    """Time and vectors of a binary raw file of one transient."""
    head, found, body = Path(path).read_bytes().partition(b"Binary:\n")
    if not found:
        raise ModelError(f"{path} is not a binary raw file")
    lines = head.decode(errors="replace").split("\n")
    fields = dict(line.split(":", 1) for line in lines if line.startswith(("No. Variables", "No. Points", "Flags")))
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    if "real" not in fields["Flags"] or len(body) < 8 * count * points:
        raise ModelError(f"{path}: not {points} real points of {count} variables")
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def read_events(path, names=EVENTS):
    """Digital events from eprint: time and a 0/1 array per signal (unknown states read as 0)."""
    times, rows = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != len(names) + 1:
            continue
        try:
            time = float(fields[0])
        except ValueError:
            continue
        row = [1 if value.startswith("1") else 0 for value in fields[1:]]
        # several events at one time print one line each; the last holds them all
        if times and time == times[-1]:
            rows[-1] = row
        else:
            times.append(time)
            rows.append(row)
    if not times:
        raise ModelError(f"{path} holds no events")
    data = np.array(rows, dtype=int)
    return np.array(times), {name: data[:, index] for index, name in enumerate(names)}


def simulate(folder, fits, divide, tstop, reference, rtl=True, static=None, initial=None, warm=None, line_edges=None,
             ctrl=None, polarity=1, detune=None, keep=False):
    """Compiles and runs one model deck in folder; returns time, the ring's phase in cycles, vctrl, vint, the
    free-running frequency, the events and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compile_ring(folder)
    if rtl:
        compile_controller(folder, divide, CTRL_START if ctrl is None else ctrl)
    reference = np.asarray(reference, dtype=float)
    reference_file(folder / "ref.txt", reference, tstop, None if line_edges is None else np.asarray(line_edges))
    cpu = run_deck(folder, deck_text(fits, divide, tstop, rtl, static, initial, warm, polarity, detune))
    waves = read_raw(folder / "model.raw")
    if not keep:
        (folder / "model.raw").unlink()
    time = waves["time"]
    theta = waves["v(ph)"] + divide * F_REF * time
    events = read_events(folder / "events.txt")
    return {"time": time, "theta": theta, "vctrl": waves["v(vctrl)"], "vint": waves["v(vint)"],
            "freq": waves["v(freq)"] * 1e9, "events": events, "cpu": cpu}
