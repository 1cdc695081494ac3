#!/usr/bin/env python3
"""rhombus-mark model bench: block decks at the corner's process and supply, then the million-cell runs"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import model_run  # noqa: E402
import temperature_shift  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

ENROL_TEMP = 27
READ_TEMPS = {"cold": -20, "hot": 85}
TEMPS = {"room": ENROL_TEMP, **READ_TEMPS}

CELL_SIGMA_MV = 30.0
CELLS = {"high": 4_000_000, "low": 1_000_000}

# DC sweep of the held column around its no-threshold balance, wide enough for a threshold 50% high
TRANSFER_SPAN = 40e-3
TRANSFER_STEP = 0.5e-3

# trip searches, seven steps over +-3 mV, so 0.047 mV
TRIP_STEPS = 7
TRIP_HALF_WIDTH = 3e-3
# The no-threshold trip goes on 3.4 mV further on the side where every read went one way, so it
# reaches the offset bench's 6.4 mV: at ff_hot sample 2 of the redrawn bias it lay beyond 3 mV from
# the static balance (`signoff sim` of the model bench, outside CI).
NONE_WIDE = 3.4e-3
NONE_WIDE_STEPS = 7
# The thresholds' searches are bracketed about the model's t, which the trips followed within 0.40 mV
# at every corner and sample of the CI run on commit 4aeb0af: five steps over +-0.75 mV, and seven
# more over the next 2.25 mV on the side where every read went one way, so they still reach 3 mV.
THRESHOLD_STEPS = 5
THRESHOLD_HALF_WIDTH = 0.75e-3
THRESHOLD_WIDE = 2.25e-3
THRESHOLD_WIDE_STEPS = 7

SETTINGS = {
    "low_p": {"p_th": 1, "n_th": 0, "range": 0},
    "low_n": {"p_th": 0, "n_th": 1, "range": 0},
    "high_p": {"p_th": 1, "n_th": 0, "range": 1},
    "high_n": {"p_th": 0, "n_th": 1, "range": 1},
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class BenchError(RuntimeError):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no value printed for {', '.join(missing)}")
    return [found[name] for name in names]


def run_ngspice(work, deck_name, text):
    deck = work / deck_name
    deck.write_text(text)
    log = work / (deck.stem + ".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"{deck.name}: {detail} (log {log})")
    return output


def setup_files(work):
    """The run folder's netlist: sign-off's header and cells, and the column's own levels around them"""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # The leaf blocks come from sign-off's netlist (rm_sa extracted), so the column's own includes go.
    blocks = []
    for line in (ROOT / "cells" / "rm_column.spice").read_text().splitlines():
        if re.match(r"^\.include\s+rm_\w+\.spice", line):
            continue
        if line.startswith(".ends rm_readout"):
            # SA and SB can be held at a level for the DC terms, open unless altered
            blocks += [
                "* holds on SA and SB for the model's DC terms, 1 TOhm unless altered",
                "Rhold_a SA SA_HOLD 1e12",
                "Vhold_a SA_HOLD VSS 0",
                "Rhold_b SB SB_HOLD 1e12",
                "Vhold_b SB_HOLD VSS 0",
            ]
        blocks.append(line)
    (work / "model_blocks.spice").write_text("\n".join(blocks) + "\n")

    (work / "model_setup.inc").write_text(
        f".include {header}\n.include {netlist}\n.include model_blocks.spice\n")
    for name in ("readout_dut.inc", "single_read.inc", "balance_search.inc", "trip_search.inc"):
        (work / name).write_text((ROOT / "bench" / name).read_text())


DUT = """\
.include model_setup.inc
.include readout_dut.inc
.include single_read.inc
.param iref=5u

* cell 0 input, +dV/2 and -dV/2 about VG, both from the one source vdv that carries dV
Vdv dv 0 0
Ega vga0 vg dv 0 0.5
Egb vg vgb0 dv 0 0.5
.option method=gear
"""


def select(setting):
    return (f"alter vpth_sel dc = {setting['p_th']}\n"
            f"alter vnth_sel dc = {setting['n_th']}\n"
            f"alter vrange_sel dc = {setting['range']}\n")


NO_THRESHOLD = {"p_th": 0, "n_th": 0, "range": 0}


