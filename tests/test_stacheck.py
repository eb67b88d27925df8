import math

import pytest

from polar.sta import opensta, sdf, stacheck
from polar.run.gates import CompareError

PS = 1e-12
EDGES = ("rise", "fall")
ARCS = opensta.NetArcs(("drv/A", "drv/X"), (("drv/X", "s1/CLK"),),
                       {("s1/CLK", "s1/Q"): {"rise": "rise", "fall": "rise"}})


def figures(driver=100.0, wire=5.0, sink=300.0) -> dict:
    """Delay and slew of each arc of ARCS, in ps, the same on both edges."""
    return {key: {edge: {"delay": value * PS, "slew": value / 2 * PS} for edge in EDGES}
            for key, value in (("drv/A drv/X", driver), ("drv/X s1/CLK", wire), ("s1/CLK s1/Q", sink))}


# A3

@pytest.mark.parametrize("ours, theirs, error", [(0.0, 0.0, 0.0), (1.0, 0.0, math.inf), (-1.0, 0.0, math.inf),
                                                 (110.0, 100.0, 0.1), (90.0, 100.0, -0.1)])
def test_relative_error(ours, theirs, error):
    assert stacheck.relative_error(ours, theirs) == pytest.approx(error, rel=1e-12, abs=0)


def test_a3_items_sort_each_arc_by_kind():
    items = stacheck.a3_items(figures(driver=110.0, wire=4.0, sink=300.0), figures(), ARCS, "case")
    assert [len(items[kind]) for kind in stacheck.KINDS] == [4, 4, 4]
    assert all(value == pytest.approx(0.1, rel=1e-12, abs=0) for value, _ in items["driver"])
    assert all(value == pytest.approx(-0.2, rel=1e-12, abs=0) for value, _ in items["wire"])
    assert all(value == 0 for value, _ in items["sink clock arc"])


def test_an_arc_on_one_side_only_is_refused():
    theirs = figures()
    del theirs["drv/X s1/CLK"]
    with pytest.raises(CompareError, match="one side only"):
        stacheck.a3_items(figures(), theirs, ARCS, "case")


def test_a_garbled_figure_is_refused():
    theirs = figures()
    theirs["drv/A drv/X"]["rise"]["slew"] = "12"
    with pytest.raises(CompareError, match="not a number"):
        stacheck.a3_items(figures(), theirs, ARCS, "case")


def test_an_unknown_arc_is_refused():
    with pytest.raises(CompareError, match="not one of"):
        stacheck.arc_kind(ARCS, "drv/X s2/CLK")


@pytest.mark.parametrize("values", [[0.02, -0.3, 0.07], [0.07, -0.3, 0.02], [-0.3, 0.07, 0.02]])
def test_a3_median_is_the_middle_absolute_error_in_any_order(values):
    items = {kind: [(value, f"{kind} {index}") for index, value in enumerate(values)] for kind in stacheck.KINDS}
    gates = stacheck.a3_gates(items)
    assert [gate.value for gate in gates] == [pytest.approx(0.07, rel=1e-12, abs=0)] * 3
    assert all(gate.passed for gate in gates)
    assert all("30.0%" in gate.where for gate in gates)


@pytest.mark.parametrize("median, passed", [(0.0999, True), (0.1, True), (0.1001, False)])
def test_a3_bound_just_either_side(median, passed):
    items = {kind: [(0.0, "low"), (median, "middle"), (-0.5, "high")] for kind in stacheck.KINDS}
    assert [gate.passed for gate in stacheck.a3_gates(items)] == [passed] * 3


def test_a3_with_no_figures_of_a_kind_fails():
    items = {"driver": [(0.0, "one")], "wire": [(0.0, "one")], "sink clock arc": []}
    assert [gate.passed for gate in stacheck.a3_gates(items)] == [True, True, False]


def test_read_back_with_no_arrivals_fails():
    assert not stacheck.readback_gate([]).passed


# AGAINST THE REFERENCE

@pytest.mark.parametrize("ours, theirs, found", [(100.0, 110.0, "theirs"), (110.0, 100.0, "ours"),
                                                 (100.0, 100.0, None), (110.0, 110.0, None)])
def test_parted_names_the_side_beyond_the_bound(ours, theirs, found):
    reference = {"drv/A drv/X": {edge: {"delay": 100.0 * PS, "slew": 50.0 * PS} for edge in EDGES}}
    mine = figures(driver=ours)
    other = figures(driver=theirs)
    for edge in EDGES:
        mine["drv/A drv/X"][edge]["slew"] = other["drv/A drv/X"][edge]["slew"] = 50.0 * PS
    parted = stacheck.parted(mine, other, reference, ARCS, "case")
    if found is None:
        assert parted == []
    else:
        assert [label for label, _, _, _ in parted] == ["case drv/A drv/X rise delay", "case drv/A drv/X fall delay"]
        assert {kind for _, kind, _, _ in parted} == {"driver"}
        beyond = [(mine_ratio > 1, other_ratio > 1) for _, _, mine_ratio, other_ratio in parted]
        assert beyond == [(found == "ours", found == "theirs")] * 2


