import re

import numpy as np
import pytest
from scipy.signal import savgol_filter

from polar.run import ngspice
from polar.run.netlist import Subcircuit
from polar.receiver.ac import (ACError, FREQUENCY_SHARE, LEVEL_OFFSET, STATE_TOLERANCE, WINDOW_HALF, ac_curves,
                               ac_deck, choose_levels, compare, kernel_mean, kernel_weights, run_ac)
from polar.receiver.cbcm import CellStates, Edge, Instance, Setup, State, Sweep

FEMTO = 1e-15
STEP = 0.005
VDD = 1.8
LEVELS = np.arange(361) * STEP
MIDPOINTS = LEVELS[:-1] + STEP / 2
EDGE = Edge(np.array([0.0, 0.5, 1.0]), np.array([0.0, 41.65e-12, 83.3e-12]))


# KERNEL

def slopes(charge: np.ndarray) -> np.ndarray:
    return np.diff(charge) / STEP


@pytest.mark.parametrize("charge", [
    2 * FEMTO * LEVELS + 0.7 * FEMTO * LEVELS ** 2 - 0.4 * FEMTO * LEVELS ** 3,
    0.3 * FEMTO * LEVELS + 0.02 * FEMTO * np.tanh((LEVELS - 0.8123) / 0.004),
], ids=["cubic", "sharp_peak"])
def test_kernel_matches_savgol(charge):
    filtered = savgol_filter(charge, 2 * WINDOW_HALF + 1, 2, deriv=1, delta=STEP, mode="interp")
    interior = range(WINDOW_HALF, len(LEVELS) - WINDOW_HALF)
    ours = np.array([kernel_mean(slopes(charge), index) for index in interior])
    assert np.max(np.abs(ours - filtered[WINDOW_HALF:-WINDOW_HALF])) < 1e-9 * np.max(np.abs(filtered))


def test_kernel_weights_sum_to_one_and_mirror():
    weights = kernel_weights(51)
    assert len(weights) == 50
    assert weights.sum() == pytest.approx(1, abs=1e-12)
    assert np.allclose(weights, weights[::-1], rtol=0, atol=1e-15)


@pytest.mark.parametrize("points", [50, 1])
def test_kernel_weights_refuse_window_without_centre(points):
    with pytest.raises(ACError, match="no centre"):
        kernel_weights(points)


def test_kernel_of_constant_capacitance():
    assert kernel_mean(np.full(360, 2.5 * FEMTO), 100) == pytest.approx(2.5 * FEMTO, rel=1e-12, abs=0)


def test_kernel_of_linear_capacitance_is_its_value_at_the_level():
    capacitance = (1.0 + 2.0 * MIDPOINTS) * FEMTO
    for index in (WINDOW_HALF, 180, 335):
        assert kernel_mean(capacitance, index) == pytest.approx((1.0 + 2.0 * LEVELS[index]) * FEMTO,
                                                                rel=1e-12, abs=0)


@pytest.mark.parametrize("index", [WINDOW_HALF - 1, 360 - WINDOW_HALF + 1])
def test_kernel_refuses_level_without_full_window(index):
    with pytest.raises(ACError, match="no full kernel"):
        kernel_mean(np.ones(360), index)


# LEVEL CHOICE

def bumps(*peaks: tuple[float, float]) -> np.ndarray:
    curve = np.full(len(LEVELS), 1.5 * FEMTO)
    for level, height in peaks:
        curve += height * FEMTO * np.exp(-((LEVELS - level) / 0.03) ** 2)
    return curve


CLEAR = [""] * 360


def index_of(level: float) -> int:
    return int(round(level / STEP))


@pytest.mark.parametrize("peaks, threshold", [
    (((0.6, 3.0), (1.1, 5.0)), 1.1),
    (((0.6, 5.0), (1.1, 3.0)), 0.6),
])
def test_threshold_is_the_greatest_peak(peaks, threshold):
    rows = choose_levels(LEVELS, bumps(*peaks), CLEAR)
    offset = round(LEVEL_OFFSET / STEP)
    assert [row["role"] for row in rows] == ["below", "at", "above"]
    assert [row["index"] for row in rows] == [index_of(threshold) - offset, index_of(threshold),
                                              index_of(threshold) + offset]
    assert rows[1]["threshold"] == pytest.approx(threshold, rel=1e-6, abs=0)
    assert not any(row["moved"] or row["clamped"] for row in rows)


