# Akarel input stage layout, drawn from the SG13_dev PCells
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from substrate_ties import tie_band  # noqa: E402

GDS = "build/layout/akarel_input_stage.gds"

# input array: Gm1 and Gm2 halves as 25u/4u fingers
ARRAY_W, ARRAY_L = 25, 4
ARRAY_PITCH = ARRAY_L + 0.38
ARRAY_X, ARRAY_Y = 0, 20.3

# Drain of each pair of fingers, left to right. Every device has two pairs in each half
# of the row around one centroid, and the row ends on g1p at one side and g1n at the other.
ARRAY_DRAINS = "dl xr dr dr xl xl xr xl dl dl dr xr xr dl xl dr".split()
INPUT_GATE = {"s1": {"dl": "g1p", "xl": "g1p", "dr": "g1n", "xr": "g1n"},
              "s2": {"dl": "g2n", "xl": "g2n", "dr": "g2p", "xr": "g2p"}}

# tail row: 8.5u/14u units turned on their side, one poly band for all gates
TAIL_W, TAIL_L = 8.5, 14
TAIL_PITCH = TAIL_W + 0.25
TAIL_Y = 1.6
TAIL_ORDER = "BAABBAADBBAABBA"

# recycling mirrors: 15u/7u fingers, in pairs that share a drain (drain, gate)
# Each 1:3 mirror has its outputs centred on its own diode.
MIRROR_W, MIRROR_L = 15, 7
MIRROR_PITCH = MIRROR_L + 0.38
MIRROR_PAIRS = [("xr", "dl"), ("xl", "dr"), ("xr", "dl"), ("dl", "dl"),
                ("dr", "dr"), ("xl", "dr"), ("xl", "dr"), ("xr", "dl")]

# choppers: two chains of two fingers for each switch quad
SWITCH_L = 0.45
SWITCH_PITCH = SWITCH_L + 0.38
QUAD_X = -12.96
QUAD_GAP = 3.0
NQUAD_Y = 37.7
CH3_X = 0.19

CENTER = ARRAY_X + (32 * ARRAY_PITCH + 0.30) / 2

# routing tracks, centre lines, bottom to top
# Every column that lands on a stack crosses all of it, and vss tracks split the upper stack
# into groups, so each net has the same neighbours as its mirror image.
TRACK_B = {"s1": 17.6, "itail": 18.25, "s2": 18.9}
# vss tracks either side of them, so that s1 and s2 have the same neighbours; the lower
# one runs over a band of substrate ties, which with the band just under the stack puts
# every part of the array within 20 um of a tie
TIE_Y = 16.95
SOURCE_SHIELDS = [TIE_Y, 19.55]
STACK = ["vss", "g1p", "g1n", "vss", "g2p", "g2n", "vss", "xl", "dl", "dr", "xr", "vss"]
STACK_Y0 = 46.45
TRACK_T = {net: STACK_Y0 + 0.65 * i for i, net in enumerate(STACK) if net != "vss"}
SHIELDS = [STACK_Y0 + 0.65 * i for i, net in enumerate(STACK) if net == "vss"]
STACK_LOW, STACK_HIGH = STACK_Y0 - 0.15, STACK_Y0 + 0.65 * (len(STACK) - 1) + 0.15
TRACK_LOCAL = {"inp": 35.7, "inn": 36.35, "p1": 44.85, "p2": 45.5}
LOCAL_SHIELDS = [35.05, 37.0]
LOCAL_LOW = 34.9
STACK_Y = STACK_HIGH + 0.55
MIRROR_Y = STACK_Y + 1.1
CLOCK_Y0 = MIRROR_Y + MIRROR_W + 3.65
TRACK_CLOCK = {net: CLOCK_Y0 + 0.65 * i for i, net in
               enumerate(["q", "qb", "p1b", "p2b", "p1", "p2"])}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("akarel_input_stage")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
          "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "psd": (14, 0),
          "tgo": (44, 0), "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2)}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

IDENTITY = db.DTrans()
MIRRORED = db.DTrans(db.DTrans.M90, 2 * CENTER, 0)


# helpers
def rect(name, x1, y1, x2, y2, t=IDENTITY):
    box = t * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer[name]).insert(box)


def column(name, x, y1, y2, t=IDENTITY, width=0.3):
    rect(name, x - width / 2, y1, x + width / 2, y2, t)


