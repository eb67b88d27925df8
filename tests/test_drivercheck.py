from dataclasses import asdict

import numpy as np
import pytest

from invented import invented_header
from polar.run import ngspice
from polar.run.gates import CompareError, Counts
from polar.tables import nldm
from polar.tables.drivercheck import (between_gate, between_items, count_gates, kit_errors, medians, miss_lines,
                                      planned_counts, report)
from polar.tables.nldm import KINDS, Added, CellMiss, Grid, NldmError

PS = 1e-12
ERRORS = (CompareError, NldmError)

# Kit points 0.1, 0.3, 0.5 ns and 10, 30, 50 fF, with their midpoints
AXIS_1 = [0.1, 0.2, 0.3, 0.4, 0.5]
AXIS_2 = [0.01, 0.02, 0.03, 0.04, 0.05]
BASES = {"cell_rise": 100 * PS, "cell_fall": 90 * PS, "rise_transition": 40 * PS, "fall_transition": 30 * PS}


# HAND-MADE RESULTS

def plane(value: float, step_1: float, step_2: float, at=(0, 0)) -> list[list[float]]:
    """Figures in seconds, `value` at the sample `at`, rising by a step per sample on each axis."""
    return [[value + step_1 * (i - at[0]) + step_2 * (j - at[1]) for j in range(len(AXIS_2))]
            for i in range(len(AXIS_1))]


def make_result(rows=(0, 2, 4), columns=(0, 2, 4), added=(), misses=()) -> dict:
    # A plane is exact under bilinear interpolation, so every sample starts at a ratio of 0
    return {
        "time_scale": 1e-9, "capacitance_scale": 1e-12,
        "index_1": list(AXIS_1), "index_2": list(AXIS_2),
        "values": {kind: plane(base, 2 * PS, 1 * PS) for kind, base in BASES.items()},
        "refinement": {"rows": list(rows), "columns": list(columns),
                       "added": [asdict(entry) for entry in added],
                       "misses": [asdict(entry) for entry in misses]},
    }


# Rows of 0.02, 0.06 and 0.1 ns against the invented ramp, which ends at 0.025, 0.075 and 0.125 ns.
# Each row runs 12 trans to its search stop of 20 ps + that end + 20 ns.
SMALL_GRID = Grid((0.02, 0.1), (0.001, 0.003))
ROW_NS = [12 * 20.045, 12 * 20.095, 12 * 20.145]
PLAN = Counts(3, 36, 723.42)


def row_entries(count: int = 3) -> list[dict]:
    return [{"deck": f"tt_driver_row_{row:02d}", "tran_runs": 12, "simulated_ns": 12 * (20.045 + 0.05 * row)}
            for row in range(count)]


def run_summary(count: int = 3, runs: list[dict] | None = None, **changes) -> dict:
    runs = row_entries(count) if runs is None else runs
    run = {"command": "polar driver --corner tt -j 4", "started": "the start of the run", "workers": 4,
           "wall_seconds": 12.5, **ngspice.totals(runs), "model_loads": len(runs), "rows": count, "runs": runs}
    run.update(changes)
    return run


def gate_values(run: dict) -> list[float]:
    return [gate.value for gate in count_gates(run, PLAN)]


# PLAN AND COUNT GATES

def test_plan_of_a_small_grid():
    # 3 rows of the doubled grid, each 2 edges by 2 passes by 3 loads
    planned = planned_counts(SMALL_GRID, invented_header())
    assert (planned.processes, planned.tran_runs) == (3, 36)
    assert planned.simulated_ns == pytest.approx(sum(ROW_NS), rel=1e-12, abs=0)
    assert planned.simulated_ns == pytest.approx(723.42, rel=1e-12, abs=0)


def test_plan_of_the_kit_grid(kit_header):
    # 7 transitions and 6 midpoints, each 2 edges by 2 passes by 13 loads
    planned = planned_counts(nldm.kit_grid(kit_header), kit_header)
    assert (planned.processes, planned.tran_runs) == (13, 676)


def test_counts_at_the_plan_pass():
    gates = count_gates(run_summary(), PLAN)
    assert [gate.name for gate in gates] == ["driver_processes_over_plan", "driver_tran_runs_over_plan",
                                             "driver_simulated_ns_over_plan"]
    assert [gate.value for gate in gates] == [0, 0, 0] and all(gate.passed for gate in gates)


def test_one_process_past_the_plan_fails_alone():
    # The last row split over two processes, with the same trans and time
    runs = row_entries()
    last = runs.pop()
    runs += [dict(last, tran_runs=6, simulated_ns=last["simulated_ns"] / 2)] * 2
    assert gate_values(run_summary(runs=runs)) == [1, 0, 0]


