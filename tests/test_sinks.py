import re
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest

from invented import invented_header
from polar.run import kit, ngspice
from polar.run.netlist import Subcircuit, read_subcircuit
from polar.library.libwrite import ArcTables
from polar.library.table import Table
from polar.tables import nldm, sinks
from polar.tables.nldm import CellMiss, Grid
from polar.tables.sinks import Arc, ArcState, Axes, Part, Point, SinkError

PS = 1e-12
EXTRACTED = Path(__file__).parents[1] / "build" / "netlist" / "extracted"
FLOP = "sky130_fd_sc_hd__dfrtp_4"
LATCH = "sky130_fd_sc_hd__dlxtn_1"


@pytest.fixture(scope="module")
def kit_header(kit_tt_header):
    return kit_tt_header


# READER

FLOP_TABLE = """
[[sky130_fd_sc_hd__dfrtp_4.arc]]
related_pin = "CLK"
pins = ["Q"]
timing_type = "rising_edge"
timing_sense = "non_unate"

[[sky130_fd_sc_hd__dfrtp_4.arc.state]]
name = "d1"
related_edge = "rise"
edges = { Q = "rise" }
inputs = { D = 1, RESET_B = 1 }
nodes = { a_543_47 = 0, a_761_289 = 1 }
confirm = { a_543_47 = 0, Q = 0 }

[[sky130_fd_sc_hd__dfrtp_4.arc.state]]
name = "d0"
related_edge = "rise"
edges = { Q = "fall" }
inputs = { D = 0, RESET_B = 1 }
nodes = { a_543_47 = 1, a_761_289 = 0 }
confirm = { a_543_47 = 1, Q = 1 }
"""

GATE_TABLE = """
[[sky130_fd_sc_hd__dlclkp_4.arc]]
related_pin = "CLK"
pins = ["GCLK"]
timing_type = "combinational"
timing_sense = "positive_unate"

[[sky130_fd_sc_hd__dlclkp_4.arc.state]]
name = "gate1_rise"
related_edge = "rise"
edges = { GCLK = "rise" }
inputs = { GATE = 1 }
nodes = { a_627_153 = 1 }
confirm = { GCLK = 0 }

[[sky130_fd_sc_hd__dlclkp_4.arc.state]]
name = "gate1_fall"
related_edge = "fall"
edges = { GCLK = "fall" }
inputs = { GATE = 1 }
nodes = { a_627_153 = 1 }
confirm = { GCLK = 1 }
"""


def load_text(tmp_path, text: str) -> dict[str, list[Arc]]:
    path = tmp_path / "arcs.toml"
    path.write_text(text)
    return sinks.load_arcs(path)


def edited(text: str, *pairs) -> str:
    for old, new in pairs:
        assert text.count(old) >= 1, old
        text = text.replace(old, new, 1)
    return text


def test_committed_table_loads():
    cells = sinks.load_arcs()
    assert list(cells) == list(kit.SINKS)
    outputs = [(cell.split("__")[1], arc.related_pin, pin)
               for cell, arcs in cells.items() for arc in arcs for pin in arc.pins]
    assert outputs == [("dfrtp_4", "CLK", "Q"), ("edfxtp_1", "CLK", "Q"), ("sdfbbp_1", "CLK", "Q"),
                       ("sdfbbp_1", "CLK", "Q_N"), ("dlxtn_1", "GATE_N", "Q"), ("dlxtn_1", "D", "Q"),
                       ("sdlclkp_2", "CLK", "GCLK"), ("dlclkp_4", "CLK", "GCLK")]
    assert sum(len(arc.states) for arc in cells["sky130_fd_sc_hd__sdfbbp_1"]) == 8


def test_small_table_loads(tmp_path):
    cells = load_text(tmp_path, FLOP_TABLE + GATE_TABLE)
    assert list(cells) == [FLOP, "sky130_fd_sc_hd__dlclkp_4"]
    arc = cells[FLOP][0]
    assert (arc.cell, arc.name, arc.timing_type, arc.timing_sense) == (FLOP, "CLK to Q", "rising_edge", "non_unate")
    assert arc.states[1] == ArcState("d0", "rise", {"Q": "fall"}, {"D": 0.0, "RESET_B": 1.0},
                                     {"a_543_47": 1.0, "a_761_289": 0.0}, {"a_543_47": 1.0, "Q": 1.0})


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(SinkError, match=re.escape(f"{tmp_path / 'none.toml'}: arc table not found")):
        sinks.load_arcs(tmp_path / "none.toml")


def test_garbled_table_is_refused(tmp_path):
    with pytest.raises(SinkError, match="garbled arc table"):
        load_text(tmp_path, edited(FLOP_TABLE, ("[[sky130_fd_sc_hd__dfrtp_4.arc]]", "[[sky130_fd_sc_hd__dfrtp_4.arc]")))


# The edge and confirm lines of d1 and of d0
RISE_STATE = ('edges = { Q = "rise" }', 'confirm = { a_543_47 = 0, Q = 0 }')
FALL_STATE = ('edges = { Q = "fall" }', 'confirm = { a_543_47 = 1, Q = 1 }')


