import os
import re
import shutil
import string
import subprocess
import time
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TEMPLATES = Path(__file__).resolve().parents[3] / "spice"
SEED = 1

SPICEINIT = f"""set ngbehavior=hsa
set num_threads=1
set rndseed={SEED}
"""

# A min or max measure adds the time of its extreme, as in "name=  1.8e+00 at=  5.2e-07"
VALUE_LINE = re.compile(r"^\s*([A-Za-z][\w.]*)\s*=\s*(\S*)(?:\s+at=\s*\S+)?\s*$")
INDEXED = re.compile(r"^(.+)_(\d+)$")
ERROR_LINE = re.compile(r"^\s*(error\b|.*\berror:|.*simulation interrupted|.*timestep too small"
                        r"|.*non-increasing pwl)", re.I)
FAILED_MEASURE = re.compile(r"\bmeas\w*\b.*\bfailed", re.I)

# A tran prints its initial solution, or with uic the note that it skipped it
TRANSIENT_LINE = re.compile(r"^\s*(Initial Transient Solution|Operating point simulation skipped by 'uic',)\s*$")

# Most time steps that one tran may take, its stop time over its maximum step. A
# search window read wrong once gave a tran of 1.8 s at 50 ps steps, which ran for
# over 12 minutes until it was stopped.
STEP_LIMIT = 100_000


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Transient:
    """One tran line of a deck and the number of times its control loop runs it.

    Where the deck computes the stop time and the step in the run, these are the
    bounds that its own control lines hold them to.
    """
    stop: float
    max_step: float
    runs: int = 1

    @property
    def steps(self) -> float:
        return self.stop / self.max_step


@dataclass
class Deck:
    name: str
    text: str
    scalars: tuple[str, ...] = ()
    loops: dict[str, int] = field(default_factory=dict)
    max_points: int = 0
    files: dict[str, str] = field(default_factory=dict)
    transients: tuple[Transient, ...] = ()
    sweeps: int = 0

    @property
    def runs(self) -> int:
        return sum(transient.runs for transient in self.transients)

    @property
    def simulated(self) -> float:
        """Simulated seconds of every tran the deck runs."""
        return sum(transient.stop * transient.runs for transient in self.transients)


@dataclass
class Result:
    name: str
    folder: Path
    scalars: dict[str, float]
    loops: dict[str, np.ndarray]
    points: int
    seconds: float = 0.0
    runs: int = 0
    simulated: float = 0.0


def template(name: str, folder: Path = TEMPLATES) -> string.Template:
    path = folder / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"{path}: deck template not found")
    return string.Template(path.read_text())


def render(name: str, folder: Path = TEMPLATES, **fields) -> str:
    try:
        return template(name, folder).substitute(**fields)
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{folder / (name + '.sp')}: field {error} not given") from None


# STEP LIMIT

def check_steps(deck: Deck, limit: int = STEP_LIMIT) -> None:
    if not deck.transients and not deck.sweeps:
        raise SimulationError(f"{deck.name}: the deck declares no tran and no sweep")
    for transient in deck.transients:
        numbers = (transient.stop, transient.max_step)
        if not all(isinstance(value, (int, float)) and np.isfinite(value) and value > 0 for value in numbers):
            raise SimulationError(f"{deck.name}: tran to {transient.stop!r} s at a maximum step of "
                                  f"{transient.max_step!r} s is not a positive time")
        if isinstance(transient.runs, bool) or not isinstance(transient.runs, int) or transient.runs < 1:
            raise SimulationError(f"{deck.name}: tran runs {transient.runs!r} times")
        # A step given as stop / limit can come back one rounding over the limit, so the
        # count is compared to a part in 1e12.
        if transient.steps > limit * (1 + 1e-12):
            raise SimulationError(f"{deck.name}: tran to {transient.stop:.6g} s at a maximum step of "
                                  f"{transient.max_step:.6g} s is {transient.steps:.10g} steps, "
                                  f"past the step limit of {limit}")


# OUTPUT

