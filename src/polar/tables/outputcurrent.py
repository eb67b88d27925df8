import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from ..run import kit, netlist, ngspice
from ..run.corners import Corner
from ..run.files import header_lines, read_json, write_json
from ..library import liberty
from .nldm import DRIVER, instance_line

EDGES = ("rise", "fall")

# Sweep points over the swing, as a count of intervals
INTERVALS = 100


class OutputError(Exception):
    pass


# CHARACTERISTIC

@dataclass(frozen=True)
class OutputCurrent:
    """Static current of the driver's output towards the edge's rail, input settled, by edge.

    fractions run over the swing of the edge from 0 to 1, and currents are in amperes.
    """

    cell: str
    corner: str
    vdd: float
    fractions: dict[str, np.ndarray]
    currents: dict[str, np.ndarray]

    def current(self, edge: str, fraction) -> np.ndarray:
        return np.interp(fraction, self.fractions[edge], self.currents[edge])


def check(data: dict, where: str) -> OutputCurrent:
    try:
        vdd = float(data["vdd"])
        fractions = {edge: np.array(data["edges"][edge]["fractions"], dtype=float) for edge in EDGES}
        currents = {edge: np.array(data["edges"][edge]["currents"], dtype=float) for edge in EDGES}
        cell, corner = str(data["cell"]), str(data["corner"])
    except (KeyError, TypeError, ValueError) as error:
        raise OutputError(f"{where}: output current has no readable {error}") from None
    if not np.isfinite(vdd) or vdd <= 0:
        raise OutputError(f"{where}: vdd {vdd!r}")
    for edge in EDGES:
        x, y = fractions[edge], currents[edge]
        if x.ndim != 1 or x.shape != y.shape or x.size < 3:
            raise OutputError(f"{where}: {edge} has {x.size} fractions and {y.size} currents")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise OutputError(f"{where}: {edge} holds a value that is not a finite number")
        if x[0] != 0 or x[-1] != 1 or np.any(np.diff(x) <= 0):
            raise OutputError(f"{where}: {edge} fractions do not rise from 0 to 1")
        if np.any(y[:-1] <= 0):
            position = int(np.flatnonzero(y[:-1] <= 0)[0])
            raise OutputError(f"{where}: {edge} current {float(y[position])!r} A at {x[position]:g} of the swing "
                              "does not drive the pin towards the rail")
        if np.any(np.diff(y) >= 0):
            position = int(np.flatnonzero(np.diff(y) >= 0)[0])
            raise OutputError(f"{where}: {edge} current does not fall towards the rail between "
                              f"{x[position]:g} and {x[position + 1]:g} of the swing")
    return OutputCurrent(cell, corner, vdd, fractions, currents)


# SWEEP

def sweep_lines(edge: str) -> str:
    """One line pair a point, since a loop's echo formats its index unreliably."""
    lines = []
    for index in range(INTERVALS + 1):
        lines.append(f"let {edge}_{index} = i(v{edge}_x)[{index}]")
        lines.append(f'echo "{edge}_{index} = $&{edge}_{index}"')
    return "\n".join(lines)


def deck(corner: Corner, header: liberty.LibraryHeader, root: Path = Path("build")) -> ngspice.Deck:
    path = netlist.netlist_path("extracted", DRIVER, root)
    subcircuit = netlist.read_subcircuit(path, DRIVER)
    vdd = header.nom_voltage
    text = ngspice.render("output", title=f"{DRIVER} at {corner.name}", header=header_lines(corner, header),
                          netlist=str(path.resolve()), vdd=f"{vdd:g}", step=f"{vdd / INTERVALS:.6g}",
                          rise_instance=instance_line(subcircuit, "rise_a", "rise_x", f"rise_{DRIVER}"),
                          fall_instance=instance_line(subcircuit, "fall_a", "fall_x", f"fall_{DRIVER}"),
                          rise_lines=sweep_lines("rise"), fall_lines=sweep_lines("fall"))
    return ngspice.Deck(f"{corner.name}_output_current", text, loops={edge: INTERVALS + 1 for edge in EDGES},
                        sweeps=2)


def from_sweep(loops: dict[str, np.ndarray], vdd: float) -> dict:
    """Swept currents into the output source, as currents towards each edge's rail by fraction of the swing.

    The source takes the current that the driver pushes into the pin, so a rising edge's
    current is the source's own and a falling edge's is its negative, read from the high rail down.
    """
    fractions = np.linspace(0.0, 1.0, INTERVALS + 1)
    rise = np.asarray(loops["rise"], dtype=float)
    fall = -np.asarray(loops["fall"], dtype=float)[::-1]
    edges = {"rise": rise, "fall": fall}
    return {edge: {"fractions": fractions.tolist(), "currents": values.tolist()} for edge, values in edges.items()}


def characterise(corner: Corner, root: Path = Path("build"), command: str = "") -> dict:
    started = time.monotonic()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    header = liberty.load(kit.KIT, corner)
    path = result_path(corner.name, root)
    path.unlink(missing_ok=True)
    result = ngspice.run(deck(corner, header, root), root / "runs" / f"{corner.name}_driver")
    data = {"cell": DRIVER, "corner": corner.name, "view": "extracted", "vdd": header.nom_voltage,
            "command": command, "started": stamp, "wall_seconds": round(time.monotonic() - started, 1),
            "edges": from_sweep(result.loops, header.nom_voltage),
            "run": ngspice.entry(result)}
    check(data, str(path))
    write_json(path, data)
    return data


# FILES

def result_path(corner: str, root: Path = Path("build")) -> Path:
    return root / "results" / corner / "driver" / "output_current.json"


def read_file(path: Path) -> OutputCurrent:
    path = Path(path)
    return check(read_json(path, OutputError, "no output current"), str(path))


def read(corner: str, root: Path = Path("build")) -> OutputCurrent:
    return read_file(result_path(corner, root))
