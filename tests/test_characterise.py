import re
import tomllib
from types import SimpleNamespace

import pytest

from polar.run import kit
from polar.library.libwrite import PinFigures
from polar.receiver import cbcm
from polar.receiver.cbcm import built_cells
from polar.receiver.characterise import (CharacteriseError, full_charge, leakage_instances, pin_figures, read_results,
                                         read_run, receiver_figures, studied_states)
from polar.receiver.studies import Studies

FEMTO = 1e-15
CELL = "sky130_fd_sc_hd__dfrtp_4"


def results_folder(root):
    folder = root / "results" / "tt" / "extracted"
    folder.mkdir(parents=True)
    return folder


# RESULT FILES

def test_read_results(tmp_path):
    (results_folder(tmp_path) / f"{CELL}.json").write_text('{"cell": "%s", "pins": {}}' % CELL)
    assert read_results("tt", "extracted", [CELL], tmp_path) == {CELL: {"cell": CELL, "pins": {}}}


def test_read_results_refuses_missing_file(tmp_path):
    (results_folder(tmp_path) / f"{CELL}.json").write_text("{}")
    with pytest.raises(CharacteriseError, match="no results for sky130_fd_sc_hd__clkbuf_8"):
        read_results("tt", "extracted", [CELL, "sky130_fd_sc_hd__clkbuf_8"], tmp_path)


@pytest.mark.parametrize("text", ['{"cell": ', "", "not json"])
def test_read_results_refuses_garbled_file(tmp_path, text):
    (results_folder(tmp_path) / f"{CELL}.json").write_text(text)
    with pytest.raises(CharacteriseError, match="garbled results"):
        read_results("tt", "extracted", [CELL], tmp_path)


def test_read_run(tmp_path):
    results_folder(tmp_path)
    (tmp_path / "results" / "tt" / "run.json").write_text('{"command": "polar characterise"}')
    assert read_run("tt", tmp_path) == {"command": "polar characterise"}


def test_read_run_refuses_missing_file(tmp_path):
    results_folder(tmp_path)
    with pytest.raises(CharacteriseError, match="no run summary"):
        read_run("tt", tmp_path)


@pytest.mark.parametrize("text", ['{"command": ', "", "not json"])
def test_read_run_refuses_garbled_file(tmp_path, text):
    results_folder(tmp_path)
    (tmp_path / "results" / "tt" / "run.json").write_text(text)
    with pytest.raises(CharacteriseError, match="garbled run summary"):
        read_run("tt", tmp_path)


# FIGURES

CHARGE = {
    "fall_edge": {"charge": [0.0, 2.0e-15, 6.5e-15]},
    "fall_settled": {"charge": [0.0, 2.5e-15, 7.5e-15]},
    "rise_edge": {"charge": [6.7e-15, 3.1e-15, 0.0]},
}


@pytest.mark.parametrize("branch, expected", [("fall_edge", 6.5e-15), ("fall_settled", 7.5e-15),
                                              ("rise_edge", 6.7e-15)])
def test_full_charge_takes_full_swing_level(branch, expected):
    assert full_charge(CHARGE, branch) == expected


# 0 to 1.8 V in 5 mV steps, with 20/50/80 thresholds at 0.36, 0.9 and 1.44 V
LEVELS = 361
MIDDLE = 180
HEADER = SimpleNamespace(nom_voltage=1.8, thresholds={
    **{f"slew_lower_threshold_pct_{edge}": 20.0 for edge in ("rise", "fall")},
    **{f"input_threshold_pct_{edge}": 50.0 for edge in ("rise", "fall")},
    **{f"slew_upper_threshold_pct_{edge}": 80.0 for edge in ("rise", "fall")},
})

# Interpolation share of a step at level MIDDLE: the 5 mV ramp below it, over the 0.54 V span
SHARE = 0.005 / 0.54


def step(below: float, above: float) -> list[float]:
    """below fF under 0.9 V, above fF from 0.9 V up."""
    return [below * FEMTO] * MIDDLE + [above * FEMTO] * (LEVELS - MIDDLE)


def flat(value: float) -> list[float]:
    return [value * FEMTO] * LEVELS


