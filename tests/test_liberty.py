import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from polar.run import corners, kit
from polar.run.kit import CELLS, KIT, KitError
from polar.library import liberty
from polar.library.liberty import THRESHOLDS, LibertyError, Table, read_header

CASES = Path(__file__).parent / "cases" / "liberty"
SMALL = CASES / "small.lib"
SMALL_CELLS = ("cell_buf", "cell_flop")


# FIXTURES

@pytest.fixture(scope="session")
def kit_path():
    return kit.liberty_path(KIT, "tt_025C_1v80")


@pytest.fixture(scope="session")
def kit_text(kit_path):
    return kit_path.read_text()


@pytest.fixture(scope="session")
def kit_cache(tmp_path_factory):
    return tmp_path_factory.mktemp("liberty_cache")


@pytest.fixture(scope="session")
def kit_header(kit_path, kit_cache):
    return read_header(kit_path, CELLS, kit_cache)


@pytest.fixture
def no_parser(monkeypatch):
    def refuse(text):
        raise AssertionError("parse_liberty was called")

    monkeypatch.setattr(liberty, "parse_liberty", refuse)


@pytest.fixture
def parser_calls(monkeypatch):
    calls = []
    original = liberty.parse_liberty

    def counting(text):
        calls.append(len(text))
        return original(text)

    monkeypatch.setattr(liberty, "parse_liberty", counting)
    return calls


@pytest.fixture
def small_copy(tmp_path):
    path = tmp_path / "source" / "small.lib"
    path.parent.mkdir()
    path.write_text(SMALL.read_text())
    return path


