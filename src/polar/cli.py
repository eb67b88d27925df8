import argparse
import csv
import os
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from .run import corners, files, gates, kit, netlist, ngspice
from .run.corners import Corner
from .library import liberty, libwrite, table
from .receiver import bench, cbcm, characterise, compare, studies
from .tables import drivercheck, nldm, outputcurrent, sinkcheck, sinks
from .net import cases, ceff, modal, netcheck, nets, rcdeck, reference, spef, verilog, wire, wirecheck
from .sta import opensta, playback, playcheck, sdf, stacheck

ERRORS = (bench.BenchError, cbcm.MethodError, cbcm.StateError, ceff.CeffError, characterise.CharacteriseError,
          gates.CompareError, kit.KitError, liberty.LibertyError, libwrite.LibraryWriteError, modal.ModalError,
          outputcurrent.OutputError, netlist.NetlistError, nets.NetsError, ngspice.SimulationError, nldm.NldmError,
          cases.CaseError, rcdeck.PlaybackError, reference.ReferenceError, sinks.SinkError, spef.SpefError, studies.StudiesError,
          table.TableError, verilog.VerilogError, wire.WireError, opensta.OpenStaError, sdf.SdfError, playback.PlaybackError, KeyError)
WRITTEN_VIEW = characterise.WRITTEN_VIEW
STUDY_VIEWS = ("plain",)
CASES = Path("tests/cases/trees")
ROUTED = Path("tests/cases/routed/designs.toml")
SCOPES = {"sample": "sample", "every-pin": "every pin"}
REPORTS = ("receivers", "driver", "sinks", "wires", "nets", "sta", "playback")


def cell_pins(cells) -> dict[str, list[str]]:
    return {cell: list(cbcm.cell_states(cell).pins) for cell in cells}


def planned_studies(scope: str, cells=None) -> studies.Studies:
    """The studies of a scope over every built cell, kept to the cells given."""
    built = cbcm.built_cells()
    chosen = studies.studies_for(scope, cell_pins(built))
    return chosen.within(cells) if cells is not None else chosen


def library_path(corner: Corner, root: Path = Path("build")) -> Path:
    return root / "lib" / corner.name / f"{libwrite.LIBRARY_PREFIX}{corner.liberty_corner}.lib"


def command_line() -> str:
    return " ".join(["polar", *sys.argv[1:]])


# COMMANDS

def do_netlists(arguments) -> int:
    cells = cbcm.built_cells()
    for view in netlist.VIEWS:
        written = netlist.build_view(view, cells)
        print(f"wrote {len(written)} netlists to {netlist.view_folder(view)}")
    return 0


def do_characterise(arguments) -> int:
    corner = corners.corner(arguments.corner)
    cells = arguments.cells or cbcm.built_cells()
    views = arguments.view or [WRITTEN_VIEW]
    chosen = planned_studies(SCOPES[arguments.studies], cells)
    summary = characterise.characterise(corner, views, cells, chosen, arguments.jobs,
                                        command=command_line())
    print(f"processes = {summary['processes']}")
    print(f"wall_seconds = {summary['wall_seconds']}")
    return 0


def do_driver(arguments) -> int:
    corner = corners.corner(arguments.corner)
    summary = nldm.characterise(corner, arguments.jobs, command=command_line())
    current = outputcurrent.characterise(corner, command=command_line())
    print(f"output current sweeps = {len(current['edges'])} in {current['wall_seconds']} s")
    print(f"processes = {summary['processes']}")
    print(f"wall_seconds = {summary['wall_seconds']}")
    return 0


def do_sinks(arguments) -> int:
    corner = corners.corner(arguments.corner)
    summary = sinks.characterise(corner, arguments.jobs, arguments.cells or None, command=command_line())
    print(f"processes = {summary['processes']}")
    print(f"tran_runs = {summary['tran_runs']}")
    print(f"wall_seconds = {summary['wall_seconds']}")
    return 0


