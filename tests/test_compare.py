import math

import pytest

from polar.run.gates import CompareError, worst
from polar.receiver.cbcm import BRANCHES, EDGE_BRANCHES, EDGE_OF
from polar.receiver.compare import (ac_gate, cell_misses, direct_gate, gates, histogram, largest_error, leakage_gates,
                                    median_error, report, shipped_gate, shipped_items)
from polar.receiver.studies import Studies

FEMTO = 1e-15
CELL = "sky130_fd_sc_hd__dfrtp_4"
PREDICTED = [1.5e-16, 1.1e-16, 0.75e-16]
PINS = {(CELL, "CLK"), (CELL, "D")}
STUDIES = Studies("sample", ((CELL, "CLK"), (CELL, "D")), (CELL,))


# HAND-MADE RESULTS

def branch(capacitance: float = 2 * FEMTO, direct: float = 2 * FEMTO) -> dict:
    return {"capacitance": capacitance, "direct": direct}


def margins(measured=PREDICTED, clean: float = 2 * FEMTO, leaky: float = 2 * FEMTO,
            resistance: float = 1.1e6) -> dict:
    return {"state": "d0_q0", "rail": "vpwr", "resistance": resistance, "window": [4.7e5, 2.4e6],
            "predicted_shift": list(PREDICTED), "measured_shift": list(measured), "worst_index": 1,
            "worst_level": 0.9, "shift_ratio": 0.04, "clean": clean, "leaky": leaky, "capacitance_ratio": 0.2}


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
        "studies": {"settled": True, "leakage": True, "ac": True},
    }


def edge_only(data: dict) -> dict:
    """The same pin swept over the edge windows only, with no study."""
    for branches in data["states"].values():
        del branches["fall_settled"]
    del data["ac"], data["leakage"]
    data["studies"] = {"settled": False, "leakage": False, "ac": False}
    return data


def result(**pins) -> dict:
    return {"cell": CELL, "vdd": 1.8, "edge_window": 83.3e-12, "settled_window": 1e-9,
            "pins": pins or {"CLK": pin(), "D": pin(("clk0",))}}


RUN = {"command": "polar characterise -j 6", "started": "2026-12-22 16:10 UTC", "wall_seconds": 115.8,
       "workers": 6, "processes": 10, "model_loads": 10, "tran_runs": 10, "simulated_ns": 41234.5,
       "views": ["extracted", "plain"],
       "studies": {"scope": "sample", "pins": [[CELL, "CLK"], [CELL, "D"]], "ac_cells": [CELL]}}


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
def test_shift_gate_at_tolerance_on_a_middle_level(factor, passed):
    results = {CELL: result()}
    measured = [PREDICTED[0], factor * PREDICTED[1], PREDICTED[2]]
    results[CELL]["pins"]["CLK"]["leakage"]["rise_edge"] = margins(measured=measured)
    shift, capacitance = leakage_gates(results, PINS)
    assert shift.value == pytest.approx(abs(factor - 1) / 0.10, rel=1e-6, abs=0)
    assert shift.passed == passed
    assert shift.where == f"{CELL} CLK rise_edge level 1"
    assert capacitance.passed


@pytest.mark.parametrize("order", [1, -1])
def test_shift_gate_takes_worst_level(order):
    results = {CELL: result()}
    errors = [1.03, 1.0, 0.95][::order]
    results[CELL]["pins"]["D"]["leakage"]["fall_edge"] = margins(
        measured=[error * value for error, value in zip(errors, PREDICTED)])
    shift, _ = leakage_gates(results, PINS)
    assert shift.value == pytest.approx(0.5, rel=1e-6, abs=0)
    assert shift.where == f"{CELL} D fall_edge level {2 if order == 1 else 0}"


@pytest.mark.parametrize("leaky, passed", [(2.0998 * FEMTO, True), (2.1002 * FEMTO, False),
                                           (1.9002 * FEMTO, True), (1.8998 * FEMTO, False)])
def test_capacitance_gate_at_bound(leaky, passed):
    results = {CELL: result()}
    results[CELL]["pins"]["D"]["leakage"]["fall_edge"] = margins(leaky=leaky)
    shift, capacitance = leakage_gates(results, PINS)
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
    data["pins"]["D"]["leakage"]["fall_edge"]["predicted_shift"][2] = 0.0


