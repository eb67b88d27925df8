import math
from pathlib import Path

import pytest

from invented import invented_header
from polar.run import corners, kit, ngspice
from polar.run.gates import CompareError, Counts
from polar.library.liberty import CellReference, PinReference
from polar.library.table import Table
from polar.net import ceff, netcheck, wire
from polar.net.cases import Case

PS = 1e-12
FF = 1e-15
EDGES = ("rise", "fall")
SINK_CELL = "sky130_fd_sc_hd__dfrtp_4"
REFUSED = "case balanced_b: net clk: rise Ceff1 did not converge in 50 steps (last 2e-14 F)"

TOTAL = 40 * FF
SLEWS = [10 * PS, 50 * PS, 200 * PS, 800 * PS]
LOADS = [1 * FF, 5 * FF, 20 * FF, 50 * FF]


def case(name, split="held_out"):
    return Case(name, Path(f"{name}.spef"), Path(f"{name}.v"), split)


def sink(name="s0:CLK", delay=100 * PS, slew=80 * PS, elmore_delay=None, two_pole_delay=None, two_pole_slew=None):
    """Elmore-only and two-pole figures at the sink's own unless given."""
    return ceff.SinkResult(name, SINK_CELL, "CLK", delay, slew, 1 * PS,
                           delay if elmore_delay is None else elmore_delay,
                           delay if two_pole_delay is None else two_pole_delay,
                           slew if two_pole_slew is None else two_pole_slew)


def model(*sinks, input_slew=50 * PS, ceff_value=30 * FF, fall_ceff=None, pin_slew=70 * PS, fall_pin_slew=None):
    """Both edges alike unless the fall is given its own Ceff1 or pin slew."""
    sinks = sinks or (sink(),)
    ceffs = {"rise": ceff_value, "fall": ceff_value if fall_ceff is None else fall_ceff}
    pin_slews = {"rise": pin_slew, "fall": pin_slew if fall_pin_slew is None else fall_pin_slew}
    return {edge: ceff.EdgeResult(
        net="clk", edge=edge, input_slew=input_slew, total_capacitance=TOTAL,
        pi=wire.PiModel(10 * FF, 100.0, 30 * FF), load=ceff.Load(ceff.PI, 10 * FF, 100.0, 30 * FF),
        driver_resistance=300.0, ceff=ceffs[edge], steps=3, output_capacitance=12 * FF, start=-5 * PS,
        table_delay=60 * PS, table_slew=70 * PS, second_capacitance=36 * FF, tail_resistance=450.0,
        join=60 * PS, later=95 * PS, pin_delay=60 * PS, pin_slew=pin_slews[edge], sinks=tuple(sinks))
        for edge in EDGES}


def reference(name, sinks=("s0:CLK",), delay=100 * PS, slew=80 * PS, input_slew=50 * PS, pin_slew=70 * PS):
    """Shaped as polar.net.reference.case_result writes it, each sink at the same figures on both edges."""
    return {"case": name, "input_slew": input_slew,
            "edges": {edge: {"pin": {"delay": 60 * PS, "slew": pin_slew},
                             "sinks": {sink_name: {"cell": SINK_CELL, "pin": "CLK", "state": "low", "delay": delay,
                                                   "slew": slew} for sink_name in sinks}}
                      for edge in EDGES}}


def one_case(*sinks, split="held_out", **figures):
    name = "balanced_a"
    sinks = sinks or (sink(),)
    return ({name: model(*sinks)}, {name: reference(name, [item.name for item in sinks], **figures)},
            {name: case(name, split)})


def tables():
    table = Table(SLEWS, LOADS, [[100 * PS] * len(LOADS)] * len(SLEWS))
    return ceff.DriverTables(kit.DRIVER, {"rise": table, "fall": table}, {"rise": table, "fall": table})


# ACCURACY GATE

def test_delay_within_five_percent_passes():
    # 5% of 100 ps is 5 ps, so 4.9 ps off is 0.98 of the bound
    gate = netcheck.accuracy_gate(*one_case(sink(delay=104.9 * PS)))
    assert gate.passed and gate.value == pytest.approx(0.98, rel=1e-6, abs=0)


