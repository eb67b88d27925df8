import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from polar.library import liberty
from polar.net import spef, verilog
from polar.receiver import cbcm
from polar.sta import playback
from polar.tables import sinks

ROOT = Path(__file__).resolve().parents[1]
# The deck that sta/paths.tcl wrote for driver_a in a local make lib, copied from build/runs/tt_playback/opensta
WRITTEN = ROOT / "tests/fixtures/opensta/driver_a_path_1.sp"
CASE = ROOT / "tests/cases/trees"
LIBRARY = ROOT / "lib/polar_hd__tt_025C_1v80.lib"
BUILD = ROOT / "build"

# Liberty states by edge, as our receiver results name them
STATES = {"s1:CLK": {"rise": "d1_q1", "fall": "d1_q1"},
          "s2:CLK": {"rise": "d0_q0", "fall": "d1_q1"},
          "s3:CLK": {"rise": "d0_q0", "fall": "d1_q1"}}

# Our loop's figures at each sink pin, farthest last
DELAYS = {"s1:CLK": 150e-12, "s2:CLK": 160e-12, "s3:CLK": 170e-12}


@pytest.fixture(scope="module")
def header():
    return liberty.read_header(LIBRARY, cbcm.built_cells())


def played(header) -> playback.Played:
    tree = spef.read_file(CASE / "driver_a.spef")
    module = verilog.top(verilog.read_file(CASE / "driver_a.v"))
    results = {edge: SimpleNamespace(input_slew=50e-12, sinks=tuple(
        SimpleNamespace(name=name, delay=delay, slew=60e-12) for name, delay in DELAYS.items()))
        for edge in ("rise", "fall")}
    outputs = {sink.name: "Q" for sink in tree.sinks}
    ports = {sink.name: f"{sink.instance}_q" for sink in tree.sinks}
    return playback.Played("driver_a", tree, CASE / "driver_a.v", CASE / "driver_a.spef", module, "clk_in", outputs,
                           ports, {sink.name: sink.name for sink in tree.sinks}, results)


def rewrite(header, text: str | None = None, folder: Path | None = None) -> playback.Plan:
    path = WRITTEN
    if text is not None:
        path = folder / "path_1.sp"
        path.write_text(text)
    written = playback.read_written(path, "clk")
    return playback.deck(played(header), written, header, STATES, cbcm.load_states(), sinks.load_arcs(), "tt", BUILD)


def stage(text: str, name: str) -> str:
    return re.search(rf"^\.subckt {name} .*?^\.ends$", text, re.M | re.S).group(0)


# WRITTEN DECK

def test_written_deck_parts():
    written = playback.read_written(WRITTEN, "clk")
    assert written.title.startswith("Path from s3/Q")
    assert written.source == "clk_in"
    assert list(written.stages) == ["stage1", "stage2", "stage3"]
    assert [name for name, _, _ in written.instances] == ["xstage1", "xstage2", "xstage3"]
    assert written.includes[1] == str(WRITTEN.parent / "path_1.subckt")


def test_a_deck_not_written_names_the_net(tmp_path):
    with pytest.raises(playback.PlaybackError, match="net clk: .* OpenSTA wrote no deck"):
        playback.read_written(tmp_path / "path_1.sp", "clk")


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "an empty deck"),
    (lambda text: text.replace(".print tran", "* .print tran"), "no .print line"),
    (lambda text: text.replace("\n.end\n", "\n"), "does not end"),
    (lambda text: text.replace("xstage3 s3/CLK", "kstage3 s3/CLK"), "is not part of a written path deck"),
])
def test_a_garbled_deck_names_the_net(tmp_path, change, message):
    path = tmp_path / "path_1.sp"
    path.write_text(change(WRITTEN.read_text()))
    with pytest.raises(playback.PlaybackError, match=f"net clk: .*{message}"):
        playback.read_written(path, "clk")


# REWRITE

