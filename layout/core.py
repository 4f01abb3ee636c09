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
WIRE      = 0.2                 # stubs and tracks, narrow to cut their capacitance
PITCH     = 0.8                 # track pitch in the RF and IF channels
COLUMN    = 6.7                 # HBT pitch, cells abut on pSD
ROW_PITCH = 7.11                # HBT rows, cells abut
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
        self.mirror = mirror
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
        # Ends run 0.15 um past the end point, so that a via there has its end enclosure.
        half, end = width / 2, max(width / 2, 0.15)
        if x1 == x2:
            self.box(METAL[level], x1 - half, min(y1, y2) - end, x1 + half, max(y1, y2) + end)
        else:
            self.box(METAL[level], min(x1, x2) - end, y1 - half, max(x1, x2) + end, y1 + half)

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
# Each channel is a block of four HBT columns beside the LO spine. Rows 0 to 7
# alternate lower and upper quad cells, so that every upper switch sits on the
# lower one that feeds it. Rows -1 and -2 hold the transconductor.

def column(c):
    return -(SPINE + COLUMN / 2 + c * COLUMN)


def row(k):
    return Y_ARRAY + k * ROW_PITCH


Y_GND   = 1.0
Y_RES   = 4.5
Y_ARRAY = 24.0 + 2 * ROW_PITCH
Y_BIAS  = Y_RES + 4.0

# track offsets from a cell's origin
LO_TRACK       = -0.6                  # one LO net a row, just under the emitters
CG_TRACK       = (-2.34, -3.14)        # two cg nets a lower row
CG_SHIELD      = -4.2                  # grounded line under a lower row
NEAR           = -1.14                 # base pin

# transconductor tracks under each row, the pair order swapped between rows
GM_TRACK = {-1: {"rf_p": -1.14, "rf_n": -1.94, "eg_p": -2.74, "eg_n": -3.54},
            -2: {"rf_n": -1.14, "rf_p": -1.94, "eg_n": -2.74, "eg_p": -3.54}}
TOP, TOP_SHIFT = 1.13, 1.93            # collectors, and the two IF nets of an upper row

# common-emitter lines, one per column, joined above the array
CE_LINE = -1.5
Y_CE    = {"ce_n": row(7) + 2.7, "ce_p": row(7) + 3.5}
X_CG    = {"cg_p": column(0) - COLUMN / 2, "cg_n": column(2) - COLUMN / 2}
X_EDGE  = column(3) - COLUMN / 2
X_IF    = {"if_p": X_EDGE - PITCH, "if_n": X_EDGE - 2 * PITCH}
X_SHIELD, Y_SHIELD = -SPINE - 0.35, row(7) + 1.0
X_LO    = column(3) + CE_LINE - 0.7    # LO tracks reach past the outer column's lines

# LO risers on the spine, global x; each net sees the same crossings over both
# channels, and lol_p meets lou_n as lol_n meets lou_p
RISER = {"lol_p": -2.1, "lou_n": -0.7, "lou_p": 0.7, "lol_n": 2.1}

# transconductor nets down the spine edge, channel x
X_DOWN = {"rf_p": -0.5, "rf_n": -1.3, "eg_p": -2.1, "eg_n": -2.9}

BLOCK = {net: row(-2) + CELL_BOTTOM - 0.9 - i * PITCH
         for i, net in enumerate(("eg_p", "eg_n", "rf_p", "rf_n", "ibias", "em"))}
IF = [row(7) + CELL_TOP + 0.5 + i * PITCH for i in range(2)]
Y_LOAD = IF[1] + 1.9
Y_VDD  = Y_LOAD + 7.6

# Columns 0 and 3 hold the ce_p switches and columns 1 and 2 the ce_n ones.
# Each row has one LO net, so the two halves of a pair never run side by side,
# and rows with the other half of the pair repeat the same drawing. Every
# switch's four cells share the array centre.
LOWER = ["adda", "cbbc", "cbbc", "adda"]
UPPER = ["adda", "bccb", "bccb", "adda"]
CE    = "pnnp"

