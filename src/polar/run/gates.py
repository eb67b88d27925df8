import math
from dataclasses import dataclass
from pathlib import Path


class CompareError(Exception):
    pass


# GATES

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


# BUILD COUNTS

@dataclass(frozen=True)
class Counts:
    processes: int
    tran_runs: int
    simulated_ns: float


def _count(value, where: str, least: int = 0) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise CompareError(f"{where}: {value!r} is not a count of at least {least}")
    return value


def run_counts(run: dict, where: str, entries: list[dict] | None = None) -> Counts:
    """Counts of the processes listed in a run summary (all of them by default), checked
    against the summary's own totals when all are taken."""
    if not isinstance(run, dict):
        raise CompareError(f"{where} is not a table: {run!r}")
    listed = _get(run, ["runs"], where)
    if not isinstance(listed, list):
        raise CompareError(f"{where}: runs is not a list")
    chosen = listed if entries is None else entries
    tran_runs, simulated = 0, 0.0
    for item in chosen:
        if not isinstance(item, dict):
            raise CompareError(f"{where}: run entry {item!r} is not a table")
        deck = f"{where} {item.get('deck', '?')}"
        tran_runs += _count(item.get("tran_runs"), f"{deck} tran_runs", least=1)
        value = _number(item.get("simulated_ns"), f"{deck} simulated_ns")
        if not math.isfinite(value) or value <= 0:
            raise CompareError(f"{deck}: simulated_ns {value!r} is not a positive time")
        simulated += value
    counted = Counts(len(chosen), tran_runs, simulated)
    if entries is None:
        for key in ("processes", "tran_runs"):
            if _count(run.get(key), f"{where} {key}") != getattr(counted, key):
                raise CompareError(f"{where} gives {key} = {run.get(key)!r} but its runs add up to "
                                   f"{getattr(counted, key)}")
        total = _number(run.get("simulated_ns"), f"{where} simulated_ns")
        if abs(total - simulated) > 1e-6 * max(1.0, simulated):
            raise CompareError(f"{where} gives simulated_ns = {total!r} but its runs add up to {simulated!r}")
    return counted


def count_gates(bench: str, counted: Counts, planned: Counts) -> list[Gate]:
    """Processes, tran runs and simulated time past the plan, which fail above 0.
    Simulated time is compared in whole picoseconds."""

    # Adding 0.0 prints a rounded -0 as 0
    return [
        Gate(f"{bench}_processes_over_plan", counted.processes - planned.processes,
             f"{counted.processes} processes for {planned.processes} planned", 0),
        Gate(f"{bench}_tran_runs_over_plan", counted.tran_runs - planned.tran_runs,
             f"{counted.tran_runs} tran runs for {planned.tran_runs} planned", 0),
        Gate(f"{bench}_simulated_ns_over_plan", round(counted.simulated_ns - planned.simulated_ns, 3) + 0.0,
             f"{counted.simulated_ns:.3f} ns simulated for {planned.simulated_ns:.3f} ns planned", 0),
    ]


# REPORT

def write_report(text: str, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