def short_measured_shift(data):
    data["pins"]["D"]["leakage"]["fall_edge"]["measured_shift"].pop()


def one_shift_figure(data):
    data["pins"]["CLK"]["leakage"]["rise_edge"]["measured_shift"] = PREDICTED[0]


def no_settled_branch_on_a_settled_pin(data):
    del data["pins"]["CLK"]["states"]["d1_q1"]["fall_settled"]


def garbled_study_flag(data):
    data["pins"]["CLK"]["studies"]["leakage"] = "yes"


def no_study_flags(data):
    del data["pins"]["D"]["studies"]


@pytest.mark.parametrize("edit", [no_pins, no_pins_key, no_branch, no_states, no_predicted_shift,
                                  no_leakage_branch, text_figure, none_figure, bool_figure,
                                  zero_predicted_shift, short_measured_shift, one_shift_figure,
                                  no_settled_branch_on_a_settled_pin, garbled_study_flag, no_study_flags])
def test_garbled_result_refused(edit):
    data = result()
    edit(data)
    with pytest.raises(CompareError, match=CELL):
        gates({CELL: data}, STUDIES)


def test_no_results_refused():
    with pytest.raises(CompareError):
        gates({}, STUDIES)


# STUDIES ON THE SAMPLE

def test_edge_only_pin_is_gated_on_its_edge_branches():
    data = result(CLK=pin(), D=edge_only(pin(("clk0",))))
    data["pins"]["D"]["states"]["clk0"]["rise_edge"] = branch(2.1002 * FEMTO)
    gate = direct_gate({CELL: data})
    assert not gate.passed
    assert gate.where == f"{CELL} D clk0 rise_edge"
    assert [gate.passed for gate in gates({CELL: data}, Studies("sample", ((CELL, "CLK"),), (CELL,)))] == [
        False, True, True, True]


def test_planned_pin_that_did_not_run_its_study_fails():
    data = result(CLK=pin(), D=edge_only(pin(("clk0",))))
    with pytest.raises(CompareError, match=f"leakage study: planned pin {CELL} D did not run"):
        leakage_gates({CELL: data}, PINS)
    with pytest.raises(CompareError, match=f"ac study: planned pin {CELL} D did not run"):
        ac_gate({CELL: data}, PINS)


def test_study_on_a_pin_outside_the_plan_fails():
    with pytest.raises(CompareError, match=f"leakage study: pin {CELL} D is not planned"):
        leakage_gates({CELL: result()}, {(CELL, "CLK")})


def test_cell_with_no_pin_run_names_them():
    other = {"cell": "sky130_fd_sc_hd__dlclkp_4", "pins": {}, "not_run": {"CLK": "outside the CI sample"}}
    results = {CELL: result(), "sky130_fd_sc_hd__dlclkp_4": other}
    assert shipped_gate(results, "plain").where.startswith("median of 4")
    del other["not_run"]
    with pytest.raises(CompareError, match="dlclkp_4: no pins"):
        shipped_gate(results, "plain")


# CELL MISSES

