import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import extraction_report  # noqa: E402
from report_output import read_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "extraction"


def figures(case, capsys):
    code = extraction_report.main([str(CASES / case)])
    return code, read_figures(capsys.readouterr().out)


def test_known_figures(capsys):
    code, values = figures("core.spice", capsys)
    assert code == 0
    assert values["c2_ff"][0] == pytest.approx(300.0)
    # vin to y is listed in both orders and adds up
    assert values["y_vin_ff"][0] == pytest.approx(0.25)
    assert not values["y_vin_ff"][1]
    assert values["y_gate_tg_ff"][0] == pytest.approx(0.1)
    assert values["y_tg_boot_top_ff"][0] == pytest.approx(0.05)
    assert values["y_track_ff"][0] == pytest.approx(1.5)
    assert values["y_hold_ff"][0] == 0.0
    assert values["y_wiring_ff"][0] == pytest.approx(11.9)
    assert values["y_wiring_pct"][0] == pytest.approx(100 * 11.9 / 300, rel=1e-3)
    assert values["z_wiring_ff"][0] == pytest.approx(38.0)
    assert values["out_wiring_ff"][0] == pytest.approx(25.0)
    assert values["outb_wiring_ff"][0] == pytest.approx(2.0)
    assert values["cascode_wiring_ff"][0] == pytest.approx(15.5)
    assert values["boost_wiring_ff"][0] == pytest.approx(0.5)
    assert values["source_wiring_ff"][0] == pytest.approx(7.0)


def test_clock_over_budget_is_flagged(capsys):
    code, values = figures("clock_over.spice", capsys)
    assert values["y_track_ff"] == (pytest.approx(2.5), True)
    assert values["y_track_b_ff"] == (0.0, False)


@pytest.mark.parametrize("case", ["garbled.spice", "no_island.spice", "no_amplifier.spice", "none.spice"])
def test_bad_input_fails(case, capsys):
    assert extraction_report.main([str(CASES / case)]) == 1


def test_bias_lines(capsys):
    code = extraction_report.main(["--bias", str(CASES / "bias.spice")])
    output = capsys.readouterr().out
    assert code == 0
    values = {name: float(rest) for name, _, rest in (line.partition(" = ") for line in output.splitlines())}
    # iref to vcp is listed in both orders, adds up and is printed once
    assert values == pytest.approx({
        "iref_wiring_ff": 11.0, "iref_vcp_ff": 4.0, "iref_vdd_ff": 7.0,
        "vcp_wiring_ff": 9.0, "vcp_vss_ff": 5.0})


def test_bias_in_a_core_netlist(capsys):
    assert extraction_report.main(["--bias", str(CASES / "core.spice")]) == 1
    assert "no goush_bias subcircuit" in capsys.readouterr().err


def test_bias_line_missing(tmp_path, capsys):
    netlist = tmp_path / "bias.spice"
    netlist.write_text((CASES / "bias.spice").read_text().replace("Cw3 vcp vss 5f\n", "").replace(
        "Cw0 iref vcp 3e-15\nCw1 vcp iref 1e-15\n", ""))
    assert extraction_report.main(["--bias", str(netlist)]) == 1
    assert "net vcp is missing" in capsys.readouterr().err
