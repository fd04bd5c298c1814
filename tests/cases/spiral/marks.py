import sys

import klayout.db as db

IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
TEXT = (63, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_LABEL = (134, 25)


def um(layout, box):
    dbox = box.to_dtype(layout.dbu)
    return f"{dbox.left:.3f} {dbox.bottom:.3f} {dbox.right:.3f} {dbox.top:.3f}"


def shapes(layout, top, spec):
    index = layout.find_layer(*spec)
    found = []
    if index is None:
        return found
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        found.append((iterator.shape(), iterator.trans()))
        iterator.next()
    return found


def texts(layout, top, spec):
    return [(shape.text_string, trans * shape.text.trans.disp)
            for shape, trans in shapes(layout, top, spec) if shape.is_text()]


def polygons(layout, top, spec):
    return [shape.polygon.transformed(trans)
            for shape, trans in shapes(layout, top, spec) if not shape.is_text()]


def probe(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def abuts(pin, lead):
    """The pin and the lead share one whole side across the lead's width."""
    if pin.left == lead.left and pin.right == lead.right:
        return pin.bottom == lead.top or pin.top == lead.bottom
    if pin.bottom == lead.bottom and pin.top == lead.top:
        return pin.left == lead.right or pin.right == lead.left
    return False


# OUTPUT
# One line for each fact, sorted, so that a test compares whole lines:
#   ind COUNT
#   ind_text COUNT
#   pin LEFT BOTTOM RIGHT TOP text {NAMES} lead {NAMES} inside 0|1 on_edge 0|1 on_metal 0|1
#   device STRING inside 0|1
# A pin's text lists the IND.text strings placed on it. Its lead lists the
# TopMetal2 labels whose terminal, the TopMetal2 outside the IND area under
# the label, ends on the pin's outer side.
def main(path):
    layout = db.Layout()
    layout.read(path)
    if len(layout.top_cells()) != 1:
        print(f"marks: {path} has {len(layout.top_cells())} top cells")
        return 2
    top = layout.top_cells()[0]
    ind = db.Region(polygons(layout, top, IND))
    ind.merge()
    topmetal2 = db.Region(polygons(layout, top, TOPMETAL2))
    topmetal2.merge()
    outside = topmetal2 - ind
    leads = []
    for name, point in texts(layout, top, TOPMETAL2_LABEL):
        for terminal in outside.interacting(probe(point)).each():
            leads.append((name, terminal.bbox()))
    pin_texts = texts(layout, top, IND_TEXT)
    inner = ind.sized(-1)

    lines = [f"ind {ind.count()}", f"ind_text {len(pin_texts)}"]
    for polygon in polygons(layout, top, IND_PIN):
        pin = db.Region(polygon)
        box = polygon.bbox()
        on_pin = sorted(name for name, point in pin_texts if not pin.interacting(probe(point)).is_empty())
        lead = sorted(name for name, terminal in leads if abuts(box, terminal))
        inside = int((pin - ind).is_empty())
        on_edge = int(inside and not (pin - inner).is_empty())
        on_metal = int((pin - topmetal2).is_empty())
        lines.append(f"pin {um(layout, box)} text {{{' '.join(on_pin)}}} lead {{{' '.join(lead)}}} "
                     f"inside {inside} on_edge {on_edge} on_metal {on_metal}")
    for string, point in texts(layout, top, TEXT):
        inside = int((probe(point) - ind).is_empty())
        lines.append(f"device {string} inside {inside}")
    for line in sorted(lines):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
