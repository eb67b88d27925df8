import math
import re
import subprocess
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from polar.run import corners, ngspice
from polar.run.netlist import Subcircuit
from polar.library import liberty
from polar.library.liberty import LibertyError, read_header
from polar.tables import nldm
from polar.tables.nldm import NldmError, Sampled

SMALL = Path(__file__).parent / "cases" / "liberty" / "small.lib"


@pytest.fixture(scope="module")
def kit_header(kit_tt_header):
    return kit_tt_header


@pytest.fixture(scope="module")
def small_header(tmp_path_factory):
    return read_header(SMALL, ("cell_buf", "cell_flop"), tmp_path_factory.mktemp("small"))


# GRID

def test_kit_grid_is_the_clkbuf_8_tables_own(kit_header):
    grid = nldm.kit_grid(kit_header)
    reference = [entry for entry in kit_header.cells[nldm.DRIVER].timing if entry.kind == "cell_rise"][0]
    assert grid.index_1 == tuple(reference.table.index_1)
    assert grid.index_2 == tuple(reference.table.index_2)
    assert len(grid.index_1) == 7 and len(grid.index_2) == 7


def test_kit_grid_of_tables_that_disagree_raises(kit_header):
    cell = kit_header.cells[nldm.DRIVER]
    timing = [replace(entry, table=liberty.Table(entry.table.index_1, [2 * y for y in entry.table.index_2],
                                                 entry.table.values))
              if entry.kind == "fall_transition" else entry for entry in cell.timing]
    header = replace(kit_header, cells={nldm.DRIVER: replace(cell, timing=timing)})
    with pytest.raises(NldmError, match="one grid"):
        nldm.kit_grid(header)


def test_kit_grid_without_a_table_raises(kit_header):
    cell = kit_header.cells[nldm.DRIVER]
    timing = [entry for entry in cell.timing if entry.kind != "rise_transition"]
    header = replace(kit_header, cells={nldm.DRIVER: replace(cell, timing=timing)})
    with pytest.raises(NldmError, match="rise_transition"):
        nldm.kit_grid(header)


def test_kit_grid_without_the_cell_raises(kit_header):
    with pytest.raises(NldmError, match="no cell"):
        nldm.kit_grid(replace(kit_header, cells={}))


def test_doubled_axis():
    # midpoints (1 + 2) / 2 and (2 + 4) / 2
    assert nldm.doubled([1.0, 2.0, 4.0]) == [1.0, 1.5, 2.0, 3.0, 4.0]


# LEVELS AND EDGE

def test_levels_are_read_per_edge(small_header):
    # small.lib: input 55 / 45, output 52 / 48, lower 25 / 15, upper 75 / 85, derate 0.5
    assert nldm.levels(small_header, "rise") == nldm.Levels(0.55, 0.52, 0.25, 0.75, 0.5)
    assert nldm.levels(small_header, "fall") == nldm.Levels(0.45, 0.48, 0.15, 0.85, 0.5)


@pytest.mark.parametrize("line, attribute", [
    ("input_threshold_pct_rise : 55.0;", "input_threshold_pct_rise"),
    ("slew_upper_threshold_pct_fall : 85.0;", "slew_upper_threshold_pct_fall"),
    ("slew_derate_from_library : 0.5;", "slew_derate_from_library"),
])
@pytest.mark.parametrize("edit", ["missing", "garbled"])
def test_threshold_reader_names_file_and_attribute(tmp_path, line, attribute, edit):
    text = SMALL.read_text()
    assert line in text
    changed = text.replace(line, "" if edit == "missing" else line.replace(line.split(":")[1].strip(), "fifty;"))
    path = tmp_path / "thresholds.lib"
    path.write_text(changed)
    with pytest.raises(LibertyError) as error:
        read_header(path, ("cell_buf",), tmp_path / "cache")
    assert str(path.resolve()) in str(error.value) and attribute in str(error.value)


def test_input_edge_of_the_kit_ramp(kit_header):
    # the kit's waveform runs 0 to 1 in transition / 0.6: 50 ps gives 83.33 ps, mid-swing at 41.67 ps
    voltages, times = nldm.input_edge(kit_header, 0.05)
    assert list(voltages) == [0.0, 0.5, 1.0]
    assert times == pytest.approx([0.0, 41.6667e-12, 83.3333e-12], rel=1e-5, abs=0)


