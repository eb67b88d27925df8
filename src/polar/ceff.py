import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, minimize_scalar

from . import kit, liberty, rcdeck, wire
from .rcdeck import Thresholds
from .spef import RcTree
from .table import Table, TableError

EDGES = ("rise", "fall")
DELAY_KIND = {"rise": "cell_rise", "fall": "cell_fall"}
SLEW_KIND = {"rise": "rise_transition", "fall": "fall_transition"}
TEMPLATE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

# Pi classification, as fractions of the total capacitance and of Rd times the total
CLASSIFY_LIMIT = 1e-3

TOLERANCE = 1e-3
MAX_STEPS = 50

# The slew grows with dt only in second order near dt = 0, so a slew within this share of
# the step's would fit a dt of several ps from rounding alone. We take the step there.
STEP_TOLERANCE = 1e-6

# Resistances tried, evenly in log, before the least misfit is refined between two of them
RESISTANCE_TRIALS = 48

# A pin pole and a sink pole closer than this, relative, make the partial fractions of the
# series transfer cancel badly, so that sink is integrated on a grid instead.
POLE_MERGE = 1e-6
GRID_STEP = 0.1e-12

SETTLE_CONSTANTS = wire.SETTLE_CONSTANTS

LUMPED, ONE_POLE, PI = "lumped", "one_pole", "pi"

CALIBRATION = Path(__file__).parent / "data" / "calibration.toml"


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


# CALIBRATION

def read_calibration(path: Path = CALIBRATION) -> dict[tuple[str, str], dict[str, float]]:
    """Rd factors by corner and driver cell, each edge's chosen on the tuning trees."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CeffError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CeffError(f"{path}: not TOML: {error}") from None
    factors = {}
    for corner, cells in data.items():
        if not isinstance(cells, dict):
            raise CeffError(f"{path}: {corner} is not a table of cells")
        for cell, entry in cells.items():
            if not isinstance(entry, dict):
                raise CeffError(f"{path}: {corner}.{cell} is not a table")
            edges = {}
            for edge in EDGES:
                value = entry.get(edge)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                        or value <= 0:
                    raise CeffError(f"{path}: {corner}.{cell}.{edge} is {value!r}, not a positive factor")
                edges[edge] = float(value)
            factors[(corner, cell)] = edges
    return factors


def calibration_factor(corner: str, cell: str, edge: str, path: Path = CALIBRATION) -> float:
    """The driver's factor, or 1 for a driver that was never calibrated."""
    return read_calibration(path).get((corner, cell), {}).get(edge, 1.0)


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


# TRANSFER FUNCTIONS

@dataclass(frozen=True)
class Transfer:
    """H(s) = direct + sum of residue / (s - pole), with H(0) = 1."""

    direct: float
    poles: tuple[float, ...]
    residues: tuple[float, ...]

    def __post_init__(self):
        if len(self.poles) != len(self.residues):
            raise CeffError(f"transfer: {len(self.poles)} poles and {len(self.residues)} residues")
        for value in (self.direct, *self.poles, *self.residues):
            if not math.isfinite(value):
                raise CeffError(f"transfer: {value!r} among direct {self.direct!r}, poles {self.poles}, "
                                f"residues {self.residues}")
        if any(pole >= 0 for pole in self.poles):
            raise CeffError(f"transfer: poles {self.poles} are not all negative")
        if abs(self.at(0.0) - 1.0) > 1e-9:
            raise CeffError(f"transfer: H(0) is {self.at(0.0)!r}, not 1")

    def at(self, s: float) -> float:
        return self.direct + sum(residue / (s - pole) for pole, residue in zip(self.poles, self.residues))

    def ramp(self, times, transition: float) -> np.ndarray:
        """Response to an input rising linearly from 0 at t = 0 to 1 at t = transition."""
        times = np.asarray(times, dtype=float)
        if transition == 0:
            after = np.maximum(times, 0.0)
            values = np.where(times >= 0, self.direct, 0.0)
            for pole, residue in zip(self.poles, self.residues):
                values = values + residue / pole * np.expm1(pole * after)
            return values
        during = np.clip(times, 0.0, transition)
        late = np.maximum(times - transition, 0.0)
        rising = times < transition
        values = self.direct * during / transition
        for pole, residue in zip(self.poles, self.residues):
            early = np.expm1(pole * during) / (pole * transition) - during / transition
            settled = np.exp(pole * late) * (np.expm1(pole * transition) / (pole * transition)) - 1.0
            values = values + residue / pole * np.where(rising, early, settled)
        return values

    def settle(self, transition: float) -> float:
        constants = [-1.0 / pole for pole in self.poles]
        return transition + SETTLE_CONSTANTS * max(constants, default=0.0)

    def crossing(self, fraction: float, transition: float) -> float:
        """First time the ramp response reaches the fraction of its swing."""
        if not self.poles:
            return fraction * transition if self.direct > 0 else math.inf
        found = wire.first_crossing(self.ramp, self.poles, transition, fraction)
        if found is None:
            raise CeffError(f"transfer never reaches {fraction:g} of the swing within {self.settle(transition):.6g} s")
        return found


