import re
from pathlib import Path

import pytest

from polar.run import kit
from polar.run.netlist import Subcircuit, read_subcircuit
from polar.receiver.cbcm import (STATES, Instance, StateError, cell_states, check_states, confirm_lines,
                                 instance_lines, load_states)

CASES = Path(__file__).parent / "cases" / "cbcm" / "states"
CHECKS = CASES / "checks.toml"
FLOP = Subcircuit("small_flop", ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"], [],
                  Path("small_flop.spice"))


# LOADING

def test_load_small_flop():
    states = cell_states("small_flop", CHECKS)
    assert states.outputs == ["Q"]
    assert [state.name for state in states.pins["CLK"]] == ["d0_q0", "d1_q1"]
    assert states.pins["CLK"][1].inputs == {"D": 1.0, "RESET_B": 1.0}
    check_states(states, FLOP)


@pytest.mark.parametrize("name, message", [
    ("absent", "state table not found"),
    ("garbled", "garbled state table"),
    ("level_above", r"RESET_B = 1\.001 is not a level between 0 and 1"),
    ("level_below", r"RESET_B = -0\.001 is not a level between 0 and 1"),
    ("repeated_name", "pin CLK repeats a state name"),
])
def test_load_refuses_bad_table(name, message):
    path = CASES / f"{name}.toml"
    with pytest.raises(StateError, match=f"^{re.escape(str(path))}: .*{message}"):
        load_states(path)


def test_unknown_cell():
    with pytest.raises(StateError, match="no states for sky130_fd_sc_hd__inv_1"):
        cell_states("sky130_fd_sc_hd__inv_1")


# CHECK AGAINST PORTS

@pytest.mark.parametrize("cell, message", [
    ("held_output", "held_output.CLK.q0: Q is not an input"),
    ("held_absent", "held_absent.CLK.q0: SET_B is not an input"),
    ("floating_input", "floating_input.CLK.q0: input RESET_B has no level"),
    ("swept_held", "swept_held.CLK.q0: the swept pin is also held"),
    ("confirm_unknown", "confirm_unknown.CLK.gate1: confirms other, neither an output nor one of its storage nodes"),
])
def test_check_refuses_bad_state(cell, message):
    with pytest.raises(StateError, match=f"^{re.escape(message)}$"):
        check_states(cell_states(cell, CHECKS), FLOP)


def test_check_accepts_confirmed_storage_node():
    check_states(cell_states("confirm_storage", CHECKS), FLOP)


def test_confirmed_storage_node_is_probed_inside_the_cell():
    states = cell_states("confirm_storage", CHECKS)
    instance = Instance("clk_gate1", "CLK", states.pins["CLK"][0])
    lines, names = confirm_lines([instance], 1.8)
    assert lines == ["meas tran confirm_clk_gate1_latch_min min v(xclk_gate1.latch)",
                     "meas tran confirm_clk_gate1_latch_max max v(xclk_gate1.latch)"]
    body = instance_lines(instance, FLOP, ["Q"], 1.8)
    assert ".ic v(xclk_gate1.latch)=1.8" in body
    assert not any(line.startswith(".ic v(out_") for line in body)


# SHIPPED TABLE

@pytest.mark.parametrize("cell", kit.CELLS)
def test_shipped_states_match_kit_ports(cell):
    assert cell in load_states(STATES)
    check_states(cell_states(cell), read_subcircuit(kit.spice_path(kit.KIT), cell))


def _level_words(levels: dict) -> str:
    words = {1.0: "high", 0.0: "low"}
    return ", ".join(f"{name} {words.get(value, value)}" for name, value in levels.items()) or "none"


def test_note_lists_every_state_as_the_table_holds_it():
    note = Path(__file__).parents[1] / "doc" / "receivers.md"
    rows = {line for line in note.read_text().splitlines() if line.startswith("| ") and line.count("|") == 7}
    expected = set()
    for cell, states in load_states(STATES).items():
        for pin, pin_states in states.pins.items():
            for state in pin_states:
                expected.add(f"| {cell.split('__', 1)[1]} | {pin} | {state.name} | {_level_words(state.inputs)} "
                             f"| {_level_words(state.nodes)} | {_level_words(state.confirm)} |")
    assert expected <= rows
    listed = {row for row in rows if not row.startswith(("| Cell ", "|---"))}
    assert listed - expected == set()
