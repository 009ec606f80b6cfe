# Akarel output stage layout, drawn from the SG13_dev PCells
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from substrate_ties import tie_band  # noqa: E402

GDS = "build/layout/akarel_output_stage.gds"

# Bands of devices, bottom to top. Each band has its gate tracks below the devices
# and its source/drain tracks above them, Metal2 on a 0.65 um pitch.
TRACK_PITCH = 0.65
GROUP_GAP = 1.2
EDGE_X = 100.0

# sinks: 7u/4u fingers, pairs sharing a drain, one palindrome about x = 0
# L and R are skl and skr pairs, C and D pair one skl or skr finger with a vcmfb finger.
SINK_W, SINK_L = 7, 4
SINK_HALF = "LRLRCDRLRL"

# NMOS cascodes, 14u/4u, and PMOS cascodes, 14u/2u: two-finger units in runs
CASCODE_W, NCASCODE_L, PCASCODE_L = 14, 4, 2
NCASCODE_UNITS = "ABBAABBA"
PCASCODE_UNITS = "ABBAABBAABBAABBA"

# CH4 chains beside the NMOS cascodes
SWITCH_L = 0.45

# compensation capacitors, 2 x 2 above the PMOS cascodes
CAP_W, CAP_L = 38, 40
CAP_GAP = 3.0

# bias resistors, bent rppd beside the capacitors
# The segment length puts the kit model's effective length, bends included, on the
# schematic's 390u and 500u. Magic counts each bend 0.45 um longer than the model does,
# so more than seven bends would leave LVS more than 1 % out.
RES_W, RES_BENDS = 0.5, 7
RES_SEGMENT = {"xrcn": 48.115, "xrcp": 61.865}
RES_X = {"xrcn": -62.0, "xrcp": 55.0}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("akarel_output_stage")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
          "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
          "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
          "nwell": (31, 0), "psd": (14, 0), "tgo": (44, 0), "m1pin": (8, 2), "m2pin": (10, 2),
          "m3pin": (30, 2)}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

IDENTITY = db.DTrans()
MIRRORED = db.DTrans(db.DTrans.M90, 0, 0)
N_NAMES = {"ap": "an", "bp": "bn", "outp": "outn", "foldp": "foldn", "csp": "csn",
           "csn": "csp", "sl": "sr", "sr": "sl"}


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


def device(kind, w, l, x, y, t=IDENTITY):
    """One PCell finger with its active area's lower left corner at (x, y)."""
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
    top.insert(db.DCellInstArray(cell.cell_index(), t * db.DTrans(x, y)))


def tap(kind, x, y, width, height, t=IDENTITY):
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{height}u"})
    top.insert(db.DCellInstArray(cell.cell_index(), t * db.DTrans(x, y)))


