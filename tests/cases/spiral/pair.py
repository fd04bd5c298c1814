import sys

import klayout.db as db

# Places two spiral GDS files as two instances in one top cell "pair", the
# first at the origin and the second SPACING um to its right, so that their
# IND areas stay apart. Both leaves may carry the same cell name.
SPACING_UM = 300.0


def main(first_path, second_path, out_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    for index, path in enumerate((first_path, second_path)):
        source = db.Layout()
        source.read(path)
        if len(source.top_cells()) != 1 or source.dbu != layout.dbu:
            print(f"pair: {path} must have one top cell and a database unit of 1 nm")
            return 2
        cell = layout.create_cell(f"spiral_{'first' if index == 0 else 'second'}")
        cell.copy_tree(source.top_cells()[0])
        offset = round(index * SPACING_UM / layout.dbu)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(offset, 0)))
    layout.write(out_path)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
