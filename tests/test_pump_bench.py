import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def output_cells(text, first, second):
    """Cells of the two instances named first and second, each with its output and input nets."""
    cells = []
    for name in (first, second):
        match = re.search(rf"(?mi)^{name}\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+(sg13g2_\w+)", text)
        if not match:
            raise ValueError(f"no instance {name}")
        cells.append(match.groups())
    return cells


def test_output_cells_are_read():
    text = "XU1 c b vdd vss sg13g2_inv_1\nXU2 div c vdd vss sg13g2_inv_4 $ edge\n"
    assert output_cells(text, "XU1", "XU2") == [("c", "b", "sg13g2_inv_1"), ("div", "c", "sg13g2_inv_4")]
    with pytest.raises(ValueError):
        output_cells(text, "XU1", "XU3")


def test_pump_bench_drives_div_with_the_converter_output_cells():
    converter = output_cells((ROOT / "ip" / "cml2cmos.sp").read_text(), "XU1", "XU2")
    bench = (ROOT / "benches" / "pump.sp").read_text()
    for copy in (1, 2, 3):
        cells = output_cells(bench, f"xdivc{copy}", f"xdivd{copy}")
        assert [cell for _, _, cell in cells] == [cell for _, _, cell in converter]
        assert cells[1][0] == f"div{copy}" and cells[1][1] == cells[0][0]