def test_one_tran_past_the_plan_fails_alone():
    runs = row_entries()
    runs[1] = dict(runs[1], tran_runs=13)
    assert gate_values(run_summary(runs=runs)) == [0, 1, 0]


def test_one_picosecond_past_the_plan_fails_alone():
    runs = row_entries()
    runs[2] = dict(runs[2], simulated_ns=runs[2]["simulated_ns"] + 0.001)
    gates = count_gates(run_summary(runs=runs), PLAN)
    assert [gate.value for gate in gates] == [0, 0, pytest.approx(0.001, rel=1e-9, abs=0)]
    assert [gate.passed for gate in gates] == [True, True, False]


def test_one_process_short_of_the_plan_fails():
    # A row of the doubled grid was not run, so the summary is not of a whole build
    with pytest.raises(CompareError, match="2 runs"):
        count_gates(run_summary(2, rows=3), PLAN)


@pytest.mark.parametrize("rows", [2, 4, None, True])
def test_summary_of_another_grid_fails(rows):
    with pytest.raises(CompareError, match="rows"):
        count_gates(run_summary(rows=rows), PLAN)


@pytest.mark.parametrize("key, value", [("processes", 2), ("model_loads", 2), ("model_loads", None),
                                        ("tran_runs", 35), ("simulated_ns", 723.0)])
def test_summary_that_disagrees_with_its_runs_fails(key, value):
    with pytest.raises(CompareError, match=key):
        count_gates(run_summary(**{key: value}), PLAN)


@pytest.mark.parametrize("key", ["tran_runs", "simulated_ns"])
@pytest.mark.parametrize("value", ["missing", "12", None, -1])
def test_missing_or_garbled_count_of_a_run_fails(key, value):
    run = run_summary()
    if value == "missing":
        del run["runs"][0][key]
    else:
        run["runs"][0][key] = value
    with pytest.raises(CompareError, match="tt_driver_row_00"):
        count_gates(run, PLAN)


@pytest.mark.parametrize("key", ["tran_runs", "simulated_ns"])
def test_missing_total_fails(key):
    run = run_summary()
    del run[key]
    with pytest.raises(CompareError, match=key):
        count_gates(run, PLAN)


@pytest.mark.parametrize("runs", ["missing", "garbled", None, 3])
def test_summary_without_a_list_of_runs_fails(runs):
    run = run_summary(runs=[])
    run["runs"] = runs
    if runs == "missing":
        del run["runs"]
    with pytest.raises(CompareError, match="runs"):
        count_gates(run, PLAN)


# BETWEEN POINTS

@pytest.mark.parametrize("at, where", [
    ((1, 1), "200 ps, 20 fF"),
    ((3, 4), "400 ps, 50 fF"),
    ((4, 3), "500 ps, 40 fF"),
])
@pytest.mark.parametrize("model, measured, ratio, passed", [
    # Relative, 105 ps against 99.9 ps: 5.1 / 4.995
    (105 * PS, 99.9 * PS, 1.021, False),
    # Relative, 105 ps against 100.1 ps: 4.9 / 5.005
    (105 * PS, 100.1 * PS, 0.979, True),
    # Absolute, 12 ps against 9.9 ps: 2.1 / 2, where 5% would be 0.495 ps
    (12 * PS, 9.9 * PS, 1.05, False),
    # Absolute, 12 ps against 10.1 ps: 1.9 / 2
    (12 * PS, 10.1 * PS, 0.95, True),
])
def test_sample_off_the_grid_against_the_arc_bound(at, where, model, measured, ratio, passed):
    result = make_result()
    values = plane(model, 0.2 * PS, 0.1 * PS, at)
    values[at[0]][at[1]] = measured
    result["values"]["cell_fall"] = values
    gate = between_gate(result)
    assert gate.value == pytest.approx(ratio, abs=5e-4)
    assert gate.passed == passed
    assert gate.where == f"cell_fall at {where}"


def test_exact_plane_has_no_miss():
    items = between_items(make_result())
    # 16 samples off a 3 by 3 grid of 25, four tables
    assert len(items) == 64
    assert max(ratio for ratio, _ in items) < 1e-9


