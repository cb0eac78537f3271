import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import results  # noqa: E402

LIMITS = """
[[spec]]
name = "delay_vcm_lo"
figure = "delay.tpd_lo_ns"
max = 10
about = "propagation delay at VCM = 0.1 V"
"""

CONFIG = """
include = "{limits}"

[[spec]]
name = "model_error_5mv"
figure = "model.err_5mv_pct"
max = 15
about = "model delay against the transistors, 5 mV"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| model delay against the transistors, 5 mV | at most 15 | 3.1 | pct | ss_hot | 1.2 | 3.1 | met |
| propagation delay at VCM = 0.1 V | at most 10 | 6.07 | ns | ss_hot | 3.66 | 6.07 | met on the schematic |
"""


def project(tmp_path, table=TABLE):
    limits = tmp_path / "homrail.limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "homrail.toml"
    config.write_text(CONFIG.format(limits=limits))
    run = tmp_path / "homrail"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(table)
    return run, config


def test_rows_named_with_their_view(tmp_path):
    run, config = project(tmp_path)
    lines = results.results(run, config, "CI of abc1234")
    assert lines[0][:3] == ["model_error_5mv", "at most 15", "3.1"]
    assert lines[0][6] == "model against extracted core"
    assert lines[1][0] == "delay_vcm_lo"
    assert lines[1][4] == "ss_hot"
    assert lines[1][6] == "extracted core, other blocks schematic"
    assert lines[1][7] == "CI of abc1234, homrail"


def test_unknown_row_fails(tmp_path):
    run, config = project(tmp_path, TABLE.replace("0.1 V", "0.2 V"))
    with pytest.raises(results.RecordError):
        results.results(run, config, "CI")


def test_missing_table_fails(tmp_path):
    run, config = project(tmp_path)
    (run / "spec" / "table.md").unlink()
    with pytest.raises(results.RecordError):
        results.results(run, config, "CI")


def test_garbled_row_fails(tmp_path):
    run, config = project(tmp_path, TABLE.replace("| 3.1 | pct |", "| 3.1 |"))
    with pytest.raises(results.RecordError):
        results.results(run, config, "CI")


def test_empty_table_fails(tmp_path):
    run, config = project(tmp_path, "\n".join(TABLE.splitlines()[:2]) + "\n")
    with pytest.raises(results.RecordError):
        results.results(run, config, "CI")


def test_section_replaced_once():
    text = f"head\n{results.START}\nold\n{results.END}\ntail\n"
    new = results.replace_section(text, "| a |")
    assert new == f"head\n{results.START}\n\n| a |\n\n{results.END}\ntail\n"
    with pytest.raises(results.RecordError):
        results.replace_section("no marks", "| a |")


def test_shared_about_told_apart_by_corner(tmp_path):
    run, config = project(tmp_path)
    config.write_text(config.read_text() + '''
[[spec]]
name = "model_agreement"
figure = "model.err_pct"
max = 15
corners = ["tt"]
about = "model delay against the transistors, 5 mV"
''')
    config.write_text(config.read_text().replace('max = 15\nabout = "model delay', 'max = 15\ncorners = ["ss_hot"]\nabout = "model delay', 1))
    lines = results.results(run, config, "CI")
    assert lines[0][0] == "model_error_5mv"
    (run / "spec" / "table.md").write_text(TABLE.replace("| ss_hot | 1.2 |", "| elsewhere | 1.2 |"))
    with pytest.raises(results.RecordError):
        results.results(run, config, "CI")
