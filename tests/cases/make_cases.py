import argparse
import math
import re
import sys
import tempfile
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from polar.run import kit
from polar.library import liberty
from polar.net import wire
from polar.net.spef import Connection, Coupling, RcTree, Units, write

GENERATOR = "tests/cases/make_cases.py"
TREES = Path(__file__).resolve().parent / "trees"
LIBERTY = Path(__file__).resolve().parents[2] / "lib" / "polar_hd__tt_025C_1v80.lib"

NET = "clk"
INPUT = "clk_in"
DRIVER_INSTANCE = "drv"

# Every wire is cut into equal segments no longer than this, in microns
MAX_SEGMENT = 20.0

NANO = Units(time=(1.0, "NS"), capacitance=(1.0, "PF"), resistance=(1.0, "OHM"))
PICO = Units(time=(1.0, "PS"), capacitance=(1.0, "FF"), resistance=(1.0, "KOHM"))

CLOCK_PIN = {
    "sky130_fd_sc_hd__dfrtp_4": "CLK",
    "sky130_fd_sc_hd__edfxtp_1": "CLK",
    "sky130_fd_sc_hd__sdfbbp_1": "CLK",
    "sky130_fd_sc_hd__dlxtn_1": "GATE_N",
    "sky130_fd_sc_hd__sdlclkp_2": "CLK",
    "sky130_fd_sc_hd__dlclkp_4": "CLK",
}
DATA_PIN = {
    "sky130_fd_sc_hd__dfrtp_4": "Q",
    "sky130_fd_sc_hd__edfxtp_1": "Q",
    "sky130_fd_sc_hd__sdfbbp_1": "Q",
    "sky130_fd_sc_hd__dlxtn_1": "Q",
    "sky130_fd_sc_hd__sdlclkp_2": "GCLK",
    "sky130_fd_sc_hd__dlclkp_4": "GCLK",
}


class CaseError(Exception):
    pass


# TECHNOLOGY LEF

@dataclass(frozen=True)
class Layer:
    name: str
    ohms_per_micron: float
    farads_per_micron: float


def technology_lef() -> Path:
    path = kit.library_folder(kit.KIT) / "techlef" / f"{kit.KIT}__nom.tlef"
    if not path.is_file():
        raise CaseError(f"{path}: technology LEF not found")
    return path


def _one_number(path: Path, layer: str, body: str, keyword: str) -> float:
    pattern = keyword.replace(" ", r"\s+")
    found = re.findall(rf"^\s*{pattern}\s+([-+0-9.eE]+)\s*;", body, re.M)
    if len(found) != 1:
        raise CaseError(f"{path}: layer {layer} has {len(found)} lines of {keyword}")
    try:
        value = float(found[0])
    except ValueError:
        raise CaseError(f"{path}: layer {layer}: {keyword} {found[0]!r} is not a number") from None
    if not value > 0:
        raise CaseError(f"{path}: layer {layer}: {keyword} is {value}")
    return value


def read_layers(path: Path, names: tuple[str, ...] = ("met1", "met2", "met3")) -> dict[str, Layer]:
    """Resistance and ground capacitance per micron of minimum-width wire on each named layer."""
    text = path.read_text()
    units = re.search(r"^UNITS\s*$(.*?)^END UNITS\s*$", text, re.M | re.S)
    if not units:
        raise CaseError(f"{path}: no UNITS")
    for quantity, unit in (("CAPACITANCE", "PICOFARADS"), ("RESISTANCE", "OHMS")):
        if not re.search(rf"^\s*{quantity}\s+{unit}\s+1\s*;", units.group(1), re.M):
            raise CaseError(f"{path}: UNITS do not give {quantity} {unit} 1")

    layers = {}
    for name in names:
        block = re.search(rf"^LAYER {name}\s*$(.*?)^END {name}\s*$", text, re.M | re.S)
        if not block:
            raise CaseError(f"{path}: no LAYER {name}")
        body = block.group(1)
        width = _one_number(path, name, body, "WIDTH")
        per_square = _one_number(path, name, body, "RESISTANCE RPERSQ")
        area = _one_number(path, name, body, "CAPACITANCE CPERSQDIST")
        edge = _one_number(path, name, body, "EDGECAPACITANCE")
        layers[name] = Layer(name, per_square / width, (area * width + 2 * edge) * 1e-12)
    return layers


