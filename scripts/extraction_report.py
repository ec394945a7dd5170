#!/usr/bin/python3
"""Wiring capacitance of the island y, z, out, outb and the amplifier's inner nodes in the extracted core, against the layout's budgets, or of iref and vcp in the extracted bias."""

import argparse
import re
import sys
from collections import defaultdict

# Names of nets in the flat netlist that the extraction writes
CLOCKS = ["track", "track_b", "bypass", "bypass_b", "hold"]
SENSITIVE = {
    "vin": ["vin"],
    "gate_tg": ["gate_tg"],
    "tg_boot_top": ["xnetwork_xboot_tg_top"],
    "tg_boot_bottom": ["xnetwork_xboot_tg_bottom"],
}
# Inner nodes of the amplifier, for the loop and noise testbenches that keep its schematic
AMPLIFIER_NETS = {
    "cascode": "xamplifier_cascode",
    "boost": "xamplifier_boost",
    "source": "xamplifier_xstage_source",
}
# Bias lines, which the amplifier's current source and cascode sit on
BIAS_NETS = ["iref", "vcp"]
MIM_FF_PER_UM2 = 1.5

# Budgets in fF, or as a fraction of C2 for the island
COUPLING_LIMIT_FF = 0.3
CLOCK_LIMIT_FF = 2.0
ISLAND_FRACTION = 0.05
NODE_LIMIT_FF = 50.0

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    unit = match.group(2).lower()
    if unit.endswith("f") and len(unit) > 1:
        unit = unit[:-1]
    if unit not in SCALE:
        raise ValueError(f"unknown unit in {text}")
    return float(match.group(1)) * SCALE[unit]


def read_netlist(path, cell="goush_core"):
    """Pairs of nets with their parasitic capacitance (F), and the MIM area on each net (um2)."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    inside = False
    pairs = defaultdict(float)
    mim_area = defaultdict(float)
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"short capacitor line: {line}")
            a, b = words[1], words[2]
            if a != b:
                pairs[tuple(sorted((a, b)))] += value(words[3])
        elif keyword.startswith("x") and "cap_cmim" in words:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            area = value(sizes["w"]) * value(sizes["l"]) * 1e12
            mim_area[words[1]] += area
            mim_area[words[2]] += area
    if not pairs:
        raise ValueError(f"no {cell} subcircuit with parasitic capacitors in {path}")
    return pairs, mim_area


def coupling(pairs, net, others):
    return sum(pairs.get(tuple(sorted((net, other))), 0.0) for other in others)


def total(pairs, net):
    return sum(c for (a, b), c in pairs.items() if net in (a, b))


def report(pairs, mim_area):
    for net in ["y", "z", "out", "outb"] + list(AMPLIFIER_NETS.values()):
        if not any(net in pair for pair in pairs):
            raise ValueError(f"net {net} is missing from the extraction")
    c2_ff = 0.0
    for net, area in mim_area.items():
        if net == "y":
            c2_ff = area * MIM_FF_PER_UM2
    if c2_ff <= 0:
        raise ValueError("no MIM capacitor on y")

    rows = []
    for name, nets in SENSITIVE.items():
        rows.append((f"y_{name}_ff", coupling(pairs, "y", nets) * 1e15, COUPLING_LIMIT_FF))
    for clock in CLOCKS:
        rows.append((f"y_{clock}_ff", coupling(pairs, "y", [clock]) * 1e15, CLOCK_LIMIT_FF))
    island = total(pairs, "y") * 1e15
    rows.append(("y_wiring_ff", island, ISLAND_FRACTION * c2_ff))
    rows.append(("y_wiring_pct", 100.0 * island / c2_ff, 100.0 * ISLAND_FRACTION))
    rows.append(("z_wiring_ff", total(pairs, "z") * 1e15, NODE_LIMIT_FF))
    rows.append(("out_wiring_ff", total(pairs, "out") * 1e15, NODE_LIMIT_FF))
    rows.append(("outb_wiring_ff", total(pairs, "outb") * 1e15, None))
    for name, net in AMPLIFIER_NETS.items():
        rows.append((f"{name}_wiring_ff", total(pairs, net) * 1e15, None))
    return c2_ff, rows


def bias_report(pairs):
    """Each bias line's wiring in all and to every other net (fF)."""
    rows = []
    for net in BIAS_NETS:
        if not any(net in pair for pair in pairs):
            raise ValueError(f"net {net} is missing from the extraction")
        rows.append((f"{net}_wiring_ff", total(pairs, net) * 1e15, None))
        others = sorted({other for pair in pairs if net in pair for other in pair if other != net})
        # The coupling between two bias lines is listed once, under the first.
        for other in others:
            if other in BIAS_NETS and BIAS_NETS.index(other) < BIAS_NETS.index(net):
                continue
            rows.append((f"{net}_{other}_ff", coupling(pairs, net, [other]) * 1e15, None))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/goush_core.spice")
    parser.add_argument("--bias", action="store_true", help="the netlist is the extracted goush_bias")
    parser.add_argument("--largest", type=int, default=0, help="also list the largest couplings of y, z and out")
    args = parser.parse_args(argv)
    try:
        if args.bias:
            pairs, _ = read_netlist(args.netlist, "goush_bias")
            rows = bias_report(pairs)
        else:
            pairs, mim_area = read_netlist(args.netlist)
            c2_ff, rows = report(pairs, mim_area)
    except (OSError, ValueError, KeyError) as error:
        print(f"extraction_report: {error}", file=sys.stderr)
        return 1

    if args.bias:
        for name, figure, _ in rows:
            print(f"{name} = {figure:.4g}")
        return 0

    print(f"c2_ff = {c2_ff:.1f}")
    for name, figure, limit in rows:
        verdict = "" if limit is None else ("  within" if figure <= limit else "  OVER")
        bound = "" if limit is None else f"  (budget {limit:.3g})"
        print(f"{name} = {figure:.4g}{bound}{verdict}")
    for net in ("y", "z", "out") if args.largest else ():
        ranked = sorted(((c, b if a == net else a) for (a, b), c in pairs.items() if net in (a, b)), reverse=True)
        print(f"# largest on {net}: " + ", ".join(f"{other} {c * 1e15:.2f}" for c, other in ranked[:args.largest]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
