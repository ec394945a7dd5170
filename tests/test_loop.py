import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError
from measure.files import read_loop, read_loop_record
from measure.loop import double_injection, hold_point, loop_figures, loop_gain, margin_figures
from measure.post import measure_bench

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"

# LOOP UNDER TEST
A0 = 300
P1, P2 = 2 * np.pi * 3e6, 2 * np.pi * 2e9
GA, CA = 10e-3, 50e-15
LIGHT_CB, HEAVY_CB = 0.5e-12, 2e-12  # about 53 and 32 degrees of margin

# RECORDS
POINTS, STEP = 512, 100e-12
WIDTH, DELAY = 100e-12, 1e-9
PULSE_V, PULSE_I = 10e-3, 100e-6
BASE_LEVELS = (0.6, 0.6, 20e-6, 0.0)


def admittances(s, cb):
    """x = gm H of the inverting amplifier, Ya and Yb."""
    return A0 * GA / ((1 + s / P1) * (1 + s / P2)), GA + s * CA, s * cb


def true_gain(frequency, cb):
    x, ya, yb = admittances(2j * np.pi * frequency, cb)
    return x / (ya + yb)


def true_phase(frequency, cb):
    frequencies = np.geomspace(1e5, frequency, 4000)
    return np.degrees(np.unwrap(np.angle(true_gain(frequencies, cb))))[-1]


def true_figures(cb):
    """Phase margin in degrees, unity-gain frequency in Hz, gain in dB at the lowest record bin and
    gain margin in dB."""
    unity = brentq(lambda frequency: abs(true_gain(frequency, cb)) - 1, 1e7, 1e10, xtol=1e-3)
    low = 20 * np.log10(abs(true_gain(1 / (POINTS * STEP), cb)))
    crossover = brentq(lambda frequency: true_phase(frequency, cb) + 180, unity, 2e10, xtol=1e-3)
    return 180 + true_phase(unity, cb), unity, low, -20 * np.log10(abs(true_gain(crossover, cb)))


def records(cb, width=WIDTH, delay=DELAY):
    """Base, voltage and current runs of the loop, columns TIME VA VB IX IINJ."""
    time = np.arange(POINTS) * STEP
    pulse = np.fft.rfft(np.exp(-((time - delay) / width) ** 2 / 2))
    x, ya, yb = admittances(2j * np.pi * np.fft.rfftfreq(POINTS, STEP), cb)
    total = x + ya + yb

    base = np.column_stack([time] + [np.full(POINTS, level) for level in BASE_LEVELS])

    # vx from za to zb, nothing into zb
    vx = PULSE_V * pulse
    vb = -ya * vx / total
    voltage = [vx + vb, vb, yb * vb, np.zeros_like(vb)]

    # vx at 0 V, iinj into zb
    iinj = PULSE_I * pulse
    node = iinj / total
    current = [node, node, -(x + ya) * node, iinj]

    def run(spectra):
        difference = np.column_stack([np.zeros(POINTS)] + [np.fft.irfft(part, POINTS) for part in spectra])
        return base + difference

    return base, run(voltage), run(current)


def write_state(folder, state, runs):
    for name, record in zip(("base", "v", "i"), runs):
        np.savetxt(folder / f"loop_{state}_{name}.txt", record, fmt="%.9e")


def write_states(folder, cbs, hold_shift=0.0, track_shift=0.0):
    """Records of the four loop states, with z and za moved by the shifts in the hold and track runs."""
    shifts = {"hold": hold_shift, "track": track_shift}
    for state, cb in zip(("hold", "track", "booster_hold", "booster_track"), cbs):
        runs = records(cb)
        for record in runs:
            record[:, [1, 2]] += shifts.get(state, 0.0)
        write_state(folder, state, runs)


def measure(runs):
    margins = margin_figures(*loop_gain(*runs))
    return margins["phase_margin"], margins["unity"], margins["lowest_bin_gain"]


# DOUBLE INJECTION


def test_double_injection_gives_loaded_gain():
    s = 2j * np.pi * np.geomspace(1e6, 1e10, 9)
    x, ya, yb = admittances(s, LIGHT_CB)
    voltage_ratio, current_ratio = (x + yb) / ya, (x + ya) / yb
    assert double_injection(voltage_ratio, current_ratio) == pytest.approx(x / (ya + yb), rel=1e-12)


