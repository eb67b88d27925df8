import math
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import eigh

from polar.run import kit, ngspice
from polar.library import liberty
from polar.net import spef, wire
from polar.net.spef import Connection, Coupling, RcTree
from polar.net.wire import (M2_GUARD, NO_DELAY, POLE_GUARD, POLE_SIGN, NetModel, PiModel, Response,
                            SinkModel, WireError)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "wire"
TREES = Path(__file__).parent / "cases" / "trees"
LIBERTY = ROOT / "lib" / "polar_hd__tt_025C_1v80.lib"

DFRTP = "sky130_fd_sc_hd__dfrtp_4"
DLXTN = "sky130_fd_sc_hd__dlxtn_1"
DRIVER = Connection("u0:X", "O", kit.DRIVER)


def net(nodes, parent, resistance, ground, sinks, coupling=(), name="clk"):
    loads = tuple(Connection(sink, "I", cell) for sink, cell in sinks)
    return RcTree(name, ("u0:X", *nodes), (-1, *parent), (0.0, *resistance), (0.0, *ground),
                  DRIVER, loads, tuple(coupling))


# Two-resistor line: R1 100 ohm to C1 20 fF, R2 300 ohm to C2 = 4 fF wire + 6 fF pin
LINE = net(("clk:1", "u2:CLK"), (0, 1), (100.0, 300.0), (20e-15, 4e-15), [("u2:CLK", DFRTP)])
LINE_PINS = {"u2:CLK": 6e-15}

# Two branches from node 1 (100 ohm, 10 fF): a is 200 ohm to 3 + 2 fF, b is 400 ohm to 0.5 + 1.5 fF
BRANCHES = net(("clk:1", "ua:CLK", "ub:GATE_N"), (0, 1, 1), (100.0, 200.0, 400.0), (10e-15, 3e-15, 0.5e-15),
               [("ua:CLK", DFRTP), ("ub:GATE_N", DLXTN)])
BRANCH_PINS = {"ua:CLK": 2e-15, "ub:GATE_N": 1.5e-15}

# One resistor of 1 kohm to a 2 fF pin
ONE = net(("u1:CLK",), (0,), (1000.0,), (0.0,), [("u1:CLK", DFRTP)])
ONE_PINS = {"u1:CLK": 2e-15}


def moments_from(a1, b1, b2):
    # (1 + a1 s) / (1 + b1 s + b2 s^2) expanded to s^3
    return a1 - b1, b1 * b1 - b2 - a1 * b1, -(b1 ** 3 - 2 * b1 * b2) + a1 * (b1 * b1 - b2)


# ELMORE AND MOMENTS

def test_line_elmore_and_moments():
    capacitance = wire.node_capacitance(LINE, LINE_PINS)
    assert capacitance.tolist() == pytest.approx([0.0, 20e-15, 10e-15], rel=1e-12, abs=0)

    # T1 = 100 (20 + 10) fF = 3 ps, T2 = T1 + 300 x 10 fF = 6 ps
    assert wire.elmore(LINE, capacitance).tolist() == pytest.approx([0.0, 3e-12, 6e-12], rel=1e-12, abs=0)

    # m2(1) = 100 (20f 3p + 10f 6p) = 1.2e-23, m2(2) = 100 x 20f 3p + 400 x 10f 6p = 3.0e-23
    # m3(1) = -100 (20f 1.2e-23 + 10f 3e-23) = -5.4e-35, m3(2) = -(2.4e-35 + 400 x 10f 3e-23) = -1.44e-34
    moments = wire.transfer_moments(LINE, capacitance)
    assert moments.shape == (3, 3)
    assert moments[0].tolist() == pytest.approx([0.0, -3e-12, -6e-12], rel=1e-12, abs=0)
    assert moments[1].tolist() == pytest.approx([0.0, 1.2e-23, 3.0e-23], rel=1e-12, abs=0)
    assert moments[2].tolist() == pytest.approx([0.0, -5.4e-35, -1.44e-34], rel=1e-12, abs=0)