# TREE BUILDER

@dataclass
class Builder:
    layers: dict[str, Layer]
    nodes: list[str] = field(default_factory=lambda: [f"{DRIVER_INSTANCE}:X"])
    parent: list[int] = field(default_factory=lambda: [-1])
    resistance: list[float] = field(default_factory=lambda: [0.0])
    ground: list[float] = field(default_factory=lambda: [0.0])
    microns: list[float] = field(default_factory=lambda: [0.0])
    loads: list[Connection] = field(default_factory=list)
    outputs: list[tuple[str, str, str]] = field(default_factory=list)
    coupling: list[Coupling] = field(default_factory=list)
    internal: int = 0

    def _add(self, name: str, parent: int, resistance: float, microns: float = 0.0) -> int:
        self.nodes.append(name)
        self.parent.append(parent)
        self.resistance.append(resistance)
        self.ground.append(0.0)
        self.microns.append(microns)
        return len(self.nodes) - 1

    def _internal(self) -> str:
        self.internal += 1
        return f"{NET}:{self.internal}"

    def wire(self, start: int, layer: str, length: float, end: str | None = None) -> int:
        """Wire of equal segments from node start, each segment's capacitance split between its ends."""
        count = max(1, math.ceil(length / MAX_SEGMENT))
        resistance = self.layers[layer].ohms_per_micron * length / count
        capacitance = self.layers[layer].farads_per_micron * length / count
        node = start
        for number in range(count):
            name = end if end and number == count - 1 else self._internal()
            previous, node = node, self._add(name, node, resistance, length / count)
            self.ground[previous] += capacitance / 2
            self.ground[node] += capacitance / 2
        return node

    def _pin(self, cell: str) -> str:
        instance = f"s{len(self.loads) + 1}"
        self.loads.append(Connection(f"{instance}:{CLOCK_PIN[cell]}", "I", cell=cell))
        self.outputs.append((instance, cell, DATA_PIN[cell]))
        return self.loads[-1].name

    def sink(self, start: int, cell: str, length: float) -> int:
        return self.wire(start, "met1", length, self._pin(cell))

    def resistor(self, start: int, cell: str, resistance: float) -> int:
        return self._add(self._pin(cell), start, resistance)

    def distance(self, node: int) -> float:
        total = 0.0
        while node > 0:
            total += self.microns[node]
            node = self.parent[node]
        return total

    def couple(self, node: int, capacitance: float) -> None:
        self.coupling.append(Coupling(node, INPUT, capacitance))

    def tree(self, design: str) -> RcTree:
        ports = ((INPUT, "I"),) + tuple((output_port(instance, pin), "O") for instance, _, pin in self.outputs)
        return RcTree(net=NET, nodes=tuple(self.nodes), parent=tuple(self.parent),
                      resistance=tuple(self.resistance), ground=tuple(self.ground),
                      driver=Connection(f"{DRIVER_INSTANCE}:X", "O", cell=kit.DRIVER),
                      loads=tuple(self.loads), coupling=tuple(self.coupling), design=design, ports=ports)


def output_port(instance: str, pin: str) -> str:
    return f"{instance}_{pin.lower()}"


def mix(count: int, offset: int = 0) -> list[str]:
    return [kit.SINKS[(offset + number) % len(kit.SINKS)] for number in range(count)]


# FAMILIES

def balanced(layers, trunk: float, branches: list[tuple[str, float]], stub: float, offset: int) -> Builder:
    builder = Builder(layers)
    ends = [builder.wire(0, "met3", trunk)]
    for layer, length in branches:
        ends = [builder.wire(end, layer, length) for end in ends for _ in range(2)]
    for end, cell in zip(ends, mix(len(ends), offset)):
        builder.sink(end, cell, stub)
    return builder


