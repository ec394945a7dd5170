import numpy as np
import pytest

from measure import MeasureError
from measure.figures import (
    func_figures, harmonic_bin, pedestal_figures, spectrum_figures, step_error_mv, step_figures)

LSB_MV = 0.68
LEVEL_LO, LEVEL_HI = 0.425, 0.775


# PEDESTAL


def test_pedestal():
    vin = np.linspace(LEVEL_LO, LEVEL_HI, 7)
    pedestal_mv = np.array([1.0, 1.2, 0.9, 1.5, 1.1, 1.0, 1.3])
    interface_mv = np.array([10.0, 10.2, 10.5, 10.9, 11.0, 11.3, 11.4])
    held = vin + pedestal_mv * 1e-3
    sample = held + interface_mv * 1e-3
    figures = pedestal_figures(vin, held, sample)
    assert figures["change_mv"] == pytest.approx(0.6, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(8.0 / 7, abs=1e-9)
    assert figures["interface_mv"] == pytest.approx(1.4, abs=1e-9)
    assert figures["sample_change_mv"] == pytest.approx(np.ptp(pedestal_mv + interface_mv), abs=1e-9)
    assert figures["sample_offset_mv"] == pytest.approx(np.mean(pedestal_mv + interface_mv), abs=1e-9)

    reversed_figures = pedestal_figures(vin[::-1], held[::-1], sample[::-1])
    assert reversed_figures == pytest.approx(figures)


def test_pedestal_sign():
    vin = np.linspace(LEVEL_LO, LEVEL_HI, 7)
    figures = pedestal_figures(vin, vin - 2e-3, vin - 5e-3)
    assert figures["offset_mv"] == pytest.approx(-2.0)
    assert figures["sample_offset_mv"] == pytest.approx(-5.0)


# STEP


def step_values(up, down, ref_hi=LEVEL_HI, ref_lo=LEVEL_LO):
    return dict(
        level_lo=LEVEL_LO, level_hi=LEVEL_HI,
        adc_up=up, adc_down=down, ref_hi=ref_hi, ref_lo=ref_lo,
        out_up=up + 1e-3, out_down=down + 1e-3, out_ref_hi=ref_hi + 1e-3, out_ref_lo=ref_lo + 1e-3,
    )


@pytest.mark.parametrize("up_mv, down_mv", [(0.2, -0.4), (-0.4, 0.2)])
def test_step_error(up_mv, down_mv):
    ref_hi, ref_lo = LEVEL_HI + 0.3e-3, LEVEL_LO - 0.2e-3
    figures = step_figures(step_values(ref_hi + up_mv * 1e-3, ref_lo + down_mv * 1e-3, ref_hi, ref_lo))
    assert figures["err_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["err_out_mv"] == pytest.approx(0.4, abs=1e-6)


def test_step_output_apart_from_adc():
    values = step_values(LEVEL_HI, LEVEL_LO)
    values["out_down"] += 0.3e-3
    figures = step_figures(values)
    assert figures["err_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["err_out_mv"] == pytest.approx(0.3, abs=1e-6)


def test_r7_dead_capacitor_at_zero():
    figures = step_figures(step_values(0.0, 0.0, ref_hi=0.0, ref_lo=0.0))
    assert figures["err_mv"] == pytest.approx(LEVEL_HI * 1e3)
    assert figures["err_out_mv"] > LSB_MV


def test_r7_capacitor_stuck_at_previous_level():
    figures = step_figures(step_values(up=LEVEL_LO, down=LEVEL_HI))
    assert figures["err_mv"] == pytest.approx((LEVEL_HI - LEVEL_LO) * 1e3)
    assert figures["err_out_mv"] > LSB_MV


def test_r7_capacitor_stuck_at_mid_scale():
    middle = (LEVEL_LO + LEVEL_HI) / 2
    figures = step_figures(step_values(middle, middle, ref_hi=middle, ref_lo=middle))
    assert figures["err_mv"] == pytest.approx((LEVEL_HI - LEVEL_LO) / 2 * 1e3)


def test_step_levels_out_of_order():
    with pytest.raises(MeasureError):
        step_error_mv(LEVEL_HI, LEVEL_LO, LEVEL_LO, LEVEL_HI, LEVEL_LO, LEVEL_HI)


# FUNCTION


STAIRCASE = LEVEL_LO + 0.35 * np.array([0, 15, 3, 12, 7, 1, 14, 9, 5, 11, 2, 13, 6, 10, 4, 8]) / 15


@pytest.mark.parametrize("sign", [1, -1])
def test_func(sign):
    deviation = np.zeros(16)
    deviation[4], deviation[11] = sign * 0.5e-3, -sign * 0.3e-3
    held = STAIRCASE + 2e-3 + deviation
    late = held.copy()
    late[2] += sign * 0.1e-3
    late[9] -= sign * 0.2e-3
    kick = np.full(16, 0.01)
    kick[7] = 0.05
    figures = func_figures(STAIRCASE, held, late, kick)
    assert figures["err_mv"] == pytest.approx(0.5 - 0.2 / 16, abs=1e-6)
    assert figures["kept_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["kick_mv"] == pytest.approx(50, abs=1e-6)


def test_func_negative_kick():
    kick = np.full(16, 0.01)
    kick[3] = -0.02
    with pytest.raises(MeasureError, match="negative"):
        func_figures(STAIRCASE, STAIRCASE, STAIRCASE, kick)


def test_r7_func_dead_capacitor():
    zero = np.zeros(16)
    assert func_figures(STAIRCASE, zero, zero, zero)["err_mv"] > LSB_MV


def test_r7_func_stuck_at_previous_level():
    held = np.roll(STAIRCASE, 1)
    assert func_figures(STAIRCASE, held, held, np.zeros(16))["err_mv"] > LSB_MV


@pytest.mark.xfail(strict=True, reason=(
    "a capacitor stuck at the previous sample lags a uniform ramp by a constant step, "
    "which the offset removal takes out; the staircase must jump by unequal amounts"))
def test_r7_func_stuck_on_uniform_ramp():
    ramp = np.linspace(LEVEL_LO, LEVEL_HI, 16)
    held = np.roll(ramp, 1)
    held[0] = ramp[0] - (ramp[1] - ramp[0])
    assert func_figures(ramp, held, held, np.zeros(16))["err_mv"] > LSB_MV


# SPECTRUM


def sine(harmonics_dbc=(), cycles=31, points=64, amplitude=0.175):
    phase = 2 * np.pi * cycles * np.arange(points) / points
    samples = 0.6 + amplitude * np.sin(phase)
    for order, dbc in harmonics_dbc:
        samples += amplitude * 10 ** (dbc / 20) * np.sin(order * phase + 0.3)
    return samples


def test_harmonic_bins():
    assert [harmonic_bin(order, 31, 64) for order in (1, 2, 3)] == [31, 2, 29]
    assert harmonic_bin(3, 5, 64) == 15


def test_harmonic_distortion():
    figures = spectrum_figures(sine([(2, -60), (3, -70)]))
    assert figures["hd2_db"] == pytest.approx(-60, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(-70, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(-10 * np.log10(1e-6 + 1e-7), abs=0.1)


def test_harmonics_not_swapped():
    figures = spectrum_figures(sine([(2, -70), (3, -60)]))
    assert figures["hd2_db"] == pytest.approx(-70, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(-60, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.1)


def test_other_cycle_count():
    figures = spectrum_figures(sine([(3, -65)], cycles=5), cycles=5)
    assert figures["hd3_db"] == pytest.approx(-65, abs=0.1)


def test_sndr_with_white_noise():
    samples = sine()
    noise = np.random.default_rng(7).normal(size=64)

    # remove the noise at DC and in the fundamental bin, then scale it to the exact rms
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    basis = np.column_stack([np.ones(64), np.sin(phase), np.cos(phase)])
    noise -= basis @ np.linalg.lstsq(basis, noise, rcond=None)[0]
    noise_rms = 1e-3
    noise *= noise_rms / np.sqrt(np.mean(noise ** 2))

    expected = 10 * np.log10((0.175 ** 2 / 2) / noise_rms ** 2)
    assert spectrum_figures(samples + noise)["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_largest_spur_sets_sfdr():
    figures = spectrum_figures(sine([(2, -70), (3, -75)]) + 0.175 * 10 ** (-55 / 20) * np.cos(
        2 * np.pi * 10 * np.arange(64) / 64))
    assert figures["sfdr_db"] == pytest.approx(55, abs=0.1)


def test_spur_at_nyquist():
    alternating = 0.175 * 1e-3 * (-1.0) ** np.arange(64)
    figures = spectrum_figures(sine() + alternating)
    assert figures["sfdr_db"] == pytest.approx(60 - 10 * np.log10(2), abs=0.1)


@pytest.mark.parametrize("samples", [np.full(64, 0.6), np.zeros(64), sine() + 0.3 * np.sin(
    2 * np.pi * 7 * np.arange(64) / 64)], ids=["constant", "zero", "spur_above_fundamental"])
def test_no_fundamental(samples):
    with pytest.raises(MeasureError, match="no fundamental"):
        spectrum_figures(samples)


def test_cycles_share_a_factor():
    with pytest.raises(MeasureError, match="not coherent"):
        spectrum_figures(sine(cycles=30), cycles=30)
