import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import sweeps  # noqa: E402

DECK = os.path.join(os.path.dirname(__file__), "..", "bench", "cmslew.spice")


def test_slew_names():
    assert [sweeps.slew_name(slew) for slew in sweeps.SLEWS_V_NS] == [
        "cmslew_0p1", "cmslew_0p3", "cmslew_1", "cmslew_3"]


def test_every_ramp_takes_the_slew():
    with open(DECK) as handle:
        source = handle.read()
    deck = sweeps.cmslew_deck(source, 0.3)
    lines = deck.splitlines()
    assert lines[0].startswith("homrail cmslew at 0.3 V/ns")
    assert ".param slew=0.3" in lines
    assert deck.count("(vh-vl)*1e-9/slew") == 8
    assert deck.count("(vh-vl)*1e-9}") == 0
    # everything but the title, the note, the slew and the ramps is the bench itself
    untouched = [line for line in lines[2:] if line != ".param slew=0.3" and not line.startswith("*")]
    original = [line for line in source.splitlines()[1:] if not line.startswith("*")]
    assert [line.replace("*1e-9/slew", "*1e-9") for line in untouched] == original


def test_deck_without_its_ramps_fails():
    with pytest.raises(ValueError):
        sweeps.cmslew_deck("homrail cmslew: nothing\n.param vl=0.1\n", 1)
