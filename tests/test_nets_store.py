import json
import re
from pathlib import Path

import numpy as np
import pytest

from polar.run import corners, files
from polar.library import liberty
from polar.tables import outputcurrent
from polar.net import ceff, nets, wire
from polar.net.cases import Case

CORNER = corners.corner("tt")
PS = 1e-12
FF = 1e-15
EDGES = ("rise", "fall")
BUFFER = "sky130_fd_sc_hd__clkbuf_8"
FLOP = "sky130_fd_sc_hd__dfrtp_4"
VDD = 1.8
TREES = Path(__file__).resolve().parent / "cases" / "trees"
ROUTED = Path(__file__).resolve().parent / "cases" / "routed" / "designs.toml"
LIBRARY = Path(__file__).resolve().parent.parent / "lib" / "polar_hd__tt_025C_1v80.lib"
BUILD = Path(__file__).resolve().parent.parent / "build"
COMMITTED = Path(__file__).resolve().parents[1] / "lib" / "polar_hd__tt_025C_1v80.lib"
REFUSED = "case resistor_z: net clk: driven by sky130_fd_sc_hd__clkbuf_4, not sky130_fd_sc_hd__clkbuf_8"


# RESULTS

def hand_result(edge: str = "rise") -> ceff.EdgeResult:
    """Every field its own value, so that a field read into another shows."""
    sinks = (ceff.SinkResult("s0:CLK", FLOP, "CLK", 101 * PS, 81 * PS, 2 * PS, 62 * PS, 103 * PS, 83 * PS),
             ceff.SinkResult("clk_out", None, "clk_out", 105 * PS, 85 * PS, 3 * PS, 63 * PS, 107 * PS, 87 * PS))
    return ceff.EdgeResult(
        net="clk", edge=edge, input_slew=50 * PS, total_capacitance=40 * FF,
        pi=wire.PiModel(10 * FF, 100.0, 30 * FF), load=ceff.Load(ceff.PI, 10 * FF, 100.0, 30 * FF),
        driver_resistance=300.0, ceff=31 * FF, steps=4, output_capacitance=12 * FF, start=-5 * PS,
        table_delay=60 * PS, table_slew=70 * PS, second_capacitance=36 * FF, tail_resistance=450.0,
        join=61 * PS, later=95 * PS, pin_delay=59 * PS, pin_slew=71 * PS, sinks=sinks,
        flags=("Ceff1 beyond the table", "Ceff2 below Ceff1"))


def ideal_current(resistance: float = 1000.0) -> dict:
    """An ideal rail behind the resistance, stored as polar driver stores clkbuf_8's swept current."""
    voltages = np.linspace(0.0, 1.0, outputcurrent.INTERVALS + 1)
    sweep = {"rise": (1 - voltages) * VDD / resistance, "fall": -voltages * VDD / resistance}
    return {"cell": BUFFER, "corner": "tt", "vdd": VDD, "edges": outputcurrent.from_sweep(sweep, VDD)}


@pytest.fixture(scope="module")
def written(tmp_path_factory) -> liberty.LibraryHeader:
    return liberty.read_header(COMMITTED, [BUFFER, FLOP], tmp_path_factory.mktemp("cache"))


@pytest.fixture(scope="module")
def net_result(written) -> dict[str, ceff.EdgeResult]:
    current = outputcurrent.check(ideal_current(), "ideal rail")
    case = Case("resistor_a", TREES / "resistor_a.spef", TREES / "resistor_a.v", "tuning")
    return nets.model_results({"resistor_a": case}, written, CORNER, current=current)["resistor_a"]


def through_json(data: dict) -> dict:
    return json.loads(json.dumps(data))


def leading(path: Path, text: str) -> str:
    return "^" + re.escape(f"{path}{text}")


def whole(path: Path, text: str) -> str:
    return leading(path, text) + "$"


# ROUND TRIP

def test_hand_result_round_trips():
    result = hand_result()
    assert nets.edge_result(through_json(nets.edge_data(result)), "hand") == result