def test_loading_matters():
    # Up to 3 GHz, below the second unity crossing of (x + yb) / ya, which tends to CB / CA.
    frequencies = np.geomspace(1e6, 3e9, 20000)
    x, ya, yb = admittances(2j * np.pi * frequencies, LIGHT_CB)
    margin = margin_figures(frequencies, x / (ya + yb))["phase_margin"]
    assert abs(margin_figures(frequencies, (x + yb) / ya)["phase_margin"] - margin) > 10
    assert abs(margin_figures(frequencies, (x + ya) / yb)["phase_margin"] - margin) > 10


# MARGIN FROM A KNOWN GAIN


@pytest.mark.parametrize("margin", [60, 30, -30])
def test_margin_branch(margin):
    unity = 500e6
    delay = np.radians(90 - margin) / (2 * np.pi * unity)
    frequencies = np.linspace(5e6, 2e9, 400)
    gain = unity / (1j * frequencies) * np.exp(-2j * np.pi * frequencies * delay)
    figures = margin_figures(frequencies, gain)
    assert figures["phase_margin"] == pytest.approx(margin, abs=0.5)
    assert figures["unity"] == pytest.approx(unity, rel=1e-3)
    assert figures["lowest_bin"] == 5e6
    assert figures["lowest_bin_gain"] == pytest.approx(20 * np.log10(100), abs=1e-9)


# GAIN MARGIN AND CROSSINGS

POLE = 100e6


def three_poles(frequencies, dc_gain):
    """Three equal poles: the phase reaches -180 degrees at sqrt(3) POLE, where the gain is dc_gain / 8."""
    return dc_gain / (1 + 1j * frequencies / POLE) ** 3


@pytest.mark.parametrize("dc_gain", [4, 2])
def test_known_gain_margin(dc_gain):
    frequencies = np.geomspace(1e6, 1e10, 2000)
    figures = margin_figures(frequencies, three_poles(frequencies, dc_gain))
    assert figures["gain_margin"] == pytest.approx(20 * np.log10(8 / dc_gain), abs=0.01)
    assert figures["phase_crossover"] == pytest.approx(np.sqrt(3) * POLE, rel=1e-3)


def test_no_phase_crossover():
    frequencies = np.linspace(5e6, 2e9, 400)
    figures = margin_figures(frequencies, 500e6 / (1j * frequencies))
    assert figures["gain_margin"] is None
    assert figures["phase_crossover"] is None
    assert figures["band_top"] == 2e9


def two_phase_crossovers(frequencies, late_bump):
    """An integrator whose phase dips below -180 degrees twice, near 1 and 4 GHz. late_bump raises
    the gain where the second dip begins (3.06 GHz)."""
    octaves = np.log2(frequencies / 1e9)
    phase = -90 - 120 * np.exp(-octaves ** 2 / 0.5) - 120 * np.exp(-(octaves - 2) ** 2 / 0.5)
    magnitude = 300e6 / frequencies * (1 + late_bump * np.exp(-(octaves - 1.614) ** 2 / 0.02))
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("late_bump, worst", [(0, "early"), (5, "late")])
def test_gain_margin_takes_the_worst_crossover(late_bump, worst):
    frequencies = np.geomspace(5e6, 2e10, 4000)
    gain = two_phase_crossovers(frequencies, late_bump)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = phase < -180
    edges = frequencies[1:][below[1:] != below[:-1]]
    assert len(edges) == 4

    margins = -20 * np.log10(np.abs(np.interp(edges, frequencies, np.abs(gain))))
    early, late = min(margins[:2]), min(margins[2:])
    assert abs(early - late) > 3
    expected = early if worst == "early" else late
    assert expected == min(early, late)
    figures = margin_figures(frequencies, gain)
    assert figures["gain_margin"] == pytest.approx(expected, abs=0.05)


def test_second_unity_crossing_is_refused():
    frequencies = np.geomspace(5e6, 2e10, 2000)
    peak = 15 * np.exp(-np.log(frequencies / 1.5e9) ** 2 / 0.02)
    gain = 200e6 / (1j * frequencies) * (1 + peak)
    with pytest.raises(MeasureError, match="crosses unity 3 times"):
        margin_figures(frequencies, gain)


def test_gain_starts_below_one():
    frequencies = np.linspace(5e6, 2e9, 400)
    with pytest.raises(MeasureError, match="below one at the lowest bin"):
        margin_figures(frequencies, 1e6 / (1j * frequencies))


# SYNTHETIC RECORDS