# READ BACK

def timing(edge: str | None) -> sdf.TimingFile:
    return sdf.TimingFile("case", (
        sdf.CellPath("drv", "buffer", "A", None, "X", sdf.Delay(100 * PS, 120 * PS), driver=True),
        sdf.CellPath("s1", "sink", "CLK", edge, "Q", sdf.Delay(300 * PS, 400 * PS))),
        (sdf.Interconnect("drv/X", "s1/CLK", sdf.Delay(5 * PS, 7 * PS)),))


@pytest.mark.parametrize("edge, rise, fall", [
    ("posedge", 405, 505), ("negedge", 1127 + 300, 1127 + 400), (None, 405, 1127 + 400)])
def test_expected_arrivals_follow_the_clock_edge(edge, rise, fall):
    found = stacheck.expected_arrivals(timing(edge))
    assert found["drv/X"] == {"rise": (pytest.approx(100 * PS, abs=0, rel=1e-12), 1),
                              "fall": (pytest.approx(1120 * PS, abs=0, rel=1e-12), 1)}
    assert found["s1/CLK"]["fall"] == (pytest.approx(1127 * PS, abs=0, rel=1e-12), 2)
    assert found["s1/Q"]["rise"] == (pytest.approx(rise * PS, abs=0, rel=1e-12), 3)
    assert found["s1/Q"]["fall"] == (pytest.approx(fall * PS, abs=0, rel=1e-12), 3)


@pytest.mark.parametrize("share, passed", [(0.99, True), (1.01, False)])
def test_read_back_just_either_side_of_its_tolerance(share, passed):
    expected = {"drv/X": {edge: (100 * PS, 1) for edge in EDGES}}
    tolerance = stacheck.readback_tolerance(100 * PS, 1)
    measured = {"drv/X": {"rise": 100 * PS, "fall": 100 * PS + share * tolerance}}
    gate = stacheck.readback_gate(stacheck.readback_items(expected, measured, "case"))
    assert gate.passed is passed
    assert gate.where == "case drv/X fall"


def test_read_back_tolerance_grows_with_the_values_summed():
    one, three = (stacheck.readback_tolerance(400 * PS, terms) for terms in (1, 3))
    assert three > 3 * sdf.RESOLUTION / 2 > one > sdf.RESOLUTION / 2


@pytest.mark.parametrize("order", [1, -1])
def test_read_back_worst_in_either_order(order):
    expected = {pin: {edge: (100 * PS, 1) for edge in EDGES} for pin in ("a", "b")}
    measured = {"a": {edge: 100 * PS for edge in EDGES}, "b": {"rise": 100 * PS, "fall": 100.01 * PS}}
    items = stacheck.readback_items(expected, measured, "case")[::order]
    assert stacheck.readback_gate(items).where == "case b fall"


def test_read_back_without_a_pin_fails():
    with pytest.raises(CompareError, match="no arrival"):
        stacheck.readback_items({"a": {edge: (1.0, 1) for edge in EDGES}}, {}, "case")


# REPORT

def test_histogram_counts_each_kind_into_its_bin():
    items = {"driver": [(0.01, "a"), (-0.03, "b")], "wire": [(0.6, "c"), (math.inf, "d")],
             "sink clock arc": [(0.0, "e")]}
    rows = stacheck.histogram_rows(items)
    assert "| +0 to +2% | 1 | 0 | 1 |" in rows
    assert "| -5 to -2% | 1 | 0 | 0 |" in rows
    assert "| +50% and above | 0 | 2 | 0 |" in rows


# COUNTS

@pytest.mark.parametrize("processes, refused, passed", [(7, {}, True), (8, {}, True), (9, {}, False),
                                                       (4, {"b": "refused"}, True), (5, {"b": "refused"}, False)])
def test_process_count_just_either_side_of_the_plan(processes, refused, passed):
    run = {"cases": ["a", "b"], "processes": processes, "refused": refused}
    assert stacheck.count_gate(run, ["a", "b"]).passed is passed


@pytest.mark.parametrize("run", [{"cases": ["a"], "processes": 4, "refused": {}},
                                 {"cases": ["a", "b"], "processes": "8", "refused": {}},
                                 {"processes": 8, "refused": {}}, {"cases": ["a", "b"], "processes": 8},
                                 {"cases": ["a", "b"], "processes": 8, "refused": {"c": "refused"}}])
def test_a_stale_or_garbled_run_is_refused(run):
    with pytest.raises(CompareError):
        stacheck.count_gate(run, ["a", "b"])
