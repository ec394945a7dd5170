#!/usr/bin/env python3
"""Writes design-run wire loads (cparasitic to vss) into a copy of goush_clock.spice, never into the project's own file."""

import argparse
import re
import sys
from pathlib import Path

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "cparasitic"}
OUTPUTS = ("track", "track_b", "bypass", "bypass_b", "hold")
SUPPLIES = {"vdd", "vss"}


def cell_nodes(lines):
    """Ports and the inner nodes of the subcircuit, in order of first use."""
    ports, inner = [], []
    for line in lines:
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if not words[0].lower().startswith("x"):
            continue
        for word in words[1:]:
            if word in MODELS or "=" in word:
                break
            if word not in ports and word not in inner:
                inner.append(word)
    return ports, inner


def load_lines(loads):
    return [f"xwire_run_{node} {node} vss cparasitic c={value:g}f ; design-run load written by runs/clock_wiring.py\n"
            for node, value in loads]


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="goush_clock.spice of a copy of the project")
    parser.add_argument("--inner", type=float, default=5.0, help="fF on every inner node")
    parser.add_argument("--output", type=float, default=10.0, help="fF more on each of the five outputs")
    parser.add_argument("--node", help="load this one node only, with --load fF")
    parser.add_argument("--load", type=float, default=5.0)
    parser.add_argument("--list", action="store_true", help="print the inner nodes and stop")
    options = parser.parse_args(arguments)

    lines = options.netlist.read_text().splitlines(keepends=True)
    ports, inner = cell_nodes(lines)
    if options.list:
        print(" ".join(inner))
        return 0

    if options.node:
        if options.node not in inner and options.node not in OUTPUTS:
            print(f"error: {options.node} is not a node of the clock driver", file=sys.stderr)
            return 1
        loads = [(options.node, options.load)]
    else:
        loads = [(node, options.inner) for node in inner if node not in SUPPLIES]
        loads += [(node, options.output) for node in OUTPUTS]

    ends = [index for index, line in enumerate(lines) if re.match(r"\s*\.ends\b", line, re.I)]
    if len(ends) != 1:
        print("error: expected one .ends", file=sys.stderr)
        return 1
    header = ["* DESIGN-RUN WIRE LOADS\n"]
    lines[ends[0]:ends[0]] = header + load_lines(loads) + ["\n"]
    options.netlist.write_text("".join(lines))
    print(f"{len(loads)} loads written into {options.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
