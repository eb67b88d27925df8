from pathlib import Path

import numpy as np

from ..run import ngspice
from ..run.files import label, short
from ..run.netlist import Subcircuit
from . import cbcm

WINDOW_HALF = 25
LEVEL_OFFSET = 0.4
STATE_TOLERANCE = 0.10
LEVEL_MATCH = 1e-6

# Near its threshold the dfrtp_4 CLK stage has a pole near 115 MHz, which moves the
# reading by 0.6% at 10 MHz. We read at 100 kHz and require 1 MHz to agree.
FREQUENCY = 100e3
CHECK_FREQUENCY = 1e6
FREQUENCY_SHARE = 0.1

# Each level of the staircase is held for 50 ns. At the clkbuf_8 threshold a 10 ns hold
# left X 0.19 V apart between up and down. A node still moving blocks the level.
DWELL = 50e-9
STAIR_RAMP = 5e-9
STAIR_MAX_STEP = DWELL

ROLES = ("below", "at", "above")


class ACError(Exception):
    pass


# KERNEL

def kernel_weights(points: int) -> np.ndarray:
    """Weights of the slopes between neighbouring levels that give a quadratic fit's derivative."""
    if points < 3 or points % 2 == 0:
        raise ACError(f"a {points}-point window has no centre")
    half = (points - 1) // 2
    squares = float(np.sum(np.arange(-half, half + 1) ** 2))
    offsets = np.arange(-half, half)
    return (half * (half + 1) - offsets * (offsets + 1)) / (2 * squares)


def kernel_mean(values, index: int, half: int = WINDOW_HALF) -> float:
    """Kernel mean of midpoint values around level index (midpoint m sits between levels m and m + 1)."""
    values = np.asarray(values, dtype=float)
    if index - half < 0 or index + half > len(values):
        raise ACError(f"level {index} has no full kernel among {len(values)} midpoints")
    return float(kernel_weights(2 * half + 1) @ values[index - half:index + half])


# DECK

def recorded_nodes(instance: cbcm.Instance, outputs) -> dict[str, str]:
    """Each storage node and output of an instance, with its ngspice vector."""
    nodes = {node: f"v(x{instance.label}.{node})" for node in instance.state.nodes}
    for port in outputs:
        nodes[port] = f"v(out_{instance.label}_{port.lower()})"
    if len({key.lower() for key in nodes}) != len(instance.state.nodes) + len(outputs):
        raise ACError(f"{instance.pin} state {instance.state.name}: a storage node shares a name with an output")
    return nodes


def instance_lines(instance: cbcm.Instance, subcircuit: Subcircuit, outputs, vdd: float) -> list[str]:
    label = instance.label
    lines = [f"* {instance.pin} in state {instance.state.name}", f"Vpin_{label} sweep pin_{label} 0"]
    lines += cbcm.cell_lines(instance, subcircuit, outputs, vdd)

    # States go in by .nodeset, since op and ac ignore .ic
    return lines + cbcm.state_lines(instance, vdd, ".nodeset")


def staircase(levels) -> tuple[list[tuple[float, float]], float]:
    """Up then down through every level. Hold number j ends at (j + 1) periods."""
    period = DWELL + STAIR_RAMP
    holds = [*levels, *levels[::-1]]
    points = [(0.0, float(holds[0]))]
    for number, level in enumerate(holds):
        end = (number + 1) * period
        points += [(end - DWELL, float(level)), (end, float(level))]
    return points, period


