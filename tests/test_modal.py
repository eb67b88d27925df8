import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.linalg import expm
from scipy.special import lambertw

from polar.run import ngspice
from polar.net import modal, rcdeck, spef, wire
from polar.net.modal import ModalError
from polar.net.spef import Connection, RcTree

TREES = Path(__file__).parent / "cases" / "trees"

DRIVER = Connection("drv:X", "O", "sky130_fd_sc_hd__clkbuf_8")
FLOP = "sky130_fd_sc_hd__dfrtp_4"

SOURCE = 300.0
TAIL = 240.0
START = 10e-12
RAMP = 50e-12
PIN = 2e-15
FRACTIONS = (0.2, 0.5, 0.8)
RELATIVE = 1e-9


# TREES

def tree(resistance, parent=None, sinks=()):
    """A tree from its branch resistances, node 0 the driver pin, by default a line."""
    count = len(resistance) + 1
    parent = parent or list(range(count - 1))
    nodes = ("drv:X", *[f"clk:{index}" for index in range(1, count)])
    loads = tuple(Connection(nodes[index], "I", FLOP) for index in sinks)
    return RcTree("clk", nodes, (-1, *parent), (0.0, *resistance), (0.0,) * count, DRIVER, loads)


def case(name):
    return spef.read_file(TREES / f"{name}.spef")


def loaded(tree):
    return wire.node_capacitance(tree, {sink.name: PIN for sink in tree.sinks})


def without(tree, capacitance, node):
    """The tree with a node merged into its parent, and where each old node went."""
    kept = [index for index in range(len(tree.nodes)) if index != node]
    position = {old: new for new, old in enumerate(kept)}
    position[node] = position[tree.parent[node]]
    parent = [-1] + [position[tree.parent[index]] for index in kept[1:]]
    values = np.array(capacitance, dtype=float)
    values[tree.parent[node]] += values[node]
    merged = RcTree(tree.net, tuple(tree.nodes[index] for index in kept), tuple(parent),
                    tuple(tree.resistance[index] for index in kept), tuple(tree.ground[index] for index in kept),
                    tree.driver, tuple(load for load in tree.loads if load.name != tree.nodes[node]))
    return merged, values[kept], [position[index] for index in range(len(tree.nodes))]


def split(tree, capacitance, node):
    """The tree with a node's capacitance moved to a new node hung on it by 0 ohm."""
    grown = RcTree(tree.net, (*tree.nodes, f"{tree.net}:split"), (*tree.parent, node), (*tree.resistance, 0.0),
                   (*tree.ground, 0.0), tree.driver, tree.loads)
    values = np.append(np.array(capacitance, dtype=float), capacitance[node])
    values[node] = 0.0
    return grown, values


def ramp(tree, capacitance, transition=RAMP, resistance=SOURCE):
    return modal.ramp_waveform(modal.network(tree, capacitance, resistance), resistance, START, transition)


def delays(waveform, nodes):
    return np.array([[waveform.crossing(node, fraction) - START for fraction in FRACTIONS] for node in nodes])


# ONE RESISTOR

def one_resistor_delay(fraction, transition, resistance, capacitance, share):
    """Crossing after the start of v = (Vs R + v_sink Rd) / (Rd + R) with share = Rd / (Rd + R),
    or of the sink itself with share 1, from a ramp of this transition behind Rd."""
    constant = (SOURCE + resistance) * capacitance
    if transition == 0:
        return 0.0 if fraction <= 1 - share else constant * math.log(share / (1 - fraction))

    # During the ramp u - share tau (1 - exp(-u / tau)) = fraction T, solved by Lambert's W
    level = fraction * transition / constant
    during = constant * (level + share + lambertw(-share * math.exp(-level - share)).real)
    if during <= transition:
        return during
    remaining = share * constant / transition * -math.expm1(-transition / constant)
    return transition + constant * math.log(remaining / (1 - fraction))