def test_line_pi_model():
    capacitance = wire.node_capacitance(LINE, LINE_PINS)

    # y1 = 30 fF, y2 = 20f (-3p) + 10f (-6p) = -1.2e-25, y3 = 20f 1.2e-23 + 10f 3e-23 = 5.4e-37
    admittance = wire.admittance_moments(LINE, capacitance)
    assert admittance == pytest.approx((30e-15, -1.2e-25, 5.4e-37), rel=1e-12, abs=0)

    # far = 1.44e-50 / 5.4e-37 = 80/3 fF, near = 30 - 80/3 = 10/3 fF, R = 2.916e-73 / 1.728e-75 = 168.75
    pi = wire.pi_model(*admittance)
    assert (pi.near, pi.resistance, pi.far) == pytest.approx((3.333333333333e-15, 168.75, 26.66666666667e-15),
                                                             rel=1e-11, abs=0)


def test_line_two_poles():
    model = wire.analyse(LINE, LINE_PINS)
    response = model.sinks[0].response

    # In ps, m = (-6, 30, -144) gives b1 = 6, b2 = 6, the line's own 1 + 6 s + 6 s^2, so
    # p = (-3 +- sqrt 3) / 6 and residues +-1 / (6 (p1 - p2)) = +-1 / (2 sqrt 3)
    assert response.reason == ""
    assert response.poles == pytest.approx((-0.2113248654052e12, -0.7886751345948e12), rel=1e-11, abs=0)
    assert response.residues == pytest.approx((0.2886751345948e12, -0.2886751345948e12), rel=1e-11, abs=0)
    assert float(response.step(0.0)) == 0.0
    assert float(response.step(1e-9)) == pytest.approx(1.0, abs=1e-12)


def test_branch_elmore_and_moments():
    capacitance = wire.node_capacitance(BRANCHES, BRANCH_PINS)
    assert capacitance.tolist() == pytest.approx([0.0, 10e-15, 5e-15, 2e-15], rel=1e-12, abs=0)

    # T1 = 100 x 17 fF = 1.7 ps, Ta = 1.7 + 200 x 5 fF = 2.7 ps, Tb = 1.7 + 400 x 2 fF = 2.5 ps
    assert wire.elmore(BRANCHES, capacitance).tolist() == pytest.approx([0.0, 1.7e-12, 2.7e-12, 2.5e-12],
                                                                        rel=1e-12, abs=0)

    # In kohm, fF and ps, C T = (17, 13.5, 5) and m2(i) = sum R_ik C_k T_k:
    # m2(1) = 0.1 x 35.5 = 3.55, m2(a) = 1.7 + 0.3 x 13.5 + 0.5 = 6.25, m2(b) = 1.7 + 1.35 + 0.5 x 5 = 5.55
    # C m2 = (35.5, 31.25, 11.1), m3(1) = -0.1 x 77.85 = -7.785,
    # m3(a) = -(3.55 + 0.3 x 31.25 + 1.11) = -14.035, m3(b) = -(3.55 + 3.125 + 0.5 x 11.1) = -12.225
    moments = wire.transfer_moments(BRANCHES, capacitance)
    assert moments[0].tolist() == pytest.approx([0.0, -1.7e-12, -2.7e-12, -2.5e-12], rel=1e-12, abs=0)
    assert moments[1].tolist() == pytest.approx([0.0, 3.55e-24, 6.25e-24, 5.55e-24], rel=1e-12, abs=0)
    assert moments[2].tolist() == pytest.approx([0.0, -7.785e-36, -14.035e-36, -12.225e-36], rel=1e-12, abs=0)