def test_delay_just_past_five_percent_fails():
    gate = netcheck.accuracy_gate(*one_case(sink(delay=94.9 * PS)))
    assert not gate.passed and gate.value == pytest.approx(1.02, rel=1e-6, abs=0)


@pytest.mark.parametrize("delay, ratio", [(11.9 * PS, 0.95), (12.1 * PS, 1.05)])
def test_small_delay_takes_two_picoseconds(delay, ratio):
    # 5% of 10 ps is 0.5 ps, below the 2 ps floor
    gate = netcheck.accuracy_gate(*one_case(sink(delay=delay, slew=10 * PS), delay=10 * PS, slew=10 * PS))
    assert gate.value == pytest.approx(ratio, rel=1e-6, abs=0) and gate.passed == (ratio < 1)


@pytest.mark.parametrize("slew, ratio", [(104.9 * PS, 0.98), (105.1 * PS, 1.02)])
def test_slew_against_five_percent(slew, ratio):
    gate = netcheck.accuracy_gate(*one_case(sink(slew=slew), slew=100 * PS))
    assert gate.value == pytest.approx(ratio, rel=1e-6, abs=0) and gate.passed == (ratio < 1)
    assert gate.where == "balanced_a s0:CLK rise slew"


@pytest.mark.parametrize("slew, ratio", [(11.9 * PS, 0.95), (7.9 * PS, 1.05)])
def test_small_slew_takes_two_picoseconds(slew, ratio):
    gate = netcheck.accuracy_gate(*one_case(sink(delay=10 * PS, slew=slew), delay=10 * PS, slew=10 * PS))
    assert gate.value == pytest.approx(ratio, rel=1e-6, abs=0) and gate.passed == (ratio < 1)


def test_tuning_case_far_off_leaves_the_gate_passing():
    models, references, cases = one_case(sink(delay=101 * PS))
    models["balanced_t"] = model(sink(delay=150 * PS))
    references["balanced_t"] = reference("balanced_t")
    cases["balanced_t"] = case("balanced_t", "tuning")
    gate = netcheck.accuracy_gate(models, references, cases)
    assert gate.passed and gate.value == pytest.approx(0.2, rel=1e-6, abs=0)
    line = netcheck.study_lines(models, references, cases)[0]
    assert line.startswith("per_sink_tuning_worst_ratio = 10 ") and "balanced_t s0:CLK rise delay" in line


@pytest.mark.parametrize("order", [("s0:CLK", "s1:CLK"), ("s1:CLK", "s0:CLK")])
def test_worst_sink_in_either_order(order):
    sinks = {"s0:CLK": sink("s0:CLK", delay=101 * PS), "s1:CLK": sink("s1:CLK", delay=103 * PS)}
    gate = netcheck.accuracy_gate(*one_case(*(sinks[name] for name in order)))
    assert gate.value == pytest.approx(0.6, rel=1e-6, abs=0) and gate.where == "balanced_a s1:CLK rise delay"


@pytest.mark.parametrize("order", [("balanced_a", "balanced_b"), ("balanced_b", "balanced_a")])
def test_worst_case_in_either_order(order):
    delays = {"balanced_a": 101 * PS, "balanced_b": 103 * PS}
    models = {name: model(sink(delay=delays[name])) for name in order}
    references = {name: reference(name) for name in order}
    cases = {name: case(name) for name in order}
    gate = netcheck.accuracy_gate(models, references, cases)
    assert gate.value == pytest.approx(0.6, rel=1e-6, abs=0) and gate.where == "balanced_b s0:CLK rise delay"


def test_no_held_out_case_fails():
    with pytest.raises(CompareError, match="held_out"):
        netcheck.accuracy_gate(*one_case(split="tuning"))


# REFERENCE CHECKS

def test_reference_at_another_input_slew_is_stale():
    with pytest.raises(CompareError, match="stale"):
        netcheck.accuracy_gate(*one_case(input_slew=60 * PS))


