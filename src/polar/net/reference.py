import math
from dataclasses import dataclass
from pathlib import Path

from ..run import kit, netlist, ngspice
from ..library.liberty import LibraryHeader
from ..receiver import cbcm
from ..tables import nldm
from . import ceff, rcdeck, spef, wire

EDGES = ("rise", "fall")

# Run length past the input edge, in table delays plus slews and in Elmore delays
SETTLE_SLEWS = 4
SETTLE_ELMORE = 12

STEPS_PER_SLEW = 50
STEP_FLOOR = 0.05e-12


class ReferenceError(Exception):
    pass


# SINK STATES

def sink_states(tree: spef.RcTree, results: dict[str, dict]) -> dict[str, dict[str, str]]:
    """Each sink's state by edge, the one whose capacitance our Liberty carries."""
    states = {}
    for sink in tree.sinks:
        where = f"net {tree.net} sink {sink.name}"
        try:
            summary = results[sink.cell]["pins"][sink.pin]["summary"]
            states[sink.name] = {edge: summary[f"{edge}_state"] for edge in EDGES}
        except (KeyError, TypeError):
            raise ReferenceError(f"{where}: no receiver result names the state of {sink.cell} {sink.pin}") from None
    return states


def liberty_state(cell: str, pin: str, name: str, table: dict[str, cbcm.CellStates]) -> cbcm.State:
    cell_states = table.get(cell)
    for state in (cell_states.pins.get(pin, []) if cell_states else []):
        if state.name == name:
            return state
    raise ReferenceError(f"{cbcm.STATES}: no state {name} of {cell} {pin}")


# CIRCUIT

def _value(value: float) -> str:
    if not math.isfinite(value):
        raise ReferenceError(f"value {value!r} is not finite")
    return f"{value:.9g}"


def crossing(node: str, level: float, edge: str) -> str:
    return f"v({node}) val={level:.6f} {edge}=1"


def slew_lines(name: str, node: str, edge: str, levels: rcdeck.Thresholds, vdd: float) -> list[str]:
    first, second = (levels.lower, levels.upper) if edge == "rise" else (levels.upper, levels.lower)
    return [f"meas tran {name}_span trig {crossing(node, first * vdd, edge)} "
            f"targ {crossing(node, second * vdd, edge)}",
            f"let {name} = {name}_span / {levels.derate:.9g}",
            f'echo "{name} = $&{name}"']


def driver_lines(edge: str, subcircuit: netlist.Subcircuit, points, vdd: float) -> list[str]:
    try:
        instance = nldm.instance_line(subcircuit, f"{edge}_a", f"{edge}_x", f"{edge}_drv")
    except nldm.NldmError as error:
        raise ReferenceError(str(error)) from None
    pwl = " ".join(f"{_value(time)} {level:.6f}" for time, level in points)
    return [f"V{edge}_a {edge}_a 0 pwl({pwl})", instance]


@dataclass(frozen=True)
class Placed:
    sink: str
    instance: cbcm.Instance


def edge_circuit(tree: spef.RcTree, edge: str, header: LibraryHeader, driver: netlist.Subcircuit,
                 sinks: dict[str, netlist.Subcircuit], states: dict[str, dict[str, str]],
                 table: dict[str, cbcm.CellStates], points) -> tuple[list[str], list[str], list[Placed]]:
    vdd = header.nom_voltage
    levels = rcdeck.thresholds(header, edge)
    lines = [f"* {edge.upper()} EDGE", *driver_lines(edge, driver, points, vdd)]
    tree_part, nodes = rcdeck.tree_lines(tree, tree.capacitance, f"{edge}_net", f"{edge}_x")
    lines += tree_part

    measures = [f"meas tran {edge}_pin_delay trig {crossing(f'{edge}_a', levels.sink * vdd, edge)} "
                f"targ {crossing(f'{edge}_x', levels.driver * vdd, edge)}",
                f'echo "{edge}_pin_delay = $&{edge}_pin_delay"',
                *slew_lines(f"{edge}_pin_slew", f"{edge}_x", edge, levels, vdd)]
    placed = []
    for index, sink in enumerate(tree.sinks):
        label = f"{edge}_s{index}"
        name = states.get(sink.name, {}).get(edge)
        if name is None:
            raise ReferenceError(f"net {tree.net}: no {edge} state for sink {sink.name}")
        state = liberty_state(sink.cell, sink.pin, name, table)
        instance = cbcm.Instance(label, sink.pin, state)
        lines.append(f"* {sink.name} {sink.cell} in state {state.name}")
        lines.append(f"V{label}_tap {nodes[tree.index(sink.name)]} pin_{label} 0")
        lines += cbcm.cell_lines(instance, sinks[sink.cell], table[sink.cell].outputs, vdd)
        lines += cbcm.state_lines(instance, vdd, ".ic")
        measures += [f"meas tran {edge}_delay_{index} trig {crossing(f'{edge}_a', levels.sink * vdd, edge)} "
                     f"targ {crossing(f'pin_{label}', levels.sink * vdd, edge)}",
                     f'echo "{edge}_delay_{index} = $&{edge}_delay_{index}"',
                     *slew_lines(f"{edge}_slew_{index}", f"pin_{label}", edge, levels, vdd)]
        placed.append(Placed(sink.name, instance))
    return lines, measures, placed


# DECK

