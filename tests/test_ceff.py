import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.optimize import brentq

from invented import invented_header, rc_crossing
from polar.run import corners, ngspice
from polar.library import liberty
from polar.library.table import Table
from polar.tables import outputcurrent
from polar.tables.outputcurrent import OutputCurrent
from polar.net import ceff, nets, rcdeck, wire
from polar.net.rcdeck import Thresholds
from polar.net.spef import Connection, RcTree

CORNER = corners.corner("tt")
FEMTO = 1e-15
PICO = 1e-12
LEVELS = Thresholds(driver=0.5, sink=0.5, lower=0.2, upper=0.8, derate=1.0)
SOURCE = 300.0
OWN = 10.0
LOADS = [1, 2, 5, 10, 20, 50, 100, 200, 400]
SLEWS = [0, 20, 50]
RAMPS = [0, 20, 50, 200]

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "polar_hd__tt_025C_1v80.lib"
BUILD = ROOT / "build"
TREES = ROOT / "tests" / "cases" / "trees"
ROUTED = ROOT / "tests" / "cases" / "routed" / "designs.toml"

# The pieces' logarithms sum to two ulps over R ln 4, so an exactly ideal driver falls just below zero


# IDEAL DRIVER

def step_tables(own: float = 0.0, loads=LOADS) -> ceff.DriverTables:
    """A step behind 300 ohm into each load and the driver's own capacitance, at every input slew."""
    delay = [[SOURCE * (load + own) * FEMTO * math.log(2) for load in loads] for _ in SLEWS]
    slew = [[SOURCE * (load + own) * FEMTO * math.log(4) for load in loads] for _ in SLEWS]
    index_1, index_2 = [value * PICO for value in SLEWS], [load * FEMTO for load in loads]
    delay_table, slew_table = Table(index_1, index_2, delay), Table(index_1, index_2, slew)
    return ceff.DriverTables("ideal", {"rise": delay_table, "fall": delay_table},
                             {"rise": slew_table, "fall": slew_table})


def ramp_tables() -> ceff.DriverTables:
    """Ramps behind 300 ohm into loads, index_1 each ramp's 20 to 80% slew."""
    delay, slew = [], []
    for ramp in RAMPS:
        transition = ramp * PICO
        delay.append([rc_crossing(0.5, SOURCE * load * FEMTO, transition) - transition / 2 for load in LOADS])
        slew.append([rc_crossing(0.8, SOURCE * load * FEMTO, transition) - rc_crossing(0.2, SOURCE * load * FEMTO,
                                                                                  transition) for load in LOADS])
    index_1 = [0.6 * ramp * PICO for ramp in RAMPS]
    index_2 = [load * FEMTO for load in LOADS]
    delay_table, slew_table = Table(index_1, index_2, delay), Table(index_1, index_2, slew)
    return ceff.DriverTables("ramp", {"rise": delay_table, "fall": delay_table},
                             {"rise": slew_table, "fall": slew_table})


def output_current(fractions, rise, fall=None, vdd: float = 1.0) -> OutputCurrent:
    fractions = np.asarray(fractions, dtype=float)
    currents = {"rise": np.asarray(rise, dtype=float), "fall": np.asarray(rise if fall is None else fall, dtype=float)}
    return OutputCurrent("ideal", "tt", vdd, {edge: fractions for edge in ceff.EDGES}, currents)


def linear_current() -> OutputCurrent:
    """A rail of 1 V behind 300 ohm."""
    fractions = np.linspace(0.0, 1.0, 11)
    return output_current(fractions, (1.0 - fractions) / SOURCE)


def pi_net(near=50.0, resistance=500.0, far=150.0) -> tuple[RcTree, wire.NetModel]:
    tree = RcTree(net="r10", nodes=("drv:X", "s1:CLK"), parent=(-1, 0), resistance=(0.0, resistance),
                  ground=(near * FEMTO, 0.0), driver=Connection("drv:X", "O", cell="ideal"),
                  loads=(Connection("s1:CLK", "I", cell="sink"),), coupling=(), design="r10", ports=())
    return tree, wire.analyse(tree, {"s1:CLK": far * FEMTO})


