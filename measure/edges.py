from measure import MeasureError

EDGE_NAMES = (
    "clk_fall", "bypass_off", "tg_off_n", "tg_off_p", "hold_on", "adc_close",
    "clk_rise", "hold_off", "adc_open", "bypass_on", "tg_on_n", "tg_on_p",
)

# EARLIER, LATER PAIRS
EDGE_ORDER = (
    ("clk_fall", "bypass_off"),
    ("bypass_off", "tg_off_n"),
    ("bypass_off", "tg_off_p"),
    ("tg_off_n", "hold_on"),
    ("tg_off_p", "hold_on"),
    ("hold_on", "adc_close"),
    ("clk_rise", "hold_off"),
    ("hold_off", "adc_open"),
    ("adc_open", "bypass_on"),
    ("bypass_on", "tg_on_n"),
    ("bypass_on", "tg_on_p"),
)

WORST_GAP = {
    "bypass_delay_ps": max,
    "tg_gap_ps": min,
    "tg_skew_ps": max,
    "hold_gap_ps": min,
    "close_gap_ps": min,
    "adc_gap_ps": min,
    "reconnect_gap_ps": min,
    "track_gap_ps": min,
}


def check_edge_order(periods):
    """Raise MeasureError on an empty record, a missing edge or a reordered pair."""
    if not periods:
        raise MeasureError("no edges recorded")

    for period, edges in sorted(periods.items()):
        for name in EDGE_NAMES:
            if name not in edges:
                raise MeasureError(f"period {period}: edge {name} missing")
        for earlier, later in EDGE_ORDER:
            if not edges[earlier] < edges[later]:
                raise MeasureError(f"period {period}: {later} is not after {earlier}")


def period_gaps(edges):
    """Gaps of one period in ps."""
    gaps = {
        "bypass_delay_ps": edges["bypass_off"] - edges["clk_fall"],
        "tg_gap_ps": min(edges["tg_off_n"], edges["tg_off_p"]) - edges["bypass_off"],
        "tg_skew_ps": abs(edges["tg_off_n"] - edges["tg_off_p"]),
        "hold_gap_ps": edges["hold_on"] - max(edges["tg_off_n"], edges["tg_off_p"]),
        "close_gap_ps": edges["adc_close"] - edges["hold_on"],
        "adc_gap_ps": edges["adc_open"] - edges["hold_off"],
        "reconnect_gap_ps": edges["bypass_on"] - edges["adc_open"],
        "track_gap_ps": min(edges["tg_on_n"], edges["tg_on_p"]) - edges["bypass_on"],
    }
    return {name: gap * 1e12 for name, gap in gaps.items()}


def edge_gaps(periods):
    """Worst gap over all periods in ps, after the order check."""
    check_edge_order(periods)
    gaps = [period_gaps(edges) for edges in periods.values()]
    return {name: worst(period[name] for period in gaps) for name, worst in WORST_GAP.items()}
