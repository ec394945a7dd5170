#!/usr/bin/python3
import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import model  # noqa: E402
from measure.figures import spectrum_figures  # noqa: E402

LSB = model.SPAN / 512
RAMP_STEP = 1e-3
LONG_POINTS = 65536
LONG_INPUTS = (48.4375e6, 9.6e6)


def ramp_figures(program, parameters, folder):
    """Held value against a DC input over the whole span, 1 mV apart, each level read on its third period."""
    levels = np.arange(0.375, 0.725 + RAMP_STEP / 2, RAMP_STEP)
    stimulus = np.array([[level, 0.0] for level in levels for _ in range(3)])
    model.write_stimulus(folder / "ramp.txt", stimulus)
    record = model.run_model(program, parameters, folder / "ramp.txt", folder / "ramp_record.txt")
    held = record[2::3, 0]
    gain, offset = np.polyfit(levels, held, 1)
    nonlinearity = held - (gain * levels + offset)
    pedestal = held - levels
    return {
        "ramp_levels": len(levels),
        "gain_error_pct": (gain - 1) * 100,
        "inl_mv": float(np.max(np.abs(nonlinearity))) * 1e3,
        "inl_lsb": float(np.max(np.abs(nonlinearity))) / LSB,
        "pedestal_change_mv": float(np.ptp(pedestal)) * 1e3,
    }


def long_spectrum(program, parameters, folder, frequency):
    cycles = model.odd_cycles(frequency, LONG_POINTS)
    stimulus = model.sine_stimulus(points=LONG_POINTS, cycles=cycles)
    model.write_stimulus(folder / "long.txt", stimulus)
    record = model.run_model(program, parameters, folder / "long.txt", folder / "long_record.txt")
    figures = spectrum_figures(record[model.SPECTRUM_WARMUP:, 0], cycles=cycles)
    return cycles, figures


def main():
    parser = argparse.ArgumentParser(description="Records too long for CI, on the model with a model bench's parameters")
    parser.add_argument("parameters", nargs="+", help="goush.params files of model bench runs")
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        program = model.compile_model(ROOT, folder)
        for path in arguments.parameters:
            path = Path(path).resolve()
            print(f"# {path}")
            quiet = folder / "quiet.params"
            text = path.read_text().splitlines()
            quiet.write_text("".join(line + "\n" for line in text if not line.startswith("noise_"))
                             + "noise_frozen 0\nnoise_hold 0\n")
            for name, value in ramp_figures(program, quiet, folder).items():
                print(f"{name} = {value:.4g}")
            for frequency in LONG_INPUTS:
                cycles, figures = long_spectrum(program, path, folder, frequency)
                label = f"{cycles * 1e-6 / (LONG_POINTS * model.PERIOD):.4f}_mhz"
                for name, value in figures.items():
                    print(f"{name}_{LONG_POINTS}_{label} = {value:.4g}")


if __name__ == "__main__":
    main()
