import dataclasses
import re
from pathlib import Path

import pytest

from polar.spef import Connection, Coupling, RcTree, SpefError, Units, read, read_file, write

CASES = Path(__file__).parent / "cases" / "spef"
SMALL = CASES / "small.spef"
FEMTO = 1e-15
FLOP = "sky130_fd_sc_hd__dfrtp_4"


def same(tree: RcTree, expected: RcTree) -> None:
    close = {"rel": 1e-8, "abs": 0}
    assert (tree.net, tree.nodes, tree.parent, tree.driver, tree.loads, tree.design, tree.ports) == \
        (expected.net, expected.nodes, expected.parent, expected.driver, expected.loads, expected.design,
         expected.ports)
    assert tree.resistance == pytest.approx(expected.resistance, **close)
    assert tree.ground == pytest.approx(expected.ground, **close)
    assert [(item.node, item.other) for item in tree.coupling] == \
        [(item.node, item.other) for item in expected.coupling]
    assert [item.capacitance for item in tree.coupling] == \
        pytest.approx([item.capacitance for item in expected.coupling], **close)


def port_driven() -> RcTree:
    # Depth-first order, which a breadth-first read would reorder
    return RcTree(
        net="clk",
        nodes=("clk", "clk:1", "clk:2", "sink_a:CLK", "clk:3", "sink_b:GATE"),
        parent=(-1, 0, 1, 2, 1, 4),
        resistance=(0.0, 12.5, 30.0, 0.0, 7.25, 4.0),
        ground=(0.0, 2 * FEMTO, 1.25 * FEMTO, 0.0, 3 * FEMTO, 0.0),
        driver=Connection("clk", "I", port=True),
        loads=(Connection("sink_a:CLK", "I", FLOP), Connection("sink_b:GATE", "I", "sky130_fd_sc_hd__dlclkp_4")),
        coupling=(Coupling(2, "data:4", 0.75 * FEMTO), Coupling(4, "sink_a:Q", 0.5 * FEMTO)),
        design="round_trip",
        ports=(("clk", "I"),),
    )


def edited(old: str, new: str) -> str:
    text = SMALL.read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


# READER

def test_read_small_net():
    tree = read_file(SMALL)

    # R2 reaches clk:1 from the driver, then R1 clk:2, R3 flop_b, and the zero-ohm R4 puts
    # flop_a at the driver node
    assert tree.net == "clk" and tree.design == "small"
    assert tree.nodes == ("drive:X", "clk:1", "clk:2", "flop_b:CLK", "flop_a:CLK")
    assert tree.parent == (-1, 0, 1, 2, 0)
    assert tree.resistance == (0.0, 10.0, 20.0, 5.0, 0.0)
    assert tree.driver == Connection("drive:X", "O", "sky130_fd_sc_hd__clkbuf_8")
    assert tree.loads == (Connection("flop_b:CLK", "I", FLOP), Connection("flop_a:CLK", "I", FLOP))

    # clk:1 2.0 + 0.5 fF, clk:2 1.5 fF plus 1.0 fF coupling, total 2.5 + 2.5 + 0.5 = 5.5 fF
    assert tree.ground == pytest.approx((0.0, 2.5 * FEMTO, 1.5 * FEMTO, 0.0, 0.5 * FEMTO), rel=1e-12, abs=0)
    assert tree.coupling == (Coupling(2, "other:4", 1.0 * FEMTO),)
    assert tree.capacitance[2] == pytest.approx(2.5 * FEMTO, rel=1e-12, abs=0)
    assert tree.total_capacitance == pytest.approx(5.5 * FEMTO, rel=1e-12, abs=0)


def test_read_multipliers_coordinates_and_inductors():
    same(read_file(CASES / "multiplier.spef"), read_file(SMALL))


def test_read_driver_listed_last():
    driver = "*I *2:X O *D sky130_fd_sc_hd__clkbuf_8\n"
    tree = read(edited(driver, "").replace("*CAP\n", driver + "*CAP\n"))
    assert tree.nodes[0] == "drive:X"
    assert [load.name for load in tree.loads] == ["flop_b:CLK", "flop_a:CLK"]


