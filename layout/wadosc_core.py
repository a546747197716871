import os

import pya

PITCH = 22.0
STAGES = 3
COLUMNS = STAGES + 2
TOP = "wadosc_core"
OUT = "build/gds/wadosc_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}

# gain device width, and the gate contact above it
GAIN_W = 2.0
GATE_Y = 2.0 + GAIN_W + 0.1

# ring bundle, bottom to top: shield, p1, shield, p2, shield, p3, shield
LINE = 0.3
# a wide gap keeps the tracks' side capacitance to the shields low
BUNDLE = [GATE_Y + 1.4 + 1.3 * k for k in range(7)]
TRACK = {1: BUNDLE[1], 2: BUNDLE[3], 3: BUNDLE[5]}

# column features, x from the column origin
GATE_X = 15.84
SPINE_X = 19.65
STRIP_A = 8.75
STRIP_B = 10.75
CAP_X, CAP_Y = 2.0, BUNDLE[-1] + LINE + 2.0
CAP_W = 15.3
TAP_Y = CAP_Y + CAP_W / 2
# top plate strap from inside the plate to the spine
PLATE_X = CAP_X + CAP_W - 0.4
STRIP_Y = CAP_Y + CAP_W + 3.5
STRIP_L = 85.0
RAIL_Y = (STRIP_Y - 1.4, STRIP_Y - 0.8)

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(TOP)
made = {}


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LAYERS[layer + ".text"])).insert(pya.DText(text, x, y))


def device(name, x, y, **params):
    # one pcell variant per parameter set, made once and placed many times
    key = (name, tuple(sorted(params.items())))
    if key not in made:
        made[key] = layout.create_cell(name, "SG13_dev", dict(params))
        if made[key] is None:
            # klayout -zz ignores sys.exit, so an exception carries the failure to make
            raise RuntimeError(f"SG13_dev has no pcell {name}; KLAYOUT_PATH must name the kit's klayout folder")
    top.insert(pya.DCellInstArray(made[key].cell_index(), pya.DTrans(x, y)))


STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(bottom, top_layer, x, y):
    device("via_stack", x, y, b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1)

    # the stack's own landing pads are below the minimum metal area
    for layer in STACK[STACK.index(bottom) + 1:STACK.index(top_layer)]:
        if layer in ("Metal2", "Metal3", "Metal4"):
            rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def poly_contact(x, y):
    via("GatPoly", "Metal1", x, y)


# substrate tie and vss bus along the whole bottom edge
X_LEFT, X_RIGHT = -12.0, COLUMNS * PITCH
device("ptap1", X_LEFT, 0.0, w=f"{X_RIGHT - X_LEFT:.2f}u", l="0.78u")
label("Metal1", "vss", X_LEFT + 1.0, 0.4)


def devices(x, gate_to_vss, kick_to_vss):
    # gain device, source on the left
    device("nmos", x + 13.5, 2.0, w=f"{GAIN_W:g}u", l="4u", ng=1)
    rect("Metal1", x + 13.57, 0.4, x + 13.73, 2.5)
    rect("GatPoly", x + 15.69, GATE_Y, x + 15.99, GATE_Y + 0.3)
    poly_contact(x + GATE_X, GATE_Y + 0.38)
    if gate_to_vss:
        rect("Metal1", x + 15.71, GATE_Y + 0.26, x + 18.11, GATE_Y + 0.56)
        rect("Metal1", x + 17.95, 0.4, x + 18.11, GATE_Y + 0.56)
    else:
        rect("Metal1", x + 15.71, GATE_Y + 0.3, x + 15.97, GATE_Y + 0.8)
        via("Metal1", "Metal2", x + GATE_X, GATE_Y + 0.7)
        rect("Metal2", x + 15.69, GATE_Y + 0.6, x + 15.99, BUNDLE[-1] + LINE)

    # kick device or its dummy, drain on the left
    device("nmos", x + 20.2, 2.0, w="0.5u", l="0.5u", ng=1)
    rect("Metal1", x + 21.15, 0.4, x + 21.31, 2.5)
    rect("GatPoly", x + 20.64, 1.5, x + 20.94, 1.85)
    poly_contact(x + 20.79, 1.45)
    if kick_to_vss:
        rect("Metal1", x + 20.66, 0.4, x + 20.92, 1.53)
    else:
        rect("Metal1", x + 20.15, 1.35, x + 20.92, 1.55)
        via("Metal1", "Metal2", x + 20.35, 1.45)


def strips(x):
    for offset in (STRIP_A, STRIP_B):
        device("rhigh", x + offset, STRIP_Y, w="0.5u", l=f"{STRIP_L:g}u", b=0)


