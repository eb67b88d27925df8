import os
import time
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from ..run import kit, netlist, ngspice
from ..run.corners import Corner
from ..run.files import header_lines, label, read_json, short, write_json
from ..library import liberty
from ..library.libwrite import PinFigures
from . import ac, cbcm
from .studies import Studies

RESULTS = Path("build/results")
WRITTEN_VIEW = "extracted"


class CharacteriseError(Exception):
    pass


@dataclass
class Job:
    corner: Corner
    view: str
    cells: list[str]
    workers: int
    studies: Studies
    root: Path = Path("build")
    processes: list[dict] = field(default_factory=list)


def results_folder(corner: str, view: str, root: Path = Path("build")) -> Path:
    return root / "results" / corner / view


# SETUP

def corner_sweep(corner: Corner, header: liberty.LibraryHeader, settled: bool = True) -> cbcm.Sweep:
    edge = cbcm.reference_edge(header, corner.reference_slew)
    return cbcm.Sweep(vdd=header.nom_voltage, edge=edge, settled_window=corner.settled_window, settled=settled)


def make_setup(corner: Corner, view: str, cell: str, header: liberty.LibraryHeader,
               header_text: str, netlist_file: Path) -> cbcm.Setup:
    sweep = corner_sweep(corner, header)
    return cbcm.Setup(corner.name, view, header_text, netlist_file, header.nom_voltage, sweep)


def pin_setup(setup: cbcm.Setup, studied: bool) -> cbcm.Setup:
    """A studied pin's sweep keeps the settled window, which only the studies use."""
    return replace(setup, sweep=replace(setup.sweep, settled=studied))


# INSTANCES

def clean_instances(states: cbcm.CellStates, pin: str) -> list[cbcm.Instance]:
    return [cbcm.Instance(label(pin, state.name), pin, state) for state in states.pins[pin]]


def all_instances(states: cbcm.CellStates) -> list[cbcm.Instance]:
    return [instance for pin in states.pins for instance in clean_instances(states, pin)]


def leakage_instances(states: cbcm.CellStates, pin: str, plans: dict[str, cbcm.LeakagePlan],
                      chosen: dict[str, str]) -> tuple[list[cbcm.Instance], dict[str, cbcm.Instance]]:
    """A leaky instance per branch, and a clean instance of each state they use."""
    by_name = {state.name: state for state in states.pins[pin]}
    leaky = [cbcm.Instance(label(pin, chosen[branch], "leak", branch), pin, by_name[chosen[branch]],
                           plan.rail, plan.resistance)
             for branch, plan in plans.items()]
    clean = {name: cbcm.Instance(label(pin, name, "clean"), pin, by_name[name])
             for name in dict.fromkeys(chosen.values())}
    return leaky, clean


# FIGURES

def full_charge(figures: dict, branch: str) -> float:
    """Charge of the full swing, at the level where the branch crosses all of it."""
    charge = figures[branch]["charge"]
    return abs(charge[-1] if branch.startswith("fall") else charge[0])


def plan_leakage(summary: cbcm.PinSummary, figures: dict[str, dict],
                 sweep: cbcm.Sweep) -> tuple[dict[str, cbcm.LeakagePlan], dict[str, str]]:
    plans, chosen = {}, {}
    for branch, edge in cbcm.EDGE_OF.items():
        state = getattr(summary, f"{edge}_state")
        clean = figures[state][branch]
        plans[branch] = cbcm.leakage_plan(branch, full_charge(figures[state], branch), clean["capacitance"], sweep)
        chosen[branch] = state
    return plans, chosen


def compare_direct(sweep: dict, direct: dict) -> dict:
    return {branch: {"capacitance": sweep[branch]["capacitance"],
                     "direct": direct[branch],
                     "ratio": cbcm.error_ratio(sweep[branch]["capacitance"], direct[branch])}
            for branch in cbcm.BRANCHES if branch in sweep}


# RUNS

def _record(job: Job, result: ngspice.Result, kind: str, cell: str, pin: str | None) -> dict:
    entry = ngspice.entry(result, view=job.view, kind=kind, cell=cell, pin=pin)
    job.processes.append(entry)
    return entry