def test_reference_input_slew_not_a_number_fails():
    with pytest.raises(CompareError):
        netcheck.accuracy_gate(*one_case(input_slew=math.nan))


def test_reference_with_other_sinks_fails():
    models, references, cases = one_case(sink("s0:CLK"), sink("s1:CLK"))
    references["balanced_a"]["edges"]["fall"]["sinks"]["s2:CLK"] = \
        references["balanced_a"]["edges"]["fall"]["sinks"].pop("s1:CLK")
    with pytest.raises(CompareError, match="balanced_a fall: reference sinks"):
        netcheck.accuracy_gate(models, references, cases)


def test_missing_figure_fails():
    models, references, cases = one_case()
    del references["balanced_a"]["edges"]["fall"]["sinks"]["s0:CLK"]["slew"]
    with pytest.raises(CompareError, match="slew"):
        netcheck.accuracy_gate(models, references, cases)


def test_garbled_figure_fails():
    models, references, cases = one_case()
    references["balanced_a"]["edges"]["rise"]["sinks"]["s0:CLK"]["delay"] = "fast"
    with pytest.raises(CompareError, match="not a number"):
        netcheck.accuracy_gate(models, references, cases)


def test_missing_reference_fails():
    models, references, cases = one_case()
    with pytest.raises(CompareError, match="no reference result"):
        netcheck.accuracy_gate(models, {}, cases)


def test_model_delay_not_finite_fails():
    gate = netcheck.accuracy_gate(*one_case(sink(delay=math.nan)))
    assert not gate.passed and gate.value == math.inf and gate.where == "balanced_a s0:CLK rise delay"


def test_elmore_items_take_the_elmore_delay():
    # The sink's own delay is exact, its Elmore-only delay 3 ps late
    items = netcheck.elmore_items(*one_case(sink(elmore_delay=103 * PS)), "held_out")
    assert [value for value, where in items] == [pytest.approx(0.6, rel=1e-6, abs=0)] * 2
    assert [where for value, where in items] == ["balanced_a s0:CLK rise delay", "balanced_a s0:CLK fall delay"]


def test_two_pole_items_take_the_two_pole_figures():
    # The sink's own figures are exact, its two-pole delay 3 ps late and slew 4.9 ps early
    items = netcheck.two_pole_items(*one_case(sink(two_pole_delay=103 * PS, two_pole_slew=75.1 * PS)), "held_out")
    assert [value for value, where in items] == [pytest.approx(value, rel=1e-6, abs=0) for value in
                                                 (0.6, 1.225, 0.6, 1.225)]
    assert [where for value, where in items] == ["balanced_a s0:CLK rise delay", "balanced_a s0:CLK rise slew",
                                                 "balanced_a s0:CLK fall delay", "balanced_a s0:CLK fall slew"]


def test_two_pole_is_reported_beside_and_not_gated():
    models, references, cases = one_case(sink(two_pole_delay=103 * PS))
    models["balanced_t"] = model(sink(two_pole_slew=81 * PS))
    references["balanced_t"] = reference("balanced_t")
    cases["balanced_t"] = case("balanced_t", "tuning")
    assert netcheck.accuracy_gate(models, references, cases).value == 0
    lines = netcheck.study_lines(models, references, cases)
    assert lines[2] == "two_pole_held_out_worst_ratio = 0.6  (study, not gated, at balanced_a s0:CLK rise delay)"
    assert lines[4] == "two_pole_tuning_worst_ratio = 0.25  (study, not gated, at balanced_t s0:CLK rise slew)"


# PIN SLEW

def test_pin_slew_items_by_case_and_edge():
    # 77 ps against 70 ps is 10% slow, 66.5 ps 5% fast
    models = {"balanced_a": model(fall_pin_slew=77 * PS), "balanced_b": model(pin_slew=66.5 * PS)}
    references = {name: reference(name) for name in models}
    items = netcheck.pin_slew_items(models, references, {name: case(name) for name in models})
    assert [where for value, where in items] == ["balanced_a rise pin slew", "balanced_a fall pin slew",
                                                 "balanced_b rise pin slew", "balanced_b fall pin slew"]
    assert [value for value, where in items] == [0, pytest.approx(0.1, rel=1e-6, abs=0),
                                                 pytest.approx(-0.05, rel=1e-6, abs=0),
                                                 pytest.approx(-0.05, rel=1e-6, abs=0)]


