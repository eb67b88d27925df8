import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from ..run import kit
from ..library import liberty
from ..library.table import Table, TableError
from ..tables.outputcurrent import OutputCurrent
from . import modal, rcdeck, wire
from .rcdeck import Thresholds
from .spef import RcTree

EDGES = ("rise", "fall")
DELAY_KIND = {"rise": "cell_rise", "fall": "cell_fall"}
SLEW_KIND = {"rise": "rise_transition", "fall": "fall_transition"}
TEMPLATE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

# Pi classification, as fractions of the total capacitance and of Rd times the total
CLASSIFY_LIMIT = 1e-3

TOLERANCE = 1e-3
MAX_STEPS = 50

# Share of the load within which a negative apparent capacitance is taken as 0
OWN_ROUNDING = 1e-9

# Fractions of the swing where the straight pieces of the output current meet, and the least
# piece above a start
CURRENT_BREAKS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98)
CURRENT_GAP = 0.02

# The slew grows with dt only in second order near dt = 0, so a slew within this share of
# the step's would fit a dt of several ps from rounding alone. We take the step there.
STEP_TOLERANCE = 1e-6

# Resistances tried, evenly in log, before the least misfit is refined between two of them
RESISTANCE_TRIALS = 48



LUMPED, ONE_POLE, PI = "lumped", "one_pole", "pi"

class CeffError(Exception):
    pass


# DRIVER TABLES

@dataclass(frozen=True)
class DriverTables:
    """Delay and slew of one arc by output edge, as the Liberty gives them.

    The tables stay in the library's units, as in the file, and each lookup scales seconds
    and farads to those units and the value back to seconds.
    """

    cell: str
    delay: dict[str, Table]
    slew: dict[str, Table]
    time_scale: float = 1.0
    capacitance_scale: float = 1.0

    @property
    def index_1(self) -> list[float]:
        return [value * self.time_scale for value in self.delay["rise"].index_1]

    @property
    def index_2(self) -> list[float]:
        return [value * self.capacitance_scale for value in self.delay["rise"].index_2]

    def value(self, kind: str, edge: str, slew: float, load: float, what: str) -> float:
        table = (self.delay if kind == "delay" else self.slew)[edge]
        try:
            return table.lookup(slew / self.time_scale, load / self.capacitance_scale) * self.time_scale
        except TableError as error:
            raise CeffError(f"{what}: {error}") from None


def driver_tables(header: liberty.LibraryHeader, cell: str = kit.DRIVER, pin: str = "X",
                  related_pin: str = "A") -> DriverTables:
    reference = header.cells.get(cell)
    if reference is None:
        raise CeffError(f"{header.path}: no cell {cell}")
    found = {}
    for timing in reference.timing:
        if timing.pin != pin or timing.related_pin != related_pin:
            continue
        if timing.kind in found:
            raise CeffError(f"{header.path}: {cell} {related_pin} to {pin} has two {timing.kind} tables")
        found[timing.kind] = timing

    tables = {}
    for kind in (*DELAY_KIND.values(), *SLEW_KIND.values()):
        if kind not in found:
            raise CeffError(f"{header.path}: {cell} {related_pin} to {pin} has no {kind} table")
        timing = found[kind]
        template = header.templates.get(timing.template)
        variables = (template.variable_1, template.variable_2) if template else None
        if variables != TEMPLATE_VARIABLES:
            raise CeffError(f"{header.path}: {cell} {kind} template {timing.template} has variables {variables}, "
                            f"expected {TEMPLATE_VARIABLES}")
        if timing.table.index_2 is None:
            raise CeffError(f"{header.path}: {cell} {kind} has one axis, not two")
        if min(len(timing.table.index_1), len(timing.table.index_2)) < 2:
            raise CeffError(f"{header.path}: {cell} {kind} has an axis of one point, and Rd needs an interval")
        tables[kind] = timing.table
    axes = {(tuple(table.index_1), tuple(table.index_2)) for table in tables.values()}
    if len(axes) != 1:
        raise CeffError(f"{header.path}: {cell} {related_pin} to {pin} tables do not share one grid")
    return DriverTables(cell, {edge: tables[DELAY_KIND[edge]] for edge in EDGES},
                        {edge: tables[SLEW_KIND[edge]] for edge in EDGES}, header.time_scale,
                        header.capacitance_scale)


