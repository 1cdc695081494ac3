#!/usr/bin/env python3
"""Runs the short benches at the crossings of bench/crossings.toml and writes doc/crossings.md."""
import argparse
import csv
import hashlib
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
RECORD = ROOT / "doc" / "crossings.md"

CROSSINGS = ["ff_low_hot", "ss_low_hot", "ss_cold_bcs", "tt_wcs",
             "sf_low_cold", "sf_high_hot", "fs_low_cold", "fs_high_hot"]
EXTRA_CROSSINGS = ["sf_low_hot", "sf_high_cold", "fs_low_hot", "fs_high_cold"]

# figures of each table, as printed name, heading and decimals
BENCHES = {
    "read": {
        "title": "Read cycle and common mode",
        "blocks": "rm_sa, rm_sactl and rm_colsw",
        "figures": [("cycle_ns", "read cycle", 2), ("sae_to_dout_ns", "SAE to DOUT", 2),
                    ("cm_mv", "common mode at evaluate", 2)],
    },
    "threshold": {
        "title": "Injected threshold and bias",
        "blocks": "rm_bias and the injection units of rm_sa",
        "figures": [("offset_mv", "no-threshold trip", 3), ("low_p_mv", "low p", 2), ("low_n_mv", "low n", 2),
                    ("high_p_mv", "high p", 2), ("high_n_mv", "high n", 2),
                    ("static_low_diff_mv", "low against static", 3),
                    ("static_high_diff_mv", "high against static", 3),
                    ("inj_charge_pct", "injected charge", 2), ("replica_drain_v", "replica drain", 3)],
    },
    "history": {
        "title": "Read history",
        "blocks": "rm_sa",
        "figures": [("after_one_mv", "trip after a 1", 4), ("after_zero_mv", "trip after a 0", 4),
                    ("history_mv", "difference", 4)],
    },
    "noise": {
        "title": "Input-referred noise",
        "blocks": "rm_sa",
        "figures": [("decision_gain", "gain at decision", 3), ("input_rms_mv", "noise at decision", 3)],
    },
    "column": {
        "title": "Column, two fixed-seed samples",
        "blocks": "the whole column with rm_ctrl",
        "samples": 2,
        "figures": [("errors", "read back wrong", 0), ("marked", "marked", 0), ("minority", "minority", 0),
                    ("first_cm_mv", "first-read common mode", 2)],
    },
}

# longest first, so the column runs do not trail at the end
ORDER = ["column", "threshold", "history", "read", "noise"]


class Run:
    def __init__(self, crossing, bench, out):
        self.crossing, self.bench, self.out = crossing, bench, out
        self.samples = BENCHES[bench].get("samples", 0)
        self.log = out.with_suffix(".log")
        self.process = None
        self.started = self.seconds = None
        self.code = None
        self.figures = {}
        self.rows = {}
        self.values = {}
        self.fault = ""
        self.changed = []

    # One ngspice a run, so the column's two samples run one after the other and the slots stay full.
    def command(self):
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", self.crossing, "-j", "1", "--out", str(self.out)]
        return words + ["--samples", str(self.samples)] * bool(self.samples)


def read_config():
    with open(ROOT / CONFIG, "rb") as stream:
        config = tomllib.load(stream)
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    rows = {}
    for row in config.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        rows.setdefault(bench, {})[figure] = row
    return corners, rows


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        return "an unknown commit (git rev-parse failed)"
    changes = subprocess.run(["git", "status", "--porcelain", "--", "cells", "bench"], cwd=ROOT,
                             capture_output=True, text=True)
    if changes.returncode:
        return f"commit {head.stdout.strip()} (git status failed)"
    return f"commit {head.stdout.strip()}" + " with uncommitted changes" * bool(changes.stdout.strip())


