import math
import statistics

from ..run import gates
from ..run.corners import Corner
from ..run.files import short
from ..run.gates import CompareError, Counts, Gate, _get, _number, run_counts, worst
from ..library.liberty import LibraryHeader
from ..tables import nldm
from . import ceff, nets, reference
from .cases import Case

PICO = 1e-12
FEMTO = 1e-15
EDGES = ("rise", "fall")
FIGURES = ("delay", "slew")

ABSOLUTE_BOUND = 2e-12
RELATIVE_BOUND = 0.05

# Ceff of the rising edge within this share of a grid load counts as on it
GRID_LOAD_SHARE = 0.005

# A shielded case keeps Ceff1 below this share of its total capacitance on at least one edge
SHIELDED_SHARE = 0.4


def error_ratio(value: float, reference: float) -> float:
    return abs(value - reference) / max(ABSOLUTE_BOUND, RELATIVE_BOUND * abs(reference))


# PAIRS

def _chosen(cases: dict[str, Case], split: str | None) -> list[str]:
    chosen = [name for name, case in cases.items() if split is None or case.split == split]
    if not chosen:
        raise CompareError(f"no cases in the {split} set")
    return chosen


def _worst(items: list[tuple[float, str]], split: str | None) -> tuple[float, str]:
    """Worst of the items; with none, because the loop refused every case, an unbounded ratio."""
    if not items:
        return math.inf, f"the loop refused every case of the {split or 'whole'} set"
    return worst(items)


def _pairs(models: dict[str, dict[str, ceff.EdgeResult] | str], references: dict[str, dict],
           cases: dict[str, Case], split: str | None = None):
    """Each sink and edge of the chosen set, with our result and the reference's figures."""
    for name in _chosen(cases, split):
        if name not in models or name not in references:
            raise CompareError(f"case {name}: no {'model' if name not in models else 'reference'} result")
        if isinstance(models[name], str):
            continue
        reference = references[name]
        slew = _number(_get(reference, ["input_slew"], name), f"{name} input_slew")
        if not math.isfinite(slew) or slew <= 0:
            raise CompareError(f"case {name}: reference input slew {slew!r}")
        for edge in EDGES:
            result = models[name][edge]
            if abs(result.input_slew - slew) > 1e-9 * slew:
                raise CompareError(f"case {name}: reference run at input slew {slew:.6g} s, "
                                   f"model at {result.input_slew:.6g} s; the reference is stale")
            sinks = _get(reference, ["edges", edge, "sinks"], name)
            if set(sinks) != {sink.name for sink in result.sinks}:
                raise CompareError(f"case {name} {edge}: reference sinks {sorted(sinks)} differ from the net's")
            for sink in result.sinks:
                yield name, edge, sink, sinks[sink.name]


def sink_items(models, references, cases, split: str | None) -> list[tuple[float, str]]:
    items = []
    for name, edge, sink, figures in _pairs(models, references, cases, split):
        for figure in FIGURES:
            where = f"{name} {sink.name} {edge} {figure}"
            measured = _number(_get(figures, [figure], where), where)
            items.append((error_ratio(getattr(sink, figure), measured), where))
    return items


def elmore_items(models, references, cases, split: str | None) -> list[tuple[float, str]]:
    items = []
    for name, edge, sink, figures in _pairs(models, references, cases, split):
        where = f"{name} {sink.name} {edge} delay"
        items.append((error_ratio(sink.elmore_delay, _number(_get(figures, ["delay"], where), where)), where))
    return items


def two_pole_items(models, references, cases, split: str | None) -> list[tuple[float, str]]:
    """The pi and each sink's two poles from the first source, with no tail, against the reference."""
    items = []
    for name, edge, sink, figures in _pairs(models, references, cases, split):
        for figure in FIGURES:
            where = f"{name} {sink.name} {edge} {figure}"
            measured = _number(_get(figures, [figure], where), where)
            items.append((error_ratio(getattr(sink, f"two_pole_{figure}"), measured), where))
    return items


