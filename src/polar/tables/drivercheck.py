import math

import numpy as np

from ..run import gates
from ..run.gates import CompareError, Counts, Gate, _get, _number, run_counts, worst
from ..library.liberty import LibraryHeader
from . import nldm

PICO = 1e-12
FEMTO = 1e-15


def _scales(result: dict) -> tuple[float, float]:
    where = "driver results"
    scales = (_number(_get(result, ["time_scale"], where), f"{where} time_scale"),
              _number(_get(result, ["capacitance_scale"], where), f"{where} capacitance_scale"))
    if not all(math.isfinite(scale) and scale > 0 for scale in scales):
        raise CompareError(f"{where}: unit scales {scales} are not positive")
    return scales


# GATES

def planned_counts(grid: nldm.Grid, header: LibraryHeader) -> Counts:
    """One process for each row of the doubled grid, every kit transition and every midpoint.
    Each edge and load of a row runs a search and a fine tran, both declared to the search stop
    of the row's input edge."""
    rows = nldm.doubled(grid.index_1)
    trans = len(nldm.EDGES) * 2 * len(nldm.doubled(grid.index_2))
    simulated = 0.0
    for transition in rows:
        _, times = nldm.input_edge(header, transition)
        simulated += trans * (nldm.START + float(times[-1]) + nldm.SEARCH_WINDOW)
    return Counts(len(rows), len(rows) * trans, simulated * 1e9)


def count_gates(run: dict, planned: Counts) -> list[Gate]:
    where = "driver run summary"
    counted = run_counts(run, where)
    model_loads = run.get("model_loads")
    if isinstance(model_loads, bool) or model_loads != counted.processes:
        raise CompareError(f"{where}: model_loads = {model_loads!r} but {counted.processes} runs are listed")
    rows = run.get("rows")
    if isinstance(rows, bool) or rows != planned.processes or counted.processes < planned.processes:
        raise CompareError(f"{where}: {counted.processes} runs of {rows!r} rows, the grid plans {planned.processes}")
    return gates.count_gates("driver", counted, planned)


def between_items(result: dict, relative: float = nldm.ARC_RELATIVE,
                  absolute: float = nldm.ARC_ABSOLUTE) -> list[tuple[float, str]]:
    """Each sample off the final grid, against the refined table's bilinear value."""
    sampled = nldm.sampled_from(result)
    refinement = nldm.refinement_from(result)
    tables = nldm.final_tables(sampled, refinement)
    nodes = {(i, j) for i in refinement.rows for j in refinement.columns}
    time_scale, load_scale = _scales(result)
    items = []
    for kind, table in tables.items():
        values = sampled.values[kind]
        for i, x in enumerate(sampled.index_1):
            for j, y in enumerate(sampled.index_2):
                if (i, j) in nodes:
                    continue
                ratio = nldm.miss_ratio(table.lookup(x, y), values[i][j], relative, absolute)
                items.append((ratio, f"{kind} at {x * time_scale / PICO:.4g} ps, {y * load_scale / FEMTO:.4g} fF"))
    if not items:
        raise CompareError("driver results hold no sample between grid points")
    return items


def between_gate(result: dict) -> Gate:
    value, where = worst(between_items(result))
    return Gate("driver_between_points_worst_ratio", value, where, 1)


def miss_lines(result: dict) -> list[str]:
    time_scale, load_scale = _scales(result)
    lines = []
    for miss in nldm.refinement_from(result).misses:
        low, high = (value * time_scale / PICO for value in miss.index_1)
        least, most = (value * load_scale / FEMTO for value in miss.index_2)
        lines.append(f"driver grid cell {low:.4g} to {high:.4g} ps, {least:.4g} to {most:.4g} fF misses half "
                     f"the arc bound: {miss.kinds} at {miss.ratio:.3g} of half the bound, "
                     f"{miss.arc_ratio:.3g} of the whole")
    return lines


# AGAINST THE KIT

def kit_errors(result: dict, header: LibraryHeader, cell: str = nldm.DRIVER, related_pin: str = nldm.INPUT,
               pin: str = nldm.OUTPUT) -> dict[str, np.ndarray]:
    """Relative error of our figure against the kit's at each kit grid point, per table."""
    sampled = nldm.sampled_from(result)
    grid = nldm.kit_grid(header, cell, related_pin, pin)
    reference = {entry.kind: entry.table for entry in header.cells[cell].timing
                 if entry.pin == pin and entry.related_pin == related_pin and entry.kind in nldm.KINDS}
    if list(grid.index_1) != sampled.index_1[::2] or list(grid.index_2) != sampled.index_2[::2]:
        raise CompareError(f"{header.path}: the kit grid of {cell} {related_pin} to {pin} is not the one "
                           "that the results were run on")
    errors = {}
    for kind in nldm.KINDS:
        ours = sampled.values[kind][::2, ::2] / header.time_scale
        kit = np.array(reference[kind].values)
        if np.any(kit <= 0):
            raise CompareError(f"{header.path}: {cell} {related_pin} to {pin} {kind} holds a value of zero or less")
        errors[kind] = (ours - kit) / kit
    return errors


