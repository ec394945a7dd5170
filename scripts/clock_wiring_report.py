#!/usr/bin/python3
"""Wiring capacitance of the clock driver's nodes in its extraction, against the clock note's budget."""

import argparse
import sys

from extraction_report import read_netlist

# BUDGET
# Inner nodes 5 fF each, outputs 10 fF each inside the driver (the route to the core keeps its own
# 10 fF). Shifts in ps per fF of hold on and bypass on at ss_hot and ff_hot (make clock-sensitivity).
INNER_FF = 5.0
OUTPUT_FF = 10.0
SHIFTS = {
    "ramp_bias": (0, 0, -0.01, -0.01),
    "clock_b": (0.66, 0.27, -0.01, -0.01),
    "bypass_ramp": (0, 0, 1.75, 1.28),
    "bypass_ramp_tail": (0, 0.01, 0.38, 0.29),
    "clock_late": (-0.01, 0, 3.50, 1.51),
    "bypass_off": (-0.02, -0.01, 0.51, 0.21),
    "bypass_stack": (0, 0, 0.15, 0.09),
    "bypass_on": (0, 0, -0.05, -0.03),
    "track_late1": (-0.04, -0.06, -0.03, -0.01),
    "track_late2": (-0.01, -0.02, 0, 0),
    "track_ramp": (1.12, 0.82, -0.01, -0.01),
    "track_tail": (0.21, 0.11, -0.02, -0.01),
    "track_reset": (0.52, 0.47, 0, 0),
    "track_det": (0.42, 0.15, 0, 0),
    "track_late3": (0, 0, 0, 0),
    "track_det_stack": (0, 0, 0, 0),
    "track_on": (-0.01, 0, 0, 0),
    "bypass_pass": (-0.01, 0, 0.88, 0.31),
    "track_pass": (0.19, 0.08, 0, 0),
    "hold_ramp": (1.78, 1.40, 0, 0),
    "hold_tail": (0.46, 0.24, 0, 0),
    "hold_enable": (1.14, 0.41, 0, 0),
    "hold_off": (0.65, 0.26, 0, 0),
    "hold_stack": (0.24, 0.15, 0, 0),
    "track": (0, 0, 0, 0),
    "track_b": (0, 0, 0, 0),
    "bypass": (0, 0, 0.31, 0.13),
    "bypass_b": (0, 0, 0, 0),
    "hold": (0.30, 0.12, 0, 0),
}
EDGES = ("hold_on_ss_hot", "hold_on_ff_hot", "bypass_on_ss_hot", "bypass_on_ff_hot")
OUTPUTS = ("track", "track_b", "bypass", "bypass_b", "hold")

# Ramp nodes, and the lines that switch while a ramp runs, whose coupling into each must stay at
# 0.5 fF or less
RAMPS = ("bypass_ramp", "track_ramp", "hold_ramp", "bypass_ramp_tail", "track_tail", "hold_tail", "ramp_bias")
SWITCHING = ("clk", "clock_b", "hold")
COUPLING_FF = 0.5

def read_pairs(path):
    """Parasitic capacitance (F) of each pair of nets inside the goush_clock subcircuit."""
    pairs, _ = read_netlist(path, "goush_clock")
    return pairs


def total(pairs, net):
    return sum(c for (a, b), c in pairs.items() if net in (a, b))


def coupling(pairs, net, other):
    return pairs.get(tuple(sorted((net, other))), 0.0)


def report(pairs):
    """(node rows, coupling rows, weighted sums); node rows are (net, fF, budget or None)."""
    nets = {net for pair in pairs for net in pair}
    missing = [net for net in list(SHIFTS) + ["vbp"] if net not in nets]
    if missing:
        raise ValueError(f"nets missing from the extraction: {' '.join(missing)}")

    nodes = []
    for net in SHIFTS:
        budget = OUTPUT_FF if net in OUTPUTS else INNER_FF
        nodes.append((net, total(pairs, net) * 1e15, budget))
    nodes.append(("vbp", total(pairs, "vbp") * 1e15, None))

    couplings = []
    for ramp in RAMPS:
        for line in SWITCHING:
            couplings.append((ramp, line, coupling(pairs, ramp, line) * 1e15, COUPLING_FF))
    for line in SWITCHING + OUTPUTS[:4]:
        couplings.append(("vbp", line, coupling(pairs, "vbp", line) * 1e15, None))

    sums = {}
    for index, edge in enumerate(EDGES):
        sums[edge] = sum((figure - budget) * SHIFTS[net][index] for net, figure, budget in nodes if budget is not None)
    return nodes, couplings, sums


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/goush_clock.spice")
    args = parser.parse_args(argv)
    try:
        nodes, couplings, sums = report(read_pairs(args.netlist))
    except (OSError, ValueError) as error:
        print(f"clock_wiring_report: {error}", file=sys.stderr)
        return 1

    for net, figure, budget in nodes:
        if budget is None:
            print(f"{net}_wiring_ff = {figure:.3f}")
        else:
            print(f"{net}_wiring_ff = {figure:.3f}  (budget {budget:g}){'  OVER' if figure > budget else ''}")
    for net, line, figure, limit in couplings:
        verdict = "" if limit is None else f"  (budget {limit:g}){'  OVER' if figure > limit else ''}"
        print(f"{net}_{line}_ff = {figure:.3f}{verdict}")
    # The weighted rule: the excess over budget, times each node's shift, summed over the nodes of
    # one edge, must stay at zero or below.
    for edge, shift in sums.items():
        print(f"{edge}_excess_ps = {shift:.2f}{'  OVER' if shift > 0 else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