def ac_deck(name: str, title: str, setup: cbcm.Setup, subcircuit: Subcircuit, outputs,
            instances: list[cbcm.Instance]) -> ngspice.Deck:
    levels = setup.sweep.levels
    spacing = float(levels[1] - levels[0])
    points, period = staircase(levels)
    holds = 2 * len(levels)
    stop = points[-1][0]

    body = []
    for instance in instances:
        body += instance_lines(instance, subcircuit, outputs, setup.vdd)

    loops = {"level": len(levels) - 1}

    def loop(prefix: str, count: int) -> str:
        if prefix in loops:
            raise ACError(f"{name}: two recordings share the name {prefix}")
        loops[prefix] = count
        return prefix

    vectors = ["v(stair)"]
    stair_reads = []
    for kind in ("up", "down"):
        prefix = loop(f"stair_{kind}", len(levels))
        stair_reads += [f"  let value = v(stair)[{kind}_at]", f'  echo "{prefix}_$&level_index = $&value"']

    op_reads, ac_reads = [], []
    for instance in instances:
        for key, vector in recorded_nodes(instance, outputs).items():
            vectors.append(vector)
            for kind in ("up", "down"):
                prefix = loop(f"{kind}_{instance.label}_{key.lower()}", len(levels))
                stair_reads += [f"  let value = {vector}[{kind}_at]",
                                f'  echo "{prefix}_$&level_index = $&value"']
            prefix = loop(f"op_{instance.label}_{key.lower()}", len(levels) - 1)
            op_reads += [f"  let value = {vector}", f'  echo "{prefix}_$&midpoint = $&value"']

        low = loop(f"c_{instance.label}", len(levels) - 1)
        high = loop(f"check_{instance.label}", len(levels) - 1)
        ac_reads += [
            f"  let capacitance = imag(i(vpin_{instance.label})) / (2 * pi * frequency)",
            "  let low = capacitance[0]",
            "  let high = capacitance[1]",
            f'  echo "{low}_$&midpoint = $&low"',
            f'  echo "{high}_$&midpoint = $&high"',
        ]

    text = ngspice.render(
        "ac",
        title=title,
        header=setup.header_lines,
        netlist=setup.netlist,
        vdd=f"{setup.vdd:.6g}",
        stair=cbcm.pwl_source("Vstair", "stair", points),
        instances="\n".join(body),
        step=f"{period:.12e}",
        stop=f"{stop:.12e}",
        max_step=f"{STAIR_MAX_STEP:g}",
        vectors=" ".join(vectors),
        levels=len(levels),
        holds=holds,
        stair_reads="\n".join(stair_reads),
        count=len(levels) - 1,
        first=f"{levels[0] + spacing / 2:.9g}",
        spacing=f"{spacing:.9g}",
        op_reads="\n".join(op_reads),
        frequency=f"{FREQUENCY:g}",
        check_frequency=f"{CHECK_FREQUENCY:g}",
        ac_reads="\n".join(ac_reads),
    )
    return ngspice.Deck(name, text, loops=loops,
                        max_points=int(3 * stop / STAIR_MAX_STEP) + 100 * holds,
                        transients=(ngspice.Transient(stop, STAIR_MAX_STEP),))


# CURVES

def ac_curves(result: ngspice.Result, instance: cbcm.Instance, outputs, levels, vdd: float) -> dict:
    levels = np.asarray(levels, dtype=float)
    midpoints = (levels[:-1] + levels[1:]) / 2
    name = f"{result.name}: {instance.pin} state {instance.state.name}"

    def loop(prefix: str, count: int) -> np.ndarray:
        values = result.loops.get(prefix)
        if values is None or len(values) != count:
            raise ACError(f"{name}: {prefix} missing or not {count} values")
        return values

    for prefix, expected in (("level", midpoints), ("stair_up", levels), ("stair_down", levels)):
        applied = loop(prefix, len(expected))
        worst = int(np.argmax(np.abs(applied - expected)))
        if abs(applied[worst] - expected[worst]) > LEVEL_MATCH:
            raise ACError(f"{name}: {prefix} {worst} ran at {applied[worst]:.6f} V, not {expected[worst]:.6f} V")

    nodes = recorded_nodes(instance, outputs)
    up = {key: loop(f"up_{instance.label}_{key.lower()}", len(levels)) for key in nodes}
    down = {key: loop(f"down_{instance.label}_{key.lower()}", len(levels)) for key in nodes}
    held = {key: loop(f"op_{instance.label}_{key.lower()}", len(midpoints)) for key in nodes}
    capacitance = loop(f"c_{instance.label}", len(midpoints))
    check = loop(f"check_{instance.label}", len(midpoints))

    tolerance = STATE_TOLERANCE * vdd
    bistable = np.zeros(len(levels), dtype=bool)
    for key in nodes:
        bistable |= np.abs(up[key] - down[key]) > tolerance

    faults = []
    for midpoint in range(len(midpoints)):
        reasons = []
        if bistable[midpoint] or bistable[midpoint + 1]:
            reasons.append("bistable")
        lost = False
        for key in nodes:
            pair = up[key][midpoint:midpoint + 2]
            if not pair.min() - tolerance <= held[key][midpoint] <= pair.max() + tolerance:
                lost = True
        for port, level in instance.state.confirm.items():
            if abs(held[port][midpoint] - level * vdd) > tolerance:
                lost = True
        if lost:
            reasons.append("state not held")
        if cbcm.error_ratio(check[midpoint], capacitance[midpoint]) > FREQUENCY_SHARE:
            reasons.append("not quasi-static")
        faults.append(" and ".join(reasons))

    return {
        "pin": instance.pin,
        "state": instance.state.name,
        "levels": levels.tolist(),
        "midpoints": midpoints.tolist(),
        "capacitance": capacitance.tolist(),
        "check": check.tolist(),
        "up": {key: values.tolist() for key, values in up.items()},
        "down": {key: values.tolist() for key, values in down.items()},
        "op": {key: values.tolist() for key, values in held.items()},
        "bistable": bistable.tolist(),
        "faults": faults,
    }


# LEVELS

