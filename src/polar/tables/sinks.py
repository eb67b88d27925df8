import math
import time
import tomllib
from dataclasses import asdict, dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from ..run import kit, netlist, ngspice
from ..run.corners import Corner
from ..run.files import header_lines, read_json, short, write_json
from ..library import liberty
from ..library.libwrite import ArcTables
from . import nldm

ARCS = Path(__file__).parents[1] / "data" / "arcs.toml"
EDGES = ("rise", "fall")
KINDS = nldm.KINDS
DELAY = nldm.DELAY
SLEW = nldm.SLEW

SENSES = {"rising_edge": "non_unate", "falling_edge": "non_unate", "combinational": "positive_unate"}
RELATED_EDGE = {"rising_edge": "rise", "falling_edge": "fall"}
ARC_KEYS = {"related_pin", "pins", "timing_type", "timing_sense", "state"}
STATE_KEYS = {"name", "related_edge", "edges", "inputs", "nodes", "confirm"}

# Run control. Only the bench's first run takes a fixed window and step. Every later run
# stops DELAY_MULTIPLE times the previous run's delay plus SLEW_MULTIPLE times its slew
# after the related pin's threshold crossing, the greatest over its outputs, with a maximum
# step of a fiftieth of its least slew. The first load of a row follows the first load of
# the row before.
START = nldm.START
FIRST_WINDOW = 2.5e-9
FIRST_STEP = 0.25e-12
DELAY_MULTIPLE = 1.5
SLEW_MULTIPLE = 4
STEPS_PER_SLEW = 50
STEP_FLOOR = 0.05e-12
WINDOW_LIMIT = 40e-9
MAX_POINTS = 200_000

# A run's own delay plus slew must fit MARGIN times into its window
MARGIN = 1

# A confirmed node may sit this share of VDD off its level at the crossing
CONFIRM_TOLERANCE = 0.1

# At most this many placed instances a deck. A cell of more runs as consecutive equal parts,
# each its own deck and ngspice process, so that one cell does not hold a worker long after
# the other cells are done.
PART_LIMIT = 4

# A window or step read back from the echo carries three roundings to six significant
# digits, in the deck's own copy of the figure, in its echo, and in the figures that it
# came from, each at most 5e-6 of it
ECHO_TOLERANCE = 2e-5


class SinkError(Exception):
    pass


# ARC TABLE

@dataclass
class ArcState:
    name: str
    related_edge: str
    edges: dict[str, str]
    inputs: dict[str, float]
    nodes: dict[str, float]
    confirm: dict[str, float]


@dataclass
class Arc:
    cell: str
    related_pin: str
    pins: tuple[str, ...]
    timing_type: str
    timing_sense: str
    states: tuple[ArcState, ...]

    @property
    def name(self) -> str:
        return f"{self.related_pin} to {' and '.join(self.pins)}"


def _levels(table, where: str, rails: bool = False) -> dict[str, float]:
    if not isinstance(table, dict):
        raise SinkError(f"{where} is not a table")
    levels = {}
    for name, value in table.items():
        allowed = (0, 1) if rails else None
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not 0 <= value <= 1 or (allowed and value not in allowed)):
            wanted = "0 or 1" if rails else "a level between 0 and 1"
            raise SinkError(f"{where}.{name} = {value!r} is not {wanted}")
        levels[name] = float(value)
    return levels


def _state(body, arc: dict, where: str) -> ArcState:
    if not isinstance(body, dict):
        raise SinkError(f"{where} is not a table")
    unknown = set(body) - STATE_KEYS
    missing = STATE_KEYS - set(body)
    if unknown or missing:
        raise SinkError(f"{where}: {'unknown' if unknown else 'missing'} key {sorted(unknown or missing)[0]}")
    name = body["name"]
    if not isinstance(name, str) or not name.replace("_", "").isalnum():
        raise SinkError(f"{where}: state name {name!r} is not a plain name")
    where = f"{where} {name}"
    related = body["related_edge"]
    wanted = RELATED_EDGE.get(arc["timing_type"])
    if related not in EDGES or (wanted and related != wanted):
        raise SinkError(f"{where}: related_edge {related!r} does not fit a {arc['timing_type']} arc")
    edges = body["edges"]
    if not isinstance(edges, dict) or set(edges) != set(arc["pins"]) or any(e not in EDGES for e in edges.values()):
        raise SinkError(f"{where}: edges {edges!r} do not give rise or fall for each of {arc['pins']}")
    if arc["timing_sense"] == "positive_unate" and any(edge != related for edge in edges.values()):
        raise SinkError(f"{where}: a positive_unate output edge differs from its related edge")
    state = ArcState(name, related, dict(edges), _levels(body["inputs"], f"{where}.inputs", rails=True),
                     _levels(body["nodes"], f"{where}.nodes"), _levels(body["confirm"], f"{where}.confirm"))
    for pin, edge in edges.items():
        start = 0.0 if edge == "rise" else 1.0
        if pin in state.confirm and state.confirm[pin] != start:
            raise SinkError(f"{where}: confirms {pin} at {state.confirm[pin]:g}, but a {edge} starts at {start:g}")
    return state


