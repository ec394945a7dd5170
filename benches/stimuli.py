#!/usr/bin/python3
"""Write the piecewise-linear inputs of the pedestal, step and func benches."""

from pathlib import Path

START = 1e-9
PERIOD = 10e-9
EDGE = 100e-12
LOW = 0.375
SPAN = 0.35
JUMP_DELAY = 1e-9


def level(fraction):
    return round(LOW + SPAN * fraction, 6)


def staircase(levels, decoys=None):
    """Points of an input that takes levels[k] at the start of period k's track phase and, where
    decoys is given, jumps to decoys[k] JUMP_DELAY into that period's hold phase."""
    points = [(0.0, levels[0])]
    previous = levels[0]
    for index, value in enumerate(levels):
        begin = START + index * PERIOD
        points += [(begin, previous), (begin + EDGE, value)]
        previous = value
        if decoys is not None:
            jump = begin + PERIOD / 2 + JUMP_DELAY
            points += [(jump, value), (jump + EDGE, decoys[index])]
            previous = decoys[index]
    return points


def source(points, comment):
    lines = [f"* {comment}", "* Written by stimuli.py; edit that script, not this file."]
    words = [f"{time * 1e9:.4f}n {volts:.6f}" for time, volts in points]
    lines.append("vsig vin_source 0 pwl(")
    lines += ["+ " + " ".join(words[index:index + 6]) for index in range(0, len(words), 6)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# PEDESTAL
# Seven levels across the span, one period each, after ten settling periods two steps below the
# span and one period a step below it, so that every level is reached by the same 58 mV step with
# the same step one period before it.
PEDESTAL_LEVELS = [level(-2 / 6)] * 10 + [level(step / 6) for step in range(-1, 7)]

# STEP
# Periods 2 to 5: reference at the low level, step up, reference at the high level, step down.
STEP_LEVELS = [level(0), level(0), level(0), level(1), level(1), level(0)]

# FUNC
# Sixteen levels that jump across the span, and a decoy 1 ns into each hold that a held sample
# must not follow.
FUNC_FRACTIONS = [0.5, 0.5, 0, 1, 0.1, 0.9, 0.2, 0.8, 0.3, 0.7, 0.4, 0.6, 0.55, 1, 0, 0.75, 0.25, 0.45, 0.5]
FUNC_LEVELS = [level(fraction) for fraction in FUNC_FRACTIONS]
FUNC_DECOYS = [level(fraction + 0.5 if fraction < 0.5 else fraction - 0.5) for fraction in FUNC_FRACTIONS]

if __name__ == "__main__":
    folder = Path(__file__).parent
    (folder / "pedestal_input.spice").write_text(source(staircase(PEDESTAL_LEVELS), "pedestal input"))
    (folder / "step_input.spice").write_text(source(staircase(STEP_LEVELS), "step input"))
    (folder / "func_input.spice").write_text(source(staircase(FUNC_LEVELS, FUNC_DECOYS), "func input"))