def do_lib(arguments) -> int:
    corner = corners.corner(arguments.corner)
    cells = cbcm.built_cells()
    results = characterise.read_results(corner.name, WRITTEN_VIEW, cells)
    header = liberty.load(kit.KIT, corner)
    figures = {}
    for cell, result in results.items():
        misses = compare.cell_misses(result)
        if misses:
            for miss in misses:
                print(f"left out {cell}: {miss}")
            continue
        figures[cell] = characterise.pin_figures(result, header)

    arcs = {}
    driver = nldm.arc_tables(nldm.read_result(corner.name), header)
    if driver is None:
        print(f"left out {nldm.DRIVER} {nldm.INPUT} to {nldm.OUTPUT}: a grid cell misses the arc bound")
    elif nldm.DRIVER in figures:
        arcs[nldm.DRIVER] = [driver]
    for cell in sinks.built_arcs():
        if cell not in figures:
            continue
        written, left = sinks.arc_tables(sinks.read_result(corner.name, cell), header)
        for related_pin, pin, ratio in left:
            print(f"left out {cell} {related_pin} to {pin}: a grid cell misses the arc bound, "
                  f"{ratio:.3g} of it")
        if written:
            arcs[cell] = written
    path = library_path(corner)
    name = path.stem
    libwrite.write_library(header, figures, cells, path, library_name=name, arcs=arcs)
    print(f"wrote {path} with {len(figures)} cells and {sum(map(len, arcs.values()))} arcs")
    return 0


def do_wires(arguments) -> int:
    started = time.monotonic()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    corner = corners.corner(arguments.corner)
    header = liberty.load(kit.KIT, corner)
    written = liberty.read_header(library_path(corner), cbcm.built_cells())
    transition = rcdeck.ramp_transition(header, corner.reference_slew)
    listed = nets.listed_cases(CASES, ROUTED)
    trees = {name: nets.case_tree(case) for name, case in listed.items()}

    folder = wirecheck.results_folder(corner.name)
    wirecheck.run_path(corner.name).unlink(missing_ok=True)
    for name in listed:
        (folder / f"{name}.json").unlink(missing_ok=True)
    results, entries = rcdeck.run_cases(trees, header, written, transition, arguments.jobs,
                                        Path("build/runs") / f"{corner.name}_wires")
    for name, result in results.items():
        files.write_json(folder / f"{name}.json", result)

    summary = {
        "command": command_line(), "started": stamp, "corner": corner.name, "cases": list(listed),
        "workers": arguments.jobs, "wall_seconds": round(time.monotonic() - started, 1),
        **ngspice.totals(entries), "model_loads": 0,
        "runs": sorted(entries, key=lambda entry: entry["deck"]),
    }
    files.write_json(wirecheck.run_path(corner.name), summary)
    print(f"processes = {summary['processes']}")
    print(f"wall_seconds = {summary['wall_seconds']}")
    return 0


def do_reference(arguments) -> int:
    corner = corners.corner(arguments.corner)
    written = liberty.read_header(library_path(corner), cbcm.built_cells())
    summary = nets.run_references(corner, nets.listed_cases(CASES, ROUTED), written, arguments.jobs,
                                  command=command_line())
    print(f"processes = {summary['processes']}")
    print(f"wall_seconds = {summary['wall_seconds']}")
    return 0


def do_loop(arguments) -> int:
    corner = corners.corner(arguments.corner)
    written = liberty.read_header(library_path(corner), cbcm.built_cells())
    listed = nets.listed_cases(CASES, ROUTED)
    summary = nets.run_loop(corner, listed, written, arguments.jobs, command=command_line())
    refused = [name for name, result in nets.read_models(corner.name, listed).items() if isinstance(result, str)]
    print(f"cases = {len(listed)}, refused = {len(refused)}")
    print(f"process_seconds = {summary['process_seconds']}")
    print(f"wall_seconds = {summary['wall_seconds']}")
    return 0


def do_sta(arguments) -> int:
    corner = corners.corner(arguments.corner)
    path = library_path(corner)
    written = liberty.read_header(path, cbcm.built_cells())
    generated = opensta.tree_cases(nets.listed_cases(CASES, ROUTED))
    summary = opensta.run_cases(corner.name, generated, path, written, nets.read_models(corner.name, generated),
                                arguments.jobs, command=command_line())
    print(f"cases = {len(generated)}, refused by the loop = {len(summary['refused'])}")
    print(f"processes = {summary['processes']}")
    print(f"wall_seconds = {summary['wall_seconds']}")
    return 0


def do_playback(arguments) -> int:
    corner = corners.corner(arguments.corner)
    path = library_path(corner)
    written = liberty.read_header(path, cbcm.built_cells())
    listed = nets.listed_cases(CASES, ROUTED)
    summary = playback.run_cases(corner, listed, path, written, nets.read_models(corner.name, listed), arguments.jobs,
                                 command=command_line())
    print(f"cases = {len(listed)}, refused by the loop = {len(summary['refused'])}")
    print(f"processes = {summary['processes']}, sink instances = {summary['sink_instances']}")
    print(f"process_seconds = {summary['process_seconds']}")
    print(f"wall_seconds = {summary['wall_seconds']}")
    return 0