# DECK

def subcircuit() -> Subcircuit:
    return Subcircuit(nldm.DRIVER, ["A", "VGND", "VNB", "VPB", "VPWR", "X"], ["X0 X A VGND VNB nfet"],
                      Path("/nowhere/clkbuf_8.spice"))


def test_row_deck_measures_both_edges_at_the_library_levels(small_header):
    deck = nldm.row_deck("row", small_header, "* header", subcircuit(), 0.4, [1e-15, 5e-15])
    text = deck.text
    assert text.splitlines()[0].startswith("Driver table row of")
    assert deck.loops == {kind: 2 for kind in nldm.KINDS}
    assert "foreach load 1.000000000e-15 5.000000000e-15" in text
    assert "Xsky130_fd_sc_hd__clkbuf_8 a vgnd vgnd vpwr vpwr x sky130_fd_sc_hd__clkbuf_8" in text

    # VDD 1.65: rise input 55% 0.9075 V, output 52% 0.858 V, slew from 25% 0.4125 V to 75% 1.2375 V
    rise, fall = text.split("* RISE")[1].split("* FALL")
    assert "meas tran input when v(a)=0.907500 rise=1" in rise
    assert "meas tran output when v(x)=0.858000 rise=1" in rise
    assert "meas tran first when v(x)=0.412500 rise=1" in rise
    assert "meas tran second when v(x)=1.237500 rise=1" in rise
    assert 'echo "cell_rise_$index = $&delay"' in rise

    # fall input 45% 0.7425 V, output 48% 0.792 V, slew from 85% 1.4025 V down to 15% 0.2475 V
    assert "meas tran input when v(a)=0.742500 fall=1" in fall
    assert "meas tran output when v(x)=0.792000 fall=1" in fall
    assert "meas tran first when v(x)=1.402500 fall=1" in fall
    assert "meas tran second when v(x)=0.247500 fall=1" in fall
    assert "let slew = (second - first) / 0.5" in fall
    assert 'echo "fall_transition_$index = $&slew"' in fall


