import dataclasses
import json
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

from ..run import kit
from ..run.corners import Corner
from ..run.kit import CELLS
from .table import Table, TableError, check_axis


class LibertyError(Exception):
    pass


THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

TABLE_KINDS = (
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
)

DIRECTIONS = ("input", "output", "inout", "internal")

WAVEFORM_VARIABLES = ("input_net_transition", "normalized_voltage")

RECEIVER_EDGES = ("rise", "fall")

# Raising this makes every cache file written before it stale. Format 2 added the
# receiver capacitances of pins.
CACHE_FORMAT = 2


# UNITS

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
BASE_UNITS = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "pulling_resistance_unit": "ohm",
    "leakage_power_unit": "W",
}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}


def unit_scale(text: str, attribute: str, path: str) -> float:
    match = re.fullmatch(r"(\d+(?:\.\d*)?)([a-zA-Z]*?)" + re.escape(BASE_UNITS[attribute]), text)
    if not match or match.group(2) not in PREFIXES or float(match.group(1)) <= 0:
        raise LibertyError(f"{path}: {attribute} {text!r} is not a known unit")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def capacitance_unit_scale(unit: tuple[float, str], path: str) -> float:
    value, name = unit
    if name not in CAPACITANCE_UNITS or not value > 0:
        raise LibertyError(f"{path}: capacitive_load_unit {unit!r} is not a known unit")
    return value * CAPACITANCE_UNITS[name]


@dataclass
class TableTemplate:
    name: str
    variable_1: str
    variable_2: str | None
    index_1: list[float] | None
    index_2: list[float] | None


@dataclass
class DriverWaveform:
    template: str
    variable_1: str
    variable_2: str
    name: str
    table: Table

    def times(self, transition: float) -> tuple[np.ndarray, np.ndarray]:
        voltages = self.table.index_2
        try:
            times = [self.table.lookup(transition, voltage) for voltage in voltages]
        except TableError as error:
            raise LibertyError(f"normalized_driver_waveform {self.template}: {error}") from None
        return np.array(voltages), np.array(times)


@dataclass
class PinReference:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    receiver: dict[str, tuple[float, float]] | None = None


@dataclass
class TimingReference:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    kind: str
    table: Table
    template: str | None = None


@dataclass
class CellReference:
    name: str
    area: float
    pins: dict[str, PinReference] = field(default_factory=dict)
    timing: list[TimingReference] = field(default_factory=list)


@dataclass
class LibraryHeader:
    path: str
    name: str
    delay_model: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    thresholds: dict[str, float]
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    default_operating_conditions: str
    operating_conditions: dict[str, dict]
    voltage_map: dict[str, float]
    driver_waveform: DriverWaveform
    cells: dict[str, CellReference]
    templates: dict[str, TableTemplate] = field(default_factory=dict)

    @property
    def time_scale(self) -> float:
        return unit_scale(self.time_unit, "time_unit", self.path)

    @property
    def voltage_scale(self) -> float:
        return unit_scale(self.voltage_unit, "voltage_unit", self.path)

    @property
    def current_scale(self) -> float:
        return unit_scale(self.current_unit, "current_unit", self.path)

    @property
    def resistance_scale(self) -> float:
        return unit_scale(self.pulling_resistance_unit, "pulling_resistance_unit", self.path)

    @property
    def leakage_power_scale(self) -> float:
        return unit_scale(self.leakage_power_unit, "leakage_power_unit", self.path)

    @property
    def capacitance_scale(self) -> float:
        return capacitance_unit_scale(self.capacitive_load_unit, self.path)

    def check_units(self):
        for scale in ("time_scale", "voltage_scale", "current_scale", "resistance_scale",
                      "leakage_power_scale", "capacitance_scale"):
            getattr(self, scale)


# ATTRIBUTE ACCESS