def run_pin(job: Job, setup: cbcm.Setup, cell: str, subcircuit: netlist.Subcircuit,
            states: cbcm.CellStates, pin: str, runs: Path) -> dict:
    studied = job.studies.studied(cell, pin)
    setup = pin_setup(setup, studied)
    levels = setup.sweep.levels
    branches = setup.sweep.branches
    stem = label(job.corner.name, job.view, short(cell), pin)

    instances = clean_instances(states, pin)
    deck = cbcm.sweep_deck(f"{stem}_sweep", f"{cell} {pin}, {job.corner.name}, {job.view}", setup,
                           subcircuit, states.outputs, instances)
    result = ngspice.run(deck, runs)
    cbcm.confirm_state(result, instances, setup.vdd, deck.name)
    sweep_run = _record(job, result, "sweep", cell, pin)
    figures = {instance.state.name: cbcm.sweep_figures(result, instance, levels, branches)
               for instance in instances}

    summary = cbcm.summarise(figures)
    if job.view != WRITTEN_VIEW or not studied:
        return {"figures": figures, "summary": asdict(summary), "runs": {"sweep": sweep_run}}

    # The shift is read against a clean instance in the same deck. Two processes take
    # different time steps where the cell switches, which moved the shift of sdlclkp_2 CLK
    # by up to 11% between neighbouring levels.
    plans, chosen = plan_leakage(summary, figures, setup.sweep)
    leaky, clean = leakage_instances(states, pin, plans, chosen)
    instances = [*leaky, *clean.values()]
    deck = cbcm.sweep_deck(f"{stem}_leakage", f"{cell} {pin} with leakage, {job.corner.name}, {job.view}",
                           setup, subcircuit, states.outputs, instances)
    result = ngspice.run(deck, runs)
    cbcm.confirm_state(result, instances, setup.vdd, deck.name)
    leakage_run = _record(job, result, "leakage", cell, pin)

    leakage = {}
    for instance, (branch, plan) in zip(leaky, plans.items()):
        leaky_figures = cbcm.sweep_figures(result, instance, levels, branches)
        clean_figures = cbcm.sweep_figures(result, clean[chosen[branch]], levels, branches)
        margins = cbcm.leakage_margins(plan, clean_figures, leaky_figures, setup.sweep)
        leakage[branch] = {"state": chosen[branch], "rail": plan.rail, **margins}

    return {"figures": figures, "summary": asdict(summary), "leakage": leakage,
            "runs": {"sweep": sweep_run, "leakage": leakage_run}}


def run_direct(job: Job, setup: cbcm.Setup, cell: str, subcircuit: netlist.Subcircuit,
               states: cbcm.CellStates, runs: Path) -> dict:
    instances = all_instances(states)
    deck = cbcm.direct_deck(label(job.corner.name, job.view, short(cell), "direct"),
                            f"{cell}, {job.corner.name}, {job.view}", setup, subcircuit, states.outputs,
                            instances)
    result = ngspice.run(deck, runs)
    cbcm.confirm_state(result, instances, setup.vdd, deck.name)
    run = _record(job, result, "direct", cell, None)
    figures = {}
    for instance in instances:
        figures.setdefault(instance.pin, {})[instance.state.name] = cbcm.direct_figures(
            result, instance, setup.vdd)
    return {"figures": figures, "run": run}


def studied_states(states: cbcm.CellStates, studies: Studies) -> cbcm.CellStates:
    pins = {pin: pin_states for pin, pin_states in states.pins.items() if studies.studied(states.cell, pin)}
    return cbcm.CellStates(states.cell, states.outputs, pins)


def run_ac(job: Job, setup: cbcm.Setup, cell: str, subcircuit: netlist.Subcircuit,
           states: cbcm.CellStates, runs: Path) -> dict:
    data, result = ac.run_ac(setup, cell, subcircuit, studied_states(states, job.studies), runs)
    data["run"] = _record(job, result, "ac", cell, None)
    return data


def compare_ac(setup: cbcm.Setup, pins: dict[str, dict], reference: dict) -> dict[str, dict[str, list]]:
    settled = {pin: {state: figures["fall_settled"]["curve"] for state, figures in measured["figures"].items()}
               for pin, measured in pins.items() if pin in reference["curves"]}
    return ac.compare_cell(setup.sweep.levels, settled, reference)


# CELL RESULTS

NOT_STUDIED = "outside the CI sample"


