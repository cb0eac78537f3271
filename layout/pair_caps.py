#!/usr/bin/env python3
"""Node capacitances of the input pairs, each against its mirror twin, from an extracted netlist."""

import os
import re
import sys

# Each entry is a figure name and two twins. A single net is its total capacitance, and a
# pair of nets is the coupling between them. A coupling's mismatch is taken against the total
# of the drain it lands on, because a common-mode step injects the difference into that node
# and a fraction of a femtofarad would otherwise read as tens of percent.
TWINS = [
    ("n_drain", ("ndp",), ("ndm",), None),
    ("p_drain", ("pdp",), ("pdm",), None),
    ("gate", ("gp",), ("gn",), None),
    ("gn_pdp", ("gn", "pdp"), ("gp", "pdm"), ("pdp", "pdm")),
    ("gn_ndp", ("gn", "ndp"), ("gp", "ndm"), ("ndp", "ndm")),
]

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


def value_farad(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    number, suffix = match.groups()
    scale = 1.0
    if suffix:
        letter = suffix[0].lower()
        if suffix.lower().startswith("meg") or letter not in UNITS:
            raise NetlistError(f"unexpected unit in capacitance {text!r}")
        scale = UNITS[letter]
    return float(number) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(text, cell):
    """Capacitors and ports of one subcircuit, as ({(net, net): farad}, [ports])."""
    inside = False
    found = False
    ports = []
    caps = {}
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                found = True
                ports = words[2:]
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line too short: {line}")
        first, second = words[1], words[2]
        value = value_farad(words[3])
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        caps[key] = caps.get(key, 0.0) + value
    if not found:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    if not caps:
        raise NetlistError(f"subcircuit {cell} holds no capacitor")
    return caps, ports


def node_total(caps, net):
    return sum(value for key, value in caps.items() if net in key)


def measure(caps, nets):
    for net in {net for _, left, right, _ in TWINS for net in left + right}:
        if net not in nets:
            raise NetlistError(f"net {net} is missing from the netlist")
    figures = {}
    mismatches = []
    for name, left, right, victims in TWINS:
        values = []
        for side in (left, right):
            if len(side) == 1:
                values.append(node_total(caps, side[0]))
            else:
                values.append(caps.get(tuple(sorted(side)), 0.0))
        largest = max(values)
        if victims:
            largest = max(node_total(caps, net) for net in victims)
        mismatch = 0.0 if largest == 0 else abs(values[0] - values[1]) / largest * 100
        figures[f"{'_'.join(left)}_ff"] = values[0] * 1e15
        figures[f"{'_'.join(right)}_ff"] = values[1] * 1e15
        figures[f"{name}_mismatch_pct"] = mismatch
        mismatches.append(mismatch)
    figures["mismatch_pct"] = max(mismatches)
    return figures


def read_cell(path, cell):
    """The cell's capacitors and every net they or its ports name."""
    with open(path) as handle:
        caps, ports = read_subckt(handle.read(), cell)
    return caps, set(ports) | {net for key in caps for net in key}


def report(tool, path, cell, figures_of):
    """Prints the figures of one cell of a netlist, or stops with the reason it could not."""
    try:
        caps, nets = read_cell(path, cell)
        figures = figures_of(caps, nets)
    except (OSError, NetlistError) as error:
        raise SystemExit(f"{tool}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: pair_caps.py CELL [NETLIST]  (NETLIST defaults to $SIGNOFF_NETLIST)")
    cell = argv[1]
    path = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SystemExit("pair_caps: no netlist given and SIGNOFF_NETLIST is not set")
    report("pair_caps", path, cell, measure)


if __name__ == "__main__":
    main(sys.argv)
