import dataclasses
import re
from pathlib import Path

import pytest

from polar.net.spef import (Connection, Coupling, RcTree, SpefError, Units, escape, read, read_design, read_design_file,
                            read_file, write)

CASES = Path(__file__).parent / "cases" / "spef"
SMALL = CASES / "small.spef"
ROUTED = Path(__file__).parent / "fixtures" / "routed" / "clock_block.spef"
FEMTO = 1e-15
DRIVER = "sky130_fd_sc_hd__clkbuf_8"
GATE = "sky130_fd_sc_hd__dlclkp_4"
FLOP = "sky130_fd_sc_hd__dfrtp_4"

# Header of the hand net, in ps, fF and ohms
HEADER = SMALL.read_text().split("*NAME_MAP")[0]

# One leaf of a gated clock as OpenROAD names it, by the name map
LEAF = HEADER + r"""*NAME_MAP
*1 clknet_1_1__leaf_gclk\[3\]
*2 clkbuf_1_1__f_gclk\[3\]
*3 g_icg\[3\]\.u_icg

*D_NET *1 1.25
*CONN
*I *2:X O *D sky130_fd_sc_hd__clkbuf_8
*I *3:CLK I *D sky130_fd_sc_hd__dlclkp_4
*CAP
1 *1:12 1.25
*RES
1 *2:X *1:12 13.75
2 *1:12 *3:CLK 24.5
*END
"""

# A bus bit driven from its port, the bit spelled BIT
BUS = HEADER + """*PORTS
enBIT I

*D_NET enBIT 0.5
*CONN
*P enBIT I
*I u_sync:D I *D sky130_fd_sc_hd__dfrtp_4
*CAP
1 enBIT:1 0.5
*RES
1 enBIT enBIT:1 2
2 enBIT:1 u_sync:D 3
*END
"""

# Two nets of a design, the root clock and one gated clock
NAMES = r"""*NAME_MAP
*1 clk
*2 gclk\[0\]
*3 drive
*4 icg\[0\]
*5 flop\[0\]

"""
ROOT = """*D_NET *1 1.5
*CONN
*I *3:X O *D sky130_fd_sc_hd__clkbuf_8
*I *4:CLK I *D sky130_fd_sc_hd__dlclkp_4
*CAP
1 *1:1 1.5
*RES
1 *3:X *1:1 10
2 *1:1 *4:CLK 20
*END
"""
GATED = """*D_NET *2 2.0
*CONN
*I *4:GCLK O *D sky130_fd_sc_hd__dlclkp_4
*I *5:CLK I *D sky130_fd_sc_hd__dfrtp_4
*CAP
1 *2:1 2.0
*RES
1 *4:GCLK *2:1 5
2 *2:1 *5:CLK 7
*END
"""
DESIGN = HEADER + NAMES + ROOT + "\n" + GATED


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


def leaf(spelling: str) -> str:
    """The leaf with its names by the map, written out, or written out in *RES only."""
    names = {"*1": r"clknet_1_1__leaf_gclk\[3\]", "*2": r"clkbuf_1_1__f_gclk\[3\]", "*3": r"g_icg\[3\]\.u_icg"}

    def spell(text: str) -> str:
        return re.sub(r"\*[123](?=[:\s])", lambda match: names[match.group()], text)

    if spelling == "map":
        return LEAF
    head, body = LEAF.split("*D_NET")
    if spelling == "res":
        connections, resistors = body.split("*RES")
        return head + "*D_NET" + connections + "*RES" + spell(resistors)
    return HEADER + "*D_NET" + spell(body)