def outside(tables: DriverTables, slew: float, load: float, what: str) -> list[str]:
    """Flags for a lookup that the table extrapolates."""
    flags = []
    for value, axis, name in ((slew, tables.index_1, "input slew"), (load, tables.index_2, what)):
        if value < axis[0]:
            flags.append(f"{name} below the table")
        elif value > axis[-1]:
            flags.append(f"{name} beyond the table")
    return flags


# RECEIVER LOAD

def window_capacitance(first: float, second: float, levels: Thresholds, edge: str) -> float:
    """Mean of the two receiver capacitances over the slew window, each weighted by its span."""
    lower, upper = _slew_span(levels, edge)
    middle = levels.rising(levels.sink, edge)
    return (first * (middle - lower) + second * (upper - middle)) / (upper - lower)


def sink_loads(tree: RcTree, header: liberty.LibraryHeader, edge: str) -> tuple[dict[str, float], list[str]]:
    """Each sink's load in farads over the slew window of the edge, and flags.

    A pin that our Liberty gives no receiver capacitance loads with its rise_capacitance or
    fall_capacitance and is flagged.
    """
    levels = rcdeck.thresholds(header, edge)
    try:
        loads = wire.pin_capacitances(tree, header, edge)
    except wire.WireError as error:
        raise CeffError(str(error)) from None
    flags = []
    for sink in tree.sinks:
        try:
            receivers = liberty.receiver_capacitances(header, sink.cell)
        except liberty.LibertyError as error:
            raise CeffError(f"net {tree.net}: sink {sink.name}: {error}") from None
        pair = receivers.get(sink.pin, {}).get(edge)
        if pair is None:
            flags.append(f"{sink.name} has no receiver capacitance")
            continue
        loads[sink.name] = window_capacitance(pair[0], pair[1], levels, edge)
    return loads, flags


# LOAD

@dataclass(frozen=True)
class Load:
    kind: str
    near: float
    resistance: float
    far: float
    reason: str = ""

    @property
    def total(self) -> float:
        return self.near + self.far


def classify(pi: wire.PiModel, driver_resistance: float, net: str) -> Load:
    """The pi model, or the lumped or one-pole load that stands for it where the closed form fails."""
    for name in ("near", "resistance", "far"):
        value = getattr(pi, name)
        if not math.isfinite(value) or value < 0:
            raise CeffError(f"net {net}: pi model {name} is {value!r}")
    if not math.isfinite(driver_resistance) or driver_resistance <= 0:
        raise CeffError(f"net {net}: driver resistance is {driver_resistance!r}")
    total = pi.near + pi.far
    if not total > 0:
        raise CeffError(f"net {net}: pi model has no capacitance")
    if pi.far < CLASSIFY_LIMIT * total:
        return Load(LUMPED, total, 0.0, 0.0, "C_far below 1e-3 of the total")
    if pi.resistance * pi.far < CLASSIFY_LIMIT * driver_resistance * total:
        return Load(LUMPED, total, 0.0, 0.0, "R C_far below 1e-3 of Rd times the total")
    if pi.near < CLASSIFY_LIMIT * total:
        return Load(ONE_POLE, 0.0, pi.resistance, total, "C_near below 1e-3 of the total")
    return Load(PI, pi.near, pi.resistance, pi.far)


# THEVENIN SOURCE

@dataclass(frozen=True)
class Source:
    """Saturated ramp from start to start + transition, behind resistance."""

    resistance: float
    start: float
    transition: float
    stepped: bool