@pytest.mark.parametrize("first, second, value, where", [
    # 3 ps over 12 ps at 200 ps, 20 fF is 1.5; 5 ps over 12.6 ps at 400 ps, 40 fF is 2.5
    (3 * PS, 5 * PS, 2.5, "cell_rise at 400 ps, 40 fF"),
    (5 * PS, 3 * PS, 2.5, "cell_rise at 200 ps, 20 fF"),
])
def test_gate_takes_the_worst_miss_in_either_order(first, second, value, where):
    result = make_result()
    values = plane(12 * PS, 0.2 * PS, 0.1 * PS, (1, 1))
    values[1][1] += first
    values[3][3] += second
    result["values"]["cell_rise"] = values
    gate = between_gate(result)
    assert gate.value == pytest.approx(value, rel=1e-6, abs=0) and not gate.passed
    assert gate.where == where


@pytest.mark.parametrize("kinds, where", [
    # cell_rise 1.5 at 200 ps, 20 fF; fall_transition 2.5 at 400 ps, 40 fF
    (("cell_rise", "fall_transition"), "fall_transition at 400 ps, 40 fF"),
    (("fall_transition", "cell_rise"), "cell_rise at 400 ps, 40 fF"),
])
def test_gate_takes_the_worst_miss_across_tables(kinds, where):
    result = make_result()
    for kind, at, excess in ((kinds[0], (1, 1), 3 * PS), (kinds[1], (3, 3), 5 * PS)):
        values = plane(12 * PS, 0.2 * PS, 0.1 * PS, at)
        values[at[0]][at[1]] += excess
        result["values"][kind] = values
    gate = between_gate(result)
    assert gate.value == pytest.approx(2.5, rel=1e-6, abs=0)
    assert gate.where == where


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_non_finite_figure_fails(value):
    result = make_result()
    result["values"]["rise_transition"][1][1] = value
    with pytest.raises(NldmError, match="rise_transition"):
        between_gate(result)


def test_result_with_no_sample_off_the_grid_fails():
    result = make_result(rows=range(5), columns=range(5))
    with pytest.raises(CompareError, match="no sample between grid points"):
        between_gate(result)


def drop_row(result):
    del result["values"]["cell_rise"][-1]


def drop_value(result):
    del result["values"]["cell_rise"][2][-1]


def even_grid(result):
    result["index_1"] = AXIS_1[:4]
    result["values"] = {kind: values[:4] for kind, values in result["values"].items()}


@pytest.mark.parametrize("edit", [
    lambda result: result.pop("values"),
    lambda result: result["values"].pop("fall_transition"),
    lambda result: result.pop("index_2"),
    lambda result: result["values"].update(cell_rise="garbled"),
    drop_row,
    drop_value,
    even_grid,
    lambda result: result.pop("refinement"),
    lambda result: result["refinement"].pop("columns"),
    lambda result: result["refinement"]["added"].append({"axis": 1}),
    lambda result: result.pop("time_scale"),
    lambda result: result.update(capacitance_scale="1e-12"),
    lambda result: result.update(time_scale=0.0),
])
def test_garbled_result_fails(edit):
    result = make_result()
    edit(result)
    with pytest.raises(ERRORS):
        between_gate(result)


# CELL MISSES

def test_miss_line_names_the_cell_in_ps_and_ff():
    miss = CellMiss("cell_rise, fall_transition", (0.1, 0.3), (0.01, 0.03), 1.4, 0.7)
    assert miss_lines(make_result(misses=[miss])) == [
        "driver grid cell 100 to 300 ps, 10 to 30 fF misses half the arc bound: "
        "cell_rise, fall_transition at 1.4 of half the bound, 0.7 of the whole"]


def test_no_miss_gives_no_line():
    assert miss_lines(make_result()) == []


def test_garbled_miss_fails():
    result = make_result()
    result["refinement"]["misses"].append({"kinds": "cell_rise", "ratio": 1.4})
    with pytest.raises(NldmError, match="refinement"):
        miss_lines(result)


# AGAINST THE KIT

FACTORS = {"cell_rise": 1.1, "cell_fall": 0.9, "rise_transition": 1.2, "fall_transition": 0.95}


@pytest.fixture(scope="module")
def kit_header(kit_tt_header):
    return kit_tt_header


def kit_result(header, rows=None, columns=None, added=()) -> dict:
    """The kit's clkbuf_8 A to X tables times FACTORS, interpolated onto the doubled grid."""
    grid = nldm.kit_grid(header)
    index_1, index_2 = nldm.doubled(grid.index_1), nldm.doubled(grid.index_2)
    tables = {entry.kind: entry.table for entry in header.cells[nldm.DRIVER].timing
              if entry.pin == "X" and entry.related_pin == "A" and entry.kind in KINDS}
    values = {kind: [[FACTORS[kind] * tables[kind].lookup(x, y) * header.time_scale for y in index_2]
                     for x in index_1] for kind in KINDS}
    return {"time_scale": header.time_scale, "capacitance_scale": header.capacitance_scale,
            "index_1": index_1, "index_2": index_2, "values": values,
            "refinement": {"rows": rows or list(range(0, 13, 2)), "columns": columns or list(range(0, 13, 2)),
                           "added": [asdict(entry) for entry in added], "misses": []}}


