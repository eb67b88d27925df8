import dataclasses
import math
import tomllib
from pathlib import Path

import pytest
from scipy.optimize import brentq

from invented import invented_header, rc_crossing
from polar import ceff, ngspice, rcdeck, wire
from polar.rcdeck import Thresholds
from polar.spef import Connection, RcTree
from polar.table import Table

FEMTO = 1e-15
PICO = 1e-12
LEVELS = Thresholds(driver=0.5, sink=0.5, lower=0.2, upper=0.8, derate=1.0)
SOURCE = 300.0
LOADS = [1, 2, 5, 10, 20, 50, 100, 200, 400]
RAMPS = [0, 20, 50, 200]


# IDEAL DRIVER

def ideal_tables() -> ceff.DriverTables:
    """Ramps behind 300 ohm into loads; index_1 is each ramp's 20 to 80% slew."""
    delay, slew = [], []
    for ramp in RAMPS:
        transition = ramp * PICO
        delay.append([rc_crossing(0.5, SOURCE * load * FEMTO, transition) - transition / 2 for load in LOADS])
        slew.append([rc_crossing(0.8, SOURCE * load * FEMTO, transition) - rc_crossing(0.2, SOURCE * load * FEMTO,
                                                                                  transition) for load in LOADS])
    index_1 = [0.6 * ramp * PICO for ramp in RAMPS]
    index_2 = [load * FEMTO for load in LOADS]
    delay_table, slew_table = Table(index_1, index_2, delay), Table(index_1, index_2, slew)
    return ceff.DriverTables("ideal", {"rise": delay_table, "fall": delay_table},
                             {"rise": slew_table, "fall": slew_table})


def pi_net(near=50.0, resistance=500.0, far=150.0) -> tuple[RcTree, wire.NetModel]:
    tree = RcTree(net="r10", nodes=("drv:X", "s1:CLK"), parent=(-1, 0), resistance=(0.0, resistance),
                  ground=(near * FEMTO, 0.0), driver=Connection("drv:X", "O", cell="ideal"),
                  loads=(Connection("s1:CLK", "I", cell="sink"),), coupling=(), design="r10", ports=())
    return tree, wire.analyse(tree, {"s1:CLK": far * FEMTO})


def ideal_circuit(tmp_path, ramp: float) -> dict[str, float]:
    """The same ramp behind 300 ohm into the pi of 50 fF, 500 ohm and 150 fF, in ngspice."""
    transition = max(ramp * PICO, 1e-15)
    lines = rcdeck.source_lines("rise", "source", transition)
    lines += [f"Rdriver source pin {SOURCE:g}", "Cnear pin 0 50f", "Rwire pin far 500", "Cfar far 0 150f"]
    measures = (rcdeck.pin_lines("pin", "source", "pin", "rise", LEVELS)
                + rcdeck.delay_lines("far_delay", "source", "far", "rise", LEVELS)
                + rcdeck.slew_lines("far_slew", "far", "rise", LEVELS))
    text = ngspice.render("rctree", case=f"ideal {ramp} ps", circuits="\n".join(lines), step="0.05p", stop="3n",
                          max_step="0.05p", measures="\n".join(measures))
    deck = ngspice.Deck(f"ideal_{ramp}", text, scalars=("pin_delay", "pin_slew", "far_delay", "far_slew"),
                        max_points=200_000, transients=(ngspice.Transient(3e-9, 0.05e-12),))
    return ngspice.run(deck, tmp_path).scalars


@pytest.mark.parametrize("ramp", RAMPS)
def test_whole_chain_on_an_ideal_driver(tmp_path, ramp):
    tree, model = pi_net()
    result = ceff.edge_delays(tree, model, ideal_tables(), LEVELS, "rise", 0.6 * ramp * PICO)
    measured = ideal_circuit(tmp_path, ramp)
    ours = {"pin_delay": result.pin_delay, "pin_slew": result.pin_slew,
            "far_delay": result.sinks[0].delay, "far_slew": result.sinks[0].slew}
    for name, value in ours.items():
        assert value == pytest.approx(measured[name], rel=0.02, abs=0), name
    assert result.driver_resistance == pytest.approx(SOURCE, rel=1e-3, abs=0)


