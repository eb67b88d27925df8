import dataclasses
import types
from pathlib import Path

import pytest

from polar.library import liberty
from polar.net import ceff, spef, verilog, wire
from polar.sta import opensta, sdf, stacheck

PS = 1e-12
FF = 1e-15
EDGES = ("rise", "fall")
HERE = Path(__file__).resolve().parent
TREES = HERE / "cases" / "trees"
HAND = HERE / "cases" / "sdf"
LIBRARY = HERE.parent / "lib" / "polar_hd__tt_025C_1v80.lib"
BUFFER = "sky130_fd_sc_hd__clkbuf_8"
FLOP = "sky130_fd_sc_hd__dfrtp_4"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
GATE = "sky130_fd_sc_hd__sdlclkp_2"


@pytest.fixture(scope="module")
def written(tmp_path_factory) -> liberty.LibraryHeader:
    return liberty.read_header(LIBRARY, [BUFFER, FLOP, LATCH, GATE], tmp_path_factory.mktemp("cache"))


def edge_result(edge: str, pin_delay: float, sinks: dict[str, tuple[float, float]]) -> ceff.EdgeResult:
    """A loop result with only the figures that the SDF reads set apart."""
    return ceff.EdgeResult(
        net="clk", edge=edge, input_slew=50 * PS, total_capacitance=2 * FF, pi=wire.PiModel(0.0, 80.0, 2 * FF),
        load=ceff.Load(ceff.LUMPED, 0.0, 0.0, 2 * FF), driver_resistance=300.0, ceff=2 * FF, steps=1,
        output_capacitance=1 * FF, start=0.0, table_delay=pin_delay, table_slew=20 * PS, second_capacitance=2 * FF,
        tail_resistance=300.0, join=pin_delay, later=pin_delay, pin_delay=pin_delay, pin_slew=22 * PS,
        sinks=tuple(ceff.SinkResult(name, FLOP, name.split(":")[1], delay, slew, 0.0, delay, delay, slew)
                    for name, (delay, slew) in sinks.items()))


# WRITER

def test_one_resistor_case_matches_the_file_written_by_hand(written):
    tree = spef.read_file(TREES / "resistor_a.spef")
    tree = dataclasses.replace(tree, driver=dataclasses.replace(tree.driver, cell=BUFFER),
                               loads=(dataclasses.replace(tree.loads[0], cell=FLOP),))
    results = {"rise": edge_result("rise", 99.5432 * PS, {"s1:CLK": (99.7041 * PS, 22.6 * PS)}),
               "fall": edge_result("fall", 124.7428 * PS, {"s1:CLK": (124.8811 * PS, 23.5 * PS)})}
    arcs = [sdf.ArcFigure("s1", FLOP, "CLK", "Q", "rising_edge", "rise", "rise", 22.6 * PS, 0.0, 371.2094 * PS,
                          38 * PS),
            sdf.ArcFigure("s1", FLOP, "CLK", "Q", "rising_edge", "fall", "rise", 22.6 * PS, 0.0, 467.5446 * PS,
                          52 * PS)]
    text = sdf.text(sdf.net_timing(tree, results, arcs, written))
    assert text == (HAND / "resistor_a.sdf").read_text()


def test_escape_keeps_the_divider_and_escapes_the_rest():
    assert sdf.escape("g_enable[3].g_next.u_ff/CLK") == r"g_enable\[3\]\.g_next\.u_ff/CLK"
    assert sdf.escape("drv/X") == "drv/X"


@pytest.mark.parametrize("seconds, text", [(1.2344e-12, "(1.234::1.234)"), (1.2346e-12, "(1.235::1.235)"),
                                           (-0.0004e-12, "(0.000::0.000)"), (-2.5e-12, "(-2.500::-2.500)")])
def test_value_rounds_to_the_printed_digit(seconds, text):
    assert sdf.value(seconds, "arc") == text