def cell_result(job: Job, cell: str, setup: cbcm.Setup, kit_header: liberty.LibraryHeader, pins: dict[str, dict],
                direct: dict | None, reference: dict | None = None, skipped: list[str] = ()) -> dict:
    """Figures of the pins run in this view, and the pins that the view's study left out."""
    shipped = liberty.input_capacitances(kit_header, cell)
    result = {
        "cell": cell, "corner": job.corner.name, "view": job.view, "vdd": setup.vdd,
        "edge_window": setup.sweep.edge_window, "settled_window": setup.sweep.settled_window,
        "levels": len(setup.sweep.levels), "studies": job.studies.scope, "pins": {},
        "not_run": {pin: NOT_STUDIED for pin in skipped},
    }
    if direct:
        result["direct_run"] = direct["run"]
    rows = {}
    if reference:
        result["ac_run"] = reference["run"]
        rows = compare_ac(setup, pins, reference)
    for pin, measured in pins.items():
        if direct:
            states = {state: compare_direct(figures, direct["figures"][pin][state])
                      for state, figures in measured["figures"].items()}
        else:
            states = {state: {branch: {"capacitance": figures[branch]["capacitance"]} for branch in figures}
                      for state, figures in measured["figures"].items()}
        curves = {state: {branch: {"charge": figures[branch]["charge"], "curve": figures[branch]["curve"]}
                          for branch in figures}
                  for state, figures in measured["figures"].items()}
        studied = job.studies.studied(cell, pin)
        result["pins"][pin] = {
            "states": states,
            "summary": measured["summary"],
            "shipped": shipped.get(pin),
            "runs": measured["runs"],
            "curves": curves,
            "studies": {"settled": studied, "leakage": "leakage" in measured, "ac": pin in rows},
        }
        if "leakage" in measured:
            result["pins"][pin]["leakage"] = measured["leakage"]
        if pin in rows:
            result["pins"][pin]["ac"] = rows[pin]
    return result


def read_results(corner: str, view: str, cells, root: Path = Path("build")) -> dict[str, dict]:
    folder = results_folder(corner, view, root)
    return {cell: read_json(folder / f"{cell}.json", CharacteriseError,
                            f"no results for {cell}; run polar characterise", "garbled results")
            for cell in cells}


def run_path(corner: str, root: Path = Path("build")) -> Path:
    return root / "results" / corner / "run.json"


def read_run(corner: str, root: Path = Path("build")) -> dict:
    return read_json(run_path(corner, root), CharacteriseError, "no run summary; run polar characterise",
                     "garbled run summary")


# ENTRY POINT

def _cost(prepared: dict, studies: Studies, key: tuple) -> int:
    """Transistors times states, so that the longest sweeps start first."""
    view, cell, pin = key
    subcircuit, states, _ = prepared[(view, cell)]
    count = sum(line[0] in "XxMm" for line in subcircuit.lines)
    if pin == "ac":
        return count * sum(len(pin_states) for pin_states in studied_states(states, studies).pins.values())
    return count * (len(states.pins[pin]) if pin else 1)


def characterise(corner: Corner, views, cells, studies: Studies, workers: int | None = None,
                 root: Path = Path("build"), executor: Executor | None = None, command: str = "") -> dict:
    cells, views = list(cells), list(views)
    unknown = [view for view in views if view not in netlist.VIEWS]
    if unknown or not views:
        raise CharacteriseError(f"views {views} are not among {', '.join(netlist.VIEWS)}")
    job = Job(corner, ",".join(views), cells, workers or os.cpu_count() or 1, studies, root)
    started = time.monotonic()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    header = liberty.load(kit.KIT, corner)
    header_text = header_lines(corner, header)
    run_path(corner.name, root).unlink(missing_ok=True)

    prepared = {}
    for view in views:
        folder = results_folder(corner.name, view, root)
        for cell in cells:
            (folder / f"{cell}.json").unlink(missing_ok=True)
            path = netlist.netlist_path(view, cell, root)
            subcircuit = netlist.read_subcircuit(path, cell)
            states = cbcm.cell_states(cell)
            cbcm.check_states(states, subcircuit)
            setup = make_setup(corner, view, cell, header, header_text, path.resolve())
            prepared[(view, cell)] = (subcircuit, states, setup)

    # The written view sweeps every pin, and a study view only the studied pins
    tasks = []
    swept = {}
    for (view, cell), (subcircuit, states, setup) in prepared.items():
        viewed = replace(job, view=view)
        runs = root / "runs" / label(corner.name, view)
        swept[(view, cell)] = [pin for pin in states.pins if view == WRITTEN_VIEW or studies.studied(cell, pin)]
        for pin in swept[(view, cell)]:
            tasks.append(((view, cell, pin), run_pin, (viewed, setup, cell, subcircuit, states, pin, runs)))
        if view == WRITTEN_VIEW:
            tasks.append(((view, cell, None), run_direct, (viewed, setup, cell, subcircuit, states, runs)))
            if cell in studies.ac_cells:
                tasks.append(((view, cell, "ac"), run_ac, (viewed, setup, cell, subcircuit, states, runs)))
    tasks.sort(key=lambda task: -_cost(prepared, studies, task[0]))

    own_pool = executor is None
    pool = executor or ThreadPoolExecutor(max_workers=job.workers)
    try:
        pending = {key: pool.submit(function, *arguments) for key, function, arguments in tasks}
        done = {key: future.result() for key, future in pending.items()}
    finally:
        if own_pool:
            pool.shutdown(cancel_futures=True)

    for (view, cell), (subcircuit, states, setup) in prepared.items():
        pins = {pin: done[(view, cell, pin)] for pin in swept[(view, cell)]}
        skipped = [pin for pin in states.pins if pin not in pins]
        direct = done.get((view, cell, None))
        reference = done.get((view, cell, "ac"))
        write_json(results_folder(corner.name, view, root) / f"{cell}.json",
                   cell_result(replace(job, view=view), cell, setup, header, pins, direct, reference, skipped))

    summary = {
        "command": command, "started": stamp, "corner": corner.name, "views": views, "cells": cells,
        "studies": studies.record(), "workers": job.workers, "wall_seconds": round(time.monotonic() - started, 1),
        **ngspice.totals(job.processes), "model_loads": len(job.processes),
        "runs": sorted(job.processes, key=lambda entry: entry["deck"]),
    }
    write_json(run_path(corner.name, root), summary)
    return summary