def one_pole(constant: float) -> Transfer:
    if constant == 0:
        return Transfer(1.0, (), ())
    pole = -1.0 / constant
    return Transfer(0.0, (pole,), (-pole,))


def _second_order(numerator: tuple[float, float], a1: float, a2: float) -> Transfer:
    """(n0 + n1 s) / (1 + a1 s + a2 s^2) with distinct real roots."""
    discriminant = a1 * a1 - 4.0 * a2
    if not discriminant > 0:
        raise CeffError(f"pi response: discriminant {discriminant!r} of 1 + {a1:g} s + {a2:g} s^2")
    q = -0.5 * (a1 + math.sqrt(discriminant))
    p1, p2 = q / a2, 1.0 / q
    n0, n1 = numerator
    k1 = (n0 + n1 * p1) / (a2 * (p1 - p2))
    k2 = (n0 + n1 * p2) / (a2 * (p2 - p1))
    return Transfer(0.0, (p1, p2), (k1, k2))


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


def pin_transfer(load: Load, driver_resistance: float) -> Transfer:
    """From the Thevenin source to the driver pin."""
    rd = driver_resistance
    if load.kind == LUMPED:
        return one_pole(rd * load.near)
    if load.kind == ONE_POLE:
        series = rd + load.resistance
        pole = -1.0 / (series * load.far)
        return Transfer(load.resistance / series, (pole,), (rd / (series * series * load.far),))
    a1 = rd * (load.near + load.far) + load.resistance * load.far
    a2 = rd * load.resistance * load.near * load.far
    return _second_order((1.0, load.resistance * load.far), a1, a2)


def far_transfer(load: Load, driver_resistance: float) -> Transfer:
    """From the Thevenin source to the far capacitor."""
    rd = driver_resistance
    if load.kind == LUMPED:
        return one_pole(rd * load.near)
    if load.kind == ONE_POLE:
        return one_pole((rd + load.resistance) * load.far)
    a1 = rd * (load.near + load.far) + load.resistance * load.far
    a2 = rd * load.resistance * load.near * load.far
    return _second_order((1.0, 0.0), a1, a2)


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
                      levels: Thresholds, net: str, factor: float = 1.0) -> float:
    """Rd of the one source that best meets the table at both grid loads around the total, times the factor.

    The source is fitted at the lower grid load, where a ramp shows most in the slew, and Rd
    is the resistance at which that source, into the upper grid load, gives the table's delay
    and slew there with the least summed square of relative errors. For a ramp behind a
    resistor this is that resistor exactly. The bare ln 2 rule on the delay slope is up to
    12% off for ramps of 50 to 200 ps into 200 fF, and matching only the delay difference
    is stationary at the true Rd, so it has no clean root.
    """
    if not math.isfinite(factor) or factor <= 0:
        raise CeffError(f"net {net}: {edge} driver resistance factor {factor!r}")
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
    resistance = factor * math.exp(found.x)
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


def charge(load: Load, source: Source, time: float) -> float:
    """Charge into the load by this time, in farads times the normalised swing."""
    if load.kind == LUMPED:
        return load.near * float(pin_transfer(load, source.resistance).ramp(time - source.start, source.transition))
    far = load.far * float(far_transfer(load, source.resistance).ramp(time - source.start, source.transition))
    if load.kind == ONE_POLE:
        return far
    return far + load.near * float(pin_transfer(load, source.resistance).ramp(time - source.start,
                                                                               source.transition))


# LOOP

@dataclass(frozen=True)
class Iteration:
    capacitance: float
    source: Source
    steps: int
    table_delay: float
    table_slew: float


