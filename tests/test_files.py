from pathlib import Path

import pytest

from measure import MeasureError
from measure.files import read_edges, read_func, read_pedestal, read_sfdr, read_step

CASES = Path(__file__).parent / "cases"
READERS = {"edges": read_edges, "pedestal": read_pedestal, "step": read_step, "func": read_func, "sfdr": read_sfdr}


def test_good_files():
    periods = read_edges(CASES / "good" / "edges.txt")
    assert sorted(periods) == [0, 1, 2]
    assert all(len(edges) == 12 for edges in periods.values())
    assert periods[1]["hold_on"] == pytest.approx(12.65e-9)

    vin, held, sample = read_pedestal(CASES / "good" / "pedestal.txt")
    assert len(vin) == 7 and held[0] == pytest.approx(0.426) and sample[0] == pytest.approx(0.4271)
    assert read_step(CASES / "good" / "step.txt")["adc_down"] == pytest.approx(0.4246)
    assert [len(column) for column in read_func(CASES / "good" / "func.txt")] == [16] * 4
    assert len(read_sfdr(CASES / "good" / "sfdr.txt")) == 64


@pytest.mark.parametrize("name", READERS)
def test_missing_file(name):
    with pytest.raises(MeasureError, match="cannot read"):
        READERS[name](CASES / "missing" / f"{name}.txt")


@pytest.mark.parametrize("name", READERS)
@pytest.mark.parametrize("fault", ["word", "short"])
def test_garbled_file(name, fault):
    with pytest.raises(MeasureError):
        READERS[name](CASES / "garbled" / f"{name}_{fault}.txt")


def test_not_finite():
    with pytest.raises(MeasureError, match="not finite"):
        read_sfdr(CASES / "garbled" / "sfdr_nan.txt")


@pytest.mark.parametrize("text, message", [
    ("0 clk_fall 1e-9\n0 clk_fall 2e-9\n", "twice"),
    ("0 clk_up 1e-9\n", "unknown edge"),
    ("0.5 clk_fall 1e-9\n", "not an integer"),
])
def test_bad_edge_records(tmp_path, text, message):
    (tmp_path / "edges.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_edges(tmp_path / "edges.txt")
