from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from polar.library import liberty
from polar.net.cases import Case
from polar.receiver import cbcm
from polar.run.gates import CompareError, Counts
from polar.receiver.cbcm import Edge, Sweep
from polar.sta import playback
from polar.tables import nldm
from polar.receiver.compare import receiver_gates, receiver_plan
from polar.receiver.studies import Studies

BUFFER = "sky130_fd_sc_hd__clkbuf_8"
FLOP = "sky130_fd_sc_hd__dfrtp_4"
PINS = {BUFFER: ["A"], FLOP: ["CLK", "D", "RESET_B"]}
STUDIES = Studies("sample", ((BUFFER, "A"), (FLOP, "CLK")), (FLOP,))
VIEWS = ("extracted", "plain")
SWEEP = Sweep(1.8, Edge(np.array([0.0, 0.5, 1.0]), np.array([0.0, 41.65e-12, 83.3e-12])), 1e-9)

# 361 levels after a 5 ns hold. A settled period is 1 + 0.1 + 5 ns low and back, then
# 83.3 + 20 + 100 ps and 5 ns; an edge-only one is low for 83.3 + 20 ps instead of 1 ns.
SETTLED_NS = 5 + 361 * 11.3033
EDGE_NS = 5 + 361 * 10.4066
DIRECT_NS = 12.02
STAIR_NS = 722 * 55.0


def test_plan_by_hand():
    plan = receiver_plan(PINS, STUDIES, VIEWS, SWEEP)
    expected = {
        "receiver_sweep": Counts(4, 4, 2 * SETTLED_NS + 2 * EDGE_NS),
        "receiver_leakage": Counts(2, 2, 2 * SETTLED_NS),
        "receiver_direct": Counts(2, 2, 2 * DIRECT_NS),
        "receiver_ac": Counts(1, 1, STAIR_NS),
        "receiver_plain_sweep": Counts(2, 2, 2 * SETTLED_NS),
    }
    assert list(plan) == list(expected)
    for bench, counts in expected.items():
        assert (plan[bench].processes, plan[bench].tran_runs) == (counts.processes, counts.tran_runs)
        assert plan[bench].simulated_ns == pytest.approx(counts.simulated_ns, rel=1e-12, abs=0)


def test_every_pin_plans_every_study():
    every = Studies("every pin", tuple((cell, pin) for cell, names in PINS.items() for pin in names), tuple(PINS))
    plan = receiver_plan(PINS, every, VIEWS, SWEEP)
    assert plan["receiver_sweep"].simulated_ns == pytest.approx(4 * SETTLED_NS, rel=1e-12, abs=0)
    assert plan["receiver_leakage"].processes == 4
    assert plan["receiver_ac"].processes == 2
    assert plan["receiver_plain_sweep"].processes == 4


def entry(view: str, kind: str, cell: str, pin: str | None, simulated_ns: float, tran_runs: int = 1) -> dict:
    return {"deck": f"tt_{view}_{cell[-8:]}_{pin or kind}_{kind}", "view": view, "kind": kind, "cell": cell,
            "pin": pin, "seconds": 1.0, "points": 100, "tran_runs": tran_runs, "simulated_ns": simulated_ns}


def planned_entries() -> list[dict]:
    runs = []
    for cell, names in PINS.items():
        for pin in names:
            studied = (cell, pin) in STUDIES.pins
            runs.append(entry("extracted", "sweep", cell, pin, SETTLED_NS if studied else EDGE_NS))
            if studied:
                runs.append(entry("extracted", "leakage", cell, pin, SETTLED_NS))
                runs.append(entry("plain", "sweep", cell, pin, SETTLED_NS))
        runs.append(entry("extracted", "direct", cell, None, DIRECT_NS))
    runs.append(entry("extracted", "ac", FLOP, None, STAIR_NS))
    return runs


def summary(runs: list[dict] | None = None, **changes) -> dict:
    runs = planned_entries() if runs is None else runs
    run = {"cells": list(PINS), "views": list(VIEWS), "studies": STUDIES.record(), "runs": runs,
           "processes": len(runs), "model_loads": len(runs)}
    good = [item for item in runs if isinstance(item["tran_runs"], int) and isinstance(item["simulated_ns"], float)]
    run["tran_runs"] = sum(item["tran_runs"] for item in good)
    run["simulated_ns"] = sum(item["simulated_ns"] for item in good)
    run.update(changes)
    return run


