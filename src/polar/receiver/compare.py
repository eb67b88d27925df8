import math
from dataclasses import replace
from pathlib import Path

from ..run.files import short
from ..run.gates import CompareError, Counts, Gate, _get, _number, count_gates, run_counts, worst
from . import ac, cbcm
from .studies import Studies

FEMTO = 1e-15


def _pins(results: dict[str, dict]):
    """Every pin run, in cell order. A cell may have run none of its pins in a study view,
    but then it names them as not run."""
    if not results:
        raise CompareError("no cell results")
    found = 0
    for cell, result in results.items():
        pins = _get(result, ["pins"], cell)
        if not isinstance(pins, dict) or (not pins and not result.get("not_run")):
            raise CompareError(f"{cell}: no pins in the result")
        for pin, data in pins.items():
            found += 1
            yield cell, pin, data
    if not found:
        raise CompareError("no pin was run in any cell")


def _studied(data: dict, study: str, where: str) -> bool:
    value = _get(data, ["studies", study], where)
    if not isinstance(value, bool):
        raise CompareError(f"{where}: studies/{study} is {value!r}, not true or false")
    return value


def _study_pins(results: dict[str, dict], study: str, planned: set[tuple[str, str]]) -> list:
    """Pins that ran a study, which must be exactly the planned ones."""
    ran = [(cell, pin, data) for cell, pin, data in _pins(results) if _studied(data, study, f"{cell} {pin}")]
    names = {(cell, pin) for cell, pin, _ in ran}
    if names != planned:
        missing = sorted(planned - names)
        extra = sorted(names - planned)
        where = f"planned pin {' '.join(missing[0])} did not run" if missing else f"pin {' '.join(extra[0])} is not planned"
        raise CompareError(f"{study} study: {where}")
    return ran


# A5

def direct_items(results: dict[str, dict]) -> list[tuple[float, str]]:
    items = []
    for cell, pin, data in _pins(results):
        states = _get(data, ["states"], f"{cell} {pin}")
        if not states:
            raise CompareError(f"{cell} {pin}: no states in the result")
        settled = _studied(data, "settled", f"{cell} {pin}")
        for state, branches in states.items():
            for branch in cbcm.BRANCHES if settled else cbcm.EDGE_BRANCHES:
                where = f"{cell} {pin} {state} {branch}"
                value = _number(_get(branches, [branch, "capacitance"], where), where)
                direct = _number(_get(branches, [branch, "direct"], where), where)
                items.append((cbcm.error_ratio(value, direct), where))
    return items


def direct_gate(results: dict[str, dict]) -> Gate:
    value, where = worst(direct_items(results))
    return Gate("a5_worst_ratio", value, where, 1.0)


# A6

def leakage_items(results: dict[str, dict], planned: set[tuple[str, str]]) -> dict[str, list[tuple[float, str]]]:
    """Raw shift against its prediction at every level, and the leaky figure against the clean one."""
    shift, capacitance = [], []
    for cell, pin, data in _study_pins(results, "leakage", planned):
        leakage = _get(data, ["leakage"], f"{cell} {pin}")
        for branch in cbcm.EDGE_OF:
            where = f"{cell} {pin} {branch}"
            margins = _get(leakage, [branch], where)
            predicted = _get(margins, ["predicted_shift"], where)
            measured = _get(margins, ["measured_shift"], where)
            if not isinstance(predicted, list) or not isinstance(measured, list) or not predicted \
                    or len(predicted) != len(measured):
                raise CompareError(f"{where}: predicted and measured shifts are not lists of one length per level")
            for index, (value, reference) in enumerate(zip(measured, predicted)):
                at = f"{where} level {index}"
                value, reference = _number(value, at), _number(reference, at)
                if not reference > 0:
                    raise CompareError(f"{at}: predicted shift {reference!r} is not positive")
                shift.append((abs(value / reference - 1) / cbcm.SHIFT_TOLERANCE, at))
            clean = _number(_get(margins, ["clean"], where), where)
            leaky = _number(_get(margins, ["leaky"], where), where)
            capacitance.append((cbcm.error_ratio(leaky, clean), where))
    return {"shift": shift, "capacitance": capacitance}


