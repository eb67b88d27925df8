import math
from dataclasses import dataclass, field

from ..run.gates import CompareError, Gate, _get, _number, worst
from ..receiver.compare import median_error
from ..net import ceff, netcheck, nets, verilog
from . import opensta, sdf

PICO = 1e-12
EDGES = ("rise", "fall")
FIGURES = ("delay", "slew")
KINDS = ("driver", "wire", "sink clock arc")

GATED_CALCULATOR = "dmp_ceff_elmore"
A3_BOUND = 0.10

# Histogram bin edges of the relative error, either side of zero
BINS = (0.02, 0.05, 0.1, 0.2, 0.5)


# OUR FIGURES

def our_arcs(arcs: opensta.NetArcs, results: dict[str, ceff.EdgeResult],
             figures: list[sdf.ArcFigure]) -> dict[str, dict[str, dict[str, float]]]:
    """Our delay and slew of every arc of the net, keyed as OpenSTA's output is."""
    found = {f"{arcs.driver[0]} {arcs.driver[1]}": {edge: {"delay": results[edge].pin_delay,
                                                           "slew": results[edge].pin_slew} for edge in EDGES}}
    by_pin = {edge: {sink.name.replace(":", "/"): sink for sink in results[edge].sinks} for edge in EDGES}
    for source, load in arcs.wires:
        found[f"{source} {load}"] = {}
        for edge in EDGES:
            sink = by_pin[edge].get(load)
            if sink is None:
                raise CompareError(f"net {results[edge].net} {edge}: no result for {load}")
            found[f"{source} {load}"][edge] = {"delay": sink.delay - results[edge].pin_delay, "slew": sink.slew}
    for start, end in arcs.clock_arcs:
        instance, pin = end.split("/", 1)
        chosen = {figure.edge: figure for figure in figures if figure.instance == instance and figure.pin == pin}
        if sorted(chosen) != sorted(EDGES):
            raise CompareError(f"{start} to {end}: arc figures of {sorted(chosen)}, not rise and fall")
        found[f"{start} {end}"] = {edge: {"delay": chosen[edge].delay, "slew": chosen[edge].slew} for edge in EDGES}
    return found


def arc_kind(arcs: opensta.NetArcs, key: str) -> str:
    pair = tuple(key.split(" "))
    if pair == arcs.driver:
        return "driver"
    if pair in arcs.wires:
        return "wire"
    if pair in arcs.clock_arcs:
        return "sink clock arc"
    raise CompareError(f"arc {key} is not one of the net's")


# A3

def relative_error(ours: float, theirs: float) -> float:
    """Our figure against OpenSTA's. Two zeros agree, and a figure against a zero is unbounded."""
    if theirs == 0:
        return 0.0 if ours == 0 else math.inf
    return ours / theirs - 1


def a3_items(ours: dict[str, dict], theirs: dict[str, dict], arcs: opensta.NetArcs,
             where: str) -> dict[str, list[tuple[float, str]]]:
    """Relative error of each arc's delay and slew, by arc kind."""
    items = {kind: [] for kind in KINDS}
    if sorted(ours) != sorted(theirs):
        missing = sorted(set(ours) ^ set(theirs))
        raise CompareError(f"{where}: arc {missing[0]} is on one side only")
    for key, edges in ours.items():
        kind = arc_kind(arcs, key)
        for edge in EDGES:
            for figure in FIGURES:
                label = f"{where} {key} {edge} {figure}"
                value = _number(_get(edges, [edge, figure], label), label)
                other = _number(_get(theirs[key], [edge, figure], label), label)
                items[kind].append((relative_error(value, other), label))
    return items


def a3_gates(items: dict[str, list[tuple[float, str]]]) -> list[Gate]:
    """The median absolute error of each arc kind under the gated calculator."""
    gates = []
    for kind in KINDS:
        chosen = items.get(kind)
        if not chosen:
            gates.append(Gate(f"a3_median_error_{kind.replace(' ', '_')}", math.inf,
                              f"no {kind} figures, every case refused", A3_BOUND))
            continue
        largest, where = worst([(abs(value), label) for value, label in chosen])
        gates.append(Gate(f"a3_median_error_{kind.replace(' ', '_')}", median_error(chosen),
                          f"median of {len(chosen)}, largest {100 * largest:.1f}% at {where}", A3_BOUND))
    return gates