def test_branch_pi_model():
    capacitance = wire.node_capacitance(BRANCHES, BRANCH_PINS)

    # y1 = 17 fF, y2 = -sum C T = -35.5 fF ps, y3 = sum C m2 = 77.85 fF ps^2
    admittance = wire.admittance_moments(BRANCHES, capacitance)
    assert admittance == pytest.approx((17e-15, -35.5e-27, 77.85e-39), rel=1e-12, abs=0)

    # far = 35.5^2 / 77.85 = 16.18818 fF, near = 17 - far = 0.81182 fF,
    # R = 77.85^2 / 35.5^3 = 0.1354666 kohm
    pi = wire.pi_model(*admittance)
    assert (pi.near, pi.resistance, pi.far) == pytest.approx((0.8118175979448e-15, 135.466582474414,
                                                              16.18818240206e-15), rel=1e-10, abs=0)


def test_transfer_moments_order():
    capacitance = wire.node_capacitance(LINE, LINE_PINS)
    moments = wire.transfer_moments(LINE, capacitance, order=1)
    assert moments.shape == (1, 3)
    assert moments[0].tolist() == pytest.approx([0.0, -3e-12, -6e-12], rel=1e-12, abs=0)
    with pytest.raises(WireError, match="^net clk: moment order 0"):
        wire.transfer_moments(LINE, capacitance, order=0)


# ONE-RESISTOR NET AND SINK AT THE DRIVER

def test_one_resistor_is_one_pole():
    model = wire.analyse(ONE, ONE_PINS)
    sink = model.sinks[0]

    # RC = 1 kohm x 2 fF = 2 ps, m = (-RC, RC^2, -RC^3)
    assert sink.elmore == pytest.approx(2e-12, rel=1e-12, abs=0)
    assert sink.moments == pytest.approx((-2e-12, 4e-24, -8e-36), rel=1e-12, abs=0)
    assert sink.response.reason == M2_GUARD
    assert sink.response.poles == pytest.approx((-0.5e12,), rel=1e-12, abs=0)

    # 1 - exp(-t / 2 ps) at 1, 2 and 5 ps
    times = [1e-12, 2e-12, 5e-12]
    assert sink.response.step(times).tolist() == pytest.approx([0.3934693402874, 0.6321205588286,
                                                                 0.9179150013761], rel=1e-11, abs=0)
    # 2 ps ln 2
    assert sink.response.crossing(0.5) == pytest.approx(1.386294361120e-12, rel=1e-9, abs=0)


def test_one_resistor_pi_has_no_near_capacitance():
    model = wire.analyse(ONE, ONE_PINS)

    # y = (C, -R C^2, R^2 C^3), far = C, near = 0, R = R
    assert model.admittance == pytest.approx((2e-15, -4e-27, 8e-39), rel=1e-12, abs=0)
    assert model.pi.near == 0.0
    assert (model.pi.resistance, model.pi.far) == pytest.approx((1000.0, 2e-15), rel=1e-12, abs=0)


def test_coupling_is_grounded():
    coupled = net(("clk:1", "u2:CLK"), (0, 1), (100.0, 300.0), (15e-15, 4e-15), [("u2:CLK", DFRTP)],
                  coupling=[Coupling(1, "other:3", 5e-15)])
    grounded = wire.analyse(LINE, LINE_PINS)
    model = wire.analyse(coupled, LINE_PINS)

    assert model.total_capacitance == pytest.approx(30e-15, rel=1e-12, abs=0)
    assert model.admittance == pytest.approx(grounded.admittance, rel=1e-12, abs=0)
    assert model.sinks[0].moments == pytest.approx((-6e-12, 3.0e-23, -1.44e-34), rel=1e-12, abs=0)
    assert model.sinks[0].response.poles == pytest.approx(grounded.sinks[0].response.poles, rel=1e-12, abs=0)
    assert model.pi.resistance == pytest.approx(168.75, rel=1e-11, abs=0)