def test_pin_slew_reads_each_edge_of_the_reference():
    models, references, cases = one_case()
    references["balanced_a"]["edges"]["fall"]["pin"]["slew"] = 56 * PS
    items = netcheck.pin_slew_items(models, references, cases)
    assert items == [(0, "balanced_a rise pin slew"),
                     (pytest.approx(0.25, rel=1e-6, abs=0), "balanced_a fall pin slew")]


@pytest.mark.parametrize("slew", [0.0, -70 * PS, math.nan])
def test_pin_slew_reference_not_positive_fails(slew):
    models, references, cases = one_case(pin_slew=slew)
    with pytest.raises(CompareError, match="balanced_a rise pin slew: reference slew"):
        netcheck.pin_slew_items(models, references, cases)


def test_pin_slew_reference_garbled_fails():
    models, references, cases = one_case()
    references["balanced_a"]["edges"]["fall"]["pin"]["slew"] = "fast"
    with pytest.raises(CompareError, match="not a number"):
        netcheck.pin_slew_items(models, references, cases)


def test_pin_slew_leaves_a_refused_case_out():
    models, references, cases = with_refused()
    assert [where for value, where in netcheck.pin_slew_items(models, references, cases)] == \
        ["balanced_a rise pin slew", "balanced_a fall pin slew"]


# REFUSED CASES

def with_refused(split="held_out"):
    models, references, cases = one_case(sink(delay=101 * PS))
    models["balanced_b"] = REFUSED
    references["balanced_b"] = reference("balanced_b")
    cases["balanced_b"] = case("balanced_b", split)
    return models, references, cases


@pytest.mark.parametrize("split", ["held_out", "tuning"])
def test_refused_case_counts_against_the_loop(split):
    models, references, cases = with_refused(split)
    gate = netcheck.refused_gate(models, cases)
    assert gate.value == 1 and gate.limit == 0 and not gate.passed and gate.where == REFUSED


def test_refused_case_is_left_out_of_the_ratio():
    gate = netcheck.accuracy_gate(*with_refused())
    assert gate.value == pytest.approx(0.2, rel=1e-6, abs=0) and gate.where.startswith("balanced_a ")


def test_no_refused_case_passes():
    models, references, cases = one_case()
    gate = netcheck.refused_gate(models, cases)
    assert gate.passed and gate.where == "none of 1"


def test_every_held_out_case_refused_is_unbounded():
    models, references, cases = with_refused()
    models["balanced_a"] = REFUSED
    gate = netcheck.accuracy_gate(models, references, cases)
    assert gate.value == math.inf and not gate.passed
    assert gate.where == "the loop refused every case of the held_out set"


# LAST INTERVAL

def last_interval(input_slew=500 * PS, ceff_value=30 * FF):
    name = "last_interval_a"
    return {name: model(input_slew=input_slew, ceff_value=ceff_value)}, {name: case(name)}


def test_inside_both_last_intervals_passes():
    gate = netcheck.last_interval_gate(*last_interval(), tables())
    assert gate.passed and gate.where == "1 cases inside 200.0 to 800.0 ps and 20.00 to 50.00 fF"


@pytest.mark.parametrize("changes, miss", [
    ({"input_slew": SLEWS[-1]}, "input slew 800.0 ps"),
    ({"ceff_value": LOADS[-1]}, "Ceff 50.00 fF"),
    ({"input_slew": SLEWS[-2]}, "input slew 200.0 ps"),
    ({"ceff_value": LOADS[-2]}, "Ceff 20.00 fF"),
    ({"input_slew": 100 * PS}, "input slew 100.0 ps"),
    ({"ceff_value": 10 * FF}, "Ceff 10.00 fF"),
])
def test_on_a_grid_point_or_in_the_previous_interval_fails(changes, miss):
    gate = netcheck.last_interval_gate(*last_interval(**changes), tables())
    assert gate.value == 2 and not gate.passed
    assert gate.where == f"last_interval_a rise {miss}, last_interval_a fall {miss}"