def static_deck(tag):
    """Sense offset, levels and noise at one temperature, and at 27 C the terms of t = k I_rep / gm"""
    temp = TEMPS[tag]
    parts = [f"* rhombus-mark model: sense offset, levels and noise at {temp} C\n", DUT,
             ".control\nset num_threads=1\n"]
    parts.append(f"""
* offset as the balance of a held evaluate, no threshold
option temp={temp}
{select(NO_THRESHOLD)}let balance_start = 0
.include balance_search.inc
set balance_{tag} = $&balance
let offset_{tag}_mv = balance * 1000
print offset_{tag}_mv

* levels at the balance
alter vdv dc = $balance_{tag}
alter veval_sel dc = 1
op
let vg_{tag}_v = v(vg)
let bitline_{tag}_v = (v(bla) + v(blb)) / 2
print vg_{tag}_v bitline_{tag}_v
""")
    if tag == "room":
        parts.append(model_terms())
    parts.append(f"""
* noise at decision, referred through the gain at SAE, as in the noise bench
alter veval_sel dc = 0
let gain_dv = $balance_{tag} + 0.25m
alter vdv dc = $&gain_dv
tran 100p 15n
let decision_split = v(xread.sa) - v(xread.sb)
meas tran decision_plus find decision_split at=14.95n
set decision_plus_value = $&decision_plus
let gain_dv = $balance_{tag} - 0.25m
alter vdv dc = $&gain_dv
tran 100p 15n
let decision_split = v(xread.sa) - v(xread.sb)
meas tran decision_minus find decision_split at=14.95n
let decision_gain_{tag} = abs($decision_plus_value - decision_minus) / 0.5m
set decision_gain_value = $&decision_gain_{tag}
print decision_gain_{tag}
setplot const
destroy all
alter veval_sel dc = 1
alter vdv dc = $balance_{tag}
alter vdv ac = 1
noise v(xread.sa, xread.sb) vdv dec 20 1 1e11
let noise_{tag}_mv = onoise_total / $decision_gain_value * 1000
print noise_{tag}_mv
.endc
.end
""")
    return "".join(parts)


def model_terms():
    """Replica current, injected currents into SA and SB held at their levels, and the cell's transfer"""
    text = """
* replica read current
let rep_ua = @n.xread.xbias.xsr.nsg13_lv_nmos[ids] * 1e6
print rep_ua

* SA and SB held at their balance levels, so the steered current shows in the holds
let hold_a_level = v(xread.sa)
let hold_b_level = v(xread.sb)
set hold_a_value = $&hold_a_level
set hold_b_value = $&hold_b_level
alter v.xread.vhold_a dc = $hold_a_value
alter v.xread.vhold_b dc = $hold_b_value
alter r.xread.rhold_a resistance = 1m
alter r.xread.rhold_b resistance = 1m
op
let held_none = v.xread.vhold_a#branch - v.xread.vhold_b#branch
set held_none_value = $&held_none
"""
    for name, setting in SETTINGS.items():
        text += f"""{select(setting)}op
let inj_{name}_ua = (v.xread.vhold_a#branch - v.xread.vhold_b#branch - $held_none_value) * 1e6
print inj_{name}_ua
"""
    text += f"""
* the cell's differential current into the held nodes, no threshold
{select(NO_THRESHOLD)}let transfer_lo = $balance_room - {TRANSFER_SPAN}
let transfer_hi = $balance_room + {TRANSFER_SPAN + TRANSFER_STEP / 2}
dc vdv $&transfer_lo $&transfer_hi {TRANSFER_STEP}
let held_diff = v.xread.vhold_a#branch - v.xread.vhold_b#branch
wrdata cell_transfer.txt held_diff
setplot const
destroy all
alter r.xread.rhold_a resistance = 1e12
alter r.xread.rhold_b resistance = 1e12
alter vdv dc = $balance_room
"""
    return text


def trip_deck(setting, trip_lo, steps, half_width, wide, wide_steps):
    """One trip search at 27 C, bracketed from trip_lo over 2 half_width, then wide beyond if one-sided"""
    return "".join([
        "* rhombus-mark model: trip search at the enrolment temperature\n", DUT,
        ".control\nset num_threads=1\n",
        f"option temp={ENROL_TEMP}\n",
        "let trip_tstep = 100p\nlet trip_tstop = 17.5n\n",
        f"let trip_steps = {steps}\n",
        f"let trip_wide = {wide:.9g}\n",
        f"let trip_wide_steps = {wide_steps}\n",
        select(setting),
        f"let trip_lo = {trip_lo:.9g}\n",
        f"let trip_hi = {trip_lo + 2 * half_width:.9g}\n",
        ".include trip_search.inc\n",
        "let trip_mv = trip * 1000\nprint trip_mv\n",
        ".endc\n.end\n",
    ])