# REFERENCE

def reference_arcs(arcs: opensta.NetArcs, reference: dict, where: str) -> dict[str, dict[str, dict[str, float]]]:
    """The transistor-level deck's figures of the driver and wire arcs."""
    found = {}
    for edge in EDGES:
        pin = _get(reference, ["edges", edge, "pin"], where)
        sinks = _get(reference, ["edges", edge, "sinks"], where)
        pin_delay = _number(_get(pin, ["delay"], where), where)
        found.setdefault(f"{arcs.driver[0]} {arcs.driver[1]}", {})[edge] = {
            "delay": pin_delay, "slew": _number(_get(pin, ["slew"], where), where)}
        for source, load in arcs.wires:
            sink = _get(sinks, [load.replace("/", ":")], where)
            found.setdefault(f"{source} {load}", {})[edge] = {
                "delay": _number(_get(sink, ["delay"], where), where) - pin_delay,
                "slew": _number(_get(sink, ["slew"], where), where)}
    return found


def parted(ours: dict, theirs: dict, reference: dict, arcs: opensta.NetArcs,
           where: str) -> list[tuple[str, str, float, float]]:
    """Arc figures where one of ours and OpenSTA's is beyond the per-sink bound of the reference
    and the other within it, with the arc kind and both ratios."""
    found = []
    for key, edges in reference.items():
        for edge in EDGES:
            for figure in FIGURES:
                measured = edges[edge][figure]
                mine = netcheck.error_ratio(ours[key][edge][figure], measured)
                other = netcheck.error_ratio(theirs[key][edge][figure], measured)
                if (mine > 1) != (other > 1):
                    found.append((f"{where} {key} {edge} {figure}", arc_kind(arcs, key), mine, other))
    return found


# READ BACK

def expected_arrivals(timing: sdf.TimingFile) -> dict[str, dict[str, tuple[float, int]]]:
    """Each pin's arrival from the file's unrounded delays, with the clock's fall offset and the
    count of written values that it sums."""
    driver = [path for path in timing.paths if path.driver]
    if len(driver) != 1:
        raise CompareError(f"{timing.design}: {len(driver)} driver paths, not one")
    path = driver[0]
    offset = {"rise": 0.0, "fall": opensta.CLOCK_FALL}
    found = {f"{path.instance}/{path.pin}": {edge: (getattr(path.delay, edge) + offset[edge], 1) for edge in EDGES}}
    for wire in timing.interconnects:
        source = found.get(wire.source)
        if source is None:
            raise CompareError(f"{timing.design}: interconnect from {wire.source}, which no path drives")
        found[wire.load] = {edge: (source[edge][0] + getattr(wire.delay, edge), source[edge][1] + 1)
                            for edge in EDGES}
    for item in timing.paths:
        if item is path:
            continue
        start = found.get(f"{item.instance}/{item.related_pin}")
        if start is None:
            raise CompareError(f"{timing.design}: {item.instance} {item.related_pin} has no arrival")
        trigger = {"posedge": "rise", "negedge": "fall"}.get(item.edge)
        found[f"{item.instance}/{item.pin}"] = {
            edge: (start[trigger or edge][0] + getattr(item.delay, edge), start[trigger or edge][1] + 1)
            for edge in EDGES}
    return found


# OpenSTA keeps times as single-precision floats and prints them to 1e-6 ps
FLOAT_STEP = 2.0 ** -24
PRINTED = 0.5e-6 * PICO


def readback_tolerance(arrival: float, terms: int) -> float:
    """Half the printed digit for each written value summed, and a float rounding for each value
    read, each scaling and each sum."""
    return terms * sdf.RESOLUTION / 2 + (3 * terms) * FLOAT_STEP * abs(arrival) + PRINTED


def readback_items(expected: dict, measured: dict, where: str) -> list[tuple[float, str]]:
    items = []
    for pin, edges in expected.items():
        if pin not in measured:
            raise CompareError(f"{where}: OpenSTA gave no arrival at {pin}")
        for edge in EDGES:
            arrival, terms = edges[edge]
            label = f"{where} {pin} {edge}"
            value = _number(_get(measured[pin], [edge], label), label)
            items.append((abs(value - arrival) / readback_tolerance(arrival, terms), label))
    return items


