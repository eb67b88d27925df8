import json

import pytest

from polar import wirecheck
from polar.cases import Case
from polar.compare import CompareError

PS = 1e-12


def sink(delay=1 * PS, model_delay=1.1 * PS):
    return {"cell": "sky130_fd_sc_hd__dfrtp_4", "elmore": 1.2 * PS, "poles": [-1e12], "one_pole_reason": "",
            "two_pole": {"delay": model_delay, "slew": 50 * PS},
            "two_pole_ngspice": {"delay": model_delay, "slew": 50 * PS},
            "ngspice": {"delay": delay, "slew": 50 * PS}}


def result(full=100 * PS, pi=100 * PS, sinks=None):
    edge = {"total_capacitance": 20e-15, "pi": {"near": 5e-15, "resistance": 100.0, "far": 15e-15},
            "pin": {"full": {"delay": full, "slew": 80 * PS}, "pi": {"delay": pi, "slew": 80 * PS}},
            "sinks": sinks or {"s0:CLK": sink()}}
    return {"case": "c", "net": "clk", "nodes": 3, "transition": 83.3 * PS, "source_resistance": 300.0,
            "deck": "rctree_c", "seconds": 0.1, "points": 100, "edges": {"rise": edge, "fall": edge}}


# PI GATE

def test_pi_within_five_percent_passes():
    # 5% of 100 ps is 5 ps, so 104.9 ps is 0.98 of the bound
    assert wirecheck.pi_gate({"a": result(pi=104.9 * PS)}).passed


def test_pi_just_past_five_percent_fails():
    gate = wirecheck.pi_gate({"a": result(pi=105.1 * PS)})
    assert not gate.passed and gate.value == pytest.approx(1.02, rel=1e-6, abs=0)


def test_pi_small_delay_takes_two_picoseconds():
    # 10 ps against 12.1 ps is 2.1 ps off, over the 2 ps floor
    assert not wirecheck.pi_gate({"a": result(full=10 * PS, pi=12.1 * PS)}).passed
    assert wirecheck.pi_gate({"a": result(full=10 * PS, pi=11.9 * PS)}).passed


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_pi_worst_case_in_either_order(order):
    cases = {"good": result(pi=101 * PS), "bad": result(pi=103 * PS)}
    gate = wirecheck.pi_gate({name: cases[name] for name in order})
    assert gate.value == pytest.approx(0.6, rel=1e-6, abs=0) and gate.where.startswith("bad ")


def test_pi_missing_figure_fails():
    broken = result()
    del broken["edges"]["fall"]["pin"]
    with pytest.raises(CompareError, match="pin"):
        wirecheck.pi_gate({"a": broken})


def test_pi_garbled_figure_fails():
    broken = json.loads(json.dumps(result()))
    broken["edges"]["rise"]["pin"]["pi"]["delay"] = "fast"
    with pytest.raises(CompareError, match="not a number"):
        wirecheck.pi_gate({"a": broken})


def test_no_results_fail():
    with pytest.raises(CompareError):
        wirecheck.pi_gate({})


# STUDY FIGURES

@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_two_pole_worst_sink_in_either_order(order):
    sinks = {"near": sink(1 * PS, 1.1 * PS), "far": sink(5 * PS, 5.4 * PS)}
    lines = wirecheck.study_lines({"a": result(sinks={name: sinks[name] for name in order})})
    assert lines[1].startswith("two_pole_worst_error_ps = 0.4 ") and "far" in lines[1]


def test_case_without_sinks_fails():
    empty = result()
    empty["edges"]["rise"] = dict(empty["edges"]["rise"], sinks={})
    with pytest.raises(CompareError, match="no sinks"):
        wirecheck.study_lines({"a": empty})


# PROCESS COUNT

def run(count, **changes):
    summary = {"cases": ["a", "b"], "runs": [{"deck": f"d{index}"} for index in range(count)],
               "processes": count, "model_loads": 0}
    summary.update(changes)
    return summary


def test_one_deck_per_case_passes():
    assert wirecheck.process_gate(run(2), ["a", "b"]).passed


def test_one_deck_past_the_plan_fails():
    gate = wirecheck.process_gate(run(3), ["a", "b"])
    assert gate.value == 1 and not gate.passed


def test_model_load_in_a_wire_run_fails():
    with pytest.raises(CompareError, match="model_loads"):
        wirecheck.process_gate(run(2, model_loads=1), ["a", "b"])


def test_summary_of_other_cases_fails():
    with pytest.raises(CompareError, match="cases"):
        wirecheck.process_gate(run(2), ["a", "c"])


# REPORT AND FILES

def test_report_names_the_run_and_every_sink(tmp_path):
    cases = {"balanced_a": Case("balanced_a", tmp_path / "a.spef", tmp_path / "a.v", "tuning")}
    summary = {"command": "polar wires --corner tt -j 2", "started": "start", "wall_seconds": 1.0,
               "workers": 2, "processes": 1}
    text = wirecheck.report({"balanced_a": result()}, summary, cases, "tt", "polar report --corner tt")
    assert "`polar wires --corner tt -j 2`" in text and "| s0:CLK | dfrtp_4 | 1.20 |" in text


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(CompareError, match="no wire result for case a"):
        wirecheck.read_results("tt", {"a": None}, tmp_path)
