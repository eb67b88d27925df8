import math
import time
from dataclasses import asdict, dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from ..run import kit, netlist, ngspice
from ..run.corners import Corner
from ..run.files import header_lines, read_json, write_json
from ..library import liberty
from ..library.libwrite import TIMING_KINDS, ArcTables
from ..library.table import Table
from ..receiver import cbcm

KINDS = TIMING_KINDS
EDGES = ("rise", "fall")
DELAY = {"rise": "cell_rise", "fall": "cell_fall"}
SLEW = {"rise": "rise_transition", "fall": "fall_transition"}

DRIVER = kit.DRIVER
INPUT = "A"
OUTPUT = "X"
TIMING_SENSE = "positive_unate"
TIMING_TYPE = "combinational"

# Run control. The first pass of each edge only finds the output slew, so that the
# second can take its maximum step from it. A fixed step would be either too coarse
# for a 20 ps edge or far too slow for a 1.5 ns one.
START = 20e-12
SEARCH_WINDOW = 20e-9
SEARCH_STEP = 50e-12
STEPS_PER_SLEW = 50
STEP_FLOOR = 0.05e-12
TAIL_SLEWS = 4
MAX_POINTS = 100_000

# Arc bound and the half that refinement works to
HALF_RELATIVE = 0.025
HALF_ABSOLUTE = 1e-12
ARC_RELATIVE = 0.05
ARC_ABSOLUTE = 2e-12
MAX_ADDED = 3


class NldmError(Exception):
    pass


# GRID

@dataclass(frozen=True)
class Grid:
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]


def kit_grid(header: liberty.LibraryHeader, cell: str = DRIVER, related_pin: str = INPUT,
             pin: str = OUTPUT) -> Grid:
    """index_1 and index_2 of an arc's tables in the kit, in library units."""
    reference = header.cells.get(cell)
    if reference is None:
        raise NldmError(f"{header.path}: no cell {cell}")
    tables = {}
    for entry in reference.timing:
        if entry.pin == pin and entry.related_pin == related_pin and entry.kind in KINDS:
            if entry.kind in tables:
                raise NldmError(f"{header.path}: {cell} {related_pin} to {pin} has two {entry.kind} tables")
            tables[entry.kind] = entry.table
    missing = [kind for kind in KINDS if kind not in tables]
    if missing:
        raise NldmError(f"{header.path}: {cell} {related_pin} to {pin} has no {', '.join(missing)} table")
    axes = {(tuple(table.index_1), tuple(table.index_2 or ())) for table in tables.values()}
    if len(axes) != 1:
        raise NldmError(f"{header.path}: {cell} {related_pin} to {pin} tables do not share one grid")
    index_1, index_2 = axes.pop()
    if len(index_1) < 2 or len(index_2) < 2:
        raise NldmError(f"{header.path}: {cell} {related_pin} to {pin} grid is not two-dimensional")
    return Grid(index_1, index_2)


def doubled(axis) -> list[float]:
    """The axis with the arithmetic midpoint of every interval between its points."""
    values = []
    for low, high in zip(axis, axis[1:]):
        values += [low, (low + high) / 2]
    return values + [axis[-1]]


# MEASUREMENT LEVELS

@dataclass(frozen=True)
class Levels:
    input: float
    output: float
    lower: float
    upper: float
    derate: float


def levels(header: liberty.LibraryHeader, edge: str) -> Levels:
    """Thresholds of an edge as fractions of the supply, and the slew derate."""
    pct = header.thresholds
    return Levels(pct[f"input_threshold_pct_{edge}"] / 100, pct[f"output_threshold_pct_{edge}"] / 100,
                  pct[f"slew_lower_threshold_pct_{edge}"] / 100, pct[f"slew_upper_threshold_pct_{edge}"] / 100,
                  header.slew_derate_from_library)


def input_edge(header: liberty.LibraryHeader, transition: float) -> tuple[np.ndarray, np.ndarray]:
    """Normalised voltages and times in seconds of the library's driver waveform at a transition."""
    try:
        edge = cbcm.waveform_edge(header, transition)
    except cbcm.MethodError as error:
        raise NldmError(f"at input transition {transition:g}: {error}") from None
    return edge.voltages, edge.times


# DECK

def pwl_points(edge: str, voltages: np.ndarray, times: np.ndarray, vdd: float) -> list[tuple[float, float]]:
    shape = voltages if edge == "rise" else 1 - voltages
    return [(0.0, float(shape[0]) * vdd)] + [(START + t, float(v) * vdd) for t, v in zip(times, shape)]


