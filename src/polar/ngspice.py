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

TEMPLATES = Path(__file__).resolve().parents[2] / "spice"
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


class SimulationError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    scalars: tuple[str, ...] = ()
    loops: dict[str, int] = field(default_factory=dict)
    max_points: int = 0
    files: dict[str, str] = field(default_factory=dict)


@dataclass
class Result:
    name: str
    folder: Path
    scalars: dict[str, float]
    loops: dict[str, np.ndarray]
    points: int
    seconds: float = 0.0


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
    return Result(deck.name, Path(), scalars, loops, points)


def run(deck: Deck, root: Path = Path("build/runs")) -> Result:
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


def run_all(decks: list[Deck], workers: int | None = None, executor: Executor | None = None,
            root: Path = Path("build/runs")) -> list[Result]:
    if executor is not None:
        return [future.result() for future in [executor.submit(run, deck, root) for deck in decks]]
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        return list(pool.map(lambda deck: run(deck, root), decks))
