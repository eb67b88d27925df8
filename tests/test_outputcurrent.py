import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from polar.run import corners, kit
from polar.library import liberty
from polar.tables import outputcurrent
from polar.tables.outputcurrent import INTERVALS, OutputError
from polar.net import ceff, rcdeck

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "polar_hd__tt_025C_1v80.lib"
BUILD = ROOT / "build"


def data(rise=(1.0e-3, 0.8e-3, 0.5e-3, 0.0), fall=(1.5e-3, 1.2e-3, 0.6e-3, 0.0), fractions=(0.0, 0.4, 0.8, 1.0)):
    edges = {edge: {"fractions": list(fractions), "currents": list(values)}
             for edge, values in (("rise", rise), ("fall", fall))}
    return {"cell": kit.DRIVER, "corner": "tt", "vdd": 1.8, "edges": edges}


# SWEEP

def test_from_sweep_keeps_the_rise_and_turns_the_fall():
    # The source takes the driver's current, so a falling pin draws from it, most at the high rail
    rise = np.linspace(1.0e-3, 0.0, INTERVALS + 1)
    fall = np.linspace(0.0, -1.5e-3, INTERVALS + 1)
    edges = outputcurrent.from_sweep({"rise": rise, "fall": fall}, 1.8)
    assert edges["rise"]["fractions"] == pytest.approx(np.linspace(0.0, 1.0, INTERVALS + 1).tolist(), abs=1e-15)
    assert edges["rise"]["currents"] == rise.tolist()
    assert edges["fall"]["currents"] == (-fall[::-1]).tolist()
    assert edges["fall"]["currents"][0] == 1.5e-3 and edges["fall"]["currents"][-1] == 0.0
    outputcurrent.check({**data(), "edges": edges}, "sweep")


def test_sweep_lines_read_every_point():
    for edge in outputcurrent.EDGES:
        lines = outputcurrent.sweep_lines(edge).splitlines()
        reads = [line for line in lines if line.startswith("let ")]
        assert len(reads) == INTERVALS + 1 and len(lines) == 2 * (INTERVALS + 1)
        assert reads[0] == f"let {edge}_0 = i(v{edge}_x)[0]"
        assert reads[-1] == f"let {edge}_{INTERVALS} = i(v{edge}_x)[{INTERVALS}]"


def test_deck_starts_with_its_title():
    header = liberty.read_header(LIBRARY, liberty.cell_names(LIBRARY))
    deck = outputcurrent.deck(corners.corner("tt"), header, BUILD)
    assert deck.text.splitlines()[0] == f"Output current of {kit.DRIVER} at tt"
    assert (deck.loops, deck.sweeps) == ({"rise": INTERVALS + 1, "fall": INTERVALS + 1}, 2)
    assert f"dc vrise_x 0 1.8 {1.8 / INTERVALS:.6g}" in deck.text


# CHECK

def test_check_reads_good_data():
    current = outputcurrent.check(data(), "good")
    assert (current.cell, current.corner, current.vdd) == (kit.DRIVER, "tt", 1.8)
    assert current.currents["fall"].tolist() == [1.5e-3, 1.2e-3, 0.6e-3, 0.0]


def without(*keys):
    changed = copy.deepcopy(data())
    place = changed
    for key in keys[:-1]:
        place = place[key]
    del place[keys[-1]]
    return changed


def edited(edge, name, values):
    changed = copy.deepcopy(data())
    changed["edges"][edge][name] = values
    return changed


