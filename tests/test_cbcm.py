import numpy as np
import pytest

from polar.run import ngspice
from polar.run.netlist import Subcircuit
from polar.receiver.cbcm import (BRANCHES, EDGE_BRANCHES, FILTER_POINTS, CellStates, Edge, Instance, LeakagePlan,
                                 MethodError, Setup, State, Sweep, bound, capacitance_curve, direct_figures,
                                 error_ratio, leak_shifts, leakage_margins, leakage_plan, leakage_window,
                                 pin_capacitance, pwl_source, summarise, sweep_deck, sweep_figures, sweep_windows)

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


# LEAKAGE PREDICTION

SWEEP = Sweep(1.8, EDGE, 1e-9)


@pytest.mark.parametrize("branch, at_zero, at_vdd", [
    ("fall_edge", 1.8 * 83.3e-12, 1.8 * 41.65e-12),
    ("rise_edge", 1.8 * 41.65e-12, 1.8 * 83.3e-12),
])
def test_leak_shifts_by_hand_at_zero_and_vdd(branch, at_zero, at_vdd):
    shifts = leak_shifts(branch, SWEEP)
    assert len(shifts) == 361
    assert shifts[0] == pytest.approx(at_zero, rel=1e-9, abs=0)
    assert shifts[-1] == pytest.approx(at_vdd, rel=1e-9, abs=0)


def test_leak_shifts_mid_level_by_hand():
    # At 0.9 V the linear edge gives VDD t_D - V^2 t_edge / 2 VDD on the fall branch, its mirror on the rise
    middle = (1.8 - 0.81 / 3.6) * 83.3e-12
    assert leak_shifts("fall_edge", SWEEP)[180] == pytest.approx(middle, rel=1e-9, abs=0)
    assert leak_shifts("rise_edge", SWEEP)[180] == pytest.approx(middle, rel=1e-9, abs=0)


def test_leak_shifts_refuse_settled_branch():
    with pytest.raises(MethodError, match="fall_settled"):
        leak_shifts("fall_settled", SWEEP)


# LEAKAGE PLAN

SMALLEST = 1.8 * 41.65e-12


def leakage_case(high_over_low: float) -> dict:
    low = 83.3e-12 / bound(2 * FEMTO)
    full_charge = SMALLEST / (0.01 * low * high_over_low)
    return dict(full_charge=full_charge, capacitance=2 * FEMTO)


@pytest.mark.parametrize("high_over_low", [0.999999, 0.5])
def test_leakage_plan_refuses_empty_window(high_over_low):
    low, high = leakage_window(**leakage_case(high_over_low), edge=83.3e-12, smallest_shift=SMALLEST)
    assert high < low
    with pytest.raises(MethodError, match="fall_edge: no leakage resistor"):
        leakage_plan("fall_edge", **leakage_case(high_over_low), sweep=SWEEP)


@pytest.mark.parametrize("high_over_low", [1.000001, 5.0])
@pytest.mark.parametrize("branch, rail", [("fall_edge", "vpwr"), ("rise_edge", "vgnd")])
def test_leakage_plan_inside_window(branch, rail, high_over_low):
    plan = leakage_plan(branch, **leakage_case(high_over_low), sweep=SWEEP)
    assert plan.low <= plan.resistance <= plan.high
    assert plan.high == pytest.approx(SMALLEST / (0.01 * leakage_case(high_over_low)["full_charge"]), rel=1e-9,
                                      abs=0)
    assert plan.rail == rail


def leaky_charges(branch: str, errors: dict[int, float]) -> tuple[dict, dict]:
    plan = LeakagePlan(branch, "vpwr", 1e6, 5e5, 2e6)
    clean_charge = np.linspace(0.2, 3.6, 361) * FEMTO
    shift = leak_shifts(branch, SWEEP) / plan.resistance
    for index, factor in errors.items():
        shift[index] *= factor
    clean = {branch: {"charge": clean_charge.tolist(), "capacitance": 2.0 * FEMTO}}
    leaky = {branch: {"charge": (clean_charge + shift).tolist(), "capacitance": 2.09 * FEMTO}}
    return leakage_margins(plan, clean, leaky, SWEEP), shift


