import math
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasureError, files
from measure.figures import spectrum_figures

BOLTZMANN = 1.380649e-23
LEVELS = (0.375, 0.433333, 0.491667, 0.55, 0.608333, 0.666667, 0.725)
MID_LEVEL = 0.55
SPAN = 0.35
SOURCE_OHMS = 50.0
PERIOD = 10e-9

# The benches' timing: clk crosses vdd/2 at 16.05 ns in the block runs, and the ADC's switch closes
# 0.65 ns after clk falls.
CLK_FALL = 16.05e-9
ADC_CLOSE = 0.65e-9



def odd_cycles(frequency, points):
    """The odd cycle count whose frequency is nearest, the lower one on a tie."""
    exact = frequency * points * PERIOD
    lower = int(math.floor(exact))
    lower -= 1 - lower % 2
    return lower if exact - lower <= lower + 2 - exact else lower + 2


# Spectrum of the model: 4096 held samples at 100 MS/s, the odd cycle count nearest 48.4375 MHz
# (1984 cycles would be even), after periods that let the ADC capacitor's memory settle.
SPECTRUM_POINTS = 4096
SPECTRUM_CYCLES = odd_cycles(48.4375e6, SPECTRUM_POINTS)
SPECTRUM_WARMUP = 16
SEED = 1

# The pedestal bench: ten periods two steps below the span and one a step below it, then one period
# at each level.
PEDESTAL_SETTLE_LEVELS = [0.258333] * 10 + [0.316667]
PEDESTAL_SETTLE = len(PEDESTAL_SETTLE_LEVELS)
PEDESTAL_REPEAT = 1

CAPACITANCE_NAMES = ("vm", "i_amp", "c_island", "c2", "gm", "c_zz", "c1", "g_out", "c_oo", "c_adc")
TG_FIELDS = 4       # level q_tg r_tg t_tg_off
GAP_FIELDS = 5      # t_tg_off y_ref z_ref y_off z_off
BYPASS_FIELDS = 10  # run t_read t_bypass_on t_bypass_off y_ref out_ref y_read out_read z_read q_hold
BYPASS_INJECTED = -50e-15  # the charge that model_bypass.spice puts on out in its second run


# BLOCK RESULTS

def read_capacitance(path):
    """{name: value} from the capacitance block's 'name value' lines, every name once."""
    values = {}
    for place, (name, word) in files.read_records(path, 2):
        if name in values:
            raise MeasureError(f"{place}: {name} given twice")
        values[name] = files.parse_number(word, place)
    missing = [name for name in CAPACITANCE_NAMES if name not in values]
    if missing:
        raise MeasureError(f"{Path(path).name}: no {', '.join(missing)}")
    for name in CAPACITANCE_NAMES:
        if name != "vm" and not values[name] > 0:
            raise MeasureError(f"{Path(path).name}: {name} = {values[name]:g} is not positive")
    return values


def read_tg(path):
    """Levels, TG charge (C) and TG resistance (ohm), one row for each of the seven levels."""
    table = files.read_table(path, TG_FIELDS, len(LEVELS))
    if not np.allclose(table[:, 0], LEVELS, atol=1e-5):
        raise MeasureError(f"{Path(path).name}: levels {table[:, 0]} are not the pedestal bench's")
    if not np.all(table[:, 2] > 0):
        raise MeasureError(f"{Path(path).name}: a TG resistance is not positive")
    return table[:, 0], table[:, 1], table[:, 2]


def read_gap(path):
    """y and z before the bypass edge and at the TG's turn-off, with out held."""
    row = files.read_table(path, GAP_FIELDS, 1)[0]
    return dict(zip(("t_tg_off", "y_ref", "z_ref", "y_off", "z_off"), row))


