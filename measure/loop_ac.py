import math

import numpy as np

from measure import MeasureError
from measure.loop import double_injection, gain_margin_figures, margin_figures

VA, VB, IX, IINJ = range(4)

MISSING_DRIVE = 1e-6  # injection against the response it causes, at every frequency

# The DC loop gain is the largest gain of the sweep, on the plateau between the held nodes'
# leakage, which lowers the hold loop's gain below 1 to 5 kHz, and the dominant pole near 1 MHz.
PLATEAU_SPAN = 3  # the gain must be flat from a third to three times the plateau's frequency
FLATNESS = 0.5  # dB
PLATEAU_PHASE = 30  # degrees either side of 0, for negative feedback


def check_drive(drive, reaction, name):
    """Raise MeasureError unless the injection stands out at every frequency."""
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.abs(drive) / np.max(np.abs(reaction), axis=1)
    if not np.all(share > MISSING_DRIVE):
        raise MeasureError(f"{name}: no injection at some frequencies")


def ac_loop_gain(voltage, current):
    """Frequencies in Hz and the loop gain from the (frequencies, values) of the v and i runs."""
    frequencies, voltage = voltage
    current = current[1]
    check_drive(voltage[:, VA] - voltage[:, VB], voltage[:, [VA, VB]], "voltage run")
    check_drive(current[:, IINJ], current[:, [IX]], "current run")

    # RETURN RATIOS
    voltage_ratio = -voltage[:, VA] / voltage[:, VB]
    current_ratio = -current[:, IX] / (current[:, IX] + current[:, IINJ])
    gain = double_injection(voltage_ratio, current_ratio)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain is not finite")
    return frequencies, gain


def ac_figures(frequencies, gain):
    """Margins of one loop as margin_figures gives them from the plateau up, with the DC loop gain
    in dB under dc_gain and the plateau's frequency in Hz under plateau."""
    level = 20 * np.log10(np.abs(gain))
    peak = int(np.argmax(level))
    low, high = frequencies[peak] / PLATEAU_SPAN, frequencies[peak] * PLATEAU_SPAN
    around = (frequencies >= low) & (frequencies <= high)
    if np.count_nonzero(around) < 2:
        raise MeasureError(f"fewer than two points from {low:.4g} to {high:.4g} Hz")
    spread = np.ptp(level[around])
    if spread > FLATNESS:
        raise MeasureError(f"loop gain moves {spread:.3g} dB from {low:.4g} to {high:.4g} Hz around its largest "
                           "value, no flat plateau")

    phase = math.degrees(np.angle(gain[peak]))
    if abs(phase) > PLATEAU_PHASE:
        raise MeasureError(f"loop gain has {phase:.4g} degrees at {frequencies[peak]:.4g} Hz, "
                           "expected near 0 for negative feedback")

    margins = margin_figures(frequencies[peak:], gain[peak:])
    margins["dc_gain"] = float(level[peak])
    margins["plateau"] = float(frequencies[peak])
    return margins


def loop_ac_figures(states):
    """Figures of each loop state and notes, from {state: {run: (frequencies, values)}}.

    Each state gives dc_gain_<state>_db at plateau_<state>_khz, ugb_<state>_mhz, pm_<state>_deg, and
    gm_<state>_db with gm_<state>_mhz, or a note where the phase stays above -180 degrees up to the end of the sweep.
    """
    figures, notes = {}, []
    for state, runs in states.items():
        try:
            margins = ac_figures(*ac_loop_gain(runs["v"], runs["i"]))
        except MeasureError as error:
            raise MeasureError(f"{state} loop: {error}") from None
        figures[f"dc_gain_{state}_db"] = margins["dc_gain"]
        figures[f"plateau_{state}_khz"] = margins["plateau"] / 1e3
        figures[f"ugb_{state}_mhz"] = margins["unity"] / 1e6
        figures[f"pm_{state}_deg"] = margins["phase_margin"]
        gain_margin_figures(state, margins, "the end of the sweep", figures, notes)
    return figures, notes
