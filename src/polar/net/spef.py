import heapq
import math
import re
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

_PLAIN = re.compile(r"[A-Za-z0-9_]")
_UNWRITABLE = re.compile(r'[\s"]')


def _escape_characters(name: str) -> str:
    if not name or _UNWRITABLE.search(name):
        raise SpefError(f"name {name!r} can't be written in SPEF")
    characters = []
    for position, character in enumerate(name):
        divider = character == "/" and not (position and name[position - 1] == "/")
        characters.append(character if _PLAIN.fullmatch(character) or divider else "\\" + character)
    return "".join(characters)


def escape(name: str) -> str:
    """A name as SPEF writes it, every character but a letter, a digit, _ and the divider / escaped.

    A second / in a row is escaped too, since // starts a comment, and a name that would read
    as a number has its first character escaped.
    """
    written = _escape_characters(name)
    return "\\" + written if _NUMBER.fullmatch(name) else written


def _escape_node(name: str) -> str:
    head, colon, tail = name.rpartition(":")
    return f"{_escape_characters(head)}:{_escape_characters(tail)}" if colon else escape(name)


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

    if '"' in tree.design or "\n" in tree.design:
        raise SpefError(f"design name {tree.design!r} can't be written inside quotes")

    names = {}
    if name_map:
        instances = sorted({connection.instance for connection in (tree.driver, *tree.loads)
                            if not connection.port})
        for number, name in enumerate([tree.net, *instances], 1):
            names[name] = f"*{number}"

    def node(name: str) -> str:
        head, colon, tail = name.rpartition(":")
        if colon and head in names:
            return f"{names[head]}:{_escape_characters(tail)}"
        return _escape_node(name)

    def internal(name: str) -> str:
        head, colon, tail = name.rpartition(":")
        if colon and head == tree.net and tree.net in names:
            return f"{names[tree.net]}:{_escape_characters(tail)}"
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
        lines += [f"{short} {escape(name)}" for name, short in names.items()]
        lines.append("")
    if tree.ports:
        lines.append("*PORTS")
        lines += [f"{escape(name)} {direction}" for name, direction in tree.ports]
        lines.append("")

    lines.append(f"*D_NET {names.get(tree.net, escape(tree.net))} {_number(tree.total_capacitance / farads)}")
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


# READER

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_TOKEN = re.compile(r'"[^"]*"|[^\s"]+|"')
_KEYWORD = re.compile(r"\*[A-Z][A-Z_]*")
_INDEX = re.compile(r"\*(\d+)(?::(\S+))?")

_HEADER_STRINGS = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION")
_HEADER_CHARACTERS = {"*DIVIDER": "./:|", "*DELIMITER": ":"}
_UNITS = {"*T_UNIT": TIME_UNITS, "*C_UNIT": CAPACITANCE_UNITS, "*R_UNIT": RESISTANCE_UNITS,
          "*L_UNIT": INDUCTANCE_UNITS}
_HEADER = (*_HEADER_STRINGS, "*DESIGN_FLOW", *_HEADER_CHARACTERS, "*BUS_DELIMITER", *_UNITS)
_STAGES = {"*NAME_MAP": 1, "*PORTS": 2, "*D_NET": 3}
_SECTIONS = ("*CONN", "*CAP", "*RES", "*INDUC")


def _delimited(token: str) -> bool:
    """Whether a name holds an unescaped pin delimiter, so that an escaped colon is never taken for one."""
    position = 0
    while position < len(token):
        if token[position] == "\\":
            position += 2
            continue
        if token[position] == ":" and position:
            return True
        position += 1
    return False


class _Net:
    def __init__(self, name: str, line: tuple[int, str]):
        self.name = name
        self.line = line
        self.conn_line = None
        self.ended = False
        self.drivers = []
        self.loads = []
        self.pins = {}
        self.ground = {}
        self.coupling = []
        self.resistors = []
        self.first = {}
        self.joined = {}
        self.problem = None
        self.ids = {section: set() for section in ("*CAP", "*RES", "*INDUC")}


