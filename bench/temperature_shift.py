"""Temperature shift of the cells' input-referred imbalance, for the model's d(T)"""

import subprocess
from pathlib import Path

import numpy as np

SHIFT_CELLS = 300
SWEEP_SPAN = 0.15
SWEEP_STEP = 2e-3


class ShiftError(RuntimeError):
    pass


def deck(temps, vg, bitline, setup="model_setup.inc", cell="rm_cell", cells=SHIFT_CELLS):
    """Each cell drawn with its own mismatch, bitlines held at the column's static level, gates at VG +-dV/2"""
    lines = [
        "* rhombus-mark model: input-referred imbalance of fixed-seed cells at each temperature",
        f".include {setup}",
        "Vvg vg 0 0",
        "Vbl bl 0 0",
        "Vwl wl 0 {vdd}",
        "Vdv dv 0 0",
        "Ega vga vg dv 0 0.5",
        "Egb vg vgb dv 0 0.5",
        "",
        "* cells, each read through its own pair of ammeters",
    ]
    for index in range(cells):
        lines += [
            f"xshift{index} ba{index} bb{index} wl vga vgb 0 {cell}",
            f"Va{index} bl ba{index} 0",
            f"Vb{index} bl bb{index} 0",
        ]
    lines += ["", ".control", "set num_threads=1"]
    differences = " ".join(f"d{index}" for index in range(cells))
    for tag, temp in temps.items():
        lines += [
            "",
            f"* {temp} C",
            f"option temp={temp}",
            f"alter vvg dc = {vg[tag]:.9g}",
            f"alter vbl dc = {bitline[tag]:.9g}",
            f"dc vdv {-SWEEP_SPAN} {SWEEP_SPAN + SWEEP_STEP / 2} {SWEEP_STEP}",
        ]
        lines += [f"let d{index} = i(va{index}) - i(vb{index})" for index in range(cells)]
        lines += [f"wrdata shift_{tag}.txt {differences}", "setplot const", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def imbalances(path, cells):
    """Each cell's imbalance x, the dV at which its two sides carry equal current, with sign flipped so that
    x > 0 is a cell whose A side wins at dV = 0"""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * cells or data.shape[0] < 3:
        raise ShiftError(f"{path.name}: expected {2 * cells} columns and a sweep, got shape {data.shape}")
    dv = data[:, 0]
    result = np.empty(cells)
    for index in range(cells):
        difference = data[:, 2 * index + 1]
        crossings = np.nonzero(np.diff(np.sign(difference)))[0]
        if len(crossings) != 1:
            raise ShiftError(f"{path.name}: cell {index} has {len(crossings)} balance points in the sweep")
        k = crossings[0]
        root = dv[k] - difference[k] * (dv[k + 1] - dv[k]) / (difference[k + 1] - difference[k])
        result[index] = -root
    return result


def sigma_shift(x, reference):
    """sigma_T in mV: spread of each cell's difference to its imbalance at the reference temperature"""
    return float(np.std((x - reference) * 1e3, ddof=1))


def run(work, vg, bitline, temps, setup="model_setup.inc", cell="rm_cell", cells=SHIFT_CELLS,
        reference="room"):
    work = Path(work)
    (work / "temperature_shift.sp").write_text(deck(temps, vg, bitline, setup, cell, cells))
    result = subprocess.run(["ngspice", "-b", "temperature_shift.sp"], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / "temperature_shift.log").write_text(output)
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise ShiftError("temperature_shift.sp: " + (errors[0] if errors else f"exit status {result.returncode}"))
    x = {tag: imbalances(work / f"shift_{tag}.txt", cells) for tag in temps}
    return {tag: sigma_shift(x[tag], x[reference]) for tag in temps if tag != reference}