class _Reader:
    def __init__(self, path: Path):
        self.path = path

    def fail(self, where: str, message: str):
        raise LibertyError(f"{self.path}: {where}{message}")

    def raw(self, group: Group, name: str, where: str = "", required: bool = True):
        values = group.get_attributes(name)
        if len(values) > 1:
            self.fail(where, f"attribute {name} appears {len(values)} times")
        if not values:
            if required:
                self.fail(where, f"missing attribute {name}")
            return None
        return values[0]

    def text(self, group: Group, name: str, where: str = "", required: bool = True) -> str | None:
        value = self.raw(group, name, where, required)
        if value is None:
            return None
        if isinstance(value, WithUnit):
            return f"{value.value:g}{value.unit}"
        if isinstance(value, EscapedString):
            value = value.value
        if not isinstance(value, str) or not value:
            self.fail(where, f"attribute {name} is not a name: {value!r}")
        return value

    def number(self, group: Group, name: str, where: str = "", required: bool = True) -> float | None:
        value = self.raw(group, name, where, required)
        if value is None:
            return None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(where, f"attribute {name} is not a number: {value!r}")
        return float(value)

    def numbers(self, group: Group, name: str, where: str = "", required: bool = True):
        value = self.raw(group, name, where, required)
        if value is None:
            return None
        rows = []
        for item in value if isinstance(value, list) else [value]:
            text = item.value if isinstance(item, EscapedString) else str(item)
            try:
                rows.append([float(token) for token in text.replace("\\\n", "").split(",")])
            except ValueError:
                self.fail(where, f"attribute {name} has a value that is not a number: {text!r}")
        return rows

    def axis(self, group: Group, name: str, where: str = "", required: bool = True):
        rows = self.numbers(group, name, where, required)
        if rows is None:
            return None
        if len(rows) != 1:
            self.fail(where, f"attribute {name} has {len(rows)} strings, expected 1")
        try:
            return check_axis(rows[0], name)
        except TableError as error:
            self.fail(where, str(error))

    def table(self, group: Group, where: str, template: TableTemplate) -> Table:
        axes = 1 if template.variable_2 is None else 2
        index_1 = self.axis(group, "index_1", where)
        index_2 = self.axis(group, "index_2", where, required=axes == 2)
        if axes == 1 and index_2 is not None:
            self.fail(where, f"index_2 given but template {template.name} has one variable")
        values = self.numbers(group, "values", where)
        try:
            return Table(index_1, index_2, values)
        except TableError as error:
            self.fail(where, str(error))

    def group(self, parent: Group, kind: str, where: str = "", argument: str | None = None) -> Group:
        groups = parent.get_groups(kind, argument)
        label = kind if argument is None else f"{kind} {argument}"
        if not groups:
            self.fail(where, f"missing group {label}")
        if len(groups) > 1:
            self.fail(where, f"group {label} appears {len(groups)} times")
        return groups[0]


def _name(group: Group, reader: _Reader, where: str) -> str:
    if len(group.args) != 1:
        reader.fail(where, f"group {group.group_name} has arguments {group.args}, expected one name")
    argument = group.args[0]
    return argument.value if isinstance(argument, EscapedString) else str(argument)


# LIBRARY PARTS

def _templates(library: Group, reader: _Reader) -> dict[str, TableTemplate]:
    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = _name(group, reader, "")
        where = f"lu_table_template {name}: "
        if name in templates:
            reader.fail("", f"lu_table_template {name} appears twice")
        if reader.raw(group, "variable_3", where, required=False) is not None:
            reader.fail(where, "three-variable templates are not supported")
        templates[name] = TableTemplate(
            name=name,
            variable_1=reader.text(group, "variable_1", where),
            variable_2=reader.text(group, "variable_2", where, required=False),
            index_1=reader.axis(group, "index_1", where, required=False),
            index_2=reader.axis(group, "index_2", where, required=False),
        )
    return templates


def _thresholds(library: Group, reader: _Reader) -> dict[str, float]:
    thresholds = {name: reader.number(library, name) for name in THRESHOLDS}
    for name, value in thresholds.items():
        if not 0 < value < 100:
            reader.fail("", f"{name} {value} is not between 0 and 100")
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if not lower < upper:
            reader.fail("", f"slew_lower_threshold_pct_{edge} {lower} is not below "
                            f"slew_upper_threshold_pct_{edge} {upper}")
    return thresholds


def _operating_conditions(library: Group, reader: _Reader) -> dict[str, dict]:
    conditions = {}
    for group in library.get_groups("operating_conditions"):
        name = _name(group, reader, "")
        where = f"operating_conditions {name}: "
        if name in conditions:
            reader.fail("", f"operating_conditions {name} appears twice")
        conditions[name] = {
            "voltage": reader.number(group, "voltage", where),
            "process": reader.number(group, "process", where),
            "temperature": reader.number(group, "temperature", where),
            "tree_type": reader.text(group, "tree_type", where, required=False),
        }
    if not conditions:
        reader.fail("", "missing group operating_conditions")
    return conditions


