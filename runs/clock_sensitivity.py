#!/usr/bin/env python3
"""Prints the clock bench's edge shifts per fF of the runs that make clock-sensitivity writes, one table a corner."""

import argparse
import re
import sys
from pathlib import Path

OUTPUTS = ("track", "track_b", "bypass", "bypass_b", "hold")

# EDGES, NAME AND CLOCK REFERENCE
EDGES = (
    ("bypass off", "t_bypass_fall", "t_clk_fall"),
    ("bypass_b on", "t_bypass_b_rise", "t_clk_fall"),
    ("TG off (track_b)", "t_track_b_rise", "t_clk_fall"),
    ("TG off (track)", "t_track_fall", "t_clk_fall"),
    ("hold on", "t_hold_rise", "t_clk_fall"),
    ("hold off", "t_hold_fall", "t_clk_rise"),
    ("bypass on", "t_bypass_rise", "t_clk_rise"),
    ("bypass_b off", "t_bypass_b_fall", "t_clk_rise"),
    ("TG on (track)", "t_track_rise", "t_clk_rise"),
)


def read_log(path):
    text = path.read_text()
    return {name: float(value) for name, value in re.findall(r"^(t_\w+)\s*=\s*(\S+)", text, re.M)}


def edge_times(path):
    values = read_log(path)
    missing = sorted({name for _, edge, reference in EDGES for name in (edge, reference)} - values.keys())
    if missing:
        raise SystemExit(f"error: {path} has no {', '.join(missing)}")
    return {label: (values[edge] - values[reference]) * 1e12 for label, edge, reference in EDGES}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder holding none/ and one folder a node")
    parser.add_argument("--load", type=float, default=5.0, help="fF added on each node")
    parser.add_argument("--corners", default="ss_hot,ff_hot")
    parser.add_argument("--inner", type=float, default=5.0, help="fF on every inner node in all/")
    parser.add_argument("--output", type=float, default=10.0, help="fF more on each output in all/")
    options = parser.parse_args(arguments)

    nodes = sorted(folder.name for folder in options.runs.iterdir() if folder.is_dir() and folder.name not in ("none", "all"))
    order = (options.runs / "order.txt")
    if order.exists():
        nodes = [node for node in order.read_text().split() if node in nodes]

    for corner in options.corners.split(","):
        base = edge_times(options.runs / "none" / "spec" / "clock" / corner / "run.log")
        print(f"\n{corner}, ps per fF ({options.load:g} fF added on one node at a time, clock bench)\n")
        print("| Node | " + " | ".join(label for label, _, _ in EDGES) + " |")
        print("|---" * (len(EDGES) + 1) + "|")
        total = [0.0] * len(EDGES)
        for node in nodes:
            loaded = edge_times(options.runs / node / "spec" / "clock" / corner / "run.log")
            shifts = [(loaded[label] - base[label]) / options.load for label, _, _ in EDGES]
            print(f"| {node} | " + " | ".join(f"{shift:.2f}" for shift in shifts) + " |")
            load = options.output if node in OUTPUTS else options.inner
            total = [sum_shift + shift * load for sum_shift, shift in zip(total, shifts)]

        # Linearity check against the copy with every load at once
        everything = options.runs / "all" / "spec" / "clock" / corner / "run.log"
        if everything.exists():
            loaded = edge_times(everything)
            print(f"\n{corner}, shift in ps with {options.inner:g} fF on every inner node and {options.output:g} fF "
                  "more on each output\n")
            print("| Sum | " + " | ".join(label for label, _, _ in EDGES) + " |")
            print("|---" * (len(EDGES) + 1) + "|")
            print("| single-node runs, summed | " + " | ".join(f"{shift:.1f}" for shift in total) + " |")
            print("| all loads at once | " + " | ".join(f"{loaded[label] - base[label]:.1f}" for label, _, _ in EDGES) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
