# Ripple-reduction loop layout
# Run: klayout -zz -r layout/rrl.py (KLAYOUT_PATH at the kit's klayout folder); writes build/layout/rrl.gds.
#
# Floorplan. Every half of the differential path is drawn once for the p side (x < 0) and mirrored
# about x = 0 onto the n side, nets swapped (sump <-> sumn, intp <-> intn, ...): the integrators,
# CH4's halves, Gm3's pair. Rows of transistors (bands), bottom to top: the integrators' loads in
# two rows; their pull-in and reset NMOS with CH4's NMOS; every PMOS whose well is vdd (tails,
# leak return, reset PMOS, CH4's PMOS, the reset inverter); then the integrators' input pairs, Gm3's
# pair and the common-mode amplifier's pair in two rows, each on a well of its own source net.
# Gm3's degeneration resistors stand in the middle of the NMOS rows. In a band every source/drain
# strip rises on Metal1 to its net's Metal2 track above the devices and every gate falls to its
# net's Metal2 track below them; nets whose tracks do not overlap share a row. Each net's tracks
# meet on its Metal3 column. The four MIMs lie over the upper bands, Cint outside and Csense
# inside, on Metal5 and TopMetal1 only; the block's own wiring stays on Metal1 to Metal3 (Metal4
# only in the via stacks to the plates).
# Ports: outp, outn, d1p, d1n on the top edge; clk, clkb, rst, vicm, bias, cmdrive, cmcontrol, vdd
# and vss on the bottom edge, all on Metal3.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw                                     # noqa: E402
from draw import box, hline, vline, stack, label, um, ring   # noqa: E402
import pya                                      # noqa: E402

layout, top = draw.new("rrl")

TRACK = 0.62                    # Metal2 track pitch
GAPX = 0.9                      # least gap between two tracks in one row
RING = 0.6                      # substrate ring width

PAIRS = [("sensep", "sensen"), ("sump", "sumn"), ("intp", "intn"), ("mirrorp", "mirrorn"),
         ("tailp", "tailn"), ("outp", "outn"), ("d1p", "d1n"), ("sourcep", "sourcen")]
SWAP = {a: b for a, b in PAIRS}
SWAP.update({b: a for a, b in PAIRS})


def flip(net):
    """The other side's net of a differential one; a shared net stays."""
    return SWAP.get(net, net)


# ---------------------------------------------------------------- Metal3 columns
# p side at negative x, mirrored; shared nets near the axis, one column each, those with a port
# running down to the bottom edge. cmfbtail has one column in each of its two wells. The clocks keep
# off Gm3's resistors and 6.8 um from CH4's sense columns, past the reset inverter.
COLUMNS = {"d1p": [-0.4], "d1n": [0.4], "sourcep": [-1.2], "sourcen": [1.2], "gm3tail": [-2.0],
           "sense": [-3.6], "cmdrive": [-4.4], "cmcontrol": [-5.2], "vicm": [-6.0], "bias": [-6.8],
           "vdd": [6.0], "vss": [6.8], "rst": [15.2], "rstb": [16.0], "clk": [18.4], "clkb": [19.2],
           "cmfbtail": [-8.4, 8.4], "sensep": [-11.6], "sensen": [11.6], "outp": [-15.0], "outn": [15.0],
           "mirrorp": [-22.4], "mirrorn": [22.4], "intp": [-23.4], "intn": [23.4],
           "sump": [-24.2], "sumn": [24.2], "tailp": [-25.6], "tailn": [25.6]}
reach = {}                      # (net, column x) -> heights that the column must reach


def reach_at(net, x, y):
    reach.setdefault((net, x), set()).add(round(y, 3))


def cols_for(net, xs):
    """The columns a net's track joins: the nearest one to its strips on each side of the axis."""
    cols = COLUMNS[net]
    out = set()
    for group in ([x for x in xs if x < 0], [x for x in xs if x >= 0]):
        if group:
            c = (min(group) + max(group)) / 2
            out.add(min(cols, key=lambda k: abs(k - c)))
    return sorted(out)


# ---------------------------------------------------------------- transistors
CELLS = {}