def pin_slew_items(models, references, cases) -> list[tuple[float, str]]:
    """Relative error of the pin slew, by case and edge."""
    items = []
    for name in _chosen(cases, None):
        if isinstance(models.get(name), str):
            continue
        for edge in EDGES:
            where = f"{name} {edge} pin slew"
            measured = _number(_get(references[name], ["edges", edge, "pin", "slew"], name), where)
            if not measured > 0:
                raise CompareError(f"{where}: reference slew {measured!r}")
            items.append(((models[name][edge].pin_slew - measured) / measured, where))
    return items


# GATES

def accuracy_gate(models, references, cases) -> Gate:
    value, where = _worst(sink_items(models, references, cases, "held_out"), "held_out")
    return Gate("per_sink_held_out_worst_ratio", value, where, 1)


def refused_gate(models, cases) -> Gate:
    """Cases of either set that the loop refused, the first named."""
    refused = [models[name] for name in _chosen(cases, None) if isinstance(models.get(name), str)]
    return Gate("cases_refused_by_the_loop", len(refused), refused[0] if refused else f"none of {len(cases)}", 0)


def study_lines(models, references, cases) -> list[str]:
    lines = []
    tuning, where = _worst(sink_items(models, references, cases, "tuning"), "tuning")
    lines.append(f"per_sink_tuning_worst_ratio = {tuning:.4g}  (reported beside, the loop's form was chosen on "
                 f"these trees, at {where})")
    for split in ("held_out", "tuning"):
        value, where = _worst(elmore_items(models, references, cases, split), split)
        lines.append(f"elmore_only_{split}_worst_ratio = {value:.4g}  (study, not gated, at {where})")
        value, where = _worst(two_pole_items(models, references, cases, split), split)
        lines.append(f"two_pole_{split}_worst_ratio = {value:.4g}  (study, not gated, at {where})")
    return lines


def _family(models, cases, family: str) -> list[str]:
    """The cases of one family, each with a model result or its refusal."""
    chosen = [name for name, case in cases.items() if case.family == family]
    if not chosen:
        raise CompareError(f"no case of the {family} family")
    for name in chosen:
        if name not in models:
            raise CompareError(f"case {name}: no model result")
    return chosen


def shielded_gate(models, cases) -> Gate:
    """Shielded cases whose Ceff1 stays at or above the share of the total on both edges."""
    chosen = _family(models, cases, nets.SHIELDED)
    misses = []
    for name in chosen:
        if isinstance(models[name], str):
            misses.append(models[name])
            continue
        shares = {edge: models[name][edge].ceff / models[name][edge].total_capacitance for edge in EDGES}
        if min(shares.values()) >= SHIELDED_SHARE:
            misses.append(f"{name} Ceff1 {shares['rise']:.3f} (rise) and {shares['fall']:.3f} (fall) of the total")
    where = ", ".join(misses) if misses else f"{len(chosen)} cases below {SHIELDED_SHARE:g} of the total on an edge"
    return Gate("shielded_cases_outside", len(misses), where, 0)


def last_interval_gate(models, cases, tables: ceff.DriverTables) -> Gate:
    """Cases of the last-interval family whose input slew or Ceff is not inside the last interval."""
    chosen = _family(models, cases, nets.LAST_INTERVAL)
    slews, loads = tables.index_1, tables.index_2
    misses = []
    for name in chosen:
        if isinstance(models[name], str):
            misses.append(models[name])
            continue
        for edge in EDGES:
            result = models[name][edge]
            if not slews[-2] < result.input_slew < slews[-1]:
                misses.append(f"{name} {edge} input slew {result.input_slew / PICO:.1f} ps")
            if not loads[-2] < result.ceff < loads[-1]:
                misses.append(f"{name} {edge} Ceff {result.ceff / FEMTO:.2f} fF")
    where = ", ".join(misses) if misses else (f"{len(chosen)} cases inside {slews[-2] / PICO:.1f} to "
                                              f"{slews[-1] / PICO:.1f} ps and {loads[-2] / FEMTO:.2f} to "
                                              f"{loads[-1] / FEMTO:.2f} fF")
    return Gate("last_interval_cases_outside", len(misses), where, 0)


def nearest_load(value: float, loads: list[float]) -> tuple[float, float]:
    """The grid load nearest to the value, and the distance as a share of that load."""
    load = min(loads, key=lambda item: abs(item - value))
    if load <= 0:
        return load, math.inf
    return load, abs(value - load) / load