def leakage_gates(results: dict[str, dict], planned: set[tuple[str, str]]) -> list[Gate]:
    items = leakage_items(results, planned)
    shift = worst(items["shift"])
    capacitance = worst(items["capacitance"])
    return [Gate("a6_worst_shift_ratio", *shift, 1.0), Gate("a6_worst_capacitance_ratio", *capacitance, 1.0)]


# AC SMALL-SIGNAL

def ac_items(results: dict[str, dict], planned: set[tuple[str, str]]) -> list[tuple[float, str]]:
    """Capacitance and frequency ratios of every compared level."""
    items = []
    for cell, pin, data in _study_pins(results, "ac", planned):
        states = _get(data, ["ac"], f"{cell} {pin}")
        if not states:
            raise CompareError(f"{cell} {pin}: no AC comparison in the result")
        for state, rows in states.items():
            if not rows:
                raise CompareError(f"{cell} {pin} {state}: no AC levels")
            for row in rows:
                where = f"{cell} {pin} {state} {row.get('role', '?')}"
                items.append((_number(_get(row, ["ratio"], where), where), where))
                items.append((_number(_get(row, ["frequency_ratio"], where), where), f"{where} frequency"))
    return items


def ac_gate(results: dict[str, dict], planned: set[tuple[str, str]]) -> Gate:
    value, where = worst(ac_items(results, planned))
    return Gate("ac_worst_ratio", value, where, 1.0)


def planned_pins(studies: Studies) -> dict[str, set[tuple[str, str]]]:
    """Pins that each study of the written view runs on."""
    pins = set(studies.pins)
    return {"leakage": pins, "ac": {pin for pin in pins if pin[0] in studies.ac_cells}}


# A4

A4_BOUND = {"extracted": 0.10, "plain": 0.25}
HISTOGRAM_WIDTH = 0.05


def shipped_items(results: dict[str, dict]) -> list[tuple[float, str]]:
    """Signed error of each written figure against the kit's, per pin and edge."""
    items = []
    for cell, pin, data in _pins(results):
        summary = _get(data, ["summary"], f"{cell} {pin}")
        shipped = _get(data, ["shipped"], f"{cell} {pin}")
        if not isinstance(shipped, dict):
            raise CompareError(f"{cell} {pin}: the kit's Liberty gives no capacitance for this pin")
        for edge in ("rise", "fall"):
            where = f"{cell} {pin} {edge}"
            ours = _number(_get(summary, [edge], where), where)
            kit = _number(_get(shipped, [edge], where), where)
            if not kit > 0:
                raise CompareError(f"{where}: kit figure {kit!r} is not positive")
            items.append((ours / kit - 1, where))
    return items


def median_error(items: list[tuple[float, str]]) -> float:
    if not items:
        raise CompareError("no figures for a median")
    values = sorted(abs(_number(value, where)) for value, where in items)
    middle = len(values) // 2
    if len(values) % 2:
        return values[middle]
    return (values[middle - 1] + values[middle]) / 2


def largest_error(items: list[tuple[float, str]]) -> tuple[float, str]:
    value, where = worst([(abs(value), where) for value, where in items])
    return value, where


def shipped_gate(results: dict[str, dict], view: str) -> Gate:
    items = shipped_items(results)
    largest, where = largest_error(items)
    return Gate(f"a4_median_error_{view}", median_error(items),
                f"median of {len(items)}, largest {100 * largest:.1f}% at {where}", A4_BOUND[view])


def histogram(items: list[tuple[float, str]], width: float = HISTOGRAM_WIDTH,
              span: list[tuple[float, str]] | None = None) -> tuple[list[float], list[int]]:
    """Bin edges on whole multiples of the width, covering the span (the items by default),
    and the count of the items in each bin."""
    if not items:
        raise CompareError("no figures for a histogram")
    values = [_number(value, where) for value, where in items]
    bounds = [_number(value, where) for value, where in span or items]
    if min(values) < min(bounds) or max(values) > max(bounds):
        raise CompareError("a figure lies outside the histogram's span")
    low = math.floor(min(bounds) / width)
    high = math.floor(max(bounds) / width) + 1
    edges = [round(index * width, 12) for index in range(low, high + 1)]
    counts = [0] * (len(edges) - 1)
    for value in values:
        counts[min(int(math.floor(value / width)) - low, len(counts) - 1)] += 1
    return edges, counts


