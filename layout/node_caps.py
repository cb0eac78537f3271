#!/usr/bin/env python3
"""Wiring capacitance of chosen nets from an extracted netlist, and the largest of them."""

import os
import sys

from pair_caps import NetlistError, node_total, report


def measure(caps, nets, wanted):
    figures = {}
    for net in wanted:
        if net not in nets:
            raise NetlistError(f"net {net} is missing from the netlist")
        figures[f"{net}_ff"] = node_total(caps, net) * 1e15
    figures["largest_ff"] = max(figures.values())
    return figures


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: node_caps.py CELL NET [NET ...]  (the netlist is $SIGNOFF_NETLIST)")
    cell, wanted = argv[1], argv[2:]
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SystemExit("node_caps: SIGNOFF_NETLIST is not set")
    report("node_caps", path, cell, lambda caps, nets: measure(caps, nets, wanted))


if __name__ == "__main__":
    main(sys.argv)