def test_step_driver_gives_the_review_figures():
    tree, model = pi_net()
    result = ceff.edge_delays(tree, model, ideal_tables(), LEVELS, "rise", 0.0)
    assert result.source.stepped
    assert result.pin_slew / PICO == pytest.approx(94.6, abs=0.1)
    assert result.sinks[0].slew / PICO == pytest.approx(175.0, abs=0.1)


def test_grid_load_net_converges():
    # A 50 ps ramp behind 300 ohm on loads of 1 to 400 fF, pi of 30 fF, 500 ohm and 60 fF
    tree, model = pi_net(30.0, 500.0, 60.0)
    result = ceff.edge_delays(tree, model, ideal_tables(), LEVELS, "rise", 0.6 * 50 * PICO)
    assert result.steps < ceff.MAX_STEPS
    assert result.ceff / FEMTO == pytest.approx(50.0, abs=3.0)
    assert result.driver_resistance == pytest.approx(SOURCE, rel=1e-3, abs=0)


# HAND FIGURES

def test_capacitive_load_has_its_own_capacitance():
    load = ceff.Load(ceff.LUMPED, 80 * FEMTO, 0.0, 0.0)
    iteration = ceff.iterate(load, SOURCE, ideal_tables(), "rise", 30 * PICO, LEVELS, "lumped")
    assert iteration.capacitance == pytest.approx(80 * FEMTO, rel=1e-6, abs=0)


def test_pi_without_resistance_is_its_total():
    load = ceff.classify(wire.PiModel(30 * FEMTO, 0.0, 70 * FEMTO), SOURCE, "short")
    assert (load.kind, load.near) == (ceff.LUMPED, pytest.approx(100 * FEMTO, rel=1e-6, abs=0))
    iteration = ceff.iterate(load, SOURCE, ideal_tables(), "rise", 30 * PICO, LEVELS, "short")
    assert iteration.capacitance == pytest.approx(100 * FEMTO, rel=1e-6, abs=0)


def test_one_pole_sink_after_one_pole_pin():
    # Step through 10 ps then 40 ps: 1 - (10 exp(-t/10) - 40 exp(-t/40)) / (10 - 40)
    pin = ceff.one_pole(10 * PICO)
    sink = wire.Response((-1 / (40 * PICO),), (1 / (40 * PICO),))
    cascade = ceff.series(pin, sink)

    def hand(t):
        return 1 - (10 * math.exp(-t / 10) - 40 * math.exp(-t / 40)) / (10 - 40)

    half = brentq(lambda t: hand(t) - 0.5, 0, 500) * PICO
    assert cascade.crossing(0.5, 0.0) == pytest.approx(half, rel=1e-9, abs=0)


def test_merged_poles_use_the_grid():
    # Two equal 20 ps poles: 1 - (1 + t/20) exp(-t/20) reaches one half at 33.567 ps
    pin = ceff.one_pole(20 * PICO)
    sink = wire.Response((-1 / (20 * PICO),), (1 / (20 * PICO),))
    assert ceff.series(pin, sink) is None
    source = ceff.Source(SOURCE, 0.0, 0.0, True)
    delay, slew, method = ceff.sink_figures(pin, sink, source, LEVELS, "rise")
    assert method == "grid"
    assert delay / PICO == pytest.approx(33.567, abs=0.01)


