# Array layout
# Run: klayout -zz -r layout/array.py (KLAYOUT_PATH at the kit's klayout folder); writes build/layout/array.gds.
import os
import sys

# sizes (um), from ip/array.sp
CIN = (16.28, 16.28)            # Cin unit MIM, w x l
CFB = (16.28, 14.94)            # Cfb0 MIM, w x l
TRIM = 3.6                      # trim unit MIM side
SERIES = 6.75                   # bank series MIM side
PITCH = 18.48                   # matrix pitch; plates 1 um apart
CH1 = (5.0, 5.0, 0.5)           # input chopper wn, wp, l
CH3 = (6.0, 12.0, 0.5)          # feedback chopper wn, wp, l
NOR = (1.0, 2.0, 0.13)          # NOR gate wn, wp, l
INV = (0.5, 1.0, 0.13)          # inverter wn, wp, l
SWITCH = (0.5, 0.5, 0.13)       # trim switch wn, wp, l
RESET = (0.5, 0.5, 0.5)         # summing-node reset wn, wp, l
RESET_OUT = (1.0, 1.0, 0.5)     # output reset wn, wp, l
BITS = 5

# matrix, main rows top to bottom: Cin P and N, Cfb0 F (p) and G (n); each side's Cin is
# point-symmetric about the centre, so both share it, and F and G mirror each other
MATRIX = ["PNPNPNP",
          "NPNPNPN",
          "FNPNPNP",
          "PNPNPNG",
          "NPNPNPN",
          "PNPNPNP"]

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw                                     # noqa: E402
from draw import box, hline, vline, stack, label, pcell, um, group   # noqa: E402

layout, top = draw.new("array")


# ---------------------------------------------------------------- capacitor matrix
def mim(x, y, size):
    """MIM with its MIM layer's lower left corner at (x, y)."""
    pcell("cmim", {"w": um(size[0]), "l": um(size[1])}, x, y)


def cell_origin(row, col):
    return col * PITCH, row * PITCH


NROWS, NCOLS = len(MATRIX) + 2, len(MATRIX[0]) + 2
XC = ((NCOLS - 1) * PITCH + CIN[0]) / 2          # mirror axis of the block
XJ_P, XJ_N = -3.0, 2 * XC + 3.0                  # bottom-plate joins, Metal4
Y_XP, Y_XN, Y_F = 2.3, 7.3, 13.3                 # Metal4 strips in a row
Y_SP, Y_SN = 4.0, 12.0                           # TopMetal2 strips in a row
X_TRUNK_P = 8.0                                  # summing-node trunks, TopMetal2
X_TRUNK_N = 2 * XC - X_TRUNK_P
X_FP, X_VSS, X_VDD, X_RST = -6.0, -9.0, -12.0, -15.0   # left verticals, Metal3
X_FN, X_CLK, X_CLKB = 2 * XC - X_FP, 2 * XC - X_VSS, 2 * XC - X_VDD

# place units and dummies
kinds = {}
for row in range(NROWS):
    for col in range(NCOLS):
        x, y = cell_origin(row, col)
        inner = 0 < row < NROWS - 1 and 0 < col < NCOLS - 1
        kind = MATRIX[NROWS - 2 - row][col - 1] if inner else "D"
        kinds[row, col] = kind
        mim(x, y, CFB if kind in "FG" else CIN)

# join dummies: plates bridged on Metal5 and TopMetal1, tied by TopVia1
for (row, col), kind in kinds.items():
    if kind != "D":
        continue
    x, y = cell_origin(row, col)
    if kinds.get((row, col + 1)) == "D":
        box("m5", x + CIN[0], y - 0.6, x + PITCH, y + CIN[1] + 0.6)
        box("tm1", x + CIN[0], y - 0.05, x + PITCH, y + CIN[1] + 0.05)
        for k in range(3):
            stack(x + CIN[0] + 1.1, y + 3 + 5 * k, "m5", "tm1", {"tm1": 1.7})
    if kinds.get((row + 1, col)) == "D":
        box("m5", x - 0.6, y + CIN[1], x + CIN[0] + 0.6, y + PITCH)
        box("tm1", x - 0.05, y + CIN[1], x + CIN[0] + 0.05, y + PITCH)

