import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
from caps_script import run_reader  # noqa: E402
PORTS = "gp gn tailn tailp ndp ndm pdp pdm vdd vss"


def netlist(caps, cell="hr_inpairs", ports=PORTS):
    lines = ["* test netlist", f".subckt {cell} {ports}",
             "X0 ndp gp tailn vss sg13_hv_nmos w=6.25u l=1u"]
    for index, (first, second, value) in enumerate(caps):
        lines.append(f"Cw{index} {first} {second} {value}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# Every twin equal, 10 fF on each drain and 20 fF on each gate, apart from what a test changes.
BALANCED = [
    ("ndp", "vss", "10f"), ("ndm", "vss", "10f"),
    ("pdp", "vss", "10f"), ("pdm", "vss", "10f"),
    ("gp", "vss", "20f"), ("gn", "vss", "20f"),
]


def run(tmp_path, text, cell="hr_inpairs"):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    return run_reader("pair_caps.py", [cell, str(path)])


def test_balanced_pairs_read_zero(tmp_path):
    result, figures = run(tmp_path, netlist(BALANCED))
    assert result.returncode == 0, result.stderr
    assert figures["ndp_ff"] == pytest.approx(10)
    assert figures["gp_ff"] == pytest.approx(20)
    assert figures["mismatch_pct"] == 0


def test_node_mismatch_in_both_orders(tmp_path):
    for heavy, light in (("ndp", "ndm"), ("ndm", "ndp")):
        caps = BALANCED + [(heavy, "tailn", "2.5f")]
        _, figures = run(tmp_path, netlist(caps))
        assert figures[f"{heavy}_ff"] == pytest.approx(12.5)
        assert figures[f"{light}_ff"] == pytest.approx(10)
        assert figures["n_drain_mismatch_pct"] == pytest.approx(20)
        assert figures["mismatch_pct"] == pytest.approx(20)


def test_worst_is_picked_in_both_orders(tmp_path):
    small = ("pdm", "vdd", "0.2f")   # 2 % on the p drains
    large = ("gn", "vdd", "5f")      # 20 % on the gates
    for extra in ([small, large], [large, small]):
        _, figures = run(tmp_path, netlist(BALANCED + extra))
        assert figures["p_drain_mismatch_pct"] == pytest.approx(100 * 0.2 / 10.2, rel=1e-3)
        assert figures["gate_mismatch_pct"] == pytest.approx(20)
        assert figures["mismatch_pct"] == pytest.approx(20)


def test_coupling_is_taken_against_its_drain(tmp_path):
    # 1 fF from gn to pdp against none from gp to pdm lands on drains of 11 and 10 fF.
    caps = BALANCED + [("gn", "pdp", "1f")]
    _, figures = run(tmp_path, netlist(caps))
    assert figures["gn_pdp_ff"] == pytest.approx(1)
    assert figures["gp_pdm_ff"] == 0
    assert figures["gn_pdp_mismatch_pct"] == pytest.approx(100 / 11, rel=1e-3)
    swapped = BALANCED + [("pdm", "gp", "1e-15")]
    _, figures = run(tmp_path, netlist(swapped))
    assert figures["gp_pdm_ff"] == pytest.approx(1)
    assert figures["gn_pdp_mismatch_pct"] == pytest.approx(100 / 11, rel=1e-3)


def test_continuation_lines_and_units(tmp_path):
    text = netlist(BALANCED[1:] + [("ndp", "vss", "0.01p")]).replace("Cw5 gn vss 20f", "Cw5 gn\n+ vss 20f")
    result, figures = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert figures["ndp_ff"] == pytest.approx(10)
    assert figures["gn_ff"] == pytest.approx(20)


@pytest.mark.parametrize("text, message", [
    (netlist(BALANCED, cell="hr_gmeq"), "no subcircuit"),
    (netlist(BALANCED).replace("10f", "ten"), "unreadable"),
    (netlist(BALANCED).replace("Cw0 ndp vss", "Cw0 ndp"), "too short"),
    (netlist(BALANCED, ports=PORTS.replace("pdm ", "")).replace("pdm", "pdx"), "net pdm is missing"),
    (netlist([]), "holds no capacitor"),
    (netlist(BALANCED).replace("10f", "10meg", 1), "unexpected unit"),
])
def test_garbled_input_fails(tmp_path, text, message):
    result, _ = run(tmp_path, text)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_netlist_fails(tmp_path):
    result, _ = run_reader("pair_caps.py", ["hr_inpairs", str(tmp_path / "none.spice")])
    assert result.returncode != 0
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    result, _ = run_reader("pair_caps.py", ["hr_inpairs"], environment)
    assert result.returncode != 0
