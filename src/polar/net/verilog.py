import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

DIRECTIONS = ("input", "output", "inout")
NETS = ("wire", "supply0", "supply1")

# Statements of behavioural or switch-level Verilog, refused by name
UNREAD = frozenset("always initial reg integer real time event parameter localparam defparam specify "
                   "function task generate genvar primitive tri tri0 tri1 triand trior trireg wand wor "
                   "uwire and nand or nor xor xnor buf not bufif0 bufif1 notif0 notif1 pullup pulldown".split())
KEYWORDS = UNREAD | {"module", "endmodule", "assign", *DIRECTIONS, *NETS}

# Directives that change nothing we read, skipped to the end of their line
DIRECTIVES = ("timescale", "default_nettype", "resetall", "celldefine", "endcelldefine")

_BIT = re.compile(r"1'[sS]?[bBoOdDhH]([01xXzZ?])")
_SELECT = re.compile(r"(.+)\[(\d+)\]")
_TOKEN = re.compile(r"""
    (?P<space>\s+) | (?P<comment>//[^\n]*) | (?P<block>/\*) | (?P<attribute>\(\*(?!\s*\)))
  | (?P<escaped>\\\S+) | (?P<directive>`[A-Za-z_]\w*)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ?_]+) | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*) | (?P<symbol>[()\[\]{}:;,.=\#])
""", re.VERBOSE)


class VerilogError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    connections: dict[str, str]


@dataclass(frozen=True)
class Module:
    """One flat module. A vector is split into bits named bus[3], bus[2] and so on in
    declared order, and ports keeps the names of the module header. A connection is a
    net or a one-bit constant such as 1'b0. Each assign is kept as (left, right) bits.
    """

    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    wires: tuple[str, ...]
    instances: tuple[Instance, ...]
    inouts: tuple[str, ...] = ()
    assigns: tuple[tuple[str, str], ...] = ()

    def pins_on(self, net: str) -> list[tuple[str, str]]:
        # An assign joins its two nets both ways, so either name finds the pins of both.
        # A constant joins nothing.
        if is_constant(net):
            return []
        neighbours = {}
        for left, right in self.assigns:
            if not is_constant(right):
                neighbours.setdefault(left, []).append(right)
                neighbours.setdefault(right, []).append(left)
        nets, stack = {net}, [net]
        while stack:
            for other in neighbours.get(stack.pop(), ()):
                if other not in nets:
                    nets.add(other)
                    stack.append(other)
        return [(instance.name, pin) for instance in self.instances
                for pin, other in instance.connections.items() if other in nets]


def is_constant(name: str) -> bool:
    return _BIT.fullmatch(name) is not None


# TOKENS

class _Token(NamedTuple):
    kind: str
    text: str
    line: int


