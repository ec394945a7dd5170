"""Reads what the wiring report scripts print: one "name = value" line a figure, with OVER after
a figure past its budget."""


def read_figures(text):
    """Each figure's name to (value, over budget)."""
    values = {}
    for line in text.splitlines():
        name, _, rest = line.partition(" = ")
        values[name] = (float(rest.split()[0]), "OVER" in rest)
    return values