def histogram_figure(views: dict[str, list[tuple[float, str]]], path: Path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for view, items in views.items():
        edges, counts = histogram(items)
        axes.stairs(counts, [100 * edge for edge in edges],
                    label=f"{view}, median {100 * median_error(items):.1f}%")
    for view, bound in A4_BOUND.items():
        if view in views:
            for sign in (-1, 1):
                axes.axvline(sign * 100 * bound, linestyle=":", color="grey")
    axes.set_xlabel("error against the kit's figure (%)")
    axes.set_ylabel("pin edges")
    axes.set_title(title)
    axes.legend()
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80, metadata={"Software": None})
    plt.close(figure)


# BUILD COUNTS

def _nanoseconds(seconds: float) -> float:
    return seconds * 1e9


def receiver_bench(entry: dict) -> str:
    view, kind = entry.get("view"), entry.get("kind")
    return f"receiver_{kind}" if view == "extracted" else f"receiver_{view}_{kind}"


def receiver_plan(pins: dict[str, list[str]], studies: Studies, views, sweep: cbcm.Sweep) -> dict[str, Counts]:
    """Counts of polar characterise by bench. The written view sweeps every pin, with the
    settled window on the studied pins only, and runs a leakage copy of each studied pin,
    a direct deck per cell and an AC deck per AC cell. Another view sweeps the studied pins."""
    settled = replace(sweep, settled=True)
    edge = replace(sweep, settled=False)
    every = [(cell, pin) for cell, names in pins.items() for pin in names]
    studied = [pin for pin in every if studies.studied(*pin)]
    studied_time = _nanoseconds(len(studied) * settled.stop)
    plan = {}
    for view in views:
        if view == "extracted":
            swept = sum((settled if studies.studied(*pin) else edge).stop for pin in every)
            direct = cbcm.direct_timing(settled)["stop"]
            stair = ac.staircase(settled.levels)[0][-1][0]
            cells = len(pins)
            ac_cells = len(studies.ac_cells)
            plan["receiver_sweep"] = Counts(len(every), len(every), _nanoseconds(swept))
            plan["receiver_leakage"] = Counts(len(studied), len(studied), studied_time)
            plan["receiver_direct"] = Counts(cells, cells, _nanoseconds(cells * direct))
            plan["receiver_ac"] = Counts(ac_cells, ac_cells, _nanoseconds(ac_cells * stair))
        else:
            plan[f"receiver_{view}_sweep"] = Counts(len(studied), len(studied), studied_time)
    return plan


def receiver_gates(run: dict, pins: dict[str, list[str]], studies: Studies, views, sweep: cbcm.Sweep) -> list[Gate]:
    where = "receiver run summary"
    if not isinstance(run, dict):
        raise CompareError(f"{where} is not a table: {run!r}")
    if sorted(run.get("cells") or []) != sorted(pins):
        raise CompareError(f"{where} holds cells {run.get('cells')}, the build plans {sorted(pins)}")
    if sorted(run.get("views") or []) != sorted(views):
        raise CompareError(f"{where} holds views {run.get('views')}, the build plans {sorted(views)}")
    recorded = run.get("studies")
    if not isinstance(recorded, dict) or recorded.get("scope") != studies.scope:
        scope = recorded.get("scope") if isinstance(recorded, dict) else recorded
        raise CompareError(f"{where} ran the studies on {scope!r}, the check plans {studies.scope!r}")
    total = run_counts(run, where)
    if run.get("model_loads") != total.processes:
        raise CompareError(f"{where} gives model_loads = {run.get('model_loads')!r} but lists {total.processes} runs")

    plan = receiver_plan(pins, studies, views, sweep)
    benches = {}
    for entry in run["runs"]:
        benches.setdefault(receiver_bench(entry), []).append(entry)
    unplanned = sorted(set(benches) - set(plan))
    if unplanned:
        raise CompareError(f"{where}: bench {unplanned[0]} ran but is not planned")
    found = []
    for bench, planned in plan.items():
        found += count_gates(bench, run_counts(run, f"{where} {bench}", benches.get(bench, [])), planned)
    return found


