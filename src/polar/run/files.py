import json
import os
from pathlib import Path

from . import kit
from .corners import Corner


# NAMES

def short(cell: str) -> str:
    return cell.split("__", 1)[-1]


def label(*parts: str) -> str:
    return "_".join(parts).lower()


# DECK HEADER

def header_lines(corner: Corner, header) -> str:
    """Models, temperature and supply of a deck, from a Liberty header's nominal conditions."""
    return "\n".join([
        f".lib \"{kit.models_path()}\" {corner.models_section}",
        f".temp {header.nom_temperature:g}",
        f".param vdd={header.nom_voltage:g}",
        ".option seed=1",
    ])


# RESULT FILES

def write_json(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=1))
    os.replace(partial, path)


def read_json(path: Path, error: type[Exception], missing: str, garbled: str = "not JSON") -> dict:
    """The data of a result file. A missing or garbled file raises the caller's error, naming the path."""
    try:
        return json.loads(path.read_text())
    except OSError:
        raise error(f"{path}: {missing}") from None
    except json.JSONDecodeError as decode:
        raise error(f"{path}: {garbled}: {decode}") from None


def read_case(path: Path, name: str, error: type[Exception], kind: str, command: str) -> dict:
    """A case's result file, refused where it holds another case's result."""
    data = read_json(path, error, f"no {kind} result for case {name}; run {command}")
    if not isinstance(data, dict) or data.get("case") != name:
        raise error(f"{path}: not the {kind} result of case {name}")
    return data