def slope_loads(axis: list[float], total: float) -> tuple[float, float]:
    """The grid loads around the total: its interval, both neighbours of a grid point, or an end."""
    if total <= axis[0]:
        return axis[0], axis[1]
    if total >= axis[-1]:
        return axis[-2], axis[-1]
    for low, high in zip(axis, axis[1:]):
        if low < total < high:
            return low, high
    index = axis.index(total)
    return axis[index - 1], axis[index + 1]


def driver_resistance(tables: DriverTables, edge: str, input_slew: float, total: float,
                      levels: Thresholds, net: str) -> float:
    """Rd of the one source that best meets the table at both grid loads around the total.

    The source is fitted at the lower grid load, where a ramp shows most in the slew, and Rd
    is the resistance at which that source, into the upper grid load, gives the table's delay
    and slew there with the least summed square of relative errors. For a ramp behind a
    resistor this is that resistor exactly. The bare ln 2 rule on the delay slope is up to
    12% off for ramps of 50 to 200 ps into 200 fF, and matching only the delay difference
    is stationary at the true Rd, so it has no clean root.
    """
    if not math.isfinite(total) or total <= 0:
        raise CeffError(f"net {net}: total capacitance {total!r}")
    what = f"net {net} {edge} Rd"
    low, high = slope_loads(tables.index_2, total)
    table = {load: (tables.value("delay", edge, input_slew, load, what),
                    tables.value("slew", edge, input_slew, load, what)) for load in (low, high)}
    rise = table[high][0] - table[low][0]
    fraction = levels.rising(levels.driver, edge)
    guess = rise / ((high - low) * -math.log(1.0 - fraction))
    if not math.isfinite(guess) or guess <= 0 or not min(table[low][1], table[high][1]) > 0:
        raise CeffError(f"net {net}: {edge} delay rises {rise!r} s from {low:.6g} to {high:.6g} F "
                        f"with slews {table[low][1]!r} and {table[high][1]!r} s, which gives no driver resistance")
    lower, upper = _slew_span(levels, edge)

    def misfit(logarithm):
        resistance = math.exp(logarithm)
        source = fit_source(resistance, low, *table[low], levels, edge, net)
        constant = resistance * high
        delay = source.start + _lumped_crossing(constant, source.transition, fraction)
        slew = (_lumped_crossing(constant, source.transition, upper)
                - _lumped_crossing(constant, source.transition, lower)) / levels.derate
        return ((delay - table[high][0]) / table[high][0]) ** 2 + ((slew - table[high][1]) / table[high][1]) ** 2

    trials = np.linspace(math.log(guess / 4), math.log(guess * 4), RESISTANCE_TRIALS)
    values = [misfit(value) for value in trials]
    best = int(np.argmin(values))
    if best in (0, len(trials) - 1):
        raise CeffError(f"net {net}: {edge} the best driver resistance lies at the end of {guess / 4:.4g} to "
                        f"{guess * 4:.4g} ohm for the table at {low:.6g} and {high:.6g} F")
    found = minimize_scalar(misfit, bounds=(trials[best - 1], trials[best + 1]), method="bounded",
                            options={"xatol": 1e-10})
    resistance = math.exp(found.x)
    return min(resistance, step_limit(tables.value("slew", edge, input_slew, total, what), total, levels, edge))


def step_limit(slew: float, capacitance: float, levels: Thresholds, edge: str) -> float:
    """Rd whose step into the capacitance gives this slew.

    A driver whose delay grows faster with load than its slew allows for a resistor acts
    more like a current source, and Rd from its delay slope makes a step into the total
    slower than the table. We hold Rd at this limit so that the lumped model can meet the
    table's slew at every Ceff up to the total.
    """
    lower, upper = _slew_span(levels, edge)
    return slew * levels.derate / (capacitance * math.log((1.0 - lower) / (1.0 - upper)))


def _slew_span(levels: Thresholds, edge: str) -> tuple[float, float]:
    return tuple(sorted((levels.rising(levels.lower, edge), levels.rising(levels.upper, edge))))


