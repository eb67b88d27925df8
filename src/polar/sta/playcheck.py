import math

from ..run import gates
from ..run.gates import CompareError, Gate, _get, _number
from ..net import netcheck
from ..net.cases import Case
from . import playback

PICO = 1e-12
EDGES = ("rise", "fall")
FIGURES = ("delay", "slew")
SOURCES = ("opensta", "readback")

A1_LIMIT = 1
A9_LIMIT = 0.10

# Playback and our reference deck are one circuit built by two programs
AGREEMENT = 0.01


def _worst(items: list[tuple[float, str]], what: str) -> tuple[float, str]:
    if not items:
        return math.inf, f"no {what}"
    return gates.worst(items)


# PAIRS

def keyed(results: dict[str, dict], models: dict, cases: dict[str, Case]) -> dict:
    """The playback results as netcheck pairs them, a case that the loop refused with none."""
    found = {}
    for name in cases:
        if isinstance(models.get(name), str):
            found[name] = None
        elif name in results:
            found[name] = results[name]
        else:
            raise CompareError(f"case {name}: no playback result")
    return found


def a1_items(models, played, cases, split: str | None) -> list[tuple[float, str]]:
    return netcheck.sink_items(models, played, cases, split)


def path_items(played: dict, source: str) -> list[tuple[float, str, str]]:
    """Error of OpenSTA's or the read back's arrival at each released output against the
    playback, with the cell."""
    items = []
    for name, result in played.items():
        if result is None:
            continue
        paths = _get(result, ["paths"], name)
        if not isinstance(paths, dict) or not paths:
            raise CompareError(f"case {name}: no single paths")
        for sink, figures in paths.items():
            where = f"{name} {sink} {figures.get('output', '?')} {source}"
            measured = _number(_get(figures, ["delay"], where), where)
            if not (math.isfinite(measured) and measured > 0):
                raise CompareError(f"{where}: playback delay {measured!r}")
            value = _number(_get(figures, [source], where), where)
            cell = _get(figures, ["cell"], where)
            items.append((abs(value - measured) / measured, where, cell))
    return items


def agreement_items(played: dict, references: dict) -> list[tuple[float, str]]:
    """Relative difference of each playback figure from our reference deck's."""
    items = []
    for name, result in played.items():
        if result is None:
            continue
        if name not in references:
            raise CompareError(f"case {name}: no reference result")
        for edge in EDGES:
            ours = _get(references[name], ["edges", edge, "sinks"], name)
            for sink, figures in _get(result, ["edges", edge, "sinks"], name).items():
                for figure in FIGURES:
                    where = f"{name} {sink} {edge} {figure}"
                    value = _number(_get(figures, [figure], where), where)
                    measured = _number(_get(ours, [sink, figure], where), where)
                    if not measured > 0:
                        raise CompareError(f"{where}: reference {figure} {measured!r}")
                    items.append(((value - measured) / measured, where))
    return items


# GATES

def a1_gate(models, played, cases) -> Gate:
    value, where = _worst(a1_items(models, played, cases, "held_out"), "held-out sink the loop timed")
    return Gate("a1_held_out_worst_ratio", value, where, A1_LIMIT)


def a9_gates(played) -> list[Gate]:
    found = []
    for source in SOURCES:
        value, where = _worst([item[:2] for item in path_items(played, source)], "single path")
        found.append(Gate(f"a9_{source}_worst_error", value, where, A9_LIMIT))
    return found


def count_gates(run: dict, cases, plan: playback.Planned) -> list[Gate]:
    where = "playback run summary"
    counted = gates.run_counts(run, where)
    listed = run.get("cases")
    if not isinstance(listed, list) or listed != list(cases):
        raise CompareError(f"{where} holds cases {listed}, the build plans {list(cases)}")
    if run.get("model_loads") != counted.processes:
        raise CompareError(f"{where}: model_loads = {run.get('model_loads')!r} for {counted.processes} runs")
    instances = 0
    for entry in run["runs"]:
        value = entry.get("sink_instances")
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise CompareError(f"{where} {entry.get('deck', '?')}: sink_instances {value!r}")
        instances += value
    if run.get("sink_instances") != instances:
        raise CompareError(f"{where} gives sink_instances = {run.get('sink_instances')!r} but its runs add up to "
                           f"{instances}")
    return [*gates.count_gates("playback", counted, plan.counts),
            Gate("playback_sink_instances_over_plan", instances - plan.sink_instances,
                 f"{instances} sink instances for {plan.sink_instances} planned", 0)]


def study_lines(models, played, references, cases) -> list[str]:
    value, where = _worst(a1_items(models, played, cases, "tuning"), "tuning sink the loop timed")
    lines = [f"a1_tuning_worst_ratio = {value:.4g}  (reported beside, the loop's form was chosen on these trees, "
             f"at {where})"]
    items = agreement_items(played, references)
    apart = [item for item in items if abs(item[0]) > AGREEMENT]
    value, where = _worst([(abs(value), where) for value, where in items], "playback figure")
    lines.append(f"playback_against_reference_worst = {value:.4g}  (study, {len(apart)} of {len(items)} figures "
                 f"past {AGREEMENT:.0%}, at {where})")
    return lines


# REPORT

def _ps(value: float) -> str:
    return f"{value / PICO:.1f}"


def family_rows(models, played, cases: dict[str, Case]) -> list[str]:
    rows = []
    for family in sorted({case.family for case in cases.values()}):
        for split in ("tuning", "held_out"):
            chosen = {name: case for name, case in cases.items() if case.family == family and case.split == split}
            if not chosen:
                continue
            items = a1_items(models, {name: played[name] for name in chosen}, chosen, None)
            value, where = _worst(items, "sink the loop timed")
            rows.append(f"| {family} | {split.replace('_', '-')} | {len(chosen)} | {len(items) // 4} | "
                        f"{value:.3f} | {where} |")
    return rows


