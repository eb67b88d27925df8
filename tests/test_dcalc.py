import csv
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from invented import invented_header as make_header, rc_crossing
from polar.run import corners
from polar.library import liberty
from polar.library.libwrite import ArcTables, PinFigures, write_library
from polar.library.table import Table
from polar.tables import outputcurrent
from polar.net import ceff, nets, spef, verilog
from polar.net.cases import Case, read_split
from polar.cli import DCALC_COLUMNS, main

CORNER = corners.corner("tt")
PS = 1e-12
FEMTO = 1e-15
BUFFER = "sky130_fd_sc_hd__clkbuf_8"
FLOP = "sky130_fd_sc_hd__dfrtp_4"
TREES = Path(__file__).resolve().parent / "cases" / "trees"
SPEF = TREES / "resistor_a.spef"
VERILOG = TREES / "resistor_a.v"

SOURCE = 500.0
WIRE = 80.0
VDD = 1.8
SLEWS = [0, 10, 50, 200]
LOADS = [0.5, 1, 2, 5, 10, 20, 50]
TEMPLATE = "driver_template_4x7"


# RAMP BEHIND A RESISTOR

def buffer_arc() -> ArcTables:
    """The ramp of each 20 to 80% slew behind 500 ohm into each load, in ns and pF."""
    delay, slew = [], []
    for input_slew in SLEWS:
        transition = input_slew * PS / 0.6
        delay.append([(rc_crossing(0.5, SOURCE * load * FEMTO, transition) - transition / 2) / 1e-9
                      for load in LOADS])
        slew.append([(rc_crossing(0.8, SOURCE * load * FEMTO, transition)
                      - rc_crossing(0.2, SOURCE * load * FEMTO, transition)) / 1e-9 for load in LOADS])
    tables = {"cell_rise": delay, "cell_fall": delay, "rise_transition": slew, "fall_transition": slew}
    return ArcTables("X", "A", "positive_unate", "combinational", TEMPLATE, tuple(slew * 1e-3 for slew in SLEWS),
                     tuple(load * 1e-3 for load in LOADS), tables)


# OUTPUT CURRENT

def current_data(resistance: float) -> dict:
    """An ideal rail behind the resistance, stored as polar driver stores clkbuf_8's swept current."""
    voltages = np.linspace(0.0, 1.0, outputcurrent.INTERVALS + 1)
    sweep = {"rise": (1 - voltages) * VDD / resistance, "fall": -voltages * VDD / resistance}
    return {"cell": BUFFER, "corner": "tt", "vdd": VDD, "edges": outputcurrent.from_sweep(sweep, VDD)}


def write_current(path: Path, resistance: float = SOURCE) -> Path:
    path.write_text(json.dumps(current_data(resistance)))
    return path


def ideal_current(resistance: float = SOURCE) -> outputcurrent.OutputCurrent:
    return outputcurrent.check(current_data(resistance), "ideal rail")


# LIBRARY

def pin(rise, fall, receiver) -> PinFigures:
    receiver = {edge: (first * FEMTO, second * FEMTO) for edge, (first, second) in receiver.items()}
    return PinFigures(rise * FEMTO, fall * FEMTO, (0.9 * rise * FEMTO, rise * FEMTO),
                      (0.8 * fall * FEMTO, fall * FEMTO), receiver)


# Over the slew window the CLK receiver loads 2.2 fF on a rise and 1.8 fF on a fall, unlike
# its rise_capacitance and fall_capacitance, so the totals show which figure was taken
FIGURES = {
    BUFFER: {"A": pin(2.1, 2.0, {"rise": (2.0, 2.2), "fall": (1.9, 2.1)})},
    FLOP: {"CLK": pin(1.9, 1.7, {"rise": (2.0, 2.4), "fall": (1.6, 2.0)}),
           "D": pin(1.9, 1.85, {"rise": (1.8, 1.9), "fall": (1.8, 1.85)}),
           "RESET_B": pin(3.2, 3.1, {"rise": (3.0, 3.2), "fall": (3.0, 3.1)})},
}
TOTAL = {"rise": 2.2 * FEMTO, "fall": 1.8 * FEMTO}


