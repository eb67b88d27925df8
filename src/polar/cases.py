import tomllib
from dataclasses import dataclass
from pathlib import Path

SETS = ("tuning", "held_out")


class CaseError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    spef: Path
    verilog: Path
    split: str

    @property
    def family(self) -> str:
        return family(self.name)


def family(name: str) -> str:
    return name.rsplit("_", 1)[0] if "_" in name else name


def read_split(folder: Path) -> dict[str, Case]:
    """Every case of the folder by name, tuning cases first, each with its SPEF and Verilog."""
    folder = Path(folder)
    path = folder / "split.toml"
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CaseError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: not TOML: {error}") from None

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