def test_window_capacitance_weights_each_span():
    assert ceff.window_capacitance(1.0, 3.0, LEVELS, "rise") == pytest.approx(2.0, rel=1e-6, abs=0)
    skewed = Thresholds(driver=0.5, sink=0.4, lower=0.2, upper=0.8, derate=1.0)
    assert ceff.window_capacitance(1.0, 3.0, skewed, "rise") == pytest.approx((0.2 + 3 * 0.4) / 0.6, rel=1e-6, abs=0)
    # On a falling edge the sink threshold at 40% of VDD is 60% of the way through
    assert ceff.window_capacitance(1.0, 3.0, skewed, "fall") == pytest.approx((0.4 + 3 * 0.2) / 0.6, rel=1e-6, abs=0)
    assert ceff.window_capacitance(3.0, 1.0, skewed, "fall") == pytest.approx((3 * 0.4 + 0.2) / 0.6, rel=1e-6, abs=0)


# DEGENERATE LOADS

def test_one_resistor_net_is_one_pole():
    # 1 kohm to 2 fF: C_near 0, and the pin sees R / (Rd + R) at once
    tree = RcTree(net="resistor", nodes=("drv:X", "s1:CLK"), parent=(-1, 0), resistance=(0.0, 1000.0),
                  ground=(0.0, 0.0), driver=Connection("drv:X", "O", cell="ideal"),
                  loads=(Connection("s1:CLK", "I", cell="sink"),), coupling=(), design="resistor", ports=())
    model = wire.analyse(tree, {"s1:CLK": 2 * FEMTO})
    load = ceff.classify(model.pi, SOURCE, "resistor")
    assert load.kind == ceff.ONE_POLE and load.near == 0.0
    transfer = ceff.pin_transfer(load, SOURCE)
    assert transfer.direct == pytest.approx(1000 / 1300, rel=1e-6, abs=0)
    assert transfer.poles[0] == pytest.approx(-1 / (1300 * 2 * FEMTO), rel=1e-6, abs=0)
    assert ceff.far_transfer(load, SOURCE).poles[0] == pytest.approx(-1 / (1300 * 2 * FEMTO), rel=1e-6, abs=0)


def test_sink_at_the_driver_node_sees_the_pin():
    tree = RcTree(net="driver", nodes=("drv:X", "s1:CLK"), parent=(-1, 0), resistance=(0.0, 0.0),
                  ground=(5 * FEMTO, 0.0), driver=Connection("drv:X", "O", cell="ideal"),
                  loads=(Connection("s1:CLK", "I", cell="sink"),), coupling=(), design="driver", ports=())
    model = wire.analyse(tree, {"s1:CLK": 2 * FEMTO})
    result = ceff.edge_delays(tree, model, ideal_tables(), LEVELS, "rise", 30 * PICO)
    assert result.load.kind == ceff.LUMPED
    assert result.ceff == pytest.approx(7 * FEMTO, rel=1e-6, abs=0)
    assert (result.sinks[0].delay, result.sinks[0].slew) == (result.pin_delay, result.pin_slew)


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


# TABLE LIMITS

def test_ceff_and_slew_outside_the_table_are_flagged():
    tables = ideal_tables()
    small, _ = pi_net(0.2, 10.0, 0.3)
    result = ceff.edge_delays(small, small_model := wire.analyse(small, {"s1:CLK": 0.3 * FEMTO}), tables, LEVELS,
                              "rise", 200 * PICO)
    assert small_model.total_capacitance < tables.index_2[0]
    assert "Ceff below the table" in result.flags and "input slew beyond the table" in result.flags
    big, big_model = pi_net(300.0, 100.0, 400.0)
    result = ceff.edge_delays(big, big_model, tables, LEVELS, "rise", 30 * PICO)
    assert "Ceff beyond the table" in result.flags and "input slew beyond the table" not in result.flags