# tie dummies to vss at the lower left corner
stack(-0.3, 5.0, "m4", "m5")
hline("m4", 5.0, X_VSS, -0.3, 0.6)
stack(X_VSS, 5.0, "m3", "m4")

# wire each main row: bottom plates on Metal4, top plates on TopMetal2
for row in range(1, NROWS - 1):
    _, y = cell_origin(row, 0)
    cols = {k: [c for c in range(NCOLS) if kinds[row, c] == k] for k in "PNFG"}
    p_cols, n_cols = cols["P"] + cols["F"], cols["N"] + cols["G"]
    for col in cols["P"]:
        stack(col * PITCH - 0.3, y + Y_XP, "m4", "m5")
    for col in cols["N"]:
        stack(col * PITCH + CIN[0] + 0.3, y + Y_XN, "m4", "m5")
    hline("m4", y + Y_XP, XJ_P, max(cols["P"]) * PITCH - 0.3, 0.6)
    hline("m4", y + Y_XN, min(cols["N"]) * PITCH + CIN[0] + 0.3, XJ_N, 0.6)
    for col in p_cols:
        stack(col * PITCH + CIN[0] / 2, y + Y_SP, "tm1", "tm2")
    for col in n_cols:
        stack(col * PITCH + CIN[0] / 2, y + Y_SN, "tm1", "tm2")
    hline("tm2", y + Y_SP, X_TRUNK_P, max(p_cols) * PITCH + CIN[0] / 2, 2.2)
    hline("tm2", y + Y_SN, min(n_cols) * PITCH + CIN[0] / 2, X_TRUNK_N, 2.2)
    # feedback plates: out through the dummy column on Metal3
    for col in cols["F"]:
        stack(col * PITCH - 0.3, y + Y_F, "m3", "m5")
        hline("m3", y + Y_F, X_FP, col * PITCH - 0.3, 0.4)
        Y_FP_CAP = y + Y_F
    for col in cols["G"]:
        stack(col * PITCH + CIN[0] + 0.3, y + Y_F, "m3", "m5")
        hline("m3", y + Y_F, col * PITCH + CIN[0] + 0.3, X_FN, 0.4)
        Y_FN_CAP = y + Y_F

Y_TOP = (NROWS - 1) * PITCH + CIN[1] + 0.6       # matrix top edge
vline("m4", XJ_P, PITCH + Y_XP, Y_TOP + 1.0, 0.6)
vline("m4", XJ_N, PITCH + Y_XN, Y_TOP + 1.0, 0.6)
stack(XJ_P, Y_TOP + 1.0, "m3", "m4")
stack(XJ_N, Y_TOP + 1.0, "m3", "m4")

# ---------------------------------------------------------------- trim banks
# Each bank is one Metal5 plate under the series capacitor and 31 equal units. A bit's units
# sit in rows aligned to the plate's right edge, so every row's TopMetal1 strip runs over its
# own units only and leaves at once for its exit; a vss bar keeps the trim strips away from the
# series capacitor's summing-node side.
ROWS = [(4, 8), (4, 8), (3, 8), (2, 4), (1, 2), (0, 1)]    # (bit, units), top row first
UNIT_PITCH = TRIM + 0.6                      # MIM space 0.6 in both directions
X_SERIES = X_TRUNK_P + 3.0                   # series capacitor, left edge
X_BAR = X_SERIES + SERIES + 1.75             # vss bar, TopMetal1
X_UNIT0 = X_BAR + 4.0                        # first unit column
NCOLUMNS = max(units for _, units in ROWS)
X_PLATE = X_UNIT0 + (NCOLUMNS - 1) * UNIT_PITCH + TRIM + 0.6   # plate's right edge
Y_ROW0 = -16.0                               # top row, MIM bottom
Y_SERIES = Y_ROW0 + (TRIM - UNIT_PITCH) / 2   # series capacitor's centre, level with rows 0 and 1
Y_LINE = -5.0                                # summing-node lines to the reset switches, TopMetal2
Y_BANK_TOP = -10.0
Y_SHIELD_TOP = Y_ROW0 + TRIM + 2.0           # vss strips above and below the rows
Y_SHIELD_BOTTOM = Y_ROW0 - (len(ROWS) - 1) * UNIT_PITCH - 2.1
BANK_BOTTOM = Y_SHIELD_BOTTOM - 1.5
EXIT_X0 = X_PLATE + 2.0
X_SHIELD = EXIT_X0 + BITS * 1.6 + 0.5        # shield trunk, TopMetal2