def gated_leaf() -> RcTree:
    return RcTree(
        net="clknet_1_1__leaf_gclk[3]",
        nodes=("clkbuf_1_1__f_gclk[3]:X", "clknet_1_1__leaf_gclk[3]:12", "g_icg[3].u_icg:CLK",
               "clknet_1_1__leaf_gclk[3]:7", "u_core/g_gated[3].g_bit[0].u_ff:CLK"),
        parent=(-1, 0, 1, 1, 3),
        resistance=(0.0, 13.75, 24.5, 3.0, 25.5),
        ground=(0.0, 0.75 * FEMTO, 0.5 * FEMTO, 0.4 * FEMTO, 0.0),
        driver=Connection("clkbuf_1_1__f_gclk[3]:X", "O", DRIVER),
        loads=(Connection("g_icg[3].u_icg:CLK", "I", GATE),
               Connection("u_core/g_gated[3].g_bit[0].u_ff:CLK", "I", FLOP)),
        coupling=(Coupling(1, "gclk[2]:4", 0.25 * FEMTO), Coupling(3, "scan_q[1]", 0.05 * FEMTO)),
        design="clock_block",
        ports=(("gclk[3]", "I"), ("dout[0]", "O")),
    )


def design_edited(old: str, new: str) -> str:
    assert DESIGN.count(old) == 1
    return DESIGN.replace(old, new)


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


# ESCAPED NAMES

@pytest.mark.parametrize("spelling", ["map", "direct", "res"])
def test_read_escaped_names(spelling):
    tree = read(leaf(spelling))

    assert tree.net == "clknet_1_1__leaf_gclk[3]"
    assert tree.nodes == ("clkbuf_1_1__f_gclk[3]:X", "clknet_1_1__leaf_gclk[3]:12", "g_icg[3].u_icg:CLK")
    assert tree.parent == (-1, 0, 1)
    assert tree.driver == Connection("clkbuf_1_1__f_gclk[3]:X", "O", DRIVER)
    assert tree.loads == (Connection("g_icg[3].u_icg:CLK", "I", GATE),)
    assert (tree.loads[0].instance, tree.loads[0].pin) == ("g_icg[3].u_icg", "CLK")
    assert tree.resistance == (0.0, 13.75, 24.5)
    assert tree.ground == pytest.approx((0.0, 1.25 * FEMTO, 0.0), rel=1e-12, abs=0)


@pytest.mark.parametrize("delimiter, bit", [
    ("[ ]", "[1]"),
    ("[ ]", r"\[1\]"),
    ("[]", "[1]"),
    ("< >", "<1>"),
    ("< >", r"\[1\]"),
    ("{ }", "{1}"),
])
def test_read_bus_bit_spellings(delimiter, bit):
    text = BUS.replace("*BUS_DELIMITER [ ]", f"*BUS_DELIMITER {delimiter}").replace("BIT", bit)
    tree = read(text)

    assert tree.net == "en[1]" and tree.ports == (("en[1]", "I"),)
    assert tree.driver == Connection("en[1]", "I", port=True)
    assert tree.nodes == ("en[1]", "en[1]:1", "u_sync:D")


@pytest.mark.parametrize("delimiter, bit, net", [
    ("< >", r"\<1\>", "en<1>"),
    ("[ ]", "<1>", "en<1>"),
    ("[ ]", r"\{1\}", "en{1}"),
])
def test_read_escaped_or_other_brackets_are_no_bus_bit(delimiter, bit, net):
    text = BUS.replace("*BUS_DELIMITER [ ]", f"*BUS_DELIMITER {delimiter}").replace("BIT", bit)
    tree = read(text)
    assert tree.net == net and tree.driver == Connection(net, "I", port=True)


@pytest.mark.parametrize("spelling", ["map", "direct"])
def test_read_escaped_colon_in_instance_name(spelling):
    if spelling == "map":
        text = edited("*3 flop_a\n", "*3 a\\:b\n")
    else:
        text = SMALL.read_text().replace("*3:CLK", r"a\:b:CLK")
    tree = read(text)

    assert tree.loads[1] == Connection("a:b:CLK", "I", FLOP)
    assert (tree.loads[1].instance, tree.loads[1].pin) == ("a:b", "CLK")
    assert tree.nodes[4] == "a:b:CLK" and tree.parent[4] == 0


