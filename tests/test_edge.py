from dataclasses import replace

import numpy as np
import pytest

from polar.run import corners
from polar.library import liberty
from polar.receiver.cbcm import Edge, reference_edge

PICO = 1e-12

# The second interval is slower than the first, so a point placed in the wrong one moves
EDGE = Edge(np.array([0.0, 0.5, 1.0]), np.array([0.0, 30 * PICO, 100 * PICO]))


# SEGMENTS OF A HAND-MADE EDGE

@pytest.mark.parametrize("start, end, expected", [
    (0.25, 1.0, [(0.0, 0.25), (15 * PICO, 0.5), (85 * PICO, 1.0)]),
    (0.75, 0.0, [(0.0, 0.75), (15 * PICO, 0.5), (85 * PICO, 0.0)]),
    (0.6, 0.9, [(0.0, 0.6), (42 * PICO, 0.9)]),
    (0.4, 0.1, [(0.0, 0.4), (42 * PICO, 0.1)]),
])
def test_segment_hand_figures(start, end, expected):
    points = EDGE.segment(start, end)
    assert len(points) == len(expected)
    for (time, value), (expected_time, expected_value) in zip(points, expected):
        assert time == pytest.approx(expected_time, rel=1e-9, abs=1e-18)
        assert value == pytest.approx(expected_value, rel=1e-12, abs=1e-12)


# KIT REFERENCE EDGE

@pytest.fixture(scope="module")
def kit_header(kit_tt_header):
    return kit_tt_header


def crossing(points, fraction: float) -> float:
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    if values[-1] < values[0]:
        times, values = times[::-1], values[::-1]
    return float(np.interp(fraction, values, times))


@pytest.mark.parametrize("direction, start, end", [("rise", 0.0, 1.0), ("fall", 1.0, 0.0)])
def test_reference_edge_slew_between_kit_thresholds(kit_header, direction, start, end):
    slew = corners.corner("tt").reference_slew
    edge = reference_edge(kit_header, slew)
    lower = kit_header.thresholds[f"slew_lower_threshold_pct_{direction}"] / 100
    upper = kit_header.thresholds[f"slew_upper_threshold_pct_{direction}"] / 100
    points = edge.segment(start, end)

    between = abs(crossing(points, upper) - crossing(points, lower))
    assert between == pytest.approx(slew, rel=1e-3, abs=0)

    # The kit's driver waveform is a linear ramp
    assert edge.duration == pytest.approx(slew / (upper - lower), rel=1e-3, abs=0)
    assert points[-1][0] == pytest.approx(edge.duration, rel=1e-12, abs=0)


# LIBRARY TRANSITION UNDER A DERATE

def test_reference_edge_looks_up_slew_over_derate(kit_header):
    # A header whose waveform is consistent with a derate of one half: a library
    # transition T gives a ramp whose 20 to 80% time is T / 2.
    derate = 0.5
    transitions = [0.05, 0.2]
    table = liberty.Table(transitions, [0.0, 0.5, 1.0],
                          [[0.0, t * derate / 0.6 / 2, t * derate / 0.6] for t in transitions])
    waveform = replace(kit_header.driver_waveform, table=table)
    header = replace(kit_header, slew_derate_from_library=derate, driver_waveform=waveform)

    edge = reference_edge(header, 50 * PICO)

    # Library transition 0.1 ns, so 0 to 100% is 0.1 ns * 0.5 / 0.6
    assert edge.duration == pytest.approx(0.1e-9 * derate / 0.6, rel=1e-9, abs=0)
