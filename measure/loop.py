import math

import numpy as np

from measure import MeasureError

TIME, VA, VB, IX, IINJ = range(5)
COLUMN_NAMES = ("TIME", "VA", "VB", "IX", "IINJ")

BAND_FLOOR = 1e-3  # injected spectrum, relative to its largest bin
MISSING_DRIVE = 1e-6  # injection against the response it causes
TAIL = 1 / 16  # end of the record that must have settled
SETTLED = 0.02  # largest value in the tail, relative to the peak
SETTLED_LEVEL = 1e-3  # V, largest swing of z over the tail of a base run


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


def crossings(values, level):
    """Indices i where values passes level between bins i and i + 1, either way."""
    above = values >= level
    return np.nonzero(above[:-1] != above[1:])[0]


def log_interpolate(frequencies, lower, share):
    """Frequency a share of the way from bin lower to the next, on a log scale."""
    return math.exp(math.log(frequencies[lower]) + share * math.log(frequencies[lower + 1] / frequencies[lower]))


def margin_figures(frequencies, gain):
    """Margins of one loop from its gain over the resolved band, lowest nonzero bin first.

    The result holds the phase margin in degrees and the unity-gain frequency in Hz, the gain
    margin in dB and its frequency (None when the phase never reaches -180 degrees in the band),
    the lowest bin's frequency in Hz with the loop gain there in dB, and the top of the band in Hz.
    """
    magnitude = np.abs(gain)
    if len(magnitude) < 2:
        raise MeasureError("resolved band holds fewer than two bins")
    if magnitude[0] < 1:
        raise MeasureError(f"loop gain is below one at the lowest bin ({frequencies[0] / 1e6:.4g} MHz)")

    # A loop that crosses unity more than once has a margin at each crossing, and one figure
    # would hide the others. Such a loop needs a Nyquist plot, so it is refused.
    unity_bins = crossings(magnitude, 1)
    if not len(unity_bins):
        raise MeasureError(f"no unity-gain crossing up to {frequencies[-1] / 1e6:.4g} MHz")
    if len(unity_bins) > 1:
        places = ", ".join(f"{frequencies[i] / 1e6:.4g}" for i in unity_bins)
        raise MeasureError(f"loop gain crosses unity {len(unity_bins)} times (near {places} MHz)")

    # Unwrap from the lowest bin, where a working loop sits near 0 degrees, so a 60 degree
    # margin cannot read -300 or 420.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    with np.errstate(divide="ignore"):
        level = np.log(magnitude)

    # PHASE MARGIN
    lower = unity_bins[0]
    share = level[lower] / (level[lower] - level[lower + 1])
    unity = log_interpolate(frequencies, lower, share)
    phase_margin = 180 + phase[lower] + share * (phase[lower + 1] - phase[lower])

    # GAIN MARGIN
    # The worst -180 degree crossing in the band is kept. One below the unity-gain frequency reads
    # negative.
    gain_margin, phase_crossover = None, None
    for lower in crossings(phase, -180):
        share = (phase[lower] + 180) / (phase[lower] - phase[lower + 1])
        margin = -20 * (level[lower] + share * (level[lower + 1] - level[lower])) / math.log(10)
        if gain_margin is None or margin < gain_margin:
            gain_margin, phase_crossover = margin, log_interpolate(frequencies, lower, share)

    return {
        "phase_margin": float(phase_margin),
        "unity": unity,
        "gain_margin": None if gain_margin is None else float(gain_margin),
        "phase_crossover": phase_crossover,
        "lowest_bin": float(frequencies[0]),
        "band_top": float(frequencies[-1]),
        "lowest_bin_gain": 20 * math.log10(magnitude[0]),
    }


def gain_margin_figures(state, margins, band_end, figures, notes):
    """gm_STATE_db and gm_STATE_mhz into figures, or a note where the phase never reaches -180 degrees."""
    if margins["gain_margin"] is None:
        notes.append(f"# {state}: no gain margin, the phase stays above -180 degrees up to "
                     f"{margins['band_top'] / 1e6:.4g} MHz, {band_end}")
    else:
        figures[f"gm_{state}_db"] = margins["gain_margin"]
        figures[f"gm_{state}_mhz"] = margins["phase_crossover"] / 1e6


def hold_point(hold_base, track_base):
    """z at the end of the hold base run minus z at the end of the track base run, in mV.

    In track the bypass ties z to y, so the track run's z is the amplifier's threshold point VM.
    Each level is the mean of the record's settled tail.
    """
    tail = max(1, round(len(hold_base) * TAIL))
    levels = []
    for record, state in ((hold_base, "hold"), (track_base, "track")):
        end = record[-tail:, VB]
        if np.ptp(end) > SETTLED_LEVEL:
            raise MeasureError(f"{state} base run: z moves {np.ptp(end) * 1e3:.3g} mV over the end of the record")
        levels.append(np.mean(end))
    return (levels[0] - levels[1]) * 1e3


def loop_figures(states, worst=None):
    """Figures of each loop state and notes, from {state: {run: record}}.

    Each state gives pm_<state>_deg, ugb_<state>_mhz, gm_<state>_db with gm_<state>_mhz, and the
    loop gain at the lowest bin of the record (gain_<state>_lowest_bin_db at lowest_bin_<state>_mhz),
    which lies well above the loop's dominant pole, so it is not the DC gain. A state whose phase
    never reaches -180 degrees gets a note instead of a gain margin. worst maps a figure name to
    the states whose smallest phase margin it gives. With both hold and track, hold_z_mv gives how
    far above VM the hold state holds z.
    """
    figures, notes = {}, []
    for state, runs in states.items():
        try:
            margins = margin_figures(*loop_gain(runs["base"], runs["v"], runs["i"]))
        except MeasureError as error:
            raise MeasureError(f"{state} loop: {error}") from None
        figures[f"pm_{state}_deg"] = margins["phase_margin"]
        figures[f"ugb_{state}_mhz"] = margins["unity"] / 1e6
        gain_margin_figures(state, margins, "the top of the resolved band", figures, notes)
        figures[f"gain_{state}_lowest_bin_db"] = margins["lowest_bin_gain"]
        figures[f"lowest_bin_{state}_mhz"] = margins["lowest_bin"] / 1e6

    if "hold" in states and "track" in states:
        figures["hold_z_mv"] = hold_point(states["hold"]["base"], states["track"]["base"])

    for name, members in (worst or {}).items():
        figures[name] = min(figures[f"pm_{state}_deg"] for state in members)
    return figures, notes