@pytest.mark.parametrize("base, pairs, message", [
    # Cells
    (FLOP_TABLE, [(FLOP, "sky130_fd_sc_hd__clkbuf_8")] * 3, "sky130_fd_sc_hd__clkbuf_8: not one of the sinks"),
    (FLOP_TABLE, [(FLOP, "nokit__dfrtp_4")] * 3, "nokit__dfrtp_4: not one of the sinks"),
    (FLOP_TABLE, [("[[sky130_fd_sc_hd__dfrtp_4.arc]]", "[sky130_fd_sc_hd__dfrtp_4]\nnote = 1\n\n"
                   "[[sky130_fd_sc_hd__dfrtp_4.arc]]")], f"{FLOP}: holds something other than its arcs"),

    # Arc keys
    (FLOP_TABLE, [('timing_sense = "non_unate"', 'timing_sense = "non_unate"\ncorner = "tt"')],
     f"{FLOP}: arc with a missing or unknown key corner"),
    (FLOP_TABLE, [('timing_sense = "non_unate"\n', "")], f"{FLOP}: arc with a missing or unknown key timing_sense"),
    (FLOP_TABLE, [('pins = ["Q"]', "pins = []")], "arc 'CLK' to [] is garbled"),
    (FLOP_TABLE, [('pins = ["Q"]', 'pins = ["Q", "Q"]')], "arc 'CLK' to ['Q', 'Q'] is garbled"),

    # State keys
    (FLOP_TABLE, [('name = "d0"', 'name = "d0"\nweight = 1')], f"{FLOP} CLK to Q: unknown key weight"),
    (FLOP_TABLE, [('confirm = { a_543_47 = 1, Q = 1 }\n', "")], f"{FLOP} CLK to Q: missing key confirm"),
    (FLOP_TABLE, [('name = "d0"', 'name = "d 0"')], "state name 'd 0' is not a plain name"),

    # Timing type and sense
    (FLOP_TABLE, [('"non_unate"', '"positive_unate"')], "'rising_edge' with 'positive_unate' is not a sink clock arc"),
    (GATE_TABLE, [('"positive_unate"', '"non_unate"')], "'combinational' with 'non_unate' is not a sink clock arc"),
    (FLOP_TABLE, [('"rising_edge"', '"setup_rising"')], "'setup_rising' with 'non_unate' is not a sink clock arc"),

    # Edges
    (FLOP_TABLE, [('related_edge = "rise"\nedges = { Q = "fall" }', 'related_edge = "fall"\nedges = { Q = "fall" }')],
     "CLK to Q d0: related_edge 'fall' does not fit a rising_edge arc"),
    (GATE_TABLE, [('edges = { GCLK = "fall" }', 'edges = { GCLK = "rise" }')],
     "CLK to GCLK gate1_fall: a positive_unate output edge differs from its related edge"),
    (FLOP_TABLE, [('edges = { Q = "fall" }', 'edges = { Q_N = "fall" }')],
     "d0: edges {'Q_N': 'fall'} do not give rise or fall for each of ['Q']"),
    (FLOP_TABLE, [('edges = { Q = "fall" }', 'edges = { Q = "fall", Q_N = "rise" }')],
     "do not give rise or fall for each of ['Q']"),
    (FLOP_TABLE, [('edges = { Q = "fall" }', 'edges = { Q = "high" }')], "do not give rise or fall for each of ['Q']"),
    (FLOP_TABLE, [(FALL_STATE[0], RISE_STATE[0]), (FALL_STATE[1], 'confirm = { a_543_47 = 1, Q = 0 }')],
     "CLK to Q: no state makes a fall at Q"),
    (FLOP_TABLE, [(RISE_STATE[0], FALL_STATE[0]), (RISE_STATE[1], 'confirm = { a_543_47 = 0, Q = 1 }')],
     "CLK to Q: no state makes a rise at Q"),

    # Levels
    (FLOP_TABLE, [("D = 1,", "D = 0.5,")], "d1.inputs.D = 0.5 is not 0 or 1"),
    (FLOP_TABLE, [("D = 1,", "D = 2,")], "d1.inputs.D = 2 is not 0 or 1"),
    (FLOP_TABLE, [("D = 1,", "D = true,")], "d1.inputs.D = True is not 0 or 1"),
    (FLOP_TABLE, [("D = 1,", 'D = "1",')], "d1.inputs.D = '1' is not 0 or 1"),
    (FLOP_TABLE, [("a_761_289 = 1 }", "a_761_289 = 1.5 }")], "d1.nodes.a_761_289 = 1.5 is not a level between 0 and 1"),
    (FLOP_TABLE, [("a_543_47 = 0, Q = 0 }", "a_543_47 = 0, Q = 1 }")], "d1: confirms Q at 1, but a rise starts at 0"),
    (FLOP_TABLE, [("a_543_47 = 1, Q = 1 }", "a_543_47 = 1, Q = 0 }")], "d0: confirms Q at 0, but a fall starts at 1"),

    # Names
    (FLOP_TABLE, [('name = "d0"', 'name = "d1"')], f"{FLOP}: a state name is used twice"),
])
def test_bad_table_is_refused(tmp_path, base, pairs, message):
    with pytest.raises(SinkError, match=re.escape(message)):
        load_text(tmp_path, edited(base, *pairs))


def test_arc_listed_twice_is_refused(tmp_path):
    second = FLOP_TABLE.replace('"d1"', '"e1"').replace('"d0"', '"e0"')
    with pytest.raises(SinkError, match=re.escape(f"{FLOP}: an arc is listed twice")):
        load_text(tmp_path, FLOP_TABLE + second)


def test_arc_without_states_is_refused(tmp_path):
    text = FLOP_TABLE.split("\n[[sky130_fd_sc_hd__dfrtp_4.arc.state]]")[0] + "state = []\n"
    with pytest.raises(SinkError, match="no state makes a rise at Q"):
        load_text(tmp_path, text)


@pytest.mark.parametrize("value, read", [('["rising_edge"]', "['rising_edge']"),
                                         ('{ edge = "rising" }', "{'edge': 'rising'}")])
def test_timing_type_that_is_not_a_name_is_refused(tmp_path, value, read):
    message = f"{FLOP} CLK to Q: {read} with 'non_unate' is not a sink clock arc"
    with pytest.raises(SinkError, match=re.escape(message)):
        load_text(tmp_path, edited(FLOP_TABLE, ('"rising_edge"', value)))


# ARCS AGAINST THE NETLIST

def flop_subcircuit() -> Subcircuit:
    return Subcircuit(FLOP, ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
                      ["X0 a_543_47 CLK a_761_289 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                       "X1 Q a_761_289 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                       "Cw0 CLK VGND 1.721e-17"],
                      Path("/nowhere/dfrtp_4.spice"))


def flop_arcs(tmp_path) -> list[Arc]:
    return load_text(tmp_path, FLOP_TABLE)[FLOP]


def with_state(arcs: list[Arc], **changes) -> list[Arc]:
    """The arcs with the first state of the first arc changed."""
    arc = arcs[0]
    return [replace(arc, states=(replace(arc.states[0], **changes), *arc.states[1:])), *arcs[1:]]


def test_arcs_fit_the_netlist(tmp_path):
    assert sinks.check_arcs(FLOP, flop_arcs(tmp_path), flop_subcircuit()) is None


@pytest.mark.parametrize("change, message", [
    ({"inputs": {"D": 1.0}}, "CLK to Q state d1: input RESET_B has no level"),
    ({"inputs": {"D": 1.0, "RESET_B": 1.0, "SCE": 0.0}}, "CLK to Q state d1: SCE is not a side input"),
    ({"inputs": {"D": 1.0, "RESET_B": 1.0, "CLK": 0.0}}, "CLK to Q state d1: CLK is not a side input"),
    ({"nodes": {"a_543_47": 0.0, "a_999_47": 1.0}}, "CLK to Q state d1: a_999_47 is no node of /nowhere/dfrtp_4.spice"),
    ({"confirm": {"a_998_47": 0.0}}, "CLK to Q state d1: a_998_47 is no node of /nowhere/dfrtp_4.spice"),

    # Only the four nodes of an X line and the two of a C line
    ({"nodes": {"a_543_47": 0.0, "w=0.42": 1.0}}, "CLK to Q state d1: w=0.42 is no node of /nowhere/dfrtp_4.spice"),
    ({"confirm": {"sky130_fd_pr__nfet_01v8": 0.0}},
     "CLK to Q state d1: sky130_fd_pr__nfet_01v8 is no node of /nowhere/dfrtp_4.spice"),
    ({"nodes": {"1.721e-17": 0.0}}, "CLK to Q state d1: 1.721e-17 is no node of /nowhere/dfrtp_4.spice"),
])
def test_state_that_does_not_fit_the_netlist_is_refused(tmp_path, change, message):
    with pytest.raises(SinkError, match=re.escape(f"{FLOP} {message}")):
        sinks.check_arcs(FLOP, with_state(flop_arcs(tmp_path), **change), flop_subcircuit())


@pytest.mark.parametrize("change, message", [
    ({"related_pin": "CLK_N"}, "CLK_N to Q: CLK_N is not a port of /nowhere/dfrtp_4.spice"),
    ({"pins": ("Q_N",)}, "CLK to Q_N: Q_N is not a port of /nowhere/dfrtp_4.spice"),
])
def test_unknown_pin_is_refused(tmp_path, change, message):
    arcs = [replace(flop_arcs(tmp_path)[0], **change)]
    with pytest.raises(SinkError, match=re.escape(f"{FLOP} {message}")):
        sinks.check_arcs(FLOP, arcs, flop_subcircuit())