def read_bypass(path):
    """The plain run and the run with the injected charge, each as a dict of the bench's fields."""
    table = files.read_table(path, BYPASS_FIELDS, 2)
    names = ("run", "t_read", "t_bypass_on", "t_bypass_off", "y_ref", "out_ref", "y_read", "out_read", "z_read", "q_hold")
    runs = [dict(zip(names, row)) for row in table]
    if [run["run"] for run in runs] != [0, 1]:
        raise MeasureError(f"{Path(path).name}: runs are not 0 then 1")
    return runs


# PARAMETERS

def island_charge(capacitance, run):
    """Charge left on the island, from y and out before the bypass edge and at the read point."""
    dy = run["y_read"] - run["y_ref"]
    dout = run["out_read"] - run["out_ref"]
    return capacitance["c_island"] * dy - capacitance["c2"] * dout


def gap_charge(capacitance, gap):
    """Charge that the TG brings onto out while it holds out and the amplifier answers the island."""
    return -capacitance["c1"] * (gap["z_off"] - gap["z_ref"]) - capacitance["c2"] * (gap["y_off"] - gap["y_ref"])


def hold_gain(capacitance, plain, injected, charge=BYPASS_INJECTED):
    """The amplifier gain that equation (2) needs to give the hold capacitance that the injection shows.

    The injection run has no ADC capacitor, so out's own capacitance is c_oo alone.
    """
    dout = injected["out_read"] - plain["out_read"]
    if dout == 0 or (dout > 0) != (charge > 0):
        raise MeasureError(f"out moved {dout * 1e3:g} mV for {charge * 1e15:g} fC")
    hold_capacitance = charge / dout
    c1, c2, island, total = (capacitance[name] for name in ("c1", "c2", "c_island", "c_oo"))
    return ((hold_capacitance - total) * island / c2 + c2) / c1


def model_parameters(capacitance, tg, gap, bypass, noise_hold, noise_frozen):
    """The model's parameter set from the block results. Capacitances in F, charges in C."""
    levels, q_tg, r_tg = tg
    plain, injected = bypass
    parameters = {
        "c1": capacitance["c1"],
        "c2": capacitance["c2"],
        "c_island": capacitance["c_island"],
        "c_out": capacitance["c_oo"] - capacitance["c1"] - capacitance["c2"],
        "c_z": capacitance["c_zz"] - capacitance["c1"],
        "c_adc": capacitance["c_adc"],
        "gm": capacitance["gm"],
        "i_amp": capacitance["i_amp"],
        "a_hold": hold_gain(capacitance, plain, injected),
        "q_bypass": island_charge(capacitance, plain),
        "q_gap": gap_charge(capacitance, gap),
        "q_hold": plain["q_hold"],
        "r_source": SOURCE_OHMS,
        "t_track": plain["t_bypass_off"] - plain["t_bypass_on"],
        "t_settle": plain["t_read"] - CLK_FALL - ADC_CLOSE,
        "noise_frozen": noise_frozen,
        "noise_hold": noise_hold,
    }
    for index, (level, charge, resistance) in enumerate(zip(levels, q_tg, r_tg), 1):
        parameters[f"level_{index}"] = level
        parameters[f"q_tg_{index}"] = charge
        parameters[f"r_tg_{index}"] = resistance
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
    for name in ("c_out", "c_z", "a_hold", "t_track", "t_settle"):
        if not parameters[name] > 0:
            raise MeasureError(f"parameter {name} = {parameters[name]:g} is not positive")
    return parameters


def write_parameters(path, parameters):
    Path(path).write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))


# STIMULI

def pedestal_stimulus(repeat=PEDESTAL_REPEAT):
    """(vin, slope) at each bypass edge of the pedestal bench's staircase, each level repeat periods long."""
    levels = PEDESTAL_SETTLE_LEVELS + [level for level in LEVELS for _ in range(repeat)]
    return np.array([[level, 0.0] for level in levels])


