#!/usr/bin/env python3
"""Datasheet plots from a sign-off run: thresholds over temperature, offsets, and the model's curves"""

import argparse
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
import integration  # noqa: E402
import model_run  # noqa: E402
import model as model_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
SWEEP_T_MV = np.arange(4.0, 32.1, 2.0)
SWEEP_CELLS = 500_000


def threshold_rows(values):
    """{row: {corner: [(temp, value)]}} for the four threshold rows"""
    rows = defaultdict(lambda: defaultdict(list))
    with open(values) as table:
        for record in csv.DictReader(table):
            if record["row"] not in ("threshold_low_p", "threshold_low_n", "threshold_high_p", "threshold_high_n"):
                continue
            match = re.match(r"(\w+) temp=(-?\d+)", record["where"])
            if match:
                rows[record["row"]][match.group(1)].append((int(match.group(2)), float(record["value"])))
    return rows


def plot_thresholds(run, out):
    rows = threshold_rows(run / "spec" / "values.csv")
    if not rows:
        raise SystemExit(f"no threshold rows in {run / 'spec' / 'values.csv'}")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharex=True)
    for axis, band, window in ((axes[0], "low", (7.5, 12.5)), (axes[1], "high", (16, 24))):
        for corner in CORNERS:
            for side, style in (("p", "-o"), ("n", "--s")):
                points = sorted(rows[f"threshold_{band}_{side}"][corner])
                if points:
                    temps, values = zip(*points)
                    axis.plot(temps, values, style, color=COLOURS[corner], markersize=4,
                              label=f"{corner} {side}")
        for limit in window:
            axis.axhline(limit, color="grey", linewidth=0.8)
        axis.set_title(f"{band} range, mismatch-free, extracted rm_sa")
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("threshold (mV)")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "threshold_temperature.png", dpi=90)


def plot_offsets(run, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    bins = np.arange(-5, 5.01, 0.5)
    for corner in CORNERS:
        values = []
        for log in sorted((run / "spec" / "offset").glob(f"{corner}_sample_*/run.log")):
            found = model_bench.figures(log.read_text())
            if "offset_mv" in found:
                values.append(found["offset_mv"])
        if not values:
            raise SystemExit(f"no offset runs at {corner} under {run / 'spec' / 'offset'}")
        axis.hist(values, bins=bins, histtype="step", color=COLOURS[corner], linewidth=1.5,
                  label=f"{corner}, sigma {np.std(values, ddof=1):.2f} mV, {len(values)} samples")
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title("offset, extracted rm_sa, fixed seeds")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "offset_histogram.png", dpi=90)


def model_sweep(image, work, label, terms, noise_mv):
    """Marked fraction and per-read error counts of the model over the threshold"""
    results = []
    for index, t_mv in enumerate(SWEEP_T_MV):
        arguments = {"cells": SWEEP_CELLS, "seed": 7001 + index, "sigma_cell_mv": 30.0, "noise_mv": noise_mv,
                     "t_mv": float(t_mv), **terms}
        counts = model_run.run_model(image, work, f"{label}_{index}", arguments)
        marked = counts["marked"]
        errors = max(counts["errors_cold"], counts["errors_hot"])
        results.append((t_mv, marked / SWEEP_CELLS, errors, marked))
    return results


def plot_model(run, out, work):
    log = run / "spec" / "model" / "tt_sample_1" / "command.log"
    found = model_bench.figures(log.read_text())
    # the tt sample's own terms, its p and n thresholds taken as equal
    measured = {"offset_mv": 0.0, "offset_cold_mv": 0.0, "offset_hot_mv": 0.0,
                "shift_cold_mv": found["shift_cold_mv"], "shift_hot_mv": found["shift_hot_mv"]}
    paper = {"offset_mv": 0.0, "offset_cold_mv": 0.0, "offset_hot_mv": 0.0, "shift_cold_mv": 0.0,
             "shift_hot_mv": 0.0}
    image = model_run.compile_model(work)
    at_tt = model_sweep(image, work, "tt_terms", measured, found["noise_mv"])
    at_five = model_sweep(image, work, "noise_5mv", paper, 5.0)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    fine = np.linspace(SWEEP_T_MV[0], SWEEP_T_MV[-1], 100)
    left.plot(fine, [2 * (1 - integration.normal_cdf(t / 30.0)) for t in fine], color="grey", label="2Q(t/sigma)")
    left.plot(SWEEP_T_MV, [row[1] for row in at_tt], "o", color="tab:blue", markersize=4, label="model, tt terms")
    left.plot(SWEEP_T_MV, [row[1] for row in at_five], "x", color="tab:orange", label="model, 5 mV noise")
    left.axhline(0.40, color="grey", linewidth=0.8, linestyle=":")
    left.set_xlabel("threshold t (mV)")
    left.set_ylabel("marked fraction")
    left.grid(alpha=0.3)
    left.legend(fontsize=7)

    right.semilogy(fine, [integration.integrate(t, 30.0, 5.0)[1] for t in fine], color="grey",
                   label="integration, 5 mV noise")
    right.semilogy(SWEEP_T_MV, [row[2] / row[3] if row[2] else np.nan for row in at_five], "x",
                   color="tab:orange", label="model, 5 mV noise")
    seen = [(row[0], row[2] / row[3]) for row in at_tt if row[2]]
    bounds = [(row[0], model_bench.poisson_upper95(0) / row[3]) for row in at_tt if not row[2]]
    if seen:
        right.semilogy(*zip(*seen), "o", color="tab:blue", markersize=4, label="model, tt terms")
    if bounds:
        right.semilogy(*zip(*bounds), "v", color="tab:blue", markerfacecolor="none", markersize=5,
                       label="tt terms, no error (95% bound)")
    right.axhline(1e-3, color="grey", linewidth=0.8, linestyle=":")
    right.set_xlabel("threshold t (mV)")
    right.set_ylabel("marked-cell error rate, worse read")
    right.grid(alpha=0.3, which="both")
    right.legend(fontsize=7)
    figure.suptitle(f"model, {SWEEP_CELLS:.0e} cells a point, read at -20 and 85 C", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_threshold.png", dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "rhombus_mark",
                        help="sign-off run folder of signoff/rhombus_mark.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    work = ROOT / "build" / "plots"
    work.mkdir(parents=True, exist_ok=True)
    plot_thresholds(arguments.run, arguments.out)
    plot_offsets(arguments.run, arguments.out)
    plot_model(arguments.run, arguments.out, work)


if __name__ == "__main__":
    main()
