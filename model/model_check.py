#!/usr/bin/env python3
"""Model statistics against 2Q(t/sigma) and the integrated marked-cell error rate."""

import math
import os
import sys
from pathlib import Path

import integration
import model_run

ROOT = Path(__file__).resolve().parent.parent

SIGMA_CELL_MV = 30.0
NOISE_MV = 5.0

# range, threshold (mV), cells, seed
RANGES = [
    ("low", 10.0, 1_000_000, 1011),
    ("high", 20.0, 4_000_000, 2027),
]


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else ROOT / "build" / "model"
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_range(image, work, name, t_mv, cells, seed):
    arguments = {
        "cells": cells, "seed": seed,
        "sigma_cell_mv": SIGMA_CELL_MV, "noise_mv": NOISE_MV, "t_mv": t_mv,
        "offset_mv": 0.0, "offset_cold_mv": 0.0, "offset_hot_mv": 0.0,
        "shift_cold_mv": 0.0, "shift_hot_mv": 0.0,
    }
    return model_run.run_model(image, work, f"check_{name}", arguments)


def percent_off(value, reference):
    return 100.0 * abs(value / reference - 1.0)


def main():
    work = work_folder()
    image = model_run.compile_model(work)

    marked_worst = 0.0
    error_worst = 0.0
    for name, t_mv, cells, seed in RANGES:
        counts = run_range(image, work, name, t_mv, cells, seed)

        fraction = counts["marked"] / cells
        expected = math.erfc(t_mv / SIGMA_CELL_MV / math.sqrt(2.0))
        marked_pct = percent_off(fraction, expected)

        # Every marked cell is read once cold and once hot.
        reads = 2 * counts["marked"]
        errors = counts["errors_cold"] + counts["errors_hot"]
        rate = errors / reads
        _, integrated = integration.integrate(t_mv, SIGMA_CELL_MV, NOISE_MV)
        rate_pct = percent_off(rate, integrated)

        print(f"cells_{name} = {cells}")
        print(f"marked_{name} = {counts['marked']}")
        print(f"marked_fraction_{name} = {fraction:.6f}")
        print(f"marked_expected_{name} = {expected:.6f}")
        print(f"marked_error_pct_{name} = {marked_pct:.4f}")
        print(f"errors_cold_{name} = {counts['errors_cold']}")
        print(f"errors_hot_{name} = {counts['errors_hot']}")
        print(f"errors_{name} = {errors}")
        print(f"error_rate_{name} = {rate:.6e}")
        print(f"integrated_error_{name} = {integrated:.6e}")
        print(f"error_rate_error_pct_{name} = {rate_pct:.4f}")

        marked_worst = max(marked_worst, marked_pct)
        error_worst = max(error_worst, rate_pct)

    print(f"marked_error_pct = {marked_worst:.4f}")
    print(f"error_rate_error_pct = {error_worst:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model_run.ModelRunError, OSError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        sys.exit(1)