def sine_stimulus(points=SPECTRUM_POINTS, cycles=SPECTRUM_CYCLES, warmup=SPECTRUM_WARMUP):
    """(vin, slope) of a full-scale sine at each bypass edge, warm-up periods first."""
    frequency = cycles / (points * PERIOD)
    times = np.arange(-warmup, points) * PERIOD
    amplitude = SPAN / 2
    phase = 2 * math.pi * frequency * times
    return np.column_stack([MID_LEVEL + amplitude * np.sin(phase),
                            amplitude * 2 * math.pi * frequency * np.cos(phase)])


def write_stimulus(path, stimulus):
    Path(path).write_text("".join(f"{vin:.12e} {slope:.12e}\n" for vin, slope in stimulus))


# MODEL RUNS

def compile_model(root, folder):
    program = Path(folder) / "goush.vvp"
    sources = [str(Path(root) / "model" / name) for name in ("goush.sv", "goush_tb.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    return program


def run_model(program, parameters_path, stimulus_path, record_path, seed=SEED):
    """The model's record, rows of (held, sample, noise), one for each stimulus line."""
    command = ["vvp", "-n", str(program), f"+parameters={parameters_path}", f"+stimulus={stimulus_path}",
               f"+record={record_path}", f"+seed={seed}"]
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in output or "goush_tb:" not in output:
        raise MeasureError(f"the model failed: {output.strip()}")
    lines = len(Path(stimulus_path).read_text().splitlines())
    return files.read_table(record_path, 3, lines)


# FIGURES

def pedestal_curve(record, repeat=PEDESTAL_REPEAT):
    """Held minus input at each level, read in the last period of the level as the bench reads it."""
    held = record[:, 0]
    places = [PEDESTAL_SETTLE + repeat * (index + 1) - 1 for index in range(len(LEVELS))]
    return held[places] - np.array(LEVELS)


def agreement_mv(model_pedestal, transistor_pedestal):
    """Worst difference of two pedestal curves, offset kept, in mV."""
    model_pedestal = np.asarray(model_pedestal, dtype=float)
    transistor_pedestal = np.asarray(transistor_pedestal, dtype=float)
    if model_pedestal.shape != transistor_pedestal.shape or model_pedestal.size == 0:
        raise MeasureError("the pedestal curves do not have the same levels")
    return float(np.max(np.abs(model_pedestal - transistor_pedestal))) * 1e3


def model_figures(pedestal_record, sine_record, temperature_c, c_adc, transistors=None):
    """noise_uv, sndr_db, sfdr_db and the figures printed beside them, with agree_mv where the
    transistors' pedestal curve, (levels, held), is given. Returns (figures, model curve,
    transistor curve or None)."""
    model_pedestal = pedestal_curve(pedestal_record)
    held = sine_record[SPECTRUM_WARMUP:, 0]
    noise = sine_record[SPECTRUM_WARMUP:, 2]
    spectrum = spectrum_figures(held, cycles=SPECTRUM_CYCLES)
    kelvin = temperature_c + 273.15
    figures = {
        "noise_uv": float(np.sqrt(np.mean(noise ** 2))) * 1e6,
        "sndr_db": spectrum["sndr_db"],
        "sfdr_db": spectrum["sfdr_db"],
        "hd2_db": spectrum["hd2_db"],
        "hd3_db": spectrum["hd3_db"],
        "offset_mv": float(np.mean(model_pedestal)) * 1e3,
        "change_mv": float(np.ptp(model_pedestal)) * 1e3,
        "adc_ktc_uv": math.sqrt(BOLTZMANN * kelvin / c_adc) * 1e6,
    }
    if transistors is None:
        return figures, model_pedestal, None

    transistor_levels, transistor_held = transistors
    if not np.allclose(transistor_levels, LEVELS, atol=1e-5):
        raise MeasureError("the transistors' pedestal levels are not the model's")
    transistor_pedestal = np.asarray(transistor_held) - np.asarray(transistor_levels)
    figures["agree_mv"] = agreement_mv(model_pedestal, transistor_pedestal)
    figures["transistor_offset_mv"] = float(np.mean(transistor_pedestal)) * 1e3
    return figures, model_pedestal, transistor_pedestal