# GRIDS

def changed_tables(header, cell: str, related_pin: str, kinds, change):
    """The header with the given tables of one arc changed."""
    reference = header.cells[cell]
    timing = [replace(entry, table=change(entry.table))
              if entry.related_pin == related_pin and entry.pin == "Q" and entry.kind in kinds else entry
              for entry in reference.timing]
    return replace(header, cells={**header.cells, cell: replace(reference, timing=timing)})


def test_kit_axes_of_dfrtp_4(kit_header):
    axes = sinks.cell_axes(kit_header, FLOP, sinks.load_arcs()[FLOP])
    assert (len(axes.index_1), axes.count) == (13, 13)
    assert list(axes.grids) == [(0, "Q")]
    # kit loads 0.0005 and 0.00160702 pF, with their midpoint
    assert axes.loads[(0, "Q")][:3] == pytest.approx([0.0005, 0.00105351, 0.00160702], rel=1e-12, abs=0)
    assert axes.index_1[-2:] == pytest.approx([1.0753715, 1.5], rel=1e-12, abs=0)


def test_kit_axes_of_every_sink(kit_header):
    for cell, arcs in sinks.load_arcs().items():
        axes = sinks.cell_axes(kit_header, cell, arcs)
        assert (len(axes.index_1), axes.count) == (13, 13), cell


def test_arc_whose_tables_do_not_share_a_grid_is_refused(kit_header):
    header = changed_tables(kit_header, FLOP, "CLK", ("fall_transition",),
                            lambda table: Table(table.index_1, [2 * y for y in table.index_2], table.values))
    with pytest.raises(SinkError, match="CLK to Q tables do not share one grid"):
        sinks.cell_axes(header, FLOP, sinks.load_arcs()[FLOP])


def test_arcs_on_two_transition_axes_are_refused(kit_header):
    header = changed_tables(kit_header, LATCH, "D", nldm.KINDS,
                            lambda table: Table([2 * x for x in table.index_1], table.index_2, table.values))
    with pytest.raises(SinkError, match=f"the arcs of {LATCH} do not share one input transition axis"):
        sinks.cell_axes(header, LATCH, sinks.load_arcs()[LATCH])


def test_arcs_with_load_axes_of_two_lengths_are_refused(kit_header):
    header = changed_tables(kit_header, LATCH, "D", nldm.KINDS,
                            lambda table: Table(table.index_1, table.index_2[:-1],
                                                [row[:-1] for row in table.values]))
    with pytest.raises(SinkError, match=f"the arcs of {LATCH} do not have load axes of one length"):
        sinks.cell_axes(header, LATCH, sinks.load_arcs()[LATCH])


def test_cell_missing_from_the_header_is_refused(kit_header):
    with pytest.raises(SinkError, match=f"no cell {FLOP}"):
        sinks.cell_axes(replace(kit_header, cells={}), FLOP, sinks.load_arcs()[FLOP])


# SLOWEST

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_slowest_takes_the_greater_in_either_order(order):
    figures = {"a": [1.0, 5.0, 3.0, 7.0], "b": [2.0, 4.0, 6.0, 0.5]}
    values, names = sinks.slowest({name: figures[name] for name in order})
    assert values.tolist() == [2.0, 5.0, 6.0, 7.0]
    assert names.tolist() == ["b", "a", "b", "a"]


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_slowest_refuses_a_figure_that_is_not_finite(value):
    with pytest.raises(SinkError, match="not finite"):
        sinks.slowest({"a": [1.0, 2.0], "b": [value, 1.0]})


def test_slowest_of_no_state_is_refused():
    with pytest.raises(SinkError, match="no side state"):
        sinks.slowest({})


# RUN CONTROL

@pytest.mark.parametrize("reach, passed", [
    (300 * PS / sinks.MARGIN, True),
    (300 * PS / sinks.MARGIN * (1 + 1e-6), False),
    (0.0, False),
    (-1 * PS, False),
    (float("nan"), False),
])
def test_margin_of_the_reach_against_the_window(reach, passed):
    if passed:
        sinks.check_margin(300 * PS, reach, "cell run 4")
    else:
        with pytest.raises(SinkError, match="cell run 4: delay plus slew"):
            sinks.check_margin(300 * PS, reach, "cell run 4")


def chain(rows: int = 3, count: int = 3) -> list[Point]:
    """Runs that keep the rule. Run n gives the run after it a window of (300 + n) ps and a
    least slew of (40 + n) ps, so each run's window names the run that it followed."""
    points = []
    for index in range(rows * count):
        row, column = divmod(index, count)
        if index == 0:
            window, step = sinks.FIRST_WINDOW, sinks.FIRST_STEP
        else:
            before = index - count if column == 0 else index - 1
            window, step = (300 + before) * PS, (40 + before) * PS / sinks.STEPS_PER_SLEW
        points.append(Point(row, column, window, step, 150 * PS, (300 + index) * PS, (40 + index) * PS))
    return points


def test_runs_that_keep_the_rule_pass():
    points = chain()
    # Run 3 starts row 1 and follows run 0; run 4 follows run 3, run 6 follows run 3
    assert [point.window / PS for point in points[3:7]] == pytest.approx([300, 303, 304, 303], rel=1e-12, abs=0)
    assert points[4].step == pytest.approx(0.86 * PS, rel=1e-12, abs=0)
    sinks.check_runs(points, 3, "cell")


def test_first_run_takes_the_first_window_and_step():
    assert sinks.expected_run(None) == (2.5e-9, 0.25e-12)
    for figure in ("window", "step"):
        points = chain()
        points[0] = replace(points[0], **{figure: getattr(points[0], figure) * 1.001})
        with pytest.raises(SinkError, match=re.escape(f"cell run 0 (row 0, load 0): {figure}")):
            sinks.check_runs(points, 3, "cell")


@pytest.mark.parametrize("index", [1, 4, 8])
@pytest.mark.parametrize("figure", ["window", "step"])
@pytest.mark.parametrize("factor, passed", [(1 + 1.9e-5, True), (1 - 1.9e-5, True), (1 + 2.1e-5, False),
                                            (1 - 2.1e-5, False)])
def test_run_off_the_rule_fails_naming_the_run(index, figure, factor, passed):
    points = chain()
    points[index] = replace(points[index], **{figure: getattr(points[index], figure) * factor})
    if passed:
        sinks.check_runs(points, 3, "cell")
    else:
        row, column = divmod(index, 3)
        with pytest.raises(SinkError, match=re.escape(f"cell run {index} (row {row}, load {column}): {figure}")):
            sinks.check_runs(points, 3, "cell")


def test_first_load_of_a_row_follows_the_first_load_of_the_row_before():
    # Run 3 taking run 2, the run just before it, is off the rule
    points = chain()
    points[3] = replace(points[3], window=302 * PS, step=42 * PS / sinks.STEPS_PER_SLEW)
    message = "cell run 3 (row 1, load 0): window 3.02e-10 s, the rule gives 3e-10 s"
    with pytest.raises(SinkError, match=re.escape(message)):
        sinks.check_runs(points, 3, "cell")


