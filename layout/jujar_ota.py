# JUJAR OTA layout
import os
import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("jujar_ota")

L = {n: ly.layer(*ld) for n, ld in {
    "act": (1, 0), "poly": (5, 0), "m1": (8, 0), "m1pin": (8, 2), "m2": (10, 0),
    "m2pin": (10, 2), "m3": (30, 0), "m5": (67, 0), "tm1": (126, 0), "psd": (14, 0),
    "nwell": (31, 0)}.items()}
I = pya.DTrans()


def box(layer, x0, y0, x1, y1, t=I):
    b = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(L[layer]).insert(t * b)


def place(name, params, x, y, t=I):
    pc = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(pc.cell_index(), t * pya.DTrans(pya.DVector(x, y))))


def via(b, tl, x, y, t=I, n=1, nt=1):
    # via stack from layer b up to layer tl
    place("via_stack", {"b_layer": b, "t_layer": tl, "vn_columns": n, "vn_rows": n,
                        "vt1_columns": nt, "vt1_rows": nt}, x, y, t)


def label(layer, text, x, y, w=0.3):
    box(layer + "pin", x - w / 2, y - w / 2, x + w / 2, y + w / 2)
    top.shapes(L[layer + "pin"]).insert(pya.DText(text, x, y))


def ring(kind, x0, y0, x1, y1):
    # tap ring of four bars, corners bridged in Metal1
    g = 0.3
    place(kind, {"w": f"{x1 - x0:.3f}u", "l": "1u"}, x0, y0)
    place(kind, {"w": f"{x1 - x0:.3f}u", "l": "1u"}, x0, y1 - 1)
    for x in (x0, x1 - 1):
        place(kind, {"w": "1u", "l": f"{y1 - y0 - 2 - 2 * g:.3f}u"}, x, y0 + 1 + g)
        for yc in (y0 + 1, y1 - 1 - g):
            box("m1", x + 0.1, yc - 0.5, x + 0.9, yc + g + 0.5)
            if kind == "ptap1":
                box("psd", x - 0.03, yc - 0.1, x + 1.03, yc + g + 0.1)


# input pair: rows ABBA / BAAB, A = xp1, B = xp2
print("input pair")
UP, UW, DW = 13.2, 12.2, 2.68          # unit pitch, unit and dummy widths
ROW = DW + 1 + 3 * UP + UW + 1 + DW    # row length
SHIFT = 1.19                           # bottom row off by half a finger
X0 = -(ROW + SHIFT) / 2
YB = -2.9                              # bottom row's Activ edge
GBUS = {"A": 11.4, "B": 12.2}          # gate buses, row frame
RING = 13.5                            # ring bar centre, row frame


def pair_row(t, kinds, dbus):
    for xd in (0, ROW - DW):
        # dummy, all on nw
        place("pmos", {"w": "10u", "l": "2u", "ng": 1}, xd, 0, t)
        box("poly", xd + 0.34, 10.13, xd + 2.34, 10.63, t)
        via("GatPoly", "Metal1", xd + 1.34, 10.38, t)
        for x in (xd + 0.15, xd + 1.34, xd + 2.53):
            box("m1", x - 0.1, 10.0 if x != xd + 1.34 else 10.3, x + 0.1, RING, t)
    for i, k in enumerate(kinds):
        ux = DW + 1 + i * UP
        place("pmos", {"w": "50u", "l": "2u", "ng": 5}, ux, 0, t)
        box("poly", ux + 0.34, 10.13, ux + 11.86, 10.63, t)
        via("GatPoly", "Metal1", ux + 6.1, 10.38, t)
        box("m1", ux + 6.0, 10.3, ux + 6.2, GBUS[k], t)
        via("Metal1", "Metal2", ux + 6.1, GBUS[k], t)
        for c in range(6):
            x = ux + 0.15 + 2.38 * c
            if c % 2 == 0:
                box("m1", x - 0.08, 10.0, x + 0.08, RING, t)       # source to ring
            else:
                box("m1", x - 0.08, 0.0, x + 0.08, dbus[k] - 0.15, t)
                via("Metal1", "Metal2", x, dbus[k], t)
    # gate buses: g1 leaves left, g2 right
    gx = [DW + 1 + i * UP + 6.1 for i in range(4)]
    xl, xr = ((t.inverted() * pya.DPoint(x, 0)).x for x in (-35.4, 35.4))
    box("m2", xl, GBUS["A"] - 0.2, gx[-1] + 0.2, GBUS["A"] + 0.2, t)
    box("m2", gx[0] - 0.2, GBUS["B"] - 0.2, xr, GBUS["B"] + 0.2, t)