def lumped_net(capacitance: float) -> tuple[RcTree, wire.NetModel]:
    tree = RcTree(net="lumped", nodes=("drv:X",), parent=(-1,), resistance=(0.0,), ground=(capacitance,),
                  driver=Connection("drv:X", "O", cell="ideal"), loads=(), coupling=(), design="lumped", ports=())
    return tree, wire.analyse(tree, {})


def ideal_circuit(tmp_path, own: float) -> dict[str, float]:
    """A step behind 300 ohm into the driver's own capacitance and the pi of 50 fF, 500 ohm and 150 fF."""
    lines = rcdeck.source_lines("rise", "source", 1e-15)
    lines += [f"Rdriver source pin {SOURCE:g}", "Cnear pin 0 50f", "Rwire pin far 500", "Cfar far 0 150f"]
    if own:
        lines.append(f"Cown pin 0 {own:g}f")
    measures = (rcdeck.pin_lines("pin", "source", "pin", "rise", LEVELS)
                + rcdeck.delay_lines("far_delay", "source", "far", "rise", LEVELS)
                + rcdeck.slew_lines("far_slew", "far", "rise", LEVELS))
    text = ngspice.render("rctree", case=f"step with {own:g} fF of its own", circuits="\n".join(lines),
                          step="0.05p", stop="3n", max_step="0.05p", measures="\n".join(measures))
    deck = ngspice.Deck(f"ideal_{own:g}", text, scalars=("pin_delay", "pin_slew", "far_delay", "far_slew"),
                        max_points=200_000, transients=(ngspice.Transient(3e-9, 0.05e-12),))
    return ngspice.run(deck, tmp_path).scalars


def exactly_ideal():
    """The driver's own capacitance of 0, which the pieces' rounding leaves a hair below zero, and of 10 fF."""
    return [0.0, OWN]


@pytest.mark.parametrize("share, refused", [(0.9e-9, False), (1.1e-9, True)])
def test_own_capacitance_rounding_limit(share, refused):
    # 80 fF with the driver's own capacitance that far below zero
    load = 80.0
    tables = step_tables(-share * load, loads=[load / 2, load, 2 * load])
    if refused:
        with pytest.raises(ceff.CeffError, match="no capacitance of its own"):
            ceff.output_capacitance(tables, linear_current(), "rise", 20 * PICO, load * FEMTO, LEVELS, "ideal")
    else:
        assert ceff.output_capacitance(tables, linear_current(), "rise", 20 * PICO, load * FEMTO, LEVELS,
                                       "ideal") == 0.0


@pytest.mark.parametrize("own", exactly_ideal())
def test_ideal_driver_has_its_own_capacitance(own):
    for load in (5.0, 80.0, 200.0):
        found = ceff.output_capacitance(step_tables(own), linear_current(), "rise", 20 * PICO, load * FEMTO, LEVELS,
                                        "ideal")
        assert found / FEMTO == pytest.approx(own, abs=1e-3), load


@pytest.mark.parametrize("own", exactly_ideal())
@pytest.mark.parametrize("edge", ceff.EDGES)
def test_lumped_load_on_the_ideal_driver(own, edge):
    capacitance = 80 * FEMTO
    tree, model = lumped_net(capacitance)
    result = ceff.edge_delays(tree, model, step_tables(own), linear_current(), LEVELS, edge, 20 * PICO)
    constant = SOURCE * (capacitance + own * FEMTO)
    assert result.ceff == pytest.approx(capacitance, rel=1e-6, abs=0)
    assert result.pin_delay == pytest.approx(constant * math.log(2), rel=1e-3, abs=0)
    assert result.pin_slew == pytest.approx(constant * math.log(4), rel=1e-3, abs=0)
    assert result.tail_resistance == pytest.approx(SOURCE, rel=1e-9, abs=0)


@pytest.mark.parametrize("own", exactly_ideal())
def test_lumped_load_second_capacitance_is_the_load(own):
    capacitance = 80 * FEMTO
    tree, model = lumped_net(capacitance)
    result = ceff.edge_delays(tree, model, step_tables(own), linear_current(), LEVELS, "rise", 20 * PICO)
    assert result.second_capacitance == pytest.approx(capacitance, rel=1e-6, abs=0)


