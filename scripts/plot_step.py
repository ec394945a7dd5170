#!/usr/bin/python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, files  # noqa: E402
from plot_run import describe_run  # noqa: E402

WAVE_COLUMNS = ("time", "clk", "out", "adc")
STEP_PERIOD = 3  # the step bench's step up
READ_DELAY = 4e-9  # after clk falls
BAND_MV = 0.68


def read_wave(path):
    """{column: array} of step_wave.txt, with time rising throughout."""
    records = files.read_records(path, len(WAVE_COLUMNS))
    if len(records) < 2:
        raise MeasureError(f"{Path(path).name}: {len(records)} records, expected a waveform")
    table = np.array([[files.parse_number(word, place) for word in words] for place, words in records])
    if not np.all(np.diff(table[:, 0]) > 0):
        raise MeasureError(f"{Path(path).name}: time does not rise throughout")
    return dict(zip(WAVE_COLUMNS, table.T))


def settling_error(time, adc, start, stop, period):
    """Times from start to stop and the ADC capacitor's voltage there less its value one period
    later, in mV. At the read point this is the step bench's error, since the next period holds
    the settled level."""
    if not (time[0] <= start < stop and stop + period <= time[-1]):
        raise MeasureError(f"waveform does not cover {start * 1e9:.3g} to {(stop + period) * 1e9:.3g} ns")
    inside = (time >= start) & (time <= stop)
    times = time[inside]
    return times, (adc[inside] - np.interp(times + period, time, adc)) * 1e3


def step_edges(path):
    """clk_fall of the step period and of the two beside it, and the step period's clk_rise."""
    edges = files.read_edges(path)
    try:
        return ([edges[period]["clk_fall"] for period in (STEP_PERIOD - 1, STEP_PERIOD, STEP_PERIOD + 1)],
                edges[STEP_PERIOD]["clk_rise"])
    except KeyError as error:
        raise MeasureError(f"{Path(path).name}: no {error.args[0]} around period {STEP_PERIOD}") from None


def main(arguments):
    parser = argparse.ArgumentParser(description="Step response from a step_wave bench run")
    parser.add_argument("folder", help="step_wave bench run folder (spec/step_wave/CORNER)")
    parser.add_argument("picture")
    parser.add_argument("--run", required=True, help="command that made the run, for the title")
    options = parser.parse_args(arguments)
    folder = Path(options.folder)

    try:
        corner, kind = describe_run(folder)
        wave = read_wave(folder / "step_wave.txt")
        step = files.read_step(folder / "step.txt")
        (first, fall, next_fall), rise = step_edges(folder / "edges.txt")
        read = fall + READ_DELAY
        times, error = settling_error(wave["time"], wave["adc"], fall + 1e-9, rise, next_fall - fall)
    except MeasureError as error:
        sys.exit(f"error: {error}")

    read_error = float(np.interp(read, times, error))
    print(f"up_error_mv = {read_error:.4g}")
    print(f"bench_up_error_mv = {(step['adc_up'] - step['ref_hi']) * 1e3:.4g}")

    figure, (wave_axes, error_axes) = plt.subplots(2, 1, figsize=(5, 3.2), height_ratios=(3, 2))
    window = (wave["time"] >= first) & (wave["time"] <= next_fall)
    nanoseconds = wave["time"][window] * 1e9
    wave_axes.plot(nanoseconds, wave["clk"][window], color="grey", linewidth=0.8, label="clk")
    wave_axes.plot(nanoseconds, wave["out"][window], "C0", linewidth=1, label="out")
    wave_axes.plot(nanoseconds, wave["adc"][window], "C1--", linewidth=1, label="adc_top - outb")
    wave_axes.axvline(read * 1e9, color="C3", linewidth=0.8)
    wave_axes.set_ylabel("V", fontsize=8)
    wave_axes.set_xlabel("time (ns)", fontsize=8, labelpad=1)
    wave_axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1, 0.5))
    wave_axes.set_title(f"Full-scale step up at {corner}, {kind}\n{options.run}: {options.folder}", fontsize=7)

    error_axes.axhspan(-BAND_MV, BAND_MV, color="C2", alpha=0.2, label=f"+-{BAND_MV} mV")
    error_axes.plot((times - fall) * 1e9, error, "C1", linewidth=1, label="adc_top - outb\nless next period")
    error_axes.axvline(READ_DELAY * 1e9, color="C3", linewidth=0.8)
    error_axes.plot(READ_DELAY * 1e9, read_error, "o", color="C3", markersize=3)
    error_axes.annotate(f"{read_error:.3f} mV at 4 ns", (READ_DELAY * 1e9, read_error), xytext=(-70, 8),
                        textcoords="offset points", fontsize=7, color="C3")
    error_axes.set_ylim(-4 * BAND_MV, 4 * BAND_MV)
    error_axes.set_ylabel("error (mV)", fontsize=8)
    error_axes.set_xlabel("time after clk falls (ns)", fontsize=8, labelpad=1)
    error_axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1, 0.5))
    for axes in (wave_axes, error_axes):
        axes.tick_params(labelsize=7)
        axes.grid(True, alpha=0.3)
    figure.tight_layout(h_pad=0.3)
    figure.savefig(options.picture, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:])
