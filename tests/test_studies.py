import pytest

from polar.receiver.studies import SAMPLE, StudiesError, every_pin, read_sample, studies_for

BUFFER = "sky130_fd_sc_hd__clkbuf_8"
FLOP = "sky130_fd_sc_hd__dfrtp_4"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
GATE = "sky130_fd_sc_hd__sdlclkp_2"
PINS = {BUFFER: ["A"], FLOP: ["D", "CLK", "RESET_B"], LATCH: ["D", "GATE_N"], GATE: ["GATE", "CLK", "SCE"],
        "sky130_fd_sc_hd__dlclkp_4": ["GATE", "CLK"]}

TEXT = f"""
ac_cells = ["{FLOP}"]

[[pin]]
cell = "{BUFFER}"
name = "A"

[[pin]]
cell = "{FLOP}"
name = "CLK"
"""


def written(tmp_path, text: str):
    path = tmp_path / "sample.toml"
    path.write_text(text)
    return path


# COMMITTED SAMPLE

def test_committed_sample():
    studies = read_sample(PINS)
    assert studies.scope == "sample"
    assert studies.pins == ((BUFFER, "A"), (FLOP, "CLK"), (LATCH, "GATE_N"), (GATE, "CLK"))
    assert studies.ac_cells == (BUFFER, FLOP, LATCH, GATE)
    assert studies_for("sample", PINS) == studies


# READER

def test_read_by_hand(tmp_path):
    studies = read_sample(PINS, written(tmp_path, TEXT))
    assert studies.pins == ((BUFFER, "A"), (FLOP, "CLK"))
    assert studies.studied(FLOP, "CLK") and not studies.studied(FLOP, "D")
    assert studies.cell_pins(FLOP) == ["CLK"]
    assert studies.record() == {"scope": "sample", "pins": [[BUFFER, "A"], [FLOP, "CLK"]], "ac_cells": [FLOP]}


def test_within_keeps_the_cells_built():
    studies = read_sample(PINS).within([FLOP])
    assert studies.pins == ((FLOP, "CLK"),)
    assert studies.ac_cells == (FLOP,)


def test_every_pin():
    studies = every_pin({BUFFER: ["A"], FLOP: ["D", "CLK"]})
    assert studies.scope == "every pin"
    assert studies.pins == ((BUFFER, "A"), (FLOP, "D"), (FLOP, "CLK"))
    assert studies.ac_cells == (BUFFER, FLOP)


@pytest.mark.parametrize("text, message", [
    ("ac_cells = [", "garbled sample"),
    (TEXT.replace('name = "CLK"', 'name = "Q"'), "has no input pin 'Q'"),
    (TEXT.replace(f'cell = "{FLOP}"', 'cell = "sky130_fd_sc_hd__nokit_1"'), "'sky130_fd_sc_hd__nokit_1' is not"),
    (TEXT.replace('name = "A"', 'name = "CLK"').replace(BUFFER, FLOP), "named twice"),
    (TEXT.replace(f'ac_cells = ["{FLOP}"]', f'ac_cells = ["{LATCH}"]'), "AC cell .*dlxtn_1 has no sampled pin"),
    (TEXT.replace(f'ac_cells = ["{FLOP}"]', f'ac_cells = ["{FLOP}", "{FLOP}"]'), "AC cell is named twice"),
    (TEXT.replace(f'ac_cells = ["{FLOP}"]', 'ac_cells = []'), "no ac_cells"),
    (TEXT.split("[[pin]]")[0], r"no \[\[pin\]\] entries"),
    (TEXT.replace('name = "A"', 'name = "A"\nstate = "d0"'), "exactly a cell and a name"),
    ("levels = 3\n" + TEXT, "unknown key levels"),
])
def test_garbled_sample_refused(tmp_path, text, message):
    with pytest.raises(StudiesError, match=message):
        read_sample(PINS, written(tmp_path, text))


def test_missing_sample_refused(tmp_path):
    with pytest.raises(StudiesError, match="sample not found"):
        read_sample(PINS, tmp_path / "missing.toml")


def test_sample_of_cells_the_build_lacks_refused():
    with pytest.raises(StudiesError, match=f"{SAMPLE}: cell '{BUFFER}' is not characterised"):
        read_sample({FLOP: PINS[FLOP]})


def test_unknown_scope_refused():
    with pytest.raises(StudiesError, match="scope 'some pins'"):
        studies_for("some pins", PINS)
