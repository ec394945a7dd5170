import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError
from measure.files import read_loop_ac, read_loop_ac_record
from measure.loop_ac import ac_figures, ac_loop_gain
from measure.post import measure_bench

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"

FREQUENCIES = np.geomspace(100, 10e9, 161)  # dec 20, as the deck sweeps

# KNOWN LOOPS
A0 = 1000  # 60 dB
POLE = 1e6
# With the second pole at the unity-gain frequency, |T| there is A0 / (sqrt(1 + (fu / POLE)^2) sqrt(2)).
UNITY = POLE * math.sqrt(A0 ** 2 / 2 - 1)
TWO_POLE_MARGIN = 180 - math.degrees(math.atan(UNITY / POLE)) - 45
LEAK = 250  # Hz, like the held nodes' leakage


def one_pole(frequencies, dc_gain=A0):
    return dc_gain / (1 + 1j * frequencies / POLE)


def two_pole(frequencies, dc_gain=A0):
    return one_pole(frequencies, dc_gain) / (1 + 1j * frequencies / UNITY)


def leaky_two_pole(frequencies):
    return two_pole(frequencies) * 1j * frequencies / (LEAK + 1j * frequencies)


# NODE RECORDS
GA, CA, CB = 10e-3, 50e-15, 1e-12


def runs(gain, frequencies=FREQUENCIES):
    """(frequencies, VA VB IX IINJ) of the v and i runs for a loop of the given gain, with the
    amplifier's load split into ya at za and yb at zb."""
    s = 2j * np.pi * frequencies
    ya, yb = GA + s * CA, s * CB
    x = gain * (ya + yb)
    total = x + ya + yb

    vb = -ya / total
    voltage = np.column_stack([1 + vb, vb, yb * vb, np.zeros_like(vb)])
    node = 1 / total
    current = np.column_stack([node, node, -(x + ya) * node, np.ones_like(node)])
    return (frequencies, voltage), (frequencies, current)


