import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# SPEF unit names, as multipliers to seconds, farads, ohms and henries
TIME_UNITS = {"NS": 1e-9, "PS": 1e-12, "US": 1e-6}
CAPACITANCE_UNITS = {"PF": 1e-12, "FF": 1e-15}
RESISTANCE_UNITS = {"OHM": 1.0, "KOHM": 1e3}
INDUCTANCE_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}

DIRECTIONS = ("I", "O", "B")


class SpefError(Exception):
    pass


@dataclass(frozen=True)
class Units:
    time: tuple[float, str] = (1.0, "NS")
    capacitance: tuple[float, str] = (1.0, "PF")
    resistance: tuple[float, str] = (1.0, "OHM")
    inductance: tuple[float, str] = (1.0, "HENRY")

    @property
    def farads(self) -> float:
        return self.capacitance[0] * CAPACITANCE_UNITS[self.capacitance[1]]

    @property
    def ohms(self) -> float:
        return self.resistance[0] * RESISTANCE_UNITS[self.resistance[1]]


@dataclass(frozen=True)
class Connection:
    name: str
    direction: str
    cell: str | None = None
    port: bool = False

    @property
    def instance(self) -> str | None:
        return None if self.port else self.name.rpartition(":")[0]

    @property
    def pin(self) -> str:
        return self.name if self.port else self.name.rpartition(":")[2]


@dataclass(frozen=True)
class Coupling:
    node: int
    other: str
    capacitance: float


@dataclass(frozen=True)
class RcTree:
    """One net as a tree of resistors rooted at its driver pin, in ohms and farads.

    Node 0 is the driver pin, and every node comes after its parent. A pin of the
    net is a node named as in SPEF, instance:pin or a port name.
    """

    net: str
    nodes: tuple[str, ...]
    parent: tuple[int, ...]
    resistance: tuple[float, ...]
    ground: tuple[float, ...]
    driver: Connection
    loads: tuple[Connection, ...]
    coupling: tuple[Coupling, ...] = ()
    design: str = ""
    ports: tuple[tuple[str, str], ...] = ()
    _index: dict = field(default=None, init=False, repr=False, compare=False)

    def __post_init__(self):
        count = len(self.nodes)
        if count == 0:
            raise SpefError(f"net {self.net}: no nodes")
        for name, values in (("parent", self.parent), ("resistance", self.resistance), ("ground", self.ground)):
            if len(values) != count:
                raise SpefError(f"net {self.net}: {len(values)} {name} entries for {count} nodes")
        if len(set(self.nodes)) != count:
            raise SpefError(f"net {self.net}: a node name appears twice")
        if self.nodes[0] != self.driver.name or self.parent[0] != -1:
            raise SpefError(f"net {self.net}: node 0 is not the driver pin {self.driver.name}")
        for node in range(1, count):
            if not 0 <= self.parent[node] < node:
                raise SpefError(f"net {self.net}: node {self.nodes[node]} comes before its parent")
        for name, values in (("resistance", self.resistance), ("ground", self.ground)):
            for node, value in enumerate(values):
                if not math.isfinite(value) or value < 0:
                    raise SpefError(f"net {self.net}: {name} at {self.nodes[node]} is {value!r}")
        for item in self.coupling:
            if not 0 <= item.node < count or not math.isfinite(item.capacitance) or item.capacitance < 0:
                raise SpefError(f"net {self.net}: bad coupling capacitor {item!r}")
        index = {name: position for position, name in enumerate(self.nodes)}
        for load in self.loads:
            if load.name not in index:
                raise SpefError(f"net {self.net}: pin {load.name} is not a node of the tree")
        object.__setattr__(self, "_index", index)

    def index(self, name: str) -> int:
        try:
            return self._index[name]
        except KeyError:
            raise SpefError(f"net {self.net}: no node {name}") from None

    @property
    def capacitance(self) -> np.ndarray:
        """Capacitance to ground at each node, with coupling capacitors grounded at full value."""
        values = np.array(self.ground, dtype=float)
        for item in self.coupling:
            values[item.node] += item.capacitance
        return values

    @property
    def total_capacitance(self) -> float:
        return float(self.capacitance.sum())

    @property
    def sinks(self) -> tuple[Connection, ...]:
        return tuple(load for load in self.loads if load.direction in ("I", "B"))