@pytest.mark.parametrize("name", ["resistor_a", "resistor_b"])
@pytest.mark.parametrize("transition", [0.0, 3e-12, RAMP])
def test_one_resistor_against_its_closed_form(name, transition):
    net = case(name)
    capacitance = loaded(net)
    resistance = net.resistance[1]
    assert capacitance[0] == 0 and capacitance[1] == PIN
    waveform = ramp(net, capacitance, transition)

    share = SOURCE / (SOURCE + resistance)
    for node, node_share in ((1, 1.0), (0, share)):
        for fraction in (0.1, *FRACTIONS, 0.9):
            expected = one_resistor_delay(fraction, transition, resistance, PIN, node_share)
            assert waveform.crossing(node, fraction) - START == pytest.approx(expected, rel=RELATIVE, abs=0)


@pytest.mark.parametrize("name", ["resistor_a", "resistor_b"])
def test_one_resistor_pin_jumps_at_a_step(name):
    net = case(name)
    waveform = ramp(net, loaded(net), 0.0)
    jump = net.resistance[1] / (SOURCE + net.resistance[1])
    assert waveform.node(0, [START])[0] == pytest.approx(jump, rel=RELATIVE)
    assert waveform.crossing(0, 0.99 * jump) == START
    assert waveform.crossing(0, 1.01 * jump) > START


# DRIVER NODE

@pytest.mark.parametrize("name", ["driver_a", "driver_b"])
def test_sink_on_the_driver_node_equals_the_sink_merged_onto_the_pin(name):
    net = case(name)
    capacitance = loaded(net)
    assert net.resistance[1] == 0 and net.sinks[0].name == net.nodes[1]
    merged, merged_capacitance, position = without(net, capacitance, 1)
    assert merged_capacitance[0] == pytest.approx(capacitance[0] + capacitance[1], rel=1e-15)

    nodes = range(len(net.nodes))
    expected = delays(ramp(merged, merged_capacitance), [position[node] for node in nodes])
    assert delays(ramp(net, capacitance), nodes) == pytest.approx(expected, rel=RELATIVE, abs=0)


def test_hand_driver_node_tree_equals_its_merged_tree():
    # Sink of 3 fF on the pin by 0 ohm, 500 ohm to a lumped 20 fF
    hand = tree([0.0, 500.0], parent=[0, 0], sinks=[1])
    capacitance = [1e-15, 3e-15, 20e-15]
    merged = tree([500.0])
    expected = delays(ramp(merged, [4e-15, 20e-15]), [0, 0, 1])
    assert delays(ramp(hand, capacitance), [0, 1, 2]) == pytest.approx(expected, rel=RELATIVE, abs=0)


# SPLIT NODE

@pytest.mark.parametrize("where", ["pin", "branch", "sink"])
def test_node_split_by_a_zero_ohm_branch_equals_the_original(where):
    net = case("random_a")
    capacitance = loaded(net)
    children = np.bincount(net.parent[1:], minlength=len(net.nodes))
    node = {"pin": 0, "branch": int(np.flatnonzero(children[1:] > 1)[0]) + 1,
            "sink": net.index(net.sinks[-1].name)}[where]
    grown, grown_capacitance = split(net, capacitance, node)

    nodes = range(len(net.nodes))
    expected = delays(ramp(net, capacitance), nodes)
    original = ramp(grown, grown_capacitance)
    assert delays(original, nodes) == pytest.approx(expected, rel=RELATIVE, abs=0)
    assert delays(original, [len(net.nodes)]) == pytest.approx(expected[[node]], rel=RELATIVE, abs=0)


# JOIN

def lumped(time, join, capacitance):
    """Lumped C behind Rd from the ramp, then behind Rt from the rail at the join."""
    constant = SOURCE * capacitance

    def first(local):
        if local <= RAMP:
            return (local + constant * math.expm1(-local / constant)) / RAMP
        return 1 + constant / RAMP * math.expm1(-RAMP / constant) * math.exp(-(local - RAMP) / constant)

    if time < join:
        return first(time - START)
    return 1 - (1 - first(join - START)) * math.exp(-(time - join) / (TAIL * capacitance))