def test_sink_at_driver_node():
    tree = net(("u1:CLK", "u2:CLK"), (0, 0), (0.0, 1000.0), (0.0, 0.0), [("u1:CLK", DFRTP), ("u2:CLK", DFRTP)])
    model = wire.analyse(tree, {"u1:CLK": 3e-15, "u2:CLK": 2e-15})
    near, far = model.sinks

    assert near.elmore == 0.0
    assert near.moments == (0.0, 0.0, 0.0)
    assert near.response == Response((), (), NO_DELAY)
    assert near.response.step([-1e-12, 0.0, 1e-12]).tolist() == [0.0, 1.0, 1.0]
    assert near.response.crossing(0.5) == 0.0
    assert near.response.crossing(0.5, 10e-12) == pytest.approx(5e-12, rel=1e-12, abs=0)
    assert far.elmore == pytest.approx(2e-12, rel=1e-12, abs=0)

    # y = (5 fF, -1k (2f)^2, 1k^2 (2f)^3), far = 2 fF, near = 5 - 2 = 3 fF
    assert (model.pi.near, model.pi.resistance, model.pi.far) == pytest.approx((3e-15, 1000.0, 2e-15), rel=1e-12, abs=0)


def test_purely_capacitive_load():
    tree = net(("u1:CLK",), (0,), (0.0,), (1e-15,), [("u1:CLK", DFRTP)])
    model = wire.analyse(tree, {"u1:CLK": 3e-15})

    # 1 fF wire + 3 fF pin, all at the driver
    assert model.admittance == (4e-15, 0.0, 0.0)
    assert model.pi == PiModel(4e-15, 0.0, 0.0)


# TWO-POLE GUARDS

TAU = 1e-10


def test_m2_guard_just_inside():
    # m2 - m1^2 = 0.9e-6 m1^2
    delta = 0.9e-6
    response = wire.two_pole(-TAU, (1 + delta) * TAU ** 2, -(1 + 4 * delta) * TAU ** 3)
    assert response.reason == M2_GUARD
    assert response.poles == (1 / -TAU,)
    assert response.residues == (1 / TAU,)


def test_m2_guard_just_past():
    # m1 = -1, m2 = 1 + d, m3 = -(1 + 4 d) in TAU gives b1 = 3, b2 = 2 - d and poles about -0.5 and -1
    delta = 1.1e-6
    response = wire.two_pole(-TAU, (1 + delta) * TAU ** 2, -(1 + 4 * delta) * TAU ** 3)
    assert response.reason == ""
    assert response.poles == pytest.approx((-0.5 / TAU, -1 / TAU), rel=1e-5, abs=0)


def test_pole_guard_just_inside():
    # Poles at -1 and -(1 + e) in 1 / TAU, numerator 1
    epsilon = 0.9e-6
    m = moments_from(0.0, TAU * (1 + 1 / (1 + epsilon)), TAU ** 2 / (1 + epsilon))
    response = wire.two_pole(*m)
    assert response.reason == POLE_GUARD
    assert response.poles == pytest.approx((1 / m[0],), rel=1e-15, abs=0)


def test_pole_guard_just_past():
    epsilon = 1.1e-6
    m = moments_from(0.0, TAU * (1 + 1 / (1 + epsilon)), TAU ** 2 / (1 + epsilon))
    response = wire.two_pole(*m)
    assert response.reason == ""
    # The separation comes from a discriminant of about e^2, so it is good to about 1e-3 here
    assert (response.poles[0] - response.poles[1]) * TAU == pytest.approx(epsilon, rel=1e-2, abs=0)


def test_complex_poles_fall_back_to_one():
    # 1 / (1 + s + s^2) in TAU: m = (-1, 0, 1), poles -0.5 +- 0.866j
    response = wire.two_pole(-TAU, 0.0, TAU ** 3)
    assert response.reason == POLE_SIGN
    assert response.poles == (1 / -TAU,)


def test_positive_pole_falls_back_to_one():
    # 1 / (1 + s - 2 s^2) in TAU: m = (-1, 3, -5), poles -0.5 and 1
    assert moments_from(0.0, 1.0, -2.0) == (-1.0, 3.0, -5.0)
    response = wire.two_pole(-TAU, 3 * TAU ** 2, -5 * TAU ** 3)
    assert response.reason == POLE_SIGN
    assert response.poles == (1 / -TAU,)


