import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import clock_wiring_report  # noqa: E402
from report_output import read_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "clock_extraction"


def figures(case, capsys):
    code = clock_wiring_report.main([str(CASES / case)])
    return code, read_figures(capsys.readouterr().out)


def test_known_figures(capsys):
    code, values = figures("driver.spice", capsys)
    # bypass_ramp carries 9 fF against 5 fF, and hold couples 0.6 fF into hold_ramp
    assert code == 0
    assert values["bypass_ramp_wiring_ff"] == (pytest.approx(9.0), True)
    # clock_b to hold_ramp is listed in both orders and adds up
    assert values["hold_ramp_wiring_ff"] == (pytest.approx(4.9), False)
    assert values["hold_ramp_clock_b_ff"] == (pytest.approx(0.3), False)
    assert values["hold_ramp_hold_ff"] == (pytest.approx(0.6), True)
    assert values["hold_wiring_ff"] == (pytest.approx(1.6), False)
    assert values["vbp_clk_ff"][0] == pytest.approx(0.25)
    # Every other node carries 1 fF: the hold-on sum at ss_hot is -24.54 ps by hand
    assert values["hold_on_ss_hot_excess_ps"] == (pytest.approx(-24.54, abs=0.01), False)


def test_weighted_sum_goes_over(capsys):
    code, values = figures("hold_enable_over.spice", capsys)
    # hold_enable 29 fF higher, at 1.14 ps per fF on hold on at ss_hot
    assert code == 0
    assert values["hold_on_ss_hot_excess_ps"] == (pytest.approx(-24.54 + 29 * 1.14, abs=0.01), True)
    assert not values["bypass_on_ss_hot_excess_ps"][1]


@pytest.mark.parametrize("case", ["no_clock.spice", "no_hold_enable.spice", "garbled.spice", "missing.spice"])
def test_bad_netlists_fail(case, capsys):
    assert clock_wiring_report.main([str(CASES / case)]) == 1
    assert "clock_wiring_report:" in capsys.readouterr().err
