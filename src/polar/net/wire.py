import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from ..library import liberty
from .spef import RcTree

ONE_POLE_LIMIT = 1e-6

# The moment sums round, so a one-pole load (C_near exactly 0 in theory) comes out a few
# ulps either side of 0. We set C_near within this fraction of the total to exactly 0,
# and anything more negative is an error.
PI_ROUNDING = 1e-12

NO_DELAY = "Elmore delay is 0"
M2_GUARD = "|m2 - m1^2| below ONE_POLE_LIMIT m1^2"
POLE_SIGN = "poles not both real and negative"
POLE_GUARD = "|p1 - p2| below ONE_POLE_LIMIT |p1|"

# Crossing search grid, as counts
LINEAR_POINTS = 4096
GEOMETRIC_POINTS = 512
SETTLE_CONSTANTS = 60.0

EDGES = ("rise", "fall")


class WireError(Exception):
    pass


def _check(values, what: str, net: str) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    for position, value in enumerate(array.ravel().tolist()):
        if not math.isfinite(value) or value < 0:
            raise WireError(f"net {net}: {what} {position} is {value!r}")
    return array


def _check_tree(tree: RcTree) -> None:
    _check(tree.resistance, "resistance at node", tree.net)
    _check(tree.ground, "ground capacitance at node", tree.net)
    _check([item.capacitance for item in tree.coupling], "coupling capacitor", tree.net)


def _check_capacitance(tree: RcTree, capacitance) -> np.ndarray:
    values = _check(capacitance, "capacitance at node", tree.net)
    if values.shape != (len(tree.nodes),):
        raise WireError(f"net {tree.net}: {values.shape} capacitances for {len(tree.nodes)} nodes")
    return values


# LOAD

def node_capacitance(tree: RcTree, pin_capacitance: dict[str, float]) -> np.ndarray:
    """Tree capacitance to ground at each node plus each sink pin's capacitance, in farads."""
    _check_tree(tree)
    sinks = {sink.name for sink in tree.sinks}
    for name in pin_capacitance:
        if name not in sinks:
            raise WireError(f"net {tree.net}: pin capacitance given for {name}, which is not a sink of the net")
    values = tree.capacitance
    for sink in tree.sinks:
        if sink.name not in pin_capacitance:
            raise WireError(f"net {tree.net}: no pin capacitance for sink {sink.name}")
        value = pin_capacitance[sink.name]
        try:
            farads = float(value)
        except (TypeError, ValueError):
            raise WireError(f"net {tree.net}: pin capacitance of {sink.name} is {value!r}") from None
        if not math.isfinite(farads) or farads < 0:
            raise WireError(f"net {tree.net}: pin capacitance of {sink.name} is {value!r}")
        values[tree.index(sink.name)] += farads
    return values


def pin_capacitances(tree: RcTree, header: liberty.LibraryHeader, edge: str) -> dict[str, float]:
    """Each sink's rise_capacitance (edge "rise") or fall_capacitance ("fall") from the Liberty."""
    if edge not in EDGES:
        raise WireError(f"net {tree.net}: edge {edge!r} is not rise or fall")
    figures = {}
    for sink in tree.sinks:
        if not sink.cell:
            raise WireError(f"net {tree.net}: sink {sink.name} has no cell")
        try:
            pins = liberty.input_capacitances(header, sink.cell)
        except liberty.LibertyError as error:
            raise WireError(f"net {tree.net}: sink {sink.name}: {error}") from None
        if sink.pin not in pins:
            raise WireError(f"net {tree.net}: sink {sink.name}: {header.path} has no input pin "
                            f"{sink.pin} on {sink.cell}")
        figures[sink.name] = pins[sink.pin][edge]
    return figures


# MOMENTS

def _downstream(tree: RcTree, weights: np.ndarray) -> np.ndarray:
    totals = np.array(weights, dtype=float)
    for node in range(len(tree.nodes) - 1, 0, -1):
        totals[tree.parent[node]] += totals[node]
    return totals


def _path_sum(tree: RcTree, downstream: np.ndarray) -> np.ndarray:
    sums = np.zeros(len(tree.nodes))
    for node in range(1, len(tree.nodes)):
        sums[node] = sums[tree.parent[node]] + tree.resistance[node] * downstream[node]
    return sums


def elmore(tree: RcTree, capacitance) -> np.ndarray:
    """Elmore delay at each node: over the path, R times the capacitance downstream."""
    _check_tree(tree)
    values = _check_capacitance(tree, capacitance)
    return _path_sum(tree, _downstream(tree, values))


def transfer_moments(tree: RcTree, capacitance, order: int = 3) -> np.ndarray:
    """Moments m1 to m_order of each node's voltage transfer from the driver pin, m1 = -Elmore."""
    if order < 1:
        raise WireError(f"net {tree.net}: moment order {order} is below 1")
    _check_tree(tree)
    values = _check_capacitance(tree, capacitance)
    moments = np.zeros((order, len(tree.nodes)))
    previous = np.ones(len(tree.nodes))
    for row in range(order):
        moments[row] = -_path_sum(tree, _downstream(tree, values * previous))
        previous = moments[row]
    return moments