def test_two_pole_refuses_garbled_moments():
    with pytest.raises(WireError, match="m2 is nan"):
        wire.two_pole(-TAU, math.nan, 0.0)
    with pytest.raises(WireError, match="negative Elmore"):
        wire.two_pole(TAU, TAU ** 2, -TAU ** 3)
    with pytest.raises(WireError, match="m1 is 0 but"):
        wire.two_pole(0.0, TAU ** 2, 0.0)


# RESPONSE

def test_one_pole_ramp_closed_form():
    response = wire.two_pole(-2e-12, 4e-24, -8e-36)

    # tau 2 ps, ramp 3 ps: (t - tau (1 - exp(-t/tau))) / T at 1 ps = (1 - 2 (1 - e^-0.5)) / 3,
    # 1 - (tau / T)(exp(-(t - T)/tau) - exp(-t/tau)) at 5 ps = 1 - (2/3)(e^-1 - e^-2.5)
    values = response.ramp([1e-12, 5e-12], 3e-12)
    assert values.tolist() == pytest.approx([0.07102043980842, 0.8094703716350], rel=1e-11, abs=0)
    assert float(response.ramp(-1e-12, 3e-12)) == 0.0
    assert response.ramp([1e-12, 5e-12], 0.0).tolist() == response.step([1e-12, 5e-12]).tolist()

    crossing = response.crossing(0.5, 3e-12)
    assert float(response.ramp(crossing, 3e-12)) == pytest.approx(0.5, abs=1e-12)


def test_crossing_refuses_unreached_fraction():
    # H(0) = 0.5, so 0.8 of the swing is never reached
    response = Response((-1e12,), (0.5e12,))
    with pytest.raises(WireError, match="never reaches 0.8"):
        response.crossing(0.8)
    for fraction in (0.0, 1.0, math.nan):
        with pytest.raises(WireError, match="not inside the swing"):
            response.crossing(fraction)


def test_response_refuses_bad_poles():
    with pytest.raises(WireError, match="not real and negative"):
        Response((1e12,), (-1e12,))
    with pytest.raises(WireError, match="1 poles and 2 residues"):
        Response((-1e12,), (1e12, 0.0))
    with pytest.raises(WireError, match="transition -1e-12"):
        Response((-1e12,), (1e12,)).ramp([0.0], -1e-12)


def test_line_step_against_ngspice(tmp_path):
    deck = ngspice.Deck("wire_line", (CASES / "line.sp").read_text(),
                        scalars=("step_near", "step_far", "ramp_far"), max_points=20000,
                        transients=(ngspice.Transient(100e-12, 10e-15),))
    result = ngspice.run(deck, root=tmp_path)
    model = wire.analyse(LINE, LINE_PINS)
    far = model.sinks[0].response
    near = wire.two_pole(*wire.transfer_moments(LINE, wire.node_capacitance(LINE, LINE_PINS))[:, 1])

    # The deck's step rises in 1 fs, and the ramp in 10 ps
    assert near.reason == far.reason == ""
    assert near.crossing(0.5, 1e-15) == pytest.approx(result.scalars["step_near"], rel=0.005, abs=0)
    assert far.crossing(0.5, 1e-15) == pytest.approx(result.scalars["step_far"], rel=0.005, abs=0)
    assert far.crossing(0.5, 10e-12) == pytest.approx(result.scalars["ramp_far"], rel=0.005, abs=0)


# SHIELDED NEAR SINK

# A 2 fF sink 117 ohm from the driver, with 60 fF behind 285 ohm and 60 fF behind 1041 ohm
SHIELDED = net(("u1:CLK", "clk:2", "clk:3"), (0, 1, 1), (117.0, 285.0, 1041.0), (0.0, 60e-15, 60e-15),
               [("u1:CLK", DFRTP)])