@pytest.mark.parametrize("edge", EDGES)
def test_loop_result_round_trips(net_result, edge):
    result = net_result[edge]
    back = nets.edge_result(through_json(nets.edge_data(result)), "resistor_a")
    assert back == result


def test_round_trip_keeps_the_types():
    back = nets.edge_result(through_json(nets.edge_data(hand_result())), "hand")
    assert isinstance(back.pi, wire.PiModel) and isinstance(back.load, ceff.Load)
    assert isinstance(back.sinks, tuple) and all(isinstance(sink, ceff.SinkResult) for sink in back.sinks)
    assert isinstance(back.flags, tuple) and back.sinks[1].cell is None


# STORED CASES

def store(root: Path, name: str, data: dict) -> Path:
    path = nets.loop_folder("tt", root) / f"{name}.json"
    files.write_json(path, data)
    return path


def stored(name: str = "balanced_a") -> dict:
    return {"case": name, "edges": {edge: nets.edge_data(hand_result(edge)) for edge in EDGES}}


def cases(*names: str) -> dict[str, Case]:
    return {name: Case(name, Path(f"{name}.spef"), Path(f"{name}.v"), "held_out") for name in names}


def test_stored_cases_read_back(tmp_path):
    store(tmp_path, "balanced_a", stored("balanced_a"))
    store(tmp_path, "balanced_b", {"case": "balanced_b", "refused": REFUSED})
    models = nets.read_models("tt", cases("balanced_a", "balanced_b"), tmp_path)
    assert list(models) == ["balanced_a", "balanced_b"]
    assert models["balanced_a"] == {edge: hand_result(edge) for edge in EDGES}
    assert models["balanced_b"] == REFUSED


def test_only_the_cases_asked_for_are_read(tmp_path):
    store(tmp_path, "balanced_a", stored("balanced_a"))
    store(tmp_path, "balanced_b", {"case": "balanced_b", "edges": {}})
    assert list(nets.read_models("tt", cases("balanced_a"), tmp_path)) == ["balanced_a"]


def test_missing_case_file_fails_naming_the_case(tmp_path):
    store(tmp_path, "balanced_a", stored("balanced_a"))
    path = nets.loop_folder("tt", tmp_path) / "balanced_b.json"
    with pytest.raises(nets.NetsError, match=whole(path, ": no loop result for case balanced_b")):
        nets.read_models("tt", cases("balanced_a", "balanced_b"), tmp_path)


def test_file_of_another_case_fails(tmp_path):
    path = store(tmp_path, "balanced_a", stored("balanced_b"))
    with pytest.raises(nets.NetsError, match=whole(path, ": holds case 'balanced_b', not balanced_a")):
        nets.read_models("tt", cases("balanced_a"), tmp_path)


def test_file_without_a_case_fails(tmp_path):
    data = stored()
    del data["case"]
    path = store(tmp_path, "balanced_a", data)
    with pytest.raises(nets.NetsError, match=whole(path, ": holds case None, not balanced_a")):
        nets.read_models("tt", cases("balanced_a"), tmp_path)


def test_file_not_json_fails(tmp_path):
    path = nets.loop_folder("tt", tmp_path) / "balanced_a.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"case": "balanced_a", "edges": {')
    with pytest.raises(nets.NetsError, match=leading(path, ": not JSON")):
        nets.read_models("tt", cases("balanced_a"), tmp_path)


@pytest.mark.parametrize("edges", [None, {"rise": {}}, {"rise": {}, "fall": {}, "both": {}}, ["rise", "fall"]])
def test_edges_other_than_rise_and_fall_fail(tmp_path, edges):
    data = stored()
    if edges is None:
        del data["edges"]
    else:
        data["edges"] = edges
    path = store(tmp_path, "balanced_a", data)
    with pytest.raises(nets.NetsError, match=leading(path, ": edges ") + ".*, not rise and fall$"):
        nets.read_models("tt", cases("balanced_a"), tmp_path)