def variant(tmp_path, text, name="variant.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def read_small(path, tmp_path, cells=SMALL_CELLS):
    return read_header(path, cells, tmp_path / "cache")


# TEXT PARSED HERE

def header_part(text):
    return text[:text.index("\n    cell (")]


def simple(text, name):
    match = re.search(rf'^\s*{name}\s*:\s*"?([^";]+?)"?\s*;', text, re.M)
    assert match, f"no {name} in the text"
    return match.group(1)


def numbers(text):
    return [float(value) for value in text.split(",")]


def quoted_rows(text):
    return [numbers(row) for row in re.findall(r'"([^"]+)"', text)]


def cell_block(text, cell):
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n    cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def pin_blocks(cell_text):
    return dict(re.findall(r'^        pin \("(\w+)"\) \{\n(.*?)^        \}$', cell_text, re.M | re.S))


def pin_attribute(pin_text, name):
    match = re.search(rf"^            {name} : ([^;]+);", pin_text, re.M)
    return float(match.group(1)) if match else None


def template_block(text, name):
    return re.search(rf'lu_table_template \("{name}"\) \{{(.*?)\}}', text, re.S).group(1)


# KIT LIBERTY

def test_kit_header_matches_text(kit_header, kit_text, kit_path):
    header = header_part(kit_text)
    assert kit_header.path == str(kit_path.resolve())
    assert kit_header.name == re.search(r'^library \("(\w+)"\)', kit_text).group(1)
    for name in ("delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                 "pulling_resistance_unit", "default_operating_conditions"):
        assert getattr(kit_header, name) == simple(header, name), name
    for name in ("slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage"):
        assert getattr(kit_header, name) == float(simple(header, name)), name
    assert set(kit_header.thresholds) == set(THRESHOLDS)
    for name in THRESHOLDS:
        assert kit_header.thresholds[name] == float(simple(header, name)), name


def test_kit_thresholds_lie_in_range(kit_header):
    for name, value in kit_header.thresholds.items():
        assert 0 < value < 100, name
    for edge in ("rise", "fall"):
        assert (kit_header.thresholds[f"slew_lower_threshold_pct_{edge}"]
                < kit_header.thresholds[f"slew_upper_threshold_pct_{edge}"])


def test_kit_units(kit_header, kit_text):
    value, unit = re.search(r'capacitive_load_unit\s*\(\s*([^,]+),\s*"?(\w+)"?\s*\)',
                            header_part(kit_text)).groups()
    assert kit_header.capacitive_load_unit == (float(value), unit)
    assert kit_header.capacitance_scale == \
        pytest.approx(float(value) * {"ff": 1e-15, "pf": 1e-12}[unit], rel=1e-12, abs=0)
    for scale in ("time_scale", "voltage_scale", "current_scale", "resistance_scale", "leakage_power_scale"):
        assert 0 < getattr(kit_header, scale) < float("inf"), scale


def test_kit_operating_conditions(kit_header, kit_text):
    blocks = re.findall(r'operating_conditions \("(\w+)"\) \{(.*?)\}', header_part(kit_text), re.S)
    assert blocks
    assert set(kit_header.operating_conditions) == {name for name, _ in blocks}
    for name, body in blocks:
        condition = kit_header.operating_conditions[name]
        for quantity in ("voltage", "process", "temperature"):
            assert condition[quantity] == float(simple(body, quantity)), (name, quantity)
        assert condition["tree_type"] == simple(body, "tree_type")
    assert kit_header.default_operating_conditions in kit_header.operating_conditions


def test_kit_voltage_map(kit_header, kit_text):
    entries = re.findall(r'voltage_map\("(\w+)",\s*([^)]+)\)', header_part(kit_text))
    assert entries
    assert kit_header.voltage_map == {name: float(value) for name, value in entries}


def test_kit_driver_waveform(kit_header, kit_text):
    name, body = re.search(r'normalized_driver_waveform \("(\w+)"\) \{(.*?)\n    \}', kit_text, re.S).groups()
    waveform = kit_header.driver_waveform
    assert waveform.template == name
    assert waveform.name == simple(body, "driver_waveform_name")
    template = template_block(kit_text, name)
    assert waveform.variable_1 == simple(template, "variable_1")
    assert waveform.variable_2 == simple(template, "variable_2")
    assert waveform.table.index_1 == numbers(re.search(r'index_1\("([^"]+)"\)', body).group(1))
    assert waveform.table.index_2 == numbers(re.search(r'index_2\("([^"]+)"\)', body).group(1))
    assert waveform.table.values == quoted_rows(re.search(r"values\((.*?)\);", body, re.S).group(1))


def test_kit_waveform_time_to_full_swing_grows_with_transition(kit_header):
    waveform = kit_header.driver_waveform
    grid = waveform.table.index_1
    transitions = sorted(grid + [(a + b) / 2 for a, b in zip(grid, grid[1:])])
    full_swing = []
    for transition in transitions:
        voltages, times = waveform.times(transition)
        assert voltages.shape == times.shape == (len(waveform.table.index_2),)
        assert 1.0 in voltages
        full_swing.append(times[list(voltages).index(1.0)])
    assert all(b > a for a, b in zip(full_swing, full_swing[1:]))


def test_kit_cells_and_pins(kit_header, kit_text):
    assert list(kit_header.cells) == list(CELLS)
    for name, cell in kit_header.cells.items():
        block = cell_block(kit_text, name)
        assert cell.area == float(simple(block, "area"))
        pins = pin_blocks(block)
        assert set(cell.pins) == set(pins), name
        inputs = [pin for pin in cell.pins.values() if pin.direction == "input"]
        assert inputs, name
        for pin in cell.pins.values():
            for quantity in ("capacitance", "rise_capacitance", "fall_capacitance"):
                assert getattr(pin, quantity) == pin_attribute(pins[pin.name], quantity), (name, pin.name)
        for pin in inputs:
            assert pin.rise_capacitance > 0 and pin.fall_capacitance > 0, (name, pin.name)


def test_kit_timing_tables_counted(kit_header, kit_text):
    kinds = "|".join(liberty.TABLE_KINDS)
    for name, cell in kit_header.cells.items():
        found = re.findall(rf"^\s*({kinds}) \(", cell_block(kit_text, name), re.M)
        assert sorted(found) == sorted(entry.kind for entry in cell.timing), name
        assert cell.timing, name


def test_kit_tables_use_their_own_index(kit_header):
    checked = 0
    for cell in kit_header.cells.values():
        for entry in cell.timing:
            template = kit_header.templates[entry.template]
            assert template.index_1 == list(range(1, len(template.index_1) + 1))
            assert entry.table.index_1 != template.index_1
            if entry.table.index_2 is not None:
                assert template.index_2 == list(range(1, len(template.index_2) + 1))
                assert entry.table.index_2 != template.index_2
            checked += 1
    assert checked > 0


def test_kit_driver_table_matches_text(kit_header, kit_text):
    driver = kit.DRIVER
    pin_text = pin_blocks(cell_block(kit_text, driver))["X"]
    template, body = re.search(r'cell_rise \("(\w+)"\) \{(.*?)\}', pin_text, re.S).groups()
    [entry] = [item for item in kit_header.cells[driver].timing if item.kind == "cell_rise"]
    assert entry.pin == "X"
    assert entry.related_pin == "A"
    assert entry.template == template
    assert entry.table.index_1 == numbers(re.search(r'index_1\("([^"]+)"\)', body).group(1))
    assert entry.table.index_2 == numbers(re.search(r'index_2\("([^"]+)"\)', body).group(1))
    assert entry.table.values == quoted_rows(re.search(r"values\((.*?)\);", body, re.S).group(1))


def test_kit_cache_hit_does_not_parse(kit_header, kit_path, kit_cache, no_parser):
    assert (kit_cache / f"{kit_path.stem}.json").is_file()
    assert read_header(kit_path, CELLS, kit_cache) == kit_header
    assert liberty.load(KIT, corners.corner("tt"), cache_dir=kit_cache) == kit_header


def test_unknown_kit_names_path(tmp_path):
    expected = str(kit.library_folder("nokit") / "lib")
    with pytest.raises(KitError, match=re.escape(expected)):
        kit.liberty_path("nokit", "tt_025C_1v80")
    with pytest.raises(KitError, match=re.escape(expected)):
        liberty.load("nokit", corners.corner("tt"), cache_dir=tmp_path)


# HAND-MADE LIBERTY

def test_small_header(tmp_path):
    header = read_small(SMALL, tmp_path)
    assert header.name == "handmade_tt"
    assert header.time_unit == "10ps"
    assert header.time_scale == pytest.approx(1e-11, rel=1e-12, abs=0)
    assert header.capacitive_load_unit == (1.0, "ff")
    assert header.capacitance_scale == pytest.approx(1e-15, rel=1e-12, abs=0)
    assert header.voltage_scale == 1.0
    assert header.current_scale == pytest.approx(1e-6, rel=1e-12, abs=0)
    assert header.thresholds["input_threshold_pct_rise"] == 55.0
    assert header.thresholds["input_threshold_pct_fall"] == 45.0
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 25.0
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 85.0
    assert header.slew_derate_from_library == 0.5
    assert header.nom_voltage == 1.65
    assert header.default_operating_conditions == "typical_a"
    assert header.operating_conditions == {
        "typical_a": {"voltage": 1.65, "process": 1.0, "temperature": 30.0, "tree_type": "balanced_tree"},
        "typical_b": {"voltage": 1.55, "process": 1.1, "temperature": 85.0, "tree_type": None},
    }
    assert header.voltage_map == {"VGND": 0.0, "VPWR": 1.65}
    assert header.driver_waveform.template == "wave_3_3"
    assert header.driver_waveform.name == "soft_ramp"
    assert (header.driver_waveform.variable_1, header.driver_waveform.variable_2) == liberty.WAVEFORM_VARIABLES


def test_small_cells(tmp_path):
    header = read_small(SMALL, tmp_path)
    buffer, flop = header.cells["cell_buf"], header.cells["cell_flop"]
    assert buffer.area == 7.5
    assert buffer.pins["A"] == liberty.PinReference("A", "input", 2.25, 2.0, 2.5)
    assert buffer.pins["X"] == liberty.PinReference("X", "output")
    assert sorted(entry.kind for entry in buffer.timing) == [
        "cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert flop.pins["CLK"].rise_capacitance == 2.0
    assert flop.pins["CLK"].fall_capacitance == 1.5

    pulse = [entry for entry in flop.timing if entry.timing_type == "min_pulse_width"]
    assert [entry.kind for entry in pulse] == ["rise_constraint", "fall_constraint"]
    assert pulse[0].table == Table([0.05, 0.4, 1.2], None, [[18.0, 33.0, 88.0]])
    assert pulse[0].timing_sense is None

    [setup] = [entry for entry in flop.timing if entry.kind == "fall_constraint" and entry.pin == "D"]
    assert (setup.related_pin, setup.timing_type, setup.template) == ("CLK", "setup_rising", "setup_2_3")
    assert setup.table.index_2 == [0.05, 0.3, 0.9]
    assert setup.table.values == [[6.0, 7.0, 9.0], [4.0, 5.5, 8.0]]

    [clock_to_q] = [entry for entry in flop.timing if entry.kind == "cell_rise"]
    assert (clock_to_q.pin, clock_to_q.timing_sense, clock_to_q.timing_type) == ("Q", "non_unate", "rising_edge")


def test_small_tables_use_their_own_index(tmp_path):
    header = read_small(SMALL, tmp_path)
    [fall] = [entry for entry in header.cells["cell_buf"].timing if entry.kind == "cell_fall"]
    assert header.templates["delay_3_4"].index_1 == [1.0, 2.0, 3.0]
    assert fall.table.index_1 == [0.1, 0.3, 0.7]
    assert fall.table.index_2 == [1.0, 2.0, 4.0, 8.0]
    # first x interval, last y interval, fx = 0.25, fy = 0.75: 0.1875*15 + 0.0625*19 + 0.5625*21 + 0.1875*30
    assert fall.table.lookup(0.15, 7.0) == pytest.approx(21.4375, rel=1e-12, abs=0)


# RECEIVER CAPACITANCE

CLOCK_RECEIVER = {"rise": (1.5, 2.5), "fall": (1.25, 1.75)}


def receiver_table(text, kind):
    start = text.index(f"{kind} (scalar)")
    return text[text.rindex("\n", 0, start) + 1:text.index("}\n", start) + 2]


def test_small_receiver(tmp_path):
    header = read_small(SMALL, tmp_path)
    flop = header.cells["cell_flop"]
    assert flop.pins["CLK"].receiver == CLOCK_RECEIVER
    assert flop.pins["D"].receiver is None
    assert header.cells["cell_buf"].pins["A"].receiver is None


def test_receiver_capacitances_in_farads(tmp_path):
    header = read_small(SMALL, tmp_path)
    # capacitive_load_unit (1.0, ff)
    figures = liberty.receiver_capacitances(header, "cell_flop")
    assert list(figures) == ["CLK"]
    assert figures["CLK"]["rise"] == pytest.approx((1.5e-15, 2.5e-15), rel=1e-12, abs=0)
    assert figures["CLK"]["fall"] == pytest.approx((1.25e-15, 1.75e-15), rel=1e-12, abs=0)
    assert liberty.receiver_capacitances(header, "cell_buf") == {}
    with pytest.raises(LibertyError, match="no cell cell_absent"):
        liberty.receiver_capacitances(header, "cell_absent")


def test_receiver_one_value_table(tmp_path):
    text = SMALL.read_text().replace(
        'receiver_capacitance2_rise (scalar) {\n                    values ("2.5");',
        'receiver_capacitance2_rise ("pulse_3") {\n                    index_1("0.4");\n'
        '                    values ("2.5");')
    assert text != SMALL.read_text()
    header = read_small(variant(tmp_path, text), tmp_path)
    assert header.cells["cell_flop"].pins["CLK"].receiver == CLOCK_RECEIVER


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(receiver_table(text, "receiver_capacitance1_fall"), ""),
     "missing group receiver_capacitance1_fall"),
    (lambda text: text.replace(receiver_table(text, "receiver_capacitance2_rise"),
                               2 * receiver_table(text, "receiver_capacitance2_rise")),
     "group receiver_capacitance2_rise appears 2 times"),
    (lambda text: text.replace('values ("1.75");', 'values ("wide");'), "not a number"),
    (lambda text: text.replace('values ("1.75");', 'values ("1.75, 2.0");'), "are not one number"),
    (lambda text: text.replace('values ("1.75");', 'values ("1.75", "2.0");'), "are not one number"),
    (lambda text: text.replace('values ("1.75");', 'values ("nan");'), "is not a positive number"),
    (lambda text: text.replace('values ("1.75");', 'values ("0.0");'), "is not a positive number"),
    (lambda text: text.replace('values ("1.75");', 'index_1("0.1, 0.4");\n values ("1.75");'),
     "index_1 has 2 points, expected 1"),
    (lambda text: text.replace('values ("1.75");', ""), "missing attribute values"),
])
def test_garbled_receiver_names_file_cell_and_pin(tmp_path, edit, message):
    original = SMALL.read_text()
    text = edit(original)
    assert text != original
    path = variant(tmp_path, text)
    with pytest.raises(LibertyError) as error:
        read_small(path, tmp_path)
    found = str(error.value)
    assert str(path.resolve()) in found and "cell cell_flop: pin CLK: receiver_capacitance" in found, found
    assert message in found, found