def test_no_convergence_fails_naming_the_net():
    # A slew that drops from 1500 ps to 5 ps between 50 and 100 fF swings Ceff across that
    # interval for ever, on a pi of 40 fF, 2 kohm and 160 fF
    loads = [10 * FEMTO, 50 * FEMTO, 100 * FEMTO, 150 * FEMTO, 190 * FEMTO, 210 * FEMTO, 400 * FEMTO]
    delays = [[(value + offset) * PICO for value in (60, 80, 100, 120, 140, 150, 250)] for offset in (0, 10)]
    slews = [[value * PICO for value in (500, 1500, 5, 300, 300, 310, 500)]] * 2
    delay, slew = Table([10 * PICO, 100 * PICO], loads, delays), Table([10 * PICO, 100 * PICO], loads, slews)
    tables = ceff.DriverTables("cycling", {"rise": delay, "fall": delay}, {"rise": slew, "fall": slew})
    tree, model = pi_net(40.0, 2000.0, 160.0)
    with pytest.raises(ceff.CeffError, match="net r10: rise Ceff did not converge in 50 steps"):
        ceff.edge_delays(tree, model, tables, LEVELS, "rise", 50 * PICO)


def test_table_of_falling_delay_gives_no_resistance():
    index_1, index_2 = [10 * PICO, 100 * PICO], [10 * FEMTO, 100 * FEMTO]
    delay = Table(index_1, index_2, [[50 * PICO, 40 * PICO], [60 * PICO, 50 * PICO]])
    slew = Table(index_1, index_2, [[20 * PICO, 60 * PICO], [30 * PICO, 70 * PICO]])
    tables = ceff.DriverTables("odd", {"rise": delay, "fall": delay}, {"rise": slew, "fall": slew})
    with pytest.raises(ceff.CeffError, match="net odd: rise delay rises"):
        ceff.driver_resistance(tables, "rise", 50 * PICO, 50 * FEMTO, LEVELS, "odd")


def test_nan_input_slew_fails():
    tree, model = pi_net()
    with pytest.raises(ceff.CeffError, match="input slew nan"):
        ceff.edge_delays(tree, model, ideal_tables(), LEVELS, "rise", math.nan)


# CALIBRATION FILE

def test_calibration_read(tmp_path):
    path = tmp_path / "calibration.toml"
    path.write_text("[tt.sky130_fd_sc_hd__clkbuf_8]\nrise = 0.65\nfall = 0.5\n")
    assert ceff.calibration_factor("tt", "sky130_fd_sc_hd__clkbuf_8", "fall", path) == 0.5
    assert ceff.calibration_factor("tt", "other", "fall", path) == 1.0


@pytest.mark.parametrize("text", ["[tt.cell]\nrise = 0.65\n", "[tt.cell]\nrise = 0\nfall = 1\n",
                                  "[tt.cell]\nrise = true\nfall = 1\n", "[tt.cell\nrise = 1\n"])
def test_garbled_calibration_fails(tmp_path, text):
    path = tmp_path / "calibration.toml"
    path.write_text(text)
    with pytest.raises(ceff.CeffError, match="calibration.toml"):
        ceff.read_calibration(path)


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(ceff.CeffError, match="cannot read"):
        ceff.read_calibration(tmp_path / "none.toml")


# LOOKUP IN LIBRARY UNITS

def test_driver_lookup_in_the_last_interval_of_both_axes():
    # The committed 5 by 7 table in ns against ns and pF: at 0.66 ns and 0.79 pF,
    # fx = 0.2 and fy = 0.8, which tests/test_table.py works out by hand as 2.910136 ns
    data = tomllib.loads((Path(__file__).parent / "cases" / "tables" / "k2_5x7.toml").read_text())
    table = Table(data["index_1"], data["index_2"], data["values"])
    tables = ceff.DriverTables("k2", {"rise": table, "fall": table}, {"rise": table, "fall": table}, 1e-9, 1e-12)
    assert tables.value("delay", "rise", 0.66e-9, 0.79e-12, "k2") == pytest.approx(2.910136e-9, rel=1e-9, abs=0)
    assert tables.index_2[-1] == pytest.approx(0.9e-12, rel=1e-6, abs=0)
    assert ceff.outside(tables, 1.6e-9, 0.79e-12, "Ceff") == ["input slew beyond the table"]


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