@pytest.mark.parametrize("factor, inside", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
@pytest.mark.parametrize("branch", ["fall_edge", "rise_edge"])
@pytest.mark.parametrize("index", [0, 180, 360])
def test_leakage_margins_at_shift_tolerance_at_every_level(branch, factor, inside, index):
    margins, shift = leaky_charges(branch, {index: factor})
    assert margins["measured_shift"][index] == pytest.approx(shift[index], rel=1e-6, abs=0)
    assert margins["worst_index"] == index
    assert margins["worst_level"] == pytest.approx(0.005 * index, rel=1e-9, abs=1e-12)
    assert (margins["shift_ratio"] <= 1) == inside
    assert margins["capacitance_ratio"] == pytest.approx(0.9, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_leakage_margins_take_the_worst_level(order):
    first, second = (40, 300)[::order]
    margins, _ = leaky_charges("fall_edge", {first: 1.05, second: 0.93})
    assert margins["worst_index"] == second
    assert margins["shift_error"] == pytest.approx(0.07, rel=1e-6, abs=0)


def test_leakage_margins_refuse_charges_of_other_length():
    plan = LeakagePlan("fall_edge", "vpwr", 1e6, 5e5, 2e6)
    clean = {"fall_edge": {"charge": [0.0] * 360, "capacitance": 2 * FEMTO}}
    with pytest.raises(MethodError, match="360 and 360 levels, the sweep has 361"):
        leakage_margins(plan, clean, clean, SWEEP)


# DIRECT FIGURES

class Scalars:
    def __init__(self, **values):
        self.scalars = {f"q_{name}_x": value for name, value in values.items()}


def test_direct_figures_by_hand_with_charge_at_the_rise_start():
    # Integrator volts, each 1 fC on the 1 fF integrator
    result = Scalars(rise_start=0.7, rise_edge=4.3, fall_start=4.9, fall_edge=1.3, fall_settled=0.4)
    figures = direct_figures(result, Instance("x", "A", State("free", {}, {}, {})), 1.8)
    assert figures["rise_edge"] == pytest.approx(3.6 * FEMTO / 1.8, rel=1e-12, abs=0)
    assert figures["fall_edge"] == pytest.approx(3.6 * FEMTO / 1.8, rel=1e-12, abs=0)
    assert figures["fall_settled"] == pytest.approx(4.5 * FEMTO / 1.8, rel=1e-12, abs=0)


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


@pytest.mark.parametrize("settled", [True, False])
@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_sweep_points_increase(vdd, settled):
    times = np.array([time for time, _ in Sweep(vdd, EDGE, 1e-9, settled=settled).points()])
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("settled, period, branches", [
    (True, 1e-9 + 100e-12 + 5e-9 + 83.3e-12 + 20e-12 + 100e-12 + 5e-9, BRANCHES),
    (False, 83.3e-12 + 20e-12 + 100e-12 + 5e-9 + 83.3e-12 + 20e-12 + 100e-12 + 5e-9, EDGE_BRANCHES),
])
def test_sweep_timing_by_hand(settled, period, branches):
    sweep = Sweep(1.8, EDGE, 1e-9, settled=settled)
    assert sweep.period == pytest.approx(period, rel=1e-12, abs=0)
    assert sweep.stop == pytest.approx(5e-9 + 361 * period, rel=1e-12, abs=0)
    assert sweep.branches == branches
    assert ("fall_settled" in sweep_windows(sweep)) == settled


def test_edge_only_sweep_returns_after_the_edge_window():
    sweep = Sweep(1.8, EDGE, 1e-9, settled=False)
    points = sweep.points()
    fall = sweep.fall_start(2)
    after = [(time - fall, value) for time, value in points if fall < time <= fall + sweep.rise_offset]
    # From 0.01 V the linear edge reaches 0 after 0.01 / 1.8 of its 83.3 ps
    expected = [(0.01 / 1.8 * 83.3e-12, 0.0), (103.3e-12, 0.0), (203.3e-12, 0.01), (5.2033e-9, 0.01)]
    assert len(after) == 4
    for (time, value), (hand_time, hand_value) in zip(after[-4:], expected):
        assert time == pytest.approx(hand_time, rel=1e-9, abs=0)
        assert value == pytest.approx(hand_value, rel=1e-9, abs=1e-15)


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


RESISTANCE = 1e6


@pytest.fixture(scope="module")
def resistor_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cbcm_resistor")
    sweep = Sweep(1.8, EDGE, 1e-9, settled=False)
    state = State("free", {}, {}, {})
    subcircuit = capacitor("cap2f", folder)
    setup = Setup("tt_025C_1v80", "plain", "", subcircuit.path, 1.8, sweep)

    # Clean copies and leaky ones, with the resistor to each branch's rail
    instances = {"clean": Instance("clean", "A", state)}
    for branch in EDGE_BRANCHES:
        rail = "vpwr" if branch.startswith("fall") else "vgnd"
        instances[branch] = Instance(branch.split("_")[0], "A", state, rail, RESISTANCE)
    deck = sweep_deck("cbcm_resistor", subcircuit.name, setup, subcircuit, [], list(instances.values()))
    result = ngspice.run(deck, folder)
    return sweep, {name: sweep_figures(result, instance, sweep.levels, sweep.branches)
                   for name, instance in instances.items()}


@pytest.mark.parametrize("branch", EDGE_BRANCHES)
def test_edge_only_sweep_of_a_capacitor(resistor_runs, branch):
    _, runs = resistor_runs
    assert set(runs["clean"]) == set(EDGE_BRANCHES)
    assert error_ratio(runs["clean"][branch]["capacitance"], 2 * FEMTO) <= 0.1


@pytest.mark.parametrize("branch", EDGE_BRANCHES)
def test_resistor_leak_shift_at_every_level_against_ngspice(resistor_runs, branch):
    sweep, runs = resistor_runs
    plan = LeakagePlan(branch, "", RESISTANCE, 0.0, 0.0)
    margins = leakage_margins(plan, runs["clean"], runs[branch], sweep)

    # 75 aC at the short end. The leak runs the integrator to about 3400 V over the sweep, and its
    # seven printed digits resolve 1 aC there, so 3% holds where a missing V^2 term would miss by half.
    assert min(margins["predicted_shift"]) == pytest.approx(1.8 * 41.65e-12 / RESISTANCE, rel=1e-9, abs=0)
    assert margins["shift_error"] <= 0.03
