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
from measure.loop import loop_gain, margin_figures  # noqa: E402
from plot_run import describe_run  # noqa: E402

LOOPS = (("hold", "Miller loop, hold"), ("track", "bypass loop, track"))


def main(arguments):
    parser = argparse.ArgumentParser(description="Loop gain of the hold and track loops from a loop bench run")
    parser.add_argument("folder", help="loop bench run folder (spec/loop/CORNER)")
    parser.add_argument("picture")
    parser.add_argument("--run", required=True, help="command that made the run, for the title")
    options = parser.parse_args(arguments)

    try:
        corner, kind = describe_run(options.folder)
        curves = []
        for state, label in LOOPS:
            frequencies, gain = loop_gain(*(files.read_loop(options.folder, state)[run] for run in files.LOOP_RUNS))
            curves.append((state, label, frequencies, gain, margin_figures(frequencies, gain)))
    except MeasureError as error:
        sys.exit(f"error: {error}")

    # The loop bench holds the network and amplifier schematics with the extraction's wiring
    # capacitance added in the deck, which cells.spice does not show.
    if kind == "schematic":
        kind = "schematic with extracted wiring"

    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.2))
    for (state, label, frequencies, gain, margins), colour in zip(curves, ("C0", "C1")):
        megahertz = frequencies / 1e6
        unity = margins["unity"] / 1e6
        phase = np.degrees(np.unwrap(np.angle(gain)))
        print(f"pm_{state}_deg = {margins['phase_margin']:.4g}")
        print(f"ugb_{state}_mhz = {unity:.4g}")

        magnitude_axes.semilogx(megahertz, 20 * np.log10(np.abs(gain)), colour, label=label)
        phase_axes.semilogx(megahertz, phase, colour)
        magnitude_axes.axvline(unity, color=colour, linestyle=":", linewidth=0.8)
        phase_axes.vlines(unity, -180, margins["phase_margin"] - 180, color=colour, linestyle=":", linewidth=1.2)
        phase_axes.plot(unity, margins["phase_margin"] - 180, "o", color=colour, markersize=3)
        phase_axes.text(0.02, 0.32 if colour == "C0" else 0.12,
                        f"{state}: PM {margins['phase_margin']:.1f} deg at {unity:.0f} MHz",
                        transform=phase_axes.transAxes, fontsize=7, color=colour)

    magnitude_axes.set_xlim(min(curve[2][0] for curve in curves) / 1e6, max(curve[2][-1] for curve in curves) / 1e6)
    magnitude_axes.axhline(0, color="grey", linewidth=0.6)
    phase_axes.axhline(-180, color="grey", linewidth=0.6)
    magnitude_axes.set_ylabel("gain (dB)", fontsize=8)
    phase_axes.set_ylabel("phase (deg)", fontsize=8)
    phase_axes.set_xlabel("frequency (MHz)", fontsize=8)
    magnitude_axes.legend(fontsize=7, loc="lower left")
    for axes in (magnitude_axes, phase_axes):
        axes.tick_params(labelsize=7)
        axes.grid(True, which="both", alpha=0.3)
    magnitude_axes.set_title(f"Loop gain at {corner}, {kind}\n{options.run}: {options.folder}", fontsize=7)
    figure.tight_layout()
    figure.savefig(options.picture, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:])
