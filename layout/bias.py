# Bias block layout
# Run: klayout -zz -r layout/bias.py (KLAYOUT_PATH at the kit's klayout folder); writes build/layout/bias.gds.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw                                     # noqa: E402
from draw import box, hline, vline, stack, label, pcell, um, group, ring   # noqa: E402

# sizes (um), from ip/bias.sp
DIODE = (2.0, 2.0)              # reference diodes w, l: the pb unit cell, one finger each
RFIL = (0.5, 96.0)              # rppd filter w, total l
PIECES = 3                      # drawn as straight pieces in series (LVS merges them)
CFIL = 36.0                     # filter MIM side
PITCH_R = 1.0                   # resistor piece pitch: poly 0.5 wide, heads' Metal1 0.54 apart
RING = 0.6                      # substrate ring width

layout, top = draw.new("bias")

# ---------------------------------------------------------------- floorplan
Y_IB = 1.5                      # Metal4 link from the filter's ib end to the ib column
Y_VDD = 3.5                     # Metal4 link from the MIM's bottom plate to the vdd column
XR, YR = 19.5, 3.0              # first resistor piece, lower end of its body
LP = RFIL[1] / PIECES           # 32 um a piece
XM, YM = XR + 6.0, 5.0          # filter MIM, lower left corner of its MIM layer
Y_TOP = YM + CFIL + 1.5         # ports' row along the top
X0, Y0, X1, Y1 = -2.5, -2.5, XM + CFIL + 2.5, Y_TOP + 1.5    # substrate ring, outer edge

# reference diodes: one row, each a single 2 um finger, the unit cell that the OTA's sources copy
# finger by finger (the same width a finger keeps narrow-width effects out of the ratio); the two
# mirrored about the row's centre (A B), so the pair's centroid is the row's centre, with a
# shorted dummy at each end so both diodes see the same poly on either side
dummy = (DIODE[0], DIODE[1], "vdd", "vdd", "vdd")
pmos = [dummy, (DIODE[0], DIODE[1], "vdd", "ib", "ib"), (DIODE[0], DIODE[1], "ib", "ib", "vdd"), dummy]
order = ["ib", "vss", "vdd"]
reach = {"ib": [Y_IB, Y_TOP], "vss": [Y0 + RING / 2, Y_TOP], "vdd": [Y_VDD, Y_TOP]}
cols, group_top = group(0.0, 0.0, [], pmos, order, reach)
assert max(cols.values()) < XR - 1.5, cols

# filter resistor: straight rppd pieces beside the diodes, joined in series by Metal1 at
# alternate ends; piece 0's lower end is ib, the last piece's far end is pb
for k in range(PIECES):
    pcell("rppd", {"w": um(RFIL[0]), "l": um(LP), "b": "0"}, XR + k * PITCH_R, YR)
for k in range(PIECES - 1):
    yj = YR + LP + 0.28 if k % 2 == 0 else YR - 0.28     # heads' Metal1 centre
    box("m1", XR + k * PITCH_R + 0.02, yj - 0.15, XR + (k + 1) * PITCH_R + 0.48, yj + 0.15)
# EXTBlock over the pieces (Magic's GDS drops it); pSD and SalBlock joined across the gaps
x_last = XR + (PIECES - 1) * PITCH_R
box("extblock", XR - 0.2, YR - 0.61, x_last + 0.7, YR + LP + 0.61)
box("psd", XR - 0.18, YR - 0.61, x_last + 0.68, YR + LP + 0.61)
box("salblock", XR - 0.2, YR, x_last + 0.7, YR + LP)

# ib end: down to a Metal4 link into the ib column
xr0 = XR + 0.25
vline("m1", xr0, YR - 0.28, Y_IB, 0.3)
stack(xr0, Y_IB, "m1", "m4")
hline("m4", Y_IB, cols["ib"], xr0, 0.4)
stack(cols["ib"], Y_IB, "m3", "m4")

# pb end: up and across to the MIM's top plate (TopMetal1), whose tab leaves the bottom plate
x_pb = XR + (PIECES - 1) * PITCH_R + 0.25
y_pb = YR + LP + 1.3 if (PIECES - 1) % 2 == 0 else YR - 1.3
vline("m1", x_pb, YR + LP + 0.28, y_pb, 0.3)
stack(x_pb, y_pb, "m1", "m3")
X_PBV = XM - 2.0                # via stack to TopMetal1, clear of the bottom plate's Metal5
hline("m3", y_pb, x_pb, X_PBV, 0.4)
stack(X_PBV, y_pb, "m3", "tm1")
box("tm1", X_PBV - 0.85, y_pb - 1.0, XM + 1.0, y_pb + 1.0)
vline("m3", X_PBV, y_pb, Y_TOP, 0.4)

# filter MIM: 2 pF from pb to vdd, bottom plate (Metal5) on vdd through a tab below it
pcell("cmim", {"w": um(CFIL), "l": um(CFIL)}, XM, YM)
box("m5", XM + 1.0, Y_VDD - 0.5, XM + 3.0, YM)
stack(XM + 2.0, Y_VDD, "m4", "m5")
hline("m4", Y_VDD, cols["vdd"], XM + 2.0, 0.4)
stack(cols["vdd"], Y_VDD, "m3", "m4")

# substrate ring round the block, on vss
ring(X0, Y0, X1, Y1)
stack(cols["vss"], Y0 + RING / 2, "m1", "m3")

# ---------------------------------------------------------------- ports, along the top
for net in ("ib", "vss", "vdd"):
    label("m3", net, cols[net], Y_TOP)
label("m3", "pb", X_PBV, Y_TOP)

draw.save()