def test_rewrite_measures_in_place_of_print(header):
    text = rewrite(header).deck.text
    assert ".print" not in text
    assert "\ntran 1e-12 " in text and re.search(r"^tran 1e-12 \S+ 0 1e-12$", text, re.M)
    for edge in ("rise", "fall"):
        for index in range(3):
            assert f"meas tran {edge}_delay_{index} trig v({edge}/drv/A) val=0.900000 {edge}=1" in text
    assert "meas tran path_delay_0 trig v(rise/clk_in) val=0.900000 rise=1 targ v(xrise_stage2.s1/Q) " \
           "val=0.900000 rise=1" in text


def test_rewrite_gives_each_copy_our_clock_edge(header):
    text = rewrite(header).deck.text
    rise = re.search(r"^Vrise_clock rise/clk_in 0 pwl\((.*)\)$", text, re.M).group(1).split()
    fall = re.search(r"^Vfall_clock fall/clk_in 0 pwl\((.*)\)$", text, re.M).group(1).split()
    assert (float(rise[1]), float(rise[-1])) == (0.0, 1.8)
    assert (float(fall[1]), float(fall[-1])) == (1.8, 0.0)
    assert "xrise_stage2 rise/drv/A rise/drv/X rise/s3/CLK rise_stage2" in text


def test_rewrite_releases_the_chosen_sinks_on_their_edge(header):
    plan = rewrite(header)
    text = plan.deck.text
    assert plan.released == ("s1:CLK", "s2:CLK", "s3:CLK")
    assert [copy.released for copy in plan.copies] == [("s1:CLK", "s2:CLK", "s3:CLK"), ()]

    # The written deck holds reset low and D at a fixed level, so the flops can't switch
    rise = stage(text, "rise_stage2")
    assert "v5 s1/D 0 1.800000" in rise and "v6 s1/RESET_B 0 1.800000" in rise
    assert "v11 s2/D 0 1.800000" in rise and "v12 s2/DE 0 1.800000" in rise
    on_path = stage(text, "rise_stage3")
    for tie in ("v1 s3/D 0 1.800000", "v2 s3/RESET_B 0 1.800000", "v3 s3/SCD 0 0.000000", "v4 s3/SCE 0 0.000000",
                "v5 s3/SET_B 0 1.800000"):
        assert tie in on_path
    assert ".ic v(xrise_stage2.xs1.a_761_289)=1.800000" in text
    assert ".ic v(xrise_stage3.xs3.a_1714_47)=1.800000" in text


def test_rewrite_holds_every_other_sink_in_its_liberty_state(header):
    plan = rewrite(header)
    fall = stage(plan.deck.text, "fall_stage2")
    assert "v11 s2/D 0 1.800000" in fall and "v12 s2/DE 0 1.800000" in fall
    assert ".ic v(xfall_stage2.xs2.a_986_413)=0.000000" in plan.deck.text
    assert {name: copy.states[name].name for copy in plan.copies[1:] for name in copy.states} == \
        {name: states["fall"] for name, states in STATES.items()}
    assert "meas tran confirm_fall_1_q_min min v(xfall_stage2.s2/Q)" in plan.deck.text


def test_rewrite_keeps_the_written_wire_and_supplies(header):
    text = rewrite(header).deck.text
    written = stage(WRITTEN.read_text(), "stage2")
    wire = [line for line in written.splitlines() if line[:1] in ("R", "C")]
    supplies = [line for line in written.splitlines() if re.match(r"v\d+ \S+/V(GND|NB|PB|PWR) ", line)]
    assert wire and supplies
    kept = [line for line in wire if line != "R1 drv/X s1/CLK 0.000e+00"]
    assert len(kept) == len(wire) - 1
    for copy in ("rise", "fall"):
        lines = stage(text, f"{copy}_stage2").splitlines()
        assert [line for line in lines if line[:1] in ("R", "C")] == kept
        assert all(line in lines for line in supplies)


