# Latch-up, wide-line spacing and matched-group centroid checks on a flattened GDS

import argparse
import json
import math
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

# drawing layers of the kit's layer map
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# rule values of the kit's DRC deck, in um
LATCHUP_DISTANCE = 20.0
GRID = 0.005
WIDE_RULES = [
    # name, layer, space, wider than, run above
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# Pairs up to twice the rule space are reported, so a passing layout still shows its closest pair.
SEARCH_FACTOR = 2

# The tie distance is found on a tenfold finer grid with a 512-sided disk, which keeps
# the figure within 0.5 nm of the true distance at 20 um.
FINE = 10
DISK_SIDES = 512


class RulesError(Exception):
    pass


class Report:
    def __init__(self):
        self.figures = []
        self.violations = []
        self.errors = []

    def figure(self, line):
        self.figures.append(line)

    def violation(self, line):
        self.violations.append(line)

    def error(self, line):
        self.errors.append(line)


def um(value):
    return f"{value:.3f}"


# layout access

def load(gds_path, top_name):
    path = Path(gds_path)
    if not path.is_file():
        raise RulesError(f"GDS file {gds_path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as failure:
        raise RulesError(f"GDS file {gds_path} cannot be read: {failure}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RulesError(f"GDS file {gds_path} has no cell {top_name}")
        return layout, cell

    tops = list(layout.each_top_cell())
    if not tops:
        raise RulesError(f"GDS file {gds_path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(layout.cell(index).name for index in tops)
        raise RulesError(f"GDS file {gds_path} has several top cells ({names}), name one with --top")
    return layout, layout.cell(tops[0])


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# latch-up LU.b

def disk(radius):
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        points.append((round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return points


def counterclockwise(points):
    twice_area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    ordered = points if twice_area > 0 else points[::-1]
    ordered = [point for index, point in enumerate(ordered) if point != ordered[index - 1]] or ordered[:1]
    first = min(range(len(ordered)), key=lambda index: (ordered[index][1], ordered[index][0]))
    return ordered[first:] + ordered[:first]


def convex_sum(first, second):
    """Minkowski sum of two convex polygons, both counterclockwise from their lowest point."""
    left = first + first[:2]
    right = second + second[:2]
    points = []
    i = j = 0
    while i < len(first) or j < len(second):
        points.append(db.Point(left[i][0] + right[j][0], left[i][1] + right[j][1]))
        step_left = (left[i + 1][0] - left[i][0], left[i + 1][1] - left[i][1])
        step_right = (right[j + 1][0] - right[j][0], right[j + 1][1] - right[j][1])
        cross = step_left[0] * step_right[1] - step_left[1] * step_right[0]
        if cross >= 0 and i < len(first):
            i += 1
        if cross <= 0 and j < len(second):
            j += 1
    return db.SimplePolygon(points)


class TieReach:
    def __init__(self, ties):
        self.pieces = []
        for polygon in ties.each_merged():
            for piece in polygon.decompose_convex():
                points = [(point.x, point.y) for point in piece.each_point()]
                self.pieces.append((piece.bbox(), counterclockwise(points)))

    def covered(self, radius, near=None):
        shape = counterclockwise(disk(radius))
        reach = db.Region()
        for box, points in self.pieces:
            if near is not None and not box.enlarged(radius, radius).touches(near):
                continue
            reach.insert(convex_sum(points, shape))
        reach.merge()
        return reach

    def farthest(self, area, low, high):
        """Bisect for the largest distance from any point of area to the ties."""
        near = area.bbox()
        spot = None
        while high - low > 1:
            middle = (low + high) // 2
            left = area - self.covered(middle, near)
            if left.is_empty():
                high = middle
            else:
                low = middle
                spot = left.bbox().center()
        if spot is None:
            spot = area.bbox().center()
        return high, spot


def latchup(layout, cell, report):
    dbu = layout.dbu
    fine = db.ICplxTrans(float(FINE), 0, False, 0, 0)
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    nwell = flat(layout, cell, NWELL)

    chip = db.Region(cell.bbox())
    digisub = flat(layout, cell, DIGISUB)
    digisub_edge = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = chip - flat(layout, cell, PWELL_BLOCK) - nwell - digisub_edge

    n_active = (activ - (psd + flat(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell

    if n_active.is_empty():
        report.error("LU.b error: no N+ active outside NWell, so the rule has nothing to judge")
        return
    if ties.is_empty():
        report.figure("LU.b worst_um = none, there is no substrate tie (P+ active outside NWell)")
        for polygon in n_active.each_merged():
            center = polygon.bbox().center()
            report.violation(
                f"LU.b violation: N+ active at ({um(center.x * dbu)}, {um(center.y * dbu)}) has no substrate tie at all"
            )
        return

    area = n_active.transformed(fine)
    reach = TieReach(ties.transformed(fine))
    span = (area + ties.transformed(fine)).bbox()
    ceiling = math.ceil(math.hypot(span.width(), span.height())) + 1
    limit = round(LATCHUP_DISTANCE / dbu * FINE)
    unit = dbu / FINE

    worst, spot = reach.farthest(area, 0, ceiling)
    report.figure(f"LU.b worst_um = {um(worst * unit)} at ({um(spot.x * unit)}, {um(spot.y * unit)})")

    # every separate part beyond the limit
    beyond = area - reach.covered(limit)
    for polygon in beyond.each_merged():
        part = db.Region(polygon)
        distance, where = reach.farthest(part, limit, worst + 1)

        # The disk is inscribed, so a part at exactly the limit can come out a few tenths
        # of a nm beyond it. Only a part more than half a nm beyond counts.
        if (distance - limit) * unit <= 0.0005:
            continue
        report.violation(
            f"LU.b violation: N+ active at ({um(where.x * unit)}, {um(where.y * unit)}) lies "
            f"{um(distance * unit)} um from the nearest substrate tie, limit {um(LATCHUP_DISTANCE)} um"
        )


# wide-line spacing

def wide_spacing(layout, cell, report):
    dbu = layout.dbu
    regions = {name: flat(layout, cell, layer) for name, layer in METALS.items()}
    if all(region.is_empty() for region in regions.values()):
        report.error("wide-line spacing error: every metal layer is empty, so the rules have nothing to judge")
        return
    inductor = flat(layout, cell, IND)

    for rule, layer, space, width, run in WIDE_RULES:
        metal = regions[layer]
        if metal.is_empty():
            report.figure(f"{rule} worst_space_um = none, {layer} is empty")
            continue

        # TopMetal2 under the inductor marker does not count as a wide line
        body = metal - inductor if layer == "TopMetal2" else metal
        half = round(width / dbu / 2)
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            report.figure(f"{rule} worst_space_um = none, no {layer} line wider than {width:g} um")
            continue

        space_dbu = round(space / dbu)
        run_dbu = round(run / dbu)
        window = SEARCH_FACTOR * space_dbu
        pairs = metal.space_check(window, False, db.Metrics.Projection, None, run_dbu + 1, None)

        # Sizing rounds off-axis edges to the grid, so an edge counts as beside the
        # wide line when it lies within 2 dbu of the wide part.
        beside = wide.sized(2)
        found = []
        for pair in pairs.each():
            along = max(db.Edges(edge).inside_part(beside).length() for edge in (pair.first, pair.second))
            if along <= run_dbu:
                continue
            found.append((pair.distance(), pair.bbox().center(), along))

        if not found:
            report.figure(f"{rule} worst_space_um = none within {um(window * dbu)} um (0 pairs checked)")
            continue
        found.sort(key=lambda item: (item[0], item[1].x, item[1].y))
        count = f"{len(found)} pair" if len(found) == 1 else f"{len(found)} pairs"
        report.figure(f"{rule} worst_space_um = {um(found[0][0] * dbu)} ({count} checked)")
        for distance, center, along in found:
            if distance < space_dbu:
                report.violation(
                    f"{rule} violation: {layer} space {um(distance * dbu)} um at ({um(center.x * dbu)}, "
                    f"{um(center.y * dbu)}) beside a line wider than {width:g} um over {um(along * dbu)} um, "
                    f"limit {space:g} um"
                )


# matched-group centroids FR-7

def read_groups(path):
    source = Path(path)
    if not source.is_file():
        raise RulesError(f"groups file {path} does not exist")
    try:
        data = json.loads(source.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as failure:
        raise RulesError(f"groups file {path} is not valid JSON: {failure}")

    if not isinstance(data, dict) or not isinstance(data.get("groups"), list) or not data["groups"]:
        raise RulesError(f"groups file {path} has no list of groups")
    cell = data.get("cell")
    if cell is not None and not isinstance(cell, str):
        raise RulesError(f"groups file {path} names its cell with something other than a string")

    groups = []
    for number, group in enumerate(data["groups"]):
        label = f"group {number}"
        if not isinstance(group, dict):
            raise RulesError(f"groups file {path}: {label} is not an object")
        name = group.get("name")
        if not isinstance(name, str) or not name:
            raise RulesError(f"groups file {path}: {label} has no name")
        label = f"group {name}"
        for side in ("a", "b"):
            names = group.get(side)
            if not isinstance(names, list) or not names or not all(isinstance(item, str) for item in names):
                raise RulesError(f"groups file {path}: {label} has no device list '{side}'")
            boxes = group.get(f"{side}_boxes")
            if not isinstance(boxes, list) or not boxes:
                raise RulesError(f"groups file {path}: {label} has no '{side}_boxes'")
            for box in boxes:
                if (
                    not isinstance(box, list)
                    or len(box) != 4
                    or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in box)
                    or not all(math.isfinite(value) for value in box)
                    or box[0] >= box[2]
                    or box[1] >= box[3]
                ):
                    raise RulesError(f"groups file {path}: {label} has a malformed box {box!r}")
        groups.append(group)
    return cell, groups


def centroid_sums(region):
    """Twice the area and six times the area moments, exact in dbu."""
    double_area = 0
    moment_x = 0
    moment_y = 0
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids():
            points = list(piece.each_point())
            sums = [0, 0, 0]
            for index, point in enumerate(points):
                following = points[(index + 1) % len(points)]
                cross = point.x * following.y - following.x * point.y
                sums[0] += cross
                sums[1] += (point.x + following.x) * cross
                sums[2] += (point.y + following.y) * cross
            sign = -1 if sums[0] < 0 else 1
            double_area += sign * sums[0]
            moment_x += sign * sums[1]
            moment_y += sign * sums[2]
    return double_area, moment_x, moment_y


def box_region(box, dbu):
    return db.Region(db.Box(*[round(value / dbu) for value in box]))


def centroids(layout, cell, groups, report):
    dbu = layout.dbu
    gate = flat(layout, cell, ACTIV) & flat(layout, cell, GATPOLY)
    if gate.is_empty():
        report.error("FR-7 error: the layout has no gate area (Activ and GatPoly), so no group can be judged")
        return
    step = Fraction(round(GRID / dbu))

    for group in groups:
        name = group["name"]
        sides = {}
        usable = True
        for side in ("a", "b"):
            outline = db.Region()
            for box in group[f"{side}_boxes"]:
                piece = box_region(box, dbu)
                outline += piece
                where = ", ".join(f"{value:g}" for value in box)
                if (gate & piece).is_empty():
                    report.error(f"FR-7 {name} error: {side.upper()} box [{where}] holds no gate")
                    usable = False
                elif not gate.overlapping(piece).not_inside(piece).is_empty():
                    report.error(f"FR-7 {name} error: {side.upper()} box [{where}] cuts through a gate")
                    usable = False
            outline.merge()
            sides[side] = outline

        shared = gate & sides["a"] & sides["b"]
        if not shared.is_empty():
            report.error(f"FR-7 {name} error: some gate area lies in both an A box and a B box")
            usable = False
        if not usable:
            report.figure(f"FR-7 {name} offset_um = none, the group's boxes are in error")
            continue

        centers = {}
        areas = {}
        for side in ("a", "b"):
            double_area, moment_x, moment_y = centroid_sums(gate & sides[side])
            centers[side] = (Fraction(moment_x, 3 * double_area), Fraction(moment_y, 3 * double_area))
            areas[side] = double_area / 2 * dbu * dbu

        shift_x = centers["b"][0] - centers["a"][0]
        shift_y = centers["b"][1] - centers["a"][1]
        offset = math.hypot(shift_x, shift_y) * dbu
        report.figure(
            f"FR-7 {name} offset_um = {offset:.4f} (dx {float(shift_x) * dbu:.4f}, dy {float(shift_y) * dbu:.4f}, "
            f"gate area A {areas['a']:.4f} um2, B {areas['b']:.4f} um2)"
        )
        if abs(shift_x) > step or abs(shift_y) > step:
            report.violation(
                f"FR-7 {name} violation: centroids of A and B differ by dx {float(shift_x) * dbu:.4f}, "
                f"dy {float(shift_y) * dbu:.4f} um, limit {GRID:g} um in x and in y"
            )


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b, wide-line spacing and matched-group centroids.")
    parser.add_argument("gds")
    parser.add_argument("--groups")
    parser.add_argument("--top")
    options = parser.parse_args(argv)

    try:
        groups = None
        top = options.top
        if options.groups:
            cell_name, groups = read_groups(options.groups)
            if cell_name and top and cell_name != top:
                raise RulesError(f"groups file names cell {cell_name} but the check runs on {top}")
            top = top or cell_name
        layout, cell = load(options.gds, top)
    except RulesError as failure:
        print(f"rules: ERROR {failure}", file=sys.stderr)
        return 2

    report = Report()
    latchup(layout, cell, report)
    wide_spacing(layout, cell, report)
    if groups is None:
        report.figure("FR-7 not checked, no groups file given")
    else:
        centroids(layout, cell, groups, report)

    for line in report.figures + report.violations + report.errors:
        print(line)
    if report.errors:
        print(f"rules: FAIL ({len(report.violations)} violations, {len(report.errors)} errors)")
        return 2
    if report.violations:
        print(f"rules: FAIL ({len(report.violations)} violations)")
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
