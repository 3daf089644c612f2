# Guard-ring test layouts

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "hvi": (75, 20),
    "label": (83, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

PAIR_WELL = (0.0, 0.0, 20.0, 14.0)
OTHER_WELL = (30.0, 0.0, 40.0, 14.0)
NTAP_OUTER = (1.0, 1.0, 19.0, 13.0)
PTAP_OUTER = (-4.0, -4.0, 24.0, 18.0)
RING_WIDTH = 0.5
IMPLANT_MARGIN = 0.125
LATCH_DEVICE = (44.0, 4.0, 48.0, 10.0)
THICK_OXIDE = (-6.0, -6.0, 26.0, 20.0)
LABEL_POINTS = {"inside": (10.0, 7.0), "outside": (22.0, 7.0), "other_well": (35.0, 7.0)}

# Rings and well spurs of the enclosure cases
LEFT_GATE_RING = (2.5, 2.0, 10.0, 12.0)
TIGHT_PTAP_OUTER = (-4.0, -4.0, 20.5, 14.5)
SIDE_SPUR = (20.0, 6.0, 28.0, 8.0)

# The corner spur starts exactly at the inner corner of the tight p-tap ring. Only the ring's
# corner square is lost to the n-well, so its two sides still meet at a point and the p-tap
# keeps a hole that holds the gates but not the spur.
CORNER_SPUR = (20.0, 14.0, 26.0, 20.0)


def region(*boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.DBox(*box).to_itype(0.001))
    return result


def ring_pieces(outer, width, gap):
    left, bottom, right, top = outer
    return [
        (left, bottom, right, bottom + width),
        (left, top - width, right, top),
        (left, bottom + width, left + width, top - width - gap),
        (right - width, bottom + width, right, top - width),
    ]


def ring(outer, width):
    left, bottom, right, top = outer
    return region(outer) - region((left + width, bottom + width, right - width, top - width))


def bloated(outer, width, margin):
    left, bottom, right, top = outer
    grown = (left - margin, bottom - margin, right + margin, top + margin)
    return ring(grown, width + 2 * margin)


def pfet_cell(layout, gates):
    cell = layout.create_cell("pfet_pair")
    columns = [4.0, 12.0][:gates]
    shapes = {name: region() for name in ("diff", "poly", "psdm")}
    for left in columns:
        shapes["diff"] += region((left, 4.0, left + 4.0, 10.0))
        shapes["poly"] += region((left + 1.5, 3.0, left + 2.5, 11.0))
    shapes["psdm"] += region((3.0, 3.0, 17.0, 11.0))
    for name, shape in shapes.items():
        cell.shapes(layout.layer(*LAYERS[name])).insert(shape)
    return cell


def write_case(path, ntap="closed", ptap="closed", gap=0.005, label="inside",
               gates=2, hvi=THICK_OXIDE, omit=(), cell_name="comparator",
               ntap_outer=NTAP_OUTER, ptap_outer=PTAP_OUTER, well_spur=None):
    """ntap is closed, pieces, gap, pplus or none; ptap is closed or broken; label is a
    LABEL_POINTS key, twice or none; omit lists layer names left out of the top cell;
    well_spur is a box of n-well joined to the pair well."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    shapes = {name: region() for name in LAYERS if name != "label"}

    # draw the wells, thick oxide, the pair and one latch device
    shapes["nwell"] += region(PAIR_WELL, OTHER_WELL)
    if well_spur:
        shapes["nwell"] += region(well_spur)
    shapes["hvi"] += region(hvi)
    shapes["diff"] += region(LATCH_DEVICE)
    shapes["nsdm"] += region(LATCH_DEVICE)
    top.insert(db.CellInstArray(pfet_cell(layout, gates).cell_index(), db.Trans()))

    # draw the n-tap ring
    if ntap in ("closed", "pplus"):
        shapes["tap"] += ring(ntap_outer, RING_WIDTH)
    elif ntap in ("pieces", "gap"):
        opening = gap if ntap == "gap" else 0.0
        for piece in ring_pieces(ntap_outer, RING_WIDTH, opening):
            shapes["tap"] += region(piece)
    if ntap == "pplus":
        shapes["psdm"] += bloated(ntap_outer, RING_WIDTH, IMPLANT_MARGIN)
    elif ntap != "none":
        shapes["nsdm"] += bloated(ntap_outer, RING_WIDTH, IMPLANT_MARGIN)

    # draw the p-tap ring
    ptap_shape = ring(ptap_outer, RING_WIDTH)
    if ptap == "broken":
        ptap_shape -= region((10.0, -4.5, 10.5, -3.0))
    shapes["tap"] += ptap_shape
    shapes["psdm"] += bloated(ptap_outer, RING_WIDTH, IMPLANT_MARGIN)

    # write layers and label
    for name, shape in shapes.items():
        if name not in omit:
            top.shapes(layout.layer(*LAYERS[name])).insert(shape)
    label_layer = layout.layer(*LAYERS["label"])
    points = {"none": [], "twice": [LABEL_POINTS["inside"], (9.0, 7.0)]}.get(
        label, [LABEL_POINTS.get(label)])
    for x, y in points:
        top.shapes(label_layer).insert(db.DText("input_pair", db.DTrans(x, y)))

    layout.write(str(path))
    return path
