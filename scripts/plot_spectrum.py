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
from measure.figures import bin_powers, harmonic_bin, spectrum_figures  # noqa: E402
from plot_run import describe_run  # noqa: E402

FULL_SCALE = 0.35  # input span, peak to peak (V)
SAMPLE_RATE = 100e6
SHORT_CYCLES = 31  # sfdr bench, 48.4375 MHz
LONG_POINTS = 4096
HARMONICS = range(2, 6)


def spectrum_dbfs(samples, full_scale=FULL_SCALE):
    """Power of bins 0 .. points/2 in dB against a sine of full_scale peak to peak."""
    samples = np.asarray(samples, dtype=float)
    reference = (full_scale / 2) ** 2 * len(samples) ** 2 / 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(bin_powers(samples) / reference)


def harmonic_bins(cycles, points):
    """{order: bin} of the harmonics marked on the plot, folded into 0 .. points/2."""
    return {order: harmonic_bin(order, cycles, points) for order in HARMONICS}


def read_long_record(path):
    """The held values of a long record, one a line."""
    return files.read_table(path, 1, LONG_POINTS)[:, 0]


def draw(axes, samples, cycles, title):
    figures = spectrum_figures(samples, cycles)
    level = spectrum_dbfs(samples)
    megahertz = np.arange(len(level)) * SAMPLE_RATE / len(samples) / 1e6
    fundamental = harmonic_bin(1, cycles, len(samples))

    # The DC bin holds the input's common mode and is left out.
    if len(samples) > 64:
        axes.plot(megahertz[1:], level[1:], "C0", linewidth=0.6)
    else:
        axes.vlines(megahertz[1:], -200, level[1:], color="C0", linewidth=1.2)
    axes.plot(megahertz[fundamental], level[fundamental], "o", color="C0", markersize=3)
    for order, index in harmonic_bins(cycles, len(samples)).items():
        axes.plot(megahertz[index], level[index], "v", color="C3", markersize=4)
        axes.annotate(str(order), (megahertz[index], level[index]), xytext=(0, 4), textcoords="offset points",
                      fontsize=7, color="C3", ha="center")

    floor = np.min(level[1:][np.isfinite(level[1:])])
    axes.set_ylim(max(floor, -160) - 10, 10)
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.set_xlabel("frequency (MHz)", fontsize=8)
    axes.set_title(f"{title}\nSFDR {figures['sfdr_db']:.1f} dB, HD2 {figures['hd2_db']:.1f} dB, "
                   f"HD3 {figures['hd3_db']:.1f} dB", fontsize=7)
    axes.tick_params(labelsize=7)
    axes.grid(True, alpha=0.3)
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(description="Spectra of held samples from an sfdr bench run")
    parser.add_argument("folder", help="sfdr bench run folder (spec/sfdr/CORNER)")
    parser.add_argument("picture")
    parser.add_argument("--run", required=True, help="command that made the run, for the title")
    parser.add_argument("--long", help=f"a second record of {LONG_POINTS} held values, one a line")
    parser.add_argument("--cycles", type=int, help="input cycles in the second record")
    parser.add_argument("--long-run", help="what made the second record, for its title")
    options = parser.parse_args(arguments)
    if options.long and not (options.cycles and options.long_run):
        parser.error("--long needs --cycles and --long-run")

    try:
        corner, kind = describe_run(options.folder)
        short = files.read_sfdr(Path(options.folder) / "sfdr.txt")
        long = read_long_record(options.long) if options.long else None
    except MeasureError as error:
        sys.exit(f"error: {error}")

    panels = 1 if long is None else 2
    figure, axes = plt.subplots(1, panels, figsize=(5, 3.2), sharey=True, squeeze=False)
    axes = axes[0]
    try:
        figures = draw(axes[0], short, SHORT_CYCLES,
                       f"64 held samples at {corner}\n{kind}")
        print(f"sfdr_db = {figures['sfdr_db']:.4g}")
        if long is not None:
            figures = draw(axes[1], long, options.cycles,
                           f"{LONG_POINTS} held samples, {options.cycles} cycles\n{options.long_run}")
            print(f"long_sfdr_db = {figures['sfdr_db']:.4g}")
    except MeasureError as error:
        sys.exit(f"error: {error}")
    axes[0].set_ylabel("power (dBFS)", fontsize=8)
    figure.suptitle(f"{options.run}: {options.folder}", fontsize=7)
    figure.tight_layout()
    figure.savefig(options.picture, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:])