class _Reader:
    def __init__(self, source: str, many: bool = False):
        self.source = source
        self.many = many
        self.line = (0, "")
        self.stage = 0
        self.section = None
        self.header = {}
        self.units = {}
        self.bus = "[]"
        self.names = {}
        self.ports = []
        self.nets = {}
        self.net = None

    def fail(self, message: str, line: tuple[int, str] | None = None):
        number, text = line or self.line
        raise SpefError(f"{self.source} line {number}: {message}" + (f": {text}" if text else ""))

    # TOKENS AND VALUES

    def value(self, token: str, what: str) -> float:
        parts = token.split(":")
        if len(parts) == 3 and all(_NUMBER.fullmatch(part) for part in parts):
            self.fail(f"{what} {token} is a triplet; we read single values only")
        if not _NUMBER.fullmatch(token) or not math.isfinite(float(token)):
            self.fail(f"{what} {token} is not a number")
        if float(token) < 0:
            self.fail(f"{what} {token} is negative")
        return float(token)

    def name(self, token: str) -> str:
        match = _INDEX.fullmatch(token)
        if match:
            number = int(match.group(1))
            if number not in self.names:
                self.fail(f"*{number} is not in the *NAME_MAP")
            return self.names[number] + (f":{self.unescape(match.group(2), token)}" if match.group(2) else "")
        if token.startswith("*") or '"' in token or _NUMBER.fullmatch(token):
            self.fail(f"{token} is not a name")
        return self.unescape(token)

    def unescape(self, token: str, shown: str | None = None) -> str:
        """The name with each escaped character taken as itself and the bus brackets as [ and ]."""
        characters = []
        position = 0
        while position < len(token):
            character = token[position]
            if character == "\\":
                if position + 1 == len(token):
                    self.fail(f"{self.where()}: name {shown or token} ends in a backslash that escapes nothing")
                characters.append(token[position + 1])
                position += 2
                continue
            if character in self.bus:
                character = "[]"[self.bus.index(character)]
            characters.append(character)
            position += 1
        return "".join(characters)

    def where(self) -> str:
        if self.section in ("*NAME_MAP", "*PORTS"):
            return self.section
        if self.net is not None and not self.net.ended and self.section != "*D_NET":
            return f"net {self.net.name}"
        return "*D_NET"

    def attributes(self, tokens: list[str]) -> str | None:
        cell = None
        seen = set()
        position = 0
        while position < len(tokens):
            key = tokens[position]
            end = position + 1
            while end < len(tokens) and not _KEYWORD.fullmatch(tokens[end]):
                end += 1
            values = tokens[position + 1:end]
            if key in seen:
                self.fail(f"a second {key}")
            seen.add(key)
            if key == "*C" and len(values) == 2:
                for value in values:
                    if not _NUMBER.fullmatch(value):
                        self.fail(f"coordinate {value} is not a number")
            elif key == "*L" and len(values) == 1:
                self.value(values[0], "pin capacitance")
            elif key == "*S" and len(values) in (2, 4):
                for value in values:
                    self.value(value, "slew")
            elif key == "*D" and len(values) == 1:
                cell = self.name(values[0])
            else:
                self.fail(f"garbled attribute {' '.join(tokens[position:end])}")
            position = end
        return cell

    # LINES

    def feed(self, tokens: list[str]) -> None:
        word, rest = tokens[0], tokens[1:]
        if self.stage == 4 and not (self.many and word == "*D_NET"):
            if word == "*D_NET":
                self.fail("a second *D_NET; we read one net per file")
            self.fail("text after *END")
        if self.section == "*CONN" and word in ("*P", "*I"):
            self.connection(word, rest)
        elif self.section == "*CONN" and word == "*N":
            self.coordinates(rest)
        elif word in _HEADER:
            self.header_line(word, rest)
        elif word in _STAGES:
            self.enter(word, rest)
        elif word in _SECTIONS:
            self.open_section(word, rest)
        elif word == "*END":
            if self.stage != 3 or rest:
                self.fail("*END out of place")
            self.stage = 4
            self.net.ended = True
        elif _KEYWORD.fullmatch(word):
            self.fail(f"unknown keyword {word}")
        elif self.section == "*NAME_MAP" and _INDEX.fullmatch(word) and ":" not in word and len(rest) == 1:
            number = int(word[1:])
            if number in self.names:
                self.fail(f"a second {word} in the *NAME_MAP")
            self.names[number] = self.name(rest[0])
        elif self.section == "*PORTS" and len(rest) >= 1:
            name = self.name(word)
            self.direction(rest[0])
            self.attributes(rest[1:])
            self.ports.append((name, rest[0]))
        elif self.section in ("*CAP", "*RES", "*INDUC") and word.isdigit():
            self.element(int(word), rest)
        else:
            self.fail("garbled line")

    def header_line(self, word: str, rest: list[str]) -> None:
        if self.stage > 0:
            self.fail(f"{word} after the header")
        if word in self.header:
            self.fail(f"a second {word}")
        quoted = all(len(token) >= 2 and token[0] == token[-1] == '"' for token in rest)
        if word in _HEADER_STRINGS:
            if len(rest) != 1 or not quoted:
                self.fail(f"{word} takes one quoted string")
        elif word == "*DESIGN_FLOW":
            if not rest or not quoted:
                self.fail(f"{word} takes quoted strings")
        elif word in _HEADER_CHARACTERS:
            if len(rest) != 1 or len(rest[0]) != 1 or rest[0] not in "./:|":
                self.fail(f"{word} takes one of . / : |")
            if rest[0] not in _HEADER_CHARACTERS[word]:
                self.fail(f"{word} {rest[0]}: we read the pin delimiter : only")
        elif word == "*BUS_DELIMITER":
            joined = "".join(rest)
            if len(rest) > 2 or not 1 <= len(joined) <= 2 or joined[0] not in "[{(<:." \
                    or (len(joined) == 2 and joined[1] not in "]})>"):
                self.fail(f"{word} takes an opening and a closing bracket")

            # A one-character delimiter has no closing bracket, so its names are left as written
            self.bus = joined if len(joined) == 2 else "[]"
        else:
            if len(rest) != 2:
                self.fail(f"{word} takes a multiplier and a unit name")
            multiplier = self.value(rest[0], "unit multiplier")
            if multiplier == 0:
                self.fail("unit multiplier is zero")
            table = _UNITS[word]
            if rest[1] not in table:
                self.fail(f"unknown unit {rest[1]} on {word}; we read {', '.join(table)}")
            self.units[word] = multiplier * table[rest[1]]
        self.header[word] = rest

    def enter(self, word: str, rest: list[str]) -> None:
        stage = _STAGES[word]
        if word == "*D_NET" and self.stage >= 3:
            if not self.many:
                self.fail("a second *D_NET; we read one net per file")
            if self.stage == 3:
                self.fail(f"*D_NET {self.net.name} has no *END", self.net.line)
        elif self.stage == stage:
            self.fail(f"a second {word}")
        elif self.stage > stage:
            self.fail(f"{word} out of order")
        self.stage = stage
        self.section = word
        if word != "*D_NET":
            if rest:
                self.fail("garbled line")
            return
        for unit in ("*T_UNIT", "*C_UNIT", "*R_UNIT"):
            if unit not in self.units:
                self.fail(f"no {unit} before *D_NET")
        if len(rest) != 2:
            self.fail("*D_NET takes a net name and a total capacitance")
        name = self.name(rest[0])
        self.value(rest[1], "total capacitance")
        if name in self.nets:
            self.fail(f"a second *D_NET of net {name}")
        self.net = _Net(name, self.line)
        self.nets[name] = self.net

    def open_section(self, word: str, rest: list[str]) -> None:
        if self.stage != 3:
            self.fail(f"{word} outside a *D_NET")
        if rest:
            self.fail("garbled line")
        if self.section == word:
            self.fail(f"a second {word}")
        if self.section in _SECTIONS and _SECTIONS.index(self.section) > _SECTIONS.index(word):
            self.fail(f"{word} after {self.section}")
        self.section = word
        if word == "*CONN":
            self.net.conn_line = self.line

    def direction(self, token: str) -> None:
        if token not in DIRECTIONS:
            self.fail(f"direction {token} is not one of {', '.join(DIRECTIONS)}")

    def connection(self, word: str, rest: list[str]) -> None:
        if len(rest) < 2:
            self.fail("garbled line")
        name = self.name(rest[0])
        port = word == "*P"
        if not port and not (name.rpartition(":")[0] and _delimited(rest[0])):
            self.fail(f"instance pin {name} has no instance")
        self.direction(rest[1])
        connection = Connection(name, rest[1], self.attributes(rest[2:]), port)
        net = self.net
        if name in net.pins:
            self.fail(f"pin {name} appears twice in *CONN")
        net.pins[name] = self.line
        if connection.direction == ("I" if port else "O"):
            net.drivers.append((connection, self.line))
        else:
            net.loads.append(connection)

    def coordinates(self, rest: list[str]) -> None:
        if len(rest) != 4 or rest[1] != "*C":
            self.fail("garbled line")
        name = self.name(rest[0])
        if name.rpartition(":")[0] != self.net.name:
            self.fail(f"*N {name} is not an internal node of net {self.net.name}")
        self.attributes(rest[1:])

    def ours(self, name: str) -> bool:
        return name in self.net.pins or name.rpartition(":")[0] == self.net.name

    def node(self, token: str) -> str:
        name = self.name(token)
        if not self.ours(name):
            self.fail(f"pin {name} is not in *CONN of net {self.net.name}")
        self.net.first.setdefault(name, self.line)
        return name

    def element(self, number: int, rest: list[str]) -> None:
        net = self.net
        ids = net.ids[self.section]
        if number in ids:
            self.fail(f"a second {self.section} element {number}")
        ids.add(number)
        if self.section == "*CAP" and len(rest) == 2:
            farads = self.value(rest[1], "capacitance") * self.units["*C_UNIT"]
            name = self.node(rest[0])
            net.ground[name] = net.ground.get(name, 0.0) + farads
        elif self.section == "*CAP" and len(rest) == 3:
            farads = self.value(rest[2], "capacitance") * self.units["*C_UNIT"]
            ends = [self.name(token) for token in rest[:2]]
            ours = [self.ours(end) for end in ends]
            if all(ours):
                self.fail(f"both ends of a coupling capacitor are on net {net.name}")
            if not any(ours):
                self.fail(f"neither end of a coupling capacitor is on net {net.name}")
            name, other = ends if ours[0] else ends[::-1]
            net.first.setdefault(name, self.line)
            net.coupling.append((name, other, farads))
        elif self.section == "*RES" and len(rest) == 3:
            ohms = self.value(rest[2], "resistance") * self.units["*R_UNIT"]
            ends = [self.node(token) for token in rest[:2]]
            self.join(*ends)
            net.resistors.append((ends[0], ends[1], ohms))
        elif self.section == "*INDUC" and len(rest) == 3:
            for token in rest[:2]:
                self.name(token)
            self.value(rest[2], "inductance")
        else:
            self.fail("garbled line")

    def join(self, first: str, second: str) -> None:
        # A net that is not a tree fails only when its tree is asked for, so that a whole
        # design reads while nets we do not time carry loops
        net = self.net

        def root(name: str) -> str:
            while net.joined.get(name, name) != name:
                name = net.joined[name]
            return name

        if first == second:
            net.problem = net.problem or (f"resistor joins {first} to itself", self.line)
        elif root(first) == root(second):
            net.problem = net.problem or (f"resistor closes a loop between {first} and {second}", self.line)
        else:
            net.joined[root(first)] = root(second)

    # DESIGN

    def design(self) -> "Design":
        return Design(self.source, self.header.get("*DESIGN", ['""'])[0][1:-1], tuple(self.ports), dict(self.nets))