@pytest.mark.parametrize("own", exactly_ideal())
def test_pi_on_the_ideal_driver_against_ngspice(tmp_path, own):
    tree, model = pi_net()
    result = ceff.edge_delays(tree, model, step_tables(own), linear_current(), LEVELS, "rise", 20 * PICO)
    measured = ideal_circuit(tmp_path, own)
    ours = {"pin_delay": result.pin_delay, "pin_slew": result.pin_slew,
            "far_delay": result.sinks[0].delay, "far_slew": result.sinks[0].slew}
    for name, value in ours.items():
        assert value == pytest.approx(measured[name], rel=0.01, abs=0), name


# CEFF2 BY HAND

def pi_by_hand(pin: float, resistance: float, far: float):
    """Pin and far node of a step behind 300 ohm into the pi from rest, as functions of time."""
    matrix = np.array([[-(1 / SOURCE + 1 / resistance) / pin, 1 / (resistance * pin)],
                       [1 / (resistance * far), -1 / (resistance * far)]])

    def voltages(time):
        return 1.0 - expm(matrix * time) @ np.ones(2)
    return voltages


def pin_crossing(voltages, fraction: float) -> float:
    return brentq(lambda time: voltages(time)[0] - fraction, 0.0, 1e-9, xtol=1e-22, rtol=1e-14)


def hand_result(own: float):
    tree, model = pi_net()
    result = ceff.edge_delays(tree, model, step_tables(own), linear_current(), LEVELS, "rise", 20 * PICO)
    voltages = pi_by_hand((50 + own) * FEMTO, 500.0, 150 * FEMTO)
    return result, voltages, pin_crossing(voltages, 0.5), pin_crossing(voltages, 0.8)


@pytest.mark.parametrize("own", exactly_ideal())
def test_pin_crossings_by_hand(own):
    result, _, first, second = hand_result(own)
    assert result.start == pytest.approx(0.0, abs=1e-18)
    assert result.join == pytest.approx(first, rel=1e-6, abs=0)
    assert result.later == pytest.approx(second, rel=1e-6, abs=0)


@pytest.mark.parametrize("own", exactly_ideal())
def test_second_capacitance_by_hand(own):
    result, voltages, first, second = hand_result(own)
    change = voltages(second) - voltages(first)
    hand = (50 * FEMTO * change[0] + 150 * FEMTO * change[1]) / (0.8 - 0.5)
    assert result.second_capacitance == pytest.approx(hand, rel=1e-6, abs=0)


# CEFF2 FLAGS

def test_second_below_first_is_flagged(monkeypatch):
    tree, model = pi_net()
    plain = ceff.edge_delays(tree, model, step_tables(OWN), linear_current(), LEVELS, "rise", 20 * PICO)
    assert "Ceff2 below Ceff1" not in plain.flags
    iterate = ceff.iterate_current

    # Ceff1 five times over lies above the Ceff2 of 274 fF
    def raised(*arguments, **keywords):
        drive = iterate(*arguments, **keywords)
        return dataclasses.replace(drive, capacitance=5 * drive.capacitance)

    monkeypatch.setattr(ceff, "iterate_current", raised)
    result = ceff.edge_delays(tree, model, step_tables(OWN), linear_current(), LEVELS, "rise", 20 * PICO)
    assert result.second_capacitance < result.ceff
    assert "Ceff2 below Ceff1" in result.flags


def test_second_beyond_the_table_is_extrapolated():
    tree, model = pi_net()
    whole = ceff.edge_delays(tree, model, step_tables(OWN), linear_current(), LEVELS, "rise", 20 * PICO)
    short = ceff.edge_delays(tree, model, step_tables(OWN, LOADS[:7]), linear_current(), LEVELS, "rise",
                             20 * PICO)
    assert whole.flags == ()
    assert whole.ceff < LOADS[6] * FEMTO < whole.second_capacitance
    assert "Ceff2 beyond the table" in short.flags and "total capacitance beyond the table" in short.flags
    assert "Ceff1 beyond the table" not in short.flags

    # The tables are straight in the load, so extrapolation changes no figure
    for name in ("ceff", "second_capacitance", "pin_delay", "pin_slew", "table_delay", "table_slew"):
        assert getattr(short, name) == pytest.approx(getattr(whole, name), rel=1e-9, abs=0), name
    assert short.sinks[0].delay == pytest.approx(whole.sinks[0].delay, rel=1e-9, abs=0)