def _span(levels: np.ndarray, midpoints: list[int]) -> str:
    step = levels[1] - levels[0]
    low, high = (levels[0] + (index + 0.5) * step for index in (midpoints[0], midpoints[-1]))
    return f"{low:.4f} to {high:.4f} V"


def choose_levels(levels, settled_curve, faults, name: str = "curve") -> list[dict]:
    """Below, at and above the threshold, each moved to the nearest level whose kernel is clear."""
    levels = np.asarray(levels, dtype=float)
    curve = np.asarray(settled_curve, dtype=float)
    if len(curve) != len(levels) or len(faults) != len(levels) - 1:
        raise ACError(f"{name}: {len(levels)} levels, {len(curve)} curve points and {len(faults)} midpoints")
    if not np.all(np.isfinite(curve)):
        raise ACError(f"{name}: settled curve is not finite")
    first, last = WINDOW_HALF, len(levels) - 1 - WINDOW_HALF
    if first > last:
        raise ACError(f"{name}: {len(levels)} levels, too few for the kernel")

    step = levels[1] - levels[0]
    threshold = int(np.argmax(curve))
    offset = int(round(LEVEL_OFFSET / step))
    clear = [index for index in range(first, last + 1)
             if not any(faults[index - WINDOW_HALF:index + WINDOW_HALF])]

    chosen = []
    for role, wanted in zip(ROLES, (threshold - offset, threshold, threshold + offset)):
        target = min(max(wanted, first), last)
        if not clear:
            raise ACError(f"{name}: no level has a kernel clear of bistable or unusable midpoints")
        index = min(clear, key=lambda candidate: (abs(candidate - target), candidate))
        reason = ""
        if index != target:
            touched = [midpoint for midpoint in range(target - WINDOW_HALF, target + WINDOW_HALF)
                       if faults[midpoint]]
            kinds = sorted({fault for midpoint in touched for fault in faults[midpoint].split(" and ")})
            reason = (f"kernel at {levels[target]:.4f} V touched {len(touched)} midpoints"
                      f" ({', '.join(kinds)}) from {_span(levels, touched)}")
        chosen.append({
            "role": role,
            "threshold": float(levels[threshold]),
            "target": float(levels[target]),
            "clamped": target != wanted,
            "index": index,
            "level": float(levels[index]),
            "moved": index != target,
            "reason": reason,
        })
    return chosen


# COMPARISON

def compare(levels, settled_curve, curve: dict) -> list[dict]:
    name = f"{curve['pin']} state {curve['state']}"
    if len(curve["levels"]) != len(levels) or not np.allclose(curve["levels"], levels, rtol=0, atol=1e-12):
        raise ACError(f"{name}: the AC run has other levels than the settled curve")
    rows = choose_levels(levels, settled_curve, curve["faults"], name)
    for row in rows:
        measured = float(settled_curve[row["index"]])
        reference = kernel_mean(curve["capacitance"], row["index"])
        check = kernel_mean(curve["check"], row["index"])
        row.update({
            "cbcm": measured,
            "ac": reference,
            "check": check,
            "ratio": cbcm.error_ratio(measured, reference),
            "frequency_ratio": cbcm.error_ratio(check, reference) / FREQUENCY_SHARE,
        })
    return rows


def compare_cell(levels, settled: dict[str, dict[str, list]], ac_result: dict) -> dict[str, dict[str, list]]:
    """Rows for every pin and state, from settled curves by pin and state."""
    curves = ac_result["curves"]
    if set(settled) != set(curves):
        raise ACError(f"pins differ: settled {sorted(settled)}, AC {sorted(curves)}")
    rows = {}
    for pin, states in settled.items():
        if set(states) != set(curves[pin]):
            raise ACError(f"{pin}: states differ: settled {sorted(states)}, AC {sorted(curves[pin])}")
        rows[pin] = {state: compare(levels, curve, curves[pin][state]) for state, curve in states.items()}
    return rows


# RUN

def run_ac(setup: cbcm.Setup, cell: str, subcircuit: Subcircuit, states: cbcm.CellStates,
           runs: Path) -> tuple[dict, ngspice.Result]:
    instances = [cbcm.Instance(label(pin, state.name), pin, state)
                 for pin, pin_states in states.pins.items() for state in pin_states]
    deck = ac_deck(label(setup.corner, setup.view, short(cell), "ac"),
                   f"{cell}, {setup.corner}, {setup.view}", setup, subcircuit, states.outputs, instances)
    result = ngspice.run(deck, runs)
    curves = {}
    for instance in instances:
        curves.setdefault(instance.pin, {})[instance.state.name] = ac_curves(
            result, instance, states.outputs, setup.sweep.levels, setup.vdd)
    run = {"deck": result.name, "seconds": round(result.seconds, 2), "points": result.points}
    return {"curves": curves, "run": run}, result
