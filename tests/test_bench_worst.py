import itertools
import os
import re
import shutil
import subprocess

import pytest

BENCH = os.path.join(os.path.dirname(__file__), "..", "bench")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def block(deck, start, stop):
    text = open(os.path.join(BENCH, deck)).read()
    return text[text.index(start):text.index(stop, text.index(start))]


def run(tmp_path, lets, body, prints):
    deck = ["worst-value test", ".control"]
    deck += [f"let {name} = {value!r}" for name, value in lets.items()]
    deck += [body]
    deck += [f'echo "{name} = $&{name}"' for name in prints]
    deck += [".endc", ".end", ""]
    path = tmp_path / "t.sp"
    path.write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    text = done.stdout + done.stderr
    found = {}
    for name in prints:
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        found[name] = float(match.group(1)) if match else None
    return found, text


# OFFSET
OFFSET = block("offset.spice", "* LARGEST NOMINAL OFFSET", ".endc")


def test_offset_largest_magnitude_known_answer(tmp_path):
    found, _ = run(tmp_path, {"vos_lo_mv": -13.5, "vos_mid_mv": 2.0, "vos_hi_mv": -8.4}, OFFSET, ["vos_sys_max_mv"])
    assert found["vos_sys_max_mv"] == pytest.approx(13.5)


@pytest.mark.parametrize("order", list(itertools.permutations([-4.0, 1.5, 3.0])))
def test_offset_largest_magnitude_any_order(tmp_path, order):
    lets = dict(zip(["vos_lo_mv", "vos_mid_mv", "vos_hi_mv"], order))
    found, _ = run(tmp_path, lets, OFFSET, ["vos_sys_max_mv"])
    assert found["vos_sys_max_mv"] == pytest.approx(4.0)


def test_offset_missing_input_fails(tmp_path):
    found, text = run(tmp_path, {"vos_lo_mv": 1.0, "vos_mid_mv": 2.0}, OFFSET, ["vos_sys_max_mv"])
    assert "Error" in text or found["vos_sys_max_mv"] is None


# DELAY BENCH MARGINS
MARGINS = block("delay.spice", "* WORST MARGINS", "* FIGURES")
NAMES = [f"mpair_lo{i}" for i in range(1, 5)] + [f"msink_lo{i}" for i in range(1, 5)] \
    + [f"msink_hi{i}" for i in range(1, 5)] + [f"mcasc_lo{i}" for i in range(1, 5)] + [f"mcasc_hi{i}" for i in range(1, 5)]
FIGURES = ["pair_margin_lo", "sink_margin_lo", "sink_margin_hi", "casc_margin"]


def margins(**given):
    lets = {name: 0.3 for name in NAMES}
    lets.update(given)
    return lets


def test_margins_known_answer_in_millivolts(tmp_path):
    lets = margins(mpair_lo3=0.12, msink_lo2=-0.04, msink_hi4=0.25, mcasc_hi1=0.05)
    found, _ = run(tmp_path, lets, MARGINS, FIGURES)
    assert found == pytest.approx({"pair_margin_lo": 120.0, "sink_margin_lo": -40.0,
                                   "sink_margin_hi": 250.0, "casc_margin": 50.0})


@pytest.mark.parametrize("position", range(1, 5))
def test_pair_margin_smallest_at_any_state(tmp_path, position):
    lets = margins(**{f"mpair_lo{i}": 0.2 + 0.01 * i for i in range(1, 5)})
    lets[f"mpair_lo{position}"] = -0.03
    found, _ = run(tmp_path, lets, MARGINS, ["pair_margin_lo"])
    assert found["pair_margin_lo"] == pytest.approx(-30.0)


def test_cascode_margin_covers_both_common_modes(tmp_path):
    found, _ = run(tmp_path, margins(mcasc_lo2=0.07, mcasc_hi3=0.06), MARGINS, ["casc_margin"])
    assert found["casc_margin"] == pytest.approx(60.0)
    found, _ = run(tmp_path, margins(mcasc_lo2=0.06, mcasc_hi3=0.07), MARGINS, ["casc_margin"])
    assert found["casc_margin"] == pytest.approx(60.0)


def test_margins_missing_input_fails(tmp_path):
    lets = margins()
    del lets["msink_hi2"]
    found, text = run(tmp_path, lets, MARGINS, ["sink_margin_hi"])
    assert "Error" in text or found["sink_margin_hi"] is None