def test_read_escaped_backslash_ends_a_name():
    tree = read(edited("*4 flop_b\n", "*4 flop_b\\\\\n"))
    assert tree.loads[0].name == "flop_b\\:CLK" and tree.loads[0].instance == "flop_b\\"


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


@pytest.mark.parametrize("name, written", [
    ("g_icg[3].u_icg", r"g_icg\[3\]\.u_icg"),
    ("u_core/u_icg", "u_core/u_icg"),
    ("a:b", r"a\:b"),
    ("flop_b\\", "flop_b\\\\"),
    ("*7", r"\*7"),
    ("clk_2", "clk_2"),
])
def test_escape(name, written):
    assert escape(name) == written


@pytest.mark.parametrize("name_map", [True, False])
def test_round_trip_bracketed_and_dotted_names(name_map):
    tree = gated_leaf()
    text = write(tree, name_map=name_map)
    same(read(text), tree)

    assert r"g_icg\[3\]\.u_icg" in text and r"clknet_1_1__leaf_gclk\[3\]" in text
    assert r"u_core/g_gated\[3\]\.g_bit\[0\]\.u_ff" in text
    assert "\n" + r"gclk\[3\] I" + "\n" in text and r"gclk\[2\]:4" in text and r"scan_q\[1\]" in text

    # No bare bracket after the header's own
    body = text.split("*BUS_DELIMITER [ ]\n")[1]
    assert re.findall(r"(?<!\\)[\[\]]", body) == []


def renamed_sink(name: str) -> RcTree:
    tree = port_driven()
    nodes = tuple(name + ":CLK" if node == "sink_a:CLK" else node for node in tree.nodes)
    return dataclasses.replace(tree, nodes=nodes, loads=(Connection(name + ":CLK", "I", FLOP), tree.loads[1]))


@pytest.mark.parametrize("name, name_map", [
    ("flop\\b", True),
    ("flop\\b", False),
    ("*7", True),
    ("*7", False),
    ("7", False),
    ("7", True),
    ("u_core//u_ff", True),
    ("u_core//u_ff", False),
    ("flop b", True),
    ("flop b", False),
    ('flop"b', True),
    ('flop"b', False),
])
def test_write_refuses_or_round_trips_a_name(name, name_map):
    # A name SPEF cannot carry may be refused, but never written to read back otherwise
    tree = renamed_sink(name)
    try:
        text = write(tree, name_map=name_map)
    except SpefError as error:
        assert name in str(error)
        return
    same(read(text), tree)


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


@pytest.mark.parametrize("old, new, line, message", [
    ("*I *3:CLK I", "*I flop_a:CLK\\ I", 27, "net clk: name flop_a:CLK\\"),
    ("*I *3:CLK I", "*I *3:CLK\\ I", 27, "net clk: name *3:CLK\\"),
    ("*D sky130_fd_sc_hd__clkbuf_8", "*D sky130_fd_sc_hd__clkbuf_8\\", 25, "net clk: name sky130_fd_sc_hd__clkbuf_8\\"),
    ("3 *1:2 *4:CLK 5", "3 clk:2\\ *4:CLK 5", 37, "net clk: name clk:2\\"),
    ("3 *1:2 *4:CLK 5", "3 *1:2\\ *4:CLK 5", 37, "net clk: name *1:2\\"),
    ("4 *1:2 other:4 1.0", "4 *1:2 other:4\\ 1.0", 32, "net clk: name other:4\\"),
    ("*D_NET *1 5.5", "*D_NET clk\\ 5.5", 23, "*D_NET: name clk\\"),
    ("*4 flop_b\n", "*4 flop_b\\\n", 21, "*NAME_MAP: name flop_b\\"),
    ("*4 flop_b\n", "*4 flop_b\\\\\\\n", 21, "*NAME_MAP: name flop_b\\\\\\"),
    ("*D_NET *1 5.5", "*PORTS\nport_a\\ I\n\n*D_NET *1 5.5", 24, "*PORTS: name port_a\\"),
])
def test_read_refuses_trailing_backslash(old, new, line, message):
    text = edited(old, new)
    pattern = f"^hand line {line}: {re.escape(message)} ends in a backslash that escapes nothing: "
    with pytest.raises(SpefError, match=pattern) as error:
        read(text, "hand")
    assert str(error.value).endswith(": " + text.splitlines()[line - 1].strip())