def cell_rows(played) -> list[str]:
    rows = []
    found = {source: path_items(played, source) for source in SOURCES}
    for cell in sorted({item[2] for item in found["opensta"]}):
        worst = {source: gates.worst([item[:2] for item in found[source] if item[2] == cell]) for source in SOURCES}
        count = sum(item[2] == cell for item in found["opensta"])
        rows.append(f"| {cell.split('__', 1)[-1]} | {count} | {worst['opensta'][0]:.2%} | "
                    f"{worst['readback'][0]:.2%} | {worst['opensta'][1].rsplit(' ', 1)[0]} |")
    return rows


def report(models, played, references, cases, run: dict, corner: str, command: str) -> str:
    a1 = a1_gate(models, played, cases)
    a9 = a9_gates(played)
    agreement = agreement_items(played, references)
    apart = sorted((item for item in agreement if abs(item[0]) > AGREEMENT), key=lambda item: -abs(item[0]))
    where = "playback run summary"
    summary = {key: _get(run, [key], where) for key in ("command", "started", "wall_seconds", "workers",
                                                         "opensta_processes", "processes", "tran_runs",
                                                         "simulated_ns", "sink_instances", "process_seconds")}
    for key in ("wall_seconds", "simulated_ns", "process_seconds"):
        summary[key] = _number(summary[key], f"{where} {key}")
    lines = [
        f"# Playback at {corner}", "",
        f"Generated by `{command}` from `{summary['command']}`, started {summary['started']}. That run took "
        f"{summary['wall_seconds']} s of wall time on {summary['workers']} workers, with "
        f"{summary['opensta_processes']} OpenSTA processes (paths.tcl and the SDF read back of each case) and "
        f"{summary['processes']} ngspice processes, one deck per net. The decks ran {summary['tran_runs']} trans "
        f"over {summary['simulated_ns']:.3f} ns of simulated time with {summary['sink_instances']} sink "
        f"instances, {summary['process_seconds'] / 60:.2f} single-core minutes of ngspice.", "",
        "OpenSTA writes one path deck per net with `write_path_spice`, through the sink that our loop "
        "puts farthest. The playback copies the written circuit twice, keeping OpenSTA's stages, wire and tie "
        "sources, and gives each copy our own driver waveform at the case's input slew and one clock edge, at "
        "a 1 ps step. Every sink sits in the state whose capacitance our Liberty carries, except the chosen "
        "sinks (the farthest, the nearest and one of each cell), each released in the copy of the edge that "
        "launches it into an arc state that makes its output rise. Both copies give A1 at every sink pin, and "
        "the released outputs give A9 from the clock port.", "",
        "## A1, per-sink delay and slew", "",
        a1.line(), "",
        "Worst ratio of error to max(5%, 2 ps) of `polar dcalc` against the playback at each sink pin, both "
        "edges, delay and slew.", "",
        "| Family | Set | Cases | Sinks | Worst ratio | At |", "|---|---|---|---|---|---|",
        *family_rows(models, played, cases), "",
        "## A9, whole timed paths", "",
        *(gate.line() for gate in a9), "",
        "Arrival at the released output from OpenSTA (our Liberty, the SPEF, dmp_ceff_elmore) and from our "
        "SDF read back, against the playback, less the clock's fall where the fall launched the path.", "",
        "| Cell | Paths | Worst OpenSTA error | Worst read back error | OpenSTA's worst at |",
        "|---|---|---|---|---|",
        *cell_rows(played), "",
        "## Against our reference deck", "",
        f"{len(apart)} of {len(agreement)} figures differ from our own reference deck by more than "
        f"{AGREEMENT:.0%}.", "",
    ]
    if apart:
        lines += ["| Figure | Difference |", "|---|---|", *(f"| {where} | {value:+.2%} |" for value, where in apart), ""]
    lines += ["## Per sink", "",
              "Delay from the driver input to the sink pin and slew there, in ps, from `polar dcalc` (ours), "
              "OpenSTA's dmp_ceff_elmore and the playback, with the sink's state in the playback.", "",
              "| Case | Sink | Edge | State | Ours | OpenSTA | Playback | Ours slew | OpenSTA slew | Playback slew |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for name, result in played.items():
        if result is None:
            lines.append(f"| {name} | refused by the loop | | | | | | | | |")
            continue
        for edge in EDGES:
            ours = {sink.name: sink for sink in models[name][edge].sinks}
            for sink, figures in result["edges"][edge]["sinks"].items():
                lines.append(f"| {name} | {sink} | {edge} | {figures['state']} | {_ps(ours[sink].delay)} | "
                             f"{_ps(figures['opensta']['delay'])} | {_ps(figures['delay'])} | "
                             f"{_ps(ours[sink].slew)} | {_ps(figures['opensta']['slew'])} | {_ps(figures['slew'])} |")
    lines += ["", "## Single paths", "",
              "Arrival at the released output from the clock port, in ps, and the playback's output slew.", "",
              "| Case | Sink | Output | State | Playback | OpenSTA | Read back | Playback slew |",
              "|---|---|---|---|---|---|---|---|"]
    for name, result in played.items():
        for sink, figures in ({} if result is None else result["paths"]).items():
            lines.append(f"| {name} | {sink} | {figures['output']} {figures['edge']} | {figures['state']} | "
                         f"{_ps(figures['delay'])} | {_ps(figures['opensta'])} | {_ps(figures['readback'])} | "
                         f"{_ps(figures['slew'])} |")
    return "\n".join(lines) + "\n"
