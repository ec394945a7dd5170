import math
import shutil

import numpy as np
import pytest

from measure import MeasureError, model
from scripts.model_records import ramp_figures

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")

ROOT = model.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "model"

# An amplifier gain so high that equation (2) leaves nothing, and a circuit without charges,
# resistance or noise: the ideal track-and-hold.
IDEAL = {
    "c1": 1.5e-12, "c2": 1.0e-12, "c_island": 1.4e-12, "c_out": 0.1e-12, "c_z": 1.7e-12,
    "c_adc": 0.3e-12, "gm": 0.02, "i_amp": 1.2e-3, "a_hold": 1e12,
    "q_bypass": 0.0, "q_gap": 0.0, "q_hold": 0.0, "r_source": 0.0, "t_track": 4.4e-9, "t_settle": 4.4e-9,
    "noise_frozen": 0.0, "noise_hold": 0.0,
}


def parameters(**changes):
    values = dict(IDEAL, **changes)
    for index, level in enumerate(model.LEVELS, 1):
        values.setdefault(f"level_{index}", level)
        values.setdefault(f"q_tg_{index}", 0.0)
        values.setdefault(f"r_tg_{index}", 0.0)
    return values


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.compile_model(ROOT, tmp_path_factory.mktemp("model"))


def run(program, folder, values, stimulus, seed=1):
    model.write_parameters(folder / "goush.params", values)
    model.write_stimulus(folder / "stimulus.txt", stimulus)
    return model.run_model(program, folder / "goush.params", folder / "stimulus.txt", folder / "record.txt", seed)


def miller_step(charge, values):
    """Equation (2) of Lim and Wooley, with out's own capacitance and the ADC capacitor."""
    c1, c2, island, a = (values[name] for name in ("c1", "c2", "c_island", "a_hold"))
    c_y = island - c2
    c_out = values["c_out"] + values["c_adc"]
    return charge * island / (c_y * (c1 + c2) + c1 * c2 * (a + 1) + c_out * island)


# KNOWN ANSWERS OF THE MODEL

def test_ideal_model_has_no_pedestal(program, tmp_path):
    record = run(program, tmp_path, parameters(), model.pedestal_stimulus())
    assert np.max(np.abs(model.pedestal_curve(record))) < 1e-9


def test_equal_steps_leave_equal_offsets(program, tmp_path):
    # With a finite gain the ADC capacitor's 58 mV step from the level below stays on out, the same
    # at every level of the one-period staircase, so it moves the offset and not the change.
    record = run(program, tmp_path, parameters(a_hold=500.0), model.pedestal_stimulus())
    curve = model.pedestal_curve(record)
    assert abs(curve.mean()) > 1e-6
    assert np.ptp(curve) < 1e-3 * abs(curve.mean())


def test_bypass_charge_gives_equation_one(program, tmp_path):
    # 10 fC of electrons on the island, restored by the loop, leave out 10 mV higher
    record = run(program, tmp_path, parameters(q_bypass=-10e-15), model.pedestal_stimulus())
    assert model.pedestal_curve(record) == pytest.approx(np.full(7, 10e-3), rel=1e-3)


def test_tg_charge_gives_equation_two(program, tmp_path):
    # Three periods a level, so that the ADC capacitor's step from the level below, which a finite
    # gain leaves on out, has gone by the third.
    values = parameters(a_hold=500.0, **{f"q_tg_{index}": -60e-15 - 1e-15 * index for index in range(1, 8)})
    record = run(program, tmp_path, values, model.pedestal_stimulus(repeat=3))
    expected = [miller_step(-60e-15 - 1e-15 * index, values) for index in range(1, 8)]
    assert model.pedestal_curve(record, repeat=3) == pytest.approx(expected, rel=2e-3)
    assert expected[0] < 0 and abs(expected[0]) < 0.2e-3