SHIELDED_PINS = {"u1:CLK": 2e-15}


def modal_response(tree, capacitance, node):
    conductance = np.zeros((len(tree.nodes), len(tree.nodes)))
    for child in range(1, len(tree.nodes)):
        parent, value = tree.parent[child], 1 / tree.resistance[child]
        conductance[[child, parent], [child, parent]] += value
        conductance[[child, parent], [parent, child]] -= value

    # Modes of C v' = -G v with v = 1 - sum U a exp(-rate t)
    rates, shapes = eigh(conductance[1:, 1:], np.diag(capacitance[1:]))
    weights = shapes.T @ capacitance[1:]
    return Response(tuple(-rates), tuple(rates * shapes[node - 1] * weights))


def shielded_crossings(transition):
    capacitance = wire.node_capacitance(SHIELDED, SHIELDED_PINS)
    model = wire.analyse(SHIELDED, SHIELDED_PINS).sinks[0].response
    exact = modal_response(SHIELDED, capacitance, 1)
    return model.crossing(0.5, transition), exact.crossing(0.5, transition)


def test_modal_response_of_one_resistor():
    # One mode at -1 / RC with residue 1 / RC
    capacitance = wire.node_capacitance(ONE, ONE_PINS)
    exact = modal_response(ONE, capacitance, 1)
    assert exact.poles == pytest.approx((-0.5e12,), rel=1e-12, abs=0)
    assert exact.residues == pytest.approx((0.5e12,), rel=1e-12, abs=0)


def test_shielded_near_sink_from_50ps_ramp():
    model, exact = shielded_crossings(50e-12)
    assert abs(model - exact) <= max(2e-12, 0.05 * exact)


@pytest.mark.xfail(strict=True, reason="two-pole response of a near sink behind resistive shielding "
                                       "misses the exact step response by 2.6 ps at 0.22 ps")
def test_shielded_near_sink_from_step():
    model, exact = shielded_crossings(0.0)
    assert abs(model - exact) <= max(2e-12, 0.05 * exact)


# PI MODEL LIMITS

def test_pi_rounding_just_inside():
    # far = y2^2 / y3 = 1 + 0.5e-12 against y1 = 1
    pi = wire.pi_model(1.0, -1.0, 1 / (1 + 0.5e-12))
    assert pi.near == 0.0


def test_pi_rounding_just_past():
    with pytest.raises(WireError, match="near is -1.99"):
        wire.pi_model(1.0, -1.0, 1 / (1 + 2e-12))


def test_pi_refuses_garbled_moments():
    with pytest.raises(WireError, match="y2 is nan"):
        wire.pi_model(1e-15, math.nan, 1e-39)
    with pytest.raises(WireError, match="one of them 0"):
        wire.pi_model(1e-15, 0.0, 1e-39)
    with pytest.raises(WireError, match="resistance is -"):
        wire.pi_model(2e-15, 4e-27, 8e-39)
    with pytest.raises(WireError, match="far is -"):
        wire.pi_model(2e-15, -4e-27, -8e-39)


def test_pi_of_zero_total_capacitance():
    # No wire and no pin capacitance, so y = (0, 0, 0) and the pi is all 0
    assert wire.pi_model(0.0, 0.0, 0.0) == PiModel(0.0, 0.0, 0.0)
    model = wire.analyse(ONE, {"u1:CLK": 0.0})
    assert model.admittance == (0.0, 0.0, 0.0)
    assert model.pi == PiModel(0.0, 0.0, 0.0)


def test_pi_refuses_total_capacitance_just_below_zero():
    with pytest.raises(WireError, match=r"^pi model: y1 \(total capacitance\) is -1e-30$"):
        wire.pi_model(-1e-30, 0.0, 0.0)


# SLOWEST SINK

