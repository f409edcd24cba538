# CMFB layout
# Run: klayout -zz -r layout/cmfb.py (KLAYOUT_PATH at the kit's klayout folder); writes build/layout/cmfb.gds.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw                                     # noqa: E402
from draw import box, hline, vline, stack, label, pcell, um, bbox, group, ring   # noqa: E402
import pya                                      # noqa: E402

# sizes (um), from ip/cmfb.sp; every transistor is drawn finger by finger, 1 um a finger
SENSE = (1.0, 8.0)              # xsen, xref: 2 fingers each
TAIL = (1.0, 4.0)               # xtail: 2 fingers
LOAD = (1.0, 4.0)               # xcmdio, xcmdum: 17 fingers each; xcmmir: 5
RSENSE = (0.5, 1544.0)          # rhigh w, l of each of the four sense resistors
LEGS = 24                       # each resistor one rhigh PCell folded into 24 legs (b = 23, odd: both
                                # heads at the bottom), so the extraction holds the schematic's four
                                # devices; as 128 straight pieces they made the clocked bench at tt take
                                # 93 s on one thread instead of 71 s
PS = 0.18                       # leg spacing, the PCell's minimum: legs at a 0.68 um pitch
L_LEG = 63.20                   # PCell l, one leg. The extraction (Magic, along the centre line) reads
                                # 24 l + 23 x 1.18 = 1543.9 um, the schematic's 1544, and hands it to the
                                # kit model with b = 0, so that is what the macro simulates (the model
                                # given the PCell's l and b would read 24 l + 23 x 0.677 = 1532.4 um)
GAP_R = 0.5                     # between the two resistors of a side: neighbouring heads 1 um apart
CSENSE = 18.2                   # feed-forward MIM side
RING = 0.6                      # substrate ring width
GAP = 3.0                       # strings to the transistors
CAP_GAP = 6.0                   # between the two MIMs, about the axis

layout, top = draw.new("cmfb")

# ---------------------------------------------------------------- transistors
# sense row: xsen (A) and xref (B) common-centroid A B B A, every finger with its source on the
# left so that all four see the same implant tilt; a shorted dummy of the same length at each end;
# the tail's two fingers beside them, ending in a dummy
A = SENSE + ("cms", "cm", "cmx")
B = SENSE + ("cms", "vocm", "cmd")
T = TAIL + ("vss", "nb", "cms")
DUM_S = SENSE + ("vss", "vss", "vss")
DUM_T = TAIL + ("vss", "vss", "vss")
nmos = [DUM_S, A, B, B, A, DUM_S, T, T, DUM_T]

# load mirror: diode (D, 17), dummy (X, 17) and mirror (M, 5) interdigitated in three rows of 13,
# each row symmetric about its centre and the outer rows equal, so all three share one centroid:
# the 5:17 ratio and the pair's equal drain loads hold against gradients both ways; a shorted
# dummy at each row's end
D = LOAD + ("vdd", "cmd", "cmd")
X = LOAD + ("vdd", "cmx", "cmx")
M = LOAD + ("vdd", "cmd", "cmc")
DUM_L = LOAD + ("vdd", "vdd", "vdd")
ROWS = ["DXDXDXMXDXDXD", "XDDMXXMDDMXXD", "DXDXDXMXDXDXD"]
assert all(sum(r.count(k) for r in ROWS) == n for k, n in (("D", 17), ("X", 17), ("M", 5)))

Y_CMBUS = -1.5                  # cm between the two strings' inner ends, Metal2
Y_PORT_B = -3.0                 # ports along the bottom
Y_RING_B = -4.5                 # substrate ring, outer edge

