import math
from dataclasses import dataclass
from pathlib import Path

from ..run import ngspice
from ..library.liberty import LibraryHeader
from . import spef, wire

EDGES = ("rise", "fall")

# The pi model shows only at a driver pin that sits behind a source resistance, so the
# ideal ramp drives the pi model and the full tree through this resistor.
SOURCE_RESISTANCE = 300.0

START = 10e-12
MAX_STEP = 0.05e-12
SETTLE = 12

# A case that settles slowly takes a longer step, so that its tran keeps to this many steps
STEPS = 50_000

# Two-pole realisation: each pole is a unit transconductance into 1 kohm and a capacitor
REALISATION_RESISTANCE = 1e3

ABSOLUTE_BOUND = 2e-12
RELATIVE_BOUND = 0.05


class PlaybackError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    driver: float
    sink: float
    lower: float
    upper: float
    derate: float

    def rising(self, fraction: float, edge: str) -> float:
        """The fraction of a rising 0 to 1 response that a threshold of the edge is."""
        return fraction if edge == "rise" else 1 - fraction


def thresholds(header: LibraryHeader, edge: str) -> Thresholds:
    pct = header.thresholds
    return Thresholds(pct[f"output_threshold_pct_{edge}"] / 100, pct[f"input_threshold_pct_{edge}"] / 100,
                      pct[f"slew_lower_threshold_pct_{edge}"] / 100, pct[f"slew_upper_threshold_pct_{edge}"] / 100,
                      header.slew_derate_from_library)


def ramp_transition(header: LibraryHeader, slew: float) -> float:
    """0 to 100% time of a linear ramp whose slew, as the library states slews, is the given one."""
    times = []
    for edge in EDGES:
        levels = thresholds(header, edge)
        times.append(slew * levels.derate / (levels.upper - levels.lower))
    if abs(times[0] - times[1]) > 1e-6 * times[0]:
        raise PlaybackError(f"{header.path}: rise and fall slew thresholds differ, so one ramp can't serve both")
    return times[0]


# CLOSED FORM

def closed_form(response: wire.Response, transition: float, levels: Thresholds, edge: str) -> dict[str, float]:
    """Delay and slew of a sink whose transfer is the response, for the ideal ramp at the driver pin."""
    def crossing(fraction):
        return response.crossing(levels.rising(fraction, edge), transition)

    driver = levels.rising(levels.driver, edge) * transition
    first, second = sorted((crossing(levels.lower), crossing(levels.upper)))
    return {"delay": crossing(levels.sink) - driver, "slew": (second - first) / levels.derate}


# CIRCUITS

def _name(*parts) -> str:
    return "_".join(str(part) for part in parts)


def _value(value: float) -> str:
    if not math.isfinite(value) or value < 0:
        raise PlaybackError(f"element value {value!r} is not a finite, non-negative number")
    return f"{value:.9g}"


def source_lines(edge: str, node: str, transition: float) -> list[str]:
    low, high = (0, 1) if edge == "rise" else (1, 0)
    return [f"V{node} {node} 0 PWL(0 {low} {_value(START)} {low} {_value(START + transition)} {high})"]


def tree_lines(tree: spef.RcTree, capacitance, prefix: str, root: str) -> tuple[list[str], list[str]]:
    """Elements of the whole tree with node 0 at the root node, and the node name of each tree node.

    A zero-ohm resistor is a 0 V source, since ngspice refuses a resistor of zero.
    """
    nodes = [root] + [_name(prefix, index) for index in range(1, len(tree.nodes))]
    lines = []
    for index in range(1, len(tree.nodes)):
        parent, value = nodes[tree.parent[index]], tree.resistance[index]
        if float(_value(value)) > 0:
            lines.append(f"R{prefix}_{index} {parent} {nodes[index]} {_value(value)}")
        else:
            lines.append(f"V{prefix}_{index} {parent} {nodes[index]} 0")
    for index, value in enumerate(capacitance):
        if float(_value(value)) > 0:
            lines.append(f"C{prefix}_{index} {nodes[index]} 0 {_value(value)}")
    return lines, nodes


def pi_lines(pi: wire.PiModel, prefix: str, root: str) -> list[str]:
    lines = []
    if pi.near > 0:
        lines.append(f"C{prefix}_near {root} 0 {_value(pi.near)}")
    if pi.far > 0:
        far = _name(prefix, "far")
        if pi.resistance > 0:
            lines.append(f"R{prefix} {root} {far} {_value(pi.resistance)}")
        else:
            lines.append(f"V{prefix} {root} {far} 0")
        lines.append(f"C{prefix}_far {far} 0 {_value(pi.far)}")
    return lines


