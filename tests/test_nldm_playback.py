from pathlib import Path

import pytest

from polar.run import kit, netlist, ngspice
from polar.tables import nldm

TRANSITION = 0.0531329
LOAD = 0.0213205
WITHIN = 0.5e-12

SECOND_DECK = """Second measurement of clkbuf_8 A to X, plain .meas
.lib "{models}" tt
.temp {temperature}
.include "{netlist}"
.options method=gear
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VA a 0 pwl(0 0 {start:.6e} 0 {end:.6e} {vdd})
{instance}
Cload x 0 {load:.6e}
.meas tran input when v(a)={input:.6f} rise=1
.meas tran output when v(x)={output:.6f} rise=1
.meas tran lower when v(x)={lower:.6f} rise=1
.meas tran upper when v(x)={upper:.6f} rise=1
.meas tran cell_rise param='output - input'
.meas tran rise_transition param='(upper - lower) / {derate}'
.control
tran 0.05p {stop:.6e} 0 0.05p
let points = length(time)
echo "points = $&points"
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def header(kit_tt_header):
    return kit_tt_header


def test_one_table_point_against_a_second_deck(header, tmp_path):
    path = netlist.netlist_path("extracted", nldm.DRIVER)
    subcircuit = netlist.read_subcircuit(path, nldm.DRIVER)
    header_text = "\n".join([f'.lib "{kit.models_path()}" tt', f".temp {header.nom_temperature:g}",
                             f".param vdd={header.nom_voltage:g}", ".option seed=1"])
    load = LOAD * header.capacitance_scale
    ours = ngspice.run(nldm.row_deck("table_point", header, header_text, subcircuit, TRANSITION, [load]),
                       tmp_path)

    # The kit's waveform is a straight ramp, 0 to 100% in the transition over 0.6
    vdd = header.nom_voltage
    pct = header.thresholds
    ramp = TRANSITION * header.time_scale / 0.6
    text = SECOND_DECK.format(
        models=kit.models_path(), temperature=header.nom_temperature, netlist=Path(path).resolve(), vdd=vdd,
        start=20e-12, end=20e-12 + ramp, instance=nldm.instance_line(subcircuit), load=load, stop=1e-9,
        input=pct["input_threshold_pct_rise"] / 100 * vdd, output=pct["output_threshold_pct_rise"] / 100 * vdd,
        lower=pct["slew_lower_threshold_pct_rise"] / 100 * vdd,
        upper=pct["slew_upper_threshold_pct_rise"] / 100 * vdd, derate=header.slew_derate_from_library)
    second = ngspice.run(ngspice.Deck("second_deck", text, scalars=("cell_rise", "rise_transition"),
                                      transients=(ngspice.Transient(1e-9, 0.05e-12),)), tmp_path)

    assert abs(ours.loops["cell_rise"][0] - second.scalars["cell_rise"]) <= WITHIN
    assert abs(ours.loops["rise_transition"][0] - second.scalars["rise_transition"]) <= WITHIN
    # a swapped edge or threshold would move these by far more
    assert abs(ours.loops["cell_fall"][0] - second.scalars["cell_rise"]) > 5 * WITHIN
    assert abs(ours.loops["fall_transition"][0] - second.scalars["rise_transition"]) > 5 * WITHIN
