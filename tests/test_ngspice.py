import math
import re
import subprocess
import time
from pathlib import Path

import pytest

from polar.run import ngspice
from polar.run.ngspice import Deck, SimulationError, Transient, parse

CASES = Path(__file__).parent / "cases" / "ngspice"
DECK = Deck("case_deck", "", scalars=("gain",), loops={"q": 3}, max_points=100)


def output(*lines: str, points: int = 50, gain: str = "2.5") -> str:
    return "\n".join([f"points = {points}", f"gain = {gain}", *lines])


# Trans of the case decks, as their tran lines give them
TRANSIENTS = {"rc_charge": (Transient(4e-9, 10e-12),), "measure_fails": (Transient(2e-9, 10e-12),),
              "quit_code": (Transient(1e-9, 10e-12),)}

STEP_DECK = """RC charge at the step limit
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
C1 b 0 1p

.control
tran 10p {stop:.12e} 0 10p
let points = length(time)
echo "points = $&points"
.endc
.end
"""


def case_deck(name: str) -> Deck:
    text = (CASES / f"{name}.sp").read_text()
    return Deck(name, text, loops={"level": 3}, transients=TRANSIENTS[name])


def step_deck(stop: float) -> Deck:
    return Deck("step_limit", STEP_DECK.format(stop=stop), transients=(Transient(stop, 10e-12),))


def refuse_to_start(*arguments, **options):
    raise AssertionError("ngspice was started")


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


# TRAN COUNT

COUNTED = Deck("counted", "", transients=(Transient(2e-9, 1e-12, runs=3), Transient(5e-9, 1e-11)))


def test_counts_of_the_declared_trans():
    # 3 runs to 2 ns and 1 run to 5 ns: 4 trans over 11 ns
    assert COUNTED.runs == 4
    assert COUNTED.simulated == pytest.approx(11e-9, rel=1e-12, abs=0)


def test_parse_reads_back_the_tran_count():
    result = parse("\n".join(["points = 10", *["Initial Transient Solution"] * 4]), COUNTED)
    assert result.runs == 4
    assert result.simulated == pytest.approx(11e-9, rel=1e-12, abs=0)

    entry = ngspice.entry(result, case="a")
    assert entry["tran_runs"] == 4 and entry["case"] == "a"
    assert entry["simulated_ns"] == pytest.approx(11.0, rel=1e-12, abs=0)
    totals = ngspice.totals([entry, dict(entry, tran_runs=1, simulated_ns=0.5)])
    assert totals == {"processes": 2, "tran_runs": 5, "simulated_ns": pytest.approx(11.5, rel=1e-12, abs=0)}


def test_parse_counts_a_tran_that_skips_its_operating_point():
    text = "\n".join(["points = 10", "Operating point simulation skipped by 'uic',",
                      "  now using transient initial conditions.", *["Initial Transient Solution"] * 3])
    assert parse(text, COUNTED).runs == 4


@pytest.mark.parametrize("count", [3, 5])
def test_parse_refuses_another_tran_count(count):
    text = "\n".join(["points = 10", *["Initial Transient Solution"] * count])
    with pytest.raises(SimulationError, match=f"^counted: ngspice ran {count} trans, the deck declares 4$"):
        parse(text, COUNTED)


# STEP LIMIT

def test_tran_of_exactly_the_step_limit_runs(tmp_path):
    # 1 us in steps of 10 ps is 100000 steps
    deck = step_deck(1e-6)
    assert deck.transients[0].steps == ngspice.STEP_LIMIT
    started = time.monotonic()
    result = ngspice.run(deck, tmp_path)
    assert time.monotonic() - started < 2
    assert result.runs == 1
    assert result.simulated == pytest.approx(1e-6, rel=1e-12, abs=0)
    assert result.points > ngspice.STEP_LIMIT