def load_arcs(path: Path = ARCS) -> dict[str, list[Arc]]:
    path = Path(path)
    if not path.is_file():
        raise SinkError(f"{path}: arc table not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SinkError(f"{path}: garbled arc table: {error}") from None

    cells = {}
    for cell, body in data.items():
        where = f"{path}: {cell}"
        if cell not in kit.SINKS:
            raise SinkError(f"{where}: not one of the sinks")
        if not isinstance(body, dict) or set(body) != {"arc"} or not isinstance(body["arc"], list):
            raise SinkError(f"{where}: holds something other than its arcs")
        arcs = []
        for entry in body["arc"]:
            if not isinstance(entry, dict) or set(entry) != ARC_KEYS:
                keys = sorted(set(entry) ^ ARC_KEYS) if isinstance(entry, dict) else ["arc"]
                raise SinkError(f"{where}: arc with a missing or unknown key {keys[0]}")
            related, pins = entry["related_pin"], entry["pins"]
            if (not isinstance(related, str) or not isinstance(pins, list) or not pins
                    or not all(isinstance(pin, str) for pin in pins) or len(set(pins)) != len(pins)
                    or not isinstance(entry["state"], list)):
                raise SinkError(f"{where}: arc {related!r} to {pins!r} is garbled")
            arc_where = f"{where} {related} to {' and '.join(map(str, pins))}"
            kind = entry["timing_type"]
            if not isinstance(kind, str) or SENSES.get(kind) != entry["timing_sense"]:
                raise SinkError(f"{arc_where}: {entry['timing_type']!r} with {entry['timing_sense']!r} "
                                "is not a sink clock arc")
            states = tuple(_state(state, entry, arc_where) for state in entry["state"])
            for pin in pins:
                for edge in EDGES:
                    if not any(state.edges[pin] == edge for state in states):
                        raise SinkError(f"{arc_where}: no state makes a {edge} at {pin}")
            arcs.append(Arc(cell, related, tuple(pins), entry["timing_type"], entry["timing_sense"], states))
        names = [state.name for arc in arcs for state in arc.states]
        if len(set(names)) != len(names):
            raise SinkError(f"{where}: a state name is used twice")
        if len({(arc.related_pin, arc.pins) for arc in arcs}) != len(arcs):
            raise SinkError(f"{where}: an arc is listed twice")
        cells[cell] = arcs
    return cells


def check_arcs(cell: str, arcs: list[Arc], subcircuit: netlist.Subcircuit) -> None:
    signals = set(subcircuit.signals)
    outputs = {pin for arc in arcs for pin in arc.pins}
    nodes = set()
    for line in subcircuit.lines:
        tokens = line.split()
        nodes.update(tokens[1:5] if tokens[0][0] in "XxMm" else tokens[1:3])
    for arc in arcs:
        for pin in (arc.related_pin, *arc.pins):
            if pin not in signals:
                raise SinkError(f"{cell} {arc.name}: {pin} is not a port of {subcircuit.path}")
        if arc.related_pin in outputs:
            raise SinkError(f"{cell} {arc.name}: the related pin is an output")
        inputs = signals - outputs - {arc.related_pin}
        for state in arc.states:
            where = f"{cell} {arc.name} state {state.name}"
            held = set(state.inputs)
            if held - inputs:
                raise SinkError(f"{where}: {sorted(held - inputs)[0]} is not a side input")
            if inputs - held:
                raise SinkError(f"{where}: input {sorted(inputs - held)[0]} has no level")
            for node in (*state.nodes, *state.confirm):
                if node not in nodes and node not in outputs:
                    raise SinkError(f"{where}: {node} is no node of {subcircuit.path}")
            for node in state.confirm:
                if node in outputs and node not in arc.pins:
                    raise SinkError(f"{where}: confirms {node}, an output of another arc")


# GRIDS

@dataclass
class Axes:
    """The doubled grids of a cell's arcs: one input transition axis and a load axis per output."""
    grids: dict[tuple[int, str], nldm.Grid]
    index_1: list[float]
    loads: dict[tuple[int, str], list[float]]

    @property
    def count(self) -> int:
        return len(next(iter(self.loads.values())))


def cell_axes(header: liberty.LibraryHeader, cell: str, arcs: list[Arc]) -> Axes:
    grids = {}
    for index, arc in enumerate(arcs):
        for pin in arc.pins:
            try:
                grids[(index, pin)] = nldm.kit_grid(header, cell, arc.related_pin, pin)
            except nldm.NldmError as error:
                raise SinkError(str(error)) from None
    if len({grid.index_1 for grid in grids.values()}) != 1:
        raise SinkError(f"{header.path}: the arcs of {cell} do not share one input transition axis")
    if len({len(grid.index_2) for grid in grids.values()}) != 1:
        raise SinkError(f"{header.path}: the arcs of {cell} do not have load axes of one length")
    first = next(iter(grids.values()))
    return Axes(grids, nldm.doubled(first.index_1),
                {key: nldm.doubled(grid.index_2) for key, grid in grids.items()})


# DECK

@dataclass
class Placed:
    label: str
    arc: int
    state: ArcState


def placed_instances(arcs: list[Arc]) -> list[Placed]:
    return [Placed(f"s{number}", index, state)
            for number, (index, state) in enumerate((index, state) for index, arc in enumerate(arcs)
                                                    for state in arc.states)]


def parts_of(placed: list[Placed], limit: int = PART_LIMIT) -> list[list[Placed]]:
    """The instances in consecutive parts of at most `limit`, the first parts one longer where they do not divide."""
    if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
        raise SinkError(f"part limit {limit!r} is not a count")
    if not placed:
        raise SinkError("no instance to place")
    count = math.ceil(len(placed) / limit)
    size, longer = divmod(len(placed), count)
    parts, start = [], 0
    for number in range(count):
        end = start + size + (1 if number < longer else 0)
        parts.append(placed[start:end])
        start = end
    return parts


def part_name(name: str, number: int, count: int) -> str:
    """A part's deck name, the cell's own where it runs as one deck, numbered from 1."""
    return name if count == 1 else f"{name}_part{number}"


def _node(name: str) -> str:
    return name.lower()


def output_node(label: str, pin: str) -> str:
    return f"out_{label}_{_node(pin)}"


def load_name(label: str, pin: str) -> str:
    return f"cload_{label}_{_node(pin)}"


def load_vector(arc: int, pin: str) -> str:
    return f"load_{arc}_{_node(pin)}"


def edge_node(edge: str) -> str:
    return f"edge_{edge}"


def instance_lines(placed: Placed, arc: Arc, subcircuit: netlist.Subcircuit, loads: dict[str, float],
                   vdd: float) -> list[str]:
    label, state = placed.label, placed.state
    nodes = []
    lines = [f"* {label} {arc.name} in state {state.name}"]
    for port in subcircuit.ports:
        if port in ("VGND", "VNB"):
            nodes.append("vgnd")
        elif port in ("VPB", "VPWR"):
            nodes.append("vpwr")
        elif port == arc.related_pin:
            nodes.append(edge_node(state.related_edge))
        elif port in arc.pins:
            nodes.append(output_node(label, port))
        elif port in state.inputs:
            nodes.append("vpwr" if state.inputs[port] == 1 else "vgnd")
        else:
            raise SinkError(f"{subcircuit.name} {arc.name} state {state.name}: port {port} has no connection")
    lines.append(f"X{label} {' '.join(nodes)} {subcircuit.name}")
    for pin in arc.pins:
        lines.append(f"{load_name(label, pin)} {output_node(label, pin)} 0 {loads[pin]:.9e}")
    for node, level in state.nodes.items():
        lines.append(f".ic v(x{label}.{node})={level * vdd:.6g}")
    for pin, edge in state.edges.items():
        lines.append(f".ic v({output_node(label, pin)})={(0 if edge == 'rise' else vdd):.6g}")
    return lines


def probe(placed: Placed, arc: Arc, node: str) -> str:
    if node in arc.pins:
        return f"v({output_node(placed.label, node)})"
    return f"v(x{placed.label}.{node})"


def confirm_name(placed: Placed, node: str) -> str:
    return f"{placed.label}_{_node(node)}_held"


def figure_name(placed: Placed, pin: str, figure: str) -> str:
    return f"{placed.label}_{_node(pin)}_{figure}"


def _crossing(node: str, level: float, edge: str) -> str:
    return f"v({node}) val={level:.6f} {edge}=1"


def measure_lines(placed: Placed, arc: Arc, header: liberty.LibraryHeader) -> list[str]:
    vdd = header.nom_voltage
    state = placed.state
    related = nldm.levels(header, state.related_edge)
    lines = []
    for node in state.confirm:
        name = confirm_name(placed, node)
        lines += [f"meas tran {name} find {probe(placed, arc, node)} when "
                  f"v({edge_node(state.related_edge)})={related.input * vdd:.6f} {state.related_edge}=1",
                  f'echo "{name}_$index = $&{name}"']
    for pin, edge in state.edges.items():
        level = nldm.levels(header, edge)
        first, second = (level.lower, level.upper) if edge == "rise" else (level.upper, level.lower)
        out = output_node(placed.label, pin)
        trigger = _crossing(edge_node(state.related_edge), related.input * vdd, state.related_edge)
        delay, slew = figure_name(placed, pin, "delay"), figure_name(placed, pin, "slew")
        lines += [f"meas tran {delay} trig {trigger} targ {_crossing(out, level.output * vdd, edge)}",
                  f"meas tran {slew}_span trig {_crossing(out, first * vdd, edge)} "
                  f"targ {_crossing(out, second * vdd, edge)}",
                  f"let {slew} = {slew}_span / {level.derate:.9g}",
                  f'echo "{delay}_$index = $&{delay}"',
                  f'echo "{slew}_$index = $&{slew}"',
                  f"let span = {DELAY_MULTIPLE} * {delay} + {SLEW_MULTIPLE} * {slew}",
                  "if span > reach_now", "let reach_now = span", "end",
                  f"if {slew} < least_now", f"let least_now = {slew}", "end"]
    return lines


def crossing_time(header: liberty.LibraryHeader, transition: float) -> float:
    """Latest of the two related edges' threshold crossings, in seconds from 0."""
    voltages, times = nldm.input_edge(header, transition)
    latest = 0.0
    for edge in EDGES:
        level = nldm.levels(header, edge).input
        share = level if edge == "rise" else 1 - level
        latest = max(latest, START + float(np.interp(share, voltages, times)))
    return latest


def point_lines(cell: str, placed: list[Placed], arcs: list[Arc], header: liberty.LibraryHeader) -> list[str]:
    lines = ["let window = $reach",
             f"if window > {WINDOW_LIMIT:.6e}",
             f'echo "error: {cell} run $index needs a window of $&window s, past the limit of {WINDOW_LIMIT:g} s"',
             "quit", "end",
             "let stop = crossing + window",
             f"let step = $least / {STEPS_PER_SLEW}",
             f"if step < {STEP_FLOOR:.6e}", f"let step = {STEP_FLOOR:.6e}", "end",
             f"if stop / step > {ngspice.STEP_LIMIT}",
             f'echo "error: {cell} run $index to $&stop s in steps of $&step s is past the step limit '
             f'of {ngspice.STEP_LIMIT}"',
             "quit", "end"]
    for item in placed:
        for pin in arcs[item.arc].pins:
            lines.append(f"alter {load_name(item.label, pin)} = {load_vector(item.arc, pin)}[position]")
    lines += ["tran $&step $&stop 0 $&step", "let reach_now = 0", "let least_now = 1"]
    for item in placed:
        lines += measure_lines(item, arcs[item.arc], header)
    lines += ['echo "stop_$index = $&stop"', 'echo "window_$index = $&window"', 'echo "step_$index = $&step"',
              'set reach = "$&reach_now"', 'set least = "$&least_now"',
              "let count = length(time)", "if count > $greatest", 'set greatest = "$&count"', "end",
              "destroy all"]
    return lines


def _pwl_vector(points) -> str:
    return "[ " + " ".join(f"{t:.12e} {v:.6f}" for t, v in points) + " ]"


def row_lines(row: int, transition: float, count: int, header: liberty.LibraryHeader, edges: list[str],
              point: list[str]) -> list[str]:
    vdd = header.nom_voltage
    voltages, times = nldm.input_edge(header, transition)
    lines = [f"* ROW {row}, INPUT TRANSITION {transition:g}"]
    for edge in edges:
        lines.append(f"alter @v{edge_node(edge)}[pwl] = {_pwl_vector(nldm.pwl_points(edge, voltages, times, vdd))}")
    lines += [f"let crossing = {crossing_time(header, transition):.12e}",
              "set reach = $row_reach", "set least = $row_least",
              "let position = 0",
              f"while position < {count}",
              f"let number = {row * count} + position",
              'set index = "$&number"',
              *point,
              "if position = 0", "set row_reach = $reach", "set row_least = $least", "end",
              "let position = position + 1",
              "end", ""]
    return lines


def transients(header: liberty.LibraryHeader, index_1, count: int) -> tuple[ngspice.Transient, ...]:
    """Each row's runs, declared to the bound that the deck holds their stop time to."""
    declared = []
    for transition in index_1:
        stop = crossing_time(header, transition) + WINDOW_LIMIT
        declared.append(ngspice.Transient(stop, stop / ngspice.STEP_LIMIT, runs=count))
    return tuple(declared)


def loop_names(placed: list[Placed], arcs: list[Arc]) -> list[str]:
    names = ["stop", "window", "step"]
    for item in placed:
        names += [confirm_name(item, node) for node in item.state.confirm]
        names += [figure_name(item, pin, figure) for pin in arcs[item.arc].pins for figure in ("delay", "slew")]
    return names


def part_deck(name: str, title: str, header: liberty.LibraryHeader, header_text: str,
              subcircuit: netlist.Subcircuit, arcs: list[Arc], axes: Axes, placed: list[Placed]) -> ngspice.Deck:
    """One deck of the given instances, with the edge sources and load vectors that they use."""
    cell = subcircuit.name
    vdd = header.nom_voltage
    count = axes.count
    used = sorted({item.arc for item in placed})
    first_loads = {(index, pin): axes.loads[(index, pin)][0] * header.capacitance_scale
                   for index in used for pin in arcs[index].pins}

    edges = sorted({item.state.related_edge for item in placed}, key=EDGES.index)
    voltages, times = nldm.input_edge(header, axes.index_1[0])
    sources = []
    for edge in edges:
        points = nldm.pwl_points(edge, voltages, times, vdd)
        sources.append(f"V{edge_node(edge)} {edge_node(edge)} 0 pwl(" +
                       " ".join(f"{t:.12e} {v:.6f}" for t, v in points) + ")")
    instances = []
    for item in placed:
        loads = {pin: first_loads[(item.arc, pin)] for pin in arcs[item.arc].pins}
        instances += instance_lines(item, arcs[item.arc], subcircuit, loads, vdd) + [""]
    loads = [f"compose {load_vector(index, pin)} values " +
             " ".join(f"{load * header.capacitance_scale:.9e}" for load in axes.loads[(index, pin)])
             for index in used for pin in arcs[index].pins]

    point = point_lines(cell, placed, arcs, header)
    rows = []
    for row, transition in enumerate(axes.index_1):
        rows += row_lines(row, transition, count, header, edges, point)

    text = ngspice.render(
        "sinks", title=title, header=header_text, netlist=str(Path(subcircuit.path).resolve()), vdd=f"{vdd:g}",
        sources="\n".join(sources), instances="\n".join(instances), loads="\n".join(loads),
        first_reach=f"{FIRST_WINDOW:.9e}", first_least=f"{FIRST_STEP * STEPS_PER_SLEW:.9e}",
        rows="\n".join(rows))
    points = len(axes.index_1) * count
    return ngspice.Deck(name, text, loops={loop: points for loop in loop_names(placed, arcs)},
                        max_points=MAX_POINTS, transients=transients(header, axes.index_1, count))


def cell_decks(name: str, header: liberty.LibraryHeader, header_text: str, subcircuit: netlist.Subcircuit,
               arcs: list[Arc], axes: Axes, limit: int = PART_LIMIT) -> list[tuple[ngspice.Deck, list[Placed]]]:
    """A deck for each part of the cell's placed instances, with the instances that it places."""
    cell = subcircuit.name
    check_arcs(cell, arcs, subcircuit)

    # compose makes a scalar of one value, which the alter lines cannot index
    if axes.count < 2:
        raise SinkError(f"{cell}: a deck of {axes.count} load cannot index its load vectors")

    parts = parts_of(placed_instances(arcs), limit)
    decks = []
    for number, placed in enumerate(parts, 1):
        title = cell if len(parts) == 1 else f"{cell}, part {number} of {len(parts)}"
        deck = part_deck(part_name(name, number, len(parts)), title, header, header_text, subcircuit, arcs, axes,
                         placed)
        decks.append((deck, placed))
    return decks


# FIGURES

@dataclass
class Point:
    """A run's window and step, its greatest delay plus slew, and what it gives the next run."""
    row: int
    column: int
    window: float
    step: float
    reach: float
    following: float
    least: float


def points_of(result: ngspice.Result, placed: list[Placed], arcs: list[Arc], axes: Axes,
              header: liberty.LibraryHeader) -> list[Point]:
    count = axes.count
    points = []
    for index, (stop, window, step) in enumerate(zip(result.loops["stop"], result.loops["window"],
                                                     result.loops["step"])):
        row, column = divmod(index, count)

        # The stop time carries its own six-digit rounding, of the stop and not of the window
        ran = float(stop) - crossing_time(header, axes.index_1[row])
        if not abs(ran - float(window)) <= ECHO_TOLERANCE * float(stop):
            raise SinkError(f"{result.name} run {index} (row {row}, load {column}): stopped {ran:.6g} s "
                            f"after the crossing, its window is {float(window):.6g} s")
        spans, windows, slews = [], [], []
        for item in placed:
            for pin in arcs[item.arc].pins:
                delay = float(result.loops[figure_name(item, pin, "delay")][index])
                slew = float(result.loops[figure_name(item, pin, "slew")][index])
                spans.append(delay + slew)
                windows.append(DELAY_MULTIPLE * delay + SLEW_MULTIPLE * slew)
                slews.append(slew)
        points.append(Point(row, column, float(window), float(step), max(spans), max(windows), min(slews)))
    return points


def check_margin(window: float, reach: float, where: str) -> None:
    if not reach > 0 or MARGIN * reach > window:
        raise SinkError(f"{where}: delay plus slew of {reach * 1e12:.4g} ps does not fit {MARGIN:g} times "
                        f"into the window of {window * 1e12:.4g} ps")


def expected_run(previous: Point | None) -> tuple[float, float]:
    """Window and maximum step that a run takes from the run before it."""
    if previous is None:
        return FIRST_WINDOW, FIRST_STEP
    return previous.following, max(previous.least / STEPS_PER_SLEW, STEP_FLOOR)


def check_runs(points: list[Point], count: int, where: str) -> None:
    """Each run's window against its margin, and its window and step against the rule."""
    for index, point in enumerate(points):
        at = f"{where} run {index} (row {point.row}, load {point.column})"
        if point.column == 0:
            previous = points[index - count] if index >= count else None
        else:
            previous = points[index - 1]
        window, step = expected_run(previous)
        for name, value, wanted in (("window", point.window, window), ("step", point.step, step)):
            if not abs(value - wanted) <= ECHO_TOLERANCE * wanted:
                raise SinkError(f"{at}: {name} {value:.6g} s, the rule gives {wanted:.6g} s")
        check_margin(point.window, point.reach, at)


def check_confirms(result: ngspice.Result, placed: list[Placed], vdd: float, where: str) -> None:
    for item in placed:
        for node, level in item.state.confirm.items():
            values = np.asarray(result.loops[confirm_name(item, node)], dtype=float)
            lost = np.flatnonzero(~(np.abs(values - level * vdd) <= CONFIRM_TOLERANCE * vdd))
            if lost.size:
                worst = int(lost[0])
                raise SinkError(f"{where}: state {item.state.name} lost {node} at run {worst}: "
                                f"{values[worst]:.3f} V at the related pin's crossing, set to {level * vdd:.3f} V")


def check_figures(result: ngspice.Result, placed: list[Placed], arcs: list[Arc], where: str) -> None:
    """Every state's delay and slew above zero, so that a lost state cannot give a table entry."""
    for item in placed:
        for pin in arcs[item.arc].pins:
            for figure in ("delay", "slew"):
                values = np.asarray(result.loops[figure_name(item, pin, figure)], dtype=float)
                bad = np.flatnonzero(~(values > 0))
                if bad.size:
                    raise SinkError(f"{where}: state {item.state.name} {pin} {figure} at run {int(bad[0])} is "
                                    f"{values[bad[0]]:.6g} s, not above zero")


def slowest(figures: dict[str, np.ndarray]) -> tuple[np.ndarray, np.ndarray]:
    """Greatest figure over the side states at each point, and the state that gave it."""
    if not figures:
        raise SinkError("no side state to take the slowest of")
    names = list(figures)
    stacked = np.stack([np.asarray(figures[name], dtype=float) for name in names])
    if not np.all(np.isfinite(stacked)):
        raise SinkError("a side state's figure is not finite")
    chosen = np.argmax(stacked, axis=0)
    return np.max(stacked, axis=0), np.array(names, dtype=object)[chosen]


@dataclass
class Part:
    """A deck's result and the instances that the deck placed."""
    result: ngspice.Result
    placed: list[Placed]


@dataclass
class SideStates:
    """Each table's slowest figures, how often each state gave them, and the greatest spread."""
    values: dict[str, np.ndarray]
    chosen: dict[str, dict[str, int]]
    spread: dict[str, float]


def arc_values(parts: list[Part], index: int, pin: str, shape: tuple[int, int]) -> SideStates:
    values, chosen, spread = {}, {}, {}
    for edge in EDGES:
        held = [(part, item) for part in parts for item in part.placed
                if item.arc == index and item.state.edges[pin] == edge]
        states = [item for _, item in held]
        decks = " and ".join(dict.fromkeys(part.result.name for part, _ in held)) or "no deck"
        for kind, figure in ((DELAY[edge], "delay"), (SLEW[edge], "slew")):
            figures = {item.state.name: part.result.loops[figure_name(item, pin, figure)] for part, item in held}
            try:
                worst, names = slowest(figures)
            except SinkError as error:
                raise SinkError(f"{decks} arc {index} {pin} {kind}: {error}") from None
            values[kind] = worst.reshape(shape)
            chosen[kind] = {item.state.name: int(np.sum(names == item.state.name)) for item in states}
            least = np.min(np.stack([np.asarray(value, dtype=float) for value in figures.values()]), axis=0)
            spread[kind] = float(np.max(worst - least))
    return SideStates(values, chosen, spread)


def greatest_window(runs: dict[str, list[Point]]) -> float:
    """Greatest window over the runs of every part, keyed by deck."""
    _check_parts_ran(runs)
    return max(point.window for points in runs.values() for point in points)


def least_step(runs: dict[str, list[Point]]) -> float:
    """Least maximum step over the runs of every part, keyed by deck."""
    _check_parts_ran(runs)
    return min(point.step for points in runs.values() for point in points)


def _check_parts_ran(runs: dict[str, list[Point]]) -> None:
    if not runs:
        raise SinkError("no part to take the runs of")
    for name, points in runs.items():
        if not points:
            raise SinkError(f"{name}: no run")


# RESULTS

def results_folder(corner: str, root: Path = Path("build")) -> Path:
    return root / "results" / corner / "sinks"


def result_path(corner: str, cell: str, root: Path = Path("build")) -> Path:
    return results_folder(corner, root) / f"{cell}.json"


def run_path(corner: str, root: Path = Path("build")) -> Path:
    return results_folder(corner, root) / "run.json"


def _read_json(path: Path, what: str) -> dict:
    return read_json(path, SinkError, f"no {what}; run polar sinks", f"garbled {what}")


def read_result(corner: str, cell: str, root: Path = Path("build")) -> dict:
    return _read_json(result_path(corner, cell, root), f"sink arc results of {cell}")


def read_results(corner: str, cells, root: Path = Path("build")) -> dict[str, dict]:
    return {cell: read_result(corner, cell, root) for cell in cells}


def read_run(corner: str, root: Path = Path("build")) -> dict:
    return _read_json(run_path(corner, root), "sink arc run summary")


def check_parts(parts: list[Part], arcs: list[Arc], cell: str) -> None:
    """The parts together hold every placed instance of the cell once, in order."""
    held = [item for part in parts for item in part.placed]
    wanted = placed_instances(arcs)
    if held != wanted:
        raise SinkError(f"{cell}: the parts hold the instances {[item.label for item in held]}, "
                        f"the arcs place {[item.label for item in wanted]}")


def cell_result(name: str, parts: list[Part], cell: str, corner: str, arcs: list[Arc], axes: Axes,
                header: liberty.LibraryHeader) -> dict:
    """A cell's tables from the results of its parts. `name` is the cell's deck name, which its parts share."""
    check_parts(parts, arcs, cell)
    runs = {}
    for part in parts:
        result, placed = part.result, part.placed
        where = f"{result.name} {cell}"
        missing = [loop for loop in loop_names(placed, arcs) if loop not in result.loops]
        if missing:
            raise SinkError(f"{where}: measure {missing[0]} missing ({len(missing)} in all)")
        check_confirms(result, placed, header.nom_voltage, where)
        check_figures(result, placed, arcs, where)
        points = points_of(result, placed, arcs, axes, header)
        check_runs(points, axes.count, where)
        runs[result.name] = points

    shape = (len(axes.index_1), axes.count)
    entries = []
    for index, arc in enumerate(arcs):
        tables = {}
        for pin in arc.pins:
            sides = arc_values(parts, index, pin, shape)
            values = sides.values
            grid = axes.grids[(index, pin)]
            sampled = nldm.Sampled(list(axes.index_1), list(axes.loads[(index, pin)]), values)
            refinement = nldm.refine(sampled)
            tables[pin] = {
                "grid": {"index_1": list(grid.index_1), "index_2": list(grid.index_2)},
                "time_scale": header.time_scale, "capacitance_scale": header.capacitance_scale,
                "index_1": sampled.index_1, "index_2": sampled.index_2,
                "values": {kind: values[kind].tolist() for kind in KINDS},
                "slowest": sides.chosen, "spread": sides.spread,
                "refinement": {"rows": refinement.rows, "columns": refinement.columns,
                               "added": [asdict(entry) for entry in refinement.added],
                               "misses": [asdict(entry) for entry in refinement.misses]},
            }
        entries.append({"related_pin": arc.related_pin, "pins": list(arc.pins), "timing_type": arc.timing_type,
                        "timing_sense": arc.timing_sense, "states": [state.name for state in arc.states],
                        "tables": tables})
    return {"cell": cell, "corner": corner, "view": "extracted", "deck": name, "decks": list(runs),
            "arcs": entries, "greatest_window": greatest_window(runs), "least_step": least_step(runs)}


def simulated_seconds(result: ngspice.Result) -> float:
    """Simulated time of every run, from the stop times that the deck printed."""
    return float(np.sum(result.loops["stop"]))


# ENTRY POINT

def built_arcs(cells=None, path: Path = ARCS) -> dict[str, list[Arc]]:
    table = load_arcs(path)
    chosen = [cell for cell in kit.SINKS if cell in table] if cells is None else list(cells)
    unknown = [cell for cell in chosen if cell not in table]
    if unknown:
        raise SinkError(f"{path}: no arcs for {unknown[0]}")
    return {cell: table[cell] for cell in chosen}


def characterise(corner: Corner, workers: int, cells=None, root: Path = Path("build"),
                 command: str = "") -> dict:
    started = time.monotonic()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    header = liberty.load(kit.KIT, corner)
    header_text = header_lines(corner, header)
    chosen = built_arcs(cells)

    run_path(corner.name, root).unlink(missing_ok=True)
    names, grids, decks = {}, {}, []
    for cell, arcs in chosen.items():
        result_path(corner.name, cell, root).unlink(missing_ok=True)
        subcircuit = netlist.read_subcircuit(netlist.netlist_path("extracted", cell, root), cell)
        names[cell] = f"{corner.name}_sinks_{short(cell)}"
        grids[cell] = cell_axes(header, cell, arcs)
        for deck, placed in cell_decks(names[cell], header, header_text, subcircuit, arcs, grids[cell]):
            decks.append((cell, deck, placed))

    # The largest decks go first, so that no worker is left with one at the end
    order = sorted(decks, key=lambda item: -len(item[2]))
    results = ngspice.run_all([deck for _, deck, _ in order], workers, root=root / "runs" / f"{corner.name}_sinks")
    by_deck = {deck.name: result for (_, deck, _), result in zip(order, results)}

    entries = []
    for (cell, _, placed), result in zip(order, results):
        entry = ngspice.entry(result, cell=cell, instances=len(placed))
        entry["declared_ns"] = entry["simulated_ns"]
        entry["simulated_ns"] = simulated_seconds(result) * 1e9
        entries.append(entry)

    for cell, arcs in chosen.items():
        parts = [Part(by_deck[deck.name], placed) for owner, deck, placed in decks if owner == cell]
        data = cell_result(names[cell], parts, cell, corner.name, arcs, grids[cell], header)
        write_json(result_path(corner.name, cell, root), data)

    summary = {
        "command": command, "started": stamp, "corner": corner.name, "workers": workers,
        "wall_seconds": round(time.monotonic() - started, 1), **ngspice.totals(entries),
        "model_loads": len(results), "cells": list(chosen), "runs": entries,
    }
    write_json(run_path(corner.name, root), summary)
    return summary


# WRITTEN ARCS

def template_name(cell: str, arc: dict, pin: str, rows: int, columns: int) -> str:
    return f"polar_{short(cell)}_{arc['related_pin'].lower()}_{pin.lower()}_{rows}x{columns}"


def arc_tables(result: dict, header: liberty.LibraryHeader) -> tuple[list[ArcTables], list[tuple[str, str, float]]]:
    """The written tables of a cell's arcs, and each left out with its worst ratio to the arc bound."""
    cell = result.get("cell") if isinstance(result, dict) else None
    if not isinstance(cell, str) or not cell:
        raise SinkError(f"sink arc results name no cell: {cell!r}")
    written, left = [], []
    try:
        arcs = result["arcs"]
        for arc in arcs:
            for pin in arc["pins"]:
                table = arc["tables"][pin]
                sampled = nldm.sampled_from(table)
                refinement = nldm.refinement_from(table)
                if refinement.arc_misses:
                    worst = max(miss.arc_ratio for miss in refinement.arc_misses)
                    left.append((arc["related_pin"], pin, worst))
                    continue
                tables = nldm.final_tables(sampled, refinement)
                first = tables[KINDS[0]]
                written.append(ArcTables(
                    pin=pin, related_pin=arc["related_pin"], timing_sense=arc["timing_sense"],
                    timing_type=arc["timing_type"],
                    template=template_name(cell, arc, pin, len(first.index_1), len(first.index_2)),
                    index_1=tuple(first.index_1), index_2=tuple(first.index_2),
                    tables={kind: [[value / header.time_scale for value in row] for row in t.values]
                            for kind, t in tables.items()}))
    except (AttributeError, KeyError, TypeError) as error:
        raise SinkError(f"sink arc results of {cell} are garbled: {error!r}") from None
    except nldm.NldmError as error:
        raise SinkError(f"sink arc results of {cell}: {error}") from None
    return written, left
