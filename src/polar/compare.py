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


# PROCESS COUNT

def planned_processes(pins: dict[str, int]) -> int:
    """A sweep and a leakage copy per pin, and one direct deck per cell."""
    return sum(2 * count + 1 for count in pins.values())


def process_count(run: dict, pins: dict[str, int]) -> Gate:
    planned = planned_processes(pins)
    if sorted(run.get("cells", [])) != sorted(pins):
        raise CompareError(f"run summary holds cells {run.get('cells')}, the build plans {sorted(pins)}")
    counted = len(run.get("runs", []))
    for key in ("processes", "model_loads"):
        if run.get(key) != counted:
            raise CompareError(f"run summary gives {key} = {run.get(key)!r} but lists {counted} runs")
    return Gate("processes_over_plan", counted - planned, f"{counted} runs for {planned} planned", 0)


def gates(results: dict[str, dict]) -> list[Gate]:
    return [direct_gate(results), *leakage_gates(results)]


def cell_misses(result: dict) -> list[str]:
    """Gates that one cell's own figures miss."""
    cell = result.get("cell", "cell")
    return [gate.line() for gate in gates({cell: result}) if not gate.passed]


# REPORT

def _ff(value: float) -> str:
    return f"{value / FEMTO:.3f}"


def _percent(value: float, reference: float) -> str:
    return f"{100 * (value / reference - 1):+.1f}%"


def report(results: dict[str, dict], run: dict, corner: str, view: str, command: str) -> str:
    first = next(iter(results.values()))
    lines = [
        f"# Receiver pin capacitance at {corner}, {view} view",
        "",
        f"Generated by `{command}` from the results of `{run['command']}`, started {run['started']}.",
        f"That run took {run['wall_seconds']:.0f} s of wall time on {run['workers']} workers and "
        f"{run['processes']} ngspice processes ({run['model_loads']} model loads).",
        "",
        f"Figures are in fF. The edge window is {first['edge_window'] * 1e12:.1f} ps, the 0 to 100% time "
        f"of the reference edge. The settled window is {first['settled_window'] * 1e9:g} ns. "
        f"A5 ratios are the error against the direct charge integral over max(0.05 fF, 5%).",
        "",
        "## Gates",
        "",
        "| Gate | Worst value | Limit | Worst at |",
        "|---|---|---|---|",
    ]
    for gate in gates(results):
        lines.append(f"| {gate.name} | {gate.value:.3f} | {gate.limit:g} | {gate.where} |")

    lines += ["", "## CBCM against the direct charge integral", "",
              "| Cell | Pin | State | Branch | CBCM | Direct | A5 ratio |", "|---|---|---|---|---|---|---|"]
    for cell, pin, data in _pins(results):
        for state, branches in data["states"].items():
            for branch in cbcm.BRANCHES:
                figures = branches[branch]
                ratio = cbcm.error_ratio(figures["capacitance"], figures["direct"])
                lines.append(f"| {short(cell)} | {pin} | {state} | {branch} | {_ff(figures['capacitance'])} "
                             f"| {_ff(figures['direct'])} | {ratio:.3f} |")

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

    lines += ["", "## Written figures beside the kit's", "",
              "Ours are the greatest edge-window figure over the states. The kit's are rise_capacitance "
              "and fall_capacitance of its Liberty at this corner.",
              "",
              "| Cell | Pin | Rise, ours | Rise, kit | Error | Fall, ours | Fall, kit | Error | Range rise | Range fall |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for cell, pin, data in _pins(results):
        summary, shipped = data["summary"], data["shipped"]
        if shipped is None:
            continue
        lines.append(
            f"| {short(cell)} | {pin} | {_ff(summary['rise'])} | {_ff(shipped['rise'])} "
            f"| {_percent(summary['rise'], shipped['rise'])} | {_ff(summary['fall'])} | {_ff(shipped['fall'])} "
            f"| {_percent(summary['fall'], shipped['fall'])} "
            f"| {_ff(summary['rise_range'][0])} to {_ff(summary['rise_range'][1])} "
            f"| {_ff(summary['fall_range'][0])} to {_ff(summary['fall_range'][1])} |")
    return "\n".join(lines) + "\n"


def short(cell: str) -> str:
    return cell.split("__", 1)[-1]


def write_report(text: str, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