@pytest.mark.parametrize("cb", [LIGHT_CB, HEAVY_CB], ids=["53deg", "32deg"])
def test_loop_from_records(cb):
    margin, unity, low = measure(records(cb))
    true_margin, true_unity, true_low, _ = true_figures(cb)
    assert margin == pytest.approx(true_margin, abs=1)
    assert unity == pytest.approx(true_unity, rel=0.03)
    assert low == pytest.approx(true_low, abs=0.1)


def test_heavy_load_is_not_sixty():
    margin = measure(records(HEAVY_CB))[0]
    assert 28 < margin < 36


def test_swapped_injection():
    base, voltage, current = records(LIGHT_CB)
    with pytest.raises(MeasureError, match="voltage run: no injected pulse"):
        measure((base, current, voltage))


@pytest.mark.parametrize("swap", [
    lambda record: record * [1, 1, 1, -1, 1],
    lambda record: record * [1, 1, 1, 1, -1],
    lambda record: record[:, [0, 2, 1, 3, 4]],
], ids=["ix_negated", "iinj_negated", "probe_reversed"])
def test_swapped_sign(swap):
    runs = [swap(record) for record in records(LIGHT_CB)]
    with pytest.raises(MeasureError, match="below one at the lowest bin"):
        measure(runs)


@pytest.mark.parametrize("run", [1, 2], ids=["v", "i"])
def test_no_response(run):
    runs = list(records(LIGHT_CB))
    runs[run] = runs[0].copy()
    with pytest.raises(MeasureError, match="no injected pulse"):
        measure(runs)


def test_crossing_above_resolved_band():
    with pytest.raises(MeasureError, match="no unity-gain crossing"):
        measure(records(LIGHT_CB, width=1e-9, delay=8e-9))