def garble(data: dict, change: str) -> None:
    edge = data["edges"]["fall"]
    if change == "field missing":
        del edge["ceff"]
    elif change == "field unknown":
        edge["factor"] = 1.0
    elif change == "pi value missing":
        del edge["pi"]["far"]
    elif change == "load not a table":
        edge["load"] = "pi"
    elif change == "sinks not a list":
        edge["sinks"] = 2
    elif change == "sink field missing":
        del edge["sinks"][0]["two_pole_slew"]
    elif change == "edge empty":
        data["edges"]["fall"] = {}


@pytest.mark.parametrize("change", ["field missing", "field unknown", "pi value missing", "load not a table",
                                    "sinks not a list", "sink field missing", "edge empty"])
def test_garbled_edge_fails_naming_file_and_edge(tmp_path, change):
    data = stored()
    garble(data, change)
    path = store(tmp_path, "balanced_a", data)
    with pytest.raises(nets.NetsError, match=leading(path, " fall: not a stored loop result")):
        nets.read_models("tt", cases("balanced_a"), tmp_path)


def test_edge_stored_as_text_fails(tmp_path):
    data = stored()
    data["edges"]["fall"] = "garbled"
    path = store(tmp_path, "balanced_a", data)
    with pytest.raises(nets.NetsError, match=leading(path, " fall: not a stored loop result")):
        nets.read_models("tt", cases("balanced_a"), tmp_path)


def test_figure_stored_as_text_fails(tmp_path):
    data = stored()
    data["edges"]["fall"]["ceff"] = "fast"
    path = store(tmp_path, "balanced_a", data)
    with pytest.raises(nets.NetsError, match=leading(path, " fall")):
        nets.read_models("tt", cases("balanced_a"), tmp_path)


# LOOP RUN

def loop_cases(tmp_path: Path) -> dict[str, Case]:
    # A copy of resistor_a behind clkbuf_4, which the loop refuses
    other = tmp_path / "resistor_z.spef"
    other.write_text((TREES / "resistor_a.spef").read_text().replace(BUFFER, "sky130_fd_sc_hd__clkbuf_4"))
    return {"resistor_a": Case("resistor_a", TREES / "resistor_a.spef", TREES / "resistor_a.v", "tuning"),
            "resistor_z": Case("resistor_z", other, TREES / "resistor_a.v", "held_out")}


def test_loop_run_stores_each_case_and_its_summary(tmp_path, written, net_result):
    files.write_json(outputcurrent.result_path("tt", tmp_path), ideal_current())
    listed = loop_cases(tmp_path)
    summary = nets.run_loop(CORNER, listed, written, 1, tmp_path, "polar loop --corner tt -j 1")
    assert (summary["command"], summary["corner"], summary["cases"], summary["workers"]) == \
        ("polar loop --corner tt -j 1", "tt", ["resistor_a", "resistor_z"], 1)
    assert sorted(summary["case_seconds"]) == ["resistor_a", "resistor_z"]
    assert nets.read_loop_run("tt", tmp_path) == through_json(summary)

    models = nets.read_models("tt", listed, tmp_path)
    assert models["resistor_a"] == net_result
    assert models["resistor_z"] == REFUSED


def test_loop_run_without_an_output_current_fails_naming_it(tmp_path, written):
    path = outputcurrent.result_path("tt", tmp_path)
    with pytest.raises(outputcurrent.OutputError, match=whole(path, ": no output current")):
        nets.run_loop(CORNER, loop_cases(tmp_path), written, 1, tmp_path)
    assert not nets.loop_path("tt", tmp_path).exists()


def test_missing_loop_run_summary_fails(tmp_path):
    path = nets.loop_path("tt", tmp_path)
    with pytest.raises(nets.NetsError, match=whole(path, ": no loop run summary")):
        nets.read_loop_run("tt", tmp_path)


def test_current_of_another_corner_fails():
    listed = nets.listed_cases(TREES, ROUTED)
    header = liberty.read_header(LIBRARY, liberty.cell_names(LIBRARY))
    measured = outputcurrent.read("tt", BUILD)
    other = outputcurrent.OutputCurrent(measured.cell, "ss", measured.vdd, measured.fractions, measured.currents)
    with pytest.raises(nets.NetsError, match="measured at ss, the cases run at tt"):
        nets.model_results({"resistor_a": listed["resistor_a"]}, header, CORNER, current=other)
