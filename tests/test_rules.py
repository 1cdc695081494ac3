import importlib.util
import json
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/rules.py"


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rules = load_module("rules", SCRIPT)
cases = load_module("rule_layouts", ROOT / "tests/cases/rule_layouts.py")


def check(tmp_path, capsys, drawing, groups=None, swap=False):
    gds = drawing.write(tmp_path / "case.gds")
    argv = [str(gds)]
    if groups is not None:
        listed = [cases.group(name, boxes, swap) for name, boxes in groups]
        argv += ["--groups", str(cases.write_groups(tmp_path / "groups.json", listed))]
    code = rules.main(argv)
    captured = capsys.readouterr()
    return code, captured.out + captured.err


def figure(log, rule, key="worst_space_um"):
    found = re.findall(rf"(?m)^{re.escape(rule)} {key} = (\S+?),?(?: |$)", log)
    assert len(found) == 1, f"{rule} figure missing or repeated in:\n{log}"
    return found[0]


def offset(log, name):
    found = re.findall(rf"(?m)^FR-7 {name} offset_um = (\S+) \(dx (\S+), dy (\S+),", log)
    assert len(found) == 1, f"FR-7 {name} figure missing in:\n{log}"
    return tuple(float(value) for value in found[0])


def violations(log, rule):
    return re.findall(rf"(?m)^{re.escape(rule)} violation: .*$", log)


def verdict(log):
    return log.strip().splitlines()[-1]


# latch-up LU.b

@pytest.mark.parametrize(
    "drawing, worst",
    [
        (cases.tie_strip(7.31), 7.31),
        (cases.tie_diagonal(), (13**2 + 6**2) ** 0.5),
        (cases.between_ties(30), 15.0),
    ],
    ids=["level", "diagonal", "between"],
)
def test_tie_distance_known(tmp_path, capsys, drawing, worst):
    code, log = check(tmp_path, capsys, drawing)
    assert float(figure(log, "LU.b", "worst_um")) == pytest.approx(worst, abs=0.001)
    assert code == 0 and verdict(log) == "rules: PASS"


@pytest.mark.parametrize(
    "drawing, fails",
    [
        (cases.tie_strip(20.1), True),
        (cases.tie_strip(19.9), False),
        (cases.between_ties(40.2), True),
        (cases.between_ties(39.8), False),
    ],
    ids=["level-20.1", "level-19.9", "between-20.1", "between-19.9"],
)
def test_tie_distance_limit(tmp_path, capsys, drawing, fails):
    code, log = check(tmp_path, capsys, drawing)
    found = violations(log, "LU.b")
    if fails:
        assert code == 1 and verdict(log) == "rules: FAIL (1 violations)"
        assert len(found) == 1 and "20.100 um" in found[0]
    else:
        assert code == 0 and not found
        assert float(figure(log, "LU.b", "worst_um")) == pytest.approx(19.9, abs=0.001)


@pytest.mark.parametrize("left, right", [(12, 18), (18, 12)])
def test_tie_distance_worst_of_two(tmp_path, capsys, left, right):
    code, log = check(tmp_path, capsys, cases.two_strips(left, right))
    assert float(figure(log, "LU.b", "worst_um")) == pytest.approx(18.0, abs=0.001)
    assert code == 0


def test_wells_decide_fet_and_tie(tmp_path, capsys):
    code, log = check(tmp_path, capsys, cases.well_cases())
    assert float(figure(log, "LU.b", "worst_um")) == pytest.approx(27.0, abs=0.001)
    assert len(violations(log, "LU.b")) == 1 and code == 1


def test_no_tie_is_a_violation(tmp_path, capsys):
    code, log = check(tmp_path, capsys, cases.no_tie())
    assert "no substrate tie" in log and len(violations(log, "LU.b")) == 1
    assert code == 1 and verdict(log).startswith("rules: FAIL")


def test_no_n_active_is_an_error(tmp_path, capsys):
    code, log = check(tmp_path, capsys, cases.no_n_active())
    assert "LU.b error: no N+ active outside NWell" in log
    assert code == 2 and verdict(log).startswith("rules: FAIL")


# wide-line spacing

def test_metal1_known_space(tmp_path, capsys):
    code, log = check(tmp_path, capsys, cases.line_pair("Metal1", 0.4, 0.26, 2))
    assert float(figure(log, "M1.e")) == pytest.approx(0.26, abs=0.001)
    assert "(1 pair checked)" in log and code == 0