def test_step_is_raised_to_the_floor():
    # A least slew of 1 ps gives 0.02 ps, under the floor of 0.05 ps
    before = Point(0, 0, sinks.FIRST_WINDOW, sinks.FIRST_STEP, 150 * PS, 300 * PS, 1 * PS)
    assert sinks.expected_run(before) == (300 * PS, 0.05 * PS)
    sinks.check_runs([before, Point(0, 1, 300 * PS, 0.05 * PS, 150 * PS, 300 * PS, 40 * PS)], 3, "cell")
    with pytest.raises(SinkError, match=re.escape("cell run 1 (row 0, load 1): step")):
        sinks.check_runs([before, Point(0, 1, 300 * PS, 0.02 * PS, 150 * PS, 300 * PS, 40 * PS)], 3, "cell")


def test_run_past_its_margin_fails():
    points = chain()
    points[5] = replace(points[5], reach=points[5].window * 1.001)
    with pytest.raises(SinkError, match=re.escape("cell run 5 (row 1, load 2): delay plus slew")):
        sinks.check_runs(points, 3, "cell")


@pytest.mark.parametrize("figure", ["window", "step"])
def test_run_of_a_nan_figure_fails(figure):
    points = chain()
    points[4] = replace(points[4], **{figure: float("nan")})
    with pytest.raises(SinkError, match=re.escape(f"cell run 4 (row 1, load 1): {figure} nan s")):
        sinks.check_runs(points, 3, "cell")


# One state, one row of two loads
ONE_ROW = Axes({(0, "Q"): Grid((0.02,), (0.001, 0.002))}, [0.02], {(0, "Q"): [0.001, 0.002]})


@pytest.mark.parametrize("window, passed", [
    ("1.00001e-10", True),
    ("1.00002e-10", True),
    ("1.00003e-10", False),
    ("9.99984e-11", True),
    ("9.99982e-11", False),
])
def test_window_read_back_from_six_digit_echoes(window, passed):
    # Run 0 ends with a delay of 40.00024999 ps and a slew of 10.00004999 ps, echoed as 40.0002
    # and 10 ps, so the rule gives 1.5 x 40.0002 + 4 x 10 = 100.0003 ps. The deck's window of
    # 100.000574945 ps is held and echoed as 100.001 ps, 7e-6 over. The echoes 100.002 and
    # 99.9984 ps are 1.7e-5 and 1.9e-5 off, inside the tolerance, and 100.003 and 99.9982 ps
    # are 2.7e-5 and 2.1e-5 off, past it.
    arc = Arc(FLOP, "CLK", ("Q",), "rising_edge", "non_unate", (tiny_state("d1", "rise"),))
    placed = sinks.placed_instances([arc])
    header = invented_header()
    windows = np.array([2.5e-9, float(window)])
    loops = {"stop": sinks.crossing_time(header, 0.02) + windows, "window": windows,
             "step": np.array([2.5e-13, 2e-13]),
             "s0_q_delay": np.array([float("4.00002e-11"), float("5.00000e-11")]),
             "s0_q_slew": np.array([float("1.00000e-11"), float("1.00000e-11")])}
    result = ngspice.Result("tt_sinks_dfrtp_4", Path(), {}, loops, 0)
    points = sinks.points_of(result, placed, [arc], ONE_ROW, header)
    assert points[0].following == pytest.approx(100.0003 * PS, rel=1e-12, abs=0)
    if passed:
        sinks.check_runs(points, 2, "cell")
    else:
        with pytest.raises(SinkError, match=re.escape("cell run 1 (row 0, load 1): window")):
            sinks.check_runs(points, 2, "cell")


# CONFIRMS

def flop_placed(tmp_path):
    return sinks.placed_instances(flop_arcs(tmp_path))


def confirm_result(placed, vdd: float = 1.8) -> ngspice.Result:
    loops = {sinks.confirm_name(item, node): np.full(3, level * vdd)
             for item in placed for node, level in item.state.confirm.items()}
    return ngspice.Result("deck", Path(), {}, loops, 0)


def test_confirm_names(tmp_path):
    placed = flop_placed(tmp_path)
    assert [item.label for item in placed] == ["s0", "s1"]
    assert sorted(confirm_result(placed).loops) == ["s0_a_543_47_held", "s0_q_held", "s1_a_543_47_held", "s1_q_held"]


@pytest.mark.parametrize("label, node, level", [("s0", "a_543_47", 0.0), ("s1", "q", 1.0)])
@pytest.mark.parametrize("off, passed", [(0.179, True), (-0.179, True), (0.181, False), (-0.181, False)])
def test_confirmed_node_against_its_level(tmp_path, label, node, level, off, passed):
    # 10% of 1.8 V is 0.18 V
    placed = flop_placed(tmp_path)
    result = confirm_result(placed)
    result.loops[f"{label}_{node}_held"][1] = level * 1.8 + off
    if passed:
        sinks.check_confirms(result, placed, 1.8, "deck dfrtp_4")
    else:
        state = {"s0": "d1", "s1": "d0"}[label]
        name = {"a_543_47": "a_543_47", "q": "Q"}[node]
        with pytest.raises(SinkError, match=re.escape(f"deck dfrtp_4: state {state} lost {name} at run 1")):
            sinks.check_confirms(result, placed, 1.8, "deck dfrtp_4")


def test_confirm_of_nan_fails(tmp_path):
    placed = flop_placed(tmp_path)
    result = confirm_result(placed)
    result.loops["s0_q_held"][2] = float("nan")
    with pytest.raises(SinkError, match=re.escape("deck dfrtp_4: state d1 lost Q at run 2: nan V")):
        sinks.check_confirms(result, placed, 1.8, "deck dfrtp_4")


# SLOWEST STATE OF A SMALL CELL

# The invented header's 3 by 3 doubled grid, rows 0.02, 0.06 and 0.1 ns, loads 1, 2 and 3 fF
TINY = Axes({(0, "Q"): Grid((0.02, 0.1), (0.001, 0.003))}, [0.02, 0.06, 0.1], {(0, "Q"): [0.001, 0.002, 0.003]})
DIAGONAL = np.eye(3, dtype=bool)
FIRST_ROW = np.array([[True] * 3, [False] * 3, [False] * 3])
CORNER = np.zeros((3, 3), dtype=bool)
CORNER[2][2] = True


def base(value: float, step_1: float, step_2: float) -> np.ndarray:
    return np.array([[value + step_1 * i + step_2 * j for j in range(3)] for i in range(3)]) * PS


def tiny_state(name: str, edge: str) -> ArcState:
    start = 0.0 if edge == "rise" else 1.0
    return ArcState(name, "rise", {"Q": edge}, {"D": 1 - start, "RESET_B": 1.0}, {"a_543_47": start}, {"Q": start})


