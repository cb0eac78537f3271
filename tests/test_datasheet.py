import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_values(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_spread_known_answer_both_orders(tmp_path):
    rising = write_values(tmp_path / "a.csv", ["d,tt,4.5,ns,schematic", "d,ss_hot,7.0,ns,schematic",
                                               "d,ff_cold,3.6,ns,schematic"])
    falling = write_values(tmp_path / "b.csv", ["d,ff_cold,3.6,ns,schematic", "d,ss_hot,7.0,ns,schematic",
                                                "d,tt,4.5,ns,schematic"])
    for path in (rising, falling):
        assert datasheet.spread(datasheet.read_values(path)["d"]) == (3.6, 4.5, 7.0)


def test_sampled_row_files_under_its_corner(tmp_path):
    path = write_values(tmp_path / "v.csv", ['o,"tt, sigma of 40 samples",3.07,mV,schematic'])
    assert datasheet.spread(datasheet.read_values(path)["o"]) == (None, 3.07, None)


def test_negative_values_keep_their_sign(tmp_path):
    path = write_values(tmp_path / "v.csv", ["e,tt,-7.7,pct,schematic", "e,ss_cold,-11.4,pct,schematic",
                                             "e,ff_hot,-4.8,pct,schematic"])
    assert datasheet.spread(datasheet.read_values(path)["e"]) == (-11.4, -7.7, -4.8)


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "v.csv", ["d,tt,4.5ns,ns,schematic"])
    with pytest.raises(datasheet.RecordError):
        datasheet.read_values(path)


def test_unknown_corner_fails(tmp_path):
    path = write_values(tmp_path / "v.csv", ["d,nokit_tt,4.5,ns,schematic"])
    with pytest.raises(datasheet.RecordError):
        datasheet.read_values(path)


def test_missing_file_and_typical_fail(tmp_path):
    with pytest.raises(datasheet.RecordError):
        datasheet.read_values(tmp_path / "none.csv")
    with pytest.raises(datasheet.RecordError):
        datasheet.spread({"ss_hot": 1.0})


def test_missing_row_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    write_values(tmp_path / "spec" / "values.csv", ["delay_vcm_lo,tt,4.5,ns,schematic"])
    with pytest.raises(datasheet.RecordError):
        datasheet.collect(tmp_path)


def test_limit_missed_known_answers():
    assert datasheet.missed("400 max", (None, 402.5, None))
    assert not datasheet.missed("400 max", (None, 250.0, None))
    assert datasheet.missed("45 min", (44.0, 53.3, 55.8))
    assert not datasheet.missed("45 min", (53.2, 53.3, 55.8))
    assert not datasheet.missed("-20 to 20", (-12.7, -8.6, -6.3))
    assert datasheet.missed("-20 to 20", (-21.0, -8.6, -6.3))
    assert datasheet.missed("-20 to 20", (6.3, 8.6, 21.0))
    assert not datasheet.missed("", (None, 218.5, None))


def test_limit_missed_at_either_end_in_both_orders():
    assert datasheet.missed("0", (0, 0, 6)) and datasheet.missed("0", (6, 0, 0))
    assert datasheet.missed("10 max", (11.0, 4.5, 3.6)) and datasheet.missed("10 max", (3.6, 4.5, 11.0))
    assert not datasheet.missed("0", (0, 0, 0))


def test_garbled_limit_or_no_figure_fails():
    for limit in ("400 maximum", "max 400", "ten max", "-20 20"):
        with pytest.raises(datasheet.RecordError):
            datasheet.missed(limit, (None, 1.0, None))
    with pytest.raises(datasheet.RecordError):
        datasheet.missed("400 max", (None, None, None))


def test_missed_row_is_marked_in_the_table(tmp_path):
    (tmp_path / "spec").mkdir()
    rows = {source[1]: 1.0 for _, source, *_ in datasheet.PARAMETERS if source[0] == "row"}
    rows["supply_current"], rows["supply_worst_state"] = 351.1, 402.5
    lines = [f"{name},tt,{value},,schematic" for name, value in rows.items()]
    write_values(tmp_path / "spec" / "values.csv", lines)
    for bench in ("cmslew", "testmode", "gm"):
        for corner in datasheet.CORNERS:
            folder = tmp_path / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("cin_inp_ff = 218\ncin_inn_ff = 217\ncount = 129\n"
                                            "gm_min_us = 331\n")
    limits = {label: limit for label, _, _, limit, _ in datasheet.collect(tmp_path)}
    assert limits["Supply current, worst input state, one input at a rail included"] == "400 max, missed"
    assert limits["Supply current, +-20 mV at the three VCMs"] == "400 max"


def test_section_replaced_once():
    text = "head\n.. section: electrical\nold\n.. section: electrical end\ntail\n"
    assert datasheet.replace_section(text, "new") == (
        "head\n.. section: electrical\n\nnew\n\n.. section: electrical end\ntail\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.replace_section("no marks\n", "new")


def write_testmode(run, corner, count, error):
    folder = run / "spec" / "testmode" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"count = {count}\nt_inferred_ns = 3.1\nt_direct_ns = 3.36\n"
                                    f"err_pct = {error}\ntld_rise_ns = 0.29\n")


