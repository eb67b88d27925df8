import json
import re

import pytest

from invented import invented_header
from polar.run import ngspice
from polar.run.gates import CompareError, Counts
from polar.library.liberty import CellReference, PinReference
from polar.net import wirecheck
from polar.net.cases import Case
from polar.net.spef import Connection, RcTree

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


# LISTED MISSES

def listing(tmp_path, text: str):
    path = tmp_path / "listed_misses.toml"
    path.write_text(text)
    return path


def test_listing_reads_each_case_and_its_ratio(tmp_path):
    path = listing(tmp_path, "[pi_playback]\nspine_b = 1.31\nrandom_c = 2\n")
    assert wirecheck.read_listed(path) == {"spine_b": 1.31, "random_c": 2.0}


def test_empty_listing_reads_as_none(tmp_path):
    assert wirecheck.read_listed(listing(tmp_path, "[pi_playback]\n")) == {}


@pytest.mark.parametrize("value", ["1", "0.99", "true", '"1.3"', "nan", "[1.3]"])
def test_listed_ratio_not_over_the_bound_fails(tmp_path, value):
    path = listing(tmp_path, f"[pi_playback]\nspine_b = {value}\n")
    with pytest.raises(CompareError, match=re.escape(f"{path}: pi_playback.spine_b is ") + ".*, not a ratio over"):
        wirecheck.read_listed(path)


@pytest.mark.parametrize("text", ["", "[wire_playback]\nspine_b = 1.3\n", "pi_playback = 1.3\n"])
def test_listing_without_the_table_fails(tmp_path, text):
    path = listing(tmp_path, text)
    with pytest.raises(CompareError, match=re.escape(f"{path}: no table pi_playback")):
        wirecheck.read_listed(path)


def test_listing_not_toml_fails(tmp_path):
    path = listing(tmp_path, "[pi_playback\nspine_b = 1.3\n")
    with pytest.raises(CompareError, match=re.escape(f"{path}: not TOML")):
        wirecheck.read_listed(path)


def test_missing_listing_fails(tmp_path):
    with pytest.raises(CompareError, match=re.escape(f"{tmp_path / 'absent.toml'}: cannot read")):
        wirecheck.read_listed(tmp_path / "absent.toml")


def test_listed_case_is_left_out_of_the_gate():
    results = {"listed": result(pi=110 * PS), "kept": result(pi=103 * PS)}
    gate = wirecheck.pi_gate(results, {"listed": 2.0})
    assert gate.passed and gate.value == pytest.approx(0.6, rel=1e-6, abs=0) and gate.where.startswith("kept ")


def test_unlisted_case_stays_in_the_gate():
    results = {"listed": result(pi=110 * PS), "kept": result(pi=106 * PS)}
    gate = wirecheck.pi_gate(results, {"listed": 2.0})
    assert not gate.passed and gate.value == pytest.approx(1.2, rel=1e-6, abs=0) and gate.where.startswith("kept ")
    assert wirecheck.pi_gate(results).where.startswith("listed ")


@pytest.mark.parametrize("delay, stale", [(104.95 * PS, 1), (105.05 * PS, 0)])
def test_listed_case_within_the_bound_is_flagged(delay, stale):
    # 4.95 ps off is 0.99 of the bound, 5.05 ps 1.01
    gate = wirecheck.listed_gate({"listed": result(pi=delay), "kept": result()}, {"listed": 1.2})
    assert (gate.value, gate.passed, gate.limit) == (stale, not stale, 0)
    assert gate.where == ("listed within the bound at 0.990, listed rise pin delay" if stale else "1 listed misses")


def test_listed_name_that_is_no_case_is_flagged():
    gate = wirecheck.listed_gate({"kept": result()}, {"gone": 1.2, "kept": 1.2})
    assert gate.value == 2 and gate.where == "gone is not a case, kept within the bound at 0.000, kept rise pin delay"


def test_listed_lines_give_each_listed_case_its_ratio():
    lines = wirecheck.listed_lines({"listed": result(pi=110 * PS), "kept": result()}, {"listed": 2.0, "gone": 1.2})
    assert lines == ["pi_playback_listed_miss = 2  (listed, not gated, at listed rise pin delay)"]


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


# PLAN AND COUNT GATES

FLOP = "sky130_fd_sc_hd__dfrtp_4"
DRIVER = Connection("drv:X", "O", "sky130_fd_sc_hd__clkbuf_8")
HEADER = invented_header(cells={FLOP: CellReference(FLOP, 26.3, {
    "CLK": PinReference("CLK", "input", 0.0015, 0.002, 0.001)})})

# Each stop is 10 ps + the 100 ps ramp + 10 ps, and twelve times the rising edge's 300 ohm by
# 2 fF plus its Elmore delay. Behind 600 ohm that is 0.6 + 1.2 ps, behind 100 ohm 0.6 + 0.2 ps.
CASE_NS = {"a": 0.1416, "b": 0.1296}
PLAN = Counts(2, 2, 0.2712)


def one_resistor(resistance: float) -> RcTree:
    return RcTree("clk", ("drv:X", "s0:CLK"), (-1, 0), (0.0, resistance), (0.0, 0.0), DRIVER,
                  (Connection("s0:CLK", "I", FLOP),))


def case_entries() -> list[dict]:
    return [{"deck": f"rctree_{case}", "case": case, "tran_runs": 1, "simulated_ns": value}
            for case, value in CASE_NS.items()]


def run(runs: list[dict] | None = None, **changes) -> dict:
    runs = case_entries() if runs is None else runs
    summary = {"cases": ["a", "b"], **ngspice.totals(runs), "model_loads": 0, "runs": runs}
    summary.update(changes)
    return summary


