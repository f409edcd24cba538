# Summing-node bias resistor layout
# Run: klayout -zz -r layout/rbias.py (KLAYOUT_PATH at the kit's klayout folder); writes build/layout/rbias.gds.
# Each of the schematic's six 1544 um pieces is one rhigh PCell folded into ten legs, so the extracted
# netlist holds six resistors, each with the PCell's l and b, where straight pieces (at most 1 mm a
# PCell) would give sixty or more; the six keep the schematic's distributed capacitance, lumped at the
# same five inner nodes. A tall cell, about 46 x 160 um: a, b and vss on Metal2 along its bottom edge.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw                                     # noqa: E402
from draw import box, vline, stack, label, pcell, um, bbox, ring   # noqa: E402

# sizes (um), from ip/rbias.sp: six rhigh pieces of w 0.5, l 1544 in series
W = 0.5
PIECES = 6                      # one folded PCell a piece: six extracted devices, as in the schematic
LEGS = 10                       # legs a piece (b = 9 bends, odd so both heads sit at the bottom); more legs
                                # make the cell wider and shorter
L_LEG = 153.79                  # PCell l, one leg. The bends count differently for each reader: the kit
                                # model given the PCell's l and b reads 10 l + 9 x 0.677 = 1544.0 um, the
                                # schematic's length; the extraction (Magic, along the centre line) reads
                                # 10 l + 9 x 1.18 = 1548.5 um, +0.29 % (inside LVS's 1 %), and hands it to the
                                # kit model with b = 0, so the macro simulates 1548.5 um
PS = 0.18                       # leg spacing, the PCell's minimum: legs at a 0.68 um pitch
GAP = 0.5                       # between pieces: neighbouring heads 1 um apart, as in the CMFB's strings
RING = 0.6                      # substrate ring width

PITCH = LEGS * (W + PS) - PS + GAP      # piece pitch
Y_PIN = -1.5                    # via stacks of the two ends, below the heads
MARGIN = 1.0                    # resistor implants to the ring's inner edge

layout, top = draw.new("rbias")

# ---------------------------------------------------------------- the six pieces
# piece k from x = k PITCH, bodies up from y = 0 and both heads at the bottom: its left head (PLUS)
# is the string's a side, its right head (MINUS) joins the next piece's left head through Metal1
cells = [pcell("rhigh", {"w": um(W), "l": um(L_LEG), "b": str(LEGS - 1), "ps": um(PS)}, k * PITCH, 0.0)
         for k in range(PIECES)]
heads = []                      # (left head, right head) Metal1 boxes of each piece, placed
for k, cell in enumerate(cells):
    m1 = sorted((s.dbbox().moved(draw.pya.DVector(k * PITCH, 0)) for s in cell.each_shape(draw.L["m1"])),
                key=lambda b: b.left)
    assert len(m1) == 2, m1
    heads.append((m1[0], m1[-1]))
for k in range(PIECES - 1):
    j = heads[k][1] + heads[k + 1][0]               # the two heads' Metal1 and the span between
    box("m1", j.left, j.bottom, j.right, j.top)

# one pSD, nSD and EXTBlock box over all the pieces, and one SalBlock over their bodies (from y = 0,
# clear of the heads' contacts), closing the gaps between the pieces' own
imp = {layer: draw.pya.DBox() for layer in ("psd", "nsd", "extblock", "salblock")}
for k, cell in enumerate(cells):
    for layer in imp:
        imp[layer] += bbox(cell, layer).moved(draw.pya.DVector(k * PITCH, 0))
for layer in ("psd", "nsd", "extblock"):
    b = imp[layer]
    box(layer, b.left, b.bottom, b.right, b.top)
b = imp["salblock"]
box("salblock", b.left, 0.0, b.right, b.top)

# ---------------------------------------------------------------- ends, ring and ports
X0, Y0 = imp["extblock"].left - MARGIN - RING, Y_PIN - 0.3 - MARGIN - RING
X1, Y1 = imp["extblock"].right + MARGIN + RING, imp["extblock"].top + MARGIN + RING
ring(X0, Y0, X1, Y1)

# a and b: Metal1 down from the end heads to a via stack, Metal2 on down over the ring to the
# bottom edge of the cell (the ring's pSD, 0.1 outside its Metal1); vss: a via stack on the
# ring's bottom side, midway between them, with its Metal2 down to the same edge
ends = {"a": heads[0][0], "b": heads[-1][1]}      # first piece's left head, last piece's right head
for net, head in ends.items():
    x = head.center().x
    vline("m1", x, head.center().y, Y_PIN, 0.3)
    stack(x, Y_PIN, "m1", "m2")
    vline("m2", x, Y_PIN, Y0 + 0.05, 0.3)
    label("m2", net, x, Y0)
x_vss = (ends["a"].center().x + ends["b"].center().x) / 2
stack(x_vss, Y0 + RING / 2, "m1", "m2")
vline("m2", x_vss, Y0 + 0.05, Y0 + RING - 0.15, 0.3)       # 0.3 x 0.7: over Metal2's minimum area
label("m2", "vss", x_vss, Y0)

draw.save()
