import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from invented import invented_header as make_header
from polar.library.liberty import THRESHOLDS, DriverWaveform, Table, read_header, receiver_capacitances
from polar.library.libwrite import (DEFAULT_NAME, ArcTables, LibraryWriteError, PinFigures, read_descriptions,
                                    render_library, write_library)

BUFFER = "sky130_fd_sc_hd__clkbuf_8"
FLOP = "sky130_fd_sc_hd__dfrtp_4"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
ENABLE_FLOP = "sky130_fd_sc_hd__edfxtp_1"
SCAN_FLOP = "sky130_fd_sc_hd__sdfbbp_1"
GATE = "sky130_fd_sc_hd__dlclkp_4"
TEST_GATE = "sky130_fd_sc_hd__sdlclkp_2"
UNDESCRIBED = "sky130_fd_sc_hd__inv_1"
ALL_CELLS = [BUFFER, FLOP, ENABLE_FLOP, SCAN_FLOP, LATCH, TEST_GATE, GATE]


# INVENTED INPUTS

def pin(rise, fall, rise_least=None, fall_least=None) -> PinFigures:
    return PinFigures(rise, fall, (rise_least or 0.9 * rise, rise), (fall_least or 0.8 * fall, fall))


def make_figures() -> dict:
    return {
        BUFFER: {"A": pin(2.1e-15, 2.0e-15)},
        FLOP: {"CLK": pin(1.8e-15, 1.7e-15), "D": pin(1.9e-15, 1.85e-15), "RESET_B": pin(3.2e-15, 3.1e-15)},
    }


def make_all_figures() -> dict:
    descriptions = read_descriptions()
    return {cell: {name: pin(1.5e-15 + 0.1e-15 * index, 1.4e-15 + 0.1e-15 * index)
                   for index, (name, attributes) in enumerate(descriptions[cell]["pins"].items())
                   if attributes["direction"] == "input"}
            for cell in ALL_CELLS}