def _pwl_vector(points) -> str:
    return "[ " + " ".join(f"{t:.12e} {v:.6f}" for t, v in points) + " ]"


def search_stop(points) -> float:
    """Stop time of an edge's search pass, the window past the last point of its input edge."""
    return float(points[-1][0]) + SEARCH_WINDOW


def _edge_lines(edge: str, points, vdd: float, header: liberty.LibraryHeader) -> list[str]:
    level = levels(header, edge)
    sense = "rise" if edge == "rise" else "fall"
    first, second = (level.lower, level.upper) if edge == "rise" else (level.upper, level.lower)
    stop = search_stop(points)

    # The fine pass takes its stop and step from the search pass, so the deck clamps the
    # stop to the search stop and quits before a tran of more steps than the step limit.
    return [
        f"* {edge.upper()}",
        f"alter @va[pwl] = {_pwl_vector(points)}",
        f"tran {SEARCH_STEP:.6e} {stop:.12e} 0 {SEARCH_STEP:.6e}",
        f"meas tran first when v(x)={first * vdd:.6f} {sense}=1",
        f"meas tran second when v(x)={second * vdd:.6f} {sense}=1",
        "let span = second - first",
        f"let fine = span / {STEPS_PER_SLEW}",
        f"if fine < {STEP_FLOOR:.6e}",
        f"let fine = {STEP_FLOOR:.6e}",
        "end",
        f"let stop = second + {TAIL_SLEWS} * span",
        f"if stop > {stop:.12e}",
        f"let stop = {stop:.12e}",
        "end",
        f"if stop / fine > {ngspice.STEP_LIMIT}",
        f'echo "error: {edge} fine pass at load $index to $&stop s in steps of $&fine s is past the step limit '
        f'of {ngspice.STEP_LIMIT}"',
        "quit",
        "end",
        "tran $&fine $&stop 0 $&fine",
        f"meas tran input when v(a)={level.input * vdd:.6f} {sense}=1",
        f"meas tran output when v(x)={level.output * vdd:.6f} {sense}=1",
        f"meas tran first when v(x)={first * vdd:.6f} {sense}=1",
        f"meas tran second when v(x)={second * vdd:.6f} {sense}=1",
        "let delay = output - input",
        f"let slew = (second - first) / {level.derate:.9g}",
        f'echo "{DELAY[edge]}_$index = $&delay"',
        f'echo "{SLEW[edge]}_$index = $&slew"',
        "let count = length(time)",
        "if count > $greatest",
        'set greatest = "$&count"',
        "end",
        "destroy all",
        "",
    ]


def instance_line(subcircuit: netlist.Subcircuit, input_node: str = "a", output_node: str = "x",
                  name: str | None = None) -> str:
    nodes = []
    for port in subcircuit.ports:
        if port in ("VGND", "VNB"):
            nodes.append("vgnd")
        elif port in ("VPWR", "VPB"):
            nodes.append("vpwr")
        elif port == INPUT:
            nodes.append(input_node)
        elif port == OUTPUT:
            nodes.append(output_node)
        else:
            raise NldmError(f"{subcircuit.path}: {subcircuit.name} port {port} is neither "
                            f"{INPUT}, {OUTPUT} nor a supply")
    return f"X{name or subcircuit.name} {' '.join(nodes)} {subcircuit.name}"


def row_deck(name: str, header: liberty.LibraryHeader, header_text: str, subcircuit: netlist.Subcircuit,
             transition: float, loads) -> ngspice.Deck:
    """One input transition (library units) against every load (farads), both edges."""
    loads = [float(load) for load in loads]
    if not loads or any(not math.isfinite(load) or load <= 0 for load in loads):
        raise NldmError(f"{name}: loads {loads} are not positive capacitances")
    vdd = header.nom_voltage
    voltages, times = input_edge(header, transition)
    rise = pwl_points("rise", voltages, times, vdd)
    source = "VA a 0 pwl(" + " ".join(f"{t:.12e} {v:.6f}" for t, v in rise) + ")"
    edges, transients = [], []
    for edge in EDGES:
        points = pwl_points(edge, voltages, times, vdd)
        edges += _edge_lines(edge, points, vdd, header)
        stop = search_stop(points)
        transients += [ngspice.Transient(stop, SEARCH_STEP, runs=len(loads)),
                       ngspice.Transient(stop, stop / ngspice.STEP_LIMIT, runs=len(loads))]
    text = ngspice.render(
        "nldm",
        title=f"{subcircuit.name} {INPUT} to {OUTPUT}, input transition {transition:g}",
        header=header_text,
        netlist=str(Path(subcircuit.path).resolve()),
        vdd=f"{vdd:g}",
        source=source,
        instance=instance_line(subcircuit),
        output="x",
        first_load=f"{loads[0]:.9e}",
        loads=" ".join(f"{load:.9e}" for load in loads),
        edges="\n".join(edges),
    )
    return ngspice.Deck(name, text, loops={kind: len(loads) for kind in KINDS}, max_points=MAX_POINTS,
                        transients=tuple(transients))