def test_testmode_table_rows_in_corner_order(tmp_path):
    for corner, count in zip(datasheet.CORNERS, (129, 97, 131, 160, 115)):
        write_testmode(tmp_path, corner, count, -7.7)
    rows = datasheet.testmode_table(tmp_path).splitlines()[3:8]
    assert [row.split()[:2] for row in rows] == [["tt", "129"], ["ss_hot", "97"], ["ss_cold", "131"],
                                                 ["ff_cold", "160"], ["ff_hot", "115"]]
    assert rows[0].split()[4] == "-7.7"


def test_testmode_table_missing_figure_fails(tmp_path):
    for corner in datasheet.CORNERS:
        write_testmode(tmp_path, corner, 129, -7.7)
    log = tmp_path / "spec" / "testmode" / "ss_cold" / "run.log"
    log.write_text(log.read_text().replace("count = 129\n", ""))
    with pytest.raises(datasheet.RecordError):
        datasheet.testmode_table(tmp_path)


def write_flow(run, flow, metrics):
    folder = run / "spec" / "flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        "route_violations = 0\nsetup_slack_slow_ns = 0.7064\nsetup_slack_fast_ns = 1.612\n"
        "hold_slack_slow_ns = 0.2743\nhold_slack_fast_ns = 0.1161\n")
    report = flow / datasheet.FLOW_REPORT
    report.parent.mkdir(parents=True)
    report.write_text(datasheet.json.dumps(metrics))


FLOW_METRICS = {"finish__design__die__area": 13582.7, "finish__design__core__area": 6439.31,
                "finish__design__instance__count__stdcell": 176,
                "finish__design__instance__count__class:sequential_cell": 33,
                "finish__design__instance__utilization": 0.464638}


def test_flow_text_known_figures(tmp_path):
    write_flow(tmp_path / "run", tmp_path / "flow", FLOW_METRICS)
    text = datasheet.flow_text(tmp_path / "run", tmp_path / "flow")
    assert "176 cells (33 flip-flops)" in text and "46.5% utilisation" in text
    assert "slow    0.706             0.274" in text
    assert "fast    1.612             0.116" in text


def test_flow_text_missing_metric_fails(tmp_path):
    metrics = dict(FLOW_METRICS)
    del metrics["finish__design__core__area"]
    write_flow(tmp_path / "run", tmp_path / "flow", metrics)
    with pytest.raises(datasheet.RecordError):
        datasheet.flow_text(tmp_path / "run", tmp_path / "flow")


def test_model_table_known_figures(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        "err_pct = 4.3279\ntpd_lo_ns = 4.692\ntpd_mid_ns = 4.669\ntpd_hi_ns = 5.099\n"
        "tran_lo_ns = 4.4533\ntran_mid_ns = 4.4753\ntran_hi_ns = 5.2586\ntpd_ratio = 1.094\n"
        "tran_ratio = 1.1808\n")
    text = datasheet.model_table(tmp_path)
    assert "+4.3%" in text
    assert "model                   4.692        4.669        5.099              1.094" in text
    (folder / "command.log").write_text("err_pct = -4.3\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.model_table(tmp_path)


def test_bench_figures_from_the_post_log(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: homrail enable\nno figures here\n")
    (tmp_path / "post.log").write_text("t_valid_ns = 224.6\nout_extra_edges = 12\n")
    assert datasheet.bench_figures(tmp_path)["out_extra_edges"] == 12
    (tmp_path / "post.log").write_text("nothing\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.bench_figures(tmp_path)


def test_sweep_body_without_a_characterise_run_fails(tmp_path):
    with pytest.raises(datasheet.RecordError):
        datasheet.sweep_body(tmp_path / "none")


# COMMON-MODE SLEW SWEEP
def write_slews(folder, counts):
    """counts: {slew: {corner: false edges}}, each written as its run's post log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "commit").write_text("abc1234\n")
    for slew, by_corner in counts.items():
        bench = datasheet.slew_name(slew)
        for corner, count in by_corner.items():
            run = folder / f"{bench}.{corner}" / "spec" / bench / corner
            run.mkdir(parents=True)
            (run / "post.log").write_text(f"cm_slew_edges = {count}\n")


def test_fastest_clean_ramp_known_answer(tmp_path):
    counts = {0.1: {"tt": 0, "ss_hot": 0}, 0.3: {"tt": 0, "ss_hot": 0},
              1: {"tt": 0, "ss_hot": 4}, 3: {"tt": 6, "ss_hot": 5}}
    write_slews(tmp_path, counts)
    assert datasheet.fastest_clean(datasheet.slew_edges(tmp_path)) == 0.3
    body = datasheet.slew_body(tmp_path)
    assert "is 0.3 V/ns (bench cmslew_0p3)" in " ".join(body.split())
    assert "abc1234" in body


def test_a_faster_clean_ramp_above_a_dirty_one_is_not_rated():
    assert datasheet.fastest_clean({0.1: {"tt": 0}, 0.3: {"tt": 2}, 1: {"tt": 0}}) == 0.1
    assert datasheet.fastest_clean({0.1: {"tt": 1}, 0.3: {"tt": 0}}) is None


def test_missing_slew_run_fails(tmp_path):
    write_slews(tmp_path, {0.1: {"tt": 0, "ss_hot": 0}})
    with pytest.raises(datasheet.RecordError):
        datasheet.slew_edges(tmp_path)