# LUMPED LOAD MEETS THE TABLE

def strong_current() -> OutputCurrent:
    """Three times the ideal driver on a rise, and a fall that saturates up to 60% of the swing."""
    fractions = np.linspace(0.0, 1.0, 21)
    rise = 3 * (1.0 - fractions) / SOURCE
    fall = np.where(fractions < 0.6, 4 - fractions / 0.6, 3 * (1 - fractions) / 0.4) / SOURCE
    return output_current(fractions, rise, fall)


@pytest.mark.parametrize("levels", [LEVELS, Thresholds(driver=0.5, sink=0.5, lower=0.1, upper=0.9, derate=1.0),
                                    Thresholds(driver=0.5, sink=0.5, lower=0.1, upper=0.9, derate=0.8)])
@pytest.mark.parametrize("edge", ceff.EDGES)
@pytest.mark.parametrize("load", [33.0, 50.0])
def test_lumped_pin_meets_the_table(levels, edge, load):
    tables = step_tables(OWN)
    tree, model = lumped_net(load * FEMTO)
    result = ceff.edge_delays(tree, model, tables, strong_current(), levels, edge, 20 * PICO)
    assert result.output_capacitance > 0
    assert result.ceff == pytest.approx(load * FEMTO, rel=1e-6, abs=0)
    assert result.join / PICO == pytest.approx(tables.value("delay", edge, 20 * PICO, load * FEMTO, "") / PICO,
                                               abs=0.1)
    assert result.pin_slew / PICO == pytest.approx(tables.value("slew", edge, 20 * PICO, load * FEMTO, "") / PICO,
                                                   abs=0.1)


def test_tail_resistance_at_the_delay_fraction():
    # A fall at a threshold of 40% of VDD is 60% of its swing, where the current is 10 mA
    levels = Thresholds(driver=0.4, sink=0.5, lower=0.2, upper=0.8, derate=1.0)
    tree, model = lumped_net(50 * FEMTO)
    result = ceff.edge_delays(tree, model, step_tables(OWN), strong_current(), levels, "fall", 20 * PICO)
    assert result.tail_resistance == pytest.approx(0.4 * 1.0 / 10e-3, rel=1e-9, abs=0)


# TWO-POLE STUDY

@pytest.mark.parametrize("edge, start, fraction", [("rise", -10.0, 0.45), ("fall", -30.0, 0.55)])
def test_two_pole_figures_of_one_pole(edge, start, fraction):
    # Pin delay 30 ps at 40% of VDD and slew 60 ps are a ramp of 100 ps through one 40 ps pole
    levels = Thresholds(driver=0.4, sink=0.45, lower=0.2, upper=0.8, derate=1.0)
    response = wire.Response((-1 / (40 * PICO),), (1 / (40 * PICO),))
    delay, slew = ceff.two_pole_figures(response, 30 * PICO, 60 * PICO, levels, edge)
    assert delay == pytest.approx((start * PICO + rc_crossing(fraction, 40 * PICO, 100 * PICO)), rel=1e-9, abs=0)
    assert slew == pytest.approx(rc_crossing(0.8, 40 * PICO, 100 * PICO) - rc_crossing(0.2, 40 * PICO, 100 * PICO),
                                 rel=1e-9, abs=0)


# COMMITTED CASES

@pytest.fixture(scope="module")
def library():
    return liberty.read_header(LIBRARY, liberty.cell_names(LIBRARY))


@pytest.fixture(scope="module")
def measured():
    return outputcurrent.read("tt", BUILD)


@pytest.fixture(scope="module")
def listed():
    return nets.listed_cases(TREES, ROUTED)


def delay_miss(case: str, edge: str, figure: float, limit: float):
    return pytest.param(case, edge, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason=f"{case} {edge}: the tree crosses the delay threshold {figure:.3g} ps after the table's delay "
               f"at Ceff1, against a bound of {limit:.3g} ps"))


@pytest.mark.parametrize("case, edge", [delay_miss("spine_c", "rise", 12.6, 0.889),
                                        delay_miss("spine_c", "fall", 3.66, 0.923),
                                        delay_miss("last_interval_b", "rise", 37.8, 3.75),
                                        delay_miss("last_interval_b", "fall", 24.9, 4.26)])