# In cell_rise d1b is 3 ps slower than d1a on the diagonal and 5 ps faster off it. In cell_fall
# d0a is 4 ps slower on the first row and 3 ps faster below it. d1b is 1 ps slower everywhere in
# rise_transition, and d0a 1 ps slower everywhere but one corner in fall_transition.
FIGURES = {
    "d1a": {"delay": base(100, 10, 5), "slew": base(40, 4, 2)},
    "d1b": {"delay": base(100, 10, 5) + np.where(DIAGONAL, 3, -5) * PS, "slew": base(40, 4, 2) + 1 * PS},
    "d0a": {"delay": base(90, 8, 4) + np.where(FIRST_ROW, 4, -3) * PS,
            "slew": base(30, 3, 2) + np.where(CORNER, -1, 1) * PS},
    "d0b": {"delay": base(90, 8, 4), "slew": base(30, 3, 2)},
}
SLOWEST = {"cell_rise": {"d1a": 6, "d1b": 3}, "rise_transition": {"d1a": 0, "d1b": 9},
           "cell_fall": {"d0a": 3, "d0b": 6}, "fall_transition": {"d0a": 8, "d0b": 1}}
SPREAD = {"cell_rise": 5 * PS, "rise_transition": 1 * PS, "cell_fall": 4 * PS, "fall_transition": 1 * PS}


def tiny_arc(order=("d1a", "d1b", "d0a", "d0b")) -> Arc:
    edges = {"d1a": "rise", "d1b": "rise", "d0a": "fall", "d0b": "fall"}
    return Arc(FLOP, "CLK", ("Q",), "rising_edge", "non_unate", tuple(tiny_state(name, edges[name]) for name in order))


def tiny_loops(placed: list, header) -> dict[str, np.ndarray]:
    """Figures of the placed states, the held levels, and stop, window and step as the deck's rule sets them."""
    loops = {}
    for item in placed:
        for figure in ("delay", "slew"):
            loops[sinks.figure_name(item, "Q", figure)] = FIGURES[item.state.name][figure].flatten()
        loops[sinks.confirm_name(item, "Q")] = np.full(9, item.state.confirm["Q"] * header.nom_voltage)

    names = [item.state.name for item in placed]
    delays = np.array([FIGURES[name]["delay"].ravel() for name in names])
    slews = np.array([FIGURES[name]["slew"].ravel() for name in names])
    following = np.max(sinks.DELAY_MULTIPLE * delays + sinks.SLEW_MULTIPLE * slews, axis=0)
    least = np.min(slews, axis=0)
    stops, windows, steps = [], [], []
    for index in range(9):
        row, column = divmod(index, 3)
        if index == 0:
            window, step = sinks.FIRST_WINDOW, sinks.FIRST_STEP
        else:
            before = index - 3 if column == 0 else index - 1
            window, step = following[before], max(least[before] / sinks.STEPS_PER_SLEW, sinks.STEP_FLOOR)
        stops.append(sinks.crossing_time(header, TINY.index_1[row]) + window)
        windows.append(window)
        steps.append(step)
    loops["stop"], loops["window"], loops["step"] = np.array(stops), np.array(windows), np.array(steps)
    return loops


def tiny_result(arc: Arc, header) -> tuple[ngspice.Result, list]:
    placed = sinks.placed_instances([arc])
    return ngspice.Result("tt_sinks_dfrtp_4", Path(), {}, tiny_loops(placed, header), 0), placed


def tiny_parts(arc: Arc, header) -> list[Part]:
    """The tiny arc's four states run as two decks of two, each with its own chain of runs."""
    return [Part(ngspice.Result(f"tt_sinks_dfrtp_4_part{number}", Path(), {}, tiny_loops(placed, header), 0),
                 placed)
            for number, placed in enumerate(sinks.parts_of(sinks.placed_instances([arc]), 2), 1)]


@pytest.mark.parametrize("order", [("d1a", "d1b", "d0a", "d0b"), ("d0b", "d1b", "d0a", "d1a")])
def test_arc_values_take_the_slowest_state(order):
    arc = tiny_arc(order)
    result, placed = tiny_result(arc, invented_header())
    sides = sinks.arc_values([Part(result, placed)], 0, "Q", (3, 3))
    values = sides.values
    assert np.array_equal(values["cell_rise"], np.maximum(FIGURES["d1a"]["delay"], FIGURES["d1b"]["delay"]))
    assert np.array_equal(values["fall_transition"], np.maximum(FIGURES["d0a"]["slew"], FIGURES["d0b"]["slew"]))
    # d1b at 100 + 3 ps on the diagonal, d1a at 100 + 5 ps next to it
    assert values["cell_rise"][0][0] == pytest.approx(103 * PS, rel=1e-12, abs=0)
    assert values["cell_rise"][0][1] == pytest.approx(105 * PS, rel=1e-12, abs=0)
    assert sides.chosen == {kind: {name: SLOWEST[kind][name] for name in order if name in SLOWEST[kind]}
                            for kind in nldm.KINDS}
    assert sides.spread == pytest.approx(SPREAD, rel=1e-9, abs=0)


def test_arc_values_of_a_figure_that_is_not_finite_fail_naming_the_table():
    arc = tiny_arc()
    result, placed = tiny_result(arc, invented_header())
    result.loops["s2_q_slew"][7] = float("nan")
    message = "tt_sinks_dfrtp_4 arc 0 Q fall_transition: a side state's figure is not finite"
    with pytest.raises(SinkError, match=re.escape(message)):
        sinks.arc_values([Part(result, placed)], 0, "Q", (3, 3))


def test_cell_result_of_a_small_cell():
    header = invented_header()
    arc = tiny_arc()
    result, placed = tiny_result(arc, header)
    data = sinks.cell_result("tt_sinks_dfrtp_4", [Part(result, placed)], FLOP, "tt", [arc], TINY, header)
    assert (data["cell"], data["corner"], data["deck"]) == (FLOP, "tt", "tt_sinks_dfrtp_4")
    assert data["decks"] == ["tt_sinks_dfrtp_4"]
    entry = data["arcs"][0]
    assert entry["states"] == ["d1a", "d1b", "d0a", "d0b"]
    table = entry["tables"]["Q"]
    assert table["grid"] == {"index_1": [0.02, 0.1], "index_2": [0.001, 0.003]}
    assert table["slowest"] == SLOWEST
    assert table["spread"] == pytest.approx(SPREAD, rel=1e-9, abs=0)
    assert table["values"]["cell_fall"] == np.maximum(FIGURES["d0a"]["delay"], FIGURES["d0b"]["delay"]).tolist()
    assert data["greatest_window"] == sinks.FIRST_WINDOW
    # The least slew of 30 ps over 50, past the first step of 0.25 ps
    assert data["least_step"] == pytest.approx(0.25 * PS, rel=1e-12, abs=0)
    assert sorted(table["refinement"]) == ["added", "columns", "misses", "rows"]


def test_cell_result_of_a_lost_state_fails():
    header = invented_header()
    arc = tiny_arc()
    result, placed = tiny_result(arc, header)
    result.loops["s2_q_held"][4] = 0.5
    with pytest.raises(SinkError, match=re.escape(f"tt_sinks_dfrtp_4 {FLOP}: state d0a lost Q at run 4")):
        sinks.cell_result("tt_sinks_dfrtp_4", [Part(result, placed)], FLOP, "tt", [arc], TINY, header)


def test_cell_result_of_a_run_off_the_rule_fails():
    header = invented_header()
    arc = tiny_arc()
    result, placed = tiny_result(arc, header)
    result.loops["window"][5] += 1 * PS
    result.loops["stop"][5] += 1 * PS
    with pytest.raises(SinkError, match=re.escape(f"tt_sinks_dfrtp_4 {FLOP} run 5 (row 1, load 2): window")):
        sinks.cell_result("tt_sinks_dfrtp_4", [Part(result, placed)], FLOP, "tt", [arc], TINY, header)