def clock_result(curves: dict, rise_state: str = "d1_q1", fall_state: str = "d1_q1") -> dict:
    summary = {"rise": 3.7 * FEMTO, "fall": 3.5 * FEMTO, "rise_range": [3.6 * FEMTO, 3.7 * FEMTO],
               "fall_range": [3.2 * FEMTO, 3.5 * FEMTO], "rise_state": rise_state, "fall_state": fall_state}
    curves = {state: {branch: {"curve": curve} for branch, curve in branches.items()}
              for state, branches in curves.items()}
    return {"cell": CELL, "pins": {"CLK": {"summary": summary, "curves": curves}}}


def receiver(curves: dict, **states) -> dict:
    return {edge: tuple(value / FEMTO for value in pair)
            for edge, pair in receiver_figures(clock_result(curves, **states), "CLK", HEADER).items()}


def test_pin_figures_from_summary_and_curves():
    result = clock_result({"d1_q1": {"rise_edge": flat(1.5), "fall_edge": flat(1.25)}})
    figures = pin_figures(result, HEADER)
    assert figures == {"CLK": PinFigures(3.7 * FEMTO, 3.5 * FEMTO, (3.6 * FEMTO, 3.7 * FEMTO),
                                         (3.2 * FEMTO, 3.5 * FEMTO), figures["CLK"].receiver)}
    assert figures["CLK"].receiver["rise"] == pytest.approx((1.5 * FEMTO, 1.5 * FEMTO), rel=1e-12, abs=0)
    assert figures["CLK"].receiver["fall"] == pytest.approx((1.25 * FEMTO, 1.25 * FEMTO), rel=1e-12, abs=0)


def test_receiver_hand_check_on_both_edges():
    # Rise C1 spans 0.36 to 0.9 V, which holds the ramp; fall C2 spans the same volts
    figures = receiver({"d1_q1": {"rise_edge": step(1, 3), "fall_edge": step(1, 3)},
                        "d0_q0": {"rise_edge": flat(5), "fall_edge": flat(5)}})
    assert figures["rise"] == pytest.approx((1 + SHARE, 3), rel=1e-9, abs=0)
    assert figures["fall"] == pytest.approx((3, 1 + SHARE), rel=1e-9, abs=0)


