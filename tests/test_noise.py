import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.noise import device_totals, instance_path, largest, noise_figures, read_noise
from measure.post import measure_bench

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"

# Both white cases carry xamp.xm1 and rvin, 40 and 30 nV/rtHz in hold over 1 to 17 MHz, and
# 30 and 40 nV/rtHz in track over 1 to 10 MHz, with an output density of 50 nV/rtHz.
HOLD = 200e-6, {"xamp.xm1": 160e-6, "rvin": 120e-6}
TRACK = 150e-6, {"xamp.xm1": 90e-6, "rvin": 120e-6}


# KNOWN DENSITIES


def write_rawfile(path, frequencies, vectors):
    """A noise1 rawfile of {name: densities} in the layout ngspice writes."""
    names = ["frequency"] + list(vectors)
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    kinds = ["frequency"] + ["voltage-density"] * len(vectors)
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{densities[point]:.15e}" for densities in vectors.values()]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("state, answer", [("hold", HOLD), ("track", TRACK)])
def test_white_density(state, answer):
    total, shares = read_noise(CASES / "good" / f"noise_{state}.txt")
    assert total == pytest.approx(answer[0], rel=1e-9)
    assert shares == pytest.approx(answer[1], rel=1e-9)


def test_rising_density(tmp_path):
    # Power density rising linearly from 1e-16 V^2/Hz at 1 MHz, which the trapezoid integrates
    # exactly on any grid: 1e-22 * (17e6^2 - 1e6^2) / 2 is (120 uV)^2.
    frequencies = [1e6, 2e6, 5e6, 17e6]
    densities = [(1e-22 * frequency) ** 0.5 for frequency in frequencies]
    write_rawfile(tmp_path / "noise.txt", frequencies,
                  {"onoise_rvin": densities, "onoise_rvin_thermal": densities, "onoise_spectrum": densities})
    total, shares = read_noise(tmp_path / "noise.txt")
    assert total == pytest.approx(120e-6, rel=1e-9)
    assert shares == pytest.approx({"rvin": 120e-6}, rel=1e-9)


@pytest.mark.parametrize("state, order", [("hold", ["xamp.xm1", "rvin"]), ("track", ["rvin", "xamp.xm1"])])
def test_largest_first(state, order):
    shares = read_noise(CASES / "good" / f"noise_{state}.txt")[1]
    assert [name for name, _ in largest(shares)] == order


def test_figures():
    figures, notes = noise_figures({"hold": HOLD, "track": TRACK})
    assert figures["total_hold_uv"] == pytest.approx(200)
    assert [figures[f"share_track_{place}_uv"] for place in range(1, 6)] == pytest.approx([120, 90, 0, 0, 0])
    assert notes == ["# hold: xamp.xm1 160 uV, rvin 120 uV", "# track: rvin 120 uV, xamp.xm1 90 uV"]


def test_five_largest():
    shares = {f"xm{index}": index * 1e-6 for index in (3, 7, 1, 6, 2, 5, 4)}
    figures, notes = noise_figures({"hold": (10e-6, shares)})
    assert [figures[f"share_hold_{place}_uv"] for place in range(1, 6)] == pytest.approx([7, 6, 5, 4, 3])
    assert notes == ["# hold: xm7 7 uV, xm6 6 uV, xm5 5 uV, xm4 4 uV, xm3 3 uV"]


# NGSPICE NAMES


def test_device_totals():
    # Resistor names from ngspice-45, in the order it writes them. OSDI generator names may hold
    # spaces (the rppd cell's r3_cmc device).
    names = [
        "frequency", "inoise_spectrum",
        "onoise_n.xamp.xr1.nr1", "onoise_n.xamp.xr1.nr1_body 1/f noise",
        "onoise_n.xamp.xr1.nr1_end 1 parasitic shot noise",
        "onoise_rload", "onoise_rload_1overf", "onoise_rload_2", "onoise_rload_2_1overf",
        "onoise_rload_2_thermal", "onoise_rload_thermal", "onoise_spectrum",
    ]
    assert device_totals(names) == ["onoise_n.xamp.xr1.nr1", "onoise_rload", "onoise_rload_2"]


