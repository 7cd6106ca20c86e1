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

    def place(self, cell, x, y):
        # KLayout mirrors about the x axis first, so a y-axis mirror is that plus 180 degrees
        mirror = self.s < 0
        trans = db.DCplxTrans(1, 180 if mirror else 0, mirror, db.DVector(self.s * x, y))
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
    """npn13G2 at (x, y) of its first emitter; pads are Metal4 landings."""

    def __init__(self, frame, x, y, nx, collector, base, emitter, c_dx=0.0, b_dx=0.0, e_dx=(0.0,)):
        frame.place(pcell("npn13G2", Nx=nx), x, y)
        c_top = 1.25 if nx == 1 else 1.46
        self.c = (x + c_dx, y + 2.3)
        frame.box("Metal1", x + c_dx - 0.35, y + c_top - 0.2, x + c_dx + 0.35, y + 2.3, collector)
        frame.via(*self.c, "Metal1", "Metal4", collector)
        self.b = (x + b_dx, y - 2.3)
        frame.box("Metal1", x + b_dx - 0.35, y - 2.3, x + b_dx + 0.35, y - 1.06, base)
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
    """Square cap_cmim with its MIM from (x, y), the top plate reached on one side and the bottom on the other."""

    def __init__(self, frame, x, y, w, plate, bottom, top_y, bottom_y, top_side=1):
        frame.place(pcell("cmim", w=f"{w}u", l=f"{w}u"), x, y)
        near, far = (x + w, x) if top_side > 0 else (x, x + w)
        self.top = (near + top_side * 1.6, top_y)
        # The tab runs 2 um into the plate, whose TopMetal1 inset grows with size, or
        # covers a small plate whole, so no sliver under 1.64 um is left.
        into = near - top_side * 2.0 if w > 4 else far
        frame.box("TopMetal1", into, top_y - 0.82, near + top_side * 2.42, top_y + 0.82, plate)
        frame.via(*self.top, "Metal3", "TopMetal1", plate)
        self.bot = (far - top_side * 1.1, bottom_y)
        frame.box("Metal5", far - top_side * 0.3, bottom_y - 0.35, far - top_side * 1.5, bottom_y + 0.35, bottom)
        frame.via(*self.bot, "Metal3", "Metal5", bottom)


# floorplan: the signal half left of the axis, its copy mirrored to the right,
# bias and the dummy's capacitors below, a ptap ring on VSS around it all
EDGE = 48.0
RING = 49.1
VCC_Y = 14.5
VSS_Y = -23.0
VSS2_Y = -45.0
RCAS_Y = 2.6


def half(f, dummy):
    inp = "INN" if dummy else "INP"
    outp = "outr" if dummy else "OUTP"
    n1, x1, fb, ef, ek = (name + ("n" if dummy else "p") for name in ("n1", "x1", "fb", "ef", "ek"))

    # main row: follower, cascode, inner feedback and input HBT out to the pad side
    q3 = Npn(f, 5.35, 0, 2, "VCC", n1, outp, c_dx=2.4, b_dx=-0.6, e_dx=(0.6,))
    q2 = Npn(f, 14.9, 0, 1, n1, "vcas", x1, c_dx=-0.55, b_dx=-0.55, e_dx=(0.55,))
    qf = Npn(f, 22.6, 0, 1, x1, fb, ef, c_dx=-0.55, b_dx=-0.55, e_dx=(0.55,))
    q1 = Npn(f, 30.3, 0, 5, x1, inp, "VSS", c_dx=3.7, b_dx=3.7, e_dx=(1.2, 6.2))

    # loads up to VCC
    r1 = Rppd(f, 11.0, 8.5, 1, 3.62, n1, "VCC")
    rb = Rppd(f, 24.0, 8.5, 1, 3.8, x1, "VCC")

    # feedback row
    out_y = -12.78
    cls = Cmim(f, 3.0, out_y - 2.05, 4.1, outp, fb, out_y, out_y)
    rls = Rppd(f, 10.2, -12.5, 1, 1.53, outp, fb)
    qk = Npn(f, 15.35, -12, 2, fb, "IB", ek, c_dx=1.2, b_dx=1.2, e_dx=(0.0,))
    rek = Rppd(f, 14.85, -21.0, 1, 1.65, "VSS", ek)
    fb_y = -13.28
    cf = Cmim(f, 22.1, fb_y - 0.7, 1.4, fb, inp, fb_y, fb_y)
    rf = Rppd(f, 25.6, -13.0, 1, 2.38, fb, inp)
    ref = Rppd(f, 28.0, -13.0, 1, 2.0, "VSS", ef)

    # above the row
    f.route(n1, q3.b, (q3.b[0], 6.2), (q2.c[0], 6.2), q2.c)
    f.route(n1, r1.lo, (r1.lo[0], 6.2))
    f.route(x1, q2.e[0], (q2.e[0][0], 5.0), (q1.c[0], 5.0), q1.c)
    f.route(x1, qf.c, (qf.c[0], 5.0))
    f.route(x1, rb.lo, (rb.lo[0], 5.0))
    for point in (q3.c, r1.hi, rb.hi):
        f.route("VCC", point, (point[0], VCC_Y))

    # below the row
    f.route("vcas", q2.b, (q2.b[0], -4.8), (0, -4.8))
    f.route(outp, q3.e[0], (q3.e[0][0], out_y), rls.lo)
    f.route(fb, cls.bot, (cls.bot[0], -7.2), (cf.top[0], -7.2), cf.top, rf.lo)
    for point in (rls.hi, qk.c, qf.b):
        f.route(fb, point, (point[0], -7.2))
    f.route(inp, cf.bot, (cf.bot[0], -6.0), (EDGE, -6.0))
    f.route(inp, rf.hi, (rf.hi[0], -6.0))
    f.route(inp, q1.b, (q1.b[0], -6.0))
    f.route(ef, qf.e[0], (qf.e[0][0], -8.4), (ref.hi[0], -8.4), ref.hi)
    f.route(ek, qk.e[0], rek.hi)
    f.route("IB", qk.b, (qk.b[0], -17.0), (1.2 * f.s, -17.0))
    for point in (rek.lo, ref.lo) + tuple(q1.e):
        f.route("VSS", point, (point[0], VSS_Y))

    # where INP and OUTP are labelled
    return {"inp": (EDGE - 0.5, -6.0), "outp": ((q3.e[0][0] + rls.lo[0]) / 2, out_y)}