def via_stack(x, y, bottom, upper, t=IDENTITY):
    """Vias with 0.3 um pads; a pad between two vias is longer to meet the minimum area."""
    metals = ["m1", "m2", "m3"]
    first, last = metals.index(bottom), metals.index(upper)
    for index in range(first, last + 1):
        half = 0.25 if first < index < last else 0.15
        rect(metals[index], x - 0.15, y - half, x + 0.15, y + half, t)
        if index > first:
            rect(f"via{index}", x - 0.095, y - 0.095, x + 0.095, y + 0.095, t)


def contacts(x1, y1, x2, y2, t=IDENTITY):
    """Contacts filling a box, with Metal1 over them."""
    count_x = max(1, int((x2 - x1 + 0.18) / 0.34 + 1e-6))
    count_y = max(1, int((y2 - y1 + 0.18) / 0.34 + 1e-6))
    start_x = (x1 + x2 - (count_x * 0.34 - 0.18)) / 2
    start_y = (y1 + y2 - (count_y * 0.34 - 0.18)) / 2
    for i in range(count_x):
        for j in range(count_y):
            x, y = start_x + 0.34 * i, start_y + 0.34 * j
            rect("cont", x, y, x + 0.16, y + 0.16, t)
    rect("m1", start_x - 0.05, start_y - 0.05,
         start_x + count_x * 0.34 - 0.13, start_y + count_y * 0.34 - 0.13, t)


