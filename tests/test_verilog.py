import re
from pathlib import Path

import pytest

from polar.net import spef
from polar.net.verilog import Instance, VerilogError, read, read_file, top

TREES = Path(__file__).parent / "cases" / "trees"
ROUTED = Path(__file__).parent / "fixtures" / "routed"
DRIVER = "sky130_fd_sc_hd__clkbuf_8"
FLOP = "sky130_fd_sc_hd__dfrtp_4"

# Written the way Yosys write_verilog -noattr and OpenROAD write_verilog lay out a netlist,
# with attributes and comments added
YOSYS = r"""/* clock root and two flops */
(* top = 1 *)
module clock_top(clk_in, \data.in , q);
  input clk_in;
  wire clk_in;
  input \data.in ;
  output [1:0] q;
  wire [1:0] q;
  wire \root/clk ;
  wire gated;
  (* keep *)
  sky130_fd_sc_hd__clkbuf_8 \u_drv/buf  (
    .A(clk_in), // from the port
    .X(\root/clk )
  );
  assign gated = \root/clk ;
  sky130_fd_sc_hd__dfrtp_4 s1 (.CLK(gated), .D(\data.in ), .RESET_B(1'h1), .Q(q[1]));
  sky130_fd_sc_hd__dfrtp_4 \s0[0]  (.CLK(\root/clk ), .D(1'b0), .RESET_B(1'b1), .Q(q[0]));
endmodule
"""

LEAF = """module leaf (a, y);
  input a;
  output y;
  wire [1:0] bus;
  wire n1;
  BUF u1 (.A(a), .X(n1));
  BUF u2 (.A(n1), .X(y));
endmodule
"""


# One gated clock named as OpenROAD writes it, escaped names beside a vector and a plain port
GATED = r"""module clock_block (clk, en);
  input clk;
  input en;
  wire [3:0] gclk;
  wire \clknet_0_gclk[3] ;
  sky130_fd_sc_hd__dlclkp_4 \g_icg[3].u_icg  (.CLK(\clk ), .GATE(en), .GCLK(gclk[3]));
  sky130_fd_sc_hd__clkbuf_8 \clkbuf_0_gclk[3]  (.A(\gclk[3] ), .X(\clknet_0_gclk[3] ));
  sky130_fd_sc_hd__dfrtp_4 u_ff (.CLK(\clknet_0_gclk[3] ), .D(en));
endmodule
"""


def gated_edited(old: str, new: str) -> str:
    assert GATED.count(old) == 1
    return GATED.replace(old, new)


def edited(old: str, new: str) -> str:
    assert LEAF.count(old) == 1
    return LEAF.replace(old, new)


# OUR CASES

def test_read_resistor_case():
    modules = read_file(TREES / "resistor_a.v")
    module = top(modules)

    assert list(modules) == ["resistor_a"]
    assert (module.ports, module.inputs, module.outputs, module.wires) == \
        (("clk_in", "s1_q"), ("clk_in",), ("s1_q",), ("clk",))
    assert module.instances == (Instance("drv", DRIVER, {"A": "clk_in", "X": "clk"}),
                                Instance("s1", FLOP, {"CLK": "clk", "Q": "s1_q"}))
    assert module.pins_on("clk") == [("drv", "X"), ("s1", "CLK")]


def test_read_balanced_case():
    module = top(read_file(TREES / "balanced_a.v"))

    assert len(module.instances) == 9
    assert module.instances[0].cell == DRIVER and module.instances[0].connections["X"] == "clk"
    sinks = [("s1", "CLK"), ("s2", "CLK"), ("s3", "CLK"), ("s4", "GATE_N"), ("s5", "CLK"),
             ("s6", "CLK"), ("s7", "CLK"), ("s8", "CLK")]
    assert module.pins_on("clk") == [("drv", "X")] + sinks


# OTHER WRITERS

def test_escaped_names_lose_the_backslash():
    module = top(read(YOSYS))

    assert module.ports == ("clk_in", "data.in", "q")
    assert [instance.name for instance in module.instances] == ["u_drv/buf", "s1", "s0[0]"]
    assert module.instances[0].connections == {"A": "clk_in", "X": "root/clk"}


def test_vectors_split_into_bits_in_declared_order():
    module = top(read(YOSYS))
    assert module.outputs == ("q[1]", "q[0]")
    assert module.pins_on("q[0]") == [("s0[0]", "Q")]

    rising = top(read(edited("wire [1:0] bus;", "wire [0:1] bus;")))
    assert rising.wires == ("bus[0]", "bus[1]", "n1")


def test_bit_select_at_each_end_of_the_range():
    module = top(read(edited("  wire n1;\n", "  wire n1;\n  BUF u3 (.A(bus[1]), .X(bus[0]));\n")))
    assert module.instances[0] == Instance("u3", "BUF", {"A": "bus[1]", "X": "bus[0]"})


def test_assign_joins_both_sides():
    module = top(read(YOSYS))
    both = [("u_drv/buf", "X"), ("s1", "CLK"), ("s0[0]", "CLK")]

    assert module.assigns == (("gated", "root/clk"),)
    assert module.pins_on("gated") == both
    assert module.pins_on("root/clk") == both