DCALC_COLUMNS = ("net", "edge", "sink", "cell", "pin", "delay_ps", "slew_ps", "elmore_delay_ps", "two_pole_delay_ps",
                 "two_pole_slew_ps", "input_slew_ps", "total_ff", "ceff1_ff", "ceff2_ff", "tail_ohm", "output_ff",
                 "rd_ohm", "load", "pi_near_ff", "pi_resistance_ohm", "pi_far_ff", "pin_delay_ps", "pin_slew_ps",
                 "flags")


def dcalc_rows(results: dict[str, ceff.EdgeResult]) -> list[dict]:
    rows = []
    for edge, result in results.items():
        for sink in result.sinks:
            rows.append({
                "net": result.net, "edge": edge, "sink": sink.name, "cell": sink.cell, "pin": sink.pin,
                "delay_ps": f"{sink.delay * 1e12:.3f}", "slew_ps": f"{sink.slew * 1e12:.3f}",
                "elmore_delay_ps": f"{sink.elmore_delay * 1e12:.3f}",
                "two_pole_delay_ps": f"{sink.two_pole_delay * 1e12:.3f}",
                "two_pole_slew_ps": f"{sink.two_pole_slew * 1e12:.3f}",
                "input_slew_ps": f"{result.input_slew * 1e12:.3f}",
                "total_ff": f"{result.total_capacitance * 1e15:.4f}", "ceff1_ff": f"{result.ceff * 1e15:.4f}",
                "ceff2_ff": f"{result.second_capacitance * 1e15:.4f}", "tail_ohm": f"{result.tail_resistance:.2f}",
                "output_ff": f"{result.output_capacitance * 1e15:.4f}",
                "rd_ohm": f"{result.driver_resistance:.2f}", "load": result.load.kind,
                "pi_near_ff": f"{result.pi.near * 1e15:.4f}", "pi_resistance_ohm": f"{result.pi.resistance:.3f}",
                "pi_far_ff": f"{result.pi.far * 1e15:.4f}", "pin_delay_ps": f"{result.pin_delay * 1e12:.3f}",
                "pin_slew_ps": f"{result.pin_slew * 1e12:.3f}", "flags": "; ".join(result.flags),
            })
    return rows


def print_net(tree: spef.RcTree, module: verilog.Module, results: dict[str, ceff.EdgeResult], arguments,
              path: Path) -> None:
    print(f"net {tree.net} of {module.name}, input slew {arguments.input_slew:g} ps, corner {arguments.corner}, "
          f"{path}")
    for edge, result in results.items():
        pi = result.pi
        print(f"{edge}: total {result.total_capacitance * 1e15:.3f} fF, pi {pi.near * 1e15:.3f} fF "
              f"{pi.resistance:.2f} ohm {pi.far * 1e15:.3f} fF taken as {result.load.kind.replace('_', ' ')}, "
              f"Rd {result.driver_resistance:.1f} ohm, Ceff1 {result.ceff * 1e15:.3f} fF, "
              f"Ceff2 {result.second_capacitance * 1e15:.3f} fF, tail {result.tail_resistance:.1f} ohm, "
              f"output {result.output_capacitance * 1e15:.3f} fF, "
              f"pin delay {result.pin_delay * 1e12:.2f} ps, pin slew {result.pin_slew * 1e12:.2f} ps, "
              f"flags: {'; '.join(result.flags) or 'none'}")
    rows = dcalc_rows(results)
    width = max(16, *(len(row["sink"]) for row in rows))
    print(f"{'sink':{width}s} {'edge':4s} {'delay_ps':>9s} {'slew_ps':>9s} {'elmore_delay_ps':>15s}")
    for row in rows:
        print(f"{row['sink']:{width}s} {row['edge']:4s} {row['delay_ps']:>9s} {row['slew_ps']:>9s} "
              f"{row['elmore_delay_ps']:>15s}")


