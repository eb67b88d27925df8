from pathlib import Path
from types import SimpleNamespace

import pytest

from polar.net.cases import Case
from polar.run.gates import CompareError, Counts
from polar.sta import playback, playcheck

PICO = 1e-12
SINK = "s1:CLK"


def case(name: str, split: str = "held_out") -> Case:
    return Case(name, Path(f"{name}.spef"), Path(f"{name}.v"), split)


def model(delay: float, slew: float = 50 * PICO) -> dict:
    return {edge: SimpleNamespace(input_slew=40 * PICO, sinks=(SimpleNamespace(name=SINK, delay=delay, slew=slew),))
            for edge in ("rise", "fall")}


def played(delay: float, slew: float = 50 * PICO, paths: dict | None = None) -> dict:
    sinks = {SINK: {"cell": "sky130_fd_sc_hd__dfrtp_4", "pin": "CLK", "state": "d1_q1", "delay": delay, "slew": slew}}
    return {"input_slew": 40 * PICO, "edges": {edge: {"sinks": sinks} for edge in ("rise", "fall")},
            "paths": {SINK: path(500 * PICO, 500 * PICO, 500 * PICO)} if paths is None else paths}


def path(delay: float, opensta: float, readback: float, cell: str = "sky130_fd_sc_hd__dfrtp_4") -> dict:
    return {"cell": cell, "output": "Q", "edge": "rise", "state": "d1", "delay": delay, "slew": 60 * PICO,
            "opensta": opensta, "readback": readback}


# A1

@pytest.mark.parametrize("ours, passed", [(105.01, False), (104.99, True), (94.99, False)])
def test_a1_just_either_side_of_five_percent(ours, passed):
    gate = playcheck.a1_gate({"a": model(ours * PICO)}, {"a": played(100 * PICO)}, {"a": case("a")})
    assert gate.passed is passed


@pytest.mark.parametrize("ours, passed", [(22.01, False), (21.99, True)])
def test_a1_just_either_side_of_two_picoseconds(ours, passed):
    gate = playcheck.a1_gate({"a": model(ours * PICO)}, {"a": played(20 * PICO)}, {"a": case("a")})
    assert gate.passed is passed


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_a1_names_the_worst_held_out_sink_in_either_order(order):
    models = {"a": model(103 * PICO), "b": model(104 * PICO)}
    results = {name: played(100 * PICO) for name in order}
    cases = {name: case(name) for name in order}
    gate = playcheck.a1_gate(models, results, cases)
    assert gate.value == pytest.approx(0.8, abs=1e-9)
    assert gate.where.startswith("b s1:CLK")


def test_a1_leaves_the_tuning_trees_to_the_study_line():
    models = {"a": model(110 * PICO), "b": model(101 * PICO)}
    results = {"a": played(100 * PICO), "b": played(100 * PICO)}
    cases = {"a": case("a", "tuning"), "b": case("b")}
    assert playcheck.a1_gate(models, results, cases).passed
    assert playcheck.study_lines(models, results, {name: played(100 * PICO) for name in results},
                                 cases)[0].startswith("a1_tuning_worst_ratio = 2")


def test_a1_with_a_missing_result_fails():
    with pytest.raises(CompareError, match="no playback result"):
        playcheck.keyed({}, {"a": model(100 * PICO)}, {"a": case("a")})


def test_a1_with_a_garbled_figure_fails():
    result = played(100 * PICO)
    result["edges"]["rise"]["sinks"][SINK]["delay"] = "100"
    with pytest.raises(CompareError, match="not a number"):
        playcheck.a1_gate({"a": model(100 * PICO)}, {"a": result}, {"a": case("a")})


# A9

@pytest.mark.parametrize("opensta, passed", [(550.01, False), (549.99, True), (449.99, False), (450.01, True)])
def test_a9_just_either_side_of_ten_percent(opensta, passed):
    result = played(100 * PICO, paths={SINK: path(500 * PICO, opensta * PICO, 500 * PICO)})
    gates = {gate.name: gate for gate in playcheck.a9_gates({"a": result})}
    assert gates["a9_opensta_worst_error"].passed is passed
    assert gates["a9_readback_worst_error"].passed


@pytest.mark.parametrize("order", [("s1:CLK", "s2:CLK"), ("s2:CLK", "s1:CLK")])
def test_a9_names_the_worst_path_in_either_order(order):
    figures = {"s1:CLK": path(500 * PICO, 500 * PICO, 520 * PICO), "s2:CLK": path(400 * PICO, 400 * PICO, 432 * PICO)}
    result = played(100 * PICO, paths={name: figures[name] for name in order})
    gate = playcheck.a9_gates({"a": result})[1]
    assert gate.value == pytest.approx(0.08, abs=1e-9)
    assert gate.where == "a s2:CLK Q readback"