def readback_gate(items: list[tuple[float, str]]) -> Gate:
    if not items:
        return Gate("sdf_readback_worst_ratio", math.inf, "no arrivals, every case refused", 1)
    value, where = worst(items)
    return Gate("sdf_readback_worst_ratio", value, where, 1)


# HISTOGRAM

def histogram_rows(by_kind: dict[str, list[tuple[float, str]]]) -> list[str]:
    """Count of the signed errors in each bin, one column per arc kind."""
    rows = ["| Error | " + " | ".join(KINDS) + " |", "|---|" + "---|" * len(KINDS)]
    edges = [-math.inf, *(-value for value in reversed(BINS)), 0.0, *BINS, math.inf]
    for low, high in zip(edges, edges[1:]):
        counts = [sum(low <= value < high or (high == math.inf and value == high) for value, _ in by_kind[kind])
                  for kind in KINDS]
        if low == -math.inf:
            label = f"below {100 * high:+.0f}%"
        elif high == math.inf:
            label = f"{100 * low:+.0f}% and above"
        else:
            label = f"{100 * low:+.0f} to {100 * high:+.0f}%"
        rows.append(f"| {label} | " + " | ".join(map(str, counts)) + " |")
    return rows


# COLLECTION

@dataclass
class Collected:
    """Every figure of the STA comparison over the cases."""

    errors: dict[str, dict[str, list[tuple[float, str]]]] = field(default_factory=dict)
    refused: list[tuple[str, str, str]] = field(default_factory=list)
    parted: list[tuple[str, str, float, float]] = field(default_factory=list)
    readback: list[tuple[float, str]] = field(default_factory=list)
    driver_rows: list[dict] = field(default_factory=list)
    loop_refused: list[tuple[str, str]] = field(default_factory=list)


def collect(cases: dict, models: dict, references: dict, stored: dict, header) -> Collected:
    found = Collected(errors={calculator: {kind: [] for kind in KINDS} for calculator in opensta.CALCULATORS})
    for name, case in cases.items():
        result = models.get(name)
        if isinstance(result, str):
            found.loop_refused.append((name, result))
            continue
        if not isinstance(result, dict):
            raise CompareError(f"case {name}: no loop result")
        data = stored.get(name)
        if not isinstance(data, dict):
            raise CompareError(f"case {name}: no OpenSTA result")
        tree = nets.case_tree(case)
        module = verilog.top(verilog.read_file(case.verilog))
        arcs = opensta.net_arcs(tree, header)
        figures = sdf.arc_figures(tree, result, header, sdf.case_loads(tree, header, module))
        ours = our_arcs(arcs, result, figures)
        reference = reference_arcs(arcs, references[name], name)
        calculators = _get(data, ["calculators"], name)
        row = {"case": name, "ours": ours[f"{arcs.driver[0]} {arcs.driver[1]}"],
               "ceff": {edge: result[edge].ceff for edge in EDGES}, "reference": reference[
                   f"{arcs.driver[0]} {arcs.driver[1]}"], "calculators": {}}
        for calculator in opensta.CALCULATORS:
            theirs = _get(calculators, [calculator], name)
            if "refused" in theirs:
                found.refused.append((name, calculator, str(theirs["refused"])))
                continue
            items = a3_items(ours, _get(theirs, ["arcs"], name), arcs, f"{name} {calculator}")
            for kind in KINDS:
                found.errors[calculator][kind] += items[kind]
            if calculator == GATED_CALCULATOR:
                found.parted += parted(ours, theirs["arcs"], reference, arcs, name)
            row["calculators"][calculator] = {
                "figures": theirs["arcs"][f"{arcs.driver[0]} {arcs.driver[1]}"],
                "ceff": {edge: theirs["report_dcalc"][f"{arcs.driver[0]} {arcs.driver[1]}"][edge].get("ceff")
                         for edge in EDGES}}
        found.driver_rows.append(row)
        timing = sdf.net_timing(tree, result, figures, header)
        found.readback += readback_items(expected_arrivals(timing), _get(data, ["readback"], name), name)
    return found


