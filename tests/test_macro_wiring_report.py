import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import macro_wiring_report  # noqa: E402
from report_output import read_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "macro_extraction"


def arguments(macro):
    return [f"--macro={CASES / macro}"] + [f"--{leaf}={CASES / leaf}.spice" for leaf in ("core", "clock", "bias")]


def figures(macro, capsys):
    code = macro_wiring_report.main(arguments(macro))
    return code, read_figures(capsys.readouterr().out)


def test_known_routes(capsys):
    code, values = figures("macro.spice", capsys)
    assert code == 0
    # Each route is the macro's total less the leaves' totals of the same net
    assert values["track_route_ff"] == (pytest.approx(1.5), False)
    assert values["track_b_route_ff"] == (pytest.approx(0.5), False)
    assert values["hold_route_ff"] == (pytest.approx(0.7), False)
    # A ramp node gains only what the joins add to it
    assert values["xclock_hold_ramp_route_ff"][0] == pytest.approx(0.2)
    assert values["xclock_bypass_ramp_route_ff"][0] == pytest.approx(0.0, abs=1e-9)
    # The pair's 3 fF between them counts on both lines
    assert values["bypass_route_ff"] == (pytest.approx(9.0), False)
    assert values["bypass_b_route_ff"] == (pytest.approx(3.0), False)
    assert values["bypass_macro_ff"][0] == pytest.approx(31.0)
    # iref is vbp in the core and the driver and iref in the bias
    assert values["iref_route_ff"][0] == pytest.approx(20.4)
    assert values["vcp_route_ff"][0] == pytest.approx(0.0, abs=1e-9)
    assert values["clk_route_ff"][0] == pytest.approx(0.4)
    assert values["iref_clk_ff"] == (pytest.approx(0.7), False)
    assert values["vcp_hold_ff"] == (pytest.approx(0.0), False)


def test_over_budget(capsys):
    code, values = figures("macro_over.spice", capsys)
    assert code == 0
    assert values["bypass_route_ff"] == (pytest.approx(12.0), True)
    assert values["vcp_hold_ff"] == (pytest.approx(1.2), True)
    assert values["hold_route_ff"] == (pytest.approx(1.9), False)
    assert not values["track_route_ff"][1]


@pytest.mark.parametrize("macro", ["macro_no_iref.spice", "macro_garbled.spice", "missing.spice"])
def test_bad_netlists_fail(macro, capsys):
    assert macro_wiring_report.main(arguments(macro)) == 1
    assert "macro_wiring_report:" in capsys.readouterr().err


def test_a_missing_leaf_fails(capsys):
    args = [f"--macro={CASES / 'macro.spice'}", f"--core={CASES / 'clock.spice'}",
            f"--clock={CASES / 'clock.spice'}", f"--bias={CASES / 'bias.spice'}"]
    assert macro_wiring_report.main(args) == 1
