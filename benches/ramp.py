#!/usr/bin/env python3
import sys
from pathlib import Path

# the script's own folder goes off the path, because benches/model.py would hide the model package
sys.path[0] = str(Path(__file__).resolve().parent.parent)
from model import ratings, spice
from model.blocks import SPINE_LOAD, rated_devices, reference_edges, reference_pwl
from model.spice import Codes, SimulationFailed, read_raw

# vcc is up 5 ns before vdd starts, so the cascodes and clamps that lean on vdd are seen with vdd down.
# The run keeps the 30 ns after vdd starts, since that is where the pairs over their rating were found.
VCC_UP = 10e-9
VDD_START = 15e-9
VDD_UP = 25e-9
STOP = 45e-9
FIRST_EDGE = 29e-9

# Band 0 keeps the ring, the fastest clock here, under 1.8 GHz at fast, where 10 ps is a fiftieth of
# its period. The step is 5 ps because at 10 ps the fast run stopped at 48.7 ns with the npn13G2
# temperature NaN in the spine load (xrx.xq2).
STEP = "5p"
CODES = Codes(band=0, dcode=64 << 3, divide=32, inj_en=1)

PORTS = (["ref_in", "en", "rst_n"] + [f"band{bit}" for bit in range(5)] + [f"dc{bit}" for bit in range(10)]
         + [f"n{bit}" for bit in range(6)] + ["inj_en", "track", "hold", "preset"])
GROUPS = {"lv": "vmax_lv_v", "hv": "vmax_hv_v", "npn_vce": "vce_max_v", "npn_veb": "veb_max_v"}


def instances(sim):
    ports = CODES.ports()
    return [
        f"vdd vdd 0 pwl(0 0 {VDD_START:.6e} 0 {VDD_UP:.6e} {sim.vdd})",
        f"vcc vcc 0 pwl(0 0 {VCC_UP:.6e} {sim.vcc})",
        "xhi hi vdd 0 sg13g2_tiehi",
        "xlo lo vdd 0 sg13g2_tielo",
        reference_pwl(sim.vdd, reference_edges(FIRST_EDGE, 2)),
        "xdut " + " ".join(ports.get(port, port) for port in PORTS)
        + " clkp clkn div div4 early inwin vlo vhi vdd vcc 0 jamclk",
        SPINE_LOAD,
    ]


def main():
    sim = spice.Simulator.from_environment()
    body = instances(sim)
    devices = rated_devices(sim, "\n".join(body))

    # The maxima are taken in Python from a raw file of the rated nodes. Thousands of let and
    # print lines in the control block took ngspice about 9 minutes, against 3 for the transient.
    nodes = sorted({f"v({node})" for node in ratings.nodes(devices)} | {"v(xdut.vctrl)"})
    # the filter starts empty, so uic from zero needs no .ic on it; the run prints where vctrl really started
    control = [f".tran 0.5p {STOP:.6e} 0 {STEP} uic", ".control", "run", "write ramp.raw",
               "meas tran vctrl_start find v(xdut.vctrl) at=2e-9", ".endc"]
    deck = sim.deck("* supply ramp bench: vcc before vdd, device ratings", "\n".join(body + spice.save_lines(nodes) + control))

    try:
        folder, log = sim.run("ramp", deck)
        vctrl_start = spice.printed(log, "vctrl_start")
        time, waves = read_raw(folder / "ramp.raw")
        rows = ratings.from_waveforms(devices, time, waves)
    except (SimulationFailed, ratings.RatingError, OSError) as error:
        raise SystemExit(f"ramp bench: {error}")
    (folder / "ramp.raw").unlink()

    summary, over = ratings.worst(rows)
    missing = [group for group in GROUPS if group not in summary]
    if missing:
        raise SystemExit(f"ramp bench: no {', '.join(missing)} device rated")

    table = ["device pair volts limit time_ns"]
    table += [f"{row[0]} {row[2]} {row[3]:.4f} {row[4]} {row[5] * 1e9:.2f}" for row in rows]
    (sim.folder / "ratings.txt").write_text("\n".join(table) + "\n")
    for group, row in summary.items():
        print(f"worst {group}: {row[0]} {row[2]} {row[3]:.3f} V at {row[5] * 1e9:.2f} ns, limit {row[4]} V",
              file=sys.stderr)
    for row in over:
        print(f"over rating: {row[0]} {row[2]} {row[3]:.3f} V at {row[5] * 1e9:.2f} ns, limit {row[4]} V",
              file=sys.stderr)

    figures = {name: summary[group][3] for group, name in GROUPS.items()}
    figures |= {"vctrl_start_v": vctrl_start, "rating_violations": len(over),
                "rating_violations_mos": sum(1 for row in over if row[1] in ("lv", "hv")),
                "rating_violations_npn": sum(1 for row in over if row[1].startswith("npn")),
                "rated_devices": len(devices),
                "steps": sim.steps.get("ramp", 0), "cpu_s": sim.cpu["ramp"]}
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))


if __name__ == "__main__":
    main()
