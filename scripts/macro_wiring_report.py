#!/usr/bin/python3
"""Wiring of the macro's joins from its extraction and the three leaves' own: each clock line's wiring outside the leaves, what the joins add to the clock driver's ramp nodes, and the coupling of the bias lines to the clock lines."""

import argparse
import sys

from extraction_report import coupling, read_netlist, total

# Budgets of the macro's floorplan (architecture, "The whole macro"), in fF
ROUTE_FF = 10.0
BIAS_COUPLING_FF = 1.0

CLOCK_LINES = ("track", "track_b", "bypass", "bypass_b", "hold")
# The macro's net, and its name in each leaf that holds it
LEAF_NETS = {
    "track": {"core": "track", "clock": "track"},
    "track_b": {"core": "track_b", "clock": "track_b"},
    "bypass": {"core": "bypass", "clock": "bypass"},
    "bypass_b": {"core": "bypass_b", "clock": "bypass_b"},
    "hold": {"core": "hold", "clock": "hold"},
    "clk": {"clock": "clk"},
    "iref": {"core": "vbp", "clock": "vbp", "bias": "iref"},
    "vcp": {"core": "vcp", "bias": "vcp"},
    "xclock_bypass_ramp": {"clock": "bypass_ramp"},
    "xclock_track_ramp": {"clock": "track_ramp"},
    "xclock_hold_ramp": {"clock": "hold_ramp"},
}
CELLS = {"macro": "goush", "core": "goush_core", "clock": "goush_clock", "bias": "goush_bias"}
BIAS_LINES = ("iref", "vcp")
SWITCHING = CLOCK_LINES + ("clk",)


def report(extractions):
    """extractions maps macro, core, clock and bias to their pairs (F). Returns the route rows
    (net, macro fF, route fF, budget or None) and the coupling rows (bias line, clock line, fF,
    budget)."""
    for name, pairs in extractions.items():
        nets = {net for pair in pairs for net in pair}
        wanted = list(LEAF_NETS) if name == "macro" else [leaf[name] for leaf in LEAF_NETS.values() if name in leaf]
        missing = sorted({net for net in wanted if net not in nets})
        if missing:
            raise ValueError(f"nets missing from the {name} extraction: {' '.join(missing)}")

    routes = []
    for net, leaves in LEAF_NETS.items():
        macro = total(extractions["macro"], net) * 1e15
        inside = sum(total(extractions[leaf], name) for leaf, name in leaves.items()) * 1e15
        budget = ROUTE_FF if net in CLOCK_LINES else None
        routes.append((net, macro, macro - inside, budget))

    couplings = []
    for bias in BIAS_LINES:
        for line in SWITCHING:
            couplings.append((bias, line, coupling(extractions["macro"], bias, [line]) * 1e15, BIAS_COUPLING_FF))
    return routes, couplings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for name, cell in CELLS.items():
        parser.add_argument(f"--{name}", default=f"build/extracted/{cell}.spice", help=f"the extracted {cell}")
    args = parser.parse_args(argv)
    try:
        extractions = {name: read_netlist(getattr(args, name), cell)[0] for name, cell in CELLS.items()}
        routes, couplings = report(extractions)
    except (OSError, ValueError) as error:
        print(f"macro_wiring_report: {error}", file=sys.stderr)
        return 1

    for net, macro, route, budget in routes:
        verdict = "" if budget is None else f"  (budget {budget:g}){'  OVER' if route > budget else ''}"
        print(f"{net}_macro_ff = {macro:.3f}")
        print(f"{net}_route_ff = {route:.3f}{verdict}")
    for bias, line, figure, budget in couplings:
        print(f"{bias}_{line}_ff = {figure:.3f}  (budget {budget:g}){'  OVER' if figure > budget else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