def admittance_moments(tree: RcTree, capacitance) -> tuple[float, float, float]:
    """y1, y2, y3 of the driving-point admittance y1 s + y2 s^2 + y3 s^3."""
    values = _check_capacitance(tree, capacitance)
    m1, m2 = transfer_moments(tree, values, order=2)
    return float(values.sum()), float(values @ m1), float(values @ m2)


# PI MODEL

@dataclass(frozen=True)
class PiModel:
    near: float
    resistance: float
    far: float


def pi_model(y1: float, y2: float, y3: float) -> PiModel:
    """O'Brien and Savarino pi from the admittance moments."""
    for name, value in (("y1", y1), ("y2", y2), ("y3", y3)):
        if not math.isfinite(value):
            raise WireError(f"pi model: {name} is {value!r}")
    if y1 < 0:
        raise WireError(f"pi model: y1 (total capacitance) is {y1!r}")
    if y2 == 0 and y3 == 0:
        return PiModel(float(y1), 0.0, 0.0)
    if y2 == 0 or y3 == 0:
        raise WireError(f"pi model: y2 = {y2!r} and y3 = {y3!r}, one of them 0")

    far = y2 * y2 / y3
    near = y1 - far
    resistance = -y3 * y3 / (y2 * y2 * y2)
    if abs(near) <= PI_ROUNDING * y1:
        near = 0.0
    pi = PiModel(near, resistance, far)
    for name in ("near", "resistance", "far"):
        value = getattr(pi, name)
        if not math.isfinite(value) or value < 0:
            raise WireError(f"pi model: {name} is {value!r} from y1 = {y1!r}, y2 = {y2!r}, y3 = {y3!r}")
    return pi


# RESPONSE

@dataclass(frozen=True)
class Response:
    """H(s) = sum of residue / (s - pole), normalised so that H(0) = 1. No poles is H = 1."""

    poles: tuple[float, ...]
    residues: tuple[float, ...]
    reason: str = ""

    def __post_init__(self):
        if len(self.poles) != len(self.residues):
            raise WireError(f"response: {len(self.poles)} poles and {len(self.residues)} residues")
        for pole in self.poles:
            if not math.isfinite(pole) or pole >= 0:
                raise WireError(f"response: pole {pole!r} is not real and negative")
        for residue in self.residues:
            if not math.isfinite(residue):
                raise WireError(f"response: residue {residue!r}")

    def step(self, times) -> np.ndarray:
        times = np.asarray(times, dtype=float)
        after = np.maximum(times, 0.0)
        if not self.poles:
            return np.where(times >= 0, 1.0, 0.0)
        values = np.zeros_like(after)
        for pole, residue in zip(self.poles, self.residues):
            values += residue / pole * np.expm1(pole * after)
        return values

    def ramp(self, times, transition: float) -> np.ndarray:
        """Response to an input rising linearly from 0 at t = 0 to 1 at t = transition."""
        if not math.isfinite(transition) or transition < 0:
            raise WireError(f"response: transition {transition!r}")
        if transition == 0:
            return self.step(times)
        times = np.asarray(times, dtype=float)
        during = np.clip(times, 0.0, transition)
        if not self.poles:
            return during / transition
        late = np.maximum(times - transition, 0.0)
        rising = times < transition
        values = np.zeros_like(during)
        for pole, residue in zip(self.poles, self.residues):
            # The integral of the step response, differenced over the transition
            early = np.expm1(pole * during) / (pole * transition) - during / transition
            settled = np.exp(pole * late) * (np.expm1(pole * transition) / (pole * transition)) - 1.0
            values += residue / pole * np.where(rising, early, settled)
        return values

    def crossing(self, fraction: float, transition: float = 0.0) -> float:
        """First time the ramp response reaches this fraction of the swing."""
        if not math.isfinite(fraction) or not 0 < fraction < 1:
            raise WireError(f"response: fraction {fraction!r} is not inside the swing")
        if not math.isfinite(transition) or transition < 0:
            raise WireError(f"response: transition {transition!r}")
        if not self.poles:
            return fraction * transition

        found = first_crossing(self.ramp, self.poles, transition, fraction)
        if found is None:
            raise WireError(f"response: never reaches {fraction:g} of the swing")
        return found


