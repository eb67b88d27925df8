import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import eigh
from scipy.optimize import brentq

from .spef import RcTree

# Reduction limits, as fractions of the source resistance and of the total capacitance
RESISTANCE_FLOOR = 1e-6
CAPACITANCE_FLOOR = 1e-9

# Modes slower than this many of the slowest time constant have settled
SETTLE_CONSTANTS = 60.0

# Samples that bracket a crossing before the root search, as counts
LINEAR_SAMPLES = 256
GEOMETRIC_SAMPLES = 256

# The eigenvalues of a stiff tree carry rounding of about eps times the fastest, so the
# DC gain of a node is checked against 1 only to this share.
GAIN_TOLERANCE = 1e-6


class ModalError(Exception):
    pass


# NETWORK

@dataclass(frozen=True)
class Network:
    """The tree after merging near-zero branches, as a conductance matrix and node capacitances.

    group maps each node of the tree to its merged node, and the driver pin is merged node 0.
    """

    net: str
    group: tuple[int, ...]
    conductance: np.ndarray
    capacitance: np.ndarray

    @property
    def total(self) -> float:
        return float(self.capacitance.sum())


def network(tree: RcTree, capacitance, source_resistance: float) -> Network:
    """Merge each branch below RESISTANCE_FLOOR of the source resistance into its parent."""
    values = np.asarray(capacitance, dtype=float)
    if values.shape != (len(tree.nodes),):
        raise ModalError(f"net {tree.net}: {values.shape} capacitances for {len(tree.nodes)} nodes")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ModalError(f"net {tree.net}: node capacitances {values.tolist()} are not all finite and positive")
    if not math.isfinite(source_resistance) or source_resistance <= 0:
        raise ModalError(f"net {tree.net}: source resistance {source_resistance!r}")
    if not values.sum() > 0:
        raise ModalError(f"net {tree.net}: no capacitance")

    floor = RESISTANCE_FLOOR * source_resistance
    group = [0]
    kept = 1
    for node in range(1, len(tree.nodes)):
        if tree.resistance[node] < floor:
            group.append(group[tree.parent[node]])
        else:
            group.append(kept)
            kept += 1

    merged = np.zeros(kept)
    np.add.at(merged, group, values)
    conductance = np.zeros((kept, kept))
    for node in range(1, len(tree.nodes)):
        child, parent = group[node], group[tree.parent[node]]
        if child == parent:
            continue
        value = 1.0 / tree.resistance[node]
        conductance[child, child] += value
        conductance[parent, parent] += value
        conductance[child, parent] -= value
        conductance[parent, child] -= value
    return Network(tree.net, tuple(group), conductance, merged)


# MODES

@dataclass(frozen=True)
class Modes:
    """The network driven at the pin through a source conductance, in modal form.

    Nodes with capacitance hold the state. A node without capacitance is removed by Kron
    reduction and follows the state and the source directly, through follow and direct.
    The state v obeys C v' = -K v + b Vs, and with z = Q^T C^(1/2) v each mode decays
    on its own at rate rates[k] and is driven by drive[k] Vs.
    """

    network: Network
    source_conductance: float
    dynamic: np.ndarray
    algebraic: np.ndarray
    rates: np.ndarray
    shape: np.ndarray
    drive: np.ndarray
    root_capacitance: np.ndarray
    follow: np.ndarray
    direct: np.ndarray

    def state_to_modes(self, voltages: np.ndarray) -> np.ndarray:
        return self.shape.T @ (self.root_capacitance * voltages)

    def modes_to_state(self, modes: np.ndarray) -> np.ndarray:
        return (self.shape @ modes) / self.root_capacitance

    def node_voltages(self, state: np.ndarray, source: float) -> np.ndarray:
        """Every merged node from the state and the source value."""
        voltages = np.zeros(len(self.network.capacitance))
        voltages[self.dynamic] = state
        if self.algebraic.size:
            voltages[self.algebraic] = self.follow @ state + self.direct * source
        return voltages