@pytest.mark.parametrize(
    "width, space, run, fails",
    [
        (0.4, 0.215, 2, True),
        (0.4, 0.22, 2, False),
        (0.3, 0.2, 2, False),
        (0.305, 0.2, 2, True),
        (0.4, 0.2, 0.9, False),
        (0.4, 0.2, 1.0, False),
        (0.4, 0.2, 1.1, True),
    ],
    ids=["space-0.215", "space-0.22", "width-0.3", "width-0.305", "run-0.9", "run-1.0", "run-1.1"],
)
def test_metal1_conditions(tmp_path, capsys, width, space, run, fails):
    code, log = check(tmp_path, capsys, cases.line_pair("Metal1", width, space, run))
    found = violations(log, "M1.e")
    if fails:
        assert len(found) == 1 and f"space {space:.3f} um" in found[0] and code == 1
        assert float(figure(log, "M1.e")) == pytest.approx(space, abs=0.001)
    else:
        assert not found and code == 0


@pytest.mark.parametrize("first, second", [(0.25, 0.23), (0.23, 0.25)])
def test_metal1_worst_of_two(tmp_path, capsys, first, second):
    code, log = check(tmp_path, capsys, cases.two_pairs("Metal1", 0.4, first, second, 2))
    assert float(figure(log, "M1.e")) == pytest.approx(0.23, abs=0.001)
    assert "(2 pairs checked)" in log and code == 0


def test_metal1_notch(tmp_path, capsys):
    code, log = check(tmp_path, capsys, cases.notch(0.2))
    assert float(figure(log, "M1.e")) == pytest.approx(0.2, abs=0.001)
    assert len(violations(log, "M1.e")) == 1 and code == 1


@pytest.mark.parametrize("number, layer", [(2, "Metal2"), (3, "Metal3"), (4, "Metal4"), (5, "Metal5")])
def test_upper_metal_space(tmp_path, capsys, number, layer):
    code, log = check(tmp_path, capsys, cases.line_pair(layer, 0.4, 0.235, 2))
    assert float(figure(log, f"M{number}.e")) == pytest.approx(0.235, abs=0.001)
    found = violations(log, f"M{number}.e")
    assert len(found) == 1 and layer in found[0] and code == 1
    assert verdict(log) == "rules: FAIL (1 violations)"

    code, log = check(tmp_path, capsys, cases.line_pair(layer, 0.4, 0.24, 2))
    assert float(figure(log, f"M{number}.e")) == pytest.approx(0.24, abs=0.001) and code == 0


def test_upper_metal_narrow_line(tmp_path, capsys):
    code, log = check(tmp_path, capsys, cases.line_pair("Metal2", 0.39, 0.2, 2))
    assert figure(log, "M2.e") == "none" and "no Metal2 line wider than 0.39 um" in log and code == 0


@pytest.mark.parametrize(
    "rule, layer, width, space, run, fails",
    [
        ("M2.f", "Metal2", 12, 0.5, 11, True),
        ("M5.f", "Metal5", 12, 0.5, 11, True),
        ("M3.f", "Metal3", 12, 0.6, 11, False),
        ("M3.f", "Metal3", 12, 0.5, 9, False),
        ("M3.f", "Metal3", 10, 0.5, 11, False),
        ("M1.f", "Metal1", 12, 0.5, 11, True),
    ],
    ids=["M2-fails", "M5-fails", "space-0.6", "run-9", "width-10", "M1-fails"],
)
def test_wide_and_long(tmp_path, capsys, rule, layer, width, space, run, fails):
    code, log = check(tmp_path, capsys, cases.line_pair(layer, width, space, run))
    found = violations(log, rule)
    narrow_rule = rule.replace(".f", ".e")
    assert figure(log, narrow_rule) == "none" and not violations(log, narrow_rule)
    if fails:
        assert len(found) == 1 and f"space {space:.3f} um" in found[0] and code == 1
        assert float(figure(log, rule)) == pytest.approx(space, abs=0.001)
    else:
        assert not found and code == 0


@pytest.mark.parametrize(
    "width, space, run, fails",
    [(6, 4.9, 55, True), (6, 5.0, 55, False), (6, 4.9, 45, False), (5, 4.9, 55, False)],
    ids=["space-4.9", "space-5.0", "run-45", "width-5"],
)
def test_top_metal2(tmp_path, capsys, width, space, run, fails):
    code, log = check(tmp_path, capsys, cases.line_pair("TopMetal2", width, space, run, neighbour=2))
    found = violations(log, "TM2.bR")
    if fails:
        assert len(found) == 1 and code == 1
        assert float(figure(log, "TM2.bR")) == pytest.approx(4.9, abs=0.001)
    else:
        assert not found and code == 0


def test_top_metal2_under_inductor(tmp_path, capsys):
    code, log = check(tmp_path, capsys, cases.inductor_line())
    assert figure(log, "TM2.bR") == "none" and code == 0


def test_no_metal_is_an_error(tmp_path, capsys):
    code, log = check(tmp_path, capsys, cases.empty_metal())
    assert "every metal layer is empty" in log and code == 2


# matched-group centroids FR-7

