"""Reading one cell's layers from a GDS file with KLayout."""

import klayout.db as kdb

LICON = (66, 44)
POLY = (66, 20)


def read_top(path):
    """Returns the layout and its one top cell."""
    layout = kdb.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, layer):
    """Merged shapes of a (layer, datatype) pair, empty when the layer is absent."""
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def gate_contacts(layout, cell):
    """Merged licon that lands on poly."""
    return region(layout, cell, LICON) & region(layout, cell, POLY)
