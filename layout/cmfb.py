# CMFB layout
# Run: klayout -zz -r layout/cmfb.py (KLAYOUT_PATH at the kit's klayout folder); writes build/layout/cmfb.gds.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw                                     # noqa: E402
from draw import box, hline, vline, stack, label, pcell, um, group, ring   # noqa: E402

# sizes (um), from ip/cmfb.sp; every transistor is drawn finger by finger, 1 um a finger
SENSE = (1.0, 8.0)              # xsen, xref: 2 fingers each
TAIL = (1.0, 4.0)               # xtail: 2 fingers
LOAD = (1.0, 4.0)               # xcmdio, xcmdum: 17 fingers each; xcmmir: 5
RSENSE = (0.5, 1544.0)          # rhigh w, l of each of the four sense resistors
PIECES = 32                     # straight pieces a resistor, in series (LVS merges them)
CSENSE = 18.2                   # feed-forward MIM side
PITCH_R = 1.0                   # resistor piece pitch: heads' Metal1 0.54 apart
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
# outp and outn each through 2 x 1544 um of rhigh to the midpoint cm, as 64 straight pieces joined
# by Metal1 at alternate ends; the n string is the p string mirrored about the axis, piece by piece,
# so the two halves of the divider see the same surroundings
YR = 1.0                        # bodies' lower ends
LP = RSENSE[1] / PIECES         # 48.25 um a piece
N = 2 * PIECES                  # pieces a side: outp end at piece 0 (outside), cm at the last
XL = CORE_L - GAP - N * PITCH_R  # p side's piece 0
for side in (1, -1):
    xs = [XL + k * PITCH_R if side == 1 else mx(XL + k * PITCH_R) - RSENSE[0] for k in range(N)]
    for x in xs:
        pcell("rhigh", {"w": um(RSENSE[0]), "l": um(LP), "b": "0"}, x, YR)
    for k in range(N - 1):
        yj = YR + LP + 0.28 if k % 2 == 0 else YR - 0.28     # heads' Metal1 centre
        a, b = sorted((xs[k], xs[k + 1]))
        box("m1", a + 0.02, yj - 0.15, b + 0.48, yj + 0.15)
    # EXTBlock and nSD over the pieces (Magic's GDS drops them); pSD and SalBlock joined across the gaps
    a, b = min(xs), max(xs)
    for layer in ("extblock", "nsd", "psd"):
        box(layer, a - 0.18, YR - 0.61, b + 0.68, YR + LP + 0.61)
    box("salblock", a - 0.2, YR, b + 0.7, YR + LP)
    # cm end: down to the cm line
    x_cm = xs[-1] + 0.25
    vline("m1", x_cm, YR - 0.28, Y_CMBUS, 0.3)
    stack(x_cm, Y_CMBUS, "m1", "m2")
    # output end: down and out to the output's column outside the string
    x_out = xs[0] + 0.25
    vline("m1", x_out, YR - 0.28, Y_CMBUS, 0.3)
    stack(x_out, Y_CMBUS, "m1", "m3")
hline("m2", Y_CMBUS, XL + (N - 1) * PITCH_R + 0.25, mx(XL + (N - 1) * PITCH_R + 0.25), 0.3)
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
    hline("m3", Y_CMBUS, f(X_OUT), f(XL + 0.25), 0.4)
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