@pytest.mark.parametrize("slope", [2e7, -5e7])
def test_tracking_current_leaves_the_square_law(program, tmp_path, slope):
    values = parameters()
    current = (values["c1"] + values["c2"]) * slope
    offset_y = current / values["gm"] - current ** 2 / (4 * values["gm"] * values["i_amp"])
    record = run(program, tmp_path, values, np.array([[0.55, slope]]))
    assert record[0, 0] - 0.55 == pytest.approx(-values["c_island"] / values["c2"] * offset_y, rel=1e-3)


def test_adc_step_settles_with_the_hold_loop(program, tmp_path):
    # A full-scale step with the loop's time constant as long as the settling time leaves e^-1 of
    # the charge-sharing jump. Gain and charges are ideal, so only the step remains.
    values = parameters()
    c1, c2, island = values["c1"], values["c2"], values["c_island"]
    total = c1 + c2 + values["c_out"] + values["c_adc"]
    beta = c1 * c2 / (island * total - c2 * c2)
    load = values["c_z"] + c1 - c1 * c1 * island / (island * total - c2 * c2)
    values["t_settle"] = load / (values["gm"] * beta)
    values["i_amp"] = 1.0  # no slewing
    stimulus = np.array([[0.375, 0.0], [0.375, 0.0], [0.725, 0.0]])
    record = run(program, tmp_path, values, stimulus)
    jump = values["c_adc"] * (0.375 - 0.725) / total
    assert record[2, 0] - 0.725 == pytest.approx(jump * math.exp(-1), rel=1e-3)


def test_single_tone_gives_its_sndr(program, tmp_path):
    # The amplifier is made so strong that the tracking current leaves nothing on the island.
    frozen, hold = 100e-6, 60e-6
    values = parameters(noise_frozen=frozen, noise_hold=hold, gm=1e3, i_amp=1e3)
    record = run(program, tmp_path, values, model.sine_stimulus())
    held = record[model.SPECTRUM_WARMUP:, 0]
    noise = record[model.SPECTRUM_WARMUP:, 2]
    expected = 10 * math.log10((model.SPAN / 2) ** 2 / 2 / (frozen ** 2 + hold ** 2))
    figures = model.spectrum_figures(held, cycles=model.SPECTRUM_CYCLES)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.3)
    assert np.sqrt(np.mean(noise ** 2)) == pytest.approx(math.hypot(frozen, hold), rel=0.05)