def gate_values(summary: dict) -> list[float]:
    return [gate.value for gate in wirecheck.count_gates(summary, ["a", "b"], PLAN)]


def test_plan_is_one_tran_per_case_to_its_stop():
    planned = wirecheck.planned_counts({"a": one_resistor(600.0), "b": one_resistor(100.0)}, HEADER, 100 * PS)
    assert (planned.processes, planned.tran_runs) == (2, 2)
    assert planned.simulated_ns == pytest.approx(0.1416 + 0.1296, rel=1e-9, abs=0)


def test_counts_at_the_plan_pass():
    gates = wirecheck.count_gates(run(), ["a", "b"], PLAN)
    assert [gate.name for gate in gates] == ["wire_processes_over_plan", "wire_tran_runs_over_plan",
                                             "wire_simulated_ns_over_plan"]
    assert [gate.value for gate in gates] == [0, 0, 0] and all(gate.passed for gate in gates)


def test_one_deck_past_the_plan_fails():
    # Case a run twice, its 141.6 ps over the plan shown in whole picoseconds
    runs = case_entries()
    values = gate_values(run(runs + runs[:1]))
    assert values == [1, 1, pytest.approx(0.142, rel=1e-9, abs=0)]


def test_one_tran_past_the_plan_fails_alone():
    runs = case_entries()
    runs[1]["tran_runs"] = 2
    assert gate_values(run(runs)) == [0, 1, 0]


def test_one_picosecond_past_the_plan_fails_alone():
    runs = case_entries()
    runs[0]["simulated_ns"] += 0.001
    gates = wirecheck.count_gates(run(runs), ["a", "b"], PLAN)
    assert [gate.value for gate in gates] == [0, 0, pytest.approx(0.001, rel=1e-9, abs=0)]
    assert [gate.passed for gate in gates] == [True, True, False]


def test_one_deck_short_of_the_plan_fails():
    with pytest.raises(CompareError, match="1 runs for 2 planned"):
        wirecheck.count_gates(run(case_entries()[:1]), ["a", "b"], PLAN)


@pytest.mark.parametrize("model_loads", [1, None, False])
def test_model_load_in_a_wire_run_fails(model_loads):
    with pytest.raises(CompareError, match="model_loads"):
        wirecheck.count_gates(run(model_loads=model_loads), ["a", "b"], PLAN)


@pytest.mark.parametrize("cases", [["a", "c"], None, "ab"])
def test_summary_of_other_cases_fails(cases):
    with pytest.raises(CompareError, match="cases"):
        wirecheck.count_gates(run(cases=cases), ["a", "b"], PLAN)


@pytest.mark.parametrize("key, value", [("processes", 3), ("tran_runs", 3), ("simulated_ns", 0.2702)])
def test_summary_that_disagrees_with_its_runs_fails(key, value):
    with pytest.raises(CompareError, match=key):
        wirecheck.count_gates(run(**{key: value}), ["a", "b"], PLAN)


@pytest.mark.parametrize("key", ["tran_runs", "simulated_ns"])
@pytest.mark.parametrize("value", ["missing", "1", None])
def test_missing_or_garbled_count_fails(key, value):
    summary = run()
    if value == "missing":
        del summary["runs"][1][key]
    else:
        summary["runs"][1][key] = value
    with pytest.raises(CompareError, match="rctree_b"):
        wirecheck.count_gates(summary, ["a", "b"], PLAN)


@pytest.mark.parametrize("key", ["processes", "tran_runs", "simulated_ns"])
def test_missing_total_fails(key):
    summary = run()
    del summary[key]
    with pytest.raises(CompareError, match=key):
        wirecheck.count_gates(summary, ["a", "b"], PLAN)


# REPORT AND FILES

def report_text(tmp_path, monkeypatch, listed: str) -> str:
    # The package's listing may not exist yet, so the report reads one of ours
    path, read = listing(tmp_path, listed), wirecheck.read_listed
    monkeypatch.setattr(wirecheck, "read_listed", lambda: read(path))
    cases = {name: Case(name, tmp_path / f"{name}.spef", tmp_path / f"{name}.v", "tuning")
             for name in ("balanced_a", "spine_b")}
    summary = {"command": "polar wires --corner tt -j 2", "started": "start", "wall_seconds": 1.0,
               "workers": 2, "processes": 2}
    return wirecheck.report({"balanced_a": result(), "spine_b": result(pi=110 * PS)}, summary, cases, "tt",
                            "polar report --corner tt")


def test_report_names_the_run_and_every_sink(tmp_path, monkeypatch):
    text = report_text(tmp_path, monkeypatch, "[pi_playback]\nspine_b = 2\n")
    assert "`polar wires --corner tt -j 2`" in text and "| s0:CLK | dfrtp_4 | 1.20 |" in text


def test_report_gates_without_the_listed_case_and_shows_it(tmp_path, monkeypatch):
    text = report_text(tmp_path, monkeypatch, "[pi_playback]\nspine_b = 2\n")
    assert "| pi_playback_worst_ratio | 0.000 | 1 | balanced_a rise pin delay |" in text
    assert "| pi_playback_listed_miss | 2 | not gated | listed miss, at spine_b rise pin delay |" in text


def test_report_with_nothing_listed_gates_every_case(tmp_path, monkeypatch):
    text = report_text(tmp_path, monkeypatch, "[pi_playback]\n")
    assert "| pi_playback_worst_ratio | 2.000 | 1 | spine_b rise pin delay |" in text
    assert "pi_playback_listed_miss" not in text


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(CompareError, match="no wire result for case a"):
        wirecheck.read_results("tt", {"a": None}, tmp_path)
