import math

import numpy as np

from measure import MeasureError


def pedestal_figures(vin, held, sample):
    """Spread and mean of HELD - VIN and of SAMPLE - VIN, and the spread of SAMPLE - HELD (the
    error that the interface to the ADC adds), in mV."""
    vin, held, sample = (np.asarray(column, dtype=float) for column in (vin, held, sample))
    pedestal = held - vin
    sampled = sample - vin
    return {
        "change_mv": float(np.ptp(pedestal)) * 1e3,
        "offset_mv": float(pedestal.mean()) * 1e3,
        "sample_change_mv": float(np.ptp(sampled)) * 1e3,
        "sample_offset_mv": float(sampled.mean()) * 1e3,
        "interface_mv": float(np.ptp(sample - held)) * 1e3,
    }


def step_error_mv(level_lo, level_hi, step_up, step_down, ref_hi, ref_lo):
    """Worst settling error in mV, or the worst distance from the level for a dead capacitor."""
    span = level_hi - level_lo
    if not span > 0:
        raise MeasureError(f"level_hi {level_hi} V is not above level_lo {level_lo} V")

    # A capacitor that never charges reads the same with and without the step, so its
    # settling error looks small. Judge each reading against its own level first.
    distance = max(
        abs(step_up - level_hi), abs(ref_hi - level_hi),
        abs(step_down - level_lo), abs(ref_lo - level_lo),
    )
    if distance > span / 4:
        return distance * 1e3

    return max(abs(step_up - ref_hi), abs(step_down - ref_lo)) * 1e3


def step_figures(values):
    """err_mv at the ADC capacitor and err_out_mv at the output, from the step.txt names."""
    levels = values["level_lo"], values["level_hi"]
    return {
        "err_mv": step_error_mv(
            *levels, values["adc_up"], values["adc_down"], values["ref_hi"], values["ref_lo"]),
        "err_out_mv": step_error_mv(
            *levels, values["out_up"], values["out_down"], values["out_ref_hi"], values["out_ref_lo"]),
    }


def func_figures(expected, held, late, kick):
    """Worst held error after offset removal, worst droop into the next track and largest input
    kick at the switches' turn-off, in mV."""
    expected, held, late, kick = (np.asarray(column, dtype=float) for column in (expected, held, late, kick))
    if np.any(kick < 0):
        raise MeasureError("an input kick is negative, but it is read as a magnitude")
    error = held - expected
    return {
        "err_mv": float(np.max(np.abs(error - error.mean()))) * 1e3,
        "kept_mv": float(np.max(np.abs(late - held))) * 1e3,
        "kick_mv": float(np.max(kick)) * 1e3,
    }


def harmonic_bin(order, cycles, points):
    """Bin of a harmonic after folding into 0 .. points/2."""
    index = order * cycles % points
    return min(index, points - index)


def bin_powers(samples):
    """One-sided power per bin, 0 .. points/2."""
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:(len(samples) + 1) // 2] *= 2
    return power


def spectrum_figures(samples, cycles=31):
    """sfdr_db, sndr_db, hd2_db and hd3_db of a coherent record, rectangular window."""
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if math.gcd(cycles, points) != 1:
        raise MeasureError(f"{cycles} cycles in {points} samples is not coherent")

    power = bin_powers(samples)
    fundamental = harmonic_bin(1, cycles, points)
    signal = power[fundamental]
    others = np.delete(power, [0, fundamental])

    # A constant record leaves rounding noise only, where any bin may come out largest.
    # Ask for a fundamental well above that floor.
    amplitude = math.sqrt(2 * signal) / points
    if amplitude <= 1e-9 * np.max(np.abs(samples)) or signal <= others.max():
        raise MeasureError(f"no fundamental in bin {fundamental}")

    with np.errstate(divide="ignore"):
        return {
            "sfdr_db": float(10 * np.log10(signal / others.max())),
            "sndr_db": float(10 * np.log10(signal / others.sum())),
            "hd2_db": float(10 * np.log10(power[harmonic_bin(2, cycles, points)] / signal)),
            "hd3_db": float(10 * np.log10(power[harmonic_bin(3, cycles, points)] / signal)),
        }
