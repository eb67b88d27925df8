import math
from dataclasses import dataclass
from pathlib import Path

from . import cbcm

FEMTO = 1e-15


class CompareError(Exception):
    pass


@dataclass
class Gate:
    name: str
    value: float
    where: str
    limit: float

    @property
    def passed(self) -> bool:
        return math.isfinite(self.value) and self.value <= self.limit

    def line(self) -> str:
        verdict = "pass" if self.passed else "FAIL"
        return f"{self.name} = {self.value:.4g}  ({verdict}, limit {self.limit:g}, worst at {self.where})"

    def study_line(self) -> str:
        side = "within" if self.passed else "over"
        return f"{self.name} = {self.value:.4g}  (study, not gated, {side} {self.limit:g}, {self.where})"


def worst(items: list[tuple[float, str]]) -> tuple[float, str]:
    """Greatest ratio of the items; a non-finite ratio counts as the worst."""
    if not items:
        raise CompareError("nothing to compare")
    for value, where in items:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            return float("inf"), where
    return max(items, key=lambda item: item[0])


def _get(data: dict, path: list[str], where: str):
    for key in path:
        if not isinstance(data, dict) or key not in data:
            raise CompareError(f"{where}: result has no {'/'.join(path)}")
        data = data[key]
    return data


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CompareError(f"{where}: {value!r} is not a number")
    return float(value)


def _pins(results: dict[str, dict]):
    if not results:
        raise CompareError("no cell results")
    for cell, result in results.items():
        pins = _get(result, ["pins"], cell)
        if not pins:
            raise CompareError(f"{cell}: no pins in the result")
        for pin, data in pins.items():
            yield cell, pin, data


# A5

def direct_items(results: dict[str, dict]) -> list[tuple[float, str]]:
    items = []
    for cell, pin, data in _pins(results):
        states = _get(data, ["states"], f"{cell} {pin}")
        if not states:
            raise CompareError(f"{cell} {pin}: no states in the result")
        for state, branches in states.items():
            for branch in cbcm.BRANCHES:
                where = f"{cell} {pin} {state} {branch}"
                value = _number(_get(branches, [branch, "capacitance"], where), where)
                direct = _number(_get(branches, [branch, "direct"], where), where)
                items.append((cbcm.error_ratio(value, direct), where))
    return items


def direct_gate(results: dict[str, dict]) -> Gate:
    value, where = worst(direct_items(results))
    return Gate("a5_worst_ratio", value, where, 1.0)


# A6

def leakage_items(results: dict[str, dict]) -> dict[str, list[tuple[float, str]]]:
    shift, capacitance = [], []
    for cell, pin, data in _pins(results):
        leakage = _get(data, ["leakage"], f"{cell} {pin}")
        for branch in cbcm.EDGE_OF:
            where = f"{cell} {pin} {branch}"
            margins = _get(leakage, [branch], where)
            predicted = _number(_get(margins, ["predicted_shift"], where), where)
            measured = _number(_get(margins, ["measured_shift"], where), where)
            if predicted <= 0:
                raise CompareError(f"{where}: predicted shift {predicted!r} is not positive")
            shift.append((abs(measured / predicted - 1) / cbcm.SHIFT_TOLERANCE, where))
            clean = _number(_get(margins, ["clean"], where), where)
            leaky = _number(_get(margins, ["leaky"], where), where)
            capacitance.append((cbcm.error_ratio(leaky, clean), where))
    return {"shift": shift, "capacitance": capacitance}


def leakage_gates(results: dict[str, dict]) -> list[Gate]:
    items = leakage_items(results)
    shift = worst(items["shift"])
    capacitance = worst(items["capacitance"])
    return [Gate("a6_worst_shift_ratio", *shift, 1.0), Gate("a6_worst_capacitance_ratio", *capacitance, 1.0)]


# AC SMALL-SIGNAL

def ac_items(results: dict[str, dict]) -> list[tuple[float, str]]:
    """Capacitance and frequency ratios of every compared level."""
    items = []
    for cell, pin, data in _pins(results):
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


def ac_gate(results: dict[str, dict]) -> Gate:
    value, where = worst(ac_items(results))
    return Gate("ac_worst_ratio", value, where, 1.0)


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


# PROCESS COUNT

def planned_processes(pins: dict[str, int], views=("extracted",)) -> int:
    """Per pin a sweep in each view and a leakage copy in the written view, and per cell
    a direct and an AC deck in the written view."""
    total = 0
    for view in views:
        if view == "extracted":
            total += sum(2 * count + 2 for count in pins.values())
        else:
            total += sum(pins.values())
    return total