def modes(net: Network, source_resistance: float) -> Modes:
    if not math.isfinite(source_resistance) or source_resistance <= 0:
        raise ModalError(f"net {net.net}: source resistance {source_resistance!r}")
    conductance = 1.0 / source_resistance
    matrix = net.conductance.copy()
    matrix[0, 0] += conductance
    inject = np.zeros(len(net.capacitance))
    inject[0] = conductance

    small = net.capacitance < CAPACITANCE_FLOOR * net.total
    dynamic, algebraic = np.flatnonzero(~small), np.flatnonzero(small)
    if dynamic.size == 0:
        raise ModalError(f"net {net.net}: no node holds capacitance")
    reduced = matrix[np.ix_(dynamic, dynamic)]
    drive = inject[dynamic]
    follow = np.zeros((algebraic.size, dynamic.size))
    direct = np.zeros(algebraic.size)
    if algebraic.size:
        block = matrix[np.ix_(algebraic, algebraic)]
        coupling = matrix[np.ix_(algebraic, dynamic)]
        try:
            follow = -np.linalg.solve(block, coupling)
            direct = np.linalg.solve(block, inject[algebraic])
        except np.linalg.LinAlgError:
            raise ModalError(f"net {net.net}: the nodes without capacitance form a floating group") from None
        reduced = reduced + matrix[np.ix_(dynamic, algebraic)] @ follow
        drive = drive - matrix[np.ix_(dynamic, algebraic)] @ direct
    reduced = (reduced + reduced.T) / 2

    root = np.sqrt(net.capacitance[dynamic])
    rates, shape = eigh(reduced / np.outer(root, root))
    if not np.all(np.isfinite(rates)) or rates[0] <= 0:
        raise ModalError(f"net {net.net}: modal rates from {rates[0]!r} are not all positive")
    result = Modes(net, conductance, dynamic, algebraic, rates, shape, shape.T @ (drive / root), root, follow,
                   direct)
    gain = result.node_voltages(result.modes_to_state(result.drive / result.rates), 1.0)
    if np.max(np.abs(gain - 1.0)) > GAIN_TOLERANCE:
        raise ModalError(f"net {net.net}: DC gain off 1 by {np.max(np.abs(gain - 1.0)):.3g}")
    return result


# SOURCE

def ramp_modes(rates: np.ndarray, times: np.ndarray, transition: float) -> np.ndarray:
    """Each mode's normalised response to a unit ramp of this transition from rest, rates by times."""
    times = np.maximum(np.asarray(times, dtype=float), 0.0)
    rate = rates[:, None]
    if transition == 0:
        return -np.expm1(-rate * times)
    during = np.minimum(times, transition)
    late = np.maximum(times - transition, 0.0)
    scale = rate * transition
    rising = during / transition + np.expm1(-rate * during) / scale
    settled = 1.0 + np.exp(-rate * late) * np.expm1(-scale) / scale
    return np.where(times < transition, rising, settled)


def ramp_value(times, transition: float) -> np.ndarray:
    times = np.asarray(times, dtype=float)
    if transition == 0:
        return np.where(times >= 0, 1.0, 0.0)
    return np.clip(times / transition, 0.0, 1.0)


# WAVEFORM

def _rows(modes: Modes, merged: list[int]) -> tuple[np.ndarray, np.ndarray]:
    """Weights of each mode in the chosen merged nodes, and each node's direct share of the source."""
    position = {node: index for index, node in enumerate(modes.dynamic.tolist())}
    other = {node: index for index, node in enumerate(modes.algebraic.tolist())}
    scaled = modes.shape / modes.root_capacitance[:, None]
    rows, direct = np.zeros((len(merged), len(modes.rates))), np.zeros(len(merged))
    for row, node in enumerate(merged):
        if node in position:
            rows[row] = scaled[position[node]]
        else:
            rows[row] = modes.follow[other[node]] @ scaled
            direct[row] = modes.direct[other[node]]
    return rows, direct