# The net of columns 0 and 3 takes the upper of a row's two cg or IF tracks in
# the lower half of the array and the other one above, so that each LO net
# meets both tracks.
def outer_first(k):
    return k < 4

GM      = {-1: "ppnn", -2: "nnpp"}
SHIFTED = {-1: "n", -2: "p"}            # the half whose cg wire lies on TOP_SHIFT

# collector, base, emitter of each switch
LOWER_NETS = {"a": ("ce_p", "lol_p", "cg_p"), "b": ("ce_n", "lol_n", "cg_p"),
              "c": ("ce_p", "lol_n", "cg_n"), "d": ("ce_n", "lol_p", "cg_n")}
UPPER_NETS = {"a": ("if_p", "lou_p", "ce_p"), "b": ("if_n", "lou_n", "ce_p"),
              "c": ("if_p", "lou_n", "ce_n"), "d": ("if_n", "lou_p", "ce_n")}

LO_TRACKS = {net: [] for net in RISER}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

load_half   = pcell("rppd", w="4u",  l="6.3u")
degen_half  = pcell("rppd", w="10u", l="0.5u")
mirror_res  = pcell("rppd", w="5u",  l="0.5u")
bias_res    = pcell("rppd", w="1u",  l="9.35u")
filter_cap  = pcell("cmim", w="18u", l="18u")
mirror_cap  = pcell("cmim", w="10u", l="10u")
tap         = pcell("ptap1", w="1u", l="1u")


def hbt(side, x, y):
    """One npn13G2 with collector and base stacked to Metal3 and the emitter to Metal3."""
    side.place(npn, x, y)

    # Narrow Metal2 pads that reach away from the emitter's Metal2 keep the
    # collector and base couplings to the emitter node low.
    for px, py, away in ((x + PIN_C[0], y + PIN_C[1], 1), (x + PIN_B[0], y + PIN_B[1], -1)):
        side.cut(VIA[1], px, py)
        side.box(METAL[2], px - 0.15, py - 0.14 * away, px + 0.15, py + 0.35 * away)
        side.cut(VIA[2], px, py + 0.15 * away)
        side.box(METAL[3], px - 0.15, py - 0.15 * away, px + 0.15, py + 0.35 * away)
    ex, ey = x + PIN_E[0], y + PIN_E[1]
    side.cut(VIA[2], ex, ey)
    side.box(METAL[3], ex - 0.15, ey - 0.15, ex + 0.15, ey + 0.15)


def stub(side, x, y_from, y_to):
    side.wire(3, x, y_from, x, y_to)
    side.cut(VIA[3], x, y_to)


def resistor_ends(side, cell, x, y, far, near, spots=1, shift=0.0):
    """Stacks on both Metal1 ends of a PCell, each to a Metal3 stub ending on a track at far or near."""
    for box, track, offset in zip(side.pins(cell, x, y), (near, far), (shift, -shift)):
        width = box.width()
        xs = [box.center().x + offset] if spots == 1 else [box.left + 0.4 + i * (width - 0.8) / (spots - 1) for i in range(spots)]
        for px in xs:
            py = box.center().y
            side.stack(px, py, 1, 3)
            stub(side, px, py, track)


def riser(side, net):
    """Channel x of an LO riser."""
    return -RISER[net] if side.mirror else RISER[net]


# ------------------------------------------------------------------------------
# One channel
# ------------------------------------------------------------------------------

