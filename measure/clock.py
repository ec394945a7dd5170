from measure import MeasureError
from measure.files import read_edges

CLOCK_EDGE_NAMES = (
    "clk_fall", "bypass_off", "track_off", "tg_off_p", "hold_on", "adc_close",
    "clk_rise", "hold_off", "adc_open", "bypass_on", "track_on", "tg_on_p",
)

# EARLIER, LATER PAIRS
CLOCK_EDGE_ORDER = (
    ("clk_fall", "bypass_off"),
    ("bypass_off", "track_off"),
    ("bypass_off", "tg_off_p"),
    ("track_off", "hold_on"),
    ("tg_off_p", "hold_on"),
    ("hold_on", "adc_close"),
    ("adc_close", "clk_rise"),
    ("clk_rise", "hold_off"),
    ("hold_off", "adc_open"),
    ("adc_open", "bypass_on"),
    ("bypass_on", "track_on"),
    ("bypass_on", "tg_on_p"),
)

PERIODS = 2


def read_clock_edges(path):
    """{period: {edge name: time in s}} with every edge of CLOCK_EDGE_NAMES in each of PERIODS periods."""
    periods = read_edges(path, CLOCK_EDGE_NAMES)
    if len(periods) != PERIODS:
        raise MeasureError(f"{len(periods)} periods of edges, expected {PERIODS}")
    for period, edges in sorted(periods.items()):
        for name in CLOCK_EDGE_NAMES:
            if name not in edges:
                raise MeasureError(f"period {period}: edge {name} missing")
        for earlier, later in CLOCK_EDGE_ORDER:
            if not edges[earlier] < edges[later]:
                raise MeasureError(f"period {period}: {later} is not after {earlier}")
    return periods


def window_figures(periods):
    """Worst close and reconnect gaps in ps, the smaller of the two, and the latest bypass-off edge."""
    close = min(edges["adc_close"] - edges["hold_on"] for edges in periods.values()) * 1e12
    reconnect = min(edges["bypass_on"] - edges["adc_open"] for edges in periods.values()) * 1e12
    bypass_off = max(edges["bypass_off"] - edges["clk_fall"] for edges in periods.values()) * 1e12
    return {
        "close_gap_ps": close,
        "reconnect_gap_ps": reconnect,
        "window_ps": min(close, reconnect),
        "bypass_off_ps": bypass_off,
    }