def test_refused_last_interval_case_fails():
    gate = netcheck.last_interval_gate({"last_interval_a": REFUSED}, {"last_interval_a": case("last_interval_a")},
                                       tables())
    assert gate.value == 1 and gate.where == REFUSED


def test_no_last_interval_case_fails():
    with pytest.raises(CompareError, match="last_interval"):
        netcheck.last_interval_gate({"balanced_a": model()}, {"balanced_a": case("balanced_a")}, tables())


# GRID LOAD

def test_nearest_load_takes_the_closer_grid_point():
    assert netcheck.nearest_load(21 * FF, LOADS) == (20 * FF, pytest.approx(0.05, rel=1e-6, abs=0))
    assert netcheck.nearest_load(40 * FF, LOADS) == (50 * FF, pytest.approx(0.2, rel=1e-6, abs=0))


def grid_gate(*shares):
    names = [f"grid_load_{index}" for index in range(len(shares))]
    models = {name: model(ceff_value=20 * FF * (1 + share)) for name, share in zip(names, shares)}
    return netcheck.grid_load_gate(models, {name: case(name) for name in names}, tables())


@pytest.mark.parametrize("share", [0.004, -0.004])
def test_ceff_within_half_a_percent_of_a_grid_load_passes(share):
    gate = grid_gate(share)
    assert gate.passed and gate.value == pytest.approx(0.004, rel=1e-6, abs=0)


@pytest.mark.parametrize("share", [0.006, -0.006])
def test_ceff_past_half_a_percent_of_a_grid_load_fails(share):
    gate = grid_gate(share)
    assert not gate.passed and gate.value == pytest.approx(0.006, rel=1e-6, abs=0)


@pytest.mark.parametrize("shares, where", [((0.001, 0.003), "grid_load_1 "), ((0.003, 0.001), "grid_load_0 ")])
def test_grid_load_worst_case_in_either_order(shares, where):
    gate = grid_gate(*shares)
    assert gate.value == pytest.approx(0.003, rel=1e-6, abs=0) and gate.where.startswith(where)
    assert gate.where.endswith("grid load 20.000 fF")


def test_refused_grid_load_case_fails():
    gate = netcheck.grid_load_gate({"grid_load_a": REFUSED}, {"grid_load_a": case("grid_load_a")}, tables())
    assert gate.value == math.inf and not gate.passed


def test_no_grid_load_case_fails():
    with pytest.raises(CompareError, match="grid_load"):
        netcheck.grid_load_gate({"balanced_a": model()}, {"balanced_a": case("balanced_a")}, tables())


# SHIELDED

def shielded_gate(*shares):
    """One shielded case a pair of Ceff1 shares of the total, rise then fall."""
    names = [f"shielded_{index}" for index in range(len(shares))]
    models = {name: model(ceff_value=rise * TOTAL, fall_ceff=fall * TOTAL) for name, (rise, fall) in zip(names, shares)}
    return netcheck.shielded_gate(models, {name: case(name) for name in names})


def test_shielded_below_the_share_passes():
    gate = shielded_gate((0.399, 0.399))
    assert gate.passed and gate.value == 0 and gate.limit == 0
    assert gate.where == "1 cases below 0.4 of the total on an edge"


def test_shielded_just_past_the_share_fails():
    gate = shielded_gate((0.401, 0.401))
    assert gate.value == 1 and not gate.passed
    assert gate.where == "shielded_0 Ceff1 0.401 (rise) and 0.401 (fall) of the total"


@pytest.mark.parametrize("shares", [(0.399, 0.7), (0.7, 0.399)])
def test_shielded_on_one_edge_is_enough(shares):
    assert shielded_gate(shares).passed