def iterate(load: Load, resistance: float, tables: DriverTables, edge: str, input_slew: float,
            levels: Thresholds, net: str, limit: int = MAX_STEPS) -> Iteration:
    """Ceff whose lumped charge up to the delay threshold equals the pi model's over that time."""
    fraction = levels.rising(levels.driver, edge)
    capacitance = load.total
    what = f"net {net} {edge} Ceff"
    for step in range(1, limit + 1):
        delay = tables.value("delay", edge, input_slew, capacitance, what)
        slew = tables.value("slew", edge, input_slew, capacitance, what)
        if not slew > 0:
            raise CeffError(f"net {net}: {edge} table slew {slew!r} s at Ceff {capacitance:.6g} F")
        source = fit_source(resistance, capacitance, delay, slew, levels, edge, net)
        updated = charge(load, source, delay) / fraction
        if not math.isfinite(updated) or updated <= 0:
            raise CeffError(f"net {net}: {edge} Ceff update gives {updated!r} F")
        if abs(updated - capacitance) < TOLERANCE * capacitance:
            delay = tables.value("delay", edge, input_slew, updated, what)
            slew = tables.value("slew", edge, input_slew, updated, what)
            source = fit_source(resistance, updated, delay, slew, levels, edge, net)
            return Iteration(updated, source, step, delay, slew)
        capacitance = updated
    raise CeffError(f"net {net}: {edge} Ceff did not converge in {limit} steps (last {capacitance:.6g} F)")


# WAVEFORMS

def series(first: Transfer, response: wire.Response) -> Transfer | None:
    """first times the sink's transfer, or None where a pole of each nearly meet."""
    if not response.poles:
        return first
    for pole in first.poles:
        for other in response.poles:
            if abs(pole - other) < POLE_MERGE * max(abs(pole), abs(other)):
                return None

    def sink_at(s):
        return sum(residue / (s - pole) for pole, residue in zip(response.poles, response.residues))

    poles = [*first.poles, *response.poles]
    residues = [residue * sink_at(pole) for pole, residue in zip(first.poles, first.residues)]
    residues += [residue * first.at(pole) for pole, residue in zip(response.poles, response.residues)]
    return Transfer(0.0, tuple(poles), tuple(residues))


def _state_space(first: Transfer, response: wire.Response):
    """Diagonal realisations of both transfers in cascade, as A, B, C."""
    n, m = len(first.poles), len(response.poles)
    a = np.zeros((n + m, n + m))
    b = np.zeros(n + m)
    c = np.zeros(n + m)
    a[:n, :n] = np.diag(first.poles)
    b[:n] = 1.0
    # The sink's input is the pin voltage, direct part included
    a[n:, n:] = np.diag(response.poles)
    a[n:, :n] = np.outer(np.ones(m), first.residues)
    b[n:] = first.direct
    c[n:] = response.residues
    return a, b, c


def grid_crossings(first: Transfer, response: wire.Response, transition: float, fractions) -> list[float]:
    """Crossings of the cascade's ramp response by exact integration on a grid of at most 0.1 ps."""
    a, b, c = _state_space(first, response)
    size = len(b)
    end = first.settle(transition) + SETTLE_CONSTANTS * max(-1.0 / pole for pole in response.poles)
    step = transition / math.ceil(transition / GRID_STEP) if transition > 0 else GRID_STEP
    count = int(math.ceil(end / step)) + 1

    # First-order hold is exact for the ramp, whose corners sit on the grid
    block = np.zeros((size + 2, size + 2))
    block[:size, :size] = a * step
    block[:size, size] = b * step
    block[size, size + 1] = 1.0
    exponential = expm(block)
    phi = exponential[:size, :size]
    gamma_1 = exponential[:size, size + 1]
    gamma_0 = exponential[:size, size] - gamma_1

    ramp_steps = round(transition / step) if transition > 0 else 0
    inputs = np.ones(count + 1)
    if ramp_steps:
        inputs[:ramp_steps + 1] = np.arange(ramp_steps + 1) / ramp_steps
    state = np.zeros(size)
    outputs = np.zeros(count)
    for index in range(1, count):
        state = phi @ state + gamma_0 * inputs[index - 1] + gamma_1 * inputs[index]
        outputs[index] = c @ state
    times = np.arange(count) * step
    crossings = []
    for fraction in fractions:
        reached = np.flatnonzero(outputs >= fraction)
        if reached.size == 0:
            raise CeffError(f"grid response never reaches {fraction:g} of the swing within {end:.6g} s")
        index = reached[0]
        if index == 0:
            crossings.append(0.0)
            continue
        low, high = outputs[index - 1], outputs[index]
        crossings.append(float(times[index - 1] + (fraction - low) / (high - low) * step))
    return crossings


def _figures(crossings: list[float], start: float, levels: Thresholds) -> tuple[float, float]:
    threshold, lower, upper = crossings
    return start + threshold, (upper - lower) / levels.derate