@pytest.mark.parametrize("fault_offset, moved_to", [(10, -15), (-10, 16)])
def test_fault_in_kernel_moves_to_nearest_clear_level(fault_offset, moved_to):
    at = index_of(0.9)
    faults = list(CLEAR)
    faults[at + fault_offset] = "bistable"
    rows = choose_levels(LEVELS, bumps((0.9, 4.0)), faults)
    row = rows[1]
    assert row["moved"] and row["index"] == at + moved_to
    assert row["target"] == pytest.approx(0.9, rel=1e-6, abs=0)
    assert "bistable" in row["reason"]
    assert f"{MIDPOINTS[at + fault_offset]:.4f}" in row["reason"]
    assert not rows[0]["moved"] and not rows[2]["moved"]


@pytest.mark.parametrize("fault_offset, moved", [(WINDOW_HALF - 1, True), (WINDOW_HALF, False),
                                                 (-WINDOW_HALF, True), (-WINDOW_HALF - 1, False)])
def test_kernel_edge(fault_offset, moved):
    at = index_of(0.9)
    faults = list(CLEAR)
    faults[at + fault_offset] = "state not held"
    assert choose_levels(LEVELS, bumps((0.9, 4.0)), faults)[1]["moved"] == moved


@pytest.mark.parametrize("threshold, clamped", [(0.2, {"below": WINDOW_HALF}),
                                                (0.1, {"below": WINDOW_HALF, "at": WINDOW_HALF}),
                                                (1.6, {"above": 360 - WINDOW_HALF}),
                                                (1.7, {"at": 360 - WINDOW_HALF, "above": 360 - WINDOW_HALF})])
def test_levels_clamped_to_full_kernel(threshold, clamped):
    rows = choose_levels(LEVELS, bumps((threshold, 4.0)), CLEAR)
    for row in rows:
        assert row["clamped"] == (row["role"] in clamped)
        if row["role"] in clamped:
            assert row["index"] == clamped[row["role"]]
        assert not row["moved"]


def test_no_clear_level_names_the_curve():
    faults = ["bistable" if index % 45 == 0 else "" for index in range(360)]
    with pytest.raises(ACError, match="D state q1: no level has a kernel clear"):
        choose_levels(LEVELS, bumps((0.9, 4.0)), faults, "D state q1")


def test_choose_levels_refuses_mismatched_lengths():
    with pytest.raises(ACError, match="361 levels, 360 curve points"):
        choose_levels(LEVELS, bumps((0.9, 4.0))[:-1], CLEAR)


def test_choose_levels_refuses_non_finite_curve():
    curve = bumps((0.9, 4.0))
    curve[12] = np.nan
    with pytest.raises(ACError, match="not finite"):
        choose_levels(LEVELS, curve, CLEAR)


# COMPARISON

def curve_of(capacitance: float, check: float) -> dict:
    return {"pin": "CLK", "state": "d0", "levels": LEVELS.tolist(), "faults": CLEAR,
            "capacitance": [capacitance] * 360, "check": [check] * 360}


@pytest.mark.parametrize("factor, inside", [(1.0499, True), (1.0501, False), (0.9501, True),
                                            (0.9499, False)])
def test_ratio_at_bound(factor, inside):
    settled = bumps((0.9, 4.0))
    reference = settled[index_of(0.9)] / factor
    rows = compare(LEVELS, settled, curve_of(reference, reference))
    assert rows[1]["role"] == "at" and rows[1]["index"] == index_of(0.9)
    assert rows[1]["ac"] == pytest.approx(reference, rel=1e-12, abs=0)
    assert (rows[1]["ratio"] <= 1) == inside


@pytest.mark.parametrize("factor, inside", [(1 + 0.9999 * 0.05 * FREQUENCY_SHARE, True),
                                            (1 + 1.0001 * 0.05 * FREQUENCY_SHARE, False)])
def test_frequency_move_at_limit(factor, inside):
    rows = compare(LEVELS, bumps((0.9, 4.0)), curve_of(2 * FEMTO, 2 * FEMTO * factor))
    assert (max(row["frequency_ratio"] for row in rows) <= 1) == inside


def test_compare_refuses_other_levels():
    with pytest.raises(ACError, match="other levels"):
        compare(LEVELS[:-1], bumps((0.9, 4.0))[:-1], curve_of(2 * FEMTO, 2 * FEMTO))


# DECK OUTPUT

def capacitor(name: str, folder, lines: list[str], ports=("A", "VGND", "VNB", "VPB", "VPWR")) -> Subcircuit:
    path = folder / f"{name}.spice"
    subcircuit = Subcircuit(name, list(ports), lines, path)
    path.write_text(subcircuit.text())
    return subcircuit


def latch_setup(folder) -> tuple[Setup, Subcircuit, CellStates, Instance]:
    subcircuit = capacitor("held", folder, ["C0 A VGND 2f", "C1 m VGND 1f"],
                           ("A", "VGND", "VNB", "VPB", "VPWR", "Q"))
    state = State("q1", {}, {"m": 0.5}, {"Q": 1.0})
    states = CellStates("held", ["Q"], {"A": [state]})
    setup = Setup("tt", "plain", "", subcircuit.path, VDD, Sweep(VDD, EDGE, 1e-9))
    return setup, subcircuit, states, Instance("a_q1", "A", state)