def response_lines(response: wire.Response, prefix: str, source: str) -> tuple[list[str], str]:
    """A circuit whose output is the source through the response, and the output node.

    Each pole is a unit transconductance into a resistor and a capacitor of its time
    constant, and a behavioural source adds the terms with their weights.
    """
    output = _name(prefix, "out")
    if not response.poles:
        return [f"E{prefix} {output} 0 {source} 0 1"], output
    terms = []
    lines = []
    for index, (pole, residue) in enumerate(zip(response.poles, response.residues)):
        node = _name(prefix, "pole", index)
        constant = -1 / pole
        weight = -residue / pole
        lines += [f"G{prefix}_{index} 0 {node} {source} 0 {_value(1 / REALISATION_RESISTANCE)}",
                  f"R{prefix}_{index} {node} 0 {_value(REALISATION_RESISTANCE)}",
                  f"C{prefix}_{index} {node} 0 {_value(constant / REALISATION_RESISTANCE)}"]
        terms.append(f"({weight:.12g})*v({node})")
    lines.append(f"B{prefix} {output} 0 V={' + '.join(terms)}")
    return lines, output


# MEASURES

def _crossing(node: str, fraction: float, edge: str) -> str:
    return f"v({node}) val={fraction:.9g} {edge}=1"


def delay_lines(name: str, driver: str, sink: str, edge: str, levels: Thresholds) -> list[str]:
    return [f"meas tran {name} trig {_crossing(driver, levels.driver, edge)} targ {_crossing(sink, levels.sink, edge)}",
            f'echo "{name} = $&{name}"']


def slew_lines(name: str, node: str, edge: str, levels: Thresholds) -> list[str]:
    first, second = (levels.lower, levels.upper) if edge == "rise" else (levels.upper, levels.lower)
    return [f"meas tran {name}_span trig {_crossing(node, first, edge)} targ {_crossing(node, second, edge)}",
            f"let {name} = {name}_span / {levels.derate:.9g}",
            f'echo "{name} = $&{name}"']


def pin_lines(name: str, source: str, pin: str, edge: str, levels: Thresholds) -> list[str]:
    return [f"meas tran {name}_delay trig {_crossing(source, levels.driver, edge)} "
            f"targ {_crossing(pin, levels.driver, edge)}",
            f'echo "{name}_delay = $&{name}_delay"',
            *slew_lines(f"{name}_slew", pin, edge, levels)]


# DECKS

def edge_circuit(tree: spef.RcTree, model: wire.NetModel, capacitance, edge: str, levels: Thresholds,
                 transition: float) -> tuple[list[str], list[str]]:
    source = f"{edge}_in"
    lines = [f"* {edge.upper()} EDGE", *source_lines(edge, source, transition)]
    measures = []

    # whole tree at the ideal source
    tree_part, nodes = tree_lines(tree, capacitance, f"{edge}_tree", source)
    lines += tree_part

    # two-pole response of each sink
    for index, sink in enumerate(model.sinks):
        part, output = response_lines(sink.response, f"{edge}_model_{index}", source)
        lines += part
        node = nodes[sink.node]
        measures += delay_lines(f"{edge}_tree_delay_{index}", source, node, edge, levels)
        measures += slew_lines(f"{edge}_tree_slew_{index}", node, edge, levels)
        measures += delay_lines(f"{edge}_model_delay_{index}", source, output, edge, levels)
        measures += slew_lines(f"{edge}_model_slew_{index}", output, edge, levels)

    # whole tree and pi model behind the source resistance
    full, pi = f"{edge}_full_0", f"{edge}_pi_0"
    lines.append(f"R{edge}_full_source {source} {full} {_value(SOURCE_RESISTANCE)}")
    lines += tree_lines(tree, capacitance, f"{edge}_full", full)[0]
    lines.append(f"R{edge}_pi_source {source} {pi} {_value(SOURCE_RESISTANCE)}")
    lines += pi_lines(model.pi, f"{edge}_pi", pi)
    measures += pin_lines(f"{edge}_full_pin", source, full, edge, levels)
    measures += pin_lines(f"{edge}_pi_pin", source, pi, edge, levels)
    return lines, measures


