# Akarel gain network layout, drawn from the SG13_dev PCells
import os
import klayout.db as db

GDS = "build/layout/akarel_gain_network.gds"

# resistor row: 1u rppd units, fbp side left of x = 0 and its mirror image right
UNIT_W, UNIT_L, BASE_L = 1.0, 38.65, 40.7
UNIT_PITCH = 2.0
DUMMIES = 2

# Units from the row end to the centre, the base half last: Rf (R), g0 (A), g1 (B),
# g2 (C), g3 (D), base (E). The order is a palindrome about its middle unit, so every
# branch has Rf's centroid on each side, and the two sides are mirror images.
HALF = "RARCRBRCRARDRCRBRCRA"
ORDER = HALF + "C" + HALF[::-1] + "E"
UNITS = len(ORDER)

# tracks over and under the row, centre lines
TOP_TRACK = {"link": 39.7, "fbp": 40.3, "s0p": 40.9, "s3p": 41.5}
BOTTOM_TRACK = {"link": -1.0, "g0p3": -1.6, "g0p2": -2.2, "g0p1": -2.8, "g3p": -3.4,
                "s1p": -4.0, "s2p": -4.6, "rfp20": -5.2, "bsp": -5.8}
VSS_Y = -6.7

# Metal3 risers, fbp side. s0p, s3p and fbp come down from the top tracks through
# the gaps between units.
RISER = {"s0p": -2.0, "s3p": -4.0, "s1p": -6.0, "s2p": -8.0,
         "rfp20": -41.0, "fbp": -44.0, "bsp": -47.0, "vdd": -53.0, "vss": -54.0}
OUT_X = -91.0

# switches: (branch, kind, finger width, fingers), top to bottom, each centred on x = 0
SWITCH_ROWS = [("g2", "nmosHV", 10, 45), ("g1", "nmosHV", 10, 20),
               ("g0", "nmosHV", 9.375, 8), ("g3", "nmosHV", 5, 5),
               ("g3", "pmosHV", 7.5, 2), ("g0", "pmosHV", 7.5, 6),
               ("g1", "pmosHV", 10, 12), ("g2", "pmosHV", 10, 27)]
SWITCH_L = 0.45
SWITCH_PITCH = SWITCH_L + 0.38
SWITCH_TOP = -7.4
ROW_GAP = 1.2
WELL_GAP = 1.5
RAIL_HALF = 8.5

# always-on gates at the side, by switch row: (group, fingers, finger width)
SIDE_X = -44.0
SIDE_RAIL = (-48.35, -39.65)
SIDE_GATES = {0: ("base", 10, 9.5), 1: ("rf", 1, 4.7), 6: ("rf", 1, 2.8), 7: ("base", 6, 9.5)}

# code inverters and the gate risers, right of the switches
GATE_X = {net: 20.9 + 0.6 * i for i, net in
          enumerate(["g2", "g1", "g0", "g3", "g2b", "g1b", "g0b", "g3b"])}
INVERTER_X = 26.5
PTAP_X = (19.3, 50.0)
NTAP_X = (12.5, 50.0)
WELL_HALF = 52.0

# feed-forward capacitors over the top tracks
CAP_SIZE = 36.5
CAP_GAP = 1.5
CAP_Y = 44.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("akarel_gain_network")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
          "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
          "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
          "nwell": (31, 0), "tgo": (44, 0), "m1pin": (8, 2), "m2pin": (10, 2),
          "m3pin": (30, 2)}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

IDENTITY = db.DTrans()
MIRRORED = db.DTrans(db.DTrans.M90, 0, 0)


# helpers
def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2, t=IDENTITY):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer[name]).insert(t * box)


def column(name, x, y1, y2, t=IDENTITY, width=0.3):
    rect(name, x - width / 2, y1, x + width / 2, y2, t)


def via_stack(x, y, bottom, upper, t=IDENTITY):
    """Vias with 0.3 um pads; a pad between two vias is longer to meet the minimum area."""
    metals = ["m1", "m2", "m3", "m4", "m5"]
    first, last = metals.index(bottom), metals.index(upper)
    for index in range(first, last + 1):
        half = 0.25 if first < index < last else 0.15
        rect(metals[index], x - 0.15, y - half, x + 0.15, y + half, t)
        if index > first:
            rect(f"via{index}", x - 0.095, y - 0.095, x + 0.095, y + 0.095, t)


