import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..library import liberty
from ..net import ceff, spef, verilog

PICO = 1e-12
EDGES = ("rise", "fall")

# Decimals of a picosecond in every written value
DIGITS = 3
RESOLUTION = 10.0 ** -DIGITS * PICO

# The clock pin's edge that each timing type of a clock arc follows, and its SDF edge keyword
TRIGGERS = {"rising_edge": ("rise", "posedge"), "falling_edge": ("fall", "negedge")}


class SdfError(Exception):
    pass


@dataclass(frozen=True)
class Delay:
    rise: float
    fall: float


@dataclass(frozen=True)
class CellPath:
    instance: str
    cell: str
    related_pin: str
    edge: str | None
    pin: str
    delay: Delay
    driver: bool = False


@dataclass(frozen=True)
class Interconnect:
    source: str
    load: str
    delay: Delay


@dataclass(frozen=True)
class TimingFile:
    design: str
    paths: tuple[CellPath, ...]
    interconnects: tuple[Interconnect, ...]


# SINK CLOCK ARCS

@dataclass(frozen=True)
class ArcFigure:
    """One output edge of a sink's clock arc, looked up at the slew that reaches its clock pin."""

    instance: str
    cell: str
    related_pin: str
    pin: str
    timing_type: str
    edge: str
    input_edge: str
    input_slew: float
    load: float
    delay: float
    slew: float


def clock_arcs(header: liberty.LibraryHeader, cell: str, related_pin: str) -> list[tuple[str, str, str | None]]:
    """Output pin, timing type and sense of each arc of the cell from its clock pin, in Liberty order."""
    reference = header.cells.get(cell)
    if reference is None:
        raise SdfError(f"{header.path}: no cell {cell}")
    arcs = []
    for timing in reference.timing:
        if timing.related_pin == related_pin:
            arc = (timing.pin, timing.timing_type, timing.timing_sense)
            if arc not in arcs:
                arcs.append(arc)
    if not arcs:
        raise SdfError(f"{header.path}: {cell} has no arc from {related_pin}")
    return arcs


def input_edge(timing_type: str, sense: str | None, edge: str, where: str) -> str:
    """The clock pin's edge that gives this output edge."""
    if timing_type in TRIGGERS:
        return TRIGGERS[timing_type][0]
    if timing_type == "combinational" and sense == "positive_unate":
        return edge
    if timing_type == "combinational" and sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    raise SdfError(f"{where}: a clock arc of timing type {timing_type}, sense {sense}, has no one input edge")


def arc_figures(tree: spef.RcTree, results: dict[str, ceff.EdgeResult], header: liberty.LibraryHeader,
                loads: dict[tuple[str, str, str], float], left_out=()) -> list[ArcFigure]:
    """Every sink's clock arcs, both output edges, at the sink's own clock pin slew, but those
    from a clock pin or to an output left out, each named as instance/pin.

    loads holds the capacitance on each sink output by instance, pin and output edge.
    """
    slews = {(sink.name, edge): sink.slew for edge in EDGES for sink in results[edge].sinks}
    figures = []
    for sink in tree.loads:
        if f"{sink.instance}/{sink.pin}" in left_out:
            continue
        for pin, timing_type, sense in clock_arcs(header, sink.cell, sink.pin):
            if f"{sink.instance}/{pin}" in left_out:
                continue
            tables = ceff.driver_tables(header, sink.cell, pin, sink.pin)
            for edge in EDGES:
                where = f"net {tree.net} {sink.instance} {sink.pin} to {pin} {edge}"
                start = input_edge(timing_type, sense, edge, where)
                slew = slews[(sink.name, start)]
                load = loads.get((sink.instance, pin, edge))
                if load is None:
                    raise SdfError(f"{where}: no load given for the output")
                try:
                    delay = tables.value("delay", edge, slew, load, where)
                    output_slew = max(0.0, tables.value("slew", edge, slew, load, where))
                except ceff.CeffError as error:
                    raise SdfError(str(error)) from None
                figures.append(ArcFigure(sink.instance, sink.cell, sink.pin, pin, timing_type, edge, start, slew,
                                         load, delay, output_slew))
    return figures


# OUTPUT LOADS

def output_loads(tree: spef.RcTree, header: liberty.LibraryHeader, module: verilog.Module,
                 design: spef.Design | None = None) -> tuple[dict[tuple[str, str, str], float], dict[str, str]]:
    """Lumped capacitance on each sink output, by instance, pin and edge, and the reason for
    each sink output whose load we can't give.

    An output net that the SPEF holds adds its wire, a load pin adds its capacitance of the
    edge from our Liberty, and a port adds nothing, as OpenSTA takes a port without set_load.
    """
    instances = {instance.name: instance for instance in module.instances}
    loads, unknown = {}, {}
    for sink in tree.loads:
        instance = instances.get(sink.instance)
        if instance is None:
            raise SdfError(f"module {module.name}: no instance {sink.instance}")
        try:
            arcs = clock_arcs(header, sink.cell, sink.pin)
        except SdfError:
            unknown[f"{sink.instance}/{sink.pin}"] = f"has no arc in {header.path}"
            continue
        for pin, _, _ in arcs:
            net = instance.connections.get(pin)
            pins = [item for item in (module.pins_on(net) if net else []) if item != (sink.instance, pin)]
            lacking = sorted({instances[other].cell for other, _ in pins} - set(header.cells))
            if lacking:
                unknown[f"{sink.instance}/{pin}"] = f"drives {', '.join(lacking)}, which our library lacks"
                continue
            wire = design.tree(net).total_capacitance if net and design is not None and net in design.nets else 0.0
            for edge in EDGES:
                loads[(sink.instance, pin, edge)] = wire + sum(
                    liberty.input_capacitances(header, instances[other].cell)[other_pin][edge]
                    for other, other_pin in pins)
    return loads, unknown


