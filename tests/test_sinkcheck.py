import re
from dataclasses import asdict, replace

import pytest

from polar.run import ngspice
from polar.run.gates import CompareError, Counts
from polar.tables import nldm, sinks
from polar.tables.nldm import KINDS, CellMiss, NldmError
from polar.tables.sinkcheck import (between_gate, count_gates, kit_medians, left_out, miss_lines, planned_counts,
                                    report)

PS = 1e-12
FLOP = "sky130_fd_sc_hd__dfrtp_4"
GATE = "sky130_fd_sc_hd__dlclkp_4"
LATCH = "sky130_fd_sc_hd__dlxtn_1"


@pytest.fixture(scope="module")
def kit_header(kit_tt_header):
    return kit_tt_header


# HAND-MADE RESULTS

# Kit points 0.1, 0.3, 0.5 ns and 10, 30, 50 fF, with their midpoints
AXIS_1 = [0.1, 0.2, 0.3, 0.4, 0.5]
AXIS_2 = [0.01, 0.02, 0.03, 0.04, 0.05]
BASES = {"cell_rise": 100 * PS, "cell_fall": 90 * PS, "rise_transition": 40 * PS, "fall_transition": 30 * PS}


def plane(value: float, step_1: float, step_2: float, at=(0, 0)) -> list[list[float]]:
    """Figures in seconds, `value` at the sample `at`, rising by a step per sample on each axis."""
    return [[value + step_1 * (i - at[0]) + step_2 * (j - at[1]) for j in range(len(AXIS_2))]
            for i in range(len(AXIS_1))]


def small_table(misses=()) -> dict:
    # A plane is exact under bilinear interpolation, so every sample starts at a ratio of 0
    return {"time_scale": 1e-9, "capacitance_scale": 1e-12, "index_1": list(AXIS_1), "index_2": list(AXIS_2),
            "values": {kind: plane(base, 2 * PS, 1 * PS) for kind, base in BASES.items()},
            "refinement": {"rows": [0, 2, 4], "columns": [0, 2, 4], "added": [],
                           "misses": [asdict(miss) for miss in misses]}}


def miss(arc_ratio: float) -> CellMiss:
    return CellMiss("cell_rise", (0.1, 0.3), (0.01, 0.03), 2 * arc_ratio, arc_ratio)


def cell_result(cell: str, related_pin: str, tables: dict) -> dict:
    return {"cell": cell, "arcs": [{"related_pin": related_pin, "pins": list(tables), "tables": tables}]}


def bumped(excess: float, at) -> dict:
    """A table of 12 ps at `at`, the sample there `excess` over the plane."""
    table = small_table()
    values = plane(12 * PS, 0.2 * PS, 0.1 * PS, at)
    values[at[0]][at[1]] += excess
    table["values"]["cell_rise"] = values
    return table


# PLAN AND COUNT GATES

def test_plan_of_the_kit_grids(kit_header):
    # Each deck runs 13 rows of 13 loads, each held to 20 ps + transition / 1.2 + 40 ns. The
    # doubled transitions add up to 2 x 2.6417115 - (0.01 + 1.5) / 2 = 4.528423 ns, so a deck
    # declares 13 x (13 x 40.02 + 4.528423 / 1.2) = 6812.438 ns. sdfbbp_1 with eight instances
    # and sdlclkp_2 with six run as two decks each, the other four cells as one.
    planned = planned_counts(kit_header, sinks.built_arcs())
    assert (planned.processes, planned.tran_runs) == (8, 8 * 169)
    assert planned.simulated_ns == pytest.approx(8 * 6812.43792, rel=1e-8, abs=0)


@pytest.mark.parametrize("states, processes", [(4, 1), (5, 2)])
def test_plan_counts_a_deck_for_each_part(kit_header, states, processes):
    arc = sinks.built_arcs([FLOP])[FLOP][0]
    arcs = [replace(arc, states=(arc.states * 3)[:states])]
    planned = planned_counts(kit_header, {FLOP: arcs})
    assert (planned.processes, planned.tran_runs) == (processes, processes * 169)
    assert planned.simulated_ns == pytest.approx(processes * 6812.43792, rel=1e-8, abs=0)


PLAN = Counts(2, 338, 2 * 6812.4)
PLANNED_CELLS = [FLOP, GATE]


def run_entries() -> list[dict]:
    return [{"deck": f"tt_sinks_{cell.split('__')[1]}", "cell": cell, "instances": instances, "tran_runs": 169,
             "simulated_ns": 6812.4, "points": 5000, "seconds": 30.0}
            for cell, instances in ((FLOP, 2), (GATE, 2))]


