import math

from ..run import gates
from ..run.gates import CompareError, Counts, Gate, _get, _number, run_counts, worst
from ..library.liberty import LibraryHeader
from . import drivercheck, nldm, sinks

PICO = 1e-12
FEMTO = 1e-15
MINUTE = 60.0


def _tables(results: dict[str, dict]):
    """Each arc output of every cell, as (cell, arc, pin, table)."""
    if not results:
        raise CompareError("no sink arc results")
    for cell, result in results.items():
        try:
            for arc in result["arcs"]:
                for pin in arc["pins"]:
                    yield cell, arc, pin, arc["tables"][pin]
        except (KeyError, TypeError) as error:
            raise CompareError(f"sink arc results of {cell} are garbled: {error!r}") from None


def arc_label(cell: str, arc: dict, pin: str) -> str:
    return f"{cell.split('__', 1)[-1]} {arc['related_pin']} to {pin}"


def _written(table: dict) -> bool:
    return not nldm.refinement_from(table).arc_misses


# GATES

def planned_counts(header: LibraryHeader, chosen: dict[str, list[sinks.Arc]]) -> Counts:
    """One process for each part of a cell, and in each a tran for each point of the cell's
    doubled grid, each counted at the window limit that its deck holds it to."""
    processes, runs, simulated = 0, 0, 0.0
    for cell, arcs in chosen.items():
        parts = len(sinks.parts_of(sinks.placed_instances(arcs)))
        axes = sinks.cell_axes(header, cell, arcs)
        processes += parts
        for transient in sinks.transients(header, axes.index_1, axes.count):
            runs += parts * transient.runs
            simulated += parts * transient.stop * transient.runs
    return Counts(processes, runs, simulated * 1e9)


def count_gates(run: dict, planned: Counts, cells) -> list[Gate]:
    """The counts past the plan, for a run of exactly the planned cells."""
    where = "sink arc run summary"
    counted = run_counts(run, where)
    model_loads = run.get("model_loads")
    if isinstance(model_loads, bool) or model_loads != counted.processes:
        raise CompareError(f"{where}: model_loads = {model_loads!r} but {counted.processes} runs are listed")
    if run.get("cells") != list(cells):
        raise CompareError(f"{where}: ran the cells {run.get('cells')!r}, the plan is {list(cells)}")
    return gates.count_gates("sink", counted, planned)


def between_items(results: dict[str, dict]) -> list[tuple[float, str]]:
    """Every sample off the final grid of every written arc, against its refined table."""
    items = []
    for cell, arc, pin, table in _tables(results):
        if not _written(table):
            continue
        label = arc_label(cell, arc, pin)
        items += [(ratio, f"{label} {where}") for ratio, where in drivercheck.between_items(table)]
    if not items:
        raise CompareError("no written sink arc holds a sample between grid points")
    return items


def between_gate(results: dict[str, dict]) -> Gate:
    value, where = worst(between_items(results))
    return Gate("sink_between_points_worst_ratio", value, where, 1)


def miss_lines(results: dict[str, dict]) -> list[str]:
    lines = []
    for cell, arc, pin, table in _tables(results):
        verdict = "written" if _written(table) else "left out of the written library"
        for line in drivercheck.miss_lines(table):
            lines.append(f"{arc_label(cell, arc, pin)} ({verdict}): {line.replace('driver grid cell', 'grid cell')}")
    return lines


def left_out(results: dict[str, dict]) -> list[tuple[str, float]]:
    """Each arc output left out of the written library, with its worst ratio to the arc bound."""
    left = []
    for cell, arc, pin, table in _tables(results):
        misses = nldm.refinement_from(table).arc_misses
        if misses:
            left.append((arc_label(cell, arc, pin), max(miss.arc_ratio for miss in misses)))
    return left


# AGAINST THE KIT

def kit_medians(results: dict[str, dict], header: LibraryHeader) -> dict[str, dict[str, float]]:
    medians = {}
    for cell, arc, pin, table in _tables(results):
        errors = drivercheck.kit_errors(table, header, cell, arc["related_pin"], pin)
        medians[arc_label(cell, arc, pin)] = drivercheck.medians(errors)
    return medians


# REPORT

def _minutes(run: dict) -> float:
    where = "sink arc run summary"
    entries = _get(run, ["runs"], where)
    if not isinstance(entries, list) or not entries:
        raise CompareError(f"{where}: no runs")
    return sum(_number(_get(entry, ["seconds"], where), f"{where} seconds") for entry in entries) / MINUTE


