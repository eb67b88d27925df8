import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from invented import invented_header
from polar.run import ngspice
from polar.run.netlist import NetlistError
from polar.library.liberty import CellReference, LibraryHeader, PinReference
from polar.library.table import Table
from polar.receiver import cbcm
from polar.net import ceff, reference, spef
from polar.net.reference import ReferenceError
from polar.net.spef import Connection, RcTree

PS = 1e-12
FEMTO = 1e-15
BUFFER = "sky130_fd_sc_hd__clkbuf_8"
FLOP = "sky130_fd_sc_hd__dfrtp_4"
BUFFER_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "X")
FLOP_PORTS = ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q")
RESISTOR = Path(__file__).parent / "cases" / "trees" / "resistor_a.spef"
STATES = {"s1:CLK": {"rise": "d1_q1", "fall": "d0_q0"}}
HEADER_TEXT = "* corner lines"


# INVENTED INPUTS

def make_header(clock=(0.0018, 0.0017), **changes) -> LibraryHeader:
    flop = CellReference(FLOP, 26.3, {
        "CLK": PinReference("CLK", "input", sum(clock) / 2, *clock),
        "D": PinReference("D", "input", 0.0019, 0.0019, 0.0019),
        "RESET_B": PinReference("RESET_B", "input", 0.0032, 0.0032, 0.0032),
        "Q": PinReference("Q", "output"),
    })
    return invented_header(cells={FLOP: flop}, **changes)


def flat_tables(delay=30 * PS, rise_slew=10 * PS, fall_slew=20 * PS) -> ceff.DriverTables:
    """Tables in seconds and farads that give the same figures at every point."""
    index_1, index_2 = [10 * PS, 200 * PS], [1 * FEMTO, 100 * FEMTO]

    def flat(value):
        return Table(index_1, index_2, [[value, value], [value, value]])

    return ceff.DriverTables(BUFFER, {"rise": flat(delay), "fall": flat(delay)},
                             {"rise": flat(rise_slew), "fall": flat(fall_slew)})


def write_netlist(root: Path, cell: str, ports, lines) -> Path:
    folder = root / "netlist" / "extracted"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text("\n".join([f"* {cell}, invented", f".subckt {cell} {' '.join(ports)}", *lines,
                               f".ends {cell}", ""]))
    return path


