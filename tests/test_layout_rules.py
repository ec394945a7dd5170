import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
SCRIPT = ROOT / "scripts" / "layout_rules.py"


def build(case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for line in (CASES / case).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        layer, datatype, *box = line.split()
        index = layout.layer(int(layer), int(datatype))
        top.shapes(index).insert(db.DBox(*map(float, box)))
    path = folder / (case.replace(".txt", ".gds"))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("case, rule", [
    ("lu_b_far.txt", "LU.b"),
    ("m1_wide.txt", "M1.e"),
    ("m1_wide_below.txt", "M1.e"),
    ("m3_plates.txt", "Mn.f"),
    ("tm2_lines.txt", "TM2.bR"),
])
def test_planted_violation_is_rejected(tmp_path, case, rule):
    code, output = run(build(case, tmp_path))
    assert code == 1
    assert f"{rule} on" in output


def test_far_n_plus_is_located(tmp_path):
    code, output = run(build("lu_b_far.txt", tmp_path))
    # Only the part beyond 20 um of the tie (right edge at x = 1) is reported.
    line = next(text for text in output.splitlines() if text.startswith("LU.b"))
    left, bottom, right, top = (float(word.strip("(),;")) for word in line.split(" at ")[1].split())
    assert left == pytest.approx(21.0, abs=0.05)
    assert right == pytest.approx(26.0, abs=0.001)


def test_clean_case_passes(tmp_path):
    code, output = run(build("good.txt", tmp_path))
    assert code == 0, output
    assert "0 violations" in output


def test_missing_file_fails(tmp_path):
    code, output = run(tmp_path / "none.gds")
    assert code == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no GDS stream")
    code, output = run(path)
    assert code == 2


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    code, output = run(path)
    assert code == 2
