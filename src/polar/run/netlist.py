import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit

VIEWS = ("extracted", "plain")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class NetlistError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    lines: list[str]
    path: Path

    @property
    def signals(self) -> list[str]:
        return [port for port in self.ports if port not in SUPPLIES]

    def text(self) -> str:
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines,
                          f".ends {self.name}", ""])


def read_subcircuit(path: Path, cell: str) -> Subcircuit:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist not found")
    text = re.sub(r"\n[ \t]*\+", " ", path.read_text())
    start = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}(?:[ \t]+(.*))?$", text, re.M | re.I)
    if not start:
        raise NetlistError(f"{path}: no .subckt {cell}")
    end = re.compile(r"^\.ends\b", re.I | re.M).search(text, start.end())
    if not end:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    ports = (start.group(1) or "").split()
    if not ports:
        raise NetlistError(f"{path}: .subckt {cell} has no ports")

    lines = []
    for number, line in enumerate(text[start.end():end.start()].splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if not re.match(r"^[XxCcRrMmDd]\S*\s+\S+\s+\S+", stripped):
            raise NetlistError(f"{path}: .subckt {cell} line {number} is not a device: {stripped}")
        lines.append(stripped)
    if not any(line[0] in "XxMm" for line in lines):
        raise NetlistError(f"{path}: .subckt {cell} has no transistors")
    return Subcircuit(cell, ports, lines, path)


def view_folder(view: str, root: Path = Path("build")) -> Path:
    if view not in VIEWS:
        raise NetlistError(f"unknown netlist view {view!r}; known: {', '.join(VIEWS)}")
    return root / "netlist" / view


def extract(cells, config: str = "signoff/polar.toml", root: Path = Path("build")) -> None:
    command = ["signoff", "extract", config, *cells]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise NetlistError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    for cell in cells:
        if not (root / "extracted" / f"{cell}.spice").is_file():
            raise NetlistError(f"{' '.join(command)} wrote no {root / 'extracted' / (cell + '.spice')}")


def _write(subcircuit: Subcircuit, folder: Path, note: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{subcircuit.name}.spice"
    target.write_text(f"* {subcircuit.name}, {note}\n" + subcircuit.text())
    return target


def build_view(view: str, cells, root: Path = Path("build"),
               config: str = "signoff/polar.toml") -> dict[str, Path]:
    folder = view_folder(view, root)
    written = {}
    if view == "extracted":
        missing = [cell for cell in cells if not (root / "extracted" / f"{cell}.spice").is_file()]
        if missing:
            extract(missing, config, root)
        for cell in cells:
            source = root / "extracted" / f"{cell}.spice"
            read_subcircuit(source, cell)
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, folder / f"{cell}.spice")
            written[cell] = folder / f"{cell}.spice"
    else:
        source = kit.spice_path(kit.KIT)
        for cell in cells:
            subcircuit = read_subcircuit(source, cell)

            # The kit marks Magic's internal node names with a trailing '#'. We drop it
            # so that both views share one set of storage-node names.
            subcircuit.lines = [re.sub(r"(\S)#(?=\s|$)", r"\1", line) for line in subcircuit.lines]
            written[cell] = _write(subcircuit, folder, "cut from the kit's cell SPICE")
    return written


def netlist_path(view: str, cell: str, root: Path = Path("build")) -> Path:
    path = view_folder(view, root) / f"{cell}.spice"
    if not path.is_file():
        raise NetlistError(f"{path}: netlist of {cell} in view {view} not built")
    return path
