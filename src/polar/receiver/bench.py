import math
import os
from dataclasses import dataclass
from pathlib import Path

from ..run import netlist, ngspice
from ..run.corners import Corner
from ..run.files import label, short
from ..run.gates import worst
from ..library import liberty
from . import cbcm
from .characterise import all_instances

LIBRARY = "build/lib/{corner}/polar_hd__{liberty_corner}.lib"


class BenchError(Exception):
    pass


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; this command runs under signoff's [[bench]]")
    return value


@dataclass(frozen=True)
class Signoff:
    header_file: Path
    netlist_file: Path
    folder: Path
    corner: str
    vdd: float


def signoff() -> Signoff:
    """What signoff's [[bench]] hands a command, from its environment."""
    header_file = Path(environment("SIGNOFF_HEADER"))
    netlist_file = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    return Signoff(header_file, netlist_file, folder, corner, vdd)


def written_figures(library: Path, cell: str, cache: Path) -> dict[str, dict[str, float]]:
    return liberty.input_capacitances(liberty.read_header(library, cells=(cell,), cache_dir=cache), cell)


def direct_ratios(measured: dict[str, dict[str, dict]], written: dict[str, dict[str, float]]) -> dict[str, float]:
    """Written figure against the greatest direct figure over states, per pin and edge."""
    ratios = {}
    for pin, states in measured.items():
        if pin not in written:
            raise BenchError(f"pin {pin} is not in the written library")
        if not states:
            raise BenchError(f"pin {pin} has no measured states")
        for edge in ("rise", "fall"):
            values = [figures[f"{edge}_edge"] for figures in states.values()]
            if not all(math.isfinite(value) for value in values):
                ratios[f"{pin}_{edge}"] = math.inf
                continue
            ratios[f"{pin}_{edge}"] = cbcm.error_ratio(written[pin][edge], max(values))
    missing = set(written) - set(measured)
    if missing:
        raise BenchError(f"written pin {sorted(missing)[0]} has no measured states")
    return ratios


def worst_ratio(ratios: dict[str, float]) -> float:
    """Greatest of the pin ratios, with a non-finite ratio counted as infinite."""
    return worst([(value, name) for name, value in ratios.items()])[0]


def a5(cell: str, settings: Signoff, corner: Corner) -> dict[str, float]:
    folder, vdd = settings.folder, settings.vdd
    library = Path(LIBRARY.format(corner=corner.name, liberty_corner=corner.liberty_corner))

    header = liberty.read_header(library, cells=(cell,), cache_dir=folder / "liberty")
    if abs(header.nom_voltage - vdd) > 1e-9:
        raise BenchError(f"{library}: nom_voltage {header.nom_voltage} V, signoff's corner runs at {vdd} V")
    written = written_figures(library, cell, folder / "liberty")

    subcircuit = netlist.read_subcircuit(settings.netlist_file, cell)
    states = cbcm.cell_states(cell)
    cbcm.check_states(states, subcircuit)
    edge = cbcm.reference_edge(header, corner.reference_slew)
    sweep = cbcm.Sweep(vdd=vdd, edge=edge, settled_window=corner.settled_window)
    setup = cbcm.Setup(corner.name, "signoff", f'.include "{settings.header_file.resolve()}"',
                       settings.netlist_file.resolve(), vdd, sweep)

    instances = all_instances(states)
    deck = cbcm.direct_deck(label("bench", corner.name, short(cell)), f"{cell} direct charge, signoff netlist",
                            setup, subcircuit, states.outputs, instances)
    result = ngspice.run(deck, folder / "runs")
    cbcm.confirm_state(result, instances, vdd, deck.name)

    measured = {}
    for instance in instances:
        measured.setdefault(instance.pin, {})[instance.state.name] = cbcm.direct_figures(result, instance, vdd)
    ratios = direct_ratios(measured, written)
    ratios["worst_ratio"] = worst_ratio(ratios)
    return ratios


BENCHES = {"a5": a5}
