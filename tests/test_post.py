import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def run_post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(ROOT / "tests" / "cases" / folder))
    return subprocess.run([sys.executable, "-m", "measure.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_good_folder():
    result = run_post("step", "good")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == [
        "bypass_delay_ps", "tg_gap_ps", "tg_skew_ps", "hold_gap_ps", "close_gap_ps", "adc_gap_ps",
        "reconnect_gap_ps", "track_gap_ps", "err_mv", "err_out_mv"]
    assert float(figures["hold_gap_ps"]) == pytest.approx(60)
    assert float(figures["err_mv"]) == pytest.approx(0.4)
    assert float(figures["err_out_mv"]) == pytest.approx(0.3)


def test_bad_folder():
    result = run_post("step", "bad")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines() == ["error: period 1: hold_on is not after tg_off_p"]