def failed(run: dict) -> list[str]:
    return [gate.name for gate in receiver_gates(run, PINS, STUDIES, VIEWS, SWEEP) if not gate.passed]


def test_counts_at_the_plan_pass():
    gates = receiver_gates(summary(), PINS, STUDIES, VIEWS, SWEEP)
    assert len(gates) == 15
    assert all(gate.passed for gate in gates)


def test_one_more_process_fails_on_its_own_bench():
    runs = planned_entries() + [entry("plain", "sweep", FLOP, "D", SETTLED_NS)]
    assert failed(summary(runs)) == ["receiver_plain_sweep_processes_over_plan",
                                     "receiver_plain_sweep_tran_runs_over_plan",
                                     "receiver_plain_sweep_simulated_ns_over_plan"]


def test_one_more_tran_run_fails():
    runs = planned_entries()
    runs[-1]["tran_runs"] = 2
    assert failed(summary(runs)) == ["receiver_ac_tran_runs_over_plan"]


def test_one_picosecond_past_the_plan_fails():
    runs = planned_entries()
    runs[1]["simulated_ns"] += 0.001
    assert failed(summary(runs)) == ["receiver_leakage_simulated_ns_over_plan"]


def test_every_pin_run_against_the_sample_plan_fails():
    run = summary(studies={"scope": "every pin"})
    with pytest.raises(CompareError, match="ran the studies on 'every pin', the check plans 'sample'"):
        receiver_gates(run, PINS, STUDIES, VIEWS, SWEEP)


def test_unplanned_bench_fails():
    runs = planned_entries() + [entry("plain", "leakage", BUFFER, "A", SETTLED_NS)]
    with pytest.raises(CompareError, match="bench receiver_plain_leakage ran but is not planned"):
        receiver_gates(summary(runs), PINS, STUDIES, VIEWS, SWEEP)


@pytest.mark.parametrize("changes, message", [
    ({"views": ["extracted"]}, "views"),
    ({"cells": [BUFFER]}, "cells"),
    ({"model_loads": 9}, "model_loads"),
    ({"tran_runs": 12}, "tran_runs = 12"),
    ({"processes": 9}, "processes = 9"),
    ({"simulated_ns": 1.0}, "simulated_ns = 1.0"),
    ({"runs": "garbled"}, "runs is not a list"),
])
def test_summary_that_disagrees_fails(changes, message):
    run = summary()
    run.update(changes)
    with pytest.raises(CompareError, match=message):
        receiver_gates(run, PINS, STUDIES, VIEWS, SWEEP)


@pytest.mark.parametrize("key, value", [("tran_runs", None), ("tran_runs", 1.5), ("tran_runs", True),
                                        ("simulated_ns", "12"), ("simulated_ns", 0.0), ("simulated_ns", None)])
def test_garbled_entry_fails(key, value):
    runs = planned_entries()
    runs[0][key] = value
    with pytest.raises(CompareError, match=f"receiver run summary {runs[0]['deck']}"):
        receiver_gates(summary(runs), PINS, STUDIES, VIEWS, SWEEP)


# PLAYBACK

def test_playback_plan_by_hand():
    root = Path(__file__).resolve().parents[1]
    header = liberty.read_header(root / "lib/polar_hd__tt_025C_1v80.lib", cbcm.built_cells())
    trees = root / "tests/cases/trees"
    cases = {name: Case(name, trees / f"{name}.spef", trees / f"{name}.v", "held_out")
             for name in ("driver_a", "resistor_a")}

    # Slews of 1 ns at the sink pins, so that the run length is set by the sinks and not by a released arc
    sinks = (("s1:CLK", 150e-12), ("s2:CLK", 160e-12), ("s3:CLK", 170e-12))
    results = {edge: SimpleNamespace(input_slew=50e-12, sinks=tuple(
        SimpleNamespace(name=name, delay=delay, slew=1e-9) for name, delay in sinks)) for edge in ("rise", "fall")}
    models = {"driver_a": results, "resistor_a": "case resistor_a: refused"}

    _, times = nldm.input_edge(header, 50e-12 / header.time_scale)
    stop = 20e-12 + float(times[-1]) + 1.25 * (170e-12 + 2e-9)
    plan = playback.planned(cases, models, header)
    assert (plan.counts.processes, plan.counts.tran_runs) == (1, 1)
    assert plan.counts.simulated_ns == pytest.approx(stop * 1e9, rel=1e-12, abs=0)
    assert plan.sink_instances == 2 * 3