def test_cell_result_of_a_stop_away_from_its_window_fails():
    header = invented_header()
    arc = tiny_arc()
    result, placed = tiny_result(arc, header)
    result.loops["stop"][5] += 1 * PS
    with pytest.raises(SinkError, match=re.escape("tt_sinks_dfrtp_4 run 5 (row 1, load 2): stopped")):
        sinks.cell_result("tt_sinks_dfrtp_4", [Part(result, placed)], FLOP, "tt", [arc], TINY, header)


@pytest.mark.parametrize("name", ["s1_q_delay", "s3_q_slew", "s0_q_held", "stop", "window", "step"])
def test_cell_result_without_a_measure_fails(name):
    header = invented_header()
    arc = tiny_arc()
    result, placed = tiny_result(arc, header)
    del result.loops[name]
    with pytest.raises(SinkError, match=re.escape(f"tt_sinks_dfrtp_4 {FLOP}: measure {name} missing")):
        sinks.cell_result("tt_sinks_dfrtp_4", [Part(result, placed)], FLOP, "tt", [arc], TINY, header)


# PARTS

def placed_of(count: int) -> list:
    arc = tiny_arc()
    return [sinks.Placed(f"s{number}", 0, arc.states[number % 4]) for number in range(count)]


@pytest.mark.parametrize("count, sizes", [(1, [1]), (4, [4]), (5, [3, 2]), (8, [4, 4]), (9, [3, 3, 3])])
def test_parts_of_the_placed_instances(count, sizes):
    placed = placed_of(count)
    parts = sinks.parts_of(placed, 4)
    assert [len(part) for part in parts] == sizes
    assert [item for part in parts for item in part] == placed


def test_eight_instances_run_as_two_parts_of_four():
    parts = sinks.parts_of(placed_of(8))
    assert [[item.label for item in part] for part in parts] == [["s0", "s1", "s2", "s3"], ["s4", "s5", "s6", "s7"]]


@pytest.mark.parametrize("placed, limit, message", [
    (0, 4, "no instance to place"),
    (2, 0, "part limit 0 is not a count"),
    (2, 1.5, "part limit 1.5 is not a count"),
])
def test_parts_of_nothing_or_by_a_garbled_limit_fail(placed, limit, message):
    with pytest.raises(SinkError, match=re.escape(message)):
        sinks.parts_of(placed_of(placed), limit)


@pytest.mark.parametrize("count, names", [(1, ["tt_sinks_dfrtp_4"]),
                                          (2, ["tt_sinks_dfrtp_4_part1", "tt_sinks_dfrtp_4_part2"])])
def test_part_names(count, names):
    assert [sinks.part_name("tt_sinks_dfrtp_4", number, count) for number in range(1, count + 1)] == names


def run_point(window: float, step: float) -> Point:
    return Point(0, 0, window, step, 100 * PS, 200 * PS, 20 * PS)


@pytest.mark.parametrize("names", [("part1", "part2"), ("part2", "part1")])
def test_greatest_window_and_least_step_over_the_parts(names):
    # part1 holds the greatest window and part2 the least step, each in its second run
    runs = {"part1": [run_point(2.5e-9, 0.25 * PS), run_point(3.1e-9, 0.4 * PS)],
            "part2": [run_point(2.5e-9, 0.25 * PS), run_point(0.9e-9, 0.12 * PS)]}
    ordered = {name: runs[name] for name in names}
    assert sinks.greatest_window(ordered) == 3.1e-9
    assert sinks.least_step(ordered) == 0.12 * PS


@pytest.mark.parametrize("runs, message", [({}, "no part to take the runs of"),
                                           ({"part1": [run_point(2.5e-9, 0.25 * PS)], "part2": []}, "part2: no run")])
def test_window_and_step_of_a_part_without_runs_fail(runs, message):
    for pick in (sinks.greatest_window, sinks.least_step):
        with pytest.raises(SinkError, match=re.escape(message)):
            pick(runs)


@pytest.mark.parametrize("order", [("d1a", "d1b", "d0a", "d0b"), ("d0b", "d1b", "d0a", "d1a")])
def test_cell_result_of_two_parts_matches_one_deck(order):
    header = invented_header()
    arc = tiny_arc(order)
    result, placed = tiny_result(arc, header)
    whole = sinks.cell_result("tt_sinks_dfrtp_4", [Part(result, placed)], FLOP, "tt", [arc], TINY, header)
    data = sinks.cell_result("tt_sinks_dfrtp_4", tiny_parts(arc, header), FLOP, "tt", [arc], TINY, header)
    assert data["deck"] == "tt_sinks_dfrtp_4"
    assert data["decks"] == ["tt_sinks_dfrtp_4_part1", "tt_sinks_dfrtp_4_part2"]
    assert data["arcs"] == whole["arcs"]
    assert (data["greatest_window"], data["least_step"]) == (whole["greatest_window"], whole["least_step"])


def test_missing_measure_of_a_part_names_its_deck():
    header = invented_header()
    arc = tiny_arc()
    parts = tiny_parts(arc, header)
    del parts[1].result.loops["s3_q_slew"]
    with pytest.raises(SinkError, match=re.escape(f"tt_sinks_dfrtp_4_part2 {FLOP}: measure s3_q_slew missing")):
        sinks.cell_result("tt_sinks_dfrtp_4", parts, FLOP, "tt", [arc], TINY, header)


def test_lost_state_of_a_part_names_its_deck():
    header = invented_header()
    arc = tiny_arc()
    parts = tiny_parts(arc, header)
    parts[1].result.loops["s2_q_held"][4] = 0.5
    with pytest.raises(SinkError, match=re.escape(f"tt_sinks_dfrtp_4_part2 {FLOP}: state d0a lost Q at run 4")):
        sinks.cell_result("tt_sinks_dfrtp_4", parts, FLOP, "tt", [arc], TINY, header)


@pytest.mark.parametrize("edit", [lambda parts: parts[:1], lambda parts: parts[::-1],
                                  lambda parts: parts + parts[1:]])
def test_parts_that_do_not_hold_every_instance_once_in_order_fail(edit):
    header = invented_header()
    arc = tiny_arc()
    with pytest.raises(SinkError, match=re.escape(f"{FLOP}: the parts hold the instances")):
        sinks.cell_result("tt_sinks_dfrtp_4", edit(tiny_parts(arc, header)), FLOP, "tt", [arc], TINY, header)


# CROSSING TIME

@pytest.mark.parametrize("transition, crossing", [
    # 20 ps, then half of transition / 0.6
    (0.01, 28.3333 * PS),
    (0.5, 436.667 * PS),
    (1.5, 1270 * PS),
])
def test_crossing_of_the_kit_ramp(kit_header, transition, crossing):
    assert sinks.crossing_time(kit_header, transition) == pytest.approx(crossing, rel=1e-5, abs=0)