def run_summary(runs: list[dict] | None = None, **changes) -> dict:
    runs = run_entries() if runs is None else runs
    run = {"command": "polar sinks --corner tt -j 4", "started": "the start of the run", "workers": 4,
           "wall_seconds": 12.5, **ngspice.totals(runs), "model_loads": len(runs), "cells": list(PLANNED_CELLS),
           "runs": runs}
    run.update(changes)
    return run


def gate_values(run: dict) -> list[float]:
    return [gate.value for gate in count_gates(run, PLAN, PLANNED_CELLS)]


def test_counts_at_the_plan_pass():
    gates = count_gates(run_summary(), PLAN, PLANNED_CELLS)
    assert [gate.name for gate in gates] == ["sink_processes_over_plan", "sink_tran_runs_over_plan",
                                             "sink_simulated_ns_over_plan"]
    assert [gate.value for gate in gates] == [0, 0, 0] and all(gate.passed for gate in gates)


def test_one_process_past_the_plan_fails_alone():
    # The last cell split over two processes, with the same trans and time
    runs = run_entries()
    last = runs.pop()
    runs += [dict(last, tran_runs=84, simulated_ns=3406.2), dict(last, tran_runs=85, simulated_ns=3406.2)]
    gates = count_gates(run_summary(runs), PLAN, PLANNED_CELLS)
    assert [gate.value for gate in gates] == [1, 0, 0]
    assert [gate.passed for gate in gates] == [False, True, True]


def test_one_tran_past_the_plan_fails_alone():
    runs = run_entries()
    runs[1] = dict(runs[1], tran_runs=170)
    assert gate_values(run_summary(runs)) == [0, 1, 0]


def test_one_picosecond_past_the_plan_fails_alone():
    runs = run_entries()
    runs[0] = dict(runs[0], simulated_ns=6812.401)
    gates = count_gates(run_summary(runs), PLAN, PLANNED_CELLS)
    assert [gate.value for gate in gates] == [0, 0, pytest.approx(0.001, rel=1e-9, abs=0)]
    assert [gate.passed for gate in gates] == [True, True, False]


@pytest.mark.parametrize("model_loads", [1, 3, None, True, "2"])
def test_model_loads_that_disagree_with_the_runs_are_refused(model_loads):
    with pytest.raises(CompareError, match="model_loads"):
        count_gates(run_summary(model_loads=model_loads), PLAN, PLANNED_CELLS)


@pytest.mark.parametrize("key, value", [("processes", 3), ("tran_runs", 337), ("simulated_ns", 13624.0)])
def test_summary_that_disagrees_with_its_runs_fails(key, value):
    with pytest.raises(CompareError, match=key):
        count_gates(run_summary(**{key: value}), PLAN, PLANNED_CELLS)


@pytest.mark.parametrize("runs", ["missing", "garbled", None])
def test_summary_without_a_list_of_runs_fails(runs):
    run = run_summary()
    run["runs"] = runs
    if runs == "missing":
        del run["runs"]
    with pytest.raises(CompareError, match="runs"):
        count_gates(run, PLAN, PLANNED_CELLS)


def test_run_short_of_the_plan_fails():
    runs = run_entries()[:1]
    message = f"sink arc run summary: ran the cells ['{FLOP}'], the plan is ['{FLOP}', '{GATE}']"
    with pytest.raises(CompareError, match=re.escape(message)):
        count_gates(run_summary(runs, cells=[FLOP]), PLAN, PLANNED_CELLS)


# BETWEEN POINTS

@pytest.mark.parametrize("first, second, where", [
    # 3 ps over 12 ps at 200 ps, 20 fF is 1.5; 5 ps over 12.6 ps at 400 ps, 40 fF is 2.5
    (3 * PS, 5 * PS, "dlclkp_4 CLK to GCLK cell_rise at 400 ps, 40 fF"),
    (5 * PS, 3 * PS, "dfrtp_4 CLK to Q cell_rise at 200 ps, 20 fF"),
])
def test_gate_takes_the_worst_arc_in_either_order(first, second, where):
    results = {FLOP: cell_result(FLOP, "CLK", {"Q": bumped(first, (1, 1))}),
               GATE: cell_result(GATE, "CLK", {"GCLK": bumped(second, (3, 3))})}
    gate = between_gate(results)
    assert gate.name == "sink_between_points_worst_ratio"
    assert gate.value == pytest.approx(2.5, rel=1e-6, abs=0) and not gate.passed
    assert gate.where == where


def test_gate_passes_just_inside_the_arc_bound():
    # 1.9 ps over 12 ps is 0.95 of the 2 ps floor
    gate = between_gate({FLOP: cell_result(FLOP, "CLK", {"Q": bumped(1.9 * PS, (1, 1))})})
    assert gate.value == pytest.approx(0.95, rel=1e-6, abs=0) and gate.passed