def device(kind, w, l, x, y, t=IDENTITY, turned=False):
    """One PCell finger with its active area's lower left corner at (x, y)."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
    place = db.DTrans(db.DTrans.R90, x + w, y) if turned else db.DTrans(x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), t * place))


def tap(kind, x, y, width, height, t=IDENTITY):
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{height}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), t * db.DTrans(x, y)))


def label(name, net, x, y, t=IDENTITY):
    rect(name + "pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15, t)
    top.shapes(layer[name + "pin"]).insert(db.DText(net, t * db.DTrans(x, y)))


def stub_x(x_center, blocked, low, high):
    """A column position near x_center and clear of the blocked columns."""
    for step in range(0, 200):
        for x in (x_center + 0.05 * step, x_center - 0.05 * step):
            if low <= x <= high and all(abs(x - other) >= 0.65 for other in blocked):
                return x
    raise ValueError("no free column")


def stack_column(x, net, from_below, t=IDENTITY):
    """A Metal1 column up from the devices below, or Metal3 down from those above."""
    if from_below:
        column("m1", x, STACK_LOW, STACK_HIGH, t)
        via_stack(x, TRACK_T[net], "m1", "m2", t)
    else:
        column("m3", x, STACK_LOW, STACK_Y, t)
        via_stack(x, TRACK_T[net], "m2", "m3", t)


# input array
nodes = ["s1" if k % 4 == 0 else "s2" if k % 4 == 2 else ARRAY_DRAINS[k // 2]
         for k in range(33)]
gates = [INPUT_GATE[nodes[k + k % 2]][nodes[k + 1 - k % 2]] for k in range(32)]
array_top = ARRAY_Y + ARRAY_W
node_x = [ARRAY_X + 0.15 + ARRAY_PITCH * k for k in range(33)]

for k, gate in enumerate(gates):
    x = ARRAY_X + ARRAY_PITCH * k
    device("nmosHV", ARRAY_W, ARRAY_L, x, ARRAY_Y)
    centre = x + 0.34 + ARRAY_L / 2
    rect("poly", x + 0.34, array_top, x + 0.34 + ARRAY_L, array_top + 0.45)
    contacts(centre - 0.25, array_top + 0.22, centre + 0.25, array_top + 0.38)
    column("m1", centre, array_top + 0.17, STACK_LOW)
    stack_column(centre, gate, True)

for x, net in zip(node_x, nodes):
    if net in TRACK_B:
        column("m1", x, TRACK_B["s1"] - 0.15, ARRAY_Y)
        via_stack(x, TRACK_B[net], "m1", "m2")
    else:
        column("m1", x, array_top, STACK_LOW)
        stack_column(x, net, True)

# tail row
tail_x = CENTER - (14 * TAIL_PITCH + TAIL_W) / 2
tail_top = TAIL_Y + TAIL_L + 0.68
sources = [x for x, node in zip(node_x, nodes) if node in ("s1", "s2")]
for slot, kind in enumerate(TAIL_ORDER):
    x = tail_x + TAIL_PITCH * slot
    device("nmosHV", TAIL_W, TAIL_L, x, TAIL_Y, turned=True)
    net = {"A": "s1", "B": "s2", "D": "itail"}[kind]
    stub = stub_x(x + TAIL_W / 2, sources, x + 0.3, x + TAIL_W - 0.3)
    column("m1", stub, tail_top - 0.23, TRACK_B["s2"] + 0.15)
    via_stack(stub, TRACK_B[net], "m1", "m2")

# mirror row
mirror_x = CENTER - (15 * MIRROR_PITCH + MIRROR_L + 0.68) / 2
mirror_top = MIRROR_Y + MIRROR_W
for pair, (drain, gate) in enumerate(MIRROR_PAIRS):
    x = mirror_x + 2 * pair * MIRROR_PITCH
    device("pmosHV", MIRROR_W, MIRROR_L, x, MIRROR_Y)
    device("pmosHV", MIRROR_W, MIRROR_L, x + MIRROR_PITCH, MIRROR_Y)
    drain_x = x + MIRROR_PITCH + 0.15
    rect("poly", drain_x - 7.19, MIRROR_Y - 0.77, drain_x + 7.19, MIRROR_Y - 0.18)
    column("m1", drain_x, STACK_Y, MIRROR_Y)
    via_stack(drain_x, STACK_Y, "m1", "m3")
    stack_column(drain_x, drain, False)
    if drain == gate:
        contacts(drain_x - 0.08, MIRROR_Y - 0.56, drain_x + 0.08, MIRROR_Y - 0.40)
    else:
        gate_x = drain_x - 3.69
        contacts(gate_x - 0.25, MIRROR_Y - 0.56, gate_x + 0.25, MIRROR_Y - 0.40)
        column("m1", gate_x, STACK_Y, MIRROR_Y - 0.35)
        via_stack(gate_x, STACK_Y, "m1", "m3")
        stack_column(gate_x, gate, False)
for finger in range(0, 17, 2):
    column("m1", mirror_x + 0.15 + finger * MIRROR_PITCH, mirror_top, mirror_top + 0.6)


def chain(kind, w, x, y, t):
    """Two switch fingers in one diffusion; poly flags carry each gate over an outer column."""
    device(kind, w, SWITCH_L, x, y, t)
    device(kind, w, SWITCH_L, x + SWITCH_PITCH, y, t)
    columns = [x + 0.15 + SWITCH_PITCH * i for i in range(3)]
    head = y + w + 0.18
    rect("poly", columns[0] - 0.15, head, columns[1] - 0.19, head + 0.41, t)
    rect("poly", columns[1] + 0.19, head, columns[2] + 0.15, head + 0.41, t)
    pads = []
    for column_x in (columns[0], columns[2]):
        contacts(column_x - 0.08, head + 0.18, column_x + 0.08, head + 0.34, t)
        pads.append((column_x, head + 0.26))
    return columns, pads


def chopper_side(t, names):
    """CH1 on the left, or CH2 when mirrored and renamed."""
    n = lambda net: names.get(net, net)
    right = QUAD_X + QUAD_GAP + 2 * SWITCH_PITCH

    # The second chain mirrors the first with p and n exchanged, so that inp and inn
    # each have one outer and one inner column.
    quad = [(QUAD_X, "g1p", ["p1", "p2"]), (QUAD_X + QUAD_GAP, "g1n", ["p2", "p1"])]

    # NMOS quad
    for x, middle, clocks in quad:
        columns, pads = chain("nmosHV", 6, x, NQUAD_Y, t)
        column("m1", columns[1], NQUAD_Y + 6, STACK_LOW, t)
        stack_column(columns[1], n(middle), True, t)
        for (pad_x, pad_y), clock in zip(pads, clocks):
            column("m1", pad_x, pad_y - 0.1, TRACK_LOCAL[clock] + 0.15, t)
            via_stack(pad_x, TRACK_LOCAL[clock], "m1", "m2", t)
        for column_x, net in ((columns[0], "inp"), (columns[2], "inn")):
            column("m1", column_x, LOCAL_LOW, NQUAD_Y, t)
            via_stack(column_x, TRACK_LOCAL[net], "m1", "m2", t)

    # PMOS quad
    for x, middle, clocks in quad:
        nets = ["inp", middle, "inn"]
        columns, pads = chain("pmosHV", 12, x, MIRROR_Y, t)
        for column_x, net in zip(columns, nets):
            column("m1", column_x, STACK_Y, MIRROR_Y, t)
            via_stack(column_x, STACK_Y, "m1", "m3", t)
            if net == middle:
                stack_column(column_x, n(net), False, t)
            else:
                column("m3", column_x, LOCAL_LOW, STACK_Y, t)
                via_stack(column_x, TRACK_LOCAL[net], "m2", "m3", t)
        for (pad_x, pad_y), clock in zip(pads, [clock + "b" for clock in clocks]):
            column("m1", pad_x, pad_y - 0.1, TRACK_CLOCK[clock] + 0.15, t)
            via_stack(pad_x, TRACK_CLOCK[clock], "m1", "m2", t)

    # clocks down to the NMOS quad
    for offset, clock in ((1.0, "p1"), (1.6, "p2")):
        column("m3", QUAD_X - offset, TRACK_LOCAL[clock] - 0.15, TRACK_CLOCK[clock] + 0.15, t)
        via_stack(QUAD_X - offset, TRACK_LOCAL[clock], "m2", "m3", t)
        via_stack(QUAD_X - offset, TRACK_CLOCK[clock], "m2", "m3", t)
    for net in ("inp", "inn", "p1", "p2"):
        rect("m2", QUAD_X - 1.9, TRACK_LOCAL[net] - 0.15, right + 0.5, TRACK_LOCAL[net] + 0.15, t)

    # vss columns either side of the switches
    # The outer switch columns then see what the inner ones see, and the p1 and p2 risers
    # are screened from the inputs.
    for x in (QUAD_X - 0.45, right + 0.75):
        column("m3", x, LOCAL_LOW, TRACK_CLOCK["q"] - 0.5, t)
        for y in LOCAL_SHIELDS + SHIELDS:
            via_stack(x, y, "m2", "m3", t)
    for y in LOCAL_SHIELDS:
        rect("m2", QUAD_X - 0.6, y - 0.15, right + 0.9, y + 0.15, t)
    label("m2", n("inp"), QUAD_X - 1.75, TRACK_LOCAL["inp"], t)
    label("m2", n("inn"), QUAD_X - 1.75, TRACK_LOCAL["inn"], t)

    # CH3 half
    nets = [n("xl"), n("foldp"), n("xr")]
    columns, pads = chain("pmosHV", 6, CH3_X, MIRROR_Y, t)
    for column_x, net in zip(columns, nets):
        column("m1", column_x, STACK_Y, MIRROR_Y, t)
        via_stack(column_x, STACK_Y, "m1", "m3", t)
        if net in TRACK_T:
            stack_column(column_x, net, False, t)
        else:
            clock_top = max(TRACK_CLOCK.values()) + 1.0
            column("m3", column_x, STACK_Y, clock_top, t)
            label("m3", net, column_x, clock_top - 0.2, t)
    for (pad_x, pad_y), clock in zip(pads, ["qb", "q"]):
        column("m1", pad_x, pad_y - 0.1, TRACK_CLOCK[clock] + 0.15, t)
        via_stack(pad_x, TRACK_CLOCK[clock], "m1", "m2", t)


def edge_side(t):
    """Dummies, taps and supply straps at one end of the rows."""
    # array dummy and its tap
    dummy_x = ARRAY_X - 0.21 - (ARRAY_L + 0.68)
    device("nmosHV", ARRAY_W, ARRAY_L, dummy_x, ARRAY_Y, t)
    rect("poly", dummy_x + 0.34, array_top, dummy_x + 0.34 + ARRAY_L, array_top + 0.45, t)
    contacts(dummy_x + 2.09, array_top + 0.22, dummy_x + 2.59, array_top + 0.38, t)
    rect("m1", dummy_x + 0.07, array_top - 0.2, dummy_x + ARRAY_L + 0.61, array_top + 0.43, t)
    tap_x = dummy_x - 1.6
    tap("ptap1", tap_x, ARRAY_Y, 1, ARRAY_W, t)
    rect("m1", tap_x + 0.08, ARRAY_Y, dummy_x + 0.23, array_top, t)
    rect("m1", tap_x + 0.08, 0.5, dummy_x - 0.2, ARRAY_Y + 1, t)
    shield_x = (tap_x + dummy_x - 0.12) / 2
    for y in SOURCE_SHIELDS:
        via_stack(shield_x, y, "m1", "m2", t)
        rect("m2", shield_x - 0.15, y - 0.15, CENTER, y + 0.15, t)

    # tail band contact and dummy
    rect("poly", tail_x - 0.75, TAIL_Y + 0.34, tail_x - 0.1, TAIL_Y + TAIL_L + 0.34, t)
    for j in range(7):
        y = TAIL_Y + 1.0 + 2.0 * j
        contacts(tail_x - 0.6, y, tail_x - 0.44, y + 0.16, t)
    column("m1", tail_x - 0.52, TAIL_Y + 0.9, TRACK_B["s2"] + 0.15, t)
    via_stack(tail_x - 0.52, TRACK_B["itail"], "m1", "m2", t)
    dummy_x = tail_x - 1.2 - TAIL_W
    device("nmosHV", TAIL_W, TAIL_L, dummy_x, TAIL_Y, t, turned=True)
    rect("poly", dummy_x - 0.75, TAIL_Y + 0.34, dummy_x - 0.1, TAIL_Y + TAIL_L + 0.34, t)
    for j in range(7):
        y = TAIL_Y + 1.0 + 2.0 * j
        contacts(dummy_x - 0.6, y, dummy_x - 0.44, y + 0.16, t)
    rect("m1", dummy_x - 0.67, 0.5, dummy_x - 0.37, tail_top - 0.07, t)
    rect("m1", dummy_x - 0.67, tail_top - 0.23, dummy_x + 0.1, tail_top - 0.07, t)

    # mirror dummy
    dummy_x = mirror_x - 0.21 - (MIRROR_L + 0.68)
    device("pmosHV", MIRROR_W, MIRROR_L, dummy_x, MIRROR_Y, t)
    rect("poly", dummy_x + 0.34, mirror_top, dummy_x + 0.34 + MIRROR_L, mirror_top + 0.45, t)
    contacts(dummy_x + 3.59, mirror_top + 0.22, dummy_x + 4.09, mirror_top + 0.38, t)
    rect("m1", dummy_x + 0.07, mirror_top - 0.2, dummy_x + MIRROR_L + 0.61, mirror_top + 0.6, t)

    # NMOS quad tap, strapped down to the bottom rail and up to the shield tracks
    tap_x = QUAD_X - 3.5
    tap("ptap1", tap_x, NQUAD_Y, 1, 6, t)
    rect("m1", tap_x + 0.08, 0.5, tap_x + 0.92, STACK_HIGH, t)
    for y in SHIELDS:
        via_stack(tap_x + 0.5, y, "m1", "m2", t)


chopper_side(IDENTITY, {})
chopper_side(MIRRORED, {"inp": "fbp", "inn": "fbn", "g1p": "g2p", "g1n": "g2n",
                        "xl": "xr", "xr": "xl", "foldp": "foldn"})
edge_side(IDENTITY)
edge_side(MIRRORED)

# supplies
left_edge = QUAD_X - 3.5
right_edge = 2 * CENTER - left_edge
tap("ptap1", left_edge, 0, right_edge - left_edge, 1)
rect("m1", left_edge + 0.08, 0.5, right_edge - 0.08, TAIL_Y + 0.23)
rail_left = mirror_x - 0.21 - (MIRROR_L + 0.68)
rail_right = 2 * CENTER - rail_left
rect("m1", rail_left, mirror_top + 0.3, rail_right, mirror_top + 2.0)
tap("ntap1", rail_left, mirror_top + 1.2, rail_right - rail_left, 1)
label("m1", "vss", left_edge + 0.5, 0.7)
label("m1", "vdd", rail_left + 0.5, mirror_top + 1.0)

# wells, implant and thick oxide over every device
rect("nwell", QUAD_X - 1.0, MIRROR_Y - 1.0, 2 * CENTER - QUAD_X + 1.0, mirror_top + 2.9)
rect("psd", QUAD_X - 0.4, MIRROR_Y - 0.4, 2 * CENTER - QUAD_X + 0.4, mirror_top + 0.4)
rect("tgo", left_edge - 0.5, -0.5, right_edge + 0.5, mirror_top + 3.0)

# tracks
for net, y in TRACK_B.items():
    rect("m2", ARRAY_X - 0.2, y - 0.15, 2 * CENTER - ARRAY_X + 0.2, y + 0.15)
for net, y in TRACK_T.items():
    rect("m2", QUAD_X - 0.3, y - 0.15, 2 * CENTER - QUAD_X + 0.3, y + 0.15)
for y in SHIELDS:
    rect("m2", left_edge + 0.35, y - 0.15, right_edge - 0.35, y + 0.15)
for net, y in TRACK_CLOCK.items():
    rect("m2", QUAD_X - 2.0, y - 0.15, 2 * CENTER - QUAD_X + 2.0, y + 0.15)
    label("m2", net, QUAD_X - 1.85, y)
label("m2", "itail", ARRAY_X - 0.05, TRACK_B["itail"])

# substrate ties between the columns that cross the bands below and above the array: one
# under the lower source shield, one just under the stack and joined to its first vss track,
# so that g1p, next above that track, gains no more than g1n
tie_band(layout, top, ARRAY_X - 5.2, 2 * CENTER - ARRAY_X + 5.2, TIE_Y)
tie_band(layout, top, ARRAY_X - 5.2, 2 * CENTER - ARRAY_X + 5.2, SHIELDS[0], STACK_LOW - 0.2)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
