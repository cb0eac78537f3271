import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def bench_formula():
    with open(os.path.join(ROOT, "bench", "loop.spice")) as handle:
        lines = [line.strip() for line in handle if line.startswith("let tlo = ")]
    assert len(lines) == 1, "loop bench must hold exactly one 'let tlo' line"
    return lines[0]


def run_toy(tmp_path, formula):
    deck = open(os.path.join(ROOT, "tests", "cases", "tian_toy.spice")).read()
    path = tmp_path / "toy.spice"
    path.write_text(deck.replace("FORMULA", formula))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    figures = dict(re.findall(r"^(pm_deg|dc_gain) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_tian_formula_known_margin(tmp_path):
    figures = run_toy(tmp_path, bench_formula())
    assert figures["pm_deg"] == pytest.approx(52.56, abs=0.5)
    assert figures["dc_gain"] == pytest.approx(100, rel=0.01)


def test_tian_formula_sign_matters(tmp_path):
    # the form without the leading minus returns -T, whose margin is far off
    flipped = bench_formula().replace("let tlo = -1 /", "let tlo = 1 /")
    figures = run_toy(tmp_path, flipped)
    assert abs(figures.get("pm_deg", 1e9) - 52.56) > 20
