import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

SETS = ("tuning", "held_out")
ROUTED = "routed"
DESIGN_KEYS = ("name", "spef", "verilog", "split")


class CaseError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    spef: Path
    verilog: Path
    split: str
    net: str | None = None

    @property
    def family(self) -> str:
        # A net cut from a routed design's SPEF, rather than a file of one net
        return ROUTED if self.net is not None else family(self.name)


@dataclass(frozen=True)
class Design:
    name: str
    spef: Path
    verilog: Path
    split: str


def _toml(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CaseError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: not TOML: {error}") from None


def family(name: str) -> str:
    return name.rsplit("_", 1)[0] if "_" in name else name


def read_split(folder: Path) -> dict[str, Case]:
    """Every case of the folder by name, tuning cases first, each with its SPEF and Verilog."""
    folder = Path(folder)
    path = folder / "split.toml"
    data = _toml(path)

    unknown = sorted(set(data) - set(SETS))
    if unknown:
        raise CaseError(f"{path}: unknown key {unknown[0]}")
    cases = {}
    for split in SETS:
        names = data.get(split)
        if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
            raise CaseError(f"{path}: {split} is not a list of case names")
        for name in names:
            if name in cases:
                raise CaseError(f"{path}: case {name} is listed twice")
            case = Case(name, folder / f"{name}.spef", folder / f"{name}.v", split)
            for file in (case.spef, case.verilog):
                if not file.is_file():
                    raise CaseError(f"{path}: case {name} has no {file.name}")
            cases[name] = case

    unlisted = sorted(file.stem for file in folder.glob("*.spef") if file.stem not in cases)
    if unlisted:
        raise CaseError(f"{path}: {unlisted[0]}.spef is in no set")
    return cases


# ROUTED DESIGNS

def read_designs(path: Path) -> list[Design]:
    """The routed designs of the list, each a whole-design SPEF with its Verilog, paths from the list's folder."""
    path = Path(path)
    data = _toml(path)
    unknown = sorted(set(data) - {"design"})
    if unknown:
        raise CaseError(f"{path}: unknown key {unknown[0]}")
    entries = data.get("design")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise CaseError(f"{path}: design is not a list of tables")
    designs = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: design {number}"
        unknown = sorted(set(entry) - set(DESIGN_KEYS))
        missing = [key for key in DESIGN_KEYS if key not in entry]
        if unknown or missing:
            raise CaseError(f"{where}: {'unknown key ' + unknown[0] if unknown else 'no ' + missing[0]}")
        if not all(isinstance(entry[key], str) and entry[key] for key in DESIGN_KEYS):
            raise CaseError(f"{where}: every value is a name or a path")
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", entry["name"]):
            raise CaseError(f"{where}: name {entry['name']!r} is not a plain name")
        if entry["split"] not in SETS:
            raise CaseError(f"{where}: split {entry['split']} is not one of {', '.join(SETS)}")
        if any(design.name == entry["name"] for design in designs):
            raise CaseError(f"{where}: design {entry['name']} is listed twice")
        design = Design(entry["name"], path.parent / entry["spef"], path.parent / entry["verilog"], entry["split"])
        for file in (design.spef, design.verilog):
            if not file.is_file():
                raise CaseError(f"{where}: {file} not found")
        designs.append(design)
    return designs


def case_name(design: str, net: str) -> str:
    """A file name for a net of a routed design, every character but a letter, digit or _ as _."""
    return f"{design}_{re.sub(r'[^A-Za-z0-9_]', '_', net)}"