def mos_cell(kind, w, l, ng):
    """The kit's PCell and its geometry: Activ box, strip centres, fingers, top of the strips'
    Metal1 and bottom of the gate poly, in the cell's own coordinates."""
    key = (kind, w, l, ng)
    if key not in CELLS:
        cell = layout.create_cell(kind, "SG13_dev", {"w": um(w), "l": um(l), "ng": str(ng)})
        activ = pya.DBox()
        for s in cell.each_shape(draw.L["activ"]):
            activ += s.dbbox()
        m1 = [s.dbbox() for s in cell.each_shape(draw.L["m1"])]
        strips = sorted({round(b.center().x, 3) for b in m1})
        fingers = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3))
                          for s in cell.each_shape(draw.L["gatpoly"])})
        poly_bottom = min(s.dbbox().bottom for s in cell.each_shape(draw.L["gatpoly"]))
        assert len(strips) == ng + 1 and len(fingers) == ng, (key, strips, fingers)
        CELLS[key] = (cell, activ, strips, fingers, max(b.top for b in m1), poly_bottom)
    return CELLS[key]


class Dev:
    """One PCell of a band: its strips' nets left to right and each finger's gate net."""

    def __init__(self, kind, w, l, ng, x, strips, gates):
        gates = [gates] * ng if isinstance(gates, str) else list(gates)
        assert len(strips) == ng + 1 and len(gates) == ng, (kind, w, l, ng, strips, gates)
        self.kind, self.w, self.l, self.ng, self.x = kind, w, l, ng, x
        self.strips, self.gates = list(strips), gates
        self.geo = mos_cell(kind, w, l, ng)

    @property
    def width(self):
        return self.geo[1].right

    def mirrored(self):
        """The same device mirrored about x = 0, on the other side's nets."""
        return Dev(self.kind, self.w, self.l, self.ng, -self.x - self.width,
                   [flip(n) for n in self.strips[::-1]], [flip(g) for g in self.gates[::-1]])


def both(devs):
    return devs + [d.mirrored() for d in devs]


def overlap(a, b):
    return a[0] < b[1] + GAPX and b[0] < a[1] + GAPX


def pack(items):
    """Rows for the nets' tracks: net -> list of x on it. Each track spans its points and its
    columns; tracks that keep GAPX apart share a row, a net and its mirror image always together
    when they can. Returns net -> (row, lo, hi, columns) and the number of rows."""
    spans = {}
    for net, xs in items.items():
        cs = cols_for(net, xs)
        lo, hi = min(xs + cs), max(xs + cs)
        if hi - lo < 0.5:               # Metal2 area
            hi = lo + 0.5
        spans[net] = (lo, hi, cs)
    rows, out = [], {}
    order = sorted(spans, key=lambda n: (-(spans[n][1] - spans[n][0]), min(n, flip(n))))
    for net in order:
        if net in out:
            continue
        group = [net]
        if flip(net) != net and flip(net) in spans and not overlap(spans[net], spans[flip(net)]):
            group.append(flip(net))
        r = 0
        while r < len(rows) and any(overlap(spans[g], iv) for g in group for iv in rows[r]):
            r += 1
        if r == len(rows):
            rows.append([])
        for g in group:
            rows[r].append(spans[g][:2])
            out[g] = (r,) + spans[g]
    return out, len(rows)


