import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError  # noqa: E402
from measure.files import read_text  # noqa: E402

CORNER_LINE = re.compile(r"\* run at \w+, ([0-9.]+) V, (-?[0-9.]+) C(, .*)?$")
CELLS_TITLE = "* The cells of bench "
EXTRACTED = re.compile(r"\* goush_core, extracted\b")


def describe_run(folder):
    """Corner text, such as "tt (1.2 V, 27 C)", and netlist kind of one bench run folder.

    The corner is the folder's name, its supply and temperature come from run.sp. The kind is
    "extracted core" when cells.spice holds the core's extraction, else "schematic".
    """
    folder = Path(folder)
    first_line = read_text(folder / "run.sp").splitlines()[:1]
    match = CORNER_LINE.match(first_line[0].strip()) if first_line else None
    if not match:
        raise MeasureError(f"{folder / 'run.sp'}: first line does not name the corner")
    vdd, temp, _ = match.groups()

    cells = read_text(folder / "cells.spice").splitlines()
    if not cells or not cells[0].startswith(CELLS_TITLE):
        raise MeasureError(f"{folder / 'cells.spice'}: not a cell list written by signoff")
    kind = "extracted core" if any(EXTRACTED.match(line) for line in cells) else "schematic"
    return f"{folder.name} ({vdd} V, {temp} C)", kind
