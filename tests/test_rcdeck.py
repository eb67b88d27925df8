import dataclasses
import math

import pytest

from polar.run import ngspice
from polar.net import rcdeck, wire
from polar.net.rcdeck import PlaybackError
from polar.net.spef import Connection, RcTree

PS = 1e-12
DRIVER = Connection("drv:X", "O", "sky130_fd_sc_hd__clkbuf_8")
FLOP = "sky130_fd_sc_hd__dfrtp_4"


@pytest.fixture(scope="module")
def header(kit_tt_header):
    return kit_tt_header


def one_resistor(resistance=600.0):
    return RcTree("clk", ("drv:X", "s0:CLK"), (-1, 0), (0.0, resistance), (0.0, 0.0), DRIVER,
                  (Connection("s0:CLK", "I", FLOP),))


def line():
    return RcTree("clk", ("drv:X", "clk:1", "s0:CLK"), (-1, 0, 1), (0.0, 200.0, 400.0), (0.0, 10e-15, 5e-15),
                  DRIVER, (Connection("s0:CLK", "I", FLOP),))


def run(tree, header, tmp_path, pin=2e-15):
    transition = rcdeck.ramp_transition(header, 50 * PS)
    pins = {edge: {"s0:CLK": pin} for edge in rcdeck.EDGES}
    deck, models = rcdeck.case_deck("test", tree, header, transition, pins)
    result = ngspice.run(deck, tmp_path)
    return rcdeck.case_result("test", tree, models, result, header, transition)


# RAMP

def test_ramp_of_fifty_picoseconds_between_twenty_and_eighty_percent(header):
    # 50 ps over 0.6 of the swing, derate 1 at this corner
    assert rcdeck.ramp_transition(header, 50 * PS) == pytest.approx(83.333 * PS, rel=1e-4, abs=0)


def test_ramp_refuses_unequal_rise_and_fall_thresholds(header):
    thresholds = dict(header.thresholds, slew_upper_threshold_pct_fall=70.0)
    with pytest.raises(PlaybackError, match="differ"):
        rcdeck.ramp_transition(dataclasses.replace(header, thresholds=thresholds), 50 * PS)


def test_closed_form_of_a_wire_with_no_delay(header):
    figures = rcdeck.closed_form(wire.Response((), ()), 100 * PS, rcdeck.thresholds(header, "fall"), "fall")
    assert figures["delay"] == pytest.approx(0, abs=1e-18)
    assert figures["slew"] == pytest.approx(60 * PS, rel=1e-6, abs=0)


# CIRCUITS

def test_zero_ohm_resistor_is_a_zero_volt_source():
    tree = one_resistor(0.0)
    lines, nodes = rcdeck.tree_lines(tree, [0.0, 2e-15], "t", "in")
    assert lines == ["Vt_1 in t_1 0", "Ct_1 t_1 0 2e-15"] and nodes == ["in", "t_1"]


def test_lumped_pi_is_one_capacitor():
    assert rcdeck.pi_lines(wire.PiModel(5e-15, 0.0, 0.0), "p", "a") == ["Cp_near a 0 5e-15"]


def test_pi_of_zero_ohm_joins_its_ends_with_a_zero_volt_source():
    lines = rcdeck.pi_lines(wire.PiModel(1e-15, 0.0, 4e-15), "p", "a")
    assert lines == ["Cp_near a 0 1e-15", "Vp a p_far 0", "Cp_far p_far 0 4e-15"]


def test_pi_of_the_smallest_positive_resistance_is_a_resistor():
    resistance = math.ulp(0.0)
    lines = rcdeck.pi_lines(wire.PiModel(1e-15, resistance, 4e-15), "p", "a")
    assert lines == ["Cp_near a 0 1e-15", f"Rp a p_far {resistance:.9g}", "Cp_far p_far 0 4e-15"]


def test_response_of_no_poles_is_a_unit_copy():
    lines, output = rcdeck.response_lines(wire.Response((), ()), "h", "in")
    assert lines == ["Eh h_out 0 in 0 1"] and output == "h_out"


def test_negative_element_is_refused():
    with pytest.raises(PlaybackError, match="-1e-15"):
        rcdeck.tree_lines(one_resistor(), [0.0, -1e-15], "t", "in")


# NGSPICE AGAINST HAND FIGURES

def test_one_resistor_delay_is_its_time_constant(header, tmp_path):
    # Once the ramp is under way, an RC of 600 ohm and 2 fF lags it by RC = 1.2 ps at every
    # level, so the delay is 1.2 ps and the slew that of the ramp, 50 ps
    result = run(one_resistor(), header, tmp_path)
    for edge in rcdeck.EDGES:
        sink = result["edges"][edge]["sinks"]["s0:CLK"]
        assert sink["ngspice"]["delay"] == pytest.approx(1.2 * PS, abs=0.01 * PS)
        assert sink["ngspice"]["slew"] == pytest.approx(50 * PS, abs=0.01 * PS)
        assert sink["two_pole"]["delay"] == pytest.approx(1.2 * PS, abs=0.001 * PS)


def test_one_resistor_pi_is_the_net_itself(header, tmp_path):
    pin = run(one_resistor(), header, tmp_path)["edges"]["rise"]["pin"]
    assert pin["pi"]["delay"] == pytest.approx(pin["full"]["delay"], abs=0.01 * PS)
    assert pin["pi"]["slew"] == pytest.approx(pin["full"]["slew"], abs=0.01 * PS)


def test_two_pole_closed_form_against_its_circuit_in_ngspice(header, tmp_path):
    result = run(line(), header, tmp_path)
    sink = result["edges"]["fall"]["sinks"]["s0:CLK"]
    assert len(sink["poles"]) == 2
    for figure in ("delay", "slew"):
        assert sink["two_pole"][figure] == pytest.approx(sink["two_pole_ngspice"][figure], abs=0.005 * PS)
    # Elmore of the line: 200 ohm x 17 fF + 400 ohm x 7 fF = 6.2 ps
    assert sink["elmore"] == pytest.approx(6.2 * PS, rel=1e-6, abs=0)