def band(y_tap, devs, rails=()):
    """A row of devices above the tap row at y_tap: gate tracks, devices, source/drain tracks.
    rails: (x0, x1, net) of the tap row above; a strip on that net inside it rises straight to
    it. Returns the y of the tap row above."""
    gates, sds, rail_strips = {}, {}, []
    for d in devs:
        cell, activ, sx, fingers, m1top, pbot = d.geo
        d.strip_x = [d.x + x for x in sx]
        d.runs = []
        i = 0
        while i < d.ng:                 # runs of neighbouring fingers on one gate net
            j = i
            while j + 1 < d.ng and d.gates[j + 1] == d.gates[i]:
                j += 1
            gx = d.x + (fingers[i][0] + fingers[j][1]) / 2
            d.runs.append((d.gates[i], i, j, gx))
            gates.setdefault(d.gates[i], []).append(gx)
            i = j + 1
        for x, net in zip(d.strip_x, d.strips):
            if any(a <= x <= b and net == n for a, b, n in rails):
                rail_strips.append(x)
            else:
                sds.setdefault(net, []).append(x)
    g_rows, ng_rows = pack(gates)
    s_rows, ns_rows = pack(sds)
    y_dev = y_tap + 1.2 + (ng_rows - 1) * TRACK + 1.6
    h = max(d.geo[1].top for d in devs)
    y_s0 = y_dev + h + 0.8
    y_top = y_s0 + (max(ns_rows, 1) - 1) * TRACK + 1.2

    def y_g(net):
        return y_tap + 1.2 + g_rows[net][0] * TRACK

    def y_s(net):
        return y_s0 + s_rows[net][0] * TRACK

    for d in devs:
        cell, activ, sx, fingers, m1top, pbot = d.geo
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(d.x, y_dev))))
        for gate, i, j, gx in d.runs:
            for a, b in fingers[i:j + 1]:
                box("gatpoly", d.x + a, y_dev - 0.28, d.x + b, y_dev + pbot)
            x0, x1 = d.x + fingers[i][0], d.x + fingers[j][1]
            if x1 - x0 < 0.3:
                x0, x1 = gx - 0.15, gx + 0.15
            box("gatpoly", x0, y_dev - 0.58, x1, y_dev - 0.28)
            box("m1", x0, y_dev - 0.58, x1, y_dev - 0.28)
            for a, b in fingers[i:j + 1]:
                c = d.x + (a + b) / 2
                box("cont", c - 0.08, y_dev - 0.51, c + 0.08, y_dev - 0.35)
            vline("m1", gx, y_dev - 0.43, y_g(gate), 0.2)
            stack(gx, y_g(gate), "m1", "m2")
        for x, net in zip(d.strip_x, d.strips):
            if x in rail_strips:
                vline("m1", x, y_dev + m1top - 0.1, y_top, 0.16)
            else:
                vline("m1", x, y_dev + m1top - 0.1, y_s(net), 0.16)
                stack(x, y_s(net), "m1", "m2")
    for rows, y_of in ((g_rows, y_g), (s_rows, y_s)):
        for net, (r, lo, hi, cs) in rows.items():
            hline("m2", y_of(net), lo, hi, 0.3)
            for c in cs:
                stack(c, y_of(net), "m2", "m3")
                reach_at(net, c, y_of(net))
    return y_top


def ptap_row(y, segments):
    """Substrate tie rows (p+ Activ, Metal1) between x0 and x1 of each segment, on vss."""
    for x0, x1 in segments:
        box("activ", x0, y - 0.3, x1, y + 0.3)
        box("psd", x0 - 0.1, y - 0.4, x1 + 0.1, y + 0.4)
        box("m1", x0, y - 0.25, x1, y + 0.25)
        contacts(x0, x1, y)


def ntap_row(y, segments):
    """Well ties (n+ Activ in the well, Metal1) of each segment (x0, x1, net), each joined to its
    net's column: by a via stack where the column crosses it, else by its Metal1 drawn on to it."""
    for x0, x1, net in segments:
        box("activ", x0, y - 0.3, x1, y + 0.3)
        box("m1", x0, y - 0.25, x1, y + 0.25)
        contacts(x0, x1, y)
        cs = [c for c in COLUMNS[net] if x0 <= c <= x1]
        if not cs:
            c = min(COLUMNS[net], key=lambda k: min(abs(k - x0), abs(k - x1)))
            box("m1", min(c, x0), y - 0.25, max(c, x1), y + 0.25)
            cs = [c]
        for c in cs:
            stack(c, y, "m1", "m3")
            reach_at(net, c, y)