def first_crossing(ramp, poles, transition: float, fraction: float) -> float | None:
    """First time that ramp(times, transition) of a response with these poles reaches the fraction.

    None where it does not within SETTLE_CONSTANTS of the slowest time constant.
    """
    constants = [-1.0 / pole for pole in poles]
    end = transition + SETTLE_CONSTANTS * max(constants)
    start = min(constants + ([transition] if transition > 0 else [])) * 1e-3
    times = np.unique(np.concatenate([np.linspace(0.0, end, LINEAR_POINTS),
                                      np.geomspace(start, end, GEOMETRIC_POINTS)]))
    values = ramp(times, transition) - fraction
    reached = np.flatnonzero(values >= 0)
    if reached.size == 0:
        return None
    index = reached[0]
    if values[index] == 0 or index == 0:
        return float(times[index])
    return float(brentq(lambda time: float(ramp(time, transition)) - fraction,
                        times[index - 1], times[index], xtol=end * 1e-15, maxiter=200))


def _one_pole(m1: float, reason: str) -> Response:
    pole = 1.0 / float(m1)
    return Response((pole,), (-pole,), reason)


def two_pole(m1: float, m2: float, m3: float) -> Response:
    """Pade [1/2] moment match, with one pole where the match is degenerate."""
    for name, value in (("m1", m1), ("m2", m2), ("m3", m3)):
        if not math.isfinite(value):
            raise WireError(f"moments: {name} is {value!r}")
    if m1 > 0:
        raise WireError(f"moments: m1 is {m1!r}, a negative Elmore delay")
    if m1 == 0:
        if m2 != 0 or m3 != 0:
            raise WireError(f"moments: m1 is 0 but m2 = {m2!r}, m3 = {m3!r}")
        return Response((), (), NO_DELAY)

    if abs(m2 - m1 * m1) < ONE_POLE_LIMIT * m1 * m1:
        return _one_pole(m1, M2_GUARD)

    # [m1 1; m2 m1] [b1 b2] = -[m2 m3]
    determinant = m1 * m1 - m2
    b1 = (-m2 * m1 + m3) / determinant
    b2 = (-m3 * m1 + m2 * m2) / determinant
    a1 = m1 + b1

    # Roots of 1 + b1 s + b2 s^2, the smaller in magnitude first
    discriminant = b1 * b1 - 4.0 * b2
    if b2 == 0 or not math.isfinite(discriminant) or discriminant < 0:
        return _one_pole(m1, POLE_SIGN)
    q = -0.5 * (b1 + math.copysign(math.sqrt(discriminant), b1))
    if q == 0:
        return _one_pole(m1, POLE_SIGN)
    p1, p2 = sorted((q / b2, 1.0 / q), key=abs)
    if not (p1 < 0 and p2 < 0 and math.isfinite(p2)):
        return _one_pole(m1, POLE_SIGN)
    if abs(p1 - p2) < ONE_POLE_LIMIT * abs(p1):
        return _one_pole(m1, POLE_GUARD)

    k1 = (1.0 + a1 * p1) / (b2 * (p1 - p2))
    k2 = (1.0 + a1 * p2) / (b2 * (p2 - p1))
    if not (math.isfinite(k1) and math.isfinite(k2)):
        raise WireError(f"moments: residues {k1!r}, {k2!r} from m1 = {m1!r}, m2 = {m2!r}, m3 = {m3!r}")
    return Response((float(p1), float(p2)), (float(k1), float(k2)), "")


# NET

@dataclass(frozen=True)
class SinkModel:
    name: str
    node: int
    elmore: float
    moments: tuple[float, float, float]
    response: Response


@dataclass(frozen=True)
class NetModel:
    net: str
    total_capacitance: float
    admittance: tuple[float, float, float]
    pi: PiModel
    sinks: tuple[SinkModel, ...]
    capacitance: tuple[float, ...] = ()


def analyse(tree: RcTree, pin_capacitance: dict[str, float]) -> NetModel:
    capacitance = node_capacitance(tree, pin_capacitance)
    delays = elmore(tree, capacitance)
    moments = transfer_moments(tree, capacitance, order=3)
    admittance = admittance_moments(tree, capacitance)
    try:
        pi = pi_model(*admittance)
    except WireError as error:
        raise WireError(f"net {tree.net}: {error}") from None

    sinks = []
    for sink in tree.sinks:
        node = tree.index(sink.name)
        m1, m2, m3 = (float(value) for value in moments[:, node])
        try:
            response = two_pole(m1, m2, m3)
        except WireError as error:
            raise WireError(f"net {tree.net}: sink {sink.name}: {error}") from None
        sinks.append(SinkModel(sink.name, node, float(delays[node]), (m1, m2, m3), response))
    return NetModel(tree.net, float(capacitance.sum()), admittance, pi, tuple(sinks),
                    tuple(float(value) for value in capacitance))


def slowest(model: NetModel) -> SinkModel:
    """The sink of greatest Elmore delay, the first in sink order on a tie."""
    if not model.sinks:
        raise WireError(f"net {model.net}: no sinks")
    best = model.sinks[0]
    for sink in model.sinks[1:]:
        if sink.elmore > best.elmore:
            best = sink
    return best