@pytest.mark.parametrize("name, instance", [
    ("onoise_n.xamp.xm1.nsg13_lv_nmos", "xamp.xm1"),
    ("onoise_n.xm9.nsg13_lv_nmos", "xm9"),
    ("onoise_n.xamp.xstage.xr1.nr1", "xamp.xstage.xr1"),
    ("onoise_r.xamp.rbias", "xamp.rbias"),
    ("onoise_r.xnetwork.xc1_1.r1", "xnetwork.xc1_1.r1"),
    ("onoise_rvin", "rvin"),
])
def test_instance_path(name, instance):
    assert instance_path(name) == instance


def test_ngspice_file():
    # Written by ngspice-45 with "noise v(out) vin dec 3 1k 10g 1", then "setplot noise1",
    # "set filetype=ascii" and "write". The circuit is vin with rvin (1k) into xamp, a common source
    # stage of xm1 (sg13_lv_nmos w=10u l=0.13u, mos_tt, gate at 0.5 V) with rload (5k) to 1.2 V.
    # ngspice integrated the total to 1.468 mV in its noise2 plot.
    total, shares = read_noise(CASES / "good" / "noise_example.txt")
    assert total == pytest.approx(1.468e-3, rel=0.06)
    assert [name for name, _ in largest(shares)] == ["rvin", "xamp.xm1", "xamp.rload"]
    assert sum(rms ** 2 for rms in shares.values()) == pytest.approx(total ** 2, rel=1e-9)


# BROKEN FILES


def test_missing_file():
    with pytest.raises(MeasureError, match="cannot read"):
        read_noise(CASES / "missing" / "noise_hold.txt")


@pytest.mark.parametrize("path, message", [
    ("garbled/noise_word.txt", "line 19: '3e-O8' is not a number"),
    ("garbled/noise_short.txt", "24 words after Values:, expected 32"),
    ("bad/noise_shares.txt", "device powers add up to 80.0 % of the total"),
])
def test_broken_file(path, message):
    with pytest.raises(MeasureError, match=message):
        read_noise(CASES / path)


@pytest.mark.parametrize("old, new, message", [
    ("onoise_spectrum", "onoise_sum", "no onoise_spectrum"),
    ("Noise Spectral Density Curves", "Integrated Noise", "plot 'Integrated Noise'"),
    ("Flags: real", "Flags: complex", "complex values"),
    ("No. Points: 4", "No. Points: 5", "32 words after Values:, expected 40"),
    ("\tonoise_rvin\t", "\tonoise_rwin\t", "add up to 64.0 %"),
    ("Values:", "Points:", "expected Values:"),
    (" 2\t5e+06", " 2\t1e+06", "frequencies do not rise"),
    (" 2\t5e+06", " 7\t5e+06", "point index '7', expected 2"),
], ids=[
    "no_total", "noise2_plot", "complex", "short_count", "no_device_total", "no_values", "frequency_order",
    "point_index"])
def test_spoiled_file(tmp_path, old, new, message):
    text = (CASES / "good" / "noise_hold.txt").read_text()
    assert old in text
    (tmp_path / "noise_hold.txt").write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        read_noise(tmp_path / "noise_hold.txt")


# COMMAND


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.post", "noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_noise():
    result = run_post(CASES / "good")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert list(figures) == [
        f"{name}_{state}{place}_uv" for state in ("hold", "track")
        for name, place in [("total", "")] + [("share", f"_{place}") for place in range(1, 6)]]
    assert float(figures["total_hold_uv"]) == pytest.approx(200)
    assert float(figures["share_hold_1_uv"]) == pytest.approx(160)
    assert float(figures["total_track_uv"]) == pytest.approx(150)
    assert float(figures["share_track_1_uv"]) == pytest.approx(120)
    assert float(figures["share_track_2_uv"]) == pytest.approx(90)
    assert lines[-2:] == ["# hold: xamp.xm1 160 uV, rvin 120 uV", "# track: rvin 120 uV, xamp.xm1 90 uV"]


def test_post_missing_state(tmp_path):
    (tmp_path / "noise_hold.txt").write_text((CASES / "good" / "noise_hold.txt").read_text())
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: cannot read ") and "noise_track.txt" in result.stderr


def test_bench_without_notes():
    figures = measure_bench("noise", CASES / "good")
    assert figures["share_hold_2_uv"] == pytest.approx(120)