def test_gate_ignores_an_arc_left_out():
    # A 20 ps miss on an arc past the arc bound is not written, so it is not gated
    left = bumped(20 * PS, (1, 3))
    left["refinement"]["misses"] = [asdict(miss(1.2))]
    results = {FLOP: cell_result(FLOP, "CLK", {"Q": bumped(3 * PS, (1, 1))}),
               LATCH: cell_result(LATCH, "D", {"Q": left})}
    gate = between_gate(results)
    assert gate.value == pytest.approx(1.5, rel=1e-6, abs=0)
    assert gate.where == "dfrtp_4 CLK to Q cell_rise at 200 ps, 20 fF"


def test_gate_without_a_written_arc_fails():
    left = small_table([miss(1.2)])
    with pytest.raises(CompareError, match="no written sink arc"):
        between_gate({LATCH: cell_result(LATCH, "D", {"Q": left})})


def test_gate_without_results_fails():
    with pytest.raises(CompareError, match="no sink arc results"):
        between_gate({})


@pytest.mark.parametrize("edit", [
    lambda result: result.pop("arcs"),
    lambda result: result.update(arcs=None),
    lambda result: result["arcs"][0].pop("pins"),
    lambda result: result["arcs"][0]["tables"].pop("Q"),
])
def test_garbled_result_fails_naming_the_cell(edit):
    result = cell_result(FLOP, "CLK", {"Q": small_table()})
    edit(result)
    with pytest.raises(CompareError, match=f"sink arc results of {FLOP} are garbled"):
        between_gate({FLOP: result})


def test_garbled_table_fails():
    table = small_table()
    del table["values"]["cell_fall"]
    with pytest.raises(NldmError):
        between_gate({FLOP: cell_result(FLOP, "CLK", {"Q": table})})


# MISSES AND ARCS LEFT OUT

def test_miss_lines_name_the_arc_and_whether_it_is_written():
    results = {FLOP: cell_result(FLOP, "CLK", {"Q": small_table([miss(0.7)])}),
               LATCH: cell_result(LATCH, "D", {"Q": small_table([miss(1.2)])})}
    assert miss_lines(results) == [
        "dfrtp_4 CLK to Q (written): grid cell 100 to 300 ps, 10 to 30 fF misses half the arc bound: "
        "cell_rise at 1.4 of half the bound, 0.7 of the whole",
        "dlxtn_1 D to Q (left out of the written library): grid cell 100 to 300 ps, 10 to 30 fF misses half "
        "the arc bound: cell_rise at 2.4 of half the bound, 1.2 of the whole"]


@pytest.mark.parametrize("ratios", [(1.3, 1.6, 0.8), (1.6, 1.3, 0.8)])
def test_left_out_takes_the_worst_miss_in_either_order(ratios):
    results = {FLOP: cell_result(FLOP, "CLK", {"Q": small_table([miss(0.9)])}),
               LATCH: cell_result(LATCH, "D", {"Q": small_table([miss(ratio) for ratio in ratios])})}
    assert left_out(results) == [("dlxtn_1 D to Q", 1.6)]


# AGAINST THE KIT

FACTORS = {"cell_rise": 1.1, "cell_fall": 0.9, "rise_transition": 1.2, "fall_transition": 0.95}


def kit_table(header, cell: str, related_pin: str, pin: str, misses=()) -> dict:
    """The kit's tables of an arc times FACTORS, interpolated onto the doubled grid."""
    grid = nldm.kit_grid(header, cell, related_pin, pin)
    index_1, index_2 = nldm.doubled(grid.index_1), nldm.doubled(grid.index_2)
    tables = {entry.kind: entry.table for entry in header.cells[cell].timing
              if entry.pin == pin and entry.related_pin == related_pin and entry.kind in KINDS}
    values = {kind: [[FACTORS[kind] * tables[kind].lookup(x, y) * header.time_scale for y in index_2]
                     for x in index_1] for kind in KINDS}
    return {"grid": {"index_1": list(grid.index_1), "index_2": list(grid.index_2)},
            "time_scale": header.time_scale, "capacitance_scale": header.capacitance_scale,
            "index_1": index_1, "index_2": index_2, "values": values,
            "slowest": {kind: {"first": 100, "second": 69} for kind in KINDS},
            "spread": {kind: 2.5 * PS for kind in KINDS},
            "refinement": {"rows": list(range(0, 13, 2)), "columns": list(range(0, 13, 2)), "added": [],
                           "misses": [asdict(entry) for entry in misses]}}


def kit_results(header) -> dict:
    left = CellMiss("cell_fall", (0.282311, 0.650743), (0.0005, 0.00158539), 2.8, 1.4)
    return {FLOP: cell_result(FLOP, "CLK", {"Q": kit_table(header, FLOP, "CLK", "Q")}),
            GATE: cell_result(GATE, "CLK", {"GCLK": kit_table(header, GATE, "CLK", "GCLK", [left])})}