@pytest.fixture
def root(tmp_path) -> Path:
    write_netlist(tmp_path, BUFFER, BUFFER_PORTS,
                  ["X0 VGND A a_110_47 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                   "X1 X a_110_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"])
    write_netlist(tmp_path, FLOP, FLOP_PORTS,
                  ["X0 a_543_47 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                   "X1 a_761_289 D a_543_47 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                   "X2 a_1108_47 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
                   "X3 Q a_1283_21 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"])
    return tmp_path


@pytest.fixture(scope="module")
def tree() -> RcTree:
    return spef.read_file(RESISTOR)


def deck(root, tree, header=None, tables=None, states=None, input_slew=50 * PS):
    return reference.case_deck("tt_resistor_a", tree, header or make_header(), HEADER_TEXT,
                               tables or flat_tables(), input_slew, states or STATES, root)


def measure(text: str, name: str) -> str:
    match = re.search(rf"^meas tran {name} (.*)$", text, re.M)
    assert match, f"no measure {name}"
    return match.group(1)


def run_control(text: str) -> tuple[float, float, float]:
    match = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert match, "no tran line"
    return tuple(float(value) for value in match.groups())


# DECK TEXT

def test_title_line_comes_first(root, tree):
    text = deck(root, tree)[0].text
    assert text.splitlines()[0] == "Clock net reference of tt_resistor_a"
    assert HEADER_TEXT in text
    assert f'.include "{(root / "netlist" / "extracted" / f"{BUFFER}.spice").resolve()}"' in text
    assert f'.include "{(root / "netlist" / "extracted" / f"{FLOP}.spice").resolve()}"' in text


def test_one_driver_instance_per_edge(root, tree):
    text = deck(root, tree)[0].text
    drivers = re.findall(rf"^X\S+ .* {BUFFER}$", text, re.M)
    assert drivers == [f"Xrise_drv rise_a vgnd vgnd vpwr vpwr rise_x {BUFFER}",
                       f"Xfall_drv fall_a vgnd vgnd vpwr vpwr fall_x {BUFFER}"]
    assert re.search(r"^Vrise_a rise_a 0 pwl\(0 0\.000000 ", text, re.M)
    assert re.search(r"^Vfall_a fall_a 0 pwl\(0 1\.800000 ", text, re.M)


def test_tree_copy_per_edge(root, tree):
    text = deck(root, tree)[0].text
    assert "Rrise_net_1 rise_x rise_net_1 80" in text.splitlines()
    assert "Rfall_net_1 fall_x fall_net_1 80" in text.splitlines()


@pytest.mark.parametrize("edge, state, level", [("rise", "d1_q1", 1), ("fall", "d0_q0", 0)])
def test_sink_in_its_own_state(root, tree, edge, state, level):
    lines = deck(root, tree)[0].text.splitlines()
    label = f"{edge}_s0"
    assert f"* s1:CLK {FLOP} in state {state}" in lines
    assert f"X{label} pin_{label} in_{label}_d in_{label}_reset_b vgnd vgnd vpwr vpwr out_{label}_q {FLOP}" in lines
    assert f"Vin_{label}_d in_{label}_d 0 {1.8 * level:g}" in lines
    assert f"Vin_{label}_reset_b in_{label}_reset_b 0 1.8" in lines
    nodes = next(item for item in cbcm.load_states()[FLOP].pins["CLK"] if item.name == state).nodes
    for node, value in nodes.items():
        assert f".ic v(x{label}.{node})={value * 1.8:g}" in lines
    assert f".ic v(out_{label}_q)={level * 1.8:g}" in lines


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_tap_from_the_tree_node_to_the_pin(root, tree, edge):
    assert f"V{edge}_s0_tap {edge}_net_1 pin_{edge}_s0 0" in deck(root, tree)[0].text.splitlines()


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sink_delay_from_input_threshold_to_input_threshold(root, tree, edge):
    text = deck(root, tree)[0].text
    assert measure(text, f"{edge}_delay_0") == (f"trig v({edge}_a) val=0.900000 {edge}=1 "
                                                 f"targ v(pin_{edge}_s0) val=0.900000 {edge}=1")
    assert f'echo "{edge}_delay_0 = $&{edge}_delay_0"' in text


def test_thresholds_of_each_edge_are_its_own(root, tree):
    thresholds = dict(make_header().thresholds, input_threshold_pct_rise=40.0, input_threshold_pct_fall=60.0,
                      output_threshold_pct_rise=45.0)
    text = deck(root, tree, make_header(thresholds=thresholds))[0].text
    assert measure(text, "rise_delay_0") == ("trig v(rise_a) val=0.720000 rise=1 "
                                             "targ v(pin_rise_s0) val=0.720000 rise=1")
    assert measure(text, "fall_delay_0") == ("trig v(fall_a) val=1.080000 fall=1 "
                                             "targ v(pin_fall_s0) val=1.080000 fall=1")
    assert measure(text, "rise_pin_delay") == "trig v(rise_a) val=0.720000 rise=1 targ v(rise_x) val=0.810000 rise=1"


@pytest.mark.parametrize("derate, shown", [(1.0, "1"), (0.5, "0.5")])
def test_slews_over_the_derate(root, tree, derate, shown):
    text = deck(root, tree, make_header(slew_derate_from_library=derate))[0].text
    assert measure(text, "rise_slew_0_span") == ("trig v(pin_rise_s0) val=0.360000 rise=1 "
                                                  "targ v(pin_rise_s0) val=1.440000 rise=1")
    assert measure(text, "fall_slew_0_span") == ("trig v(pin_fall_s0) val=1.440000 fall=1 "
                                                  "targ v(pin_fall_s0) val=0.360000 fall=1")
    assert f"let rise_slew_0 = rise_slew_0_span / {shown}" in text.splitlines()
    assert f"let fall_pin_slew = fall_pin_slew_span / {shown}" in text.splitlines()


def test_confirm_measures_of_each_sink(root, tree):
    text = deck(root, tree)[0].text
    for edge in ("rise", "fall"):
        for kind in ("min", "max"):
            assert measure(text, f"confirm_{edge}_s0_q_{kind}") == f"{kind} v(out_{edge}_s0_q)"


def test_loops_and_scalars(root, tree):
    result, placed = deck(root, tree)
    assert result.name == "reference_tt_resistor_a"
    assert set(result.scalars) == {"confirm_rise_s0_q_min", "confirm_rise_s0_q_max", "confirm_fall_s0_q_min",
                                   "confirm_fall_s0_q_max", "rise_pin_delay", "rise_pin_slew", "fall_pin_delay",
                                   "fall_pin_slew"}
    assert result.loops == {"rise_delay": 1, "rise_slew": 1, "fall_delay": 1, "fall_slew": 1}
    assert [(item.sink, item.instance.label, item.instance.state.name) for edge in ("rise", "fall")
            for item in placed[edge]] == [("s1:CLK", "rise_s0", "d1_q1"), ("s1:CLK", "fall_s0", "d0_q0")]


# RUN LENGTH

@pytest.mark.parametrize("rise_slew, fall_slew", [(10 * PS, 20 * PS), (20 * PS, 10 * PS)])
@pytest.mark.parametrize("clock", [(0.0018, 0.0017), (0.0017, 0.0018)])
def test_max_step_is_a_fiftieth_of_the_fastest_slew(root, tree, rise_slew, fall_slew, clock):
    result = deck(root, tree, make_header(clock), flat_tables(30 * PS, rise_slew, fall_slew))[0]
    step, stop, max_step = run_control(result.text)
    assert step == max_step == pytest.approx(0.2 * PS, rel=1e-6, abs=0)

    # 20 ps start, 62.5 ps edge, four times 30 + 20 ps, twelve Elmore delays of 80 ohm by 1.8 fF
    assert stop == pytest.approx((20 + 62.5 + 4 * 50 + 12 * 0.144) * PS, rel=1e-6, abs=0)
    assert result.max_points == int(2 * stop / step) + 10_000


def test_max_step_takes_the_slew_at_the_total(root, tree):
    # Slew of 10 ps at 1 fF rising 1 ps per fF, so 10.8 ps at the rise total of 1.8 fF and
    # 10.7 ps at the fall total of 1.7 fF
    growing = Table([10 * PS, 200 * PS], [1 * FEMTO, 100 * FEMTO], [[10 * PS, 109 * PS], [10 * PS, 109 * PS]])
    tables = dataclasses.replace(flat_tables(), slew={"rise": growing, "fall": growing})
    assert run_control(deck(root, tree, tables=tables)[0].text)[2] == pytest.approx(10.7 * PS / 50, rel=1e-6, abs=0)


@pytest.mark.parametrize("slew, step", [(2.55 * PS, 0.051 * PS), (2.45 * PS, 0.05 * PS)])
def test_max_step_floor(root, tree, slew, step):
    text = deck(root, tree, tables=flat_tables(30 * PS, slew, slew))[0].text
    assert run_control(text)[2] == pytest.approx(step, rel=1e-6, abs=0)


def test_slew_of_zero_at_the_total_raises(root, tree):
    with pytest.raises(ReferenceError, match="net clk: driver table gives slew 0"):
        deck(root, tree, tables=flat_tables(30 * PS, 0.0, 10 * PS))


# SINK STATES

def receiver_results(**summary) -> dict:
    return {FLOP: {"pins": {"CLK": {"summary": summary}}}}


def test_sink_states_from_the_summary(tree):
    results = receiver_results(rise_state="d1_q1", fall_state="d0_q0", rise=1.8e-15)
    assert reference.sink_states(tree, results) == STATES


@pytest.mark.parametrize("results", [
    {},
    {FLOP: None},
    {FLOP: {"pins": {"D": {"summary": {"rise_state": "q1", "fall_state": "q0"}}}}},
    {FLOP: {"pins": {"CLK": {}}}},
    receiver_results(rise_state="d1_q1"),
    receiver_results(fall_state="d0_q0"),
])
def test_missing_receiver_result_raises_naming_the_sink(tree, results):
    message = f"net clk sink s1:CLK: no receiver result names the state of {FLOP} CLK"
    with pytest.raises(ReferenceError, match=message):
        reference.sink_states(tree, results)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_unknown_state_raises_naming_it(root, tree, edge):
    states = {"s1:CLK": dict(STATES["s1:CLK"], **{edge: "d1_q0"})}
    with pytest.raises(ReferenceError, match=f"no state d1_q0 of {FLOP} CLK"):
        deck(root, tree, states=states)


@pytest.mark.parametrize("states", [{"s2:CLK": STATES["s1:CLK"]}, {"s1:CLK": {"rise": "d1_q1"}}])
def test_states_without_the_sink_raise_naming_it(root, tree, states):
    with pytest.raises(ReferenceError, match="s1:CLK"):
        deck(root, tree, states=states)


def test_tree_driven_by_another_cell_raises(root, tree):
    other = dataclasses.replace(tree, driver=Connection("drv:X", "O", cell="sky130_fd_sc_hd__clkbuf_4"))
    with pytest.raises(ReferenceError, match=f"net clk: driven by sky130_fd_sc_hd__clkbuf_4, not {BUFFER}"):
        deck(root, other)


def test_driver_port_other_than_its_pins_or_supplies_raises(root, tree):
    write_netlist(root, BUFFER, (*BUFFER_PORTS, "SLEEP"), ["X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15"])
    with pytest.raises(ReferenceError, match=f"{BUFFER} port SLEEP is neither A, X nor a supply"):
        deck(root, tree)


@pytest.mark.parametrize("cell", [BUFFER, FLOP])
def test_missing_extracted_netlist_raises_naming_the_cell(root, tree, cell):
    (root / "netlist" / "extracted" / f"{cell}.spice").unlink()
    with pytest.raises(NetlistError, match=f"netlist of {cell} in view extracted not built"):
        deck(root, tree)


def test_inout_port_sink_raises_naming_it(root, tree):
    port = Connection("clk_out", "B", port=True)
    with_port = RcTree("clk", (*tree.nodes, "clk_out"), (*tree.parent, 0), (*tree.resistance, 50.0),
                       (*tree.ground, 0.0), tree.driver, (*tree.loads, port))
    with pytest.raises(ReferenceError, match="clk_out"):
        deck(root, with_port)


def test_tree_without_sinks_raises(root, tree):
    bare = RcTree("clk", ("drv:X",), (-1,), (0.0,), (1 * FEMTO,), tree.driver, ())
    with pytest.raises(ReferenceError, match="net clk: no sinks"):
        deck(root, bare)


# RESULTS

def simulated(name="reference_tt_resistor_a", **changes) -> ngspice.Result:
    scalars = {"confirm_rise_s0_q_min": 1.79, "confirm_rise_s0_q_max": 1.80, "confirm_fall_s0_q_min": 0.0,
               "confirm_fall_s0_q_max": 0.01, "rise_pin_delay": 40 * PS, "rise_pin_slew": 25 * PS,
               "fall_pin_delay": 42 * PS, "fall_pin_slew": 22 * PS, **changes}
    loops = {"rise_delay": np.array([41 * PS]), "rise_slew": np.array([26 * PS]),
             "fall_delay": np.array([43 * PS]), "fall_slew": np.array([23 * PS])}
    return ngspice.Result(name, Path("runs"), scalars, loops, 1234, 5.678)


def test_figures_land_per_sink_and_edge(root, tree):
    placed = deck(root, tree)[1]
    result = reference.case_result("resistor_a", tree, placed, simulated(), make_header(), 50 * PS)
    assert (result["case"], result["net"], result["input_slew"]) == ("resistor_a", "clk", 50 * PS)
    assert (result["deck"], result["seconds"], result["points"]) == ("reference_tt_resistor_a", 5.68, 1234)
    assert result["edges"]["rise"] == {
        "pin": {"delay": 40 * PS, "slew": 25 * PS},
        "sinks": {"s1:CLK": {"cell": FLOP, "pin": "CLK", "state": "d1_q1", "delay": 41 * PS, "slew": 26 * PS}}}
    assert result["edges"]["fall"] == {
        "pin": {"delay": 42 * PS, "slew": 22 * PS},
        "sinks": {"s1:CLK": {"cell": FLOP, "pin": "CLK", "state": "d0_q0", "delay": 43 * PS, "slew": 23 * PS}}}


@pytest.mark.parametrize("name, value", [("confirm_fall_s0_q_max", 0.19), ("confirm_rise_s0_q_min", 1.61)])
def test_lost_confirm_level_raises_naming_the_node(root, tree, name, value):
    placed = deck(root, tree)[1]
    with pytest.raises(ReferenceError, match="reference_tt_resistor_a: CLK state d[01]_q[01] lost Q"):
        reference.case_result("resistor_a", tree, placed, simulated(**{name: value}), make_header(), 50 * PS)


@pytest.mark.parametrize("name, value", [("confirm_fall_s0_q_max", 0.17), ("confirm_rise_s0_q_min", 1.63)])
def test_confirm_level_just_inside_the_bound_passes(root, tree, name, value):
    placed = deck(root, tree)[1]
    result = reference.case_result("resistor_a", tree, placed, simulated(**{name: value}), make_header(), 50 * PS)
    assert set(result["edges"]) == {"rise", "fall"}