@pytest.mark.parametrize("seconds", [float("nan"), float("inf"), "1.0", True, None])
def test_value_refuses_what_is_not_a_finite_number(seconds):
    with pytest.raises(sdf.SdfError):
        sdf.value(seconds, "arc")


# CLOCK EDGES

@pytest.mark.parametrize("timing_type, sense, edge, start", [
    ("rising_edge", "non_unate", "rise", "rise"), ("rising_edge", "non_unate", "fall", "rise"),
    ("falling_edge", "non_unate", "rise", "fall"), ("falling_edge", "non_unate", "fall", "fall"),
    ("combinational", "positive_unate", "rise", "rise"), ("combinational", "positive_unate", "fall", "fall"),
    ("combinational", "negative_unate", "rise", "fall"), ("combinational", "negative_unate", "fall", "rise")])
def test_each_output_edge_follows_its_clock_edge(timing_type, sense, edge, start):
    assert sdf.input_edge(timing_type, sense, edge, "arc") == start


def test_a_non_unate_combinational_clock_arc_is_refused():
    with pytest.raises(sdf.SdfError):
        sdf.input_edge("combinational", "non_unate", "rise", "arc")


@pytest.mark.parametrize("rise, fall", [(30 * PS, 90 * PS), (90 * PS, 30 * PS)])
def test_arc_figures_read_the_slew_of_the_triggering_edge(written, rise, fall):
    tree = spef.read_file(TREES / "balanced_a.spef")
    module = verilog.top(verilog.read_file(TREES / "balanced_a.v"))
    cells = {instance.name: instance.cell for instance in module.instances}
    known = tuple(dataclasses.replace(load, cell=cells[load.instance]) for load in tree.loads
                  if cells[load.instance] in (FLOP, LATCH, GATE))
    assert {load.cell for load in known} == {FLOP, LATCH, GATE}
    tree = dataclasses.replace(tree, loads=known)
    slews = {"rise": rise, "fall": fall}
    results = {edge: edge_result(edge, 100 * PS, {load.name: (101 * PS, slews[edge]) for load in known})
               for edge in EDGES}
    loads = {(load.instance, pin, edge): 0.0 for load in known for pin in ("Q", "GCLK") for edge in EDGES}
    figures = sdf.arc_figures(tree, results, written, loads)
    assert {(figure.cell, figure.edge) for figure in figures} == {(cell, edge) for cell in (FLOP, LATCH, GATE)
                                                                  for edge in EDGES}
    for figure in figures:
        expected = {FLOP: "rise", LATCH: "fall"}.get(figure.cell, figure.edge)
        assert figure.input_edge == expected
        assert figure.input_slew == slews[expected]


def test_arc_figure_is_the_table_at_the_clock_pin_slew(written):
    """One lookup of the flop's clock arc by hand, bilinear on its own grid."""
    timing = next(item for item in written.cells[FLOP].timing if item.kind == "cell_rise")
    table = timing.table
    slew = (table.index_1[1] + table.index_1[2]) / 2
    load = (table.index_2[0] + table.index_2[1]) / 2
    corners = [table.values[1][0], table.values[1][1], table.values[2][0], table.values[2][1]]
    hand = sum(corners) / 4
    tables = ceff.driver_tables(written, FLOP, "Q", "CLK")
    value = tables.value("delay", "rise", slew * written.time_scale, load * written.capacitance_scale, "hand")
    assert value == pytest.approx(hand * written.time_scale, rel=1e-12, abs=0)


# OUTPUT LOADS

