# rm_sa layout: kit PCells in mirrored rows, routed on tracks in the channels between them
import itertools
import json
import os
import re
import sys
import time

START = time.time()
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

CELL = "rm_sa"
NETLIST = os.path.join(ROOT, "cells", "rm_sa.spice")
OUT = os.path.join(ROOT, "build", "layout")

# placement: matched group and side, then row and interleave slots
# A slot counts pitches from the row's axis. A piece at a positive slot is drawn mirrored, so the
# piece at -slot must be its mirror image, with the A nets where the other has the B nets.
PLACE = {
    "XNEG": (None, None, {"n_dump": [0]}),
    "XNA1": (None, None, {"n_dump": [-3]}),
    "XNB1": (None, None, {"n_dump": [3]}),
    "XNA2": (None, None, {"n_dump": [-4]}),
    "XNB2": (None, None, {"n_dump": [4]}),

    "XGA1": ("gate_switch_1", "A", {"n_gate": [-1], "n_dump": [1]}),
    "XGB1": ("gate_switch_1", "B", {"n_gate": [1], "n_dump": [-1]}),
    "XGA2": ("gate_switch_2", "A", {"n_gate": [2], "n_dump": [-2]}),
    "XGB2": ("gate_switch_2", "B", {"n_gate": [-2], "n_dump": [2]}),

    "XNLA": ("latch_n", "A", {"nl_hi": [-1], "nl_lo": [1]}),
    "XNLB": ("latch_n", "B", {"nl_hi": [1], "nl_lo": [-1]}),
    "XNEQ": (None, None, {"nl_lo": [0], "nl_hi": [0]}),
    "XNGA": (None, None, {"nl_lo": [-2]}),
    "XNGB": (None, None, {"nl_lo": [2]}),
    "XNT": (None, None, {"nl_lo": [-3, 3, -4, 4]}),
    "XNOA": (None, None, {"nl_hi": [-2]}),
    "XNOB": (None, None, {"nl_hi": [2]}),
    "XNYA": (None, None, {"nl_hi": [-3]}),
    "XNYB": (None, None, {"nl_hi": [3]}),
    "XNZA": (None, None, {"nl_hi": [-4]}),
    "XNZB": (None, None, {"nl_hi": [4]}),

    "XPEQ": (None, None, {"ca_lo": [0]}),
    "XSSA": (None, None, {"ca_lo": [-1, -2]}),
    "XSSB": (None, None, {"ca_lo": [1, 2]}),
    "XPGA": (None, None, {"ca_lo": [-3]}),
    "XPGB": (None, None, {"ca_lo": [3]}),
    "XPOA": (None, None, {"ca_lo": [-4]}),
    "XPOB": (None, None, {"ca_lo": [4]}),
    "XPYA": (None, None, {"ca_lo": [-5]}),
    "XPYB": (None, None, {"ca_lo": [5]}),
    "XPZA": (None, None, {"ca_lo": [-6]}),
    "XPZB": (None, None, {"ca_lo": [6]}),

    "XPLA": ("latch_p", "A", {"load_hi": [-0.5], "load_lo": [0.5]}),
    "XPLB": ("latch_p", "B", {"load_hi": [0.5], "load_lo": [-0.5]}),
    "XPDA": ("loads", "A", {"load_hi": [-1.5], "load_lo": [1.5]}),
    "XPDB": ("loads", "B", {"load_hi": [1.5], "load_lo": [-1.5]}),
    "XPXA": ("cross", "A", {"load_hi": [-2.5], "load_lo": [2.5]}),
    "XPXB": ("cross", "B", {"load_hi": [2.5], "load_lo": [-2.5]}),
    "XCA1": ("cascodes", "A", {"load_hi": [-3.5]}),
    "XCB1": ("cascodes", "B", {"load_hi": [3.5]}),
    "XCA2": ("cascodes", "A", {"load_lo": [3.5]}),
    "XCB2": ("cascodes", "B", {"load_lo": [-3.5]}),
    "XPH": (None, None, {"load_hi": [-5.5, 5.5]}),

    "XDSA": ("shunt_park", "A", {"sw_lo": [-0.5], "sw_hi": [0.5]}),
    "XDSB": ("shunt_park", "B", {"sw_lo": [0.5], "sw_hi": [-0.5]}),
    "XIA1": ("inject_1", "A", {"sw_lo": [-1.5], "sw_hi": [1.5]}),
    "XIB1": ("inject_1", "B", {"sw_lo": [1.5], "sw_hi": [-1.5]}),
    "XIA2": ("inject_2", "A", {"sw_lo": [2.5], "sw_hi": [-2.5]}),
    "XIB2": ("inject_2", "B", {"sw_lo": [-2.5], "sw_hi": [2.5]}),
    "XDA1": ("dump_1", "A", {"sw_lo": [-3.5], "sw_hi": [3.5]}),
    "XDB1": ("dump_1", "B", {"sw_lo": [3.5], "sw_hi": [-3.5]}),
    "XDA2": ("dump_2", "A", {"sw_lo": [4.5], "sw_hi": [-4.5]}),
    "XDB2": ("dump_2", "B", {"sw_lo": [-4.5], "sw_hi": [4.5]}),
    "XHA1": ("cascode_off_1", "A", {"sw_lo": [-5.5], "sw_hi": [5.5]}),
    "XHB1": ("cascode_off_1", "B", {"sw_lo": [5.5], "sw_hi": [-5.5]}),
    "XHA2": ("cascode_off_2", "A", {"sw_lo": [6.5], "sw_hi": [-6.5]}),
    "XHB2": ("cascode_off_2", "B", {"sw_lo": [-6.5], "sw_hi": [6.5]}),
    "XMA2": ("mirror_2", "A", {"ma2": [-3, 1, 2]}),
    "XMB2": ("mirror_2", "B", {"ma2": [3, -1, -2]}),
    "XMA1": ("mirror_1", "A", {"ma1": [-3, 1, 2]}),
    "XMB1": ("mirror_1", "B", {"ma1": [3, -1, -2]}),

    "XCSA": ("shunt_cascode", "A", {"cs_lo": [-0.5, 1.5], "cs_hi": [0.5, -1.5]}),
    "XCSB": ("shunt_cascode", "B", {"cs_lo": [0.5, -1.5], "cs_hi": [-0.5, 1.5]}),
    "XMSA1": ("shunt_lower", "A", {"ms_1": [-1.5], "ms_2": [1.5], "ms_3": [-0.5], "ms_4": [0.5]}),
    "XMSB1": ("shunt_lower", "B", {"ms_1": [1.5], "ms_2": [-1.5], "ms_3": [0.5], "ms_4": [-0.5]}),
    "XMSA2": ("shunt_upper", "A", {"ms_1": [0.5], "ms_2": [-0.5], "ms_3": [1.5], "ms_4": [-1.5]}),
    "XMSB2": ("shunt_upper", "B", {"ms_1": [-0.5], "ms_2": [0.5], "ms_3": [-1.5], "ms_4": [1.5]}),
}