def case_loads(tree: spef.RcTree, header: liberty.LibraryHeader,
               module: verilog.Module) -> dict[tuple[str, str, str], float]:
    """The output loads of a case, every one of which must be known."""
    loads, unknown = output_loads(tree, header, module)
    if unknown:
        output, reason = next(iter(unknown.items()))
        raise SdfError(f"module {module.name}: {output} {reason}")
    return loads


# TIMING FILE

def driver_input(header: liberty.LibraryHeader, cell: str, pin: str) -> str:
    """The one input pin with an arc to the driver's output."""
    reference = header.cells.get(cell)
    if reference is None:
        raise SdfError(f"{header.path}: no cell {cell}")
    inputs = sorted({timing.related_pin for timing in reference.timing if timing.pin == pin})
    if len(inputs) != 1:
        raise SdfError(f"{header.path}: {cell} has arcs to {pin} from {inputs or 'no pin'}, not from one pin")
    return inputs[0]


def net_timing(tree: spef.RcTree, results: dict[str, ceff.EdgeResult], arcs: list[ArcFigure],
               header: liberty.LibraryHeader) -> TimingFile:
    """The driver arc, each wire arc and each sink clock arc of one net."""
    if sorted(results) != sorted(EDGES):
        raise SdfError(f"net {tree.net}: results of {sorted(results)}, not rise and fall")
    driver = tree.driver
    paths = [CellPath(driver.instance, driver.cell, driver_input(header, driver.cell, driver.pin), None, driver.pin,
                      Delay(results["rise"].pin_delay, results["fall"].pin_delay), driver=True)]
    interconnects = []
    for sink in tree.loads:
        delays = {}
        for edge in EDGES:
            found = [item for item in results[edge].sinks if item.name == sink.name]
            if len(found) != 1:
                raise SdfError(f"net {tree.net} {edge}: {len(found)} results for sink {sink.name}")
            delays[edge] = found[0].delay - results[edge].pin_delay
        interconnects.append(Interconnect(f"{driver.instance}/{driver.pin}", f"{sink.instance}/{sink.pin}",
                                          Delay(delays["rise"], delays["fall"])))

    for sink in tree.loads:
        chosen = [arc for arc in arcs if arc.instance == sink.instance]
        for pin in dict.fromkeys(arc.pin for arc in chosen):
            by_edge = {arc.edge: arc for arc in chosen if arc.pin == pin}
            keyword = TRIGGERS.get(by_edge["rise"].timing_type, (None, None))[1]
            paths.append(CellPath(sink.instance, sink.cell, sink.pin, keyword, pin,
                                  Delay(by_edge["rise"].delay, by_edge["fall"].delay)))
    return TimingFile(tree.design or tree.net, tuple(paths), tuple(interconnects))


def joined(files: list[TimingFile], design: str) -> TimingFile:
    """The nets of one design in one file. A buffer that is a sink of one timed net and the
    driver of another keeps the arc of the net that it drives, since that is timed into its load."""
    drivers = {(path.instance, path.related_pin, path.pin) for item in files for path in item.paths if path.driver}
    paths = [path for item in files for path in item.paths
             if path.driver or (path.instance, path.related_pin, path.pin) not in drivers]
    return TimingFile(design, tuple(paths), tuple(wire for item in files for wire in item.interconnects))


# WRITER

def escape(name: str) -> str:
    """An identifier with every character but a letter, digit or _ escaped, / kept as the divider."""
    return "/".join(re.sub(r"([^A-Za-z0-9_])", r"\\\1", part) for part in name.split("/"))


def value(seconds: float, what: str) -> str:
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds):
        raise SdfError(f"{what}: delay {seconds!r} is not a finite number")
    text = f"{seconds / PICO:.{DIGITS}f}"
    # A rounded negative zero reads the same as zero and is written so
    if float(text) == 0:
        text = f"{0:.{DIGITS}f}"
    return f"({text}::{text})"


def _pair(delay: Delay, what: str) -> str:
    return f"{value(delay.rise, what + ' rise')} {value(delay.fall, what + ' fall')}"


def text(timing: TimingFile, program: str = "polar dcalc") -> str:
    lines = ["(DELAYFILE", ' (SDFVERSION "3.0")', f' (DESIGN "{timing.design}")', f' (PROGRAM "{program}")',
             " (DIVIDER /)", " (TIMESCALE 1ps)"]
    if timing.interconnects:
        lines += [" (CELL", f'  (CELLTYPE "{timing.design}")', "  (INSTANCE)", "  (DELAY", "   (ABSOLUTE"]
        for wire in timing.interconnects:
            what = f"interconnect {wire.source} to {wire.load}"
            lines.append(f"    (INTERCONNECT {escape(wire.source)} {escape(wire.load)} {_pair(wire.delay, what)})")
        lines += ["   )", "  )", " )"]
    for path in timing.paths:
        what = f"{path.instance} {path.related_pin} to {path.pin}"
        start = f"({path.edge} {path.related_pin})" if path.edge else path.related_pin
        lines += [" (CELL", f'  (CELLTYPE "{path.cell}")', f"  (INSTANCE {escape(path.instance)})", "  (DELAY",
                  "   (ABSOLUTE", f"    (IOPATH {start} {path.pin} {_pair(path.delay, what)})", "   )", "  )",
                  " )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


def write(timing: TimingFile, path: Path, program: str = "polar dcalc") -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(timing, program))
    return path
