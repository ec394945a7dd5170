import argparse
import re
import sys
from pathlib import Path

from measure import MeasureError
from measure.files import parse_number, read_text

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
SIMULATED = re.compile(r"^# simulated_ns (\S+)", re.M)
COMMAND_CPU = re.compile(r"^# cpu_seconds (\S+)", re.M)
LOGS = ("run.log", "command.log")


def read_run(log):
    """(CPU seconds, simulated ns) of one run's log. A command bench gives its CPU alone (ns None).

    A deck prints the analysis's CPU after every transient (ngspice's rusage) and the simulated time
    beside it, and each statement counts once. The CPU line is per analysis, since every benched
    deck resets the circuit or runs one transient.
    """
    log = Path(log)
    text = read_text(log)
    if log.name == "command.log":
        found = COMMAND_CPU.findall(text)
        if len(found) != 1:
            raise MeasureError(f"{log}: {len(found)} cpu_seconds lines, expected one")
        return parse_number(found[0], log.name), None

    cpu, simulated = ANALYSIS.findall(text), SIMULATED.findall(text)
    if not cpu or not simulated:
        raise MeasureError(f"{log}: no analysis time or no simulated time")
    if len(cpu) != len(simulated):
        raise MeasureError(f"{log}: {len(cpu)} analysis times for {len(simulated)} transients")
    return sum(parse_number(word, log.name) for word in cpu), sum(parse_number(word, log.name) for word in simulated)


def bench_of(log, top):
    """(bench, fault) of a run's log: the folder after the last 'spec', and whether it lies under 'faults'."""
    parts = Path(log).relative_to(top).parts
    if "spec" not in parts[:-1]:
        raise MeasureError(f"{log}: not under a spec folder")
    place = len(parts) - 1 - parts[::-1].index("spec")
    if place + 1 >= len(parts) - 1:
        raise MeasureError(f"{log}: no bench folder after spec")
    return parts[place + 1], "faults" in parts[:place]


def collect(tops):
    """[(configuration, bench, fault, cpu, ns)] of every run under the signoff folders, each folder
    named after its configuration (build/signoff/goush_core holds goush_core's runs)."""
    runs = []
    for top in map(Path, tops):
        if not top.is_dir():
            raise MeasureError(f"{top} is not a folder")
        # A simulation's log lies at spec/BENCH/POINT. signoff's own logs (a planted fault's run.log)
        # lie elsewhere and are no simulation.
        logs = sorted(log for name in LOGS for log in top.rglob(name) if log.parent.parent.parent.name == "spec")
        if not logs:
            raise MeasureError(f"{top} holds no run")
        for log in logs:
            bench, fault = bench_of(log, top)
            runs.append((top.name, bench, fault, *read_run(log)))
    return runs


def summary(runs):
    """{(configuration, bench, fault): {runs, least, most, total, per_ns}}, per_ns None where a bench
    has no transient figure."""
    groups = {}
    for configuration, bench, fault, cpu, simulated in runs:
        groups.setdefault((configuration, bench, fault), []).append((cpu, simulated))
    table = {}
    for key, values in sorted(groups.items(), key=lambda item: (item[0][0], item[0][2], item[0][1])):
        cpus = [cpu for cpu, _ in values]
        nanoseconds = [simulated for _, simulated in values]
        # A command bench has no simulated time, and a bench of operating points simulates none.
        per_ns = None if None in nanoseconds or sum(nanoseconds) == 0 else sum(cpus) / sum(nanoseconds)
        table[key] = {"runs": len(values), "least": min(cpus), "most": max(cpus), "total": sum(cpus), "per_ns": per_ns}
    return table


def markdown(table):
    lines = ["| Configuration | Bench | Runs | CPU s per run | CPU s per simulated ns | CPU s in all |",
             "|---|---|---|---|---|---|"]
    for (configuration, bench, fault), row in table.items():
        name = f"{bench} (planted faults)" if fault else bench
        per_ns = "" if row["per_ns"] is None else f"{row['per_ns']:.2f}"
        lines.append(f"| {configuration} | {name} | {row['runs']} | {row['least']:.0f} to {row['most']:.0f} | {per_ns} "
                     f"| {row['total']:.0f} |")
    total = sum(row["total"] for row in table.values())
    longest = max(row["most"] for row in table.values())
    lines.append(f"| All | | {sum(row['runs'] for row in table.values())} | longest {longest:.0f} | | {total:.0f} |")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description="CPU seconds of every simulation in signoff's run folders")
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/goush")
    options = parser.parse_args(arguments)
    try:
        print(markdown(summary(collect(options.folders))))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