def quads(side, names):
    for r in range(4):
        for k, pattern, nets in ((2 * r, LOWER[r], LOWER_NETS), (2 * r + 1, UPPER[r], UPPER_NETS)):
            y = row(k)
            lower = k % 2 == 0
            lo = nets[pattern[0]][1]
            node = 2 if lower else 0
            outer, inner = nets[pattern[0]][node], nets[pattern[1]][node]
            levels = CG_TRACK if lower else (TOP, TOP_SHIFT)
            level = dict(zip((outer, inner) if outer_first(k) else (inner, outer), levels))
            for c, switch in enumerate(pattern):
                x = column(c)
                net = nets[switch][node]
                hbt(side, x, y)
                stub(side, x + PIN_B[0], y + PIN_B[1], y + LO_TRACK)
                if lower:
                    stub(side, x + PIN_E[0], y, y + level[net])
                    side.wire(3, x + CE_LINE, y + TOP, x, y + TOP)
                else:
                    if level[net] == TOP:
                        side.cut(VIA[3], x, y + TOP)
                    else:
                        stub(side, x, y + TOP, y + TOP_SHIFT)
                    side.wire(3, x + CE_LINE, y, x + PIN_E[0], y)

            side.wire(4, X_LO, y + LO_TRACK, riser(side, lo), y + LO_TRACK)
            if not side.mirror:
                LO_TRACKS[lo].append(y + LO_TRACK)

            # A grounded Metal4 line under each lower row keeps its cg tracks
            # off the IF or cg wires of the row below, which would load one cg
            # net more than the other.
            if lower:
                side.wire(4, X_LO, y + CG_SHIELD, X_SHIELD, y + CG_SHIELD)
                side.cut(VIA[3], X_SHIELD, y + CG_SHIELD)

            # both cg or IF tracks span the row and its risers
            for net, offset in level.items():
                if lower:
                    side.wire(4, column(3) + PIN_E[0], y + offset, column(0) + PIN_E[0], y + offset)
                    side.cut(VIA[3], X_CG[net], y + offset)
                else:
                    side.wire(4, X_IF["if_n"], y + offset, column(0), y + offset)
                    side.cut(VIA[3], X_IF[net], y + offset)

    # common-emitter lines, joined in pairs above the array
    for c, half in enumerate(CE):
        x = column(c) + CE_LINE
        net = "ce_" + half
        side.wire(3, x, row(0) - 1.5, x, Y_CE[net])
        side.cut(VIA[3], x, Y_CE[net])
    for net, y in Y_CE.items():
        ends = [column(c) + CE_LINE for c, half in enumerate(CE) if "ce_" + half == net]
        side.wire(4, min(ends), y, max(ends), y)
        side.label(names[net], 4, max(ends), y)

    # cg risers and IF risers
    # Every ce line and cg riser runs past the LO tracks of the end rows, so that
    # both halves of each LO pair cross it equally often.
    side.wire(3, X_CG["cg_p"], row(-2) + TOP_SHIFT, X_CG["cg_p"], row(7) + 0.5)
    side.wire(3, X_CG["cg_n"], row(-2) + TOP, X_CG["cg_n"], row(7) + 0.5)
    side.label(names["cg_p"], 3, X_CG["cg_p"], row(0) + CG_TRACK[1])
    side.label(names["cg_n"], 3, X_CG["cg_n"], row(0) + CG_TRACK[1])
    side.wire(3, X_IF["if_p"], row(1) + TOP, X_IF["if_p"], IF[0])
    side.wire(3, X_IF["if_n"], row(1) + TOP, X_IF["if_n"], IF[1])
    side.cut(VIA[3], X_IF["if_p"], IF[0])
    side.cut(VIA[3], X_IF["if_n"], IF[1])


