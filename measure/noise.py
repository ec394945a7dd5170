import math
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.rawfile import read_rawfile

NOISE_PLOT = "Noise Spectral Density Curves"  # ngspice's noise1 plot
OUTPUT = "onoise_"
TOTAL = "onoise_spectrum"
SHARE_TOLERANCE = 0.02  # device powers against the total power
LARGEST = 5


def device_totals(names):
    """Names of the per-device total densities.

    ngspice names each generator after its device's total (onoise_rvin_thermal after onoise_rvin),
    so a name that another name continues with an underscore is a device total.
    """
    outputs = [name for name in names if name.startswith(OUTPUT) and name != TOTAL]
    stems = {name[:place] for name in outputs for place, letter in enumerate(name) if letter == "_"}
    return [name for name in outputs if name in stems]


def instance_path(name):
    """Netlist instance of a device density (onoise_n.xamp.xm1.nsg13_lv_nmos is xamp.xm1)."""
    element = name[len(OUTPUT):]
    letter, dot, path = element.partition(".")
    if not dot:
        return element

    # Flattened names begin with the element letter. OSDI devices (letter n) sit inside the kit's
    # own cells, so the cell instance is reported in place of the cell's inner device.
    segments = path.split(".")
    if letter == "n" and len(segments) > 1:
        segments.pop()
    return ".".join(segments)


def read_noise(path):
    """Total output rms in V and {instance path: rms in V} from the noise1 rawfile at path."""
    name = Path(path).name
    names, types, data = read_rawfile(path, NOISE_PLOT)
    if names[0] != "frequency":
        raise MeasureError(f"{name}: first vector is '{names[0]}', expected frequency")
    if TOTAL not in names:
        raise MeasureError(f"{name}: no {TOTAL}")
    if types[names.index(TOTAL)] != "voltage-density":
        raise MeasureError(f"{name}: {TOTAL} is {types[names.index(TOTAL)]}, expected voltage-density")

    frequencies = data[:, 0]
    if len(frequencies) < 2 or not np.all(np.diff(frequencies) > 0):
        raise MeasureError(f"{name}: frequencies do not rise")

    # INTEGRATED POWERS
    integrals = dict(zip(names, np.trapezoid(data ** 2, frequencies, axis=0)))
    total = integrals[TOTAL]
    powers = {}
    for device in device_totals(names):
        instance = instance_path(device)
        powers[instance] = powers.get(instance, 0.0) + integrals[device]

    if not powers:
        raise MeasureError(f"{name}: no device densities")
    if not total > 0:
        raise MeasureError(f"{name}: no output noise")
    balance = sum(powers.values()) / total
    if abs(balance - 1) > SHARE_TOLERANCE:
        raise MeasureError(f"{name}: device powers add up to {balance * 100:.1f} % of the total")
    return math.sqrt(total), {instance: math.sqrt(power) for instance, power in powers.items()}


def largest(shares, count=LARGEST):
    """The count largest (name, rms) pairs, largest first."""
    return sorted(shares.items(), key=lambda share: (-share[1], share[0]))[:count]


def noise_figures(states):
    """total_<state>_uv and share_<state>_<n>_uv, and one comment line per state naming the shares.

    states is {state: (total, shares)} as read_noise gives it. A state with fewer than five devices
    reads 0 for the missing places.
    """
    figures, notes = {}, []
    for state, (total, shares) in states.items():
        ranked = largest(shares)
        figures[f"total_{state}_uv"] = total * 1e6
        for place in range(LARGEST):
            figures[f"share_{state}_{place + 1}_uv"] = ranked[place][1] * 1e6 if place < len(ranked) else 0.0
        notes.append(f"# {state}: " + ", ".join(f"{device} {rms * 1e6:.3g} uV" for device, rms in ranked))
    return figures, notes
