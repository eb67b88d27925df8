import tomllib

import pytest

from polar import cbcm, kit
from polar.characterise import (CharacteriseError, built_cells, full_charge, pin_figures, read_results,
                                read_run)
from polar.libwrite import PinFigures

FEMTO = 1e-15
CELL = "sky130_fd_sc_hd__dfrtp_4"


def results_folder(root):
    folder = root / "results" / "tt" / "extracted"
    folder.mkdir(parents=True)
    return folder


# RESULT FILES

def test_read_results(tmp_path):
    (results_folder(tmp_path) / f"{CELL}.json").write_text('{"cell": "%s", "pins": {}}' % CELL)
    assert read_results("tt", "extracted", [CELL], tmp_path) == {CELL: {"cell": CELL, "pins": {}}}


def test_read_results_refuses_missing_file(tmp_path):
    (results_folder(tmp_path) / f"{CELL}.json").write_text("{}")
    with pytest.raises(CharacteriseError, match="no results for sky130_fd_sc_hd__clkbuf_8"):
        read_results("tt", "extracted", [CELL, "sky130_fd_sc_hd__clkbuf_8"], tmp_path)


@pytest.mark.parametrize("text", ['{"cell": ', "", "not json"])
def test_read_results_refuses_garbled_file(tmp_path, text):
    (results_folder(tmp_path) / f"{CELL}.json").write_text(text)
    with pytest.raises(CharacteriseError, match="garbled results"):
        read_results("tt", "extracted", [CELL], tmp_path)


def test_read_run(tmp_path):
    results_folder(tmp_path)
    (tmp_path / "results" / "tt" / "run.json").write_text('{"command": "polar characterise"}')
    assert read_run("tt", tmp_path) == {"command": "polar characterise"}


def test_read_run_refuses_missing_file(tmp_path):
    results_folder(tmp_path)
    with pytest.raises(CharacteriseError, match="no run summary"):
        read_run("tt", tmp_path)


@pytest.mark.parametrize("text", ['{"command": ', "", "not json"])
def test_read_run_refuses_garbled_file(tmp_path, text):
    results_folder(tmp_path)
    (tmp_path / "results" / "tt" / "run.json").write_text(text)
    with pytest.raises(CharacteriseError, match="garbled run summary"):
        read_run("tt", tmp_path)


# FIGURES

CHARGE = {
    "fall_edge": {"charge": [0.0, 2.0e-15, 6.5e-15]},
    "fall_settled": {"charge": [0.0, 2.5e-15, 7.5e-15]},
    "rise_edge": {"charge": [6.7e-15, 3.1e-15, 0.0]},
}


@pytest.mark.parametrize("branch, expected", [("fall_edge", 6.5e-15), ("fall_settled", 7.5e-15),
                                              ("rise_edge", 6.7e-15)])
def test_full_charge_takes_full_swing_level(branch, expected):
    assert full_charge(CHARGE, branch) == expected


def test_pin_figures_from_summary():
    summary = {"rise": 3.7 * FEMTO, "fall": 3.5 * FEMTO, "rise_range": [3.6 * FEMTO, 3.7 * FEMTO],
               "fall_range": [3.2 * FEMTO, 3.5 * FEMTO], "rise_state": "d0_q0", "fall_state": "d1_q1"}
    figures = pin_figures({"pins": {"CLK": {"summary": summary}}})
    assert figures == {"CLK": PinFigures(3.7 * FEMTO, 3.5 * FEMTO, (3.6 * FEMTO, 3.7 * FEMTO),
                                         (3.2 * FEMTO, 3.5 * FEMTO))}


# BUILT CELLS

def test_built_cells_are_the_state_table():
    cells = built_cells()
    described = tomllib.loads(cbcm.STATES.read_text())
    assert set(cells) == set(described)
    assert len(cells) == len(described)
    assert cells == sorted(cells, key=kit.CELLS.index)


def test_built_cells_keep_kit_order(tmp_path):
    state = '[[{cell}.pin]]\nname = "A"\n[[{cell}.pin.state]]\nname = "free"\ninputs = {{}}\n' \
            'nodes = {{}}\nconfirm = {{}}\n'
    cells = [kit.SINKS[-1], kit.DRIVER, kit.SINKS[0]]
    path = tmp_path / "states.toml"
    path.write_text("".join(f'[{cell}]\noutputs = ["X"]\n' + state.format(cell=cell) for cell in cells))
    assert built_cells(path) == [kit.DRIVER, kit.SINKS[0], kit.SINKS[-1]]