# REFINEMENT

@dataclass
class Sampled:
    """Figures in seconds on the doubled grid: every grid point, interval midpoint and cell centre."""
    index_1: list[float]
    index_2: list[float]
    values: dict[str, np.ndarray]

    def __post_init__(self):
        shape = (len(self.index_1), len(self.index_2))
        if shape[0] % 2 == 0 or shape[1] % 2 == 0 or min(shape) < 3:
            raise NldmError(f"doubled grid of {shape[0]} by {shape[1]} points is not a grid with its midpoints")
        for kind, values in self.values.items():
            values = np.asarray(values, dtype=float)
            if values.shape != shape or not np.all(np.isfinite(values)):
                raise NldmError(f"{kind}: figures of shape {values.shape} do not fill the {shape} doubled grid")
            self.values[kind] = values


def miss_ratio(model: float, measured: float, relative: float = HALF_RELATIVE,
               absolute: float = HALF_ABSOLUTE) -> float:
    return abs(model - measured) / max(relative * abs(measured), absolute)


def _ratios(sampled: Sampled, rows: list[int], columns: list[int], relative: float,
            absolute: float) -> np.ndarray:
    """Worst ratio over the kinds at every sample, with the grid taken at the given sample indices."""
    worst = np.zeros((len(sampled.index_1), len(sampled.index_2)))
    for values in sampled.values.values():
        table = Table([sampled.index_1[i] for i in rows], [sampled.index_2[j] for j in columns],
                      [[values[i][j] for j in columns] for i in rows])
        for i, x in enumerate(sampled.index_1):
            for j, y in enumerate(sampled.index_2):
                ratio = miss_ratio(table.lookup(x, y), values[i][j], relative, absolute)
                worst[i][j] = max(worst[i][j], ratio)
    return worst


def _excess(ratios: np.ndarray) -> float:
    return float(np.sum(np.clip(ratios - 1, 0, None)))


@dataclass
class Added:
    """A point added on an axis, and the worst miss on its line before it was added."""
    axis: int
    value: float
    kind: str
    at: float
    ratio: float


@dataclass
class CellMiss:
    kinds: str
    index_1: tuple[float, float]
    index_2: tuple[float, float]
    ratio: float
    arc_ratio: float


@dataclass
class Refinement:
    rows: list[int]
    columns: list[int]
    added: list[Added] = field(default_factory=list)
    misses: list[CellMiss] = field(default_factory=list)

    @property
    def arc_misses(self) -> list[CellMiss]:
        return [miss for miss in self.misses if miss.arc_ratio > 1]


def refine(sampled: Sampled, limit: int = MAX_ADDED) -> Refinement:
    """Grid points first, then midpoints added one at a time where they remove the most miss.

    A candidate is the midpoint of an interval of the kit grid on either axis where interpolation
    misses along that axis (see _eligible). Each step takes the candidate that lowers the summed
    excess of the miss ratios over 1 the most, and the refinement stops when nothing misses, no
    candidate helps, or both axes have their limit.
    """
    rows = list(range(0, len(sampled.index_1), 2))
    columns = list(range(0, len(sampled.index_2), 2))
    added = []
    ratios = _ratios(sampled, rows, columns, HALF_RELATIVE, HALF_ABSOLUTE)

    while _excess(ratios) > 0:
        best = None
        for axis, chosen in ((1, rows), (2, columns)):
            if sum(1 for entry in added if entry.axis == axis) >= limit:
                continue
            count = len(sampled.index_1) if axis == 1 else len(sampled.index_2)
            for candidate in range(1, count, 2):
                if candidate in chosen:
                    continue
                if not _eligible(ratios, rows, columns, axis, candidate):
                    continue
                trial_rows = sorted(rows + [candidate]) if axis == 1 else rows
                trial_columns = sorted(columns + [candidate]) if axis == 2 else columns
                trial = _ratios(sampled, trial_rows, trial_columns, HALF_RELATIVE, HALF_ABSOLUTE)
                if _excess(trial) < _excess(ratios) and (best is None or _excess(trial) < best[0]):
                    best = (_excess(trial), axis, candidate, trial)
        if best is None:
            break

        _, axis, candidate, trial = best
        added.append(_line_miss(sampled, rows, columns, axis, candidate))
        if axis == 1:
            rows = sorted(rows + [candidate])
        else:
            columns = sorted(columns + [candidate])
        ratios = trial

    refinement = Refinement(rows, columns, added)
    refinement.misses = cell_misses(sampled, rows, columns)
    return refinement