def test_doubled_receiver_group_raises(tmp_path):
    text = SMALL.read_text()
    start = text.index("            receiver_capacitance () {")
    end = text.index("            rise_capacitance : 2.0;", start)
    path = variant(tmp_path, text[:end] + text[start:end] + text[end:])
    with pytest.raises(LibertyError, match="cell cell_flop: pin CLK: group receiver_capacitance appears 2 times"):
        read_small(path, tmp_path)


# DRIVER WAVEFORM

# Rows of the hand-made waveform, index_1 = 0.02, 0.2, 1.0:
#   0.001 0.012 0.025 / 0.003 0.125 0.26 / 0.007 0.6 1.3
@pytest.mark.parametrize("transition, expected", [
    # f = 0.045 / 0.18 = 0.25 in the first interval
    (0.065, [0.001 + 0.25 * 0.002, 0.012 + 0.25 * 0.113, 0.025 + 0.25 * 0.235]),
    # f = 0.4 / 0.8 = 0.5 in the last interval
    (0.6, [0.005, 0.3625, 0.78]),
    # f = 1.2 / 0.8 = 1.5 beyond the last point
    (1.4, [0.009, 0.8375, 1.82]),
    # f = -0.018 / 0.18 = -0.1 before the first point
    (0.002, [0.0008, 0.0007, 0.0015]),
])
def test_small_waveform_times(tmp_path, transition, expected):
    voltages, times = read_small(SMALL, tmp_path).driver_waveform.times(transition)
    assert list(voltages) == [0.0, 0.5, 1.0]
    assert list(times) == pytest.approx(expected, rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("transition", [float("nan"), float("inf"), None])
def test_small_waveform_times_reject_bad_transition(tmp_path, transition):
    waveform = read_small(SMALL, tmp_path).driver_waveform
    with pytest.raises(LibertyError, match="normalized_driver_waveform wave_3_3"):
        waveform.times(transition)


# UNITS

@pytest.mark.parametrize("attribute, text, expected", [
    ("time_unit", "1ns", 1e-9),
    ("time_unit", "100ps", 1e-10),
    ("time_unit", "1s", 1.0),
    ("voltage_unit", "1mV", 1e-3),
    ("current_unit", "1uA", 1e-6),
    ("pulling_resistance_unit", "1kohm", 1e3),
    ("leakage_power_unit", "1nW", 1e-9),
])
def test_unit_scale(attribute, text, expected):
    assert liberty.unit_scale(text, attribute, "lib") == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("attribute, text", [
    ("time_unit", "1nsec"),
    ("time_unit", "1xs"),
    ("time_unit", "ns"),
    ("time_unit", "0ns"),
    ("voltage_unit", "1v"),
    ("current_unit", "1mV"),
    ("pulling_resistance_unit", "1kOhm"),
])
def test_unit_scale_rejects_unknown(attribute, text):
    with pytest.raises(LibertyError, match=attribute):
        liberty.unit_scale(text, attribute, "lib")


def test_capacitance_scale():
    assert liberty.capacitance_unit_scale((1.0, "pf"), "lib") == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert liberty.capacitance_unit_scale((1.0, "ff"), "lib") == pytest.approx(1e-15, rel=1e-12, abs=0)
    assert liberty.capacitance_unit_scale((0.5, "pf"), "lib") == pytest.approx(5e-13, rel=1e-12, abs=0)
    for unit in ((1.0, "nf"), (1.0, "pF"), (0.0, "pf"), (-1.0, "ff")):
        with pytest.raises(LibertyError, match="capacitive_load_unit"):
            liberty.capacitance_unit_scale(unit, "lib")


@pytest.mark.parametrize("old, new, attribute", [
    ('time_unit : "10ps";', 'time_unit : "10pz";', "time_unit"),
    ('voltage_unit : "1V";', 'voltage_unit : "1Volt";', "voltage_unit"),
    ('capacitive_load_unit(1.0, "ff");', 'capacitive_load_unit(1.0, "uf");', "capacitive_load_unit"),
])
def test_unknown_unit_in_file(tmp_path, old, new, attribute):
    path = variant(tmp_path, SMALL.read_text().replace(old, new))
    with pytest.raises(LibertyError, match=re.escape(str(path.resolve())) + ".*" + attribute):
        read_small(path, tmp_path)
    assert not (tmp_path / "cache" / "variant.json").exists()


# MISSING AND GARBLED INPUT

REQUIRED = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit", *THRESHOLDS, "slew_derate_from_library",
    "nom_process", "nom_temperature", "nom_voltage", "default_operating_conditions", "voltage",
    "variable_1", "driver_waveform_name", "area", "direction", "related_pin", "timing_type",
)