def parse(text: str, deck: Deck, errors: str = "") -> Result:
    for number, line in enumerate(errors.splitlines(), 1):
        if ERROR_LINE.match(line) or FAILED_MEASURE.search(line):
            raise SimulationError(f"{deck.name}: ngspice error output line {number}: {line.strip()}")

    seen: dict[str, list[str]] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR_LINE.match(line) or FAILED_MEASURE.search(line):
            raise SimulationError(f"{deck.name}: ngspice output line {number}: {line.strip()}")
        match = VALUE_LINE.match(line)
        if match:
            seen.setdefault(match.group(1), []).append(match.group(2))

    def number(name: str, values: list[str]) -> float:
        if len(values) != 1:
            raise SimulationError(f"{deck.name}: measure {name} printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise SimulationError(f"{deck.name}: measure {name} is not a number: {values[0]!r}") from None
        if not np.isfinite(value):
            raise SimulationError(f"{deck.name}: measure {name} is {values[0]}")
        return value

    scalars = {}
    for name in (*deck.scalars, "points"):
        if name not in seen:
            raise SimulationError(f"{deck.name}: measure {name} missing")
        scalars[name] = number(name, seen[name])

    indexed: dict[str, dict[int, list[str]]] = {}
    for name, values in seen.items():
        match = INDEXED.match(name)
        if match and match.group(1) in deck.loops:
            indexed.setdefault(match.group(1), {})[int(match.group(2))] = values

    loops = {}
    for prefix, count in deck.loops.items():
        found = indexed.get(prefix, {})
        extra = sorted(index for index in found if index >= count)
        if extra:
            raise SimulationError(f"{deck.name}: measure {prefix}_{extra[0]} beyond the loop of {count}")
        missing = [index for index in range(count) if index not in found]
        if missing:
            raise SimulationError(f"{deck.name}: measure {prefix}_{missing[0]} missing"
                                  f" ({len(missing)} of {count} indices)")
        loops[prefix] = np.array([number(f"{prefix}_{index}", found[index]) for index in range(count)])

    points = int(scalars.pop("points"))
    if deck.max_points and points > deck.max_points:
        raise SimulationError(f"{deck.name}: {points} time points, over the limit of {deck.max_points}")

    runs = sum(bool(TRANSIENT_LINE.match(line)) for line in text.splitlines())
    if runs != deck.runs:
        raise SimulationError(f"{deck.name}: ngspice ran {runs} trans, the deck declares {deck.runs}")
    return Result(deck.name, Path(), scalars, loops, points, runs=runs, simulated=deck.simulated)


def run(deck: Deck, root: Path = Path("build/runs")) -> Result:
    check_steps(deck)
    if shutil.which("ngspice") is None:
        raise SimulationError(f"{deck.name}: ngspice not found on PATH")
    folder = root / deck.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck.text)
    for name, text in deck.files.items():
        (folder / name).write_text(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()

    # Standard error goes to its own file, since a note written there can land inside a
    # value line of standard output and split it.
    with open(folder / "ngspice.out", "w") as output, open(folder / "ngspice.err", "w") as error:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                 stderr=error, env=environment)
    seconds = time.monotonic() - started
    text = (folder / "ngspice.out").read_text(errors="replace")
    errors = (folder / "ngspice.err").read_text(errors="replace")
    if process.returncode != 0:
        tail = "\n".join((text + errors).splitlines()[-5:])
        raise SimulationError(f"{deck.name}: ngspice exited with {process.returncode}\n{tail}")

    result = parse(text, deck, errors)
    result.folder = folder
    result.seconds = seconds
    return result


# RUN SUMMARIES

def entry(result: Result, **fields) -> dict:
    """One process of a run summary, with its counts."""
    return {"deck": result.name, **fields, "seconds": round(result.seconds, 2), "points": result.points,
            "tran_runs": result.runs, "simulated_ns": result.simulated * 1e9}


def totals(entries: list[dict]) -> dict:
    return {"processes": len(entries), "tran_runs": sum(item["tran_runs"] for item in entries),
            "simulated_ns": sum(item["simulated_ns"] for item in entries)}


def run_all(decks: list[Deck], workers: int | None = None, executor: Executor | None = None,
            root: Path = Path("build/runs")) -> list[Result]:
    if executor is not None:
        return [future.result() for future in [executor.submit(run, deck, root) for deck in decks]]
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        return list(pool.map(lambda deck: run(deck, root), decks))