@pytest.mark.parametrize("join", [30e-12, 90e-12])
def test_joined_lumped_load_against_its_closed_form(join):
    capacitance = 25e-15
    waveform = modal.joined(ramp(tree([]), [capacitance]), join, TAIL)

    times = START + np.array([5e-12, 20e-12, 40e-12, 60e-12, 80e-12, 100e-12, 150e-12])
    expected = [lumped(time, join, capacitance) for time in times]
    assert waveform.node(0, times) == pytest.approx(expected, rel=RELATIVE, abs=0)

    # After the join v = 1 - (1 - v_join) exp(-(t - join) / (Rt C))
    at_join = lumped(join, join, capacitance)
    for share in (0.5, 0.9):
        fraction = at_join + share * (1 - at_join)
        expected = join + TAIL * capacitance * math.log((1 - at_join) / (1 - fraction))
        assert waveform.crossing(0, fraction) - START == pytest.approx(expected - START, rel=RELATIVE, abs=0)


def three_node():
    # Pin 8 fF, 400 ohm to a node of 0 F, 300 ohm to a far 15 fF
    return tree([400.0, 300.0]), np.array([8e-15, 0.0, 15e-15])


def two_node_states(times, join):
    """Pin and far node of three_node() by the matrix exponential, its middle node reduced by hand."""
    capacitance = np.array([8e-15, 15e-15])
    conductance = 1 / 700.0

    def system(source):
        matrix = np.array([[conductance + 1 / source, -conductance], [-conductance, conductance]])
        return -matrix / capacitance[:, None], np.array([1 / source, 0.0]) / capacitance

    # Ramp as a third state rising at 1 / RAMP while a fourth holds 1
    decay, drive = system(SOURCE)
    augmented = np.zeros((4, 4))
    augmented[:2, :2], augmented[:2, 2], augmented[2, 3] = decay, drive, 1 / RAMP
    rest = np.array([0.0, 0.0, 0.0, 1.0])

    def before(time):
        local = time - START
        if local <= RAMP:
            return (expm(augmented * local) @ rest)[:2]
        end = expm(augmented * RAMP) @ rest
        return 1 + expm(decay * (local - RAMP)) @ (end[:2] - 1)

    tail, _ = system(TAIL)
    states = [before(time) if time < join else 1 + expm(tail * (time - join)) @ (before(join) - 1)
              for time in times]
    return np.array(states).T, capacitance


def test_joined_three_node_tree_against_the_matrix_exponential():
    net, capacitance = three_node()
    join = 40e-12
    waveform = modal.joined(ramp(net, capacitance), join, TAIL)

    times = START + np.array([10e-12, 25e-12, 29.9e-12, 30e-12, 45e-12, 70e-12, 120e-12])
    states, _ = two_node_states(times, join)
    assert waveform.node(0, times) == pytest.approx(states[0], rel=RELATIVE, abs=0)
    assert waveform.node(2, times) == pytest.approx(states[1], rel=RELATIVE, abs=0)

    # The middle node divides the 400 and 300 ohm between its neighbours
    middle = (states[0] * 300 + states[1] * 400) / 700
    assert waveform.node(1, times) == pytest.approx(middle, rel=RELATIVE, abs=0)