@pytest.mark.parametrize("line, other", [
    ("4 *1:2 other:4 1.0", "other:4"),
    ("4 other:4 *1:2 1.0", "other:4"),
    ("4 *1:2 other_port 1.0", "other_port"),
    ("4 *3:Q *1:2 1.0", "flop_a:Q"),
])
def test_coupling_grounded_on_own_end(line, other):
    tree = read(edited("4 *1:2 other:4 1.0", line))
    assert tree.coupling == (Coupling(2, other, 1.0 * FEMTO),)

    # 1.5 fF ground plus 1.0 fF coupling on clk:2, nothing added on clk:1
    assert tree.capacitance[1:3] == pytest.approx([2.5 * FEMTO, 2.5 * FEMTO], rel=1e-12, abs=0)


def test_read_port_driver_single_pin():
    text = SMALL.read_text().split("*NAME_MAP")[0] + "*D_NET in 0.25\n*CONN\n*P in I\n*CAP\n1 in 0.25\n*END\n"
    tree = read(text)
    assert tree.nodes == ("in",) and tree.loads == ()
    assert tree.driver == Connection("in", "I", port=True)
    assert tree.ground == pytest.approx((0.25 * FEMTO,), rel=1e-12, abs=0)


# ROUND TRIP

@pytest.mark.parametrize("name_map", [True, False])
def test_round_trip(name_map):
    tree = port_driven()
    same(read(write(tree, name_map=name_map)), tree)
    small = read_file(SMALL)
    same(read(write(small, generator="test_spef", name_map=name_map)), small)


def test_write_refuses_quote_in_design_name():
    with pytest.raises(SpefError, match="design name"):
        write(dataclasses.replace(port_driven(), design='top"1'))


@pytest.mark.parametrize("units, capacitor, resistor", [
    (Units((1.0, "PS"), (1.0, "FF"), (1.0, "KOHM")), "2", "0.0125"),
    (Units((1.0, "NS"), (1.0, "PF"), (1.0, "OHM")), "0.002", "12.5"),
])
def test_round_trip_units(units, capacitor, resistor):
    text = write(port_driven(), units)

    # 2 fF at clk:1, 12.5 ohms from the port clk to clk:1
    assert f"\n1 *1:1 {capacitor}\n" in text and f"\n1 clk *1:1 {resistor}\n" in text
    same(read(text), port_driven())


# ERRORS

