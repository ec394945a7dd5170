import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.stress import read_devices, read_voltages, stress_figures

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
LISTING = CASES / "good" / "stress_listing.txt"
RAW = CASES / "good" / "stress_rawfile.txt"

EXPECTED = {
    "stress_clock_v": 1.3,
    "stress_clock_substrate_v": 1.3,
    "stress_network_v": 1.1,
    "stress_network_substrate_v": 1.7,
}


def test_devices_of_the_listing():
    devices = read_devices(LISTING)
    assert [(instance, kind) for instance, kind, _ in devices] == [
        ("xdut.xclock.xinv_n", "n"), ("xdut.xclock.xinv_p", "p"),
        ("xdut.xcore.xnetwork.xboot.xmtrack", "n"), ("xadc_n", "n")]
    assert devices[2][2] == {
        "drain": "vin", "gate": "xdut.xcore.xnetwork.gate",
        "source": "xdut.xcore.xnetwork.xboot.bottom", "bulk": "0"}


def test_known_figures():
    figures, notes = stress_figures(read_devices(LISTING), read_voltages(RAW))
    assert figures == pytest.approx(EXPECTED, abs=1e-9)
    assert "# stress_clock_v: xdut.xclock.xinv_n drain-source" in notes
    assert "# stress_network_substrate_v: xdut.xcore.xnetwork.xboot.xmtrack gate-bulk" in notes


def test_either_order():
    devices = read_devices(LISTING)
    figures, notes = stress_figures(devices[::-1], read_voltages(RAW))
    assert figures == pytest.approx(EXPECTED, abs=1e-9)
    assert "# stress_clock_v: xdut.xclock.xinv_n drain-source" in notes


def test_pmos_well_counts_with_the_channel():
    instance, kind, nodes = next(device for device in read_devices(LISTING) if device[1] == "p")
    well = dict(nodes, bulk="xdut.xcore.xnetwork.gate")
    figures, notes = stress_figures([(instance, kind, well)], read_voltages(RAW))
    assert figures == pytest.approx({"stress_clock_v": 1.7}, abs=1e-9)
    assert notes == ["# stress_clock_v: xdut.xclock.xinv_p gate-bulk"]


def test_missing_node():
    voltages = read_voltages(RAW)
    del voltages["xdut.xcore.xnetwork.gate"]
    with pytest.raises(MeasureError, match="no voltage of node xdut.xcore.xnetwork.gate"):
        stress_figures(read_devices(LISTING), voltages)


def test_listing_without_devices(tmp_path):
    (tmp_path / "listing.txt").write_text("   1 : vdd vdd 0 1.2\n")
    with pytest.raises(MeasureError, match="no sg13_lv transistor"):
        read_devices(tmp_path / "listing.txt")


def test_only_bench_devices():
    devices = [device for device in read_devices(LISTING) if device[0] == "xadc_n"]
    with pytest.raises(MeasureError, match="no transistor of the blocks"):
        stress_figures(devices, read_voltages(RAW))


@pytest.mark.parametrize("old, new, message", [
    ("Transient Analysis (linearized)", "AC Analysis", "plot 'AC Analysis'"),
    ("\t1.700000e+00\n\t7.000000e-01\n\t-1", "\t1.7O0000e+00\n\t7.000000e-01\n\t-1", "line 50: '1.7O0000e\\+00' is not a number"),
    ("No. Points: 3", "No. Points: 4", "words after Values:"),
])
def test_spoiled_rawfile(tmp_path, old, new, message):
    text = RAW.read_text()
    assert old in text
    (tmp_path / "stress.raw").write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        read_voltages(tmp_path / "stress.raw")


def test_post_without_files(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.post", "stress"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
