import pytest

from polar.compare import CompareError, planned_processes, process_count

PINS = {"sky130_fd_sc_hd__clkbuf_8": 1, "sky130_fd_sc_hd__dfrtp_4": 3}


def summary(count, **changes):
    run = {"cells": list(PINS), "runs": [{"deck": f"deck_{index}"} for index in range(count)],
           "processes": count, "model_loads": count}
    run.update(changes)
    return run


def test_plan_is_two_per_pin_and_one_per_cell():
    assert planned_processes(PINS) == 2 * 1 + 1 + 2 * 3 + 1


def test_count_at_the_plan_passes():
    assert process_count(summary(10), PINS).passed


def test_one_process_past_the_plan_fails():
    gate = process_count(summary(11), PINS)
    assert gate.value == 1 and not gate.passed


def test_summary_that_disagrees_with_its_runs_fails():
    with pytest.raises(CompareError, match="model_loads"):
        process_count(summary(10, model_loads=9), PINS)


def test_summary_of_other_cells_fails():
    with pytest.raises(CompareError, match="cells"):
        process_count(summary(10, cells=["sky130_fd_sc_hd__clkbuf_8"]), PINS)


def test_garbled_summary_fails():
    with pytest.raises(CompareError):
        process_count({"runs": "garbled"}, PINS)
