import math

import pytest

from polar.cbcm import BRANCHES, EDGE_OF
from polar.compare import (CompareError, ac_gate, cell_misses, direct_gate, gates, histogram, largest_error,
                           leakage_gates, median_error, report, shipped_gate, shipped_items, worst)

FEMTO = 1e-15
CELL = "sky130_fd_sc_hd__dfrtp_4"
PREDICTED = 1.5e-16


# HAND-MADE RESULTS

def branch(capacitance: float = 2 * FEMTO, direct: float = 2 * FEMTO) -> dict:
    return {"capacitance": capacitance, "direct": direct}


def margins(measured: float = PREDICTED, clean: float = 2 * FEMTO, leaky: float = 2 * FEMTO) -> dict:
    return {"state": "d0_q0", "rail": "vpwr", "resistance": 1.1e6, "window": [4.7e5, 2.4e6],
            "predicted_shift": PREDICTED, "measured_shift": measured, "shift_ratio": 0.04,
            "clean": clean, "leaky": leaky, "capacitance_ratio": 0.2}


def ac_row(role: str = "at", ratio: float = 0.2, frequency_ratio: float = 0.01) -> dict:
    return {"role": role, "level": 0.8, "cbcm": 4.0 * FEMTO, "ac": 4.1 * FEMTO, "ratio": ratio,
            "frequency_ratio": frequency_ratio, "moved": False, "clamped": False, "reason": ""}


def pin(states=("d0_q0", "d1_q1")) -> dict:
    return {
        "states": {state: {name: branch() for name in BRANCHES} for state in states},
        "ac": {state: [ac_row(role) for role in ("below", "at", "above")] for state in states},
        "leakage": {name: margins() for name in EDGE_OF},
        "summary": {"rise": 2.1 * FEMTO, "fall": 1.9 * FEMTO, "rise_range": [2.0 * FEMTO, 2.1 * FEMTO],
                    "fall_range": [1.8 * FEMTO, 1.9 * FEMTO]},
        "shipped": {"rise": 2.2 * FEMTO, "fall": 2.0 * FEMTO},
    }


def result(**pins) -> dict:
    return {"cell": CELL, "edge_window": 83.3e-12, "settled_window": 1e-9,
            "pins": pins or {"CLK": pin(), "D": pin(("clk0",))}}


RUN = {"command": "polar characterise -j 6", "started": "2026-12-22 16:10 UTC", "wall_seconds": 115.8,
       "workers": 6, "processes": 10, "model_loads": 10, "views": ["extracted", "plain"]}


# A5 GATE

@pytest.mark.parametrize("direct, capacitance, passed", [
    (0.5 * FEMTO, 0.5501 * FEMTO, False),
    (0.5 * FEMTO, 0.5499 * FEMTO, True),
    (2.0 * FEMTO, 2.1002 * FEMTO, False),
    (2.0 * FEMTO, 2.0998 * FEMTO, True),
])
def test_direct_gate_at_bound(direct, capacitance, passed):
    results = {CELL: result()}
    results[CELL]["pins"]["D"]["states"]["clk0"]["fall_settled"] = branch(capacitance, direct)
    gate = direct_gate(results)
    assert gate.value == pytest.approx(abs(capacitance - direct) / max(0.05 * FEMTO, 0.05 * direct), rel=1e-6, abs=0)
    assert (gate.value > 1) != passed
    assert gate.passed == passed
    assert gate.where == f"{CELL} D clk0 fall_settled"


def test_direct_gate_fails_on_nan():
    results = {CELL: result()}
    results[CELL]["pins"]["CLK"]["states"]["d1_q1"]["rise_edge"] = branch(math.nan)
    gate = direct_gate(results)
    assert not gate.passed
    assert gate.where == f"{CELL} CLK d1_q1 rise_edge"


# WORST ITEM

@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_greatest(order):
    assert worst([(0.3, "low"), (0.7, "high")][::order]) == (0.7, "high")


@pytest.mark.parametrize("bad", [math.nan, math.inf])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_counts_non_finite_as_worst(bad, order):
    value, where = worst([(0.3, "low"), (bad, "bad"), (5.0, "high")][::order])
    assert (value, where) == (math.inf, "bad")


def test_worst_refuses_nothing():
    with pytest.raises(CompareError):
        worst([])


# A6 GATES

