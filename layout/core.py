# ------------------------------------------------------------------------------
# core.py   Drawing of rusqa_core for IHP SG13G2
# ------------------------------------------------------------------------------

import os

import pya

PDK = os.path.expandvars("$PDK_ROOT/ihp-sg13g2")
OUT = "build/layout/rusqa_core.gds"

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA   = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TEXT  = {3: (30, 25), 4: (50, 25)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

CUT       = 0.19                # via size, all lower vias
WIRE      = 0.3                 # stubs and tracks
TRACK     = 0.2                 # emitter node tracks, kept narrow
PITCH     = 0.8                 # track pitch in the RF and IF channels
COLUMN    = 6.7                 # HBT pitch, cells abut on pSD
ROW_PITCH = 7.6                 # HBT rows, origin to origin
SPINE     = 3.0                 # half width of the LO spine

# pins of the npn13G2 cell, from its origin
PIN_C, PIN_B, PIN_E = (0.0, 1.13), (0.6, -1.14), (-0.6, 0.0)
CELL_TOP, CELL_BOTTOM = 3.78, -3.33

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("rusqa_core")

kit = pya.Layout()
kit.read(f"{PDK}/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = ly.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def layer(spec):
    return ly.layer(*spec)


def snap(value):
    return round(value / 0.005) * 0.005


class Side:
    """One channel's frame: the I channel left of the spine, Q its mirror image."""

    def __init__(self, mirror):
        self.trans = pya.DTrans(pya.DTrans.M90) if mirror else pya.DTrans()
        self.cuts = {}

    def box(self, spec, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        top.shapes(layer(spec)).insert(box.transformed(self.trans))

    def cut(self, spec, x, y, size=CUT):
        # Stubs of one net can land side by side on a track; one cut serves them.
        placed = self.cuts.setdefault(spec, [])
        if any(abs(x - px) < size + 0.25 and abs(y - py) < size + 0.25 for px, py in placed):
            return
        placed.append((x, y))
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, level, x1, y1, x2, y2, width=WIRE):
        half = width / 2
        if x1 == x2:
            self.box(METAL[level], x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        else:
            self.box(METAL[level], min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)

    def stack(self, x, y, low, high, pad=0.4):
        """Vias from metal low to metal high at one point, square pads between."""
        for level in range(low, high):
            self.cut(VIA[level], x, y)
            if level + 1 < high:
                self.box(METAL[level + 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def label(self, text, level, x, y):
        point = self.trans * pya.DPoint(snap(x), snap(y))
        top.shapes(layer(TEXT[level])).insert(pya.DText(text, pya.DTrans(point)))

    def place(self, cell, x, y):
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans * pya.DTrans(snap(x), snap(y))))

    def pins(self, cell, x, y):
        """The Metal1 pin boxes of a PCell placed at (x, y), in this side's frame."""
        pins = pya.Region(cell.begin_shapes_rec(ly.layer(8, 2)))
        boxes = [polygon.bbox().to_dtype(ly.dbu).moved(snap(x), snap(y)) for polygon in pins.each()]
        return sorted(boxes, key=lambda box: (box.center().y, box.center().x))


def pcell(name, **values):
    return ly.create_cell(name, "SG13_dev", values)


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

def column(k):
    return -(SPINE + COLUMN / 2 + (15 - k) * COLUMN)


Y_GND   = 1.0
Y_RES   = 4.5
Y_GM    = 26.0
Y_LOWER = Y_GM + ROW_PITCH
Y_UPPER = Y_LOWER + ROW_PITCH
Y_LOAD  = Y_UPPER + CELL_TOP + 3.2
Y_VDD   = Y_LOAD + 7.6
X_OUTER = column(0) - COLUMN / 2 - 1.2
TWIST   = (column(7) + column(8)) / 2
TAPS    = [column(k) + COLUMN / 2 for k in (1, 5, 9, 13)]


def channel_tracks(y_row_above):
    """Tracks run over the cells of two rows: the LO pair under the upper row's bases, then the
    emitter-node pair over the lower row's collectors, each pair spread to keep its coupling low."""
    y_row_below = y_row_above - ROW_PITCH
    return [y_row_above - 1.9, y_row_above - 3.1, y_row_below + 3.3, y_row_below + 1.9]


NODE_N, NODE_P = 2, 3
CG = channel_tracks(Y_LOWER)
CE = channel_tracks(Y_UPPER)
RF = [Y_GM + CELL_BOTTOM - 0.5 - i * PITCH for i in range(6)]
IF = [Y_UPPER + CELL_TOP + 0.5 + i * PITCH for i in range(2)]

# switch order of one quad: each switch's four instances share the centroid
QUAD = "abcddcbaabcddcba"
GM   = "pnnppnnp"

# each switch: collector side, LO side, emitter track
SWITCH = {"a": ("p", "p", NODE_P), "b": ("n", "n", NODE_P), "c": ("p", "n", NODE_N), "d": ("n", "p", NODE_N)}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

load_half   = pcell("rppd", w="4u",  l="6u")
degen_half  = pcell("rppd", w="10u", l="0.5u")
mirror_res  = pcell("rppd", w="5u",  l="0.5u")
bias_res    = pcell("rppd", w="1u",  l="9.35u")
filter_cap  = pcell("cmim", w="18u", l="18u")
mirror_cap  = pcell("cmim", w="10u", l="10u")
tap         = pcell("ptap1", w="1u", l="1u")


def hbt(side, x, y, collector, base, emitter):
    """One npn13G2 with its collector stub up and base and emitter stubs down, to Metal4 tracks."""
    side.place(npn, x, y)
    cx, cy = x + PIN_C[0], y + PIN_C[1]
    bx, by = x + PIN_B[0], y + PIN_B[1]
    ex, ey = x + PIN_E[0], y + PIN_E[1]
    for px, py in ((cx, cy), (bx, by)):
        side.cut(VIA[1], px, py)
        side.box(METAL[2], px - 0.4, py - 0.1, px + 0.4, py + 0.1)
        side.cut(VIA[2], px, py)
    side.cut(VIA[2], ex, ey)
    for px, py, track in ((cx, cy, collector), (bx, by, base), (ex, ey, emitter)):
        if track is not None:
            side.wire(3, px, py, px, track)
            side.cut(VIA[3], px, track)


def resistor_ends(side, cell, x, y, far, near, spots=1, shift=0.0):
    """Stacks on both Metal1 ends of a PCell, each to a Metal3 stub ending on a track at far or near."""
    for box, track, offset in zip(side.pins(cell, x, y), (near, far), (shift, -shift)):
        width = box.width()
        xs = [box.center().x + offset] if spots == 1 else [box.left + 0.4 + i * (width - 0.8) / (spots - 1) for i in range(spots)]
        for px in xs:
            py = box.center().y
            landed = next((vx for vx, vy in side.cuts.get(VIA[3], []) if vy == track and abs(vx - px) < 0.7), None)
            if landed is not None:
                px = landed if box.left + 0.2 < landed < box.right - 0.2 else landed + (0.75 if landed < px else -0.75)
            side.stack(px, py, 1, 3)
            side.wire(3, px, py, px, track)
            side.cut(VIA[3], px, track)


def lo_pair(side, y_first, y_second, x_from, x_to):
    """The LO pair, swapped at the middle of the row so that both see the same neighbours."""
    p_outer, n_outer = y_first, y_second
    side.wire(4, x_from, p_outer, TWIST, p_outer)
    side.wire(4, TWIST, p_outer, TWIST, n_outer)
    side.wire(4, TWIST, n_outer, x_to, n_outer)
    side.wire(4, x_from, n_outer, TWIST - 0.7, n_outer)
    side.cut(VIA[4], TWIST - 0.7, n_outer)
    side.wire(5, TWIST - 0.7, n_outer, TWIST - 0.7, p_outer)
    side.wire(5, TWIST - 0.7, p_outer, TWIST + 0.7, p_outer)
    side.cut(VIA[4], TWIST + 0.7, p_outer)
    side.wire(4, TWIST + 0.7, p_outer, x_to, p_outer)


def lo_track(k, first, second, name):
    """Track of an LO net at column k, given which of the pair it is."""
    outer = k < 8
    return {("p", True): first, ("n", True): second, ("p", False): second, ("n", False): first}[(name, outer)]


# ------------------------------------------------------------------------------
# One channel
# ------------------------------------------------------------------------------

def channel(side, names):
    left, right = X_OUTER + 1.0, 0.0

    # rails
    side.wire(4, X_OUTER, Y_GND, right, Y_GND, width=2.0)
    side.wire(4, X_OUTER, Y_VDD, right, Y_VDD, width=2.0)

    # quads, lower under upper
    for k, switch in enumerate(QUAD):
        x = column(k)
        out, lo, emitter = SWITCH[switch]
        hbt(side, x, Y_LOWER, CE[NODE_P] if out == "p" else CE[NODE_N], lo_track(k, CG[0], CG[1], lo), CG[emitter])
        hbt(side, x, Y_UPPER, IF[0] if out == "p" else IF[1], lo_track(k, CE[0], CE[1], lo), CE[emitter])
    for tracks in (CG, CE):
        lo_pair(side, tracks[0], tracks[1], left - 1.0, right)
        side.wire(4, left, tracks[NODE_P], column(15) + 1.0, tracks[NODE_P], width=TRACK)
        side.wire(4, left, tracks[NODE_N], column(15) + 1.0, tracks[NODE_N], width=TRACK)
    side.label(names["ce_p"], 4, left, CE[NODE_P])
    side.label(names["ce_n"], 4, left, CE[NODE_N])

    # transconductor and mirror
    for i, half in enumerate(GM):
        x = column(4 + i)
        hbt(side, x, Y_GM, CG[NODE_P] if half == "p" else CG[NODE_N], RF[0] if half == "p" else RF[1],
            RF[2] if half == "p" else RF[3])
    # mirror input, its collector taken down to the ibias track
    x_mirror = column(1)
    hbt(side, x_mirror, Y_GM, None, RF[4], RF[5])
    side.wire(3, x_mirror + PIN_C[0], Y_GM + PIN_C[1], x_mirror + PIN_C[0], RF[4])
    side.cut(VIA[3], x_mirror + PIN_C[0], RF[4])
    spans = [(column(3) - 1, column(12) + 1)] * 2 + [(column(4) - 1, column(11) + 1)] * 2
    spans += [(x_mirror - 1, column(14) + 2), (x_mirror - 2.5, x_mirror + 2.5)]
    for track, (start, end) in zip(RF, spans):
        side.wire(4, start, track, end, track)
    side.label(names["rf_p"], 4, column(12) + 1, RF[0])
    side.label(names["rf_n"], 4, column(12) + 1, RF[1])
    side.label(names["ibias"], 4, x_mirror - 1, RF[4])

    # degeneration, interleaved halves, and bias resistors
    for i, half in enumerate("pnnp"):
        x = column(7.5) - 22.75 + i * 11.5
        resistor_ends(side, degen_half, x, Y_RES, RF[2] if half == "p" else RF[3], Y_GND, spots=4)
        side.place(degen_half, x, Y_RES)
    x = x_mirror - 2.5
    side.place(mirror_res, x, Y_RES)
    resistor_ends(side, mirror_res, x, Y_RES, RF[5], Y_GND, spots=2)
    for k, track in ((3, RF[0]), (12, RF[1])):
        x = column(k) - 0.5
        side.place(bias_res, x, Y_RES)
        resistor_ends(side, bias_res, x, Y_RES, track, RF[4], shift=0.3)

    # mirror node capacitor, bottom plate on the gnd rail
    x, y = column(13) - 3.0, Y_GND - 0.4
    side.place(mirror_cap, x, y)
    for i in range(8):
        side.cut(VIA[4], x + 0.2 + i * 1.2, Y_GND)
    side.box(TOPMETAL1, x + 3.0, y + 9.0, x + 4.64, RF[4] + 1.2)
    side.box(METAL[5], x + 3.51, RF[4] - 0.31, x + 4.13, RF[4] + 0.31)
    side.cut(TOPVIA1, x + 3.82, RF[4], 0.42)
    side.cut(VIA[4], x + 3.82, RF[4])

    # loads, interleaved halves
    for i, half in enumerate("pnnp"):
        x = column(6 + i) - 2.0
        resistor_ends(side, load_half, x, Y_LOAD, Y_VDD, IF[0] if half == "p" else IF[1], spots=2)
        side.place(load_half, x, Y_LOAD)
    side.wire(4, left, IF[0], column(15) + 1.0, IF[0])
    side.wire(4, left, IF[1], column(15) + 1.0, IF[1])
    side.label(names["if_p"], 4, left, IF[0])
    side.label(names["if_n"], 4, left, IF[1])

    # IF filter capacitors, bottom plates on the vdd rail
    for i, track in enumerate(IF):
        x, y = column(0) - 2.5 + i * 21.0, IF[1] + 2.2
        side.place(filter_cap, x, y)
        for j in range(14):
            side.cut(VIA[4], x + 0.3 + j * 1.3, Y_VDD)
        tab = x + 3.0 + i * 6.0
        side.box(TOPMETAL1, tab, y + 1.0, tab + 1.64, track - 0.82)
        side.box(METAL[5], tab + 0.51, track - 0.31, tab + 1.13, track + 0.31)
        side.cut(TOPVIA1, tab + 0.82, track, 0.42)
        side.cut(VIA[4], tab + 0.82, track)

    # substrate ties
    for x in TAPS:
        side.place(tap, x - 0.5, Y_GND - 0.5)
        side.stack(x, Y_GND, 1, 4)


I_NAMES = dict(rf_p="rfi_p", rf_n="rfi_n", ibias="igm_i", if_p="ifi_p", if_n="ifi_n", ce_p="cei_p", ce_n="cei_n")
Q_NAMES = dict(rf_p="rfq_p", rf_n="rfq_n", ibias="igm_q", if_p="ifq_p", if_n="ifq_n", ce_p="ceq_p", ce_n="ceq_n")
channel(Side(False), I_NAMES)
channel(Side(True), Q_NAMES)

# ------------------------------------------------------------------------------
# Shared ports on the spine
# ------------------------------------------------------------------------------

spine = Side(False)
spine.label("gnd", 4, 0.0, Y_GND)
spine.label("vdd", 4, 0.0, Y_VDD)
spine.label("lol_p", 4, 0.0, lo_track(15, CG[0], CG[1], "p"))
spine.label("lol_n", 4, 0.0, lo_track(15, CG[0], CG[1], "n"))
spine.label("lou_p", 4, 0.0, lo_track(15, CE[0], CE[1], "p"))
spine.label("lou_n", 4, 0.0, lo_track(15, CE[0], CE[1], "n"))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
