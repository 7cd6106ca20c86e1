"""Draws the TIA (cells/tia.spice) from the kit's PCells into build/gds/tia.gds."""

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUT = "build/gds/tia.gds"
LAYERS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "Metal3.pin": (30, 2),
}
WIRE = 0.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia")
pcells = {}


def layer(name):
    return layout.layer(*LAYERS[name])


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


class Frame:
    """Half-local coordinates: x runs outward from the axis, s = -1 mirrors to the left."""

    def __init__(self, s):
        self.s = s

    def place(self, cell, x, y, flip=False):
        # KLayout mirrors about the x axis first, so a y-axis mirror is that plus 180 degrees
        mirror = (self.s < 0) != flip
        trans = db.DCplxTrans(1, 180 if self.s < 0 else 0, mirror, db.DVector(self.s * x, y))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def box(self, name, x1, y1, x2, y2, net):
        a, b = sorted((self.s * x1, self.s * x2))
        box = db.DBox(a, min(y1, y2), b, max(y1, y2))
        top.shapes(layer(name)).insert(box)

    def via(self, x, y, bottom, upper, net):
        self.place(pcell("via_stack", b_layer=bottom, t_layer=upper), x, y)

    def route(self, net, *points):
        """Horizontal runs on Metal3, vertical on Metal4, a via at every point."""
        h = WIRE / 2
        points = [(round(x, 3), round(y, 3)) for x, y in points]
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if y1 == y2:
                self.box("Metal3", min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h, net)
            elif x1 == x2:
                self.box("Metal4", x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h, net)
            else:
                raise ValueError(f"{net}: diagonal {points}")
        for x, y in points:
            self.via(x, y, "Metal3", "Metal4", net)


axis = Frame(1)


# devices

class Npn:
    """npn13G2 at (x, y) of its first emitter; pads are Metal4 landings. A flipped one has its base on top."""

    def __init__(self, frame, x, y, nx, collector, base, emitter, c_dx=0.0, b_dx=0.0, e_dx=(0.0,), flip=False):
        frame.place(pcell("npn13G2", Nx=nx), x, y, flip)
        up = -1 if flip else 1
        c_top = 1.25 if nx == 1 else 1.46
        self.c = (x + c_dx, y + up * 2.3)
        frame.box("Metal1", x + c_dx - 0.35, y + up * (c_top - 0.2), x + c_dx + 0.35, y + up * 2.3, collector)
        frame.via(*self.c, "Metal1", "Metal4", collector)
        self.b = (x + b_dx, y - up * 2.3)
        frame.box("Metal1", x + b_dx - 0.35, y - up * 2.3, x + b_dx + 0.35, y - up * 1.06, base)
        frame.via(*self.b, "Metal1", "Metal4", base)
        self.e = [(x + dx, y) for dx in e_dx]
        for point in self.e:
            frame.via(*point, "Metal2", "Metal4", emitter)


class Rppd:
    """rppd standing upright from (x, y), the lower end of its body."""

    def __init__(self, frame, x, y, w, l, lower, upper):
        frame.place(pcell("rppd", w=f"{w}u", l=f"{l}u"), x, y)
        self.lo = (x + w / 2, y - 0.28)
        self.hi = (x + w / 2, y + l + 0.28)
        frame.via(*self.lo, "Metal1", "Metal4", lower)
        frame.via(*self.hi, "Metal1", "Metal4", upper)


class Cmim:
    """Square cap_cmim with its MIM from (x, y). The top plate is reached at top_y on top_side
    (1 right, -1 left) and the bottom plate at bottom_y, by default on the other side."""

    def __init__(self, frame, x, y, w, plate, bottom, top_y, bottom_y, top_side=1, bottom_side=None):
        frame.place(pcell("cmim", w=f"{w}u", l=f"{w}u"), x, y)
        near, far = (x + w, x) if top_side > 0 else (x, x + w)
        self.top = (near + top_side * 1.6, top_y)
        # The tab runs 2 um into the plate, whose TopMetal1 inset grows with size, or
        # covers a small plate whole, so no sliver under 1.64 um is left.
        into = near - top_side * 2.0 if w > 4 else far
        frame.box("TopMetal1", into, top_y - 0.82, near + top_side * 2.42, top_y + 0.82, plate)
        frame.via(*self.top, "Metal3", "TopMetal1", plate)
        side = -top_side if bottom_side is None else bottom_side
        edge = x + w if side > 0 else x
        self.bot = (edge + side * 1.6, bottom_y)
        # A pin beyond the plate's end gets a tab along its side that starts halfway
        # into the plate's Metal5 rim, to keep it off the top plate's via stack.
        low, high = bottom_y - 0.35, bottom_y + 0.35
        if bottom_y > y + w:
            low = y + w + 0.3
        elif bottom_y < y:
            high = y - 0.3
        frame.box("Metal5", edge + side * 0.3, low, edge + side * 1.95, high, bottom)
        frame.via(*self.bot, "Metal3", "Metal5", bottom)