def transconductor(side):
    for k, pattern in GM.items():
        y = row(k)
        for c, half in enumerate(pattern):
            x = column(c)
            hbt(side, x, y)
            tracks = GM_TRACK[k]
            if tracks["rf_" + half] == NEAR:
                side.cut(VIA[3], x + PIN_B[0], y + NEAR)
            else:
                stub(side, x + PIN_B[0], y + NEAR, y + tracks["rf_" + half])
            stub(side, x + PIN_E[0], y, y + tracks["eg_" + half])
            if half == SHIFTED[k]:
                stub(side, x, y + TOP, y + TOP_SHIFT)
            else:
                side.cut(VIA[3], x, y + TOP)

        # collectors to the cg risers, each net shifted up in one row so that
        # both see the same surroundings
        if k == -1:
            side.wire(4, column(1), y + TOP, column(0), y + TOP)
            side.wire(4, column(3), y + TOP_SHIFT, column(2), y + TOP_SHIFT)
            side.cut(VIA[3], X_CG["cg_p"], y + TOP)
            side.cut(VIA[3], X_CG["cg_n"], y + TOP_SHIFT)
        else:
            side.wire(4, X_CG["cg_n"], y + TOP, column(0), y + TOP)
            side.wire(4, column(3), y + TOP_SHIFT, X_CG["cg_p"], y + TOP_SHIFT)
            side.cut(VIA[3], X_CG["cg_n"], y + TOP)
            side.cut(VIA[3], X_CG["cg_p"], y + TOP_SHIFT)

        # bases and emitters down the spine edge
        for net, offset in GM_TRACK[k].items():
            side.wire(4, column(3) + PIN_B[0] if net.startswith("rf") else column(3) + PIN_E[0], y + offset,
                      X_DOWN[net], y + offset)
            side.cut(VIA[3], X_DOWN[net], y + offset)
    for net, x in X_DOWN.items():
        side.wire(3, x, row(-1) + GM_TRACK[-1][net], x, BLOCK[net])
        side.cut(VIA[3], x, BLOCK[net])



def bias(side, names):
    """Resistors, mirror and its capacitor in one row under the transconductor, spine outward."""
    cursor = -3.7
    spans = {net: [X_DOWN.get(net, -3.0)] for net in BLOCK}

    for net in ("rf_p", "rf_n"):
        x = cursor - 1.2
        side.place(bias_res, x, Y_RES)
        resistor_ends(side, bias_res, x, Y_RES, BLOCK[net], BLOCK["ibias"], shift=0.3)
        spans[net].append(x)
        spans["ibias"].append(x)
        cursor = x - 1.4

    for half in "pnnp":
        x = cursor - 10.2
        side.place(degen_half, x, Y_RES)
        resistor_ends(side, degen_half, x, Y_RES, BLOCK["eg_" + half], Y_GND, spots=4)
        spans["eg_" + half].append(x)
        cursor = x - 1.4

    x = cursor - 5.2
    side.place(mirror_res, x, Y_RES)
    resistor_ends(side, mirror_res, x, Y_RES, BLOCK["em"], Y_GND, spots=2)
    spans["em"].append(x)
    cursor = x - 1.4

    # mirror input, collector and base both to the ibias track
    x = cursor - 4.0
    hbt(side, x, Y_BIAS)
    stub(side, x, Y_BIAS + TOP, BLOCK["ibias"])
    stub(side, x + PIN_B[0], Y_BIAS + PIN_B[1], BLOCK["ibias"])
    stub(side, x + PIN_E[0], Y_BIAS, BLOCK["em"])
    spans["ibias"].append(x - 0.5)
    spans["em"].append(x - 1.0)
    cursor = x - 4.0

    # mirror node capacitor, bottom plate on the gnd rail
    x, y = cursor - 10.6, Y_GND - 0.4
    side.place(mirror_cap, x, y)
    for i in range(8):
        side.cut(VIA[4], x + 0.2 + i * 1.2, Y_GND)
    track = BLOCK["ibias"]
    side.box(TOPMETAL1, x + 3.0, y + 9.0, x + 4.64, track + 1.2)
    side.box(METAL[5], x + 3.51, track - 0.31, x + 4.13, track + 0.31)
    side.cut(TOPVIA1, x + 3.82, track, 0.42)
    side.cut(VIA[4], x + 3.82, track)
    spans["ibias"].append(x + 3.0)

    for net, xs in spans.items():
        side.wire(4, min(xs) - 0.3, BLOCK[net], max(xs), BLOCK[net])
    for net in ("rf_p", "rf_n", "ibias"):
        side.label(names[net], 4, min(spans[net]), BLOCK[net])
    return x - 1.0