def mirror_x(x, side):
    return x if side == "p" else 2 * XC - x


def span(x0, x1, side):
    """The p-side interval x0..x1 on the given side, left to right."""
    a, b = mirror_x(x0, side), mirror_x(x1, side)
    return min(a, b), max(a, b)


def place_mim(x, y, size, side):
    """MIM whose p-side lower left corner is (x, y), mirrored on the n side."""
    mim(mirror_x(x, side) - (size[0] if side == "n" else 0), y, size)


def bank(side):
    """Trim bank of one side; returns each bit's exits (x, y)."""
    exits = {}
    # series capacitor, its plate joined to the bank plate, its top to the trunk
    place_mim(X_SERIES, Y_SERIES - SERIES / 2, (SERIES, SERIES), side)
    plate = span(X_SERIES + SERIES, X_UNIT0, side)
    box("m5", plate[0], Y_ROW0 - UNIT_PITCH, plate[1], Y_ROW0 + TRIM)
    strip = span(X_TRUNK_P, X_SERIES + 1.0, side)
    box("tm1", strip[0], Y_SERIES - 0.85, strip[1], Y_SERIES + 0.85)
    stack(mirror_x(X_TRUNK_P, side), Y_SERIES, "tm1", "tm2")
    # units, rows aligned right
    for row, (bit, units) in enumerate(ROWS):
        y = Y_ROW0 - row * UNIT_PITCH
        first = NCOLUMNS - units
        for column in range(first, NCOLUMNS):
            place_mim(X_UNIT0 + column * UNIT_PITCH, y, (TRIM, TRIM), side)
        exit_x = EXIT_X0 + (BITS - 1 - bit) * 1.6
        strip = span(X_UNIT0 + first * UNIT_PITCH + 0.54, exit_x + 0.85, side)
        box("tm1", strip[0], y + 0.54, strip[1], y + TRIM - 0.54)
        stack(mirror_x(exit_x, side), y + TRIM / 2, "m3", "tm1", {"m5": 1.0})
        exits.setdefault(bit, []).append((mirror_x(exit_x, side), y + TRIM / 2))
    # vss bar and strips round the rows
    for y in (Y_SHIELD_TOP, Y_SHIELD_BOTTOM):
        strip = span(X_BAR, X_SHIELD + 0.95, side)
        box("tm1", strip[0], y - 0.82, strip[1], y + 0.82)
        stack(mirror_x(X_SHIELD, side), y, "tm1", "tm2", {"tm1": 1.9, "tm2": 2.2})
    bar = span(X_BAR, X_BAR + 1.64, side)
    box("tm1", bar[0], Y_SHIELD_BOTTOM, bar[1], Y_SHIELD_TOP)
    return exits


# input chopper and its NOR gates; halves mirrored
wn, wp, l = CH1
g1_n = [(wn, l, "inp", "clk_input", "xp"), (wn, l, "xp", "clkb_input", "inn"),
        (wn, l, "inp", "clkb_input", "xn"), (wn, l, "xn", "clk_input", "inn"),
        (NOR[0], NOR[2], "clk_input", "clkb", "vss"), (NOR[0], NOR[2], "vss", "rst", "clk_input"),
        (NOR[0], NOR[2], "clkb_input", "clk", "vss"), (NOR[0], NOR[2], "vss", "rst", "clkb_input")]
g1_p = [(wp, l, "inp", "clkb_input", "xp"), (wp, l, "xp", "clk_input", "inn"),
        (wp, l, "inp", "clk_input", "xn"), (wp, l, "xn", "clkb_input", "inn"),
        (NOR[1], NOR[2], "vdd", "clkb", "nor_a"), (NOR[1], NOR[2], "nor_a", "rst", "clk_input"),
        (NOR[1], NOR[2], "vdd", "clk", "nor_b"), (NOR[1], NOR[2], "nor_b", "rst", "clkb_input")]