# WRITER

def _number(value: float) -> str:
    return f"{value:.9g}"


def write(tree: RcTree, units: Units = Units(), generator: str | None = None, name_map: bool = True) -> str:
    """SPEF text of one net. A generator's name goes into a first comment line."""
    for kind, (multiplier, name), table in (("T", units.time, TIME_UNITS),
                                            ("C", units.capacitance, CAPACITANCE_UNITS),
                                            ("R", units.resistance, RESISTANCE_UNITS),
                                            ("L", units.inductance, INDUCTANCE_UNITS)):
        if name not in table or not multiplier > 0:
            raise SpefError(f"*{kind}_UNIT {multiplier} {name} is not a unit we write")

    names = {}
    if name_map:
        instances = sorted({connection.instance for connection in (tree.driver, *tree.loads)
                            if not connection.port})
        for number, name in enumerate([tree.net, *instances], 1):
            names[name] = f"*{number}"

    def node(name: str) -> str:
        head, colon, tail = name.rpartition(":")
        if colon and head in names:
            return f"{names[head]}:{tail}"
        return name

    def internal(name: str) -> str:
        head, colon, tail = name.rpartition(":")
        if colon and head == tree.net and tree.net in names:
            return f"{names[tree.net]}:{tail}"
        return node(name)

    farads = units.farads
    ohms = units.ohms
    lines = []
    if generator:
        lines.append(f"// Generated by {generator}. Do not edit.")
    lines += [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{tree.design}"',
        '*DATE ""',
        '*VENDOR ""',
        f'*PROGRAM "{generator or "polar.spef"}"',
        '*VERSION ""',
        '*DESIGN_FLOW ""',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        f"*T_UNIT {_number(units.time[0])} {units.time[1]}",
        f"*C_UNIT {_number(units.capacitance[0])} {units.capacitance[1]}",
        f"*R_UNIT {_number(units.resistance[0])} {units.resistance[1]}",
        f"*L_UNIT {_number(units.inductance[0])} {units.inductance[1]}",
        "",
    ]
    if names:
        lines.append("*NAME_MAP")
        lines += [f"{short} {name}" for name, short in names.items()]
        lines.append("")
    if tree.ports:
        lines.append("*PORTS")
        lines += [f"{name} {direction}" for name, direction in tree.ports]
        lines.append("")

    lines.append(f"*D_NET {names.get(tree.net, tree.net)} {_number(tree.total_capacitance / farads)}")
    lines.append("*CONN")
    for connection in (tree.driver, *tree.loads):
        kind = "*P" if connection.port else "*I"
        line = f"{kind} {node(connection.name)} {connection.direction}"
        if connection.cell:
            line += f" *D {connection.cell}"
        lines.append(line)

    lines.append("*CAP")
    number = 0
    for position, value in enumerate(tree.ground):
        if value > 0:
            number += 1
            lines.append(f"{number} {internal(tree.nodes[position])} {_number(value / farads)}")
    for item in tree.coupling:
        number += 1
        lines.append(f"{number} {internal(tree.nodes[item.node])} {node(item.other)} "
                     f"{_number(item.capacitance / farads)}")

    lines.append("*RES")
    for position in range(1, len(tree.nodes)):
        parent = tree.parent[position]
        lines.append(f"{position} {internal(tree.nodes[parent])} {internal(tree.nodes[position])} "
                     f"{_number(tree.resistance[position] / ohms)}")
    lines.append("*END")
    lines.append("")
    return "\n".join(lines)


def write_file(tree: RcTree, path: Path, units: Units = Units(), generator: str | None = None) -> None:
    Path(path).write_text(write(tree, units, generator))