def waveform_figures(transfer: Transfer, source: Source, threshold: float, levels: Thresholds,
                     edge: str) -> tuple[float, float]:
    """Crossing of the threshold, from the driver input's crossing, and slew."""
    lower, upper = _slew_span(levels, edge)
    fractions = (levels.rising(threshold, edge), lower, upper)
    return _figures([transfer.crossing(fraction, source.transition) for fraction in fractions], source.start,
                    levels)


def sink_figures(pin: Transfer, response: wire.Response, source: Source, levels: Thresholds,
                 edge: str) -> tuple[float, float, str]:
    cascade = series(pin, response)
    if cascade is not None:
        delay, slew = waveform_figures(cascade, source, levels.sink, levels, edge)
        return delay, slew, "closed form"
    lower, upper = _slew_span(levels, edge)
    fractions = (levels.rising(levels.sink, edge), lower, upper)
    delay, slew = _figures(grid_crossings(pin, response, source.transition, fractions), source.start, levels)
    return delay, slew, "grid"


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
    method: str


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
    source: Source
    table_delay: float
    table_slew: float
    pin_delay: float
    pin_slew: float
    sinks: tuple[SinkResult, ...]
    factor: float = 1.0
    flags: tuple[str, ...] = field(default=())


def edge_delays(tree: RcTree, model: wire.NetModel, tables: DriverTables, levels: Thresholds, edge: str,
                input_slew: float, factor: float = 1.0, flags: tuple[str, ...] = ()) -> EdgeResult:
    net = tree.net
    if edge not in EDGES:
        raise CeffError(f"net {net}: edge {edge!r} is not rise or fall")
    if not math.isfinite(input_slew) or input_slew < 0:
        raise CeffError(f"net {net}: input slew {input_slew!r}")
    total = model.total_capacitance
    resistance = driver_resistance(tables, edge, input_slew, total, levels, net, factor)
    load = classify(model.pi, resistance, net)
    iteration = iterate(load, resistance, tables, edge, input_slew, levels, net)
    flags = [*flags, *outside(tables, input_slew, total, "total capacitance"),
             *outside(tables, input_slew, iteration.capacitance, "Ceff")]
    if iteration.source.stepped:
        flags.append("step source, the table slew is below a step's")

    pin = pin_transfer(load, resistance)
    pin_delay, pin_slew = waveform_figures(pin, iteration.source, levels.driver, levels, edge)
    sinks = []
    for connection, figures in zip(tree.sinks, model.sinks):
        delay, slew, method = sink_figures(pin, figures.response, iteration.source, levels, edge)
        for name, value in (("delay", delay), ("slew", slew)):
            if not math.isfinite(value):
                raise CeffError(f"net {net}: sink {connection.name} {edge} {name} is {value!r}")
        sinks.append(SinkResult(connection.name, connection.cell, connection.pin, delay, slew, figures.elmore,
                                pin_delay + figures.elmore, method))
    return EdgeResult(net, edge, input_slew, total, model.pi, load, resistance, iteration.capacitance,
                      iteration.steps, iteration.source, iteration.table_delay, iteration.table_slew, pin_delay,
                      pin_slew, tuple(sinks), factor, tuple(dict.fromkeys(flags)))


def net_delays(tree: RcTree, header: liberty.LibraryHeader, corner: str, input_slew: float,
               tables: DriverTables | None = None, calibration: Path = CALIBRATION) -> dict[str, EdgeResult]:
    """Both edges of a net that our Liberty's clkbuf_8 drives, sinks loaded as our Liberty says."""
    if tree.driver.cell != kit.DRIVER:
        raise CeffError(f"net {tree.net}: driven by {tree.driver.cell or tree.driver.name}, not {kit.DRIVER}")
    tables = tables or driver_tables(header)
    factors = read_calibration(calibration).get((corner, tables.cell), {})
    return {edge: loaded_edge_delays(tree, header, tables, edge, input_slew, factors.get(edge, 1.0))
            for edge in EDGES}


def loaded_edge_delays(tree: RcTree, header: liberty.LibraryHeader, tables: DriverTables, edge: str,
                       input_slew: float, factor: float) -> EdgeResult:
    """One edge of the net with its sinks loaded as our Liberty says and the given Rd factor."""
    loads, flags = sink_loads(tree, header, edge)
    try:
        model = wire.analyse(tree, loads)
    except wire.WireError as error:
        raise CeffError(str(error)) from None
    return edge_delays(tree, model, tables, rcdeck.thresholds(header, edge), edge, input_slew, factor,
                       tuple(flags))
