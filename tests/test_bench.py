import math
from pathlib import Path

import pytest

from polar.library.liberty import LibertyError
from polar.receiver.bench import BenchError, direct_ratios, signoff, worst_ratio, written_figures

FEMTO = 1e-15
WRITTEN = Path(__file__).parent / "cases" / "compare" / "written.lib"


def direct(rise: float, fall: float) -> dict:
    return {"rise_edge": rise * FEMTO, "fall_edge": fall * FEMTO, "fall_settled": 9.0 * FEMTO}


# DIRECT RATIOS

@pytest.mark.parametrize("order", [1, -1])
def test_direct_ratios_take_greatest_state(order):
    states = dict([("d0_q0", direct(2.0, 1.5)), ("d1_q1", direct(1.8, 1.7))][::order])
    written = {"CLK": {"rise": 2.0 * FEMTO, "fall": 1.7 * FEMTO}}
    ratios = direct_ratios({"CLK": states}, written)
    assert ratios == pytest.approx({"CLK_rise": 0.0, "CLK_fall": 0.0}, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_direct_ratios_count_nan_state_as_worst(order):
    states = dict([("d0_q0", direct(math.nan, 1.5)), ("d1_q1", direct(2.0, 1.7))][::order])
    written = {"CLK": {"rise": 2.0 * FEMTO, "fall": 1.7 * FEMTO}}
    ratios = direct_ratios({"CLK": states}, written)
    assert not math.isfinite(ratios["CLK_rise"])
    assert ratios["CLK_fall"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("greatest, written, outside", [
    (0.5, 0.5501, True),
    (0.5, 0.5499, False),
    (2.0, 2.1002, True),
    (2.0, 2.0998, False),
    (2.0, 1.9002, False),
    (2.0, 1.8998, True),
])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_direct_ratio_at_bound(greatest, written, outside, edge):
    states = {"d0_q0": direct(greatest, greatest), "d1_q1": direct(greatest - 0.3, greatest - 0.3)}
    figures = {"rise": greatest * FEMTO, "fall": greatest * FEMTO, edge: written * FEMTO}
    ratios = direct_ratios({"CLK": states}, {"CLK": figures})
    ratio = ratios[f"CLK_{edge}"]
    assert ratio == pytest.approx(abs(written - greatest) / max(0.05, 0.05 * greatest), rel=1e-6, abs=0)
    assert (ratio > 1) == outside


def test_direct_ratios_refuse_pin_not_written():
    measured = {"CLK": {"d0_q0": direct(2.0, 1.5)}, "D": {"clk0": direct(1.0, 1.0)}}
    with pytest.raises(BenchError, match="pin D"):
        direct_ratios(measured, {"CLK": {"rise": 2.0 * FEMTO, "fall": 1.5 * FEMTO}})


def test_direct_ratios_refuse_written_pin_not_measured():
    written = {"CLK": {"rise": 2.0 * FEMTO, "fall": 1.5 * FEMTO}, "D": {"rise": FEMTO, "fall": FEMTO}}
    with pytest.raises(BenchError, match="pin D"):
        direct_ratios({"CLK": {"d0_q0": direct(2.0, 1.5)}}, written)


def test_direct_ratios_refuse_pin_with_empty_states():
    written = {"CLK": {"rise": 2.0 * FEMTO, "fall": 1.5 * FEMTO}}
    with pytest.raises(BenchError, match="CLK"):
        direct_ratios({"CLK": {}}, written)


# WORST RATIO

@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_is_the_greatest_figure(order):
    ratios = dict([("CLK_rise", 1.4), ("CLK_fall", 0.2), ("D_rise", 0.7)][::order])
    assert worst_ratio(ratios) == pytest.approx(1.4, rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_counts_a_nan_ratio_as_infinite(order):
    ratios = dict([("CLK_rise", math.nan), ("CLK_fall", 0.2), ("D_rise", 1.4)][::order])
    assert worst_ratio(ratios) == math.inf


# WRITTEN LIBRARY

def test_written_figures_of_input_pins(tmp_path):
    figures = written_figures(WRITTEN, "cell_pair", tmp_path)
    assert set(figures) == {"A", "B"}
    assert figures["A"] == pytest.approx({"rise": 2.1 * FEMTO, "fall": 1.9 * FEMTO}, rel=1e-6, abs=0)
    assert figures["B"] == pytest.approx({"rise": 1.4 * FEMTO, "fall": 1.7 * FEMTO}, rel=1e-6, abs=0)


def test_written_figures_refuse_cell_not_written(tmp_path):
    with pytest.raises(LibertyError, match="cell_absent"):
        written_figures(WRITTEN, "cell_absent", tmp_path)


def test_written_figures_refuse_pin_without_rise_capacitance(tmp_path):
    with pytest.raises(LibertyError, match="cell_unwritten pin B"):
        written_figures(WRITTEN, "cell_unwritten", tmp_path)


# SIGNOFF ENVIRONMENT

@pytest.mark.parametrize("value", [None, ""])
def test_signoff_names_missing_header_variable(monkeypatch, tmp_path, value):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    if value is None:
        monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_HEADER", value)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER is not set"):
        signoff()
