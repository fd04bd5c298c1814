import argparse
import sys

import klayout.db as db

from kit_layers import (ACTIV, GATPOLY, IND, IND_PIN, IND_TEXT, METAL1, NWELL, PSD, TOPMETAL1, TOPMETAL2,
                        TOPVIA2, InputError, read_gds, region)


class CheckError(Exception):
    """The check cannot run on this input."""


def um(layout, box):
    dbox = box.to_dtype(layout.dbu)
    return f"({dbox.left:.3f}, {dbox.bottom:.3f}; {dbox.right:.3f}, {dbox.top:.3f}) um"


def read_top(path, cell_name):
    try:
        layout = read_gds(path)
    except InputError as error:
        raise CheckError(str(error)) from error
    if cell_name:
        if not layout.has_cell(cell_name):
            raise CheckError(f"{path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, so name one with --cell")
        top = tops[0]
    return layout, top


def outline(polygon):
    """The polygon with its holes filled."""
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def centre_line(polygon):
    """A thin loop along the middle of a ring drawn as polygon, open or closed."""
    width = polygon.area() / (polygon.perimeter() / 2)
    box = polygon.bbox()
    outer = box.enlarged(-round(width / 2) + 5, -round(width / 2) + 5)
    inner = box.enlarged(-round(width / 2) - 5, -round(width / 2) - 5)
    return db.Region(outer) - db.Region(inner)


# GUARD RING
def check_guard_ring(layout, top):
    """Every NMOS gate lies inside a closed loop of p+ Activ and inside a closed
    loop of Metal1 that touches that Activ loop."""
    nwell = region(layout, top, NWELL)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    gates = (activ & region(layout, top, GATPOLY)) - psd - nwell
    ptap = (activ & psd) - nwell
    metal1 = region(layout, top, METAL1)
    if gates.is_empty():
        raise CheckError(f"{top.name} holds no NMOS gate, so there is no array to check")

    failures = []
    for gate in gates.each():
        gate_region = db.Region(gate)
        enclosed = False
        for ring in ptap.each():
            if not (gate_region - outline(ring)).is_empty():
                continue
            ring_metal = metal1.interacting(db.Region(ring))
            for metal in ring_metal.each():
                if (gate_region - outline(metal)).is_empty():
                    enclosed = True
                    break
            if enclosed:
                break
        if not enclosed:
            failures.append(gate)

    messages = []
    if failures:
        unenclosed = db.Region(failures)
        messages.append(f"guard_ring: {unenclosed.count()} NMOS gate(s) not enclosed by a closed ptap "
                        f"and Metal1 ring, within {um(layout, unenclosed.bbox())}")
        for ring in ptap.each():
            if ring.bbox() + unenclosed.bbox() != ring.bbox():
                continue
            line = centre_line(ring)
            for layer_name, shapes in (("ptap Activ", ptap), ("Metal1", metal1)):
                for gap in (line - shapes).each():
                    messages.append(f"guard_ring: the {layer_name} of the ring around them is open near "
                                    f"{um(layout, gap.bbox())}")
    rings = sum(1 for polygon in ptap.each() if polygon.holes() > 0)
    summary = f"guard_ring: {gates.count()} NMOS gate(s), {rings} closed ptap ring(s)"
    return messages, summary


# SPIRAL PATH
def labelled_pins(layout, top, ind_polygon):
    """The IND.pin shapes inside one IND area, keyed by their IND.text."""
    pins = region(layout, top, IND_PIN) & db.Region(ind_polygon)
    pins_found = {}
    index = layout.find_layer(*IND_TEXT)
    texts = db.Texts() if index is None else db.Texts(top.begin_shapes_rec(index))
    for name in ("LA", "LB"):
        named = texts.with_text(name, False)
        pin = pins.interacting(named)
        if pin.count() != 1:
            raise CheckError(f"the IND area at {um(layout, ind_polygon.bbox())} has {pin.count()} "
                             f"IND.pin shape(s) labelled {name}, and needs exactly one")
        pins_found[name] = pin
    return pins_found