def lopsided(layers, near: list[float], trunk: list[tuple[str, float]], cluster: list[tuple[str, float, list[float]]],
             offset: int) -> Builder:
    """Near sinks on stubs at the driver, a trunk, then combs at the trunk's end (length 0 puts all stubs there)."""
    builder = Builder(layers)
    cells = iter(mix(len(near) + sum(len(stubs) for _, _, stubs in cluster), offset))
    for length in near:
        builder.sink(0, next(cells), length)
    end = 0
    for layer, length in trunk:
        end = builder.wire(end, layer, length)
    for layer, length, stubs in cluster:
        node = end
        for stub in stubs:
            if length:
                node = builder.wire(node, layer, length / len(stubs))
            builder.sink(node, next(cells), stub)
    return builder


def spine(layers, length: float, stubs: list[float], offset: int, coupled: float = 0.0,
          coupling: float = 0.0) -> Builder:
    """Trunk on met2 with a sink stub at each equal step; coupling to the input over the first stretch."""
    builder = Builder(layers)
    step = length / len(stubs)
    node = 0
    for stub, cell in zip(stubs, mix(len(stubs), offset)):
        node = builder.wire(node, "met2", step)
        builder.sink(node, cell, stub)
    if coupled:
        for position in range(1, len(builder.nodes)):
            if builder.nodes[position].startswith(f"{NET}:") and builder.distance(position) <= coupled:
                builder.couple(position, coupling)
    return builder


def resistor(layers, cell: str, resistance: float) -> Builder:
    builder = Builder(layers)
    builder.resistor(0, cell, resistance)
    return builder