REFUSED = {
    "no vdd": (without("vdd"), "no readable 'vdd'"),
    "no cell": (without("cell"), "no readable 'cell'"),
    "no corner": (without("corner"), "no readable 'corner'"),
    "no fall": (without("edges", "fall"), "no readable 'fall'"),
    "no rise currents": (without("edges", "rise", "currents"), "no readable 'currents'"),
    "text current": (edited("rise", "currents", [1e-3, "high", 0.5e-3, 0.0]), "no readable"),
    "zero vdd": ({**data(), "vdd": 0.0}, "vdd 0.0"),
    "nan vdd": ({**data(), "vdd": math.nan}, "vdd nan"),
    "short currents": (edited("rise", "currents", [1e-3, 0.5e-3, 0.0]), "rise has 4 fractions and 3 currents"),
    "two points": (data((1e-3, 0.0), (1.5e-3, 0.0), (0.0, 1.0)), "rise has 2 fractions and 2 currents"),
    "nan current": (edited("fall", "currents", [1.5e-3, math.nan, 0.6e-3, 0.0]), "not a finite number"),
    "infinite fraction": (edited("rise", "fractions", [0.0, 0.4, math.inf, 1.0]), "not a finite number"),
    "late first fraction": (edited("rise", "fractions", [0.01, 0.4, 0.8, 1.0]), "do not rise from 0 to 1"),
    "early last fraction": (edited("rise", "fractions", [0.0, 0.4, 0.8, 0.99]), "do not rise from 0 to 1"),
    "repeated fraction": (edited("fall", "fractions", [0.0, 0.4, 0.4, 1.0]), "do not rise from 0 to 1"),
    "zero before the rail": (edited("rise", "currents", [1e-3, 0.5e-3, 0.0, -1e-6]),
                             "at 0.8 of the swing does not drive the pin towards the rail"),
    "negative start": (edited("fall", "currents", [-1e-3, -1.2e-3, -1.5e-3, -2e-3]),
                       "at 0 of the swing does not drive the pin towards the rail"),
    "flat step": (edited("rise", "currents", [1e-3, 0.5e-3, 0.5e-3, 0.0]),
                  "rise current does not fall towards the rail between 0.4 and 0.8"),
    "rising step": (edited("fall", "currents", [1.2e-3, 1.5e-3, 0.6e-3, 0.0]),
                    "fall current does not fall towards the rail between 0 and 0.4"),
}


@pytest.mark.parametrize("name", REFUSED)
def test_check_refuses(name):
    changed, message = REFUSED[name]
    with pytest.raises(OutputError, match=f"^refused: .*{re.escape(message)}"):
        outputcurrent.check(changed, "refused")


def test_refusal_gives_the_current_in_amperes():
    with pytest.raises(OutputError, match=re.escape("rise current 0.0 A at 0.8 of the swing")):
        outputcurrent.check(edited("rise", "currents", [1e-3, 0.5e-3, 0.0, -1e-6]), "refused")


@pytest.mark.parametrize("changed", [edited("rise", "currents", [1e-3, 0.5e-3, 1e-12, 0.0]),
                                     edited("rise", "currents", [1e-3, 0.5e-3, 0.5e-3 - 1e-15, 0.0]),
                                     edited("rise", "currents", [1e-3, 0.5e-3, 0.2e-3, -1e-6])],
                         ids=["small current before the rail", "smallest step", "negative at the rail"])
def test_check_takes_just_past_each_limit(changed):
    outputcurrent.check(changed, "taken")


# FILES

def test_read_file_round_trip(tmp_path):
    path = tmp_path / "output_current.json"
    path.write_text(json.dumps(data()))
    assert outputcurrent.read_file(path).currents["rise"].tolist() == [1.0e-3, 0.8e-3, 0.5e-3, 0.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(OutputError, match="none.json: no output current"):
        outputcurrent.read_file(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "output_current.json"
    path.write_text('{"cell": "sky130_fd_sc_hd__clkbuf_8", "vdd": 1.8,')
    with pytest.raises(OutputError, match="output_current.json: not JSON"):
        outputcurrent.read_file(path)


# MEASURED CURRENT

@pytest.fixture(scope="module")
def measured():
    return outputcurrent.read("tt", BUILD)


def test_measured_current_drives_both_edges_towards_the_rail(measured):
    assert (measured.cell, measured.corner, measured.vdd) == (kit.DRIVER, "tt", 1.8)
    for edge in outputcurrent.EDGES:
        currents = measured.currents[edge]
        assert currents.size == INTERVALS + 1
        assert np.all(currents[:-1] > 0) and np.all(np.diff(currents) < 0), edge
        assert 0.5e-3 < measured.current(edge, 0.5) < 2e-3, edge


@pytest.mark.parametrize("edge", outputcurrent.EDGES)
def test_measured_current_against_the_liberty_scale(measured, edge):
    # At the last load the slew is nearly a ramp, so the pin takes half of it from 50 to 80%.
    # We take the fastest input, which has settled soonest.
    header = liberty.read_header(LIBRARY, liberty.cell_names(LIBRARY))
    tables = ceff.driver_tables(header)
    levels = rcdeck.thresholds(header, edge)
    middle, later = levels.rising(levels.driver, edge), ceff.later_fraction(levels, edge)
    load = tables.index_2[-1]
    slew = tables.value("slew", edge, tables.index_1[0], load, "scale") * levels.derate
    span = (later - middle) / (levels.upper - levels.lower) * slew
    hand = load * measured.vdd * (later - middle) / span
    assert 1 / 1.5 < measured.current(edge, middle) / hand < 1.5