def free_ends(piece, joined):
    """The end faces of a line drawn as piece that no cut or pin in joined
    reaches. An end face is an edge between two convex corners, no longer
    than about the line's width."""
    points = list(piece.each_point_hull())
    count = len(points)
    area2 = sum(points[i].x * points[(i + 1) % count].y - points[(i + 1) % count].x * points[i].y
                for i in range(count))
    width = 2 * piece.area() / piece.perimeter()

    def convex(i):
        before, here, after = points[i - 1], points[i], points[(i + 1) % count]
        turn = (here.x - before.x) * (after.y - here.y) - (here.y - before.y) * (after.x - here.x)
        return turn * area2 > 0

    ends = []
    for i in range(count):
        start, stop = points[i], points[(i + 1) % count]
        edge = db.Edge(start, stop)
        if not (convex(i) and convex((i + 1) % count)) or edge.length() > 1.5 * width:
            continue
        reach = db.Region(edge.bbox().enlarged(round(edge.length()), round(edge.length())))
        if (reach & joined).is_empty():
            ends.append(edge)
    return ends


def check_spiral_path(layout, top):
    """TopMetal2, TopVia2 and TopMetal1 inside each IND area join LA to LB."""
    ind = region(layout, top, IND)
    if ind.is_empty():
        raise CheckError(f"{top.name} holds no IND area, so there is no spiral to check")
    topmetal2 = region(layout, top, TOPMETAL2)
    topmetal1 = region(layout, top, TOPMETAL1)
    cuts = db.Region(top.begin_shapes_rec(layout.find_layer(*TOPVIA2))) \
        if layout.find_layer(*TOPVIA2) is not None else db.Region()

    messages = []
    for area in ind.each():
        area_region = db.Region(area)
        pins = labelled_pins(layout, top, area)
        upper = list((topmetal2 & area_region).each())
        lower = list((topmetal1 & area_region).each())
        area_cuts = cuts & area_region

        # Pieces are nodes, and a TopVia2 cut inside both a TopMetal2 and a
        # TopMetal1 piece is an edge. Overlap without a cut joins nothing.
        nodes = [("TopMetal2", piece) for piece in upper] + [("TopMetal1", piece) for piece in lower]
        links = {index: set() for index in range(len(nodes))}
        for cut in area_cuts.each():
            cut_region = db.Region(cut)
            above = [i for i, (kind, piece) in enumerate(nodes)
                     if kind == "TopMetal2" and not (db.Region(piece) & cut_region).is_empty()]
            below = [i for i, (kind, piece) in enumerate(nodes)
                     if kind == "TopMetal1" and not (db.Region(piece) & cut_region).is_empty()]
            for i in above:
                for j in below:
                    links[i].add(j)
                    links[j].add(i)

        ends = {}
        for name, pin in pins.items():
            touching = [i for i, (kind, piece) in enumerate(nodes)
                        if kind == "TopMetal2" and not (db.Region(piece) & pin).is_empty()]
            if not touching:
                raise CheckError(f"IND.pin {name} at {um(layout, pin.bbox())} is on no TopMetal2")
            ends[name] = touching[0]

        reached = {ends["LA"]}
        frontier = [ends["LA"]]
        while frontier:
            node = frontier.pop()
            for other in links[node] - reached:
                reached.add(other)
                frontier.append(other)
        if ends["LB"] in reached:
            continue

        where = um(layout, area.bbox())
        messages.append(f"spiral_path: LA and LB of the IND area at {where} are not joined by "
                        f"TopMetal2, TopVia2 and TopMetal1")
        for index, (kind, piece) in enumerate(nodes):
            joins = len(links[index]) + sum(1 for end in ends.values() if end == index)
            if joins < 2:
                messages.append(f"spiral_path: the break is at the {kind} at {um(layout, piece.bbox())}, "
                                f"which joins {joins} other piece(s) or terminal(s) and must join 2")
                if kind == "TopMetal2":
                    joined = area_cuts.interacting(db.Region(piece))
                    for pin in pins.values():
                        joined += pin
                    for end in free_ends(piece, joined):
                        messages.append(f"spiral_path: that TopMetal2 ends unjoined at {um(layout, end.bbox())}")
    summary = f"spiral_path: {ind.count()} IND area(s)"
    return messages, summary


CHECKS = {"guard_ring": check_guard_ring, "spiral_path": check_spiral_path}


def main(argv):
    parser = argparse.ArgumentParser(description="Own layout checks on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, when the GDS has more than one")
    parser.add_argument("--check", action="append", choices=sorted(CHECKS), required=True,
                        help="a check to run; each applies to its own kind of cell, so one must be named")
    args = parser.parse_args(argv)

    try:
        layout, top = read_top(args.gds, args.cell)
        failed = False
        for name in args.check:
            messages, summary = CHECKS[name](layout, top)
            for message in messages:
                print(f"FAIL {message}")
            print(f"{'FAIL' if messages else 'pass'} {summary} in {top.name}")
            failed = failed or bool(messages)
    except CheckError as error:
        print(f"FAIL check_layout: {error}")
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
