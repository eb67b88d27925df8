import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from ..run import files
from ..net import nets, verilog
from . import sdf

PICO = 1e-12
FEMTO = 1e-15
EDGES = ("rise", "fall")
SIGNS = {"^": "rise", "v": "fall"}

CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi")
SCRIPTS = Path(__file__).resolve().parents[3] / "sta"
DCALC_SCRIPT = "dcalc.tcl"
READBACK_SCRIPT = "readback.tcl"

# The clock of both scripts, so that a fall arrival carries this offset
CLOCK_FALL = 1000 * PICO

# A hang guard only. A case takes well under a second.
PROCESS_SECONDS = 300

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class OpenStaError(Exception):
    pass


# RUNS

@dataclass(frozen=True)
class Run:
    """One OpenSTA process: its script, its inputs and the folder that keeps its output."""

    name: str
    script: str
    environment: dict[str, str]
    folder: Path


def sta_path() -> str:
    path = shutil.which("sta")
    if path is None:
        raise OpenStaError("sta (OpenSTA) is not on PATH")
    return path


def run(item: Run) -> str:
    """Run one OpenSTA process and give its standard output, refusing a failed or noisy run."""
    item.folder.mkdir(parents=True, exist_ok=True)
    script = SCRIPTS / item.script
    (item.folder / "inputs.txt").write_text("".join(f"{key}={value}\n" for key, value in item.environment.items()))
    try:
        result = subprocess.run([sta_path(), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                text=True, timeout=PROCESS_SECONDS, cwd=item.folder,
                                env={**os.environ, **item.environment})
    except subprocess.TimeoutExpired:
        raise OpenStaError(f"{item.name}: OpenSTA ran past {PROCESS_SECONDS} s") from None
    (item.folder / "stdout.txt").write_text(result.stdout)
    (item.folder / "stderr.txt").write_text(result.stderr)
    if result.returncode != 0:
        raise OpenStaError(f"{item.name}: OpenSTA exited with {result.returncode}: "
                           f"{(result.stderr or result.stdout).strip()[-300:]}")
    if result.stderr.strip():
        raise OpenStaError(f"{item.name}: OpenSTA wrote to standard error: {result.stderr.strip()[:300]}")
    return result.stdout


# SECTIONS

def sections(text: str, source: str) -> dict[str, list[str]]:
    """The output split at each '== name' line. A warning or error anywhere, text before the
    first section, a section twice or no closing '== end' is refused."""
    found, current = {}, None
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if re.match(r"\s*(Warning|Error)\b", line):
            raise OpenStaError(f"{source}: line {number}: {line.strip()}")
        if line.startswith("== "):
            current = line[3:].strip()
            if current in found:
                raise OpenStaError(f"{source}: line {number}: section {current} appears twice")
            found[current] = []
        elif current is None:
            if line.strip():
                raise OpenStaError(f"{source}: line {number}: text before the first section: {line.strip()}")
        else:
            found[current].append(line)
    if "end" not in found or found["end"] or list(found)[-1] != "end":
        raise OpenStaError(f"{source}: no closing '== end'")
    return found


def section(found: dict[str, list[str]], name: str, source: str) -> list[str]:
    if name not in found:
        raise OpenStaError(f"{source}: no section {name}")
    return found[name]


def number(text: str, where: str) -> float:
    if not re.fullmatch(NUMBER, text):
        raise OpenStaError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise OpenStaError(f"{where}: {text!r} is not finite")
    return value


# ANNOTATION

def unannotated_drivers(lines: list[str], source: str) -> list[str]:
    """The drivers that report_parasitic_annotation lists, refusing a partially annotated one."""
    where = f"{source}: annotation"
    text = [line.strip() for line in lines if line.strip()]
    if not text:
        raise OpenStaError(f"{where}: empty")
    head = re.fullmatch(r"Found (\d+) unannotated drivers\.", text[0])
    if head is None:
        raise OpenStaError(f"{where}: {text[0]!r} is not a count of unannotated drivers")
    count = int(head.group(1))
    names = text[1:1 + count]
    rest = text[1 + count:]
    if len(names) != count or any(" " in name or name.startswith("Found") for name in names):
        raise OpenStaError(f"{where}: {count} unannotated drivers announced, {names} listed")
    if rest != ["Found 0 partially unannotated drivers."]:
        raise OpenStaError(f"{where}: {' '.join(rest) or 'no count of partially unannotated drivers'}")
    return names


# REPORT_DCALC

def dcalc_arc(lines: list[str], time_scale: float, capacitance_scale: float,
              where: str) -> dict[tuple[str, str], dict[str, float]]:
    """Delay and slew of each transition of one report_dcalc arc, with Ceff where the calculator
    prints it, keyed by input and output edge. Values print in the library's units."""
    transitions, current = {}, None
    for line in lines:
        text = line.strip()
        found = re.fullmatch(r"(\S+) ([\^v]) -> (\S+) ([\^v])", text)
        if found:
            current = (SIGNS[found.group(2)], SIGNS[found.group(4)])
            if current in transitions:
                raise OpenStaError(f"{where}: transition {text} appears twice")
            transitions[current] = {}
            continue
        for label, key, scale in (("Delay", "delay", time_scale), ("Slew", "slew", time_scale),
                                  ("Driver waveform slew", "waveform_slew", PICO)):
            found = re.fullmatch(rf"{label} = (\S+)", text)
            if found:
                if current is None:
                    raise OpenStaError(f"{where}: {text} before any transition")
                transitions[current][key] = number(found.group(1), f"{where} {label}") * scale
        found = re.fullmatch(r"Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)", text)
        if found:
            if current is None:
                raise OpenStaError(f"{where}: {text} before any transition")
            transitions[current]["ceff"] = number(found.group(4), f"{where} Ceff") * capacitance_scale
    if not transitions:
        raise OpenStaError(f"{where}: no transition")
    for key, figures in transitions.items():
        for name in ("delay", "slew"):
            if name not in figures:
                raise OpenStaError(f"{where}: transition {' to '.join(key)} has no {name}")
    return transitions


# GRAPH

def graph(lines: list[str], source: str) -> tuple[dict, dict]:
    """Edge delays and pin slews, in seconds, by (from, to) or pin and edge. Every line must parse."""
    edges, pins = {}, {}
    for line in lines:
        where = f"{source}: graph line {line.strip()!r}"
        fields = line.split()
        if len(fields) == 5 and fields[0] == "edge" and fields[3] in ("delay_max_rise", "delay_max_fall"):
            key, edge, store = (fields[1], fields[2]), fields[3].rsplit("_", 1)[1], edges
        elif len(fields) == 4 and fields[0] == "pin" and fields[2] in ("slew_max_rise", "slew_max_fall"):
            key, edge, store = fields[1], fields[2].rsplit("_", 1)[1], pins
        else:
            raise OpenStaError(f"{where}: not an edge delay or a pin slew")
        if edge in store.get(key, {}):
            raise OpenStaError(f"{where}: given twice")
        store.setdefault(key, {})[edge] = number(fields[-1], where) * PICO
    for store in (edges, pins):
        for key, values in store.items():
            if sorted(values) != sorted(EDGES):
                raise OpenStaError(f"{source}: graph gives {key} only for {sorted(values)}")
    return edges, pins


# EXPECTED ARCS

@dataclass(frozen=True)
class NetArcs:
    """The arcs of one net that the output must hold: the driver's, one wire per load, and
    each load's clock arcs, with the clock edge that each output edge follows."""

    driver: tuple[str, str]
    wires: tuple[tuple[str, str], ...]
    clock_arcs: dict[tuple[str, str], dict[str, str]]

    @property
    def pins(self) -> list[str]:
        return [self.driver[1], *(load for _, load in self.wires), *(pin for _, pin in self.clock_arcs)]


def net_arcs(tree, header) -> NetArcs:
    driver = tree.driver
    source = f"{driver.instance}/{driver.pin}"
    start = f"{driver.instance}/{sdf.driver_input(header, driver.cell, driver.pin)}"
    wires, arcs = [], {}
    for load in tree.loads:
        pin = f"{load.instance}/{load.pin}"
        wires.append((source, pin))
        for output, timing_type, sense in sdf.clock_arcs(header, load.cell, load.pin):
            arcs[(pin, f"{load.instance}/{output}")] = {
                edge: sdf.input_edge(timing_type, sense, edge, f"{load.cell} {load.pin} to {output}") for edge in EDGES}
    return NetArcs((start, source), tuple(wires), arcs)


# DCALC OUTPUT

def read_dcalc(text: str, arcs: NetArcs, calculator: str, driver: str, time_scale: float,
               capacitance_scale: float, source: str) -> dict:
    """One case under one calculator: every arc's delay and slew from the timing graph, and
    report_dcalc's figures of each cell arc."""
    found = sections(text, source)
    if f"calculator {calculator}" not in found:
        raise OpenStaError(f"{source}: not a run of {calculator}")
    unannotated = unannotated_drivers(section(found, "annotation", source), source)
    if driver in unannotated:
        raise OpenStaError(f"{source}: the net's driver {driver} is not annotated")
    edges, pins = graph(section(found, "graph", source), source)

    cell_arcs = [arcs.driver, *arcs.clock_arcs]
    printed = {}
    for start, end in cell_arcs:
        where = f"{source}: report_dcalc {start} to {end}"
        transitions = dcalc_arc(section(found, f"dcalc {start} {end}", source), time_scale, capacitance_scale,
                                where)
        follows = arcs.clock_arcs.get((start, end), {edge: edge for edge in EDGES})
        printed[f"{start} {end}"] = {}
        for edge in EDGES:
            key = (follows[edge], edge)
            if key not in transitions:
                raise OpenStaError(f"{where}: no transition from a {key[0]} to a {key[1]}")
            printed[f"{start} {end}"][edge] = transitions[key]

    extra = sorted(name[6:] for name in found if name.startswith("dcalc ")
                   and tuple(name[6:].split()) not in cell_arcs)
    if extra:
        raise OpenStaError(f"{source}: report_dcalc of {extra[0]}, which the net does not have")

    result = {"calculator": calculator, "arcs": {}, "report_dcalc": printed}
    for start, end in [*cell_arcs, *arcs.wires]:
        if (start, end) not in edges:
            raise OpenStaError(f"{source}: no delay of the arc {start} to {end}")
        if end not in pins:
            raise OpenStaError(f"{source}: no slew at {end}")
        result["arcs"][f"{start} {end}"] = {edge: {"delay": edges[(start, end)][edge], "slew": pins[end][edge]}
                                            for edge in EDGES}
    return result


# READ BACK

def unannotated_arcs(lines: list[str], source: str) -> list[tuple[str, str, str]]:
    """The kind, from-pin and to-pin of each arc that report_annotated_delay lists unannotated."""
    where = f"{source}: annotated"
    text = [line.strip() for line in lines if line.strip()]
    if "Unannotated Arcs" not in text:
        raise OpenStaError(f"{where}: no list of unannotated arcs")
    listed = []
    for line in text[text.index("Unannotated Arcs") + 1:]:
        found = re.fullmatch(r"(delay|internal net|primary input net|primary output net)\s+(\S+) -> (\S+)", line)
        if found is None:
            raise OpenStaError(f"{where}: line {line!r} is not an arc")
        # 3.1.0 prints a name here with Verilog's escapes, so they are taken off to match the net's pins
        kind, start, end = found.groups()
        listed.append((kind, start.replace("\\", ""), end.replace("\\", "")))
    return listed


def arrivals(lines: list[str], source: str) -> dict[str, dict[str, float]]:
    found = {}
    for line in lines:
        where = f"{source}: arrival line {line.strip()!r}"
        fields = line.split()
        if len(fields) != 4 or fields[0] != "pin" or fields[2] not in ("arrival_max_rise", "arrival_max_fall"):
            raise OpenStaError(f"{where}: not a pin arrival")
        edge = fields[2].rsplit("_", 1)[1]
        if edge in found.get(fields[1], {}):
            raise OpenStaError(f"{where}: given twice")
        found.setdefault(fields[1], {})[edge] = number(fields[3], where) * PICO
    return found


def read_back(text: str, arcs: NetArcs, source: str) -> dict[str, dict[str, float]]:
    """Arrivals at the driver output, every load pin and every sink output as OpenSTA gives them,
    a fall launched by the clock's fall included, after checking that every arc of the net was
    annotated from the file."""
    found = sections(text, source)
    for kind, start, end in unannotated_arcs(section(found, "annotated", source), source):
        if kind == "internal net" or (kind == "delay" and (start, end) in {arcs.driver, *arcs.clock_arcs}):
            raise OpenStaError(f"{source}: the arc {start} to {end} took no delay from the file")
    times = arrivals(section(found, "arrivals", source), source)
    result = {}
    for pin in arcs.pins:
        if pin not in times or sorted(times[pin]) != sorted(EDGES):
            raise OpenStaError(f"{source}: no arrival of both edges at {pin}")
        result[pin] = times[pin]
    return result


# CASES

def timed_cases(cases: dict, models: dict) -> dict:
    """The cases that the loop did not refuse, whose OpenSTA results polar sta stores."""
    return {name: case for name, case in cases.items() if not isinstance(models.get(name), str)}


def tree_cases(cases: dict) -> dict:
    """The generated cases, each a file of one net with its own Verilog. The routed fixture's nets
    are left out, since its design holds cells that our library lacks."""
    return {name: case for name, case in cases.items() if case.net is None}


def results_folder(corner: str, root: Path = Path("build")) -> Path:
    return root / "results" / corner / "sta"


def sdf_path(corner: str, case: str, root: Path = Path("build")) -> Path:
    return root / "sdf" / corner / f"{case}.sdf"


def clock_port(module, tree) -> str:
    """The input port that drives the net's driver, which both scripts clock."""
    instance = next((item for item in module.instances if item.name == tree.driver.instance), None)
    if instance is None:
        raise OpenStaError(f"module {module.name}: no driver instance {tree.driver.instance}")
    inputs = [net for pin, net in instance.connections.items() if pin != tree.driver.pin]
    if len(inputs) != 1 or inputs[0] not in module.inputs:
        raise OpenStaError(f"module {module.name}: {tree.driver.instance} is not driven by one input port")
    return inputs[0]


@dataclass(frozen=True)
class CasePlan:
    name: str
    arcs: NetArcs
    driver: str
    runs: tuple[Run, ...]


def case_plan(name: str, case, tree, module, header, liberty_path: Path, input_slew: float, sdf_file: Path,
              folder: Path) -> CasePlan:
    """The three calculators' processes and the read back of one case."""
    environment = {"POLAR_LIBERTY": str(Path(liberty_path).resolve()), "POLAR_VERILOG": str(case.verilog.resolve()),
                   "POLAR_DESIGN": module.name, "POLAR_NET": tree.net, "POLAR_CLOCK": clock_port(module, tree),
                   "POLAR_SLEW_PS": f"{input_slew / PICO:.6f}"}
    runs = [Run(f"case {name} {calculator}", DCALC_SCRIPT,
                {**environment, "POLAR_SPEF": str(case.spef.resolve()), "POLAR_CALCULATOR": calculator},
                folder / f"{name}_{calculator}") for calculator in CALCULATORS]
    runs.append(Run(f"case {name} read back", READBACK_SCRIPT, {**environment, "POLAR_SDF": str(sdf_file.resolve())},
                    folder / f"{name}_readback"))
    return CasePlan(name, net_arcs(tree, header), f"{tree.driver.instance}/{tree.driver.pin}", tuple(runs))


def case_result(plan: CasePlan, outputs: list[str], header, input_slew: float) -> dict:
    """The parsed figures of each calculator, or the reason its output was refused, and the
    read back. A refused read back is an error, since it judges our own file."""
    calculators = {}
    for calculator, text, item in zip(CALCULATORS, outputs, plan.runs):
        try:
            calculators[calculator] = read_dcalc(text, plan.arcs, calculator, plan.driver, header.time_scale,
                                                 header.capacitance_scale, item.name)
        except OpenStaError as error:
            calculators[calculator] = {"calculator": calculator, "refused": str(error)}
    return {"case": plan.name, "input_slew": input_slew, "calculators": calculators,
            "readback": read_back(outputs[-1], plan.arcs, plan.runs[-1].name)}


def run_cases(corner: str, cases: dict, liberty_path: Path, header, models: dict, workers: int,
              root: Path = Path("build"), command: str = "") -> dict:
    """Every case under each calculator and its SDF read back, one OpenSTA process each."""
    started = time.monotonic()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    folder = results_folder(corner, root)
    (folder / "run.json").unlink(missing_ok=True)
    plans, slews, refused = {}, {}, {}
    for name, case in cases.items():
        result = models.get(name)
        (folder / f"{name}.json").unlink(missing_ok=True)

        # A case that the loop refused has no figures of ours, and polar check fails on it
        if isinstance(result, str):
            refused[name] = result
            continue
        if not isinstance(result, dict):
            raise OpenStaError(f"case {name}: no loop result")
        tree = nets.case_tree(case)
        module = verilog.top(verilog.read_file(case.verilog))
        figures = sdf.arc_figures(tree, result, header, sdf.case_loads(tree, header, module))
        written = sdf.write(sdf.net_timing(tree, result, figures, header), sdf_path(corner, name, root),
                            program="polar sta")
        slews[name] = result["rise"].input_slew
        plans[name] = case_plan(name, case, tree, module, header, liberty_path, slews[name], written,
                                root / "runs" / f"{corner}_sta")

    every = [item for plan in plans.values() for item in plan.runs]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        outputs = list(pool.map(run, every))
    position = 0
    for name, plan in plans.items():
        chosen = outputs[position:position + len(plan.runs)]
        position += len(plan.runs)
        files.write_json(folder / f"{name}.json", case_result(plan, chosen, header, slews[name]))

    summary = {"command": command, "started": stamp, "corner": corner, "cases": list(cases), "refused": refused,
               "calculators": list(CALCULATORS), "workers": workers, "processes": len(every),
               "wall_seconds": round(time.monotonic() - started, 1)}
    files.write_json(folder / "run.json", summary)
    return summary


def read_results(corner: str, cases, root: Path = Path("build")) -> dict[str, dict]:
    return {name: files.read_case(results_folder(corner, root) / f"{name}.json", name, OpenStaError, "OpenSTA",
                                  "polar sta")
            for name in cases}


def read_run(corner: str, root: Path = Path("build")) -> dict:
    data = files.read_json(results_folder(corner, root) / "run.json", OpenStaError,
                           "no OpenSTA run summary; run polar sta")
    if not isinstance(data, dict):
        raise OpenStaError(f"{results_folder(corner, root) / 'run.json'}: not an OpenSTA run summary")
    return data