@pytest.fixture(scope="module")
def library(tmp_path_factory) -> Path:
    path = tmp_path_factory.mktemp("lib") / "polar_hd__tt_025C_1v80.lib"
    write_library(make_header(), FIGURES, [BUFFER, FLOP], path, arcs={BUFFER: [buffer_arc()]})
    return path


@pytest.fixture
def run(tmp_path, monkeypatch, capsys, library):
    # The Liberty cache goes under the working folder, so we work in tmp_path
    monkeypatch.chdir(tmp_path)

    current = write_current(tmp_path / "output_current.json")

    def dcalc(spef_path=SPEF, verilog_path=VERILOG, slew="50", csv_path=None, current_path=current, sdf_path=None):
        csv_path = csv_path or tmp_path / "dcalc.csv"
        options = ["--output-current", str(current_path)] if current_path else []
        options += ["--sdf", str(sdf_path)] if sdf_path else []
        code = main(["dcalc", "--corner", "tt", "--input-slew", slew, "--liberty", str(library), *options, "--csv",
                     str(csv_path), str(spef_path), str(verilog_path)])
        captured = capsys.readouterr()
        return code, captured.out, captured.err

    return dcalc


def edited(tmp_path: Path, source: Path, *changes) -> Path:
    text = source.read_text()
    for old, new in changes:
        assert old in text, f"{old!r} not in {source.name}"
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


# NORMAL RUN

EDGE_FIGURES = ("total", "rd", "ceff1", "ceff2", "tail", "output", "pin_delay", "pin_slew")


def edge_line(out: str, edge: str) -> dict[str, float]:
    match = re.search(rf"^{edge}: total (\S+) fF, .* Rd (\S+) ohm, Ceff1 (\S+) fF, Ceff2 (\S+) fF, "
                      rf"tail (\S+) ohm, output (\S+) fF, pin delay (\S+) ps, pin slew (\S+) ps, flags: (.*)$",
                      out, re.M)
    assert match, f"no {edge} line in {out!r}"
    return dict(zip(EDGE_FIGURES, map(float, match.groups()[:len(EDGE_FIGURES)])))


def test_dcalc_prints_both_edges(run, tmp_path):
    code, out, err = run()
    assert (code, err) == (0, "")
    assert out.startswith("net clk of resistor_a, input slew 50 ps, corner tt, ")
    for edge in ("rise", "fall"):
        figures = edge_line(out, edge)
        assert figures["total"] == pytest.approx(TOTAL[edge] / FEMTO, abs=1e-3)
        assert 0 < figures["ceff1"] <= figures["total"]
        assert figures["output"] > 0

        # The tables are a ramp behind 500 ohm and the current is a rail behind 500 ohm
        assert figures["rd"] == pytest.approx(SOURCE, abs=0.5)
        assert figures["tail"] == pytest.approx(SOURCE, abs=0.05)
    assert f"wrote {tmp_path / 'dcalc.csv'}" in out


def test_dcalc_writes_one_row_per_sink_and_edge(run, tmp_path):
    assert run()[0] == 0
    with open(tmp_path / "dcalc.csv", newline="") as file:
        reader = csv.DictReader(file)
        rows = list(reader)
    assert tuple(reader.fieldnames) == DCALC_COLUMNS
    assert [(row["net"], row["edge"], row["sink"], row["cell"], row["pin"]) for row in rows] == [
        ("clk", "rise", "s1:CLK", FLOP, "CLK"), ("clk", "fall", "s1:CLK", FLOP, "CLK")]
    for row in rows:
        for column in DCALC_COLUMNS[5:-1]:
            if column != "load":
                assert math.isfinite(float(row[column])), column
        assert float(row["input_slew_ps"]) == 50.0
        assert float(row["total_ff"]) == pytest.approx(TOTAL[row["edge"]] / FEMTO, abs=1e-4)
        assert 0 < float(row["ceff1_ff"]) <= float(row["total_ff"])
        assert float(row["tail_ohm"]) == pytest.approx(SOURCE, abs=0.01)
        assert float(row["output_ff"]) > 0
        assert float(row["delay_ps"]) > float(row["pin_delay_ps"])
        assert float(row["two_pole_delay_ps"]) > float(row["pin_delay_ps"])
        assert row["load"] == ceff.ONE_POLE