def test_tree_delay_crossing_is_the_table_delay(library, measured, listed, case, edge):
    tables = ceff.driver_tables(library)
    tree = nets.case_tree(listed[case])
    result = ceff.net_delays(tree, library, measured, nets.case_slew(listed[case], tables, CORNER), tables)[edge]
    bound = 0.1 * max(2 * PICO, 0.05 * result.table_delay)
    assert abs(result.join - result.table_delay) <= bound


# GRID LOAD

def grid_result(library, measured, edge):
    tables = ceff.driver_tables(library)
    load = tables.index_2[4]
    tree, model = lumped_net(load)
    slew = CORNER.reference_slew
    return tables, load, slew, ceff.edge_delays(tree, model, tables, measured, rcdeck.thresholds(library, edge),
                                                edge, slew)


@pytest.mark.parametrize("edge", ceff.EDGES)
def test_grid_load_meets_the_table(library, measured, edge):
    tables, load, slew, result = grid_result(library, measured, edge)
    assert result.steps <= 2
    assert result.ceff == pytest.approx(load, rel=1e-6, abs=0)
    assert result.table_delay == pytest.approx(tables.value("delay", edge, slew, load, ""), rel=1e-9, abs=0)
    assert result.pin_delay / PICO == pytest.approx(result.table_delay / PICO, abs=0.1)
    assert result.pin_slew / PICO == pytest.approx(result.table_slew / PICO, abs=0.1)
    assert not [flag for flag in result.flags if flag.startswith("Ceff1")]


@pytest.mark.parametrize("edge", ceff.EDGES)
def test_grid_load_second_capacitance_is_the_load(library, measured, edge):
    _, load, _, result = grid_result(library, measured, edge)
    assert result.second_capacitance == pytest.approx(load, rel=1e-6, abs=0)


# CURRENT PIECES

def test_straight_current_is_one_source():
    # 2 mA falling straight to 0 at the rail is 1.8 V behind 900 ohm
    fractions = np.linspace(0.0, 1.0, 6)
    current = output_current(fractions, 2e-3 * (1 - fractions), vdd=1.8)
    pieces = ceff.current_pieces(current, "rise", 0.29, "line")
    assert [piece[:2] for piece in pieces][:2] == [(0.29, 0.4), (0.4, 0.5)]
    assert pieces[-1][:2] == (0.98, 1.0)
    for low, high, resistance, target in pieces:
        assert resistance == pytest.approx(900.0, rel=1e-9, abs=0)
        assert target == pytest.approx(1.0, rel=1e-9, abs=0)


def test_two_slopes_meet_the_current_at_each_break():
    # 2 mA at 0, 1.35 mA at 0.65 and 0 at the rail, so the piece from 0.6 to 0.7 is a chord
    def hand(fraction):
        return 2e-3 - 1e-3 * fraction if fraction <= 0.65 else 1.35e-3 * (1 - fraction) / 0.35

    current = output_current([0.0, 0.65, 1.0], [2e-3, 1.35e-3, 0.0], vdd=1.8)
    pieces = ceff.current_pieces(current, "rise", 0.0, "knee")
    assert [piece[0] for piece in pieces] == [0.0, *ceff.CURRENT_BREAKS]
    for low, high, resistance, target in pieces:
        for fraction in (low, high):
            assert 1.8 * (target - fraction) / resistance == pytest.approx(hand(fraction), rel=1e-9, abs=1e-18)
    below = [piece for piece in pieces if piece[1] <= 0.6]
    above = [piece for piece in pieces if piece[0] >= 0.7]
    assert all(piece[2:] == pytest.approx((1800.0, 2.0), rel=1e-9) for piece in below)
    assert all(piece[2:] == pytest.approx((1.8 * 0.35 / 1.35e-3, 1.0), rel=1e-9) for piece in above)
    chord = next(piece for piece in pieces if piece[0] == 0.6)
    assert chord[2] == pytest.approx(1.8 * 0.1 / (1.4e-3 - 1.35e-3 * 0.3 / 0.35), rel=1e-9, abs=0)