@pytest.mark.parametrize("old, new, line, message", [
    ("4 *2:X *3:CLK 0\n", "4 *2:X *3:CLK 0\n5 *1:2 *3:CLK 7\n", 39, "closes a loop between clk:2 and flop_a:CLK"),
    ("1 *1:1 *1:2 20", "1 *1:1 *1:1 20", 35, "joins clk:1 to itself"),
    ("2 *1:2 1.5", "2 *1:9 1.5", 30, "node clk:9 has no resistive path"),
    ("3 *1:2 *4:CLK 5", "3 *1:9 *4:CLK 5", 37, "pin flop_b:CLK has no resistive path"),
    ("*I *3:CLK I", "*I *3:CLK O", 27, "a second driver; drive:X drives net clk"),
    ("*I *2:X O", "*I *2:X I", 24, "no driver on net clk"),
    ("*T_UNIT 1 PS\n", "", 22, "no *T_UNIT before *D_NET"),
    ("*C_UNIT 1 FF\n", "", 22, "no *C_UNIT before *D_NET"),
    ("*R_UNIT 1 OHM\n", "", 22, "no *R_UNIT before *D_NET"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 AF", 13, "unknown unit AF on *C_UNIT"),
    ("*T_UNIT 1 PS", "*T_UNIT 1 FS", 12, "unknown unit FS on *T_UNIT"),
    ("*R_UNIT 1 OHM", "*R_UNIT 0 OHM", 14, "unit multiplier is zero"),
    ("3 *3:CLK 0.5", "3 *3:D 0.5", 31, "pin flop_a:D is not in *CONN"),
    ("4 *2:X *3:CLK 0", "4 *2:X *3:D 0", 38, "pin flop_a:D is not in *CONN"),
    ("4 *2:X *3:CLK 0\n", "", 27, "no resistor reaches pin flop_a:CLK"),
    ("2 *1:2 1.5", "2 *1:2 -1.5", 30, "capacitance -1.5 is negative"),
    ("3 *1:2 *4:CLK 5", "3 *1:2 *4:CLK -0.001", 37, "resistance -0.001 is negative"),
    ("1 *1:1 *1:2 20", "1 *1:1 *1:2 2O", 35, "resistance 2O is not a number"),
    ("2 *1:2 1.5", "2 *1:2 nan", 30, "capacitance nan is not a number"),
    ("2 *1:2 1.5", "2 *1:2 1.4:1.5:1.6", 30, "is a triplet"),
    ("*END\n", "*END\n*D_NET *1 0\n", 40, "a second *D_NET"),
    ("*END\n", "", 23, "*D_NET clk has no *END"),
    ("*CAP\n", "*CAPS\n", 28, "unknown keyword *CAPS"),
    ("*CAP\n", "*CONN\n*CAP\n", 28, "a second *CONN"),
    ("*CAP\n", "*RES\n*CAP\n", 29, "*CAP after *RES"),
    ("5 *1:1 0.5", "4 *1:1 0.5", 33, "a second *CAP element 4"),
    ("*NAME_MAP\n", "*NAME_MAP\n*T_UNIT 1 PS\n", 18, "*T_UNIT after the header"),
    ("4 *1:2 other:4 1.0", "4 third:2 other:4 1.0", 32, "neither end of a coupling capacitor"),
    ("4 *1:2 other:4 1.0", "4 *1:2 *1:1 1.0", 32, "both ends of a coupling capacitor"),
    ("*I *4:CLK I", "*I *7:CLK I", 26, "*7 is not in the *NAME_MAP"),
    ("*I *3:CLK I", "*I *2:X I", 27, "pin drive:X appears twice"),
    ("*DELIMITER :", "*DELIMITER /", 10, "pin delimiter : only"),
    ("*END\n", "*END\n1 *1:1 *1:2 20\n", 40, "text after *END"),
    ("*L_UNIT 1 HENRY\n", "*L_UNIT 1 HENRY\n*DATE \"\"\n", 16, "a second *DATE"),
    ("*DESIGN \"small\"", "*DESIGN small", 3, "takes one quoted string"),
    ("*1 clk", "*1", 18, "garbled line"),
    ("1 *1:1 2.0", "1 *1:1", 29, "garbled line"),
    ("5 *1:1 0.5", "x *1:1 0.5", 33, "garbled line"),
    ("*I *2:X O *D sky130_fd_sc_hd__clkbuf_8", "*I *2:X O *D", 25, "garbled attribute *D"),
    ("*I *2:X O", "*I *2:X Q", 25, "direction Q is not one of I, O, B"),
    ("4 *1:2 other:4 1.0", "4 *1:2 0.1 1.0", 32, "0.1 is not a name"),
    ("*CAP\n", "*N *3:CLK *C 1 2\n*CAP\n", 28, "*N flop_a:CLK is not an internal node of net clk"),
    ("*CAP\n", "*N *1:1 2 *C 1\n*CAP\n", 28, "garbled line"),
])
def test_read_refuses(old, new, line, message):
    text = edited(old, new)
    with pytest.raises(SpefError, match=f"^hand line {line}: .*{re.escape(message)}") as error:
        read(text, "hand")
    assert str(error.value).endswith(": " + text.splitlines()[line - 1].strip())


@pytest.mark.parametrize("text, message", [
    ("", "hand: empty file"),
    ("\n  \n", "hand: empty file"),
    ("// nothing but a comment\n", "hand line 1: no *D_NET"),
])
def test_read_refuses_empty(text, message):
    with pytest.raises(SpefError, match=f"^{re.escape(message)}"):
        read(text, "hand")


def test_read_file_refuses_missing_and_garbled():
    with pytest.raises(SpefError, match="absent.spef: SPEF file not found"):
        read_file(CASES / "absent.spef")
    with pytest.raises(SpefError, match=r"garbled.spef line 24: garbled line: 2 clk:1 flop_a:C$"):
        read_file(CASES / "garbled.spef")