def test_rewrite_shorts_a_zero_ohm_resistor_with_a_source(header):
    text = rewrite(header).deck.text
    for copy in ("rise", "fall"):
        lines = stage(text, f"{copy}_stage2").splitlines()
        assert "VR1 drv/X s1/CLK 0" in lines
        assert "R2 drv/X clk:1 1.786e+01" in lines


def test_a_missing_tie_source_names_the_net(header, tmp_path):
    text = WRITTEN.read_text().replace("v5 s1/D 0 0.000\n", "")
    with pytest.raises(playback.PlaybackError, match="net clk: .*0 tie sources on s1/D"):
        rewrite(header, text, tmp_path)


def test_an_unknown_node_names_the_net(header, tmp_path):
    text = WRITTEN.read_text().replace("xs2 s2/CLK s2/D", "xs2 s2/CK s2/D")
    with pytest.raises(playback.PlaybackError, match="net clk: .*no node s2/CLK"):
        rewrite(header, text, tmp_path)


def test_a_missing_sink_names_the_net(header, tmp_path):
    text = WRITTEN.read_text().replace("xs1 s1/CLK", "xq1 s1/CLK")
    with pytest.raises(playback.PlaybackError, match="net clk: .*no instance of sky130_fd_sc_hd__dfrtp_4 named xs1"):
        rewrite(header, text, tmp_path)


# HELD STATES

def confirmed(plan: playback.Plan, vdd: float) -> dict[str, float]:
    scalars = {}
    for copy in plan.copies:
        for index, sink in enumerate(plan.played.tree.sinks):
            for node, level in copy.states[sink.name].confirm.items():
                for kind in ("min", "max"):
                    scalars[playback.confirm_name(copy, index, node, kind)] = level * vdd
    return scalars


def state_result(scalars: dict[str, float]) -> SimpleNamespace:
    return SimpleNamespace(name="driver_a", scalars=scalars)


@pytest.mark.parametrize("shift, passed", [(0.179, True), (0.181, False), (-0.179, True), (-0.181, False)])
def test_a_held_sink_just_either_side_of_a_tenth_of_vdd(header, shift, passed):
    plan = rewrite(header)
    scalars = confirmed(plan, 1.8)
    name = playback.confirm_name(plan.copies[1], 1, "Q", "max" if shift > 0 else "min")
    scalars[name] = min(max(scalars[name] + shift, -0.5), 2.3)
    if passed:
        playback.check_states(plan, state_result(scalars), 1.8)
    else:
        with pytest.raises(playback.PlaybackError, match="s2:CLK lost Q of state d1_q1 in the fall copy"):
            playback.check_states(plan, state_result(scalars), 1.8)


def test_a_held_sink_with_no_confirm_fails(header):
    plan = rewrite(header)
    scalars = confirmed(plan, 1.8)
    del scalars[playback.confirm_name(plan.copies[1], 1, "Q", "min")]
    with pytest.raises(playback.PlaybackError, match="no confirm_fall_1_q_min for s2:CLK"):
        playback.check_states(plan, state_result(scalars), 1.8)


# CHOICE

def test_choice_is_the_farthest_the_nearest_then_one_of_each_cell(header):
    net = played(header)
    assert [sink.name for sink in playback.chosen(net)] == ["s3:CLK", "s1:CLK", "s2:CLK"]


# AGAINST OUR REFERENCE DECK

def test_one_resistor_playback_against_our_reference():
    # The one-resistor case built by OpenSTA and by our own reference program, run by make lib
    played_result = json.loads((BUILD / "results/tt/playback/resistor_a.json").read_text())
    reference = json.loads((BUILD / "results/tt/nets/resistor_a.json").read_text())
    ours = reference["edges"]["rise"]["sinks"]["s1:CLK"]["delay"]
    theirs = played_result["edges"]["rise"]["sinks"]["s1:CLK"]["delay"]
    assert theirs == pytest.approx(ours, rel=0.01, abs=0)