order_n = ["cms", "cmx", "cmd", "cm", "vocm", "nb", "vss", "vdd"]
reach_n = {"cm": [Y_CMBUS], "vocm": [Y_PORT_B], "nb": [Y_PORT_B], "vss": [Y_RING_B + RING / 2]}
cols_n, top_n = group(0.0, 0.0, nmos, [], order_n, reach_n)
Y_JOG = {"cmd": top_n + 0.6, "cmx": top_n + 1.3, "vdd": top_n + 2.0}   # Metal4 to the load rows
for net, y in Y_JOG.items():
    vline("m3", cols_n[net], 0.0, y, 0.3)
    stack(cols_n[net], y, "m3", "m4")

cols_p, y = None, top_n + 2.7
tops = []
for row in ROWS:
    pmos = [DUM_L] + [{"D": D, "X": X, "M": M}[k] for k in row] + [DUM_L]
    cols, y_top = group(0.0, y, [], pmos, ["cmd", "cmx", "cmc", "vss", "vdd"], {})
    assert cols_p is None or cols == cols_p, (cols, cols_p)      # the rows' columns line up
    cols_p = cols
    tops.append(y_top)
    y = y_top + 1.0
CORE_TOP = tops[-1]
CORE_L, CORE_R = -1.0, max(cols_p.values()) + 0.5
XC = (CORE_L + CORE_R) / 2      # the block's axis: strings and MIMs mirror about it


def mx(x):
    return 2 * XC - x


# ---------------------------------------------------------------- sense strings
# outp and outn each through 2 x 1544 um of rhigh to the midpoint cm: on each side two folded
# PCells, the output's end at the outer one's outer head, joined to the inner one at the bottom by
# Metal1, whose inner head is cm; the n side is the p side mirrored about the axis, so the two
# halves of the divider see the same surroundings
YR = 1.0                        # bodies' lower ends
W_R = LEGS * (RSENSE[0] + PS) - PS                  # one resistor's width
XL = CORE_L - GAP - 2 * W_R - GAP_R                 # p side's outer resistor, left edge
for side in (1, -1):
    heads, imp = [], {layer: pya.DBox() for layer in ("psd", "nsd", "extblock", "salblock")}
    for k in range(2):
        x = XL + k * (W_R + GAP_R)
        t = pya.DTrans(pya.DVector(x, YR)) if side == 1 else pya.DTrans(pya.DVector(mx(x), YR)) * pya.DTrans.M90
        cell = layout.create_cell("rhigh", "SG13_dev", {"w": um(RSENSE[0]), "l": um(L_LEG), "b": str(LEGS - 1),
                                                        "ps": um(PS)})
        top.insert(pya.DCellInstArray(cell.cell_index(), t))
        m1 = sorted((t * sh.dbbox() for sh in cell.each_shape(draw.L["m1"])), key=lambda b: side * b.center().x)
        assert len(m1) == 2, m1
        heads.append((m1[0], m1[-1]))               # (outer head, inner head) on this side
        for layer in imp:
            imp[layer] += t * bbox(cell, layer)
    j = heads[0][1] + heads[1][0]                   # the middle node: outer's inner head to inner's outer head
    box("m1", j.left, j.bottom, j.right, j.top)
    # EXTBlock, nSD and pSD over both resistors (Magic's GDS drops the first two), SalBlock over
    # their bodies, closing the gap between them
    for layer in ("psd", "nsd", "extblock"):
        b = imp[layer]
        box(layer, b.left, b.bottom, b.right, b.top)
    b = imp["salblock"]
    box("salblock", b.left, YR, b.right, b.top)
    # cm end: down to the cm line
    x_cm = heads[1][1].center().x
    vline("m1", x_cm, heads[1][1].center().y, Y_CMBUS, 0.3)
    stack(x_cm, Y_CMBUS, "m1", "m2")
    # output end: down to a via stack, out to the output's column outside the string
    x_out = heads[0][0].center().x
    vline("m1", x_out, heads[0][0].center().y, Y_CMBUS, 0.3)
    stack(x_out, Y_CMBUS, "m1", "m3")
    if side == 1:
        X_CM, X_OUT_END = x_cm, x_out
