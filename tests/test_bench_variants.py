import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, post

CASES = Path(__file__).parent / "cases"


def test_pedestal_curve_ignores_edge_order(tmp_path):
    shutil.copy(CASES / "good" / "pedestal.txt", tmp_path / "pedestal.txt")
    (tmp_path / "edges.txt").write_text("2 hold_on 1e-9\n2 clk_fall 2e-9\n")
    assert post.measure_bench("pedestal_curve", tmp_path) == post.BENCHES["pedestal"](CASES / "good")


def test_pedestal_still_refuses_edge_order(tmp_path):
    shutil.copy(CASES / "good" / "pedestal.txt", tmp_path / "pedestal.txt")
    (tmp_path / "edges.txt").write_text("2 hold_on 1e-9\n2 clk_fall 2e-9\n")
    with pytest.raises(MeasureError):
        post.measure_bench("pedestal", tmp_path)


def test_sfdr_slow_reads_three_cycles(tmp_path):
    index = np.arange(64)
    fundamental = 0.175 * np.sin(2 * np.pi * 3 * index / 64)
    second = 0.175e-3 * np.sin(2 * np.pi * 6 * index / 64)
    np.savetxt(tmp_path / "sfdr.txt", 0.55 + fundamental + second)
    figures = post.BENCHES["sfdr_slow"](tmp_path)
    assert abs(figures["hd2_db"] + 60) < 0.1
    assert figures["hd3_db"] < -100
