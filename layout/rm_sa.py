# rm_sa layout: kit PCells in mirrored rows, wired on tracks and columns written out net by net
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

# placement: matched group, then row and interleave slots
# A slot counts pitches from the row's axis. A piece at a positive slot is drawn mirrored. Every
# device with an A in its name is an A side, and its B twin takes the same rows at the negated slots,
# so each piece's mirror image is the same piece of the other side.
PLACE = {
    # injection units
    "XMA2": ("mirror_2", {"ma2": [-3, 1, 2]}),
    "XMA1": ("mirror_1", {"ma1": [-3, 1, 2]}),
    "XIA1": ("inject_1", {"sw_lo": [-0.5], "sw_hi": [0.5]}),
    "XIA2": ("inject_2", {"sw_lo": [1.5], "sw_hi": [-1.5]}),
    "XDA1": ("dump_1", {"sw_lo": [-2.5], "sw_hi": [2.5]}),
    "XDA2": ("dump_2", {"sw_lo": [3.5], "sw_hi": [-3.5]}),
    "XHA1": ("cascode_off_1", {"sw_lo": [-4.5], "sw_hi": [4.5]}),
    "XHA2": ("cascode_off_2", {"sw_lo": [5.5], "sw_hi": [-5.5]}),
    "XCA1": ("cascodes", {"cas_hi": [-0.5]}),
    "XCA2": ("cascodes", {"cas_lo": [0.5]}),
    "XGA1": ("gate_switch_1", {"n_gate": [-1], "n_dump": [1]}),
    "XGA2": ("gate_switch_2", {"n_gate": [2], "n_dump": [-2]}),
    "XNA1": (None, {"n_dump": [-3]}),
    "XNA2": (None, {"n_dump": [4]}),  # on the right, the side of DA2's column, so DA2 and DB2 stay apart

    # latch, equalizers and outputs
    "XNLA": ("latch_n", {"nl_hi": [-1], "nl_lo": [1]}),
    "XNEQ": (None, {"nl_lo": [0], "nl_hi": [0]}),
    "XNGA": (None, {"nl_lo": [-2]}),
    "XNT": (None, {"nl_lo": [-3, 3, -4, 4]}),
    "XNOA": (None, {"nl_hi": [-2]}),
    "XNYA": (None, {"nl_hi": [-3]}),
    "XNZA": (None, {"nl_hi": [-4]}),
    "XRA": (None, {"nl_lo": [-5]}),
    "XNEG": (None, {"n_eg": [0]}),
    "XPEQ": (None, {"ca_lo": [0]}),
    "XSSA": (None, {"ca_lo": [-1, -2]}),
    "XPGA": (None, {"ca_lo": [-3]}),
    "XPOA": (None, {"ca_lo": [-4]}),
    "XPYA": (None, {"ca_lo": [-5]}),
    "XPZA": (None, {"ca_lo": [-6]}),
    "XPLA": ("latch_p", {"load_hi": [-0.5], "load_lo": [0.5]}),
    "XPDA": ("loads", {"load_hi": [-1.5], "load_lo": [1.5]}),
    "XPXA": ("cross", {"load_hi": [-2.5], "load_lo": [2.5]}),
    "XDSA": ("shunt_park", {"load_hi": [-3.5], "load_lo": [3.5]}),
    "XPH": (None, {"load_hi": [-4.5, 4.5]}),

    # shunt sources
    "XCSA": ("shunt_cascode", {"cs_lo": [-0.5, 1.5], "cs_hi": [0.5, -1.5]}),
    "XMSA1": ("shunt_lower", {"ms_1": [-1.5], "ms_2": [1.5], "ms_3": [-0.5], "ms_4": [0.5]}),
    "XMSA2": ("shunt_upper", {"ms_1": [0.5], "ms_2": [-0.5], "ms_3": [1.5], "ms_4": [-1.5]}),
}


def twin(name):
    return name[::-1].replace("A", "B", 1)[::-1]


def placements():
    for name, (group, where) in PLACE.items():
        if "A" not in name:
            yield name, group, None, where
            continue
        yield name, group, "A" if group else None, where
        mirrored = {row: [-slot for slot in slots] for row, slots in where.items()}
        yield twin(name), group, "B" if group else None, mirrored