def test_joined_charge_is_the_sum_of_node_charges_and_the_source_current():
    net, capacitance = three_node()
    join = 40e-12
    waveform = modal.joined(ramp(net, capacitance), join, TAIL)

    def current(time):
        pin = float(waveform.node(0, [time])[0])
        if time < join:
            return (min(max((time - START) / RAMP, 0.0), 1.0) - pin) / SOURCE
        return (1 - pin) / TAIL

    for time in START + np.array([20e-12, 60e-12, 150e-12]):
        states, held = two_node_states([time], join)
        assert waveform.charge(time) == pytest.approx(float(held @ states[:, 0]), rel=RELATIVE, abs=0)
        delivered, _ = quad(current, START, time, points=[START + RAMP, join], epsabs=0, epsrel=1e-12,
                            limit=200)
        assert waveform.charge(time) == pytest.approx(delivered, rel=RELATIVE, abs=0)


def test_state_carries_across_the_join():
    net, capacitance = three_node()
    join = 40e-12
    first = ramp(net, capacitance)
    waveform = modal.joined(first, join, TAIL)
    before = np.nextafter(join, 0.0)

    for node in (0, 2):
        assert waveform.node(node, [join])[0] == pytest.approx(first.node(node, [join])[0], rel=1e-12)
        assert waveform.node(node, [before])[0] == pytest.approx(waveform.node(node, [join])[0], rel=1e-12)
    assert waveform.charge(join) == pytest.approx(first.charge(join), rel=1e-12)


# BALANCED TREE

@pytest.mark.parametrize("pin", [0.0, PIN])
def test_balanced_tree_gain_and_elmore_with_repeated_modes(pin):
    net = case("balanced_a")
    capacitance = wire.node_capacitance(net, {sink.name: pin for sink in net.sinks})
    decomposed = modal.modes(modal.network(net, capacitance, SOURCE), SOURCE)

    # Eight equal sinks give repeated rates
    rates = decomposed.rates
    assert np.sum(np.diff(rates) < 1e-9 * rates[1:]) >= 4

    gain = decomposed.node_voltages(decomposed.modes_to_state(decomposed.drive / decomposed.rates), 1.0)
    assert gain == pytest.approx(np.ones(len(gain)), rel=0, abs=RELATIVE)

    # The integral of 1 - v for a step is the sum of weight over rate, Elmore behind Rd
    moment = decomposed.node_voltages(decomposed.modes_to_state(decomposed.drive / decomposed.rates ** 2), 0.0)
    group = list(decomposed.network.group)
    expected = SOURCE * capacitance.sum() + wire.elmore(net, capacitance)
    assert moment[group] == pytest.approx(expected, rel=RELATIVE, abs=0)


# NGSPICE

NGSPICE_CASE = "spine_a"
MAX_STEP = 0.01e-12
# The tail source switches over this ramp, centred on the join
SWITCH = 1e-15


def spice_number(value):
    return f"{value:.12g}"


def join_time(waveform):
    """The pin's 50% crossing without a join, on a 0.01 ps grid so that the deck states it exactly."""
    return round(waveform.crossing(0, 0.5) / 1e-14) * 1e-14