def without_first(text, attribute):
    lines = text.splitlines(keepends=True)
    for number, line in enumerate(lines):
        if re.match(rf"\s*{attribute}\s*[:(]", line):
            return "".join(lines[:number] + lines[number + 1:])
    raise AssertionError(f"{attribute} is not in the hand-made file")


@pytest.mark.parametrize("attribute", REQUIRED)
def test_missing_attribute_names_file_and_attribute(tmp_path, attribute):
    path = variant(tmp_path, without_first(SMALL.read_text(), attribute))
    with pytest.raises(LibertyError) as error:
        read_small(path, tmp_path)
    assert str(path.resolve()) in str(error.value)
    assert f"missing attribute {attribute}" in str(error.value)
    assert not (tmp_path / "cache" / "variant.json").exists()


@pytest.mark.parametrize("kind, attribute", [
    ("cell_fall", "index_1"),
    ("cell_fall", "index_2"),
    ("cell_fall", "values"),
    ("fall_constraint", "index_1"),
])
def test_missing_table_attribute(tmp_path, kind, attribute):
    text = SMALL.read_text()
    start = text.index(f'{kind} ("')
    end = text.index("}", start)
    block, count = re.subn(rf"\n\s*{attribute}\(.*?\);", "", text[start:end], count=1, flags=re.S)
    assert count == 1
    path = variant(tmp_path, text[:start] + block + text[end:])
    with pytest.raises(LibertyError) as error:
        read_small(path, tmp_path)
    message = str(error.value)
    assert str(path.resolve()) in message and f"missing attribute {attribute}" in message and kind in message


