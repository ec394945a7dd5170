import re
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.files import read_text
from measure.rawfile import read_rawfile

TRANSIENT_PLOT = "Transient Analysis (linearized)"

# One transistor of the kit in ngspice's expanded listing: the OSDI device inside the kit's cell,
# then drain, gate, source and bulk.
DEVICE = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\.nsg13_lv_([np])mos\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s")

# First match wins, so the core's own blocks come before the core as a whole (its extraction).
BLOCKS = (
    ("clock", "xdut.xclock."),
    ("bias", "xdut.xbias."),
    ("network", "xdut.xcore.xnetwork."),
    ("amplifier", "xdut.xcore.xamplifier."),
    ("core", "xdut.xcore."),
)

CHANNEL_PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"))
BULK_PAIRS = (("gate", "bulk"), ("drain", "bulk"), ("source", "bulk"))


def block_of(instance):
    for block, prefix in BLOCKS:
        if instance.startswith(prefix):
            return block
    return None


def read_devices(path):
    """[(instance, 'n' or 'p', {terminal: node})] of the kit transistors in an expanded listing."""
    devices = []
    for line in read_text(path).splitlines():
        match = DEVICE.match(line)
        if match:
            instance, kind, *nodes = match.groups()
            devices.append((instance, kind, dict(zip(("drain", "gate", "source", "bulk"), nodes))))
    if not devices:
        raise MeasureError(f"{Path(path).name}: no sg13_lv transistor in the listing")
    return devices


def read_voltages(path):
    """{node: voltage array} from a transient rawfile, with ground as 0."""
    names, types, data = read_rawfile(path, TRANSIENT_PLOT)
    voltages = {"0": np.zeros(len(data))}
    for index, (name, kind) in enumerate(zip(names, types)):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            voltages[name[2:-1].lower()] = data[:, index]
    return voltages


def worst_pair(voltages, nodes, pairs, instance):
    """(largest magnitude in V, 'first-second') over the pairs of one device."""
    for node in nodes.values():
        if node not in voltages:
            raise MeasureError(f"{instance}: no voltage of node {node}")
    spans = [(float(np.max(np.abs(voltages[nodes[first]] - voltages[nodes[second]]))), f"{first}-{second}")
             for first, second in pairs]
    return max(spans)


def stress_figures(devices, voltages):
    """stress_BLOCK_v and stress_BLOCK_substrate_v for each block with devices, and a comment line per
    figure naming its device and pair.

    An NMOS's bulk is the p-substrate, so its bulk pairs are counted apart; a PMOS's bulk is its
    own n-well and counts with the channel pairs.
    """
    worst = {}
    for instance, kind, nodes in devices:
        block = block_of(instance)
        if block is None:
            continue
        local = [worst_pair(voltages, nodes, CHANNEL_PAIRS, instance)]
        if kind == "p":
            local.append(worst_pair(voltages, nodes, BULK_PAIRS, instance))
        candidates = {f"stress_{block}_v": max(local)}
        if kind == "n":
            candidates[f"stress_{block}_substrate_v"] = worst_pair(voltages, nodes, BULK_PAIRS, instance)
        for name, (volts, pair) in candidates.items():
            if name not in worst or volts > worst[name][0]:
                worst[name] = (volts, pair, instance)

    if not worst:
        raise MeasureError("no transistor of the blocks under test")
    figures = {name: volts for name, (volts, _, _) in worst.items()}
    notes = [f"# {name}: {instance} {pair}" for name, (_, pair, instance) in worst.items()]
    return figures, notes