def _bracket(chosen: list[int], index: int) -> tuple[int, int]:
    return max(value for value in chosen if value <= index), min(value for value in chosen if value >= index)


def _eligible(ratios: np.ndarray, rows: list[int], columns: list[int], axis: int, candidate: int) -> bool:
    """Whether a miss on the candidate line belongs to the candidate's axis.

    A sample on the line at a grid point of the other axis tests this axis alone. A sample between
    grid points of the other axis mixes both, and counts for this axis where the edges of its cell
    along this axis miss more, on average, than the edges along the other. Without that split, a
    line across a miss of the other axis would be taken only because it turns the missing samples
    into grid points.
    """
    ratios = ratios if axis == 1 else ratios.T
    along, across = (rows, columns) if axis == 1 else (columns, rows)
    for index in range(ratios.shape[1]):
        if ratios[candidate, index] <= 1:
            continue
        if index in across:
            return True
        low, high = _bracket(across, index)
        own = (ratios[candidate, low] + ratios[candidate, high]) / 2
        first, last = _bracket(along, candidate)
        other = (ratios[first, index] + ratios[last, index]) / 2
        if own >= other:
            return True
    return False


def _line_miss(sampled: Sampled, rows: list[int], columns: list[int], axis: int, candidate: int) -> Added:
    worst = None
    for kind, values in sampled.values.items():
        ratios = _ratios(Sampled(sampled.index_1, sampled.index_2, {kind: values}), rows, columns,
                         HALF_RELATIVE, HALF_ABSOLUTE)
        line = ratios[candidate, :] if axis == 1 else ratios[:, candidate]
        other = int(np.argmax(line))
        if worst is None or line[other] > worst[2]:
            worst = (kind, other, float(line[other]))
    kind, other, ratio = worst
    if axis == 1:
        return Added(1, sampled.index_1[candidate], kind, sampled.index_2[other], ratio)
    return Added(2, sampled.index_2[candidate], kind, sampled.index_1[other], ratio)


def cell_misses(sampled: Sampled, rows: list[int], columns: list[int]) -> list[CellMiss]:
    """Every cell of the final grid where a sample inside it or on its edges misses half the bound."""
    misses = []
    per_kind = {}
    for kind, values in sampled.values.items():
        single = Sampled(sampled.index_1, sampled.index_2, {kind: values})
        per_kind[kind] = (_ratios(single, rows, columns, HALF_RELATIVE, HALF_ABSOLUTE),
                          _ratios(single, rows, columns, ARC_RELATIVE, ARC_ABSOLUTE))
    for low_i, high_i in zip(rows, rows[1:]):
        for low_j, high_j in zip(columns, columns[1:]):
            block = (slice(low_i, high_i + 1), slice(low_j, high_j + 1))
            worst = {kind: (float(np.max(half[block])), float(np.max(arc[block])))
                     for kind, (half, arc) in per_kind.items()}
            missing = [kind for kind, (half, _) in worst.items() if half > 1]
            if missing:
                misses.append(CellMiss(
                    ", ".join(missing),
                    (sampled.index_1[low_i], sampled.index_1[high_i]),
                    (sampled.index_2[low_j], sampled.index_2[high_j]),
                    max(worst[kind][0] for kind in missing),
                    max(worst[kind][1] for kind in missing)))
    return misses


def final_tables(sampled: Sampled, refinement: Refinement) -> dict[str, Table]:
    rows, columns = refinement.rows, refinement.columns
    for chosen, count in ((rows, len(sampled.index_1)), (columns, len(sampled.index_2))):
        grid = list(range(0, count, 2))
        if (any(not isinstance(index, int) or not 0 <= index < count for index in chosen)
                or chosen != sorted(set(chosen)) or not set(grid) <= set(chosen)):
            raise NldmError(f"refined grid {chosen} is not the kit grid with midpoints of {count} samples")
    return {kind: Table([sampled.index_1[i] for i in rows], [sampled.index_2[j] for j in columns],
                        [[float(values[i][j]) for j in columns] for i in rows])
            for kind, values in sampled.values.items()}


# RESULTS

def results_folder(corner: str, root: Path = Path("build")) -> Path:
    return root / "results" / corner / "driver"