@pytest.mark.parametrize("shares", [(0.401, 0.7), (0.7, 0.401)])
def test_shielded_past_the_share_on_both_edges_fails(shares):
    gate = shielded_gate(shares)
    assert gate.value == 1 and f"{shares[0]:.3f} (rise) and {shares[1]:.3f} (fall)" in gate.where


def test_shielded_misses_are_counted():
    gate = shielded_gate((0.5, 0.5), (0.2, 0.6), (0.45, 0.41))
    assert gate.value == 2
    assert gate.where.startswith("shielded_0 Ceff1 ") and ", shielded_2 Ceff1 0.450 (rise) and 0.410" in gate.where


def test_refused_shielded_case_is_a_miss():
    gate = netcheck.shielded_gate({"shielded_a": REFUSED, "shielded_b": model(ceff_value=0.2 * TOTAL)},
                                  {"shielded_a": case("shielded_a"), "shielded_b": case("shielded_b")})
    assert gate.value == 1 and not gate.passed and gate.where == REFUSED


def test_no_shielded_case_fails():
    with pytest.raises(CompareError, match="shielded"):
        netcheck.shielded_gate({"balanced_a": model()}, {"balanced_a": case("balanced_a")})


def test_shielded_case_without_a_model_fails():
    with pytest.raises(CompareError, match="case shielded_a: no model result"):
        netcheck.shielded_gate({}, {"shielded_a": case("shielded_a")})


# PLAN AND COUNT GATES

RESISTOR = Path(__file__).parent / "cases" / "trees" / "resistor_a.spef"
HEADER = invented_header(cells={SINK_CELL: CellReference(SINK_CELL, 26.3, {
    "CLK": PinReference("CLK", "input", 0.00175, 0.0018, 0.0017)})})
PLANNED = {"resistor_a": Case("resistor_a", RESISTOR, RESISTOR.with_suffix(".v"), "tuning"),
           "last_interval_a": Case("last_interval_a", RESISTOR, RESISTOR.with_suffix(".v"), "held_out")}

# resistor_a at the 50 ps reference slew: 20 ps start, the 62.5 ps edge, four times 30 + 20 ps, and
# twelve Elmore delays of 80 ohm by 1.8 fF. last_interval_a at 105 ps, the midpoint of 10 and 200 ps,
# whose edge is 131.25 ps.
CASE_NS = {"resistor_a": 0.284228, "last_interval_a": 0.352978}
PLAN = Counts(2, 2, 0.637206)


def flat_tables() -> ceff.DriverTables:
    """Delay 30 ps, rise slew 10 ps and fall slew 20 ps at every point."""
    def flat(value):
        return Table([10 * PS, 200 * PS], [1 * FF, 100 * FF], [[value, value], [value, value]])

    return ceff.DriverTables(kit.DRIVER, {"rise": flat(30 * PS), "fall": flat(30 * PS)},
                             {"rise": flat(10 * PS), "fall": flat(20 * PS)})


def case_entries() -> list[dict]:
    return [{"deck": f"reference_tt_{name}", "case": name, "tran_runs": 1, "simulated_ns": value}
            for name, value in CASE_NS.items()]


def run(runs: list[dict] | None = None, **changes) -> dict:
    runs = case_entries() if runs is None else runs
    summary = {"cases": list(PLANNED), **ngspice.totals(runs), "model_loads": len(runs), "runs": runs}
    summary.update(changes)
    return summary


def gate_values(summary: dict) -> list[float]:
    return [gate.value for gate in netcheck.count_gates(summary, PLANNED, PLAN)]


def test_plan_is_one_tran_per_case_to_its_stop():
    planned = netcheck.planned_counts(PLANNED, HEADER, flat_tables(), corners.corner("tt"))
    assert (planned.processes, planned.tran_runs) == (2, 2)
    assert planned.simulated_ns == pytest.approx(0.284228 + 0.352978, rel=1e-9, abs=0)


