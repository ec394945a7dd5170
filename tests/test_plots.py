import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.figures import spectrum_figures
from test_loop import LIGHT_CB, write_states
from test_loop_ac import FREQUENCIES, TWO_POLE_MARGIN, UNITY, leaky_two_pole, one_pole
from test_loop_ac import write_state as write_ac_state

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_loop  # noqa: E402
import plot_run  # noqa: E402
import plot_spectrum  # noqa: E402
import plot_step  # noqa: E402

CASES = Path(__file__).parent / "cases" / "plots"


# RUN FOLDER


def test_run_extracted():
    assert plot_run.describe_run(CASES / "extracted" / "tt") == ("tt (1.2 V, 27 C)", "extracted core")


def test_run_schematic_with_passives():
    assert plot_run.describe_run(CASES / "schematic" / "ss_hot") == ("ss_hot (1.08 V, 85 C)", "schematic")


def test_run_missing(tmp_path):
    with pytest.raises(MeasureError):
        plot_run.describe_run(tmp_path)


def test_run_garbled(tmp_path):
    shutil.copytree(CASES / "extracted" / "tt", tmp_path / "tt")
    (tmp_path / "tt" / "run.sp").write_text("* step bench\n")
    with pytest.raises(MeasureError):
        plot_run.describe_run(tmp_path / "tt")

    shutil.copy(CASES / "extracted" / "tt" / "run.sp", tmp_path / "tt" / "run.sp")
    (tmp_path / "tt" / "cells.spice").write_text("* goush_core, extracted by Magic\n")
    with pytest.raises(MeasureError):
        plot_run.describe_run(tmp_path / "tt")


# SPECTRUM


def sine(amplitude, cycles, points, order=1):
    return amplitude * np.sin(2 * np.pi * order * cycles * np.arange(points) / points)


def test_full_scale_sine_reads_0_dbfs():
    level = plot_spectrum.spectrum_dbfs(0.55 + sine(0.175, 31, 64) + sine(0.0875, 31, 64, 3))
    assert level[31] == pytest.approx(0, abs=1e-6)
    assert level[plot_spectrum.harmonic_bins(31, 64)[3]] == pytest.approx(-6.021, abs=1e-3)


def test_half_scale_sine():
    level = plot_spectrum.spectrum_dbfs(sine(0.0875, 5, 64))
    assert level[5] == pytest.approx(-6.021, abs=1e-3)
    assert plot_spectrum.spectrum_dbfs(sine(0.0875, 5, 64), full_scale=0.175)[5] == pytest.approx(0, abs=1e-6)


def test_harmonic_bins_fold():
    assert plot_spectrum.harmonic_bins(31, 64) == {2: 2, 3: 29, 4: 4, 5: 27}
    assert plot_spectrum.harmonic_bins(3, 64) == {2: 6, 3: 9, 4: 12, 5: 15}


def test_long_record():
    samples = plot_spectrum.read_long_record(CASES / "long_sine.txt")
    assert len(samples) == 4096
    level = plot_spectrum.spectrum_dbfs(samples)
    bins = plot_spectrum.harmonic_bins(1901, 4096)
    assert level[1901] == pytest.approx(0, abs=1e-3)
    assert level[bins[2]] == pytest.approx(-70, abs=0.01)
    assert level[bins[3]] == pytest.approx(-80, abs=0.01)
    assert spectrum_figures(samples, 1901)["sfdr_db"] == pytest.approx(70, abs=0.01)


@pytest.mark.parametrize("name", ["long_short.txt", "long_word.txt", "missing.txt"])
def test_long_record_refused(name):
    with pytest.raises(MeasureError):
        plot_spectrum.read_long_record(CASES / name)


# STEP


def settling_wave(step, tau=0.5e-9, period=10e-9):
    """A step of the given size at 0, settled by the next period, on an uneven time grid."""
    time = np.sort(np.concatenate([np.linspace(0, 2 * period, 4001), [3.3e-9, 12.7e-9]]))
    adc = 0.55 + step / 2 - step * np.exp(-time / tau) * (time < period)
    return time, adc


@pytest.mark.parametrize("step", [0.35, -0.35, 0.175])
def test_settling_error(step):
    time, adc = settling_wave(step)
    times, error = plot_step.settling_error(time, adc, 1e-9, 5e-9, 10e-9)
    assert times[0] >= 1e-9 and times[-1] <= 5e-9
    expected = -step * math.exp(-8) * 1e3
    assert np.interp(4e-9, times, error) == pytest.approx(expected, rel=1e-3)


def test_settling_error_needs_next_period():
    time, adc = settling_wave(0.35)
    with pytest.raises(MeasureError):
        plot_step.settling_error(time, adc, 1e-9, 5e-9, 16e-9)