def gates(results: dict[str, dict], studies: Studies) -> list[Gate]:
    planned = planned_pins(studies)
    return [direct_gate(results), *leakage_gates(results, planned["leakage"]), ac_gate(results, planned["ac"])]


def cell_misses(result: dict) -> list[str]:
    """Gates that one cell's own figures miss, over the studies that ran on it."""
    cell = result.get("cell", "cell")
    single = {cell: result}
    found = [direct_gate(single)]
    for study, make in (("leakage", leakage_gates), ("ac", lambda data, pins: [ac_gate(data, pins)])):
        pins = {(cell, pin) for _, pin, data in _pins(single) if _studied(data, study, f"{cell} {pin}")}
        if pins:
            found += make(single, pins)
    return [gate.line() for gate in found if not gate.passed]


# REPORT

def _ff(value: float) -> str:
    return f"{value / FEMTO:.3f}"


def _percent(value: float, reference: float) -> str:
    return f"{100 * (value / reference - 1):+.1f}%"


HISTOGRAM_FILE = "receivers_a4.png"
NOT_STUDIED = "outside the CI sample"
SCOPE_TEXT = {
    "sample": "The studies (settled window, leakage copy, AC reference and plain view) ran on the CI "
              "sample of `polar/data/ci_sample.toml` in this run. `make study` runs them on every pin.",
    "every pin": "The studies (settled window, leakage copy, AC reference and plain view) ran on every pin "
                 "in this run, the run of `make study`.",
}


def _not_run(results: dict[str, dict], keep) -> dict[str, list[str]]:
    """Cell and pin of every pin that a view or study left out, by reason."""
    reasons = {}
    for cell, result in results.items():
        for pin, reason in (result.get("not_run") or {}).items():
            reasons.setdefault(reason, []).append(f"{short(cell)} {pin}")
        for pin, data in result["pins"].items():
            if not keep(data):
                reasons.setdefault(NOT_STUDIED, []).append(f"{short(cell)} {pin}")
    return reasons


def _not_run_lines(reasons: dict[str, list[str]], what: str) -> list[str]:
    return [line for reason, names in reasons.items()
            for line in ("", f"{what} did not run on {', '.join(names)} ({reason}).")]


def _shipped_rows(results: dict[str, dict], study: dict[str, dict]) -> list[str]:
    views = list(study)
    head = "| Cell | Pin | Edge | Kit | Ours, extracted | Error |" + "".join(
        f" Ours, {view} | Error |" for view in views)
    lines = [head, "|---|---|---|---|---|---|" + "---|---|" * len(views)]
    for cell, pin, data in _pins(results):
        for edge in ("rise", "fall"):
            kit = data["shipped"][edge]
            row = (f"| {short(cell)} | {pin} | {edge} | {_ff(kit)} | {_ff(data['summary'][edge])} "
                   f"| {_percent(data['summary'][edge], kit)} |")
            for view in views:
                other = study[view][cell]["pins"].get(pin)
                if other is None:
                    row += " not run | not run |"
                else:
                    value = other["summary"][edge]
                    row += f" {_ff(value)} | {_percent(value, kit)} |"
            lines.append(row)
    return lines


def _histogram_rows(views: dict[str, list[tuple[float, str]]]) -> list[str]:
    every = [item for items in views.values() for item in items]
    counts = {}
    for view, items in views.items():
        edges, counts[view] = histogram(items, span=every)
    lines = ["| Error bin |" + "".join(f" {view} |" for view in views),
             "|---|" + "---|" * len(views)]
    for index in range(len(edges) - 1):
        label = f"{100 * edges[index]:+.0f}% to {100 * edges[index + 1]:+.0f}%"
        lines.append(f"| {label} |" + "".join(f" {counts[view][index]} |" for view in views))
    return lines