def test_counts_at_the_plan_pass():
    gates = netcheck.count_gates(run(), PLANNED, PLAN)
    assert [gate.name for gate in gates] == ["reference_processes_over_plan", "reference_tran_runs_over_plan",
                                             "reference_simulated_ns_over_plan"]
    assert [gate.value for gate in gates] == [0, 0, 0] and all(gate.passed for gate in gates)
    assert gates[0].where == "2 processes for 2 planned"


def test_one_deck_past_the_plan_fails():
    # resistor_a run twice, its 284.228 ps over the plan shown in whole picoseconds
    runs = case_entries()
    assert gate_values(run(runs + runs[:1])) == [1, 1, pytest.approx(0.284, rel=1e-9, abs=0)]


def test_one_tran_past_the_plan_fails_alone():
    runs = case_entries()
    runs[1]["tran_runs"] = 2
    assert gate_values(run(runs)) == [0, 1, 0]


def test_one_picosecond_past_the_plan_fails_alone():
    runs = case_entries()
    runs[1]["simulated_ns"] += 0.001
    gates = netcheck.count_gates(run(runs), PLANNED, PLAN)
    assert [gate.value for gate in gates] == [0, 0, pytest.approx(0.001, rel=1e-9, abs=0)]
    assert [gate.passed for gate in gates] == [True, True, False]


def test_one_deck_short_of_the_plan_fails():
    with pytest.raises(CompareError, match="1 runs for 2 planned"):
        netcheck.count_gates(run(case_entries()[:1]), PLANNED, PLAN)


@pytest.mark.parametrize("cases", [["resistor_a", "last_interval_b"], None])
def test_summary_of_other_cases_fails(cases):
    with pytest.raises(CompareError, match="cases"):
        netcheck.count_gates(run(cases=cases), PLANNED, PLAN)


@pytest.mark.parametrize("key, value", [("processes", 3), ("tran_runs", 3), ("simulated_ns", 0.636),
                                        ("processes", "2"), ("tran_runs", None)])
def test_summary_that_disagrees_with_its_runs_fails(key, value):
    with pytest.raises(CompareError, match=key):
        netcheck.count_gates(run(**{key: value}), PLANNED, PLAN)


@pytest.mark.parametrize("model_loads", [1, True, None])
def test_model_loads_not_one_per_deck_fails(model_loads):
    with pytest.raises(CompareError, match="model_loads"):
        netcheck.count_gates(run(model_loads=model_loads), PLANNED, PLAN)


@pytest.mark.parametrize("key", ["tran_runs", "simulated_ns"])
@pytest.mark.parametrize("value", ["missing", "1", None, float("nan")])
def test_missing_or_garbled_count_fails(key, value):
    summary = run()
    if value == "missing":
        del summary["runs"][0][key]
    else:
        summary["runs"][0][key] = value
    with pytest.raises(CompareError, match="reference_tt_resistor_a"):
        netcheck.count_gates(summary, PLANNED, PLAN)


@pytest.mark.parametrize("key", ["processes", "tran_runs", "simulated_ns"])
def test_missing_total_fails(key):
    summary = run()
    del summary[key]
    with pytest.raises(CompareError, match=key):
        netcheck.count_gates(summary, PLANNED, PLAN)


def test_runs_not_a_list_fails():
    summary = run()
    summary["runs"] = "d0"
    with pytest.raises(CompareError, match="runs"):
        netcheck.count_gates(summary, PLANNED, PLAN)


# REPORT

def report_inputs():
    models = {"grid_load_a": model(ceff_value=20 * FF),
              "last_interval_a": model(sink(delay=102 * PS, two_pole_delay=104 * PS), input_slew=500 * PS),
              "shielded_a": model(ceff_value=12 * FF, fall_pin_slew=63 * PS)}
    references = {"grid_load_a": reference("grid_load_a"),
                  "last_interval_a": reference("last_interval_a", input_slew=500 * PS),
                  "shielded_a": reference("shielded_a")}
    cases = {"grid_load_a": case("grid_load_a", "tuning"), "last_interval_a": case("last_interval_a"),
             "shielded_a": case("shielded_a")}
    return models, references, cases


LOOP = {"command": "polar loop --corner tt -j 2", "started": "loop start", "wall_seconds": 3.04, "workers": 2}


