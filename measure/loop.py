import math

import numpy as np

from measure import MeasureError

TIME, VA, VB, IX, IINJ = range(5)
COLUMN_NAMES = ("TIME", "VA", "VB", "IX", "IINJ")

BAND_FLOOR = 1e-3  # injected spectrum, relative to its largest bin
MISSING_DRIVE = 1e-6  # injection against the response it causes
TAIL = 1 / 16  # end of the record that must have settled
SETTLED = 0.02  # largest value in the tail, relative to the peak


def double_injection(voltage_ratio, current_ratio):
    """Loop gain with true loading from the voltage and current return ratios."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def response(run, base, name):
    """Difference from the base run, all five columns, after the settling check."""
    difference = run - base
    tail = max(1, round(len(difference) * TAIL))
    for column in (VA, VB, IX, IINJ):
        peak = np.max(np.abs(difference[:, column]))
        if np.max(np.abs(difference[-tail:, column])) > SETTLED * peak:
            raise MeasureError(f"{name}: {COLUMN_NAMES[column]} has not settled by the end of the record")
    return difference


def check_drive(drive, reaction, name):
    """Raise MeasureError when the injected pulse is missing or lost against the response."""
    peak = np.max(np.abs(drive))
    if not peak > MISSING_DRIVE * np.max(np.abs(reaction)):
        raise MeasureError(f"{name}: no injected pulse against the base run")


def band_size(spectrum):
    """Bins from the lowest nonzero one on, up to the first that falls below BAND_FLOOR."""
    level = np.abs(spectrum[1:])
    weak = np.nonzero(level < BAND_FLOOR * level.max())[0]
    return weak[0] if len(weak) else len(level)


def loop_gain(base, voltage, current):
    """Frequencies in Hz and the loop gain over the resolved band, lowest nonzero bin first."""
    voltage = response(voltage, base, "voltage run")
    current = response(current, base, "current run")
    check_drive(voltage[:, VA] - voltage[:, VB], voltage[:, [VA, VB]], "voltage run")
    check_drive(current[:, IINJ], current[:, IX], "current run")

    times = base[:, TIME]
    step = (times[-1] - times[0]) / (len(times) - 1)
    frequencies = np.fft.rfftfreq(len(times), step)
    va, vb, _, _ = np.fft.rfft(voltage[:, VA:], axis=0).T
    _, _, ix, iinj = np.fft.rfft(current[:, VA:], axis=0).T

    # RETURN RATIOS
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -va / vb
        current_ratio = -ix / (ix + iinj)
        gain = double_injection(voltage_ratio, current_ratio)

    band = slice(1, 1 + min(band_size(va - vb), band_size(iinj)))
    if not np.all(np.isfinite(gain[band])):
        raise MeasureError("loop gain is not finite in the resolved band")
    return frequencies[band], gain[band]


def margin_figures(frequencies, gain):
    """Phase margin in degrees, unity-gain frequency in Hz and the gain in dB at the lowest bin."""
    magnitude = np.abs(gain)
    if len(magnitude) < 2:
        raise MeasureError("resolved band holds fewer than two bins")
    if magnitude[0] < 1:
        raise MeasureError(f"loop gain is below one at the lowest bin ({frequencies[0] / 1e6:.4g} MHz)")

    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError(f"no unity-gain crossing up to {frequencies[-1] / 1e6:.4g} MHz")
    upper = below[0]
    lower = upper - 1

    # Unwrap from the lowest bin, where a working loop sits near 0 degrees, so a 60 degree
    # margin cannot read -300 or 420.
    phase = np.degrees(np.unwrap(np.angle(gain[:upper + 1])))

    # INTERPOLATE IN LOG FREQUENCY
    with np.errstate(divide="ignore"):
        level = np.log(magnitude[[lower, upper]])
    share = level[0] / (level[0] - level[1])
    unity = math.exp(math.log(frequencies[lower]) + share * math.log(frequencies[upper] / frequencies[lower]))
    margin = 180 + phase[lower] + share * (phase[upper] - phase[lower])
    return float(margin), unity, 20 * math.log10(magnitude[0])


def loop_figures(states):
    """pm_<state>_deg, ugb_<state>_mhz and gain_<state>_db from {state: {run: record}}."""
    figures = {}
    for state, runs in states.items():
        try:
            margin, unity, low = margin_figures(*loop_gain(runs["base"], runs["v"], runs["i"]))
        except MeasureError as error:
            raise MeasureError(f"{state} loop: {error}") from None
        figures[f"pm_{state}_deg"] = margin
        figures[f"ugb_{state}_mhz"] = unity / 1e6
        figures[f"gain_{state}_db"] = low
    return figures
