import tomllib
from pathlib import Path

from ..run import gates
from ..run.files import read_json, short
from ..run.gates import CompareError, Counts, Gate, _get, _number, run_counts, worst
from ..library.liberty import LibraryHeader
from . import rcdeck, wire
from .cases import Case
from .spef import RcTree

PICO = 1e-12
FIGURES = ("delay", "slew")

LISTED = Path(__file__).parents[1] / "data" / "listed_misses.toml"


def error_ratio(value: float, reference: float) -> float:
    return abs(value - reference) / max(rcdeck.ABSOLUTE_BOUND, rcdeck.RELATIVE_BOUND * abs(reference))


# RESULTS

def results_folder(corner: str, root: Path = Path("build")) -> Path:
    return root / "results" / corner / "wires"


def run_path(corner: str, root: Path = Path("build")) -> Path:
    return results_folder(corner, root) / "run.json"


def read_results(corner: str, cases: dict[str, Case], root: Path = Path("build")) -> dict[str, dict]:
    return {name: read_json(results_folder(corner, root) / f"{name}.json", CompareError,
                            f"no wire result for case {name}")
            for name in cases}


def read_run(corner: str, root: Path = Path("build")) -> dict:
    return read_json(run_path(corner, root), CompareError, "no wire run summary")


def _sinks(results: dict[str, dict]):
    if not results:
        raise CompareError("no wire results")
    for case, result in results.items():
        for edge in rcdeck.EDGES:
            sinks = _get(result, ["edges", edge, "sinks"], case)
            if not sinks:
                raise CompareError(f"{case}: no sinks on the {edge} edge")
            for sink, data in sinks.items():
                yield case, edge, sink, data


def _figure(data: dict, path: list[str], where: str) -> float:
    return _number(_get(data, path, where), where)


# GATES

def pi_items(results: dict[str, dict]) -> list[tuple[float, str]]:
    """Pin delay and slew behind the source resistance, pi model against the whole tree."""
    if not results:
        raise CompareError("no wire results")
    items = []
    for case, result in results.items():
        for edge in rcdeck.EDGES:
            for figure in FIGURES:
                where = f"{case} {edge} pin {figure}"
                full = _figure(result, ["edges", edge, "pin", "full", figure], where)
                pi = _figure(result, ["edges", edge, "pin", "pi", figure], where)
                items.append((error_ratio(pi, full), where))
    return items


def read_listed(path: Path = LISTED) -> dict[str, float]:
    """Cases whose pi playback is a listed miss, each with its ratio when it was listed."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CompareError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path}: not TOML: {error}") from None
    entries = data.get("pi_playback")
    if not isinstance(entries, dict):
        raise CompareError(f"{path}: no table pi_playback")
    listed = {}
    for name, ratio in entries.items():
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not ratio > 1:
            raise CompareError(f"{path}: pi_playback.{name} is {ratio!r}, not a ratio over the bound")
        listed[name] = float(ratio)
    return listed


def pi_gate(results: dict[str, dict], listed: dict[str, float] | None = None) -> Gate:
    """Worst pi playback ratio over every case that is not a listed miss."""
    listed = listed or {}
    kept = {name: result for name, result in results.items() if name not in listed}
    value, where = worst(pi_items(kept))
    return Gate("pi_playback_worst_ratio", value, where, 1)


def listed_gate(results: dict[str, dict], listed: dict[str, float]) -> Gate:
    """Listed misses of the pi playback that are no longer misses, or are not cases."""
    stale = []
    for name in listed:
        if name not in results:
            stale.append(f"{name} is not a case")
            continue
        value, where = worst(pi_items({name: results[name]}))
        if value <= 1:
            stale.append(f"{name} within the bound at {value:.3f}, {where}")
    return Gate("pi_playback_listed_within_bound", len(stale), ", ".join(stale) or f"{len(listed)} listed misses", 0)


def listed_lines(results: dict[str, dict], listed: dict[str, float]) -> list[str]:
    lines = []
    for name in listed:
        if name in results:
            value, where = worst(pi_items({name: results[name]}))
            lines.append(f"pi_playback_listed_miss = {value:.4g}  (listed, not gated, at {where})")
    return lines


def model_items(results: dict[str, dict], model: str, reference: str) -> list[tuple[float, str]]:
    """Absolute error of one sink figure against another, in seconds."""
    items = []
    for case, edge, sink, data in _sinks(results):
        for figure in FIGURES:
            where = f"{case} {sink} {edge} {figure}"
            items.append((abs(_figure(data, [model, figure], where) - _figure(data, [reference, figure], where)),
                          where))
    return items


def two_pole_ratio_items(results: dict[str, dict]) -> list[tuple[float, str]]:
    items = []
    for case, edge, sink, data in _sinks(results):
        for figure in FIGURES:
            where = f"{case} {sink} {edge} {figure}"
            items.append((error_ratio(_figure(data, ["two_pole", figure], where),
                                      _figure(data, ["ngspice", figure], where)), where))
    return items


def study_lines(results: dict[str, dict]) -> list[str]:
    ratio, where = worst(two_pole_ratio_items(results))
    error, error_where = worst(model_items(results, "two_pole", "ngspice"))
    realised, realised_where = worst(model_items(results, "two_pole", "two_pole_ngspice"))
    return [f"two_pole_worst_ratio = {ratio:.4g}  (study, not gated, error over max(2 ps, 5%), at {where})",
            f"two_pole_worst_error_ps = {error / PICO:.4g}  (study, not gated, at {error_where})",
            f"two_pole_closed_form_against_ngspice_ps = {realised / PICO:.4g}  (study, not gated, at {realised_where})"]


def planned_counts(trees: dict[str, RcTree], written: LibraryHeader, transition: float) -> Counts:
    """One deck and one tran per case, with no device models, to the stop time of rcdeck's rule
    for the case's tree and pin capacitances."""
    simulated = 0.0
    for tree in trees.values():
        models = {edge: wire.analyse(tree, wire.pin_capacitances(tree, written, edge)) for edge in rcdeck.EDGES}
        simulated += rcdeck.stop_time(models, transition)
    return Counts(len(trees), len(trees), simulated * 1e9)