def test_current_time_of_the_ideal_driver():
    current = linear_current()
    assert ceff.current_time(current, "rise", 0.5, 0.8, "ideal") == pytest.approx(SOURCE * math.log(0.5 / 0.2),
                                                                                 rel=1e-12, abs=0)
    assert ceff.current_time(current, "fall", 0.5, 0.83, "ideal") == pytest.approx(SOURCE * math.log(0.5 / 0.17),
                                                                                  rel=1e-12, abs=0)


def test_current_that_does_not_fall_fails_naming_the_net():
    current = output_current([0.0, 0.5, 1.0], [1e-3, 1e-3, 0.0])
    with pytest.raises(ceff.CeffError, match="net flat: rise output current"):
        ceff.current_pieces(current, "rise", 0.0, "flat")


def test_current_in_the_last_interval():
    current = output_current([0.0, 0.4, 0.8, 1.0], [2e-3, 1.8e-3, 1.2e-3, 0.1e-3])
    assert current.current("rise", 0.9) == pytest.approx(0.65e-3, rel=1e-12, abs=0)
    assert current.current("rise", 0.95) == pytest.approx(0.375e-3, rel=1e-12, abs=0)
    assert current.current("fall", 0.2) == pytest.approx(1.9e-3, rel=1e-12, abs=0)
    assert current.current("rise", np.array([0.6, 0.85])).tolist() == pytest.approx([1.5e-3, 0.925e-3], rel=1e-12)

    # The pieces end at 0 A at the rail, below the 0.1 mA that the last sample holds
    low, high, resistance, target = ceff.current_pieces(current, "rise", 0.0, "last")[-1]
    assert (low, high, target) == (0.98, 1.0, pytest.approx(1.0, rel=1e-12))
    assert resistance == pytest.approx(0.02 / 0.21e-3, rel=1e-9, abs=0)


# RECEIVER LOAD

def test_window_capacitance_weights_each_span():
    assert ceff.window_capacitance(1.0, 3.0, LEVELS, "rise") == pytest.approx(2.0, rel=1e-6, abs=0)
    skewed = Thresholds(driver=0.5, sink=0.4, lower=0.2, upper=0.8, derate=1.0)
    assert ceff.window_capacitance(1.0, 3.0, skewed, "rise") == pytest.approx((0.2 + 3 * 0.4) / 0.6, rel=1e-6, abs=0)
    # On a falling edge the sink threshold at 40% of VDD is 60% of the way through
    assert ceff.window_capacitance(1.0, 3.0, skewed, "fall") == pytest.approx((0.4 + 3 * 0.2) / 0.6, rel=1e-6, abs=0)
    assert ceff.window_capacitance(3.0, 1.0, skewed, "fall") == pytest.approx((3 * 0.4 + 0.2) / 0.6, rel=1e-6, abs=0)


@pytest.mark.parametrize("edge", ceff.EDGES)
def test_sink_loads_take_the_receiver_window(library, edge):
    flop, enabled = "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__edfxtp_1"
    tree = RcTree(net="two", nodes=("drv:X", "s1:CLK", "s2:CLK"), parent=(-1, 0, 0), resistance=(0.0, 50.0, 50.0),
                  ground=(1 * FEMTO, 1 * FEMTO, 1 * FEMTO), driver=Connection("drv:X", "O", cell=ceff.kit.DRIVER),
                  loads=(Connection("s1:CLK", "I", cell=flop), Connection("s2:CLK", "I", cell=enabled)),
                  coupling=(), design="two", ports=())

    # The second sink's CLK loses its receiver capacitance
    cells = dict(library.cells)
    pins = dict(cells[enabled].pins)
    pins["CLK"] = dataclasses.replace(pins["CLK"], receiver=None)
    cells[enabled] = dataclasses.replace(cells[enabled], pins=pins)
    header = dataclasses.replace(library, cells=cells)

    loads, flags = ceff.sink_loads(tree, header, edge)
    first, second = library.cells[flop].pins["CLK"].receiver[edge]
    assert loads["s1:CLK"] == pytest.approx((first + second) / 2 * library.capacitance_scale, rel=1e-12, abs=0)
    assert loads["s2:CLK"] == liberty.input_capacitances(header, enabled)["CLK"][edge]
    assert flags == ["s2:CLK has no receiver capacitance"]


# PI CLASSIFICATION