@pytest.mark.parametrize("rise, fall", [(70.0, 50.0), (50.0, 30.0)])
def test_crossing_inside_the_last_interval_of_a_bent_edge(rise, fall):
    # At 0.02 ns the edge is at 0.5 after 10 ps and at 1 after 30 ps. A rise at 70% or a fall
    # at 30% is 0.7 of the swing, 10 + 0.4 * 20 = 18 ps, and the other edge crosses at 10 ps.
    header = invented_header()
    waveform = replace(header.driver_waveform,
                       table=Table([0.02, 0.1, 0.6], [0.0, 0.5, 1.0],
                                   [[0.0, 0.01, 0.03], [0.0, 0.05, 0.15], [0.0, 0.3, 0.9]]))
    thresholds = dict(header.thresholds, input_threshold_pct_rise=rise, input_threshold_pct_fall=fall)
    header = replace(header, driver_waveform=waveform, thresholds=thresholds)
    assert sinks.crossing_time(header, 0.02) == pytest.approx(38 * PS, rel=1e-9, abs=0)


# DECK

@pytest.fixture(scope="module")
def flop_deck(kit_header):
    arcs = sinks.load_arcs()[FLOP]
    subcircuit = read_subcircuit(EXTRACTED / f"{FLOP}.spice", FLOP)
    axes = sinks.cell_axes(kit_header, FLOP, arcs)
    [(deck, placed)] = sinks.cell_decks("tt_sinks_dfrtp_4", kit_header, "* header", subcircuit, arcs, axes)
    return deck, placed, arcs


def test_deck_declares_every_run(flop_deck):
    deck, placed, _ = flop_deck
    assert deck.text.splitlines()[0] == f"Sink clock arcs of {FLOP}"
    # 13 rows of 13 loads, each row held to its crossing plus 40 ns
    assert deck.runs == 169 and [transient.runs for transient in deck.transients] == [13] * 13
    assert deck.transients[0].stop == pytest.approx(28.3333 * PS + 40e-9, rel=1e-9, abs=0)
    assert deck.transients[-1].stop == pytest.approx(1270 * PS + 40e-9, rel=1e-9, abs=0)
    assert deck.max_points == sinks.MAX_POINTS
    ngspice.check_steps(deck)


def test_deck_sets_each_state(flop_deck):
    deck, placed, _ = flop_deck
    assert [item.state.name for item in placed] == ["d1", "d0"]
    ics = [line for line in deck.text.splitlines() if line.startswith(".ic")]
    assert ics == [".ic v(xs0.a_543_47)=0", ".ic v(xs0.a_761_289)=1.8", ".ic v(xs0.a_1108_47)=0",
                   ".ic v(xs0.a_1283_21)=1.8", ".ic v(out_s0_q)=0",
                   ".ic v(xs1.a_543_47)=1.8", ".ic v(xs1.a_761_289)=0", ".ic v(xs1.a_1108_47)=1.8",
                   ".ic v(xs1.a_1283_21)=0", ".ic v(out_s1_q)=1.8"]
    # Ports CLK D RESET_B VGND VNB VPB VPWR Q, with D high in d1 and low in d0
    assert f"Xs0 edge_rise vpwr vpwr vgnd vgnd vpwr vpwr out_s0_q {FLOP}" in deck.text
    assert f"Xs1 edge_rise vgnd vpwr vgnd vgnd vpwr vpwr out_s1_q {FLOP}" in deck.text
    assert "compose load_0_q values 5.000000000e-16 1.053510000e-15 1.607020000e-15" in deck.text
    assert not re.search(r"\bm\s*=", deck.text, re.I)


def test_deck_prints_every_loop(flop_deck):
    deck, placed, arcs = flop_deck
    names = sinks.loop_names(placed, arcs)
    assert names == ["stop", "window", "step",
                     "s0_a_543_47_held", "s0_a_761_289_held", "s0_q_held", "s0_q_delay", "s0_q_slew",
                     "s1_a_543_47_held", "s1_a_761_289_held", "s1_q_held", "s1_q_delay", "s1_q_slew"]
    assert deck.loops == {name: 169 for name in names}
    for name in names:
        assert f'echo "{name}_$index = $&{name}"' in deck.text, name


@pytest.mark.parametrize("doubled", [0, 1])
def test_each_arc_of_a_shared_output_takes_its_own_first_load(kit_header, doubled):
    # GATE_N to Q runs d1 and d0 as s0 and s1, D to Q runs open_d_rise and open_d_fall as s2 and
    # s3. Both arcs start at the kit's 0.5 fF, so one of them is doubled to 1 fF.
    arcs = sinks.load_arcs()[LATCH]
    subcircuit = read_subcircuit(EXTRACTED / f"{LATCH}.spice", LATCH)
    axes = sinks.cell_axes(kit_header, LATCH, arcs)
    loads = [2 * load for load in axes.loads[(doubled, "Q")]]
    axes = replace(axes, loads={**axes.loads, (doubled, "Q"): loads})
    [(deck, placed)] = sinks.cell_decks("tt_sinks_dlxtn_1", kit_header, "* header", subcircuit, arcs, axes)
    assert [(item.label, item.arc) for item in placed] == [("s0", 0), ("s1", 0), ("s2", 1), ("s3", 1)]
    first = {arc: "1.000000000e-15" if arc == doubled else "5.000000000e-16" for arc in (0, 1)}
    for item in placed:
        assert f"cload_{item.label}_q out_{item.label}_q 0 {first[item.arc]}" in deck.text.splitlines(), item.label
    assert f"compose load_{doubled}_q values 1.000000000e-15 1.810450000e-15" in deck.text


def kit_decks(header, cell: str) -> tuple[list, list]:
    arcs = sinks.load_arcs()[cell]
    subcircuit = read_subcircuit(EXTRACTED / f"{cell}.spice", cell)
    axes = sinks.cell_axes(header, cell, arcs)
    return sinks.cell_decks(f"tt_sinks_{cell.split('__')[-1]}", header, "* header", subcircuit, arcs, axes), arcs


def test_deck_of_eight_instances_runs_as_two_parts(kit_header):
    cell = "sky130_fd_sc_hd__sdfbbp_1"
    decks, arcs = kit_decks(kit_header, cell)
    assert [deck.name for deck, _ in decks] == ["tt_sinks_sdfbbp_1_part1", "tt_sinks_sdfbbp_1_part2"]
    for number, (deck, placed) in enumerate(decks, 1):
        labels = [f"s{index}" for index in range(4 * number - 4, 4 * number)]
        assert [item.label for item in placed] == labels
        assert deck.text.splitlines()[0] == f"Sink clock arcs of {cell}, part {number} of 2"
        assert re.findall(r"^X(s\d+) ", deck.text, re.M) == labels
        assert deck.loops == {name: 169 for name in sinks.loop_names(placed, arcs)}
        assert deck.runs == 169
        ngspice.check_steps(deck)
    # Q rises in the first four states and falls in the last four
    assert {item.state.edges["Q"] for item in decks[0][1]} == {"rise"}
    assert {item.state.edges["Q"] for item in decks[1][1]} == {"fall"}


def test_part_holds_only_the_edge_sources_that_it_needs(kit_header):
    decks, _ = kit_decks(kit_header, "sky130_fd_sc_hd__sdlclkp_2")
    assert [len(placed) for _, placed in decks] == [3, 3]
    for (deck, placed), edge in zip(decks, ("rise", "fall")):
        assert {item.state.related_edge for item in placed} == {edge}
        assert re.findall(r"^V(edge_\w+) ", deck.text, re.M) == [f"edge_{edge}"]
        assert re.findall(r"^alter @v(edge_\w+)\[pwl\]", deck.text, re.M) == [f"edge_{edge}"] * 13


