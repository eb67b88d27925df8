import argparse
import os
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from . import (bench, cases, cbcm, characterise, compare, corners, drivercheck, kit, liberty, libwrite, netlist,
               ngspice, nldm, rcdeck, spef, table, wire, wirecheck)

ERRORS = (bench.BenchError, cbcm.MethodError, cbcm.StateError, characterise.CharacteriseError,
          compare.CompareError, kit.KitError, liberty.LibertyError, libwrite.LibraryWriteError,
          netlist.NetlistError, ngspice.SimulationError, nldm.NldmError, cases.CaseError, rcdeck.PlaybackError,
          spef.SpefError, table.TableError, wire.WireError, KeyError)
WRITTEN_VIEW = characterise.WRITTEN_VIEW
STUDY_VIEWS = ("plain",)
CASES = Path("tests/cases/trees")


def library_path(corner: str, root: Path = Path("build")) -> Path:
    return root / "lib" / corner / f"{libwrite.LIBRARY_PREFIX}{corners.corner(corner).liberty_corner}.lib"


def command_line() -> str:
    return " ".join(["polar", *sys.argv[1:]])


# COMMANDS

def do_netlists(arguments) -> int:
    cells = characterise.built_cells()
    for view in netlist.VIEWS:
        written = netlist.build_view(view, cells)
        print(f"wrote {len(written)} netlists to {netlist.view_folder(view)}")
    return 0


def do_characterise(arguments) -> int:
    cells = arguments.cells or characterise.built_cells()
    views = arguments.view or [WRITTEN_VIEW]
    summary = characterise.characterise(arguments.corner, views, cells, arguments.jobs,
                                        command=command_line())
    print(f"processes = {summary['processes']}")
    print(f"wall_seconds = {summary['wall_seconds']}")
    return 0


def do_driver(arguments) -> int:
    summary = nldm.characterise(arguments.corner, arguments.jobs, command=command_line())
    print(f"processes = {summary['processes']}")
    print(f"wall_seconds = {summary['wall_seconds']}")
    return 0


def do_lib(arguments) -> int:
    cells = characterise.built_cells()
    results = characterise.read_results(arguments.corner, WRITTEN_VIEW, cells)
    figures = {}
    for cell, result in results.items():
        misses = compare.cell_misses(result)
        if misses:
            for miss in misses:
                print(f"left out {cell}: {miss}")
            continue
        figures[cell] = characterise.pin_figures(result)

    header = liberty.load(kit.KIT, arguments.corner)
    arcs = {}
    driver = nldm.arc_tables(nldm.read_result(arguments.corner), header)
    if driver is None:
        print(f"left out {nldm.DRIVER} {nldm.INPUT} to {nldm.OUTPUT}: a grid cell misses the arc bound")
    elif nldm.DRIVER in figures:
        arcs[nldm.DRIVER] = [driver]
    path = library_path(arguments.corner)
    name = path.stem
    libwrite.write_library(header, figures, cells, path, library_name=name, arcs=arcs)
    print(f"wrote {path} with {len(figures)} cells and {sum(map(len, arcs.values()))} arcs")
    return 0


def do_wires(arguments) -> int:
    started = time.monotonic()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    corner = corners.corner(arguments.corner)
    header = liberty.load(kit.KIT, arguments.corner)
    written = liberty.read_header(library_path(arguments.corner), characterise.built_cells())
    transition = rcdeck.ramp_transition(header, corner.reference_slew)
    listed = cases.read_split(CASES)
    trees = {name: spef.read_file(case.spef) for name, case in listed.items()}

    folder = wirecheck.results_folder(arguments.corner)
    wirecheck.run_path(arguments.corner).unlink(missing_ok=True)
    for name in listed:
        (folder / f"{name}.json").unlink(missing_ok=True)
    results = rcdeck.run_cases(trees, header, written, transition, arguments.jobs,
                               Path("build/runs") / f"{arguments.corner}_wires")
    for name, result in results.items():
        characterise.write_json(folder / f"{name}.json", result)

    summary = {
        "command": command_line(), "started": stamp, "corner": arguments.corner, "cases": list(listed),
        "workers": arguments.jobs, "wall_seconds": round(time.monotonic() - started, 1),
        "processes": len(results), "model_loads": 0,
        "runs": sorted(({"deck": result["deck"], "seconds": result["seconds"]} for result in results.values()),
                       key=lambda entry: entry["deck"]),
    }
    characterise.write_json(wirecheck.run_path(arguments.corner), summary)
    print(f"processes = {summary['processes']}")
    print(f"wall_seconds = {summary['wall_seconds']}")
    return 0


