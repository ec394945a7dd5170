import math
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.files import parse_number, read_text

NOISE_PLOT = "Noise Spectral Density Curves"  # ngspice's noise1 plot
OUTPUT = "onoise_"
TOTAL = "onoise_spectrum"
SHARE_TOLERANCE = 0.02  # device powers against the total power
LARGEST = 5


def read_header(lines, name):
    """{key: value} of the lines before Variables:, and the index of that line."""
    header = {}
    for index, line in enumerate(lines):
        if line.strip() == "Variables:":
            return header, index
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{name} line {index + 1}: not a header line")
        header[key.strip()] = value.strip()
    raise MeasureError(f"{name}: no Variables section")


def header_count(header, key, name):
    try:
        count = int(header.get(key, ""))
    except ValueError:
        raise MeasureError(f"{name}: '{key}' is missing or not an integer") from None
    if count < 1:
        raise MeasureError(f"{name}: {key} {count}")
    return count


def read_rawfile(path):
    """Names, types and a (points, vectors) array of a real ngspice ASCII rawfile holding one plot."""
    path = Path(path)
    lines = read_text(path).splitlines()
    header, start = read_header(lines, path.name)

    plot = header.get("Plotname")
    if plot != NOISE_PLOT:
        raise MeasureError(f"{path.name}: plot '{plot}', expected '{NOISE_PLOT}'")
    if "complex" in header.get("Flags", "").split():
        raise MeasureError(f"{path.name}: complex values")
    count = header_count(header, "No. Variables", path.name)
    points = header_count(header, "No. Points", path.name)

    # VARIABLES
    # Columns are separated by tabs, because OSDI generator names may hold spaces.
    names, types = [], []
    for number in range(start + 2, start + 2 + count):
        fields = lines[number - 1].strip().split("\t") if number <= len(lines) else []
        if len(fields) < 3 or fields[0] != str(len(names)) or not fields[2].strip():
            raise MeasureError(f"{path.name} line {number}: expected variable {len(names)}")
        names.append(fields[1])
        types.append(fields[2].split()[0])

    values_line = start + 1 + count
    if values_line >= len(lines) or lines[values_line].strip() != "Values:":
        raise MeasureError(f"{path.name} line {values_line + 1}: expected Values:")

    # VALUES
    words = [(word, f"{path.name} line {number}")
             for number, line in enumerate(lines[values_line + 1:], values_line + 2) for word in line.split()]
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path.name}: {len(words)} words after Values:, expected {points * (count + 1)}")

    data = np.empty((points, count))
    for point in range(points):
        first = point * (count + 1)
        word, place = words[first]
        if word != str(point):
            raise MeasureError(f"{place}: point index '{word}', expected {point}")
        data[point] = [parse_number(word, place) for word, place in words[first + 1:first + 1 + count]]
    return names, types, data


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
    names, types, data = read_rawfile(path)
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
