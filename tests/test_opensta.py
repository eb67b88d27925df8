import dataclasses
from pathlib import Path

import pytest

from polar.library import liberty
from polar.net import spef, verilog
from polar.sta import opensta

PS = 1e-12
FF = 1e-15
HERE = Path(__file__).resolve().parent
TREES = HERE / "cases" / "trees"
OUTPUTS = HERE / "fixtures" / "opensta"
LIBRARY = HERE.parent / "lib" / "polar_hd__tt_025C_1v80.lib"
BUFFER = "sky130_fd_sc_hd__clkbuf_8"
FLOP = "sky130_fd_sc_hd__dfrtp_4"
DCALC = (OUTPUTS / "resistor_a_dmp_ceff_elmore.txt").read_text()
READBACK = (OUTPUTS / "resistor_a_readback.txt").read_text()


@pytest.fixture(scope="module")
def written(tmp_path_factory) -> liberty.LibraryHeader:
    return liberty.read_header(LIBRARY, [BUFFER, FLOP], tmp_path_factory.mktemp("cache"))


@pytest.fixture(scope="module")
def arcs(written) -> opensta.NetArcs:
    tree = spef.read_file(TREES / "resistor_a.spef")
    tree = dataclasses.replace(tree, driver=dataclasses.replace(tree.driver, cell=BUFFER),
                               loads=(dataclasses.replace(tree.loads[0], cell=FLOP),))
    return opensta.net_arcs(tree, written)


def read(text: str, arcs, written) -> dict:
    return opensta.read_dcalc(text, arcs, "dmp_ceff_elmore", "drv/X", written.time_scale, written.capacitance_scale,
                              "resistor_a")


# DCALC OUTPUT

def test_arcs_of_the_one_resistor_case(arcs):
    assert arcs.driver == ("drv/A", "drv/X")
    assert arcs.wires == (("drv/X", "s1/CLK"),)
    assert arcs.clock_arcs == {("s1/CLK", "s1/Q"): {"rise": "rise", "fall": "rise"}}


def test_committed_output_reads_in_seconds_and_farads(arcs, written):
    result = read(DCALC, arcs, written)
    assert sorted(result["arcs"]) == ["drv/A drv/X", "drv/X s1/CLK", "s1/CLK s1/Q"]
    assert result["arcs"]["drv/X s1/CLK"]["rise"]["delay"] == pytest.approx(0.140055 * PS, rel=1e-6, abs=0)
    driver = result["report_dcalc"]["drv/A drv/X"]["rise"]
    assert driver["ceff"] == pytest.approx(0.001751e-12, rel=1e-9, abs=0)
    assert driver["delay"] == pytest.approx(result["arcs"]["drv/A drv/X"]["rise"]["delay"], rel=1e-5, abs=0)
    assert result["arcs"]["drv/A drv/X"]["fall"]["delay"] > result["arcs"]["drv/A drv/X"]["rise"]["delay"]


@pytest.mark.parametrize("old, new, message", [
    ("== dcalc s1/CLK s1/Q\n", "== dcalc s1/CLK s1/Q_N\n", "no section dcalc s1/CLK s1/Q"),
    ("edge drv/X s1/CLK delay_max_fall", "edge drv/X s1/D delay_max_fall", "only for"),
    ("CLK ^ -> Q v\n", "CLK v -> Q v\n", "no transition from a rise to a fall"),
    ("pin s1/CLK slew_max_rise", "pin s1/D slew_max_rise", "only for"),
])
def test_a_missing_arc_is_refused(arcs, written, old, new, message):
    assert old in DCALC
    with pytest.raises(opensta.OpenStaError, match=message):
        read(DCALC.replace(old, new, 1), arcs, written)


@pytest.mark.parametrize("old, new", [
    ("delay_max_rise 0.140055", "delay_max_rise -INF"),
    ("delay_max_rise 0.140055", "delay_max_rise 0.16.0877"),
    ("delay_max_rise 0.140055", "delay_max_rise"),
    ("Delay = 0.099165", "Delay = nan"),
])
def test_a_garbled_number_is_refused(arcs, written, old, new):
    assert old in DCALC
    with pytest.raises(opensta.OpenStaError):
        read(DCALC.replace(old, new, 1), arcs, written)


@pytest.mark.parametrize("where", ["== annotation\n", "== graph\n", "== end\n"])
def test_a_warning_line_is_refused(arcs, written, where):
    text = DCALC.replace(where, where.replace("\n", "\nWarning: drv/X has no parasitics.\n"), 1)
    with pytest.raises(opensta.OpenStaError, match="Warning"):
        read(text, arcs, written)


def test_a_case_not_fully_annotated_is_refused(arcs, written):
    text = DCALC.replace("Found 2 unannotated drivers.\n clk_in\n", "Found 3 unannotated drivers.\n clk_in\n drv/X\n")
    with pytest.raises(opensta.OpenStaError, match="not annotated"):
        read(text, arcs, written)


def test_a_partially_annotated_driver_is_refused(arcs, written):
    text = DCALC.replace("Found 0 partially", "Found 1 partially")
    with pytest.raises(opensta.OpenStaError, match="partially"):
        read(text, arcs, written)


@pytest.mark.parametrize("old, new", [
    ("== end\n", ""),
    ("== end\n", "== end\nmore\n"),
    ("== calculator dmp_ceff_elmore\n", "stray\n== calculator dmp_ceff_elmore\n"),
    ("== calculator dmp_ceff_elmore\n", "== calculator arnoldi\n"),
    ("== graph\n", "== annotation\n"),
])
def test_garbled_sections_are_refused(arcs, written, old, new):
    with pytest.raises(opensta.OpenStaError):
        read(DCALC.replace(old, new, 1), arcs, written)


