# ------------------------------------------------------------------------------------------------
# ring.py: the ring core and its phase couplers, drawn
# ------------------------------------------------------------------------------------------------
"""$PYTHON_EXE layout/ring.py [OUT]      (OUT is build/layout/ring.gds by default; top cell ring)"""

import sys
from pathlib import Path

import klayout.db as db

# SKY130 GDS layers (layer, datatype)
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1, VIA, MET2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
MET1_LABEL = (68, 5)

# Devices: the schematic's sizes; each main device as two fingers, each coupler as one
L = 0.15                     # Lmin for speed, as in the schematic
W_N, W_P = 4.0, 8.0          # main stage finger (W 8 and 16 in two): the rows keep their height, so
                             # the links between the rows keep their length
W_CN, W_CP = 2.8, 5.6        # coupler: one finger; an earlier drawing's two-finger couplers held the
                             # extracted ring in its latched state at ss 125 C

# Stage columns, distance from the stage's mirror line (um)
SC0, GC0 = 0.20, 0.49        # coupler source 0.29: its licon column 0.055 off the gate
D0 = GC0 + L
GM0 = D0 + 0.40              # shared drain 0.40: its licons stay 0.095 inside the trimmed edge
SM0 = GM0 + L
SM1 = SM0 + 0.29             # main source, as the coupler's, shared by the two fingers
GM1 = SM1                    # second finger's gate
SM2 = GM1 + L + 0.29         # second finger's drain, the stage's outer edge
XD2 = GM1 + L + 0.14         # its li strap, joined to the first drain's on track C
TRIM = 0.08                  # drain beside the coupler's end cap, kept 0.075 off its poly
XD = 0.90                    # drain strap (li) centre: 0.055 from the main gate
XM = 1.40                    # main gate contact: 0.46 from the strap's pad, for met1 and met2 spacing
XC = 0.35                    # coupler gate contact

# Rows, stage-local y with the shared vss rail on y = 0 (row 1; row 2 is its 180 degree turn)
YN0 = 0.60
YN1 = YN0 + W_N
YB, YC, YA = YN1 + 0.45, YN1 + 0.95, YN1 + 1.45      # contact tracks in the gap between the devices
YP0 = YN1 + 1.90
YP1 = YP0 + W_P
YT0, YT1 = YP1 + 0.30, YP1 + 0.83                    # n-tap under the vring rail
TAPH = 0.265                                         # half height of the shared p-tap

# Stage pitch: a row link (pitch + 1.0 um of jog and offset) equals the shortest vertical link
PITCH = 9.10
LINK = PITCH + 1.0
PAD = 0.16                   # half of a 0.32 um met1/met2 via pad
WIRE = 0.10                  # half width of a met2 link


def nm(v):
    return int(round(v * 1000))


