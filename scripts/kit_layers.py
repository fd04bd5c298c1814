import os

import klayout.db as db

# SG13G2 GDS layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
NWELL = (31, 0)
TEXT = (63, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_LABEL = (134, 25)


class InputError(Exception):
    """The GDS cannot be read."""


def read_gds(path):
    if not os.path.isfile(path):
        raise InputError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path} is not a readable GDS: {error}") from error
    return layout


def region(layout, cell, spec, recursive=True):
    """The merged shapes of one layer in cell, with or without its subcells."""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index)
    merged = db.Region(shapes)
    merged.merge()
    return merged
