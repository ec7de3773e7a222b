# ======================================================================
# ota_ctov.py  layout of the C-to-V amplifier core
# ======================================================================

# Run as: klayout -zz -r layout/ota_ctov.py -rd out=FILE, with KLAYOUT_PATH
# on the kit's klayout folder. Every size comes from cir/ota_ctov.sp and
# cir/tg_cmfb.sp, and every coordinate below is computed from them, so a
# resize needs no edit here. Lengths are in nm.

import itertools
import os
import re

import pya

ROOT = os.getcwd()
OUT  = globals().get("out", os.path.join(ROOT, "build/layout/ota_ctov.gds"))

# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ": (1, 0),     "GatPoly": (5, 0),   "Cont": (6, 0),      "NWell": (31, 0),
    "Metal1": (8, 0),    "Via1": (19, 0),     "Metal2": (10, 0),   "Via2": (29, 0),
    "Metal3": (30, 0),   "Via3": (49, 0),     "Metal4": (50, 0),   "Via4": (66, 0),
    "Metal5": (67, 0),   "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_TYPE = 25
PIN_TYPE   = 2

# ---------------------------------------------------------------- rules in use
GRID         = 5
CONT         = 160     # Cnt.a
POLY_ENCLOSE = 70      # Cnt.d
GATE_GAP     = 250     # gate contact to active, Cnt.e with room for Metal1
POLY_END     = 180     # Gat.c, as the PCell draws it
VIA          = 190     # V1.a to V4.a
TOP_VIA      = 420     # TV1.a
TOP_ENCLOSE  = 420     # TV1.d
STUB         = 260     # Metal1 stub, encloses Via1
WIRE         = 300     # Metal2 track and Metal3 riser
PAD          = 600     # shortest wire, for M2.d to M4.d
PITCH        = 600     # track and riser pitch
SD_FIRST     = 600     # active edge to first drain/source track
GATE_FIRST   = 950     # active edge to first gate track
SEGMENT_GAP  = 700     # between diffusions of one row
TAP_HEIGHT   = 1000    # ntap1 under 1 um violates NBL.a
TAP_GAP      = 300
ZONE_GAP     = 400
WELL_GAP     = 3000    # NW.b1 between wells of different nets
WELL_MARGIN  = 600
MIM_GAP      = 6000    # between mirrored capacitors
MIM_ROW_GAP  = 2500
PLATE_VIA    = 800     # via stack inside a bottom plate
ISLAND       = 640     # Metal5 under a TopVia1, TV1.c
TAB_INSIDE   = 1000    # TopMetal1 tab over its top plate
TAB          = 2000    # TopMetal1 tab, wider than TM1.a
TOP_ISLAND_X = 1600    # tabs of two nets keep TM1.b apart

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def snap(value):
    return int(round(value / GRID)) * GRID


