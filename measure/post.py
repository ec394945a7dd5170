import math
import os
import sys
from pathlib import Path

from measure import MeasureError, bias, files
from measure.clock import read_clock_edges, window_figures
from measure.edges import edge_gaps
from measure.figures import func_figures, pedestal_figures, spectrum_figures, step_figures
from measure.loop import loop_figures
from measure.loop_ac import loop_ac_figures
from measure.noise import noise_figures, read_noise
from measure.stress import read_devices, read_voltages, stress_figures

LOOP_STATES = ("hold", "track", "booster_hold", "booster_track")
LOOP_WORST = {"pm_booster_deg": ("booster_hold", "booster_track")}
LOOP_AC_STATES = ("hold", "track")
NOISE_STATES = ("hold", "track")

BENCHES = {
    "pedestal": lambda folder: pedestal_figures(*files.read_pedestal(folder / "pedestal.txt")),
    "step": lambda folder: step_figures(files.read_step(folder / "step.txt")),
    "func": lambda folder: func_figures(*files.read_func(folder / "func.txt")),
    "sfdr": lambda folder: spectrum_figures(files.read_sfdr(folder / "sfdr.txt")),
    "sfdr_slow": lambda folder: spectrum_figures(files.read_sfdr(folder / "sfdr.txt"), cycles=3),
    "pedestal_curve": lambda folder: pedestal_figures(*files.read_pedestal(folder / "pedestal.txt")),
    "loop": lambda folder: loop_figures({state: files.read_loop(folder, state) for state in LOOP_STATES}, LOOP_WORST),
    "loop_ac": lambda folder: loop_ac_figures({state: files.read_loop_ac(folder, state) for state in LOOP_AC_STATES}),
    "noise": lambda folder: noise_figures(
        {state: read_noise(folder / f"noise_{state}.txt") for state in NOISE_STATES}),
    "clock": lambda folder: window_figures(read_clock_edges(folder / "clock_edges.txt")),
    "stress": lambda folder: stress_figures(
        read_devices(folder / "listing.txt"), read_voltages(folder / "stress.raw")),
    "bias": bias.measure_folder,
}

# The loop benches break the feedback path, the noise bench is a small-signal run, the stress
# bench reads every node instead and the bias bench has no clock, so none of them writes an
# edges.txt. The clock bench holds no core and writes its own edges. The pedestal curve is drawn
# for copies with their edges out of order too.
WITHOUT_EDGES = {"loop", "loop_ac", "noise", "pedestal_curve", "stress", "bias", "clock"}

# These benches give (figures, comment lines). The comments name what the figures measure, or say
# why a figure is missing.
WITH_NOTES = {"noise", "loop", "loop_ac", "stress"}


def measure_bench(bench, folder, notes=None):
    """Edge gaps, where the bench has edges, and the bench's own figures from the files in folder.

    Comment lines of a bench in WITH_NOTES are added to notes, when it is given.
    """
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench '{bench}', expected one of {' '.join(BENCHES)}")

    folder = Path(folder)
    figures = {} if bench in WITHOUT_EDGES else edge_gaps(files.read_edges(folder / "edges.txt"))
    bench_figures = BENCHES[bench](folder)
    if bench in WITH_NOTES:
        bench_figures, bench_notes = bench_figures
        if notes is not None:
            notes.extend(bench_notes)
    figures.update(bench_figures)

    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


def main(arguments):
    try:
        if len(arguments) != 1:
            raise MeasureError(f"usage: python3 -m measure.post {'|'.join(BENCHES)}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        notes = []
        figures = measure_bench(arguments[0], folder, notes)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