class Drawer:
    def __init__(self, cell, layout):
        self.cell, self.layout, self.t = cell, layout, db.Trans()

    def box(self, layer, x0, y0, x1, y1):
        b = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.cell.shapes(self.layout.layer(*layer)).insert(b.transformed(self.t))

    def sq(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, text, x, y):
        p = self.t * db.Point(nm(x), nm(y))
        self.cell.shapes(self.layout.layer(*MET1_LABEL)).insert(db.Text(text, db.Trans(p)))

    def licons(self, x, y0, y1):
        """A column of licons centred on x within [y0, y1], 0.06 from each end."""
        n = int((y1 - y0 - 0.12 + 0.17) / 0.34 + 1e-9)
        first = (y0 + y1) / 2 - (n - 1) * 0.17
        for k in range(n):
            self.sq(LICON, x, first + k * 0.34, 0.085)

    def mcons(self, x0, x1, y):
        n = int((x1 - x0 - 0.1 + 0.19) / 0.36 + 1e-9)
        first = (x0 + x1) / 2 - (n - 1) * 0.18
        for k in range(n):
            self.sq(MCON, first + k * 0.36, y, 0.085)

    def poly_contact(self, x, y):
        self.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.sq(LICON, x, y, 0.085)
        self.box(LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
        self.sq(MCON, x, y, 0.085)

    def via_pad(self, x, y):
        self.sq(MET1, x, y, PAD)
        self.sq(VIA, x, y, 0.075)
        self.sq(MET2, x, y, PAD)

    def m2(self, pts):
        """A met2 path of 0.2 um through Manhattan points; returns its length."""
        length = 0.0
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            self.box(MET2, min(xa, xb) - WIRE, min(ya, yb) - WIRE, max(xa, xb) + WIRE, max(ya, yb) + WIRE)
            length += abs(xb - xa) + abs(yb - ya)
        return length


def half_stage(d, s):
    """One inverter and its coupler; s = -1 draws the p side (left), +1 the n side (mirror image)."""
    def bx(layer, a, y0, b, y1):
        d.box(layer, s * a, y0, s * b, y1)

    for (y0, y1, yc0, yc1) in ((YN0, YN1, YN1 - W_CN, YN1), (YP0, YP1, YP0, YP0 + W_CP)):
        # diffusion: main device whole height, coupler on the side of the gap
        bx(DIFF, D0 + TRIM, y0, SM2, y1)
        bx(DIFF, SC0, yc0, SM1, yc1)
        # gates
        bx(POLY, GM0, y0 - 0.13, SM0, y1 + 0.13)
        bx(POLY, GM1, y0 - 0.13, GM1 + L, y1 + 0.13)
        bx(POLY, GC0, yc0 - 0.13, D0, yc1 + 0.13)
        # contacts: source, drains, coupler source
        for x in ((SM0 + 0.055 + 0.085), (GM0 - 0.055 - 0.085), XD2):
            d.licons(s * x, y0, y1)
        d.licons(s * (GC0 - 0.055 - 0.085), yc0, yc1)
    # poly between the two devices and the gate contacts
    bx(POLY, GM0, YN1, SM0, YP0)
    bx(POLY, GM1, YN1, GM1 + L, YP0)
    bx(POLY, GC0, YN1, D0, YP0)
    ym = YA if s < 0 else YB
    yc = YC if s < 0 else YA
    bx(POLY, GM0, ym - 0.165, XM, ym + 0.165)
    bx(POLY, XC, yc - 0.165, D0, yc + 0.165)
    d.poly_contact(s * XM, ym)
    d.poly_contact(s * XC, yc)
    # li: drain strap through the gap, sources to their rails
    xs = SM0 + 0.055 + 0.085
    xcs = GC0 - 0.055 - 0.085
    bx(LI, XD - 0.085, YN0 + 0.06 - 0.08, XD + 0.085, YP1 - 0.06 + 0.08)
    bx(LI, XD2 - 0.085, YN0 + 0.06 - 0.08, XD2 + 0.085, YP1 - 0.06 + 0.08)
    bx(LI, XD, YC - 0.085, XD2, YC + 0.085)
    bx(LI, xs - 0.085, 0.0, xs + 0.085, YN1 - 0.06 + 0.08)
    bx(LI, xs - 0.085, YP0 + 0.06 - 0.08, xs + 0.085, (YT0 + YT1) / 2)
    bx(LI, xcs - 0.085, 0.0, xcs + 0.085, YN1 - 0.06 + 0.08)
    bx(LI, xcs - 0.085, YP0 + 0.06 - 0.08, xcs + 0.085, (YT0 + YT1) / 2)


def stage(d):
    """A stage: p inverter and its coupler on the left, the n side mirrored on the right."""
    half_stage(d, -1)
    half_stage(d, +1)
    # cross connection of the couplers: p drain to the right coupler gate, n drain to the left one
    for s, y in ((-1, YA), (+1, YC)):
        d.sq(MCON, s * XD, y, 0.085)
        d.sq(MET1, s * XD, y, PAD)
        d.box(MET1, s * XD, y - 0.13, -s * (XC + 0.145), y + 0.13)
    d.box(NSDM, -SM2 - 0.125, YN0 - 0.125, SM2 + 0.125, YN1 + 0.125)
    d.box(PSDM, -SM2 - 0.125, YP0 - 0.125, SM2 + 0.125, YP1 + 0.125)
    d.box(LVTN, -SM2 - 0.25, YN0 - 0.25, SM2 + 0.25, YN1 + 0.25)
    d.box(NPC, -SM2 - 0.2, YN1 + 0.15, SM2 + 0.2, YP0 - 0.15)


def row_rails(d, x0, x1, shared):
    """Wells, taps and rails of one row from x0 to x1 (row-1 frame); the p-tap on y = 0 is shared."""
    if shared:
        d.box(TAP, x0 + 0.18, -TAPH, x1 - 0.18, TAPH)   # inset as the n-tap: psdm must enclose it by 0.125
        d.box(PSDM, x0, -TAPH - 0.125, x1, TAPH + 0.125)
        d.box(LI, x0, -0.25, x1, 0.25)
        d.box(MET1, x0, -0.30, x1, 0.30)
    d.box(TAP, x0 + 0.18, YT0, x1 - 0.18, YT1)
    d.box(NSDM, x0, YP1 + 0.125, x1, YT1 + 0.125)
    d.box(NWELL, x0, YP0 - 0.18, x1, YT1 + 0.18)
    yt = (YT0 + YT1) / 2
    d.box(LI, x0, yt - 0.25, x1, yt + 0.25)
    d.box(MET1, x0, yt - 0.30, x1, yt + 0.30)
    for y in (0.0, yt) if shared else (yt,):
        n = int((x1 - x0 - 0.4) / 0.34)
        for k in range(n):
            x = x0 + 0.2 + 0.085 + k * 0.34
            d.sq(LICON, x, y, 0.085)
        d.mcons(x0 + 0.1, x1 - 0.1, y)


def build(out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring")
    d = Drawer(top, layout)

    # stage i: column and orientation (row 1: 0 1 2 left to right; row 2: 5 4 3 turned 180 degrees)
    place = {i: db.Trans(db.Trans.R0, nm(i * PITCH), 0) for i in range(3)}
    place.update({i: db.Trans(db.Trans.R180, nm((5 - i) * PITCH), 0) for i in range(3, 6)})
    x0, x1 = -PITCH / 2, 2.5 * PITCH
    for row, shared in ((db.Trans(), True), (db.Trans(db.Trans.R180, nm(2 * PITCH), 0), False)):
        d.t = row
        row_rails(d, x0, x1, shared)
    for i, t in place.items():
        d.t = t
        stage(d)
        d.label(f"p{i}", -XD, YA)
        d.label(f"n{i}", XD, YC)

    lengths = {}
    # row links, stage-local: p on track A; n from track C, one jog at mid-pitch, onto track B.
    # The p link is 1.0 um shorter by the stage's mirror and carries a stub up its own drain strap.
    for i in (0, 1, 3, 4):
        d.t = place[i]
        for s, y in ((-1, YA), (+1, YC)):
            d.sq(MCON, s * XD, y, 0.085)
            d.via_pad(s * XD, y)
        d.via_pad(PITCH - XM, YA)
        d.via_pad(PITCH + XM, YB)
        n = d.m2([(XD, YC), (PITCH / 2, YC), (PITCH / 2, YB), (PITCH + XM, YB)])
        p = d.m2([(-XD, YA), (PITCH - XM, YA)])
        p += d.m2([(-XD, YA), (-XD, YA + n - p)])
        lengths[f"p{i}"], lengths[f"n{i}"] = p, n

    # vertical links, global frame (vss rail on y = 0): 2 -> 3 crosses, the twist 5 -> 0 does not
    d.t = db.Trans()
    c2 = 2 * PITCH

    def vertical(name, x_from, y_from, x_to, y_to, y_jog, stub=0.0):
        d.sq(MCON, x_from, y_from, 0.085)
        d.via_pad(x_from, y_from)
        d.via_pad(x_to, y_to)
        d.via_pad(x_from, y_jog)
        d.via_pad(x_to, y_jog)
        x_stub = x_from - stub if x_to > x_from else x_from + stub
        d.box(MET1, x_stub, y_jog - 0.13, x_to, y_jog + 0.13)
        lengths[name] = d.m2([(x_from, y_from), (x_from, y_jog)]) + d.m2([(x_to, y_jog), (x_to, y_to)]) \
            + abs(x_to - x_from)

    # p2 -> p3 (stage 3's p gate sits right of the column after the turn), n2 -> n3 to its left
    vertical("p2", c2 - XD, LINK - (YA + XD + XM), c2 + XM, -YA, LINK - (YA + XD + XM))
    vertical("n2", c2 + XD, LINK - (YB + XD + XM), c2 - XM, -YB, LINK - (YA + XD + XM) - 0.5)
    # twist: p5 (right of column 0 after the turn) -> n0's gate, n5 -> p0's gate; each jog carries
    # a met1 stub to the crossing pair's jog length, so that both vertical pairs load alike
    vertical("p5", XD, -(LINK - (YB + XM - XD)), XM, YB, -1.15, stub=2 * XD)
    vertical("n5", -XD, -(LINK - (YA + XM - XD)), -XM, YA, -1.65, stub=2 * XD)

    # vring: the two rails joined at the left end on met2
    yt = (YT0 + YT1) / 2
    xv = x0 + 0.5
    for y in (yt, -yt):
        d.via_pad(xv, y)
    d.box(MET2, xv - 0.2, -yt, xv + 0.2, yt)
    d.label("vring", xv, yt)
    d.label("vss", x0 + 0.5, 0.0)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return lengths


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/ring.gds")
    links = build(target)
    print(f"{target}: links " + " ".join(f"{k} {v:.2f}" for k, v in sorted(links.items())) + " um")
