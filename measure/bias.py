from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.files import read_table, read_text

# z from VM - 0.12 V to VM + 0.08 V, the hold range, in steps of 0.04 V
SHIFTS = (-0.12, -0.08, -0.04, 0.0, 0.04, 0.08)
FIELDS = 5  # SHIFT SOURCE_VDS SOURCE_VDSAT CASCODE_VDS CASCODE_VDSAT


def read_bias(path):
    """Array of the bias bench's points, one a shift of z, in the order of SHIFTS."""
    rows = read_table(path, FIELDS, len(SHIFTS))
    rows = rows[np.argsort(rows[:, 0])]
    if not np.allclose(rows[:, 0], SHIFTS, rtol=0, atol=1e-6):
        found = " ".join(f"{shift:g}" for shift in rows[:, 0])
        raise MeasureError(f"{Path(path).name}: shifts {found}, expected {' '.join(f'{s:g}' for s in SHIFTS)}")
    return rows


def check_log(path):
    """A failed operating point becomes a transient one without an error, so its log voids the run."""
    if "transient op" in read_text(path).lower():
        raise MeasureError(f"{Path(path).name}: an operating point was found by a transient run")


def bias_figures(rows):
    """Least saturation margins (|VDS| - |VDSAT|, mV) of the PMOS source and its cascode over the range."""
    source = (rows[:, 1] - rows[:, 2]) * 1e3
    cascode = (rows[:, 3] - rows[:, 4]) * 1e3
    return {
        "source_margin_mv": float(source.min()),
        "cascode_margin_mv": float(cascode.min()),
        "margin_mv": float(min(source.min(), cascode.min())),
    }


def measure_folder(folder):
    folder = Path(folder)
    check_log(folder / "run.log")
    return bias_figures(read_bias(folder / "bias.txt"))
