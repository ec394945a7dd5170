from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.files import parse_number, read_text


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


def read_rawfile(path, plot_name):
    """Names, types and a (points, vectors) array of a real ngspice ASCII rawfile holding one plot."""
    path = Path(path)
    lines = read_text(path).splitlines()
    header, start = read_header(lines, path.name)

    plot = header.get("Plotname")
    if plot != plot_name:
        raise MeasureError(f"{path.name}: plot '{plot}', expected '{plot_name}'")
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
    # Long transient records are converted in one go. Only a bad word is looked for line by line,
    # to name its place.
    text = lines[values_line + 1:]
    words = " ".join(text).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path.name}: {len(words)} words after Values:, expected {points * (count + 1)}")

    table = np.array(words, dtype=object).reshape(points, count + 1)
    expected = np.arange(points).astype(str)
    wrong = np.nonzero(table[:, 0] != expected)[0]
    if len(wrong):
        point = wrong[0]
        place = word_place(text, point * (count + 1), values_line + 2, path.name)
        raise MeasureError(f"{place}: point index '{table[point, 0]}', expected {point}")
    try:
        data = table[:, 1:].astype(float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for index, word in enumerate(table[:, 1:].ravel()):
            point, column = divmod(index, count)
            parse_number(word, word_place(text, point * (count + 1) + column + 1, values_line + 2, path.name))
    return names, types, data


def word_place(lines, position, first_number, name):
    """'NAME line N' of the word at position among the words of lines, numbered from first_number."""
    for number, line in enumerate(lines, first_number):
        size = len(line.split())
        if position < size:
            return f"{name} line {number}"
        position -= size
    return name