def gates(found: Collected) -> list[Gate]:
    refused = [item for item in found.refused if item[1] == GATED_CALCULATOR]
    return [*a3_gates(found.errors[GATED_CALCULATOR]),
            Gate(f"a3_cases_refused_{GATED_CALCULATOR}", len(refused),
                 refused[0][2] if refused else "none", 0),
            readback_gate(found.readback)]


def study_lines(found: Collected) -> list[str]:
    lines = []
    for calculator in opensta.CALCULATORS:
        if calculator == GATED_CALCULATOR:
            continue
        for gate in a3_gates(found.errors[calculator]):
            gate.name = f"{gate.name}_{calculator}"
            lines.append(gate.study_line())
    for name, calculator, reason in found.refused:
        if calculator != GATED_CALCULATOR:
            lines.append(f"opensta_output_refused = {name} {calculator}  (not gated: {reason})")
    return lines


# REPORT

def _ps(seconds: float) -> str:
    return f"{seconds / PICO:.2f}"


def _summary_rows(found: Collected) -> list[str]:
    rows = ["| Calculator | Arc kind | Figures | Median, delay | Median, slew | Median, both | Largest | Largest at |",
            "|---|---|---|---|---|---|---|---|"]
    for calculator in opensta.CALCULATORS:
        for kind in KINDS:
            items = found.errors[calculator][kind]
            medians = [median_error([item for item in items if item[1].endswith(figure)]) for figure in FIGURES]
            largest, where = worst([(abs(value), label) for value, label in items])
            rows.append(f"| {calculator} | {kind} | {len(items)} | {100 * medians[0]:.2f}% | "
                        f"{100 * medians[1]:.2f}% | {100 * median_error(items):.2f}% | {100 * largest:.1f}% | "
                        f"{where.split(' ', 2)[0]} {where.split(' ', 2)[2]} |")
    return rows


def _parted_rows(found: Collected) -> list[str]:
    """The parted figures grouped by case, arc kind, edge, figure and side, the worst of each named."""
    groups = {}
    for label, kind, mine, other in found.parted:
        case, start, end, edge, figure = label.split(" ")
        side = "OpenSTA beyond, ours within" if other > 1 else "ours beyond, OpenSTA within"
        groups.setdefault((side, case, kind, edge, figure), []).append(
            (max(mine, other), f"{start} {end}", mine, other))
    rows = ["| Side | Case | Arc kind | Edge | Figure | Arcs | Worst arc | Ours, ratio | OpenSTA, ratio |",
            "|---|---|---|---|---|---|---|---|---|"]
    for key in sorted(groups):
        _, arc, mine, other = max(groups[key])
        rows.append(f"| {' | '.join(key)} | {len(groups[key])} | {arc} | {mine:.2f} | {other:.2f} |")
    return rows


def _driver_rows(found: Collected) -> list[str]:
    header = "| Case | Edge | Delay, deck | Delay, ours | " + " | ".join(
        f"Delay, {name}" for name in opensta.CALCULATORS) + " | Slew, deck | Slew, ours | " + " | ".join(
        f"Slew, {name}" for name in opensta.CALCULATORS) + " | Ceff1, ours (fF) | Ceff, dmp_ceff_elmore (fF) |"
    rows = [header, "|---" * (8 + 2 * len(opensta.CALCULATORS) - 2) + "|"]
    for row in found.driver_rows:
        for edge in EDGES:
            cells = [row["case"], edge]
            for figure in FIGURES:
                cells += [_ps(row["reference"][edge][figure]), _ps(row["ours"][edge][figure])]
                cells += [_ps(row["calculators"][name]["figures"][edge][figure]) if name in row["calculators"]
                          else "refused" for name in opensta.CALCULATORS]
            theirs = row["calculators"].get(GATED_CALCULATOR, {}).get("ceff", {}).get(edge)
            cells += [f"{row['ceff'][edge] * 1e15:.2f}", f"{theirs * 1e15:.2f}" if theirs is not None else "none"]
            rows.append("| " + " | ".join(cells) + " |")
    return rows