@pytest.mark.parametrize("edit, missed", [
    (lambda data: data["pins"]["D"]["states"]["clk0"]["rise_edge"].update(capacitance=2.2 * FEMTO),
     "a5_worst_ratio"),
    (lambda data: data["pins"]["CLK"]["leakage"]["fall_edge"].update(
        measured_shift=[value * 1.2 for value in PREDICTED]), "a6_worst_shift_ratio"),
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


def test_cell_misses_of_a_cell_with_no_study():
    data = result(CLK=edge_only(pin()), D=edge_only(pin(("clk0",))))
    assert cell_misses(data) == []
    data["pins"]["CLK"]["states"]["d0_q0"]["fall_edge"] = branch(2.2 * FEMTO)
    assert [line.split(" = ")[0] for line in cell_misses(data)] == ["a5_worst_ratio"]


# AC GATE

@pytest.mark.parametrize("ratio, passed", [(1.0001, False), (0.9999, True)])
def test_ac_gate_at_bound(ratio, passed):
    results = {CELL: result()}
    results[CELL]["pins"]["D"]["ac"]["clk0"][1] = ac_row("at", ratio)
    gate = ac_gate(results, PINS)
    assert gate.passed == passed
    assert gate.where == f"{CELL} D clk0 at"


@pytest.mark.parametrize("order", [1, -1])
def test_ac_gate_takes_worst_of_both_ratios(order):
    results = {CELL: result()}
    rows = [ac_row("below", 0.3, 0.02), ac_row("above", 0.1, 0.7)][::order]
    results[CELL]["pins"]["CLK"]["ac"]["d1_q1"] = rows
    gate = ac_gate(results, PINS)
    assert gate.value == pytest.approx(0.7, rel=1e-6, abs=0)
    assert gate.where == f"{CELL} CLK d1_q1 above frequency"


def test_ac_gate_fails_on_nan():
    results = {CELL: result()}
    results[CELL]["pins"]["CLK"]["ac"]["d0_q0"][0] = ac_row("below", math.nan)
    assert not ac_gate(results, PINS).passed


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
        ac_gate({CELL: data}, PINS)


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


def test_histogram_refuses_figure_just_past_either_end_of_its_span():
    below = math.nextafter(-0.07, -math.inf)
    above = math.nextafter(0.12, math.inf)
    for figure in (below, above):
        with pytest.raises(CompareError, match="^a figure lies outside the histogram's span$"):
            histogram(items(0.01, figure), 0.05, span=items(-0.07, 0.12))


def test_histogram_takes_figures_at_both_ends_of_its_span():
    # Bins from -0.10 to 0.15, with -0.07 in the first and 0.12 in the last
    edges = [-0.10, -0.05, 0.0, 0.05, 0.10, 0.15]
    for figures, expected in (((-0.07, 0.01), [1, 0, 1, 0, 0]), ((0.01, 0.12), [0, 0, 1, 0, 1])):
        found, counts = histogram(items(*figures), 0.05, span=items(-0.07, 0.12))
        assert found == pytest.approx(edges, rel=1e-6, abs=0)
        assert counts == expected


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
    text = report({CELL: result()}, {"plain": {CELL: plain}}, RUN, STUDIES, "tt", "polar report --corner tt",
                  tmp_path)
    lines = text.splitlines()
    assert "Generated by `polar report --corner tt` from the results of `polar characterise -j 6`, " \
           "started 2026-12-22 16:10 UTC." in lines
    assert "10 ngspice processes (10 model loads, 10 tran runs, 41.2 us simulated)" in text
    assert "ran on the CI sample of `polar/data/ci_sample.toml` in this run" in text
    assert "The sample pins are dfrtp_4 CLK, dfrtp_4 D, and the AC cells dfrtp_4." in text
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
    assert "did not run on" not in text


def test_report_leakage_row_by_hand(tmp_path):
    data = result()
    data["pins"]["CLK"]["leakage"]["fall_edge"] = margins(measured=[1.5e-16, 1.2e-16, 0.75e-16], resistance=2.2e6)
    text = report({CELL: data}, {}, RUN, STUDIES, "tt", "polar report --corner tt", tmp_path)

    # R in megohms, the window, the shift at 0 V and 1.8 V and at the worst level in femtocoulombs
    row = ("| dfrtp_4 | CLK | fall_edge | d0_q0 | vpwr | 2.2 | 0.47 to 2.4 | 0.1500 | 0.0750 | 0.900 "
           "| 0.1100 | 0.1200 | 0.040 | 2.000 | 2.000 | 0.200 |")
    assert row in text.splitlines()
    assert "| Predicted at 1.8 V (fC) |" in text


def test_report_names_pins_that_a_study_left_out(tmp_path):
    data = result(CLK=pin(), D=edge_only(pin(("clk0",))))
    plain = result(CLK=pin())
    plain["not_run"] = {"D": "outside the CI sample", "RESET_B": "outside the CI sample"}
    studies = Studies("sample", ((CELL, "CLK"),), (CELL,))
    lines = report({CELL: data}, {"plain": {CELL: plain}}, RUN, studies, "tt", "polar report --corner tt",
                   tmp_path).splitlines()
    assert "The plain view did not run on dfrtp_4 D, dfrtp_4 RESET_B (outside the CI sample)." in lines
    assert "The AC reference did not run on dfrtp_4 D (outside the CI sample)." in lines
    assert "The leakage copy did not run on dfrtp_4 D (outside the CI sample)." in lines
    assert "| dfrtp_4 | D | clk0 | fall_settled | not swept | not compared | not compared |" in lines
    assert "| dfrtp_4 | D | rise | 2.200 | 2.100 | -4.5% | not run | not run |" in lines
