# JUJAR bias reference layout
import os
import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("jujar_ref")


def say(msg):
    print("jujar_ref: " + msg, flush=True)


L = {n: ly.layer(*ld) for n, ld in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2),
    "v1": (19, 0), "m2": (10, 0), "m2pin": (10, 2), "v2": (29, 0), "m3": (30, 0),
    "psd": (14, 0), "nwell": (31, 0)}.items()}


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
    top.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def place(name, params, x, y, rot=0):
    pc = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(rot, False, x, y)))
    return pc


def nmos(w, l, ng, x, y):
    return place("nmos", {"w": w, "l": l, "ng": ng}, x, y)


def pmos(w, l, ng, x, y):
    return place("pmos", {"w": w, "l": l, "ng": ng}, x, y)


def pcont(x, y):
    # poly pad with contact and Metal1
    box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def via(x, y, v1=True, v2=False):
    # stacked via with landing pads
    h = 0.145
    if v1:
        box("m1", x - h, y - 0.175, x + h, y + 0.175)
    box("m2", x - h, y - 0.25, x + h, y + 0.25)
    if v1:
        box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if v2:
        box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box("m3", x - h, y - h, x + h, y + h)


def vline(layer, x, y0, y1, w):
    box(layer, x - w / 2, y0, x + w / 2, y1)


def hline(layer, y, x0, x1, w):
    box(layer, x0, y - w / 2, x1, y + w / 2)