@dataclass(frozen=True)
class Design:
    """Every net of a SPEF file, each read into its tree only when asked for."""

    source: str
    name: str
    ports: tuple[tuple[str, str], ...]
    _nets: dict = field(repr=False, compare=False)

    @property
    def nets(self) -> tuple[str, ...]:
        return tuple(self._nets)

    def _net(self, net: str) -> _Net:
        try:
            return self._nets[net]
        except KeyError:
            raise SpefError(f"{self.source}: no net {net}") from None

    def drivers(self, net: str) -> tuple[Connection, ...]:
        """The pins of direction O and the input ports of the net, in *CONN order."""
        return tuple(connection for connection, _ in self._net(net).drivers)

    def loads(self, net: str) -> tuple[Connection, ...]:
        return tuple(self._net(net).loads)

    def tree(self, net: str) -> RcTree:
        record = self._net(net)

        def fail(message: str, line: tuple[int, str]):
            number, text = line
            raise SpefError(f"{self.source} line {number}: {message}" + (f": {text}" if text else ""))

        if record.problem:
            fail(*record.problem)
        if not record.drivers:
            fail(f"no driver on net {net}: no *CONN pin of direction O and no input port",
                 record.conn_line or record.line)
        if len(record.drivers) > 1:
            fail(f"a second driver; {record.drivers[0][0].name} drives net {net}", record.drivers[1][1])
        driver = record.drivers[0][0]
        adjacent = {}
        for position, (first, second, _) in enumerate(record.resistors):
            adjacent.setdefault(first, []).append((position, second))
            adjacent.setdefault(second, []).append((position, first))

        # Take the next resistor in file order that reaches a new node, so that a tree
        # the writer wrote, in any parent-first order, reads back in its own order.
        nodes, parent, resistance = [driver.name], [-1], [0.0]
        index = {driver.name: 0}
        frontier = [(position, name, 0) for position, name in adjacent.get(driver.name, [])]
        heapq.heapify(frontier)
        while frontier:
            position, name, up = heapq.heappop(frontier)
            index[name] = len(nodes)
            nodes.append(name)
            parent.append(up)
            resistance.append(record.resistors[position][2])
            for step, neighbour in adjacent[name]:
                if neighbour not in index:
                    heapq.heappush(frontier, (step, neighbour, index[name]))

        for load in record.loads:
            if load.name not in adjacent:
                fail(f"no resistor reaches pin {load.name}", record.pins[load.name])
            if load.name not in index:
                fail(f"pin {load.name} has no resistive path to the driver {driver.name}", record.first[load.name])
        for name, line in sorted(record.first.items(), key=lambda item: item[1][0]):
            if name not in index:
                fail(f"node {name} has no resistive path to the driver {driver.name}", line)

        return RcTree(
            net=net,
            nodes=tuple(nodes),
            parent=tuple(parent),
            resistance=tuple(resistance),
            ground=tuple(record.ground.get(name, 0.0) for name in nodes),
            driver=driver,
            loads=tuple(record.loads),
            coupling=tuple(Coupling(index[name], other, farads) for name, other, farads in record.coupling),
            design=self.name,
            ports=self.ports,
        )


