import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import bench_times  # noqa: E402

START = 1_700_000_000


def step(folder, name, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.log.cmd"
    log = folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (START + start, START + start))
    os.utime(log, (START + start + seconds, START + start + seconds))


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "run" / "spec"
    step(spec / "testmode" / "tt", "run", 0, 120)
    step(spec / "testmode" / "ss_hot", "run", 10, 300)
    step(spec / "enable" / "tt", "run", 0, 60)
    step(spec / "enable" / "tt", "post", 60, 6)
    step(spec / "offset" / "tt_sample_1", "run", 0, 90)
    step(spec / "offset" / "tt_sample_2", "run", 0, 150)
    step(tmp_path / "run" / "cells" / "hr_core", "extract", 0, 30)
    return tmp_path / "run"


# TIMES
def test_known_times(run):
    times = bench_times.bench_times(run)
    assert times["testmode"] == {"tt": (120, 1), "ss_hot": (300, 1)}
    assert times["enable"]["tt"] == (66, 1)
    assert times["offset"]["tt"] == (150, 2)


def test_longest_sample_in_either_order(tmp_path):
    for first, second in ((90, 150), (150, 90)):
        spec = tmp_path / f"case{first}" / "spec" / "offset"
        step(spec / "tt_sample_1", "run", 0, first)
        step(spec / "tt_sample_2", "run", 0, second)
        assert bench_times.bench_times(spec.parent.parent)["offset"]["tt"] == (150, 2)


def test_core_minutes_count_every_step(run):
    assert bench_times.core_minutes(run) == pytest.approx((120 + 300 + 66 + 90 + 150 + 30) / 60)


def test_table_rows_and_corner_order(run):
    table = bench_times.rst_table(bench_times.bench_times(run))
    lines = table.splitlines()
    assert lines[1].split()[:5] == ["Bench", "tt", "(s)", "ss_hot", "(s)"]
    testmode = next(line for line in lines if line.startswith("testmode"))
    assert testmode.split() == ["testmode", "120", "300", "5.0"]
    assert "150 (2 runs)" in table


def test_time_outs_against_the_slowest_corner(run, tmp_path):
    config = tmp_path / "homrail.toml"
    config.write_text('[[bench]]\nname = "testmode"\nminutes = 12\n\n'
                      '[[bench]]\nname = "enable"\nminutes = 3\n')
    table = bench_times.rst_table(bench_times.bench_times(run), bench_times.timeouts(config))
    rows = {line.split()[0]: line for line in table.splitlines()[3:-1]}
    assert rows["testmode"].split()[-4:] == ["12", "2.4", "(under", "3)"]
    assert rows["enable"].split()[-4:] == ["3", "2.7", "(under", "3)"]
    assert "not set" in rows["offset"]
    config.write_text('[[bench]]\nname = "testmode"\nminutes = 16\n')
    table = bench_times.rst_table(bench_times.bench_times(run), bench_times.timeouts(config))
    testmode = next(line for line in table.splitlines() if line.startswith("testmode"))
    assert testmode.split()[-2:] == ["16", "3.2"]


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "homrail.toml"
    config.write_text("[[bench]\nname = \n")
    with pytest.raises(bench_times.TimesError):
        bench_times.timeouts(config)


# BAD INPUT
def test_missing_folder_fails(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(tmp_path / "nothing")
    assert bench_times.main([str(tmp_path / "nothing")]) == 1


def test_unfinished_step_fails(run):
    (run / "spec" / "testmode" / "tt" / "run.log").unlink()
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(run)


def test_log_older_than_its_command_fails(run):
    log = run / "spec" / "testmode" / "tt" / "run.log"
    os.utime(log, (START - 5, START - 5))
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(run)


def test_run_without_command_file_fails(run):
    (run / "spec" / "gm" / "tt").mkdir(parents=True)
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_times(run)
