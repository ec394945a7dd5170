import numpy as np
import pytest

from measure import MeasureError, model
from measure.model_bench import compares_here, main

C_ADC = 0.3e-12


def records(offset=12e-3):
    """A model's pedestal record with a flat offset, and a clean full-scale sine record."""
    pedestal_input = model.pedestal_stimulus()[:, 0]
    pedestal = np.column_stack([pedestal_input + offset, np.zeros_like(pedestal_input), np.zeros_like(pedestal_input)])
    sine_input = model.sine_stimulus()[:, 0]
    sine = np.column_stack([sine_input, np.zeros_like(sine_input), np.full_like(sine_input, 50e-6)])
    return pedestal, sine


# WHERE THE TRANSISTORS ARE COMPARED

def test_compares_only_at_its_corner_and_temperature():
    assert compares_here("tt", 27.0, "tt", 27.0)
    assert not compares_here("tt", 85.0, "tt", 27.0)
    assert not compares_here("ss_hot", 27.0, "tt", 27.0)


def test_figures_without_transistors_have_no_agreement():
    pedestal, sine = records()
    figures, curve, transistor = model.model_figures(pedestal, sine, 85.0, C_ADC)
    assert "agree_mv" not in figures and transistor is None
    assert figures["offset_mv"] == pytest.approx(12.0)
    assert figures["noise_uv"] == pytest.approx(50.0)


@pytest.mark.parametrize("transistor_offset, expected", [(12.4e-3, 0.4), (11.7e-3, 0.3)])
def test_figures_with_transistors_give_the_agreement(transistor_offset, expected):
    pedestal, sine = records()
    levels = np.array(model.LEVELS)
    figures, _, transistor = model.model_figures(pedestal, sine, 27.0, C_ADC, (levels, levels + transistor_offset))
    assert figures["agree_mv"] == pytest.approx(expected)
    assert figures["transistor_offset_mv"] == pytest.approx(transistor_offset * 1e3)
    assert transistor == pytest.approx(np.full(len(levels), transistor_offset))


def test_transistor_levels_must_be_the_models():
    pedestal, sine = records()
    levels = np.array(model.LEVELS) + 0.01
    with pytest.raises(MeasureError):
        model.model_figures(pedestal, sine, 27.0, C_ADC, (levels, levels))


# ENVIRONMENT

def test_missing_corner_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError):
        main(["--compare-corner", "tt", "--compare-temp", "27"])


def test_garbled_temperature_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    with pytest.raises(MeasureError):
        main(["--compare-corner", "tt", "--compare-temp", "27"])