@pytest.mark.parametrize("factor, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_shift_gate_at_tolerance(factor, passed):
    results = {CELL: result()}
    results[CELL]["pins"]["CLK"]["leakage"]["rise_edge"] = margins(measured=factor * PREDICTED)
    shift, capacitance = leakage_gates(results)
    assert shift.value == pytest.approx(abs(factor - 1) / 0.10, rel=1e-6, abs=0)
    assert shift.passed == passed
    assert shift.where == f"{CELL} CLK rise_edge"
    assert capacitance.passed


@pytest.mark.parametrize("leaky, passed", [(2.0998 * FEMTO, True), (2.1002 * FEMTO, False),
                                           (1.9002 * FEMTO, True), (1.8998 * FEMTO, False)])
def test_capacitance_gate_at_bound(leaky, passed):
    results = {CELL: result()}
    results[CELL]["pins"]["D"]["leakage"]["fall_edge"] = margins(leaky=leaky)
    shift, capacitance = leakage_gates(results)
    assert capacitance.value == pytest.approx(abs(leaky - 2 * FEMTO) / (0.1 * FEMTO), rel=1e-6, abs=0)
    assert capacitance.passed == passed
    assert capacitance.where == f"{CELL} D fall_edge"
    assert shift.passed


# MISSING OR GARBLED RESULTS

def no_pins(data):
    data["pins"] = {}


def no_pins_key(data):
    del data["pins"]


def no_branch(data):
    del data["pins"]["D"]["states"]["clk0"]["rise_edge"]


def no_states(data):
    data["pins"]["D"]["states"] = {}


def no_predicted_shift(data):
    del data["pins"]["CLK"]["leakage"]["fall_edge"]["predicted_shift"]


def no_leakage_branch(data):
    del data["pins"]["CLK"]["leakage"]["rise_edge"]


def text_figure(data):
    data["pins"]["CLK"]["states"]["d0_q0"]["fall_edge"]["direct"] = "2e-15"


def none_figure(data):
    data["pins"]["D"]["leakage"]["rise_edge"]["measured_shift"] = None


def bool_figure(data):
    data["pins"]["D"]["leakage"]["fall_edge"]["leaky"] = True


def zero_predicted_shift(data):
    data["pins"]["D"]["leakage"]["fall_edge"]["predicted_shift"] = 0.0


@pytest.mark.parametrize("edit", [no_pins, no_pins_key, no_branch, no_states, no_predicted_shift,
                                  no_leakage_branch, text_figure, none_figure, bool_figure,
                                  zero_predicted_shift])
def test_garbled_result_refused(edit):
    data = result()
    edit(data)
    with pytest.raises(CompareError, match=CELL):
        gates({CELL: data})


def test_no_results_refused():
    with pytest.raises(CompareError):
        gates({})


# CELL MISSES

@pytest.mark.parametrize("edit, missed", [
    (lambda data: data["pins"]["D"]["states"]["clk0"]["rise_edge"].update(capacitance=2.2 * FEMTO),
     "a5_worst_ratio"),
    (lambda data: data["pins"]["CLK"]["leakage"]["fall_edge"].update(measured_shift=1.2 * PREDICTED),
     "a6_worst_shift_ratio"),
    (lambda data: data["pins"]["CLK"]["leakage"]["rise_edge"].update(leaky=1.8 * FEMTO),
     "a6_worst_capacitance_ratio"),
    (lambda data: data["pins"]["CLK"]["ac"]["d1_q1"][2].update(ratio=1.5), "ac_worst_ratio"),
])
def test_cell_misses_names_the_gate(edit, missed):
    data = result()
    assert cell_misses(data) == []
    edit(data)
    misses = cell_misses(data)
    assert len(misses) == 1
    assert misses[0].startswith(f"{missed} = ")
    assert "FAIL" in misses[0]


# AC GATE

@pytest.mark.parametrize("ratio, passed", [(1.0001, False), (0.9999, True)])
def test_ac_gate_at_bound(ratio, passed):
    results = {CELL: result()}
    results[CELL]["pins"]["D"]["ac"]["clk0"][1] = ac_row("at", ratio)
    gate = ac_gate(results)
    assert gate.passed == passed
    assert gate.where == f"{CELL} D clk0 at"


@pytest.mark.parametrize("order", [1, -1])
def test_ac_gate_takes_worst_of_both_ratios(order):
    results = {CELL: result()}
    rows = [ac_row("below", 0.3, 0.02), ac_row("above", 0.1, 0.7)][::order]
    results[CELL]["pins"]["CLK"]["ac"]["d1_q1"] = rows
    gate = ac_gate(results)
    assert gate.value == pytest.approx(0.7, rel=1e-6, abs=0)
    assert gate.where == f"{CELL} CLK d1_q1 above frequency"


def test_ac_gate_fails_on_nan():
    results = {CELL: result()}
    results[CELL]["pins"]["CLK"]["ac"]["d0_q0"][0] = ac_row("below", math.nan)
    assert not ac_gate(results).passed


@pytest.mark.parametrize("edit", [
    lambda data: data["pins"]["CLK"].pop("ac"),
    lambda data: data["pins"]["CLK"]["ac"].update(d0_q0=[]),
    lambda data: data["pins"]["CLK"]["ac"]["d0_q0"][0].pop("ratio"),
    lambda data: data["pins"]["CLK"]["ac"]["d0_q0"][0].update(ratio="0.2"),
])
def test_ac_gate_refuses_missing_or_garbled_rows(edit):
    data = result()
    edit(data)
    with pytest.raises(CompareError):
        ac_gate({CELL: data})


# A4 MEDIAN AND HISTOGRAM

def items(*values):
    return [(value, f"pin {index}") for index, value in enumerate(values)]


def test_median_by_hand_odd_and_even():
    assert median_error(items(0.10, -0.30, 0.20)) == pytest.approx(0.20, rel=1e-6, abs=0)
    assert median_error(items(0.10, -0.30, 0.20, -0.04)) == pytest.approx(0.15, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_median_ignores_order(order):
    assert median_error(items(-0.02, 0.08, -0.5, 0.01, 0.3)[::order]) == pytest.approx(0.08, rel=1e-6, abs=0)


def test_median_of_nothing_fails():
    with pytest.raises(CompareError):
        median_error([])


def test_median_refuses_garbled_value():
    with pytest.raises(CompareError, match="not a number"):
        median_error(items(0.1, "0.2"))


def test_histogram_over_a_wider_span_by_hand():
    edges, counts = histogram(items(0.01, 0.04), 0.05, span=items(-0.07, 0.12))
    assert edges == pytest.approx([-0.10, -0.05, 0.0, 0.05, 0.10, 0.15], rel=1e-6, abs=0)
    assert counts == [0, 0, 2, 0, 0]


def test_histogram_refuses_figure_outside_its_span():
    with pytest.raises(CompareError, match="outside"):
        histogram(items(0.2), 0.05, span=items(-0.07, 0.12))


def test_histogram_by_hand():
    edges, counts = histogram(items(-0.07, -0.01, 0.0, 0.04, 0.12), 0.05)
    assert edges == pytest.approx([-0.10, -0.05, 0.0, 0.05, 0.10, 0.15], rel=1e-6, abs=0)
    assert counts == [1, 1, 2, 0, 1]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_error_takes_greatest_magnitude(order):
    assert largest_error(items(0.09, -0.12)[::order]) == (pytest.approx(0.12, rel=1e-6, abs=0), "pin 1")


@pytest.mark.parametrize("ours, passed", [(2.2 * 1.1001, False), (2.2 * 1.0999, True),
                                          (2.2 * 0.8999, False), (2.2 * 0.9001, True)])
def test_shipped_gate_at_bound(ours, passed):
    data = result(CLK=pin())
    data["pins"]["CLK"]["summary"]["rise"] = ours * FEMTO
    data["pins"]["CLK"]["summary"]["fall"] = 2.0 * FEMTO * ours / 2.2
    gate = shipped_gate({CELL: data}, "extracted")
    assert gate.passed == passed


def test_shipped_gate_plain_bound_is_wider():
    data = result(CLK=pin())
    data["pins"]["CLK"]["summary"]["rise"] = 2.2 * 0.8 * FEMTO
    data["pins"]["CLK"]["summary"]["fall"] = 2.0 * 0.8 * FEMTO
    assert not shipped_gate({CELL: data}, "extracted").passed
    assert shipped_gate({CELL: data}, "plain").passed


def test_shipped_items_refuse_pin_the_kit_lacks():
    data = result(CLK=pin())
    data["pins"]["CLK"]["shipped"] = None
    with pytest.raises(CompareError, match="no capacitance"):
        shipped_items({CELL: data})


def test_shipped_items_refuse_missing_edge():
    data = result(CLK=pin())
    del data["pins"]["CLK"]["summary"]["fall"]
    with pytest.raises(CompareError, match="has no fall"):
        shipped_items({CELL: data})


# REPORT

def test_report_rows_and_sources(tmp_path):
    plain = result()
    for data in plain["pins"].values():
        data["summary"]["rise"] = 1.1 * FEMTO
    text = report({CELL: result()}, {"plain": {CELL: plain}}, RUN, "tt", "polar report --corner tt", tmp_path)
    lines = text.splitlines()
    assert "Generated by `polar report --corner tt` from the results of `polar characterise -j 6`, " \
           "started 2026-12-22 16:10 UTC." in lines
    assert (tmp_path / "receivers_a4.png").stat().st_size > 1000

    for pin_name, states in (("CLK", ("d0_q0", "d1_q1")), ("D", ("clk0",))):
        for state in states:
            for name in BRANCHES:
                rows = [line for line in lines if line.startswith(f"| dfrtp_4 | {pin_name} | {state} | {name} |")]
                assert len(rows) == 1
                assert rows[0].endswith("| 2.000 | 2.000 | 0.000 |")
        for name in EDGE_OF:
            rows = [line for line in lines if line.startswith(f"| dfrtp_4 | {pin_name} | {name} | d0_q0 |")]
            assert len(rows) == 1
        rise = [line for line in lines if line.startswith(f"| dfrtp_4 | {pin_name} | rise |")]
        assert rise == [f"| dfrtp_4 | {pin_name} | rise | 2.200 | 2.100 | -4.5% | 1.100 | -50.0% |"]
    assert "| dfrtp_4 | D | clk0 | at | 0.800 | 4.000 | 4.100 | 0.200 | 0.010 |  |" in lines
    assert "| dfrtp_4 | D | clk0 | 2.000 | 2.000 | 2.000 |" in lines
    assert sum(line.startswith("| dfrtp_4 |") for line in lines) == 3 * 3 + 2 * 2 + 2 * 2 + 3 * 3 + 3
    assert "| a4_median_error_plain (study, not gated) | 0.275 | 0.25 |" in text