# drain buses between the rows: o1 above, d1 below
pair_row(pya.DTrans(X0, 0), "ABBA", {"A": -0.9, "B": -2.0})
pair_row(pya.DTrans(pya.DTrans.M0, X0 + SHIFT, YB), "BAAB", {"A": YB + 0.9, "B": YB + 2.0})
box("m2", X0 + 3.5, -1.15, -X0 - 3.5, -0.65)
box("m2", X0 + 3.5, -2.25, -X0 - 3.5, -1.75)

# pair well and its nw ring
RX = -X0 + 2.2
ring("ntap1", -RX, YB - 14, RX, 14)
box("nwell", -RX - 0.24, YB - 14.24, RX + 0.24, 14.24)
print(f"pair n-well {2 * RX + 0.48:.3f} x {14.24 - YB + 14.24:.3f} um")

# gate resistors and gate-to-tail capacitors, mirrored about the axis
print("gate resistors and capacitors")
for s, port in ((-1, "inp"), (1, "inm")):
    t = pya.DTrans(pya.DTrans.M90, 0, 0) if s > 0 else I
    box("m2", -35.4, YB - 12.4, -35.0, 12.4, t)                    # gate bus join
    place("rppd", {"w": "0.5u", "l": "12u", "b": 3}, -39.5, -12, t)
    box("m1", -37.44, -12.43, -35.05, -12.13, t)                   # to the gate bus
    via("Metal1", "Metal2", -35.2, -12.28, t)
    box("m1", -39.48, -14.0, -39.02, -12.13, t)                    # input pin
    label("m1", port, s * 39.25, -13.6)
    place("cmim", {"w": "74u", "l": "74u"}, -118, -60, t)
    box("m5", -43.6, -3.0, -34.7, -1.0, t)                          # bottom plate to g
    via("Metal2", "Metal5", -35.2, -2.0, t, 2)
    box("tm1", -50, 10.5, -29.9, 13.5, t)                           # top plate to nw
    via("Metal1", "TopMetal1", -31.0, 13.5, t, 2, 2)

# mirror: xn1/xn2 interdigitated, unit w=1u l=32u
print("mirror")
YM = -23.0
MX = -16.34
for i, k in enumerate("ABBAABBAABBAAB"):
    y = YM - 1.6 * i
    place("nmos", {"w": "1u", "l": "32u", "ng": 1}, MX, y)
    box("m1", -17.9, y + 0.2, MX + 0.23, y + 0.8)                  # source to tap
    xb = 17.2 if k == "A" else 18.1
    box("m1", MX + 32.45, y + 0.35, xb + 0.145, y + 0.65)
    via("Metal1", "Metal2", xb, y + 0.5)
box("poly", -1.0, YM - 1.6 * 13 - 0.18, 1.0, YM + 1.7)             # common gate
via("GatPoly", "Metal2", 0, YM + 1.55)
box("m1", -0.2, YM + 1.4, 0.2, YM + 1.7)
box("m2", 0, YM + 1.4, 17.4, YM + 1.7)
box("m2", 17.0, YM - 1.6 * 13, 17.4, YM + 1.7)                     # d1
box("m2", 17.9, YM - 1.6 * 13, 18.3, YM + 1.0)                     # o1
for x in (-18.3, 19.3):
    place("ptap1", {"w": "1u", "l": f"{YM + 1.5 + 45.6:.3f}u"}, x, -45.6)
box("m1", -40.7, -45.5, 20.2, -44.9)                               # vss
box("m1", -40.7, -64.1, -40.1, -44.9)

# d1 and o1 down from the pair
box("m3", 17.05, YM + 1.55, 17.35, -2.0)
via("Metal2", "Metal3", 17.2, -2.0)
via("Metal2", "Metal3", 17.2, YM + 1.55)
box("m3", 17.95, -62.45, 18.25, -0.9)
via("Metal2", "Metal3", 18.1, -0.9)
via("Metal2", "Metal3", 18.1, YM + 0.5)