# rows from the bottom: name, kind, dummy slots inside the row
# A row that holds a matched group also gets a dummy at each end of it. Pieces of no group
# stand outside the group, packed outward in the order of their slots.
ROWS = [
    ("n_gate", "n", []),
    ("n_dump", "n", []),
    ("tap_vss_low", "ptap", []),
    ("nl_lo", "n", []),
    ("nl_hi", "n", []),
    ("tap_vss_high", "ptap", []),
    ("tap_vdd_low", "ntap", []),
    ("ca_lo", "p", []),
    ("load_lo", "p", []),
    ("load_hi", "p", []),
    ("tap_vdd_mid", "ntap", []),
    ("sw_lo", "p", []),
    ("sw_hi", "p", []),
    ("tap_vdd_switch", "ntap", []),
    ("ma2", "p", [0]),
    ("ma1", "p", [0]),
    ("cs_lo", "p", []),
    ("cs_hi", "p", []),
    ("tap_vdd_upper", "ntap", []),
    ("ms_1", "p", []),
    ("ms_2", "p", []),
    ("ms_3", "p", []),
    ("ms_4", "p", []),
    ("tap_vdd_top", "ntap", []),
]

# geometry in nm
GRID = 5
GAP = 300
TRACK = 480
COLUMN = 480
WIRE = 200
STRIP = 160
PAD_W = 210
PAD_H = 290
VIA = 190
SHARE = 400
CONT = 160
END = 150
GATE_CONT_TOP = 270
GATE_PAD_LOW = 480
GATE_PAD_HIGH = 220
POLY_LOW = 500
TAP_H = 300
CHANNEL_LOW = 300
CHANNEL_HIGH = 800
SUPPLIES = {"p": "VDD", "n": "VSS", "ntap": "VDD", "ptap": "VSS"}
TIES = ("ptap", "ntap")
# latch nodes, whose wiring sets the decision time
CRITICAL = ("SA", "SB")
# output chain, on minimum devices
CHAIN = ("XA", "XB", "YA", "YB", "DOUT", "DOUTB")
# pairs whose halves meet on whole tracks in each channel, with no column on the far side
# GA and GB keep crossed pairs: on whole tracks they would lie at two heights beside SA and SB.
WHOLE = CRITICAL
# Output stages drawn upside down, with gate up and strips down. Turning every other stage lets XA
# and DOUT meet their next gates in the channels beside the wells' edge instead of crossing two rows.
FLIPPED = ("XNYA", "XNYB", "XPOA", "XPOB", "XPZA", "XPZB")
# LAT_N reaches from the NMOS latch to the PMOS head, so it takes the one column on the axis.
AXIS = ("LAT_N",)
# nets that choose their columns first, in this order, each with a free column beside it
FIRST = (AXIS, CRITICAL, ("XA", "XB"), ("GA", "GB"), CHAIN, ("LAT",), ("EQ", "USA", "USB"))

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "M2.pin": (10, 2), "M2.text": (10, 25), "M3.pin": (30, 2), "M3.text": (30, 25),
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class LayoutError(Exception):
    pass


def nm(value_um):
    return int(round(value_um * 1000))


def length_nm(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise LayoutError(f"cannot read the size {text}")
    number, unit = match.groups()
    value = float(number) * (SCALE[unit] if unit else 1.0)
    return int(round(value * 1e9))


# netlist
def read_netlist(path):
    ports, devices, inside, lines = None, {}, False, []
    for raw in open(path):
        text = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            name, drain, gate, source, body, model = words[:6]
            values = dict(word.lower().split("=", 1) for word in words[6:])
            kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}.get(model)
            if kind is None:
                raise LayoutError(f"{name}: model {model} is not drawn here")
            if body != SUPPLIES[kind]:
                raise LayoutError(f"{name}: body on {body}, but the layout ties it to {SUPPLIES[kind]}")
            if values.get("m", "1") != "1":
                raise LayoutError(f"{name}: m={values['m']} is not drawn here")
            devices[name] = {"kind": kind, "d": drain, "g": gate, "s": source, "w": length_nm(values["w"]),
                             "l": length_nm(values["l"]), "ng": int(values.get("ng", "1"))}
    if ports is None:
        raise LayoutError(f"no subcircuit {CELL} in {path}")
    return ports, devices