def report(results: dict[str, dict], run: dict, header: LibraryHeader, corner: str, command: str) -> str:
    where = "sink arc run summary"
    workers = _number(_get(run, ["workers"], where), f"{where} workers")
    wall = _number(_get(run, ["wall_seconds"], where), f"{where} wall_seconds")
    command_run, started = (_get(run, [key], where) for key in ("command", "started"))
    if not all(isinstance(text, str) and text for text in (command_run, started)):
        raise CompareError(f"{where}: command or started is not given")
    counted = run_counts(run, where)
    minutes = _minutes(run)
    gate = between_gate(results)
    medians = kit_medians(results, header)

    lines = [
        f"# Sink clock arcs at {corner}",
        "",
        f"Generated by `{command}` from the run `{command_run}` started {started} "
        f"({counted.processes} ngspice processes on {workers:g} workers, {wall:g} s wall).",
        "",
        "Each sink's extracted netlist, its related pin driven by the library's `normalized_driver_waveform`, "
        "measured at the library's thresholds on the kit's grid of each arc, its interval midpoints and its cell "
        "centres. Every side state runs at every point and each table keeps the slowest. Figures in ps, loads in fF.",
        "",
        "## Bench",
        "",
        f"{minutes:.2f} single-core minutes, {counted.tran_runs} tran runs, {counted.simulated_ns:.1f} ns "
        "simulated.",
        "",
        "| Deck | Cell | Instances | Tran runs | Simulated ns | Time points of the longest run | Seconds |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in _get(run, ["runs"], where):
        deck, cell = (_get(entry, [key], where) for key in ("deck", "cell"))
        if not all(isinstance(name, str) and name for name in (deck, cell)):
            raise CompareError(f"{where}: a run names no deck or no cell: {deck!r}, {cell!r}")
        counts = [_get(entry, [key], f"{where} {cell}") for key in ("instances", "tran_runs", "points")]
        if any(isinstance(count, bool) or not isinstance(count, int) or count < 1 for count in counts):
            raise CompareError(f"{where} {cell}: instances, tran_runs and points {counts} are not counts")
        instances, runs, points = counts
        simulated, seconds = (_number(_get(entry, [key], where), f"{where} {cell} {key}")
                              for key in ("simulated_ns", "seconds"))
        lines.append(f"| {deck} | {cell} | {instances} | {runs} | {simulated:.1f} | {points} | {seconds:.1f} |")

    lines += ["", "## Arcs", "",
              "| Arc | Final grid | Points added | Worst between points | Median against the kit | Written |",
              "|---|---|---|---|---|---|"]
    left = dict(left_out(results))
    for cell, arc, pin, table in _tables(results):
        label = arc_label(cell, arc, pin)
        refinement = nldm.refinement_from(table)
        items = drivercheck.between_items(table)
        value = max(ratio for ratio, _ in items)
        written = "yes" if label not in left else f"no, {left[label]:.3g} of the arc bound"
        lines.append(f"| {label} | {len(refinement.rows)} by {len(refinement.columns)} | {len(refinement.added)} | "
                     f"{value:.3f} | {100 * medians[label]['all']:.1f}% | {written} |")
    lines += ["", f"Worst sample between final grid points of a written arc: {gate.value:.3f} of the arc bound "
                  f"(max(5%, 2 ps)), {gate.where}.", ""]

    lines += ["## Side states", "",
              "How often each state gave the slowest figure over the points of the doubled grid, and the "
              "greatest difference between the slowest and the fastest state at one point.", "",
              "| Arc | Table | States run and the points where each was slowest | Greatest spread (ps) |",
              "|---|---|---|---|"]
    for cell, arc, pin, table in _tables(results):
        for kind in nldm.KINDS:
            label = arc_label(cell, arc, pin)
            counts = _get(table, ["slowest", kind], label)
            if not isinstance(counts, dict) or not counts:
                raise CompareError(f"{label}: slowest/{kind} is not a table of states: {counts!r}")
            spread = _number(_get(table, ["spread", kind], label), f"{label} {kind} spread")
            lines.append(f"| {arc_label(cell, arc, pin)} | {kind} | "
                         + ", ".join(f"{state} {count}" for state, count in counts.items())
                         + f" | {spread / PICO:.3f} |")
    lines.append("")

    lines += ["## Against the kit's tables", "", "Median absolute error at the kit's grid points.", "",
              "| Arc | " + " | ".join(nldm.KINDS) + " | All four |", "|---" * 6 + "|"]
    for label, figures in medians.items():
        lines.append(f"| {label} | " + " | ".join(f"{100 * figures[kind]:.1f}%" for kind in nldm.KINDS)
                     + f" | {100 * figures['all']:.1f}% |")
    if not all(math.isfinite(figure) for figures in medians.values() for figure in figures.values()):
        raise CompareError("a median error is not finite")
    lines.append("")

    lines += ["## Points added", ""]
    added = False
    for cell, arc, pin, table in _tables(results):
        label = arc_label(cell, arc, pin)
        time_scale, load_scale = table["time_scale"], table["capacitance_scale"]
        for entry in nldm.refinement_from(table).added:
            added = True
            if entry.axis == 1:
                text = (f"input transition {entry.value * time_scale / PICO:.4g} ps, {entry.kind} at "
                        f"{entry.at * load_scale / FEMTO:.4g} fF")
            else:
                text = (f"output load {entry.value * load_scale / FEMTO:.4g} fF, {entry.kind} at "
                        f"{entry.at * time_scale / PICO:.4g} ps")
            lines.append(f"- {label}: {text} missed bilinear interpolation by {entry.ratio:.2f} times half "
                         "the arc bound")
    if not added:
        lines.append("No point was added.")
    misses = miss_lines(results)
    lines += ["", *([f"- {line}" for line in misses] or
                    ["No cell of a final grid misses half the arc bound at any sample."]), ""]
    return "\n".join(lines)