def test_read_refuses_escaped_colon_as_pin_delimiter():
    text = SMALL.read_text().replace("*3:CLK", r"flop_a\:CLK")
    with pytest.raises(SpefError, match=r"^hand line 27: instance pin .* has no instance"):
        read(text, "hand")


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


# DESIGN

@pytest.mark.parametrize("order", ["file", "reversed"])
def test_read_design_nets_in_file_order(order):
    text = DESIGN if order == "file" else HEADER + NAMES + GATED + "\n" + ROOT
    design = read_design(text, "hand")

    assert design.nets == (("clk", "gclk[0]") if order == "file" else ("gclk[0]", "clk"))
    assert design.name == "small" and design.ports == ()
    assert design.drivers("clk") == (Connection("drive:X", "O", DRIVER),)
    assert design.loads("clk") == (Connection("icg[0]:CLK", "I", GATE),)
    assert design.drivers("gclk[0]") == (Connection("icg[0]:GCLK", "O", GATE),)
    assert design.loads("gclk[0]") == (Connection("flop[0]:CLK", "I", FLOP),)

    root = design.tree("clk")
    assert root.nodes == ("drive:X", "clk:1", "icg[0]:CLK") and root.parent == (-1, 0, 1)
    assert root.resistance == (0.0, 10.0, 20.0)
    assert root.ground == pytest.approx((0.0, 1.5 * FEMTO, 0.0), rel=1e-12, abs=0)
    gated = design.tree("gclk[0]")
    assert gated.nodes == ("icg[0]:GCLK", "gclk[0]:1", "flop[0]:CLK") and gated.parent == (-1, 0, 1)
    assert gated.resistance == (0.0, 5.0, 7.0)
    assert gated.ground == pytest.approx((0.0, 2.0 * FEMTO, 0.0), rel=1e-12, abs=0)

    # Each net reads as it would alone in its own file
    same(root, read(HEADER + NAMES + ROOT))
    same(gated, read(HEADER + NAMES + GATED))


@pytest.mark.parametrize("old, new, net, line, message", [
    ("2 *1:1 *4:CLK 20\n", "2 *1:1 *4:CLK 20\n3 *3:X *4:CLK 30\n", "clk", 33,
     "resistor closes a loop between drive:X and icg[0]:CLK"),
    ("2 *1:1 *4:CLK 20\n", "2 *1:1 *4:CLK 20\n3 *1:1 *1:1 30\n", "clk", 33, "resistor joins clk:1 to itself"),
    ("*I *3:X O", "*I *3:X I", "clk", 25, "no driver on net clk"),
    ("1 *2:1 2.0\n", "1 *2:1 2.0\n2 *2:9 0.5\n", "gclk[0]", 41,
     "node gclk[0]:9 has no resistive path to the driver icg[0]:GCLK"),
    ("*I *5:CLK I", "*I *5:CLK O", "gclk[0]", 38, "a second driver; icg[0]:GCLK drives net gclk[0]"),
    ("*I *4:GCLK O *D sky130_fd_sc_hd__dlclkp_4\n*I *5:CLK I *D sky130_fd_sc_hd__dfrtp_4",
     "*I *5:CLK O *D sky130_fd_sc_hd__dfrtp_4\n*I *4:GCLK O *D sky130_fd_sc_hd__dlclkp_4",
     "gclk[0]", 38, "a second driver; flop[0]:CLK drives net gclk[0]"),
])
def test_read_design_defers_tree_faults(old, new, net, line, message):
    text = design_edited(old, new)
    design = read_design(text, "hand")
    other = "gclk[0]" if net == "clk" else "clk"

    assert design.nets == ("clk", "gclk[0]")
    same(design.tree(other), read_design(DESIGN).tree(other))
    with pytest.raises(SpefError, match=f"^hand line {line}: {re.escape(message)}") as error:
        design.tree(net)
    assert str(error.value).endswith(": " + text.splitlines()[line - 1].strip())


