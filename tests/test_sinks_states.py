import re
from pathlib import Path

import pytest

from polar.run import corners, netlist, ngspice
from polar.run.files import header_lines
from polar.tables import sinks
from polar.tables.sinks import SinkError

CORNER = corners.corner("tt")
FLOP = "sky130_fd_sc_hd__dfrtp_4"
GATE = "sky130_fd_sc_hd__dlclkp_4"
SCAN_GATE = "sky130_fd_sc_hd__sdlclkp_2"

GATE_RISE = """name = "gate1_rise"
related_edge = "rise"
edges = { GCLK = "rise" }
inputs = { GATE = 1 }
nodes = { a_477_413 = 0, a_627_153 = 1 }
confirm = { a_627_153 = 1, GCLK = 0 }"""

GATE_FALL_NODES = """name = "gate1_fall"
related_edge = "fall"
edges = { GCLK = "fall" }
inputs = { GATE = 1 }
nodes = { a_477_413 = 0, a_627_153 = 1 }"""

FLOP_D1 = """inputs = { D = 1, RESET_B = 1 }
nodes = { a_543_47 = 0, a_761_289 = 1, a_1108_47 = 0, a_1283_21 = 1 }"""


@pytest.fixture(scope="module")
def header(kit_tt_header):
    return kit_tt_header


def changed_table(tmp_path: Path, old: str, new: str) -> Path:
    text = sinks.ARCS.read_text()
    assert text.count(old) == 1
    path = tmp_path / "arcs.toml"
    path.write_text(text.replace(old, new))
    return path


def bench(header, cell: str, path: Path, rows: int, columns: int):
    arcs = sinks.load_arcs(path)[cell]
    axes = sinks.cell_axes(header, cell, arcs)
    axes.index_1 = axes.index_1[:rows]
    axes.loads = {key: loads[:columns] for key, loads in axes.loads.items()}
    subcircuit = netlist.read_subcircuit(netlist.netlist_path("extracted", cell), cell)
    decks = sinks.cell_decks(deck_name(cell), header, header_lines(CORNER, header), subcircuit, arcs, axes)
    return arcs, axes, decks


def deck_name(cell: str) -> str:
    return f"states_{cell.split('__')[-1]}"


def run_parts(decks, folder: Path) -> list[sinks.Part]:
    return [sinks.Part(ngspice.run(deck, folder), placed) for deck, placed in decks]


# ENABLED CLOCK GATES

# cell_result samples a doubled grid, so these runs take three rows by three loads
@pytest.mark.parametrize("cell", [SCAN_GATE, GATE])
def test_clock_gate_switches_on_both_edges(header, cell, tmp_path):
    arcs, axes, decks = bench(header, cell, sinks.ARCS, 3, 3)
    parts = run_parts(decks, tmp_path)

    edges = set()
    for part in parts:
        for item in part.placed:
            assert item.state.inputs.get("GATE", 0) == 1 or item.state.inputs.get("SCE", 0) == 1
            assert item.state.edges == {"GCLK": item.state.related_edge}
            edges.add(item.state.related_edge)
            for figure in ("delay", "slew"):
                assert (part.result.loops[sinks.figure_name(item, "GCLK", figure)] > 0).all()
    assert edges == {"rise", "fall"}

    data = sinks.cell_result(deck_name(cell), parts, cell, "tt", arcs, axes, header)
    table = data["arcs"][0]["tables"]["GCLK"]
    for kind, edge in (("cell_rise", "rise"), ("rise_transition", "rise"),
                       ("cell_fall", "fall"), ("fall_transition", "fall")):
        assert min(min(row) for row in table["values"][kind]) > 0
        assert all(name.endswith(f"_{edge}") for name in table["slowest"][kind])


# LOST STATES

# One load gives the deck a scalar load vector that ngspice cannot index, so two are run
def test_clock_gate_latch_set_against_its_confirm(header, tmp_path):
    path = changed_table(tmp_path, GATE_FALL_NODES,
                         GATE_FALL_NODES.replace("a_477_413 = 0, a_627_153 = 1", "a_477_413 = 1, a_627_153 = 0"))
    arcs, axes, decks = bench(header, GATE, path, 1, 2)
    parts = run_parts(decks, tmp_path)
    with pytest.raises(SinkError, match=f"{GATE}: state gate1_fall lost a_627_153 at run 0"):
        sinks.cell_result(deck_name(GATE), parts, GATE, "tt", arcs, axes, header)


# While CLK is low the master follows D, so a master set against D is still moving at the edge
def test_flop_master_set_against_d(header, tmp_path):
    path = changed_table(tmp_path, FLOP_D1, FLOP_D1.replace("a_543_47 = 0, a_761_289 = 1,",
                                                            "a_543_47 = 1, a_761_289 = 0,"))
    arcs, axes, decks = bench(header, FLOP, path, 1, 2)
    parts = run_parts(decks, tmp_path)
    with pytest.raises(SinkError, match=f"{FLOP}: state d1 lost (a_543_47|a_761_289) at run 0"):
        sinks.cell_result(deck_name(FLOP), parts, FLOP, "tt", arcs, axes, header)


# MISSING MEASURE

def test_output_that_cannot_switch(header, tmp_path):
    disabled = (GATE_RISE.replace("gate1_rise", "gate0_rise").replace("GATE = 1", "GATE = 0")
                .replace("a_477_413 = 0, a_627_153 = 1", "a_477_413 = 1, a_627_153 = 0")
                .replace("confirm = { a_627_153 = 1", "confirm = { a_627_153 = 0"))
    path = changed_table(tmp_path, GATE_RISE, disabled)
    arcs, axes, [(deck, placed)] = bench(header, GATE, path, 1, 2)
    state = next(item for item in placed if item.state.name == "gate0_rise")
    measure = sinks.figure_name(state, "GCLK", "delay")
    with pytest.raises(ngspice.SimulationError, match=rf"\b{re.escape(measure)}\b"):
        ngspice.run(deck, tmp_path)