def report_text(models, references, cases) -> str:
    runs = [{"deck": f"tt_{name}", "tran_runs": 1, "simulated_ns": 0.25} for name in cases]
    summary = {"command": "polar reference --corner tt -j 2", "started": "start", "wall_seconds": 12.0,
               "workers": 2, **ngspice.totals(runs), "model_loads": len(runs), "cases": list(cases), "runs": runs}
    return netcheck.report(models, references, summary, cases, tables(), "tt", "polar report --corner tt", LOOP)


def test_family_rows_one_per_family_and_set():
    # last_interval_a is 0.4 off on both delays, 0.8 on its two-pole delays and exact on both
    # slews. shielded_a's fall pin slew is 10% fast.
    rows = netcheck.family_rows(*report_inputs())
    assert rows == [
        "| grid_load | tuning | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | +0.0% | grid_load_a s0:CLK rise delay |",
        "| last_interval | held_out | 0.40 | 0.20 | 0.40 | 0.40 | 0.80 | +0.0% | last_interval_a s0:CLK rise delay |",
        "| shielded | held_out | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | -10.0% | shielded_a s0:CLK rise delay |"]


def test_family_rows_take_the_pin_slew_error_of_greatest_size():
    # 5% one way on one edge and 10% the other way on the other, the 10% shown with its sign
    models, references, cases = report_inputs()
    for rise, fall, shown in ((73.5 * PS, 63 * PS, "-10.0%"), (63 * PS, 73.5 * PS, "-10.0%"),
                              (77 * PS, 66.5 * PS, "+10.0%")):
        models["shielded_a"] = model(ceff_value=12 * FF, pin_slew=rise, fall_pin_slew=fall)
        assert netcheck.family_rows(models, references, cases)[2].split(" | ")[7] == shown


def test_report_holds_the_gates_each_case_and_the_run():
    text = report_text(*report_inputs())
    assert text.startswith("# Clock nets at tt\n")
    assert "| per_sink_held_out_worst_ratio | 0.400 | 1 | last_interval_a s0:CLK rise delay |" in text
    assert "| shielded_cases_outside | 0 | 0 | 1 cases below 0.4 of the total on an edge |" in text
    assert "| two_pole_held_out_worst_ratio | 0.8 | not gated | study, not gated, at last_interval_a s0:CLK rise " \
           "delay |" in text
    assert "### grid_load_a" in text and "### last_interval_a" in text and "### shielded_a" in text
    assert "`polar reference --corner tt -j 2`" in text and "`polar report --corner tt`" in text
    assert "`polar loop --corner tt -j 2`, started loop start, which took 3.0 s on 2 workers" in text
    assert "Rd factors" not in text and "calibrate" not in text
    assert ("3 ngspice processes, one deck per case with both edges, running 3 trans over 0.750 ns of "
            "simulated time.") in text


def test_report_families_and_nets_carry_the_new_columns():
    text = report_text(*report_inputs())
    assert ("| Family | Set | Worst ratio | Median ratio | Elmore-only worst | Elmore-only median "
            "| Two-pole worst | Pin slew error, worst | Worst at |") in text
    assert ("| Case | Set | Input slew | Edge | Total C (fF) | Ceff1 (fF) | Ceff2 (fF) | Rd (ohm) | Tail (ohm) "
            "| Load | Pin delay, ours / deck | Pin slew, ours / deck | Flags |") in text
    assert "| shielded_a | held_out | 50.0 | fall | 40.00 | 12.00 | 36.00 | 300 | 450 | pi | 60.0 / 60.0 " \
           "| 63.0 / 70.0 | none |" in text


@pytest.mark.parametrize("name", ["balanced_b", "shielded_b"])
def test_report_with_a_refused_case_names_it(name):
    models, references, cases = report_inputs()
    models[name], references[name], cases[name] = REFUSED, reference(name), case(name)
    text = report_text(models, references, cases)
    assert f"| cases_refused_by_the_loop | 1 | 0 | {REFUSED} |" in text
