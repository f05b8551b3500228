import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches" / "loop" / "ctrl_run.sv",
                                                 ROOT / "benches" / "loop" / "ctrl_run_tb.sv"]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_ctrl")
    (folder / "loop_params.svh").write_text("localparam int BAND = 22;\nlocalparam int DIVIDE = 32;\n")
    output = folder / "ctrl_run_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "ctrl_run_tb", "-o", str(output)]
                   + [str(path) for path in SOURCES], check=True, capture_output=True, text=True)
    return output


def run(image, *arguments):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, check=True)
    lines = {line.split()[0]: line for line in result.stdout.splitlines() if line.startswith("loop_ctrl.")}
    return result.stdout, lines


def numbers(line):
    return [int(value) for value in line.split()[1:]]


def test_run_state_from_time_zero(image):
    text, lines = run(image)
    assert lines["loop_ctrl.start"] == ("loop_ctrl.start band 22 n 32 dcode 517 en 1 preset 0 hold 1 inj_en 1 "
                                        "track 1 state 5")
    assert "loop_ctrl.fail" not in text
    assert lines["loop_ctrl.summary"].endswith("missing=0 failures=0")


def test_four_gates_in_64_cycles_with_tracking_two_edges_later(image):
    _, lines = run(image)
    gated = numbers(lines["loop_ctrl.gated"])
    tracking = numbers(lines["loop_ctrl.tracking"])
    assert gated == [12, 22, 40, 53]
    assert tracking == [edge + 2 for edge in gated]


@pytest.mark.parametrize("pre_ns", [5, 400])
def test_watch_quiet_before_the_first_edge(image, pre_ns):
    text, lines = run(image, f"+pre_ns={pre_ns}")
    assert re.search(rf"pre_ns={pre_ns} missing=0 failures=0$", lines["loop_ctrl.summary"]), text


def reference_events(first_edge_ns, stop_ns):
    """d_source rows: refclk from its first rising edge, 8 ns a period, and div4 toggling every 16 ns."""
    events = {}
    for index in range(int((stop_ns - first_edge_ns) // 8)):
        events.setdefault(first_edge_ns + 8 * index, {})[0] = 1
        events.setdefault(first_edge_ns + 8 * index + 4, {})[0] = 0
    for index in range(1, stop_ns // 16):
        events.setdefault(16 * index, {})[1] = index % 2
    state, rows = [0, 0], ["0.0 0s 0s"]
    for time in sorted(events):
        for column, value in events[time].items():
            state[column] = value
        rows.append(f"{time * 1e-9:.12e} {state[0]}s {state[1]}s")
    return "\n".join(rows) + "\n"


def test_through_d_cosim(tmp_path):
    include = tmp_path / "loop_params.svh"
    include.write_text("localparam int BAND = 22;\nlocalparam int DIVIDE = 32;\n")
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "loop_ctrl", "-o", str(tmp_path / "ctrl.vvp")]
                   + [str(path) for path in SOURCES[:-1]], check=True, capture_output=True, text=True)
    (tmp_path / "ref.txt").write_text(reference_events(40, 600))

    # node lists run from the msb of each vector, as in the model deck
    outputs = ([f"b{bit}" for bit in range(4, -1, -1)] + [f"n{bit}" for bit in range(5, -1, -1)]
               + [f"dc{bit}" for bit in range(9, -1, -1)] + ["en", "preset", "hold", "inj_en", "track"])
    preset = 517
    deck = ["* loop_ctrl through d_cosim",
            "aref [refclk div4] refsource", '.model refsource d_source input_file="ref.txt"',
            "aone one pullup", "azero zero pulldown",
            ".model pullup d_pullup load=1e-15", ".model pulldown d_pulldown load=1e-15",
            "aearly zero early copy", "ainwin one inwin copy", "avlo zero vlo copy", "avhi zero vhi copy",
            ".model copy d_buffer rise_delay=1e-12 fall_delay=1e-12"]
    deck += [f"adp{bit} {'one' if (preset >> bit) & 1 else 'zero'} dp{bit} copy" for bit in range(10)]
    deck += ["actrl [refclk div4 early inwin vlo vhi " + " ".join(f"dp{bit}" for bit in range(9, -1, -1)) + "] ["
             + " ".join(outputs) + "] controller",
             '.model controller d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=1e-9',
             "vdummy dummy 0 0", "rdummy dummy 0 1k",
             ".control", "set num_threads=1", "tran 0.1n 600n", "eprvcd refclk " + " ".join(outputs) + " > out.vcd",
             ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True, text=True)

    text = (tmp_path / "out.vcd").read_text()
    names = dict(re.findall(r"\$var wire 1 (\S+) (\S+) \$end", text))
    state, edges, gated, opened, first = {}, 0, [], [], None
    for token in text.split("$dumpvars")[1].split():
        if token[0] in "01" and token[1:] in names:
            name, value = names[token[1:]], token[0]
            if name == "refclk" and value == "1" and state.get("refclk") == "0":
                first = first or dict(state)
                gated += [edges] if state["inj_en"] == "0" else []
                opened += [edges] if state["hold"] == "0" else []
                edges += 1
            state[name] = value

    def word(prefix, width):
        return int("".join(first[f"{prefix}{bit}"] for bit in range(width - 1, -1, -1)), 2)

    assert (word("b", 5), word("n", 6), word("dc", 10)) == (22, 32, preset)
    assert [first[name] for name in ("en", "preset", "hold", "inj_en", "track")] == ["1", "0", "1", "1", "1"]
    assert gated[:4] == [12, 22, 40, 53]
    assert opened == [edge + 2 for edge in gated if edge + 2 < edges]