def printed(deck: ngspice.Deck, values: dict[str, np.ndarray]) -> str:
    lines = ["Initial Transient Solution", "points = 100"]
    for prefix, count in deck.loops.items():
        lines += [f"{prefix}_{index} = {values[prefix][index]:.6g}" for index in range(count)]
    return "\n".join(lines)


def healthy(deck: ngspice.Deck) -> dict[str, np.ndarray]:
    values = {"level": MIDPOINTS.copy(), "stair_up": LEVELS.copy(), "stair_down": LEVELS.copy(),
              "c_a_q1": np.full(360, 2 * FEMTO), "check_a_q1": np.full(360, 2 * FEMTO)}
    for kind, count in (("up", 361), ("down", 361), ("op", 360)):
        values[f"{kind}_a_q1_m"] = np.full(count, 0.9)
        values[f"{kind}_a_q1_q"] = np.full(count, 1.8)
    assert set(values) == set(deck.loops)
    return values


def curves_from(deck, values, instance, states) -> dict:
    result = ngspice.parse(printed(deck, values), deck)
    return ac_curves(result, instance, states.outputs, LEVELS, VDD)


def test_deck_sets_states_by_nodeset(tmp_path):
    setup, subcircuit, states, instance = latch_setup(tmp_path)
    deck = ac_deck("held", "held", setup, subcircuit, states.outputs, [instance])
    assert deck.text.startswith("Small-signal capacitance of held\n")
    assert ".nodeset v(xa_q1.m)=0.9" in deck.text
    assert ".nodeset v(out_a_q1_q)=1.8" in deck.text
    assert not re.search(r"^\.ic\b", deck.text, re.M)


def test_healthy_output_is_clear(tmp_path):
    setup, subcircuit, states, instance = latch_setup(tmp_path)
    deck = ac_deck("held", "held", setup, subcircuit, states.outputs, [instance])
    curve = curves_from(deck, healthy(deck), instance, states)
    assert not any(curve["bistable"]) and not any(curve["faults"])
    assert curve["capacitance"][0] == pytest.approx(2 * FEMTO, rel=1e-6, abs=0)


LIMIT = STATE_TOLERANCE * VDD


@pytest.mark.parametrize("difference, bistable", [(LIMIT + 1e-4, True), (LIMIT - 1e-4, False)])
def test_up_down_difference_at_limit(tmp_path, difference, bistable):
    setup, subcircuit, states, instance = latch_setup(tmp_path)
    deck = ac_deck("held", "held", setup, subcircuit, states.outputs, [instance])
    values = healthy(deck)
    values["down_a_q1_m"][200] += difference
    curve = curves_from(deck, values, instance, states)
    assert curve["bistable"][200] == bistable
    assert sum(curve["bistable"]) == bistable
    assert [index for index, fault in enumerate(curve["faults"]) if fault] == ([199, 200] if bistable else [])


@pytest.mark.parametrize("key, shift, lost", [("op_a_q1_m", LIMIT + 1e-4, True), ("op_a_q1_m", -LIMIT + 1e-4, False),
                                              ("op_a_q1_q", -LIMIT - 1e-4, True), ("op_a_q1_q", -LIMIT + 1e-4, False)])
def test_state_not_held_at_limit(tmp_path, key, shift, lost):
    setup, subcircuit, states, instance = latch_setup(tmp_path)
    deck = ac_deck("held", "held", setup, subcircuit, states.outputs, [instance])
    values = healthy(deck)
    values[key][120] += shift
    curve = curves_from(deck, values, instance, states)
    assert curve["faults"][120] == ("state not held" if lost else "")
    assert not any(curve["bistable"])


@pytest.mark.parametrize("factor, slow", [(1 + 0.1 * 0.05 * 1.001, True), (1 + 0.1 * 0.05 * 0.999, False),
                                          (1 - 0.1 * 0.05 * 1.001, True)])
def test_midpoint_that_moves_with_frequency_is_not_quasi_static(tmp_path, factor, slow):
    setup, subcircuit, states, instance = latch_setup(tmp_path)
    deck = ac_deck("held", "held", setup, subcircuit, states.outputs, [instance])
    values = healthy(deck)
    values["check_a_q1"][90] = 2 * FEMTO * factor
    curve = curves_from(deck, values, instance, states)
    assert curve["faults"][90] == ("not quasi-static" if slow else "")
    assert sum(bool(fault) for fault in curve["faults"]) == slow