# summing-node resets and plate ties
wn, wp, l = RESET
g2_n = [(wn, l, "vicm", "rst", "sp"), (wn, l, "sp", "rst", "sn"), (wn, l, "sn", "rst", "vicm")]
g2_n += [(INV[0], INV[2], "rstb", "rst", "vss")]
g2_p = [(wp, l, "vicm", "rstb", "sp"), (wp, l, "sp", "rstb", "sn"), (wp, l, "sn", "rstb", "vicm"),
        (INV[1], INV[2], "rstb", "rst", "vdd")]

# feedback chopper, trim switches, bit inverters, output reset
wn, wp, l = CH3
g3_n = [(wn, l, "outn", "clk", "fp"), (wn, l, "fp", "clkb", "outp"),
        (wn, l, "outn", "clkb", "fn"), (wn, l, "fn", "clk", "outp")]
g3_p = [(wp, l, "outn", "clkb", "fp"), (wp, l, "fp", "clk", "outp"),
        (wp, l, "outn", "clk", "fn"), (wp, l, "fn", "clkb", "outp")]
g3_n += [(RESET_OUT[0], RESET_OUT[2], "outp", "rst", "outn")]
g3_p += [(RESET_OUT[1], RESET_OUT[2], "outp", "rstb", "outn")]
for b in range(BITS):
    wn, wp, l = SWITCH
    for s, f in (("p", "fp"), ("n", "fn")):
        g3_n += [(wn, l, "trim_%s%d" % (s, b), "t%d" % b, f), (wn, l, "trim_%s%d" % (s, b), "t%db" % b, "vss")]
        g3_p += [(wp, l, "trim_%s%d" % (s, b), "t%db" % b, f)]
    g3_n += [(INV[0], INV[2], "t%db" % b, "t%d" % b, "vss")]
    g3_p += [(INV[1], INV[2], "t%db" % b, "t%d" % b, "vdd")]

# ---------------------------------------------------------------- floorplan
exits_p = bank("p")
exits_n = bank("n")
bits = range(BITS)
Y_BUS_B = BANK_BOTTOM - 3.0                       # bus below the banks, Metal4 horizontals
Y_BUS_T = Y_TOP + 3.0                           # bus above the matrix
bus_b = ["vss", "vdd", "rst", "rstb", "clk", "clkb", "fp", "fn"] + \
        ["trim_p%d" % b for b in bits] + ["trim_n%d" % b for b in bits]
yb = {net: Y_BUS_B - i * 1.0 for i, net in enumerate(bus_b)}
bus_t = ["xp", "xn", "vss", "vdd", "rst", "clk", "clkb"]
yt = {net: Y_BUS_T + i * 1.0 for i, net in enumerate(bus_t)}

# group 2 between the banks
order2 = ["sp", "vicm", "rst", "rstb", "vss", "vdd", "sn"]
reach2 = {"sp": [Y_LINE], "sn": [Y_LINE], "rst": [yb["rst"]], "rstb": [yb["rstb"]],
          "vss": [yb["vss"]], "vdd": [yb["vdd"]], "vicm": [Y_BANK_TOP]}
cols2, _ = group(X_SHIELD + 2.0, BANK_BOTTOM + 0.5, g2_n, g2_p, order2, reach2)
for net, trunk in (("sp", X_TRUNK_P), ("sn", X_TRUNK_N)):
    hline("tm2", Y_LINE, trunk, cols2[net], 2.2)
    stack(cols2[net], Y_LINE, "m3", "tm2", {"m5": 1.0, "tm1": 2.2})
vline("tm2", X_TRUNK_P, Y_SERIES - 1.0, (NROWS - 2) * PITCH + Y_SP, 4.0)
vline("tm2", X_TRUNK_N, Y_SERIES - 1.0, (NROWS - 2) * PITCH + Y_SN, 4.0)