# tail and load: 13 units w=4u l=4u, T = xtail, L = xpl
print("tail and load")
PX, PY = -34.02, -55.0
for i, k in enumerate("LTLLTLTLTLLTL"):
    ux = PX + 5.28 * i
    place("pmos", {"w": "4u", "l": "4u", "ng": 1}, ux, PY)
    box("m1", ux + 0.07, PY - 1.5, ux + 0.23, PY)                   # source to vdd
    yb = PY + 5.4 if k == "T" else PY + 6.2
    box("m1", ux + 4.45, PY + 4.0, ux + 4.61, yb + 0.1)
    via("Metal1", "Metal2", ux + 4.53, yb)
box("poly", PX - 1.2, PY + 4.13, -PX - 0.26, PY + 4.63)
via("GatPoly", "Metal1", PX - 0.9, PY + 4.38)
box("m1", PX - 2.5, PY + 4.25, PX - 0.77, PY + 4.55)
label("m1", "vbp", PX - 2.2, PY + 4.4)
box("m2", PX, PY + 5.2, -PX, PY + 5.6)                            # nw
box("m2", PX, PY + 6.0, 36.2, PY + 6.4)                           # out
place("ntap1", {"w": f"{-2 * PX:.3f}u", "l": "1u"}, PX, PY - 2.0)
box("nwell", PX - 0.6, PY - 2.24, -PX + 0.6, PY + 4.31)
box("psd", PX - 0.18, PY - 0.3, -PX + 0.18, PY + 4.3)
label("m1", "vdd", 0, PY - 1.5)
via("Metal2", "Metal3", -30.0, PY + 5.4)
box("m3", -30.15, PY + 5.4, -29.85, YB - 13.5)
via("Metal1", "Metal3", -30.0, YB - 13.5, I, 2)

# o1 and out below the caps to the output stage; out nearer xcx2
box("m3", 17.95, -62.45, 121.9, -62.15)                             # o1
box("m2", 35.8, -61.65, 36.2, PY + 6.4)                             # out
box("m2", 35.8, -61.65, 126.2, -61.25)
label("m2", "out", 60.0, -61.45)

# output device, Rz and Cc, right of xcx2
print("output stage")
NX, NY = 121.0, -52.0
place("nmos", {"w": "1.6u", "l": "1u", "ng": 2}, NX, NY)
box("poly", NX + 0.34, NY + 0.93, NX + 2.72, NY + 1.43)
via("GatPoly", "Metal2", NX + 0.75, NY + 1.18)
via("Metal2", "Metal3", NX + 0.75, NY + 1.18)
box("m1", NX + 0.55, NY + 1.03, NX + 0.95, NY + 1.33)
box("m2", NX + 0.55, NY + 0.98, NX + 0.95, NY + 1.38)
box("m1", NX + 1.45, NY + 0.8, NX + 1.61, -47.9)                   # drain to out
via("Metal1", "Metal2", NX + 1.53, -48.0)
box("m2", NX + 1.38, -48.15, 127.35, -47.85)
box("m2", 125.8, -61.65, 126.2, -47.85)
for x in (NX + 0.07, NX + 2.83):
    box("m1", x, NY - 1.7, x + 0.16, NY)                            # sources to tap
place("ptap1", {"w": "4u", "l": "1u"}, NX - 0.5, NY - 2.2)
box("m1", NX + 3.0, -64.1, NX + 3.4, NY - 1.3)
box("m3", NX + 0.6, -62.45, NX + 0.9, -46.28)                       # o1 to gate and Rz
place("rhigh", {"w": "0.5u", "l": "48u"}, NX + 0.5, -46.0)
via("Metal1", "Metal3", NX + 0.75, -46.28, I, 2)
place("cmim", {"w": "64u", "l": "64u"}, 131.0, -50.0)
via("Metal1", "Metal5", NX + 0.75, 2.28, I, 2)
box("m5", NX + 0.2, 1.3, 131.0, 3.3)                                # Rz to bottom plate
via("Metal2", "TopMetal1", 127.0, -48.0, I, 2, 2)
box("tm1", 125.95, -49.05, 133.0, -46.95)                           # top plate to out

# guard ring
print("guard ring")
ring("ptap1", -121.1, -64.6, 198.1, 17.1)
label("m1", "vss", 0, 16.6)
label("m1", "nw", 0, RING)

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/jujar_ota.gds")
print(f"wrote build/gds/jujar_ota.gds, bbox {top.dbbox()}")

# PNG: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd png=1 -r layout/jujar_ota.py
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout("build/gds/jujar_ota.gds")
    view.load_layer_props(os.path.expandvars(
        "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image("layout/jujar_ota.png", 800, 230)
    print("wrote layout/jujar_ota.png")