def test_tran_just_past_the_step_limit_is_refused_before_start(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", refuse_to_start)
    with pytest.raises(SimulationError, match=r"^step_limit: tran to 1e-06 s at a maximum step of 1e-11 s is "
                                              r"100000\.0001 steps, past the step limit of 100000$"):
        ngspice.run(step_deck(1e-6 * (1 + 1e-9)), tmp_path)
    assert not (tmp_path / "step_limit").exists()


def test_sweep_deck_needs_no_tran():
    ngspice.check_steps(Deck("output_current", "", sweeps=2))


def test_step_of_stop_over_the_limit_passes_despite_rounding():
    # 7 ns over 7 ns / 100000 comes back as 100000.00000000001 steps
    transient = Transient(7e-9, 7e-9 / ngspice.STEP_LIMIT)
    assert transient.steps > ngspice.STEP_LIMIT
    ngspice.check_steps(Deck("rounded", "", transients=(transient,)))


@pytest.mark.parametrize("transients, message", [
    ((), "the deck declares no tran and no sweep"),
    ((Transient(0.0, 1e-12),), "tran to 0.0 s at a maximum step of 1e-12 s is not a positive time"),
    ((Transient(-1e-9, 1e-12),), "tran to -1e-09 s at a maximum step of 1e-12 s is not a positive time"),
    ((Transient(1e-9, 0.0),), "tran to 1e-09 s at a maximum step of 0.0 s is not a positive time"),
    ((Transient(1e-9, -1e-12),), "tran to 1e-09 s at a maximum step of -1e-12 s is not a positive time"),
    ((Transient(1e-9, float("nan")),), "tran to 1e-09 s at a maximum step of nan s is not a positive time"),
    ((Transient(1e-9, 1e-12, runs=0),), "tran runs 0 times"),
    ((Transient(1e-9, 1e-12), Transient(1e-9, 1e-12, runs=-1)), "tran runs -1 times"),
])
def test_deck_without_a_sound_tran_is_refused_before_start(tmp_path, monkeypatch, transients, message):
    monkeypatch.setattr(subprocess, "run", refuse_to_start)
    deck = Deck("rc_charge", (CASES / "rc_charge.sp").read_text(), loops={"level": 3}, transients=transients)
    with pytest.raises(SimulationError, match=f"^rc_charge: {re.escape(message)}$"):
        ngspice.run(deck, tmp_path)
    assert not (tmp_path / "rc_charge").exists()


# REAL RUNS

def test_run_rc_charge_matches_hand_figure(tmp_path):
    result = ngspice.run(case_deck("rc_charge"), tmp_path)

    # v(b) at (k + 1) tau of a 1 V step into 1 kohm and 1 pF
    expected = [1 - math.exp(-(k + 1)) for k in range(3)]
    assert result.loops["level"] == pytest.approx(expected, abs=1e-5)
    assert result.folder == tmp_path / "rc_charge"
    assert result.points > 0

    # one tran with uic, to 4 ns
    assert result.runs == 1
    assert result.simulated == pytest.approx(4e-9, rel=1e-12, abs=0)


def test_run_refuses_stale_measure(tmp_path):
    with pytest.raises(SimulationError, match="^measure_fails: ngspice error output line"):
        ngspice.run(case_deck("measure_fails"), tmp_path)

    # ngspice itself printed the previous level's value again
    text = (tmp_path / "measure_fails" / "ngspice.out").read_text()
    values = dict(re.findall(r"^(level_\d) = (\S+)$", text, re.M))
    assert values["level_2"] == values["level_1"]


def test_run_refuses_nonzero_exit(tmp_path):
    with pytest.raises(SimulationError, match="^quit_code: ngspice exited with 3"):
        ngspice.run(Deck("quit_code", (CASES / "quit_code.sp").read_text(), transients=TRANSIENTS["quit_code"]),
                    tmp_path)


def test_run_refuses_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="^rc_charge: ngspice not found"):
        ngspice.run(case_deck("rc_charge"), tmp_path)
