from pathlib import Path

import numpy as np
import pytest

from polar.run import corners, netlist, ngspice
from polar.run.files import header_lines
from polar.tables import sinks

CORNER = corners.corner("tt")
FLOP = "sky130_fd_sc_hd__dfrtp_4"
WITHIN = 0.5e-12
START = 20e-12
STOP = 1e-9
STEP = 0.05e-12
PORTS = {"CLK": "clk", "D": "vpwr", "RESET_B": "vpwr", "Q": "q",
         "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}

SECOND_DECK = """Second measurement of dfrtp_4 CLK to Q, plain .meas
{header}
.include "{netlist}"
.options method=gear
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VCLK clk 0 pwl(0 0 {start:.6e} 0 {end:.6e} {vdd})
Xflop {nodes} {cell}
Cload q 0 {load:.6e}
{ic}
.meas tran input when v(clk)={input:.6f} rise=1
.meas tran output when v(q)={output:.6f} rise=1
.meas tran lower when v(q)={lower:.6f} rise=1
.meas tran upper when v(q)={upper:.6f} rise=1
.meas tran cell_rise param='output - input'
.meas tran rise_transition param='(upper - lower) / {derate}'
.control
tran {step:.6e} {stop:.6e} 0 {step:.6e}
let points = length(time)
echo "points = $&points"
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def header(kit_tt_header):
    return kit_tt_header


@pytest.fixture(scope="module")
def flop():
    arcs = sinks.load_arcs()[FLOP]
    path = netlist.netlist_path("extracted", FLOP)
    return arcs, netlist.read_subcircuit(path, FLOP)


def test_clock_to_q_against_a_second_deck(header, flop, tmp_path):
    arcs, subcircuit = flop

    # First kit transition, and the kit's second load as the third doubled load
    axes = sinks.cell_axes(header, FLOP, arcs)
    grid = axes.grids[(0, "Q")]
    axes.index_1 = axes.index_1[:1]
    axes.loads = {key: loads[:3] for key, loads in axes.loads.items()}
    assert axes.index_1[0] == grid.index_1[0]
    assert axes.loads[(0, "Q")][2] == grid.index_2[1]
    transition = grid.index_1[0]
    load = grid.index_2[1] * header.capacitance_scale

    [(deck, placed)] = sinks.cell_decks("sink_point", header, header_lines(CORNER, header), subcircuit, arcs, axes)
    ours = ngspice.run(deck, tmp_path)
    states = {item.state.name: item for item in placed}
    cell_rise = ours.loops[sinks.figure_name(states["d1"], "Q", "delay")][2]
    rise_transition = ours.loops[sinks.figure_name(states["d1"], "Q", "slew")][2]
    cell_fall = ours.loops[sinks.figure_name(states["d0"], "Q", "delay")][2]

    # The kit's waveform at this transition is a straight ramp, 0 to 100% in the transition over 0.6
    voltages, times = header.driver_waveform.times(transition)
    ramp = transition * header.time_scale / 0.6
    assert voltages[0] == 0 and voltages[-1] == 1
    assert np.allclose((times - times[0]) * header.time_scale, voltages * ramp, rtol=1e-6, atol=1e-16)

    d1 = states["d1"].state
    assert d1.inputs == {"D": 1, "RESET_B": 1}
    ic = [f".ic v(xflop.{node})={level * header.nom_voltage:g}" for node, level in d1.nodes.items()]
    vdd = header.nom_voltage
    pct = header.thresholds
    text = SECOND_DECK.format(
        header=header_lines(CORNER, header), netlist=Path(subcircuit.path).resolve(), vdd=vdd, start=START,
        end=START + ramp, nodes=" ".join(PORTS[port] for port in subcircuit.ports), cell=FLOP, load=load,
        ic="\n".join([*ic, ".ic v(q)=0"]), input=pct["input_threshold_pct_rise"] / 100 * vdd,
        output=pct["output_threshold_pct_rise"] / 100 * vdd, lower=pct["slew_lower_threshold_pct_rise"] / 100 * vdd,
        upper=pct["slew_upper_threshold_pct_rise"] / 100 * vdd, derate=header.slew_derate_from_library,
        step=STEP, stop=STOP)
    second = ngspice.run(ngspice.Deck("second_deck", text, scalars=("cell_rise", "rise_transition"),
                                      transients=(ngspice.Transient(STOP, STEP),)), tmp_path)

    assert abs(cell_rise - second.scalars["cell_rise"]) <= WITHIN
    assert abs(rise_transition - second.scalars["rise_transition"]) <= WITHIN
    # a swapped edge would move the delay by far more
    assert abs(cell_fall - second.scalars["cell_rise"]) > 5 * WITHIN


# ngspice's compose gives a scalar for one value, which the deck's alter cannot index
def test_bench_deck_of_one_load_is_refused(header, flop):
    arcs, subcircuit = flop
    axes = sinks.cell_axes(header, FLOP, arcs)
    axes.index_1 = axes.index_1[:1]
    axes.loads = {key: loads[:1] for key, loads in axes.loads.items()}
    with pytest.raises(sinks.SinkError, match="1 load"):
        sinks.cell_decks("sink_one_point", header, header_lines(CORNER, header), subcircuit, arcs, axes)
