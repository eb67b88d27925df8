import dataclasses
import functools
import multiprocessing
import time
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from ..run import kit, ngspice
from ..run.corners import Corner
from ..run.files import header_lines, read_json, write_json
from ..library.liberty import LibraryHeader
from ..receiver import cbcm, characterise
from ..tables import outputcurrent
from . import ceff, reference, spef, verilog, wire
from .cases import Case, case_name, read_designs, read_split

EDGES = ("rise", "fall")

# Families with a rule of their own
LAST_INTERVAL = "last_interval"
GRID_LOAD = "grid_load"
SHIELDED = "shielded"


class NetsError(Exception):
    pass


# INPUT SLEW

def last_interval_slew(tables: ceff.DriverTables) -> float:
    """Midpoint of the last input-transition interval of the driver's final grid."""
    axis = tables.index_1
    if len(axis) < 2:
        raise NetsError(f"{tables.cell}: input-transition axis {axis} has no interval")
    return (axis[-2] + axis[-1]) / 2


def case_slew(case: Case, tables: ceff.DriverTables, corner: Corner) -> float:
    if case.family == LAST_INTERVAL:
        return last_interval_slew(tables)
    return corner.reference_slew


# FILES

def results_folder(corner: str, root: Path = Path("build")) -> Path:
    return root / "results" / corner / "nets"


def result_path(corner: str, case: str, root: Path = Path("build")) -> Path:
    return results_folder(corner, root) / f"{case}.json"


def run_path(corner: str, root: Path = Path("build")) -> Path:
    return results_folder(corner, root) / "run.json"


def _read_json(path: Path, what: str) -> dict:
    return read_json(path, NetsError, f"no {what}")


def read_references(corner: str, cases: dict[str, Case], root: Path = Path("build")) -> dict[str, dict]:
    return {name: _read_json(result_path(corner, name, root), f"reference result for case {name}")
            for name in cases}


def read_run(corner: str, root: Path = Path("build")) -> dict:
    return _read_json(run_path(corner, root), "reference run summary")


# REFERENCE RUN

def run_references(corner: Corner, cases: dict[str, Case], written: LibraryHeader, workers: int,
                   root: Path = Path("build"), command: str = "") -> dict:
    """One transistor-level deck per case, both edges, every sink in the state our Liberty carries."""
    started = time.monotonic()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    tables = ceff.driver_tables(written)
    receivers = characterise.read_results(corner.name, characterise.WRITTEN_VIEW, cbcm.built_cells(), root)
    header_text = header_lines(corner, written)

    folder = results_folder(corner.name, root)
    run_path(corner.name, root).unlink(missing_ok=True)
    prepared = {}
    for name, case in cases.items():
        result_path(corner.name, name, root).unlink(missing_ok=True)
        tree = case_tree(case)
        slew = case_slew(case, tables, corner)
        states = reference.sink_states(tree, receivers)
        deck, placed = reference.case_deck(f"{corner.name}_{name}", tree, written, header_text, tables, slew, states,
                                           root)
        prepared[name] = (tree, slew, deck, placed)

    results = ngspice.run_all([item[2] for item in prepared.values()], workers,
                              root=root / "runs" / f"{corner.name}_nets")
    for (name, (tree, slew, _, placed)), result in zip(prepared.items(), results):
        write_json(result_path(corner.name, name, root),
                   reference.case_result(name, tree, placed, result, written, slew))

    entries = [ngspice.entry(result, case=name) for name, result in zip(prepared, results)]
    summary = {
        "command": command, "started": stamp, "corner": corner.name, "cases": list(cases), "workers": workers,
        "wall_seconds": round(time.monotonic() - started, 1),
        **ngspice.totals(entries), "model_loads": len(results), "runs": entries,
    }
    folder.mkdir(parents=True, exist_ok=True)
    write_json(run_path(corner.name, root), summary)
    return summary


# MODEL

def _case_result(name: str, case: Case, written: LibraryHeader, corner: Corner, tables: ceff.DriverTables,
                 current: outputcurrent.OutputCurrent, strict: bool) -> dict | str:
    try:
        return ceff.net_delays(case_tree(case), written, current, case_slew(case, tables, corner), tables)
    except ceff.CeffError as error:
        if strict:
            raise NetsError(f"case {name}: {error}") from None
        return f"case {name}: {error}"


def model_results(cases: dict[str, Case], written: LibraryHeader, corner: Corner, strict: bool = True,
                  current: outputcurrent.OutputCurrent | None = None) -> dict[str, dict | str]:
    """Both edges of each case; without strict, a case the loop refuses gives its error as text."""
    tables = ceff.driver_tables(written)
    current = current or outputcurrent.read(corner.name)
    if current.corner != corner.name:
        raise NetsError(f"the output current was measured at {current.corner}, the cases run at {corner.name}")
    return {name: _case_result(name, case, written, corner, tables, current, strict) for name, case in cases.items()}