def _voltage_map(library: Group, reader: _Reader) -> dict[str, float]:
    supplies = {}
    for value in library.get_attributes("voltage_map"):
        if (not isinstance(value, list) or len(value) != 2 or isinstance(value[1], bool)
                or not isinstance(value[1], (int, float)) or not math.isfinite(value[1])):
            reader.fail("", f"attribute voltage_map is garbled: {value!r}")

        # The parser reads a bare true or false as a word, so we refuse those by spelling
        quoted = isinstance(value[0], EscapedString)
        name = value[0].value if quoted else value[0]
        if not isinstance(name, str) or not name or (not quoted and name.lower() in ("true", "false")):
            reader.fail("", f"attribute voltage_map has a supply that is not a name: {value!r}")
        if name in supplies:
            reader.fail("", f"voltage_map {name} appears twice")
        supplies[name] = float(value[1])
    return supplies


def _driver_waveform(library: Group, templates: dict[str, TableTemplate], reader: _Reader) -> DriverWaveform:
    group = reader.group(library, "normalized_driver_waveform")
    name = _name(group, reader, "normalized_driver_waveform: ")
    where = f"normalized_driver_waveform {name}: "
    if name not in templates:
        reader.fail(where, f"no lu_table_template {name}")
    template = templates[name]
    if (template.variable_1, template.variable_2) != WAVEFORM_VARIABLES:
        reader.fail(where, f"template variables {template.variable_1}, {template.variable_2} "
                           f"are not {', '.join(WAVEFORM_VARIABLES)}")
    return DriverWaveform(
        template=name,
        variable_1=template.variable_1,
        variable_2=template.variable_2,
        name=reader.text(group, "driver_waveform_name", where),
        table=reader.table(group, where, template),
    )


def _receiver(group: Group, reader: _Reader, where: str) -> dict[str, tuple[float, float]] | None:
    """Pin receiver capacitances, edge -> (C1, C2) in library units, from scalar or one-value tables."""
    if not group.get_groups("receiver_capacitance"):
        return None
    receiver = reader.group(group, "receiver_capacitance", where)
    where = f"{where}receiver_capacitance: "
    halves = {}
    for half in (1, 2):
        for edge in RECEIVER_EDGES:
            kind = f"receiver_capacitance{half}_{edge}"
            table = reader.group(receiver, kind, where)
            for axis in ("index_1", "index_2"):
                points = reader.axis(table, axis, f"{where}{kind}: ", required=False)
                if points is not None and len(points) != 1:
                    reader.fail(f"{where}{kind}: ", f"{axis} has {len(points)} points, expected 1")
            rows = reader.numbers(table, "values", f"{where}{kind}: ")
            if len(rows) != 1 or len(rows[0]) != 1:
                reader.fail(f"{where}{kind}: ", f"values {rows} are not one number")
            value = rows[0][0]
            if not math.isfinite(value) or value <= 0:
                reader.fail(f"{where}{kind}: ", f"value {value} is not a positive number")
            halves[(half, edge)] = value
    return {edge: (halves[(1, edge)], halves[(2, edge)]) for edge in RECEIVER_EDGES}