def test_slowest_in_both_orders():
    # Elmore 2.7 ps at ua and 2.5 ps at ub
    for sinks in ([("ua:CLK", DFRTP), ("ub:GATE_N", DLXTN)], [("ub:GATE_N", DLXTN), ("ua:CLK", DFRTP)]):
        tree = net(("clk:1", "ua:CLK", "ub:GATE_N"), (0, 1, 1), (100.0, 200.0, 400.0),
                   (10e-15, 3e-15, 0.5e-15), sinks)
        assert wire.slowest(wire.analyse(tree, BRANCH_PINS)).name == "ua:CLK"


def test_slowest_tie_takes_first():
    response = Response((), (), NO_DELAY)
    sinks = tuple(SinkModel(name, 1, 1e-12, (-1e-12, 1e-24, -1e-36), response) for name in ("b", "a"))
    model = NetModel("clk", 1e-15, (1e-15, 0.0, 0.0), PiModel(1e-15, 0.0, 0.0), sinks)
    assert wire.slowest(model).name == "b"
    with pytest.raises(WireError, match="^net clk: no sinks"):
        wire.slowest(NetModel("clk", 0.0, (0.0, 0.0, 0.0), PiModel(0.0, 0.0, 0.0), ()))


# PIN CAPACITANCE

@pytest.fixture(scope="module")
def header(tmp_path_factory):
    return liberty.read_header(LIBERTY, (kit.DRIVER, DFRTP, DLXTN), tmp_path_factory.mktemp("wire_liberty"))


def liberty_net(*sinks):
    return net(("clk:1", *[name for name, _ in sinks]), (0, *[1] * len(sinks)), (100.0, *[200.0] * len(sinks)),
               (10e-15, *[1e-15] * len(sinks)), sinks)


def test_pin_capacitance_by_edge(header):
    tree = liberty_net(("uff:CLK", DFRTP), ("ulat:GATE_N", DLXTN))

    # rise_capacitance and fall_capacitance of our Liberty, in pF
    assert wire.pin_capacitances(tree, header, "rise") == pytest.approx(
        {"uff:CLK": 0.001750686637e-12, "ulat:GATE_N": 0.001744190947e-12}, rel=1e-12, abs=0)
    assert wire.pin_capacitances(tree, header, "fall") == pytest.approx(
        {"uff:CLK": 0.001627172277e-12, "ulat:GATE_N": 0.001599346242e-12}, rel=1e-12, abs=0)

    model = wire.analyse(tree, wire.pin_capacitances(tree, header, "rise"))
    assert model.total_capacitance == pytest.approx((12 + 1.750686637 + 1.744190947) * 1e-15, rel=1e-12, abs=0)


def test_pin_capacitance_refuses_missing_cell_or_pin(header):
    with pytest.raises(WireError, match="^net clk: sink ux:CLK: .*no cell nocell"):
        wire.pin_capacitances(liberty_net(("ux:CLK", "nocell")), header, "rise")
    with pytest.raises(WireError, match="^net clk: sink uff:GATE: .*no input pin GATE"):
        wire.pin_capacitances(liberty_net(("uff:GATE", DFRTP)), header, "rise")
    with pytest.raises(WireError, match="^net clk: sink uff:Q: .*no input pin Q"):
        wire.pin_capacitances(liberty_net(("uff:Q", DFRTP)), header, "fall")
    with pytest.raises(WireError, match="^net clk: sink uff:CLK has no cell"):
        wire.pin_capacitances(liberty_net(("uff:CLK", None)), header, "rise")
    with pytest.raises(WireError, match="edge 'high'"):
        wire.pin_capacitances(liberty_net(("uff:CLK", DFRTP)), header, "high")


# GARBLED INPUT

def test_nan_capacitance_names_the_net():
    with pytest.raises(WireError, match="^net clk: pin capacitance of u2:CLK is nan"):
        wire.analyse(LINE, {"u2:CLK": math.nan})
    with pytest.raises(WireError, match="^net clk: capacitance at node 1 is nan"):
        wire.elmore(LINE, [0.0, math.nan, 1e-15])