def test_a9_with_no_paths_fails():
    with pytest.raises(CompareError, match="no single paths"):
        playcheck.a9_gates({"a": played(100 * PICO, paths={})})


def test_a9_with_a_playback_delay_of_zero_fails():
    with pytest.raises(CompareError, match="playback delay"):
        playcheck.a9_gates({"a": played(100 * PICO, paths={SINK: path(0.0, 1 * PICO, 1 * PICO)})})


def test_a9_per_cell_rows_keep_each_cells_worst():
    result = played(100 * PICO, paths={
        "s1:CLK": path(500 * PICO, 510 * PICO, 500 * PICO),
        "s2:CLK": path(500 * PICO, 530 * PICO, 500 * PICO),
        "s3:GATE_N": path(500 * PICO, 505 * PICO, 495 * PICO, cell="sky130_fd_sc_hd__dlxtn_1")})
    rows = playcheck.cell_rows({"a": result})
    assert rows == ["| dfrtp_4 | 2 | 6.00% | 0.00% | a s2:CLK Q |", "| dlxtn_1 | 1 | 1.00% | 1.00% | a s3:GATE_N Q |"]


# AGAINST OUR REFERENCE

def test_agreement_is_signed_against_our_reference():
    items = playcheck.agreement_items({"a": played(101 * PICO)}, {"a": played(100 * PICO)})
    assert items[0] == (pytest.approx(0.01, abs=1e-12), "a s1:CLK rise delay")


# COUNTS

def run(instances: int = 12, processes: int = 2) -> dict:
    runs = [{"deck": f"tt_playback_{name}", "tran_runs": 1, "simulated_ns": 1.0, "sink_instances": instances // 2}
            for name in ("a", "b")[:processes]]
    return {"cases": ["a", "b"], "runs": runs, "processes": len(runs), "tran_runs": len(runs),
            "simulated_ns": float(len(runs)), "model_loads": len(runs), "sink_instances": sum(
                item["sink_instances"] for item in runs)}


@pytest.mark.parametrize("instances, passed", [(12, True), (14, False)])
def test_sink_instances_just_either_side_of_the_plan(instances, passed):
    plan = playback.Planned(Counts(2, 2, 2.0), 12)
    gates = {gate.name: gate for gate in playcheck.count_gates(run(instances), ["a", "b"], plan)}
    assert gates["playback_sink_instances_over_plan"].passed is passed
    assert gates["playback_processes_over_plan"].passed


def test_a_run_of_other_cases_is_refused():
    with pytest.raises(CompareError, match="holds cases"):
        playcheck.count_gates(run(), ["a", "c"], playback.Planned(Counts(2, 2, 2.0), 12))


def test_a_garbled_instance_count_is_refused():
    summary = run()
    summary["runs"][0]["sink_instances"] = "6"
    with pytest.raises(CompareError, match="sink_instances"):
        playcheck.count_gates(summary, ["a", "b"], playback.Planned(Counts(2, 2, 2.0), 12))


# REPORT

RUN = {"command": "polar playback --corner tt -j 2", "started": "2026-12-24 08:22 UTC", "wall_seconds": 401.0,
       "workers": 2, "opensta_processes": 2, "processes": 1, "tran_runs": 1, "simulated_ns": 1.2,
       "sink_instances": 2, "process_seconds": 90.0}


def report_inputs():
    result = played(100 * PICO)
    for edge in ("rise", "fall"):
        result["edges"][edge]["sinks"][SINK]["opensta"] = {"delay": 98 * PICO, "slew": 48 * PICO}
    references = {"spine_b": {"edges": {edge: {"sinks": {SINK: {"delay": 100 * PICO, "slew": 50 * PICO}}}
                                        for edge in ("rise", "fall")}}}
    return {"spine_b": model(101 * PICO)}, {"spine_b": result}, references, {"spine_b": case("spine_b")}


def test_report_names_its_run_and_cost():
    text = playcheck.report(*report_inputs(), RUN, "tt", "polar report --corner tt")
    assert "from `polar playback --corner tt -j 2`, started 2026-12-24 08:22 UTC" in text
    assert "2 sink instances, 1.50 single-core minutes of ngspice" in text
    assert "| spine | held-out | 1 | 1 | 0.200 | spine_b s1:CLK rise delay |" in text


@pytest.mark.parametrize("key, value", [("process_seconds", None), ("simulated_ns", "1.2 ns")])
def test_report_of_a_garbled_run_summary_fails(key, value):
    run = dict(RUN)
    if value is None:
        del run[key]
    else:
        run[key] = value
    with pytest.raises(CompareError, match=key):
        playcheck.report(*report_inputs(), run, "tt", "polar report --corner tt")