def test_kit_medians_are_the_factors(kit_header):
    medians = kit_medians(kit_results(kit_header), kit_header)
    # 1.1, 0.9, 1.2 and 0.95 times the kit; pooled, the 98th and 99th of 196 are both 10%
    expected = {"cell_rise": 0.1, "cell_fall": 0.1, "rise_transition": 0.2, "fall_transition": 0.05, "all": 0.1}
    assert list(medians) == ["dfrtp_4 CLK to Q", "dlclkp_4 CLK to GCLK"]
    for figures in medians.values():
        assert figures == pytest.approx(expected, abs=1e-12)


def test_kit_medians_of_a_result_on_another_grid_fail(kit_header):
    with pytest.raises(CompareError, match="kit grid"):
        kit_medians({FLOP: cell_result(FLOP, "CLK", {"Q": small_table()})}, kit_header)


# REPORT

def test_report_names_every_arc_and_each_left_out(kit_header):
    text = report(kit_results(kit_header), run_summary(), kit_header, "tt", "polar report --corner tt")
    assert text.startswith("# Sink clock arcs at tt\n")
    assert "from the run `polar sinks --corner tt -j 4`" in text
    assert "(2 ngspice processes on 4 workers, 12.5 s wall)" in text
    # 2 x 30 s is one single-core minute
    assert "1.00 single-core minutes, 338 tran runs, 13624.8 ns simulated." in text
    assert f"| tt_sinks_dfrtp_4 | {FLOP} | 2 | 169 | 6812.4 | 5000 | 30.0 |" in text
    assert "| dfrtp_4 CLK to Q | 7 by 7 | 0 | 0.000 | 10.0% | yes |" in text
    assert "| dlclkp_4 CLK to GCLK | 7 by 7 | 0 | 0.000 | 10.0% | no, 1.4 of the arc bound |" in text
    assert "| dfrtp_4 CLK to Q | cell_rise | first 100, second 69 | 2.500 |" in text
    assert "| dlclkp_4 CLK to GCLK | 10.0% | 10.0% | 20.0% | 5.0% | 10.0% |" in text
    assert "No point was added." in text
    # 282.3 to 650.7 ps, 0.5 to 1.585 fF
    assert ("- dlclkp_4 CLK to GCLK (left out of the written library): grid cell 282.3 to 650.7 ps, 0.5 to "
            "1.585 fF misses half the arc bound: cell_fall at 2.8 of half the bound, 1.4 of the whole") in text


@pytest.mark.parametrize("key", ["workers", "command", "started", "wall_seconds", "processes"])
def test_report_without_a_run_figure_fails(kit_header, key):
    run = run_summary()
    del run[key]
    with pytest.raises(CompareError, match=key):
        report(kit_results(kit_header), run, kit_header, "tt", "polar report --corner tt")


def test_report_of_a_garbled_table_fails(kit_header):
    results = kit_results(kit_header)
    del results[FLOP]["arcs"][0]["tables"]["Q"]["values"]["cell_fall"]
    with pytest.raises(NldmError):
        report(results, run_summary(), kit_header, "tt", "polar report --corner tt")


@pytest.mark.parametrize("key", ["slowest", "spread"])
def test_report_of_a_table_without_its_side_states_fails(kit_header, key):
    results = kit_results(kit_header)
    del results[FLOP]["arcs"][0]["tables"]["Q"][key]
    with pytest.raises(CompareError, match=re.escape(f"dfrtp_4 CLK to Q: result has no {key}/cell_rise")):
        report(results, run_summary(), kit_header, "tt", "polar report --corner tt")


@pytest.mark.parametrize("key", ["deck", "cell"])
def test_report_of_a_run_without_its_deck_or_cell_fails(kit_header, key):
    run = run_summary()
    del run["runs"][0][key]
    with pytest.raises(CompareError, match=re.escape(f"sink arc run summary: result has no {key}")):
        report(kit_results(kit_header), run, kit_header, "tt", "polar report --corner tt")


@pytest.mark.parametrize("key, value", [("deck", ""), ("deck", None), ("cell", 4)])
def test_report_of_a_run_with_a_garbled_deck_or_cell_fails(kit_header, key, value):
    run = run_summary()
    run["runs"][0][key] = value
    with pytest.raises(CompareError, match="a run names no deck or no cell"):
        report(kit_results(kit_header), run, kit_header, "tt", "polar report --corner tt")


def test_report_of_a_run_without_its_points_fails(kit_header):
    run = run_summary()
    del run["runs"][1]["points"]
    with pytest.raises(CompareError, match=re.escape("sink arc run summary sky130_fd_sc_hd__dlclkp_4: result has no points")):
        report(kit_results(kit_header), run, kit_header, "tt", "polar report --corner tt")