@pytest.mark.parametrize("pattern", [
    r"    normalized_driver_waveform .*?\n    \}\n",
    r"    operating_conditions .*?\n    \}\n    operating_conditions .*?\n    \}\n",
])
def test_missing_group(tmp_path, pattern):
    text, count = re.subn(pattern, "", SMALL.read_text(), flags=re.S)
    assert count == 1
    path = variant(tmp_path, text)
    with pytest.raises(LibertyError, match=re.escape(str(path.resolve())) + ".*missing group"):
        read_small(path, tmp_path)


def truncated(text):
    return text[:len(text) // 2]


@pytest.mark.parametrize("edit", [
    lambda text: truncated(text),
    lambda text: "",
    lambda text: text.replace('library ("handmade_tt")', 'cell ("handmade_tt")'),
    lambda text: text.replace("    technology(", "    this is not liberty\n    technology("),
    lambda text: text + text,
    lambda text: text.replace('"10.0, 12.0, 15.0, 21.0"', '"10.0, twelve, 15.0, 21.0"'),
    lambda text: text.replace('"10.0, 12.0, 15.0, 21.0"', '"10.0, 12.0, 15.0"'),
    lambda text: text.replace('"10.0, 12.0, 15.0, 21.0"', '"10.0, 12.0, , 21.0"'),
    lambda text: text.replace('index_1("0.05, 0.4, 1.2");', 'index_1("0.05, 1.2, 0.4");'),
    lambda text: text.replace("nom_voltage : 1.65;", "nom_voltage : 1.6.5;"),
    lambda text: text.replace("nom_voltage : 1.65;", 'nom_voltage : "1.65";'),
    lambda text: text.replace("area : 7.5;", "area : 7.5;\n        area : 7.5;"),
    lambda text: text.replace('time_unit : "10ps";', 'time_unit : "10ps";\n    time_unit : "10ps";'),
    lambda text: text.replace('direction : "input";', 'direction : "sideways";', 1),
    lambda text: text.replace('voltage_map("VPWR", 1.65);', 'voltage_map("VPWR", high);'),
    lambda text: text.replace('voltage_map("VPWR", 1.65);', 'voltage_map("VGND", 1.65);'),
    lambda text: text.replace('"typical_b"', '"typical_a"'),
    lambda text: text.replace('default_operating_conditions : "typical_a";',
                              'default_operating_conditions : "typical_c";'),
    lambda text: text.replace('cell_rise ("delay_3_4")', 'cell_rise ("delay_9_9")'),
    lambda text: text.replace('fall_constraint ("pulse_3") {',
                              'fall_constraint ("pulse_3") {\n                    index_2("1.0, 2.0");'),
    lambda text: text.replace('variable_1 : "input_net_transition";\n        variable_2 : "normalized_voltage";',
                              'variable_1 : "normalized_voltage";\n        variable_2 : "input_net_transition";'),
])
def test_garbled_file_names_file(tmp_path, edit):
    original = SMALL.read_text()
    text = edit(original)
    assert text != original
    path = variant(tmp_path, text)
    with pytest.raises(LibertyError, match=re.escape(str(path.resolve()))):
        read_small(path, tmp_path)
    assert not (tmp_path / "cache" / "variant.json").exists()


# The parser gives a bare true or false as a word and a bare number as a number
@pytest.mark.parametrize("supply", ["true", "false", "1.8", "3"])
def test_voltage_map_supply_that_is_not_a_name_is_refused(tmp_path, supply):
    text = SMALL.read_text().replace('voltage_map("VPWR", 1.65);', f"voltage_map({supply}, 1.65);")
    path = variant(tmp_path, text)
    with pytest.raises(LibertyError, match=re.escape(str(path.resolve())) + ".*attribute voltage_map"):
        read_small(path, tmp_path)


def test_voltage_map_as_a_simple_attribute_is_refused(tmp_path):
    text = SMALL.read_text().replace('voltage_map("VPWR", 1.65);', "voltage_map : 1.65;")
    path = variant(tmp_path, text)
    with pytest.raises(LibertyError, match=re.escape(str(path.resolve())) + ".*attribute voltage_map"):
        read_small(path, tmp_path)


def test_voltage_map_of_a_bare_supply_name_reads(tmp_path):
    text = SMALL.read_text().replace('voltage_map("VPWR", 1.65);', "voltage_map(VPWR, 1.65);")
    header = read_small(variant(tmp_path, text), tmp_path)
    assert header.voltage_map == {"VGND": 0.0, "VPWR": 1.65}


@pytest.mark.parametrize("old, new, message", [
    ('"10.0, 12.0, 15.0, 21.0"', '"10.0, 12.0, 15.0"', "row lengths"),
    ('index_2("1.0, 2.0, 4.0, 8.0");', 'index_2("1.0, 2.0, 2.0, 8.0");', "not strictly increasing"),
])
def test_bad_table_names_file_and_group(tmp_path, old, new, message):
    text = SMALL.read_text()
    assert old in text
    path = variant(tmp_path, text.replace(old, new, 1))
    with pytest.raises(LibertyError) as error:
        read_small(path, tmp_path)
    found = str(error.value)
    assert str(path.resolve()) in found and "cell_fall" in found and message in found


def test_missing_cell_names_file_and_cell(tmp_path):
    with pytest.raises(LibertyError) as error:
        read_small(SMALL, tmp_path, cells=("cell_buf", "cell_absent"))
    assert str(SMALL.resolve()) in str(error.value) and "cell_absent" in str(error.value)


def test_missing_file_names_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match=re.escape(str(path))):
        read_small(path, tmp_path)