def count_gates(run: dict, cases, planned: Counts) -> list[Gate]:
    where = "wire run summary"
    counted = run_counts(run, where)
    listed = run.get("cases")
    if not isinstance(listed, list) or sorted(listed) != sorted(cases):
        raise CompareError(f"{where} holds cases {listed}, the build plans {sorted(cases)}")
    model_loads = run.get("model_loads")
    if isinstance(model_loads, bool) or model_loads != 0:
        raise CompareError(f"{where} gives model_loads = {model_loads!r}, planned 0")
    if counted.processes < planned.processes:
        raise CompareError(f"{where}: {counted.processes} runs for {planned.processes} planned")
    return gates.count_gates("wire", counted, planned)


# REPORT

def _ps(value: float) -> str:
    return f"{value / PICO:.2f}"


def report(results: dict[str, dict], run: dict, cases: dict[str, Case], corner: str, command: str) -> str:
    first = next(iter(results.values()))
    listed = read_listed()
    gate = pi_gate(results, listed)
    lines = [
        f"# Wire models at {corner}",
        "",
        f"Generated by `{command}` from the results of `{run['command']}`, started {run['started']}.",
        f"That run took {run['wall_seconds']:.1f} s of wall time on {run['workers']} workers and "
        f"{run['processes']} ngspice processes with no device models.",
        "",
        f"Each case's tree is driven at the driver pin by a linear ramp of {first['transition'] / PICO:.1f} ps "
        "from 0 to 100%, with every sink pin's capacitance from our written Liberty by edge. "
        "Delays run from the driver pin's crossing of the output threshold to the sink's crossing of the "
        "input threshold, slews between the slew thresholds over the derate. Figures are in ps. "
        "Elmore is the delay of the Elmore model itself (its time constant), beside the others and not gated. "
        "Two-pole is the closed-form ramp response of the moment-matched transfer function, "
        "and ngspice is the whole RC tree in ngspice.",
        "",
        "## Gate and figures",
        "",
        f"The pi model and the whole tree are each driven by the same ramp behind "
        f"{first['source_resistance']:g} ohm, and compared at the driver pin. The ratio is the error over "
        "max(2 ps, 5%).",
        "",
        "| Figure | Value | Limit | Where |",
        "|---|---|---|---|",
        f"| {gate.name} | {gate.value:.3f} | {gate.limit:g} | {gate.where} |",
    ]
    for line in listed_lines(results, listed) + study_lines(results):
        name, rest = line.split(" = ", 1)
        value, note = rest.split("  ", 1)
        note = note.strip('()').replace('study, not gated, ', '').replace('listed, not gated, ', 'listed miss, ')
        lines.append(f"| {name} | {value} | not gated | {note} |")

    lines += ["", "## Cases", "",
              "| Case | Family | Set | Sinks | Nodes | Total C rise (fF) | Pi near, R, far (rise) "
              "| Pin delay rise, tree / pi | Pin slew rise, tree / pi |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name, result in results.items():
        rise = result["edges"]["rise"]
        pi, pin = rise["pi"], rise["pin"]
        lines.append(
            f"| {name} | {cases[name].family} | {cases[name].split} | {len(rise['sinks'])} | {result['nodes']} "
            f"| {rise['total_capacitance'] * 1e15:.2f} "
            f"| {pi['near'] * 1e15:.2f} fF, {pi['resistance']:.1f} ohm, {pi['far'] * 1e15:.2f} fF "
            f"| {_ps(pin['full']['delay'])} / {_ps(pin['pi']['delay'])} "
            f"| {_ps(pin['full']['slew'])} / {_ps(pin['pi']['slew'])} |")

    for name, result in results.items():
        lines += ["", f"### {name}", "",
                  "| Sink | Cell | Elmore rise | Two-pole rise | ngspice rise | Elmore fall | Two-pole fall "
                  "| ngspice fall | Slew rise, two-pole / ngspice | Slew fall, two-pole / ngspice |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        rise, fall = (result["edges"][edge]["sinks"] for edge in rcdeck.EDGES)
        for sink, up in rise.items():
            down = fall[sink]
            lines.append(
                f"| {sink} | {short(up['cell'])} | {_ps(up['elmore'])} | {_ps(up['two_pole']['delay'])} "
                f"| {_ps(up['ngspice']['delay'])} | {_ps(down['elmore'])} | {_ps(down['two_pole']['delay'])} "
                f"| {_ps(down['ngspice']['delay'])} "
                f"| {_ps(up['two_pole']['slew'])} / {_ps(up['ngspice']['slew'])} "
                f"| {_ps(down['two_pole']['slew'])} / {_ps(down['ngspice']['slew'])} |")
    return "\n".join(lines) + "\n"