def do_dcalc(arguments) -> int:
    if not arguments.input_slew > 0:
        print(f"polar dcalc: input slew {arguments.input_slew} ps is not positive", file=sys.stderr)
        return 1
    started = time.monotonic()
    corner = corners.corner(arguments.corner)
    design = spef.read_design_file(Path(arguments.spef))
    module = verilog.top(verilog.read_file(Path(arguments.verilog)), arguments.top)
    path = Path(arguments.liberty) if arguments.liberty else library_path(corner)
    cells = liberty.cell_names(path)
    selection = nets.select(design, module, cells, arguments.net)
    reasons = ", ".join(f"{count} {reason}" for reason, count in selection.reasons().items())
    if not selection.timed:
        raise nets.NetsError(f"{design.source}: no net to time; skipped {reasons}")
    written = liberty.read_header(path, cells)
    tables = ceff.driver_tables(written)
    current = outputcurrent.read_file(Path(arguments.output_current) if arguments.output_current
                                      else outputcurrent.result_path(corner.name))
    if current.corner != corner.name:
        raise outputcurrent.OutputError(f"the output current was measured at {current.corner}, "
                                        f"not at {corner.name}")

    rows, timing = [], []
    drivers = {tree.driver.instance for tree in selection.timed.values()}
    for tree in selection.timed.values():
        results = ceff.net_delays(tree, written, current, arguments.input_slew * 1e-12, tables)
        print_net(tree, module, results, arguments, path)
        rows += dcalc_rows(results)
        if arguments.sdf:
            loads, unknown = sdf.output_loads(tree, written, module, design)
            for output, reason in unknown.items():
                if output.split("/")[0] not in drivers:
                    print(f"left out of the SDF: the arcs of {output}, which {reason}")
            figures = sdf.arc_figures(tree, results, written, loads, left_out=unknown)
            timing.append(sdf.net_timing(tree, results, figures, written))
        print()
    seconds = time.monotonic() - started
    print(f"timed {len(selection.timed)} of {len(design.nets)} nets in {seconds:.2f} s after imports, "
          f"{len(selection.timed) / seconds:.1f} nets per second")
    print(f"skipped {len(selection.skipped)} nets" + (":" if selection.skipped else ""))
    for reason, count in selection.reasons().items():
        print(f"{count:8d}  {reason}")
    if arguments.csv:
        with open(arguments.csv, "w", newline="") as file:
            writer = csv.DictWriter(file, fieldnames=DCALC_COLUMNS)
            writer.writeheader()
            writer.writerows(rows)
        print(f"wrote {arguments.csv}")
    if arguments.sdf:
        sdf.write(sdf.joined(timing, module.name), Path(arguments.sdf))
        print(f"wrote {arguments.sdf}")
    return 0