def sources():
    found = {}
    for folder in ("cells", "bench"):
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts and path.name != "crossings.py":
                found[str(path.relative_to(ROOT))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


def differing(first, later):
    return sorted(name for name in first.keys() | later.keys() if first.get(name) != later.get(name))


# scheduling

def stop(number, frame):
    raise KeyboardInterrupt


def run_all(runs, slots, first):
    waiting, running = list(runs), []
    try:
        while waiting or running:
            for run in list(running):
                if run.process.poll() is not None:
                    run.code = run.process.returncode
                    run.seconds = time.monotonic() - run.started
                    running.remove(run)
            while waiting and len(running) < slots:
                run = waiting.pop(0)
                run.changed = differing(first, sources())
                start(run)
                running.append(run)
            time.sleep(0.5)
    except KeyboardInterrupt:
        for run in running:
            try:
                os.killpg(run.process.pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
            run.process.wait()
            run.fault = "stopped by hand before it finished"
        for run in waiting:
            run.fault = "not started, the run was stopped by hand"


def start(run):
    shutil.rmtree(run.out, ignore_errors=True)
    run.out.parent.mkdir(parents=True, exist_ok=True)
    print(f"start {run.bench} at {run.crossing}", flush=True)

    # Each run gets a session of its own, so that a stop by hand ends signoff and its ngspice together.
    with open(run.log, "w") as log:
        run.process = subprocess.Popen(run.command(), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, start_new_session=True)
    run.started = time.monotonic()


# reading what signoff sim printed

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW_LINE = re.compile(r"row (\w[\w.+-]*), ([^:]+): (.*)")


def read_run(run, rows):
    if run.fault:
        return
    if run.code not in (0, 1):
        run.fault = f"signoff exited with status {run.code}"
    try:
        text = run.log.read_text()
    except OSError as error:
        run.fault = run.fault or f"no output: {error}"
        return
    lines = text.splitlines()

    # figures
    label = re.compile(rf"{re.escape(run.bench)} {re.escape(run.crossing)}( mismatch)?: (.*)")
    summaries = [match.group(2) for match in map(label.fullmatch, lines) if match]
    if len(summaries) != 1:
        last = next((line for line in reversed(lines) if line.strip()), "nothing")
        run.fault = run.fault or f"no line of figures; last line: {last}"
        return
    for word in summaries[0].split(", "):
        match = re.fullmatch(rf"(\w+)=(none|{NUMBER})(?:\.\.({NUMBER})\(sigma [^)]*\))?", word)
        if not match:
            run.fault = run.fault or f"signoff printed {summaries[0]}"
            return
        name, low, high = match.groups()
        run.figures[name] = None if low == "none" else (float(low), float(high or low))

    # rows
    for match in filter(None, map(ROW_LINE.fullmatch, lines)):
        run.rows[match.group(1)] = (match.group(2), match.group(3))
    for row in rows.get(run.bench, {}).values():
        if row["name"] not in run.rows:
            run.fault = run.fault or f"no line for row {row['name']}"
        elif run.rows[row["name"]][0] == "not measured":
            run.fault = run.fault or f"row {row['name']} not measured: {run.rows[row['name']][1]}"

    # each sample's value of each row
    try:
        with open(run.out / "spec" / "values.csv", newline="") as stream:
            for entry in csv.DictReader(stream):
                run.values.setdefault(entry["row"], []).append((float(entry["value"]), entry["where"]))
        for found in run.values.values():
            found.sort(key=lambda pair: pair[1])
    except (OSError, KeyError, ValueError) as error:
        run.fault = run.fault or f"unread spec/values.csv: {error}"

    for name, _, _ in BENCHES[run.bench]["figures"]:
        if run.figures.get(name) is None:
            run.fault = run.fault or f"printed no value for {name}"
    for row in rows.get(run.bench, {}).values():
        found = run.values.get(row["name"], [])
        if len(found) != (run.samples or 1):
            run.fault = run.fault or f"{len(found)} values of row {row['name']}, not {run.samples or 1}"

    missed = [name for name, (status, _) in run.rows.items() if status.startswith("missed")]
    if run.code == 1 and not missed:
        run.fault = run.fault or "signoff exited with status 1 and no row missed"
    if run.code == 0 and missed:
        run.fault = run.fault or "signoff exited with status 0 with a row missed"


# the record

def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_words(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def unit_of(name):
    for suffix, unit in (("_mv", "mV"), ("_ns", "ns"), ("_v", "V"), ("_pct", "%")):
        if name.endswith(suffix):
            return unit
    return ""


def heading(name, words, rows):
    unit, row = unit_of(name), rows.get(name)
    parts = [unit] if unit else []
    if row:
        parts.append(limit_words(row))
    return f"{words} ({', '.join(parts)})" if parts else words


def cell(run, name, decimals, rows):
    row = rows.get(name)
    if row and row["name"] in run.values:
        words = []
        for value, _ in run.values[row["name"]]:
            shown = f"{value:.{decimals}f}"
            words.append(shown if within(row, value) else f"**{shown} missed**")
        return " / ".join(words)
    figure = run.figures.get(name)
    if figure is None:
        return "no value"
    low, high = figure
    return f"{low:.{decimals}f}" if low == high else f"{low:.{decimals}f} to {high:.{decimals}f}"


def outcome(run):
    if run.fault:
        return f"**failed**: {run.fault}"
    missed = [name for name, (status, _) in run.rows.items() if status.startswith("missed")]
    return f"**missed** {', '.join(missed)}" if missed else "met"


def passives(corner):
    found = {corner.get(part, "typ") for part in ("res", "cap", "hbt")}
    if len(found) == 1:
        return found.pop()
    return ", ".join(f"{part} {corner.get(part, 'typ')}" for part in ("res", "cap", "hbt"))


def write_record(runs, crossings, corners, rows, seconds, slots, extra, made_at, shown_out, changed, command):
    lines = [f"Written by `{command}` on {made_at}; run it again rather than editing this page.", "",
             "# Crossings", ""]
    lines += [
        "Each block's shortest bench ran once at each crossing below, on the schematics, with "
        "`signoff sim bench/crossings.toml BENCH --corner CROSSING`. The crossings lie inside the specification's "
        "ranges of supply (1.08 to 1.32 V) and temperature (-20 to 85 C) but outside the three CI corners. "
        "The threshold bench ran at the crossing's own temperature only, and the column bench ran its two "
        "fixed-seed samples. Passives are typical where a crossing names none. The limits are those of the "
        "specification and of the project's rows.",
        "",
        f"The whole run took {seconds / 60:.1f} minutes of wall time on a machine with {os.cpu_count()} cores, "
        f"with at most {slots} ngspice processes at a time.",
        "",
    ]
    if changed:
        lines += [f"**These files changed while the run went on:** {', '.join(changed)}. Runs that started after "
                  "a change are listed at the end, and their figures belong to the changed files.", ""]
    if not extra:
        lines += ["The sf and fs crossings at 1.08 V with 85 C and at 1.32 V with -20 C were not run. "
                  "`python3 bench/crossings.py --extra` adds them.", ""]

    lines += ["## Crossings", "", "| crossing | process | supply (V) | temperature (C) | passives |",
              "|---|---|---|---|---|"]
    for name in crossings:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives(corner)} |")
    lines.append("")

    trouble = []
    for bench in ORDER:
        about, bench_rows = BENCHES[bench], rows.get(bench, {})
        lines += [f"## {about['title']}", "", f"The {bench} bench, for {about['blocks']}."
                  + " Where a cell holds two values, they are samples 1 and 2." * bool(about.get("samples")), ""]
        headings = [heading(name, words, bench_rows) for name, words, _ in about["figures"]]
        lines += ["| crossing | " + " | ".join(headings) + " | result | time (s) |",
                  "|---" * (len(headings) + 3) + "|"]
        for run in (run for run in runs if run.bench == bench):
            figures = [cell(run, name, decimals, bench_rows) for name, _, decimals in about["figures"]]
            took = f"{run.seconds:.0f}" if run.seconds is not None else "not run"
            lines.append(f"| {run.crossing} | " + " | ".join(figures) + f" | {outcome(run)} | {took} |")
            if run.fault:
                trouble.append(f"- {bench} at {run.crossing} failed: {run.fault}")
            for name, (status, text) in run.rows.items():
                if status.startswith("missed"):
                    trouble.append(f"- {bench} at {run.crossing}, row {name} missed: {text}")
            if run.changed:
                trouble.append(f"- {bench} at {run.crossing} started after changes to {', '.join(run.changed)}")
        lines.append("")

    lines += ["## Rows missed and runs failed", ""]
    lines += trouble or ["None. Every run gave its figures and every row was met."]
    lines += ["", f"Each run's output and logs are in its own folder under {shown_out}."]
    RECORD.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings", help="folder for the runs (default build/crossings)")
    parser.add_argument("--slots", type=int, default=3, help="ngspice processes at a time (default 3)")
    parser.add_argument("--extra", action="store_true",
                        help="add sf and fs at 1.08 V with 85 C and 1.32 V with -20 C")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    out = Path(args.out).resolve()

    corners, rows = read_config()
    crossings = CROSSINGS + EXTRA_CROSSINGS * args.extra
    if unknown := [name for name in crossings if name not in corners]:
        sys.exit(f"{CONFIG} has no corner {', '.join(unknown)}")
    made_at = commit()
    first = sources()

    runs = [Run(crossing, bench, out / crossing / bench) for bench in ORDER for crossing in crossings]
    signal.signal(signal.SIGTERM, stop)
    began = time.monotonic()
    if shutil.which("signoff") is None:
        for run in runs:
            run.fault = "signoff is not on the PATH"
    else:
        run_all(runs, args.slots, first)
    seconds = time.monotonic() - began
    changed = differing(first, sources())

    for run in runs:
        read_run(run, rows)
    runs.sort(key=lambda run: crossings.index(run.crossing))
    shown_out = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    command = " ".join(["python3 bench/crossings.py", *argv])
    if os.environ.get("MAKELEVEL") and not argv:
        command = "make crossings"
    write_record(runs, crossings, corners, rows, seconds, args.slots, args.extra, made_at, shown_out, changed, command)

    failed = [run for run in runs if run.fault]
    mixed = [run for run in runs if run.changed]
    if mixed:
        print(f"{len(mixed)} runs started after cells/ or bench/ had changed", file=sys.stderr)
    for run in failed:
        print(f"{run.bench} at {run.crossing} failed: {run.fault}", file=sys.stderr)
    if changed:
        print(f"changed while the run went on: {', '.join(changed)}", file=sys.stderr)
    print(f"{len(runs) - len(failed)} of {len(runs)} runs gave their figures in {seconds / 60:.1f} minutes; "
          f"record in {RECORD}")
    return 1 if failed or changed or mixed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