def _lumped_crossing(constant: float, transition: float, fraction: float) -> float:
    """Crossing of a ramp through one pole, in closed form after the ramp ends."""
    if constant == 0:
        return fraction * transition
    if transition == 0:
        return -constant * math.log1p(-fraction)
    ratio = transition / constant
    # log(expm1(ratio)) written so that a ramp of many time constants does not overflow
    after = constant * (ratio + math.log(-math.expm1(-ratio)) - math.log(ratio * (1.0 - fraction)))
    if after >= transition:
        return after
    return brentq(lambda time: time / transition - (1.0 - math.exp(-time / constant)) / ratio - fraction,
                  0.0, transition, xtol=transition * 1e-14, maxiter=200)


def lumped_slew(constant: float, transition: float, levels: Thresholds, edge: str) -> float:
    lower, upper = _slew_span(levels, edge)
    return (_lumped_crossing(constant, transition, upper)
            - _lumped_crossing(constant, transition, lower)) / levels.derate


def fit_source(resistance: float, capacitance: float, delay: float, slew: float, levels: Thresholds,
               edge: str, net: str) -> Source:
    """t0 and dt so that the source into a lumped capacitance meets the table's delay and slew.

    Where a step already gives the table's slew or more, the step is taken, because the slew
    does not move with dt there and the fit would be singular.
    """
    constant = resistance * capacitance
    lower, upper = _slew_span(levels, edge)
    if slew <= (1 + STEP_TOLERANCE) * lumped_slew(constant, 0.0, levels, edge):
        transition, stepped = 0.0, True
    else:
        # A ramp through one pole is never faster than the ramp, so this bounds dt from above
        longest = 1.01 * slew * levels.derate / (upper - lower) + constant
        if lumped_slew(constant, longest, levels, edge) < slew:
            raise CeffError(f"net {net}: {edge} no ramp meets slew {slew:.6g} s through {constant:.6g} s")
        transition = brentq(lambda dt: lumped_slew(constant, dt, levels, edge) - slew, 0.0, longest,
                            xtol=longest * 1e-12, maxiter=200)
        stepped = False
    start = delay - _lumped_crossing(constant, transition, levels.rising(levels.driver, edge))
    if not (math.isfinite(start) and math.isfinite(transition)):
        raise CeffError(f"net {net}: {edge} source fit gives start {start!r}, transition {transition!r}")
    return Source(resistance, start, transition, stepped)


def later_fraction(levels: Thresholds, edge: str) -> float:
    """The slew threshold that an edge reaches after its delay threshold, as a share of its swing."""
    return _slew_span(levels, edge)[1]


# OUTPUT CURRENT PIECES

def current_pieces(current: OutputCurrent, edge: str, start_fraction: float,
                   net: str) -> list[tuple[float, float, float, float]]:
    """The driver's output current above a fraction of the swing as straight pieces, each a source
    behind a resistance.

    Each piece is given as the fractions of the swing where it starts and ends, its
    resistance in ohms and its target as a fraction of the swing.
    """
    breaks = [start_fraction, *(value for value in CURRENT_BREAKS if value > start_fraction + CURRENT_GAP), 1.0]
    amperes = [float(current.current(edge, value)) for value in breaks]
    amperes[-1] = 0.0
    pieces = []
    for low, high, upper, lower in zip(breaks, breaks[1:], amperes, amperes[1:]):
        if not upper > lower:
            raise CeffError(f"net {net}: {edge} output current {upper!r} A at {low:g} of the swing does not "
                            f"fall to {lower!r} A at {high:g}")
        resistance = current.vdd * (high - low) / (upper - lower)
        pieces.append((low, high, resistance, low + upper * resistance / current.vdd))
    return pieces