# LIMITS

@pytest.mark.parametrize("old, new, accepted", [
    ("input_threshold_pct_rise : 55.0", "input_threshold_pct_rise : 100.0", False),
    ("input_threshold_pct_rise : 55.0", "input_threshold_pct_rise : 99.5", True),
    ("output_threshold_pct_fall : 48.0", "output_threshold_pct_fall : 0.0", False),
    ("output_threshold_pct_fall : 48.0", "output_threshold_pct_fall : 0.5", True),
    ("slew_lower_threshold_pct_rise : 25.0", "slew_lower_threshold_pct_rise : 75.0", False),
    ("slew_lower_threshold_pct_rise : 25.0", "slew_lower_threshold_pct_rise : 74.9", True),
    ("slew_upper_threshold_pct_fall : 85.0", "slew_upper_threshold_pct_fall : 15.0", False),
    ("slew_upper_threshold_pct_fall : 85.0", "slew_upper_threshold_pct_fall : 14.0", False),
    ("slew_upper_threshold_pct_fall : 85.0", "slew_upper_threshold_pct_fall : 15.1", True),
    ("slew_derate_from_library : 0.5", "slew_derate_from_library : 1.001", False),
    ("slew_derate_from_library : 0.5", "slew_derate_from_library : 1.0", True),
    ("slew_derate_from_library : 0.5", "slew_derate_from_library : 0.0", False),
    ("slew_derate_from_library : 0.5", "slew_derate_from_library : 0.001", True),
])
def test_header_limits(tmp_path, old, new, accepted):
    text = SMALL.read_text()
    assert old in text
    path = variant(tmp_path, text.replace(old, new))
    name = old.split()[0]
    if accepted:
        header = read_small(path, tmp_path)
        value = header.slew_derate_from_library if name == "slew_derate_from_library" else header.thresholds[name]
        assert value == float(new.split()[-1])
    else:
        with pytest.raises(LibertyError, match=re.escape(str(path.resolve())) + ".*" + name):
            read_small(path, tmp_path)


