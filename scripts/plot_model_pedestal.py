#!/usr/bin/python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import files  # noqa: E402
from measure.model import agreement_mv  # noqa: E402


def main(arguments):
    parser = argparse.ArgumentParser(description="Pedestal against input of the model and the transistors")
    parser.add_argument("curves", help="pedestal_curves.txt of a model bench run")
    parser.add_argument("picture")
    parser.add_argument("--run", required=True, help="command that made the run, for the title")
    options = parser.parse_args(arguments)

    table = files.read_table(options.curves, 3, 7)
    levels, modelled, simulated = table[:, 0], table[:, 1] * 1e3, table[:, 2] * 1e3
    agreement = agreement_mv(table[:, 1], table[:, 2])
    print(f"agree_mv = {agreement:.4g}")

    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(levels, simulated, "o-", label="transistors, extracted core")
    axes.plot(levels, modelled, "s--", label=f"model, worst difference {agreement:.3f} mV")
    axes.set_xlabel("DC input (V)")
    axes.set_ylabel("held out minus input (mV)")
    axes.set_title(f"Pedestal with its offset at tt ({options.run})", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(options.picture, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1:])