@dataclass(frozen=True)
class Piece:
    """From begin on, the pin is driven towards target behind the modes' source resistance."""

    begin: float
    modes: Modes
    target: float
    state: np.ndarray


@dataclass(frozen=True)
class Waveform:
    """The tree from rest, driven by a saturated ramp from start over transition behind one
    resistance, then by a chain of linear sources, each from the state that the last left.

    Times are absolute, as the source's start is. Without a piece the ramp runs on.
    """

    ramp: Modes
    start: float
    transition: float
    pieces: tuple[Piece, ...] = ()

    @property
    def join(self) -> float | None:
        return self.pieces[0].begin if self.pieces else None

    @property
    def tail(self) -> Modes | None:
        return self.pieces[0].modes if self.pieces else None

    def _merged(self, nodes) -> list[int]:
        return [self.ramp.network.group[node] for node in nodes]

    def _first(self, merged: list[int], times: np.ndarray) -> np.ndarray:
        local = np.asarray(times, dtype=float) - self.start
        rows, direct = _rows(self.ramp, merged)
        response = ramp_modes(self.ramp.rates, local, self.transition)
        return rows @ ((self.ramp.drive / self.ramp.rates)[:, None] * response) \
            + np.multiply.outer(direct, ramp_value(local, self.transition))

    def _piece(self, index: int, merged: list[int], times: np.ndarray) -> np.ndarray:
        piece = self.pieces[index]
        local = np.maximum(np.asarray(times, dtype=float) - piece.begin, 0.0)
        rows, _ = _rows(piece.modes, merged)
        return piece.target + rows @ (piece.state[:, None] * np.exp(-piece.modes.rates[:, None] * local))

    def _parts(self):
        """Each span of the waveform as begin, end and its evaluator."""
        ends = [piece.begin for piece in self.pieces] + [self.settle()]
        parts = [(self.start, ends[0], self._first)]
        for index, piece in enumerate(self.pieces):
            parts.append((piece.begin, ends[index + 1],
                          lambda merged, times, index=index: self._piece(index, merged, times)))
        return parts

    def values(self, nodes, times) -> np.ndarray:
        """The tree's nodes by times; at a join itself the later piece's value."""
        merged = self._merged(nodes)
        times = np.atleast_1d(np.asarray(times, dtype=float))
        values = np.zeros((len(merged), times.size))
        begins = [piece.begin for piece in self.pieces]
        span = np.searchsorted(np.array(begins), times, side="right") if begins else np.zeros(times.size, int)
        for index in np.unique(span):
            chosen = span == index
            values[:, chosen] = (self._first(merged, times[chosen]) if index == 0
                                 else self._piece(index - 1, merged, times[chosen]))
        return values

    def node(self, node: int, times) -> np.ndarray:
        return self.values([node], times)[0]

    def nodes(self, time: float) -> np.ndarray:
        """Every merged node at this time; at a join itself the later piece's value."""
        begins = [piece.begin for piece in self.pieces]
        index = int(np.searchsorted(np.array(begins), time, side="right")) if begins else 0
        if index == 0:
            local = time - self.start
            response = ramp_modes(self.ramp.rates, np.array([local]), self.transition)[:, 0]
            state = self.ramp.modes_to_state(self.ramp.drive / self.ramp.rates * response)
            return self.ramp.node_voltages(state, float(ramp_value(local, self.transition)))
        piece = self.pieces[index - 1]
        state = piece.target + piece.modes.modes_to_state(piece.state * np.exp(-piece.modes.rates * (time - piece.begin)))
        return piece.modes.node_voltages(state, piece.target)

    def charge(self, time: float) -> float:
        """Charge held by the tree's own capacitance at this time, in farads times the normalised swing."""
        return float(self.ramp.network.capacitance @ self.nodes(time))

    def settle(self) -> float:
        if self.pieces:
            return self.pieces[-1].begin + SETTLE_CONSTANTS / self.pieces[-1].modes.rates[0]
        return self.start + self.transition + SETTLE_CONSTANTS / self.ramp.rates[0]

    def crossing(self, node: int, fraction: float) -> float:
        """First time the node reaches the fraction of the swing, a jump included."""
        if not math.isfinite(fraction) or not 0 < fraction < 1:
            raise ModalError(f"net {self.ramp.network.net}: fraction {fraction!r} is not inside the swing")
        merged = self._merged([node])
        for low, high, part in self._parts():
            if not high > low:
                continue
            found = _bracketed(lambda times, part=part: part(merged, times)[0], low, high, fraction,
                               1.0 / self.ramp.rates[-1])
            if found is not None:
                return found
        raise ModalError(f"net {self.ramp.network.net}: node {node} never reaches {fraction:g} of the swing "
                         f"by {self.settle():.6g} s")