# STORED LOOP

def loop_folder(corner: str, root: Path = Path("build")) -> Path:
    return root / "results" / corner / "loop"


def loop_path(corner: str, root: Path = Path("build")) -> Path:
    return loop_folder(corner, root) / "run.json"


def edge_data(result: ceff.EdgeResult) -> dict:
    return dataclasses.asdict(result)


def _numbers(item, where: str) -> None:
    for field in dataclasses.fields(item):
        value = getattr(item, field.name)
        if field.type in (float, "float") and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise NetsError(f"{where}: {field.name} is {value!r}, not a number")


def edge_result(data: dict, where: str) -> ceff.EdgeResult:
    if not isinstance(data, dict):
        raise NetsError(f"{where}: not a stored loop result: {data!r}")
    try:
        fields = dict(data)
        fields["pi"] = wire.PiModel(**fields["pi"])
        fields["load"] = ceff.Load(**fields["load"])
        fields["sinks"] = tuple(ceff.SinkResult(**sink) for sink in fields["sinks"])
        fields["flags"] = tuple(fields["flags"])
        result = ceff.EdgeResult(**fields)
    except (KeyError, TypeError, ValueError) as error:
        raise NetsError(f"{where}: not a stored loop result: {error}") from None
    for item in (result, result.pi, result.load, *result.sinks):
        _numbers(item, where)
    return result


def _run_case(arguments):
    name, case, written, corner, current = arguments
    started = time.process_time()
    result = _case_result(name, case, written, corner, ceff.driver_tables(written), current, False)
    return result, time.process_time() - started


def run_loop(corner: Corner, cases: dict[str, Case], written: LibraryHeader, workers: int,
             root: Path = Path("build"), command: str = "") -> dict:
    """Every case through the loop once, stored for the check, the report and the tests."""
    started = time.monotonic()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    current = outputcurrent.read(corner.name, root)
    folder = loop_folder(corner.name, root)
    loop_path(corner.name, root).unlink(missing_ok=True)
    jobs = [(name, case, written, corner, current) for name, case in cases.items()]
    with ProcessPoolExecutor(max_workers=max(1, workers), mp_context=multiprocessing.get_context("fork")) as pool:
        outcomes = list(pool.map(_run_case, jobs))
    seconds = {}
    for name, (result, spent) in zip(cases, outcomes):
        data = {"case": name, "refused": result} if isinstance(result, str) else \
            {"case": name, "edges": {edge: edge_data(item) for edge, item in result.items()}}
        write_json(folder / f"{name}.json", data)
        seconds[name] = round(spent, 2)
    summary = {"command": command, "started": stamp, "corner": corner.name, "cases": list(cases), "workers": workers,
               "wall_seconds": round(time.monotonic() - started, 1),
               "process_seconds": round(sum(seconds.values()), 1), "case_seconds": seconds}
    write_json(loop_path(corner.name, root), summary)
    return summary


def read_loop_run(corner: str, root: Path = Path("build")) -> dict:
    return _read_json(loop_path(corner, root), "loop run summary")


def read_models(corner: str, cases: dict[str, Case], root: Path = Path("build")) -> dict[str, dict | str]:
    """The stored loop results of the cases, a refused case as its error."""
    results = {}
    for name in cases:
        path = loop_folder(corner, root) / f"{name}.json"
        data = _read_json(path, f"loop result for case {name}")
        if data.get("case") != name:
            raise NetsError(f"{path}: holds case {data.get('case')!r}, not {name}")
        if "refused" in data:
            results[name] = str(data["refused"])
            continue
        edges = data.get("edges")
        if not isinstance(edges, dict) or sorted(edges) != sorted(EDGES):
            raise NetsError(f"{path}: edges {sorted(edges) if isinstance(edges, dict) else edges!r}, not rise and fall")
        results[name] = {edge: edge_result(edges[edge], f"{path} {edge}") for edge in EDGES}
    return results


# NETLIST

