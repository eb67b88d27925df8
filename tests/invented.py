import math
from dataclasses import replace

from scipy.optimize import brentq

from polar.library.liberty import THRESHOLDS, DriverWaveform, LibraryHeader, Table


def invented_header(**changes) -> LibraryHeader:
    """A library header of round figures, 50/20/80 thresholds, 1.8 V and a three-point driver waveform."""
    thresholds = {name: 50.0 for name in THRESHOLDS if "put_threshold" in name}
    thresholds |= {name: 20.0 for name in THRESHOLDS if "lower" in name}
    thresholds |= {name: 80.0 for name in THRESHOLDS if "upper" in name}
    header = LibraryHeader(
        path="invented.lib",
        name="invented",
        delay_model="table_lookup",
        time_unit="1ns",
        voltage_unit="1V",
        current_unit="1mA",
        leakage_power_unit="1nW",
        pulling_resistance_unit="1kohm",
        capacitive_load_unit=(1.0, "pf"),
        thresholds=thresholds,
        slew_derate_from_library=1.0,
        nom_process=1.0,
        nom_temperature=25.0,
        nom_voltage=1.8,
        default_operating_conditions="tt_025C_1v80",
        operating_conditions={"tt_025C_1v80": {"voltage": 1.8, "process": 1.0, "temperature": 25.0,
                                               "tree_type": "balanced_tree"}},
        voltage_map={"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8},
        driver_waveform=DriverWaveform(
            template="driver_waveform_template",
            variable_1="input_net_transition",
            variable_2="normalized_voltage",
            name="ramp",
            table=Table([0.02, 0.1, 0.6], [0.0, 0.5, 1.0],
                        [[0.0, 0.0125, 0.025], [0.0, 0.0625, 0.125], [0.0, 0.375, 0.75]]),
        ),
        cells={},
    )
    return replace(header, **changes)


def ramp_through_rc(time: float, constant: float, transition: float) -> float:
    """A 0 to 1 ramp of the transition through one RC, by hand."""
    if time <= 0:
        return 0.0
    if transition == 0:
        return 1 - math.exp(-time / constant)
    if time <= transition:
        return (time - constant * (1 - math.exp(-time / constant))) / transition
    return 1 - constant / transition * (math.exp((transition - time) / constant) - math.exp(-time / constant))


def rc_crossing(fraction: float, constant: float, transition: float) -> float:
    """Time at which that ramp through one RC reaches the fraction."""
    return brentq(lambda t: ramp_through_rc(t, constant, transition) - fraction, 1e-18, 1e-8, xtol=1e-18)
