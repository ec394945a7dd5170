import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, files
from measure import model
from measure.noise import read_noise


def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def environment_path(name):
    return Path(environment_value(name))


def run_deck(folder, name, header, netlist, include, parameters=None):
    """Write DECK.sp into folder (the corner's header, the cells, the bench file) and run ngspice."""
    lines = [f"* GOUSH model block {name}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{include}"']
    lines += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error") or "failed" in line.lower()]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {done.returncode}"
        raise MeasureError(f"ngspice on {deck.name}: {reason}")


def compares_here(corner, temperature, compare_corner, compare_temperature):
    """True where the model is compared with the transistors: at compare_corner, at its own temperature."""
    return corner == compare_corner and abs(temperature - compare_temperature) < 0.5


def main(arguments):
    options = argparse.ArgumentParser(description="Block simulations, the model and its figures at one corner")
    options.add_argument("--compare-corner", required=True, help="corner where the pedestal curve is compared")
    options.add_argument("--compare-temp", type=float, required=True, help="temperature of that comparison, C")
    options = options.parse_args(arguments)

    root = Path.cwd()
    folder = environment_path("SIGNOFF_DIR")
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    corner = environment_value("SIGNOFF_CORNER")
    try:
        temperature = float(environment_value("SIGNOFF_TEMP"))
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP '{os.environ['SIGNOFF_TEMP']}' is not a number") from None
    compare = compares_here(corner, temperature, options.compare_corner, options.compare_temp)
    benches = root / "benches"

    # BLOCK SIMULATIONS
    run_deck(folder, "capacitance", header, netlist, benches / "model_capacitance.spice")
    capacitance = model.read_capacitance(folder / "capacitance.txt")

    run_deck(folder, "tg", header, netlist, benches / "model_tg.spice", {"vm": capacitance["vm"]})
    tg = model.read_tg(folder / "tg.txt")
    gap = model.read_gap(folder / "gap.txt")

    run_deck(folder, "bypass", header, netlist, benches / "model_bypass.spice")
    bypass = model.read_bypass(folder / "bypass.txt")

    island_ratio = capacitance["c_island"] / capacitance["c2"]
    run_deck(folder, "noise", header, netlist, benches / "model_noise.spice", {"island_ratio": island_ratio})
    noise_hold, _ = read_noise(folder / "noise_hold.txt")
    noise_frozen, _ = read_noise(folder / "noise_track.txt")

    # TRANSISTORS' PEDESTAL CURVE
    # The whole circuit's transient is the bench's longest run, so it is made only where
    # model_agree is judged.
    transistors = None
    if compare:
        run_deck(folder, "pedestal", header, netlist, benches / "pedestal.spice")
        transistor_levels, transistor_held, _ = files.read_pedestal(folder / "pedestal.txt")
        transistors = (transistor_levels, transistor_held)

    # MODEL
    parameters = model.model_parameters(capacitance, tg, gap, bypass, noise_hold, noise_frozen)
    model.write_parameters(folder / "goush.params", parameters)
    # ngspice's transient has no noise, so the pedestal curve is compared with the model's own
    # curve without its noise terms.
    model.write_parameters(folder / "goush_quiet.params", dict(parameters, noise_frozen=0.0, noise_hold=0.0))
    program = model.compile_model(root, folder)
    model.write_stimulus(folder / "pedestal_stimulus.txt", model.pedestal_stimulus())
    model.write_stimulus(folder / "sine_stimulus.txt", model.sine_stimulus())
    pedestal_record = model.run_model(program, folder / "goush_quiet.params", folder / "pedestal_stimulus.txt",
                                      folder / "model_pedestal.txt")
    sine_record = model.run_model(program, folder / "goush.params", folder / "sine_stimulus.txt",
                                  folder / "model_sine.txt")

    figures, model_pedestal, transistor_pedestal = model.model_figures(
        pedestal_record, sine_record, temperature, parameters["c_adc"], transistors)
    if compare:
        with open(folder / "pedestal_curves.txt", "w") as curves:
            curves.write("# vin model_pedestal transistor_pedestal\n")
            for level, modelled, simulated in zip(model.LEVELS, model_pedestal, transistor_pedestal):
                curves.write(f"{level} {modelled:.9e} {simulated:.9e}\n")

    with open(folder / "model_spectrum.txt", "w") as spectrum:
        spectrum.write(f"# held, {model.SPECTRUM_CYCLES} cycles in {model.SPECTRUM_POINTS} samples, model at {corner}\n")
        spectrum.writelines(f"{value:.9e}\n" for value in sine_record[model.SPECTRUM_WARMUP:, 0])

    for name, value in parameters.items():
        print(f"# parameter {name} {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # The CPU time of ngspice and Icarus, for the CI budget
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_seconds {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