def test_op_between_up_levels_is_held(tmp_path):
    setup, subcircuit, states, instance = latch_setup(tmp_path)
    deck = ac_deck("held", "held", setup, subcircuit, states.outputs, [instance])
    values = healthy(deck)

    # A storage node that follows the pin steeply moves far between neighbouring levels
    for kind in ("up", "down"):
        values[f"{kind}_a_q1_m"][151:] = 1.8
    values["op_a_q1_m"][151:] = 1.8
    values["op_a_q1_m"][150] = 1.35
    curve = curves_from(deck, values, instance, states)
    assert not any(curve["faults"])


def test_missing_line_fails(tmp_path):
    setup, subcircuit, states, instance = latch_setup(tmp_path)
    deck = ac_deck("held", "held", setup, subcircuit, states.outputs, [instance])
    text = printed(deck, healthy(deck)).replace("\nc_a_q1_17 = 2e-15", "")
    with pytest.raises(ngspice.SimulationError, match="c_a_q1_17 missing"):
        ngspice.parse(text, deck)


@pytest.mark.parametrize("line", ["c_a_q1_17 = nan", "c_a_q1_17 = 2e-15x"])
def test_garbled_value_fails(tmp_path, line):
    setup, subcircuit, states, instance = latch_setup(tmp_path)
    deck = ac_deck("held", "held", setup, subcircuit, states.outputs, [instance])
    text = printed(deck, healthy(deck)).replace("c_a_q1_17 = 2e-15", line)
    with pytest.raises(ngspice.SimulationError, match="c_a_q1_17"):
        ngspice.parse(text, deck)


def test_error_line_fails(tmp_path):
    setup, subcircuit, states, instance = latch_setup(tmp_path)
    deck = ac_deck("held", "held", setup, subcircuit, states.outputs, [instance])
    text = printed(deck, healthy(deck)) + "\nError: vpin_a_q1: no such vector"
    with pytest.raises(ngspice.SimulationError, match="no such vector"):
        ngspice.parse(text, deck)


@pytest.mark.parametrize("prefix, index", [("level", 40), ("stair_up", 7), ("stair_down", 300)])
def test_level_off_grid_fails(tmp_path, prefix, index):
    setup, subcircuit, states, instance = latch_setup(tmp_path)
    deck = ac_deck("held", "held", setup, subcircuit, states.outputs, [instance])
    values = healthy(deck)
    values[prefix][index] += 0.001
    with pytest.raises(ACError, match=f"{prefix} {index} ran at"):
        curves_from(deck, values, instance, states)


# HAND CALCULATION IN NGSPICE

@pytest.fixture(scope="module")
def capacitor_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac_capacitor")
    setup = Setup("tt", "plain", "", folder / "cap2f.spice", VDD, Sweep(VDD, EDGE, 1e-9))
    plain = capacitor("cap2f", folder, ["C0 A VGND 2f"])
    states = CellStates("cap2f", [], {"A": [State("free", {}, {}, {})]})

    # The switch closes at 1.0 V and opens at 0.8 V, so Q keeps the last side it saw
    switched = capacitor("cap2f_switch", folder,
                         ["C0 A VGND 2f", "S0 VPWR Q A VGND hold", "R0 Q VGND 1meg",
                          ".model hold sw(vt=0.9 vh=0.1 ron=1 roff=1e12)"],
                         ("A", "VGND", "VNB", "VPB", "VPWR", "Q"))
    switched_states = CellStates("cap2f_switch", ["Q"], {"A": [State("free", {}, {}, {})]})
    switched_setup = Setup("tt", "plain", "", switched.path, VDD, Sweep(VDD, EDGE, 1e-9))
    plain_result, _ = run_ac(setup, "cap2f", plain, states, folder)
    switched_result, _ = run_ac(switched_setup, "cap2f_switch", switched, switched_states, folder)
    return plain_result["curves"]["A"]["free"], switched_result["curves"]["A"]["free"]


def test_capacitor_reads_two_femtofarads(capacitor_runs):
    curve, _ = capacitor_runs
    capacitance = np.array(curve["capacitance"])
    assert len(capacitance) == 360
    assert np.max(np.abs(capacitance / (2 * FEMTO) - 1)) <= 1e-3
    assert np.max(np.abs(np.array(curve["check"]) / (2 * FEMTO) - 1)) <= 1e-3
    assert not any(curve["faults"])


def test_switch_hysteresis_is_bistable(capacitor_runs):
    _, curve = capacitor_runs
    flagged = LEVELS[np.array(curve["bistable"])]
    assert flagged.min() == pytest.approx(0.8, abs=0.006)
    assert flagged.max() == pytest.approx(1.0, abs=0.006)
    assert len(flagged) == pytest.approx(40, abs=2)
