"""Writes small GDS cases for contact_psdm.py into the folder given."""

import os
import sys

import klayout.db as kdb


def new_cell(name):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    layers = [layout.layer(66, 20), layout.layer(66, 44), layout.layer(94, 20)]
    return layout, cell, layers


def write(folder, name, gap_nm=None, overlap=False, contact=True):
    layout, cell, (poly, licon, psdm) = new_cell(name)

    # Gate contact pad at the row's position, y = 1.075 to 1.245 um
    cell.shapes(poly).insert(kdb.Box(115, 985, 405, 1335))
    if contact:
        cell.shapes(licon).insert(kdb.Box(175, 1075, 345, 1245))
    if overlap:
        cell.shapes(psdm).insert(kdb.Box(0, 1200, 460, 2910))
    elif gap_nm is not None:
        cell.shapes(psdm).insert(kdb.Box(0, 1245 + gap_nm, 460, 2910))
    layout.write(os.path.join(folder, name + ".gds"))


def write_pair(folder, name, gaps_nm):
    """Two gate contacts under two PSDM pieces, each piece at its own gap."""
    layout, cell, (poly, licon, psdm) = new_cell(name)
    for offset, gap_nm in zip((0, 1000), gaps_nm):
        cell.shapes(poly).insert(kdb.Box(offset + 115, 985, offset + 405, 1335))
        cell.shapes(licon).insert(kdb.Box(offset + 175, 1075, offset + 345, 1245))
        cell.shapes(psdm).insert(kdb.Box(offset, 1245 + gap_nm, offset + 700, 2910))
    layout.write(os.path.join(folder, name + ".gds"))


def main(folder):
    write(folder, "gap_110", 110)
    write(folder, "gap_125", 125)
    write(folder, "gap_130", 130)
    write(folder, "overlap", overlap=True)
    write(folder, "no_contact", 110, contact=False)
    write_pair(folder, "near_first", (125, 150))
    write_pair(folder, "near_second", (150, 125))
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("this is not a GDS stream\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