def joined_deck(net, capacitance, join, stop):
    measured = [0] + [net.index(sink.name) for sink in net.sinks]
    ramp_line = f"PWL(0 0 {spice_number(START)} 0 {spice_number(START + RAMP)} 1)"
    lines = ["* WITHOUT JOIN", f"Vplain_in plain_in 0 {ramp_line}",
             f"Rplain_source plain_in plain_0 {spice_number(SOURCE)}"]
    plain, plain_nodes = rcdeck.tree_lines(net, capacitance, "plain", "plain_0")
    lines += plain

    # The source current blends from the ramp behind Rd to the rail behind Rt as the phase goes 0 to 1
    lines += ["", "* WITH JOIN", f"Vjoined_in joined_in 0 {ramp_line}",
              f"Vjoined_phase joined_phase 0 PWL(0 0 {spice_number(join - SWITCH / 2)} 0 "
              f"{spice_number(join + SWITCH / 2)} 1)",
              f"Bjoined_source 0 joined_0 I=(1-v(joined_phase))*(v(joined_in)-v(joined_0))/{spice_number(SOURCE)}"
              f" + v(joined_phase)*(1-v(joined_0))/{spice_number(TAIL)}"]
    joined, joined_nodes = rcdeck.tree_lines(net, capacitance, "joined", "joined_0")
    lines += joined

    # A when measure prints its own value line, so it takes no echo
    measures = []
    for circuit, nodes in (("plain", plain_nodes), ("joined", joined_nodes)):
        for fraction in FRACTIONS:
            for number, node in enumerate(measured):
                name = f"{circuit}_{round(100 * fraction)}_{number}"
                measures.append(f"meas tran {name} when v({nodes[node]})={fraction} rise=1")

    text = ngspice.render("rctree", case=NGSPICE_CASE, circuits="\n".join(lines), step=spice_number(MAX_STEP),
                          stop=spice_number(stop), max_step=spice_number(MAX_STEP), measures="\n".join(measures))
    loops = {f"{circuit}_{round(100 * fraction)}": len(measured) for circuit in ("plain", "joined")
             for fraction in FRACTIONS}
    deck = ngspice.Deck(f"modal_{NGSPICE_CASE}", text, loops=loops, max_points=int(2 * stop / MAX_STEP) + 1000,
                        transients=(ngspice.Transient(stop, MAX_STEP),))
    return deck, measured


@pytest.fixture(scope="module")
def spine(tmp_path_factory):
    net = case(NGSPICE_CASE)
    capacitance = loaded(net)
    plain = ramp(net, capacitance)
    join = join_time(plain)
    waveforms = {"plain": plain, "joined": modal.joined(plain, join, TAIL)}

    # Every 80% crossing falls well inside 8 Elmore delays behind Rd after the ramp
    longest = SOURCE * capacitance.sum() + wire.elmore(net, capacitance).max()
    stop = START + RAMP + 8 * longest
    deck, measured = joined_deck(net, capacitance, join, stop)
    result = ngspice.run(deck, tmp_path_factory.mktemp("modal_ngspice"))
    return waveforms, measured, result


@pytest.mark.parametrize("circuit", ["plain", "joined"])
@pytest.mark.parametrize("fraction", FRACTIONS)
def test_whole_tree_against_ngspice(spine, circuit, fraction):
    waveforms, measured, result = spine
    simulated = result.loops[f"{circuit}_{round(100 * fraction)}"]
    crossings = np.array([waveforms[circuit].crossing(node, fraction) for node in measured])
    assert np.max(np.abs(crossings - simulated)) <= 0.1e-12


def test_ngspice_join_falls_between_the_pin_crossings(spine):
    waveforms, _, result = spine
    join = waveforms["joined"].join
    assert result.loops["plain_20"][0] < join < result.loops["plain_80"][0]


# GARBLED INPUTS

def test_capacitance_of_the_wrong_length():
    with pytest.raises(ModalError, match=r"\(2,\) capacitances for 3 nodes"):
        modal.network(tree([100.0, 100.0]), [1e-15, 1e-15], SOURCE)


@pytest.mark.parametrize("value", [-1e-15, math.nan, math.inf])
def test_capacitance_negative_or_not_finite(value):
    with pytest.raises(ModalError, match="not all finite"):
        modal.network(tree([100.0]), [1e-15, value], SOURCE)


@pytest.mark.parametrize("resistance", [0.0, -SOURCE, math.nan])
def test_source_resistance_not_positive(resistance):
    net = tree([100.0])
    with pytest.raises(ModalError, match="source resistance"):
        modal.network(net, [1e-15, 1e-15], resistance)
    with pytest.raises(ModalError, match="source resistance"):
        modal.modes(modal.network(net, [1e-15, 1e-15], SOURCE), resistance)


@pytest.mark.parametrize("fraction", [0.0, 1.0, math.nan])
def test_crossing_outside_the_swing(fraction):
    waveform = ramp(tree([100.0]), [1e-15, 1e-15])
    with pytest.raises(ModalError, match="not inside the swing"):
        waveform.crossing(1, fraction)


