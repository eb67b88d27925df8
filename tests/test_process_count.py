import pytest

from polar.compare import CompareError, planned_processes, process_count

PINS = {"sky130_fd_sc_hd__clkbuf_8": 1, "sky130_fd_sc_hd__dfrtp_4": 3}


VIEWS = ("extracted", "plain")
PLANNED = 2 * 1 + 2 + 2 * 3 + 2 + 1 + 3


def summary(count, **changes):
    run = {"cells": list(PINS), "views": list(VIEWS), "runs": [{"deck": f"deck_{index}"} for index in range(count)],
           "processes": count, "model_loads": count}
    run.update(changes)
    return run


def test_plan_by_view():
    assert planned_processes(PINS, ("extracted",)) == 2 * 1 + 2 + 2 * 3 + 2
    assert planned_processes(PINS, ("plain",)) == 1 + 3
    assert planned_processes(PINS, VIEWS) == PLANNED


def test_count_at_the_plan_passes():
    assert process_count(summary(PLANNED), PINS, VIEWS).passed


def test_one_process_past_the_plan_fails():
    gate = process_count(summary(PLANNED + 1), PINS, VIEWS)
    assert gate.value == 1 and not gate.passed


def test_summary_of_other_views_fails():
    with pytest.raises(CompareError, match="views"):
        process_count(summary(PLANNED, views=["extracted"]), PINS, VIEWS)


def test_summary_that_disagrees_with_its_runs_fails():
    with pytest.raises(CompareError, match="model_loads"):
        process_count(summary(PLANNED, model_loads=9), PINS, VIEWS)


def test_summary_of_other_cells_fails():
    with pytest.raises(CompareError, match="cells"):
        process_count(summary(PLANNED, cells=["sky130_fd_sc_hd__clkbuf_8"]), PINS, VIEWS)


def test_garbled_summary_fails():
    with pytest.raises(CompareError):
        process_count({"runs": "garbled"}, PINS, VIEWS)
