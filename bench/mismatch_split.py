"""Split of the injected threshold's spread over mismatch, one device group at a time.

Takes a run folder of the balance bench with mismatch (signoff sim ... balance --samples 2
--schematic), turns mismatch off (mm_ok=0) on every device outside one group, and reruns the deck
with fixed seeds. Each threshold is taken relative to the same sample's no-threshold balance:

    low_p_rel = low_p_static - offset_static      low_n_rel = low_n_static + offset_static

and likewise for the high range. Prints, for each group, the sigma of each relative threshold over
its seeds and that sigma as a share of the mismatch-free threshold. With mismatch off on some devices
the others draw other numbers for the same seed (the groups' shifts do not add up to the run with all
mismatch on, sample by sample), so each group is a sample of its own.

    python3 bench/mismatch_split.py RUN_FOLDER --seeds 12 -j 6 [--groups replica,vg_diode]
"""
import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# (cell, instance-name pattern): the devices of each group
GROUPS = {
    "vg_diode": [("rm_bias", r"X(SD|FD)$"), ("rm_bias_diode", r"X.*")],
    "replica": [("rm_bias", r"X(SR|FR)$"), ("rm_bias_replica", r"X.*")],
    "reference": [("rm_bias", r"X(PM|PC)$")],
    "unit_mirrors": [("rm_sa", r"XM[AB][12]$")],
    "cascodes": [("rm_sa", r"X[CGH][AB][12]$"), ("rm_bias", r"X(SC|MC|FC|PD)$")],
    "steering": [("rm_sa", r"X[IDN][AB][12]$")],
    "shunts": [("rm_sa", r"X(MS[AB][12]|CS[AB]|SS[AB]|DS[AB])$")],
    "amplifier": [("rm_sa", r"X(P[DX][AB]|N[GL][AB]|P[GL][AB]|NEQ|PEQ|NEG|NT|PH|[PN][OYZ][AB]|R[AB])$"),
                  ("rm_colsw", r"X.*"), ("rm_cell", r"X.*"), ("rm_sactl", r"X.*"),
                  ("rm_wldrv", r"X.*")],
    "all": [("*", r"X.*")],
}
DEVICE = re.compile(r"\s(sg13_lv_nmos|sg13_lv_pmos|rppd|rsil|rhigh|cap_cmim)\b")
FIGURES = ("offset_static_mv", "low_p_static_mv", "low_n_static_mv",
           "high_p_static_mv", "high_n_static_mv")


def group_cells(text, group):
    """cells.spice with mm_ok=0 on every device outside the group."""
    rules = [(cell, re.compile(pat)) for cell, pat in GROUPS[group]]
    out, cell = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        elif words and DEVICE.search(line):
            inside = any(c in ("*", cell) and p.match(words[0]) for c, p in rules)
            if not inside:
                line = re.split(r"\s[$;]", line)[0]
                line = re.sub(r"\smm_ok=\S+", "", line) + " mm_ok=0"
        out.append(line)
    return "\n".join(out) + "\n"


def strip_cells(deck, cells):
    """The deck without its own copies of subcircuits that cells.spice defines. signoff drops the
    deck's copies of the listed cells, but keeps other subcircuits of their files (rm_bias's strings),
    and ngspice must not meet a second definition of them."""
    names = set(re.findall(r"^\.subckt\s+(\S+)", cells, re.M | re.I))
    out, skip = [], False
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in names:
            skip = True
        if not skip:
            out.append(line)
        if skip and words and words[0].lower() == ".ends":
            skip = False
    return "\n".join(out) + "\n"


def run_one(base, work, group, seed, cells):
    folder = work / f"{group}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    deck = strip_cells((base / "run.sp").read_text(), cells)
    deck, n = re.subn(r"seed=\d+", f"seed={seed}", deck)
    if n != 1:
        raise SystemExit(f"{base}/run.sp: no single seed option")
    (folder / "run.sp").write_text(deck)
    shutil.copy(base.parent.parent.parent / "spice" / ".spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", HOME=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    values = {}
    for name in FIGURES:
        hit = re.search(rf"^{name}\s*=\s*(\S+)", done.stdout, re.M)
        if not hit:
            raise SystemExit(f"{folder}: no {name} in the log")
        values[name] = float(hit.group(1))
    if re.search(r"^Error", done.stdout + done.stderr, re.M):
        raise SystemExit(f"{folder}: ngspice error")
    return values


def relative(v):
    off = v["offset_static_mv"]
    return {"low_p": v["low_p_static_mv"] - off, "low_n": v["low_n_static_mv"] + off,
            "high_p": v["high_p_static_mv"] - off, "high_n": v["high_n_static_mv"] + off}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run", type=Path, help="a sample's run folder of the balance bench")
    ap.add_argument("--seeds", type=int, default=12)
    ap.add_argument("--first", type=int, default=1)
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--groups", default=",".join(GROUPS))
    ap.add_argument("--work", type=Path, default=Path("build/mismatch_split"))
    args = ap.parse_args()
    base = args.run.resolve()
    text = (base / "cells.spice").read_text()
    groups = args.groups.split(",")
    jobs = {}
    with ThreadPoolExecutor(args.j) as pool:
        for group in groups:
            cells = group_cells(text, group)
            for seed in range(args.first, args.first + args.seeds):
                jobs[group, seed] = pool.submit(run_one, base, args.work, group, seed, cells)
    print(f"# run folder {args.run}, seeds {args.first} to {args.first + args.seeds - 1}")
    print("group          " + "".join(f"{k:>16}" for k in ("low_p", "low_n", "high_p", "high_n")))
    for group in groups:
        rel = [relative(jobs[group, s].result()) for s in range(args.first, args.first + args.seeds)]
        row = []
        for key in ("low_p", "low_n", "high_p", "high_n"):
            xs = [r[key] for r in rel]
            sd, mean = statistics.stdev(xs), statistics.mean(xs)
            row.append(f"{sd:7.3f} ({100 * sd / mean:4.1f}%)")
        print(f"{group:<15}" + "".join(f"{c:>16}" for c in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