def current_time(current: OutputCurrent, edge: str, start_fraction: float, later: float, net: str) -> float:
    """Seconds a farad that the output current takes from one fraction of the swing to a later one
    into a lumped load."""
    total = 0.0
    for low, high, resistance, target in current_pieces(current, edge, start_fraction, net):
        if low >= later:
            break
        total += resistance * math.log((target - low) / (target - min(high, later)))
    return total


def chain(first: modal.Waveform, join: float, pieces: list[tuple[float, float, float, float]],
          network: modal.Network) -> modal.Waveform:
    """The first waveform, then each piece from the pin's crossing of its fraction, the first at the join."""
    waveform, begin = first, join
    for number, (low, _, resistance, target) in enumerate(pieces):
        if number:
            begin = waveform.crossing(0, low)
        waveform = modal.joined(waveform, begin, resistance, target=target, network=network)
    return waveform


# CURRENT SOURCE

def output_capacitance(tables: DriverTables, current: OutputCurrent, edge: str, input_slew: float, load: float,
                       levels: Thresholds, net: str) -> float:
    """The driver's apparent capacitance at the pin, from the table's slew at this load.

    A lumped load behind the measured output current and this capacitance gives the
    table's slew. It holds the driver's own drain and overlap capacitance, and at small
    loads also the time that the input and the first stage still take to settle.
    """
    lower, upper = _slew_span(levels, edge)
    slew = tables.value("slew", edge, input_slew, load, f"net {net} {edge} output capacitance")
    time = current_time(current, edge, lower, upper, net)
    capacitance = slew * levels.derate / time - load

    # The pieces' time rounds a few ulps over an exact one, so a driver of no capacitance of
    # its own comes out a hair below zero
    if -OWN_ROUNDING * load <= capacitance < 0:
        capacitance = 0.0
    if not math.isfinite(capacitance) or capacitance < 0:
        raise CeffError(f"net {net}: {edge} the table's slew {slew:.6g} s at {load:.6g} F is below the measured "
                        f"current's {time * load:.6g} s, which leaves the driver no capacitance of its own")
    return capacitance


def with_pin(network: modal.Network, capacitance: float) -> modal.Network:
    loaded = np.array(network.capacitance)
    loaded[0] += capacitance
    return modal.Network(network.net, network.group, network.conductance, loaded)


def current_waveform(network: modal.Network, begin: float, pieces) -> modal.Waveform:
    """The network from rest at begin, driven by the straight pieces of the output current in turn."""
    resistance = pieces[0][2]
    first = modal.Waveform(modal.modes(network, resistance), begin, 0.0)
    return chain(first, begin, pieces, network)


def pi_network(load: Load, net: str) -> modal.Network:
    if load.kind == LUMPED:
        return modal.Network(net, (0,), np.zeros((1, 1)), np.array([load.near]))
    conductance = 1.0 / load.resistance
    return modal.Network(net, (0, 1), np.array([[conductance, -conductance], [-conductance, conductance]]),
                         np.array([load.near, load.far]))


@dataclass(frozen=True)
class Drive:
    capacitance: float
    own: float
    start: float
    steps: int
    table_delay: float
    table_slew: float