hline("m2", Y_CMBUS, X_CM, mx(X_CM), 0.3)
stack(cols_n["cm"], Y_CMBUS, "m2", "m3")

# ---------------------------------------------------------------- feed-forward MIMs
# 0.5 pF from each output to cm, mirrored about the axis above the transistors; top plates
# (cm) joined across the axis on TopMetal1, bottom plates (outp, outn) out through Metal5 tabs
YCAP = CORE_TOP + 3.0
Y_CAPMID = YCAP + CSENSE / 2
X_CAP_P = XC - CAP_GAP / 2 - CSENSE             # p MIM's lower left corner
pcell("cmim", {"w": um(CSENSE), "l": um(CSENSE)}, X_CAP_P, YCAP)
pcell("cmim", {"w": um(CSENSE), "l": um(CSENSE)}, mx(X_CAP_P + CSENSE), YCAP)
box("tm1", XC - CAP_GAP / 2 - 1.0, Y_CAPMID - 1.0, XC + CAP_GAP / 2 + 1.0, Y_CAPMID + 1.0)
stack(XC, Y_CAPMID, "m4", "tm1")
stack(XC, Y_CMBUS, "m2", "m4")
vline("m4", XC, Y_CMBUS, Y_CAPMID, 0.4)
X_OUT = XL - 1.2                                 # output columns, outside the strings
for side in (1, -1):
    f = (lambda x: x) if side == 1 else mx
    x_tab = f(X_CAP_P - 2.0)
    box("m5", min(f(X_CAP_P), x_tab) - 0.5, Y_CAPMID - 1.0, max(f(X_CAP_P), x_tab) + 0.5, Y_CAPMID + 1.0)
    stack(x_tab, Y_CAPMID, "m4", "m5")
    hline("m4", Y_CAPMID, f(X_OUT), x_tab, 0.4)        # Metal4: over the load rows' columns
    stack(f(X_OUT), Y_CAPMID, "m3", "m4")
    hline("m3", Y_CMBUS, f(X_OUT), f(X_OUT_END), 0.4)
    vline("m3", f(X_OUT), Y_CMBUS, Y_CAPMID, 0.4)

# ---------------------------------------------------------------- load rows to the sense row
Y_PORT_T = YCAP + CSENSE + 2.0  # ports along the top
Y_RING_T = Y_PORT_T + 1.5
for net, y in Y_JOG.items():
    hline("m4", y, cols_n[net], cols_p[net], 0.3)
    stack(cols_p[net], y, "m3", "m4")
# load rows' columns: cmd and cmx from their jogs through the three rows, cmc and vdd to the
# top ports, vss to the ring
span = {"cmd": Y_JOG["cmd"], "cmx": Y_JOG["cmx"], "vdd": Y_JOG["vdd"], "cmc": top_n + 3.0,
        "vss": top_n + 3.0}
for net, y0 in span.items():
    y1 = Y_RING_T - RING / 2 if net == "vss" else Y_PORT_T if net in ("cmc", "vdd") else tops[-1] - 1.0
    vline("m3", cols_p[net], y0, y1, 0.3)
stack(cols_p["vss"], Y_RING_T - RING / 2, "m1", "m3")
stack(cols_n["vss"], Y_RING_B + RING / 2, "m1", "m3")

# substrate ring round the block, on vss
X_RING_L = X_OUT - 2.0
ring(X_RING_L, Y_RING_B, mx(X_RING_L), Y_RING_T)

# ---------------------------------------------------------------- ports
for net in ("vocm", "nb", "vss"):
    label("m3", net, cols_n[net], Y_PORT_B)
for net in ("cmc", "vdd"):
    label("m3", net, cols_p[net], Y_PORT_T)
label("m3", "outp", X_OUT, Y_CAPMID)
label("m3", "outn", mx(X_OUT), Y_CAPMID)

draw.save()