def test_dcalc_writes_the_sdf_of_the_net(run, tmp_path):
    code, out, err = run(sdf_path=tmp_path / "net.sdf")
    assert (code, err) == (0, "")
    rows = {(row["edge"], row["sink"]): row for row in csv.DictReader(open(tmp_path / "dcalc.csv", newline=""))}
    text = (tmp_path / "net.sdf").read_text()
    pin = [float(rows[(edge, "s1:CLK")]["pin_delay_ps"]) for edge in ("rise", "fall")]
    wire = [float(rows[(edge, "s1:CLK")]["delay_ps"]) - value for edge, value in zip(("rise", "fall"), pin)]
    match = re.search(r"\(IOPATH A X \((\S+)::\S+\) \((\S+)::\S+\)\)", text)
    assert match and [float(value) for value in match.groups()] == pytest.approx(pin, abs=1.5e-3)
    match = re.search(r"\(INTERCONNECT drv/X s1/CLK \((\S+)::\S+\) \((\S+)::\S+\)\)", text)
    assert match and [float(value) for value in match.groups()] == pytest.approx(wire, abs=2.5e-3)

    # The library of this test carries no arc of the flop, so its clock arc is left out and named
    assert "(posedge CLK)" not in text
    assert "left out of the SDF: the arcs of s1/CLK, which has no arc in" in out


def test_dcalc_sink_lines(run):
    out = run()[1]
    assert re.search(r"^s1:CLK\s+rise\s+\d+\.\d{3}\s+\d+\.\d{3}\s+\d+\.\d{3}$", out, re.M)
    assert re.search(r"^s1:CLK\s+fall\s+\d+\.\d{3}\s+\d+\.\d{3}\s+\d+\.\d{3}$", out, re.M)


def test_input_slew_just_above_zero_runs(run):
    assert run(slew="0.001")[0] == 0


# HAND FIGURES