def trip_mv(work, name, setting, trip_lo, steps=TRIP_STEPS, half_width=TRIP_HALF_WIDTH, wide=0.0, wide_steps=0):
    deck = trip_deck(setting, trip_lo, steps, half_width, wide, wide_steps)
    found = figures(run_ngspice(work, f"model_trip_{name}.sp", deck))
    return need(found, ["trip_mv"], f"trip deck, {name}")[0]


def solve_threshold(dv, held, offset, injected):
    """t with k I_rep = gm(t) t, gm(t) the cell's secant transconductance from the offset to offset + t

    held is the held nodes' differential current (A side less B side) over dV. A current steered into
    SA (injected > 0) is balanced where the cell's extra pull on SA matches it: held(o + t) = held(o) - injected.
    Returns t in volts, positive for a p read and negative for an n read.
    """
    order = np.argsort(dv)
    dv, held = dv[order], held[order]
    target = np.interp(offset, dv, held) - injected
    sign = np.sign(injected)
    side = dv > offset if sign > 0 else dv < offset
    candidates = dv[side]
    residual = held[side] - target
    crossings = np.nonzero(np.diff(np.sign(residual)))[0]
    if len(crossings) == 0:
        raise BenchError("the held transfer does not reach the injected current inside its sweep")
    # nearest crossing to the offset on the steered side
    index = crossings[0] if sign > 0 else crossings[-1]
    x0, x1 = candidates[index], candidates[index + 1]
    y0, y1 = residual[index], residual[index + 1]
    return x0 - y0 * (x1 - x0) / (y1 - y0) - offset


def transconductance(dv, held, offset, step=0.5e-3):
    order = np.argsort(dv)
    dv, held = dv[order], held[order]
    return -(np.interp(offset + step, dv, held) - np.interp(offset - step, dv, held)) / (2 * step)