def label(name, net, x, y, t=IDENTITY):
    rect(name + "pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15, t)
    top.shapes(layer[name + "pin"]).insert(db.DText(net, t * db.DTrans(x, y)))


# bands and their tracks
class Band:
    def __init__(self, name, gate_nets, top_nets, height):
        self.name, self.height = name, height
        self.gate_nets, self.top_nets = gate_nets, top_nets
        self.reach = {}

    def place(self, y):
        """Tracks from y upward; returns the y above the top tracks. A supply named more
        than once in a stack is a shield at each place."""
        gate_ys = [y + TRACK_PITCH * i for i in range(len(self.gate_nets))]
        self.y = gate_ys[-1] + 0.9
        first = self.y + self.height + 0.6
        top_ys = [first + TRACK_PITCH * i for i in range(len(self.top_nets))]
        self.gate, self.top, self.shields = {}, {}, {"vss": [], "vdd": []}
        for nets, ys, tracks in ((list(reversed(self.gate_nets)), gate_ys, self.gate),
                                 (self.top_nets, top_ys, self.top)):
            for net, track_y in zip(nets, ys):
                if net in self.shields:
                    self.shields[net].append(track_y)
                tracks.setdefault(net, track_y)
        return top_ys[-1] + 0.15

    def track(self, side, net):
        return (self.gate if side == "gate" else self.top)[net]

    def touch(self, side, net, x):
        self.reach.setdefault((side, net), []).append(x)

    def draw_tracks(self):
        for (side, net), xs in self.reach.items():
            y = self.track(side, net)
            low, high = min(xs) - 0.15, max(xs) + 0.15
            if high - low < 0.5:
                low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
            rect("m2", low, y - 0.15, high, y + 0.15)


def fingers(band, kind, w, l, x, columns, gates, t=IDENTITY, names=None):
    """Fingers in one diffusion: source/drain columns up to the band's upper tracks,
    gates contacted below the active area and down to its lower tracks."""
    n = (lambda net: names.get(net, net)) if names else (lambda net: net)
    pitch = l + 0.38
    y = band.y
    for i, gate in enumerate(gates):
        finger_x = x + pitch * i
        device(kind, w, l, finger_x, y, t)
        centre = finger_x + 0.34 + l / 2
        rect("poly", finger_x + 0.34, y - 0.45, finger_x + 0.34 + l, y, t)
        half = 0.08 if l < 0.9 else 0.25
        contacts(centre - half, y - 0.38, centre + half, y - 0.22, t)
        track_y = band.track("gate", n(gate))
        column("m1", centre, track_y - 0.15, y - 0.3, t)
        via_stack(centre, track_y, "m1", "m2", t)
        band.touch("gate", n(gate), (t * db.DPoint(centre, 0)).x)
    for i, net in enumerate(columns):
        column_x = x + 0.15 + pitch * i
        track_y = band.track("top", n(net))
        column("m1", column_x, y + w - 0.1, track_y + 0.15, t)
        via_stack(column_x, track_y, "m1", "m2", t)
        band.touch("top", n(net), (t * db.DPoint(column_x, 0)).x)
    return x + pitch * len(gates) + 0.3


def group_width(count, l):
    return count * (l + 0.38) + 0.3


def row_left(band, cursor, kind, w, l, columns, gates, t=IDENTITY, names=None):
    """A group placed left of the cursor; returns the new cursor."""
    x = cursor - group_width(len(gates), l)
    fingers(band, kind, w, l, x, columns, gates, t, names)
    return x - GROUP_GAP


def row_right(band, cursor, kind, w, l, columns, gates):
    return fingers(band, kind, w, l, cursor, columns, gates) + GROUP_GAP


# Metal3 risers between bands
used_risers = []


def free_x(hint, low, high):
    for step in range(400):
        for x in (hint + 0.05 * step, hint - 0.05 * step):
            if all(abs(x - other) >= 0.65 or high < other_low or low > other_high
                   for other, other_low, other_high in used_risers):
                return snap(x)
    raise ValueError("no free riser column")


def riser(net, hint, stops, points=()):
    """A Metal3 column near hint joining the net's tracks in every (band, side) of stops,
    and the Metal3 pads in points."""
    ys = [band.track(side, net) for band, side in stops] + [y for y in points]
    low, high = min(ys), max(ys)
    x = free_x(hint, low, high)
    used_risers.append((x, low - 0.5, high + 0.5))
    column("m3", x, low - 0.15, high + 0.15)
    for band, side in stops:
        via_stack(x, band.track(side, net), "m2", "m3")
        band.touch(side, net, x)
    return x


# floor plan
# Each signal of a side runs between two supply shields, so that its mirror image has
# the same neighbours and the sides do not couple.
n1 = Band("n1", ["vss", "nsink", "vcmfb"], ["vss", "sl", "vss", "sr", "vss"], SINK_W)
n2 = Band("n2", ["vss", "icas", "q", "qb", "vss", "bp", "vss", "bn", "vss", "vabn", "enb", "nsink",
                 "iab", "rno", "en"],
          ["vss", "csp", "vss", "csn", "vss", "sl", "vss", "sr", "vss", "bp", "vss", "bn", "vss",
           "ap", "vss", "an", "vss", "outp", "vss", "outn", "vss", "nsink", "pcasc", "iab", "vabp",
           "vabn", "rno", "enb"], CASCODE_W)
p1 = Band("p1", ["vabp", "vdd", "ap", "vdd", "an", "vdd", "en", "pcr", "rpo"],
          ["vdd", "ap", "vdd", "an", "vdd", "bp", "vdd", "bn", "vdd", "outp", "vdd", "outn", "vdd",
           "pcr", "rpo", "vabn", "vabp", "enb"], CASCODE_W)
p2 = Band("p2", ["vdd", "pcasc"], ["vdd", "foldp", "vdd", "foldn", "vdd", "ap", "vdd", "an", "vdd"],
          CASCODE_W)

PTAP_Y = [0.0]
y = 1.5
y = n1.place(y)
PTAP_Y.append(y + 0.5)
y = n2.place(y + 2.0)
PTAP_Y.append(y + 0.5)
WELL_Y = y + 3.0
NTAP_Y = [WELL_Y + 1.0]
y = p1.place(WELL_Y + 2.5)
NTAP_Y.append(y + 0.5)
y = p2.place(y + 2.0)
NTAP_Y.append(y + 0.5)
WELL_TOP = y + 2.5
CAP_Y = WELL_TOP + 2.0

# sink row
pairs = SINK_HALF + SINK_HALF[::-1]
sink_gates, sink_columns = ["vss"], ["vss", "vss"]
for index, pair in enumerate(pairs):
    drain = "sl" if pair in "LC" else "sr"
    if pair in "LR":
        gates = ["nsink", "nsink"]
    else:
        gates = ["nsink", "vcmfb"] if index < len(SINK_HALF) else ["vcmfb", "nsink"]
    sink_gates += gates
    sink_columns += [drain, "vss"]
sink_gates.append("vss")
sink_columns.append("vss")
sink_x = -group_width(len(sink_gates), SINK_L) / 2
fingers(n1, "nmosHV", SINK_W, SINK_L, sink_x, sink_columns, sink_gates)


def unit_runs(units, source, drain, names):
    """Runs of two-finger units, one run for each stretch of one device."""
    runs = []
    for unit in units:
        if runs and runs[-1][0] == unit:
            runs[-1][1] += 1
        else:
            runs.append([unit, 1])
    result = []
    for unit, count in runs:
        s, d = (source, drain) if unit == "A" else (names[source], names[drain])
        result.append(([s, d] * count + [s], count * 2))
    return result


def cascode_row(band, kind, l, units, source, drain, gate, supply):
    """Runs of units with a dummy at each end; the dummies sit in their own diffusion
    with every terminal on the supply, because a dummy that shares a source with the
    row is not dropped by LVS."""
    runs = unit_runs(units, source, drain, N_NAMES)
    groups = [([supply] * 2, [supply])] + [(columns, [gate] * count) for columns, count in runs]
    groups.append(([supply] * 2, [supply]))
    widths = [group_width(len(gates), l) for _, gates in groups]
    total = sum(widths) + GROUP_GAP * (len(groups) - 1)
    x = -total / 2
    for columns, gates in groups:
        x = fingers(band, kind, CASCODE_W, l, x, columns, gates) + GROUP_GAP
    return total / 2


ncascode_half = cascode_row(n2, "nmosHV", NCASCODE_L, NCASCODE_UNITS, "csp", "bp", "icas", "vss")
pcascode_half = cascode_row(p2, "pmosHV", PCASCODE_L, PCASCODE_UNITS, "foldp", "ap", "pcasc", "vdd")


def side(t, names):
    """CH4 chain, floating pair, output devices and pull-offs of one side."""
    cursor = -ncascode_half - GROUP_GAP
    cursor = row_left(n2, cursor, "nmosHV", 6, SWITCH_L, ["csp", "sl", "csn"], ["q", "qb"], t, names)
    cursor = row_left(n2, cursor, "nmosHV", 7, 1, ["ap", "bp"], ["vabn"], t, names)
    cursor = row_left(n2, cursor, "nmosHV", 1, SWITCH_L, ["bp", "vss"], ["enb"], t, names)
    cursor = row_left(n2, cursor, "nmosHV", 10, 1, ["vss", "outp", "vss"], ["bp", "bp"], t, names)

    n2_cursor = cursor
    cursor = -GROUP_GAP / 2
    cursor = row_left(p1, cursor, "pmosHV", 7, 1, ["ap", "bp", "ap"], ["vabp", "vabp"], t, names)
    cursor = row_left(p1, cursor, "pmosHV", 1, SWITCH_L, ["ap", "vdd"], ["en"], t, names)
    cursor = row_left(p1, cursor, "pmosHV", 8, 2, ["vdd", "outp", "vdd"], ["ap", "ap"], t, names)
    return n2_cursor, cursor


n2_left, p1_left = side(IDENTITY, {})
side(MIRRORED, N_NAMES)

# bias legs and enable devices
cursor = row_left(n2, n2_left, "nmosHV", 6, 4, "vss nsink vss pcasc vss pcasc vss nsink vss".split(),
                  ["nsink"] * 8)
cursor = row_left(n2, cursor, "nmosHV", 1, 1, ["enb", "vss"], ["en"])
n2_low = row_left(n2, cursor, "nmosHV", 1, SWITCH_L, ["vabn", "vss"], ["enb"])
cursor = row_right(n2, -n2_left, "nmosHV", 2, 4, "vss iab vss vabp vss vabp vss iab vss".split(),
                   ["iab"] * 8)
cursor = row_right(n2, cursor, "nmosHV", 2, 1, ["vabn", "rno"], ["vabn"])
n2_high = row_right(n2, cursor, "nmosHV", 5, 1, ["rno", "vss"], ["rno"])

cursor = row_left(p1, p1_left, "pmosHV", 14, 2, ["vdd", "pcr", "vdd"], ["pcr", "pcr"])
p1_low = row_left(p1, cursor, "pmosHV", 4, 2, ["rpo", "vdd", "vabn"], ["rpo", "rpo"])
cursor = row_right(p1, -p1_left, "pmosHV", 4, 1, ["vabp", "rpo"], ["vabp"])
cursor = row_right(p1, cursor, "pmosHV", 2, 1, ["enb", "vdd"], ["en"])
p1_high = row_right(p1, cursor, "pmosHV", 1, SWITCH_L, ["vabp", "vdd"], ["en"])

# compensation capacitors
# Top plates are the outputs; each side's bottom plates reach out to risers beyond its column.
CAP_X = -CAP_GAP / 2 - CAP_W
CAP_ROWS = {"foldp": CAP_Y + CAP_L + CAP_GAP, "csp": CAP_Y}
cap_points = {}


def cap_side(t, names):
    n = lambda net: names.get(net, net)
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_W}u", "l": f"{CAP_L}u"})
    for offset, (net, y) in enumerate(CAP_ROWS.items()):
        top.insert(db.DCellInstArray(cell.cell_index(), t * db.DTrans(CAP_X, y)))
        x = CAP_X - 2.5 - offset
        rect("m5", x - 0.15, y + 1.0, CAP_X, y + 3.0, t)
        via_stack(x, y + 2.0, "m3", "m5", t)
        cap_points[n(net)] = ((t * db.DPoint(x, 0)).x, y + 2.0)
    x = CAP_X - 4.5
    y = CAP_Y + CAP_L + CAP_GAP / 2
    rect("topmetal1", x - 0.7, CAP_Y + 0.45, CAP_X + CAP_W - 0.1, CAP_ROWS["foldp"] + CAP_L - 0.45, t)
    rect("m5", x - 0.35, y - 0.35, x + 0.35, y + 0.35, t)
    rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21, t)
    via_stack(x, y, "m3", "m5", t)
    cap_points[n("outp")] = ((t * db.DPoint(x, 0)).x, y)