def receiver_figures(result: dict, pin: str, header: liberty.LibraryHeader) -> dict[str, tuple[float, float]]:
    """Receiver capacitances of a pin for our loop, edge -> (C1, C2) in farads.

    The curve of an edge is curves[state][branch]["curve"] of the state that the
    Liberty carries (summary rise_state or fall_state) and its branch (rise_edge or
    fall_edge). It holds farads at the absolute pin voltages 0 to VDD in steps of
    cbcm.LEVEL_STEP, for both branches. The rise curve comes from rising edges and
    the fall curve from falling edges, each edge started from a settled level.

    C1 is the mean of the curve between the first slew threshold the edge crosses and
    the input threshold, C2 between the input threshold and the second slew
    threshold. A rising edge has C1 over lower..input and C2 over input..upper, a
    falling edge C1 over upper..input and C2 over input..lower. The mean is the
    trapezoid integral over the span, with the curve interpolated linearly at span
    ends between levels, divided by the span.
    """
    cell = result["cell"]
    vdd = header.nom_voltage
    try:
        levels = cbcm.sweep_levels(vdd)
    except cbcm.MethodError as error:
        raise CharacteriseError(str(error)) from None

    data = result["pins"][pin]
    curves = data.get("curves")
    if not isinstance(curves, dict) or not curves:
        raise CharacteriseError(f"{cell} pin {pin}: no C(V) curves")

    def mean(curve: np.ndarray, start: float, end: float) -> float:
        low, high = sorted((start, end))
        voltages = np.concatenate(([low], levels[(levels > low) & (levels < high)], [high]))
        return float(np.trapezoid(np.interp(voltages, levels, curve), voltages) / (high - low))

    receiver = {}
    for edge in ("rise", "fall"):
        lower, middle, upper = (header.thresholds[f"{name}_pct_{edge}"] for name in
                                ("slew_lower_threshold", "input_threshold", "slew_upper_threshold"))
        if not lower < middle < upper:
            raise CharacteriseError(f"input_threshold_pct_{edge} {middle} does not lie strictly between "
                                    f"the slew thresholds {lower} and {upper}")
        lower, middle, upper = (vdd * percent / 100 for percent in (lower, middle, upper))
        first, second = (lower, upper) if edge == "rise" else (upper, lower)

        state = data["summary"][f"{edge}_state"]
        branch = f"{edge}_edge"
        where = f"{cell} pin {pin} state {state} {branch}"
        entry = curves.get(state, {})
        entry = entry.get(branch) if isinstance(entry, dict) else None
        if not isinstance(entry, dict) or "curve" not in entry:
            raise CharacteriseError(f"{where}: no curve")
        try:
            curve = np.asarray(entry["curve"], dtype=float)
        except (TypeError, ValueError):
            raise CharacteriseError(f"{where}: curve is not a list of numbers") from None
        if curve.ndim != 1 or len(curve) != len(levels):
            raise CharacteriseError(f"{where}: curve has {curve.size} values, expected {len(levels)} "
                                    f"for VDD {vdd:g} V in {cbcm.LEVEL_STEP * 1e3:g} mV steps")
        if not np.isfinite(curve).all():
            raise CharacteriseError(f"{where}: curve holds a value that is not finite")
        receiver[edge] = (mean(curve, first, middle), mean(curve, middle, second))
    return receiver


def pin_figures(result: dict, header: liberty.LibraryHeader) -> dict[str, PinFigures]:
    figures = {}
    for pin, data in result["pins"].items():
        summary = data["summary"]
        figures[pin] = PinFigures(summary["rise"], summary["fall"], tuple(summary["rise_range"]),
                                  tuple(summary["fall_range"]), receiver_figures(result, pin, header))
    return figures