def _bracketed(values, low: float, high: float, fraction: float, fastest: float) -> float | None:
    """First crossing in [low, high], found on linear and geometric samples, then refined."""
    span = high - low
    first = min(fastest * 1e-3, span * 1e-6)
    offsets = np.unique(np.concatenate([np.linspace(0.0, span, LINEAR_SAMPLES),
                                        np.geomspace(first, span, GEOMETRIC_SAMPLES)]))
    times = low + offsets
    # The last sample sits exactly on the span's end, where the next part takes over
    times[-1] = np.nextafter(high, low)
    sampled = values(times) - fraction
    reached = np.flatnonzero(sampled >= 0)
    if reached.size == 0:
        return None
    index = reached[0]
    if index == 0:
        return float(times[0])

    def offset(time):
        return float(values(np.array([time]))[0]) - fraction

    # A sample and the same time alone can round apart by an ulp, which only happens on the crossing
    low, high = times[index - 1], times[index]
    if offset(low) >= 0:
        return float(low)
    if offset(high) <= 0:
        return float(high)
    return float(brentq(offset, low, high, xtol=max(span, 1e-15) * 1e-14, rtol=1e-14, maxiter=200))


def ramp_waveform(net: Network, resistance: float, start: float, transition: float,
                  ramp: Modes | None = None) -> Waveform:
    for name, value in (("start", start), ("transition", transition)):
        if not math.isfinite(value):
            raise ModalError(f"net {net.net}: source {name} {value!r}")
    if transition < 0:
        raise ModalError(f"net {net.net}: source transition {transition!r} is negative")
    return Waveform(ramp or modes(net, resistance), start, transition)


def joined(first: Waveform, join: float, tail_resistance: float, tail: Modes | None = None,
           target: float = 1.0, network: Network | None = None) -> Waveform:
    """The waveform up to the join, then the target behind the tail resistance from the state there.

    The tail may see its own network, with the same nodes and branches, where a source
    brings capacitance of its own to the pin.
    """
    if not math.isfinite(join) or join < first.start:
        raise ModalError(f"net {first.ramp.network.net}: join at {join!r} s, before the start {first.start!r} s")
    if first.pieces and join <= first.pieces[-1].begin:
        raise ModalError(f"net {first.ramp.network.net}: join at {join:.6g} s, not after the last join "
                         f"{first.pieces[-1].begin:.6g} s")
    if not math.isfinite(target):
        raise ModalError(f"net {first.ramp.network.net}: target {target!r}")
    network = network or first.ramp.network
    if network.group != first.ramp.network.group:
        raise ModalError(f"net {first.ramp.network.net}: the tail's network merges other nodes")
    tail = tail or modes(network, tail_resistance)
    state = tail.state_to_modes(first.nodes(join)[tail.dynamic] - target)
    return Waveform(first.ramp, first.start, first.transition, (*first.pieces, Piece(join, tail, target, state)))
