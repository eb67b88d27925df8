import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.signal import savgol_filter

from ..run import kit, ngspice
from ..run.netlist import SUPPLIES, Subcircuit

STATES = Path(__file__).parents[1] / "data" / "states.toml"

LEVEL_STEP = 0.005
FILTER_POINTS = 51
FILTER_ORDER = 2

# The pin is held 5 ns at each level before its edge. Near an input inverter's threshold
# its output settles over a few nanoseconds, and with a 1 ns hold the settled C(V) peak
# of clkbuf_8 A came out 0.07 V low and 1.1 bounds off ngspice's AC capacitance.
HOLD = 5e-9
RETURN_RAMP = 100e-12
MARGIN = 20e-12

# The PWL breakpoints and the in-circuit integrator hold the edges, so on dfrtp_4 a
# 100 ps maximum step moved no sweep figure by more than 0.5% from 10 ps, at 2.5
# times the speed. The direct reference keeps the finer step.
MAX_STEP = 100e-12
DIRECT_MAX_STEP = 10e-12

PRINT_STEP = 1e-12
INTEGRATOR = 1e-15
OUTPUT_LOAD = 1e-15

ABSOLUTE_BOUND = 0.05e-15
RELATIVE_BOUND = 0.05
SHIFT_TOLERANCE = 0.10
SHIFT_SHARE = 0.01

BRANCHES = ("fall_edge", "fall_settled", "rise_edge")
EDGE_BRANCHES = ("fall_edge", "rise_edge")
EDGE_OF = {"fall_edge": "fall", "rise_edge": "rise"}


class StateError(Exception):
    pass


class MethodError(Exception):
    pass


# STATE TABLE

@dataclass
class State:
    name: str
    inputs: dict[str, float]
    nodes: dict[str, float]
    confirm: dict[str, float]


@dataclass
class CellStates:
    cell: str
    outputs: list[str]
    pins: dict[str, list[State]]


def _levels(table: dict, where: str) -> dict[str, float]:
    if not isinstance(table, dict):
        raise StateError(f"{where} is not a table")
    for name, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= 1:
            raise StateError(f"{where}.{name} = {value!r} is not a level between 0 and 1")
    return {name: float(value) for name, value in table.items()}