def timing(tree: spef.RcTree, header: LibraryHeader, tables: ceff.DriverTables, input_slew: float,
           edge_length: float) -> tuple[float, float]:
    """Maximum step and stop time from our driver table at the total capacitance and the Elmore delays."""
    longest_slew, settle = 0.0, 0.0
    fastest = math.inf
    for edge in EDGES:
        pins = wire.pin_capacitances(tree, header, edge)
        model = wire.analyse(tree, pins)
        total = model.total_capacitance
        what = f"net {tree.net} {edge} run length"
        delay = tables.value("delay", edge, input_slew, total, what)
        slew = tables.value("slew", edge, input_slew, total, what)
        fastest = min(fastest, slew)
        longest_slew = max(longest_slew, delay + slew)
        settle = max(settle, max(sink.elmore for sink in model.sinks))
    if not (fastest > 0 and math.isfinite(longest_slew)):
        raise ReferenceError(f"net {tree.net}: driver table gives slew {fastest!r} s at the total capacitance")
    step = max(fastest / STEPS_PER_SLEW, STEP_FLOOR)
    stop = nldm.START + edge_length + SETTLE_SLEWS * longest_slew + SETTLE_ELMORE * settle
    return step, stop


def case_deck(case: str, tree: spef.RcTree, header: LibraryHeader, header_text: str, tables: ceff.DriverTables,
              input_slew: float, states: dict[str, dict[str, str]], root: Path = Path("build")
              ) -> tuple[ngspice.Deck, dict[str, list[Placed]]]:
    """Both edges of one case, each its own copy of the driver, the tree and every sink."""
    if not tree.sinks:
        raise ReferenceError(f"net {tree.net}: no sinks")
    if tree.driver.cell != kit.DRIVER:
        raise ReferenceError(f"net {tree.net}: driven by {tree.driver.cell}, not {kit.DRIVER}")
    for load in tree.loads:
        if load.port or not load.cell:
            raise ReferenceError(f"net {tree.net}: {load.name} is {'a port' if load.port else 'a pin of no cell'}, "
                                 "and the deck has no netlist for it")
    cells = sorted({sink.cell for sink in tree.sinks})
    driver = netlist.read_subcircuit(netlist.netlist_path("extracted", kit.DRIVER, root), kit.DRIVER)
    sinks = {cell: netlist.read_subcircuit(netlist.netlist_path("extracted", cell, root), cell) for cell in cells}
    table = cbcm.load_states()
    for cell in cells:
        if cell not in table:
            raise ReferenceError(f"{cbcm.STATES}: no states for {cell}")
        cbcm.check_states(table[cell], sinks[cell])

    vdd = header.nom_voltage
    voltages, times = nldm.input_edge(header, input_slew / header.time_scale)
    step, stop = timing(tree, header, tables, input_slew, float(times[-1]))

    circuits, measures, placed = [], [], {}
    for edge in EDGES:
        lines, edge_measures, placed[edge] = edge_circuit(tree, edge, header, driver, sinks, states, table,
                                                          nldm.pwl_points(edge, voltages, times, vdd))
        circuits += lines + [""]
        measures += edge_measures
    instances = [item.instance for edge in EDGES for item in placed[edge]]
    confirm, confirm_names = cbcm.confirm_lines(instances, vdd)

    includes = [driver.path, *(sinks[cell].path for cell in cells)]
    text = ngspice.render("reference", case=case, header=header_text,
                          includes="\n".join(f'.include "{Path(path).resolve()}"' for path in includes),
                          vdd=f"{vdd:g}", circuits="\n".join(circuits), step=_value(step), stop=_value(stop),
                          max_step=_value(step), measures="\n".join(confirm + measures))
    count = len(tree.sinks)
    deck = ngspice.Deck(f"reference_{case}", text,
                        scalars=(*confirm_names, *(f"{edge}_pin_{figure}" for edge in EDGES
                                                    for figure in ("delay", "slew"))),
                        loops={f"{edge}_{figure}": count for edge in EDGES for figure in ("delay", "slew")},
                        max_points=int(2 * stop / step) + 10_000,
                        transients=(ngspice.Transient(stop, step),))
    return deck, placed


# RESULTS

def case_result(case: str, tree: spef.RcTree, placed: dict[str, list[Placed]], result: ngspice.Result,
                header: LibraryHeader, input_slew: float) -> dict:
    instances = [item.instance for edge in EDGES for item in placed[edge]]
    try:
        cbcm.confirm_state(result, instances, header.nom_voltage, result.name)
    except cbcm.StateError as error:
        raise ReferenceError(str(error)) from None
    edges = {}
    for edge in EDGES:
        sinks = {}
        for index, (sink, item) in enumerate(zip(tree.sinks, placed[edge])):
            sinks[sink.name] = {"cell": sink.cell, "pin": sink.pin, "state": item.instance.state.name,
                                "delay": float(result.loops[f"{edge}_delay"][index]),
                                "slew": float(result.loops[f"{edge}_slew"][index])}
        edges[edge] = {"pin": {figure: result.scalars[f"{edge}_pin_{figure}"] for figure in ("delay", "slew")},
                       "sinks": sinks}
    return {"case": case, "net": tree.net, "input_slew": input_slew, "deck": result.name,
            "seconds": round(result.seconds, 2), "points": result.points, "edges": edges}
