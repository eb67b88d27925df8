import re
from pathlib import Path

import pytest

from polar.verilog import Instance, VerilogError, read, read_file, top

TREES = Path(__file__).parent / "cases" / "trees"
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