def micron(text):
    """A SPICE value with its suffix, in nm."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        raise ValueError(f"not a plain number: {text}")
    return snap(float(match[1]) * SUFFIX.get(match[2], 1) * 1e9)


# ---------------------------------------------------------------- netlist
class Device:
    def __init__(self, name, nets, model, values):
        self.name, self.model = name, model
        if model == "cap_cmim":
            self.plus, self.minus = nets
            self.w, self.l = micron(values["w"]), micron(values["l"])
        else:
            self.d, self.g, self.s, self.b = nets
            self.w, self.l = micron(values["w"]), micron(values["l"])
            self.m = int(values.get("m", "1"))
            self.kind = "pmos" if model.endswith("pmos") else "nmos"


def subcircuits(path):
    text = re.sub(r"\n\+", " ", open(path).read())
    found, body = {}, None
    for line in text.splitlines():
        words = line.split("*")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            body = found.setdefault(words[1], {"ports": words[2:], "lines": []})
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None and words[0][0] in "xX":
            body["lines"].append(words)
    return found


def devices():
    cells = subcircuits(os.path.join(ROOT, "cir/ota_ctov.sp")) | subcircuits(os.path.join(ROOT, "cir/tg_cmfb.sp"))
    found = {}

    def walk(cell, prefix, mapping):
        for words in cells[cell]["lines"]:
            nets = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model, nets = nets[-1], [mapping.get(net, net) for net in nets[:-1]]
            name = prefix + words[0]
            if model in cells:
                walk(model, name + ".", dict(zip(cells[model]["ports"], nets)))
            elif model.startswith("sg13_lv_") or model == "cap_cmim":
                found[name] = Device(name, nets, model, values)
            else:
                raise ValueError(f"{name}: no layout for {model}")

    walk("ota_ctov", "", {})
    return found


DEVICES = devices()

# ---------------------------------------------------------------- floor plan
# Each row is a list of diffusions, each a list of fingers, one entry a
# finger. The right half of a row mirrors the left half with p and n
# exchanged.
DUMMY = "dummy"

PAIRS = [("srcp", "srcn"), ("foldp", "foldn"), ("outp", "outn"), ("bstp", "bstn"), ("bmp", "bmn"),
         ("btp", "btn"), ("rap", "ran"), ("rbp", "rbn"), ("inp", "inn")]
MIRROR = {**dict(PAIRS), **{n: p for p, n in PAIRS}}

# risers from the axis outwards, the capacitor nets innermost
RISERS = ["cmfb", "outp", "rap", "rbp", "vcm", "vcmfb_ref", "foldp", "bstp", "bmp",
          "vfr", "rfd", "srcp", "tail", "vbp", "vss", "vdd"]


def drain_order(left_counts, mirror):
    """Drain strips of a common-source row: the left half spread evenly, the right half mirrored."""
    slots = sorted((index + 0.5) / count for count in left_counts.values() for index in range(count))
    order, used = [], {name: 0 for name in left_counts}
    for place in slots:
        name = min((name for name in left_counts if used[name] < left_counts[name]),
                   key=lambda name: ((used[name] + 0.5) / left_counts[name], name))
        used[name] += 1
        order.append(name)
    return order + [mirror.get(name, name) for name in reversed(order)]


def centroid_order(a, b, strips):
    """Drain strips of a matched pair: mirrored with a and b exchanged, centroids as close as they go."""
    best = None
    for left in itertools.product((a, b), repeat=strips):
        full = list(left) + [b if name == a else a for name in reversed(left)]
        spots = [index for index, name in enumerate(full) if name == a]
        error = abs(sum(spots) / len(spots) - (len(full) - 1) / 2)
        runs = sum(one == two for one, two in zip(full, full[1:]))
        if best is None or (round(error, 6), runs) < best[0]:
            best = (round(error, 6), runs), full
    return best[1]


def fingers_of(order, singles=()):
    """Fingers around drain strips, a lone finger at each end for an odd m."""
    inner = [name for strip in order for name in (strip, strip)]
    return [DUMMY] + list(singles[:1]) + inner + list(singles[1:]) + [DUMMY]


def matched_row(a, b):
    count = DEVICES[a].m
    return fingers_of(centroid_order(a, b, count // 2), [a, b] if count % 2 else [])


def source_row(side, middle):
    """Current sources: side devices p and n and a middle device, all on one gate and source."""
    p, n = side
    if DEVICES[middle].m % 2:
        raise ValueError(f"{middle}: an odd m has no place on the axis")
    pairs = DEVICES[middle].m // 2
    left = {p: DEVICES[p].m // 2, middle: pairs // 2}
    order = drain_order({name: count for name, count in left.items() if count}, {p: n})
    order[len(order) // 2:len(order) // 2] = [middle] * (pairs % 2)
    return fingers_of(order, [p, n] if DEVICES[p].m % 2 else [])


def each(*names):
    return [name for name in names for _ in range(DEVICES[name].m)]


def switches(side, *names):
    return each(*(f"{name}.{side}" for name in names))


ROWS = {
    "boost_p":   [each("xb1p", "xb2p"), each("xbtp"), each("xrfp"), each("xbtn"), each("xb2n", "xb1n")],
    "source_p":  [source_row(("xpsp", "xpsn"), "xtail")],
    "cascode_p": [each("xpcp"), each("xpcn")],
    "pair":      [matched_row("xinp", "xinn")],
    "cascode_n": [each("xncp"), each("xrfc"), each("xncn")],
    "sink_n":    [matched_row("xsinkp", "xsinkn")],
    "boost_n":   [each("xbop", "xbdp"), each("xrfs"), each("xbdn", "xbon")],
    "switch_n":  [switches("xn", "xtbp", "xsbp"), switches("xn", "xtap", "xsap", "xsan", "xtan"), switches("xn", "xsbn", "xtbn")],
    "switch_p":  [switches("xp", "xtbp", "xsbp"), switches("xp", "xtap", "xsap", "xsan", "xtan"), switches("xp", "xsbn", "xtbn")],
}

# top to bottom: rows face their drains to the tap between them
STACK = [
    ("row", "boost_p", "down"), ("tap", "vdd"), ("row", "source_p", "up"),
    ("row", "cascode_p", "down"), ("tap", "vdd"),
    ("well",),
    ("tap", "tail"), ("row", "pair", "up"),
    ("well",),
    ("row", "cascode_n", "down"), ("tap", "vss"), ("row", "sink_n", "up"),
    ("row", "boost_n", "down"), ("tap", "vss"), ("row", "switch_n", "up"),
    ("well",),
    ("row", "switch_p", "down"), ("tap", "vdd"),
]
CAPACITORS = [("xcsp", "xcsn"), ("xcrp", "xcrn")]

# ---------------------------------------------------------------- layout
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota_ctov")
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def pcell(name, **values):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in values.items()})
    if cell is None:
        raise RuntimeError(f"the kit's PCell {name} did not load; is KLAYOUT_PATH set?")
    return cell


def shapes_of(cell, layer):
    return sorted({(shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)
                   for shape in cell.shapes(LAYER[layer]).each() if shape.is_box()})


def um(value):
    return f"{value / 1000:.3f}u"


# ---------------------------------------------------------------- diffusions
class Diffusion:
    """One PCell: its fingers, the net of each strip and the place of strips and gates."""

    def __init__(self, fingers, left_half):
        real = [DEVICES[name] for name in fingers if name != DUMMY]
        self.kind, self.w, self.l = real[0].kind, real[0].w, real[0].l
        if any((one.kind, one.w, one.l) != (self.kind, self.w, self.l) for one in real):
            raise ValueError(f"one diffusion holds devices of different sizes: {fingers}")
        self.fingers = fingers
        self.strips = self.chain(fingers[::-1] if not left_half else fingers)
        if not left_half:
            self.strips = self.strips[::-1]
        self.cell = pcell(self.kind, w=um(self.w * len(fingers)), l=um(self.l), ng=len(fingers))
        active = max(shapes_of(self.cell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.width = active[2] - active[0]
        self.strip_x = [(b[0] + b[2]) // 2 for b in shapes_of(self.cell, "Metal1")]
        self.gate_x = sorted({(b[0] + b[2]) // 2 for b in shapes_of(self.cell, "GatPoly")})
        if len(self.strip_x) != len(fingers) + 1 or len(self.gate_x) != len(fingers):
            raise RuntimeError(f"unexpected PCell for {fingers}")

    @staticmethod
    def chain(fingers):
        first = DEVICES[next(name for name in fingers if name != DUMMY)]
        for start in (first.s, first.d):
            strips = [start]
            for name in fingers:
                if name == DUMMY:
                    strips.append(strips[-1])
                    continue
                one = DEVICES[name]
                if strips[-1] not in (one.s, one.d):
                    break
                strips.append(one.d if strips[-1] == one.s else one.s)
            else:
                return strips
        raise ValueError(f"the fingers {fingers} share no diffusion; split them")

    def gate(self, index):
        name = self.fingers[index]
        return self.strips[index] if name == DUMMY else DEVICES[name].g


class Row:
    def __init__(self, name, facing, tap, tap_place):
        self.name, self.facing, self.tap, self.tap_place = name, facing, tap, tap_place
        # the right half chains from the outside in, so that its strips mirror the left half
        count = len(ROWS[name])
        self.diffusions = [Diffusion(segment, left_half=index <= (count - 1) / 2) for index, segment in enumerate(ROWS[name])]
        total = sum(d.width for d in self.diffusions) + SEGMENT_GAP * (count - 1)
        x = -total // 2
        if total % (2 * GRID):
            raise ValueError(f"row {name} is {total} nm wide, off the grid when centred")
        self.x = []
        for one in self.diffusions:
            self.x.append(x)
            x += one.width + SEGMENT_GAP
        self.height = max(one.w for one in self.diffusions)
        self.left, self.right = -total // 2, total // 2

    def strips(self):
        for x, one in zip(self.x, self.diffusions):
            for index, net in enumerate(one.strips):
                yield x + one.strip_x[index], net, one

    def gates(self):
        for x, one in zip(self.x, self.diffusions):
            for index, gx in enumerate(one.gate_x):
                yield x + gx, one.gate(index), one, index


ROW = {}
for index, item in enumerate(STACK):
    if item[0] == "row":
        place = index + 1 if item[2] == "down" else index - 1
        if STACK[place][0] != "tap":
            raise ValueError(f"row {item[1]} faces no tap")
        ROW[item[1]] = Row(item[1], item[2], STACK[place][1], f"tap{place}")

# ---------------------------------------------------------------- risers and tracks
places = {}


def touch(net, place):
    places.setdefault(net, set()).add(place)


for row in ROW.values():
    for x, net, _ in row.strips():
        touch(net, row.tap_place if net == row.tap else row.name + ".sd")
    for x, net, one, index in row.gates():
        if one.fingers[index] != DUMMY:
            touch(net, row.name + ".gate")
for index, item in enumerate(STACK):
    if item[0] == "tap":
        touch(item[1], f"tap{index}")
for pair in CAPACITORS:
    for name in pair:
        touch(DEVICES[name].plus, "mim")
        touch(DEVICES[name].minus, "mim")

riser_nets = [net for net in places if len(places[net]) > 1]
order = [net for net in RISERS if net in riser_nets or MIRROR.get(net) in riser_nets]
order += sorted(net for net in riser_nets if net not in order and MIRROR.get(net) not in order)
RISER_X = {}
for slot, net in enumerate(order):
    x = PITCH + slot * PITCH
    if net in MIRROR:
        RISER_X[net], RISER_X[MIRROR[net]] = [-x], [x]
    else:
        RISER_X[net] = [-x, x]


def pack(spans):
    """Track levels of a zone. A net and its mirror share a level where they do not overlap."""
    levels, level_of = [], {}

    def fits(net, taken):
        return all(spans[net][0] > spans[other][1] + PITCH or spans[net][1] < spans[other][0] - PITCH for other in taken)

    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        if net in level_of:
            continue
        group = [net]
        if MIRROR.get(net) in spans and fits(MIRROR[net], [net]):
            group.append(MIRROR[net])
        level = next((i for i, taken in enumerate(levels) if all(fits(one, taken) for one in group)), len(levels))
        if level == len(levels):
            levels.append([])
        levels[level] += group
        level_of.update({one: level for one in group})
    return level_of, len(levels)


def spans_of(points):
    spans = {}
    for x, net in points:
        left, right = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(right, x))
    for net in spans:
        xs = RISER_X.get(net, []) if net in riser_nets else []
        spans[net] = (min([spans[net][0]] + xs), max([spans[net][1]] + xs))
    return spans


for row in ROW.values():
    row.sd_spans = spans_of([(x, net) for x, net, _ in row.strips() if net != row.tap])
    row.gate_spans = spans_of([(x, net) for x, net, one, index in row.gates() if one.fingers[index] != DUMMY])
    row.sd_level, row.sd_levels = pack(row.sd_spans)
    row.gate_level, row.gate_levels = pack(row.gate_spans)
    row.sd_depth = SD_FIRST + max(row.sd_levels - 1, 0) * PITCH + WIRE
    row.gate_depth = row.height + GATE_FIRST + max(row.gate_levels - 1, 0) * PITCH + WIRE

# ---------------------------------------------------------------- rows placed
connections = {}  # net: [(y, layer)] where a riser meets it


def meet(net, y, kind):
    if net in riser_nets:
        connections.setdefault(net, []).append((y, kind))


def draw_row(row, origin):
    """Local y grows from the drain side (0) to the gate side; facing up flips it."""
    sign = 1 if row.facing == "down" else -1

    def at(y):
        return origin + sign * y

    for x, one in zip(row.x, row.diffusions):
        trans = pya.Trans(pya.Trans.R0 if sign > 0 else pya.Trans.M0, x, origin)
        top.insert(pya.CellInstArray(one.cell.cell_index(), trans))

    tap_y = -(row.sd_depth + TAP_GAP)
    for x, net, one in row.strips():
        if net == row.tap:
            box("Metal1", x - STUB // 2, at(100), x + STUB // 2, at(tap_y - 200))
            continue
        y = -(SD_FIRST + row.sd_level[net] * PITCH)
        box("Metal1", x - STUB // 2, at(100), x + STUB // 2, at(y - 145))
        square("Via1", x, at(y), VIA)

    for x, net, one, index in row.gates():
        w, l = one.w, one.l
        head = max(l, CONT + 2 * POLY_ENCLOSE)
        contact = w + GATE_GAP
        if l >= head:
            box("GatPoly", x - l // 2, at(w), x + l // 2, at(contact + CONT + POLY_ENCLOSE))
        else:
            box("GatPoly", x - head // 2, at(w + POLY_END), x + head // 2, at(contact + CONT + POLY_ENCLOSE))
        square("Cont", x, at(contact + CONT // 2), CONT)
        box("Metal1", x - STUB // 2, at(contact - 50), x + STUB // 2, at(contact + CONT + 50))
        if one.fingers[index] == DUMMY:
            # tie the dummy gate to its outer strip, which already carries the strip net
            end = 0 if index == 0 else len(one.fingers)
            strip = row.x[row.diffusions.index(one)] + one.strip_x[end]
            box("Metal1", strip - CONT // 2, at(w // 2), strip + CONT // 2, at(contact + CONT + 50))
            box("Metal1", strip, at(contact - 50), x, at(contact + CONT + 50))
            continue
        y = row.height + GATE_FIRST + row.gate_level[net] * PITCH
        box("Metal1", x - STUB // 2, at(contact - 50), x + STUB // 2, at(y + 145))
        square("Via1", x, at(y), VIA)

    for spans, levels, first in ((row.sd_spans, row.sd_level, lambda k: -(SD_FIRST + k * PITCH)),
                                 (row.gate_spans, row.gate_level, lambda k: row.height + GATE_FIRST + k * PITCH)):
        for net, (left, right) in spans.items():
            y = at(first(levels[net]))
            middle = (left + right) // 2
            left, right = min(left, middle - PAD // 2 + WIRE // 2), max(right, middle + PAD // 2 - WIRE // 2)
            box("Metal2", left - WIRE // 2, y - WIRE // 2, right + WIRE // 2, y + WIRE // 2)
            tracks.setdefault(net, []).append((left, right, y))
            meet(net, y, "Metal2")

    extent = sorted((at(-row.sd_depth), at(row.gate_depth)))
    return extent


def draw_tap(net, y_top, left, right):
    kind = "ptap1" if net == "vss" else "ntap1"
    cell = pcell(kind, w=um(right - left), l=um(TAP_HEIGHT))
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(left, y_top - TAP_HEIGHT)))
    y = y_top - TAP_HEIGHT // 2
    for x in RISER_X.get(net, []):
        square("Via1", x, y, VIA)
        box("Metal2", x - WIRE // 2, y - PAD // 2, x + WIRE // 2, y + PAD // 2)
    meet(net, y, "Metal1")
    taps.setdefault(net, []).append((left, right, y))


tracks, taps, wells = {}, {}, [[]]
cursor = 0
for index, item in enumerate(STACK):
    if item[0] == "row":
        row = ROW[item[1]]
        if row.facing == "up":
            origin = cursor - TAP_GAP - row.sd_depth
            low, high = draw_row(row, origin)
            cursor = low - ZONE_GAP
        else:
            origin = cursor - row.gate_depth
            low, high = draw_row(row, origin)
            cursor = low - TAP_GAP
        wells[-1].append((row.left, low, row.right, high, row.diffusions[0].kind))
    elif item[0] == "tap":
        rows = [ROW[STACK[i][1]] for i in (index - 1, index + 1) if i < len(STACK) and STACK[i][0] == "row"]
        reach = max([abs(x) + PITCH for x in RISER_X.get(item[1], [])] + [one.right + 400 for one in rows])
        left, right = -reach, reach
        draw_tap(item[1], cursor, left, right)
        wells[-1].append((left, cursor - TAP_HEIGHT, right, cursor, "ptap" if item[1] == "vss" else "ntap"))
        cursor -= TAP_HEIGHT
    else:
        wells.append([])
        cursor -= WELL_GAP

# n-wells over every PMOS row and n-tap
for group in wells:
    parts = [part for part in group if part[4] in ("pmos", "ntap")]
    if parts:
        box("NWell", min(p[0] for p in parts) - WELL_MARGIN, min(p[1] for p in parts) - WELL_MARGIN // 2,
            max(p[2] for p in parts) + WELL_MARGIN, max(p[3] for p in parts) + WELL_MARGIN // 2)

# ---------------------------------------------------------------- MIM capacitors
cursor -= WELL_GAP
for pair in CAPACITORS:
    left, right = (DEVICES[name] for name in pair)
    shared = left.plus == right.plus
    height = max(left.l, right.l)
    middle = cursor - height // 2
    for one, sign in ((left, -1), (right, 1)):
        cell = pcell("cmim", w=um(one.w), l=um(one.l))
        x0 = MIM_GAP // 2 if sign > 0 else -(MIM_GAP // 2 + one.w)
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x0, middle - one.l // 2)))
        inner = sign * MIM_GAP // 2
        outer = inner + sign * one.w

        # bottom plate: Metal3 riser through Metal4 up to the plate
        y = middle - one.l // 4
        riser = RISER_X[one.minus][0]
        low, high = sorted((inner + sign * PLATE_VIA, outer - sign * PLATE_VIA))
        plate = min(max(riser, low), high)
        square("Via3", riser, y, VIA)
        square("Via4", plate, y, VIA)
        box("Metal4", riser - sign * PAD // 2, y - WIRE // 2, plate + sign * PAD // 2, y + WIRE // 2)
        meet(one.minus, y, "Metal4")

        # top plate: TopMetal1 out to a Metal5 island beside the plate
        if shared and sign < 0:
            continue
        island = 0 if shared else sign * TOP_ISLAND_X
        end = -inner - sign * TAB_INSIDE if shared else island - sign * (TOP_VIA // 2 + TOP_ENCLOSE)
        box("TopMetal1", inner + sign * TAB_INSIDE, middle - TAB // 2, end, middle + TAB // 2)
        square("TopVia1", island, middle, TOP_VIA)
        square("Metal5", island, middle, ISLAND)
        square("Via4", island, middle, VIA)
        reach = RISER_X[one.plus]
        for x in reach:
            square("Via3", x, middle, VIA)
        box("Metal4", min(reach + [island]) - WIRE // 2, middle - WIRE // 2, max(reach + [island]) + WIRE // 2, middle + WIRE // 2)
        meet(one.plus, middle, "Metal4")
    cursor -= height + MIM_ROW_GAP

# ---------------------------------------------------------------- risers
for net, points in connections.items():
    ys = [y for y, _ in points]
    for x in RISER_X[net]:
        box("Metal3", x - WIRE // 2, min(ys) - WIRE // 2, x + WIRE // 2, max(ys) + WIRE // 2)
        for y, kind in points:
            if kind in ("Metal2", "Metal1"):
                square("Via2", x, y, VIA)

# ---------------------------------------------------------------- labels
PORTS = subcircuits(os.path.join(ROOT, "cir/ota_ctov.sp"))["ota_ctov"]["ports"]


def label(net):
    if net in tracks:
        left, right, y = tracks[net][0]
        spot, layer = ((left + right) // 2, y), "Metal2"
    elif net in RISER_X and net in connections:
        ys = [y for y, _ in connections[net]]
        spot, layer = (RISER_X[net][0], (min(ys) + max(ys)) // 2), "Metal3"
    elif net in taps:
        left, right, y = taps[net][0]
        spot, layer = ((left + right) // 2, y), "Metal1"
    else:
        raise ValueError(f"net {net} has no metal to carry its label")
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, LABEL_TYPE)).insert(pya.Text(net, pya.Trans(*spot)))
    top.shapes(layout.layer(number, PIN_TYPE)).insert(pya.Box(spot[0] - 100, spot[1] - 100, spot[0] + 100, spot[1] + 100))


for net in PORTS + ["cmfb"]:
    label(net)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print(f"ota_ctov: {bbox.width():.2f} x {bbox.height():.2f} um, {len(DEVICES)} devices, written to {OUT}")