@pytest.mark.parametrize("swap", [False, True])
def test_common_centroid_passes(tmp_path, capsys, swap):
    drawing, boxes = cases.gate_row("ABBA")
    code, log = check(tmp_path, capsys, drawing, [("latch_n", boxes)], swap)
    assert offset(log, "latch_n") == (0.0, 0.0, 0.0)
    assert code == 0 and verdict(log) == "rules: PASS"


@pytest.mark.parametrize("swap", [False, True])
def test_slipped_group_fails(tmp_path, capsys, swap):
    drawing, boxes = cases.gate_row("AABB")
    code, log = check(tmp_path, capsys, drawing, [("latch_n", boxes)], swap)
    distance, shift_x, shift_y = offset(log, "latch_n")
    assert distance == pytest.approx(3.0, abs=1e-4) and shift_y == 0.0
    assert shift_x == pytest.approx(-3.0 if swap else 3.0, abs=1e-4)
    assert len(violations(log, "FR-7 latch_n")) == 1 and code == 1


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("shift, fails", [(0.01, False), (0.02, True)])
def test_one_grid_step(tmp_path, capsys, swap, shift, fails):
    drawing, boxes = cases.gate_row("ABBA", shifts={0: shift})
    code, log = check(tmp_path, capsys, drawing, [("load", boxes)], swap)
    distance, shift_x, _ = offset(log, "load")
    assert distance == pytest.approx(shift / 2, abs=1e-4)
    assert shift_x == pytest.approx(shift / 2 if swap else -shift / 2, abs=1e-4)
    assert (code == 1) == fails and bool(violations(log, "FR-7 load")) == fails


def test_centroid_weights_by_area(tmp_path, capsys):
    drawing, boxes = cases.gate_row("ABA", lengths={0: 0.1, 1: 0.4, 2: 0.3})
    code, log = check(tmp_path, capsys, drawing, [("shunt", boxes)])
    assert offset(log, "shunt") == pytest.approx((0.75, -0.75, 0.0), abs=1e-4)
    assert code == 1


def test_centroid_in_y(tmp_path, capsys):
    drawing, boxes = cases.gate_row("AA")
    drawing, upper = cases.gate_row("BB", row_y=3, drawing=drawing)
    boxes["B"] = upper["B"]
    code, log = check(tmp_path, capsys, drawing, [("latch_p", boxes)])
    assert offset(log, "latch_p") == pytest.approx((3.0, 0.0, 3.0), abs=1e-4)
    assert code == 1

    drawing, boxes = cases.gate_row("AB")
    drawing, upper = cases.gate_row("BA", row_y=3, drawing=drawing)
    boxes["A"] += upper["A"]
    boxes["B"] += upper["B"]
    code, log = check(tmp_path, capsys, drawing, [("latch_p", boxes)])
    assert offset(log, "latch_p") == (0.0, 0.0, 0.0) and code == 0


def test_one_group_of_two_fails(tmp_path, capsys):
    drawing, good = cases.gate_row("ABBA")
    drawing, bad = cases.gate_row("ABAB", row_y=4, drawing=drawing)
    code, log = check(tmp_path, capsys, drawing, [("load", good), ("cross", bad)])
    assert offset(log, "load")[0] == 0.0
    assert offset(log, "cross")[0] == pytest.approx(1.5, abs=1e-4)
    assert verdict(log) == "rules: FAIL (1 violations)" and code == 1


def test_box_without_gate_is_an_error(tmp_path, capsys):
    drawing, boxes = cases.gate_row("ABBA")
    boxes["A"].append([20, 20, 21, 21])
    code, log = check(tmp_path, capsys, drawing, [("load", boxes)])
    assert "holds no gate" in log and "offset_um = none" in log and code == 2


def test_box_cutting_a_gate_is_an_error(tmp_path, capsys):
    drawing, boxes = cases.gate_row("ABBA")
    boxes["B"][0][3] = 0.5
    code, log = check(tmp_path, capsys, drawing, [("load", boxes)])
    assert "cuts through a gate" in log and code == 2


def test_gate_on_both_sides_is_an_error(tmp_path, capsys):
    drawing, boxes = cases.gate_row("ABBA")
    boxes["B"].append(boxes["A"][0])
    code, log = check(tmp_path, capsys, drawing, [("load", boxes)])
    assert "both an A box and a B box" in log and code == 2


def test_no_gate_at_all_is_an_error(tmp_path, capsys):
    drawing = cases.tie_strip(5)
    code, log = check(tmp_path, capsys, drawing, [("load", {"A": [[0, 0, 1, 1]], "B": [[3, 0, 4, 1]]})])
    assert "no gate area" in log and code == 2


