import pathlib

import pytest

from measure import MeasureError
from measure.clock import read_clock_edges, window_figures
from measure.post import measure_bench

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "clock_window"


def figures(case):
    return window_figures(read_clock_edges(CASES / case))


def test_known_gaps():
    values = figures("good.txt")
    # Worst periods: close 280 ps in the second, reconnect 150 ps in the second, bypass off 160 ps
    assert values["close_gap_ps"] == pytest.approx(280.0)
    assert values["reconnect_gap_ps"] == pytest.approx(150.0)
    assert values["window_ps"] == pytest.approx(150.0)
    assert values["bypass_off_ps"] == pytest.approx(160.0)


def test_window_takes_the_smaller_gap_either_way():
    values = figures("close_small.txt")
    assert values["close_gap_ps"] == pytest.approx(80.0)
    assert values["window_ps"] == pytest.approx(80.0)
    assert figures("good.txt")["window_ps"] == pytest.approx(150.0)


@pytest.mark.parametrize("case, words", [
    ("hold_late.txt", "adc_close is not after hold_on"),
    ("missing_edge.txt", "bypass_on is not after adc_open"),
    ("no_adc_open.txt", "edge adc_open missing"),
    ("garbled.txt", "is not a number"),
    ("one_period.txt", "1 periods of edges"),
])
def test_bad_records_fail(case, words):
    with pytest.raises(MeasureError, match=words):
        figures(case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure_bench("clock", tmp_path)


def test_post_reads_the_clock_bench(tmp_path):
    (tmp_path / "clock_edges.txt").write_text((CASES / "good.txt").read_text())
    assert measure_bench("clock", tmp_path)["window_ps"] == pytest.approx(150.0)