def via_column(x, y1, y2, t=IDENTITY):
    """Metal1 pad on a source/drain column with Via1 spread over y1 to y2."""
    rect("m1", x - 0.15, y1, x + 0.15, y2, t)
    count = max(1, int((y2 - y1 - 0.1 + 0.22) / 0.41))
    start = (y1 + y2) / 2 - 0.41 * (count - 1) / 2
    for i in range(count):
        y = snap(start + 0.41 * i)
        rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095, t)


def device(kind, w, l, x, y, t=IDENTITY):
    """One PCell finger with its active area's lower left corner at (x, y)."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
    top.insert(db.DCellInstArray(cell.cell_index(), t * db.DTrans(x, y)))


def resistor(length, x, t=IDENTITY):
    cell = layout.create_cell("rppd", "SG13_dev",
                              {"w": f"{UNIT_W}u", "l": f"{length}u", "b": "0"})
    top.insert(db.DCellInstArray(cell.cell_index(), t * db.DTrans(x, 0)))


def tap(kind, x, y, width, height, t=IDENTITY):
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{height}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), t * db.DTrans(x, y)))


def label(name, net, x, y, t=IDENTITY):
    rect(name + "pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15, t)
    top.shapes(layer[name + "pin"]).insert(db.DText(net, t * db.DTrans(x, y)))


def gate_band(x, y_b, w, fingers, to_x, t=IDENTITY):
    """Poly band over the gate ends, contacted at every finger, and a Metal2 line to to_x."""
    first, last = x + 0.34, x + SWITCH_PITCH * (fingers - 1) + 0.79
    rect("poly", first, y_b + w + 0.18, last, y_b + w + 0.59, t)
    rect("m1", first, y_b + w + 0.30, last, y_b + w + 0.58, t)
    for i in range(fingers):
        centre = x + 0.565 + SWITCH_PITCH * i
        rect("cont", centre - 0.08, y_b + w + 0.36, centre + 0.08, y_b + w + 0.52, t)
        if i % 4 == 0 or i == fingers - 1:
            rect("via1", centre - 0.095, y_b + w + 0.345, centre + 0.095, y_b + w + 0.535, t)
    rect("m2", min(first, to_x - 0.15), y_b + w + 0.30, max(last, to_x + 0.15), y_b + w + 0.58, t)


def rails_for(w, nets):
    """Two Metal2 rails over the fingers, the first net's below the second's."""
    return {nets[0]: (snap(0.1 * w), snap(0.4 * w)), nets[1]: (snap(0.6 * w), snap(0.9 * w))}


def finger_row(kind, w, fingers, x, y_b, nets, rail_x, gate_x, t=IDENTITY):
    """Fingers in one diffusion, columns alternating between the two nets."""
    for i in range(fingers):
        device(kind, w, SWITCH_L, x + SWITCH_PITCH * i, y_b, t)
    rails = rails_for(w, nets)
    for net, (y1, y2) in rails.items():
        rect("m2", rail_x[0], y_b + y1, rail_x[1], y_b + y2, t)
    for i in range(fingers + 1):
        y1, y2 = rails[nets[i % 2]]
        via_column(x + 0.15 + SWITCH_PITCH * i, y_b + y1, y_b + y2, t)
    gate_band(x, y_b, w, fingers, gate_x, t)
    return rails


# switch rows
rows = []
y = SWITCH_TOP
for index, (branch, kind, w, fingers) in enumerate(SWITCH_ROWS):
    if index and kind != SWITCH_ROWS[index - 1][1]:
        y -= WELL_GAP
    y_b = snap(y - 0.59 - w)
    rows.append((branch, kind, w, fingers, y_b))
    y = y_b - ROW_GAP
n_rows = [row for row in rows if row[1] == "nmosHV"]
p_rows = [row for row in rows if row[1] == "pmosHV"]
n_top, n_bottom = SWITCH_TOP, n_rows[-1][4]
p_top, p_bottom = p_rows[0][4] + p_rows[0][2] + 0.59, p_rows[-1][4]
vdd_y = p_bottom - 0.7
bottom_y = vdd_y - 1.2

rail_y = {}
for branch, kind, w, fingers, y_b in rows:
    index = branch[1]
    nets = (f"s{index}p", f"s{index}n")
    width = SWITCH_PITCH * fingers + 0.3
    half = max(RAIL_HALF, width / 2 + 0.05)
    gate = branch if kind == "nmosHV" else branch + "b"
    rails = finger_row(kind, w, fingers, -width / 2, y_b, nets, (-half, half), GATE_X[gate])
    for net, (y1, y2) in rails.items():
        rail_y.setdefault(net, []).append(y_b + (y1 + y2) / 2)

# code inverters, each beside its own switch rows
for branch, kind, w, fingers, y_b in rows:
    size = 1.0 if kind == "nmosHV" else 2.0
    device(kind, size, SWITCH_L, INVERTER_X, y_b)
    source_x, drain_x = INVERTER_X + 0.15, INVERTER_X + 0.98
    tie_x = PTAP_X[0] + 0.9 if kind == "nmosHV" else NTAP_X[0] + 0.9
    rect("m1", tie_x, y_b + 0.1 * size, source_x + 0.08, y_b + 0.9 * size)
    middle = y_b + size / 2
    via_column(drain_x, middle - 0.15, middle + 0.15)
    rect("m2", GATE_X[branch + "b"] - 0.15, middle - 0.15, drain_x + 0.15, middle + 0.15)
    gate_band(INVERTER_X, y_b, size, 1, GATE_X[branch])

# gate risers, the code pins at the bottom edge
for branch in ("g0", "g1", "g2", "g3"):
    n_row = next(row for row in n_rows if row[0] == branch)
    p_row = next(row for row in p_rows if row[0] == branch)
    gate_y = n_row[4] + n_row[2] + 0.44
    column("m3", GATE_X[branch], bottom_y, gate_y + 0.15)
    via_stack(GATE_X[branch], gate_y, "m2", "m3")
    via_stack(GATE_X[branch], n_row[4] + 1.44, "m2", "m3")
    via_stack(GATE_X[branch], p_row[4] + 2.44, "m2", "m3")
    label("m3", branch, GATE_X[branch], bottom_y + 0.3)

    inverted = branch + "b"
    high = n_row[4] + 0.5
    low = p_row[4] + p_row[2] + 0.44
    column("m3", GATE_X[inverted], p_row[4] + 0.85, high + 0.15)
    via_stack(GATE_X[inverted], high, "m2", "m3")
    via_stack(GATE_X[inverted], low, "m2", "m3")
    via_stack(GATE_X[inverted], p_row[4] + 1.0, "m2", "m3")


def unit_x(k):
    return -1.5 - UNIT_PITCH * (UNITS - k)


def unit_nets():
    """(top, bottom) net of every unit on the fbp side, by position from the row end."""
    nets = {}
    rf = [k for k in range(1, UNITS + 1) if ORDER[k - 1] == "R"]
    for r, k in enumerate(rf, 1):
        before = "outp" if r == 1 else f"rfp{r - 1}"
        after = f"rfp{r}"
        nets[k] = (after, before) if r % 2 else (before, after)
    strings = {"A": [], "D": []}
    for k in range(1, UNITS + 1):
        kind = ORDER[k - 1]
        if kind == "B":
            nets[k] = ("fbp", "s1p")
        elif kind == "C":
            nets[k] = ("fbp", "s2p")
        elif kind == "E":
            nets[k] = ("cm", "bsp")
        elif kind in strings and k <= UNITS // 2:
            strings[kind].append(k)
    for kind, middle, end in (("A", "g0p", "s0p"), ("D", "g3p", "s3p")):
        for index, k in enumerate(strings[kind], 1):
            name = f"{middle}{index}" if kind == "A" else middle
            nets[k] = ("fbp", name)
            nets[UNITS - k] = (end, name)
    return nets


def track(y, xs, t):
    rect("m2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15, t)


def resistor_side(t, names):
    """Units, dummies, row-end tap and tracks of one side; names turns fbp nets into fbn's."""
    n = lambda net: names.get(net, net)
    nets = unit_nets()
    heads = {"top": {}, "bottom": {}}
    for k in range(1, UNITS + 1):
        x = unit_x(k)
        resistor(BASE_L if ORDER[k - 1] == "E" else UNIT_L, x, t)
        top_net, bottom_net = nets[k]
        centre = x + UNIT_W / 2
        if top_net != "cm":
            heads["top"].setdefault(top_net, []).append(centre)
        heads["bottom"].setdefault(bottom_net, []).append(centre)

    # heads to tracks
    links = {"top": [], "bottom": []}
    for end, tracks in (("top", TOP_TRACK), ("bottom", BOTTOM_TRACK)):
        head_y = UNIT_L + 0.43 if end == "top" else -0.13
        for net, xs in heads[end].items():
            y = tracks.get(net, tracks["link"])
            for x in xs:
                column("m1", x, head_y if end == "top" else y - 0.15,
                       y + 0.15 if end == "top" else head_y, t)
                via_stack(x, y, "m1", "m2", t)
            if net in tracks:
                reach = xs + ([RISER[net]] if net in RISER else [])
                track(y, reach, t)
            elif net == "outp":
                track(y, xs + [OUT_X], t)
            else:
                links[end].append(xs)
    for end, tracks in (("top", TOP_TRACK), ("bottom", BOTTOM_TRACK)):
        for xs in links[end]:
            track(tracks["link"], xs, t)

    # dummies and the row-end tap
    for d in range(DUMMIES):
        resistor(UNIT_L, unit_x(-d), t)
    tap_x = unit_x(1 - DUMMIES) - 2.0
    tap("ptap1", tap_x, -0.43, 1, UNIT_L + 0.86, t)
    rect("m1", tap_x + 0.08, -0.43, unit_x(0) + 0.98, -0.13, t)
    rect("m1", tap_x + 0.08, UNIT_L + 0.13, unit_x(0) + 0.98, UNIT_L + 0.43, t)
    rect("m1", tap_x + 0.08, VSS_Y - 0.3, tap_x + 0.92, 0, t)
    via_stack(tap_x + 0.5, VSS_Y, "m1", "m2", t)

    # risers from the top tracks down to the switches
    for net in ("s0p", "s3p", "fbp"):
        lowest = min(rail_y[n(net)]) if net != "fbp" else p_rows[-1][4]
        column("m3", RISER[net], lowest - 0.15, TOP_TRACK[net] + 0.15, t)
        via_stack(RISER[net], TOP_TRACK[net], "m2", "m3", t)
    for net in ("s1p", "s2p", "rfp20", "bsp"):
        lowest = min(rail_y[n(net)]) if net in rail_y else p_rows[-1][4]
        column("m3", RISER[net], lowest - 0.15, BOTTOM_TRACK[net] + 0.15, t)
        via_stack(RISER[net], BOTTOM_TRACK[net], "m2", "m3", t)
    # The rails are looked up under this side's own names, so that the mirrored
    # risers land on the n rails and not on the p rails they cross.
    for net in ("s0p", "s1p", "s2p", "s3p"):
        for y in rail_y[n(net)]:
            via_stack(RISER[net], y, "m2", "m3", t)

    # output riser up to the capacitor's bottom plate
    column("m3", OUT_X, BOTTOM_TRACK["link"] - 0.15, CAP_Y + 2.15, t)
    via_stack(OUT_X, BOTTOM_TRACK["link"], "m2", "m3", t)
    via_stack(OUT_X, CAP_Y + 2.0, "m3", "m5", t)
    rect("m5", OUT_X - 0.15, CAP_Y + 1.0, -CAP_GAP - CAP_SIZE, CAP_Y + 3.0, t)
    label("m3", n("outp"), OUT_X, BOTTOM_TRACK["link"] + 1.0, t)
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_SIZE}u", "l": f"{CAP_SIZE}u"})
    top.insert(db.DCellInstArray(cell.cell_index(),
                                 t * db.DTrans(-CAP_GAP - CAP_SIZE, CAP_Y)))