# rows from the bottom: name, kind, dummy slots inside the row
# The injection units sit below the ptap row tap_vss_mid and the latch above it, so no clocked net
# comes near a unit's inner nets. The shunt sources sit on top, next to their USA and USB ends.
ROWS = [
    # injection units
    ("tap_vdd_bottom", "ntap", []),
    ("ma2", "p", [0]),
    ("ma1", "p", [0]),
    ("sw_lo", "p", []),
    ("sw_hi", "p", []),
    ("cas_lo", "p", []),
    ("cas_hi", "p", []),
    ("tap_vdd_units", "ntap", []),
    ("tap_vss_units", "ptap", []),
    ("n_gate", "n", []),
    ("n_dump", "n", []),
    ("tap_vss_mid", "ptap", []),
    # latch, equalizers, loads and outputs
    ("nl_lo", "n", []),
    ("nl_hi", "n", []),
    ("n_eg", "n", []),
    ("tap_vss_high", "ptap", []),
    ("tap_vdd_low", "ntap", []),
    ("ca_lo", "p", []),
    ("load_lo", "p", []),
    ("load_hi", "p", []),
    ("tap_vdd_mid", "ntap", []),
    # shunt sources
    ("cs_lo", "p", []),
    ("cs_hi", "p", []),
    ("tap_vdd_upper", "ntap", []),
    ("ms_1", "p", []),
    ("ms_2", "p", []),
    ("ms_3", "p", []),
    ("ms_4", "p", []),
    ("tap_vdd_top", "ntap", []),
]

def mirrored(column):
    return -column if isinstance(column, int) else (-column[0], *column[1:])


# wiring, net by net
# A channel is named after the row above it ("top" above the last row). Each net lists its Metal2
# tracks as (channel, index from the channel's bottom) and its Metal3 columns as x in column pitches
# from the axis, or as (x, first channel, last channel) for a column that serves only those channels.
# Every drain, source and gate of a piece drops a straight Metal1 stub to its net's
# track in the channel next to it: strips up into the channel above their row, to the net's lowest
# track there, gates down into the channel below, to its highest. A track runs from its first to its
# last stub or column, and a column from the net's lowest track to its highest, with a via at every
# crossing of the net's own track and column. pair() writes an A net and its B mirror image: the
# same tracks (indices A then B where the two cross the axis and need two) and mirrored columns.
def pair(a_net, b_net, tracks, columns):
    return {a_net: ([(row, index[0]) for row, *index in tracks], columns),
            b_net: ([(row, index[-1]) for row, *index in tracks], [mirrored(x) for x in columns])}


