import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130_fd_sc_hd"

DRIVER = "sky130_fd_sc_hd__clkbuf_8"
SINKS = (
    "sky130_fd_sc_hd__dfrtp_4",
    "sky130_fd_sc_hd__edfxtp_1",
    "sky130_fd_sc_hd__sdfbbp_1",
    "sky130_fd_sc_hd__dlxtn_1",
    "sky130_fd_sc_hd__sdlclkp_2",
    "sky130_fd_sc_hd__dlclkp_4",
)
CELLS = (DRIVER,) + SINKS


class KitError(Exception):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / os.environ.get("PDK", "sky130A")


def _existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{path}: {what} not found")
    return path


def library_folder(kit: str) -> Path:
    return pdk_root() / "libs.ref" / kit


def liberty_path(kit: str, corner: str) -> Path:
    return _existing(library_folder(kit) / "lib" / f"{kit}__{corner}.lib",
                     f"Liberty of kit {kit!r} at corner {corner!r}")


def spice_path(kit: str) -> Path:
    return _existing(library_folder(kit) / "spice" / f"{kit}.spice", f"cell SPICE of kit {kit!r}")


def lef_path(kit: str) -> Path:
    return _existing(library_folder(kit) / "lef" / f"{kit}.lef", f"LEF of kit {kit!r}")


def models_path() -> Path:
    return _existing(pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice",
                     "combined device models")


@dataclass(frozen=True)
class Footprint:
    width: float
    height: float

    @property
    def area(self) -> float:
        return round(self.width * self.height, 6)


def footprint(kit: str, cell: str, lef: Path | None = None) -> Footprint:
    path = lef or lef_path(kit)
    text = path.read_text()
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                      text, re.M | re.S)
    if not macro:
        raise KitError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise KitError(f"{path}: MACRO {cell} has no SIZE")
    try:
        return Footprint(float(size.group(1)), float(size.group(2)))
    except ValueError:
        raise KitError(f"{path}: MACRO {cell} has a garbled SIZE line") from None
