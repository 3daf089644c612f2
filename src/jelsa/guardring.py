# Input pair guard-ring check

import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABEL_LAYER = (83, 44)
LABEL = "input_pair"
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckFailed(Exception):
    pass


def progress(message):
    print(f"  {message}", flush=True)


def load_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckFailed(f"no such file {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckFailed(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        raise CheckFailed(f"unreadable GDS {path}: {reason}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckFailed(f"no cell {cell_name} in {path}")
    progress(f"read {path}, cell {cell_name}")
    return layout, cell


def shapes_of(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region(), db.Texts()
    return (db.Region(cell.begin_shapes_rec(index)),
            db.Texts(cell.begin_shapes_rec(index)))


def hole_regions(polygon):
    for number in range(polygon.holes()):
        yield db.Region(db.Polygon(list(polygon.each_point_hole(number))))


def enclosing_hole(ring, inner):
    for polygon in ring.each():
        for hole in hole_regions(polygon):
            if (inner - hole).is_empty():
                return True
    return False


def ring_fault(name, ring, where, inner_name):
    state = "open"
    if any(polygon.holes() for polygon in ring.each()):
        state = f"closed but short of the {inner_name}"
    return f"{name} ring {state}: {ring.count()} piece(s) {where}, no hole encloses the {inner_name}"


def check(path, cell_name):
    layout, cell = load_cell(path, cell_name)
    dbu = layout.dbu

    # collect drawing layers
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        regions[name] = shapes_of(layout, cell, layer, datatype)[0]
        if regions[name].is_empty():
            raise CheckFailed(f"missing layer {name} {layer}/{datatype}")
    progress(f"layers present: {', '.join(LAYERS)}")

    # find the label
    texts = shapes_of(layout, cell, *LABEL_LAYER)[1].with_text(LABEL, False)
    points = sorted({(text.x, text.y) for text in texts.each()})
    if not points:
        raise CheckFailed(f"no {LABEL} label on {LABEL_LAYER[0]}/{LABEL_LAYER[1]}")
    if len(points) > 1:
        raise CheckFailed(f"{len(points)} {LABEL} labels, expected one")
    label = db.Point(*points[0])
    progress(f"{LABEL} label at ({label.x * dbu:.3f}, {label.y * dbu:.3f}) um")

    # pick the pair well
    nwell = regions["nwell"].merged()
    wells = [polygon for polygon in nwell.each() if polygon.inside(label)]
    if not wells:
        raise CheckFailed(f"{LABEL} label is not inside any n-well")
    well = db.Region(wells[0])
    box = wells[0].bbox()
    progress(f"pair well {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um")

    # find the p-type gates in the well
    diff = regions["diff"]
    pdiff = (diff & regions["psdm"]) + (diff - regions["nsdm"])
    gates = (regions["poly"] & pdiff & well).merged()
    if gates.count() < 2:
        raise CheckFailed(f"{gates.count()} p-type gate(s) in the pair well, expected at least 2")
    if not (gates - regions["hvi"]).is_empty():
        raise CheckFailed("pair gates not covered by hvi 75/20 (thick oxide)")
    progress(f"{gates.count()} p-type gates in the pair well, all on hvi")

    # check the n-tap ring
    ntap = (regions["tap"] & regions["nsdm"] & well).merged()
    if ntap.is_empty():
        raise CheckFailed("no n-tap in the pair well")
    if not enclosing_hole(ntap, gates):
        raise CheckFailed(ring_fault("n-tap", ntap, "in the pair well", "pair gates"))
    progress(f"n-tap ring closed around the gates ({ntap.count()} piece(s))")

    # check the p-tap ring
    ptap = ((regions["tap"] & regions["psdm"]) - nwell).merged()
    if ptap.is_empty():
        raise CheckFailed("no p-tap outside the n-well")
    if not enclosing_hole(ptap, well):
        raise CheckFailed(ring_fault("p-tap", ptap, "outside the n-well", "pair well"))
    progress("p-tap ring closed around the pair well")

    return f"{cell_name}: {gates.count()} gates inside a closed n-tap ring, well inside a closed p-tap ring"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="jelsa guardring",
        description="Check the input pair's n-tap and p-tap guard rings in a GDS file.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", default="comparator", help="top cell (default comparator)")
    try:
        args = parser.parse_args(argv)
    except SystemExit as exit_request:
        return 0 if exit_request.code in (0, None) else 2

    # run the check, and count a crash as a failure
    try:
        summary = check(args.gds, args.cell)
    except CheckFailed as failure:
        print(f"guard ring: FAIL {failure}", flush=True)
        return 1
    except Exception as error:
        print(f"guard ring: FAIL internal error: {type(error).__name__}: {error}", flush=True)
        return 1
    print(f"guard ring: PASS {summary}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