def label(name, x, y):
    top.shapes(layer("Metal3.pin")).insert(db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25))
    top.shapes(layer("Metal3.pin")).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


left, right = Frame(-1), Frame(1)
ports = half(left, dummy=False)
half(right, dummy=True)

# shared bias on the axis: rcas from VCC, the Vbe stack and the IB mirror below
rcas = Rppd(axis, -0.25, RCAS_Y, 0.5, 10.6, "vcas", "VCC")
axis.route("VCC", rcas.hi, (0, VCC_Y))
qref = Npn(axis, -5.0, -30, 1, "IB", "IB", "eref", c_dx=0.55, b_dx=0.55, e_dx=(-0.55,))
qc1 = Npn(axis, -15.0, -30, 1, "cas1", "cas1", "cas2", c_dx=0.55, b_dx=0.55, e_dx=(-0.55,))
qc2 = Npn(axis, -25.0, -30, 1, "cas2", "cas2", "VSS", c_dx=0.55, b_dx=0.55, e_dx=(-0.55,))
rref = Rppd(axis, -5.8, -42.9, 0.5, 6.76, "VSS", "eref")
rcs = Rppd(axis, -10.25, -31.45, 0.5, 2.9, "vcas", "cas1")
ccas = Cmim(axis, -23.4, -72.0, 20, "vcas", "VSS", -62.0, -62.0)
axis.route("IB", qref.c, qref.b)
axis.route("cas1", qc1.c, qc1.b)
axis.route("cas2", qc2.c, qc2.b)
axis.route("IB", (1.2, -17.0), (1.2, -26.0), (qref.c[0], -26.0), qref.c)
axis.route("eref", qref.e[0], rref.hi)
axis.route("cas1", qc1.c, (qc1.c[0], -25.5), (rcs.hi[0], -25.5), rcs.hi)
axis.route("vcas", rcas.lo, (0, -34.5), (0, ccas.top[1]), ccas.top)
axis.route("vcas", rcs.lo, (rcs.lo[0], -34.5), (0, -34.5))
axis.route("cas2", qc1.e[0], (qc1.e[0][0], -35.5), (qc2.b[0], -35.5), qc2.b)
for point in (qc2.e[0], rref.lo, ccas.bot):
    axis.route("VSS", point, (point[0], VSS2_Y))

# the dummy's diode and pad capacitors, and its output filter
cdp = Cmim(axis, 4.0, -41.0, 12, "INN", "VCC", -30.0, -40.0, top_side=-1)
cdn = Cmim(axis, 21.0, -40.0, 10, "INN", "VSS", -30.0, -38.0, top_side=-1)
axis.route("INN", cdp.top, (cdn.top[0], -30.0), (cdn.top[0], -6.0), (21.0, -6.0))
axis.route("VCC", (EDGE - 2, VCC_Y), (EDGE - 2, -40.0), cdp.bot)
axis.route("VSS", cdn.bot, (cdn.bot[0], VSS2_Y))
rflt = Rppd(axis, 8.45, -19.5, 0.5, 0.92, "OUTN", "outr")
axis.route("outr", (8.7, -12.78), rflt.hi)
cflt = Cmim(axis, 4.0, -94.0, 42, "OUTN", "VSS", -52.0, -52.0, top_side=-1)
axis.route("OUTN", rflt.lo, (rflt.lo[0], -47.5), (cflt.top[0], -47.5), cflt.top)
axis.route("VSS", cflt.bot, (cflt.bot[0], VSS2_Y))

# supply straps, two for VSS
for net, y in (("VCC", VCC_Y), ("VSS", VSS_Y), ("VSS", VSS2_Y)):
    reach = EDGE - 1 if net == "VCC" else RING + 0.39
    axis.box("Metal3", -reach, y - 1.0, reach, y + 1.0, net)

# guard ring
bottom, ceiling = -96.5, 17.5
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
label("INP", -ports["inp"][0], ports["inp"][1])
label("INN", *ports["inp"])
label("OUTP", -ports["outp"][0], ports["outp"][1])
label("OUTN", 5.5, -47.5)
label("IB", 0.6, -17.0)
label("VCC", 0, VCC_Y)
label("VSS", 0, VSS_Y)


os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"{OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