def test_constant_ties_join_nothing():
    module = top(read(YOSYS))

    # 1'h1 is written back as 1'b1
    assert [instance.connections["RESET_B"] for instance in module.instances[1:]] == ["1'b1", "1'b1"]
    assert module.instances[2].connections["D"] == "1'b0"
    assert module.pins_on("1'b1") == []


def test_ansi_ports_and_open_pins():
    text = ("module ansi (input a, input wire [1:0] b, output y);\n"
            "  supply0 VGND;\n  CELL u1 (.A(a), .B(b[0]), .Q(), .Y(y), .VGND(VGND));\nendmodule\n")
    module = top(read(text))

    assert (module.ports, module.inputs, module.outputs, module.wires) == \
        (("a", "b", "y"), ("a", "b[1]", "b[0]"), ("y",), ("VGND",))
    assert module.instances[0].connections == {"A": "a", "B": "b[0]", "Y": "y", "VGND": "VGND"}


@pytest.mark.parametrize("old, new", [
    pytest.param("  input clk;", "  input clk;", id="as_written"),
    pytest.param("  input clk;", "  input \\clk ;", id="escaped_input"),
    pytest.param("(clk, en)", "(\\clk , en)", id="escaped_port"),
    pytest.param(".CLK(\\clk )", ".CLK(clk)", id="plain_pin"),
])
def test_escaped_and_plain_names_are_one_net(old, new):
    module = top(read(gated_edited(old, new)))

    assert module.ports == ("clk", "en") and module.inputs == ("clk", "en")
    assert module.wires == ("gclk[3]", "gclk[2]", "gclk[1]", "gclk[0]", "clknet_0_gclk[3]")
    assert [instance.name for instance in module.instances] == ["g_icg[3].u_icg", "clkbuf_0_gclk[3]", "u_ff"]
    assert module.instances[0].connections == {"CLK": "clk", "GATE": "en", "GCLK": "gclk[3]"}

    # The escaped \gclk[3] and the bit gclk[3] of the vector are one net
    assert module.pins_on("gclk[3]") == [("g_icg[3].u_icg", "GCLK"), ("clkbuf_0_gclk[3]", "A")]
    assert module.pins_on("clknet_0_gclk[3]") == [("clkbuf_0_gclk[3]", "X"), ("u_ff", "CLK")]
    assert module.pins_on("clk") == [("g_icg[3].u_icg", "CLK")]


def test_plain_spelling_of_an_escaped_bit_is_a_bit_select():
    with pytest.raises(VerilogError, match=r"^hand line 8: clknet_0_gclk is not a declared vector$"):
        read(gated_edited(".CLK(\\clknet_0_gclk[3] )", ".CLK(clknet_0_gclk[3])"), "hand")


def test_backslash_inside_an_escaped_name_is_part_of_it():
    # An escaped identifier ends only at white space, so \en\ is the implicit net en\ and not en
    module = top(read(gated_edited(".GATE(en)", ".GATE(\\en\\ )")))
    assert module.instances[0].connections["GATE"] == "en\\"
    assert module.pins_on("en") == [("u_ff", "D")]


def test_escaped_keyword_is_a_name():
    module = top(read(gated_edited("\\g_icg[3].u_icg ", "\\endmodule ").replace("\\clk ", "\\wire ")))
    assert module.instances[0].name == "endmodule"
    assert module.instances[0].connections["CLK"] == "wire"


def test_routed_netlist_matches_its_spef():
    module = top(read_file(ROUTED / "clock_block.v"))
    design = spef.read_design_file(ROUTED / "clock_block.spef")

    flops = ("g_bit[0].g_first", "g_bit[1].g_next", "g_bit[2].g_next")
    assert module.pins_on("clknet_1_0__leaf_gclk[0]") == \
        [("clkbuf_1_0__f_gclk[0]", "X")] + [(f"g_gated[0].{flop}.u_ff", "CLK") for flop in flops]
    assert "en[1]" in module.inputs and "gclk[0]" in module.wires

    # Every net joins the same instance pins in both files
    nets = {net for instance in module.instances for net in instance.connections.values()}
    assert nets == set(design.nets)
    for net in design.nets:
        pins = {(pin.instance, pin.pin) for pin in design.drivers(net) + design.loads(net) if not pin.port}
        assert set(module.pins_on(net)) == pins, net


# TOP MODULE

@pytest.mark.parametrize("order", [("leaf", "outer"), ("outer", "leaf")])
def test_top_picks_the_module_no_other_instantiates(order):
    texts = {"leaf": LEAF, "outer": "module outer (p);\n  input p;\n  leaf l1 (.a(p));\nendmodule\n"}
    modules = read("".join(texts[name] for name in order))
    assert top(modules).name == "outer"
    assert top(modules, "leaf").name == "leaf"


def test_top_refuses_a_choice():
    modules = read(LEAF + LEAF.replace("leaf", "twin"))
    with pytest.raises(VerilogError, match="^no single top module among leaf, twin; name one$"):
        top(modules)
    with pytest.raises(VerilogError, match="^no module core; the modules are leaf, twin$"):
        top(modules, "core")