# CACHE

def test_cache_written_and_hit(small_copy, tmp_path, parser_calls):
    first = read_small(small_copy, tmp_path)
    assert (tmp_path / "cache" / "small.json").is_file()
    assert len(parser_calls) == 1
    second = read_small(small_copy, tmp_path)
    assert len(parser_calls) == 1
    assert second == first


def test_cache_hit_without_parser(small_copy, tmp_path, monkeypatch):
    first = read_small(small_copy, tmp_path)
    monkeypatch.setattr(liberty, "parse_liberty", lambda text: (_ for _ in ()).throw(AssertionError()))
    assert read_small(small_copy, tmp_path) == first


def test_cache_invalidated_by_changed_size(small_copy, tmp_path, parser_calls):
    read_small(small_copy, tmp_path)
    small_copy.write_text(small_copy.read_text().replace("nom_voltage : 1.65;", "nom_voltage : 1.625;"))
    assert read_small(small_copy, tmp_path).nom_voltage == 1.625
    assert len(parser_calls) == 2


def test_cache_invalidated_by_changed_mtime(small_copy, tmp_path, parser_calls):
    read_small(small_copy, tmp_path)
    before = small_copy.stat()
    small_copy.write_text(small_copy.read_text().replace("nom_voltage : 1.65;", "nom_voltage : 1.70;"))
    os.utime(small_copy, ns=(before.st_atime_ns, before.st_mtime_ns + 1_000_000_000))
    assert small_copy.stat().st_size == before.st_size
    assert read_small(small_copy, tmp_path).nom_voltage == 1.70
    assert len(parser_calls) == 2


