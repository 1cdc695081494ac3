# rm_sa's C-only extraction: the couplings that move the threshold, and the run folders that simulate it

import argparse
import re
import sys
from pathlib import Path

CELL = "rm_sa"
SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "rm_sa.spice"

# nets that step at SAE or at the end of precharge
CLOCKED = ("HEAD", "TAIL", "LAT", "LAT_N", "EQ", "EQ_N")

# injection units: mirror drains, cascode sources, cascode gates, dump nodes
INNER = tuple(f"{kind}{side}{unit}" for kind in "MCGD" for side in "AB" for unit in "12")
SOURCES = ("CA1", "CA2", "CB1", "CB2")

COUPLINGS = (
    ("clocked_to_inner_ff", CLOCKED, INNER),
    ("head_to_cascode_source_ff", ("HEAD",), SOURCES),
    ("gate_a_to_gate_b_ff", ("GA1", "GA2"), ("GB1", "GB2")),
)
TOTALS = ("SA", "SB", "GA1", "GA2", "GB1", "GB2")

# The first drawing had 13.9 fF and 6.6 fF here, which moved the high-range trip 1.9 mV at ss_cold.
LIMITS = {"clocked_to_inner_ff": 0.5, "head_to_cascode_source_ff": 0.1}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ExtractionError(Exception):
    pass


def farads(text, where):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)[fF]?", text)
    if not match:
        raise ExtractionError(f"{where}: cannot read the value {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def subcircuit(path):
    """Lines of the rm_sa subcircuit, continuations joined."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise ExtractionError(f"cannot read {path}: {problem}") from None
    lines, inside, found = [], False, 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1:2] == [CELL]
            found += inside
            if inside:
                lines.append((number, words))
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and line.startswith("+"):
            lines[-1][1].extend(line[1:].split())
        elif inside:
            lines.append((number, words))
    if found != 1:
        raise ExtractionError(f"{path}: {found} subcircuits named {CELL}")
    return lines


def read(path):
    """Capacitance between each pair of nets, and every net that the subcircuit names."""
    capacitance, nets = {}, set()
    for number, words in subcircuit(path):
        where = f"{path}:{number}"
        kind = words[0][0].lower()
        if kind == ".":
            nets.update(word.upper() for word in words[2:])
        elif kind == "c":
            if len(words) != 4:
                raise ExtractionError(f"{where}: a capacitor line has {len(words)} fields, not 4")
            first, second = words[1].upper(), words[2].upper()
            pair = tuple(sorted((first, second)))
            capacitance[pair] = capacitance.get(pair, 0.0) + farads(words[3], where)
            nets.update(pair)
        elif kind == "x":
            nets.update(word.upper() for word in words[1:] if "=" not in word)
        else:
            raise ExtractionError(f"{where}: cannot read the line '{' '.join(words)}'")
    return capacitance, nets


def couplings(path):
    capacitance, nets = read(path)
    named = set(TOTALS) | {net for _, first, second in COUPLINGS for net in first + second}
    missing = sorted(named - nets)
    if missing:
        raise ExtractionError(f"{path}: no net {', '.join(missing)}")
    figures = {}
    for name, first, second in COUPLINGS:
        figures[name] = 1e15 * sum(value for (one, other), value in capacitance.items()
                                   if (one in first and other in second) or (one in second and other in first))
    for net in TOTALS:
        figures[f"{net.lower()}_total_ff"] = 1e15 * sum(value for pair, value in capacitance.items() if net in pair)
    latch = figures["sa_total_ff"], figures["sb_total_ff"]
    figures["sa_sb_difference_pct"] = 100 * abs(latch[0] - latch[1]) / max(latch)
    return figures


def extracted_runs(folder):
    """Each cells.spice under a run folder that holds any block must hold the extraction of rm_sa,
    not its schematic. The logic, flow and model-check benches simulate no block and are counted apart."""
    schematic_names = {words[0].upper() for _, words in subcircuit(SCHEMATIC) if words[0][0] in "xX"}
    checked = without_blocks = 0
    for path in sorted(Path(folder).rglob("cells.spice")):
        if not re.search(r"(?im)^\s*\.subckt\s", path.read_text()):
            without_blocks += 1
            continue
        capacitance, _ = read(path)
        names = {words[0].upper() for _, words in subcircuit(path) if words[0][0] in "xX"}
        if not capacitance or names & schematic_names:
            raise ExtractionError(f"{path}: rm_sa is its schematic, not the extraction")
        checked += 1
    if not checked:
        raise ExtractionError(f"no cells.spice with rm_sa under {folder}")
    return checked, without_blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--couplings", metavar="NETLIST", help="extracted rm_sa netlist")
    parser.add_argument("--runs", metavar="FOLDER", help="a sign-off run folder whose decks include rm_sa")
    args = parser.parse_args(argv)
    if not args.couplings and not args.runs:
        parser.error("give --couplings, --runs or both")
    try:
        if args.couplings:
            figures = couplings(args.couplings)
            for name, value in figures.items():
                print(f"{name} = {value:.3f}")
            over = [f"{name} {figures[name]:.3f} fF above {limit} fF" for name, limit in LIMITS.items()
                    if figures[name] > limit]
            if over:
                raise ExtractionError(", ".join(over))
        if args.runs:
            checked, without_blocks = extracted_runs(args.runs)
            print(f"run_folders_on_the_extraction = {checked}")
            print(f"run_folders_without_blocks = {without_blocks}")
    except ExtractionError as problem:
        print(f"extraction: FAIL: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