def grid_load_gate(models, cases, tables: ceff.DriverTables) -> Gate:
    chosen = _family(models, cases, nets.GRID_LOAD)
    items = []
    for name in chosen:
        if isinstance(models[name], str):
            items.append((math.inf, models[name]))
            continue
        ceff_value = models[name]["rise"].ceff
        load, share = nearest_load(ceff_value, tables.index_2)
        items.append((share, f"{name} rise Ceff {ceff_value / FEMTO:.3f} fF, grid load {load / FEMTO:.3f} fF"))
    value, where = worst(items)
    return Gate("grid_load_ceff_share_from_load", value, where, GRID_LOAD_SHARE)


def planned_counts(cases: dict[str, Case], written: LibraryHeader, tables: ceff.DriverTables,
                   corner: Corner) -> Counts:
    """One deck and one tran per case, holding both edges, to the stop time of reference.timing
    for the case's tree and input slew."""
    simulated = 0.0
    for case in cases.values():
        tree = nets.case_tree(case)
        slew = nets.case_slew(case, tables, corner)
        _, times = nldm.input_edge(written, slew / written.time_scale)
        simulated += reference.timing(tree, written, tables, slew, float(times[-1]))[1]
    return Counts(len(cases), len(cases), simulated * 1e9)


def count_gates(run: dict, cases, planned: Counts) -> list[Gate]:
    where = "reference run summary"
    counted = run_counts(run, where)
    listed = run.get("cases")
    if not isinstance(listed, list) or sorted(listed) != sorted(cases):
        raise CompareError(f"{where} holds cases {listed}, the build plans {sorted(cases)}")
    model_loads = run.get("model_loads")
    if isinstance(model_loads, bool) or model_loads != counted.processes:
        raise CompareError(f"{where}: model_loads = {model_loads!r} but {counted.processes} runs are listed, "
                           "one model load per deck")
    if counted.processes < planned.processes:
        raise CompareError(f"{where}: {counted.processes} runs for {planned.processes} planned")
    return gates.count_gates("reference", counted, planned)


# REPORT

def _ps(value: float) -> str:
    return f"{value / PICO:.1f}"


def _percent(value: float, reference: float) -> str:
    return f"{100 * (value - reference) / reference:+.1f}%"


def family_rows(models, references, cases) -> list[str]:
    rows = []
    families = dict.fromkeys(case.family for case in cases.values())
    for family in families:
        members = {name: case for name, case in cases.items() if case.family == family}
        for split in ("held_out", "tuning"):
            chosen = {name: case for name, case in members.items() if case.split == split}
            if not chosen:
                continue
            ours = sink_items(models, references, chosen, None)
            if not ours:
                rows.append(f"| {family} | {split} | refused | | | | | | {', '.join(chosen)} |")
                continue
            elmore = elmore_items(models, references, chosen, None)
            two_pole = two_pole_items(models, references, chosen, None)
            pin = max(pin_slew_items(models, references, chosen), key=lambda item: abs(item[0]))
            value, where = worst(ours)
            rows.append(f"| {family} | {split} | {value:.2f} | "
                        f"{statistics.median(item[0] for item in ours):.2f} | "
                        f"{worst(elmore)[0]:.2f} | {statistics.median(item[0] for item in elmore):.2f} | "
                        f"{worst(two_pole)[0]:.2f} | {100 * pin[0]:+.1f}% | {where} |")
    return rows