def stage(k):
    x = k * PITCH
    devices(x, gate_to_vss=False, kick_to_vss=(k != 1))
    strips(x)

    # drain node: device drains, spine, cap top plate, load end
    rect("Metal1", x + 17.95, 2.0, x + 20.43, 2.5)
    via("Metal1", "Metal2", x + SPINE_X, 2.25)
    rect("Metal2", x + 19.5, 2.15, x + 19.8, STRIP_Y - 0.2)
    via("Metal2", "TopMetal1", x + SPINE_X, TAP_Y)
    rect("TopMetal1", x + PLATE_X, TAP_Y - 0.82, x + 18.9, TAP_Y + 0.82)
    rect("Metal1", x + STRIP_B + 0.02, STRIP_Y - 0.45, x + 19.8, STRIP_Y - 0.15)
    via("Metal1", "Metal2", x + SPINE_X, STRIP_Y - 0.3)

    # ring taps on the bundle
    via("Metal2", "Metal3", x + SPINE_X, TRACK[k] + LINE / 2)
    source = STAGES if k == 1 else k - 1
    via("Metal2", "Metal3", x + GATE_X, TRACK[source] + LINE / 2)

    # node capacitor, bottom plate to the top shield
    device("cmim", x + CAP_X, CAP_Y, w=f"{CAP_W:g}u", l=f"{CAP_W:g}u")
    via("Metal3", "Metal5", x + CAP_X, BUNDLE[-1] + LINE / 2)
    rect("Metal5", x + CAP_X - 0.15, BUNDLE[-1] + 0.05, x + CAP_X + 0.15, CAP_Y - 0.6)

    # load: rail at the bottom of strip a, mid-tap at the top
    rect("Metal1", x + STRIP_A + 0.02, STRIP_Y - 1.25, x + STRIP_A + 0.48, STRIP_Y - 0.15)
    via("Metal1", "Metal3", x + STRIP_A + 0.25, STRIP_Y - 1.1)
    top_y = STRIP_Y + STRIP_L
    rect("Metal1", x + STRIP_A + 0.02, top_y + 0.15, x + STRIP_B + 0.48, top_y + 0.41)
    rect("Metal1", x + 9.85, top_y + 0.15, x + 10.15, top_y + 0.9)
    via("Metal1", "Metal2", x + 10.0, top_y + 0.75)
    rect("Metal2", x + 9.7, top_y + 0.6, x + 10.3, top_y + 1.2)
    label("Metal2", f"q{k}", x + 10.0, top_y + 0.9)


def dummy(column):
    x = column * PITCH
    devices(x, gate_to_vss=True, kick_to_vss=True)
    rect("Metal1", x + 20.27, 0.4, x + 20.43, 2.5)
    strips(x)
    bottom, top_y = STRIP_Y - 0.41, STRIP_Y + STRIP_L + 0.15
    for y in (bottom, top_y):
        rect("Metal1", x + 6.0, y, x + STRIP_B + 0.48, y + 0.26)
    rect("Metal1", x + 6.0, 0.4, x + 6.3, top_y + 0.26)

    # dummy capacitor, both plates to vss through one stack on its own spine
    device("cmim", x + CAP_X, CAP_Y, w=f"{CAP_W:g}u", l=f"{CAP_W:g}u")
    rect("TopMetal1", x + PLATE_X, TAP_Y - 0.82, x + 18.9, TAP_Y + 0.82)
    rect("Metal5", x + CAP_X + CAP_W + 0.5, TAP_Y - 0.3, x + 19.8, TAP_Y + 0.3)
    via("Metal1", "TopMetal1", x + SPINE_X, TAP_Y)
    rect("Metal1", x + 19.5, 0.4, x + 19.8, TAP_Y + 0.2)


for column in range(COLUMNS):
    if column in (0, COLUMNS - 1):
        dummy(column)
    else:
        stage(column)

# ring tracks, equal in length and layer
first, last = PITCH, STAGES * PITCH
for k, y in TRACK.items():
    rect("Metal3", first + 15.5, y, last + 20.0, y + LINE)
    label("Metal3", f"p{k}", first + 15.7, y + LINE / 2)

# vss shields between the tracks, joined at both ends and taken down to the bus
for y in BUNDLE[0::2]:
    rect("Metal3", first + 1.0, y, last + 21.8, y + LINE)
for x in (first + 1.0, last + 21.5):
    rect("Metal3", x, 0.2, x + LINE, BUNDLE[-1] + LINE)
    via("Metal1", "Metal3", x + LINE / 2, 0.4)

# kick line to the left edge
rect("Metal2", -1.0, 1.3, PITCH + 20.5, 1.6)
label("Metal2", "kick", -0.8, 1.45)

# header in its n-well, pull-down beside it in the substrate
rect("NWell", -11.2, 1.8, -6.2, 7.4)
device("pmos", -8.0, 2.6, w="4u", l="0.5u", ng=1)
device("ntap1", -10.5, 4.1, w="1u", l="1u")
rect("Metal1", -10.42, 4.3, -7.77, 4.9)
label("Metal1", "vdd", -10.0, 4.6)
rect("GatPoly", -7.56, 6.7, -7.26, 6.95)
poly_contact(-7.41, 7.05)
rect("Metal1", -7.56, 6.97, -7.26, 7.6)
via("Metal1", "Metal2", -7.41, 7.45)

device("nmos", -4.5, 2.6, w="0.3u", l="0.13u", ng=1)
rect("Metal1", -3.92, 0.4, -3.76, 2.9)
rect("GatPoly", -4.16, 3.0, -4.03, 3.3)
poly_contact(-4.095, 3.4)
rect("Metal1", -4.225, 3.32, -3.965, 4.0)
via("Metal1", "Metal2", -4.095, 3.85)
rect("Metal2", -4.245, 3.75, -3.945, 7.55)
rect("Metal2", -7.555, 7.25, -3.945, 7.55)
label("Metal2", "en_b", -5.8, 7.4)

# ring rail from the header to every load
rect("Metal1", -7.05, 2.6, -4.27, 2.9)
via("Metal1", "Metal3", -5.5, 2.75)
rect("Metal3", -5.65, 2.6, -5.35, RAIL_Y[1])
rect("Metal3", -5.65, RAIL_Y[0], STAGES * PITCH + STRIP_A + 0.5, RAIL_Y[1])

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