def test_negative_transition():
    with pytest.raises(ModalError, match="negative"):
        ramp(tree([100.0]), [1e-15, 1e-15], -10e-12).crossing(1, 0.5)


@pytest.mark.parametrize("start, transition", [(math.nan, 10e-12), (0.0, math.nan), (0.0, math.inf)])
def test_source_that_is_not_a_number(start, transition):
    net = modal.network(tree([100.0]), [1e-15, 1e-15], SOURCE)
    with pytest.raises(ModalError, match="source"):
        modal.ramp_waveform(net, SOURCE, start, transition)


def test_join_before_the_start():
    with pytest.raises(ModalError, match="before the start"):
        modal.joined(ramp(tree([100.0]), [1e-15, 1e-15]), -1e-12, TAIL)


def test_joining_before_the_last_join():
    waveform = modal.joined(ramp(tree([100.0]), [1e-15, 1e-15]), 30e-12, TAIL)
    with pytest.raises(ModalError, match="not after the last join"):
        modal.joined(waveform, 20e-12, TAIL)


# FLOORS

def floor_tree(branch):
    # Pin 5 fF, the branch under test to 3 fF, then 500 ohm to a sink of 4 fF
    return tree([branch, 500.0], sinks=[2]), [5e-15, 3e-15, 4e-15]


def test_branch_just_below_the_resistance_floor_is_merged():
    net, capacitance = floor_tree(0.9e-6 * SOURCE)
    merged = modal.network(net, capacitance, SOURCE)
    assert merged.group == (0, 0, 1)

    reference = modal.network(tree([500.0], sinks=[1]), [8e-15, 4e-15], SOURCE)
    assert np.array_equal(merged.conductance, reference.conductance)
    assert np.array_equal(merged.capacitance, reference.capacitance)
    expected = delays(modal.ramp_waveform(reference, SOURCE, START, RAMP), [0, 0, 1])
    assert delays(ramp(net, capacitance), [0, 1, 2]) == pytest.approx(expected, rel=RELATIVE, abs=0)


def test_branch_just_above_the_resistance_floor_is_kept():
    net, capacitance = floor_tree(1.1e-6 * SOURCE)
    kept = modal.network(net, capacitance, SOURCE)
    assert kept.group == (0, 1, 2) and len(kept.capacitance) == 3

    # The kept branch adds its resistance times the 7 fF below it, 2.3e-18 s, to the delays
    merged = delays(ramp(tree([500.0], sinks=[1]), [8e-15, 4e-15]), [0, 0, 1])
    assert delays(ramp(net, capacitance), [0, 1, 2]) == pytest.approx(merged, rel=1e-6, abs=0)


def capacitance_floor_tree(share):
    # Pin 5 fF, 200 ohm to a node holding this share of the total, then 500 ohm to 4 fF
    others = 9e-15
    return tree([200.0, 500.0], sinks=[2]), [5e-15, share * others / (1 - share), 4e-15]


def test_node_just_below_the_capacitance_floor_is_reduced():
    net, capacitance = capacitance_floor_tree(0.9e-9)
    decomposed = modal.modes(modal.network(net, capacitance, SOURCE), SOURCE)
    assert decomposed.algebraic.tolist() == [1] and decomposed.dynamic.tolist() == [0, 2]


def test_node_just_above_the_capacitance_floor_is_kept():
    net, capacitance = capacitance_floor_tree(1.1e-9)
    decomposed = modal.modes(modal.network(net, capacitance, SOURCE), SOURCE)
    assert decomposed.algebraic.size == 0 and decomposed.dynamic.tolist() == [0, 1, 2]

    reduced = delays(ramp(*capacitance_floor_tree(0.9e-9)), [0, 1, 2])
    assert delays(ramp(net, capacitance), [0, 1, 2]) == pytest.approx(reduced, rel=1e-6, abs=0)