def result_path(corner: str, root: Path = Path("build")) -> Path:
    return results_folder(corner, root) / f"{DRIVER}.json"


def run_path(corner: str, root: Path = Path("build")) -> Path:
    return results_folder(corner, root) / "run.json"


def _read_json(path: Path, what: str) -> dict:
    return read_json(path, NldmError, f"no {what}; run polar driver", f"garbled {what}")


def read_result(corner: str, root: Path = Path("build")) -> dict:
    return _read_json(result_path(corner, root), "driver tables")


def read_run(corner: str, root: Path = Path("build")) -> dict:
    return _read_json(run_path(corner, root), "driver run summary")


def sampled_from(result: dict) -> Sampled:
    try:
        return Sampled(list(result["index_1"]), list(result["index_2"]),
                       {kind: np.array(result["values"][kind], dtype=float) for kind in KINDS})
    except (KeyError, TypeError, ValueError) as error:
        raise NldmError(f"driver results are garbled: {error!r}") from None


# ENTRY POINT

def characterise(corner: Corner, workers: int, root: Path = Path("build"), command: str = "") -> dict:
    started = time.monotonic()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    header = liberty.load(kit.KIT, corner)
    grid = kit_grid(header)
    path = netlist.netlist_path("extracted", DRIVER, root)
    subcircuit = netlist.read_subcircuit(path, DRIVER)
    header_text = header_lines(corner, header)

    result_path(corner.name, root).unlink(missing_ok=True)
    run_path(corner.name, root).unlink(missing_ok=True)
    index_1, index_2 = doubled(grid.index_1), doubled(grid.index_2)
    loads = [load * header.capacitance_scale for load in index_2]
    decks = [row_deck(f"{corner.name}_driver_row_{row:02d}", header, header_text, subcircuit, transition, loads)
             for row, transition in enumerate(index_1)]
    results = ngspice.run_all(decks, workers, root=root / "runs" / f"{corner.name}_driver")

    values = {kind: np.array([result.loops[kind] for result in results]) for kind in KINDS}
    sampled = Sampled(index_1, index_2, values)
    refinement = refine(sampled)

    data = {
        "cell": DRIVER, "corner": corner.name, "view": "extracted", "arc": [INPUT, OUTPUT],
        "grid": {"index_1": list(grid.index_1), "index_2": list(grid.index_2)},
        "time_scale": header.time_scale, "capacitance_scale": header.capacitance_scale,
        "index_1": index_1, "index_2": index_2,
        "values": {kind: values[kind].tolist() for kind in KINDS},
        "refinement": {"rows": refinement.rows, "columns": refinement.columns,
                       "added": [asdict(entry) for entry in refinement.added],
                       "misses": [asdict(entry) for entry in refinement.misses]},
    }
    write_json(result_path(corner.name, root), data)

    entries = [ngspice.entry(result) for result in results]
    summary = {
        "command": command, "started": stamp, "corner": corner.name, "cell": DRIVER, "workers": workers,
        "wall_seconds": round(time.monotonic() - started, 1),
        **ngspice.totals(entries), "model_loads": len(results), "rows": len(index_1), "runs": entries,
    }
    write_json(run_path(corner.name, root), summary)
    return summary


# WRITTEN ARC

def template_name(rows: int, columns: int) -> str:
    return f"polar_delay_{rows}x{columns}"


def arc_tables(result: dict, header: liberty.LibraryHeader):
    """The refined tables in library units, or None where a cell of the grid misses the arc bound."""
    sampled = sampled_from(result)
    refinement = refinement_from(result)
    if refinement.arc_misses:
        return None
    tables = final_tables(sampled, refinement)
    first = tables[KINDS[0]]
    return ArcTables(
        pin=OUTPUT, related_pin=INPUT, timing_sense=TIMING_SENSE, timing_type=TIMING_TYPE,
        template=template_name(len(first.index_1), len(first.index_2)),
        index_1=tuple(first.index_1), index_2=tuple(first.index_2),
        tables={kind: [[value / header.time_scale for value in row] for row in table.values]
                for kind, table in tables.items()},
    )


def refinement_from(result: dict) -> Refinement:
    try:
        data = result["refinement"]
        return Refinement(list(data["rows"]), list(data["columns"]),
                          [Added(**entry) for entry in data["added"]],
                          [CellMiss(**{**entry, "index_1": tuple(entry["index_1"]),
                                       "index_2": tuple(entry["index_2"])}) for entry in data["misses"]])
    except (KeyError, TypeError) as error:
        raise NldmError(f"driver refinement is garbled: {error!r}") from None