def test_response_not_settled():
    base, voltage, current = records(LIGHT_CB)
    voltage[POINTS // 2:, 2] += 1e-3
    with pytest.raises(MeasureError, match="voltage run: VB has not settled"):
        measure((base, voltage, current))


# FILES AND COMMAND


@pytest.mark.parametrize("hold_cb, track_cb", [(LIGHT_CB, HEAVY_CB), (HEAVY_CB, LIGHT_CB)])
def test_bench_states(tmp_path, hold_cb, track_cb):
    write_states(tmp_path, (hold_cb, track_cb, LIGHT_CB, LIGHT_CB))
    figures = measure_bench("loop", tmp_path)
    assert figures["pm_hold_deg"] == pytest.approx(true_figures(hold_cb)[0], abs=1)
    assert figures["pm_track_deg"] == pytest.approx(true_figures(track_cb)[0], abs=1)


@pytest.mark.parametrize("hold_cb, track_cb", [(LIGHT_CB, HEAVY_CB), (HEAVY_CB, LIGHT_CB)])
def test_booster_worst_state(tmp_path, hold_cb, track_cb):
    write_states(tmp_path, (LIGHT_CB, LIGHT_CB, hold_cb, track_cb))
    figures = measure_bench("loop", tmp_path)
    heavy = true_figures(HEAVY_CB)[0]
    assert figures["pm_booster_hold_deg"] == pytest.approx(true_figures(hold_cb)[0], abs=1)
    assert figures["pm_booster_track_deg"] == pytest.approx(true_figures(track_cb)[0], abs=1)
    assert figures["pm_booster_deg"] == pytest.approx(heavy, abs=1)


# HOLD POINT


@pytest.mark.parametrize("hold_shift, track_shift, expected", [(0.05, 0.0, 50.0), (0.0, 0.03, -30.0)])
def test_hold_point(tmp_path, hold_shift, track_shift, expected):
    write_states(tmp_path, (LIGHT_CB, HEAVY_CB, LIGHT_CB, LIGHT_CB), hold_shift, track_shift)
    figures = measure_bench("loop", tmp_path)
    assert figures["hold_z_mv"] == pytest.approx(expected, abs=1e-3)
    assert figures["pm_hold_deg"] == pytest.approx(true_figures(LIGHT_CB)[0], abs=1)


def test_hold_point_not_settled():
    hold, track = records(LIGHT_CB)[0], records(HEAVY_CB)[0]
    hold[-20:, 2] += 2e-3
    with pytest.raises(MeasureError, match="hold base run: z moves 2 mV"):
        hold_point(hold, track)
    track[-3:, 2] -= 5e-3
    with pytest.raises(MeasureError, match="track base run: z moves 5 mV"):
        hold_point(records(LIGHT_CB)[0], track)


def test_missing_gain_margin_is_a_note(tmp_path):
    states = {"hold": records(LIGHT_CB)}
    frequencies, gain = loop_gain(*states["hold"])
    band_top = frequencies[-1]
    figures, notes = loop_figures({"hold": dict(zip(("base", "v", "i"), states["hold"]))})
    assert "gm_hold_db" in figures
    assert notes == []

    # Cut the band below the phase crossover by widening the injected pulse.
    wide = records(LIGHT_CB, width=0.3e-9, delay=3e-9)
    figures, notes = loop_figures({"hold": dict(zip(("base", "v", "i"), wide))})
    assert "gm_hold_db" not in figures and "gm_hold_mhz" not in figures
    assert len(notes) == 1 and notes[0].startswith("# hold: no gain margin")
    assert band_top > 2.41e9


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.post", "loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_loop(tmp_path):
    write_states(tmp_path, (LIGHT_CB, HEAVY_CB, HEAVY_CB, LIGHT_CB))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    names = ["pm_{}_deg", "ugb_{}_mhz", "gm_{}_db", "gm_{}_mhz", "gain_{}_lowest_bin_db", "lowest_bin_{}_mhz"]
    states = ["hold", "track", "booster_hold", "booster_track"]
    assert list(figures) == [name.format(state) for state in states for name in names] + ["hold_z_mv", "pm_booster_deg"]
    assert float(figures["hold_z_mv"]) == 0

    hold, track = true_figures(LIGHT_CB), true_figures(HEAVY_CB)
    assert float(figures["pm_hold_deg"]) == pytest.approx(hold[0], abs=1)
    assert float(figures["ugb_hold_mhz"]) == pytest.approx(hold[1] / 1e6, rel=0.03)
    assert float(figures["gain_hold_lowest_bin_db"]) == pytest.approx(hold[2], abs=0.1)
    assert float(figures["lowest_bin_hold_mhz"]) == pytest.approx(1e-6 / (POINTS * STEP), rel=1e-3)
    assert float(figures["gm_hold_db"]) == pytest.approx(hold[3], abs=0.1)
    assert float(figures["pm_track_deg"]) == pytest.approx(track[0], abs=1)
    assert float(figures["ugb_track_mhz"]) == pytest.approx(track[1] / 1e6, rel=0.03)
    assert float(figures["gm_track_db"]) == pytest.approx(track[3], abs=0.1)
    assert float(figures["pm_booster_deg"]) == pytest.approx(track[0], abs=1)


@pytest.mark.parametrize("name", ["loop_track_i.txt", "loop_booster_hold_base.txt"])
def test_post_missing_file(tmp_path, name):
    write_states(tmp_path, (LIGHT_CB, HEAVY_CB, LIGHT_CB, HEAVY_CB))
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: cannot read ") and name in result.stderr


@pytest.mark.parametrize("name, message", [
    ("loop_word.txt", "'none' is not a number"),
    ("loop_short.txt", "40 records, expected at least 64"),
])
def test_garbled_record(name, message):
    with pytest.raises(MeasureError, match=message):
        read_loop_record(CASES / "garbled" / name)


def spoil(folder, run, change):
    path = folder / f"loop_hold_{run}.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def shift_time(line, shift):
    words = line.split()
    return " ".join([f"{float(words[0]) + shift:.9e}"] + words[1:])


def replace_word(lines, row, column, word):
    words = lines[row].split()
    words[column] = word
    return lines[:row] + [" ".join(words)] + lines[row + 1:]


@pytest.mark.parametrize("run, change, message", [
    ("v", lambda lines: lines[:-12], "500 records, loop_hold_base.txt has 512"),
    ("i", lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:3])], "3 fields, expected 5"),
    ("i", lambda lines: replace_word(lines, 99, 2, "nan"), "not finite"),
    ("base", lambda lines: lines[:200] + lines[201:], "not on a uniform grid"),
    ("v", lambda lines: lines[:300] + [shift_time(lines[300], 0.3 * STEP)] + lines[301:], "not on a uniform grid"),
    ("i", lambda lines: [shift_time(line, 0.5 * STEP) for line in lines], "time grid differs"),
], ids=["short", "cut_line", "nan", "dropped_row", "uneven_step", "shifted_grid"])
def test_spoiled_files(tmp_path, run, change, message):
    write_state(tmp_path, "hold", records(LIGHT_CB))
    spoil(tmp_path, run, change)
    with pytest.raises(MeasureError, match=message):
        read_loop(tmp_path, "hold")