def report(models, references, run: dict, cases: dict[str, Case], tables: ceff.DriverTables, corner: str,
           command: str, loop: dict) -> str:
    gate = accuracy_gate(models, references, cases)
    others = [refused_gate(models, cases), last_interval_gate(models, cases, tables),
              grid_load_gate(models, cases, tables), shielded_gate(models, cases)]
    counted = run_counts(run, "reference run summary")
    lines = [
        f"# Clock nets at {corner}",
        "",
        f"Generated by `{command}` from the reference decks of `{run['command']}`, started {run['started']}.",
        f"That run took {run['wall_seconds']:.1f} s of wall time on {run['workers']} workers and "
        f"{counted.processes} ngspice processes, one deck per case with both edges, running {counted.tran_runs} "
        f"trans over {counted.simulated_ns:.3f} ns of simulated time. `polar check` gates them against the plan.",
        "",
        f"Our figures come from `{loop['command']}`, started {loop['started']}, which took "
        f"{loop['wall_seconds']:.1f} s on {loop['workers']} workers. It runs `polar.net.ceff` on our written Liberty. "
        "The driver is clkbuf_8's measured output current with an apparent capacitance that meets our tables' "
        "slew, started so that a lumped Ceff1 meets their delay. Ceff1 is matched on the pi's charge, the whole "
        "RC tree follows the same current, and every figure below is read from that whole-tree waveform. Each sink is loaded by its receiver capacitance "
        "over the slew window. The reference is our transistor-level deck of the same case: clkbuf_8's extracted netlist driven "
        "by the library's driver waveform, the whole RC tree, and every sink as its extracted netlist in the "
        "state whose capacitance our Liberty carries. Delays run from the driver input's threshold crossing to "
        "the sink pin's, slews are between the slew thresholds over the derate, in ps. Elmore-only is the pin "
        "delay of our model plus the sink's Elmore delay, and two-pole is the first source into the pi and "
        "each sink's two poles. Both are reported, not gated. A ratio is the error over max(2 ps, 5%).",
        "",
        "## Gates and figures",
        "",
        "| Figure | Value | Limit | Where |",
        "|---|---|---|---|",
        f"| {gate.name} | {gate.value:.3f} | {gate.limit:g} | {gate.where} |",
        *(f"| {other.name} | {other.value:.4g} | {other.limit:g} | {other.where} |" for other in others),
    ]
    for line in study_lines(models, references, cases):
        name, rest = line.split(" = ", 1)
        value, note = rest.split("  ", 1)
        lines.append(f"| {name} | {value} | not gated | {note.strip('()')} |")

    lines += ["", "## Families", "",
              "| Family | Set | Worst ratio | Median ratio | Elmore-only worst | Elmore-only median "
              "| Two-pole worst | Pin slew error, worst | Worst at |",
              "|---|---|---|---|---|---|---|---|---|", *family_rows(models, references, cases)]

    lines += ["", "## Nets", "",
              "| Case | Set | Input slew | Edge | Total C (fF) | Ceff1 (fF) | Ceff2 (fF) | Rd (ohm) | Tail (ohm) "
              "| Load | Pin delay, ours / deck | Pin slew, ours / deck | Flags |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, case in cases.items():
        if isinstance(models[name], str):
            lines.append(f"| {name} | {case.split} | | | | | | | | | | | {models[name]} |")
            continue
        for edge in EDGES:
            result, pin = models[name][edge], references[name]["edges"][edge]["pin"]
            lines.append(
                f"| {name} | {case.split} | {_ps(result.input_slew)} | {edge} "
                f"| {result.total_capacitance / FEMTO:.2f} | {result.ceff / FEMTO:.2f} "
                f"| {result.second_capacitance / FEMTO:.2f} | {result.driver_resistance:.0f} "
                f"| {result.tail_resistance:.0f} | {result.load.kind.replace('_', ' ')} "
                f"| {_ps(result.pin_delay)} / {_ps(pin['delay'])} | {_ps(result.pin_slew)} / {_ps(pin['slew'])} "
                f"| {'; '.join(result.flags) or 'none'} |")

    for name in cases:
        if isinstance(models[name], str):
            continue
        lines += ["", f"### {name}", "",
                  "| Sink | Cell | Edge | State | Delay, ours / deck | Error | Elmore-only error | Slew, ours / deck "
                  "| Error |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for edge in EDGES:
            sinks = references[name]["edges"][edge]["sinks"]
            for sink in models[name][edge].sinks:
                deck = sinks[sink.name]
                lines.append(
                    f"| {sink.name} | {short(sink.cell)} | {edge} | {deck['state']} "
                    f"| {_ps(sink.delay)} / {_ps(deck['delay'])} | {_percent(sink.delay, deck['delay'])} "
                    f"| {_percent(sink.elmore_delay, deck['delay'])} "
                    f"| {_ps(sink.slew)} / {_ps(deck['slew'])} | {_percent(sink.slew, deck['slew'])} |")
    return "\n".join(lines) + "\n"
