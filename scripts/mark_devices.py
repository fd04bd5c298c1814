import argparse
import sys

import klayout.db as db

from kit_layers import IND, IND_PIN, IND_TEXT, TEXT, TOPMETAL2, TOPMETAL2_LABEL, InputError, read_gds, region

PIN_DEPTH_UM = 1.0
TERMINALS = ("LA", "LB")


class MarkError(Exception):
    """The layout cannot be marked."""


def read_layout(path):
    try:
        return read_gds(path)
    except InputError as error:
        raise MarkError(str(error)) from error


def layer(layout, spec):
    return layout.layer(*spec)


def terminal_labels(layout, cell):
    index = layout.find_layer(*TOPMETAL2_LABEL)
    found = {}
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if not shape.is_text() or shape.text_string not in TERMINALS:
            continue
        name = shape.text_string
        if name in found:
            raise MarkError(f"{cell.name} has two TopMetal2 labels {name}")
        found[name] = shape.text.trans.disp
    return found


# One spiral leaf: IND.pin on each terminal where it crosses into the IND
# area, IND.text naming it, and the TEXT that names the device.
def mark_cell(layout, cell):
    if not region(layout, cell, IND_PIN, recursive=False).is_empty():
        raise MarkError(f"{cell.name} already holds IND.pin shapes")
    ind = region(layout, cell, IND, recursive=False)
    if ind.count() != 1:
        raise MarkError(f"{cell.name} holds {ind.count()} IND areas, and a spiral leaf must hold one")
    depth = round(PIN_DEPTH_UM / layout.dbu)
    band = ind - ind.sized(-depth)
    topmetal2 = region(layout, cell, TOPMETAL2, recursive=False)
    labels = terminal_labels(layout, cell)
    for name in TERMINALS:
        if name not in labels:
            raise MarkError(f"{cell.name} has no TopMetal2 label {name}")

    pins = {}
    for name in TERMINALS:
        point = labels[name]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if topmetal2.interacting(probe).is_empty():
            raise MarkError(f"{cell.name}: label {name} is not on TopMetal2")
        lead = (topmetal2 - ind).interacting(probe)
        if lead.is_empty():
            raise MarkError(f"{cell.name}: label {name} lies inside the IND area, and must sit on its "
                            f"terminal outside it")
        pin = (topmetal2 & band).interacting(lead.sized(1))
        if pin.count() != 1:
            raise MarkError(f"{cell.name}: the TopMetal2 of {name} crosses the IND edge "
                            f"{pin.count()} times, and must cross it once")
        pins[name] = pin

    pin_layer = layer(layout, IND_PIN)
    text_layer = layer(layout, IND_TEXT)
    for name in TERMINALS:
        cell.shapes(pin_layer).insert(pins[name])
        centre = pins[name].bbox().center()
        cell.shapes(text_layer).insert(db.Text(name, db.Trans(centre.x, centre.y)))
    centre = ind.bbox().center()
    cell.shapes(layer(layout, TEXT)).insert(db.Text("inductor2", db.Trans(centre.x, centre.y)))


def main(argv):
    parser = argparse.ArgumentParser(description="Adds the inductor marks that Magic's GDS lacks.")
    parser.add_argument("gds")
    parser.add_argument("out")
    args = parser.parse_args(argv)

    try:
        layout = read_layout(args.gds)
        ind_index = layout.find_layer(*IND)
        marked = []
        if ind_index is not None:
            for cell in layout.each_cell():
                if not cell.shapes(ind_index).is_empty():
                    mark_cell(layout, cell)
                    marked.append(cell.name)
        if not marked:
            raise MarkError(f"{args.gds} holds no IND area, so there is no spiral to mark")
    except MarkError as error:
        print(f"mark_devices: {error}", file=sys.stderr)
        return 2

    layout.write(args.out)
    print(f"mark_devices: marked {', '.join(sorted(marked))} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