def loads(side, names):
    for i, half in enumerate("pnnp"):
        x = column(i) - 2.0
        resistor_ends(side, load_half, x, Y_LOAD, Y_VDD, IF[0] if half == "p" else IF[1], spots=2)
        side.place(load_half, x, Y_LOAD)
    for track in IF:
        side.wire(4, X_IF["if_n"] - 5.0, track, column(0) + 2.5, track)
    side.label(names["if_p"], 4, X_IF["if_n"] - 5.0, IF[0])
    side.label(names["if_n"], 4, X_IF["if_n"] - 5.0, IF[1])

    # IF filter capacitors over the loads, bottom plates on the vdd rail
    for i, track in enumerate(IF):
        x, y = -3.5 - 18.6 - i * 20.7, IF[1] + 2.2
        side.place(filter_cap, x, y)
        for j in range(14):
            side.cut(VIA[4], x + 0.3 + j * 1.3, Y_VDD)
        tab = x + 3.0 + i * 6.0
        side.box(TOPMETAL1, tab, y + 1.0, tab + 1.64, track - 0.82)
        side.box(METAL[5], tab + 0.51, track - 0.31, tab + 1.13, track + 0.31)
        side.cut(TOPVIA1, tab + 0.82, track, 0.42)
        side.cut(VIA[4], tab + 0.82, track)
    return -3.5 - 18.6 - 20.7 - 1.0


def channel(side, names):
    quads(side, names)
    transconductor(side)
    left = min(bias(side, names), loads(side, names))

    # rails and substrate ties
    side.wire(4, left, Y_GND, 0.0, Y_GND, width=2.0)
    side.wire(4, left, Y_VDD, 0.0, Y_VDD, width=2.0)
    for x in (-4.5, -20.5, -36.5, left + 2.0):
        side.place(tap, x - 0.5, Y_GND - 0.5)
        side.stack(x, Y_GND, 1, 4)

    # Grounded Metal3 and Metal5 lines between the spine and column 0 keep the
    # LO risers off the ce lines, which would otherwise see the nearer half of
    # each pair more.
    side.wire(3, X_SHIELD, Y_GND, X_SHIELD, Y_SHIELD)
    side.cut(VIA[3], X_SHIELD, Y_GND)
    side.wire(5, X_SHIELD, row(0) - 4.3, X_SHIELD, Y_SHIELD)
    for y in (row(0) - 4.3, Y_SHIELD):
        side.stack(X_SHIELD, y, 3, 5)


I_NAMES = dict(rf_p="rfi_p", rf_n="rfi_n", ibias="igm_i", if_p="ifi_p", if_n="ifi_n", ce_p="cei_p", ce_n="cei_n",
               cg_p="cgi_p", cg_n="cgi_n")
Q_NAMES = dict(rf_p="rfq_p", rf_n="rfq_n", ibias="igm_q", if_p="ifq_p", if_n="ifq_n", ce_p="ceq_p", ce_n="ceq_n",
               cg_p="cgq_p", cg_n="cgq_n")
channel(Side(False), I_NAMES)
channel(Side(True), Q_NAMES)

# ------------------------------------------------------------------------------
# LO spine
# ------------------------------------------------------------------------------

# Both risers of a pair span the same rows, so that the halves load alike.
spine = Side(False)
for net, x in RISER.items():
    ys = LO_TRACKS[net]
    pair = LO_TRACKS[net[:-1] + ("n" if net.endswith("p") else "p")]
    spine.wire(5, x, min(ys + pair), x, max(ys + pair))
    for y in ys:
        spine.cut(VIA[4], x, y)
    spine.label(net, 4, x, min(ys))
spine.label("gnd", 4, 0.0, Y_GND)
spine.label("vdd", 4, 0.0, Y_VDD)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
