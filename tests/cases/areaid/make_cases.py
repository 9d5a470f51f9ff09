"""Writes small GDS files for the 81/4 check into the folder given."""

import os
import sys

import klayout.db as kdb

BOUNDARY = (235, 4)
STANDARDC = (81, 4)
METAL1 = (68, 20)

# One inverter-sized cell, 4 sites by one row, in nm
WIDTH = 1840
HEIGHT = 2720

# Manufacturing grid
GRID = 5


def write(folder, name, shapes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(kdb.Box(*box))
    layout.write(os.path.join(folder, name + ".gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)
    rails = [(METAL1, (0, -240, WIDTH, 240)), (METAL1, (0, HEIGHT - 240, WIDTH, HEIGHT + 240))]
    full = (0, 0, WIDTH, HEIGHT)

    write(folder, "areaid_covered", rails + [(BOUNDARY, full), (STANDARDC, full)])
    write(folder, "areaid_split", rails + [(BOUNDARY, full), (STANDARDC, (0, 0, 920, HEIGHT)),
                                           (STANDARDC, (920, 0, WIDTH, HEIGHT))])
    write(folder, "areaid_short", rails + [(BOUNDARY, full), (STANDARDC, (0, 0, WIDTH - 460, HEIGHT))])
    write(folder, "areaid_step", rails + [(BOUNDARY, full), (STANDARDC, (0, 0, WIDTH - GRID, HEIGHT))])
    write(folder, "areaid_none", rails + [(BOUNDARY, full)])
    write(folder, "areaid_unbounded", rails + [(STANDARDC, full)])

    # Unreadable files: the covered cell cut in half, and text
    with open(os.path.join(folder, "areaid_covered.gds"), "rb") as handle:
        data = handle.read()
    with open(os.path.join(folder, "areaid_truncated.gds"), "wb") as handle:
        handle.write(data[: len(data) // 2])
    with open(os.path.join(folder, "areaid_garbled.gds"), "w") as handle:
        handle.write("areaid_garbled is text, not GDS\n")


if __name__ == "__main__":
    main(sys.argv[1])