def medians(errors: dict[str, np.ndarray]) -> dict[str, float]:
    figures = {kind: float(np.median(np.abs(values))) for kind, values in errors.items()}
    figures["all"] = float(np.median(np.abs(np.concatenate([values.ravel() for values in errors.values()]))))
    return figures


# REPORT

def _ps(seconds: float) -> str:
    return f"{seconds / PICO:.1f}"


def report(result: dict, run: dict, header: LibraryHeader, corner: str, command: str) -> str:
    sampled = nldm.sampled_from(result)
    refinement = nldm.refinement_from(result)
    errors = kit_errors(result, header)
    figures = medians(errors)
    gate = between_gate(result)
    scale, load_scale = _scales(result)

    def transition_ps(value):
        return f"{value * scale / PICO:.4g}"

    def load_ff(value):
        return f"{value * load_scale / FEMTO:.4g}"
    where = "driver run summary"
    workers = _number(_get(run, ["workers"], where), f"{where} workers")
    processes = _number(_get(run, ["processes"], where), f"{where} processes")
    wall = _number(_get(run, ["wall_seconds"], where), f"{where} wall_seconds")
    command_run, started = (_get(run, [key], where) for key in ("command", "started"))
    if not all(isinstance(text, str) and text for text in (command_run, started)):
        raise CompareError(f"{where}: command or started is not given")

    lines = [
        f"# Driver tables of clkbuf_8 A to X at {corner}",
        "",
        f"Generated by `{command}` from the run `{command_run}` started {started} "
        f"({processes:g} ngspice processes on {workers:g} workers, {wall:g} s wall).",
        "",
        "The extracted netlist, driven by the library's `normalized_driver_waveform`, measured at the library's "
        "thresholds on the kit's grid, its interval midpoints and its cell centres. Figures in ps, loads in fF.",
        "",
        "## Refinement",
        "",
        f"Final grid {len(refinement.rows)} by {len(refinement.columns)}.",
        "",
    ]
    if refinement.added:
        lines += ["| Axis | Added point | Why |", "|---|---|---|"]
        for entry in refinement.added:
            if entry.axis == 1:
                name, value, at = "input transition", f"{transition_ps(entry.value)} ps", f"{load_ff(entry.at)} fF"
            else:
                name, value, at = "output load", f"{load_ff(entry.value)} fF", f"{transition_ps(entry.at)} ps"
            lines.append(f"| {name} | {value} | {entry.kind} at {at} missed bilinear interpolation by "
                         f"{entry.ratio:.2f} times half the arc bound |")
    else:
        lines.append("No point was added.")
    lines += [""]
    misses = miss_lines(result)
    lines += [f"- {line}" for line in misses] or ["No cell of the final grid misses half the arc bound at any sample."]
    lines += ["", f"Worst sample between final grid points: {gate.value:.3f} of the arc bound (max(5%, 2 ps)), "
                  f"{gate.where}.", ""]

    lines += ["## Against the kit's tables", "", "| Table | Median error | Worst error | Where |", "|---|---|---|---|"]
    for kind, values in errors.items():
        i, j = np.unravel_index(np.argmax(np.abs(values)), values.shape)
        where = f"{transition_ps(sampled.index_1[2 * i])} ps, {load_ff(sampled.index_2[2 * j])} fF"
        lines.append(f"| {kind} | {100 * figures[kind]:.1f}% | {100 * values[i][j]:+.1f}% | {where} |")
    lines += [f"| all four | {100 * figures['all']:.1f}% | | |", ""]

    reference = {entry.kind: entry.table for entry in header.cells[nldm.DRIVER].timing
                 if entry.pin == nldm.OUTPUT and entry.related_pin == nldm.INPUT and entry.kind in nldm.KINDS}
    columns = sampled.index_2[::2]
    for kind in nldm.KINDS:
        lines += [f"### {kind}", "", "Ours / kit (error) at each kit grid point.", "",
                  "| Transition \\ load | " + " | ".join(load_ff(load) for load in columns) + " |",
                  "|---" * (len(columns) + 1) + "|"]
        for i, transition in enumerate(sampled.index_1[::2]):
            cells = []
            for j in range(len(columns)):
                ours = sampled.values[kind][2 * i][2 * j]
                kit = reference[kind].values[i][j] * scale
                cells.append(f"{_ps(ours)} / {_ps(kit)} ({100 * errors[kind][i][j]:+.1f}%)")
            lines.append(f"| {transition_ps(transition)} | " + " | ".join(cells) + " |")
        lines.append("")
    if not all(math.isfinite(value) for value in figures.values()):
        raise CompareError("a median error is not finite")
    return "\n".join(lines)