def one_resistor(library, tmp_path, edge, input_slew) -> tuple[ceff.EdgeResult, ceff.DriverTables]:
    header = liberty.read_header(library, [BUFFER, FLOP], tmp_path / "cache")
    tables = ceff.driver_tables(header)
    return ceff.net_delays(spef.read_file(SPEF), header, ideal_current(), input_slew, tables)[edge], tables


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_resistor_pin_delay_is_the_table_at_ceff1(library, tmp_path, edge):
    # 80 ohm against 500 ohm shields little, so Ceff1 is nearly the total, and the table is
    # exact at 50 ps. We measured the pin 0.19% (rise) and 0.16% (fall) late on the table.
    result, tables = one_resistor(library, tmp_path, edge, 50 * PS)
    assert result.total_capacitance == pytest.approx(TOTAL[edge], rel=1e-9, abs=0)
    assert result.driver_resistance == pytest.approx(SOURCE, rel=1e-3, abs=0)
    assert 0.99 * TOTAL[edge] < result.ceff <= TOTAL[edge]
    table_delay = tables.value("delay", edge, 50 * PS, TOTAL[edge], "hand")
    hand_delay = rc_crossing(0.5, SOURCE * TOTAL[edge], 50 * PS / 0.6) - 50 * PS / 1.2
    assert table_delay == pytest.approx(hand_delay, rel=0.01, abs=0)
    assert result.table_delay == pytest.approx(tables.value("delay", edge, 50 * PS, result.ceff, "hand"),
                                               rel=1e-9, abs=0)
    assert result.pin_delay == pytest.approx(result.table_delay, rel=0.01, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_resistor_near_a_step_is_the_closed_form(library, tmp_path, edge):
    # The rail behind 500 ohm is the tables' own source, so near a step the driver brings no
    # capacitance and the whole tree is one pole behind 580 ohm, the pin starting at 80/580
    result, _ = one_resistor(library, tmp_path, edge, 0.001 * PS)
    constant = (SOURCE + WIRE) * TOTAL[edge]
    (sink,) = result.sinks
    assert result.output_capacitance < 1e-3 * TOTAL[edge]
    assert result.pin_delay == pytest.approx(constant * math.log(2 * SOURCE / (SOURCE + WIRE)), rel=0.01, abs=0)
    assert result.pin_slew == pytest.approx(constant * math.log(4), rel=0.01, abs=0)
    assert sink.delay == pytest.approx(constant * math.log(2), rel=0.01, abs=0)
    assert sink.slew == pytest.approx(constant * math.log(4), rel=0.01, abs=0)
    assert result.tail_resistance == pytest.approx(SOURCE, rel=1e-9, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_resistor_ceff2_is_nearly_the_total(library, tmp_path, edge):
    result, _ = one_resistor(library, tmp_path, edge, 50 * PS)
    assert result.second_capacitance == pytest.approx(TOTAL[edge], rel=0.05, abs=0)
    assert "Ceff2 beyond the table" not in result.flags


def test_library_tables_are_the_hand_ramp(library, tmp_path):
    header = liberty.read_header(library, [BUFFER, FLOP], tmp_path / "cache")
    tables = ceff.driver_tables(header)
    assert tables.index_1 == pytest.approx([slew * PS for slew in SLEWS], rel=1e-6, abs=0)
    assert tables.index_2 == pytest.approx([load * FEMTO for load in LOADS], rel=1e-6, abs=0)

    # A step into 2 fF through 500 ohm: RC ln 2 and RC ln 4
    assert tables.value("delay", "rise", 0.0, 2 * FEMTO, "hand") == pytest.approx(1e-12 * math.log(2), rel=1e-6, abs=0)
    assert tables.value("slew", "fall", 0.0, 2 * FEMTO, "hand") == pytest.approx(1e-12 * math.log(4), rel=1e-6, abs=0)
    assert liberty.receiver_capacitances(header, FLOP)["CLK"]["rise"] == \
        pytest.approx((2.0 * FEMTO, 2.4 * FEMTO), rel=1e-6, abs=0)


# ERRORS

def failed(result, *names):
    code, out, err = result
    assert code == 1
    assert err.startswith("polar dcalc: ")
    for name in names:
        assert name in err, f"{name!r} not in {err!r}"


def test_sink_cell_our_liberty_lacks(run, tmp_path):
    cell = "sky130_fd_sc_hd__inv_1"
    spef_path = edited(tmp_path, SPEF, (FLOP, cell))
    verilog_path = edited(tmp_path, VERILOG, (FLOP, cell))
    failed(run(spef_path, verilog_path), "no net to time", f"a pin of {cell}, which the library lacks")
    assert not (tmp_path / "dcalc.csv").exists()


def test_verilog_cell_other_than_the_spef(run, tmp_path):
    cell = "sky130_fd_sc_hd__inv_1"
    verilog_path = edited(tmp_path, VERILOG, (FLOP, cell))
    failed(run(verilog_path=verilog_path), f"SPEF gives s1 cell {FLOP}, the Verilog {cell}")


@pytest.mark.parametrize("other", ["GATE", "Q"])
def test_spef_pin_whose_cell_lacks_it(run, tmp_path, other):
    spef_path = edited(tmp_path, SPEF, ("*3:CLK", f"*3:{other}"))
    verilog_path = edited(tmp_path, VERILOG, (".CLK(clk)", f".{other}(clk)"), (".Q(s1_q)", ".QN(s1_q)"))
    failed(run(spef_path, verilog_path), f"s1:{other}", f"no input pin {other} on {FLOP}")


def test_verilog_with_an_extra_sink(run, tmp_path):
    verilog_path = edited(tmp_path, VERILOG, ("endmodule", f"  {FLOP} s2 (.CLK(clk));\nendmodule"))
    failed(run(verilog_path=verilog_path), "the Verilog connects s2:CLK to the net, the SPEF does not")


def test_spef_pin_on_another_net_in_the_verilog(run, tmp_path):
    verilog_path = edited(tmp_path, VERILOG, (".CLK(clk)", ".CLK(clk_in)"))
    failed(run(verilog_path=verilog_path), "SPEF pin s1:CLK is not on that net")


def test_spef_instance_the_verilog_lacks(run, tmp_path):
    spef_path = edited(tmp_path, SPEF, ("*3 s1", "*3 s9"))
    failed(run(spef_path=spef_path), "SPEF pin s9:CLK names instance s9, which module resistor_a lacks")


def test_driver_other_than_clkbuf_8(run, tmp_path):
    other = "sky130_fd_sc_hd__clkbuf_4"
    spef_path = edited(tmp_path, SPEF, (BUFFER, other))
    verilog_path = edited(tmp_path, VERILOG, (BUFFER, other))
    failed(run(spef_path, verilog_path), "no net to time", f"skipped 1 driven by {other}")


def with_port(tmp_path: Path, direction: str, declaration: str) -> tuple[Path, Path]:
    spef_path = edited(tmp_path, SPEF, ("s1_q O\n", f"s1_q O\nclk_out {direction}\n"),
                       ("*I *3:CLK I", f"*P clk_out {direction}\n*I *3:CLK I"),
                       ("1 *2:X *3:CLK 0.08", "1 *2:X *3:CLK 0.08\n2 *2:X clk_out 0.05"))
    verilog_path = edited(tmp_path, VERILOG, ("(clk_in, s1_q)", "(clk_in, s1_q, clk_out)"),
                          ("  output s1_q;", f"  output s1_q;\n  {declaration} clk_out;"),
                          ("endmodule", "  assign clk_out = clk;\nendmodule"))
    return spef_path, verilog_path


def test_inout_port_on_the_net_fails_naming_it(run, tmp_path):
    failed(run(*with_port(tmp_path, "B", "inout")), "port clk_out on the net")


def test_output_port_on_the_net_is_named(run, tmp_path):
    code, out, err = run(*with_port(tmp_path, "O", "output"))
    assert "clk_out" in out + err


def test_missing_spef(run, tmp_path):
    failed(run(spef_path=tmp_path / "absent.spef"), f"{tmp_path / 'absent.spef'}: SPEF file not found")


def test_garbled_verilog(run, tmp_path):
    verilog_path = edited(tmp_path, VERILOG, (".A(clk_in), .X(clk)", ".A(clk_in) .X(clk)"))
    failed(run(verilog_path=verilog_path), str(verilog_path), "instance drv")


@pytest.mark.parametrize("slew", ["0", "-1", "nan"])
def test_input_slew_not_positive(run, tmp_path, slew):
    failed(run(slew=slew), f"input slew {float(slew)} ps is not positive")
    assert not (tmp_path / "dcalc.csv").exists()


def test_missing_output_current_fails_naming_it(run, tmp_path):
    failed(run(current_path=tmp_path / "absent.json"), f"{tmp_path / 'absent.json'}: no output current")
    assert not (tmp_path / "dcalc.csv").exists()


def test_build_output_current_is_the_default(run, tmp_path):
    # We work in tmp_path, whose build holds no output current
    failed(run(current_path=None), f"{Path('build/results/tt/driver/output_current.json')}: no output current")


def test_output_current_not_json_fails_naming_it(run, tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text("{")
    failed(run(current_path=path), f"{path}: not JSON")


def test_output_current_that_grows_towards_the_rail_fails(run, tmp_path):
    data = current_data(SOURCE)
    data["edges"]["fall"]["currents"][40] = data["edges"]["fall"]["currents"][38]
    path = tmp_path / "rising.json"
    path.write_text(json.dumps(data))
    failed(run(current_path=path), str(path), "fall current does not fall towards the rail between 0.39 and 0.4")



def test_output_current_of_another_corner_fails(run, tmp_path):
    data = current_data(SOURCE)
    data["corner"] = "ss"
    path = tmp_path / "ss.json"
    path.write_text(json.dumps(data))
    failed(run(current_path=path), "the output current was measured at ss, not at tt")

# INPUT SLEW OF A CASE

def slew_tables(index_1, time_scale=1.0) -> ceff.DriverTables:
    table = Table(index_1, [1.0, 2.0], [[1.0, 2.0] for _ in index_1])
    return ceff.DriverTables(BUFFER, {"rise": table, "fall": table}, {"rise": table, "fall": table}, time_scale)


def case(name: str) -> Case:
    return Case(name, TREES / f"{name}.spef", TREES / f"{name}.v", "tuning")


def test_last_interval_takes_the_midpoint_of_the_last_interval():
    tables = slew_tables([10 * PS, 50 * PS, 200 * PS, 800 * PS])
    assert nets.case_slew(case("last_interval_a"), tables, CORNER) == pytest.approx(500 * PS, rel=1e-6, abs=0)


def test_last_interval_in_library_units():
    tables = slew_tables([0.01, 0.05, 0.2], time_scale=1e-9)
    assert nets.case_slew(case("last_interval_b"), tables, CORNER) == pytest.approx(125 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("name", ["balanced_a", "grid_load_a", "resistor_a", "spine_b"])
def test_other_families_take_the_corner_slew(name):
    tables = slew_tables([10 * PS, 50 * PS, 200 * PS, 800 * PS])
    assert nets.case_slew(case(name), tables, CORNER) == 50 * PS


def test_last_interval_of_one_point_raises():
    with pytest.raises(nets.NetsError, match=f"{BUFFER}: input-transition axis .* has no interval"):
        nets.case_slew(case("last_interval_a"), slew_tables([50 * PS]), CORNER)


def test_unknown_corner_raises():
    with pytest.raises(KeyError, match="unknown corner 'nocorner'"):
        nets.case_slew(case("balanced_a"), slew_tables([10 * PS, 50 * PS]), corners.corner("nocorner"))


# WHOLE ROUTED DESIGN

ROUTED = Path(__file__).resolve().parent / "fixtures" / "routed"
ROUTED_SPEF = ROUTED / "clock_block.spef"
ROUTED_VERILOG = ROUTED / "clock_block.v"
COMMITTED = Path(__file__).resolve().parents[1] / "lib" / "polar_hd__tt_025C_1v80.lib"


def verilog_name(text: str) -> str:
    return text.strip().lstrip("\\")


def clkbuf_8_nets() -> tuple[set[str], set[str]]:
    """Nets that clkbuf_8 drives in the fixture, and those of them with a clock tree's dummy inverter."""
    text = ROUTED_VERILOG.read_text()
    driven = re.findall(rf"{BUFFER}\s+\S+\s*\(\.A\([^)]*\),\s*\.X\(([^)]*)\)\);", text)
    dummies = re.findall(r"sky130_fd_sc_hd__(?:clk)?inv_\d+\s+clkload\d+\s*\(\.A\(([^)]*)\)\);", text)
    return {verilog_name(net) for net in driven}, {verilog_name(net) for net in dummies}


@pytest.fixture
def run_routed(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    current = write_current(tmp_path / "output_current.json", 1000.0)

    def dcalc(*options):
        code = main(["dcalc", "--corner", "tt", "--input-slew", "50", "--liberty", str(COMMITTED),
                     "--output-current", str(current), *options, str(ROUTED_SPEF), str(ROUTED_VERILOG)])
        captured = capsys.readouterr()
        return code, captured.out, captured.err

    return dcalc


def timed_nets(out: str) -> list[str]:
    return re.findall(r"^net (\S+) of clock_block, input slew 50 ps", out, re.M)


def test_dcalc_times_every_clkbuf_8_net_of_the_routed_fixture(run_routed, tmp_path):
    driven, dummies = clkbuf_8_nets()

    # 23 clkbuf_8 of the clock tree, four of whose nets also carry a dummy inverter
    assert (len(driven), len(dummies), dummies <= driven) == (23, 4, True)
    code, out, err = run_routed("--csv", str(tmp_path / "routed.csv"))
    assert (code, err) == (0, "")
    assert sorted(timed_nets(out)) == sorted(driven - dummies)
    assert "timed 19 of 118 nets in " in out
    assert re.search(r"^skipped 99 nets:$", out, re.M)
    for count, reason in ((40, "driven by sky130_fd_sc_hd__dfrtp_4"), (13, "driven by a port"),
                          (3, "driven by sky130_fd_sc_hd__sdlclkp_2"),
                          (2, "a pin of sky130_fd_sc_hd__inv_1, which the library lacks"),
                          (1, "a pin of sky130_fd_sc_hd__clkinv_2, which the library lacks")):
        assert re.search(rf"^ +{count}  {re.escape(reason)}$", out, re.M), reason
    with open(tmp_path / "routed.csv", newline="") as file:
        rows = list(csv.DictReader(file))
    assert {row["net"] for row in rows} == driven - dummies
    assert ("clknet_1_0__leaf_gclk[0]", "rise", "g_gated[0].g_bit[0].g_first.u_ff:CLK") in \
        {(row["net"], row["edge"], row["sink"]) for row in rows}


def test_dcalc_times_a_named_net_with_escaped_names(run_routed):
    code, out, err = run_routed("--net", "clknet_1_0__leaf_gclk[0]")
    assert (code, err) == (0, "")
    assert timed_nets(out) == ["clknet_1_0__leaf_gclk[0]"]
    assert "timed 1 of 118 nets" in out and "skipped 0 nets\n" in out
    for bit in range(3):
        name = f"g_gated[0].g_bit[{bit}].g_{'first' if bit == 0 else 'next'}.u_ff:CLK"
        assert re.search(rf"^{re.escape(name)} +rise ", out, re.M), name


def test_dcalc_named_net_not_in_the_spef_fails_naming_it(run_routed):
    failed(run_routed("--net", "clknet_0_clk", "--net", "clknet_9_clk"), "net clknet_9_clk is not in",
           str(ROUTED_SPEF))


def test_dcalc_named_net_that_the_loop_cannot_time_fails_with_its_reason(run_routed):
    failed(run_routed("--net", "clk"), "net clk can't be timed: driven by a port")
    failed(run_routed("--net", "clknet_1_0__leaf_clk"),
           "net clknet_1_0__leaf_clk can't be timed: a pin of sky130_fd_sc_hd__inv_1, which the library lacks")


@pytest.mark.parametrize("order", [1, -1])
def test_skip_reasons_counted_greatest_first(order):
    skipped = {"a": "driven by a port", "b": "no driver", "c": "no driver"}
    selection = nets.Selection({}, dict(list(skipped.items())[::order]))
    assert list(selection.reasons().items()) == [("no driver", 2), ("driven by a port", 1)]


# LISTED CASES

CASES_FOLDER = Path(__file__).resolve().parent / "cases"
DESIGNS = CASES_FOLDER / "routed" / "designs.toml"


def test_routed_nets_join_the_cases_held_out():
    listed = nets.listed_cases(TREES, DESIGNS)
    routed = {name: case for name, case in listed.items() if case.net is not None}
    driven, dummies = clkbuf_8_nets()
    assert sorted(case.net for case in routed.values()) == sorted(driven - dummies)
    assert {(case.family, case.split) for case in routed.values()} == {("routed", "held_out")}
    assert list(listed)[:len(listed) - len(routed)] == list(read_split(TREES))

    tree = nets.case_tree(routed["clock_block_clknet_1_1__leaf_clk"])
    assert tree.driver.cell == BUFFER
    assert sorted(sink.cell for sink in tree.sinks) == ["sky130_fd_sc_hd__dlclkp_4", "sky130_fd_sc_hd__sdlclkp_2"]


def test_routed_case_that_takes_a_listed_name_fails(monkeypatch):
    monkeypatch.setattr(nets, "case_name", lambda design, net: "balanced_a")
    with pytest.raises(nets.NetsError, match="gives case balanced_a, which another case has taken"):
        nets.listed_cases(TREES, DESIGNS)


def test_routed_design_with_no_timed_net_fails(monkeypatch):
    monkeypatch.setattr(nets, "select", lambda *arguments: nets.Selection({}, {"clk": "driven by a port"}))
    with pytest.raises(nets.NetsError, match="routed design clock_block: no net that"):
        nets.listed_cases(TREES, DESIGNS)


def test_nets_of_no_driver_and_of_two_drivers_are_skipped():
    header = ('*SPEF "IEEE 1481-1998"\n*DESIGN "two"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n'
              "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n")
    shared = (f"*D_NET a 3\n*CONN\n*I u1:X O *D {BUFFER}\n*I u2:X O *D {BUFFER}\n*I u3:CLK I *D {FLOP}\n"
              "*CAP\n1 a:1 3\n*RES\n1 u1:X a:1 1\n2 a:1 u3:CLK 1\n3 u2:X a:1 1\n*END\n")
    floating = f"*D_NET b 1\n*CONN\n*I u3:D I *D {FLOP}\n*CAP\n1 u3:D 1\n*END\n"
    design = spef.read_design(header + shared + floating, "two")
    module = verilog.top(verilog.read(
        f"module two (x);\n  input x;\n  wire a;\n  wire b;\n  {BUFFER} u1 (.A(x), .X(a));\n"
        f"  {BUFFER} u2 (.A(x), .X(a));\n  {FLOP} u3 (.CLK(a), .D(b));\nendmodule\n"))
    selection = nets.select(design, module, [BUFFER, FLOP])
    assert (selection.timed, selection.skipped) == ({}, {"a": "more than one driver", "b": "no driver"})
    with pytest.raises(spef.SpefError, match="^two line 12: a second driver; u1:X drives net a"):
        design.tree("a")