def test_kit_errors_are_the_factors(kit_header):
    errors = kit_errors(kit_result(kit_header), kit_header)
    # 1.1, 0.9, 1.2 and 0.95 times the kit
    expected = {"cell_rise": 0.1, "cell_fall": -0.1, "rise_transition": 0.2, "fall_transition": -0.05}
    assert list(errors) == list(KINDS)
    for kind, error in expected.items():
        assert errors[kind].shape == (7, 7)
        assert np.allclose(errors[kind], error, rtol=0, atol=1e-12), kind


def test_medians_of_the_kit_errors(kit_header):
    figures = medians(kit_errors(kit_result(kit_header), kit_header))
    # 49 each of 10%, 10%, 20% and 5%: the 98th and 99th of 196 are both 10%
    assert figures == pytest.approx({"cell_rise": 0.1, "cell_fall": 0.1, "rise_transition": 0.2,
                                     "fall_transition": 0.05, "all": 0.1}, abs=1e-12)


def test_median_of_all_pools_the_tables():
    errors = {"cell_rise": np.array([[0.01, -0.02, 0.03]]), "cell_fall": np.array([[-0.5, 0.4, 0.07]])}
    # Pooled 0.01 0.02 0.03 0.07 0.4 0.5, median (0.03 + 0.07) / 2; the median of the medians would be 0.21
    assert medians(errors) == pytest.approx({"cell_rise": 0.02, "cell_fall": 0.4, "all": 0.05}, rel=1e-6, abs=0)


@pytest.mark.parametrize("edit", ["invented", "shifted"])
def test_result_on_another_grid_fails(kit_header, edit):
    if edit == "invented":
        result = make_result()
    else:
        result = kit_result(kit_header)
        result["index_2"][4] *= 1.01
    with pytest.raises(CompareError, match="kit grid"):
        kit_errors(result, kit_header)


# REPORT

def report_result(header) -> dict:
    # Row 7 is 202.4 ps and column 11 is 584.7 fF; column 10 is 260.2 fF and row 12 is 1500 ps
    added = [Added(1, 0.2023925, "cell_rise", 0.260225, 1.31),
             Added(2, 0.5846765, "fall_transition", 1.5, 1.08)]
    return kit_result(header, rows=[0, 2, 4, 6, 7, 8, 10, 12], columns=[0, 2, 4, 6, 8, 10, 11, 12], added=added)


def test_report_holds_the_run_the_grid_and_the_medians(kit_header):
    text = report(report_result(kit_header), run_summary(13), kit_header, "tt", "polar report --corner tt")
    assert "from the run `polar driver --corner tt -j 4`" in text
    assert "(13 ngspice processes on 4 workers, 12.5 s wall)" in text
    assert "Final grid 8 by 8." in text
    # Kit cell_rise at 10 ps is 87.4 ps at 0.5 fF and 90.2 ps at 1.747 fF, ours 1.1 times those
    assert "| 10 | 96.1 / 87.4 (+10.0%) | 99.2 / 90.2 (+10.0%) |" in text
    assert ("| input transition | 202.4 ps | cell_rise at 260.2 fF missed bilinear interpolation by "
            "1.31 times half the arc bound |") in text
    assert ("| output load | 584.7 fF | fall_transition at 1500 ps missed bilinear interpolation by "
            "1.08 times half the arc bound |") in text
    for line in ("| cell_rise | 10.0% | +10.0% |", "| cell_fall | 10.0% | -10.0% |",
                 "| rise_transition | 20.0% | +20.0% |", "| fall_transition | 5.0% | -5.0% |",
                 "| all four | 10.0% |"):
        assert line in text, line


@pytest.mark.parametrize("key", ["workers", "command", "started", "processes", "wall_seconds"])
def test_report_without_a_run_figure_fails(kit_header, key):
    run = run_summary(13)
    del run[key]
    with pytest.raises(CompareError, match=key):
        report(report_result(kit_header), run, kit_header, "tt", "polar report --corner tt")


def test_report_of_a_garbled_result_fails(kit_header):
    result = report_result(kit_header)
    del result["values"]["cell_fall"]
    with pytest.raises(NldmError):
        report(result, run_summary(13), kit_header, "tt", "polar report --corner tt")