def iterate_current(load: Load, tables: DriverTables, current: OutputCurrent, edge: str, input_slew: float,
                    levels: Thresholds, net: str, limit: int = MAX_STEPS) -> Drive:
    """Ceff1, whose lumped charge at the delay threshold equals the pi's by the table's delay there.

    The source is the driver's measured output current with its apparent capacitance at
    Ceff1, started so that a lumped Ceff1 crosses the delay threshold at the table's delay.
    Placing the start on the lumped load, not on the pi, keeps it where the driver itself
    starts, so that a driver that is exactly a current and a capacitance gives its exact
    waveform into any load.
    """
    middle = levels.rising(levels.driver, edge)
    rest = current_time(current, edge, 0.0, middle, net)
    pieces = current_pieces(current, edge, 0.0, net)
    charged = pi_network(load, net).capacitance
    capacitance = load.total
    what = f"net {net} {edge} Ceff1"
    for step in range(1, limit + 1):
        delay = tables.value("delay", edge, input_slew, capacitance, what)
        own = output_capacitance(tables, current, edge, input_slew, capacitance, levels, net)
        start = delay - (capacitance + own) * rest
        try:
            waveform = current_waveform(with_pin(pi_network(load, net), own), start, pieces)
            updated = float(charged @ waveform.nodes(delay)) / middle
        except modal.ModalError as error:
            raise CeffError(str(error)) from None
        if not math.isfinite(updated) or updated <= 0:
            raise CeffError(f"net {net}: {edge} Ceff1 update gives {updated!r} F")
        if abs(updated - capacitance) < TOLERANCE * capacitance:
            delay = tables.value("delay", edge, input_slew, updated, what)
            slew = tables.value("slew", edge, input_slew, updated, what)
            own = output_capacitance(tables, current, edge, input_slew, updated, levels, net)
            return Drive(updated, own, delay - (updated + own) * rest, step, delay, slew)
        capacitance = updated
    raise CeffError(f"net {net}: {edge} Ceff1 did not converge in {limit} steps (last {capacitance:.6g} F)")


# TWO-POLE STUDY

def two_pole_figures(response: wire.Response, pin_delay: float, pin_slew: float, levels: Thresholds,
                     edge: str) -> tuple[float, float]:
    """A sink's two poles driven by the saturated ramp that has the pin's delay and slew."""
    lower, upper = _slew_span(levels, edge)
    transition = pin_slew * levels.derate / (upper - lower)
    start = pin_delay - levels.rising(levels.driver, edge) * transition
    try:
        crossings = [response.crossing(fraction, transition)
                     for fraction in (levels.rising(levels.sink, edge), lower, upper)]
    except wire.WireError as error:
        raise CeffError(str(error)) from None
    return start + crossings[0], (crossings[2] - crossings[1]) / levels.derate


# NET RESULTS

@dataclass(frozen=True)
class SinkResult:
    name: str
    cell: str | None
    pin: str
    delay: float
    slew: float
    elmore: float
    elmore_delay: float
    two_pole_delay: float
    two_pole_slew: float


@dataclass(frozen=True)
class EdgeResult:
    net: str
    edge: str
    input_slew: float
    total_capacitance: float
    pi: wire.PiModel
    load: Load
    driver_resistance: float
    ceff: float
    steps: int
    output_capacitance: float
    start: float
    table_delay: float
    table_slew: float
    second_capacitance: float
    tail_resistance: float
    join: float
    later: float
    pin_delay: float
    pin_slew: float
    sinks: tuple[SinkResult, ...]
    flags: tuple[str, ...] = field(default=())


def tree_figures(waveform: modal.Waveform, node: int, threshold: float, levels: Thresholds,
                 edge: str) -> tuple[float, float]:
    """Crossing of the threshold, from the driver input's crossing, and slew, of one node of the tree."""
    lower, upper = _slew_span(levels, edge)
    try:
        crossings = [waveform.crossing(node, fraction) for fraction in (levels.rising(threshold, edge), lower, upper)]
    except modal.ModalError as error:
        raise CeffError(str(error)) from None
    return crossings[0], (crossings[2] - crossings[1]) / levels.derate