cap_side(IDENTITY, {})
cap_side(MIRRORED, N_NAMES)

# bias resistors, both ends at the bottom
res_points = {}
for name, (first, second) in {"xrcn": ("icas", "nsink"), "xrcp": ("pcr", "pcasc")}.items():
    cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{RES_W}u", "l": f"{RES_SEGMENT[name]}u",
                                                  "b": f"{RES_BENDS}", "ps": "0.18u"})
    x = RES_X[name]
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, CAP_Y + 1.0)))
    pitch = (RES_W + 0.18) * (RES_BENDS + 1) - 0.18
    for net, end_x in ((first, x + RES_W / 2), (second, x + pitch - RES_W / 2)):
        end_y = CAP_Y + 1.0 - 0.3
        via_stack(end_x, end_y, "m1", "m3")
        res_points[net] = (end_x, end_y)

# risers
stops = {}
for band in (n1, n2, p1, p2):
    for (side_name, net), xs in band.reach.items():
        stops.setdefault(net, []).append((band, side_name, xs))

for net, points in {**cap_points, **res_points}.items():
    x, y = points
    ys = [band.track(side_name, net) for band, side_name, _ in stops[net]] + [y]
    used_risers.append((x, min(ys) - 0.5, max(ys) + 0.5))
    column("m3", x, min(ys) - 0.15, y)
    for band, side_name, _ in stops[net]:
        via_stack(x, band.track(side_name, net), "m2", "m3")
        band.touch(side_name, net, x)

