"""Writes a copy of a GDS file with one poly rectangle of one cell moved one grid step right."""

import sys

import klayout.db as kdb

POLY = (66, 20)
STEP_UM = 0.005


def main(source, cell_name, target):
    layout = kdb.Layout()
    layout.read(source)
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"move_poly: {source} has no cell {cell_name}")
    index = layout.find_layer(*POLY)
    boxes = [shape for shape in cell.shapes(index).each() if shape.is_box()] if index is not None else []
    if not boxes:
        raise SystemExit(f"move_poly: {cell_name} has no poly rectangle")
    boxes[0].box = boxes[0].box.moved(int(round(STEP_UM / layout.dbu)), 0)
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