def test_design_lists_every_driver():
    design = read_design(design_edited("*I *5:CLK I", "*I *5:CLK O"))
    assert design.drivers("gclk[0]") == (Connection("icg[0]:GCLK", "O", GATE), Connection("flop[0]:CLK", "O", FLOP))
    assert design.loads("gclk[0]") == ()


@pytest.mark.parametrize("old, new, line, message", [
    ("*D_NET *2 2.0", "*D_NET *1 2.0", 35, "a second *D_NET of net clk"),
    ("*D_NET *2 2.0", "*D_NET clk 2.0", 35, "a second *D_NET of net clk"),
    ("*1 clk\n", "*1 gclk[0]\n", 35, "a second *D_NET of net gclk[0]"),
    ("*END\n\n", "\n", 24, "*D_NET clk has no *END"),
    ("7\n*END\n", "7\n", 35, "*D_NET gclk[0] has no *END"),
    ("*END\n\n", "*END\n*CAP\n", 34, "text after *END"),
    ("*D_NET *2 2.0", "*D_NET gclk\\ 2.0", 35, "*D_NET: name gclk\\ ends in a backslash"),
    ("*I *5:CLK I", "*I flop\\[0\\]:CLK\\ I", 38, "net gclk[0]: name flop\\[0\\]:CLK\\ ends in a backslash"),
    ("2 *2:1 *5:CLK 7", "2 *1:1 *5:CLK 7", 43, "pin clk:1 is not in *CONN of net gclk[0]"),
])
def test_read_design_refuses(old, new, line, message):
    text = design_edited(old, new)
    with pytest.raises(SpefError, match=f"^hand line {line}: {re.escape(message)}") as error:
        read_design(text, "hand")
    assert str(error.value).endswith(": " + text.splitlines()[line - 1].strip())


@pytest.mark.parametrize("net", ["gclk[1]", r"gclk\[0\]", "gclk", "clk:1"])
def test_design_refuses_unknown_net(net):
    design = read_design(DESIGN, "hand")
    for method in (design.tree, design.drivers, design.loads):
        with pytest.raises(SpefError, match=f"^hand: no net {re.escape(net)}$"):
            method(net)


def test_read_refuses_a_design():
    message = "hand line 35: a second *D_NET; we read one net per file: *D_NET *2 2.0"
    with pytest.raises(SpefError, match=f"^{re.escape(message)}$"):
        read(DESIGN, "hand")


def test_read_routed_design():
    design = read_design_file(ROUTED)
    trees = [design.tree(net) for net in design.nets]

    assert len(design.nets) == 118 and design.name == "clock_block"
    assert [tree.net for tree in trees] == list(design.nets)

    # OpenROAD writes bus ports as en[1] and other bracketed names as gclk\[0\], both read plain
    assert ("en[1]", "I") in design.ports and "en[1]" in design.nets and "gclk[0]" in design.nets

    leaf = "clknet_1_0__leaf_gclk[0]"
    flops = ("g_bit[0].g_first", "g_bit[1].g_next", "g_bit[2].g_next")
    assert design.drivers(leaf) == (Connection("clkbuf_1_0__f_gclk[0]:X", "O", DRIVER),)
    assert design.loads(leaf) == tuple(Connection(f"g_gated[0].{flop}.u_ff:CLK", "I", FLOP) for flop in flops)

    # The *D_NET total of 0.00302446 pF at its printed digits, grounded coupling included
    total = trees[design.nets.index(leaf)].total_capacitance
    assert total == pytest.approx(3.02446e-15, rel=1e-6, abs=0)