@pytest.mark.parametrize(
    "text",
    [
        "{not json",
        json.dumps({"cell": cases.CELL, "groups": []}),
        json.dumps({"cell": cases.CELL, "groups": [{"name": "load", "a": ["XPDA"], "b": ["XPDB"], "a_boxes": [[0, 0, 1, 1]]}]}),
        json.dumps({"cell": cases.CELL, "groups": [{"name": "load", "a": ["XPDA"], "b": ["XPDB"], "a_boxes": [[0, 0, 1, 1]], "b_boxes": [[1, 1, 0, 0]]}]}),
        json.dumps({"cell": "nocell", "groups": [{"name": "load", "a": ["XPDA"], "b": ["XPDB"], "a_boxes": [[0, 0, 1, 1]], "b_boxes": [[2, 0, 3, 1]]}]}),
    ],
    ids=["garbled", "no-groups", "no-b-boxes", "inverted-box", "unknown-cell"],
)
def test_bad_groups_file(tmp_path, capsys, text):
    gds = cases.gate_row("ABBA")[0].write(tmp_path / "case.gds")
    source = tmp_path / "groups.json"
    source.write_text(text)
    assert rules.main([str(gds), "--groups", str(source)]) == 2
    assert "rules: ERROR" in capsys.readouterr().err


def test_missing_groups_file(tmp_path, capsys):
    gds = cases.gate_row("ABBA")[0].write(tmp_path / "case.gds")
    assert rules.main([str(gds), "--groups", str(tmp_path / "absent.json")]) == 2
    assert "does not exist" in capsys.readouterr().err


# command line

def run_script(python, *args):
    return subprocess.run([python, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


def test_missing_gds(tmp_path):
    done = run_script(sys.executable, tmp_path / "absent.gds")
    assert done.returncode == 2 and "does not exist" in done.stderr and "PASS" not in done.stdout


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    done = run_script(sys.executable, garbled)
    assert done.returncode == 2 and "cannot be read" in done.stderr and "PASS" not in done.stdout


def test_missing_top_cell(tmp_path):
    gds = cases.tie_strip(5).write(tmp_path / "case.gds")
    done = run_script(sys.executable, gds, "--top", "nocell")
    assert done.returncode == 2 and "no cell nocell" in done.stderr


def test_both_pythons(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, so the script cannot be run under the kit's Python"
    drawing, boxes = cases.gate_row("ABBA")
    gds = drawing.write(tmp_path / "case.gds")
    groups = cases.write_groups(tmp_path / "groups.json", [cases.group("load", boxes)])
    outputs = []
    for interpreter in (sys.executable, python):
        done = run_script(interpreter, gds, "--groups", groups)
        assert done.returncode == 0 and done.stdout.splitlines()[-1] == "rules: PASS", done.stdout + done.stderr
        outputs.append(done.stdout)
    assert outputs[0] == outputs[1]


# kit values

def test_constants_match_the_kit():
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
    assert kit.is_dir(), f"kit DRC decks not found at {kit}"
    values = json.loads((kit / "sg13g2_tech_default.json").read_text())
    values = values.get("drc_rules", values)
    flat_values = {}

    def collect(node):
        if isinstance(node, dict):
            for key, value in node.items():
                if isinstance(value, (int, float)):
                    flat_values[key] = value
                else:
                    collect(value)

    collect(values)
    assert flat_values["LU_b"] == rules.LATCHUP_DISTANCE
    assert flat_values["grid"] == rules.GRID
    expected = {
        "M1.e": ("M1_e", "M1_e_w", "M1_e_cr"),
        "M1.f": ("M1_f", "M1_f_w", "M1_f_cr"),
        "M2.e": ("Mn_e", "Mn_e_w", "Mn_e_cr"),
        "M2.f": ("Mn_f", "Mn_f_w", "Mn_f_cr"),
        "TM2.bR": ("TM2_bR", "TM2_bR_w", "TM2_bR_cr"),
    }
    table = {rule: (space, width, run) for rule, _, space, width, run in rules.WIDE_RULES}
    for rule, keys in expected.items():
        assert table[rule] == tuple(flat_values[key] for key in keys), rule

    layers = dict(re.findall(r"(?m)^(\w+) = get_polygons\((\d+, \d+)\)", (kit / "layers_def.drc").read_text()))
    named = {
        "activ_drw": rules.ACTIV,
        "gatpoly_drw": rules.GATPOLY,
        "nsd_block": rules.NSD_BLOCK,
        "psd_drw": rules.PSD,
        "ind_drw": rules.IND,
        "nwell_drw": rules.NWELL,
        "pwell_block": rules.PWELL_BLOCK,
        "digisub_drw": rules.DIGISUB,
    }
    for metal, layer in rules.METALS.items():
        named[f"{metal.lower()}_drw"] = layer
    for name, layer in named.items():
        assert layers[name] == f"{layer[0]}, {layer[1]}", name