def gate_side(t, names):
    """Always-on gates of Rf and of the base half, their supply risers and the side taps."""
    n = lambda net: names.get(net, net)
    for index, (group, fingers, w) in SIDE_GATES.items():
        branch, kind, row_w, row_fingers, y_b = rows[index]
        nets = ("fbp", "bsp") if group == "base" else ("rfp20", "fbp")
        width = SWITCH_PITCH * fingers + 0.3
        gate = "vdd" if kind == "nmosHV" else "vss"
        rails = finger_row(kind, w, fingers, SIDE_X - width / 2, y_b, nets, SIDE_RAIL,
                           RISER[gate], t)
        for net, (y1, y2) in rails.items():
            via_stack(RISER[net], y_b + (y1 + y2) / 2, "m2", "m3", t)
        via_stack(RISER[gate], y_b + w + 0.44, "m2", "m3", t)
    column("m3", RISER["vdd"], vdd_y - 0.15, rows[0][4] + SIDE_GATES[0][2] + 0.59, t)
    via_stack(RISER["vdd"], vdd_y, "m2", "m3", t)
    column("m3", RISER["vss"], rows[-1][4], VSS_Y + 0.15, t)
    via_stack(RISER["vss"], VSS_Y, "m2", "m3", t)
    label("m3", n("fbp"), RISER["fbp"], p_rows[-1][4] + 0.3, t)

    # taps
    for x in PTAP_X:
        tap("ptap1", -x - 1.0, n_bottom, 1, n_top - n_bottom, t)
        rect("m1", -x - 0.92, n_top - 0.5, -x - 0.08, VSS_Y + 0.15, t)
        via_stack(-x - 0.5, VSS_Y, "m1", "m2", t)
    for x in NTAP_X:
        tap("ntap1", -x - 1.0, p_bottom, 1, p_top - p_bottom, t)
        rect("m1", -x - 0.92, vdd_y - 0.15, -x - 0.08, p_bottom + 0.2, t)
        via_stack(-x - 0.5, vdd_y, "m1", "m2", t)


