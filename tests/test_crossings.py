import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import crossings  # noqa: E402


# FIGURES FROM A LOG
def test_figures_read_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nvos_lo_mv = 1.25\nnoise line = here\nvos_hi_mv = -3.5e-1\n")
    assert crossings.read_figures(log) == {"vos_lo_mv": 1.25, "vos_hi_mv": -0.35}


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vos_lo_mv = 1.25\nvos_mid_mv = 2,5\n")
    with pytest.raises(crossings.RecordError):
        crossings.read_figures(log)


def test_nan_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vos_lo_mv = nan\n")
    with pytest.raises(crossings.RecordError):
        crossings.read_figures(log)


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(crossings.RecordError):
        crossings.read_figures(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(crossings.RecordError):
        crossings.read_figures(tmp_path / "run.log")


# SPREAD
def test_summary_known_answer():
    stats = crossings.summary([1.0, 2.0, 3.0, 6.0])
    assert stats["n"] == 4
    assert stats["mean"] == pytest.approx(3.0)
    assert stats["sigma"] == pytest.approx(2.160247, rel=1e-6)
    assert (stats["least"], stats["greatest"]) == (1.0, 6.0)


def test_summary_same_in_both_orders():
    forward = crossings.summary([-4.0, 0.5, 7.0])
    backward = crossings.summary([7.0, 0.5, -4.0])
    assert forward == backward
    assert (forward["least"], forward["greatest"]) == (-4.0, 7.0)


def test_summary_needs_two_values():
    with pytest.raises(crossings.RecordError):
        crossings.summary([1.0])


# SIGNOFF'S TABLES
def test_values_joined_with_status(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\ngm_spread,tt,1.1428,,schematic\n")
    (tmp_path / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        "| gm text | at most 1.15 | 1.1428 |  | tt | 1.1428 | 1.1428 | met on the schematic |\n")
    rows, status = crossings.read_values(tmp_path)
    assert rows[0]["row"] == "gm_spread" and float(rows[0]["value"]) == pytest.approx(1.1428)
    assert status == {"gm text": "met on the schematic"}


def test_missing_table_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(crossings.RecordError):
        crossings.read_values(tmp_path)


# DOCUMENT SECTIONS
def test_section_replaced_in_place():
    text = "Head\n\n.. section: crossings\n\nold\n\n.. section: crossings end\n\nTail\n"
    new = crossings.replace_section(text, "crossings", "new")
    assert "old" not in new and "new" in new
    assert new.startswith("Head") and new.rstrip().endswith("Tail")
    added = crossings.replace_section(new, "mismatch", "samples")
    assert added.index("new") < added.index("samples")


# POST SCRIPTS
def test_post_figures_join_the_deck(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: enable\n")
    (tmp_path / "post.log").write_text("t_valid_ns = 231.3\n")
    assert crossings.bench_figures(tmp_path) == {"t_valid_ns": 231.3}
    (tmp_path / "run.log").write_text("vref = 2.5\n")
    assert crossings.bench_figures(tmp_path) == {"vref": 2.5, "t_valid_ns": 231.3}


def test_empty_post_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("vref = 2.5\n")
    (tmp_path / "post.log").write_text("Traceback (most recent call last):\n")
    with pytest.raises(crossings.RecordError):
        crossings.bench_figures(tmp_path)


# IBIAS COPIES
def test_ibias_deck_sets_current(tmp_path):
    deck = tmp_path / "gm.spice"
    deck.write_text("title\nib vdd ibias 10u\nrib ibias 0 10meg\n")
    text = crossings.ibias_deck(deck, 12)
    assert "ib vdd ibias 12u\n" in text
    assert "10u" not in text
    assert "rib ibias 0 10meg" in text


def test_ibias_deck_without_source_fails(tmp_path):
    deck = tmp_path / "gm.spice"
    deck.write_text("title\nib vdd ibias 10.5u\n")
    with pytest.raises(crossings.RecordError):
        crossings.ibias_deck(deck, 8)
    deck.write_text("ib vdd ibias 10u\nib vdd ibias 10u\n")
    with pytest.raises(crossings.RecordError):
        crossings.ibias_deck(deck, 8)


def test_ibias_config_lists_benches_and_rows(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "gm.spice").write_text("gm\nib vdd ibias 10u\n")
    path = crossings.ibias_config(tmp_path / "build" / "ibias", tmp_path / "bench" / "crossings.toml")
    config = crossings.tomllib.loads(path.read_text())
    assert config["include"] == "bench/crossings.toml"
    assert [bench["name"] for bench in config["bench"]] == ["gm_ib8", "gm_ib12"]
    assert [spec["figure"] for spec in config["spec"]] == ["gm_ib8.spread", "gm_ib12.spread"]
    assert all(spec["max"] == 1.15 for spec in config["spec"])
    assert "ib vdd ibias 8u" in (tmp_path / "build" / "ibias" / "gm_ib8.spice").read_text()


# MISMATCH SAMPLES
def write_samples(bench_dir, corner, values):
    for k, value in enumerate(values, start=1):
        sample = bench_dir / f"{corner}_sample_{k}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"vos_mid_mv = {value}\n" if value is not None else "Error\n")


def test_samples_in_numeric_order(tmp_path):
    write_samples(tmp_path, "tt", [1.0] * 12)
    names = [path.name for path in crossings.sample_dirs(tmp_path, "tt")]
    assert names[:3] == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]
    assert names[-1] == "tt_sample_12"


def test_first_samples_summed_again(tmp_path):
    # samples 1 to 4 spread by 2, the rest far out, so a wrong subset shows in the sigma
    values = [1.0, 3.0, 1.0, 3.0] + [-40.0, 40.0] * 3 + [0.0, 0.0]
    write_samples(tmp_path, "tt", values)
    lines = crossings.sample_lines(tmp_path, "tt", "offset", ["vos_mid_mv"], 0, first=4)
    every, first = lines
    assert every[3] == "12"
    assert first[3] == "4" and first[4] == "2" and first[5] == f"{math.sqrt(4 / 3):.3g}"
    assert first[6] == "1 to 3"


def test_failed_sample_is_counted_and_left_out(tmp_path):
    write_samples(tmp_path, "tt", [1.0, None, 3.0])
    (line,) = crossings.sample_lines(tmp_path, "tt", "offset", ["vos_mid_mv"], 0)
    assert line[3] == "2" and line[7] == "1 of 3 runs failed"


def test_too_few_samples_for_the_subset_fails(tmp_path):
    write_samples(tmp_path, "tt", [1.0, 2.0, 3.0])
    lines = crossings.sample_lines(tmp_path, "tt", "offset", ["vos_mid_mv"], 0, first=40)
    assert lines[-1][-1].startswith("failed")


def test_one_mismatch_run_chosen_by_name():
    runs = crossings.chosen_runs("offset:tt")
    assert [(run[0], run[1], run[3]) for run in runs] == [("offset", "tt", 200)]
    assert crossings.chosen_runs(None) == crossings.MISMATCH_RUNS


def test_unknown_mismatch_run_fails():
    with pytest.raises(crossings.RecordError):
        crossings.chosen_runs("offset:tt,ss_hot")