def load_columns(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 3:
        raise BenchError(f"{path.name}: expected {columns} columns and a sweep, got shape {data.shape}")
    return data


def model_counts(image, work, band, t_mv, terms, seed):
    """One million-cell run of the model's equations for one range"""
    arguments = {
        "cells": CELLS[band],
        "seed": seed,
        "sigma_cell_mv": CELL_SIGMA_MV,
        "noise_mv": terms["noise_mv"],
        "t_mv": t_mv,
        "offset_mv": terms["enrol_offset_mv"][band],
        "offset_cold_mv": terms["offset_cold_mv"],
        "offset_hot_mv": terms["offset_hot_mv"],
        "shift_cold_mv": terms["shift_cold_mv"],
        "shift_hot_mv": terms["shift_hot_mv"],
    }
    counts = model_run.run_model(image, work, band, arguments)
    return counts["marked"], counts["errors_cold"], counts["errors_hot"]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))
    setup_files(work)
    image = model_run.compile_model(work)

    # Decks that need no result of each other run side by side, each ngspice on one thread, so that a
    # run of this bench alone (a planted fault's, for one) does not wait on one core at a time.
    with ThreadPoolExecutor(max_workers=len(SETTINGS) + 1) as pool:

        # offsets, levels, noise, and at 27 C the DC terms of the threshold
        outputs = pool.map(lambda tag: run_ngspice(work, f"model_static_{tag}.sp", static_deck(tag)), TEMPS)
        found = {}
        for output in outputs:
            found.update(figures(output))
        offset = {tag: need(found, [f"offset_{tag}_mv"], "static deck")[0] for tag in TEMPS}
        vg = {tag: need(found, [f"vg_{tag}_v"], "static deck")[0] for tag in TEMPS}
        bitline = {tag: need(found, [f"bitline_{tag}_v"], "static deck")[0] for tag in TEMPS}
        noise = {tag: need(found, [f"noise_{tag}_mv"], "static deck")[0] for tag in TEMPS}
        rep_ua, = need(found, ["rep_ua"], "static deck")
        injected = {name: need(found, [f"inj_{name}_ua"], "static deck")[0] * 1e-6 for name in SETTINGS}

        # temperature shift of a few hundred cells of this sample, beside the trips
        shift_job = pool.submit(temperature_shift.run, work, vg, bitline, TEMPS)

        transfer = load_columns(work / "cell_transfer.txt", 2)
        dv, held = transfer[:, 0], transfer[:, 1]
        room_offset = offset["room"] * 1e-3
        gm = transconductance(dv, held, room_offset)
        if gm <= 0:
            raise BenchError(f"cell transconductance {gm:.4g} S is not positive")

        print(f"rep_ua = {rep_ua:.6g}")
        print(f"gm_us = {gm * 1e6:.6g}")
        thresholds = {}
        for name in SETTINGS:
            k = abs(injected[name]) / (rep_ua * 1e-6)
            t_linear = k * rep_ua * 1e-6 / gm
            t = abs(solve_threshold(dv, held, room_offset, injected[name]))
            thresholds[name] = t
            print(f"k_{name} = {k:.6g}")
            print(f"t_{name}_linear_mv = {t_linear * 1e3:.6g}")
            print(f"t_{name}_mv = {t * 1e3:.6g}")

        # trips of the same sample, the thresholds bracketed about the model's t from the no-threshold trip
        trip_none = trip_mv(work, "none", NO_THRESHOLD, room_offset - TRIP_HALF_WIDTH,
                            wide=NONE_WIDE, wide_steps=NONE_WIDE_STEPS)
        jobs = {}
        for name, setting in SETTINGS.items():
            shift = thresholds[name] if name.endswith("_p") else -thresholds[name]
            jobs[name] = pool.submit(trip_mv, work, name, setting, trip_none * 1e-3 + shift - THRESHOLD_HALF_WIDTH,
                                     THRESHOLD_STEPS, THRESHOLD_HALF_WIDTH, THRESHOLD_WIDE, THRESHOLD_WIDE_STEPS)
        diffs = {}
        for name in SETTINGS:
            trip = jobs[name].result()
            relative = trip - trip_none if name.endswith("_p") else trip_none - trip
            diffs[name] = abs(thresholds[name] * 1e3 - relative)
            print(f"trip_{name}_rel_mv = {relative:.6g}")
        print(f"threshold_low_diff_mv = {max(diffs['low_p'], diffs['low_n']):.6g}")
        print(f"threshold_high_diff_mv = {max(diffs['high_p'], diffs['high_n']):.6g}")

        shift = shift_job.result()
        for tag in READ_TEMPS:
            print(f"shift_{tag}_mv = {shift[tag]:.6g}")

        # The p and n thresholds differ a little, so the enrolment offset carries half their difference:
        # [x + o + n > t_p] and [x + o + n > -t_n] are [x + o' + n > t] and [x + o' + n > -t]
        # with t = (t_p + t_n)/2 and o' = o - (t_p - t_n)/2.
        noise_mv = max(noise.values())
        print(f"noise_mv = {noise_mv:.6g}")
        terms = {
            "noise_mv": noise_mv,
            "offset_cold_mv": offset["cold"],
            "offset_hot_mv": offset["hot"],
            "shift_cold_mv": shift["cold"],
            "shift_hot_mv": shift["hot"],
            "enrol_offset_mv": {},
        }
        runs = {}
        for band in ("high", "low"):
            t_p, t_n = thresholds[f"{band}_p"] * 1e3, thresholds[f"{band}_n"] * 1e3
            terms["enrol_offset_mv"][band] = offset["room"] - (t_p - t_n) / 2
            runs[band] = pool.submit(model_counts, image, work, band, (t_p + t_n) / 2, terms,
                                     seed * 2 + (band == "low"))
        for band in ("high", "low"):
            marked, errors_cold, errors_hot = runs[band].result()
            worst = max(errors_cold, errors_hot)
            print(f"marked_{band} = {marked / CELLS[band]:.6g}")
            print(f"errors_{band}_cold = {errors_cold:.0f}")
            print(f"errors_{band}_hot = {errors_hot:.0f}")
            print(f"error_{band} = {worst / marked:.6g}")
            # one-sided 95% bound of a Poisson count, 3 where no error was seen
            print(f"error_{band}_upper95 = {poisson_upper95(worst) / marked:.6g}")


def poisson_upper95(count):
    """Upper 95% bound of a Poisson mean after count events (exact for 0, Wilson-Hilferty above)"""
    if count == 0:
        return 2.995732
    n = count + 1
    return n * (1 - 1 / (9 * n) + 1.644854 / (3 * np.sqrt(n))) ** 3


if __name__ == "__main__":
    try:
        main()
    except (BenchError, temperature_shift.ShiftError, model_run.ModelRunError, OSError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
