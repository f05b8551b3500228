import os

import pytest

from benches.cpu_record import bench_cpu, folder_cpu, main


def _deck(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("done\n")
    start = 1_700_000_000
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (start + seconds, start + seconds))


def test_printed_cpu_and_deck_times(tmp_path):
    spec = tmp_path / "jamclk" / "spec"
    (spec / "loop" / "tt").mkdir(parents=True)
    (spec / "loop" / "tt" / "command.log").write_text("cpu_fit_pump_s = 40\ncpu_total_s = 1483.7\n")
    (spec / "ramp" / "tt").mkdir(parents=True)
    (spec / "ramp" / "tt" / "command.log").write_text("cpu_s = 148\n")
    _deck(spec / "pump" / "tt", 33)
    _deck(spec / "pump" / "slow", 66)
    table = bench_cpu(spec)
    assert table["loop"] == {"tt": 1483.7} and table["ramp"] == {"tt": 148.0}
    assert table["pump"] == {"slow": 66.0, "tt": 33.0}


def test_record_totals(tmp_path, capsys):
    spec = tmp_path / "jamclk" / "spec"
    _deck(spec / "ring" / "tt", 60)
    _deck(tmp_path / "jamclk" / "faults" / "swap" / "run" / "spec" / "pump" / "tt", 120)
    main([str(tmp_path / "jamclk"), "--title", "test"])
    lines = capsys.readouterr().out.splitlines()
    assert "ring all 1.00" in lines and "fault:swap all 2.00" in lines and lines[-1] == "benches_and_faults all 3.00"


def test_missing_cpu_figure_fails(tmp_path):
    (tmp_path / "loop").mkdir()
    (tmp_path / "loop" / "command.log").write_text("locked = 1\n")
    with pytest.raises(ValueError):
        folder_cpu(tmp_path / "loop")


def test_log_older_than_deck_fails(tmp_path):
    _deck(tmp_path / "pump", -5)
    with pytest.raises(ValueError):
        folder_cpu(tmp_path / "pump")


def test_not_a_signoff_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path), "--title", "test"])
