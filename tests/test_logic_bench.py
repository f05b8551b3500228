import math
from pathlib import Path

import pytest

from benches import logic
fits = logic.fits

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_passing_run():
    result = logic.parse_bench(text("logic_bench_pass.txt"))
    assert result == {"cases": 18, "failures": 0, "missed": []}


def test_missed_case_is_listed():
    result = logic.parse_bench(text("logic_bench_miss.txt"))
    assert result["failures"] == 2
    assert result["cases"] == 18
    assert result["missed"] == ["late_vcc"]


def test_garbled_case_line_fails():
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_bench(text("logic_bench_garbled.txt"))


def test_truncated_run_fails():
    with pytest.raises(logic.BenchError, match="no summary"):
        logic.parse_bench(text("logic_bench_truncated.txt"))


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_bench("")


def test_failures_must_match_summary():
    changed = text("logic_bench_pass.txt").replace("failures=0", "failures=1")
    with pytest.raises(logic.BenchError, match="failures"):
        logic.parse_bench(changed)


def test_dropped_case_fails():
    lines = [line for line in text("logic_bench_pass.txt").splitlines() if "late_vcc" not in line]
    changed = "\n".join(lines).replace("cases=18", "cases=17")
    with pytest.raises(logic.BenchError, match="late_vcc"):
        logic.parse_bench(changed)


def test_reset_counts():
    assert logic.parse_reset(text("logic_reset_pass.txt")) == 0
    assert logic.parse_reset(text("logic_reset_unknown.txt")) == 1


def test_reset_missing_or_empty_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text("logic_bench_pass.txt"))
    with pytest.raises(logic.BenchError):
        logic.parse_reset("logic.reset checks=0 unknown_outputs=0\n")


def test_record_without_equals_fails():
    with pytest.raises(ValueError, match="no '='"):
        fits.read_record(CASES / "logic_record_garbled.txt")


def test_bands_interpolate_geometrically():
    ring = {"f_low_ghz_band0": "1.0", "k_per_v_band0": "1.0", "f_low_ghz_band31": "4.0", "k_per_v_band31": "0.5"}
    f_low, k = fits.band_tables(ring, "ring")
    assert f_low[0] == pytest.approx(1.0)
    assert f_low[31] == pytest.approx(4.0)
    assert f_low[1] / f_low[0] == pytest.approx(4.0 ** (1 / 31))
    assert k[31] == pytest.approx(0.5)
    assert math.isclose(k[15], 1.0 - 0.5 * 15 / 31)


def test_bands_need_both_ends():
    with pytest.raises(ValueError, match="bands 0 and 31"):
        fits.band_tables({"f_low_ghz_band0": "1.0", "k_per_v_band0": "1.0"}, "ring")


def test_committed_package_is_current():
    assert (CASES / "logic_fits_pkg.sv").read_text() == fits.build()