ROUTES = {
    # supplies, on the outer columns; their tracks double as shields
    # VDD also rises at +-14 between the A and B cascode-gate columns on each side, in the units'
    # region only, so that it runs past no output node of the latch region.
    "VDD": ([("ma1", 0), ("ma1", 2), ("sw_lo", 0), ("sw_lo", 2), ("sw_hi", 0),
             ("cas_lo", 0), ("cas_lo", 13), ("cas_lo", 15), ("cas_lo", 17), ("cas_lo", 19),
             ("cas_hi", 0), ("cas_hi", 3), ("cas_hi", 9), ("tap_vdd_units", 0), ("tap_vdd_units", 3),
             ("tap_vdd_units", 7), ("ca_lo", 0), ("ca_lo", 6), ("ca_lo", 10),
             ("load_lo", 0), ("load_lo", 6), ("load_lo", 12), ("load_lo", 14), ("load_lo", 16),
             ("load_hi", 0), ("load_hi", 6), ("load_hi", 12), ("tap_vdd_mid", 0), ("tap_vdd_mid", 4),
             ("tap_vdd_mid", 8), ("cs_hi", 0), ("tap_vdd_upper", 0), ("ms_2", 0), ("ms_3", 0), ("ms_4", 0),
             ("load_hi", 4), ("cs_hi", 3), ("tap_vdd_upper", 4), ("tap_vdd_top", 0)], [-44, (-14, "ma1", "tap_vdd_units"), (14, "ma1", "tap_vdd_units"), 44]),
    "VSS": ([("n_dump", 0), ("n_dump", 4), ("tap_vss_mid", 0), ("tap_vss_mid", 6), ("tap_vss_mid", 9),
             ("nl_lo", 0), ("nl_lo", 4), ("nl_lo", 8), ("nl_hi", 0), ("nl_hi", 3), ("nl_hi", 9),
             ("n_eg", 0), ("n_eg", 5), ("n_eg", 11), ("load_hi", 1), ("tap_vdd_mid", 1)], [-43, 43]),

    # biases, up the far sides past the latch rows
    "VPB": ([("ma2", 0), ("ma1", 4), ("ms_1", 0), ("ms_2", 5), ("ms_3", 5), ("ms_4", 5)], [-38, 38]),
    "VPC": ([("n_dump", 2), ("tap_vss_mid", 3), ("cs_lo", 0), ("cs_hi", 6)], [-37, 37]),

    # latch nodes, an empty track from each other and from the supply tracks that enclose them
    # Where both cross the axis they take whole tracks of their own, else one track split at the axis.
    **pair("SA", "SB", [("cas_hi", 5, 7), ("tap_vdd_units", 5), ("nl_lo", 6), ("nl_hi", 5, 7), ("n_eg", 7, 9),
                        ("ca_lo", 8), ("load_lo", 8, 10), ("load_hi", 8, 10), ("tap_vdd_mid", 6)], [-2]),

    # injection units: mirror drains, cascode sources, dump nodes and cascode gates
    # Each crosses the axis once, between the two rows of its cross-quad, on a track of its own.
    **pair("MA2", "MB2", [("ma1", 1, 3), ("sw_hi", 2, 4), ("cas_lo", 3, 4)], [4]),
    **pair("MA1", "MB1", [("sw_lo", 1, 3), ("sw_hi", 2, 4), ("cas_lo", 1, 2)], [-3]),
    **pair("CA1", "CB1", [("sw_hi", 1), ("cas_lo", 5, 6), ("tap_vdd_units", 1, 2)], [-1]),
    **pair("CA2", "CB2", [("sw_hi", 3), ("cas_lo", 8, 7), ("cas_hi", 1, 2)], [5]),
    **pair("DA1", "DB1", [("sw_hi", 1), ("cas_lo", 9, 10), ("n_dump", 5), ("tap_vss_mid", 1)], [-7]),
    **pair("DA2", "DB2", [("sw_hi", 3), ("cas_lo", 12, 11), ("n_dump", 6), ("tap_vss_mid", 2)], [9]),
    # A and B cascode gates meet only beyond a supply or VPC track, or the VDD column at +-14
    **pair("GA1", "GB1", [("sw_hi", 1), ("cas_lo", 14, 16), ("cas_hi", 10), ("n_dump", 1), ("tap_vss_mid", 4, 8)],
           [-12]),
    **pair("GA2", "GB2", [("sw_hi", 3), ("cas_lo", 18, 20), ("n_dump", 3), ("tap_vss_mid", 5, 7)], [16]),

    # unit controls
    **pair("DUMP_A1_N", "DUMP_B1_N", [("sw_lo", 4), ("sw_hi", 5, 6), ("n_gate", 0), ("n_dump", 7, 8)], [-8]),
    **pair("DUMP_A2_N", "DUMP_B2_N", [("sw_lo", 5), ("sw_hi", 7, 8), ("n_gate", 1), ("n_dump", 9, 10)], [10]),
    **pair("INJ_A1_N", "INJ_B1_N", [("sw_lo", 6), ("sw_hi", 9, 10)], [-2]),
    **pair("INJ_A2_N", "INJ_B2_N", [("sw_lo", 6), ("sw_hi", 11, 12)], [6]),

    # clocks and clocked nodes, inside the latch region
    "EQ": ([("nl_lo", 3), ("nl_hi", 10), ("n_eg", 12)], [0]),
    "EQ_N": ([("ca_lo", 2)], []),
    "LAT": ([("nl_lo", 1), ("ca_lo", 1)], [-22, 22]),
    "LAT_N": ([("nl_lo", 2), ("load_lo", 17), ("load_hi", 14)], [-25, 25]),
    "TAIL": ([("nl_hi", 1), ("n_eg", 1)], [-3, 3]),
    "HEAD": ([("load_hi", 2), ("tap_vdd_mid", 2)], [-4, 4]),

    # load gates and outputs
    # XPDA's gate and XPGB's drain meet in x, so GA and GB each take a second track in load_lo
    **pair("GA", "GB", [("nl_hi", 2), ("tap_vss_high", 0, 1), ("load_lo", 5), ("load_lo", 13, 15), ("load_hi", 13)],
           [-10]),
    **pair("XA", "XB", [("nl_hi", 11), ("n_eg", 2), ("ca_lo", 3), ("load_lo", 1)], [-13]),
    # XA and YA swing against each other, so their tracks keep an empty one between them
    **pair("YA", "YB", [("nl_hi", 13), ("n_eg", 4), ("ca_lo", 5), ("load_lo", 3)], [-17]),
    **pair("DOUT", "DOUTB", [("n_eg", 2), ("load_lo", 1)], [-19]),

    # shunt sources
    # USA and USB follow SA and SB through the latch and meet them again in precharge, so where they
    # cross the axis a VDD track lies between them, and in the shunt channels each has its own
    # side's MS node beyond it, so that both see the same neighbours.
    **pair("USA", "USB", [("load_lo", 4), ("load_hi", 3, 5), ("tap_vdd_mid", 3), ("cs_hi", 2, 4),
                          ("tap_vdd_upper", 3, 5)], [-34]),
    **pair("MSA", "MSB", [("cs_hi", 1, 5), ("tap_vdd_upper", 1, 2), ("ms_2", 1, 2), ("ms_3", 1, 2), ("ms_4", 1, 2),
                          ("tap_vdd_top", 1, 2)], [-40]),
    **pair("MSA1", "MSB1", [("ms_2", 3, 4), ("ms_3", 3, 4), ("ms_4", 3, 4), ("tap_vdd_top", 3, 4)], [-41]),
}

