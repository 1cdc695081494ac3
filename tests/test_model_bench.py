"""Measurements of the model bench: threshold from the held transfer, cell imbalances, sigma_T, bounds"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
import temperature_shift  # noqa: E402

CASES = ROOT / "tests" / "cases"
TEMPS = {"room": 27, "cold": -20, "hot": 85}


# threshold from the held transfer
def held_transfer(gm, offset, curvature=0.0):
    dv = np.arange(-40e-3, 40.25e-3, 0.5e-3) + offset
    x = dv - offset
    return dv, -gm * (x - curvature * x ** 3) + 3e-6


def test_threshold_linear_both_sides():
    dv, held = held_transfer(40e-6, 1.2e-3)
    assert model.solve_threshold(dv, held, 1.2e-3, 0.8e-6) == pytest.approx(20e-3, abs=1e-7)
    assert model.solve_threshold(dv, held, 1.2e-3, -0.4e-6) == pytest.approx(-10e-3, abs=1e-7)


def test_threshold_curved_transfer_reads_secant():
    dv, held = held_transfer(40e-6, 0.0, curvature=100.0)
    t = model.solve_threshold(dv, held, 0.0, 0.8e-6)
    # 40u * (t - 100 t^3) = 0.8u has its root at 20.915 mV
    assert t == pytest.approx(20.915e-3, abs=0.005e-3)
    assert model.transconductance(dv, held, 0.0) == pytest.approx(40e-6, rel=1e-3)


def test_threshold_outside_sweep_fails():
    dv, held = held_transfer(40e-6, 0.0)
    with pytest.raises(model.BenchError):
        model.solve_threshold(dv, held, 0.0, 2e-6)


# cell imbalances and sigma_T
def test_imbalances_known_roots(tmp_path):
    dv = np.arange(-0.15, 0.1501, 2e-3)
    roots = [-0.031, 0.0457]
    columns = []
    for root in roots:
        columns += [dv, 1e-4 * (dv - root)]
    np.savetxt(tmp_path / "shift.txt", np.column_stack(columns))
    x = temperature_shift.imbalances(tmp_path / "shift.txt", 2)
    assert x == pytest.approx([-r for r in roots], abs=1e-9)


def test_imbalances_garbled_and_double_crossing_fail(tmp_path):
    (tmp_path / "short.txt").write_text("0 1 0 1\n")
    with pytest.raises(temperature_shift.ShiftError):
        temperature_shift.imbalances(tmp_path / "short.txt", 2)
    dv = np.arange(-0.15, 0.1501, 2e-3)
    np.savetxt(tmp_path / "double.txt", np.column_stack([dv, dv ** 2 - 1e-4]))
    with pytest.raises(temperature_shift.ShiftError):
        temperature_shift.imbalances(tmp_path / "double.txt", 1)


def test_sigma_shift_scales_and_ignores_common_offset():
    reference = np.array([0.0, 0.01, -0.02, 0.03])
    shifted = reference + np.array([1e-3, -1e-3, 1e-3, -1e-3]) + 0.005
    assert temperature_shift.sigma_shift(shifted, reference) == pytest.approx(np.std([1, -1, 1, -1], ddof=1))


def test_known_shift_through_ngspice(tmp_path):
    shutil.copy(CASES / "shift_known.spice", tmp_path)
    levels = {tag: 0.6 for tag in TEMPS}
    sigma = temperature_shift.run(tmp_path, levels, levels, TEMPS, setup="shift_known.spice",
                                  cell="shift_known_cell", cells=200)
    spread = np.std(temperature_shift.imbalances(tmp_path / "shift_room.txt", 200) * 1e3, ddof=1)
    assert sigma["cold"] == pytest.approx(0.047 * spread, rel=1e-3)
    assert sigma["hot"] == pytest.approx(0.058 * spread, rel=1e-3)


def test_missing_netlist_fails(tmp_path):
    levels = {tag: 0.6 for tag in TEMPS}
    with pytest.raises(temperature_shift.ShiftError):
        temperature_shift.run(tmp_path, levels, levels, TEMPS, setup="absent.spice", cell="shift_known_cell",
                              cells=4)


# figures and bounds
def test_figures_and_need():
    found = model.figures("a_mv = 1.5\nnoise\nb = -2e-3\nc = x\n")
    assert found == {"a_mv": 1.5, "b": -2e-3}
    with pytest.raises(model.BenchError):
        model.need(found, ["a_mv", "c"], "case")


def test_poisson_upper95():
    assert model.poisson_upper95(0) == pytest.approx(3.0, abs=0.01)
    # exact chi-square bounds: 4.74 after 1 event, 16.96 after 10
    assert model.poisson_upper95(1) == pytest.approx(4.744, rel=0.01)
    assert model.poisson_upper95(10) == pytest.approx(16.96, rel=0.01)