def test_infinite_or_negative_capacitance_fails():
    with pytest.raises(WireError, match="^net clk: pin capacitance of u2:CLK is inf"):
        wire.analyse(LINE, {"u2:CLK": math.inf})
    with pytest.raises(WireError, match="^net clk: pin capacitance of u2:CLK is -1e-15"):
        wire.analyse(LINE, {"u2:CLK": -1e-15})
    with pytest.raises(WireError, match="^net clk: capacitance at node 2 is -1e-15"):
        wire.transfer_moments(LINE, np.array([0.0, 1e-15, -1e-15]))
    with pytest.raises(WireError, match=r"^net clk: \(2,\) capacitances for 3 nodes"):
        wire.elmore(LINE, [0.0, 1e-15])


def test_pin_capacitance_of_zero_is_accepted():
    capacitance = wire.node_capacitance(LINE, {"u2:CLK": 0.0})
    assert capacitance.tolist() == pytest.approx([0.0, 20e-15, 4e-15], rel=1e-12, abs=0)

    # T2 = 100 (20 + 4) fF + 300 x 4 fF = 3.6 ps
    assert wire.elmore(LINE, capacitance)[2] == pytest.approx(3.6e-12, rel=1e-12, abs=0)


def test_pin_capacitance_just_below_zero_fails():
    with pytest.raises(WireError, match="^net clk: pin capacitance of u2:CLK is -1e-30$"):
        wire.node_capacitance(LINE, {"u2:CLK": -1e-30})


def test_pin_capacitance_must_match_sinks():
    with pytest.raises(WireError, match="^net clk: pin capacitance given for clk:1, which is not a sink"):
        wire.analyse(LINE, {"u2:CLK": 1e-15, "clk:1": 1e-15})
    with pytest.raises(WireError, match="^net clk: no pin capacitance for sink u2:CLK"):
        wire.analyse(LINE, {})


def test_tree_figures_are_checked_again():
    # RcTree refuses these itself, so the tree is garbled after construction
    for field, values, message in (("resistance", (0.0, 100.0, math.nan), "resistance at node 2 is nan"),
                                   ("ground", (0.0, math.inf, 4e-15), "ground capacitance at node 1 is inf")):
        tree = net(("clk:1", "u2:CLK"), (0, 1), (100.0, 300.0), (20e-15, 4e-15), [("u2:CLK", DFRTP)])
        object.__setattr__(tree, field, values)
        with pytest.raises(WireError, match=f"^net clk: {message}"):
            wire.analyse(tree, LINE_PINS)


# LOPSIDED CASE BY HAND

def test_lopsided_far_sink_elmore():
    # lopsided_a: a 400 um met2 trunk of 20 equal segments from the driver pin, then three
    # 8 um met1 stubs to s2, s3 and s4, each pin taken here at 2 fF. From the kit's LEF,
    # met2 is 0.125 / 0.14 ohm/um and 16.9423e-6 x 0.14 + 2 x 37.759e-6 pF/um, met1 is
    # 0.125 / 0.14 ohm/um and 25.7784e-6 x 0.14 + 2 x 40.567e-6 pF/um. Half of each segment's
    # capacitance sits at each end, so the trunk resistors see half the trunk downstream:
    # trunk 357.1429 ohm and 31.15597 fF, stub 7.142857 ohm and 0.6779438 fF,
    # 357.1429 x (15.57798 + 3 x 2.677944) fF + 7.142857 x (0.3389719 + 2) fF = 8.44950 ps
    tree = spef.read_file(TREES / "lopsided_a.spef")
    capacitance = wire.node_capacitance(tree, {sink.name: 2e-15 for sink in tree.sinks})
    far = wire.elmore(tree, capacitance)[tree.index("s2:CLK")]
    assert far == pytest.approx(8.44950e-12, rel=1e-5, abs=0), f"lopsided_a far sink Elmore {far:.6g} s, by hand 8.44950 ps"