# kit devices
class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cells = {}
        self.layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def device(self, kind, width, length, fingers):
        key = (kind, width, length, fingers)
        if key not in self.cells:
            finger = width // fingers
            if width % fingers or finger % (10 if finger < 300 else GRID):
                raise LayoutError(f"a finger of {width / fingers} nm is off the kit's grid")
            params = {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "ng": str(fingers)}
            cell = self.layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev", params)
            self.cells[key] = self.describe(cell)
        return self.cells[key]

    def describe(self, cell):
        def boxes(name):
            region = db.Region(cell.begin_shapes_rec(self.layer[name])).merged()
            return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)
        activ = db.Region(cell.begin_shapes_rec(self.layer["Activ"])).bbox()
        gates, strips = boxes("GatPoly"), boxes("M1")
        if len(strips) != len(gates) + 1:
            raise LayoutError(f"{cell.name}: {len(strips)} contact strips for {len(gates)} gates")
        return {"cell": cell, "activ": activ, "gates": gates, "strips": strips}


# pieces
class Piece:
    def __init__(self, name, shape, slot, nets, finger, length, group=None, side=None):
        self.name, self.shape, self.slot, self.nets = name, shape, slot, nets
        self.finger, self.length, self.group, self.side = finger, length, group, side
        self.mirrored = slot > 0
        self.flipped = name in FLIPPED
        self.at_end = False
        self.x = self.y = 0

    @property
    def dummy(self):
        return self.name == "dummy"

    @property
    def width(self):
        return self.shape["activ"].width()

    @property
    def height(self):
        return self.shape["activ"].height()

    def box(self, box):
        activ = self.shape["activ"]
        points = []
        for x, y in ((box.left, box.bottom), (box.right, box.top)):
            local = x - activ.left - activ.width() // 2
            height = activ.top - y if self.flipped else y - activ.bottom
            points.append((self.x - local if self.mirrored else self.x + local, self.y + height))
        (x0, y0), (x1, y1) = points
        return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def strips(self):
        return [(self.box(strip), self.nets["d" if index % 2 == 0 else "s"])
                for index, strip in enumerate(self.shape["strips"])]

    def gates(self):
        return [self.box(gate) for gate in self.shape["gates"]]

    def outline(self):
        activ, gates = self.box(self.shape["activ"]), self.gates()
        return db.Box(activ.left, min(g.bottom for g in gates), activ.right, max(g.top for g in gates))

    def trans(self):
        activ = self.shape["activ"]
        if self.flipped:
            if self.mirrored:
                return db.Trans(2, False, self.x + activ.left + activ.width() // 2, self.y + activ.top)
            return db.Trans(0, True, self.x - activ.left - activ.width() // 2, self.y + activ.top)
        if self.mirrored:
            return db.Trans(2, True, self.x + activ.left + activ.width() // 2, self.y - activ.bottom)
        return db.Trans(0, False, self.x - activ.left - activ.width() // 2, self.y - activ.bottom)


def make_pieces(kit, devices):
    missing, extra = sorted(set(devices) - set(PLACE)), sorted(set(PLACE) - set(devices))
    if missing or extra:
        raise LayoutError(f"the placement table and the netlist differ: not placed {missing}, "
                          f"not in the netlist {extra}")
    kinds = {row: kind for row, kind, _ in ROWS}
    rows = {row: [] for row in kinds}
    for name, (group, side, where) in PLACE.items():
        device = devices[name]
        count = sum(len(slots) for slots in where.values())
        if device["ng"] % count == 0:
            width, fingers = device["w"] // count, device["ng"] // count
        elif device["ng"] == 1:
            width, fingers = device["w"] // count, 1
        else:
            raise LayoutError(f"{name}: {device['ng']} fingers do not split into {count} pieces")
        if width * count != device["w"]:
            raise LayoutError(f"{name}: {device['w']} nm do not split into {count} equal pieces")
        shape = kit.device(device["kind"], width, device["l"], fingers)
        for row, slots in where.items():
            if kinds.get(row) != device["kind"]:
                raise LayoutError(f"{name}: no {device['kind']} row {row}")
            for slot in slots:
                nets = {role: device[role] for role in "dgs"}
                rows[row].append(Piece(name, shape, slot, nets, width // fingers, device["l"], group, side))
    return rows


def add_dummies(kit, rows):
    for row, kind, inner in ROWS:
        pieces = rows[row]
        if kind in TIES or not pieces:
            continue
        supply = SUPPLIES[kind]
        matched = [piece for piece in pieces if piece.group] or pieces
        outer = max(matched, key=lambda piece: (abs(piece.slot), piece.slot))
        shape = kit.device(kind, outer.finger, outer.length, 1)
        slots = [(slot, False) for slot in inner]
        if matched is not pieces:
            edge = max(abs(piece.slot) for piece in pieces) + 1
            slots += [(-edge, True), (edge, True)]
        for slot, at_end in slots:
            dummy = Piece("dummy", shape, slot, dict.fromkeys("dgs", supply), outer.finger, outer.length)
            dummy.at_end = at_end
            pieces.append(dummy)


def place_rows(rows):
    """x of each piece. A group's pieces share one pitch, so that their slots weigh the centroids exactly."""
    reach = 0
    for row, pieces in rows.items():
        taken = {}
        for piece in pieces:
            if piece.slot in taken:
                raise LayoutError(f"row {row}: slot {piece.slot} holds {taken[piece.slot]} and {piece.name}")
            taken[piece.slot] = piece.name
        grouped = [piece for piece in pieces if piece.group or (piece.dummy and not piece.at_end)]
        loose = sorted((piece for piece in pieces if not piece.group and not piece.dummy),
                       key=lambda piece: abs(piece.slot))
        centre = [piece for piece in loose if piece.slot == 0]
        loose = [piece for piece in loose if piece.slot != 0]
        edge = centre[0].width // 2 if centre else 0
        if grouped:
            pitch = max(piece.width for piece in grouped) + GAP
            pitch += (-pitch) % (2 * GRID)
            for piece in grouped:
                piece.x = int(round(piece.slot * pitch))
            if centre and min(abs(piece.x) - piece.width // 2 for piece in grouped) < edge + GAP:
                raise LayoutError(f"row {row}: {centre[0].name} does not fit on the axis of the matched group")
            edge = max(abs(piece.x) + piece.width // 2 for piece in grouped)
            for piece in pieces:
                if piece.at_end:
                    piece.x = (edge + GAP + piece.width // 2) * (1 if piece.slot > 0 else -1)
            edge += GAP + max(piece.width for piece in pieces if piece.at_end)
            if loose and abs(loose[0].slot) <= max(abs(piece.slot) for piece in grouped):
                raise LayoutError(f"row {row}: {loose[0].name} sits inside the matched group")
        level = None
        for piece in loose:
            if abs(piece.slot) != level:
                level, start = abs(piece.slot), edge
            away = start + (GAP if start else GAP // 2) + piece.width // 2
            piece.x = away if piece.slot > 0 else -away
            edge = max(edge, abs(piece.x) + piece.width // 2)
        reach = max([reach] + [abs(piece.x) + piece.width // 2 for piece in pieces])
    return reach


def mirror_map(rows):
    """The net that each net becomes in the mirror image, read from the pieces at opposite slots."""
    pairs = {}

    def pair(first, second, where):
        for one, other in ((first, second), (second, first)):
            if pairs.setdefault(one, other) != other:
                raise LayoutError(f"{where}: {one} mirrors both {pairs[one]} and {other}")

    for row, pieces in rows.items():
        by_slot = {piece.slot: piece for piece in pieces}
        for piece in pieces:
            other = by_slot.get(-piece.slot)
            where = f"row {row}, slot {piece.slot} ({piece.name})"
            if other is None or other.shape is not piece.shape:
                raise LayoutError(f"{where}: no mirror piece of the same size at slot {-piece.slot}")
            if piece.slot == 0:
                nets = [net for _, net in piece.strips()]
                for index, net in enumerate(nets):
                    pair(net, nets[-1 - index], where)
                pair(piece.nets["g"], piece.nets["g"], where)
            else:
                for role in "dgs":
                    pair(piece.nets[role], other.nets[role], where)
    for supply in ("VDD", "VSS"):
        pair(supply, supply, "supplies")
    return pairs


# routing
# A net that is its own mirror image runs on one full track. A pair of nets A and B takes two
# tracks where it spans the axis, A left with B right on one and B left with A right on the other,
# so the wiring of A is the mirror image of that of B. Each side of a net rises on its own Metal3
# column, and one jumper pair of Metal2 tracks joins the two columns of A and of B.
class Channel:
    def __init__(self, index):
        self.index = index
        self.stubs = []
        self.units = []
        self.jumpers = []
        self.supply = "VDD"
        self.track_of = {}
        self.shields = []
        self.full = set()
        self.whole = set()
        self.y = 0

    def segments(self):
        return {(net, side) for net, side, _, _ in self.stubs}


def weight(channel, members, rank):
    """Sort key within a rank. Units met from both sides go lower the more of their stubs come from
    below, and the latch nodes count four times, since their stubs are the ones that slow the latch."""
    below = sum(1 for n, p, _, up in channel.stubs if (n, p) in members and up)
    above = sum(1 for n, p, _, up in channel.stubs if (n, p) in members and not up)
    if rank == 0:
        return -below
    if rank == 2:
        return above
    scale = 4 if any(net in CRITICAL for net, _ in members) else 1
    return scale * (above - below)


def route(rows, mirror, reach):
    row_names = [row for row, _, _ in ROWS]
    kinds = {row: kind for row, kind, _ in ROWS}
    channels = [Channel(index) for index in range(len(ROWS) + 1)]
    for index, row in enumerate(row_names):
        if kinds[row] in ("n", "ptap"):
            for channel in channels[:index + 2]:
                channel.supply = "VSS"

    def side(net, x):
        return "F" if mirror[net] == net else ("L" if x < 0 else "R")

    # stubs: drains and sources up into the channel above a row, gates down into the one below
    for index, row in enumerate(row_names):
        for piece in rows[row]:
            below, above = channels[index], channels[index + 1]
            if piece.flipped:
                below, above = above, below
            for strip, net in piece.strips():
                x = strip.center().x
                above.stubs.append((net, side(net, x), x, not piece.flipped))
            if not piece.dummy:
                net = piece.nets["g"]
                below.stubs.append((net, side(net, piece.x), piece.x, piece.flipped))

    # lower track of each whole pair
    # The lower of A and B has the shorter stubs from below and the longer ones from above, so the
    # channels where A goes lower are chosen to even these out over the whole net.
    lower = set()
    for net in WHOLE:
        if net > mirror[net]:
            continue
        leans = []
        for channel in channels:
            sides = {part for n, part, _, _ in channel.stubs if n == net}
            if "R" in sides or any(n == mirror[net] and part == "L" for n, part, _, _ in channel.stubs):
                leans.append((channel.index, sum(1 if up else -1 for n, _, _, up in channel.stubs if n == net)))
        best = min(itertools.product((1, -1), repeat=len(leans)),
                   key=lambda signs: (abs(sum(sign * lean for sign, (_, lean) in zip(signs, leans))),
                                      -sum(sign * lean for sign, (_, lean) in zip(signs, leans)), signs[::-1]))
        lower.update((index, net) for sign, (index, _) in zip(best, leans) if sign > 0)

    # track units: a full track, a shared track of two halves, a crossed pair or a whole pair of tracks
    for channel in channels:
        segments = channel.segments()
        below = {(n, s) for n, s, _, up in channel.stubs if up}
        above = {(n, s) for n, s, _, up in channel.stubs if not up}
        done = set()
        for segment in sorted(segments):
            net, part = segment
            if net in done:
                continue
            partner = mirror[net]
            done.update((net, partner))
            if part == "F":
                unit = [[segment]]
            elif net in WHOLE and ((net, "R") in segments or (partner, "L") in segments):
                # A whole track of A and one of B replace the crossed pair, with an empty track
                # between them.
                first, second = sorted((net, partner))
                if (channel.index, first) not in lower:
                    first, second = second, first
                tracks = [[(first, "W")] + [(first, side) for side in "LR" if (first, side) in segments],
                          [(second, "W")] + [(second, side) for side in "LR" if (second, side) in segments]]
                tracks.insert(1, [])
                members = {seg for track in tracks for seg in track}
                rank = 0 if not members & above else (2 if not members & below else 1)
                channel.units.append((rank, 0, weight(channel, members, rank), sorted(members)[0], tracks))
                channel.whole.update((first, second))
                continue
            else:
                first, second = sorted((net, partner))
                tracks = []
                if (first, "L") in segments:
                    tracks.append([(first, "L"), (second, "R")])
                if (first, "R") in segments:
                    tracks.append([(second, "L"), (first, "R")])
                unit = tracks
            members = {seg for track in unit for seg in track}
            rank = 0 if not members & above else (2 if not members & below else 1)
            count = weight(channel, members, rank)
            # The two tracks of a pair sort apart, so that A and B do not run side by side.
            for half, track in enumerate(unit):
                channel.units.append((rank, half, count, sorted(members)[0], [track]))

    # jumpers between the two columns of a net that has stubs on both sides of the axis
    # Each jumper pair lies between two tracks of the region's supply, so that A and B see the
    # same neighbours; the supply takes an extra track in that channel where needed.
    jumpered = set()
    levels = {}
    for channel in channels:
        for segment in channel.segments():
            levels.setdefault(segment, set()).add(2 * channel.index)
    for index, row in enumerate(row_names):
        if kinds[row] in TIES:
            levels.setdefault((SUPPLIES[kinds[row]], "F"), set()).add(2 * index + 1)
    for net in WHOLE:
        kept = (net, "L" if net < mirror[net] else "R")
        dropped = (net, "R" if net < mirror[net] else "L")
        for channel in channels:
            if net in channel.whole:
                levels.setdefault(kept, set()).add(2 * channel.index)
        levels.pop(dropped, None)
    critical = [level for segment, found in levels.items() if segment[0] in CRITICAL for level in found]
    for net in sorted({net for net, part in levels if part == "L"}):
        partner = mirror[net]
        if net > partner or (net, "R") not in levels or net in WHOLE:
            continue
        span = levels[(net, "L")] | levels[(net, "R")]

        # A jumper stays off the path of SA and SB where a short column extension allows, because
        # every track in between lengthens the latch nodes.
        def cost(channel):
            level = 2 * channel.index
            added = sum(max(0, min(levels[(net, part)]) - level, level - max(levels[(net, part)])) for part in "LR")
            inside = min(span) < level < max(span)
            on_path = min(critical) < level < max(critical)
            tracks = sum(len(unit[-1]) for unit in channel.units) + 3 * len(channel.jumpers)
            return added + 6 * on_path, inside, tracks, channel.index

        chosen = min((ch for ch in channels if min(span) <= 2 * ch.index <= max(span)), key=cost)
        chosen.jumpers.append((net, partner))
        jumpered.update((net, partner))
        for one in (net, partner):
            for part in "LR":
                levels[(one, part)].add(2 * chosen.index)
    for channel in channels:
        if channel.jumpers:
            shield = (channel.supply, "F")
            levels.setdefault(shield, set()).add(2 * channel.index)
            tracks = [[shield]]
            for net, partner in channel.jumpers:
                tracks += [[(net, "J")], [(partner, "J")], [shield]]
            channel.units.append((1.5, 0, 0, shield, tracks))

    # The latch nodes lie between two tracks of the region's supply, one empty track away on each
    # side, so that every other net of the channel meets SA and SB only beyond a shield.
    for channel in channels:
        shield = (channel.supply, "F")
        units = []
        for rank, half, count, key, tracks in channel.units:
            if any(net in CRITICAL for track in tracks for net, _ in track):
                levels.setdefault(shield, set()).add(2 * channel.index)
                tracks = [[shield], []] + tracks + [[], [shield]]
            units.append((rank, half, count, key, tracks))
        # shield tracks take the supply's stubs
        if len(units) > 1 and any(unit[-1][0] == [shield] and len(unit[-1]) > 1 for unit in units):
            units = [unit for unit in units if unit[-1] != [[shield]]]
        channel.units = units

    # columns
    columns = {}
    used = {}
    spans = {}
    ranges = {}
    for channel in channels:
        for net, part, x, _ in channel.stubs:
            low, high = spans.get((net, part), (x, x))
            spans[(net, part)] = (min(low, x), max(high, x))
            key = (net, "W" if net in channel.whole else part, channel.index)
            low, high = ranges.get(key, (x, x))
            ranges[key] = (min(low, x), max(high, x))

    def detour(x, segment):
        net, part = segment
        total = 0
        for (other, side, _), (low, high) in ranges.items():
            if other == net and side in (part, "W"):
                total += max(0, low - x) + max(0, x - high)
        return total

    def free(x, segment):
        low, high = min(levels[segment]), max(levels[segment])
        return all(high < other_low or low > other_high for other_low, other_high in used.get(x, []))

    def priority(segment):
        return next((rank for rank, nets in enumerate(FIRST) if segment[0] in nets), len(FIRST))

    def take(x, segment):
        span = (min(levels[segment]), max(levels[segment]))
        used.setdefault(x, []).append(span)
        columns.setdefault(segment, []).append(x)
        for step in range(1, clearance(segment) + 1):
            for neighbour in (x - step * COLUMN, x + step * COLUMN):
                used.setdefault(neighbour, []).append(span)

    def clearance(segment):
        return 2 if segment[0] in CRITICAL else (1 if priority(segment) < len(FIRST) else 0)

    def roomy(x, segment):
        reach = clearance(segment)
        return all(free(x + step * COLUMN, segment) for step in range(-reach, reach + 1))

    edge = (reach + 2 * COLUMN) // COLUMN
    for offset, supply in ((0, "VSS"), (1, "VDD")):
        take((edge + offset) * COLUMN, (supply, "F"))
        take(-(edge + offset) * COLUMN, (supply, "F"))
    wanted = [segment for segment in levels if segment not in columns
              and (len(levels[segment]) > 1 or segment[0] in jumpered)]
    for segment in sorted(wanted, key=lambda seg: (priority(seg), -(max(levels[seg]) - min(levels[seg])), seg)):
        if segment in columns:
            continue
        net, part = segment
        low, high = spans.get(segment, (0, 0))
        target = 0 if net in jumpered else (low + high) // 2
        order = (lambda k: (abs(k * COLUMN - target), k)) if net in jumpered or part == "F" else \
            (lambda k: (detour(k * COLUMN, segment), abs(k * COLUMN - target), k))
        for k in sorted(range(-edge + 1, edge), key=order):
            x = k * COLUMN
            if part == "F":
                if k == 0 and free(0, segment):
                    take(0, segment)
                    break
                if k != 0 and roomy(x, segment) and roomy(-x, segment):
                    take(x, segment)
                    take(-x, segment)
                    break
            elif (x < 0) == (part == "L") and k != 0:
                other = (mirror[net], "R" if part == "L" else "L")
                if roomy(x, segment) and roomy(-x, other):
                    take(x, segment)
                    take(-x, other)
                    break
        else:
            raise LayoutError(f"no free column for {net}")

    # tracks in each channel, lower row's nets first
    # Nets met from both sides sit in the middle, in the first order in which no stub from below
    # passes a stub from above on its way to a higher track.
    for channel in channels:
        units = sorted(channel.units, key=lambda item: item[:4])
        middle = [unit for unit in units if unit[0] == 1]
        others = [unit for unit in units if unit[0] != 1]
        for count, order in enumerate(itertools.permutations(middle)):
            arranged = sorted(others + list(order), key=lambda item: item[0])
            track_of, shields, full = assign(arranged, channel, columns)
            if not crossing(channel, track_of) or count > 5000:
                break

        channel.track_of, channel.shields, channel.full = track_of, shields, full
    return channels, columns


def assign(units, channel, columns):
    """Tracks packed left edge first. A unit sits above every unit placed before it that it meets in x,
    so stubs keep the order that the unit list gives them, and units apart in x share a track."""
    track_of, shields, taken, placed, full = {}, [], {}, [], set()

    def meets(first, second):
        return any(low < other_high + SHARE and other_low < high + SHARE
                   for low, high in first for other_low, other_high in second)

    for *_, unit in units:
        block = len(unit) > 1
        spans = [[span for segment in track for span in reach_of(channel, columns, segment, block)]
                 for track in unit]
        reach = [span for track in spans for span in track]
        position = max([top + 1 for other, top in placed if meets(reach, other)] + [0])
        while any(meets(reach, taken.get(lane, [])) for lane in range(position, position + len(unit))):
            position += 1
        for offset, (track, span) in enumerate(zip(unit, spans)):
            for segment in track:
                if segment in track_of:
                    shields.append((segment, position + offset))
                else:
                    track_of[segment] = position + offset
            taken.setdefault(position + offset, []).extend(span)
            if block:
                full.update(position + offset for net, _ in track if net in SUPPLIES.values())
        placed.append((reach, position + len(unit) - 1))
    return track_of, shields, full


def crossing(channel, track_of):
    for net_up, part_up, x_up, up in channel.stubs:
        for net_down, part_down, x_down, down in channel.stubs:
            if up and not down and net_up != net_down and abs(x_up - x_down) < PAD_W + 180 \
                    and track_of[(net_up, part_up)] >= track_of[(net_down, part_down)]:
                return (f"channel {channel.index}: {net_up} from below meets {net_down} from above "
                        f"at x = {x_up / 1000} um")
    return None


def reach_of(channel, columns, segment, full=False):
    """Where a segment runs in its channel. A supply track that only serves stubs runs from each edge
    column to the innermost stub on that side, which leaves the middle of the track to other nets."""
    net, part = segment
    xs = [x for n, p, x, _ in channel.stubs if (n, p) == segment]
    if full or net not in SUPPLIES.values() or not xs:
        return [extent(channel, columns, segment)]
    edge = max(abs(x) for x in columns[segment]) + END
    spans = []
    if any(x <= 0 for x in xs):
        spans.append((-edge, max(x for x in xs if x <= 0) + END))
    if any(x >= 0 for x in xs):
        spans.append((min(x for x in xs if x >= 0) - END, edge))
    return spans


def extent(channel, columns, segment):
    net, part = segment
    xs = [x for n, p, x, _ in channel.stubs if (n, p) == segment]
    if part == "W":
        xs = [x for n, p, x, _ in channel.stubs if n == net]
        xs += columns.get((net, "L"), []) + columns.get((net, "R"), [])
    elif part == "J":
        xs += columns[(net, "L")] + columns[(net, "R")]
    else:
        xs += columns.get(segment, [])
    low, high = min(xs) - END, max(xs) + END
    if high - low < 800:
        if part == "L":
            low = high - 800
        elif part == "R":
            high = low + 800
        else:
            low, high = (low + high) // 2 - 400, (low + high) // 2 + 400
    if (part == "L" and high > -105) or (part == "R" and low < 105):
        raise LayoutError(f"channel {channel.index}: the {part} half of {net} reaches the axis")
    return low, high


def build(kit, devices, ports):
    layout = kit.layout
    top = layout.create_cell(CELL)
    layer = kit.layer
    row_names = [row for row, _, _ in ROWS]
    kinds = {row: kind for row, kind, _ in ROWS}

    rows = make_pieces(kit, devices)
    add_dummies(kit, rows)
    reach = place_rows(rows)
    mirror = mirror_map(rows)
    for net in ports:
        if net not in mirror:
            raise LayoutError(f"port {net} reaches no device")
    channels, columns = route(rows, mirror, reach)

    # heights
    y = 0
    row_y = {}
    for index, row in enumerate(row_names):
        channel = channels[index]
        channel.y = y + CHANNEL_LOW if index else 0
        count = 1 + max(list(channel.track_of.values()) + [position for _, position in channel.shields] + [0])
        top_track = channel.y + (count - 1) * TRACK
        if kinds[row] in TIES:
            row_y[row] = max(top_track + 550, y + 600)
            y = row_y[row] + TAP_H + 60
            following = kinds.get(row_names[index + 1]) if index + 1 < len(row_names) else None
            if following in TIES and following != kinds[row]:
                y += 1200
            continue
        row_y[row] = max(top_track + CHANNEL_HIGH, y + 1200)
        for piece in rows[row]:
            piece.y = row_y[row]
        y = row_y[row] + max(piece.height for piece in rows[row])
        # room for the gate contacts of upside-down pieces
        if any(piece.flipped for piece in rows[row]):
            y += CHANNEL_HIGH - CHANNEL_LOW
    channels[-1].y = y + CHANNEL_LOW

    for channel in channels:
        problem = crossing(channel, channel.track_of)
        if problem:
            raise LayoutError(problem)

    def rect(name, x0, y0, x1, y1):
        top.shapes(layer[name]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def track_y(channel, segment):
        return channel.y + channel.track_of[segment] * TRACK

    def stub_end(channel, net, target, rising):
        # Where SA and SB lie on two tracks, every stub of either runs across both, so that the
        # stubs of SA and of SB end at the same heights and meet the shields alike.
        if net in channel.whole:
            ys = [track_y(channel, (one, "W")) for one in (net, mirror[net])]
            return max(ys) if rising else min(ys)
        return target

    landings = {}

    # devices with their gate contacts and stubs
    for index, row in enumerate(row_names):
        pieces = rows[row]
        for piece in pieces:
            instance = top.insert(db.CellInstArray(piece.shape["cell"].cell_index(), piece.trans()))
            # Dummies go flat into the top cell: in deep mode the kit's LVS deck drops a device with
            # all terminals on one net only where it sits in the compared cell itself.
            if piece.dummy:
                instance.flatten()

            # gate contact below the row, or above it for a piece drawn upside down
            gates = piece.gates()
            sign = -1 if piece.flipped else 1
            base = piece.y + piece.height if piece.flipped else piece.y
            edge = max(gate.top for gate in gates) if piece.flipped else min(gate.bottom for gate in gates)
            if len(gates) == 1 and gates[0].width() < 300:
                gate_x = gates[0].center().x
                rect("GatPoly", gate_x - 150, base - sign * POLY_LOW, gate_x + 150, edge)
            else:
                gate_x = piece.x if len(gates) > 1 else gates[0].center().x
                left, right = min(g.left for g in gates), max(g.right for g in gates)
                rect("GatPoly", left, base - sign * POLY_LOW, right, edge)
            contact = base - sign * GATE_CONT_TOP
            rect("Cont", gate_x - CONT // 2, contact - sign * CONT, gate_x + CONT // 2, contact)
            pad_far, pad_near = base - sign * GATE_PAD_LOW, base - sign * GATE_PAD_HIGH
            rect("M1", gate_x - STRIP // 2, pad_far, gate_x + STRIP // 2, pad_near)
            if piece.dummy:
                strip = piece.strips()[0][0]
                strip_x = strip.center().x
                rect("M1", min(strip_x, gate_x) - STRIP // 2, pad_far, max(strip_x, gate_x) + STRIP // 2, pad_near)
                rect("M1", strip_x - STRIP // 2, pad_far, strip_x + STRIP // 2, strip.bottom)
            else:
                channel = channels[index + 1] if piece.flipped else channels[index]
                net = piece.nets["g"]
                target = track_y(channel, (net, "F" if mirror[net] == net else ("L" if piece.x < 0 else "R")))
                end = stub_end(channel, net, target, piece.flipped)
                rect("M1", gate_x - STRIP // 2, end, gate_x + STRIP // 2, pad_near)
                landings.setdefault(target, []).append(gate_x)
            channel = channels[index] if piece.flipped else channels[index + 1]
            for strip, net in piece.strips():
                x = strip.center().x
                target = track_y(channel, (net, "F" if mirror[net] == net else ("L" if x < 0 else "R")))
                start = strip.bottom + 10 if piece.flipped else strip.top - 10
                rect("M1", x - STRIP // 2, start, x + STRIP // 2, stub_end(channel, net, target, not piece.flipped))
                landings.setdefault(target, []).append(x)

        if kinds[row] == "p" and pieces:
            left = min(piece.x - piece.width // 2 for piece in pieces)
            right = max(piece.x + piece.width // 2 for piece in pieces)
            tallest = max(piece.height for piece in pieces)
            rect("pSD", left - 180, row_y[row] - 300, right + 180, row_y[row] + tallest + 300)

    # landings, merged where two of one net come closer than a via space
    for y_center, xs in landings.items():
        xs = sorted(xs)
        groups = [[xs[0]]]
        for x in xs[1:]:
            if x - groups[-1][-1] < VIA + 260:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            rect("M1", group[0] - PAD_W // 2, y_center - PAD_H // 2, group[-1] + PAD_W // 2, y_center + PAD_H // 2)
            rect("V1", group[0] - VIA // 2, y_center - VIA // 2, group[0] + VIA // 2, y_center + VIA // 2)

    # ties
    edge_x = max(abs(x) for xs in columns.values() for x in xs) + 300
    for index, row in enumerate(row_names):
        if kinds[row] not in TIES:
            continue
        base = row_y[row]
        rect("Activ", -edge_x, base, edge_x, base + TAP_H)
        rect("M1", -edge_x, base + 20, edge_x, base + TAP_H - 20)
        x = -edge_x + 120
        while x + 120 + CONT <= edge_x:
            rect("Cont", x, base + 70, x + CONT, base + 70 + CONT)
            x += 500
        if kinds[row] == "ptap":
            rect("pSD", -edge_x - 100, base - 100, edge_x + 100, base + TAP_H + 100)
    ties_p = [row for row in row_names if kinds[row] in ("p", "ntap")]
    rect("NWell", -edge_x - 400, row_y[ties_p[0]] - 400, edge_x + 400, row_y[ties_p[-1]] + TAP_H + 400)

    # tracks, columns and their vias
    points = {}
    for channel in channels:
        for segment, position in list(channel.track_of.items()) + channel.shields:
            y_center = channel.y + position * TRACK
            for low, high in reach_of(channel, columns, segment, position in channel.full):
                rect("M2", low, y_center - WIRE // 2, high, y_center + WIRE // 2)
            net, part = segment
            if part in "JW":
                reached = columns.get((net, "L"), []) + columns.get((net, "R"), [])
            else:
                reached = columns.get(segment, [])
            for x in reached:
                points.setdefault((net, x), []).append(y_center)
    for index, row in enumerate(row_names):
        if kinds[row] in TIES:
            net = SUPPLIES[kinds[row]]
            y_center = row_y[row] + TAP_H // 2
            for x in columns[(net, "F")]:
                rect("V1", x - VIA // 2, y_center - VIA // 2, x + VIA // 2, y_center + VIA // 2)
                rect("M2", x - 400, y_center - WIRE // 2, x + 400, y_center + WIRE // 2)
                points.setdefault((net, x), []).append(y_center)
    for (net, x), ys in points.items():
        for y_center in ys:
            rect("V2", x - VIA // 2, y_center - VIA // 2, x + VIA // 2, y_center + VIA // 2)
        low, high = min(ys) - END, max(ys) + END
        if high - low < 800:
            low, high = (low + high) // 2 - 400, (low + high) // 2 + 400
        rect("M3", x - WIRE // 2, low, x + WIRE // 2, high)

    # port labels
    for net in ports:
        spots = sorted((x, ys) for (n, x), ys in points.items() if n == net)
        if spots:
            x, ys = spots[0]
            y_center, name = (min(ys) + max(ys)) // 2, "M3"
        else:
            channel, segment = next((ch, seg) for ch in channels for seg in ch.track_of if seg[0] == net)
            low, high = extent(channel, columns, segment)
            x, y_center, name = (low + high) // 2, track_y(channel, segment), "M2"
        rect(f"{name}.pin", x - WIRE // 2, y_center - WIRE // 2, x + WIRE // 2, y_center + WIRE // 2)
        top.shapes(layer[f"{name}.text"]).insert(db.Text(net, db.Trans(x, y_center)))
    return top, rows


# matched groups
def groups_of(rows):
    found = {}
    for pieces in rows.values():
        for piece in pieces:
            if piece.group:
                entry = found.setdefault(piece.group, {"a": [], "b": [], "a_boxes": [], "b_boxes": []})
                side = piece.side.lower()
                if piece.name not in entry[side]:
                    entry[side].append(piece.name)
                box = piece.outline()
                entry[f"{side}_boxes"].append([box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000])
    return [{"name": name, **entry} for name, entry in found.items()]


def centroid_offset(layout, top, groups):
    gate = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))) & \
        db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"])))
    worst = 0.0
    for group in groups:
        centres = []
        for side in ("a_boxes", "b_boxes"):
            area = sum_x = sum_y = 0.0
            for x0, y0, x1, y1 in group[side]:
                for polygon in (gate & db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))).each():
                    centre = polygon.bbox().center()
                    area += polygon.area()
                    sum_x += polygon.area() * centre.x
                    sum_y += polygon.area() * centre.y
            centres.append((sum_x / area / 1000, sum_y / area / 1000))
        # only printed here: layout/rules.py judges the centroids on the written GDS
        offset = max(abs(centres[0][0] - centres[1][0]), abs(centres[0][1] - centres[1][1]))
        worst = max(worst, offset)
    return worst


def main():
    ports, devices = read_netlist(NETLIST)
    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    top, rows = build(kit, devices, ports)
    groups = groups_of(rows)
    worst = centroid_offset(layout, top, groups)
    os.makedirs(OUT, exist_ok=True)
    layout.write(os.path.join(OUT, f"{CELL}.gds"))
    with open(os.path.join(OUT, f"{CELL}_groups.json"), "w") as handle:
        json.dump({"cell": CELL, "groups": groups}, handle, indent=1)
    box = top.dbbox()
    pieces = sum(len(row) for row in rows.values())
    print(f"{CELL}: {len(devices)} devices in {pieces} pieces, {box.width():.2f} x {box.height():.2f} um, "
          f"{len(groups)} matched groups, worst centroid offset {worst * 1000:.1f} nm, {time.time() - START:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as problem:
        sys.exit(f"rm_sa layout: {problem}")
