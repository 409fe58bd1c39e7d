import argparse
import os
import sys

import numpy as np
import klayout.db as db

# LAYERS
LAYERS = {
    "tap": (65, 44), "psdm": (94, 20), "poly": (66, 20), "polyres": (66, 13),
    "rpm": (86, 20), "npc": (95, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met3": (70, 16), "met4": (71, 16)}

SHEET = {"met2": 0.125, "met3": 0.047, "met4": 0.047}  # ohm per square
SECTION = {1: 394.0, 2: 493.0, 3: 657.0}  # ohm, parallel units of each stage
UNIT_OHM = 1970.0
UNIT_FARAD = 53e-15

# DIMENSIONS (nm)
BAND = 12890  # height of a band, two MIM units or one resistor
LOWER, UPPER = 700, 7650  # capm bottom of the two MIM units in a band
PITCH_C = 6600
PITCH_R = 1890
ROW_TO_COLUMN = 4545  # last resistor centre to the first MIM column
MARGIN = 1300  # band edge to the first track, keeps met3 1.2 um off every bottom plate
RING = 1000
WIDTH = {"LO": 1600, "quad": 1400, "split": 1000, "PH": 600}  # track widths
GAP = {"LO": 2000, "quad": 900, "split": 900, "PH": 900}
SHIELD = 500  # VSS track between LOP and LON

QUADS = [f"quad{k}" for k in range(4)]
SPLITS = [f"split{k}" for k in range(8)]
PHASES = [f"PH{k}" for k in range(8)]
CLASSES = {"LO": ["LOP", "LON"], "quad": QUADS, "split": SPLITS, "PH": PHASES}
STAGE = {"LO": 1, "quad": 1, "split": 2, "PH": 3}

# TRACK ORDER
# Bottom to top, in cyclic order, so neighbours are one phase apart. The two ends of the PH
# channel see different surroundings and leave the I taps lagging. Starting the split channel at
# split7 rather than split0 takes back about 0.2 degrees of that.
ORDER = {"LO": ["LOP", "VSS", "LON"], "quad": QUADS, "split": SPLITS[7:] + SPLITS[:7], "PH": PHASES}


# UNITS OF EACH STAGE
# A unit is (stage, kind, in node, out node, group). The group is the phase whose units share a
# centroid.
def stage_units(stage):
    units = []
    if stage == 1:
        for k, quad in enumerate(QUADS):
            source = "LOP" if k < 2 else "LON"
            plate = ["LON", "LOP", "LOP", "LON"][k]
            units += [(1, "R", source, quad, quad)] * 5 + [(1, "C", plate, quad, quad)] * 5
    elif stage == 2:
        for k, split in enumerate(SPLITS):
            m = k // 2
            if k % 2 == 0:
                units += [(2, "R", QUADS[m], split, split)] * 3 + [(2, "R", "VSS", split, split)]
                units += [(2, "C", QUADS[(m - 1) % 4], split, split)] * 4
                units += [(2, "C", "VSS", split, split)] * 2
            else:
                units += [(2, "R", QUADS[m], split, split)] * 2
                units += [(2, "R", QUADS[(m + 1) % 4], split, split)] * 2
                units += [(2, "C", QUADS[m], split, split)] * 3
                units += [(2, "C", QUADS[(m - 1) % 4], split, split)] * 3
    else:
        for k, phase in enumerate(PHASES):
            units += [(3, "R", SPLITS[k], phase, phase)] * 3
            units += [(3, "C", SPLITS[(k - 1) % 8], phase, phase)] * 4
    return units


# COMMON-CENTROID ARRANGEMENT
# Mirrored places are filled from the centre outwards in cyclic phase order. A MIM column holds a
# phase and its antiphase partner, one in each level, so that coupling inside a column is the
# same for every phase.

# Odd counts in a row cannot be mirrored, so stages 1 and 3 take their places from a table:
# offsets from the row centre in slots, each group's summing to half a slot, the least that an
# odd count of half-slot offsets allows. The antiphase group takes the mirror image.
ROW_PLACES = {
    1: {"quad0": (9.5, -0.5, -1.5, -2.5, -4.5), "quad1": (3.5, 5.5, 6.5, -7.5, -8.5)},
    3: {"PH0": (11.5, -0.5, -10.5), "PH1": (9.5, -2.5, -7.5), "PH2": (8.5, -3.5, -4.5),
        "PH3": (6.5, -1.5, -5.5)},
}


def arrange_row(units, slots, cycle, stage):
    groups = {g: [u for u in units if u[4] == g] for g in cycle}
    half = len(cycle) // 2
    if stage in ROW_PLACES:
        placed = {}
        for i in range(half):
            for offset in ROW_PLACES[stage][cycle[i]]:
                for group, place in ((cycle[i], offset), (cycle[i + half], -offset)):
                    placed[int(slots // 2 + place - 0.5)] = groups[group].pop()
        assert len(placed) == slots
        return placed
    centre = slots // 2
    pairs = [(centre - 1 - i, centre + i) for i in range(centre)]
    placed = {}
    while any(groups.values()):
        for g in cycle:
            if groups[g]:
                left, right = pairs.pop(0)
                placed[left], placed[right] = groups[g].pop(), groups[g].pop()
    return placed


def arrange_block(units, columns, cycle):
    groups = {g: [u for u in units if u[4] == g] for g in cycle}
    centre = columns // 2
    pairs = [(centre - 1 - i, centre + i) for i in range(centre)]
    half = len(cycle) // 2
    placed = {}
    lone = [g for g in cycle if len(groups[g]) % 2]
    if lone:
        # Only stage 1 has odd MIM counts: the four lone units share one pair of columns, each
        # the point image of the one a quarter turn behind.
        assert len(lone) == 4
        left, right = pairs.pop(0)
        for g, place in zip([cycle[0], cycle[2], cycle[1], cycle[3]],
                            [(left, 0), (left, 1), (right, 1), (right, 0)]):
            placed[place] = groups[g].pop()
    while any(groups.values()):
        for i in range(half):
            left, right = pairs.pop(0)
            first, second = cycle[i], cycle[i + half]
            placed[(left, 0)], placed[(right, 1)] = groups[first].pop(), groups[first].pop()
            placed[(right, 0)], placed[(left, 1)] = groups[second].pop(), groups[second].pop()
    return placed


# DRAWING
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("ppf")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Centre as many square cuts as fit in the box."""
        pitch = size + space
        nx, ny = max(1, (x1 - x0 + space) // pitch), max(1, (y1 - y0 + space) // pitch)
        sx = x0 + (x1 - x0 - (nx * pitch - space)) // 10 * 5
        sy = y0 + (y1 - y0 - (ny * pitch - space)) // 10 * 5
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
        return nx * ny

    def label(self, layer, text, x, y, pin):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(x, y)))
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(db.Box(*pin))


class Frame:
    """Places local shapes, turned by 180 degrees about (span_x / 2, BAND / 2) when turned."""

    def __init__(self, drawing, x, y, turned, span_x):
        self.drawing, self.x, self.y, self.turned, self.span_x = drawing, x, y, turned, span_x

    def map(self, x0, y0, x1, y1):
        if self.turned:
            x0, x1, y0, y1 = self.span_x - x1, self.span_x - x0, BAND - y1, BAND - y0
        return self.x + x0, self.y + y0, self.x + x1, self.y + y1

    def box(self, layer, *corners):
        self.drawing.box(layer, *self.map(*corners))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        self.drawing.cuts(layer, *self.map(x0, y0, x1, y1), size, space)

    def stub(self, x0, x1, going_up, layer, node, length, width, unit):
        ax0, _, ax1, _ = self.map(x0, 0, x1, 0)
        up = going_up != self.turned
        return {"x0": ax0, "x1": ax1, "up": up, "layer": layer, "node": node, "length": length,
                "width": width, "unit": unit, "edge": self.y + BAND if up else self.y}


def ground(frame, x0, y0, x1, y1):
    """Stack from a met3 bottom plate down to the li plane."""
    for layer, size, space in (("via2", 200, 200), ("via1", 150, 170), ("mcon", 170, 190)):
        frame.cuts(layer, x0, y0, x1, y1, size, space)
    for layer in ("met2", "met1"):
        frame.box(layer, x0 - 100, y0 - 100, x1 + 100, y1 + 100)


def draw_mim(frame, bottom, top, unit):
    """One column: the lower unit and the upper unit, each reaching both channels."""
    stubs = []
    for level, base in ((0, LOWER), (1, UPPER)):
        frame.box("capm", 0, base, 5000, base + 5000)
        frame.box("met3", -140, base - 600, 5140, base + 5140)
        frame.box("met4", 200, base + 200, 4800, base + 4800)
        frame.cuts("via3", 400, base + 400, 4600, base + 4600, 200, 200)
        in_node, out_node = bottom[level], top[level]
        landing, cut = ((2100, 2900), (2100, 2900)) if level == 0 else ((-600, 900), (0, 800))
        frame.box("met4", landing[0], base - 600, landing[1], base - 200)
        frame.cuts("via3", cut[0], base - 500, cut[1], base - 300, 200, 200)
        if in_node == "VSS":
            # A VSS bottom plate drops straight onto the plane, so it needs no stub.
            for x0, x1 in ((200, 1400), (3600, 4800)) if level == 0 else ((1400, 4800),):
                ground(frame, x0, base - 500, x1, base - 300)
        if out_node == "VSS":
            frame.box("met4", max(landing[0], 200), base - 600, landing[1], base + 300)
        if level == 0:
            if in_node != "VSS":
                frame.box("met4", 2275, 0, 2725, base - 200)
                stubs.append(frame.stub(2275, 2725, False, "met4", in_node, base, 450, unit[level]))
            if out_node != "VSS":
                frame.box("met4", 4790, base + 2300, 5600, base + 2700)
                frame.box("met4", 5200, base + 2300, 5600, BAND)
                stubs.append(frame.stub(5200, 5600, True, "met4", out_node, BAND - base - 2300 + 800, 400, unit[level]))
        else:
            if in_node != "VSS":
                frame.box("met4", -600, 0, -200, base - 200)
                stubs.append(frame.stub(-600, -200, False, "met4", in_node, base + 1500, 400, unit[level]))
            if out_node != "VSS":
                frame.box("met4", 3775, base + 4790, 4225, BAND)
                stubs.append(frame.stub(3775, 4225, True, "met4", out_node, BAND - base - 4800, 450, unit[level]))
    return stubs


def draw_resistor(frame, in_node, out_node, unit):
    centre = BAND // 2
    frame.box("poly", -705, centre - 5755, 705, centre + 5755)
    frame.box("npc", -800, centre - 5850, 800, centre + 5850)
    frame.box("polyres", -705, centre - 3675, 705, centre + 3675)
    for sign in (1, -1):
        def head(layer, x0, d0, x1, d1):
            if sign > 0:
                frame.box(layer, x0, centre + d0, x1, centre + d1)
            else:
                frame.box(layer, x0, centre - d1, x1, centre - d0)
        head("li", -705, 3595, 705, 5755)
        head("licon", -450, 3675, -260, 5675)
        head("licon", 260, 3675, 450, 5675)
        for x in (-625, -265, 95, 455):
            for j in range(6):
                head("mcon", x, 3685 + 360 * j, x + 170, 3855 + 360 * j)
        head("met1", -655, 3620, 655, 5725)
    frame.box("met2", 200, centre + 3620, 700, BAND)
    frame.cuts("via1", 215, centre + 3720, 640, centre + 5625, 150, 170)
    frame.box("met2", -700, 0, -200, centre - 3620)
    frame.cuts("via1", -640, centre - 5625, -215, centre - 3720, 150, 170)
    length = BAND - centre - 3620
    return [frame.stub(200, 700, True, "met2", out_node, length, 500, unit),
            frame.stub(-700, -200, False, "met2", in_node, length, 500, unit)]


def draw_dummy_row(drawing, y, x_columns):
    for x in x_columns:
        frame = Frame(drawing, x, y, False, 5000)
        frame.box("capm", 0, LOWER, 5000, LOWER + 5000)
        frame.box("met3", -140, LOWER - 600, 5140, LOWER + 5140)
        frame.box("met4", 200, LOWER + 200, 4800, LOWER + 4800)
        frame.cuts("via3", 400, LOWER + 400, 4600, LOWER + 4600, 200, 200)
        # The top plate drops onto its own bottom plate, so the dummy is a shorted cap on VSS.
        frame.box("met4", 2100, LOWER - 600, 2900, LOWER + 300)
        frame.cuts("via3", 2100, LOWER - 500, 2900, LOWER - 300, 200, 200)
        ground(frame, 200, LOWER - 500, 1400, LOWER - 300)
        ground(frame, 3600, LOWER - 500, 4800, LOWER - 300)


# FLOORPLAN
# One band per stage, stacked in signal order with one channel between bands. Every resistor
# row is centred on one axis. The MIM blocks of stages 2 and 3 are split in halves on both
# sides of their rows. Stage 1 keeps its block whole on the right, because its odd counts would
# leave a lone unit far off the axis.
# The rows share one slot grid and the columns one column grid, so the stubs that a channel
# takes from the band below and from the band above never meet.
SLOTS = {1: 22, 2: 34, 3: 26}  # resistor slots, a dummy at each end
COLUMNS = {1: 10, 2: 24, 3: 16}  # active MIM columns
CYCLE = {1: QUADS, 2: SPLITS, 3: PHASES}
NARROW = {"met2": 300, "met4": 340}
CROSS_UP = {"quad": False, "split": True}  # resistor stubs that cross their whole channel
PORT_PITCH = {"LO": 6000, "PH": 3000}
PORT_WIDTH = {"LO": 1600, "PH": 500}


def column_centres(stage, axis):
    """Centres of the active columns, left to right, and of the dummy columns."""
    slack = (SLOTS[stage] - 1) * PITCH_R // 2 + ROW_TO_COLUMN + 2500
    inner = -(-slack // PITCH_C) * PITCH_C  # keeps every band on one column grid
    if stage == 1:
        active = [axis + inner + (j + 1) * PITCH_C for j in range(COLUMNS[1])]
        return active, [axis + inner, axis + inner + (COLUMNS[1] + 1) * PITCH_C]
    half = COLUMNS[stage] // 2
    right = [axis + inner + (j + 1) * PITCH_C for j in range(half)]
    left = [2 * axis - x for x in reversed(right)]
    outer = inner + (half + 1) * PITCH_C
    return left + right, [axis - outer, axis - inner, axis + inner, axis + outer]


def draw_band(drawing, stage, y0, axis, records):
    units = stage_units(stage)
    resistors = [u for u in units if u[1] == "R"]
    capacitors = [u for u in units if u[1] == "C"]
    dummy_r = (stage, "R", "VSS", "VSS", "dummy")
    dummy_c = (stage, "C", "VSS", "VSS", "dummy")

    placed = arrange_row(resistors, SLOTS[stage] - 2, CYCLE[stage], stage)
    first_slot = axis - (SLOTS[stage] - 1) * PITCH_R // 2
    for slot in range(SLOTS[stage]):
        unit = placed.get(slot - 1, dummy_r)
        x = first_slot + slot * PITCH_R
        records["stubs"] += draw_resistor(Frame(drawing, x, y0, False, 0), unit[2], unit[3], unit)
        records["placements"].append((unit, x, y0 + BAND // 2))
    last_slot = first_slot + (SLOTS[stage] - 1) * PITCH_R
    centre = y0 + BAND // 2

    # VSS stubs drop onto the li strips along the band edges, so the channels carry no VSS.
    for stub in records["stubs"]:
        if stub["node"] == "VSS" and "tied" not in stub and stub["edge"] in (y0, y0 + BAND):
            x0, x1 = stub["x0"], stub["x1"]
            e0 = stub["edge"] - 400 if stub["up"] else stub["edge"]
            drawing.box("met1", x0, e0, x1, e0 + 400)
            drawing.cuts("via1", x0 + 85, e0 + 85, x1 - 85, e0 + 315, 150, 170)
            drawing.cuts("mcon", x0 + 100, e0 + 100, x1 - 100, e0 + 300, 170, 190)
            stub["tied"] = True
    drawing.box("rpm", first_slot - 905, centre - 5955, last_slot + 905, centre + 5955)
    drawing.box("psdm", first_slot - 815, centre - 5865, last_slot + 815, centre + 5865)

    placed = arrange_block(capacitors, COLUMNS[stage], CYCLE[stage])
    active, dummies = column_centres(stage, axis)
    columns = [(x, (placed[(j, 0)], placed[(j, 1)])) for j, x in enumerate(active)]
    columns += [(x, (dummy_c, dummy_c)) for x in dummies]
    for x, pair in columns:
        for level, base in ((0, LOWER), (1, UPPER)):
            records["placements"].append((pair[level], x, y0 + base + 2500))
        frame = Frame(drawing, x - 2500, y0, False, 5000)
        records["stubs"] += draw_mim(frame, [u[2] for u in pair], [u[3] for u in pair], pair)
    return first_slot - 905, last_slot + 905


def build():
    drawing = Drawing()
    records = {"stubs": [], "placements": [], "tracks": {}, "ports": {}}

    # AXIS
    _, dummies = column_centres(2, 0)
    axis = RING + 1300 + 3100 + dummies[-1]
    width = 2 * axis

    # VERTICAL STACK
    plan = ["dummy", "LO", 1, "quad", 2, "split", 3, "PH", "dummy"]
    y = RING + 600
    bands, channels = [], []
    for item in plan:
        if item == "dummy":
            # The dummy rows stand clear of the end tracks, which would otherwise carry more
            # capacitance than the rest of their class.
            y += 3000 if channels else 0
            bands.append((None, y))
            y += 5940 + (0 if channels else 3000)
        elif isinstance(item, int):
            bands.append((item, y))
            y += BAND
        else:
            tracks = [(node, SHIELD if node == "VSS" else WIDTH[item]) for node in ORDER[item]]
            height = 2 * MARGIN + sum(w for _, w in tracks) + (len(tracks) - 1) * GAP[item]
            channels.append((y, y + height, item, tracks))
            y += height
    height = y + 600 + RING

    # UNITS
    spurs = {"LO": [axis + 25000 + k * PORT_PITCH["LO"] for k in range(2)],
             "PH": [axis + (k - 3.5) * PORT_PITCH["PH"] for k in range(8)]}
    rows = {}
    for stage, y0 in bands:
        if stage is None:
            # Dummy columns clear of the port spurs only.
            keep = [x for x in range(axis % PITCH_C, width, PITCH_C)
                    if RING + 1300 + 3100 <= x <= width - RING - 1300 - 3100
                    and all(abs(x - p) > 3100 + 1300 for p in spurs["LO"] + spurs["PH"])]
            draw_dummy_row(drawing, y0, [x - 2500 for x in keep])
        else:
            rows[y0] = draw_band(drawing, stage, y0, axis, records)

    # VSS PLANE
    # li under every band, cut open around the resistor rows. Strips along both band edges, clear
    # of the resistor heads, join the two sides and take the VSS stubs of the rows.
    for stage, y0 in bands:
        y1 = y0 + (BAND if stage else 5940)
        left, right_edge = RING // 2 - 350, width - RING // 2 + 350
        if y0 in rows:
            r0, r1 = rows[y0]
            drawing.box("li", left, y0, r0 - 200, y1)
            drawing.box("li", r1 + 200, y0, right_edge, y1)
            drawing.box("li", r0 - 200, y0, r1 + 200, y0 + 400)
            drawing.box("li", r0 - 200, y1 - 400, r1 + 200, y1)
        else:
            drawing.box("li", left, y0, right_edge, y1)

    # CHANNELS
    # A stub stops at its own track, so any two nodes of a channel cross as often whatever their
    # order. A node lower in the channel then has longer stubs from above and shorter ones from
    # below, which the resistor stubs of the side with more stubs make up for by crossing the
    # whole channel. LO and PH take stubs from one side only, so all of theirs cross it.
    for y0, y1, what, tracks in channels:
        yy = y0 + MARGIN
        spans = []
        for node, size in tracks:
            spans.append((node, yy, yy + size))
            yy += size + GAP[what]
        inside = [s for s in records["stubs"] if "tied" not in s
                  and ((s["up"] and s["edge"] == y0) or (not s["up"] and s["edge"] == y1))]
        x_start = min(s["x0"] for s in inside) - 200
        x_end = max(s["x1"] for s in inside) + 200
        for node, t0, t1 in spans:
            if node == "VSS":
                xa = RING // 2 - 350
                drawing.box("met3", xa, t0, x_end, t1)
                drawing.box("met2", xa, t0, xa + 700, t1)
                drawing.cuts("via2", xa + 100, t0 + 100, xa + 600, t1 - 100, 200, 200)
                drawing.cuts("via1", xa, t0 + 85, xa + 700, t1 - 85, 150, 170)
                continue
            drawing.box("met3", x_start, t0, x_end, t1)
            records["tracks"][node] = {"x0": x_start, "x1": x_end,
                                       "width": t1 - t0, "rows": (t0, t1), "taps": []}
        for stub in inside:
            own = records["tracks"][stub["node"]]["rows"]
            if what in ("LO", "PH") or (stub["unit"][1] == "R" and stub["up"] == CROSS_UP.get(what)):
                own = (spans[0][1], spans[-1][2])
            span = (y0, own[1]) if stub["up"] else (own[0], y1)
            # Stubs narrow to the least width that holds a via in the channel, to cut the
            # capacitance of every crossing.
            middle = (stub["x0"] + stub["x1"]) // 2
            narrow = NARROW[stub["layer"]] // 2
            stub["x0"], stub["x1"] = middle - narrow, middle + narrow
            stub["width"] = min(stub["width"], 2 * narrow)
            drawing.box(stub["layer"], stub["x0"], span[0], stub["x1"], span[1])
            via = "via3" if stub["layer"] == "met4" else "via2"
            track = records["tracks"][stub["node"]]
            track["taps"].append((middle, stub))
            drawing.cuts(via, stub["x0"], track["rows"][0] + 100, stub["x1"], track["rows"][1] - 100, 200, 200)
            stub["channel_length"] = span[1] - span[0]

    # PORTS
    # LO enters at the bottom edge and PH leaves at the top, each on a met4 spur that crosses
    # its whole channel like the stubs do.
    for y0, y1, what, tracks in channels:
        if what not in spurs:
            continue
        low, high = y0 + MARGIN, y1 - MARGIN
        for node, x in zip(CLASSES[what], spurs[what]):
            half = PORT_WIDTH[what] // 2
            x0, x1 = int(x) - half, int(x) + half
            t0, t1 = records["tracks"][node]["rows"]
            e0, e1 = (0, high) if what == "LO" else (low, height)
            drawing.box("met4", x0, e0, x1, e1)
            drawing.cuts("via3", x0, t0 + 100, x1, t1 - 100, 200, 200)
            edge = 0 if what == "LO" else height - 600
            drawing.label("met4", node, int(x), edge + 300, (x0, edge, x1, edge + 600))
            length = (t0 + t1) // 2 - e0 if what == "LO" else e1 - (t0 + t1) // 2
            records["ports"][node] = (int(x), length, PORT_WIDTH[what])

    # SUBSTRATE RING
    for x0, y0, x1, y1 in ((0, 0, width, RING), (0, height - RING, width, height),
                           (0, 0, RING, height), (width - RING, 0, width, height)):
        drawing.box("psdm", x0, y0, x1, y1)
        inner = (x0 + 200, y0 + 200, x1 - 200, y1 - 200)
        drawing.box("tap", *inner)
        drawing.box("li", *inner)
        drawing.box("met1", x0 + 150, y0 + 150, x1 - 150, y1 - 150)
    for x0, y0, x1, y1 in ((RING, 0, width - RING, RING), (RING, height - RING, width - RING, height),
                           (0, 0, RING, height), (width - RING, 0, width, height)):
        drawing.cuts("licon", x0 + 330, y0 + 330, x1 - 330, y1 - 330, 170, 830)
        drawing.cuts("mcon", x0 + 330, y0 + 330, x1 - 330, y1 - 330, 170, 830)
    drawing.label("met1", "VSS", RING // 2, RING // 2, (150, 150, RING - 150, RING - 150))
    drawing.box("boundary", 0, 0, width, height)

    records["size"] = (width, height)
    return drawing, records


# WIRE RESISTANCE
def effective(edges, sources, loads):
    """Largest resistance from the sources, tied together, to any load."""
    names = list({a for a, _, _ in edges} | {b for _, b, _ in edges})
    index = {n: i for i, n in enumerate(names)}
    for s in sources:
        index[s] = index[sources[0]]
    size = len(names)
    matrix = np.zeros((size, size))
    for a, b, ohm in edges:
        i, j = index[a], index[b]
        if i != j:
            g = 1.0 / max(ohm, 1e-6)
            matrix[i, i] += g
            matrix[j, j] += g
            matrix[i, j] -= g
            matrix[j, i] -= g
    ground = index[sources[0]]
    keep = [i for i in range(size) if i != ground and matrix[i, i] > 0]
    reduced = matrix[np.ix_(keep, keep)]
    inverse = np.linalg.inv(reduced)
    where = {k: n for n, k in enumerate(keep)}
    return max(inverse[where[index[l]], where[index[l]]] for l in loads if index[l] in where)


def wire_resistance(records):
    """Per node: the track and port spur between its section's resistors (or its port) and its loads."""
    ratios = {}
    for name, nodes in CLASSES.items():
        for node in nodes:
            track = records["tracks"][node]
            port = records["ports"].get(node)
            points = {x for x, _ in track["taps"]} | {track["x0"], track["x1"]}
            if port:
                points.add(port[0])
            points = sorted(points)
            edges = [(a, b, SHEET["met3"] * (b - a) / track["width"]) for a, b in zip(points, points[1:])]
            sources, loads = [], []
            for x, stub in track["taps"]:
                unit = stub["unit"]
                if unit[1] == "R" and unit[3] == node and unit[0] == STAGE[name]:
                    sources.append(x)
                else:
                    loads.append(x)
            if port:
                x, length, size = port
                edges.append(("port", x, SHEET["met4"] * length / size))
                if name == "LO":
                    sources = ["port"]
                else:
                    loads.append("port")
            ratios[node] = effective(edges, sources, loads) / SECTION[STAGE[name]]
    return ratios


def stub_resistance(records, kind):
    """Largest resistance of one unit's own stub, in ohm, at its narrowest width throughout."""
    worst = 0.0
    for stub in records["stubs"]:
        if "channel_length" in stub and stub["unit"][1] == kind and stub["node"] != "VSS":
            worst = max(worst, SHEET[stub["layer"]] * (stub["length"] + stub["channel_length"]) / stub["width"])
    return worst


# WIRE PATTERN
def wire_lengths(records):
    """Drawn wire of each node in um by layer: its track and the stubs of its units."""
    lengths = {}
    for nodes in CLASSES.values():
        for node in nodes:
            total = {"met2": 0, "met3": 0, "met4": 0}
            track = records["tracks"][node]
            total["met3"] += track["x1"] - track["x0"]
            if node in records["ports"]:
                total["met4"] += records["ports"][node][1]
            for stub in records["stubs"]:
                if stub["node"] == node:
                    total[stub["layer"]] += stub["length"] + stub["channel_length"]
            lengths[node] = {layer: value / 1000 for layer, value in total.items()}
    return lengths


# CENTROIDS
def centroids(records):
    """Largest distance of a phase's centroid from its array's centroid, per stage and kind."""
    worst = {}
    for stage in (1, 2, 3):
        for kind in ("R", "C"):
            every = [(x, y) for u, x, y in records["placements"] if u[0] == stage and u[1] == kind]
            cx = np.mean([x for x, _ in every])
            cy = np.mean([y for _, y in every])
            groups = {}
            for u, x, y in records["placements"]:
                if u[0] == stage and u[1] == kind and u[4] != "dummy":
                    groups.setdefault(u[4], []).append((x, y))
            offsets = [(abs(np.mean([p[0] for p in g]) - cx), abs(np.mean([p[1] for p in g]) - cy))
                       for g in groups.values()]
            worst[(stage, kind)] = (max(o[0] for o in offsets) / 1000, max(o[1] for o in offsets) / 1000)
    return worst


# PICTURE
def render(gds, png, size):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    width, height = size
    view.save_image(png, 720, 720 * height // width + 40)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    drawing, records = build()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    drawing.layout.write(args.gds)
    width, height = records["size"]
    ratios = wire_resistance(records)
    node = max(ratios, key=ratios.get)
    print(f"ppf: {width / 1000:.2f} x {height / 1000:.2f} um")
    print(f"largest wire resistance ratio: {100 * ratios[node]:.2f} % ({node})")
    for name, nodes in CLASSES.items():
        print(f"  {name}: " + " ".join(f"{100 * ratios[n]:.2f}" for n in nodes))
    # A unit's own stub is in series with that unit alone, so it is judged against the unit.
    print(f"largest resistor stub: {100 * stub_resistance(records, 'R') / UNIT_OHM:.2f} % of its unit")
    mim = stub_resistance(records, "C")
    print(f"largest MIM stub: {mim:.2f} ohm, {100 * mim * 2 * np.pi * 1.216e9 * UNIT_FARAD:.2f} % of its unit's reactance at the LO")
    lengths = wire_lengths(records)
    for name, nodes in CLASSES.items():
        totals = [sum(lengths[n].values()) for n in nodes]
        spread = (max(totals) - min(totals)) / np.mean(totals)
        layers = " ".join(f"{layer} {np.mean([lengths[n][layer] for n in nodes]):.0f}" for layer in ("met2", "met3", "met4"))
        print(f"wire of {name}: {np.mean(totals):.0f} um ({layers}), spread {100 * spread:.1f} %")
    for (stage, kind), (dx, dy) in centroids(records).items():
        print(f"centroid offset, stage {stage} {kind}: {dx:.2f} um in x, {dy:.2f} um in y")
    if args.png:
        render(args.gds, args.png, records["size"])
    return 0 if max(ratios.values()) <= 0.01 else 1


if __name__ == "__main__":
    sys.exit(main())