def test_deck_refuses_arcs_that_do_not_fit_the_netlist(kit_header):
    arcs = with_state(sinks.load_arcs()[FLOP], nodes={"a_999_47": 0.0})
    subcircuit = read_subcircuit(EXTRACTED / f"{FLOP}.spice", FLOP)
    with pytest.raises(SinkError, match="a_999_47 is no node of"):
        sinks.cell_decks("deck", kit_header, "* header", subcircuit, arcs, sinks.cell_axes(kit_header, FLOP, arcs))


# WRITTEN ARCS

# Kit points 0.1, 0.3, 0.5 ns and 10, 30, 50 fF, with their midpoints
AXIS_1 = [0.1, 0.2, 0.3, 0.4, 0.5]
AXIS_2 = [0.01, 0.02, 0.03, 0.04, 0.05]
BASES = {"cell_rise": 100 * PS, "cell_fall": 90 * PS, "rise_transition": 40 * PS, "fall_transition": 30 * PS}


def written_table(misses=()) -> dict:
    # Each figure rises 2 ps a row and 1 ps a column, exact under bilinear interpolation
    values = {kind: [[value + (2 * i + j) * PS for j in range(5)] for i in range(5)] for kind, value in BASES.items()}
    return {"time_scale": 1e-9, "capacitance_scale": 1e-12, "index_1": list(AXIS_1), "index_2": list(AXIS_2),
            "values": values, "refinement": {"rows": [0, 2, 4], "columns": [0, 2, 4], "added": [],
                                             "misses": [asdict(miss) for miss in misses]}}


def miss(arc_ratio: float) -> CellMiss:
    return CellMiss("cell_rise", (0.1, 0.3), (0.01, 0.03), 2 * arc_ratio, arc_ratio)


def cell_entry(cell: str, arcs) -> dict:
    return {"cell": cell, "arcs": [{"related_pin": related, "pins": list(tables), "timing_type": timing_type,
                                    "timing_sense": sense, "tables": tables}
                                   for related, timing_type, sense, tables in arcs]}


@pytest.mark.parametrize("ratios", [(1.3, 1.6, 0.8), (1.6, 1.3, 0.8)])
def test_arc_tables_leave_out_an_output_past_the_arc_bound(ratios):
    result = cell_entry("sky130_fd_sc_hd__sdfbbp_1", [
        ("CLK", "rising_edge", "non_unate",
         {"Q": written_table([miss(0.7)]), "Q_N": written_table([miss(ratio) for ratio in ratios])})])
    written, left = sinks.arc_tables(result, invented_header())
    assert left == [("CLK", "Q_N", 1.6)]
    assert [(arc.related_pin, arc.pin, arc.template) for arc in written] == [
        ("CLK", "Q", "polar_sdfbbp_1_clk_q_3x3")]


def test_arc_tables_in_library_units():
    result = cell_entry(LATCH, [("GATE_N", "falling_edge", "non_unate", {"Q": written_table()}),
                                ("D", "combinational", "positive_unate", {"Q": written_table()})])
    written, left = sinks.arc_tables(result, invented_header())
    assert left == []
    assert all(isinstance(arc, ArcTables) for arc in written)
    assert [arc.template for arc in written] == ["polar_dlxtn_1_gate_n_q_3x3", "polar_dlxtn_1_d_q_3x3"]
    first, second = written
    assert (first.timing_type, first.timing_sense, second.timing_type, second.timing_sense) == (
        "falling_edge", "non_unate", "combinational", "positive_unate")
    assert first.index_1 == (0.1, 0.3, 0.5) and first.index_2 == (0.01, 0.03, 0.05)
    # cell_fall at 0.5 ns, 0.05 pF is 90 + 8 + 4 ps, 0.102 ns
    assert first.tables["cell_fall"][2][2] == pytest.approx(0.102, rel=1e-12, abs=0)
    assert first.tables["rise_transition"][0][0] == pytest.approx(0.04, rel=1e-12, abs=0)


def test_template_names_are_unique_over_the_sinks():
    names = [sinks.template_name(cell, {"related_pin": arc.related_pin}, pin, 7, 7)
             for cell, arcs in sinks.load_arcs().items() for arc in arcs for pin in arc.pins]
    assert len(set(names)) == len(names) == 8


def drop_table(result):
    del result["arcs"][0]["tables"]["Q"]


def drop_kind(result):
    del result["arcs"][0]["tables"]["Q"]["values"]["cell_fall"]


def drop_rows(result):
    del result["arcs"][0]["tables"]["Q"]["refinement"]["rows"]


def off_grid(result):
    result["arcs"][0]["tables"]["Q"]["refinement"]["rows"] = [0, 4]


@pytest.mark.parametrize("edit", [
    lambda result: result.pop("arcs"),
    lambda result: result.update(arcs="garbled"),
    lambda result: result["arcs"][0].pop("pins"),
    lambda result: result["arcs"][0].pop("timing_sense"),
    drop_table,
    drop_kind,
    drop_rows,
    off_grid,
])
def test_garbled_result_raises(edit):
    result = cell_entry(FLOP, [("CLK", "rising_edge", "non_unate", {"Q": written_table()})])
    edit(result)
    with pytest.raises(SinkError, match=FLOP):
        sinks.arc_tables(result, invented_header())


def test_result_without_its_cell_raises():
    result = cell_entry(FLOP, [("CLK", "rising_edge", "non_unate", {"Q": written_table()})])
    del result["cell"]
    with pytest.raises(SinkError, match=re.escape("sink arc results name no cell: None")):
        sinks.arc_tables(result, invented_header())


# FIGURES ABOVE ZERO

@pytest.mark.parametrize("value, passed", [(1e-18, True), (0.0, False), (-24.8 * PS, False), (float("nan"), False)])
def test_state_figure_must_be_above_zero(value, passed):
    header = invented_header()
    arc = tiny_arc()
    result, placed = tiny_result(arc, header)
    result.loops[sinks.figure_name(placed[0], "Q", "delay")][4] = value
    if passed:
        sinks.check_figures(result, placed, [arc], "deck")
    else:
        with pytest.raises(SinkError, match=re.escape(f"deck: state {placed[0].state.name} Q delay at run 4")):
            sinks.check_figures(result, placed, [arc], "deck")


def test_garbled_measure_of_a_sink_deck_fails(kit_header):
    arcs = sinks.built_arcs([FLOP])[FLOP]
    subcircuit = read_subcircuit(Path("build/netlist/extracted") / f"{FLOP}.spice", FLOP)
    axes = sinks.cell_axes(kit_header, FLOP, arcs)
    axes.index_1 = axes.index_1[:1]
    axes.loads = {key: loads[:2] for key, loads in axes.loads.items()}
    [(deck, placed)] = sinks.cell_decks("garbled", kit_header, "* header", subcircuit, arcs, axes)
    lines = [f"{name}_{index} = 1e-10" for name in deck.loops for index in range(2)] + ["points = 10"]
    lines[3] = lines[3].replace("1e-10", "1e-1O")
    with pytest.raises(ngspice.SimulationError, match="is not a number"):
        ngspice.parse("\n".join(lines), deck)
