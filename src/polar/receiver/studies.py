import tomllib
from dataclasses import dataclass
from pathlib import Path

SAMPLE = Path(__file__).parents[1] / "data" / "ci_sample.toml"
SCOPES = ("sample", "every pin")


class StudiesError(Exception):
    pass


@dataclass(frozen=True)
class Studies:
    """Pins that take the settled window, the leakage copy and the plain view, and the
    cells whose AC reference runs on those pins."""
    scope: str
    pins: tuple[tuple[str, str], ...]
    ac_cells: tuple[str, ...]

    def studied(self, cell: str, pin: str) -> bool:
        return (cell, pin) in self.pins

    def cell_pins(self, cell: str) -> list[str]:
        return [name for owner, name in self.pins if owner == cell]

    def within(self, cells) -> "Studies":
        """The same studies on a build of fewer cells."""
        return Studies(self.scope, tuple(pin for pin in self.pins if pin[0] in cells),
                       tuple(cell for cell in self.ac_cells if cell in cells))

    def record(self) -> dict:
        return {"scope": self.scope, "pins": [list(pin) for pin in self.pins], "ac_cells": list(self.ac_cells)}


def every_pin(pins: dict[str, list[str]]) -> Studies:
    return Studies("every pin", tuple((cell, pin) for cell, names in pins.items() for pin in names), tuple(pins))


def read_sample(pins: dict[str, list[str]], path: Path = SAMPLE) -> Studies:
    """The CI sample, checked against the cells and pins that the build characterises."""
    path = Path(path)
    if not path.is_file():
        raise StudiesError(f"{path}: sample not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudiesError(f"{path}: garbled sample: {error}") from None

    unknown = set(data) - {"pin", "ac_cells"}
    if unknown:
        raise StudiesError(f"{path}: unknown key {sorted(unknown)[0]}")
    entries = data.get("pin")
    cells = data.get("ac_cells")
    if not isinstance(entries, list) or not entries:
        raise StudiesError(f"{path}: no [[pin]] entries")
    if not isinstance(cells, list) or not cells:
        raise StudiesError(f"{path}: no ac_cells")

    chosen = []
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) != {"cell", "name"}:
            raise StudiesError(f"{path}: pin entry {entry!r} does not give exactly a cell and a name")
        cell, name = entry["cell"], entry["name"]
        if cell not in pins:
            raise StudiesError(f"{path}: cell {cell!r} is not characterised by the build")
        if name not in pins[cell]:
            raise StudiesError(f"{path}: {cell} has no input pin {name!r}")
        if (cell, name) in chosen:
            raise StudiesError(f"{path}: {cell} {name} is named twice")
        chosen.append((cell, name))

    for cell in cells:
        if cell not in pins:
            raise StudiesError(f"{path}: AC cell {cell!r} is not characterised by the build")
        if not any(owner == cell for owner, _ in chosen):
            raise StudiesError(f"{path}: AC cell {cell} has no sampled pin")
    if len(set(cells)) != len(cells):
        raise StudiesError(f"{path}: an AC cell is named twice")
    return Studies("sample", tuple(chosen), tuple(cells))


def studies_for(scope: str, pins: dict[str, list[str]], path: Path = SAMPLE) -> Studies:
    if scope == "sample":
        return read_sample(pins, path)
    if scope == "every pin":
        return every_pin(pins)
    raise StudiesError(f"studies scope {scope!r} is not one of {', '.join(SCOPES)}")
