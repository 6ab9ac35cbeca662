from decimal import Decimal
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

# front-end layers that more than one check reads
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)


def read_top(path, error):
    """The layout of a GDS file and its single top cell; any other case raises `error`."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{path} can't be read: {reason}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path} has {len(tops)} top cells")
    return layout, tops[0]


def region(layout, cell, layer):
    """The shapes of a (layer, datatype) in the cell and below it, empty where the layer is absent."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def read_gds(path, error):
    """Like read_top, for a file that must begin as a GDS stream does."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as reason:
        raise error(f"{path} can't be read: {reason.strerror}") from None
    if head != GDS_HEADER:
        raise error(f"{path} is not a GDS file")
    return read_top(path, error)


def picometres_per_unit(layout, path, error):
    """The layout's database unit in whole picometres, so that grids are judged exactly."""
    picometres = layout.dbu * 1e6
    whole = round(picometres)
    if whole < 1 or abs(picometres - whole) > 1e-6 * picometres:
        raise error(f"{path} has a database unit of {layout.dbu} um, not a whole number of picometres")
    return whole


def um(picometres):
    """A length in picometres as um text with no trailing zeros."""
    text = f"{Decimal(picometres) / 1_000_000:f}"
    return text.rstrip("0").rstrip(".") if "." in text else text
