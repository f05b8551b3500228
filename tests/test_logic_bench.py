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
    assert (result["cases"], result["failures"], result["missed"]) == (25, 0, [])
    assert result["figures"]["counts_checked"] == "40"
    assert set(result["figures"]) >= {"run_after_us_n16", "peak_output_ratio_run_steps", "ref_lost_after_stop_ns"}


def test_missed_case_is_listed():
    result = logic.parse_bench(text("logic_bench_miss.txt"))
    assert result["failures"] == 2
    assert result["cases"] == 25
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
    changed = "\n".join(lines).replace("cases=25", "cases=24")
    with pytest.raises(logic.BenchError, match="late_vcc"):
        logic.parse_bench(changed)


def test_figure_reported_twice_fails():
    changed = text("logic_bench_pass.txt").replace("logic.misses", "logic.figure counts_checked 40\nlogic.misses")
    with pytest.raises(logic.BenchError, match="counts_checked reported twice"):
        logic.parse_bench(changed)


def test_figure_without_number_fails():
    changed = text("logic_bench_pass.txt").replace("logic.figure counts_checked 40", "logic.figure counts_checked forty")
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_bench(changed)


def test_negative_figure_is_read():
    changed = text("logic_bench_pass.txt").replace("logic.figure counts_checked 40", "logic.figure counts_checked -4.5")
    assert logic.parse_bench(changed)["figures"]["counts_checked"] == "-4.5"


def test_reset_counts():
    assert logic.parse_reset(text("logic_reset_pass.txt")) == 0
    assert logic.parse_reset(text("logic_reset_unknown.txt")) == 1


def test_reset_missing_or_empty_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text("logic_bench_pass.txt"))
    with pytest.raises(logic.BenchError):
        logic.parse_reset("logic.reset checks=0 unknown_outputs=0 states=012345\n")


def test_reset_must_reach_run():
    with pytest.raises(logic.BenchError, match="states 0123"):
        logic.parse_reset("logic.reset checks=400 unknown_outputs=0 states=0123\n")
    with pytest.raises(logic.BenchError, match="no single"):
        logic.parse_reset("logic.reset checks=400 unknown_outputs=0\n")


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


def test_model_fits_are_read(tmp_path):
    # the 4.0 GHz map's first harmonic of 30 ps is a peak pull of alpha T/(2 pi) at alpha 0.754
    maps = ('[{"target_hz": 2e9, "centre": 9e-12, "cos1": 6e-11, "sin1": 0.0}, '
            '{"target_hz": 4e9, "centre": 1.5e-11, "cos1": 1.8e-11, "sin1": -2.4e-11}]')
    path = tmp_path / "fits.json"
    path.write_text('{"pump": {"q_tup": 4.5e-15, "q_tdn": 4.3e-15}, "pull": {"maps": ' + maps + '}}')
    values = fits.read_model_fits(path)
    assert values["alpha"] == pytest.approx(2 * 3.14159265 * 30e-12 / 0.25e-9, rel=1e-6)
    assert (values["q_tup"], values["q_tdn"], values["centre"]) == (4.5e-15, 4.3e-15, 1.5e-11)


def test_model_fits_need_the_4ghz_map(tmp_path):
    path = tmp_path / "fits.json"
    path.write_text('{"pump": {"q_tup": 4.5e-15, "q_tdn": 4.3e-15}, "pull": {"maps": '
                    '[{"target_hz": 2e9, "centre": 9e-12, "cos1": 6e-11, "sin1": 0.0}]}}')
    with pytest.raises(ValueError, match="pull missing"):
        fits.read_model_fits(path)


def test_model_fits_need_the_pull(tmp_path):
    path = tmp_path / "fits.json"
    path.write_text('{"pump": {"q_tup": 4.5e-15, "q_tdn": 4.3e-15}}')
    with pytest.raises(ValueError, match="pull missing"):
        fits.read_model_fits(path)


def test_package_says_it_is_generated():
    first = (CASES / "logic_fits_pkg.sv").read_text().splitlines()[0]
    assert first.startswith("// generated by benches/logic/fits.py from ") and "runs/model.tt.fits.json" in first


def test_committed_package_is_current():
    assert (CASES / "logic_fits_pkg.sv").read_text() == fits.build()