def write_record(path, frequencies, values):
    columns = [frequencies]
    for column in values.T:
        columns += [column.real, column.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def write_state(folder, state, gain):
    for run, (frequencies, values) in zip(("v", "i"), runs(gain)):
        write_record(folder / f"loop_ac_{state}_{run}.txt", frequencies, values)


# KNOWN ANSWERS


def test_one_pole():
    figures = ac_figures(FREQUENCIES, one_pole(FREQUENCIES))
    unity = POLE * math.sqrt(A0 ** 2 - 1)
    assert figures["dc_gain"] == pytest.approx(60, abs=0.01)
    assert figures["unity"] == pytest.approx(unity, rel=2e-3)
    assert figures["phase_margin"] == pytest.approx(180 - math.degrees(math.atan(unity / POLE)), abs=0.1)
    assert figures["gain_margin"] is None


@pytest.mark.parametrize("loop", [two_pole, leaky_two_pole], ids=["two_pole", "leaky"])
def test_two_pole(loop):
    figures = ac_figures(FREQUENCIES, loop(FREQUENCIES))
    assert figures["dc_gain"] == pytest.approx(60, abs=0.01)
    assert figures["unity"] == pytest.approx(UNITY, rel=5e-3)
    assert figures["phase_margin"] == pytest.approx(TWO_POLE_MARGIN, abs=0.2)
    assert abs(TWO_POLE_MARGIN - 45) < 0.2


def test_twice_the_gain():
    figures = ac_figures(FREQUENCIES, two_pole(FREQUENCIES, 2 * A0))
    assert figures["dc_gain"] == pytest.approx(66.02, abs=0.01)
    assert figures["unity"] > 1.3 * UNITY
    assert figures["phase_margin"] < TWO_POLE_MARGIN - 5


def test_gain_margin():
    def loop(frequencies):
        return A0 / ((1 + 1j * frequencies / POLE) * (1 + 1j * frequencies / 2e9) ** 2)

    def phase(frequency):
        return math.degrees(math.atan(frequency / POLE) + 2 * math.atan(frequency / 2e9)) - 180

    crossover = brentq(phase, 1e9, 1e10)
    figures = ac_figures(FREQUENCIES, loop(FREQUENCIES))
    assert figures["phase_crossover"] == pytest.approx(crossover, rel=5e-3)
    assert figures["gain_margin"] == pytest.approx(-20 * math.log10(abs(loop(crossover))), abs=0.05)


# REFUSED LOOPS


def test_positive_feedback():
    with pytest.raises(MeasureError, match="expected near 0 for negative feedback"):
        ac_figures(FREQUENCIES, -two_pole(FREQUENCIES))


def test_no_plateau():
    # A leakage corner at 10 kHz and a pole at 30 kHz leave a peak instead of a plateau.
    gain = A0 * 1j * FREQUENCIES / (10e3 + 1j * FREQUENCIES) / (1 + 1j * FREQUENCIES / 30e3)
    with pytest.raises(MeasureError, match="no flat plateau"):
        ac_figures(FREQUENCIES, gain)


def test_sweep_starts_on_the_pole():
    frequencies = np.geomspace(1e6, 10e9, 81)
    with pytest.raises(MeasureError, match="no flat plateau"):
        ac_figures(frequencies, two_pole(frequencies))


def test_plateau_frequency():
    # The leaky loop's gain peaks near sqrt(LEAK POLE), 16 kHz.
    figures = ac_figures(FREQUENCIES, leaky_two_pole(FREQUENCIES))
    assert figures["plateau"] == pytest.approx(math.sqrt(LEAK * POLE), rel=0.13)
    assert ac_figures(FREQUENCIES, one_pole(FREQUENCIES))["plateau"] == FREQUENCIES[0]


# DOUBLE INJECTION


def test_gain_from_node_records():
    frequencies, gain = ac_loop_gain(*runs(two_pole(FREQUENCIES)))
    assert np.allclose(gain, two_pole(FREQUENCIES), rtol=1e-9)


def test_reversed_probe():
    voltage, current = runs(two_pole(FREQUENCIES))
    reversed_runs = [(frequencies, values[:, [1, 0, 2, 3]]) for frequencies, values in (voltage, current)]
    with pytest.raises(MeasureError):
        ac_figures(*ac_loop_gain(*reversed_runs))


def test_swapped_runs():
    voltage, current = runs(two_pole(FREQUENCIES))
    with pytest.raises(MeasureError, match="voltage run: no injection"):
        ac_loop_gain(current, voltage)


def test_missing_current():
    voltage, (frequencies, current) = runs(two_pole(FREQUENCIES))
    current = current.copy()
    current[40, 3] = 0
    with pytest.raises(MeasureError, match="current run: no injection"):
        ac_loop_gain(voltage, (frequencies, current))


# FILES AND COMMAND


@pytest.mark.parametrize("hold, track", [(leaky_two_pole, one_pole), (one_pole, leaky_two_pole)])
def test_bench_states(tmp_path, hold, track):
    write_state(tmp_path, "hold", hold(FREQUENCIES))
    write_state(tmp_path, "track", track(FREQUENCIES))
    figures = measure_bench("loop_ac", tmp_path)
    one_pole_margin = 180 - math.degrees(math.atan(POLE * math.sqrt(A0 ** 2 - 1) / POLE))
    margins = {one_pole: one_pole_margin, leaky_two_pole: TWO_POLE_MARGIN}
    assert figures["pm_hold_deg"] == pytest.approx(margins[hold], abs=0.2)
    assert figures["pm_track_deg"] == pytest.approx(margins[track], abs=0.2)
    assert figures["dc_gain_hold_db"] == pytest.approx(60, abs=0.01)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.post", "loop_ac"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_loop_ac(tmp_path):
    write_state(tmp_path, "hold", leaky_two_pole(FREQUENCIES))
    write_state(tmp_path, "track", one_pole(FREQUENCIES))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert list(figures) == [name.format(state) for state in ("hold", "track")
                             for name in ("dc_gain_{}_db", "plateau_{}_khz", "ugb_{}_mhz", "pm_{}_deg")]
    assert float(figures["dc_gain_hold_db"]) == pytest.approx(60, abs=0.01)
    assert float(figures["ugb_hold_mhz"]) == pytest.approx(UNITY / 1e6, rel=5e-3)
    assert float(figures["pm_hold_deg"]) == pytest.approx(TWO_POLE_MARGIN, abs=0.2)
    assert [line[:7] for line in lines if line.startswith("#")] == ["# hold:", "# track"]


@pytest.mark.parametrize("name", ["loop_ac_hold_v.txt", "loop_ac_track_i.txt"])
def test_post_missing_file(tmp_path, name):
    write_state(tmp_path, "hold", two_pole(FREQUENCIES))
    write_state(tmp_path, "track", two_pole(FREQUENCIES))
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: cannot read ") and name in result.stderr


@pytest.mark.parametrize("name, message", [
    ("loop_ac_word.txt", "'nan0' is not a number"),
    ("loop_ac_short.txt", "12 records, expected at least 20"),
    ("loop_ac_fields.txt", "7 fields, expected 9"),
    ("loop_ac_falling.txt", "frequencies do not rise"),
])
def test_garbled_record(name, message):
    with pytest.raises(MeasureError, match=message):
        read_loop_ac_record(CASES / "garbled" / name)


def test_frequency_grids_differ(tmp_path):
    write_state(tmp_path, "hold", two_pole(FREQUENCIES))
    voltage, current = runs(two_pole(FREQUENCIES))
    write_record(tmp_path / "loop_ac_hold_i.txt", FREQUENCIES * 1.01, current[1])
    with pytest.raises(MeasureError, match="frequencies differ"):
        read_loop_ac(tmp_path, "hold")
