import pytest

from measure import MeasureError
from measure.edges import check_edge_order, edge_gaps, period_gaps

OFFSETS_PS = {
    "clk_fall": 0, "bypass_off": 50, "tg_off_n": 80, "tg_off_p": 90, "hold_on": 150, "adc_close": 200,
    "clk_rise": 5000, "hold_off": 5040, "adc_open": 5110, "bypass_on": 5190, "tg_on_n": 5250, "tg_on_p": 5235,
}

GAPS_PS = {
    "bypass_delay_ps": 50, "tg_gap_ps": 30, "tg_skew_ps": 10, "hold_gap_ps": 60,
    "close_gap_ps": 50, "adc_gap_ps": 70, "reconnect_gap_ps": 80, "track_gap_ps": 45,
}


def period(period_number, stretch=1.0, **changes):
    offsets = {**OFFSETS_PS, **changes}
    start = {name: 0 if offsets[name] < 5000 else 5000 for name in offsets}
    return {
        name: (period_number * 1e4 + start[name] + (ps - start[name]) * stretch) * 1e-12
        for name, ps in offsets.items()
    }


def test_gaps_of_one_period():
    assert period_gaps(period(0)) == pytest.approx(GAPS_PS, abs=1e-6)


def test_transmission_gates_in_either_order():
    swapped = period(0, tg_off_n=90, tg_off_p=80, tg_on_n=5235, tg_on_p=5250)
    assert period_gaps(swapped) == pytest.approx(GAPS_PS, abs=1e-6)


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_over_periods(slow_first):
    stretches = (1.5, 1.0) if slow_first else (1.0, 1.5)
    periods = {number: period(number, stretch) for number, stretch in enumerate(stretches)}
    worst = dict(GAPS_PS, bypass_delay_ps=75, tg_skew_ps=15)
    assert edge_gaps(periods) == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("earlier, later", [
    ("clk_fall", "bypass_off"), ("bypass_off", "tg_off_n"), ("bypass_off", "tg_off_p"),
    ("tg_off_n", "hold_on"), ("tg_off_p", "hold_on"), ("hold_on", "adc_close"),
    ("clk_rise", "hold_off"), ("hold_off", "adc_open"), ("adc_open", "bypass_on"),
    ("bypass_on", "tg_on_n"), ("bypass_on", "tg_on_p"),
])
def test_reordered_pair(earlier, later):
    edges = period(2)
    edges[later] = edges[earlier] - 1e-12
    with pytest.raises(MeasureError, match=f"period 2: {later} is not after {earlier}"):
        check_edge_order({1: period(1), 2: edges})


def test_missing_edge():
    edges = period(3)
    del edges["adc_open"]
    with pytest.raises(MeasureError, match="period 3: edge adc_open missing"):
        edge_gaps({3: edges})


def test_no_periods():
    with pytest.raises(MeasureError):
        edge_gaps({})