def test_cache_invalidated_by_changed_cells(small_copy, tmp_path, parser_calls):
    read_small(small_copy, tmp_path)
    header = read_small(small_copy, tmp_path, cells=("cell_flop",))
    assert list(header.cells) == ["cell_flop"]
    assert len(parser_calls) == 2


def tamper_header(data):
    del data["header"]["thresholds"]


def tamper_table(data):
    data["header"]["cells"]["cell_buf"]["timing"][0]["table"]["values"][0].pop()


def tamper_axis(data):
    data["header"]["cells"]["cell_buf"]["timing"][0]["table"]["index_1"].reverse()


def tamper_unit(data):
    data["header"]["time_unit"] = "10pz"


def tamper_key(data):
    data["key"]["size"] += 1


def tamper_receiver(data):
    del data["header"]["cells"]["cell_flop"]["pins"]["CLK"]["receiver"]


def tamper_receiver_edge(data):
    del data["header"]["cells"]["cell_flop"]["pins"]["CLK"]["receiver"]["fall"]


@pytest.mark.parametrize("tamper", [tamper_header, tamper_table, tamper_axis, tamper_unit, tamper_key,
                                    tamper_receiver, tamper_receiver_edge])
def test_tampered_cache_is_parsed_again(small_copy, tmp_path, parser_calls, tamper):
    first = read_small(small_copy, tmp_path)
    cache_file = tmp_path / "cache" / "small.json"
    data = json.loads(cache_file.read_text())
    tamper(data)
    cache_file.write_text(json.dumps(data))
    assert read_small(small_copy, tmp_path) == first
    assert len(parser_calls) == 2


def test_cache_keeps_receiver(small_copy, tmp_path, parser_calls):
    read_small(small_copy, tmp_path)
    cached = read_small(small_copy, tmp_path)
    assert len(parser_calls) == 1
    assert cached.cells["cell_flop"].pins["CLK"].receiver == CLOCK_RECEIVER


def test_cache_of_the_format_before_receivers_is_parsed_again(small_copy, tmp_path, parser_calls):
    read_small(small_copy, tmp_path)
    cache_file = tmp_path / "cache" / "small.json"
    data = json.loads(cache_file.read_text())
    data["key"]["format"] = 1
    for cell in data["header"]["cells"].values():
        for pin in cell["pins"].values():
            del pin["receiver"]
    cache_file.write_text(json.dumps(data))
    assert read_small(small_copy, tmp_path).cells["cell_flop"].pins["CLK"].receiver == CLOCK_RECEIVER
    assert len(parser_calls) == 2


@pytest.mark.parametrize("garbage", ["{not json", "", "[]", '{"key": 1}'])
def test_garbled_cache_is_parsed_again(small_copy, tmp_path, parser_calls, garbage):
    first = read_small(small_copy, tmp_path)
    (tmp_path / "cache" / "small.json").write_text(garbage)
    assert read_small(small_copy, tmp_path) == first
    assert len(parser_calls) == 2


# CELL NAMES

def test_cell_names_in_file_order(tmp_path):
    path = tmp_path / "names.lib"
    path.write_text('library (names) {\n  cell ("cell_b") {\n  }\n  cell (cell_a) {\n  }\n}\n')
    assert liberty.cell_names(path) == ("cell_b", "cell_a")


def test_cell_names_of_the_small_library():
    assert liberty.cell_names(SMALL) == SMALL_CELLS


@pytest.mark.parametrize("text, message", [
    ("library (names) {\n}\n", "no cell group"),
    ("library (names) {\n  cell (cell_a) {\n  }\n  cell (cell_a) {\n  }\n}\n", "cell cell_a appears twice"),
])
def test_cell_names_refused(tmp_path, text, message):
    path = tmp_path / "names.lib"
    path.write_text(text)
    with pytest.raises(LibertyError, match=message):
        liberty.cell_names(path)


def test_cell_names_of_a_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="absent.lib: cannot read"):
        liberty.cell_names(tmp_path / "absent.lib")