for net, found in stops.items():
    if net in ("vss", "vdd") or net in cap_points or net in res_points or len(found) < 2:
        continue
    local = min(found, key=lambda item: len(item[2]))
    hint = sum(local[2]) / len(local[2])
    riser(net, hint, [(band, side_name) for band, side_name, _ in found])

# supplies
left, right = -EDGE_X, EDGE_X
for y in PTAP_Y:
    tap("ptap1", left - 0.5, y, right - left + 1.0, 1)
    rect("m1", left - 0.42, y + 0.15, right + 0.42, y + 0.85)
for y in NTAP_Y:
    tap("ntap1", left - 0.5, y, right - left + 1.0, 1)
    rect("m1", left - 0.42, y + 0.15, right + 0.42, y + 0.85)
for net, ys in (("vss", PTAP_Y), ("vdd", NTAP_Y)):
    for x in (left, right):
        for y in ys:
            via_stack(x, y + 0.5, "m1", "m3")
        tracks = [(band, side_name) for band, side_name, _ in stops[net]]
        for band, side_name in tracks:
            via_stack(x, band.track(side_name, net), "m2", "m3")
            band.touch(side_name, net, x)
        shields = [shield for band in (n1, n2, p1, p2) for shield in band.shields[net]]
        for shield in shields:
            via_stack(x, shield, "m2", "m3")
            rect("m2", left - 0.15, shield - 0.15, right + 0.15, shield + 0.15)
        levels = [y + 0.5 for y in ys] + [band.track(side_name, net) for band, side_name in tracks]
        column("m3", x, min(levels + shields) - 0.15, max(levels + shields) + 0.15)