@pytest.mark.parametrize("below, above, expected", [(1, 3, (3, 1 + SHARE)), (3, 1, (1, 3 - SHARE))])
def test_fall_edge_c1_is_the_upper_half(below, above, expected):
    figures = receiver({"d1_q1": {"rise_edge": flat(2), "fall_edge": step(below, above)}})
    assert figures["fall"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert figures["rise"] == pytest.approx((2, 2), rel=1e-9, abs=0)


def test_receiver_takes_each_edge_from_its_state_and_branch():
    figures = receiver({"d0_q0": {"rise_edge": flat(2), "fall_edge": flat(7)},
                        "d1_q1": {"rise_edge": flat(9), "fall_edge": flat(4)}},
                       rise_state="d0_q0", fall_state="d1_q1")
    assert figures["rise"] == pytest.approx((2, 2), rel=1e-9, abs=0)
    assert figures["fall"] == pytest.approx((4, 4), rel=1e-9, abs=0)


def test_span_end_between_levels():
    # 21% of 1.8 V is 0.378 V, between the 0.375 and 0.38 V levels. On C = (1 + v) fF the
    # mean over 0.378 to 0.9 V is 1 + (0.378 + 0.9) / 2 = 1.639 fF
    header = SimpleNamespace(nom_voltage=1.8, thresholds={**HEADER.thresholds, "slew_lower_threshold_pct_rise": 21.0})
    line = [(1 + 0.005 * index) * FEMTO for index in range(LEVELS)]
    result = clock_result({"d1_q1": {"rise_edge": line, "fall_edge": line}})
    assert receiver_figures(result, "CLK", header)["rise"][0] == pytest.approx(1.639 * FEMTO, rel=1e-9, abs=0)


@pytest.mark.parametrize("curves, message", [
    ({"d0_q0": {"rise_edge": flat(2), "fall_edge": flat(2)}}, "state d1_q1 rise_edge: no curve"),
    ({"d1_q1": {"rise_edge": flat(2)}}, "state d1_q1 fall_edge: no curve"),
    ({"d1_q1": {"rise_edge": flat(2)[:-1], "fall_edge": flat(2)}},
     "rise_edge: curve has 360 values, expected 361 for VDD 1.8 V in 5 mV steps"),
    ({"d1_q1": {"rise_edge": flat(2) + [2 * FEMTO], "fall_edge": flat(2)}}, "curve has 362 values"),
    ({"d1_q1": {"rise_edge": flat(2), "fall_edge": flat(2)[:-1] + [float("nan")]}},
     "fall_edge: curve holds a value that is not finite"),
    ({"d1_q1": {"rise_edge": [float("inf")] + flat(2)[1:], "fall_edge": flat(2)}}, "not finite"),
    ({"d1_q1": {"rise_edge": ["wide"] * LEVELS, "fall_edge": flat(2)}}, "curve is not a list of numbers"),
    ({"d1_q1": {"rise_edge": None, "fall_edge": flat(2)}}, "curve has 1 values"),
])
def test_missing_or_garbled_curve_raises(curves, message):
    with pytest.raises(CharacteriseError, match=re.escape(f"{CELL} pin CLK") + ".*" + re.escape(message)):
        receiver(curves)


def test_pin_without_curves_raises():
    result = clock_result({})
    with pytest.raises(CharacteriseError, match=re.escape(f"{CELL} pin CLK: no C(V) curves")):
        pin_figures(result, HEADER)


@pytest.mark.parametrize("name, value", [("input_threshold_pct_rise", 20.0), ("input_threshold_pct_fall", 80.0)])
def test_input_threshold_on_a_slew_threshold_raises(name, value):
    header = SimpleNamespace(nom_voltage=1.8, thresholds={**HEADER.thresholds, name: value})
    result = clock_result({"d1_q1": {"rise_edge": flat(2), "fall_edge": flat(2)}})
    with pytest.raises(CharacteriseError, match=f"{name} {value} does not lie strictly between"):
        receiver_figures(result, "CLK", header)


# BUILT CELLS

def test_built_cells_are_the_state_table():
    cells = built_cells()
    described = tomllib.loads(cbcm.STATES.read_text())
    assert set(cells) == set(described)
    assert len(cells) == len(described)
    assert cells == sorted(cells, key=kit.CELLS.index)


def test_built_cells_keep_kit_order(tmp_path):
    state = '[[{cell}.pin]]\nname = "A"\n[[{cell}.pin.state]]\nname = "free"\ninputs = {{}}\n' \
            'nodes = {{}}\nconfirm = {{}}\n'
    cells = [kit.SINKS[-1], kit.DRIVER, kit.SINKS[0]]
    path = tmp_path / "states.toml"
    path.write_text("".join(f'[{cell}]\noutputs = ["X"]\n' + state.format(cell=cell) for cell in cells))
    assert built_cells(path) == [kit.DRIVER, kit.SINKS[0], kit.SINKS[-1]]


# LEAKAGE COPY AND STUDIED STATES

def plans(rise_state: str, fall_state: str):
    plan = {branch: cbcm.LeakagePlan(branch, cbcm.leak_rail(branch), 1e6, 5e5, 2e6) for branch in cbcm.EDGE_OF}
    return plan, {"fall_edge": fall_state, "rise_edge": rise_state}


@pytest.mark.parametrize("rise_state, fall_state, clean", [
    ("d0_q0", "d1_q1", ["clk_d1_q1_clean", "clk_d0_q0_clean"]),
    ("d1_q1", "d1_q1", ["clk_d1_q1_clean"]),
])
def test_leakage_copy_holds_a_clean_instance_of_each_state(rise_state, fall_state, clean):
    states = cbcm.cell_states(CELL)
    leaky, copies = leakage_instances(states, "CLK", *plans(rise_state, fall_state))
    assert [(item.label, item.state.name, item.leak_rail) for item in leaky] == [
        (f"clk_{fall_state}_leak_fall_edge", fall_state, "vpwr"),
        (f"clk_{rise_state}_leak_rise_edge", rise_state, "vgnd")]
    assert [item.label for item in copies.values()] == clean
    assert all(item.leak_rail is None for item in copies.values())


def test_studied_states_keep_the_sampled_pins():
    states = cbcm.cell_states(CELL)
    kept = studied_states(states, Studies("sample", ((CELL, "CLK"),), (CELL,)))
    assert list(kept.pins) == ["CLK"]
    assert kept.pins["CLK"] == states.pins["CLK"]
    assert kept.outputs == states.outputs
