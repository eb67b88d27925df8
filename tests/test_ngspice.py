import math
import re
from pathlib import Path

import pytest

from polar import ngspice
from polar.ngspice import Deck, SimulationError, parse

CASES = Path(__file__).parent / "cases" / "ngspice"
DECK = Deck("case_deck", "", scalars=("gain",), loops={"q": 3}, max_points=100)


def output(*lines: str, points: int = 50, gain: str = "2.5") -> str:
    return "\n".join([f"points = {points}", f"gain = {gain}", *lines])


def case_deck(name: str) -> Deck:
    text = (CASES / f"{name}.sp").read_text()
    return Deck(name, text, loops={"level": 3})


# PARSER

def test_parse_reads_each_index_in_loop_order():
    result = parse(output("q_2 = 3e-15", "q_0 = 1e-15", "q_1 = 2E-15"), DECK)
    assert result.loops["q"].tolist() == [1e-15, 2e-15, 3e-15]
    assert result.scalars == {"gain": 2.5}
    assert result.points == 50


@pytest.mark.parametrize("lines, message", [
    (("q_0 = 1", "q_1 = 2", "q_1 = 2", "q_2 = 3"), "q_1 printed 2 times"),
    (("q_0 = 1", "q_1 = 2"), "q_2 missing"),
    (("q_0 = 1", "q_1 = 2", "q_2 = 3", "q_3 = 4"), "q_3 beyond the loop of 3"),
])
def test_parse_refuses_index_not_printed_once(lines, message):
    with pytest.raises(SimulationError, match=f"^case_deck: .*{message}"):
        parse(output(*lines), DECK)


def test_parse_refuses_failed_measure_before_stale_value():
    text = output("q_0 = 1", "q_1 = 2", " meas tran m when v(b)=1.000000e+00 failed!", "q_2 = 2")
    with pytest.raises(SimulationError, match="^case_deck: .*failed"):
        parse(text, DECK)


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", ""])
def test_parse_refuses_garbled_value(value):
    with pytest.raises(SimulationError, match="^case_deck: measure q_1 "):
        parse(output("q_0 = 1", f"q_1 = {value}", "q_2 = 3"), DECK)


def test_parse_refuses_missing_scalar():
    text = "\n".join(["points = 50", "q_0 = 1", "q_1 = 2", "q_2 = 3"])
    with pytest.raises(SimulationError, match="^case_deck: measure gain missing"):
        parse(text, DECK)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a 0 nosuch",
    "Error: measure  m  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21",
    "Warning : voltage source v1 has non-increasing PWL time points.",
])
def test_parse_refuses_error_line(line):
    with pytest.raises(SimulationError, match="^case_deck: ngspice output line 3"):
        parse(output(line, "q_0 = 1", "q_1 = 2", "q_2 = 3"), DECK)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a 0 nosuch",
    "meas q_1 failed!",
])
def test_parse_refuses_error_line_on_standard_error(line):
    with pytest.raises(SimulationError, match="^case_deck: ngspice error output line 2"):
        parse(output("q_0 = 1", "q_1 = 2", "q_2 = 3"), DECK, errors=f"Note: no compatibility mode\n{line}")


def test_parse_reads_no_value_from_standard_error():
    with pytest.raises(SimulationError, match="measure q_2 missing"):
        parse(output("q_0 = 1", "q_1 = 2"), DECK, errors="q_2 = 3")


@pytest.mark.parametrize("points, fails", [(100, False), (101, True)])
def test_parse_point_limit(points, fails):
    text = output("q_0 = 1", "q_1 = 2", "q_2 = 3", points=points)
    if fails:
        with pytest.raises(SimulationError, match="^case_deck: 101 time points, over the limit of 100"):
            parse(text, DECK)
    else:
        assert parse(text, DECK).points == 100


# REAL RUNS

def test_run_rc_charge_matches_hand_figure(tmp_path):
    result = ngspice.run(case_deck("rc_charge"), tmp_path)

    # v(b) at (k + 1) tau of a 1 V step into 1 kohm and 1 pF
    expected = [1 - math.exp(-(k + 1)) for k in range(3)]
    assert result.loops["level"] == pytest.approx(expected, abs=1e-5)
    assert result.folder == tmp_path / "rc_charge"
    assert result.points > 0


def test_run_refuses_stale_measure(tmp_path):
    with pytest.raises(SimulationError, match="^measure_fails: ngspice error output line"):
        ngspice.run(case_deck("measure_fails"), tmp_path)

    # ngspice itself printed the previous level's value again
    text = (tmp_path / "measure_fails" / "ngspice.out").read_text()
    values = dict(re.findall(r"^(level_\d) = (\S+)$", text, re.M))
    assert values["level_2"] == values["level_1"]


def test_run_refuses_nonzero_exit(tmp_path):
    with pytest.raises(SimulationError, match="^quit_code: ngspice exited with 3"):
        ngspice.run(Deck("quit_code", (CASES / "quit_code.sp").read_text()), tmp_path)


def test_run_refuses_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="^rc_charge: ngspice not found"):
        ngspice.run(case_deck("rc_charge"), tmp_path)