def test_step_edges():
    falls, rise = plot_step.step_edges(CASES / "edges.txt")
    assert falls == [2.6e-08, 3.6e-08, 4.62e-08]
    assert rise == 4.1e-08


def test_step_edges_missing_period(tmp_path):
    lines = (CASES / "edges.txt").read_text().splitlines()
    (tmp_path / "edges.txt").write_text("\n".join(line for line in lines if not line.startswith("4 ")) + "\n")
    with pytest.raises(MeasureError):
        plot_step.step_edges(tmp_path / "edges.txt")


def test_wave_read(tmp_path):
    (tmp_path / "wave.txt").write_text(" 0 1.2 0.375 0.38\n 1e-12 1.2 0.376 0.38\n")
    wave = plot_step.read_wave(tmp_path / "wave.txt")
    assert wave["out"][1] == 0.376
    assert wave["adc"][0] == 0.38
    assert wave["time"][1] == 1e-12


@pytest.mark.parametrize("text", [
    " 0 1.2 0.375 0.38\n 0 1.2 0.376 0.38\n",
    " 0 1.2 0.375 0.38\n 1e-12 1.2 0.376\n",
    " 0 1.2 0.375 0.38\n 1e-12 1.2 nan 0.38\n",
    " 0 1.2 0.375 0.38\n",
])
def test_wave_refused(tmp_path, text):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(MeasureError):
        plot_step.read_wave(tmp_path / "wave.txt")


def test_wave_missing(tmp_path):
    with pytest.raises(MeasureError):
        plot_step.read_wave(tmp_path / "wave.txt")


# LOOP


def test_thin_spreads_bins_on_a_log_grid():
    frequencies = np.arange(1, 1001) * 10e6
    shown = plot_loop.thin(frequencies, per_decade=4)
    assert list(shown) == sorted(set(shown))
    assert shown[0] == 0 and shown[-1] == 999
    assert len(shown) == 13

    # Above the first decade, where the linear bins are dense enough
    steps = np.diff(np.log10(frequencies[shown]))
    assert np.all(np.abs(steps[4:] - 0.25) < 0.01)


@pytest.mark.parametrize("turns", [-2, 0, 1])
def test_phase_from_plateau(turns):
    phase = np.radians(np.array([60, 20, -10, -100, -170, -200]) + 360 * turns)
    gain = np.exp(1j * phase)
    assert plot_loop.phase_from(gain, 2) == pytest.approx([60, 20, -10, -100, -170, -200])


def loop_runs(folder, corner_case):
    """Loop bench and loop_ac folders at one corner, with the corner files of corner_case."""
    bench, ac = folder / "loop" / "ss_hot", folder / "loop_ac" / "ss_hot"
    shutil.copytree(CASES / "schematic" / "ss_hot", bench)
    shutil.copytree(CASES / corner_case, ac)
    write_states(bench, (LIGHT_CB, LIGHT_CB, LIGHT_CB, LIGHT_CB))
    write_ac_state(ac, "hold", leaky_two_pole(FREQUENCIES))
    write_ac_state(ac, "track", one_pole(FREQUENCIES))
    return bench, ac


def test_loop_figure(tmp_path, capsys):
    bench, ac = loop_runs(tmp_path, "schematic/ss_hot")
    picture = tmp_path / "loop_gain.png"
    plot_loop.main([str(bench), str(picture), "--run", "bench run", "--ac", str(ac), "--ac-run", "ac run"])
    assert picture.stat().st_size > 10000
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dc_gain_hold_db"]) == pytest.approx(60, abs=0.01)
    assert float(printed["pm_hold_deg (.ac)"]) == pytest.approx(TWO_POLE_MARGIN, abs=0.2)
    assert float(printed["ugb_hold_mhz (.ac)"]) == pytest.approx(UNITY / 1e6, rel=5e-3)


@pytest.mark.parametrize("corner_case, message", [
    ("extracted/tt", "is not a run at ss_hot"),
    ("schematic/missing", "cannot read .*loop_ac_track_i.txt"),
])
def test_loop_figure_refuses_other_runs(tmp_path, corner_case, message):
    if corner_case.endswith("missing"):
        bench, ac = loop_runs(tmp_path, "schematic/ss_hot")
        (ac / "loop_ac_track_i.txt").unlink()
    else:
        bench, ac = loop_runs(tmp_path, corner_case)
    picture = tmp_path / "loop_gain.png"
    with pytest.raises(SystemExit, match=f"^error: .*{message}"):
        plot_loop.main([str(bench), str(picture), "--run", "bench run", "--ac", str(ac), "--ac-run", "ac run"])
    assert not picture.exists()