def process_count(run: dict, pins: dict[str, int], views=("extracted", "plain")) -> Gate:
    planned = planned_processes(pins, views)
    if sorted(run.get("cells", [])) != sorted(pins):
        raise CompareError(f"run summary holds cells {run.get('cells')}, the build plans {sorted(pins)}")
    if sorted(run.get("views", [])) != sorted(views):
        raise CompareError(f"run summary holds views {run.get('views')}, the build plans {sorted(views)}")
    counted = len(run.get("runs", []))
    for key in ("processes", "model_loads"):
        if run.get(key) != counted:
            raise CompareError(f"run summary gives {key} = {run.get(key)!r} but lists {counted} runs")
    return Gate("processes_over_plan", counted - planned, f"{counted} runs for {planned} planned", 0)


def gates(results: dict[str, dict]) -> list[Gate]:
    return [direct_gate(results), *leakage_gates(results), ac_gate(results)]


def cell_misses(result: dict) -> list[str]:
    """Gates that one cell's own figures miss."""
    cell = result.get("cell", "cell")
    return [gate.line() for gate in gates({cell: result}) if not gate.passed]


# REPORT

def _ff(value: float) -> str:
    return f"{value / FEMTO:.3f}"


def _percent(value: float, reference: float) -> str:
    return f"{100 * (value / reference - 1):+.1f}%"


HISTOGRAM_FILE = "receivers_a4.png"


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
                other = study[view][cell]["pins"][pin]["summary"][edge]
                row += f" {_ff(other)} | {_percent(other, kit)} |"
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


def report(results: dict[str, dict], study: dict[str, dict], run: dict, corner: str, command: str,
           folder: Path) -> str:
    first = next(iter(results.values()))
    errors = {"extracted": shipped_items(results), **{view: shipped_items(data) for view, data in study.items()}}
    histogram_figure(errors, folder / HISTOGRAM_FILE, f"Pin capacitance against the kit, {corner}")
    lines = [
        f"# Receiver pin capacitance at {corner}",
        "",
        f"Generated by `{command}` from the results of `{run['command']}`, started {run['started']}.",
        f"That run took {run['wall_seconds']:.0f} s of wall time on {run['workers']} workers and "
        f"{run['processes']} ngspice processes ({run['model_loads']} model loads), "
        f"views {', '.join(run['views'])}.",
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
    for gate in [*gates(results), shipped_gate(results, "extracted")]:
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

    lines += ["", "## CBCM against the direct charge integral", "",
              "| Cell | Pin | State | Branch | CBCM | Direct | A5 ratio |", "|---|---|---|---|---|---|---|"]
    for cell, pin, data in _pins(results):
        for state, branches in data["states"].items():
            for branch in cbcm.BRANCHES:
                figures = branches[branch]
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
        for state, rows in data["ac"].items():
            for row in rows:
                moved = row["reason"] if row["moved"] else ("clamped" if row["clamped"] else "")
                lines.append(f"| {short(cell)} | {pin} | {state} | {row['role']} | {row['level']:.3f} "
                             f"| {_ff(row['cbcm'])} | {_ff(row['ac'])} | {row['ratio']:.3f} "
                             f"| {row['frequency_ratio']:.3f} | {moved} |")

    lines += ["", "## Leakage test", "",
              "The shift margin is the error of the measured raw shift against VDD t_D / R, over 10%. "
              "The C ratio is the leaky figure's error against the clean one, over the A5 bound.",
              "",
              "| Cell | Pin | Branch | State | Rail | R (Mohm) | R window (Mohm) | Predicted shift (fC) "
              "| Measured shift (fC) | Shift margin | C clean | C leaky | C ratio |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, pin, data in _pins(results):
        for branch in cbcm.EDGE_OF:
            margins = data["leakage"][branch]
            low, high = margins["window"]
            lines.append(
                f"| {short(cell)} | {pin} | {branch} | {margins['state']} | {margins['rail']} "
                f"| {margins['resistance'] / 1e6:.3g} | {low / 1e6:.3g} to {high / 1e6:.3g} "
                f"| {margins['predicted_shift'] / FEMTO:.4f} | {margins['measured_shift'] / FEMTO:.4f} "
                f"| {margins['shift_ratio']:.3f} | {_ff(margins['clean'])} | {_ff(margins['leaky'])} "
                f"| {margins['capacitance_ratio']:.3f} |")
    return "\n".join(lines) + "\n"


def short(cell: str) -> str:
    return cell.split("__", 1)[-1]


def write_report(text: str, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