def test_row_deck_input_falls_from_the_supply(small_header):
    deck = nldm.row_deck("row", small_header, "* header", subcircuit(), 0.4, [1e-15])
    fall = deck.text.split("* FALL")[1]
    vector = re.search(r"alter @va\[pwl\] = \[ (.*?) \]", fall).group(1).split()
    levels = [float(value) for value in vector[1::2]]
    assert levels[0] == pytest.approx(1.65, rel=1e-6, abs=0) and levels[-1] == pytest.approx(0.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("loads", [[], [0.0], [-1e-15], [float("nan")], [1e-15, float("inf")]])
def test_row_deck_refuses_loads(small_header, loads):
    with pytest.raises(NldmError):
        nldm.row_deck("row", small_header, "* header", subcircuit(), 0.4, loads)


def test_row_deck_refuses_a_port_it_can_not_drive(small_header):
    cell = replace(subcircuit(), ports=["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"])
    with pytest.raises(NldmError, match="port B"):
        nldm.row_deck("row", small_header, "* header", cell, 0.4, [1e-15])


# DECLARED TRANS

def test_row_deck_declares_a_search_and_a_fine_tran_per_edge_and_load(small_header):
    deck = nldm.row_deck("row", small_header, "* header", subcircuit(), 0.4, [1e-15, 5e-15])

    # small.lib's waveform at 0.4 ends at 0.26 + 0.25 (1.3 - 0.26) = 0.52 from 0.004, so 5.16 ps,
    # and the search stop is 20 ps + 5.16 ps + 20 ns
    stop = 20.02516e-9
    declared = [figure for item in deck.transients for figure in (item.stop, item.max_step, item.runs)]
    assert declared == pytest.approx([stop, 50e-12, 2, stop, stop / 100_000, 2] * 2, rel=1e-12, abs=0)
    assert deck.runs == 8
    assert deck.simulated == pytest.approx(8 * stop, rel=1e-12, abs=0)
    assert f"tran 5.000000e-11 {stop:.12e} 0 5.000000e-11" in deck.text
    assert f"let stop = {stop:.12e}" in deck.text


def test_search_window_read_from_the_voltage_is_refused_before_start(kit_header, monkeypatch, tmp_path):
    # The last point of the rising edge is at 1.8 V, so the search pass would run to 1.8 s in 50 ps steps
    monkeypatch.setattr(nldm, "search_stop", lambda points: points[-1][1] + nldm.SEARCH_WINDOW)
    deck = nldm.row_deck("wrong_window", kit_header, "* header", subcircuit(), 0.0531329, [2e-15, 20e-15])
    assert deck.transients[0].stop == pytest.approx(1.8 + 20e-9, rel=1e-12, abs=0)

    monkeypatch.setattr(subprocess, "run", lambda *arguments, **options: pytest.fail("ngspice was started"))
    started = time.monotonic()
    with pytest.raises(ngspice.SimulationError, match=r"^wrong_window: tran to 1\.8 s at a maximum step of 5e-11 s "
                                                      r"is 3\.60000000?4e\+10 steps, past the step limit of 100000$"):
        ngspice.run(deck, tmp_path)
    assert time.monotonic() - started < 1
    assert not (tmp_path / "wrong_window").exists()


def test_fine_pass_past_the_step_limit_fails_on_its_error_line(small_header, monkeypatch, tmp_path):
    path = tmp_path / "buffer.spice"
    path.write_text(f".subckt {nldm.DRIVER} A VGND VNB VPB VPWR X\nR1 A X 100\n.ends\n")
    cell = replace(subcircuit(), path=path)

    # The deck reads the limit when it is built. The runner keeps its own, which the
    # search pass of 401 steps is within.
    monkeypatch.setattr(ngspice, "STEP_LIMIT", 100)
    deck = nldm.row_deck("fine_guard", small_header, "* header", cell, 0.4, [1e-15])
    with pytest.raises(ngspice.SimulationError, match=r"^fine_guard: ngspice output line \d+: error: rise fine pass "
                                                      r"at load 0 to \S+ s in steps of \S+ s is past the step "
                                                      r"limit of 100$"):
        ngspice.run(deck, tmp_path / "runs")
    assert "points =" not in (tmp_path / "runs" / "fine_guard" / "ngspice.out").read_text()


def test_characterise_on_a_fresh_root_gets_past_clearing_old_results(kit_header, monkeypatch, tmp_path):
    class Started(Exception):
        pass

    def run_all(*arguments, **options):
        raise Started

    # Neither the driver tables nor the run summary exist under a fresh root
    monkeypatch.setattr(liberty, "load", lambda *arguments, **options: kit_header)
    monkeypatch.setattr(nldm.netlist, "netlist_path", lambda *arguments, **options: tmp_path / "clkbuf_8.spice")
    monkeypatch.setattr(nldm.netlist, "read_subcircuit", lambda *arguments, **options: subcircuit())
    monkeypatch.setattr(nldm, "header_lines", lambda *arguments, **options: "* header")
    monkeypatch.setattr(ngspice, "run_all", run_all)
    with pytest.raises(Started):
        nldm.characterise(corners.corner("tt"), 1, root=tmp_path)
    assert not nldm.results_folder("tt", tmp_path).exists()


# MISS RATIO

@pytest.mark.parametrize("model, measured, inside", [
    # 2.5% of 100 ps is 2.5 ps, above the 1 ps floor
    (102.5e-12, 100e-12, True),
    (102.51e-12, 100e-12, False),
    (97.49e-12, 100e-12, False),
    # 2.5% of 10 ps is 0.25 ps, below the 1 ps floor
    (10.99e-12, 10e-12, True),
    (11.01e-12, 10e-12, False),
])
def test_miss_ratio_at_half_the_arc_bound(model, measured, inside):
    assert (nldm.miss_ratio(model, measured) <= 1) == inside


# REFINEMENT

def linear(x, y):
    return 50e-12 + 10e-12 * x + 100e-12 * y


def sampled(function, index_1=(0.0, 1.0, 2.0, 3.0, 4.0, 5.0), index_2=(0.0, 0.1, 0.3, 0.7)):
    axis_1, axis_2 = nldm.doubled(list(index_1)), nldm.doubled(list(index_2))
    grid = np.array([[function(x, y) for y in axis_2] for x in axis_1])
    return Sampled(axis_1, axis_2, {kind: grid.copy() for kind in nldm.KINDS})


def bump(centre, half_width, height):
    """A triangle that is zero at both ends of an interval and peaks at its midpoint."""
    return lambda value: height * max(0.0, 1 - abs(value - centre) / half_width)


def test_linear_table_needs_no_point():
    refinement = nldm.refine(sampled(linear))
    assert refinement.added == [] and refinement.misses == []
    assert refinement.rows == [0, 2, 4, 6, 8, 10] and refinement.columns == [0, 2, 4, 6]


def test_bend_on_the_first_axis_gets_its_point():
    # 10 ps at 2.5, the midpoint of [2, 3]; the worst point of the line is at load 0, where the
    # figure is 50 + 25 + 10 = 85 ps and half the bound 2.125 ps: 10 / 2.125 = 4.71
    peak = bump(2.5, 0.5, 10e-12)
    refinement = nldm.refine(sampled(lambda x, y: linear(x, y) + peak(x)))
    assert [(entry.axis, entry.value) for entry in refinement.added] == [(1, 2.5)]
    assert refinement.added[0].at == 0.0
    assert refinement.added[0].ratio == pytest.approx(10 / 2.125, rel=1e-9, abs=0)
    assert refinement.misses == []


def test_bend_on_the_second_axis_gets_its_point():
    # 10 ps at 0.5, the midpoint of [0.3, 0.7]
    peak = bump(0.5, 0.2, 10e-12)
    refinement = nldm.refine(sampled(lambda x, y: linear(x, y) + peak(y)))
    assert [(entry.axis, entry.value) for entry in refinement.added] == [(2, 0.5)]
    assert refinement.misses == []


def test_larger_bend_is_refined_first():
    # 6 ps and 12 ps bumps at 1.5 and 3.5, in both orders of size
    for small, large in ((1.5, 3.5), (3.5, 1.5)):
        peaks = (bump(small, 0.5, 6e-12), bump(large, 0.5, 12e-12))
        refinement = nldm.refine(sampled(lambda x, y: linear(x, y) + peaks[0](x) + peaks[1](x)))
        assert [entry.value for entry in refinement.added] == [large, small]


@pytest.mark.parametrize("along_first, along_second, axis, value", [
    (2.0e-12, 1.5e-12, 1, 2.5),
    (1.5e-12, 2.0e-12, 2, 0.5),
])
def test_miss_at_a_cell_centre_goes_to_the_axis_that_misses_more(along_first, along_second, axis, value):
    # On a flat 100 ps table half the bound is about 2.55 ps: each edge alone stays inside
    # (2.0 and 1.5 ps) and the centre of [2, 3] by [0.3, 0.7] misses by 3.5 ps
    first, second = bump(2.5, 0.5, along_first), bump(0.5, 0.2, along_second)
    refinement = nldm.refine(sampled(lambda x, y: 100e-12 + first(x) + second(y)))
    assert [(entry.axis, entry.value) for entry in refinement.added] == [(axis, value)]
    assert refinement.added[0].ratio == pytest.approx(3.5 / (0.025 * 103.5), rel=1e-9, abs=0)
    assert refinement.misses == []


def test_bends_past_the_limit_are_listed_not_passed():
    # 10 ps bumps at the midpoints of four intervals: 3 points, and one column of cells left missing
    peaks = [bump(centre, 0.5, 10e-12) for centre in (0.5, 1.5, 2.5, 3.5)]
    refinement = nldm.refine(sampled(lambda x, y: linear(x, y) + sum(peak(x) for peak in peaks)))
    assert len(refinement.added) == 3 and all(entry.axis == 1 for entry in refinement.added)
    left = {miss.index_1 for miss in refinement.misses}
    assert len(left) == 1
    low, high = left.pop()
    assert high - low == 1.0 and low + 0.5 not in [entry.value for entry in refinement.added]
    # 10 ps against max(5% of at most 170 ps, 2 ps): past the whole arc bound too
    assert refinement.arc_misses and all(miss.arc_ratio > 1 for miss in refinement.misses)


def test_sampled_refuses_a_grid_without_midpoints():
    with pytest.raises(NldmError):
        Sampled([0.0, 1.0], [0.0, 0.5, 1.0], {"cell_rise": np.ones((2, 3))})
    with pytest.raises(NldmError):
        Sampled([0.0, 0.5, 1.0, 1.5], [0.0, 0.5, 1.0], {"cell_rise": np.ones((4, 3))})


@pytest.mark.parametrize("rows, columns", [(1, 3), (3, 1)])
def test_doubled_grid_of_one_by_three_is_refused(rows, columns):
    with pytest.raises(NldmError, match=f"doubled grid of {rows} by {columns} points"):
        Sampled([0.0, 0.5, 1.0][:rows], [0.0, 0.5, 1.0][:columns], {"cell_rise": np.ones((rows, columns))})


def test_sampled_refuses_garbled_figures():
    with pytest.raises(NldmError):
        Sampled([0.0, 0.5, 1.0], [0.0, 0.5, 1.0], {"cell_rise": np.ones((3, 2))})
    values = np.ones((3, 3))
    values[1][2] = math.nan
    with pytest.raises(NldmError):
        Sampled([0.0, 0.5, 1.0], [0.0, 0.5, 1.0], {"cell_rise": values})


# WRITTEN ARC

def result_of(table: Sampled, refinement: nldm.Refinement) -> dict:
    return {
        "time_scale": 1e-9, "capacitance_scale": 1e-12,
        "index_1": table.index_1, "index_2": table.index_2,
        "values": {kind: values.tolist() for kind, values in table.values.items()},
        "refinement": {"rows": refinement.rows, "columns": refinement.columns,
                       "added": [vars(entry) for entry in refinement.added],
                       "misses": [vars(entry) for entry in refinement.misses]},
    }


def test_arc_tables_in_library_units(kit_header):
    peak = bump(2.5, 0.5, 10e-12)
    table = sampled(lambda x, y: linear(x, y) + peak(x))
    arc = nldm.arc_tables(result_of(table, nldm.refine(table)), kit_header)
    assert arc.template == "polar_delay_7x4"
    assert arc.index_1 == (0.0, 1.0, 2.0, 2.5, 3.0, 4.0, 5.0)
    # at (2.5, 0.3): 50 + 25 + 30 + 10 = 115 ps, 0.115 ns
    assert arc.tables["cell_fall"][3][2] == pytest.approx(0.115, rel=1e-6, abs=0)
    assert (arc.pin, arc.related_pin, arc.timing_sense) == ("X", "A", "positive_unate")


def test_arc_that_misses_the_bound_is_left_out(kit_header):
    peaks = [bump(centre, 0.5, 10e-12) for centre in (0.5, 1.5, 2.5, 3.5)]
    table = sampled(lambda x, y: linear(x, y) + sum(peak(x) for peak in peaks))
    assert nldm.arc_tables(result_of(table, nldm.refine(table)), kit_header) is None


def test_garbled_result_raises(kit_header):
    table = sampled(linear)
    result = result_of(table, nldm.refine(table))
    del result["values"]["cell_fall"]
    with pytest.raises(NldmError):
        nldm.arc_tables(result, kit_header)
    result = result_of(table, nldm.refine(table))
    del result["refinement"]["rows"]
    with pytest.raises(NldmError):
        nldm.arc_tables(result, kit_header)


@pytest.mark.parametrize("rows", [[0, 2, 4, 6, 8, 10, 11, 13], [0, 2, 4, 6, 8], [0, 4, 2, 6, 8, 10], [0, 2, 2, 4, 6, 8, 10]])
def test_refined_grid_off_the_samples_raises(kit_header, rows):
    table = sampled(linear)
    result = result_of(table, nldm.refine(table))
    result["refinement"]["rows"] = rows
    with pytest.raises(NldmError, match="refined grid"):
        nldm.arc_tables(result, kit_header)


def test_input_edge_that_is_not_monotonic_raises(kit_header):
    waveform = kit_header.driver_waveform
    table = liberty.Table(waveform.table.index_1, waveform.table.index_2,
                          [list(reversed(row)) for row in waveform.table.values])
    header = replace(kit_header, driver_waveform=replace(waveform, table=table))
    with pytest.raises(NldmError, match="monotonic"):
        nldm.input_edge(header, 0.05)