def driver_node(layers, branch: list[tuple[str, float]], stubs: list[float], offset: int) -> Builder:
    """One sink on the driver node through zero ohms, the others on a wire that leaves the driver."""
    builder = Builder(layers)
    cells = iter(mix(1 + len(stubs), offset))
    builder.resistor(0, next(cells), 0.0)
    first = len(builder.nodes)
    node = 0
    for layer, length in branch:
        node = builder.wire(node, layer, length)
    taps = list(range(first, node + 1))
    for number, stub in enumerate(stubs, 1):
        builder.sink(taps[len(taps) * number // len(stubs) - 1], next(cells), stub)
    return builder


def grow(builder: Builder, generator: np.random.Generator, root: int, count: int, longest: float) -> None:
    """Each new sink hangs on a branch of random layer and length from root or a wire node grown after it."""
    for _ in range(count):
        candidates = [root] + [position for position in range(root + 1, len(builder.nodes))
                               if builder.nodes[position].startswith(f"{NET}:")]
        start = candidates[int(generator.integers(len(candidates)))]
        layer = ("met2", "met3")[int(generator.integers(2))]
        length = round(float(generator.uniform(10.0, longest)), 1)
        cell = kit.SINKS[int(generator.integers(len(kit.SINKS)))]
        stub = round(float(generator.uniform(1.0, 6.0)), 1)
        builder.sink(builder.wire(start, layer, length), cell, stub)


def random_tree(layers, seed: int, count: int, longest: float) -> Builder:
    builder = Builder(layers)
    grow(builder, np.random.default_rng(seed), 0, count, longest)
    return builder


def far_random(layers, seed: int, near: list[float], trunk: list[tuple[str, float]], count: int,
               longest: float, offset: int) -> Builder:
    """Near sinks on stubs at the driver, a trunk, then a random tree grown from the trunk's end."""
    builder = Builder(layers)
    for length, cell in zip(near, mix(len(near), offset)):
        builder.sink(0, cell, length)
    end = 0
    for layer, length in trunk:
        end = builder.wire(end, layer, length)
    grow(builder, np.random.default_rng(seed), end, count, longest)
    return builder


# SHIELDING

# Shielded rule, in ohms and shares of the net's capacitance
SHIELD_RESISTANCE = 1000.0
SHIELDED_SHARE = 0.6
NEAR_RESISTANCE = 300.0
WIRE_RESISTANCE = (2000.0, 5000.0)


@dataclass(frozen=True)
class Shielding:
    share: float
    nearest: float
    wire_resistance: float


def path_resistance(tree: RcTree) -> list[float]:
    totals = [0.0] * len(tree.nodes)
    for node in range(1, len(tree.nodes)):
        totals[node] = totals[tree.parent[node]] + tree.resistance[node]
    return totals


def shielding(name: str, tree: RcTree, pins: dict[str, float]) -> Shielding:
    """Share of the capacitance, pins included, behind SHIELD_RESISTANCE, nearest sink and summed branch R."""
    try:
        capacitance = wire.node_capacitance(tree, pins)
    except wire.WireError as error:
        raise CaseError(f"case {name}: {error}") from None
    if not tree.sinks:
        raise CaseError(f"case {name}: no sinks")
    total = float(capacitance.sum())
    if not total > 0:
        raise CaseError(f"case {name}: total capacitance is {total!r}")

    paths = path_resistance(tree)
    behind = sum(float(value) for value, path in zip(capacitance, paths) if path >= SHIELD_RESISTANCE)
    nearest = min(paths[tree.index(sink.name)] for sink in tree.sinks)
    return Shielding(behind / total, nearest, float(sum(tree.resistance)))


def check_shielded(name: str, tree: RcTree, pins: dict[str, float]) -> Shielding:
    figures = shielding(name, tree, pins)
    low, high = WIRE_RESISTANCE
    if figures.share < SHIELDED_SHARE:
        raise CaseError(f"case {name}: {figures.share:.1%} of the capacitance is behind "
                        f"{SHIELD_RESISTANCE:.0f} ohm, below {SHIELDED_SHARE:.0%}")
    if figures.nearest > NEAR_RESISTANCE:
        raise CaseError(f"case {name}: the nearest sink is {figures.nearest:.1f} ohm from the driver, "
                        f"beyond {NEAR_RESISTANCE:.0f} ohm")
    if not low <= figures.wire_resistance <= high:
        raise CaseError(f"case {name}: the wire's total resistance is {figures.wire_resistance:.1f} ohm, "
                        f"outside {low:.0f} to {high:.0f} ohm")
    return figures


# CASES

@dataclass(frozen=True)
class Case:
    name: str
    family: str
    units: Units
    build: Callable[[dict[str, Layer]], Builder]


def cases() -> list[Case]:
    trunk_branch = [("met3", 60.0), ("met2", 30.0), ("met2", 15.0)]
    return [
        Case("balanced_a", "balanced", NANO, lambda layers: balanced(layers, 20.0, trunk_branch, 3.0, 0)),
        Case("balanced_b", "balanced", PICO, lambda layers: balanced(
            layers, 40.0, [("met3", 120.0), ("met3", 60.0), ("met2", 30.0), ("met2", 15.0)], 4.0, 1)),
        Case("balanced_c", "balanced", PICO, lambda layers: balanced(
            layers, 10.0, [("met3", 40.0), ("met2", 20.0), ("met2", 10.0), ("met2", 5.0)], 2.0, 2)),
        Case("balanced_d", "balanced", NANO, lambda layers: balanced(
            layers, 60.0, [("met3", 200.0), ("met3", 100.0), ("met2", 50.0)], 5.0, 3)),

        # lopsided_a stays regular for a hand Elmore sum: one met2 trunk of equal segments, three equal stubs
        Case("lopsided_a", "lopsided", NANO, lambda layers: lopsided(
            layers, [4.0], [("met2", 400.0)], [("met2", 0.0, [8.0, 8.0, 8.0])], 0)),
        Case("lopsided_b", "lopsided", PICO, lambda layers: lopsided(
            layers, [3.0], [("met3", 600.0)],
            [("met2", 25.0, [3.0, 6.0, 9.0]), ("met2", 25.0, [3.0, 6.0, 9.0])], 2)),
        Case("lopsided_c", "lopsided", PICO, lambda layers: lopsided(
            layers, [5.0, 8.0], [("met3", 1000.0), ("met2", 100.0)], [("met2", 24.0, [2.0, 2.0, 2.0, 2.0])], 4)),

        Case("spine_a", "spine", PICO, lambda layers: spine(layers, 300.0, [4.0] * 6, 1)),
        # spine_b runs beside the input wire for its first 200 um
        Case("spine_b", "spine", NANO, lambda layers: spine(
            layers, 800.0, [3.0, 4.0, 5.0, 6.0, 3.0, 4.0, 5.0, 6.0, 3.0, 4.0], 3, 200.0, 0.4e-15)),
        Case("spine_c", "spine", NANO, lambda layers: spine(layers, 1100.0, [2.0, 5.0] * 6, 5)),

        Case("resistor_a", "resistor", PICO, lambda layers: resistor(layers, kit.SINKS[0], 80.0)),
        Case("resistor_b", "resistor", NANO, lambda layers: resistor(layers, kit.SINKS[3], 600.0)),

        Case("driver_a", "driver", NANO, lambda layers: driver_node(layers, [("met2", 40.0)], [3.0, 3.0], 0)),
        Case("driver_b", "driver", PICO, lambda layers: driver_node(
            layers, [("met3", 60.0), ("met2", 150.0)], [2.0, 4.0, 6.0, 2.0, 4.0, 6.0], 3)),

        # Ceff in the last load interval of the driver's final grid, at an input slew in its last interval
        Case("last_interval_a", "last_interval", NANO, lambda layers: balanced(
            layers, 200.0, [("met3", 800.0), ("met3", 400.0), ("met2", 200.0), ("met2", 100.0)], 5.0, 0)),
        Case("last_interval_b", "last_interval", PICO, lambda layers: balanced(
            layers, 300.0, [("met3", 1000.0), ("met3", 500.0), ("met2", 250.0)], 6.0, 3)),

        # The trunk lengths put the rising edge's Ceff on the 74.49 fF and 21.32 fF loads of the driver's grid
        Case("grid_load_a", "grid_load", PICO, lambda layers: lopsided(
            layers, [3.0], [("met3", 498.4)], [("met2", 120.0, [4.0] * 8)], 1)),
        Case("grid_load_b", "grid_load", NANO, lambda layers: spine(layers, 93.4, [3.0] * 4, 2)),

        Case("random_a", "random", PICO, lambda layers: random_tree(layers, 7, 5, 40.0)),
        Case("random_b", "random", NANO, lambda layers: random_tree(layers, 19, 9, 120.0)),
        Case("random_c", "random", NANO, lambda layers: random_tree(layers, 31, 14, 100.0)),
        Case("random_d", "random", PICO, lambda layers: random_tree(layers, 43, 20, 90.0)),

        Case("shielded_a", "shielded", NANO, lambda layers: spine(
            layers, 2900.0, [2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0] * 2, 0)),
        Case("shielded_b", "shielded", PICO, lambda layers: lopsided(
            layers, [10.0], [("met2", 800.0)], [("met2", 2000.0, [3.0, 6.0] * 5)], 3)),
        Case("shielded_c", "shielded", PICO, lambda layers: lopsided(
            layers, [4.0, 10.0], [("met2", 1600.0)], [("met2", 360.0, [3.0, 5.0, 7.0, 9.0])] * 3, 4)),
        Case("shielded_d", "shielded", NANO, lambda layers: lopsided(
            layers, [3.0], [("met2", 1550.0), ("met3", 150.0)], [("met2", 300.0, [2.0, 4.0, 6.0])] * 4, 2)),
        Case("shielded_e", "shielded", NANO, lambda layers: far_random(
            layers, 23, [4.0], [("met2", 1550.0)], 10, 250.0, 0)),
        Case("shielded_f", "shielded", PICO, lambda layers: far_random(
            layers, 11, [3.0, 8.0], [("met2", 1450.0)], 16, 200.0, 3)),
    ]


def split(listed: list[Case]) -> tuple[list[str], list[str]]:
    """Within each family, in listed order, cases alternate between tuning and held out, tuning first."""
    tuning, held_out = [], []
    seen: dict[str, int] = {}
    for case in listed:
        number = seen.get(case.family, 0)
        seen[case.family] = number + 1
        (tuning if number % 2 == 0 else held_out).append(case.name)
    return tuning, held_out


# WRITERS

def verilog(name: str, builder: Builder) -> str:
    ports = [output_port(instance, pin) for instance, _, pin in builder.outputs]
    lines = [f"// Generated by {GENERATOR}. Do not edit.",
             f"module {name} ({', '.join([INPUT] + ports)});",
             f"  input {INPUT};"]
    lines += [f"  output {port};" for port in ports]
    lines += [f"  wire {NET};", "",
              f"  {kit.DRIVER} {DRIVER_INSTANCE} (.A({INPUT}), .X({NET}));"]
    for (instance, cell, pin), port in zip(builder.outputs, ports):
        lines.append(f"  {cell} {instance} (.{CLOCK_PIN[cell]}({NET}), .{pin}({port}));")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def split_toml(tuning: list[str], held_out: list[str]) -> str:
    def listing(names):
        return "[\n" + "".join(f'    "{name}",\n' for name in names) + "]"
    return (f"# Generated by {GENERATOR}. Do not edit.\n"
            "# A fitted constant may be chosen on the tuning set only.\n"
            f"tuning = {listing(tuning)}\n"
            f"held_out = {listing(held_out)}\n")


def read_liberty(path: Path = LIBERTY) -> liberty.LibraryHeader:
    # Parse into a scratch cache, because the default cache sits under build/ and the generator writes only cases
    with tempfile.TemporaryDirectory() as cache:
        try:
            return liberty.read_header(path, liberty.cell_names(path), cache_dir=Path(cache))
        except liberty.LibertyError as error:
            raise CaseError(str(error)) from None


def edge_pins(name: str, tree: RcTree, header: liberty.LibraryHeader, edge: str) -> dict[str, float]:
    try:
        return wire.pin_capacitances(tree, header, edge)
    except wire.WireError as error:
        raise CaseError(f"case {name}: {error}") from None


def build(layers: dict[str, Layer], header: liberty.LibraryHeader) -> dict[str, tuple[Case, Builder, RcTree]]:
    built = {}
    for case in cases():
        builder = case.build(layers)
        tree = builder.tree(case.name)

        # Shielded rule on each edge's pins
        if case.family == "shielded":
            for edge in wire.EDGES:
                check_shielded(f"{case.name} ({edge})", tree, edge_pins(case.name, tree, header, edge))
        built[case.name] = (case, builder, tree)
    return built


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the clock-tree cases as SPEF and Verilog.")
    parser.add_argument("folder", nargs="?", type=Path, default=TREES)
    arguments = parser.parse_args(argv)

    layers = read_layers(technology_lef())
    built = build(layers, read_liberty())
    arguments.folder.mkdir(parents=True, exist_ok=True)
    for name, (case, builder, tree) in built.items():
        (arguments.folder / f"{name}.spef").write_text(write(tree, case.units, generator=GENERATOR))
        (arguments.folder / f"{name}.v").write_text(verilog(name, builder))
        sinks = len(tree.sinks)
        print(f"{name:12s} {case.family:9s} {sinks:3d} sinks {tree.total_capacitance * 1e15:8.2f} fF "
              f"{max(path_resistance(tree)):8.1f} ohm  {case.units.time[1]}/{case.units.capacitance[1]}/"
              f"{case.units.resistance[1]}")
    tuning, held_out = split([case for case, _, _ in built.values()])
    (arguments.folder / "split.toml").write_text(split_toml(tuning, held_out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