def do_check(arguments) -> int:
    corner = corners.corner(arguments.corner)
    cells = cbcm.built_cells()
    results = characterise.read_results(corner.name, WRITTEN_VIEW, cells)
    study = {view: characterise.read_results(corner.name, view, cells) for view in STUDY_VIEWS}
    run = characterise.read_run(corner.name)
    pins = cell_pins(cells)
    chosen = planned_studies("sample")
    failed = 0
    listed = nets.listed_cases(CASES, ROUTED)
    wires = wirecheck.read_results(corner.name, listed)
    listed_misses = wirecheck.read_listed()
    driver = nldm.read_result(corner.name)
    header = liberty.load(kit.KIT, corner)
    sweep = characterise.corner_sweep(corner, header)
    driver_plan = drivercheck.planned_counts(nldm.kit_grid(header), header)
    found = [*compare.gates(results, chosen), compare.shipped_gate(results, WRITTEN_VIEW),
             *compare.receiver_gates(run, pins, chosen, (WRITTEN_VIEW, *STUDY_VIEWS), sweep),
             drivercheck.between_gate(driver), *drivercheck.count_gates(nldm.read_run(corner.name), driver_plan),
             wirecheck.pi_gate(wires, listed_misses), wirecheck.listed_gate(wires, listed_misses)]
    chosen_arcs = sinks.built_arcs()
    sink_results = sinks.read_results(corner.name, chosen_arcs)
    found += [sinkcheck.between_gate(sink_results),
              *sinkcheck.count_gates(sinks.read_run(corner.name),
                                     sinkcheck.planned_counts(header, chosen_arcs), list(chosen_arcs))]
    written = liberty.read_header(library_path(corner), cells)
    trees = {name: nets.case_tree(case) for name, case in listed.items()}
    transition = rcdeck.ramp_transition(header, corner.reference_slew)
    found += wirecheck.count_gates(wirecheck.read_run(corner.name), listed,
                                   wirecheck.planned_counts(trees, written, transition))
    tables = ceff.driver_tables(written)
    references = nets.read_references(corner.name, listed)
    models = nets.read_models(corner.name, listed)
    found += [netcheck.accuracy_gate(models, references, listed), netcheck.refused_gate(models, listed),
              netcheck.last_interval_gate(models, listed, tables), netcheck.grid_load_gate(models, listed, tables),
              netcheck.shielded_gate(models, listed),
              *netcheck.count_gates(nets.read_run(corner.name), listed,
                                    netcheck.planned_counts(listed, written, tables, corner))]
    generated = opensta.tree_cases(listed)
    stored = opensta.read_results(corner.name, opensta.timed_cases(generated, models))
    collected = stacheck.collect(generated, models, references, stored, written)
    found += [*stacheck.gates(collected), stacheck.count_gate(opensta.read_run(corner.name), generated)]
    played = playcheck.keyed(playback.read_results(corner.name, opensta.timed_cases(listed, models)), models, listed)
    found += [playcheck.a1_gate(models, played, listed), *playcheck.a9_gates(played),
              *playcheck.count_gates(playback.read_run(corner.name), listed, playback.planned(listed, models, written))]
    for gate in found:
        print(gate.line())
        failed += not gate.passed

    # The plain view is a study with no model written, so its median is printed and not gated
    for view, view_results in study.items():
        print(compare.shipped_gate(view_results, view).study_line())
    for line in drivercheck.miss_lines(driver):
        print(line)
    for line in sinkcheck.miss_lines(sink_results):
        print(line)
    for line in wirecheck.listed_lines(wires, listed_misses) + wirecheck.study_lines(wires):
        print(line)
    for line in (netcheck.study_lines(models, references, listed) + stacheck.study_lines(collected)
                 + playcheck.study_lines(models, played, references, listed)):
        print(line)
    for gate in found:
        if not gate.passed:
            print(f"failed gate: {gate.name}")
    print(f"POLAR CHECK {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


def do_report(arguments) -> int:
    parts = arguments.parts or REPORTS
    unknown = [part for part in parts if part not in REPORTS]
    if unknown:
        print(f"polar report: {unknown[0]} is not one of {', '.join(REPORTS)}", file=sys.stderr)
        return 1
    corner = corners.corner(arguments.corner)
    folder = Path("reports") / corner.name
    if "receivers" in parts:
        cells = cbcm.built_cells()
        results = characterise.read_results(corner.name, WRITTEN_VIEW, cells)
        study = {view: characterise.read_results(corner.name, view, cells) for view in STUDY_VIEWS}
        run = characterise.read_run(corner.name)
        scope = (run.get("studies") or {}).get("scope")
        chosen = studies.studies_for(scope, cell_pins(cells))

        # The every-pin figures of make study go beside the CI sample's, not over them
        where = folder / "study" if chosen.scope == "every pin" else folder
        text = compare.report(results, study, run, chosen, corner.name, command_line(), where)
        path = where / "receivers.md"
        gates.write_report(text, path)
        print(f"wrote {path}")

    if "driver" in parts:
        header = liberty.load(kit.KIT, corner)
        text = drivercheck.report(nldm.read_result(corner.name), nldm.read_run(corner.name), header,
                                  corner.name, command_line())
        path = folder / "driver.md"
        gates.write_report(text, path)
        print(f"wrote {path}")

    if "sinks" in parts:
        header = liberty.load(kit.KIT, corner)
        chosen = sinks.built_arcs()
        text = sinkcheck.report(sinks.read_results(corner.name, chosen), sinks.read_run(corner.name),
                                header, corner.name, command_line())
        path = folder / "sinks.md"
        gates.write_report(text, path)
        print(f"wrote {path}")

    listed = nets.listed_cases(CASES, ROUTED)
    if "wires" in parts:
        wires = wirecheck.read_results(corner.name, listed)
        text = wirecheck.report(wires, wirecheck.read_run(corner.name), listed, corner.name,
                                command_line())
        path = folder / "wires.md"
        gates.write_report(text, path)
        print(f"wrote {path}")

    if "nets" in parts:
        written = liberty.read_header(library_path(corner), cbcm.built_cells())
        text = netcheck.report(nets.read_models(corner.name, listed),
                               nets.read_references(corner.name, listed), nets.read_run(corner.name),
                               listed, ceff.driver_tables(written), corner.name, command_line(),
                               nets.read_loop_run(corner.name))
        path = folder / "nets.md"
        gates.write_report(text, path)
        print(f"wrote {path}")

    if "sta" in parts:
        written = liberty.read_header(library_path(corner), cbcm.built_cells())
        generated = opensta.tree_cases(listed)
        models = nets.read_models(corner.name, generated)
        collected = stacheck.collect(generated, models, nets.read_references(corner.name, generated),
                                     opensta.read_results(corner.name, opensta.timed_cases(generated, models)),
                                     written)
        text = stacheck.report(collected, opensta.read_run(corner.name), corner.name, command_line())
        path = folder / "sta.md"
        gates.write_report(text, path)
        print(f"wrote {path}")

    if "playback" in parts:
        models = nets.read_models(corner.name, listed)
        played = playcheck.keyed(playback.read_results(corner.name, opensta.timed_cases(listed, models)), models,
                                 listed)
        text = playcheck.report(models, played, nets.read_references(corner.name, listed), listed,
                                playback.read_run(corner.name), corner.name, command_line())
        path = folder / "playback.md"
        gates.write_report(text, path)
        print(f"wrote {path}")
    return 0


def do_bench(arguments) -> int:
    settings = bench.signoff()
    corner = corners.corner(settings.corner)
    figures = bench.BENCHES[arguments.bench](arguments.cell, settings, corner)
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
    step.add_argument("--studies", choices=sorted(SCOPES), default="sample",
                      help="run the studies on the CI sample or on every pin (default: sample)")
    step.add_argument("cells", nargs="*", help="full cell names (default: every cell with states)")
    step.set_defaults(handler=do_characterise)

    step = commands.add_parser("driver", help="clkbuf_8 delay and slew tables, with grid refinement")
    step.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    step.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    step.set_defaults(handler=do_driver)

    step = commands.add_parser("sinks", help="sink clock arc tables, with grid refinement")
    step.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    step.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    step.add_argument("cells", nargs="*", help="full cell names (default: every sink with arcs)")
    step.set_defaults(handler=do_sinks)

    step = commands.add_parser("wires", help="wire models of every case against its RC tree in ngspice")
    step.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    step.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    step.set_defaults(handler=do_wires)

    step = commands.add_parser("reference", help="transistor-level decks of every case, both edges")
    step.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    step.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    step.set_defaults(handler=do_reference)

    step = commands.add_parser("loop", help="the effective-capacitance loop on every case, stored for check and report")
    step.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    step.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="worker processes")
    step.set_defaults(handler=do_loop)

    step = commands.add_parser("sta", help="OpenSTA's three calculators on every generated case, and our SDF read back")
    step.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    step.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="OpenSTA processes at once")
    step.set_defaults(handler=do_sta)

    step = commands.add_parser("playback", help="OpenSTA's written path decks of every case, rewritten and run in ngspice")
    step.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    step.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="processes at once")
    step.set_defaults(handler=do_playback)

    step = commands.add_parser("dcalc", help="per-sink delay and slew of the nets that clkbuf_8 drives")
    step.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    step.add_argument("--input-slew", type=float, required=True, help="driver input slew in ps")
    step.add_argument("--liberty", help="our written Liberty (default: the build's of the corner)")
    step.add_argument("--output-current", help="clkbuf_8's measured output current (default: the build's of the corner)")
    step.add_argument("--top", help="module of the Verilog (default: the one no other instantiates)")
    step.add_argument("--net", action="append",
                      help="time this net only, repeated for more than one (default: every net clkbuf_8 drives)")
    step.add_argument("--csv", help="write one row per net, sink and edge to this file")
    step.add_argument("--sdf", help="write the driver, wire and sink clock arcs of the timed nets as SDF 3.0")
    step.add_argument("spef", help="SPEF of one net or of the whole design")
    step.add_argument("verilog", help="structural Verilog of the same design")
    step.set_defaults(handler=do_dcalc)

    for name, handler, text in (("lib", do_lib, "write our Liberty from the results"),
                                ("check", do_check, "run our own gates on the results"),
                                ("report", do_report,
                                 "write reports/CORNER/receivers.md, driver.md, sinks.md, wires.md, nets.md, sta.md and playback.md")):
        step = commands.add_parser(name, help=text)
        step.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
        step.set_defaults(handler=handler)
        if name == "report":
            step.add_argument("parts", nargs="*", metavar="part",
                              help=f"reports to write, of {', '.join(REPORTS)} (default: all)")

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