# geometry in nm
GRID, GAP, TRACK, COLUMN, WIRE, STRIP, VIA, CONT, END, SHARE = 5, 300, 480, 480, 200, 160, 190, 160, 150, 400
PAD_W, PAD_H, TAP_H, CHANNEL_LOW, CHANNEL_HIGH = 210, 290, 300, 300, 800
GATE_CONT_TOP, GATE_PAD_LOW, GATE_PAD_HIGH, POLY_LOW = 270, 480, 220, 500
SUPPLIES = {"p": "VDD", "n": "VSS", "ntap": "VDD", "ptap": "VSS"}
TIES = ("ptap", "ntap")
# latch nodes: each stub of either one crosses both of their tracks, so SA and SB load alike
CRITICAL = ("SA", "SB")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "M2.pin": (10, 2), "M2.text": (10, 25), "M3.pin": (30, 2), "M3.text": (30, 25),
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class LayoutError(Exception):
    pass


def length_nm(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise LayoutError(f"cannot read the size {text}")
    number, unit = match.groups()
    return int(round(float(number) * (SCALE[unit] if unit else 1.0) * 1e9))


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

            def boxes(name):
                region = db.Region(cell.begin_shapes_rec(self.layer[name])).merged()
                return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)
            gates, strips = boxes("GatPoly"), boxes("M1")
            if len(strips) != len(gates) + 1:
                raise LayoutError(f"{cell.name}: {len(strips)} contact strips for {len(gates)} gates")
            activ = db.Region(cell.begin_shapes_rec(self.layer["Activ"])).bbox()
            self.cells[key] = {"cell": cell, "activ": activ, "gates": gates, "strips": strips}
        return self.cells[key]


# pieces
class Piece:
    def __init__(self, name, shape, slot, nets, finger, length, group=None, side=None):
        self.name, self.shape, self.slot, self.nets = name, shape, slot, nets
        self.finger, self.length, self.group, self.side = finger, length, group, side
        self.mirrored = slot > 0
        self.dummy = name == "dummy"
        self.at_end = False
        self.x = self.y = 0
        self.width = shape["activ"].width()
        self.height = shape["activ"].height()

    def box(self, box):
        activ = self.shape["activ"]
        points = []
        for x, y in ((box.left, box.bottom), (box.right, box.top)):
            local = x - activ.left - activ.width() // 2
            points.append((self.x - local if self.mirrored else self.x + local, self.y + y - activ.bottom))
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
        centre = activ.left + activ.width() // 2
        if self.mirrored:
            return db.Trans(2, True, self.x + centre, self.y - activ.bottom)
        return db.Trans(0, False, self.x - centre, self.y - activ.bottom)