def test_an_empty_output_is_refused(arcs, written):
    with pytest.raises(opensta.OpenStaError):
        read("", arcs, written)


# READ BACK

def test_read_back_gives_every_pin(arcs):
    found = opensta.read_back(READBACK, arcs, "resistor_a")
    assert sorted(found) == ["drv/X", "s1/CLK", "s1/Q"]
    assert found["s1/CLK"]["fall"] == pytest.approx(1124.880981 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("old, new, message", [
    (" primary input net  clk_in -> drv/A \n", " internal net       drv/X -> s1/CLK \n", "took no delay"),
    (" primary input net  clk_in -> drv/A \n", " delay              s1/CLK -> s1/Q \n", "took no delay"),
    (" primary output net s1/Q -> s1_q \n", " something else\n", "not an arc"),
    ("pin s1/Q arrival_max_fall 567.249023\n", "", "no arrival"),
    ("pin s1/Q arrival_max_fall 567.249023\n", "pin s1/Q arrival_max_fall 567.2.49\n", "not a number"),
    ("Unannotated Arcs\n", "", "no list"),
])
def test_read_back_refuses_an_unannotated_arc_or_missing_arrival(arcs, old, new, message):
    assert old in READBACK
    with pytest.raises(opensta.OpenStaError, match=message):
        opensta.read_back(READBACK.replace(old, new, 1), arcs, "resistor_a")


# PROCESS

def test_a_live_run_of_the_one_resistor_case_reads(tmp_path, arcs, written):
    environment = {"POLAR_LIBERTY": str(LIBRARY), "POLAR_VERILOG": str(TREES / "resistor_a.v"),
                   "POLAR_SPEF": str(TREES / "resistor_a.spef"), "POLAR_DESIGN": "resistor_a", "POLAR_NET": "clk",
                   "POLAR_CLOCK": "clk_in", "POLAR_SLEW_PS": "50", "POLAR_CALCULATOR": "dmp_ceff_elmore"}
    text = opensta.run(opensta.Run("resistor_a", opensta.DCALC_SCRIPT, environment, tmp_path / "run"))
    result = read(text, arcs, written)
    assert result["arcs"]["drv/A drv/X"]["rise"]["delay"] > 0
    assert (tmp_path / "run" / "stdout.txt").read_text() == text


def test_a_failed_run_is_refused(tmp_path):
    with pytest.raises(opensta.OpenStaError, match="POLAR_LIBERTY is not set"):
        opensta.run(opensta.Run("nothing", opensta.DCALC_SCRIPT, {"POLAR_LIBERTY": ""}, tmp_path / "run"))


def test_a_missing_tool_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(opensta.OpenStaError, match="not on PATH"):
        opensta.run(opensta.Run("nothing", opensta.DCALC_SCRIPT, {}, tmp_path / "run"))


# STORED RESULTS

@pytest.mark.parametrize("text, message", [(None, "no OpenSTA result"), ("{", "not JSON"),
                                           ('{"case": "other"}', "not the OpenSTA result of case resistor_a"),
                                           ("[]", "not the OpenSTA result")])
def test_stored_result_missing_garbled_or_of_another_case_is_refused(tmp_path, text, message):
    folder = opensta.results_folder("tt", tmp_path)
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "resistor_a.json").write_text(text)
    with pytest.raises(opensta.OpenStaError, match=message):
        opensta.read_results("tt", ["resistor_a"], tmp_path)


@pytest.mark.parametrize("text, message", [(None, "no OpenSTA run summary"), ("{", "not JSON"),
                                           ("[1]", "not an OpenSTA run summary")])
def test_run_summary_missing_or_garbled_is_refused(tmp_path, text, message):
    folder = opensta.results_folder("tt", tmp_path)
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "run.json").write_text(text)
    with pytest.raises(opensta.OpenStaError, match=message):
        opensta.read_run("tt", tmp_path)


def test_clock_port_is_the_input_that_drives_the_driver():
    module = verilog.top(verilog.read_file(TREES / "resistor_a.v"))
    tree = spef.read_file(TREES / "resistor_a.spef")
    assert opensta.clock_port(module, tree) == "clk_in"
    inner = verilog.read("module inner (a); input a; wire b, clk;\n"
                         "  sky130_fd_sc_hd__clkbuf_8 drv (.A(b), .X(clk));\nendmodule\n")["inner"]
    with pytest.raises(opensta.OpenStaError, match="not driven by one input port"):
        opensta.clock_port(inner, tree)


def test_an_escaped_name_in_the_unannotated_list_matches_the_net_pin():
    text = READBACK.replace(" primary input net  clk_in -> drv/A \n", " delay              s1/CLK -> s1/Q \n", 1)
    arcs = opensta.NetArcs(("drv/A", "drv/X"), (("drv/X", "g[0].s1/CLK"),),
                           {("g[0].s1/CLK", "g[0].s1/Q"): {"rise": "rise", "fall": "rise"}})
    escaped = text.replace(" delay              s1/CLK -> s1/Q ", r" delay              g\[0\].s1/CLK -> g\[0\].s1/Q ")
    with pytest.raises(opensta.OpenStaError, match=r"g\[0\]\.s1/CLK to g\[0\]\.s1/Q took no delay"):
        opensta.read_back(escaped, arcs, "escaped")