def settling_time(models: dict[str, wire.NetModel]) -> float:
    """Longest Elmore delay behind the source resistance.

    Poles are left out on purpose. A sink that is nearly one pole can match a second pole
    far out with a negligible residue, and its time constant would stretch the run.
    """
    longest = 0.0
    for model in models.values():
        longest = max(longest, SOURCE_RESISTANCE * model.total_capacitance
                      + max((sink.elmore for sink in model.sinks), default=0.0))
    return longest


def stop_time(models: dict[str, wire.NetModel], transition: float) -> float:
    """Stop time of a case, the ramp between two starts and SETTLE settling times."""
    return START + transition + SETTLE * settling_time(models) + START


def case_deck(case: str, tree: spef.RcTree, header: LibraryHeader, transition: float,
              pin_capacitance: dict[str, dict[str, float]]) -> tuple[ngspice.Deck, dict[str, wire.NetModel]]:
    models, circuits, measures = {}, [], []
    for edge in EDGES:
        capacitance = wire.node_capacitance(tree, pin_capacitance[edge])
        models[edge] = wire.analyse(tree, pin_capacitance[edge])
        lines, edge_measures = edge_circuit(tree, models[edge], capacitance, edge, thresholds(header, edge),
                                            transition)
        circuits += lines + [""]
        measures += edge_measures

    stop = stop_time(models, transition)
    step = max(MAX_STEP, stop / STEPS)
    text = ngspice.render("rctree", case=case, circuits="\n".join(circuits), step=_value(step),
                          stop=_value(stop), max_step=_value(step), measures="\n".join(measures))
    count = len(tree.sinks)
    loops = {f"{edge}_{kind}_{figure}": count for edge in EDGES for kind in ("tree", "model")
             for figure in ("delay", "slew")}
    scalars = tuple(f"{edge}_{kind}_pin_{figure}" for edge in EDGES for kind in ("full", "pi")
                    for figure in ("delay", "slew"))
    deck = ngspice.Deck(f"rctree_{case}", text, scalars=scalars, loops=loops,
                        max_points=int(2 * stop / step) + 1000,
                        transients=(ngspice.Transient(stop, step),))
    return deck, models


# RESULTS

def case_result(case: str, tree: spef.RcTree, models: dict[str, wire.NetModel], result: ngspice.Result,
                header: LibraryHeader, transition: float) -> dict:
    edges = {}
    for edge in EDGES:
        model, levels = models[edge], thresholds(header, edge)
        sinks = {}
        for index, (sink, figures) in enumerate(zip(tree.sinks, model.sinks)):
            sinks[sink.name] = {
                "cell": sink.cell,
                "elmore": figures.elmore,
                "poles": list(figures.response.poles),
                "one_pole_reason": figures.response.reason,
                "two_pole": closed_form(figures.response, transition, levels, edge),
                "two_pole_ngspice": {"delay": float(result.loops[f"{edge}_model_delay"][index]),
                                     "slew": float(result.loops[f"{edge}_model_slew"][index])},
                "ngspice": {"delay": float(result.loops[f"{edge}_tree_delay"][index]),
                            "slew": float(result.loops[f"{edge}_tree_slew"][index])},
            }
        edges[edge] = {
            "total_capacitance": model.total_capacitance,
            "pi": {"near": model.pi.near, "resistance": model.pi.resistance, "far": model.pi.far},
            "pin": {kind: {figure: result.scalars[f"{edge}_{kind}_pin_{figure}"] for figure in ("delay", "slew")}
                    for kind in ("full", "pi")},
            "sinks": sinks,
        }
    return {"case": case, "net": tree.net, "nodes": len(tree.nodes), "transition": transition,
            "source_resistance": SOURCE_RESISTANCE, "deck": result.name, "seconds": round(result.seconds, 2),
            "points": result.points, "edges": edges}


def run_cases(cases: dict[str, spef.RcTree], header: LibraryHeader, written: LibraryHeader, transition: float,
              workers: int | None = None, root: Path = Path("build/runs/wires")) -> tuple[dict[str, dict], list[dict]]:
    """Results by case and one run-summary entry per process. Thresholds come from the kit's
    header and pin capacitances from our written Liberty."""
    prepared = {}
    for case, tree in cases.items():
        pins = {edge: wire.pin_capacitances(tree, written, edge) for edge in EDGES}
        prepared[case] = case_deck(case, tree, header, transition, pins)
    results = ngspice.run_all([deck for deck, _ in prepared.values()], workers, root=root)
    figures = {case: case_result(case, cases[case], models, result, header, transition)
               for (case, (_, models)), result in zip(prepared.items(), results)}
    entries = [ngspice.entry(result, case=case) for case, result in zip(prepared, results)]
    return figures, entries
