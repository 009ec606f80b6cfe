# Substrate ties for a band that Metal1 columns cross, shared by the layout scripts
#
# The kit's latch-up rule (LU.b) puts every part of an N+ active area outside
# NWell within 20 um of a p+ substrate tie. A row of NMOS fingers 25 um tall,
# or a band of them between wide groups of routing tracks, is farther than that
# from the taps at its ends and at the rails, so a band of ptap1 islands runs
# along it, under or just beside a vss Metal2 track: each island sits in a gap
# between the Metal1 columns that cross the band and reaches the track through
# its own Via1.
import klayout.db as db

# clearances from the island to what is already drawn (Metal1, Activ, GatPoly,
# Cont, Via1), um; wider than the kit's minima on Metal1, so that a column
# gains little capacitance to vss
CLEARANCE = {(8, 0): 0.3, (1, 0): 0.3, (5, 0): 0.15, (6, 0): 0.2, (19, 0): 0.3}
MIN_WIDTH = 0.8
# an island no taller than its 0.3 um Metal1, which then stays under the track
HEIGHT = 0.36


def free_spans(layout, cell, x_low, x_high, y_low, y_high):
    """Spans of x in [x_low, x_high] where the band y_low..y_high keeps its
    clearance to every shape already drawn in the cell or its devices."""
    blocked = []
    for (number, datatype), space in CLEARANCE.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        window = db.DBox(x_low - space, y_low - space, x_high + space, y_high + space)
        shapes = db.Region(cell.begin_shapes_rec_overlapping(index, window))
        for box in shapes.each():
            box = box.bbox().to_dtype(layout.dbu)
            if box.top > y_low - space and box.bottom < y_high + space:
                blocked.append((box.left - space, box.right + space))
    spans, x = [], x_low
    for left, right in sorted(blocked):
        if left > x:
            spans.append((x, left))
        x = max(x, right)
    if x < x_high:
        spans.append((x, x_high))
    spans = [(left, min(right, x_high)) for left, right in spans]
    return [(left, right) for left, right in spans if right - left >= MIN_WIDTH]


def tie_band(layout, cell, x_low, x_high, track_y, y=None):
    """ptap1 islands in every free span of the band centred on y (by default
    the vss Metal2 track at track_y), each with one Via1 and a Metal2 pad that
    reaches the track. Returns the spans."""
    y = track_y if y is None else y
    y_low, y_high = y - HEIGHT / 2, y + HEIGHT / 2
    spans = free_spans(layout, cell, x_low, x_high, y_low, y_high)
    via1 = layout.layer(19, 0)
    metal2 = layout.layer(10, 0)
    for left, right in spans:
        left, right = round(left + 0.005, 2), round(right - 0.005, 2)
        tie = layout.create_cell("ptap1", "SG13_dev",
                                 {"w": f"{right - left:.2f}u", "l": f"{HEIGHT}u"})
        cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(left, y_low)))
        x = round((left + right) / 2, 3)
        cell.shapes(via1).insert(db.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        cell.shapes(metal2).insert(db.DBox(x - 0.15, min(y, track_y) - 0.15,
                                           x + 0.15, max(y, track_y) + 0.15))
    return spans