p_names = {}
n_names = {"outp": "outn", "fbp": "fbn", "bsp": "bsn", "s0p": "s0n", "s1p": "s1n",
           "s2p": "s2n", "s3p": "s3n", "g3p": "g3n", "rfp20": "rfn20"}
resistor_side(IDENTITY, p_names)
resistor_side(MIRRORED, n_names)
gate_side(IDENTITY, p_names)
gate_side(MIRRORED, n_names)

# cm tap between the base halves, up to the capacitors' top plates
base_head = BASE_L + 0.28
rect("m1", unit_x(UNITS) + 0.02, base_head - 0.15, -unit_x(UNITS) - 0.02, base_head + 0.15)
via_stack(0, base_head, "m1", "m3")
column("m3", 0, base_head - 0.15, CAP_Y + 2.15)
via_stack(0, CAP_Y + 2.0, "m3", "m5")
rect("m5", -0.35, CAP_Y + 1.65, 0.35, CAP_Y + 2.35)
rect("topvia1", -0.21, CAP_Y + 1.79, 0.21, CAP_Y + 2.21)
rect("topmetal1", -CAP_GAP - CAP_SIZE - 0.02, CAP_Y - 0.02, CAP_GAP + CAP_SIZE + 0.02,
     CAP_Y + CAP_SIZE + 0.02)
label("m3", "cm", 0, (base_head + CAP_Y + 2.0) / 2)

# supplies, wells and thick oxide
rect("m2", OUT_X - 1.0, VSS_Y - 0.3, -OUT_X + 1.0, VSS_Y + 0.3)
rect("m2", -WELL_HALF - 3.0, vdd_y - 0.3, WELL_HALF + 3.0, vdd_y + 0.3)
label("m2", "vss", OUT_X - 0.5, VSS_Y)
label("m2", "vdd", -WELL_HALF - 2.5, vdd_y)
rect("nwell", -WELL_HALF, p_bottom - 0.62, WELL_HALF, p_top + 0.62)
rect("tgo", -WELL_HALF - 0.5, p_bottom - 1.0, WELL_HALF + 0.5, n_top + 0.35)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