# floorplan: in each half the input row (cascode, inner feedback, input HBT at the pad side)
# with the follower and the feedback parts folded under it, around one short feedback tap;
# bias and the dummy's capacitors below, a ptap ring on VSS around it all
EDGE = 34.0
RING = 35.0
VCC_Y = 13.5
VSS_Y = -18.0
VSS2_Y = -42.0
VCC2_Y = -11.4
IB_Y = -20.5
IN_Y = -3.17
RCAS_Y = 2.58


def half(f, dummy):
    inp = "INN" if dummy else "INP"
    outp = "outr" if dummy else "OUTP"
    n1, x1, fb, ef, ek = (name + ("n" if dummy else "p") for name in ("n1", "x1", "fb", "ef", "ek"))

    # input row: the cascode flipped so that its collector faces the follower below
    q2 = Npn(f, 4.6, 0, 1, n1, "vcas", x1, c_dx=0.55, b_dx=-0.55, e_dx=(0.55,), flip=True)
    qf = Npn(f, 13.3, 0, 1, x1, fb, ef, c_dx=-0.55, b_dx=0.55, e_dx=(-0.85,))
    q1 = Npn(f, 22.2, 0, 5, x1, inp, "VSS", c_dx=-0.6, b_dx=-0.6, e_dx=(4.9, 7.4))
    rb = Rppd(f, 17.25, 4.88, 1, 3.8, x1, "VCC")

    # follower row: R1, the follower with Cls over it, and Rls, Rf, Cf and the sink on the tap
    q3 = Npn(f, 6.75, -8.2, 2, "VCC", n1, outp, c_dx=-0.6, b_dx=-0.6, e_dx=(2.4,), flip=True)
    r1 = Rppd(f, 1.7, -9.8, 1, 3.62, "VCC", n1)
    rls = Rppd(f, 13.35, -7.92, 1, 1.53, outp, fb)
    # Cls stands so that its plate's TopMetal1 ends flush with the tab on the tap, since a
    # ledge above the plate adds fringe capacitance on fb
    cls = Cmim(f, 8.15, -9.23, 4.1, fb, outp, rls.hi[1], rls.lo[1], bottom_side=1)
    rf = Rppd(f, 17.25, -5.83, 1, 2.38, fb, inp)
    cf = Cmim(f, 19.35, rf.lo[1] - 0.7, 1.4, fb, inp, rf.lo[1], IN_Y, top_side=-1, bottom_side=-1)
    qk = Npn(f, 18.35, -10.72, 2, fb, "IB", ek, c_dx=-0.6, b_dx=-0.6, e_dx=(2.4,))
    rek = Rppd(f, 20.25, -16.71, 1, 1.65, "VSS", ek)
    ref = Rppd(f, 6.8, -14.99, 1, 2.0, "VSS", ef)

    # the loop: x1p above the row, n1p, OUTP, the tap and INP below it
    f.route(x1, q2.e[0], (q2.e[0][0], 4.6), (q1.c[0], 4.6), q1.c)
    f.route(x1, qf.c, (qf.c[0], 4.6))
    f.route(x1, rb.lo, (rb.lo[0], 4.6))
    f.route(n1, q2.c, (q2.c[0], q3.b[1]), q3.b)
    f.route(n1, r1.hi, (q2.c[0], q3.b[1]))
    f.route(outp, q3.e[0], rls.lo, cls.bot)
    f.route(fb, qf.b, rls.hi)
    f.route(fb, cls.top, rls.hi, rf.lo)
    f.route(fb, qk.c, rf.lo)
    f.route(inp, rf.hi, (rf.hi[0], IN_Y), (EDGE, IN_Y))
    f.route(inp, q1.b, (q1.b[0], IN_Y))

    # emitters, bias and supplies
    f.route(ef, qf.e[0], (ref.hi[0], 0), ref.hi)
    f.route(ek, qk.e[0], rek.hi)
    f.route("vcas", q2.b, (0, q2.b[1]))
    f.route("IB", qk.b, (qk.b[0], IB_Y), (-2.0 * f.s, IB_Y))
    f.route("VCC", rb.hi, (rb.hi[0], VCC_Y))
    f.route("VCC", (0.95, VCC_Y), (0.95, VCC2_Y), (q3.c[0], VCC2_Y), q3.c)
    f.route("VCC", r1.lo, (r1.lo[0], VCC2_Y))
    for point in (rek.lo, ref.lo) + tuple(q1.e):
        f.route("VSS", point, (point[0], VSS_Y))

    # where OUTP is labelled, and where the dummy's filter hangs
    return {"outp": ((q3.e[0][0] + rls.lo[0]) / 2, rls.lo[1]), "rls": rls.lo}


def label(name, x, y):
    top.shapes(layer("Metal3.pin")).insert(db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25))
    top.shapes(layer("Metal3.pin")).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


left, right = Frame(-1), Frame(1)
ports = half(left, dummy=False)
dummy = half(right, dummy=True)