def load_states(path: Path = STATES) -> dict[str, CellStates]:
    path = Path(path)
    if not path.is_file():
        raise StateError(f"{path}: state table not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StateError(f"{path}: garbled state table: {error}") from None

    cells = {}
    for cell, body in data.items():
        where = f"{path}: {cell}"
        try:
            outputs = list(body["outputs"])
            pins = {}
            for pin in body["pin"]:
                states = []
                for state in pin["state"]:
                    states.append(State(
                        name=state["name"],
                        inputs=_levels(state["inputs"], f"{where}.{pin['name']}.{state['name']}.inputs"),
                        nodes=_levels(state["nodes"], f"{where}.{pin['name']}.{state['name']}.nodes"),
                        confirm=_levels(state["confirm"], f"{where}.{pin['name']}.{state['name']}.confirm"),
                    ))
                if not states:
                    raise StateError(f"{where}: pin {pin['name']} has no state")
                if len({state.name for state in states}) != len(states):
                    raise StateError(f"{where}: pin {pin['name']} repeats a state name")
                pins[pin["name"]] = states
        except (KeyError, TypeError) as error:
            raise StateError(f"{where}: missing or malformed entry {error}") from None
        cells[cell] = CellStates(cell, outputs, pins)
    return cells


def cell_states(cell: str, path: Path = STATES) -> CellStates:
    cells = load_states(path)
    if cell not in cells:
        raise StateError(f"{path}: no states for {cell}")
    return cells[cell]


def built_cells(states: Path = STATES) -> list[str]:
    described = load_states(states)
    return [cell for cell in kit.CELLS if cell in described]


def check_states(states: CellStates, subcircuit: Subcircuit) -> None:
    signals = set(subcircuit.signals)
    for output in states.outputs:
        if output not in signals:
            raise StateError(f"{states.cell}: output {output} is not a port of {subcircuit.path}")
    inputs = signals - set(states.outputs)
    for pin, pin_states in states.pins.items():
        if pin not in inputs:
            raise StateError(f"{states.cell}: pin {pin} is not an input of {subcircuit.path}")
        for state in pin_states:
            held = set(state.inputs)
            if pin in held:
                raise StateError(f"{states.cell}.{pin}.{state.name}: the swept pin is also held")
            unknown = held - inputs
            if unknown:
                raise StateError(f"{states.cell}.{pin}.{state.name}: {sorted(unknown)[0]} is not an input")
            floating = inputs - held - {pin}
            if floating:
                raise StateError(f"{states.cell}.{pin}.{state.name}: input {sorted(floating)[0]} has no level")
            for node in state.confirm:
                if node not in states.outputs and node not in state.nodes:
                    raise StateError(f"{states.cell}.{pin}.{state.name}: confirms {node},"
                                     " neither an output nor one of its storage nodes")
    missing = inputs - set(states.pins)
    if missing:
        raise StateError(f"{states.cell}: input {sorted(missing)[0]} has no states")


# REFERENCE EDGE

@dataclass
class Edge:
    voltages: np.ndarray
    times: np.ndarray

    @property
    def duration(self) -> float:
        return float(self.times[-1] - self.times[0])

    def segment(self, start: float, end: float) -> list[tuple[float, float]]:
        """Points of the edge between two fractions of the swing, from time 0."""
        rising = end > start
        low, high = (start, end) if rising else (1 - start, 1 - end)
        inner = [v for v in self.voltages if low < v < high]
        points = [(float(np.interp(v, self.voltages, self.times)), v) for v in (low, *inner, high)]
        origin = points[0][0]
        return [(time - origin, value if rising else 1 - value) for time, value in points]


def reference_edge(header, slew: float) -> Edge:
    return waveform_edge(header, slew / header.slew_derate_from_library / header.time_scale)


def waveform_edge(header, transition: float) -> Edge:
    """The library's driver waveform at an input transition in library units, times in seconds from 0."""
    voltages, times = header.driver_waveform.times(transition)
    voltages = np.asarray(voltages, dtype=float)
    times = np.asarray(times, dtype=float) * header.time_scale
    if voltages[0] != 0 or voltages[-1] != 1 or np.any(np.diff(times) <= 0):
        raise MethodError(f"{header.path}: normalized_driver_waveform is not a monotonic 0 to 1 edge")
    return Edge(voltages, times - times[0])


# SWEEP TIMING

def sweep_levels(vdd: float, step: float = LEVEL_STEP) -> np.ndarray:
    """Pin levels of the sweep, 0 to VDD in whole steps."""
    count = vdd / step
    if abs(count - round(count)) > 1e-9:
        raise MethodError(f"VDD {vdd} V is not a whole number of {step * 1e3:g} mV steps")
    return np.arange(round(count) + 1) * step


@dataclass
class Sweep:
    """Pin levels with a falling and a rising edge from each. Without the settled
    branch the pin returns from 0 right after the fall edge's window."""
    vdd: float
    edge: Edge
    settled_window: float
    hold: float = HOLD
    ramp: float = RETURN_RAMP
    margin: float = MARGIN
    step: float = LEVEL_STEP
    settled: bool = True

    @property
    def levels(self) -> np.ndarray:
        return sweep_levels(self.vdd, self.step)

    @property
    def branches(self) -> tuple[str, ...]:
        return BRANCHES if self.settled else EDGE_BRANCHES

    @property
    def edge_window(self) -> float:
        return self.edge.duration

    @property
    def low_time(self) -> float:
        """Time from a fall's start until the pin leaves 0 again."""
        return self.settled_window if self.settled else self.edge_window + self.margin

    @property
    def rise_offset(self) -> float:
        return self.low_time + self.ramp + self.hold

    @property
    def period(self) -> float:
        return self.rise_offset + self.edge_window + self.margin + self.ramp + self.hold

    @property
    def stop(self) -> float:
        return self.fall_start(len(self.levels))

    def fall_start(self, index: int) -> float:
        return self.hold + index * self.period

    def points(self) -> list[tuple[float, float]]:
        levels = self.levels
        points = [(0.0, 0.0)]
        for index, level in enumerate(levels):
            fraction = level / self.vdd
            fall = self.fall_start(index)
            rise = fall + self.rise_offset
            points.append((fall, level))
            if fraction > 0:
                points += [(fall + t, v * self.vdd) for t, v in self.edge.segment(fraction, 0.0)[1:]]
            points.append((fall + self.low_time, 0.0))
            points.append((fall + self.low_time + self.ramp, level))
            points.append((rise, level))
            if fraction < 1:
                points += [(rise + t, v * self.vdd) for t, v in self.edge.segment(fraction, 1.0)[1:]]
            end = rise + self.edge_window + self.margin
            points.append((end, self.vdd))

            # Every node settles at the next level for a full hold before its fall starts
            following = levels[index + 1] if index + 1 < len(levels) else level
            points.append((end + self.ramp, following))
        return points


def pwl_source(name: str, node: str, points) -> str:
    times = [time for time, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MethodError(f"source {name}: PWL times do not increase")
    body = "\n".join(f"+ {time:.12e} {value:.6f}" for time, value in points)
    return f"{name} {node} 0 pwl(\n{body}\n+ )"


# INSTANCES

@dataclass
class Instance:
    label: str
    pin: str
    state: State
    leak_rail: str | None = None
    leak_resistance: float | None = None


def instance_lines(instance: Instance, subcircuit: Subcircuit, outputs, vdd: float) -> list[str]:
    label = instance.label
    lines = [f"* {instance.pin} in state {instance.state.name}"]
    lines.append(f"Vpin_{label} sweep pin_{label} 0")
    lines.append(f"Fq_{label} 0 q_{label} Vpin_{label} 1")
    lines.append(f"Cq_{label} q_{label} 0 {INTEGRATOR:g}")
    lines.append(f"Rq_{label} q_{label} 0 1e15")
    lines.append(f".ic v(q_{label})=0")
    if instance.leak_rail:
        lines.append(f"Rleak_{label} pin_{label} {instance.leak_rail} {instance.leak_resistance:.6g}")
    lines += cell_lines(instance, subcircuit, outputs, vdd)
    return lines + state_lines(instance, vdd, ".ic")


def state_lines(instance: Instance, vdd: float, card: str) -> list[str]:
    """The storage nodes and confirmed outputs of a state, as .ic or .nodeset cards."""
    lines = [f"{card} v(x{instance.label}.{node})={level * vdd:.6g}"
             for node, level in instance.state.nodes.items()]
    for node, level in instance.state.confirm.items():
        if node not in instance.state.nodes:
            lines.append(f"{card} v(out_{instance.label}_{node.lower()})={level * vdd:.6g}")
    return lines


def cell_lines(instance: Instance, subcircuit: Subcircuit, outputs, vdd: float) -> list[str]:
    """The cell copy with its held inputs and output loads, its pin on node pin_LABEL."""
    label = instance.label
    lines = []
    nodes = []
    for port in subcircuit.ports:
        if port in ("VGND", "VNB"):
            nodes.append("vgnd")
        elif port in ("VPB", "VPWR"):
            nodes.append("vpwr")
        elif port == instance.pin:
            nodes.append(f"pin_{label}")
        elif port in outputs:
            nodes.append(f"out_{label}_{port.lower()}")
            lines.append(f"Cload_{label}_{port.lower()} out_{label}_{port.lower()} 0 {OUTPUT_LOAD:g}")
        else:
            level = instance.state.inputs[port]
            nodes.append(f"in_{label}_{port.lower()}")
            lines.append(f"Vin_{label}_{port.lower()} in_{label}_{port.lower()} 0 {level * vdd:.6g}")
    lines.append(f"X{label} {' '.join(nodes)} {subcircuit.name}")
    return lines


def confirm_probe(instance: Instance, node: str) -> str:
    if node in instance.state.nodes:
        return f"v(x{instance.label}.{node})"
    return f"v(out_{instance.label}_{node.lower()})"


def confirm_lines(instances, vdd: float) -> tuple[list[str], list[str]]:
    lines, names = [], []
    for instance in instances:
        for node in instance.state.confirm:
            for kind in ("min", "max"):
                name = f"confirm_{instance.label}_{node.lower()}_{kind}"
                lines.append(f"meas tran {name} {kind} {confirm_probe(instance, node)}")
                names.append(name)
    return lines, names


def confirm_state(result: ngspice.Result, instances, vdd: float, deck: str) -> None:
    for instance in instances:
        for node, level in instance.state.confirm.items():
            for kind in ("min", "max"):
                value = result.scalars[f"confirm_{instance.label}_{node.lower()}_{kind}"]
                if abs(value - level * vdd) > 0.1 * vdd:
                    raise StateError(f"{deck}: {instance.pin} state {instance.state.name} lost {node}:"
                                     f" its {kind} was {value:.3f} V, held level {level * vdd:.3f} V")


# DECKS

@dataclass
class Setup:
    corner: str
    view: str
    header_lines: str
    netlist: Path
    vdd: float
    sweep: Sweep


def sweep_windows(sweep: Sweep) -> dict[str, list[float]]:
    falls = [sweep.fall_start(index) for index in range(len(sweep.levels))]
    rises = [fall + sweep.rise_offset for fall in falls]
    windows = {
        "fall_start": falls,
        "fall_edge": [fall + sweep.edge_window for fall in falls],
        "fall_settled": [fall + sweep.settled_window for fall in falls],
        "rise_start": rises,
        "rise_edge": [rise + sweep.edge_window for rise in rises],
    }
    if not sweep.settled:
        del windows["fall_settled"]
    return windows


def sweep_deck(name: str, title: str, setup: Setup, subcircuit: Subcircuit, outputs,
               instances: list[Instance]) -> ngspice.Deck:
    sweep = setup.sweep
    levels = sweep.levels
    body = []
    for instance in instances:
        body += instance_lines(instance, subcircuit, outputs, setup.vdd)
    confirm, names = confirm_lines(instances, setup.vdd)

    # Window times go into each meas line from here, since ngspice writes a loop
    # variable into a command with six digits, which is 5 ps off after a microsecond.
    measures = []
    loops = {}
    windows = sweep_windows(sweep)
    for instance in instances:
        for window, times in windows.items():
            prefix = f"{window}_{instance.label}"
            measures += [f"meas tran {prefix}_{index} find v(q_{instance.label}) at={time:.12e}"
                         for index, time in enumerate(times)]
            loops[prefix] = len(levels)

    text = ngspice.render(
        "cbcm",
        title=title,
        header=setup.header_lines,
        netlist=setup.netlist,
        vdd=f"{setup.vdd:.6g}",
        sweep=pwl_source("Vsweep", "sweep", sweep.points()),
        instances="\n".join(body),
        step=f"{PRINT_STEP:g}",
        stop=f"{sweep.stop:.12e}",
        max_step=f"{MAX_STEP:g}",
        confirm="\n".join(confirm),
        measures="\n".join(measures),
    )
    return ngspice.Deck(name, text, scalars=tuple(names), loops=loops,
                        max_points=int(3 * sweep.stop / MAX_STEP) + 40 * len(levels),
                        transients=(ngspice.Transient(sweep.stop, MAX_STEP),))


def direct_timing(sweep: Sweep) -> dict[str, float]:
    rise = sweep.hold
    fall = rise + sweep.settled_window + sweep.hold
    return {"rise": rise, "fall": fall, "stop": fall + sweep.settled_window + sweep.margin}


def direct_points(sweep: Sweep) -> list[tuple[float, float]]:
    timing = direct_timing(sweep)
    rising = [(timing["rise"] + t, v * sweep.vdd) for t, v in sweep.edge.segment(0.0, 1.0)]
    falling = [(timing["fall"] + t, v * sweep.vdd) for t, v in sweep.edge.segment(1.0, 0.0)]
    return [(0.0, 0.0), *rising, *falling, (timing["stop"], 0.0)]


def direct_deck(name: str, title: str, setup: Setup, subcircuit: Subcircuit, outputs,
                instances: list[Instance]) -> ngspice.Deck:
    sweep = setup.sweep
    timing = direct_timing(sweep)
    body = []
    for instance in instances:
        body += instance_lines(instance, subcircuit, outputs, setup.vdd)
    confirm, names = confirm_lines(instances, setup.vdd)

    measures = []
    windows = {
        "rise_start": timing["rise"],
        "rise_edge": timing["rise"] + sweep.edge_window,
        "fall_start": timing["fall"],
        "fall_edge": timing["fall"] + sweep.edge_window,
        "fall_settled": timing["fall"] + sweep.settled_window,
    }
    for instance in instances:
        for window, time in windows.items():
            measure = f"q_{window}_{instance.label}"
            measures.append(f"meas tran {measure} find v(q_{instance.label}) at={time:.9e}")
            names.append(measure)

    text = ngspice.render(
        "direct",
        title=title,
        header=setup.header_lines,
        netlist=setup.netlist,
        vdd=f"{setup.vdd:.6g}",
        sweep=pwl_source("Vsweep", "sweep", direct_points(sweep)),
        instances="\n".join(body),
        step=f"{PRINT_STEP:g}",
        stop=f"{timing['stop']:.9e}",
        max_step=f"{DIRECT_MAX_STEP:g}",
        confirm="\n".join(confirm),
        measures="\n".join(measures),
    )
    return ngspice.Deck(name, text, scalars=tuple(names),
                        max_points=int(3 * timing["stop"] / DIRECT_MAX_STEP) + 200,
                        transients=(ngspice.Transient(timing["stop"], DIRECT_MAX_STEP),))


# FIGURES

def capacitance_curve(charge: np.ndarray, sign: int = 1, step: float = LEVEL_STEP) -> np.ndarray:
    if len(charge) < FILTER_POINTS:
        raise MethodError(f"{len(charge)} levels, fewer than the {FILTER_POINTS}-point filter")
    return sign * savgol_filter(charge, FILTER_POINTS, FILTER_ORDER, deriv=1, delta=step, mode="interp")


def pin_capacitance(levels: np.ndarray, curve: np.ndarray) -> float:
    swing = levels[-1] - levels[0]
    return float(np.trapezoid(curve, levels) / swing)


def branch_sign(branch: str) -> int:
    return -1 if branch.startswith("rise") else 1


def sweep_figures(result: ngspice.Result, instance: Instance, levels: np.ndarray,
                  branches: tuple[str, ...] = BRANCHES) -> dict:
    figures = {}
    for branch in branches:
        start = result.loops[f"{branch.split('_')[0]}_start_{instance.label}"]
        end = result.loops[f"{branch}_{instance.label}"]
        charge = (end - start if branch.startswith("rise") else start - end) * INTEGRATOR
        curve = capacitance_curve(charge, branch_sign(branch))
        figures[branch] = {
            "capacitance": pin_capacitance(levels, curve),
            "charge": charge.tolist(),
            "curve": curve.tolist(),
        }
    return figures


def direct_figures(result: ngspice.Result, instance: Instance, vdd: float) -> dict[str, float]:
    def charge(window: str) -> float:
        return result.scalars[f"q_{window}_{instance.label}"] * INTEGRATOR

    return {
        "rise_edge": (charge("rise_edge") - charge("rise_start")) / vdd,
        "fall_edge": (charge("fall_start") - charge("fall_edge")) / vdd,
        "fall_settled": (charge("fall_start") - charge("fall_settled")) / vdd,
    }


def bound(reference: float) -> float:
    return max(ABSOLUTE_BOUND, RELATIVE_BOUND * abs(reference))


def error_ratio(value: float, reference: float) -> float:
    return abs(value - reference) / bound(reference)


# LEAKAGE TEST

@dataclass
class LeakagePlan:
    branch: str
    rail: str
    resistance: float
    low: float
    high: float


def leak_rail(branch: str) -> str:
    return "vpwr" if branch.startswith("fall") else "vgnd"


def leak_shifts(branch: str, sweep: Sweep) -> np.ndarray:
    """Raw charge shift times the leak resistance at each level, in volt-seconds.

    The fall branch leaks to VDD while the pin ramps from its level V to 0 inside the
    window, so it adds VDD t_D less the integral of the pin voltage, which for a linear
    edge is (VDD t_D - V^2 t_edge / 2 VDD). The rise branch leaks to ground while the
    pin ramps from V to VDD, and adds the integral of the pin voltage.
    """
    if branch not in EDGE_OF:
        raise MethodError(f"{branch}: the leakage test runs on the edge branches only")
    window = sweep.edge_window
    shifts = []
    for level in sweep.levels:
        fraction = level / sweep.vdd
        end = 0.0 if branch.startswith("fall") else 1.0
        area, duration = 0.0, 0.0
        if fraction != end:
            times, values = np.array(sweep.edge.segment(fraction, end)).T
            area, duration = float(np.trapezoid(values, times)), float(times[-1])
        if branch.startswith("fall"):
            shifts.append(sweep.vdd * (window - area))
        else:
            shifts.append(sweep.vdd * (area + window - duration))
    return np.array(shifts)


def leakage_window(full_charge: float, capacitance: float, edge: float,
                   smallest_shift: float) -> tuple[float, float]:
    """Resistances whose raw shift is at least 1% of Q(VDD) at every level and whose C
    error is at most half the bound. smallest_shift is the least of leak_shifts."""
    high = smallest_shift / (SHIFT_SHARE * full_charge)
    low = edge / bound(capacitance)
    return low, high


def leakage_plan(branch: str, full_charge: float, capacitance: float, sweep: Sweep) -> LeakagePlan:
    low, high = leakage_window(full_charge, capacitance, sweep.edge_window, float(leak_shifts(branch, sweep).min()))
    if not low <= high:
        raise MethodError(f"{branch}: no leakage resistor meets both rules"
                          f" (needs at least {low:.3g} ohm and at most {high:.3g} ohm)")
    resistance = float(f"{np.sqrt(low * high):.2g}")
    if not low <= resistance <= high:
        resistance = float(np.sqrt(low * high))
    return LeakagePlan(branch, leak_rail(branch), resistance, low, high)


def leakage_margins(plan: LeakagePlan, clean: dict, leaky: dict, sweep: Sweep) -> dict:
    """The raw shift against its prediction at every level, and the leaky figure against the clean one."""
    clean_charge = np.asarray(clean[plan.branch]["charge"], dtype=float)
    leaky_charge = np.asarray(leaky[plan.branch]["charge"], dtype=float)
    predicted = leak_shifts(plan.branch, sweep) / plan.resistance
    if clean_charge.shape != predicted.shape or leaky_charge.shape != predicted.shape:
        raise MethodError(f"{plan.branch}: charges of {clean_charge.size} and {leaky_charge.size} levels,"
                          f" the sweep has {predicted.size}")
    measured = leaky_charge - clean_charge
    errors = np.abs(measured / predicted - 1)
    if not np.all(np.isfinite(errors)):
        raise MethodError(f"{plan.branch}: a raw shift is not finite")
    worst = int(np.argmax(errors))
    return {
        "resistance": plan.resistance,
        "window": [plan.low, plan.high],
        "predicted_shift": predicted.tolist(),
        "measured_shift": measured.tolist(),
        "worst_index": worst,
        "worst_level": float(sweep.levels[worst]),
        "shift_error": float(errors[worst]),
        "shift_ratio": float(errors[worst]) / SHIFT_TOLERANCE,
        "clean": clean[plan.branch]["capacitance"],
        "leaky": leaky[plan.branch]["capacitance"],
        "capacitance_ratio": error_ratio(leaky[plan.branch]["capacitance"], clean[plan.branch]["capacitance"]),
    }


# LIBERTY FIGURES

@dataclass
class PinSummary:
    rise: float
    fall: float
    rise_range: tuple[float, float]
    fall_range: tuple[float, float]
    rise_state: str
    fall_state: str


def summarise(states: dict[str, dict]) -> PinSummary:
    """Greatest over states for the late figure, least and greatest for the ranges."""
    if not states:
        raise MethodError("no states to summarise")
    values = {}
    for edge in ("rise", "fall"):
        pairs = [(figures[f"{edge}_edge"]["capacitance"], name) for name, figures in states.items()]
        values[edge] = (max(pairs), min(pair[0] for pair in pairs))
    return PinSummary(
        rise=values["rise"][0][0],
        fall=values["fall"][0][0],
        rise_range=(values["rise"][1], values["rise"][0][0]),
        fall_range=(values["fall"][1], values["fall"][0][0]),
        rise_state=values["rise"][0][1],
        fall_state=values["fall"][0][1],
    )