def contacts(x0, x1, y):
    n = int((x1 - x0 - 0.46) // 0.6)
    for i in range(n + 1):
        cx = round(x0 + 0.23 + i * 0.6, 2)
        box("cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)


# ---------------------------------------------------------------- devices (p side; mirrored)
X_DEV = -61.0                   # outer edge of the side bands
X_PAIR = -60.2                  # input pair rows

# integrator loads (1.5u/20u): each device in two halves of 0.75 um, one in each row, A B over
# B A (A xloadref on mirror, B xloadout on int), so both share one centroid; a shared vss source
LOAD = (1.5, 20.0, 2)
n1 = both([Dev("nmos", *LOAD, X_DEV, ["mirrorp", "vss", "intp"], "mirrorp")])
n2 = both([Dev("nmos", *LOAD, X_DEV, ["intp", "vss", "mirrorp"], "mirrorp")])
# common-mode amplifier's load (xloadsense, xloadcontrol on one gate), on the left of the axis
n1.append(Dev("nmos", 2.0, 1.0, 2, -14.5, ["sense", "vss", "cmdrive"], "sense"))
# reset inverter's NMOS, right of the axis
n2.append(Dev("nmos", 0.5, 0.13, 1, 16.6, ["rstb", "vss"], "rst"))
# pull-in (0.15u/20u), reset NMOS, CH4's NMOS half: ns1 (a-ya, clk) and nx2 (b-ya, clkb) on one
# ya strip; the n half (ns2, nx1) is its mirror image
n3 = both([Dev("nmos", 0.15, 20.0, 1, X_DEV, ["vdd", "sump"], "cmcontrol"),
           Dev("nmos", 0.5, 0.13, 1, -30.0, ["intp", "sump"], "rst"),
           Dev("nmos", 1.0, 0.13, 2, -10.5, ["sensep", "sump", "sensen"], ["clk", "clkb"])])
# vdd well: integrator tail (1.75u/2u), leak return (2u/1u), reset PMOS, CH4's PMOS half (ps1, px2)
p1 = both([Dev("pmos", 1.75, 2.0, 1, -40.0, ["vdd", "tailp"], "bias"),
           Dev("pmos", 2.0, 1.0, 1, -34.0, ["vss", "sump"], "cmcontrol"),
           Dev("pmos", 0.5, 0.13, 1, -30.0, ["intp", "sump"], "rstb"),
           Dev("pmos", 1.0, 0.13, 2, -10.5, ["sensep", "sump", "sensen"], ["clkb", "clk"])])
# Gm3's tail (6u/2u, two fingers, drain on the axis), the common-mode amplifier's tail and the
# reset inverter's PMOS
p1.append(Dev("pmos", 6.0, 2.0, 2, -(2 * 2.38 + 0.3) / 2, ["vdd", "gm3tail", "vdd"], "bias"))
p1.append(Dev("pmos", 0.5, 2.0, 1, -15.5, ["vdd", "cmfbtail"], "bias"))
p1.append(Dev("pmos", 1.0, 0.13, 1, 16.6, ["rstb", "vdd"], "rst"))
# input pairs (16u/4u): each device in two units of two 4 um fingers round its drain, one unit in
# each row, A B over B A (A xinref, B xinsum), one centroid; a shorted dummy finger at each end
PAIR = (24.0, 4.0, 6)
p2 = both([Dev("pmos", *PAIR, X_PAIR, ["tailp", "tailp", "mirrorp", "tailp", "intp", "tailp", "tailp"],
               ["tailp", "vicm", "vicm", "sump", "sump", "tailp"])])
p3 = both([Dev("pmos", *PAIR, X_PAIR, ["tailp", "tailp", "intp", "tailp", "mirrorp", "tailp", "tailp"],
               ["tailp", "sump", "sump", "vicm", "vicm", "tailp"])])
# Gm3's pair (10u/1u): halves of 5 um, A B over B A about the axis
p2 += both([Dev("pmos", 5.0, 1.0, 1, -2.5, ["d1p", "sourcep"], "intp")])
p3 += both([Dev("pmos", 5.0, 1.0, 1, -2.5, ["d1n", "sourcen"], "intn")])
# common-mode amplifier's pair: xrefa and xsensep left, xsensen and xrefb right (mirrored), each
# two on one tail strip, in two wells of their source net
p2 += both([Dev("pmos", 2.0, 1.0, 2, -9.9, ["cmdrive", "cmfbtail", "sense"], ["vicm", "intp"])])

# ---------------------------------------------------------------- Gm3's degeneration resistors
# 2 x 141 um of rppd, w 0.5, as 16 straight pieces of 17.625 um at a 1 um pitch, A B B A A B B A
# ... (A xdegenp, B xdegenn): both share one centroid on the axis. Joins on Metal1 only: those
# between neighbours at the heads, those over two pieces of the other resistor 1 um beyond them.
# Both ends of each resistor are at the bottom: the tails of pieces 0 and 1 together, sourcep at
# piece 15, sourcen at piece 14, down to two Metal2 rows and on to their columns.
R_W, R_PIECES = 0.5, 16
R_LP = 141.0 / 8
X_R0 = -7.75                    # piece 0's left edge
Y_R = 4.4                       # bodies' lower ends
X_RB = 8.8                      # substrate ties stop this far from the axis
ORDER = "ABBAABBAABBAABBA"
Y_CH = {"gm3tail": Y_R - 2.3, "sourcen": Y_R - 2.3, "sourcep": Y_R - 2.9}


def resistors():
    xs = [X_R0 + k * 1.0 for k in range(R_PIECES)]
    for x in xs:
        draw.pcell("rppd", {"w": um(R_W), "l": um(R_LP), "b": "0"}, x, Y_R)
    y_head = {"B": Y_R - 0.28, "T": Y_R + R_LP + 0.28}
    y_far = {"B": Y_R - 1.28, "T": Y_R + R_LP + 1.28}

    def join(i, j, end):
        a, b = xs[i] + 0.25, xs[j] + 0.25
        if j == i + 1:
            box("m1", xs[i] + 0.02, y_head[end] - 0.15, xs[j] + 0.48, y_head[end] + 0.15)
        else:
            for x in (a, b):
                vline("m1", x, y_head[end], y_far[end], 0.3)
            hline("m1", y_far[end], a, b, 0.3)
    for letter in "AB":
        idx = [k for k, c in enumerate(ORDER) if c == letter]
        for n, (i, j) in enumerate(zip(idx, idx[1:])):
            join(i, j, "T" if n % 2 == 0 else "B")
    # EXTBlock over the pieces (Magic's GDS drops it); pSD and SalBlock joined across the gaps
    box("extblock", xs[0] - 0.2, Y_R - 0.61, xs[-1] + 0.7, Y_R + R_LP + 0.61)
    box("psd", xs[0] - 0.18, Y_R - 0.61, xs[-1] + 0.68, Y_R + R_LP + 0.61)
    box("salblock", xs[0] - 0.2, Y_R, xs[-1] + 0.7, Y_R + R_LP)
    # ends: tails of 0 and 1 joined at their heads, all three down to the Metal2 rows
    box("m1", xs[0] + 0.02, y_head["B"] - 0.15, xs[1] + 0.48, y_head["B"] + 0.15)
    for net, x in (("gm3tail", (xs[0] + xs[1]) / 2 + 0.25), ("sourcen", xs[14] + 0.25), ("sourcep", xs[15] + 0.25)):
        y = Y_CH[net]
        vline("m1", x, y_head["B"], y, 0.3)
        stack(x, y, "m1", "m2")
        c = COLUMNS[net][0]
        hline("m2", y, x, c, 0.3)
        stack(c, y, "m2", "m3")
        reach_at(net, c, y)


resistors()

# ---------------------------------------------------------------- bands
X_IN = 63.0                     # substrate ring's inner edge
Y_T0 = 3.6
SUB = [(-X_IN, -X_RB), (X_RB, X_IN)]            # substrate tie rows, split at the resistors
ptap_row(Y_T0, SUB)
RAILS = [(a, b, "vss") for a, b in SUB]
y = band(Y_T0, n1, RAILS)
ptap_row(y, SUB)
y = band(y, n2, RAILS)
ptap_row(y, SUB)
y = band(y, n3, RAILS)
ptap_row(y, [(-X_IN, X_IN)])
assert y > Y_R + R_LP + 2.0, y
Y_NW1 = y + 0.6                 # vdd well, bottom
y = band(y, p1, [(-X_IN, X_IN, "vdd")])
X_NW1 = 62.3
ntap_row(y, [(-X_NW1 + 0.3, X_NW1 - 0.3, "vdd")])
box("nwell", -X_NW1, Y_NW1, X_NW1, y + 0.6)
# wells of the pairs, 1.8 um above the vdd well: the integrators' (tailp, tailn), the
# common-mode amplifier's two (cmfbtail) and Gm3's (gm3tail)
WELLS = [(X_PAIR - 0.8, X_PAIR + PAIR[2] * 4.38 + 0.3 + 0.8, "tailp"), (-10.7, -6.0, "cmfbtail"),
         (-3.3, 3.3, "gm3tail")]
WELLS += [(-b, -a, flip(n)) for a, b, n in WELLS if a < 0 and b < 0]
TAPS = [(a + 0.3, b - 0.3, n) for a, b, n in WELLS]
y_w0 = y + 0.6 + 1.8
y = y_w0 + 0.6
ntap_row(y, TAPS)
y = band(y, p2, [t for t in TAPS if t[2] in ("tailp", "tailn")])
ntap_row(y, TAPS)
y = band(y, p3, [t for t in TAPS if t[2] in ("tailp", "tailn")])
ntap_row(y, TAPS)
for a, b, n in WELLS:
    box("nwell", a, y_w0, b, y + 0.6)
Y_BANDS = y + 0.6

# ---------------------------------------------------------------- capacitors
# Cint (2.1 pF, 37.5 um) outside, Csense (0.5 pF, 18.2 um) inside, mirrored; their Metal5 plates
# end with the bands. Top plates (TopMetal1) leave below through a tab to a via stack on their
# column; bottom plates (Metal5) take a via stack from their column under the plate.
CINT, CSENSE = 37.5, 18.2
X_CS = 1.6                      # Csense's inner MIM edge from the axis: d1p and d1n pass between
X_CI = X_CS + CSENSE + 2.2      # Cint's inner MIM edge
Y_CAP_TOP = Y_BANDS             # MIMs' top edge (their Metal5 0.6 beyond)
Y_CI = Y_CAP_TOP - CINT
Y_CS = Y_CAP_TOP - CSENSE
Y_RING_T = Y_CAP_TOP + 0.6 + 1.2 + RING        # substrate ring's outer top edge


def top_tab(net, x, y_mim, inset):
    """A top plate's TopMetal1 tab down past the bottom plate to a stack on the net's column."""
    y = y_mim - 0.6 - 1.3
    stack(x, y, "m3", "tm1")
    box("tm1", x - 0.85, y - 0.85, x + 0.85, y_mim + inset + 1.0)
    reach_at(net, x, y)


for side, sgn in (("p", -1), ("n", 1)):
    ci = -X_CI - CINT if side == "p" else X_CI
    cs = -X_CS - CSENSE if side == "p" else X_CS
    draw.pcell("cmim", {"w": um(CINT), "l": um(CINT)}, ci, Y_CI)
    draw.pcell("cmim", {"w": um(CSENSE), "l": um(CSENSE)}, cs, Y_CS)
    s, i, o, sen = ("sump", "intp", "outp", "sensep") if side == "p" else ("sumn", "intn", "outn", "sensen")
    top_tab(s, COLUMNS[s][0], Y_CI, 0.48)
    top_tab(sen, COLUMNS[sen][0], Y_CS, 0.28)
    y = Y_CI + 2.0                                  # intp: a stack under Cint's bottom plate
    stack(COLUMNS[i][0], y, "m3", "m5")
    reach_at(i, COLUMNS[i][0], y)
    y = Y_CAP_TOP - 1.5                             # outp: a stack under Csense's bottom plate
    stack(COLUMNS[o][0], y, "m3", "m5")
    reach_at(o, COLUMNS[o][0], y)

# ---------------------------------------------------------------- substrate ring and ports
X_RING = X_IN + RING
ring(-X_RING, 0.0, X_RING, Y_RING_T)
# the ports' columns end flush with the ring's pSD, the cell's outline, 0.1 um beyond its Activ
BOTTOM, TOP = ("vicm", "bias", "cmdrive", "cmcontrol", "clk", "clkb", "rst", "vdd", "vss"), ("outp", "outn", "d1p", "d1n")
for net in BOTTOM:
    reach_at(net, COLUMNS[net][0], 0.05)
stack(COLUMNS["vss"][0], RING / 2, "m1", "m3")
for net in TOP:
    reach_at(net, COLUMNS[net][0], Y_RING_T - 0.05)

spans = []
for (net, x), ys in sorted(reach.items()):
    assert len(ys) > 1 or net in ("cmfbtail",), (net, x, ys)
    vline("m3", x, min(ys), max(ys), 0.3)
    spans.append((x, min(ys), max(ys), net))
for k, (xa, ya0, ya1, na) in enumerate(spans):      # columns of different nets never touch
    for xb, yb0, yb1, nb in spans[k + 1:]:
        assert na == nb or abs(xa - xb) > 0.79 or ya1 < yb0 - 0.5 or yb1 < ya0 - 0.5, (na, nb)

for net in BOTTOM:
    label("m3", net, COLUMNS[net][0], 0.0)
for net in TOP:
    label("m3", net, COLUMNS[net][0], Y_RING_T)

draw.save()