def test_a_port_load_adds_nothing_and_a_pin_adds_its_capacitance(written):
    module = verilog.read("""
module chain (clk_in, out);
  input clk_in;
  output out;
  wire clk, q;
  sky130_fd_sc_hd__clkbuf_8 drv (.A(clk_in), .X(clk));
  sky130_fd_sc_hd__dfrtp_4 s1 (.CLK(clk), .Q(out));
  sky130_fd_sc_hd__dfrtp_4 s2 (.CLK(clk), .Q(q));
  sky130_fd_sc_hd__clkbuf_8 next (.A(q), .X());
endmodule
""")["chain"]
    first = spef.read_file(TREES / "resistor_a.spef").loads[0]
    loads = (dataclasses.replace(first, cell=FLOP), dataclasses.replace(first, name="s2:CLK", cell=FLOP))
    found, unknown = sdf.output_loads(types.SimpleNamespace(loads=loads), written, module)
    assert unknown == {}
    capacitance = liberty.input_capacitances(written, BUFFER)["A"]
    for edge in EDGES:
        assert found[("s1", "Q", edge)] == 0.0
        assert found[("s2", "Q", edge)] == capacitance[edge]


def test_a_load_pin_of_a_cell_that_the_library_lacks_leaves_the_arc_out(written):
    module = verilog.read("""
module chain (clk_in);
  input clk_in;
  wire clk, q;
  sky130_fd_sc_hd__clkbuf_8 drv (.A(clk_in), .X(clk));
  sky130_fd_sc_hd__dfrtp_4 s1 (.CLK(clk), .Q(q));
  sky130_fd_sc_hd__inv_1 other (.A(q), .Y());
endmodule
""")["chain"]
    tree = spef.read_file(TREES / "resistor_a.spef")
    tree = dataclasses.replace(tree, loads=(dataclasses.replace(tree.loads[0], cell=FLOP),))
    loads, unknown = sdf.output_loads(tree, written, module)
    assert loads == {} and list(unknown) == ["s1/Q"] and "inv_1" in unknown["s1/Q"]
    with pytest.raises(sdf.SdfError, match="inv_1"):
        sdf.case_loads(tree, written, module)


# READ BACK

def _arrivals(sdf_file: Path, tmp_path: Path, written) -> tuple[dict, dict]:
    tree = spef.read_file(TREES / "resistor_a.spef")
    tree = dataclasses.replace(tree, driver=dataclasses.replace(tree.driver, cell=BUFFER),
                               loads=(dataclasses.replace(tree.loads[0], cell=FLOP),))
    arcs = opensta.net_arcs(tree, written)
    environment = {"POLAR_LIBERTY": str(LIBRARY), "POLAR_VERILOG": str(TREES / "resistor_a.v"),
                   "POLAR_DESIGN": "resistor_a", "POLAR_NET": "clk", "POLAR_CLOCK": "clk_in",
                   "POLAR_SLEW_PS": "50", "POLAR_SDF": str(sdf_file)}
    text = opensta.run(opensta.Run("resistor_a read back", opensta.READBACK_SCRIPT, environment, tmp_path / "run"))
    timing = sdf.TimingFile("resistor_a", (
        sdf.CellPath("drv", BUFFER, "A", None, "X", sdf.Delay(99.5432 * PS, 124.7428 * PS), driver=True),
        sdf.CellPath("s1", FLOP, "CLK", "posedge", "Q", sdf.Delay(371.2094 * PS, 467.5446 * PS))),
        (sdf.Interconnect("drv/X", "s1/CLK", sdf.Delay(0.1609 * PS, 0.1383 * PS)),))
    return stacheck.expected_arrivals(timing), opensta.read_back(text, arcs, "resistor_a read back")


def test_hand_file_reads_back_within_its_digit(tmp_path, written):
    expected, measured = _arrivals(HAND / "resistor_a.sdf", tmp_path, written)
    gate = stacheck.readback_gate(stacheck.readback_items(expected, measured, "resistor_a"))
    assert gate.passed, gate.line()


def test_file_with_rise_and_fall_swapped_fails_the_read_back(tmp_path, written):
    expected, measured = _arrivals(HAND / "resistor_a_swapped.sdf", tmp_path, written)
    gate = stacheck.readback_gate(stacheck.readback_items(expected, measured, "resistor_a"))
    assert not gate.passed
    assert gate.value > 1000