def test_one_resistor_net_is_one_pole():
    # 1 kohm to 2 fF: C_near 0
    tree = RcTree(net="resistor", nodes=("drv:X", "s1:CLK"), parent=(-1, 0), resistance=(0.0, 1000.0),
                  ground=(0.0, 0.0), driver=Connection("drv:X", "O", cell="ideal"),
                  loads=(Connection("s1:CLK", "I", cell="sink"),), coupling=(), design="resistor", ports=())
    model = wire.analyse(tree, {"s1:CLK": 2 * FEMTO})
    load = ceff.classify(model.pi, SOURCE, "resistor")
    assert (load.kind, load.near, load.far) == (ceff.ONE_POLE, 0.0, pytest.approx(2 * FEMTO, rel=1e-6, abs=0))


def test_pi_without_resistance_is_its_total():
    load = ceff.classify(wire.PiModel(30 * FEMTO, 0.0, 70 * FEMTO), SOURCE, "short")
    assert (load.kind, load.near) == (ceff.LUMPED, pytest.approx(100 * FEMTO, rel=1e-6, abs=0))


@pytest.mark.parametrize("pi", [wire.PiModel(math.nan, 100.0, 10 * FEMTO), wire.PiModel(10 * FEMTO, -1.0, 5 * FEMTO),
                                wire.PiModel(0.0, 0.0, 0.0)])
def test_bad_pi_fails_naming_the_net(pi):
    with pytest.raises(ceff.CeffError, match="net bad"):
        ceff.classify(pi, SOURCE, "bad")


def test_resistive_far_side_below_the_limit_is_lumped():
    total = 100 * FEMTO
    just_below = wire.PiModel(50 * FEMTO, 0.999e-3 * SOURCE * total / (50 * FEMTO), 50 * FEMTO)
    just_above = wire.PiModel(50 * FEMTO, 1.001e-3 * SOURCE * total / (50 * FEMTO), 50 * FEMTO)
    assert ceff.classify(just_below, SOURCE, "net").kind == ceff.LUMPED
    assert ceff.classify(just_above, SOURCE, "net").kind == ceff.PI


def test_near_side_below_the_limit_is_one_pole():
    assert ceff.classify(wire.PiModel(0.0999 * FEMTO, 500.0, 99.9001 * FEMTO), SOURCE, "net").kind == ceff.ONE_POLE
    assert ceff.classify(wire.PiModel(0.1001 * FEMTO, 500.0, 99.8999 * FEMTO), SOURCE, "net").kind == ceff.PI


# DRIVER RESISTANCE

@pytest.mark.parametrize("ramp", RAMPS)
@pytest.mark.parametrize("total", [63.0, 200.0])
def test_ramp_behind_a_resistor_gives_that_resistor(ramp, total):
    found = ceff.driver_resistance(ramp_tables(), "rise", 0.6 * ramp * PICO, total * FEMTO, LEVELS, "r10")
    assert found == pytest.approx(SOURCE, rel=1e-3, abs=0)


def test_table_of_falling_delay_gives_no_resistance():
    index_1, index_2 = [10 * PICO, 100 * PICO], [10 * FEMTO, 100 * FEMTO]
    delay = Table(index_1, index_2, [[50 * PICO, 40 * PICO], [60 * PICO, 50 * PICO]])
    slew = Table(index_1, index_2, [[20 * PICO, 60 * PICO], [30 * PICO, 70 * PICO]])
    tables = ceff.DriverTables("odd", {"rise": delay, "fall": delay}, {"rise": slew, "fall": slew})
    with pytest.raises(ceff.CeffError, match="net odd: rise delay rises"):
        ceff.driver_resistance(tables, "rise", 50 * PICO, 50 * FEMTO, LEVELS, "odd")


# DEGENERATE NETS

def test_sink_at_the_driver_node_sees_the_pin():
    tree = RcTree(net="driver", nodes=("drv:X", "s1:CLK"), parent=(-1, 0), resistance=(0.0, 0.0),
                  ground=(5 * FEMTO, 0.0), driver=Connection("drv:X", "O", cell="ideal"),
                  loads=(Connection("s1:CLK", "I", cell="sink"),), coupling=(), design="driver", ports=())
    model = wire.analyse(tree, {"s1:CLK": 2 * FEMTO})
    result = ceff.edge_delays(tree, model, step_tables(OWN), linear_current(), LEVELS, "rise", 20 * PICO)
    assert result.load.kind == ceff.LUMPED
    assert result.ceff == pytest.approx(7 * FEMTO, rel=1e-6, abs=0)
    assert (result.sinks[0].delay, result.sinks[0].slew) == (result.pin_delay, result.pin_slew)