def _comment(token: str) -> int:
    """Where an unescaped // starts in a token, or -1."""
    position = 0
    while position < len(token) - 1:
        if token[position] == "\\":
            position += 2
        elif token.startswith("//", position):
            return position
        else:
            position += 1
    return -1


def _tokens(line: str) -> list[str]:
    tokens = []
    for match in _TOKEN.finditer(line):
        token = match.group()
        comment = -1 if token.startswith('"') else _comment(token)
        if comment >= 0:
            if comment:
                tokens.append(token[:comment])
            break
        tokens.append(token)
    return tokens


def _read(text: str, source: str, many: bool) -> Design:
    if not text.strip():
        raise SpefError(f"{source}: empty file")
    reader = _Reader(source, many)
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        tokens = _tokens(line)
        if tokens:
            reader.line = (number, line.strip())
            reader.feed(tokens)
    if reader.stage < 3:
        reader.fail("no *D_NET before the end of the file", (len(lines), ""))
    if reader.stage == 3:
        reader.fail(f"*D_NET {reader.net.name} has no *END", reader.net.line)
    return reader.design()


def read(text: str, source: str = "<text>") -> RcTree:
    """The one net of a SPEF text as an RcTree, in seconds, farads and ohms.

    Node 0 is the driver pin, the one *CONN pin of direction O or input port. Each
    other node follows in the file order of the resistor that first reaches it from
    the nodes already placed, so parents come first. Loads keep their *CONN order. A
    coupling capacitor is grounded at full value on its end on this net. Names are
    held unescaped, with the bus brackets as [ and ].

    *INDUC, *N coordinates, the *CONN attributes other than *D, the *D_NET total and
    the header strings other than *DESIGN are checked for form and then ignored. A
    line we do not read, or a net that is not a tree reaching every pin from its
    driver, raises SpefError naming the source and line.
    """
    design = _read(text, source, many=False)
    return design.tree(design.nets[0])


def read_design(text: str, source: str = "<text>") -> Design:
    """Every net of a SPEF text, as a design's extraction holds them.

    Every line is read and checked as by read. A net's tree is built, and a loop, a
    floating node or a second driver found, only when that net's tree is asked for.
    """
    return _read(text, source, many=True)


def _text(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: SPEF file not found")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise SpefError(f"{path}: not a text file") from None


def read_file(path: Path) -> RcTree:
    return read(_text(path), str(path))


def read_design_file(path: Path) -> Design:
    return read_design(_text(path), str(path))