# shared bias: rcas from VCC on the axis, the Vbe stack and the IB mirror below the halves
rcas = Rppd(axis, -0.25, RCAS_Y, 0.5, 10.6, "vcas", "VCC")
qref = Npn(axis, -5.0, -27, 1, "IB", "IB", "eref", c_dx=0.55, b_dx=0.55, e_dx=(-0.55,))
qc1 = Npn(axis, -15.0, -27, 1, "cas1", "cas1", "cas2", c_dx=0.55, b_dx=0.55, e_dx=(-0.55,))
qc2 = Npn(axis, -25.0, -27, 1, "cas2", "cas2", "VSS", c_dx=0.55, b_dx=0.55, e_dx=(-0.55,))
rref = Rppd(axis, -5.8, -39.9, 0.5, 6.76, "VSS", "eref")
rcs = Rppd(axis, -10.25, -28.45, 0.5, 2.9, "vcas", "cas1")
ccas = Cmim(axis, -32.68, -64.1, 20, "vcas", "VSS", -60.0, -50.0)
axis.route("IB", qref.c, qref.b)
axis.route("cas1", qc1.c, qc1.b)
axis.route("cas2", qc2.c, qc2.b)
axis.route("IB", (-2.0, IB_Y), (-2.0, -23.0), (qref.c[0], -23.0), qref.c)
axis.route("eref", qref.e[0], rref.hi)
axis.route("cas1", qc1.c, (qc1.c[0], -22.5), (rcs.hi[0], -22.5), rcs.hi)
axis.route("vcas", rcas.lo, (0, -31.5), (0, ccas.top[1]), ccas.top)
axis.route("vcas", rcs.lo, (rcs.lo[0], -31.5), (0, -31.5))
axis.route("cas2", qc1.e[0], (qc1.e[0][0], -32.5), (qc2.b[0], -32.5), qc2.b)
for point in (qc2.e[0], rref.lo, ccas.bot):
    axis.route("VSS", point, (point[0], VSS2_Y))

# the dummy's diode and pad capacitors, and its output filter
cdp = Cmim(axis, 7.15, -34.0, 12, "INN", "VCC", -27.0, -30.0)
cdn = Cmim(axis, 22.35, -32.0, 10, "INN", "VSS", -27.0, -24.0, top_side=-1, bottom_side=-1)
axis.route("INN", (EDGE - 1, IN_Y), (EDGE - 1, -27.0), cdp.top)
axis.route("VCC", (0.95, VCC2_Y), (0.95, cdp.bot[1]), cdp.bot)
axis.route("VSS", cdn.bot, (cdn.bot[0], VSS_Y))
rflt = Rppd(axis, dummy["rls"][0] - 0.25, -10.46, 0.5, 0.92, "OUTN", "outr")
axis.route("outr", dummy["rls"], rflt.hi)
cflt = Cmim(axis, -8.66, -86.1, 42, "OUTN", "VSS", -44.8, -80.0, top_side=-1, bottom_side=-1)
axis.route("OUTN", rflt.lo, (rflt.lo[0], -16.1), (3.5, -16.1), (3.5, cflt.top[1]), cflt.top)
axis.route("VSS", cflt.bot, (ccas.bot[0], cflt.bot[1]), ccas.bot)

# supply straps, two for VSS
for net, y in (("VCC", VCC_Y), ("VSS", VSS_Y), ("VSS", VSS2_Y)):
    reach = EDGE if net == "VCC" else RING + 0.39
    axis.box("Metal3", -reach, y - 1.0, reach, y + 1.0, net)

# guard ring
bottom, ceiling = -88.0, 16.5
span_y = ceiling - bottom
axis.place(pcell("ptap1", w="0.78u", l=f"{span_y:.2f}u"), -RING - 0.78, bottom)
axis.place(pcell("ptap1", w="0.78u", l=f"{span_y:.2f}u"), RING, bottom)
inner = 2 * RING
axis.place(pcell("ptap1", w=f"{inner:.2f}u", l="0.78u"), -RING, bottom)
axis.place(pcell("ptap1", w=f"{inner:.2f}u", l="0.78u"), -RING, ceiling - 0.78)
c = RING + 0.39
axis.box("Metal1", -c - 0.25, bottom + 0.14, -c + 0.25, ceiling - 0.14, "VSS")
axis.box("Metal1", c - 0.25, bottom + 0.14, c + 0.25, ceiling - 0.14, "VSS")
axis.box("Metal1", -c, bottom + 0.14, c, bottom + 0.64, "VSS")
axis.box("Metal1", -c, ceiling - 0.64, c, ceiling - 0.14, "VSS")
for x in (-c, c):
    for y in (VSS_Y, VSS2_Y):
        axis.via(x, y, "Metal1", "Metal3", "VSS")

# ports
label("INP", -(EDGE - 0.5), IN_Y)
label("INN", EDGE - 0.5, IN_Y)
label("OUTP", -ports["outp"][0], ports["outp"][1])
label("OUTN", 8.0, -16.1)
label("IB", 0.6, IB_Y)
label("VCC", 0, VCC_Y)
label("VSS", 0, VSS_Y)


os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"{OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