def test_nan_input_slew_fails():
    tree, model = pi_net()
    with pytest.raises(ceff.CeffError, match="input slew nan"):
        ceff.edge_delays(tree, model, step_tables(OWN), linear_current(), LEVELS, "rise", math.nan)


def test_no_convergence_fails_naming_the_net():
    # The driver's own capacitance drops from 1000 fF to 5 fF between 50 and 51 fF, so Ceff1
    # on a pi of 40 fF, 2 kohm and 160 fF swings between 42 and 90 fF for ever
    loads = [10, 50, 51, 100, 200, 400]
    owns = [1000, 1000, 5, 5, 5, 5]
    delay = [[SOURCE * (load + own) * FEMTO * math.log(2) for load, own in zip(loads, owns)]] * 2
    slew = [[SOURCE * (load + own) * FEMTO * math.log(4) for load, own in zip(loads, owns)]] * 2
    index_1, index_2 = [0.0, 50 * PICO], [load * FEMTO for load in loads]
    delay_table, slew_table = Table(index_1, index_2, delay), Table(index_1, index_2, slew)
    tables = ceff.DriverTables("cycling", {"rise": delay_table, "fall": delay_table},
                               {"rise": slew_table, "fall": slew_table})
    tree, model = pi_net(40.0, 2000.0, 160.0)
    with pytest.raises(ceff.CeffError, match="net r10: rise Ceff1 did not converge in 50 steps"):
        ceff.edge_delays(tree, model, tables, linear_current(), LEVELS, "rise", 20 * PICO)


# LOOKUP IN LIBRARY UNITS

def test_driver_lookup_in_the_last_interval_of_both_axes():
    # The committed 5 by 7 table in ns against ns and pF: at 0.66 ns and 0.79 pF,
    # fx = 0.2 and fy = 0.8, which tests/test_table.py works out by hand as 2.910136 ns
    data = tomllib.loads((TREES.parent / "tables" / "k2_5x7.toml").read_text())
    table = Table(data["index_1"], data["index_2"], data["values"])
    tables = ceff.DriverTables("k2", {"rise": table, "fall": table}, {"rise": table, "fall": table}, 1e-9, 1e-12)
    assert tables.value("delay", "rise", 0.66e-9, 0.79e-12, "k2") == pytest.approx(2.910136e-9, rel=1e-9, abs=0)
    assert tables.index_2[-1] == pytest.approx(0.9e-12, rel=1e-6, abs=0)
    assert ceff.outside(tables, 1.6e-9, 0.79e-12, "Ceff1") == ["input slew beyond the table"]


def test_driver_table_of_one_load_fails():
    header = invented_header()
    reference = ceff.liberty.CellReference("one_load", 1.0, {}, [
        ceff.liberty.TimingReference("X", "A", "combinational", "positive_unate", kind,
                                     Table([0.01, 0.1], [0.01], [[0.1], [0.2]]), "one_load_2x1")
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")])
    template = ceff.liberty.TableTemplate("one_load_2x1", *ceff.TEMPLATE_VARIABLES, None, None)
    header = dataclasses.replace(header, cells={"one_load": reference}, templates={"one_load_2x1": template})
    with pytest.raises(ceff.CeffError, match="one_load cell_rise has an axis of one point"):
        ceff.driver_tables(header, "one_load")


# MISMATCHED CURRENT

def test_current_of_another_cell_fails(library, measured, listed):
    other = OutputCurrent("sky130_fd_sc_hd__clkbuf_4", measured.corner, measured.vdd, measured.fractions,
                          measured.currents)
    tree = nets.case_tree(listed["resistor_a"])
    with pytest.raises(ceff.CeffError, match="clkbuf_4's, the tables sky130_fd_sc_hd__clkbuf_8's"):
        ceff.net_delays(tree, library, other, 50 * PICO)