def cell_text(text: str, cell: str) -> str:
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n    cell (", start + 1)
    return text[start:] if end < 0 else text[start:end]


def pin_text(text: str, cell: str, name: str) -> str:
    body = text[text.index(f'cell ("{cell}")'):]
    match = re.search(rf'^        pin \("{name}"\) \{{(.*?)\}}', body, re.S | re.M)
    assert match, f"no pin {name} of {cell}"
    return match.group(1)


def attribute(text: str, name: str) -> str:
    match = re.search(rf"^\s*{name} : (\S+);", text, re.M)
    assert match, f"no {name}"
    return match.group(1)


def one_pin(figures: PinFigures, header=None) -> str:
    text = render_library(header or make_header(), {BUFFER: {"A": figures}}, [BUFFER])
    return pin_text(text, BUFFER, "A")


# UNITS

def test_femtofarad_is_written_as_thousandth_of_picofarad():
    assert attribute(one_pin(pin(1e-15, 1e-15)), "rise_capacitance") == "0.001"


def test_just_past_one_femtofarad_is_not_written_as_thousandth():
    assert attribute(one_pin(pin(1.001e-15, 1e-15)), "rise_capacitance") == "0.001001"


def test_femtofarad_unit():
    text = render_library(make_header(capacitive_load_unit=(1.0, "ff")), {BUFFER: {"A": pin(1e-15, 2e-15)}}, [BUFFER])
    assert "capacitive_load_unit (1, ff);" in text
    assert attribute(pin_text(text, BUFFER, "A"), "rise_capacitance") == "1"


def test_unit_multiplier_applies():
    body = one_pin(pin(1e-15, 1e-15), make_header(capacitive_load_unit=(10.0, "ff")))
    assert attribute(body, "rise_capacitance") == "0.1"


@pytest.mark.parametrize("unit", [(1.0, "nokit"), (1.0, "nf"), (0.0, "pf"), (-1.0, "pf"), ("1", "pf"), ("pf",)])
def test_unknown_or_garbled_unit_raises(unit):
    with pytest.raises(LibraryWriteError, match="capacitive_load_unit"):
        render_library(make_header(capacitive_load_unit=unit), {BUFFER: {"A": pin(1e-15, 1e-15)}}, [BUFFER])


# PIN FIGURES

def test_capacitance_is_mean_of_rise_and_fall():
    assert attribute(one_pin(pin(2e-15, 3e-15)), "capacitance") == "0.0025"
    assert attribute(one_pin(pin(3e-15, 2e-15)), "capacitance") == "0.0025"


def test_rise_and_fall_are_not_swapped():
    body = one_pin(pin(2e-15, 3e-15))
    assert attribute(body, "rise_capacitance") == "0.002"
    assert attribute(body, "fall_capacitance") == "0.003"


def test_ranges_are_written_least_first():
    body = one_pin(PinFigures(2e-15, 3e-15, (1.5e-15, 2e-15), (2.5e-15, 3e-15)))
    assert "rise_capacitance_range (0.0015, 0.002);" in body
    assert "fall_capacitance_range (0.0025, 0.003);" in body


def test_range_of_equal_ends_is_written():
    body = one_pin(PinFigures(2e-15, 3e-15, (2e-15, 2e-15), (3e-15, 3e-15)))
    assert "rise_capacitance_range (0.002, 0.002);" in body


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_range_least_above_greatest_raises(edge):
    ranges = {"rise_range": (1.5e-15, 2e-15), "fall_range": (2.5e-15, 3e-15)}
    ranges[f"{edge}_range"] = tuple(reversed(ranges[f"{edge}_range"]))
    with pytest.raises(LibraryWriteError, match=f"A {edge}_range least .* exceeds"):
        one_pin(PinFigures(2e-15, 3e-15, **ranges))


def test_range_least_just_past_greatest_raises():
    with pytest.raises(LibraryWriteError, match="exceeds"):
        one_pin(PinFigures(2e-15, 3e-15, (2.000001e-15, 2e-15), (3e-15, 3e-15)))


@pytest.mark.parametrize("rise", [1.9e-15, 2.1e-15])
def test_edge_figure_must_be_its_range_greatest(rise):
    with pytest.raises(LibraryWriteError, match="not its range's greatest"):
        one_pin(PinFigures(rise, 3e-15, (1.5e-15, 2e-15), (2.5e-15, 3e-15)))


@pytest.mark.parametrize("value", [0.0, -1e-15, float("nan"), float("inf"), None, "1e-15"])
def test_non_physical_figure_raises(value):
    with pytest.raises(LibraryWriteError, match=f"{BUFFER} pin A"):
        one_pin(PinFigures(2e-15, 3e-15, (value, 2e-15), (2.5e-15, 3e-15)))


def test_garbled_range_raises():
    with pytest.raises(LibraryWriteError, match="rise_range is not"):
        one_pin(PinFigures(2e-15, 3e-15, (2e-15,), (2.5e-15, 3e-15)))


# RECEIVER CAPACITANCE

RECEIVER = {"rise": (1.6e-15, 1.7e-15), "fall": (1.8e-15, 1.9e-15)}


def receiving(receiver=RECEIVER) -> PinFigures:
    return replace(pin(2e-15, 2e-15), receiver=receiver)


@pytest.mark.parametrize("unit, values", [((1.0, "pf"), ("0.0016", "0.0018", "0.0017", "0.0019")),
                                          ((1.0, "ff"), ("1.6", "1.8", "1.7", "1.9"))])
def test_receiver_group_after_the_capacitance_lines(unit, values):
    text = render_library(make_header(capacitive_load_unit=unit), {BUFFER: {"A": receiving()}}, [BUFFER])
    block = pin_block(text, BUFFER, "A")
    tables = "".join(f"                receiver_capacitance{half}_{edge} (scalar) {{\n"
                     f'                    values ("{value}");\n'
                     "                }\n"
                     for (half, edge), value in zip([(1, "rise"), (1, "fall"), (2, "rise"), (2, "fall")], values))
    group = "            receiver_capacitance () {\n" + tables + "            }\n"
    assert group in block, block
    assert block.index("fall_capacitance_range") < block.index(group) < block.index("related_ground_pin")


def test_no_receiver_group_without_receiver_figures():
    assert "receiver" not in render_library(make_header(), make_figures(), [BUFFER, FLOP])


@pytest.mark.parametrize("value", [0.0, -1e-15, float("nan"), float("inf")])
def test_non_physical_receiver_figure_raises(value):
    receiver = {"rise": RECEIVER["rise"], "fall": (1.8e-15, value)}
    with pytest.raises(LibraryWriteError, match=re.escape(f"{BUFFER} pin A receiver capacitance2 fall")):
        one_pin(receiving(receiver))


@pytest.mark.parametrize("receiver", [{"rise": RECEIVER["rise"]}, {**RECEIVER, "fall": (1.8e-15,)},
                                      [RECEIVER["rise"], RECEIVER["fall"]]])
def test_garbled_receiver_figures_raise(receiver):
    with pytest.raises(LibraryWriteError, match=re.escape(f"{BUFFER} pin A receiver")):
        one_pin(receiving(receiver))


def test_our_reader_reads_the_receiver_group_back(tmp_path):
    path = tmp_path / "polar.lib"
    write_library(make_header(), {BUFFER: {"A": receiving()}}, [BUFFER], path)
    header = read_header(path, cells=[BUFFER], cache_dir=tmp_path / "cache")
    assert header.cells[BUFFER].pins["A"].receiver == {"rise": (0.0016, 0.0017), "fall": (0.0018, 0.0019)}
    figures = receiver_capacitances(header, BUFFER)
    assert figures["A"]["rise"] == pytest.approx(RECEIVER["rise"], rel=1e-12, abs=0)
    assert figures["A"]["fall"] == pytest.approx(RECEIVER["fall"], rel=1e-12, abs=0)


def test_missing_pin_figure_raises_naming_the_pin(tmp_path):
    figures = make_figures()
    del figures[FLOP]["RESET_B"]
    target = tmp_path / "partial.lib"
    with pytest.raises(LibraryWriteError, match=f"{FLOP}: no figures for input pin RESET_B"):
        write_library(make_header(), figures, [BUFFER, FLOP], target)
    assert not target.exists()


def test_figure_for_an_output_pin_raises():
    figures = make_figures()
    figures[BUFFER]["X"] = pin(1e-15, 1e-15)
    with pytest.raises(LibraryWriteError, match="figures given for X"):
        render_library(make_header(), figures, [BUFFER])


def test_figure_for_an_unknown_pin_raises():
    figures = make_figures()
    figures[BUFFER]["B"] = pin(1e-15, 1e-15)
    with pytest.raises(LibraryWriteError, match="figures given for B"):
        render_library(make_header(), figures, [BUFFER])


# CELLS

def test_cell_without_figures_is_left_out_and_listed(tmp_path):
    target = tmp_path / "polar.lib"
    left_out = write_library(make_header(), {FLOP: make_figures()[FLOP]}, [BUFFER, FLOP], target)
    assert left_out == [BUFFER]
    text = target.read_text()
    assert f'cell ("{FLOP}")' in text
    assert f'cell ("{BUFFER}")' not in text


def test_no_cell_with_figures_raises():
    with pytest.raises(LibraryWriteError, match="has figures"):
        render_library(make_header(), {}, [BUFFER, FLOP])


def test_cell_named_twice_raises():
    with pytest.raises(LibraryWriteError, match="twice"):
        render_library(make_header(), make_figures(), [BUFFER, FLOP, BUFFER])


def test_missing_description_raises_naming_the_cell():
    figures = make_figures() | {UNDESCRIBED: {"A": pin(1e-15, 1e-15)}}
    with pytest.raises(LibraryWriteError, match=f"{UNDESCRIBED}: no entry in"):
        render_library(make_header(), figures, [BUFFER, FLOP, UNDESCRIBED])


def test_functions_of_both_cells():
    text = render_library(make_header(), make_figures(), [BUFFER, FLOP])
    assert attribute(pin_text(text, BUFFER, "X"), "function") == '"A"'
    assert attribute(pin_text(text, BUFFER, "X"), "direction") == '"output"'
    assert attribute(pin_text(text, FLOP, "CLK"), "clock") == "true"
    for name in ("D", "RESET_B"):
        assert "clock" not in pin_text(text, FLOP, name)
    assert attribute(pin_text(text, FLOP, "Q"), "function") == '"IQ"'
    flop = text[text.index(f'cell ("{FLOP}")'):]
    group = re.search(r'ff \("IQ", "IQ_N"\) \{(.*?)\}', flop, re.S)
    assert group
    assert attribute(group.group(1), "clocked_on") == '"CLK"'
    assert attribute(group.group(1), "next_state") == '"D"'
    assert attribute(group.group(1), "clear") == '"!RESET_B"'
    assert "timing" not in text


def test_supply_pins_and_related_pins():
    text = render_library(make_header(), make_figures(), [BUFFER, FLOP])
    flop = text[text.index(f'cell ("{FLOP}")'):]
    for supply, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        group = re.search(rf'pg_pin \("{supply}"\) \{{(.*?)\}}', flop, re.S).group(1)
        assert attribute(group, "pg_type") == f'"{kind}"'
        assert attribute(group, "voltage_name") == f'"{supply}"'
    for name in ("CLK", "D", "RESET_B", "Q"):
        body = pin_text(text, FLOP, name)
        assert attribute(body, "related_power_pin") == '"VPWR"'
        assert attribute(body, "related_ground_pin") == '"VGND"'


def test_area_is_lef_width_times_height():
    lef = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    text = render_library(make_header(), make_figures(), [BUFFER, FLOP])
    for cell in (BUFFER, FLOP):
        macro = re.search(rf"MACRO {cell}\n(.*?)END {cell}\n", lef.read_text(), re.S).group(1)
        width, height = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", macro).groups()
        body = text[text.index(f'cell ("{cell}")'):]
        assert float(attribute(body, "area")) == pytest.approx(float(width) * float(height), rel=1e-9, abs=0)


# HEADER

def test_header_values_appear_as_given():
    thresholds = dict(zip(THRESHOLDS, (47.0, 53.0, 48.5, 51.5, 18.0, 22.0, 79.0, 81.0)))
    waveform = DriverWaveform("waveform_nokit", "input_net_transition", "normalized_voltage", "ramp_nokit",
                              Table([0.015, 0.25], [0.0, 0.4, 1.0], [[0.0, 0.006, 0.015], [0.0, 0.1, 0.25]]))
    header = make_header(
        time_unit="1ps", voltage_unit="1mV", current_unit="1uA", leakage_power_unit="1pW",
        pulling_resistance_unit="1ohm", delay_model="table_lookup", thresholds=thresholds,
        slew_derate_from_library=0.6, nom_process=1.5, nom_temperature=-40.0, nom_voltage=1.95,
        operating_conditions={"slow_nokit": {"voltage": 1.6, "process": 1.25, "temperature": 100.0},
                              "fast_nokit": {"voltage": 1.95, "process": 0.75, "temperature": -40.0}},
        default_operating_conditions="fast_nokit",
        voltage_map={"VGND": 0.0, "VNB": 0.05, "VPB": 1.95, "VPWR": 1.9},
        driver_waveform=waveform,
    )
    text = render_library(header, make_figures(), [BUFFER], library_name="nokit_library")
    assert text.startswith('library ("nokit_library") {')
    for name, value in (("time_unit", '"1ps"'), ("voltage_unit", '"1mV"'), ("current_unit", '"1uA"'),
                        ("leakage_power_unit", '"1pW"'), ("pulling_resistance_unit", '"1ohm"'),
                        ("delay_model", '"table_lookup"'), ("slew_derate_from_library", "0.6"),
                        ("nom_process", "1.5"), ("nom_temperature", "-40"), ("nom_voltage", "1.95"),
                        ("default_operating_conditions", '"fast_nokit"')):
        assert attribute(text, name) == value
    for name, value in thresholds.items():
        assert float(attribute(text, name)) == value
    slow = re.search(r'operating_conditions \("slow_nokit"\) \{(.*?)\}', text, re.S).group(1)
    assert (attribute(slow, "voltage"), attribute(slow, "process"), attribute(slow, "temperature")) == \
        ("1.6", "1.25", "100")
    fast = re.search(r'operating_conditions \("fast_nokit"\) \{(.*?)\}', text, re.S).group(1)
    assert attribute(fast, "temperature") == "-40"
    for line in ('voltage_map ("VNB", 0.05);', 'voltage_map ("VPWR", 1.9);', 'voltage_map ("VPB", 1.95);'):
        assert line in text
    template = re.search(r'lu_table_template \("waveform_nokit"\) \{(.*?)\}', text, re.S).group(1)
    assert attribute(template, "variable_1") == '"input_net_transition"'
    assert attribute(template, "variable_2") == '"normalized_voltage"'
    assert 'index_1 ("0.015, 0.25");' in template
    assert 'index_2 ("0, 0.4, 1");' in template
    driver = re.search(r'normalized_driver_waveform \("waveform_nokit"\) \{(.*?)\n    \}', text, re.S).group(1)
    assert attribute(driver, "driver_waveform_name") == '"ramp_nokit"'
    assert 'values ("0, 0.006, 0.015", \\\n            "0, 0.1, 0.25");' in driver


def test_default_library_name():
    assert render_library(make_header(), make_figures(), [BUFFER]).startswith(f'library ("{DEFAULT_NAME}") {{')


def test_missing_threshold_raises_naming_it():
    header = make_header()
    del header.thresholds["slew_upper_threshold_pct_fall"]
    with pytest.raises(LibraryWriteError, match="slew_upper_threshold_pct_fall"):
        render_library(header, make_figures(), [BUFFER])


def test_missing_header_number_raises_naming_it():
    with pytest.raises(LibraryWriteError, match="nom_voltage"):
        render_library(make_header(nom_voltage=None), make_figures(), [BUFFER])


def test_unknown_default_operating_conditions_raises():
    with pytest.raises(LibraryWriteError, match="default_operating_conditions 'nokit'"):
        render_library(make_header(default_operating_conditions="nokit"), make_figures(), [BUFFER])


def test_voltage_map_without_a_supply_raises():
    with pytest.raises(LibraryWriteError, match="voltage_map has no VPB"):
        render_library(make_header(voltage_map={"VGND": 0.0, "VNB": 0.0, "VPWR": 1.8}), make_figures(), [BUFFER])


# DESCRIPTIONS

def test_default_descriptions_hold_all_seven_cells():
    assert set(read_descriptions()) == set(ALL_CELLS)


def test_garbled_descriptions_raise_naming_the_file(tmp_path):
    garbled = tmp_path / "cells.toml"
    garbled.write_text(f"[{BUFFER}.pins.A\ndirection = \"input\"\n")
    with pytest.raises(LibraryWriteError, match=re.escape(str(garbled))):
        render_library(make_header(), make_figures(), [BUFFER], descriptions=garbled)


def test_missing_descriptions_raise_naming_the_file(tmp_path):
    with pytest.raises(LibraryWriteError, match=re.escape(str(tmp_path / "none.toml"))):
        render_library(make_header(), make_figures(), [BUFFER], descriptions=tmp_path / "none.toml")


@pytest.mark.parametrize("body", [
    '[CELL.pins.A]\nfunction = "B"\n',
    '[CELL.pins.A]\ndirection = "sideways"\n',
    '[CELL]\narea = 1.0\n[CELL.pins.A]\ndirection = "input"\n',
    '[CELL.pins.A]\ndirection = "input"\ncapacitance = 0.002\n',
    '[CELL.pins.A]\ndirection = "input"\nfunction = ["A"]\n',
    '[CELL.pins.A]\ndirection = "input"\n[[CELL.groups]]\nnames = ["IQ"]\n',
    '[CELL.pins.A]\ndirection = "input"\n[[CELL.groups]]\ngroup = "ff"\nnames = ["I Q"]\n',
    '[CELL]\ninputs = "A"\n',
])
def test_malformed_description_raises_naming_the_file(tmp_path, body):
    path = tmp_path / "cells.toml"
    path.write_text(body.replace("CELL", BUFFER))
    with pytest.raises(LibraryWriteError, match=re.escape(f"{path}: {BUFFER}")):
        read_descriptions(path)


def test_latch_description_renders(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(f"""
[{LATCH}.pins.D]
direction = "input"

[{LATCH}.pins.GATE_N]
direction = "input"

[{LATCH}.pins.Q]
direction = "output"
function = "IQ"

[[{LATCH}.groups]]
group = "latch"
names = ["IQ", "IQ_N"]
enable = "!GATE_N"
data_in = "D"
""")
    text = render_library(make_header(), {LATCH: {"D": pin(1e-15, 1e-15), "GATE_N": pin(2e-15, 2e-15)}},
                          [LATCH], descriptions=path)
    group = re.search(r'latch \("IQ", "IQ_N"\) \{(.*?)\}', text, re.S).group(1)
    assert attribute(group, "enable") == '"!GATE_N"'
    assert attribute(group, "data_in") == '"D"'


# SINK FUNCTIONS

def test_enable_flop_holds_its_state_without_enable():
    text = render_library(make_header(), make_all_figures(), [ENABLE_FLOP])
    group = re.search(r'ff \("IQ", "IQ_N"\) \{(.*?)\}', cell_text(text, ENABLE_FLOP), re.S).group(1)
    assert attribute(group, "clocked_on") == '"CLK"'
    assert re.search(r'next_state : "\(D&DE\) \| \(IQ&!DE\)";', group)
    assert attribute(pin_text(text, ENABLE_FLOP, "CLK"), "clock") == "true"


def test_scan_flop_with_set_and_reset():
    text = render_library(make_header(), make_all_figures(), [SCAN_FLOP])
    body = cell_text(text, SCAN_FLOP)
    groups = re.findall(r'ff \("IQ", "IQ_N"\) \{(.*?)\}', body, re.S)
    assert len(groups) == 2
    for group in groups:
        assert attribute(group, "clear") == '"!RESET_B"'
        assert attribute(group, "preset") == '"!SET_B"'
        assert attribute(group, "clear_preset_var1") == '"H"'
        assert attribute(group, "clear_preset_var2") == '"L"'
    assert re.search(r'next_state : "\(D&!SCE\) \| \(SCD&SCE\)";', groups[0])
    assert attribute(groups[1], "next_state") == '"D"'
    assert attribute(pin_text(text, SCAN_FLOP, "Q_N"), "function") == '"IQ_N"'
    for name, kind in (("D", "data"), ("SCD", "scan_in"), ("SCE", "scan_enable")):
        assert attribute(pin_text(text, SCAN_FLOP, name), "nextstate_type") == f'"{kind}"'


def test_test_cell_pins_carry_signal_types_and_no_figures():
    text = render_library(make_header(), make_all_figures(), [SCAN_FLOP])
    body = cell_text(text, SCAN_FLOP)
    test_cell = body[body.index("test_cell () {"):body.index('\n        pin ("CLK")')]
    for name, kind in (("SCD", "test_scan_in"), ("SCE", "test_scan_enable"), ("Q", "test_scan_out"),
                       ("Q_N", "test_scan_out_inverted")):
        match = re.search(rf'pin \("{name}"\) \{{(.*?)\}}', test_cell, re.S)
        assert attribute(match.group(1), "signal_type") == f'"{kind}"'
    assert "capacitance" not in test_cell and "related_" not in test_cell
    assert attribute(pin_text(text, SCAN_FLOP, "SCD"), "rise_capacitance") == "0.0018"


@pytest.mark.parametrize("cell, kind, inputs, table", [
    (GATE, "latch_posedge", "CLK GATE", "L L : - : L, L H : - : H, H - : - : N"),
    (TEST_GATE, "latch_posedge_precontrol", "CLK GATE SCE",
     "L L L : - : L, L L H : - : H, L H - : - : H, H - - : - : N"),
])
def test_clock_gate_statetable(cell, kind, inputs, table):
    text = render_library(make_header(), make_all_figures(), [cell])
    body = cell_text(text, cell)
    assert attribute(body, "clock_gating_integrated_cell") == f'"{kind}"'
    group = re.search(rf'statetable \("{inputs}", "IQ"\) \{{(.*?)\}}', body, re.S).group(1)
    assert f'table : "{table}";' in group
    assert attribute(pin_text(text, cell, "CLK"), "clock_gate_clock_pin") == "true"
    assert attribute(pin_text(text, cell, "GATE"), "clock_gate_enable_pin") == "true"
    output = pin_text(text, cell, "GCLK")
    assert attribute(output, "clock_gate_out_pin") == "true"
    assert attribute(output, "state_function") == '"CLK&IQ"'
    internal = pin_text(text, cell, "IQ")
    assert attribute(internal, "direction") == '"internal"'
    assert "capacitance" not in internal and "related_" not in internal


def test_test_pin_only_on_the_scan_clock_gate():
    text = render_library(make_header(), make_all_figures(), [GATE, TEST_GATE])
    assert attribute(pin_text(text, TEST_GATE, "SCE"), "clock_gate_test_pin") == "true"
    assert "clock_gate_test_pin" not in cell_text(text, GATE)


CLOCK_GATE = """
[CELL.pins.CLK]
direction = "input"

[CELL.pins.GATE]
direction = "input"

[CELL.pins.GCLK]
direction = "output"
state_function = "CLK&IQ"

[CELL.pins.IQ]
direction = "internal"
internal_node = "IQ"

[[CELL.groups]]
group = "statetable"
"""


@pytest.mark.parametrize("statetable, message", [
    ('names = ["CLK GATE IQ"]\ntable = "L L : - : L"\n', "input nodes and the internal nodes"),
    ('names = ["CLK GATE", "IQ", "IQ_N"]\ntable = "L L : - : L"\n', "input nodes and the internal nodes"),
    ('names = ["CLK G-ATE", "IQ"]\ntable = "L L : - : L"\n', "names are garbled"),
    ('names = ["CLK CLK", "IQ"]\ntable = "L L : - : L"\n', "names are garbled"),
    ('names = ["CLK GATE", ""]\ntable = "L L : - : L"\n', "names are garbled"),
    ('names = ["CLK GATE", "IQ"]\n', "no table"),
    ('names = ["CLK GATE", "IQ"]\ntable = "L L : - : L, H - : N"\n', "not inputs : current : next"),
    ('names = ["CLK GATE", "IQ"]\ntable = "L L : - : L, H : - : N"\n', "does not fit 2 inputs"),
    ('names = ["CLK GATE", "IQ"]\ntable = "L L : - : L H"\n', "does not fit 2 inputs"),
    ('names = ["CLK GATE", "IQ"]\ntable = "L Z : - : L"\n', "holds 'Z'"),
    ('names = ["CLK GATE", "IQ"]\ntable = "L L : N : L"\n', "holds 'N'"),
    ('names = ["CLK GATE", "IQ"]\ntable = "L L : - : R"\n', "holds 'R'"),
    ('names = ["CLK TEST", "IQ"]\ntable = "L L : - : L"\n', "input TEST is not a pin"),
    ('names = ["CLK GATE", "GCLK"]\ntable = "L L : - : L"\n', "internal node GCLK has no internal pin"),
])
def test_garbled_statetable_raises(tmp_path, statetable, message):
    path = tmp_path / "cells.toml"
    path.write_text((CLOCK_GATE + statetable).replace("CELL", GATE))
    with pytest.raises(LibraryWriteError, match=re.escape(f"{path}: {GATE} group statetable") + ".*" + message):
        read_descriptions(path)


def test_statetable_just_within_its_symbols_is_read(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text((CLOCK_GATE + 'names = ["CLK GATE", "IQ"]\ntable = "~R H/L : L/H : X, F - : - : N"\n')
                    .replace("CELL", GATE))
    assert read_descriptions(path)[GATE]["groups"][0]["names"] == ["CLK GATE", "IQ"]


SCAN = """
[CELL.pins.CLK]
direction = "input"

[CELL.pins.D]
direction = "input"

[CELL.pins.Q]
direction = "output"
function = "IQ"

[[CELL.groups]]
group = "test_cell"
"""


@pytest.mark.parametrize("test_cell, message", [
    ('names = ["IQ"]\n', "takes no names"),
    ('[CELL.groups.pins.CLK]\ndirection = "input"\n[CELL.groups.pins.D]\ndirection = "input"\n',
     "are not the cell's"),
    ('[CELL.groups.pins.CLK]\ndirection = "input"\n[CELL.groups.pins.D]\ndirection = "input"\n'
     '[CELL.groups.pins.Q]\ndirection = "output"\n[CELL.groups.pins.SCD]\ndirection = "input"\n',
     "are not the cell's"),
    ('[CELL.groups.pins.CLK]\ndirection = "input"\n[CELL.groups.pins.D]\ndirection = "output"\n'
     '[CELL.groups.pins.Q]\ndirection = "output"\n', "pin D is output, not input"),
    ('[CELL.groups.pins.CLK]\ndirection = "input"\ncapacitance = 0.002\n', "written from our figures"),
])
def test_garbled_test_cell_raises(tmp_path, test_cell, message):
    path = tmp_path / "cells.toml"
    path.write_text((SCAN + test_cell).replace("CELL", SCAN_FLOP))
    with pytest.raises(LibraryWriteError, match=re.escape(f"{path}: {SCAN_FLOP} group test_cell") + ".*" + message):
        read_descriptions(path)


# TOOLS

def tool(name: str) -> str:
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def opensta(tmp_path, text: str) -> str:
    """Output of an OpenSTA script that must run to its last line with no warning or error."""
    script = tmp_path / "read.tcl"
    script.write_text(text + "puts finished\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert output.rstrip().endswith("finished"), output
    return output


def test_opensta_reads_library(tmp_path):
    library = tmp_path / "polar.lib"
    write_library(make_header(), make_figures(), [BUFFER, FLOP], library)
    output = opensta(tmp_path, (
             f"read_liberty {library}\n"
             f"puts \"cells [llength [get_lib_cells {DEFAULT_NAME}/*]]\"\n"
             f"puts \"clock [get_property [get_lib_pins {DEFAULT_NAME}/{FLOP}/CLK] capacitance]\"\n"))
    assert "cells 2" in output, output
    assert "clock 0.0018" in output, output


def test_yosys_reads_library(tmp_path):
    library = tmp_path / "polar.lib"
    write_library(make_header(), make_figures(), [BUFFER, FLOP], library)
    commands = (f"read_liberty -lib {library}; select -assert-mod-count 1 ={FLOP}; select -assert-count 4 ={FLOP}/*; "
                f"select -assert-mod-count 1 ={BUFFER}; select -assert-count 2 ={BUFFER}/*")
    result = subprocess.run([tool("yosys"), "-q", "-p", commands], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "ERROR" not in output.upper() and "WARNING" not in output.upper(), output


def test_tools_read_all_seven_cells(tmp_path):
    library = tmp_path / "polar.lib"
    write_library(make_header(), make_all_figures(), ALL_CELLS, library)
    output = opensta(tmp_path, (
             f"read_liberty {library}\n"
             f"puts \"cells [llength [get_lib_cells {DEFAULT_NAME}/*]]\"\n"))
    assert "cells 7" in output, output

    ports = {BUFFER: 2, FLOP: 4, ENABLE_FLOP: 4, SCAN_FLOP: 8, LATCH: 3, TEST_GATE: 4, GATE: 3}
    commands = f"read_liberty -lib {library}; " + "; ".join(
        f"select -assert-count {count} ={cell}/*" for cell, count in ports.items())
    result = subprocess.run([tool("yosys"), "-q", "-p", commands], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "ERROR" not in output.upper() and "WARNING" not in output.upper(), output


def test_tools_read_the_receiver_group(tmp_path):
    library = tmp_path / "polar.lib"
    figures = make_figures()
    figures[FLOP]["CLK"] = replace(figures[FLOP]["CLK"], receiver=RECEIVER)
    write_library(make_header(), figures, [BUFFER, FLOP], library)
    output = opensta(tmp_path, f"read_liberty {library}\n")
    assert "receiver_capacitance" not in output, output

    result = subprocess.run([tool("yosys"), "-q", "-p", f"read_liberty -lib {library}"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "ERROR" not in output.upper() and "WARNING" not in output.upper(), output


# TIMING GROUPS

TEMPLATE = "polar_delay_2x3"

# The tenths digit names the table, the hundredths the index_1 row and the thousandths the index_2 column
ARC_TABLES = {
    "cell_rise": [[0.111, 0.112, 0.113], [0.121, 0.122, 0.123]],
    "cell_fall": [[0.211, 0.212, 0.213], [0.221, 0.222, 0.223]],
    "rise_transition": [[0.311, 0.312, 0.313], [0.321, 0.322, 0.323]],
    "fall_transition": [[0.411, 0.412, 0.413], [0.421, 0.422, 0.423]],
}


def make_arc(**changes) -> ArcTables:
    arc = ArcTables(pin="X", related_pin="A", timing_sense="positive_unate", timing_type="combinational",
                    template=TEMPLATE, index_1=(0.01, 0.5), index_2=(0.001, 0.01, 0.1),
                    tables={kind: [list(row) for row in rows] for kind, rows in ARC_TABLES.items()})
    return replace(arc, **changes)


def flop_arc(**changes) -> ArcTables:
    return make_arc(pin="Q", related_pin="CLK", timing_sense="non_unate", timing_type="rising_edge", **changes)


def render_arcs(arcs: dict) -> str:
    return render_library(make_header(), make_figures(), [BUFFER, FLOP], arcs=arcs)


def pin_block(text: str, cell: str, name: str) -> str:
    match = re.search(rf'^        pin \("{name}"\) \{{\n(.*?)^        \}}$', cell_text(text, cell), re.S | re.M)
    assert match, f"no pin {name} of {cell}"
    return match.group(1)


def timing_groups(text: str, cell: str, name: str) -> list[str]:
    return re.findall(r"^            timing \(\) \{\n(.*?)^            \}$", pin_block(text, cell, name),
                      re.S | re.M)


def written_table(group: str, kind: str) -> tuple[list[float], list[float], list[list[float]]]:
    body = re.search(rf'^                {kind} \("{TEMPLATE}"\) \{{\n(.*?)^                \}}$', group,
                     re.S | re.M).group(1)

    def numbers(line: str) -> list[float]:
        return [float(value) for value in line.split(",")]
    index_1 = numbers(re.search(r'index_1 \("(.*?)"\);', body).group(1))
    index_2 = numbers(re.search(r'index_2 \("(.*?)"\);', body).group(1))
    values = re.search(r"values \((.*?)\);", body, re.S).group(1)
    return index_1, index_2, [numbers(row) for row in re.findall(r'"([^"]*)"', values)]


def test_arc_template_is_written_once_with_both_variables_and_indices():
    text = render_arcs({BUFFER: [make_arc()], FLOP: [flop_arc()]})
    templates = re.findall(rf'lu_table_template \("{TEMPLATE}"\) \{{(.*?)\}}', text, re.S)
    assert len(templates) == 1
    assert attribute(templates[0], "variable_1") == '"input_net_transition"'
    assert attribute(templates[0], "variable_2") == '"total_output_net_capacitance"'
    assert 'index_1 ("0.01, 0.5");' in templates[0]
    assert 'index_2 ("0.001, 0.01, 0.1");' in templates[0]


def test_timing_group_under_the_output_pin():
    text = render_arcs({BUFFER: [make_arc()]})
    assert "timing" not in pin_block(text, BUFFER, "A")
    assert "timing" not in cell_text(text, FLOP)
    groups = timing_groups(text, BUFFER, "X")
    assert len(groups) == 1
    assert attribute(groups[0], "related_pin") == '"A"'
    assert attribute(groups[0], "timing_sense") == '"positive_unate"'
    assert attribute(groups[0], "timing_type") == '"combinational"'


@pytest.mark.parametrize("kind", list(ARC_TABLES))
def test_timing_table_rows_follow_index_1(kind):
    group = timing_groups(render_arcs({BUFFER: [make_arc()]}), BUFFER, "X")[0]
    # Two rows of input transition, three columns of load
    assert written_table(group, kind) == ([0.01, 0.5], [0.001, 0.01, 0.1], ARC_TABLES[kind])


def test_our_reader_reads_the_timing_tables_back(tmp_path):
    path = tmp_path / "polar.lib"
    write_library(make_header(), make_figures(), [BUFFER, FLOP], path, arcs={BUFFER: [make_arc()]})
    header = read_header(path, cells=[BUFFER], cache_dir=tmp_path / "cache")
    timing = {entry.kind: entry for entry in header.cells[BUFFER].timing}
    assert sorted(timing) == sorted(ARC_TABLES)
    for kind, entry in timing.items():
        assert (entry.pin, entry.related_pin, entry.timing_type, entry.timing_sense, entry.template) == \
            ("X", "A", "combinational", "positive_unate", TEMPLATE)
        assert entry.table == Table([0.01, 0.5], [0.001, 0.01, 0.1], ARC_TABLES[kind])
    template = header.templates[TEMPLATE]
    assert (template.variable_1, template.variable_2) == ("input_net_transition", "total_output_net_capacitance")
    assert (template.index_1, template.index_2) == ([0.01, 0.5], [0.001, 0.01, 0.1])


def transposed(kind: str) -> dict:
    return {**ARC_TABLES, kind: [list(column) for column in zip(*ARC_TABLES[kind])]}


@pytest.mark.parametrize("changes, message", [
    ({"pin": "A"}, "A is not an output pin"),
    ({"pin": "Y"}, "Y is not an output pin"),
    ({"related_pin": "X"}, "X is not an input pin"),
    ({"tables": {kind: rows for kind, rows in ARC_TABLES.items() if kind != "fall_transition"}},
     "are not cell_rise, cell_fall, rise_transition, fall_transition"),
    ({"tables": {**ARC_TABLES, "rise_power": ARC_TABLES["cell_rise"]}}, "are not cell_rise"),
    ({"tables": transposed("rise_transition")}, "rise_transition: values have row lengths"),
    ({"tables": {**ARC_TABLES, "cell_fall": [[0.211, 0.212, 0.213], [0.221, 0.222]]}},
     "cell_fall: values have row lengths"),
    ({"tables": {**ARC_TABLES, "cell_rise": [[0.111, float("nan"), 0.113], [0.121, 0.122, 0.123]]}},
     "cell_rise: values have a value that is not finite"),
    ({"index_1": (0.5, 0.01)}, "index_1 is not strictly increasing"),
    ({"index_1": None}, "index_1 is not a list of numbers"),
    ({"index_2": (0.001, 0.01)}, "values have row lengths"),
    ({"template": "polar delay"}, "template 'polar delay' is not a Liberty name"),
    ({"timing_sense": None}, "timing_sense None is not a Liberty name"),
])
def test_garbled_arc_raises(tmp_path, changes, message):
    target = tmp_path / "polar.lib"
    with pytest.raises(LibraryWriteError, match=re.escape(f"{BUFFER} arc ") + ".*" + re.escape(message)):
        write_library(make_header(), make_figures(), [BUFFER, FLOP], target, arcs={BUFFER: [make_arc(**changes)]})
    assert not target.exists()


def test_arc_that_is_not_arc_tables_raises():
    with pytest.raises(LibraryWriteError, match="not ArcTables"):
        render_arcs({BUFFER: [{"pin": "X", "related_pin": "A"}]})


def test_one_template_with_two_grids_raises():
    arcs = {BUFFER: [make_arc()], FLOP: [flop_arc(index_2=(0.001, 0.01, 0.2))]}
    with pytest.raises(LibraryWriteError, match=f"template {TEMPLATE} is used with two grids"):
        render_arcs(arcs)


@pytest.mark.parametrize("cells", [[BUFFER, FLOP], [BUFFER]])
def test_arcs_for_a_cell_without_figures_raise(cells):
    figures = {BUFFER: make_figures()[BUFFER]}
    with pytest.raises(LibraryWriteError, match=f"arcs given for {FLOP}, which has no figures"):
        render_library(make_header(), figures, cells, arcs={BUFFER: [make_arc()], FLOP: [flop_arc()]})


def test_opensta_reads_the_arc(tmp_path):
    library = tmp_path / "polar.lib"
    write_library(make_header(), make_figures(), [BUFFER, FLOP], library, arcs={BUFFER: [make_arc()]})
    design = tmp_path / "top.v"
    design.write_text(f"module top (in, out);\n  input in;\n  output out;\n"
                      f"  {BUFFER} u1 (.A(in), .X(out));\nendmodule\n")
    output = opensta(tmp_path, (
             f"read_liberty {library}\n"
             f"report_lib_cell {DEFAULT_NAME}/{BUFFER}\n"
             f"read_verilog {design}\n"
             "link_design top\n"
             "set_input_transition 0.255 [get_ports in]\n"
             "set_load 0.055 [get_ports out]\n"
             "report_dcalc -from u1/A -to u1/X -digits 4\n"))
    assert re.search(r"Timing arcs\n A -> X\n  combinational\n  \^ -> \^\n  v -> v\n", output), output
    # Halfway along both axes, the mean of each table's four corners, e.g. (0.112 + 0.113 + 0.122 + 0.123) / 4
    for line in ("Delay = 0.1175", "Delay = 0.2175", "Slew = 0.3175", "Slew = 0.4175"):
        assert line in output, output
