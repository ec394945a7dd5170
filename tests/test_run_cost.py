import shutil
from pathlib import Path

import pytest

from measure import MeasureError
from measure.run_cost import bench_of, collect, markdown, read_run, summary

CASES = Path(__file__).parent / "cases" / "run_cost"


def place(top, relative, case):
    """Copy a case log to top/relative, named as signoff names it."""
    target = top / relative
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, target)


# ONE RUN

def test_deck_run_gives_its_cpu_and_time(tmp_path):
    place(tmp_path, "run.log", "pedestal.log")
    assert read_run(tmp_path / "run.log") == (pytest.approx(120.5), pytest.approx(233))


def test_every_transient_counts(tmp_path):
    place(tmp_path, "run.log", "loop.log")
    assert read_run(tmp_path / "run.log") == (pytest.approx(50), pytest.approx(120))


def test_operating_points_have_no_time_per_ns(tmp_path):
    place(tmp_path, "spec/bias/tt/run.log", "operating_points.log")
    place(tmp_path, "spec/bias/ss_hot/run.log", "operating_points.log")
    assert read_run(tmp_path / "spec/bias/tt/run.log") == (pytest.approx(1.0), pytest.approx(0))
    row = summary(collect([tmp_path]))[(tmp_path.name, "bias", False)]
    assert (row["runs"], row["total"], row["per_ns"]) == (2, pytest.approx(2.0), None)


def test_command_run_gives_its_cpu(tmp_path):
    place(tmp_path, "command.log", "command.log")
    assert read_run(tmp_path / "command.log") == (pytest.approx(95.5), None)


@pytest.mark.parametrize("case", ["no_cpu.log", "unpaired.log", "garbled.log"])
def test_broken_log_fails(tmp_path, case):
    place(tmp_path, "run.log", case)
    with pytest.raises(MeasureError):
        read_run(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_run(tmp_path / "run.log")


# FOLDERS

def test_bench_and_fault_from_the_path(tmp_path):
    assert bench_of(tmp_path / "spec/pedestal/ss_cold/3/run.log", tmp_path) == ("pedestal", False)
    assert bench_of(tmp_path / "faults/tg_opens_first/spec/pedestal/tt/run.log", tmp_path) == ("pedestal", True)
    with pytest.raises(MeasureError):
        bench_of(tmp_path / "cells/goush_core/run.log", tmp_path)


@pytest.mark.parametrize("order", [("pedestal.log", "loop.log"), ("loop.log", "pedestal.log")])
def test_summary_takes_least_and_most(tmp_path, order):
    place(tmp_path, "spec/pedestal/tt/run.log", order[0])
    place(tmp_path, "spec/pedestal/ss_cold/run.log", order[1])
    place(tmp_path, "spec/model/tt/command.log", "command.log")
    table = summary(collect([tmp_path]))
    row = table[(tmp_path.name, "pedestal", False)]
    assert (row["runs"], row["least"], row["most"], row["total"]) == (2, 50, 120.5, 170.5)
    assert row["per_ns"] == pytest.approx(170.5 / 353)
    assert table[(tmp_path.name, "model", False)]["per_ns"] is None
    text = markdown(table)
    assert f"| {tmp_path.name} | pedestal | 2 | 50 to 120 | 0.48 | 170 |" in text
    assert "| All | | 3 | longest 120 | | 266 |" in text


def test_configurations_stay_apart(tmp_path):
    place(tmp_path, "goush/spec/pedestal/tt/run.log", "pedestal.log")
    place(tmp_path, "goush_core/spec/pedestal/tt/run.log", "loop.log")
    table = summary(collect([tmp_path / "goush", tmp_path / "goush_core"]))
    assert table[("goush", "pedestal", False)]["total"] == pytest.approx(120.5)
    assert table[("goush_core", "pedestal", False)]["total"] == pytest.approx(50)
    assert list(table) == [("goush", "pedestal", False), ("goush_core", "pedestal", False)]


def test_signoff_logs_are_no_runs(tmp_path):
    place(tmp_path, "faults/tg_opens_first/run/spec/pedestal/tt/run.log", "pedestal.log")
    place(tmp_path, "faults/tg_opens_first/run.log", "no_cpu.log")
    assert collect([tmp_path]) == [(tmp_path.name, "pedestal", True, 120.5, 233.0)]


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        collect([tmp_path])
    with pytest.raises(MeasureError):
        collect([tmp_path / "missing"])