def _scope_line(run: dict) -> str:
    recorded = run.get("studies")
    if not isinstance(recorded, dict) or recorded.get("scope") not in SCOPE_TEXT:
        raise CompareError(f"receiver run summary names no studies scope: {recorded!r}")
    text = SCOPE_TEXT[recorded["scope"]]
    if recorded["scope"] == "sample":
        pins = ", ".join(f"{short(cell)} {pin}" for cell, pin in recorded["pins"])
        cells = ", ".join(short(cell) for cell in recorded["ac_cells"])
        text += f" The sample pins are {pins}, and the AC cells {cells}."
    return text


def report(results: dict[str, dict], study: dict[str, dict], run: dict, studies: Studies, corner: str,
           command: str, folder: Path) -> str:
    first = next(iter(results.values()))
    errors = {"extracted": shipped_items(results), **{view: shipped_items(data) for view, data in study.items()}}
    histogram_figure(errors, folder / HISTOGRAM_FILE, f"Pin capacitance against the kit, {corner}")
    lines = [
        f"# Receiver pin capacitance at {corner}",
        "",
        f"Generated by `{command}` from the results of `{run['command']}`, started {run['started']}.",
        f"That run took {run['wall_seconds']:.0f} s of wall time on {run['workers']} workers and "
        f"{run['processes']} ngspice processes ({run['model_loads']} model loads, {run['tran_runs']} tran runs, "
        f"{run['simulated_ns'] / 1e3:.1f} us simulated), views {', '.join(run['views'])}.",
        "",
        _scope_line(run),
        "",
        f"Figures are in fF. The edge window is {first['edge_window'] * 1e12:.1f} ps, the 0 to 100% time "
        f"of the reference edge. The settled window is {first['settled_window'] * 1e9:g} ns. "
        "A ratio is an error over max(0.05 fF, 5%) of the reference. The written library comes from "
        "the extracted view. The plain view is a study, and no model is written from it.",
        "",
        "## Gates",
        "",
        "| Gate | Value | Limit | Where |",
        "|---|---|---|---|",
    ]
    for gate in [*gates(results, studies), shipped_gate(results, "extracted")]:
        lines.append(f"| {gate.name} | {gate.value:.3f} | {gate.limit:g} | {gate.where} |")
    for view, data in study.items():
        gate = shipped_gate(data, view)
        lines.append(f"| {gate.name} (study, not gated) | {gate.value:.3f} | {gate.limit:g} | {gate.where} |")

    lines += ["", "## Written figures beside the kit's", "",
              "Ours are the greatest edge-window figure over the states. The kit's are rise_capacitance "
              "and fall_capacitance of its Liberty at this corner. The error is ours over the kit's, less one.",
              "", *_shipped_rows(results, study), "",
              f"Histogram of the errors, {100 * HISTOGRAM_WIDTH:g}% bins, drawn in `{HISTOGRAM_FILE}` "
              "by the same command.", "", *_histogram_rows(errors)]

    lines += ["", "## Plain view", "",
              "The plain netlists are cut from the kit's cell SPICE. They carry no drain and source "
              "diffusion areas and no wiring capacitance, so their figures run below the extracted ones "
              "and below the kit's. They are run through the same sweep and reported here only."]
    for view, data in study.items():
        lines += ["", f"Edge-window and settled figures of the {view} view.", "",
                  f"| Cell | Pin | State | {' | '.join(cbcm.BRANCHES)} |",
                  "|---|---|---|" + "---|" * len(cbcm.BRANCHES)]
        for cell, pin, pin_data in _pins(data):
            for state, branches in _get(pin_data, ["states"], f"{view} {cell} {pin}").items():
                where = f"{view} {cell} {pin} {state}"
                figures = [_ff(_number(_get(branches, [branch, "capacitance"], where), where))
                           for branch in cbcm.BRANCHES]
                lines.append(f"| {short(cell)} | {pin} | {state} | {' | '.join(figures)} |")
        lines += _not_run_lines(_not_run(data, lambda pin_data: True), f"The {view} view")

    lines += ["", "## CBCM against the direct charge integral", "",
              "Pins outside the studies are swept over the edge windows only, so their settled "
              "branch has no CBCM figure.", "",
              "| Cell | Pin | State | Branch | CBCM | Direct | A5 ratio |", "|---|---|---|---|---|---|---|"]
    for cell, pin, data in _pins(results):
        for state, branches in data["states"].items():
            for branch in cbcm.BRANCHES:
                figures = branches.get(branch)
                if figures is None:
                    lines.append(f"| {short(cell)} | {pin} | {state} | {branch} | not swept | not compared "
                                 f"| not compared |")
                    continue
                ratio = cbcm.error_ratio(figures["capacitance"], figures["direct"])
                lines.append(f"| {short(cell)} | {pin} | {state} | {branch} | {_ff(figures['capacitance'])} "
                             f"| {_ff(figures['direct'])} | {ratio:.3f} |")

    lines += ["", "## Settled C(V) against the AC small-signal capacitance", "",
              "The AC figure is ngspice's capacitance at 100 kHz at DC bias, averaged over the 50 midpoints "
              "around the level with the weights of the Savitzky-Golay derivative, written out by hand. "
              "The threshold is the level of the settled curve's maximum, and the levels lie 0.4 V below it, "
              "at it and 0.4 V above it. A level moves where its kernel touches a midpoint that is bistable, "
              "loses its state, or reads differently at 1 MHz by more than a tenth of the bound. "
              "The frequency ratio is that 1 MHz difference over a tenth of the bound.",
              "",
              "| Cell | Pin | State | Role | Level (V) | CBCM | AC | Ratio | Frequency ratio | Moved |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for cell, pin, data in _pins(results):
        for state, rows in (data.get("ac") or {}).items():
            for row in rows:
                moved = row["reason"] if row["moved"] else ("clamped" if row["clamped"] else "")
                lines.append(f"| {short(cell)} | {pin} | {state} | {row['role']} | {row['level']:.3f} "
                             f"| {_ff(row['cbcm'])} | {_ff(row['ac'])} | {row['ratio']:.3f} "
                             f"| {row['frequency_ratio']:.3f} | {moved} |")
    lines += _not_run_lines(_not_run(results, lambda data: data["studies"]["ac"]), "The AC reference")

    vdd = first["vdd"]
    lines += ["", "## Leakage test", "",
              "A copy of the sweep puts a resistor from the pin to VDD on the fall branch and to ground on "
              "the rise branch. The predicted raw shift at each level is the leak's charge over the window, "
              "from the pin's own ramp, so on the fall branch (VDD t_D - V^2 t_edge / 2 VDD) / R for a linear "
              "edge. The shift margin is the worst error of the measured shift against it over every level, "
              "over 10%. The C ratio is the leaky figure's error against the clean one, over the A5 bound.",
              "",
              f"| Cell | Pin | Branch | State | Rail | R (Mohm) | R window (Mohm) | Predicted at 0 V (fC) "
              f"| Predicted at {vdd:g} V (fC) | Worst level (V) | Predicted there (fC) | Measured there (fC) "
              "| Shift margin | C clean | C leaky | C ratio |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, pin, data in _pins(results):
        for branch in cbcm.EDGE_OF:
            margins = (data.get("leakage") or {}).get(branch)
            if margins is None:
                continue
            low, high = margins["window"]
            predicted, measured = margins["predicted_shift"], margins["measured_shift"]
            worst_index = margins["worst_index"]
            lines.append(
                f"| {short(cell)} | {pin} | {branch} | {margins['state']} | {margins['rail']} "
                f"| {margins['resistance'] / 1e6:.3g} | {low / 1e6:.3g} to {high / 1e6:.3g} "
                f"| {predicted[0] / FEMTO:.4f} | {predicted[-1] / FEMTO:.4f} | {margins['worst_level']:.3f} "
                f"| {predicted[worst_index] / FEMTO:.4f} | {measured[worst_index] / FEMTO:.4f} "
                f"| {margins['shift_ratio']:.3f} | {_ff(margins['clean'])} | {_ff(margins['leaky'])} "
                f"| {margins['capacitance_ratio']:.3f} |")
    lines += _not_run_lines(_not_run(results, lambda data: data["studies"]["leakage"]), "The leakage copy")
    return "\n".join(lines) + "\n"
