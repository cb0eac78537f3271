import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
from caps_script import run_reader  # noqa: E402


def netlist(caps, cell="hr_gmeq"):
    lines = [f".subckt {cell} lb_a lb_b vdd vss"]
    for index, (first, second, value) in enumerate(caps):
        lines.append(f"Cw{index} {first} {second} {value}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run(tmp_path, text, *nets, environment=None):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    env = dict(os.environ, SIGNOFF_NETLIST=str(path)) if environment is None else environment
    return run_reader("node_caps.py", ["hr_gmeq", *nets], env)


def test_totals_and_largest_in_both_orders(tmp_path):
    # va carries 30 fF (20 to vss and 10 to y), y 15 fF and g6 5 fF.
    caps = [("va", "vss", "20f"), ("va", "y", "10f"), ("y", "vdd", "5f"), ("g6", "vss", "5f")]
    for order in (("va", "y", "g6"), ("g6", "y", "va")):
        result, figures = run(tmp_path, netlist(caps), *order)
        assert result.returncode == 0, result.stderr
        assert figures["va_ff"] == pytest.approx(30)
        assert figures["y_ff"] == pytest.approx(15)
        assert figures["g6_ff"] == pytest.approx(5)
        assert figures["largest_ff"] == pytest.approx(30)


def test_missing_net_fails(tmp_path):
    result, _ = run(tmp_path, netlist([("va", "vss", "20f")]), "va", "dn")
    assert result.returncode != 0
    assert "net dn is missing" in result.stderr


def test_garbled_or_absent_netlist_fails(tmp_path):
    result, _ = run(tmp_path, netlist([("va", "vss", "twenty")]), "va")
    assert result.returncode != 0
    result, _ = run(tmp_path, netlist([("va", "vss", "20f")], cell="other"), "va")
    assert result.returncode != 0
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    result, _ = run(tmp_path, netlist([("va", "vss", "20f")]), "va", environment=environment)
    assert result.returncode != 0
