import math
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.edges import EDGE_NAMES

STEP_NAMES = (
    "level_lo", "level_hi", "adc_up", "adc_down", "ref_hi", "ref_lo",
    "out_up", "out_down", "out_ref_hi", "out_ref_lo",
)

LOOP_RUNS = ("base", "v", "i")
LOOP_FIELDS = 5  # TIME VA VB IX IINJ
LOOP_MIN_SAMPLES = 64

LOOP_AC_RUNS = ("v", "i")
LOOP_AC_FIELDS = 9  # frequency, then real and imaginary parts of VA VB IX IINJ
LOOP_AC_MIN_POINTS = 20

# Printed times carry a few digits only, so the grid may wander by rounding but never by a step.
GRID_TOLERANCE = 1e-2


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None


def read_records(path, fields):
    """(place, words) for each record line, where every line must hold exactly `fields` words."""
    path = Path(path)
    records = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        place = f"{path.name} line {number}"
        if len(words) != fields:
            raise MeasureError(f"{place}: {len(words)} fields, expected {fields}")
        records.append((place, words))
    return records


def parse_number(word, place):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{place}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{place}: '{word}' is not finite")
    return value


def read_table(path, fields, count):
    """Array of shape (count, fields)."""
    rows = [[parse_number(word, place) for word in words] for place, words in read_records(path, fields)]
    if len(rows) != count:
        raise MeasureError(f"{Path(path).name}: {len(rows)} records, expected {count}")
    return np.array(rows)


def read_edges(path, names=EDGE_NAMES):
    """{period: {edge name: time in s}}, every name one of names."""
    periods = {}
    for place, (period_word, name, time_word) in read_records(path, 3):
        try:
            period = int(period_word)
        except ValueError:
            raise MeasureError(f"{place}: period '{period_word}' is not an integer") from None
        if name not in names:
            raise MeasureError(f"{place}: unknown edge '{name}'")
        edges = periods.setdefault(period, {})
        if name in edges:
            raise MeasureError(f"{place}: period {period} has {name} twice")
        edges[name] = parse_number(time_word, place)
    return periods


def read_pedestal(path):
    """(vin, held, sample) arrays of 7."""
    return tuple(read_table(path, 3, 7).T)


def read_step(path):
    """{name: value} with exactly the STEP_NAMES."""
    values = {}
    for place, (name, word) in read_records(path, 2):
        if name not in STEP_NAMES:
            raise MeasureError(f"{place}: unknown name '{name}'")
        if name in values:
            raise MeasureError(f"{place}: {name} given twice")
        values[name] = parse_number(word, place)

    missing = [name for name in STEP_NAMES if name not in values]
    if missing:
        raise MeasureError(f"{Path(path).name}: missing {' '.join(missing)}")
    return values


def read_func(path):
    """(expected, held, late, kick) arrays of 16."""
    return tuple(read_table(path, 4, 16).T)


def read_sfdr(path):
    """Array of 64 held samples."""
    return read_table(path, 1, 64)[:, 0]


def grid_error(times, step):
    """Largest distance of times from a grid of the given step through the first time."""
    return np.max(np.abs(times - times[0] - step * np.arange(len(times))))


def read_rows(path, fields, minimum):
    """Array of at least minimum rows of fields numbers each."""
    path = Path(path)
    rows = [[parse_number(word, place) for word in words] for place, words in read_records(path, fields)]
    if len(rows) < minimum:
        raise MeasureError(f"{path.name}: {len(rows)} records, expected at least {minimum}")
    return np.array(rows)


def read_loop_record(path):
    """Array of TIME VA VB IX IINJ rows on a uniform time grid."""
    path = Path(path)
    record = read_rows(path, LOOP_FIELDS, LOOP_MIN_SAMPLES)
    times = record[:, 0]
    step = (times[-1] - times[0]) / (len(times) - 1)
    if not step > 0 or grid_error(times, step) > GRID_TOLERANCE * step:
        raise MeasureError(f"{path.name}: time is not on a uniform grid")
    return record


def read_loop(folder, state):
    """{run: record} for the base, v and i runs of one loop state, checked for a shared time grid."""
    names = {run: f"loop_{state}_{run}.txt" for run in LOOP_RUNS}
    runs = {run: read_loop_record(Path(folder) / name) for run, name in names.items()}

    base = runs["base"]
    step = (base[-1, 0] - base[0, 0]) / (len(base) - 1)
    for run, record in runs.items():
        if len(record) != len(base):
            raise MeasureError(f"{names[run]}: {len(record)} records, {names['base']} has {len(base)}")
        if np.max(np.abs(record[:, 0] - base[:, 0])) > GRID_TOLERANCE * step:
            raise MeasureError(f"{names[run]}: time grid differs from {names['base']}")
    return runs


def read_loop_ac_record(path):
    """Frequencies in Hz, rising, and a complex array of VA VB IX IINJ columns."""
    path = Path(path)
    record = read_rows(path, LOOP_AC_FIELDS, LOOP_AC_MIN_POINTS)
    frequencies = record[:, 0]
    if not frequencies[0] > 0 or not np.all(np.diff(frequencies) > 0):
        raise MeasureError(f"{path.name}: frequencies do not rise from above 0 Hz")
    return frequencies, record[:, 1::2] + 1j * record[:, 2::2]


def read_loop_ac(folder, state):
    """{run: (frequencies, values)} for the v and i runs of one AC loop state, on one frequency grid."""
    names = {run: f"loop_ac_{state}_{run}.txt" for run in LOOP_AC_RUNS}
    runs = {run: read_loop_ac_record(Path(folder) / name) for run, name in names.items()}

    frequencies = runs["v"][0]
    other = runs["i"][0]
    if len(other) != len(frequencies) or not np.allclose(other, frequencies, rtol=1e-6, atol=0):
        raise MeasureError(f"{names['i']}: frequencies differ from {names['v']}")
    return runs
