import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

# RING
# A frame from (-3, -3) to (5, 5) um, 0.5 um of p+ Activ and 0.3 um of Metal1,
# drawn as four sides so that a case can cut one of them.
OUTER = (-3.0, -3.0, 5.0, 5.0)
RING_WIDTH = 0.5


def frame_sides(x0, y0, x1, y1, width):
    return [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ]


def add(cell, layout, layer, box):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))


def device(cell, layout, x, y):
    add(cell, layout, ACTIV, (x, y, x + 2.0, y + 2.0))
    add(cell, layout, GATPOLY, (x + 0.9, y - 0.2, x + 1.03, y + 2.2))


def ring(cell, layout, activ_cut=None, psd_cut=None, metal_cut=None, metal=True):
    x0, y0, x1, y1 = OUTER
    for side in frame_sides(x0, y0, x1, y1, RING_WIDTH):
        add(cell, layout, ACTIV, side)
        add(cell, layout, PSD, side)
    if metal:
        for side in frame_sides(x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.3):
            add(cell, layout, METAL1, side)
    # A cut is drawn by removing a slot from the merged layer.
    for layer, cut in ((ACTIV, activ_cut), (PSD, psd_cut), (METAL1, metal_cut)):
        if cut is None:
            continue
        index = layout.layer(*layer)
        region = db.Region(cell.shapes(index)) - db.Region(db.DBox(*cut).to_itype(layout.dbu))
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)


def bottom_slot(x, width):
    return (x, -3.5, x + width, -2.0)


def case(name, build, out_dir, second_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("array")
    build(cell, layout)
    if second_top:
        layout.create_cell("stray")
    layout.write(os.path.join(out_dir, name + ".gds"))


def main(out_dir):
    os.makedirs(out_dir, exist_ok=True)

    def two_devices(cell, layout):
        device(cell, layout, -1.5, 0.0)
        device(cell, layout, 1.0, 0.0)

    cases = {
        "closed": lambda c, l: (two_devices(c, l), ring(c, l)),
        "activ_cut_10nm": lambda c, l: (two_devices(c, l), ring(c, l, activ_cut=bottom_slot(1.0, 0.01))),
        "activ_cut_whole_side": lambda c, l: (two_devices(c, l), ring(c, l, activ_cut=(-3.5, -3.5, 5.5, -2.0))),
        "psd_cut_10nm": lambda c, l: (two_devices(c, l), ring(c, l, psd_cut=bottom_slot(1.0, 0.01))),
        "metal_cut_10nm": lambda c, l: (two_devices(c, l), ring(c, l, metal_cut=bottom_slot(1.0, 0.01))),
        "metal_loop_apart": lambda c, l: (
            two_devices(c, l), ring(c, l, metal=False),
            [add(c, l, METAL1, side) for side in frame_sides(-2.0, -2.0, 4.0, 4.0, 0.3)]),
        "outside_after": lambda c, l: (two_devices(c, l), ring(c, l), device(c, l, 8.0, 0.0)),
        "outside_before": lambda c, l: (device(c, l, 8.0, 0.0), two_devices(c, l), ring(c, l)),
        "pmos_only": lambda c, l: (
            two_devices(c, l), ring(c, l), add(c, l, NWELL, (-2.5, -1.0, 4.5, 3.0)),
            add(c, l, PSD, (-2.0, -0.5, 3.5, 2.5))),
        "no_gate": lambda c, l: ring(c, l),
    }
    for name, build in cases.items():
        case(name, build, out_dir)
    case("two_tops", lambda c, l: (two_devices(c, l), ring(c, l)), out_dir, second_top=True)
    with open(os.path.join(out_dir, "garbled.gds"), "w") as handle:
        handle.write("this is not a GDS stream\n")


if __name__ == "__main__":
    main(sys.argv[1])