def make_pieces(kit, devices):
    placed = {name for name, *_ in placements()}
    missing, extra = sorted(set(devices) - placed), sorted(placed - set(devices))
    if missing or extra:
        raise LayoutError(f"the placement table and the netlist differ: not placed {missing}, "
                          f"not in the netlist {extra}")
    kinds = {row: kind for row, kind, _ in ROWS}
    rows = {row: [] for row in kinds}
    for name, group, side, where in placements():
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
    for row, pieces in rows.items():
        slots = [piece.slot for piece in pieces]
        if len(slots) != len(set(slots)):
            raise LayoutError(f"row {row}: two pieces share a slot")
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


def mirror_map(rows):
    """The net that each net becomes in the mirror image, read from the pieces at opposite slots."""
    pairs = {"VDD": "VDD", "VSS": "VSS"}

    def pair_up(first, second, where):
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
                    pair_up(net, nets[-1 - index], where)
                pair_up(piece.nets["g"], piece.nets["g"], where)
            else:
                for role in "dgs":
                    pair_up(piece.nets[role], other.nets[role], where)
    return pairs


def stretch(low, high):
    if high - low >= 800:
        return low, high
    centre = (low + high) // (2 * GRID) * GRID
    return centre - 400, centre + 400


def place(column):
    return (column, None, None) if isinstance(column, int) else column


def check_routes(mirror, ports):
    for net, (tracks, columns) in ROUTES.items():
        other = mirror.get(net)
        if other is None:
            raise LayoutError(f"routes: {net} reaches no device")
        if other != net and (other not in ROUTES
                             or sorted(map(str, ROUTES[other][1])) != sorted(str(mirrored(x)) for x in columns)
                             or sorted(row for row, _ in ROUTES[other][0]) != sorted(row for row, _ in tracks)):
            raise LayoutError(f"routes: {net} and {other} are no mirror images")
    for net in ports:
        if net not in ROUTES:
            raise LayoutError(f"routes: port {net} has no wiring")


