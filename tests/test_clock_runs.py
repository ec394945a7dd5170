import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "clock"


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "runs" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wiring = script("clock_wiring")
sensitivity = script("clock_sensitivity")


# WIRE LOADS

def test_inner_nodes_leave_out_ports_models_and_parameters():
    ports, inner = wiring.cell_nodes((CASES / "driver.spice").read_text().splitlines())
    assert ports == ["clk", "out", "out_b", "vdd", "vss"]
    assert inner == ["mid", "stack"]


def test_every_inner_node_and_output_gets_its_load(tmp_path, monkeypatch):
    netlist = tmp_path / "driver.spice"
    shutil.copy(CASES / "driver.spice", netlist)
    monkeypatch.setattr(wiring, "OUTPUTS", ("out", "out_b"))
    assert wiring.main([str(netlist), "--inner", "5", "--output", "10"]) == 0
    loads = [line.split() for line in netlist.read_text().splitlines() if line.startswith("xwire_run_")]
    assert [(words[1], words[4]) for words in loads] == [("mid", "c=5f"), ("stack", "c=5f"), ("out", "c=10f"), ("out_b", "c=10f")]
    assert netlist.read_text().rstrip().endswith(".ends small")


def test_one_node_alone(tmp_path):
    netlist = tmp_path / "driver.spice"
    shutil.copy(CASES / "driver.spice", netlist)
    assert wiring.main([str(netlist), "--node", "stack", "--load", "2"]) == 0
    loads = [line for line in netlist.read_text().splitlines() if line.startswith("xwire_run_")]
    assert len(loads) == 1 and "stack vss cparasitic c=2f" in loads[0]


def test_unknown_node_and_two_ends_fail(tmp_path):
    netlist = tmp_path / "driver.spice"
    shutil.copy(CASES / "driver.spice", netlist)
    assert wiring.main([str(netlist), "--node", "nowhere"]) == 1
    shutil.copy(CASES / "two_ends.spice", netlist)
    assert wiring.main([str(netlist)]) == 1


# EDGE SHIFTS

def test_edges_from_their_clock_edge():
    edges = sensitivity.edge_times(CASES / "none.log")
    assert edges["hold on"] == pytest.approx(400)
    assert edges["bypass on"] == pytest.approx(600)
    assert edges["bypass off"] == pytest.approx(150)


def place(top, node, case):
    folder = top / node / "spec" / "clock" / "ss_hot"
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "run.log")


def test_shift_per_femtofarad(tmp_path, capsys):
    place(tmp_path, "none", "none.log")
    place(tmp_path, "hold_ramp", "loaded.log")
    assert sensitivity.main([str(tmp_path), "--load", "5", "--corners", "ss_hot"]) == 0
    row = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("| hold_ramp |"))
    shifts = dict(zip((label for label, _, _ in sensitivity.EDGES), row.strip("| ").split(" | ")[1:]))
    assert shifts["hold on"] == "2.00"
    assert shifts["bypass on"] == "0.80"
    assert shifts["hold off"] == "0.00"


def test_missing_edge_or_run_fails(tmp_path):
    place(tmp_path, "none", "none.log")
    place(tmp_path, "hold_ramp", "missing.log")
    with pytest.raises(SystemExit):
        sensitivity.main([str(tmp_path), "--corners", "ss_hot"])
    with pytest.raises(FileNotFoundError):
        sensitivity.main([str(tmp_path / "nothing"), "--corners", "ss_hot"])
