import numpy as np
import pytest

from polar import ngspice
from polar.cbcm import (BRANCHES, FILTER_POINTS, CellStates, Edge, Instance, LeakagePlan, MethodError,
                        Setup, State, Sweep, bound, capacitance_curve, error_ratio, leakage_margins,
                        leakage_plan, leakage_window, pin_capacitance, pwl_source, summarise,
                        sweep_deck, sweep_figures)
from polar.netlist import Subcircuit

FEMTO = 1e-15
EDGE = Edge(np.array([0.0, 0.5, 1.0]), np.array([0.0, 41.65e-12, 83.3e-12]))


# BOUND

@pytest.mark.parametrize("reference, offset, outside", [
    (0.5 * FEMTO, 0.0501 * FEMTO, True),
    (0.5 * FEMTO, -0.0499 * FEMTO, False),
    (2.0 * FEMTO, -0.1002 * FEMTO, True),
    (2.0 * FEMTO, 0.0998 * FEMTO, False),
])
def test_error_ratio_at_bound(reference, offset, outside):
    ratio = error_ratio(reference + offset, reference)
    assert ratio == pytest.approx(abs(offset) / max(0.05 * FEMTO, 0.05 * reference), rel=1e-6, abs=0)
    assert (ratio > 1) == outside


def test_bound_knee():
    assert bound(0.99 * FEMTO) == pytest.approx(0.05 * FEMTO, rel=1e-6, abs=0)
    assert bound(1.01 * FEMTO) == pytest.approx(0.0505 * FEMTO, rel=1e-6, abs=0)


# SUMMARY OVER STATES

def figures(rise: float, fall: float) -> dict:
    return {"rise_edge": {"capacitance": rise}, "fall_edge": {"capacitance": fall}}


@pytest.mark.parametrize("order", [1, -1])
def test_summarise_takes_greatest_and_range(order):
    states = dict([("d0", figures(1.2, 1.5)), ("d1", figures(1.4, 1.1))][::order])
    summary = summarise(states)
    assert (summary.rise, summary.rise_state, summary.rise_range) == (1.4, "d1", (1.2, 1.4))
    assert (summary.fall, summary.fall_state, summary.fall_range) == (1.5, "d0", (1.1, 1.5))


def test_summarise_refuses_no_state():
    with pytest.raises(MethodError):
        summarise({})


# LEAKAGE PLAN

def leakage_case(high_over_low: float) -> dict:
    low = 83.3e-12 / bound(2 * FEMTO)
    full_charge = 1.8 * 83.3e-12 / (0.01 * low * high_over_low)
    return dict(full_charge=full_charge, capacitance=2 * FEMTO, vdd=1.8, edge_window=83.3e-12,
                edge=83.3e-12)


@pytest.mark.parametrize("high_over_low", [0.999999, 0.5])
def test_leakage_plan_refuses_empty_window(high_over_low):
    low, high = leakage_window(**leakage_case(high_over_low))
    assert high < low
    with pytest.raises(MethodError, match="fall_edge: no leakage resistor"):
        leakage_plan("fall_edge", **leakage_case(high_over_low))


@pytest.mark.parametrize("high_over_low", [1.000001, 5.0])
@pytest.mark.parametrize("branch, rail", [("fall_edge", "vpwr"), ("fall_settled", "vpwr"),
                                          ("rise_edge", "vgnd")])
def test_leakage_plan_inside_window(branch, rail, high_over_low):
    plan = leakage_plan(branch, **leakage_case(high_over_low))
    assert plan.low <= plan.resistance <= plan.high
    assert plan.rail == rail