def build(kit, devices, ports):
    layout = kit.layout
    top = layout.create_cell(CELL)
    layer = kit.layer
    names = [row for row, _, _ in ROWS]
    kinds = dict((row, kind) for row, kind, _ in ROWS)
    channel_names = names + ["top"]

    rows = make_pieces(kit, devices)
    add_dummies(kit, rows)
    place_rows(rows)
    mirror = mirror_map(rows)
    check_routes(mirror, ports)

    def rect(name, x0, y0, x1, y1):
        top.shapes(layer[name]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    # heights
    count = {name: 0 for name in channel_names}
    for tracks, _ in ROUTES.values():
        for channel, index in tracks:
            if channel not in count:
                raise LayoutError(f"routes: no channel {channel}")
            count[channel] = max(count[channel], index + 1)
    base, row_y, y = {}, {}, 0
    for index, row in enumerate(names):
        base[row] = y + CHANNEL_LOW if index else 0
        top_track = base[row] + (count[row] - 1) * TRACK
        if kinds[row] in TIES:
            row_y[row] = max(top_track + 550, y + 600)
            y = row_y[row] + TAP_H + 60
            following = kinds.get(names[index + 1]) if index + 1 < len(names) else None
            if following in TIES and following != kinds[row]:
                y += 1200
            continue
        row_y[row] = max(top_track + CHANNEL_HIGH, y + 1200)
        for piece in rows[row]:
            piece.y = row_y[row]
        y = row_y[row] + max(piece.height for piece in rows[row])
    base["top"] = y + CHANNEL_LOW

    def track_y(channel, index):
        return base[channel] + index * TRACK

    # stubs: strips up to the net's lowest track above the row, gates down to its highest below
    stubs = []
    for index, row in enumerate(names):
        for piece in rows[row]:
            instance = top.insert(db.CellInstArray(piece.shape["cell"].cell_index(), piece.trans()))
            # Dummies go flat into the top cell: in deep mode the kit's LVS deck drops a device with
            # all terminals on one net only where it sits in the compared cell itself.
            if piece.dummy:
                instance.flatten()

            gates = piece.gates()
            if len(gates) == 1 and gates[0].width() < 300:
                gate_x = gates[0].center().x
                rect("GatPoly", gate_x - 150, piece.y - POLY_LOW, gate_x + 150, gates[0].bottom)
            else:
                gate_x = piece.x if len(gates) > 1 else gates[0].center().x
                left, right = min(g.left for g in gates), max(g.right for g in gates)
                rect("GatPoly", left, piece.y - POLY_LOW, right, min(g.bottom for g in gates))
            contact = piece.y - GATE_CONT_TOP
            rect("Cont", gate_x - CONT // 2, contact - CONT, gate_x + CONT // 2, contact)
            pad_far, pad_near = piece.y - GATE_PAD_LOW, piece.y - GATE_PAD_HIGH
            rect("M1", gate_x - STRIP // 2, pad_far, gate_x + STRIP // 2, pad_near)
            if piece.dummy:
                strip = piece.strips()[0][0]
                strip_x = strip.center().x
                rect("M1", min(strip_x, gate_x) - STRIP // 2, pad_far, max(strip_x, gate_x) + STRIP // 2, pad_near)
                rect("M1", strip_x - STRIP // 2, pad_far, strip_x + STRIP // 2, strip.bottom)
            else:
                stubs.append((row, piece.nets["g"], gate_x, pad_near, False, piece.name))
            for strip, net in piece.strips():
                stubs.append((channel_names[index + 1], net, strip.center().x, strip.top - 10, True, piece.name))

        if kinds[row] == "p" and rows[row]:
            left = min(piece.x - piece.width // 2 for piece in rows[row])
            right = max(piece.x + piece.width // 2 for piece in rows[row])
            tallest = max(piece.height for piece in rows[row])
            rect("pSD", left - 180, row_y[row] - 300, right + 180, row_y[row] + tallest + 300)

    # where each stub lands
    tracks_of = {}
    for net, (tracks, _) in ROUTES.items():
        for channel, index in tracks:
            tracks_of.setdefault((channel, net), []).append(index)
    landings, spans = [], {}
    for channel, net, x, start, rising, name in stubs:
        found = tracks_of.get((channel, net))
        if not found:
            raise LayoutError(f"{name}: {net} has no track in channel {channel}")
        index = min(found) if rising else max(found)
        end = track_y(channel, index)
        if net in CRITICAL and (channel, mirror[net]) in tracks_of:
            both = found + tracks_of[(channel, mirror[net])]
            end = track_y(channel, max(both) if rising else min(both))
        rect("M1", x - STRIP // 2, start, x + STRIP // 2, end)
        landings.append((channel, index, net, x, rising, min(start, end), max(start, end)))
        spans.setdefault((channel, index, net), []).append(x)

    # Stubs from below and above pass each other only where their pads keep the Metal1 space. Two
    # stubs of one net that overlap in height are joined instead, since they would leave a notch.
    for channel, _, net, x, rising, low, high in landings:
        for other_channel, _, other, other_x, other_rising, other_low, other_high in landings:
            if other_channel != channel or not rising or other_rising or abs(x - other_x) >= PAD_W + 180:
                continue
            if other == net and low < other_high and other_low < high:
                rect("M1", min(x, other_x), max(low, other_low), max(x, other_x), min(high, other_high))
            elif other != net and high + PAD_H + 180 > other_low:
                raise LayoutError(f"channel {channel}: {net} from below meets {other} from above "
                                  f"at x = {x / 1000} um")

    # landings, merged where two of one net come closer than a via space
    by_track = {}
    for channel, index, net, x, *_ in landings:
        by_track.setdefault((channel, index, net), set()).add(x)
    for (channel, index, net), xs in by_track.items():
        xs, y_center = sorted(xs), track_y(channel, index)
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
    edge_x = max(abs(place(x)[0]) for _, columns in ROUTES.values() for x in columns) * COLUMN + 300
    reach = max(abs(piece.x) + piece.width // 2 for pieces in rows.values() for piece in pieces)
    if edge_x < reach + 2 * COLUMN:
        raise LayoutError(f"the supply columns stand inside the rows, which reach {reach / 1000} um")
    for row in names:
        if kinds[row] not in TIES:
            continue
        y0 = row_y[row]
        rect("Activ", -edge_x, y0, edge_x, y0 + TAP_H)
        rect("M1", -edge_x, y0 + 20, edge_x, y0 + TAP_H - 20)
        x = -edge_x + 120
        while x + 120 + CONT <= edge_x:
            rect("Cont", x, y0 + 70, x + CONT, y0 + 70 + CONT)
            x += 500
        if kinds[row] == "ptap":
            rect("pSD", -edge_x - 100, y0 - 100, edge_x + 100, y0 + TAP_H + 100)
    wells, start = [], None
    for index, row in enumerate(names + [None]):
        inside = row is not None and kinds[row] in ("p", "ntap")
        if inside and start is None:
            start = row
        elif not inside and start is not None:
            wells.append((start, names[index - 1]))
            start = None
    for first, last in wells:
        rect("NWell", -edge_x - 400, row_y[first] - 400, edge_x + 400, row_y[last] + TAP_H + 400)

    # tracks, columns and their vias
    taken = {}
    pins = {}
    order = {name: index for index, name in enumerate(channel_names)}

    def serves(column, channel):
        _, first, last = place(column)
        return first is None or order[first] <= order[channel] <= order[last]

    for net, (tracks, columns) in ROUTES.items():
        for channel, index in tracks:
            y_center = track_y(channel, index)
            reached = spans.get((channel, index, net), []) + [place(column)[0] * COLUMN for column in columns
                                                              if serves(column, channel)]
            if not reached:
                raise LayoutError(f"{net}: track {index} in channel {channel} meets nothing")
            low, high = stretch(min(reached) - END, max(reached) + END)
            for other_low, other_high, other in taken.get((channel, index), []):
                if other != net and low < other_high + SHARE and other_low < high + SHARE:
                    raise LayoutError(f"channel {channel}: {net} and {other} share track {index}")
            taken.setdefault((channel, index), []).append((low, high, net))
            rect("M2", low, y_center - WIRE // 2, high, y_center + WIRE // 2)
        for column in columns:
            x = place(column)[0] * COLUMN
            ys = [track_y(channel, index) for channel, index in tracks if serves(column, channel)]
            for row in names:
                if SUPPLIES.get(kinds[row]) == net and kinds[row] in TIES and serves(column, row):
                    y_center = row_y[row] + TAP_H // 2
                    ys.append(y_center)
                    rect("V1", x - VIA // 2, y_center - VIA // 2, x + VIA // 2, y_center + VIA // 2)
                    rect("M2", x - 400, y_center - WIRE // 2, x + 400, y_center + WIRE // 2)
            for y_center in ys:
                rect("V2", x - VIA // 2, y_center - VIA // 2, x + VIA // 2, y_center + VIA // 2)
            low, high = stretch(min(ys) - END, max(ys) + END)
            for other_low, other_high, other in taken.get(x, []):
                if other != net and low < other_high + SHARE and other_low < high + SHARE:
                    raise LayoutError(f"column {x // COLUMN}: {net} and {other} overlap")
            taken.setdefault(x, []).append((low, high, net))
            rect("M3", x - WIRE // 2, low, x + WIRE // 2, high)
            if net not in pins or abs(x) < abs(pins[net][1]):
                pins[net] = ("M3", x, (low + high) // 2)
        if not columns:
            channel, index = tracks[0]
            pins[net] = ("M2", spans[(channel, index, net)][0], track_y(channel, index))

    # port labels
    for net in ports:
        name, x, y_center = pins[net]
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


def main():
    ports, devices = read_netlist(NETLIST)
    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    top, rows = build(kit, devices, ports)
    groups = groups_of(rows)
    os.makedirs(OUT, exist_ok=True)
    layout.write(os.path.join(OUT, f"{CELL}.gds"))
    with open(os.path.join(OUT, f"{CELL}_groups.json"), "w") as handle:
        json.dump({"cell": CELL, "groups": groups}, handle, indent=1)
    box = top.dbbox()
    pieces = sum(len(row) for row in rows.values())
    print(f"{CELL}: {len(devices)} devices in {pieces} pieces, {box.width():.2f} x {box.height():.2f} um, "
          f"{len(groups)} matched groups, {time.time() - START:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as problem:
        sys.exit(f"rm_sa layout: {problem}")
