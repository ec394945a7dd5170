import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.bias import bias_figures, measure_folder, read_bias

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "bias"
GOOD = CASES / "good" / "bias.txt"


def write_points(folder, rows):
    (folder / "bias.txt").write_text("".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows))
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    return folder


def test_known_figures():
    figures = bias_figures(read_bias(GOOD))
    assert figures["source_margin_mv"] == pytest.approx(12.5)
    assert figures["cascode_margin_mv"] == pytest.approx(40.0)
    assert figures["margin_mv"] == pytest.approx(12.5)


def test_worst_device_in_both_orders(tmp_path):
    shifts = (-0.12, -0.08, -0.04, 0.0, 0.04, 0.08)
    source_worse = [(shift, 0.30, 0.29, 0.40, 0.37) for shift in shifts]
    cascode_worse = [(shift, 0.30, 0.27, 0.40, 0.39) for shift in shifts]
    assert measure_folder(write_points(tmp_path, source_worse))["margin_mv"] == pytest.approx(10.0)
    assert measure_folder(write_points(tmp_path, cascode_worse))["margin_mv"] == pytest.approx(10.0)
    assert measure_folder(write_points(tmp_path, cascode_worse))["source_margin_mv"] == pytest.approx(30.0)


def test_order_of_points(tmp_path):
    rows = [line.split() for line in GOOD.read_text().splitlines()]
    write_points(tmp_path, [[float(word) for word in row] for row in reversed(rows)])
    assert measure_folder(tmp_path) == pytest.approx(bias_figures(read_bias(GOOD)))


def test_saturation_lost(tmp_path):
    rows = [(shift, 0.25, 0.28, 0.40, 0.20) for shift in (-0.12, -0.08, -0.04, 0.0, 0.04, 0.08)]
    assert measure_folder(write_points(tmp_path, rows))["margin_mv"] == pytest.approx(-30.0)


@pytest.mark.parametrize("text, message", [
    ("-0.12 0.31 0.28 0.52 0.20\n", "1 records, expected 6"),
    ("-0.12 0.31 0.28 0.52\n" * 6, "4 fields, expected 5"),
    ("-0.12 0.31 0.28 0.52 volts\n" * 6, "is not a number"),
    ("".join(f"{shift} 0.31 0.28 0.52 0.20\n" for shift in (-0.12, -0.08, -0.04, 0, 0.04, 0.04)), "shifts"),
])
def test_bad_points(tmp_path, text, message):
    (tmp_path / "bias.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_bias(tmp_path / "bias.txt")


def test_missing_files(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure_folder(tmp_path)
    (tmp_path / "run.log").write_text("\n")
    with pytest.raises(MeasureError, match="cannot read"):
        measure_folder(tmp_path)


def test_transient_operating_point():
    with pytest.raises(MeasureError, match="transient run"):
        measure_folder(CASES / "transient")


def test_post():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "good"))
    result = subprocess.run([sys.executable, "-m", "measure.post", "bias"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["source_margin_mv", "cascode_margin_mv", "margin_mv"]
    assert float(figures["margin_mv"]) == pytest.approx(12.5)