@pytest.mark.parametrize("factor, inside", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
@pytest.mark.parametrize("branch", ["fall_edge", "rise_edge"])
def test_leakage_margins_at_shift_tolerance(branch, factor, inside):
    plan = LeakagePlan(branch, "vpwr", 1e6, 5e5, 2e6)
    predicted = 1.8 * 83.3e-12 / 1e6

    # The other end of the sweep moves by a different amount, so reading the wrong level fails
    clean_charge = np.array([0.2, 1.9, 3.6]) * FEMTO
    shift = np.array([factor, 3.0, 5.0]) * predicted
    if branch.startswith("rise"):
        shift = shift[::-1]
    clean = {branch: {"charge": clean_charge.tolist(), "capacitance": 2.0 * FEMTO}}
    leaky = {branch: {"charge": (clean_charge + shift).tolist(), "capacitance": 2.09 * FEMTO}}

    margins = leakage_margins(plan, clean, leaky, 1.8, 83.3e-12)
    assert margins["predicted_shift"] == pytest.approx(predicted, rel=1e-6, abs=0)
    assert margins["measured_shift"] == pytest.approx(factor * predicted, rel=1e-6, abs=0)
    assert (margins["shift_ratio"] <= 1) == inside
    assert margins["capacitance_ratio"] == pytest.approx(0.9, rel=1e-6, abs=0)


# CURVE AND PIN FIGURE

def test_capacitance_curve_needs_filter_length():
    with pytest.raises(MethodError, match="50 levels"):
        capacitance_curve(np.zeros(FILTER_POINTS - 1))
    assert len(capacitance_curve(np.zeros(FILTER_POINTS))) == FILTER_POINTS


def test_pin_capacitance_of_quadratic_charge():
    levels = Sweep(1.8, EDGE, 1e-9).levels
    charge = 1.5 * FEMTO * levels + 0.2 * FEMTO * levels ** 2

    # (Q(VDD) - Q(0)) / VDD of the quadratic
    expected = 1.5 * FEMTO + 0.2 * FEMTO * 1.8
    assert pin_capacitance(levels, capacitance_curve(charge)) == pytest.approx(expected, rel=1e-9, abs=0)
    assert pin_capacitance(levels, capacitance_curve(charge[-1] - charge, -1)) == pytest.approx(
        expected, rel=1e-9, abs=0)


# SWEEP TIMING

def test_sweep_levels():
    assert len(Sweep(1.8, EDGE, 1e-9).levels) == 361
    assert len(Sweep(1.6, EDGE, 1e-9).levels) == 321
    assert Sweep(1.8, EDGE, 1e-9).levels[-1] == pytest.approx(1.8, rel=1e-6, abs=0)


@pytest.mark.parametrize("vdd", [1.8025, 1.8 + 1e-6])
def test_sweep_levels_refuses_partial_step(vdd):
    with pytest.raises(MethodError, match="not a whole number of 5 mV steps"):
        Sweep(vdd, EDGE, 1e-9).levels


@pytest.mark.parametrize("times", [(0.0, 1e-9, 1e-9), (0.0, 2e-9, 1e-9)])
def test_pwl_source_refuses_times_not_increasing(times):
    with pytest.raises(MethodError, match="source Vsweep"):
        pwl_source("Vsweep", "sweep", [(time, 0.0) for time in times])


@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_sweep_points_increase(vdd):
    times = np.array([time for time, _ in Sweep(vdd, EDGE, 1e-9).points()])
    assert np.all(np.diff(times) > 0)


# HAND CALCULATION IN NGSPICE

LEAK = 1.5e-6


def capacitor(name: str, folder, *extra: str) -> Subcircuit:
    path = folder / f"{name}.spice"
    subcircuit = Subcircuit(name, ["A", "VGND", "VNB", "VPB", "VPWR"], ["C0 A VGND 2f", *extra], path)
    path.write_text(subcircuit.text())
    return subcircuit


@pytest.fixture(scope="module")
def capacitor_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cbcm_capacitor")
    sweep = Sweep(1.8, EDGE, 1e-9)
    state = State("free", {}, {}, {})
    states = CellStates("cap2f", [], {"A": [state]})
    instance = Instance("a", "A", state)

    # The leaky copy draws a constant current from the pin to ground
    cells = {"clean": capacitor("cap2f", folder),
             "leaky": capacitor("cap2f_leaky", folder, f"I0 A VGND dc {LEAK:g}")}
    decks = []
    for label, subcircuit in cells.items():
        setup = Setup("tt_025C_1v80", "plain", "", subcircuit.path, 1.8, sweep)
        decks.append(sweep_deck(f"cbcm_{label}", subcircuit.name, setup, subcircuit, states.outputs,
                                [instance]))
    results = ngspice.run_all(decks, workers=2, root=folder)
    return sweep, {label: sweep_figures(result, instance, sweep.levels)
                   for label, result in zip(cells, results)}


@pytest.mark.parametrize("branch", BRANCHES)
def test_capacitor_curve_is_two_femtofarads(capacitor_runs, branch):
    _, runs = capacitor_runs
    ratios = [error_ratio(value, 2 * FEMTO) for value in runs["clean"][branch]["curve"]]
    assert max(ratios) <= 1


@pytest.mark.parametrize("branch", BRANCHES)
def test_constant_leakage_keeps_curve(capacitor_runs, branch):
    _, runs = capacitor_runs
    pairs = zip(runs["leaky"][branch]["curve"], runs["clean"][branch]["curve"])
    assert max(error_ratio(leaky, clean) for leaky, clean in pairs) <= 1


def test_constant_leakage_shifts_raw_charge(capacitor_runs):
    sweep, runs = capacitor_runs
    shift = runs["leaky"]["fall_edge"]["charge"][0] - runs["clean"]["fall_edge"]["charge"][0]

    # Current leaving the pin lowers the discharge charge by I t_D
    expected = -LEAK * sweep.edge_window
    assert abs(expected) / (2 * FEMTO * 1.8) == pytest.approx(0.035, abs=0.005)
    assert shift == pytest.approx(expected, rel=0.02, abs=0)