def join_netlist(tree: spef.RcTree, module: verilog.Module) -> spef.RcTree:
    """The tree with each pin's cell from the Verilog, after checking that both name the same pins."""
    if tree.driver.port:
        raise NetsError(f"net {tree.net}: driven by port {tree.driver.name}, not by {kit.DRIVER}")
    instances = {instance.name: instance for instance in module.instances}
    on_net = set(module.pins_on(tree.net))
    if not on_net:
        raise NetsError(f"module {module.name}: no pin on net {tree.net}")

    joined = []
    for connection in (tree.driver, *tree.loads):
        if connection.port:
            raise NetsError(f"net {tree.net}: port {connection.name} is on the net, and the loop has no load "
                            "for a port")
        instance = instances.get(connection.instance)
        if instance is None:
            raise NetsError(f"net {tree.net}: SPEF pin {connection.name} names instance {connection.instance}, "
                            f"which module {module.name} lacks")
        if connection.cell and connection.cell != instance.cell:
            raise NetsError(f"net {tree.net}: SPEF gives {connection.instance} cell {connection.cell}, "
                            f"the Verilog {instance.cell}")
        if (connection.instance, connection.pin) not in on_net:
            raise NetsError(f"net {tree.net}: SPEF pin {connection.name} is not on that net in module {module.name}")
        joined.append(dataclasses.replace(connection, cell=instance.cell))

    named = {(item.instance, item.pin) for item in joined}
    extra = sorted(on_net - named)
    if extra:
        raise NetsError(f"net {tree.net}: the Verilog connects {extra[0][0]}:{extra[0][1]} to the net, "
                        "the SPEF does not")
    driver, loads = joined[0], tuple(joined[1:])
    if driver.cell != kit.DRIVER:
        raise NetsError(f"net {tree.net}: driven by {driver.cell}, not {kit.DRIVER}")
    return dataclasses.replace(tree, driver=driver, loads=loads)


# NET SELECTION

@dataclasses.dataclass(frozen=True)
class Selection:
    """The nets that the loop times, joined to the Verilog, and the others with the reason for each."""

    timed: dict[str, spef.RcTree]
    skipped: dict[str, str]

    def reasons(self) -> dict[str, int]:
        counts = {}
        for reason in self.skipped.values():
            counts[reason] = counts.get(reason, 0) + 1
        return dict(sorted(counts.items(), key=lambda item: (-item[1], item[0])))


def skip_reason(design: spef.Design, net: str, module: verilog.Module, cells) -> str | None:
    """Why the loop can't time a net of the design, or None where it can."""
    instances = {instance.name: instance.cell for instance in module.instances}

    def cell(connection: spef.Connection) -> str:
        if connection.instance not in instances:
            raise NetsError(f"net {net}: SPEF pin {connection.name} names instance {connection.instance}, "
                            f"which module {module.name} lacks")
        if connection.cell and connection.cell != instances[connection.instance]:
            raise NetsError(f"net {net}: SPEF gives {connection.instance} cell {connection.cell}, "
                            f"the Verilog {instances[connection.instance]}")
        return instances[connection.instance]

    drivers = design.drivers(net)
    if not drivers:
        return "no driver"
    if len(drivers) > 1:
        return "more than one driver"
    if drivers[0].port:
        return "driven by a port"
    if cell(drivers[0]) != kit.DRIVER:
        return f"driven by {cell(drivers[0])}"
    for load in design.loads(net):
        if load.port:
            return f"port {load.name} on the net"
        if cell(load) not in cells:
            return f"a pin of {cell(load)}, which the library lacks"
    return None


def select(design: spef.Design, module: verilog.Module, cells, names=None) -> Selection:
    """Every net that clkbuf_8 drives into cells of the library, or the nets named, each of which must be timed."""
    if names is not None:
        absent = [name for name in names if name not in design.nets]
        if absent:
            raise NetsError(f"net {absent[0]} is not in {design.source}")
    timed, skipped = {}, {}
    for net in (design.nets if names is None else dict.fromkeys(names)):
        reason = skip_reason(design, net, module, cells)
        if reason is None:
            timed[net] = join_netlist(design.tree(net), module)
        elif names is not None:
            raise NetsError(f"net {net} can't be timed: {reason}")
        else:
            skipped[net] = reason
    return Selection(timed, skipped)


# LISTED CASES

@functools.lru_cache(maxsize=None)
def _design(path: Path) -> spef.Design:
    return spef.read_design_file(path)


@functools.lru_cache(maxsize=None)
def _module(path: Path) -> verilog.Module:
    return verilog.top(verilog.read_file(path))


def listed_cases(trees: Path, routed: Path, cells=kit.CELLS) -> dict[str, Case]:
    """The generated cases, then every net of each routed design that the loop times."""
    listed = read_split(trees)
    for design in read_designs(routed):
        selection = select(_design(design.spef), _module(design.verilog), cells)
        if not selection.timed:
            raise NetsError(f"routed design {design.name}: no net that {kit.DRIVER} drives")
        for net in selection.timed:
            name = case_name(design.name, net)
            if name in listed:
                raise NetsError(f"routed design {design.name}: net {net} gives case {name}, "
                                f"which another case has taken")
            listed[name] = Case(name, design.spef, design.verilog, design.split, net)
    return listed


def case_tree(case: Case) -> spef.RcTree:
    """The case's tree, a file of one net or a net of a routed design joined to its Verilog."""
    if case.net is None:
        return spef.read_file(case.spef)
    return join_netlist(_design(case.spef).tree(case.net), _module(case.verilog))
