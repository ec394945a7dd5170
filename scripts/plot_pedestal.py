#!/usr/bin/python3
"""Plot the pedestal curves of GOUSH and of its open-loop control copy, and print their ratio."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import files  # noqa: E402
from measure.figures import pedestal_figures  # noqa: E402


def curve(path):
    levels, held, sample = files.read_pedestal(Path(path))
    pedestal = (held - levels) * 1e3
    return levels, pedestal - pedestal.mean(), pedestal_figures(levels, held, sample)["change_mv"]


def main(goush_path, control_path, picture):
    goush = curve(goush_path)
    control = curve(control_path)
    ratio = control[2] / goush[2]
    print(f"change_goush_mv = {goush[2]:.4g}")
    print(f"change_control_mv = {control[2]:.4g}")
    print(f"ratio = {ratio:.4g}")

    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(goush[0], goush[1], "o-", label=f"GOUSH, change {goush[2]:.3f} mV")
    axes.plot(control[0], control[1], "s--", label=f"TG opens first, change {control[2]:.2f} mV")
    axes.set_xlabel("DC input (V)")
    axes.set_ylabel("pedestal less its mean (mV)")
    axes.set_title("Pedestal at tt, schematic (make pedestal-figure)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_pedestal.py GOUSH_PEDESTAL CONTROL_PEDESTAL PICTURE")
    main(*sys.argv[1:])
