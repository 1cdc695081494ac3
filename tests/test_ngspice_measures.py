import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def run_case(tmp_path, name, changes=()):
    text = (CASES / name).read_text().replace("../../bench/", f"{ROOT}/bench/")
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    deck = tmp_path / name
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def value(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", log)
    assert found, f"{name} missing from the log"
    return float(found[-1])


@pytest.mark.parametrize("trip", [3.37e-3, -7.21e-3, 0.4e-3, 15.02e-3])
def test_trip_search_finds_known_trip(tmp_path, trip):
    log = run_case(tmp_path, "trip_known.sp", [(".param trip_true=3.37m", f".param trip_true={trip}")])
    assert "Error" not in log
    assert value(log, "trip") == pytest.approx(trip, abs=0.05e-3)


@pytest.mark.parametrize("trip", [25e-3, -25e-3])
def test_trip_outside_bracket_fails(tmp_path, trip):
    log = run_case(tmp_path, "trip_known.sp", [(".param trip_true=3.37m", f".param trip_true={trip}")])
    assert "Error: trip search found no trip inside the bracket" in log


NARROW = [("let trip_lo = -0.02", "let trip_lo = 2m"), ("let trip_hi = 0.02", "let trip_hi = 3m"),
          ("let trip_steps = 10", "let trip_steps = 4"), ("let trip_wide = 0", "let trip_wide = 10m"),
          ("let trip_wide_steps = 0", "let trip_wide_steps = 9")]


@pytest.mark.parametrize("trip", [2.5e-3, -5.3e-3, 11.7e-3])
def test_narrow_bracket_reaches_beyond_its_side(tmp_path, trip):
    # a bracket of 2 to 3 mV with 10 mV of reach on either side
    log = run_case(tmp_path, "trip_known.sp", [(".param trip_true=3.37m", f".param trip_true={trip}")] + NARROW)
    assert "Error" not in log
    assert value(log, "trip") == pytest.approx(trip, abs=0.05e-3)


@pytest.mark.parametrize("trip", [14e-3, -9e-3])
def test_trip_beyond_reach_fails(tmp_path, trip):
    log = run_case(tmp_path, "trip_known.sp", [(".param trip_true=3.37m", f".param trip_true={trip}")] + NARROW)
    assert "Error: trip search found no trip inside the bracket" in log


def test_unresolved_read_fails(tmp_path):
    # both latch nodes left together, as a stalled latch would
    log = run_case(tmp_path, "trip_known.sp", [("? 0 : v(vdd)", "? 0 : 0"), ("? v(vdd) : 0", "? 0 : 0")])
    assert "Note: trip search ended on a balanced read" in log
    assert "Error: trip search found no trip inside the bracket" in log


def test_balanced_read_near_trip_ends_search(tmp_path):
    # a latch that stays balanced within 0.2 mV of its trip, after reads that did split
    window = "(abs(v(inp) - v(inn) - trip_true) < 0.2m) ? 0.6 : "
    log = run_case(tmp_path, "trip_known.sp", [("V = (v(inp) - v(inn) > trip_true) ? 0", "V = " + window + "(v(inp) - v(inn) > trip_true) ? 0"),
                                               ("V = (v(inp) - v(inn) > trip_true) ? v(vdd)", "V = " + window + "(v(inp) - v(inn) > trip_true) ? v(vdd)")])
    assert "Error" not in log
    assert "Note: trip search ended on a balanced read" in log
    assert value(log, "trip") == pytest.approx(3.37e-3, abs=0.2e-3)


@pytest.mark.parametrize("gain", [4, 8])
def test_noise_referred_through_gain(tmp_path, gain):
    log = run_case(tmp_path, "noise_known.sp", [("inp inn 4", f"inp inn {gain}")])
    kt_over_c = math.sqrt(1.380649e-23 * 300.15 / 1e-12)
    assert value(log, "noise_gain") == pytest.approx(gain, rel=1e-3)
    assert value(log, "noise_output_rms") == pytest.approx(kt_over_c, rel=0.02)
    assert value(log, "noise_input_rms") == pytest.approx(kt_over_c / gain, rel=0.02)


def test_noise_without_output_fails(tmp_path):
    log = run_case(tmp_path, "noise_known.sp", [("Rref sb 0 1m", "Rref sc 0 1m")])
    assert "noise_input_rms = " not in log or "rror" in log


@pytest.mark.parametrize("balance", [4.21e-3, -17.3e-3, 21.5e-3])
def test_balance_search_finds_known_point(tmp_path, balance):
    log = run_case(tmp_path, "balance_known.sp", [(".param balance_true=4.21m", f".param balance_true={balance}")])
    assert "Error" not in log
    assert value(log, "balance") == pytest.approx(balance, abs=1e-6)
    # slope of the step that holds the sign change; the curvature adds at most 20 * 0.5 mV to it
    assert value(log, "balance_gain") == pytest.approx(6, abs=0.011)


@pytest.mark.parametrize("gain", [3, 12])
def test_balance_search_gives_held_gain(tmp_path, gain):
    log = run_case(tmp_path, "balance_known.sp", [(".param balance_true=4.21m gain=6",
                                                    f".param balance_true=4.21m gain={gain}")])
    assert value(log, "balance_gain") == pytest.approx(gain, abs=0.011)


@pytest.mark.parametrize("balance", [26e-3, -30e-3])
def test_balance_outside_sweep_fails(tmp_path, balance):
    # the sweep covers 25 mV either side of its start, here 0
    log = run_case(tmp_path, "balance_known.sp", [(".param balance_true=4.21m", f".param balance_true={balance}")])
    assert "Error: balance search found no sign change" in log


def test_balance_search_without_hold_fails(tmp_path):
    # an output that never moves, as a held evaluate that does not hold would give
    log = run_case(tmp_path, "balance_known.sp", [("0.6 - v(hold)", "0.6 - 0 * v(hold)")])
    assert "Error: balance search" in log