label("m1", "vss", left + 1.0, 0.5)
label("m1", "vdd", left + 1.0, NTAP_Y[-1] + 0.5)

for band in (n1, n2, p1, p2):
    band.draw_tracks()

# ports on their tracks
for net, band, side_name in (("en", p1, "gate"), ("q", n2, "gate"), ("qb", n2, "gate"),
                             ("icas", n2, "gate"), ("iab", n2, "gate"), ("vcmfb", n1, "gate"),
                             ("foldp", p2, "top"), ("foldn", p2, "top"),
                             ("outp", p1, "top"), ("outn", p1, "top")):
    xs = band.reach[(side_name, net)]
    label("m2", net, min(xs), band.track(side_name, net))

# wells, implant and thick oxide
rect("nwell", left - 1.5, WELL_Y, right + 1.5, WELL_TOP)
for band in (p1, p2):
    rect("psd", left + 1.0, band.y - 0.4, right - 1.0, band.y + band.height + 0.4)
rect("tgo", left - 1.5, -0.5, right + 1.5, WELL_TOP + 0.5)

# substrate ties under the vss shield next to the n2 devices, between the gate columns:
# the rails either side of n2 are over 20 um from the top of its 14 um devices
tie_band(layout, top, left + 1.0, right - 1.0, n2.y - 0.9)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