# REFUSALS

@pytest.mark.parametrize("old, new, line, message", [
    ("(.A(n1), .X(y))", "(n1, y)", 7, "instance u2 of BUF connects by position; we need pin names"),
    (".A(n1)", ".A({n1, a})", 7, "concatenation on pin A of instance u2 is not read"),
    (".A(n1)", ".A(bus)", 7, "pin A of instance u2 connects to 2 bits; a pin takes one"),
    (".A(n1)", ".A(bus[2])", 7, "bus[2] is outside the range of bus"),
    (".A(n1)", ".A(n1[0])", 7, "n1 is not a declared vector"),
    (".A(n1)", ".A(2'b00)", 7, "constant 2'b00 is not one bit"),
    (".A(n1)", ".A(0)", 7, "number 0 has no size"),
    ("BUF u2", "BUF u1", 7, "instance u1 appears twice in module leaf"),
    (".X(y)", ".A(y)", 7, "pin A of instance u2 is connected twice"),
    ("  wire n1;\n", "  /* wire n1;\n", 5, "unterminated comment"),
    ("  wire n1;\n", "  (* keep wire n1;\n", 5, "unterminated attribute"),
    ("endmodule\n", "", 1, "module leaf has no endmodule"),
    ("endmodule\n", "module other;\nendmodule\n", 1, "module leaf has no endmodule"),
    ("  wire n1;\n", "  reg n1;\n", 5, "reg is not read in a structural netlist"),
    ("BUF u2", "BUF #(.W(1)) u2", 7, "expected an instance name after cell BUF, found '#'"),
    ("module leaf (a, y)", "module leaf #(parameter W = 1) (a, y)", 1,
     "expected ';' after the header of module leaf, found '#'"),
    ("  wire n1;\n", "  `define W 2\n", 5, "compiler directive `define is not read"),
    ("  input a;\n", "  input b;\n", 2, "b is not a port of module leaf"),
    ("  input a;\n", "", 1, "port a of module leaf has no direction"),
    ("  wire n1;\n", "  wire n1;\n  assign n1 = bus;\n", 6, "assign of 2 bits to 1"),
])
def test_read_refuses(old, new, line, message):
    with pytest.raises(VerilogError, match=f"^hand line {line}: {re.escape(message)}"):
        read(edited(old, new), "hand")


@pytest.mark.parametrize("old, new, line, message", [
    (".A(n1)", ".A(\\n1 \\ )", 7, "unexpected character '\\\\'"),
    ("endmodule\n", "endmodule\n\\", 9, "unexpected character '\\\\'"),
    ("endmodule\n", "endmodule\n\\\n", 9, "unexpected character '\\\\'"),
    ("endmodule\n", "endmodule\n\\ \n", 9, "unexpected character '\\\\'"),
    (".A(n1), .X(y));\nendmodule\n", ".A(\\n1", 7,
     "expected ')' after the net on pin A of instance u2, found 'end of file'"),
    ("  wire n1;\n", "  wire \\n1;\n", 6, "expected ',' between names after wire, found 'BUF'"),
    ("BUF u2 (", "BUF \\u2(", 7, "expected '(' after instance u2(.A(n1),, found '.'"),
])
def test_read_refuses_garbled_escapes(old, new, line, message):
    with pytest.raises(VerilogError, match=f"^hand line {line}: {re.escape(message)}$"):
        read(edited(old, new), "hand")


@pytest.mark.parametrize("text, message", [
    ("", "hand: empty file"),
    ("\n  \n", "hand: empty file"),
    ("// nothing but a comment\n", "hand: no module"),
    ("wire a;\n", "hand line 1: expected 'module' outside a module, found 'wire'"),
])
def test_read_refuses_a_file_without_modules(text, message):
    with pytest.raises(VerilogError, match=f"^{re.escape(message)}$"):
        read(text, "hand")


def test_read_file_refuses_a_missing_file(tmp_path):
    with pytest.raises(VerilogError, match="absent.v: Verilog file not found"):
        read_file(tmp_path / "absent.v")


@pytest.mark.parametrize("first, second", [("wire [3:0] gclk;", r"wire \gclk[3] ;"),
                                           (r"wire \gclk[3] ;", "wire [3:0] gclk;")])
def test_escaped_net_and_vector_bit_of_one_name_are_refused(first, second):
    text = f"module m (a);\n  input a;\n  {first}\n  {second}\nendmodule\n"
    with pytest.raises(VerilogError, match=r"^hand line 4: gclk\[3\] is declared both as a net and as a bit "
                                           "of vector gclk"):
        read(text, "hand")


def test_escaped_net_beside_a_vector_that_lacks_its_bit_reads():
    text = "module m (a);\n  input a;\n  wire [2:0] gclk;\n  wire \\gclk[3] ;\nendmodule\n"
    assert read(text, "hand")["m"].wires == ("gclk[2]", "gclk[1]", "gclk[0]", "gclk[3]")