def _tokens(text: str, source: str) -> list[_Token]:
    tokens, line, position = [], 1, 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise VerilogError(f"{source} line {line}: unexpected character {text[position]!r}")
        kind, value, end = match.lastgroup, match.group(), match.end()
        if kind in ("block", "attribute"):
            end = text.find("*/" if kind == "block" else "*)", end)
            if end < 0:
                what = "comment" if kind == "block" else "attribute"
                raise VerilogError(f"{source} line {line}: unterminated {what}")
            end += 2
        elif kind == "directive":
            if value[1:] not in DIRECTIVES:
                raise VerilogError(f"{source} line {line}: compiler directive {value} is not read")
            newline = text.find("\n", end)
            end = len(text) if newline < 0 else newline
        elif kind == "escaped":
            tokens.append(_Token(kind, value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append(_Token(kind, re.sub(r"\s", "", value), line))
        line += text.count("\n", position, end)
        position = end
    tokens.append(_Token("end", "end of file", line))
    return tokens


# PARSER

class _Parser:
    def __init__(self, tokens: list[_Token], source: str):
        self.tokens, self.position, self.source = tokens, 0, source

    def fail(self, message: str, line: int | None = None):
        raise VerilogError(f"{self.source} line {line or self.peek().line}: {message}")

    def peek(self) -> _Token:
        return self.tokens[self.position]

    def next(self) -> _Token:
        token = self.peek()
        if token.kind != "end":
            self.position += 1
        return token

    def at(self, *texts: str) -> bool:
        return self.peek().kind in ("name", "symbol") and self.peek().text in texts

    def accept(self, text: str) -> bool:
        if self.at(text):
            self.next()
            return True
        return False

    def expect(self, text: str, where: str):
        if not self.accept(text):
            self.fail(f"expected {text!r} {where}, found {self.peek().text!r}")

    def identifier(self, what: str) -> str:
        token = self.peek()
        if token.kind != "escaped" and (token.kind != "name" or token.text in KEYWORDS):
            self.fail(f"expected {what}, found {token.text!r}")
        return self.next().text

    def number(self) -> int:
        if self.peek().kind != "number":
            self.fail(f"expected a number, found {self.peek().text!r}; we read no parameters")
        return int(self.next().text)

    def range(self) -> list[int] | None:
        if not self.accept("["):
            return None
        first = self.number()
        self.expect(":", "in a vector range")
        last = self.number()
        self.expect("]", "after a vector range")
        step = 1 if last >= first else -1
        return list(range(first, last + step, step))

    def modules(self) -> dict[str, Module]:
        modules = {}
        while self.peek().kind != "end":
            line = self.peek().line
            self.expect("module", "outside a module")
            module = self.module(line)
            if module.name in modules:
                self.fail(f"module {module.name} is defined twice", line)
            modules[module.name] = module
        if not modules:
            raise VerilogError(f"{self.source}: no module")
        return modules

    # MODULE

    def module(self, line: int) -> Module:
        self.name = self.identifier("a module name")
        self.ports, self.directions, self.vectors = [], {}, {}
        self.bits = {kind: [] for kind in (*DIRECTIONS, "wire")}
        self.instances, self.assigns = {}, []
        if self.accept("(") and not self.accept(")"):
            self.header()
        self.expect(";", f"after the header of module {self.name}")

        while not self.accept("endmodule"):
            token = self.peek()
            if token.kind == "end" or self.at("module"):
                self.fail(f"module {self.name} has no endmodule", line)
            if self.at(*DIRECTIONS, *NETS):
                self.declaration(self.next().text)
            elif self.accept("assign"):
                self.assign()
            elif token.kind == "name" and token.text in UNREAD:
                self.fail(f"{token.text} is not read in a structural netlist")
            else:
                self.instance()

        for port in self.ports:
            if port not in self.directions:
                self.fail(f"port {port} of module {self.name} has no direction", line)
        bits = {kind: tuple(dict.fromkeys(names)) for kind, names in self.bits.items()}
        return Module(self.name, tuple(self.ports), bits["input"], bits["output"], bits["wire"],
                      tuple(self.instances.values()), bits["inout"], tuple(self.assigns))

    def header(self):
        ansi = self.at(*DIRECTIONS)
        while True:
            if ansi and self.at(*DIRECTIONS):
                direction = self.next().text
                self.accept("wire")
                vector = self.range()
            name = self.identifier("a port name")
            self.ports.append(name)
            if ansi:
                self.declare(direction, name, vector)
            if self.accept(")"):
                return
            self.expect(",", "between ports")

    def declaration(self, kind: str):
        if kind in DIRECTIONS:
            self.accept("wire")
        vector = self.range()
        while True:
            self.declare(kind, self.identifier(f"a name after {kind}"), vector)
            if self.accept(";"):
                return
            self.expect(",", f"between names after {kind}")

    def declare(self, kind: str, name: str, vector: list[int] | None):
        if kind in DIRECTIONS:
            if name not in self.ports:
                self.fail(f"{name} is not a port of module {self.name}")
            if name in self.directions:
                self.fail(f"port {name} is declared {self.directions[name]} and {kind}")
            self.directions[name] = kind
        if self.vectors.get(name, vector) != vector:
            self.fail(f"{name} is declared with two widths")

        # An escaped scalar \bus[3] and bit 3 of a vector bus read as one name, so a module
        # that declares both is refused rather than joined
        bit = _SELECT.fullmatch(name)
        if vector is None and bit and int(bit.group(2)) in (self.vectors.get(bit.group(1)) or ()):
            self.fail(f"{name} is declared both as a net and as a bit of vector {bit.group(1)}")
        for index in vector or ():
            if self.vectors.get(f"{name}[{index}]", ()) is None:
                self.fail(f"{name}[{index}] is declared both as a net and as a bit of vector {name}")
        self.vectors[name] = vector
        bits = [name] if vector is None else [f"{name}[{index}]" for index in vector]
        self.bits[kind if kind in DIRECTIONS else "wire"] += bits

    def expression(self, where: str) -> list[str]:
        """The bits of a net, a bit select or a one-bit constant, most significant first."""
        token = self.peek()
        if self.at("{"):
            self.fail(f"concatenation {where} is not read")
        if token.kind == "constant":
            bit = _BIT.fullmatch(self.next().text)
            if not bit:
                self.fail(f"constant {token.text} is not one bit; we read 1'b0, 1'b1, 1'bx and 1'bz")
            return ["1'b" + bit.group(1).lower().replace("?", "z")]
        if token.kind == "number":
            self.fail(f"number {token.text} has no size; write 1'b0 or 1'b1")
        name = self.identifier("a net or constant")
        vector = self.vectors.get(name)
        if not self.accept("["):
            return [name] if vector is None else [f"{name}[{index}]" for index in vector]
        if vector is None:
            self.fail(f"{name} is not a declared vector", token.line)
        index = self.number()
        self.expect("]", f"after a bit select of {name}")
        if index not in vector:
            self.fail(f"{name}[{index}] is outside the range of {name}", token.line)
        return [f"{name}[{index}]"]

    def assign(self):
        line = self.peek().line
        left = self.expression("in an assign")
        if any(is_constant(bit) for bit in left):
            self.fail("a constant on the left of an assign", line)
        self.expect("=", "in an assign")
        right = self.expression("in an assign")
        if len(left) != len(right):
            self.fail(f"assign of {len(right)} bits to {len(left)}", line)
        self.assigns += zip(left, right)
        self.expect(";", "after an assign")

    def instance(self):
        cell = self.identifier("a cell name or a declaration")
        line = self.peek().line
        name = self.identifier(f"an instance name after cell {cell}")
        if name in self.instances:
            self.fail(f"instance {name} appears twice in module {self.name}", line)
        self.expect("(", f"after instance {name}")
        self.instances[name] = Instance(name, cell, self.connections(name, cell))
        self.expect(";", f"after instance {name}")

    def connections(self, name: str, cell: str) -> dict[str, str]:
        connections, seen = {}, set()
        while not self.accept(")"):
            if seen:
                self.expect(",", f"between pins of instance {name}")
            if not self.accept("."):
                self.fail(f"instance {name} of {cell} connects by position; we need pin names")
            line = self.peek().line
            pin = self.identifier(f"a pin name on instance {name}")
            if pin in seen:
                self.fail(f"pin {pin} of instance {name} is connected twice", line)
            seen.add(pin)
            self.expect("(", f"after pin {pin} of instance {name}")
            if self.accept(")"):
                continue
            bits = self.expression(f"on pin {pin} of instance {name}")
            if len(bits) != 1:
                self.fail(f"pin {pin} of instance {name} connects to {len(bits)} bits; a pin takes one", line)
            connections[pin] = bits[0]
            self.expect(")", f"after the net on pin {pin} of instance {name}")
        return connections


# READER

def read(text: str, source: str = "<text>") -> dict[str, Module]:
    """Every module of a flat structural netlist by name, in file order.

    An undeclared name in a connection is an implicit scalar net, as in Verilog.
    """
    if not text.strip():
        raise VerilogError(f"{source}: empty file")
    return _Parser(_tokens(text, source), source).modules()


def read_file(path: Path) -> dict[str, Module]:
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"{path}: Verilog file not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise VerilogError(f"{path}: not a text file") from None
    return read(text, str(path))


def top(modules: dict[str, Module], name: str | None = None) -> Module:
    """The named module, the only one, or the one module that no other module instantiates."""
    if not modules:
        raise VerilogError("no module to choose from")
    if name is not None:
        if name not in modules:
            raise VerilogError(f"no module {name}; the modules are {', '.join(modules)}")
        return modules[name]
    if len(modules) == 1:
        return next(iter(modules.values()))
    used = {instance.cell for module in modules.values() for instance in module.instances
            if instance.cell != module.name}
    candidates = [module for module in modules if module not in used]
    if len(candidates) != 1:
        raise VerilogError(f"no single top module among {', '.join(candidates or modules)}; name one")
    return modules[candidates[0]]
