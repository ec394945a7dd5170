#!/usr/bin/python3
import argparse
import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, files  # noqa: E402
from measure.loop import loop_gain, margin_figures  # noqa: E402
from measure.loop_ac import ac_figures, ac_loop_gain  # noqa: E402
from plot_run import describe_run  # noqa: E402

LOOPS = (("hold", "Miller loop, hold", "C0"), ("track", "bypass loop, track", "C1"))
POINTS_PER_DECADE = 8  # loop bench bins shown


def thin(frequencies, per_decade=POINTS_PER_DECADE):
    """Indices of the bins nearest to a log grid of per_decade points, each once, rising."""
    decades = math.log10(frequencies[-1] / frequencies[0])
    grid = np.geomspace(frequencies[0], frequencies[-1], max(2, round(decades * per_decade) + 1))
    nearest = np.abs(np.log(frequencies)[None, :] - np.log(grid)[:, None]).argmin(axis=1)
    return np.unique(nearest)


def phase_from(gain, start):
    """Unwrapped phase in degrees, shifted by whole turns to lie within 180 degrees of 0 at bin start."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360 * np.round(phase[start] / 360)


def run_kind(folder):
    """Corner text and netlist kind, with the wiring that both loop decks type in named."""
    corner, kind = describe_run(folder)
    if kind == "schematic":
        kind = "schematic with extracted wiring"
    return corner, kind


def main(arguments):
    parser = argparse.ArgumentParser(description="Loop gain of the hold and track loops from the loop_ac "
                                                 "deck, with the loop bench's points on top")
    parser.add_argument("folder", help="loop bench run folder (spec/loop/CORNER)")
    parser.add_argument("picture")
    parser.add_argument("--run", required=True, help="command that made the loop bench run, for the title")
    parser.add_argument("--ac", required=True, help="loop_ac run folder at the same corner (spec/loop_ac/CORNER)")
    parser.add_argument("--ac-run", required=True, help="command that made the loop_ac run, for the title")
    options = parser.parse_args(arguments)

    try:
        corner, kind = run_kind(options.folder)
        if run_kind(options.ac) != (corner, kind):
            raise MeasureError(f"{options.ac} is not a run at {corner} on the {kind}")

        curves = []
        for state, label, colour in LOOPS:
            ac_runs = files.read_loop_ac(options.ac, state)
            ac_frequencies, ac_gain = ac_loop_gain(ac_runs["v"], ac_runs["i"])
            bench_frequencies, bench_gain = loop_gain(
                *(files.read_loop(options.folder, state)[run] for run in files.LOOP_RUNS))
            curves.append((state, label, colour, ac_frequencies, ac_gain, ac_figures(ac_frequencies, ac_gain),
                           bench_frequencies, bench_gain, margin_figures(bench_frequencies, bench_gain)))
    except MeasureError as error:
        sys.exit(f"error: {error}")

    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(5.4, 4.0))
    for place, curve in enumerate(curves):
        state, label, colour, ac_frequencies, ac_gain, ac_margins, bench_frequencies, bench_gain, bench_margins = curve
        start = int(np.searchsorted(ac_frequencies, ac_margins["plateau"]))
        shown = thin(bench_frequencies)
        print(f"dc_gain_{state}_db = {ac_margins['dc_gain']:.4g}")
        for source, margins in ((".ac", ac_margins), ("bench", bench_margins)):
            print(f"pm_{state}_deg ({source}) = {margins['phase_margin']:.4g}")
            print(f"ugb_{state}_mhz ({source}) = {margins['unity'] / 1e6:.4g}")

        # .AC CURVE AND BENCH POINTS
        magnitude_axes.semilogx(ac_frequencies, 20 * np.log10(np.abs(ac_gain)), colour, linewidth=1.2,
                                label=f"{label}, .ac design deck")
        magnitude_axes.semilogx(bench_frequencies[shown], 20 * np.log10(np.abs(bench_gain[shown])), "o",
                                color=colour, markersize=3, fillstyle="none", markeredgewidth=0.8,
                                label=f"{label}, loop bench")
        phase_axes.semilogx(ac_frequencies, phase_from(ac_gain, start), colour, linewidth=1.2)
        phase_axes.semilogx(bench_frequencies[shown], phase_from(bench_gain, 0)[shown], "o", color=colour,
                            markersize=3, fillstyle="none", markeredgewidth=0.8)

        unity = ac_margins["unity"]
        phase_axes.plot(unity, ac_margins["phase_margin"] - 180, "x", color=colour, markersize=5)
        phase_axes.text(0.02, 0.30 - 0.17 * place,
                        f"{state}: DC {ac_margins['dc_gain']:.1f} dB, PM {ac_margins['phase_margin']:.1f} deg at "
                        f"{unity / 1e6:.0f} MHz (.ac), {bench_margins['phase_margin']:.1f} deg at "
                        f"{bench_margins['unity'] / 1e6:.0f} MHz (bench)",
                        transform=phase_axes.transAxes, fontsize=6.5, color=colour)

    magnitude_axes.set_xlim(min(curve[3][0] for curve in curves), max(curve[3][-1] for curve in curves))
    magnitude_axes.axhline(0, color="grey", linewidth=0.6)
    phase_axes.axhline(-180, color="grey", linewidth=0.6)
    phase_axes.set_ylim(-200, 100)
    phase_axes.set_yticks([-180, -90, 0, 90])
    magnitude_axes.set_ylabel("gain (dB)", fontsize=8)
    phase_axes.set_ylabel("phase (deg)", fontsize=8)
    phase_axes.set_xlabel("frequency (Hz)", fontsize=8)
    legend = magnitude_axes.legend(fontsize=6.5, loc="lower left", title=kind, title_fontsize=6.5)
    legend.get_title().set_fontstyle("italic")
    for axes in (magnitude_axes, phase_axes):
        axes.tick_params(labelsize=7)
        axes.grid(True, which="major", alpha=0.3)
    sources = (f".ac design deck: {options.ac_run}: {options.ac}", f"loop bench: {options.run}: {options.folder}")
    title = [f"Loop gain at {corner}"] + [textwrap.fill(source, 100, subsequent_indent="    ") for source in sources]
    magnitude_axes.set_title("\n".join(title), fontsize=6.5)
    figure.tight_layout()
    figure.savefig(options.picture, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:])