def edge_delays(tree: RcTree, model: wire.NetModel, tables: DriverTables, current: OutputCurrent,
                levels: Thresholds, edge: str, input_slew: float, flags: tuple[str, ...] = ()) -> EdgeResult:
    net = tree.net
    if edge not in EDGES:
        raise CeffError(f"net {net}: edge {edge!r} is not rise or fall")
    if not math.isfinite(input_slew) or input_slew < 0:
        raise CeffError(f"net {net}: input slew {input_slew!r}")
    capacitance = np.array(model.capacitance, dtype=float)
    if capacitance.shape != (len(tree.nodes),):
        raise CeffError(f"net {net}: the net model holds {capacitance.size} node capacitances for "
                        f"{len(tree.nodes)} nodes")
    total = model.total_capacitance
    resistance = driver_resistance(tables, edge, input_slew, total, levels, net)
    load = classify(model.pi, resistance, net)
    drive = iterate_current(load, tables, current, edge, input_slew, levels, net)

    # Whole tree behind the measured current
    middle, later = levels.rising(levels.driver, edge), later_fraction(levels, edge)
    try:
        network = modal.network(tree, capacitance, resistance)
        waveform = current_waveform(with_pin(network, drive.own), drive.start,
                                    current_pieces(current, edge, 0.0, net))
        join = waveform.crossing(0, middle)
        crossing = waveform.crossing(0, later)

        # The tree's own charge, without the driver's apparent capacitance at the pin
        held = network.capacitance @ waveform.nodes(crossing) - network.capacitance @ waveform.nodes(join)
        second = float(held) / (later - middle)
    except modal.ModalError as error:
        raise CeffError(str(error)) from None
    tail_resistance = (1.0 - middle) * current.vdd / float(current.current(edge, middle))

    flags = [*flags, *outside(tables, input_slew, total, "total capacitance"),
             *outside(tables, input_slew, drive.capacitance, "Ceff1"),
             *outside(tables, input_slew, second, "Ceff2")]
    if second < drive.capacitance:
        flags.append("Ceff2 below Ceff1")

    pin_delay, pin_slew = tree_figures(waveform, 0, levels.driver, levels, edge)
    sinks = []
    for connection, figures in zip(tree.sinks, model.sinks):
        delay, slew = tree_figures(waveform, figures.node, levels.sink, levels, edge)
        two_pole_delay, two_pole_slew = two_pole_figures(figures.response, pin_delay, pin_slew, levels, edge)
        for name, value in (("delay", delay), ("slew", slew), ("two-pole delay", two_pole_delay),
                            ("two-pole slew", two_pole_slew)):
            if not math.isfinite(value):
                raise CeffError(f"net {net}: sink {connection.name} {edge} {name} is {value!r}")
        sinks.append(SinkResult(connection.name, connection.cell, connection.pin, delay, slew, figures.elmore,
                                pin_delay + figures.elmore, two_pole_delay, two_pole_slew))
    return EdgeResult(net, edge, input_slew, total, model.pi, load, resistance, drive.capacitance, drive.steps,
                      drive.own, drive.start, drive.table_delay, drive.table_slew, second, tail_resistance,
                      join, crossing, pin_delay, pin_slew, tuple(sinks),
                      tuple(dict.fromkeys(flags)))


def net_delays(tree: RcTree, header: liberty.LibraryHeader, current: OutputCurrent, input_slew: float,
               tables: DriverTables | None = None) -> dict[str, EdgeResult]:
    """Both edges of a net that our Liberty's clkbuf_8 drives, sinks loaded as our Liberty says."""
    if tree.driver.cell != kit.DRIVER:
        raise CeffError(f"net {tree.net}: driven by {tree.driver.cell or tree.driver.name}, not {kit.DRIVER}")
    tables = tables or driver_tables(header)
    if current.cell != tables.cell:
        raise CeffError(f"net {tree.net}: the output current is {current.cell}'s, the tables {tables.cell}'s")
    return {edge: loaded_edge_delays(tree, header, tables, current, edge, input_slew) for edge in EDGES}


def loaded_edge_delays(tree: RcTree, header: liberty.LibraryHeader, tables: DriverTables,
                       current: OutputCurrent, edge: str, input_slew: float) -> EdgeResult:
    """One edge of the net with its sinks loaded as our Liberty says."""
    loads, flags = sink_loads(tree, header, edge)
    try:
        model = wire.analyse(tree, loads)
    except wire.WireError as error:
        raise CeffError(str(error)) from None
    return edge_delays(tree, model, tables, current, rcdeck.thresholds(header, edge), edge, input_slew,
                       tuple(flags))