def test_noise_follows_the_seed(program, tmp_path):
    values = parameters(noise_frozen=100e-6)
    first = run(program, tmp_path, values, model.pedestal_stimulus(), seed=3)
    again = run(program, tmp_path, values, model.pedestal_stimulus(), seed=3)
    other = run(program, tmp_path, values, model.pedestal_stimulus(), seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# BROKEN PARAMETER FILES

def test_missing_parameter_file_fails(program, tmp_path):
    model.write_stimulus(tmp_path / "stimulus.txt", model.pedestal_stimulus())
    with pytest.raises(MeasureError):
        model.run_model(program, tmp_path / "absent.params", tmp_path / "stimulus.txt", tmp_path / "record.txt")


def broken(case):
    """Text of a parameter file with one deliberate fault."""
    lines = [f"{name} {value:.9e}" for name, value in parameters().items()]
    if case == "garbled":
        return [line if not line.startswith("gm ") else "gm twenty-millisiemens" for line in lines]
    if case == "missing":
        return [line for line in lines if not line.startswith("a_hold ")]
    if case == "twice":
        return lines + ["c2 1.0e-12"]
    return lines[:-1] + ["c3 1.0e-12"]


@pytest.mark.parametrize("case", ["garbled", "missing", "twice", "unknown"])
def test_broken_parameter_file_fails(program, tmp_path, case):
    (tmp_path / "goush.params").write_text("\n".join(broken(case)) + "\n")
    model.write_stimulus(tmp_path / "stimulus.txt", model.pedestal_stimulus())
    with pytest.raises(MeasureError):
        model.run_model(program, tmp_path / "goush.params", tmp_path / "stimulus.txt", tmp_path / "record.txt")


# BLOCK RESULTS

def test_hold_gain_inverts_equation_two():
    capacitance = {"c1": 1.5e-12, "c2": 1.0e-12, "c_island": 1.4e-12, "c_oo": 2.6e-12}
    values = dict(IDEAL, a_hold=600.0, c_out=0.1e-12, c_adc=0.0)
    dout = miller_step(-50e-15, values)
    plain = {"out_read": 0.56}
    injected = {"out_read": 0.56 + dout}
    assert model.hold_gain(capacitance, plain, injected) == pytest.approx(600.0, rel=1e-6)
    with pytest.raises(MeasureError):
        model.hold_gain(capacitance, injected, plain)


def test_gap_charge_sign():
    # z and y falling while the TG holds out pull charge onto out through C1 and C2
    capacitance = {"c1": 1.5e-12, "c2": 1.0e-12}
    gap = {"y_ref": 0.46, "z_ref": 0.46, "y_off": 0.45, "z_off": 0.44}
    assert model.gap_charge(capacitance, gap) == pytest.approx(40e-15)


def test_island_charge_sign():
    capacitance = {"c_island": 1.5e-12, "c2": 1.0e-12}
    run_values = {"y_ref": 0.46, "y_read": 0.46, "out_ref": 0.55, "out_read": 0.56}
    assert model.island_charge(capacitance, run_values) == pytest.approx(-10e-15)


@pytest.mark.parametrize("model_curve, transistor_curve", [
    ([1e-3, 2e-3, 3e-3], [1.1e-3, 2.0e-3, 2.7e-3]),
    ([1.1e-3, 2.0e-3, 2.7e-3], [1e-3, 2e-3, 3e-3]),
])
def test_agreement_takes_the_worst_level(model_curve, transistor_curve):
    assert model.agreement_mv(model_curve, transistor_curve) == pytest.approx(0.3)


def test_agreement_keeps_the_offset():
    assert model.agreement_mv([12e-3, 12e-3], [12.5e-3, 12.5e-3]) == pytest.approx(0.5)


def test_capacitance_block_reads_every_name():
    values = model.read_capacitance(CASES / "capacitance.txt")
    assert values["c1"] == pytest.approx(1.5e-12)
    assert values["vm"] == pytest.approx(0.46)
    with pytest.raises(MeasureError):
        model.read_capacitance(CASES / "capacitance_missing.txt")


def test_tg_block_needs_the_bench_levels():
    levels, charges, resistances = model.read_tg(CASES / "tg.txt")
    assert charges[0] == pytest.approx(-62e-15)
    assert resistances[-1] == pytest.approx(22.0)
    with pytest.raises(MeasureError):
        model.read_tg(CASES / "tg_levels.txt")


def test_sine_stimulus_is_coherent_and_full_scale():
    stimulus = model.sine_stimulus()
    assert len(stimulus) == model.SPECTRUM_POINTS + model.SPECTRUM_WARMUP
    assert stimulus[:, 0].max() == pytest.approx(0.725, abs=1e-5)
    assert stimulus[:, 0].min() == pytest.approx(0.375, abs=1e-5)
    assert model.SPECTRUM_CYCLES % 2 == 1
    frequency = model.SPECTRUM_CYCLES / (model.SPECTRUM_POINTS * model.PERIOD)
    assert abs(frequency - 48.4375e6) <= 1.0001 / (model.SPECTRUM_POINTS * model.PERIOD)


# LONG RECORDS

def test_odd_cycles_nearest_the_input():
    assert model.odd_cycles(48.4375e6, 4096) == model.SPECTRUM_CYCLES == 1983
    assert model.odd_cycles(48.4375e6, 65536) == 31743
    assert model.odd_cycles(9.6e6, 65536) == 6291


def test_ramp_of_an_ideal_model_is_straight(program, tmp_path):
    model.write_parameters(tmp_path / "ideal.params", parameters(q_bypass=-10e-15))
    figures = ramp_figures(program, tmp_path / "ideal.params", tmp_path)
    assert figures["inl_lsb"] < 1e-3
    assert abs(figures["gain_error_pct"]) < 1e-3
    assert figures["ramp_levels"] == 351