def do_check(arguments) -> int:
    cells = characterise.built_cells()
    results = characterise.read_results(arguments.corner, WRITTEN_VIEW, cells)
    study = {view: characterise.read_results(arguments.corner, view, cells) for view in STUDY_VIEWS}
    run = characterise.read_run(arguments.corner)
    pins = {cell: len(cbcm.cell_states(cell).pins) for cell in cells}
    failed = 0
    listed = cases.read_split(CASES)
    wires = wirecheck.read_results(arguments.corner, listed)
    driver = nldm.read_result(arguments.corner)
    grid = nldm.kit_grid(liberty.load(kit.KIT, arguments.corner))
    gates = [*compare.gates(results), compare.shipped_gate(results, WRITTEN_VIEW),
             compare.process_count(run, pins, (WRITTEN_VIEW, *STUDY_VIEWS)),
             drivercheck.between_gate(driver), drivercheck.process_gate(nldm.read_run(arguments.corner), grid),
             wirecheck.pi_gate(wires), wirecheck.process_gate(wirecheck.read_run(arguments.corner), listed)]
    for gate in gates:
        print(gate.line())
        failed += not gate.passed

    # The plain view is a study with no model written, so its median is printed and not gated
    for view, view_results in study.items():
        print(compare.shipped_gate(view_results, view).study_line())
    for line in drivercheck.miss_lines(driver):
        print(line)
    for line in wirecheck.study_lines(wires):
        print(line)
    print(f"POLAR CHECK {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


def do_report(arguments) -> int:
    cells = characterise.built_cells()
    results = characterise.read_results(arguments.corner, WRITTEN_VIEW, cells)
    study = {view: characterise.read_results(arguments.corner, view, cells) for view in STUDY_VIEWS}
    run = characterise.read_run(arguments.corner)
    folder = Path("reports") / arguments.corner
    text = compare.report(results, study, run, arguments.corner, command_line(), folder)
    path = folder / "receivers.md"
    compare.write_report(text, path)
    print(f"wrote {path}")

    header = liberty.load(kit.KIT, arguments.corner)
    text = drivercheck.report(nldm.read_result(arguments.corner), nldm.read_run(arguments.corner), header,
                              arguments.corner, command_line())
    path = folder / "driver.md"
    compare.write_report(text, path)
    print(f"wrote {path}")

    listed = cases.read_split(CASES)
    wires = wirecheck.read_results(arguments.corner, listed)
    text = wirecheck.report(wires, wirecheck.read_run(arguments.corner), listed, arguments.corner, command_line())
    path = folder / "wires.md"
    compare.write_report(text, path)
    print(f"wrote {path}")
    return 0


def do_bench(arguments) -> int:
    figures = bench.BENCHES[arguments.bench](arguments.cell)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# PARSER

def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="polar", description="Clock-net delay calculator for sky130_fd_sc_hd")
    commands = top.add_subparsers(dest="command", required=True)

    step = commands.add_parser("netlists", help="copy the extracted view and cut the plain view")
    step.set_defaults(handler=do_netlists)

    step = commands.add_parser("characterise", help="CBCM, direct and leakage runs of the receiver pins")
    step.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    step.add_argument("--view", action="append", choices=netlist.VIEWS,
                      help="netlist view, repeated for more than one (default: extracted)")
    step.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    step.add_argument("cells", nargs="*", help="full cell names (default: every cell with states)")
    step.set_defaults(handler=do_characterise)

    step = commands.add_parser("driver", help="clkbuf_8 delay and slew tables, with grid refinement")
    step.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    step.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    step.set_defaults(handler=do_driver)

    step = commands.add_parser("wires", help="wire models of every case against its RC tree in ngspice")
    step.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    step.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    step.set_defaults(handler=do_wires)

    for name, handler, text in (("lib", do_lib, "write our Liberty from the results"),
                                ("check", do_check, "run our own gates on the results"),
                                ("report", do_report, "write reports/CORNER/receivers.md, driver.md and wires.md")):
        step = commands.add_parser(name, help=text)
        step.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
        step.set_defaults(handler=handler)

    step = commands.add_parser("bench", help="a signoff [[bench]] command")
    step.add_argument("bench", choices=sorted(bench.BENCHES))
    step.add_argument("cell")
    step.set_defaults(handler=do_bench)
    return top


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except ERRORS as error:
        print(f"polar {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