def report(found: Collected, run: dict, corner: str, command: str) -> str:
    gated = gates(found)
    readback = gated[-1]
    lines = [
        f"# OpenSTA against polar dcalc at {corner}", "",
        f"Generated by `{command}` from `{run.get('command', 'polar sta')}`, started {run.get('started')}. "
        f"That run took {run.get('wall_seconds')} s of wall time on {run.get('workers')} workers and "
        f"{run.get('processes')} OpenSTA processes, one for each of the {len(opensta.CALCULATORS)} calculators "
        f"and one SDF read back for each of the {len(run.get('cases', []))} cases of tests/cases/trees.", "",
        "OpenSTA reads our written Liberty and each case's Verilog and SPEF, with the case's input slew on the "
        "clock port and a propagated clock. Its figures are the timing graph's, read through `get_property`: "
        "each arc's delay, and the slew at the arc's output pin. `report_dcalc` is printed for every cell arc and "
        "kept for its Ceff, since for arnoldi its delay is not the one that the graph uses. Ours are the stored "
        "results of `polar loop`, the same as `polar dcalc` gives. A sink clock arc of ours is our Liberty's table "
        "at the slew that our model gives at the sink's clock pin. An error is ours over OpenSTA's, less one.",
        "", "## Gates", "", "| Figure | Value | Limit | Where |", "|---|---|---|---|"]
    for gate in gated:
        lines.append(f"| {gate.name} | {gate.value:.4g} | {gate.limit:g} | {gate.where} |")
    lines += ["", f"The A3 medians are gated on {GATED_CALCULATOR}, OpenSTA's default, and the other calculators "
              "are reported beside. The read back compares OpenSTA's arrival at the driver output, every sink's clock "
              "pin and every sink output, with our SDF read and no SPEF, against the sum of our unrounded delays. "
              "A ratio is the difference over half the printed digit for each value summed, with a float rounding "
              f"for each step. The worst is {readback.value:.3g} at {readback.where}.", "",
              "## Agreement by calculator and arc kind", ""] + _summary_rows(found)
    for calculator in opensta.CALCULATORS:
        lines += ["", f"### Histogram, {calculator}", ""] + histogram_rows(found.errors[calculator])
    lines += ["", "## Outputs refused", ""]
    if found.loop_refused:
        lines += ["Cases that `polar loop` refused, with no figures of ours:", ""]
        lines += [f"- {name}: {reason}" for name, reason in found.loop_refused] + [""]
    if found.refused:
        lines += ["| Case | Calculator | Reason |", "|---|---|---|"]
        lines += [f"| {name} | {calculator} | {reason} |" for name, calculator, reason in found.refused]
    else:
        lines.append("None.")
    lines += ["", "## Against our transistor-level decks", "",
              f"Each driver and wire arc of {GATED_CALCULATOR} and of ours against the reference deck of the case, "
              "as a ratio of the error over max(2 ps, 5%). A row groups the figures where one side is beyond 1 and "
              "the other within it, and names the worst. The decks do not measure the sink outputs, so the sink "
              f"clock arcs have no row. {len(found.parted)} figures parted in all.", ""] + _parted_rows(found)
    lines += ["", "## Driver arcs", "", "Delays from the driver input's threshold crossing to the pin's and slews "
              "at the pin, in ps.", ""] + _driver_rows(found)
    return "\n".join(lines) + "\n"


# COUNTS

def count_gate(run: dict, cases) -> Gate:
    """OpenSTA processes of the run against one per calculator and one read back per case."""
    listed = run.get("cases")
    if listed != list(cases):
        raise CompareError(f"the OpenSTA run holds cases {listed!r}, not the listed ones; run polar sta")
    counted = run.get("processes")
    if isinstance(counted, bool) or not isinstance(counted, int):
        raise CompareError(f"the OpenSTA run gives processes {counted!r}")
    refused = run.get("refused")
    if not isinstance(refused, dict) or not set(refused) <= set(listed):
        raise CompareError(f"the OpenSTA run gives refused cases {refused!r}")
    timed = len(listed) - len(refused)
    planned = (len(opensta.CALCULATORS) + 1) * timed
    return Gate("sta_processes", counted, f"{timed} cases timed of {len(listed)}, planned {planned}", planned)