# group 3 below the bus
order3 = ["outn", "fp", "outp", "fn", "clk", "clkb", "rst", "rstb", "vss", "vdd"] + \
         ["trim_p%d" % b for b in bits] + ["trim_n%d" % b for b in bits] + \
         ["t%d" % b for b in bits] + ["t%db" % b for b in bits]
reach3 = {net: [yb[net]] for net in bus_b}
G3_Y0 = Y_BUS_B - len(bus_b) * 1.0 - 66.0
for net in ["outn", "outp"] + ["t%d" % b for b in bits]:
    reach3[net] = [G3_Y0 - 1.0]
cols3, g3_top = group(62.0, G3_Y0, g3_n, g3_p, order3, reach3)
assert g3_top < yb[bus_b[-1]] - 1.0, g3_top

# group 1 above the matrix
order1 = ["inp", "xp", "inn", "xn", "clk_input", "clkb_input", "nor_a", "nor_b", "clk", "clkb", "rst", "vss", "vdd"]
G1_Y0 = Y_BUS_T + len(bus_t) * 1.0 + 2.0
reach1 = {net: [yt[net]] for net in bus_t}
reach1["inp"] = reach1["inn"] = [G1_Y0 + 40.0]
cols1, g1_top = group(50.0, G1_Y0, g1_n, g1_p, order1, reach1)

# global verticals on Metal3, left and right of the matrix
verticals = {"fp": (X_FP, Y_FP_CAP, yb["fp"]), "vss": (X_VSS, yb["vss"], yt["vss"]),
             "vdd": (X_VDD, yb["vdd"], yt["vdd"]), "rst": (X_RST, yb["rst"], yt["rst"]),
             "fn": (X_FN, Y_FN_CAP, yb["fn"]), "clk": (X_CLK, yb["clk"], yt["clk"]),
             "clkb": (X_CLKB, yb["clkb"], yt["clkb"])}
for net, (x, y0, y1) in verticals.items():
    vline("m3", x, y0, y1, 0.4)
vline("m3", XJ_P, Y_TOP + 1.0, yt["xp"], 0.4)
vline("m3", XJ_N, Y_TOP + 1.0, yt["xn"], 0.4)
for b in bits:
    for s, exits in (("p", exits_p), ("n", exits_n)):
        x, y = max(exits[b], key=lambda point: point[1])
        vline("m3", x, y, yb["trim_%s%d" % (s, b)], 0.4)


def bus(rows, net, xs):
    """One Metal4 horizontal of a bus, joined to the Metal3 verticals at xs."""
    y = rows[net]
    hline("m4", y, min(xs), max(xs), 0.5)
    for x in xs:
        stack(x, y, "m3", "m4")


for net in bus_b:
    xs = [cols3[net]]
    if net in verticals:
        xs.append(verticals[net][0])
    if net in cols2:
        xs.append(cols2[net])
    if net.startswith("trim_"):
        xs.append((exits_p if net[5] == "p" else exits_n)[int(net[6])][0][0])
    bus(yb, net, xs)
for side in "pn":                               # shields to vss
    x = mirror_x(X_SHIELD, side)
    vline("tm2", x, Y_SHIELD_TOP, yb["vss"], 2.2)
    stack(x, yb["vss"], "m4", "tm2")
    hline("m4", yb["vss"], x, cols3["vss"], 0.5)
for net in bus_t:
    xs = [cols1[net]]
    xs.append({"xp": XJ_P, "xn": XJ_N}.get(net) or verticals[net][0])
    bus(yt, net, xs)

# ---------------------------------------------------------------- ports
label("m3", "inp", cols1["inp"], G1_Y0 + 40.0)
label("m3", "inn", cols1["inn"], G1_Y0 + 40.0)
for net in ["outp", "outn"] + ["t%d" % b for b in bits]:
    label("m3", net, cols3[net], G3_Y0 - 1.0)
label("tm2", "sp", X_TRUNK_P, (NROWS - 2) * PITCH + Y_SP)
label("tm2", "sn", X_TRUNK_N, (NROWS - 2) * PITCH + Y_SN)
label("m3", "vicm", cols2["vicm"], Y_BANK_TOP)
for net in ("vss", "vdd", "rst", "clk", "clkb"):
    label("m3", net, verticals[net][0], verticals[net][2])

draw.save()