def _pin(group: Group, name: str, reader: _Reader, where: str) -> PinReference:
    direction = reader.text(group, "direction", where)
    if direction not in DIRECTIONS:
        reader.fail(where, f"direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
    return PinReference(
        name=name,
        direction=direction,
        capacitance=reader.number(group, "capacitance", where, required=False),
        rise_capacitance=reader.number(group, "rise_capacitance", where, required=False),
        fall_capacitance=reader.number(group, "fall_capacitance", where, required=False),
        receiver=_receiver(group, reader, where),
    )


def _timing(group: Group, pin: str, templates: dict[str, TableTemplate], reader: _Reader,
            where: str) -> list[TimingReference]:
    related_pin = reader.text(group, "related_pin", where)
    timing_type = reader.text(group, "timing_type", where)
    timing_sense = reader.text(group, "timing_sense", where, required=False)
    where = f"{where}timing {related_pin} {timing_type}: "

    references = []
    for kind in TABLE_KINDS:
        tables = group.get_groups(kind)
        if len(tables) > 1:
            reader.fail(where, f"group {kind} appears {len(tables)} times")
        for table in tables:
            template = _name(table, reader, f"{where}{kind}: ")
            if template not in templates:
                reader.fail(f"{where}{kind}: ", f"no lu_table_template {template}")
            references.append(TimingReference(
                pin=pin,
                related_pin=related_pin,
                timing_type=timing_type,
                timing_sense=timing_sense,
                kind=kind,
                table=reader.table(table, f"{where}{kind}: ", templates[template]),
                template=template,
            ))
    return references


def _cell(library: Group, name: str, templates: dict[str, TableTemplate], reader: _Reader) -> CellReference:
    groups = [group for group in library.get_groups("cell") if _name(group, reader, "") == name]
    if not groups:
        reader.fail("", f"missing cell {name}")
    if len(groups) > 1:
        reader.fail("", f"cell {name} appears {len(groups)} times")
    group = groups[0]
    where = f"cell {name}: "
    cell = CellReference(name=name, area=reader.number(group, "area", where))

    for pin_group in group.get_groups("pin"):
        for argument in pin_group.args:
            pin = argument.value if isinstance(argument, EscapedString) else str(argument)
            pin_where = f"{where}pin {pin}: "
            if pin in cell.pins:
                reader.fail(where, f"pin {pin} appears twice")
            cell.pins[pin] = _pin(pin_group, pin, reader, pin_where)
            for timing in pin_group.get_groups("timing"):
                cell.timing.extend(_timing(timing, pin, templates, reader, pin_where))
    if not cell.pins:
        reader.fail(where, "no pin groups")
    return cell


def _header(library: Group, path: Path, cells) -> LibraryHeader:
    reader = _Reader(path)
    if library.group_name != "library":
        reader.fail("", f"top group is {library.group_name}, not library")
    name = _name(library, reader, "library: ")

    load_unit = reader.raw(library, "capacitive_load_unit")
    if (not isinstance(load_unit, list) or len(load_unit) != 2 or isinstance(load_unit[0], bool)
            or not isinstance(load_unit[0], (int, float)) or not math.isfinite(load_unit[0])):
        reader.fail("", f"attribute capacitive_load_unit is garbled: {load_unit!r}")
    unit = load_unit[1].value if isinstance(load_unit[1], EscapedString) else str(load_unit[1])

    derate = reader.number(library, "slew_derate_from_library")
    if not 0 < derate <= 1:
        reader.fail("", f"slew_derate_from_library {derate} is not in (0, 1]")

    conditions = _operating_conditions(library, reader)
    default = reader.text(library, "default_operating_conditions")
    if default not in conditions:
        reader.fail("", f"default_operating_conditions {default} names no operating_conditions group")

    templates = _templates(library, reader)
    header = LibraryHeader(
        path=str(path),
        name=name,
        delay_model=reader.text(library, "delay_model"),
        time_unit=reader.text(library, "time_unit"),
        voltage_unit=reader.text(library, "voltage_unit"),
        current_unit=reader.text(library, "current_unit"),
        leakage_power_unit=reader.text(library, "leakage_power_unit"),
        pulling_resistance_unit=reader.text(library, "pulling_resistance_unit"),
        capacitive_load_unit=(float(load_unit[0]), unit),
        thresholds=_thresholds(library, reader),
        slew_derate_from_library=derate,
        nom_process=reader.number(library, "nom_process"),
        nom_temperature=reader.number(library, "nom_temperature"),
        nom_voltage=reader.number(library, "nom_voltage"),
        default_operating_conditions=default,
        operating_conditions=conditions,
        voltage_map=_voltage_map(library, reader),
        driver_waveform=_driver_waveform(library, templates, reader),
        cells={cell: _cell(library, cell, templates, reader) for cell in cells},
        templates=templates,
    )
    header.check_units()
    return header


# CACHE

def _from_json(data: dict) -> LibraryHeader:
    def timing(item):
        return TimingReference(**{**item, "table": Table(**item["table"])})

    def pin(item):
        receiver = item["receiver"]
        if receiver is not None:
            if set(receiver) != set(RECEIVER_EDGES) or any(len(pair) != 2 for pair in receiver.values()):
                raise LibertyError(f"cached receiver capacitances are garbled: {receiver!r}")
            receiver = {edge: tuple(pair) for edge, pair in receiver.items()}
        return PinReference(**{**item, "receiver": receiver})

    def cell(item):
        return CellReference(
            name=item["name"],
            area=item["area"],
            pins={name: pin(entry) for name, entry in item["pins"].items()},
            timing=[timing(entry) for entry in item["timing"]],
        )

    waveform = data["driver_waveform"]
    header = LibraryHeader(**{
        **data,
        "capacitive_load_unit": tuple(data["capacitive_load_unit"]),
        "driver_waveform": DriverWaveform(**{**waveform, "table": Table(**waveform["table"])}),
        "cells": {name: cell(item) for name, item in data["cells"].items()},
        "templates": {name: TableTemplate(**item) for name, item in data["templates"].items()},
    })
    header.check_units()
    return header


def _cache_key(path: Path, cells) -> dict:
    status = path.stat()
    return {"format": CACHE_FORMAT, "source": str(path), "size": status.st_size,
            "mtime_ns": status.st_mtime_ns, "cells": list(cells)}


def _load_cache(cache_file: Path, key: dict) -> LibraryHeader | None:
    # A cache that does not load cleanly is parsed afresh, never trusted in part.
    try:
        data = json.loads(cache_file.read_text())
        if data["key"] != key:
            return None
        return _from_json(data["header"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError, LibertyError, TableError):
        return None


def _write_cache(cache_file: Path, key: dict, header: LibraryHeader):
    cache_file.parent.mkdir(parents=True, exist_ok=True)
    partial = cache_file.with_name(f"{cache_file.name}.{os.getpid()}.partial")
    partial.write_text(json.dumps({"key": key, "header": dataclasses.asdict(header)}))
    os.replace(partial, cache_file)


# PIN CAPACITANCE

def input_capacitances(header: LibraryHeader, cell: str) -> dict[str, dict[str, float]]:
    """rise_capacitance and fall_capacitance of each input pin, in farads."""
    reference = header.cells.get(cell)
    if reference is None:
        raise LibertyError(f"{header.path}: no cell {cell}")
    scale = header.capacitance_scale
    figures = {}
    for name, pin in reference.pins.items():
        if pin.direction not in ("input", "inout"):
            continue
        if pin.rise_capacitance is None or pin.fall_capacitance is None:
            raise LibertyError(f"{header.path}: {cell} pin {name} has no rise_capacitance or fall_capacitance")
        figures[name] = {"rise": pin.rise_capacitance * scale, "fall": pin.fall_capacitance * scale}
    return figures


def receiver_capacitances(header: LibraryHeader, cell: str) -> dict[str, dict[str, tuple[float, float]]]:
    """Receiver capacitances (C1, C2) by edge of each input pin that carries them, in farads."""
    reference = header.cells.get(cell)
    if reference is None:
        raise LibertyError(f"{header.path}: no cell {cell}")
    scale = header.capacitance_scale
    return {name: {edge: (pair[0] * scale, pair[1] * scale) for edge, pair in pin.receiver.items()}
            for name, pin in reference.pins.items()
            if pin.direction in ("input", "inout") and pin.receiver is not None}


# ENTRY POINTS

_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', re.M)


def cell_names(path) -> tuple[str, ...]:
    """The cells of a Liberty file in file order, found without parsing the whole library."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file") from None
    names = _CELL.findall(text)
    if not names:
        raise LibertyError(f"{path}: no cell group")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LibertyError(f"{path}: cell {repeated[0]} appears twice")
    return tuple(names)


def read_header(path, cells=CELLS, cache_dir=Path("build/liberty")) -> LibraryHeader:
    path = Path(path).resolve()
    cells = tuple(cells)
    try:
        key = _cache_key(path, cells)
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror}") from None

    cache_file = Path(cache_dir) / f"{path.stem}.json"
    header = _load_cache(cache_file, key)
    if header is not None:
        return header

    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: not a readable Liberty file: {error}") from None
    header = _header(library, path, cells)
    _write_cache(cache_file, key, header)
    return header


def load(kit_name: str, corner: Corner, cells=CELLS, cache_dir=Path("build/liberty")) -> LibraryHeader:
    path = kit.liberty_path(kit_name, corner.liberty_corner)
    return read_header(path, cells, cache_dir)