def label(layer, text, x, y):
    box(layer + "pin", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top.shapes(L[layer + "pin"]).insert(pya.DText(text, pya.DTrans(x, y)))


P = 4.38          # finger pitch, l=4u
C0 = 0.15         # first S/D column centre
G = 0.6           # gap between islands

# ---- NMOS core: D B4 A B4 D ----
say("NMOS core")
xD1, xBL = 0.0, 4.68 + G
xA = xBL + 4 * P + 0.3 + G
xBR = xA + 4.68 + G
xD2 = xBR + 4 * P + 0.3 + G
nmos("1u", "4u", 1, xD1, 0)                 # dummy
nmos("4u", "4u", 4, xBL, 0)                 # mn2, left half
nmos("1u", "4u", 1, xA, 0)                  # mn1, centre unit
nmos("4u", "4u", 4, xBR, 0)                 # mn2, right half
nmos("1u", "4u", 1, xD2, 0)                 # dummy
colB = [x + C0 + k * P for x in (xBL, xBR) for k in range(5)]
srcB = [c for i, c in enumerate(colB) if i % 2 == 0]     # vr
drnB = [c for i, c in enumerate(colB) if i % 2 == 1]     # vbp
xAs, xAd = xA + C0, xA + C0 + P             # mn1 source vss, drain vbn

Yr = -2.8         # ring bottom (outer)
# vbn gate bar, tied to mn1 drain
box("poly", xBL + 0.34, 1.10, xBR + 3 * P + 4.34, 1.56)
box("cont", xAd - 0.08, 1.30, xAd + 0.08, 1.46)
# vbp drain strap
for c in drnB:
    via(c, 0.5)
hline("m2", 0.5, drnB[0] - 0.145, drnB[-1] + 0.145, 0.29)
# vr source bus
YVR = -0.855
for c in srcB:
    vline("m1", c, YVR, 0.0, 0.16)
    via(c, YVR)
xVR = 1.72        # vr riser to rdeg
hline("m2", YVR, xVR - 0.145, srcB[-1] + 0.145, 0.29)
# mn1 source to ring
vline("m1", xAs, Yr + 0.3, 0.0, 0.16)
# dummies to vss
for xd in (xD1, xD2):
    pcont(xd + 2.34, -0.5)
    box("poly", xd + 2.19, -0.5, xd + 2.49, -0.18)
    hline("m1", -0.5, xd + 0.07, xd + 4.61, 0.26)
    for c in (xd + C0, xd + C0 + P):
        vline("m1", c, Yr + 0.3, 0.0, 0.16)

# ---- PMOS mirror, shared source ----
say("PMOS mirror, well ties, start-up stack")
Ym = 3.0
xm = xA                                      # mp4 drain over mn1 drain
pmos("2u", "4u", 1, xm - P, Ym)              # mp3
pmos("2u", "4u", 1, xm, Ym)                  # mp4
x3d, xvdd = xm - P + C0, xm + C0
# vbp gate bar, tied to mp3 drain
box("poly", xm - P, Ym + 2.10, xm + 4.34, Ym + 2.56)
box("cont", x3d - 0.08, Ym + 2.30, x3d + 0.08, Ym + 2.46)
vline("m1", x3d, Ym + 1.9, Ym + 2.51, 0.16)
# vbp riser from strap to mp3
via(x3d, Ym + 1.0, v2=True)
via(x3d, 0.5, v1=False, v2=True)
vline("m3", x3d, 0.5, Ym + 1.0, 0.29)

# ---- n-well ties ----
Ynt = Ym + 3.0
xs0 = xA + 2.34 - 20.37                      # stack left edge
place("ntap1", {"w": "21.6u", "l": "1u"}, xs0, Ynt)
place("ntap1", {"w": "17.1u", "l": "1u"}, xs0 + 40.74 - 17.1, Ynt)
vline("m1", xvdd, Ym + 1.9, Ynt + 0.5, 0.16)  # mirror source to vdd
for x in (xAd - 1.1, xAd + 1.3):
    via(x, Ynt + 0.5)
hline("m2", Ynt + 0.5, xAd - 1.245, xAd + 1.445, 0.29)

# ---- start-up stack: three rows, one gate comb ----
Ys = Ynt + 1.8
for k in range(3):
    pmos("0.15u", "40u", 1, xs0, Ys + 1.2 * k)   # mpu1..3
    if k < 2:
        box("poly", xAd - 0.25, Ys + 1.2 * k + 0.40, xAd + 0.25, Ys + 1.2 * (k + 1) - 0.1)
box("poly", xAd - 0.25, Ys - 0.62, xAd + 0.25, Ys - 0.1)
box("cont", xAd - 0.08, Ys - 0.55, xAd + 0.08, Ys - 0.39)
xhl, xhr = xs0 + C0, xs0 + 40.59
vline("m1", xhl, Ynt + 0.03, Ys + 0.28, 0.16)              # vdd to mpu1
vline("m1", xhr, Ys + 0.02, Ys + 1.2 + 0.28, 0.16)        # su1
vline("m1", xhl, Ys + 1.2 + 0.02, Ys + 2.4 + 0.28, 0.16)  # su2
box("nwell", xs0 - 0.5, Ym - 0.5, xs0 + 41.24, Ys + 2.4 + 0.8)

# ---- rdeg: ten equal rhigh segments ----
say("rdeg and start-up sense")
Yb, Rx, Rp = 12.5, 2.0, 0.8
Lr = 22.6         # 22u plus the bend share of b=9
for i in range(10):
    place("rhigh", {"w": "0.5u", "l": "%gu" % Lr, "b": 0}, Rx + Lr, Yb + i * Rp, rot=1)
xl, xr = Rx - 0.28, Rx + Lr + 0.28
for i in range(9):
    x = xr if i % 2 == 0 else xl
    box("m1", x - 0.13, Yb + i * Rp + 0.02, x + 0.13, Yb + (i + 1) * Rp + 0.48)
via(xl, Yb + 0.25, v2=True)                  # vr in
vline("m3", xVR, YVR, Yb + 0.25, 0.29)
via(xVR, YVR, v1=False, v2=True)

# ---- start-up sense and injector ----
Yd = 16.0
x1 = xAd - 1.53
nmos("0.5u", "1u", 1, x1, Yd)                # mns1
xd = xAd + 1.27
nmos("1u", "4u", 1, xd, Yd)                  # mnsd
vline("m1", xAd, 0.9, Yd + 0.5, 0.16)        # vbn spine
pcont(xd + 2.34, Yd - 0.45)                  # mnsd gate
box("poly", xd + 2.19, Yd - 0.45, xd + 2.49, Yd - 0.18)
hline("m1", Yd - 0.45, xAd - 0.08, xd + 2.47, 0.26)
pcont(x1 + 0.84, Yd + 0.95)                  # mns1 gate
box("poly", x1 + 0.69, Yd + 0.5, x1 + 0.99, Yd + 0.95)
hline("m1", Yd + 0.95, x1 + 0.71, xd + C0 + 0.08, 0.26)
vline("m1", xd + C0, Yd + 0.5, Yd + 1.08, 0.16)
# vbp riser to mns1 drain
xvb = x1 + C0
via(xvb, Yd + 0.25, v2=True)
via(xvb, 0.5, v1=False, v2=True)
vline("m3", xvb, 0.5, Yd + 0.25, 0.29)
# su from mpu3 to mnsd drain
xsu = xs0 + 41.6
via(xd + C0, Yd + 0.35)
hline("m2", Yd + 0.35, xd + C0, xsu + 0.145, 0.29)
vline("m2", xsu, Ys + 2.55, Yd + 0.35, 0.29)
via(xhr, Ys + 2.55)
hline("m2", Ys + 2.55, xhr, xsu + 0.145, 0.29)

# ---- substrate guard ring ----
say("guard ring and ports")
Xl, Xr, Yt = -2.8, xD2 + 4.68 + 2.2, Yb + 9 * Rp + 0.5 + 1.5
R = 0.6
for (a, b, c, d) in ((Xl, Yr, Xr, Yr + R), (Xl, Yt - R, Xr, Yt),
                     (Xl, Yr, Xl + R, Yt), (Xr - R, Yr, Xr, Yt)):
    box("act", a, b, c, d)
    box("m1", a, b, c, d)
    box("psd", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
n = int((Xr - Xl - 0.6) / 0.5)
for i in range(n + 1):
    x = Xl + 0.3 + i * (Xr - Xl - 0.6) / n
    for y in (Yr + R / 2, Yt - R / 2):
        box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
n = int((Yt - Yr - 1.6) / 0.5)
for i in range(n + 1):
    y = Yr + 0.8 + i * (Yt - Yr - 1.6) / n
    for x in (Xl + R / 2, Xr - R / 2):
        box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
vline("m1", xl, Yb + 9 * Rp + 0.02, Yt - 0.3, 0.26)   # rdeg end to vss
vline("m1", xd + C0 + P, Yd + 0.9, Yt - 0.3, 0.16)  # mnsd source to vss

# ---- ports ----
label("m1", "vss", Xl + 0.3, 0.0)
label("m1", "vdd", xs0 + 3.0, Ynt + 0.5)
label("m1", "vbn", xAd, 2.2)
label("m2", "vbp", xA + 2.34, 0.5)

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/jujar_ref.gds")
say("bbox %s, written to build/gds/jujar_ref.gds" % top.dbbox())

# PNG: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd png=1 -r layout/jujar_ref.py
if globals().get("png"):
    lv = pya.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.load_layout("build/gds/jujar_ref.gds", False)
    lv.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    lv.set_config("grid-visible", "false")
    lv.max_hier()
    lv.zoom_box(top.dbbox().enlarged(1.0, 1.0))
    lv.save_image("layout/jujar_ref.png", 800, 360)
    say("layout/jujar_ref.png written")
