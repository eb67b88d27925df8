import re
from pathlib import Path

import pytest

from polar import kit
from polar.cbcm import STATES, StateError, cell_states, check_states, load_states
from polar.netlist import Subcircuit, read_subcircuit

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
])
def test_check_refuses_bad_state(cell, message):
    with pytest.raises(StateError, match=f"^{re.escape(message)}$"):
        check_states(cell_states(cell, CHECKS), FLOP)


# SHIPPED TABLE

@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__dfrtp_4"])
def test_shipped_states_match_kit_ports(cell):
    assert cell in load_states(STATES)
    check_states(cell_states(cell), read_subcircuit(kit.spice_path(kit.KIT), cell))
