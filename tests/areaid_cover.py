"""Checks that areaid.standardc (81/4) covers the cell boundary in each GDS file."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from gds_layers import read_top, region

STANDARDC = (81, 4)

# Magic writes FIXED_BBOX out as the prBoundary layer
BOUNDARY = (235, 4)


def check(path):
    layout, top = read_top(path)

    boundary = region(layout, top, BOUNDARY)
    if boundary.is_empty():
        raise ValueError(f"{top.name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    standardc = region(layout, top, STANDARDC)
    if standardc.is_empty():
        raise ValueError(f"{top.name} has no {STANDARDC[0]}/{STANDARDC[1]}")

    uncovered = boundary - standardc
    if not uncovered.is_empty():
        box = uncovered.bbox().to_dtype(layout.dbu)
        raise ValueError(
            f"{top.name}: {STANDARDC[0]}/{STANDARDC[1]} leaves {uncovered.area() * layout.dbu ** 2:.4f} um2 "
            f"of the boundary uncovered, within {box}"
        )
    return top.name


def main(paths):
    if not paths:
        print("usage: areaid_cover.py FILE.gds ...", file=sys.stderr)
        return 2
    failed = 0
    for path in paths:
        try:
            name = check(path)
        except Exception as error:
            print(f"areaid: error: {path}: {error}")
            failed += 1
            continue
        print(f"areaid: {name}: {STANDARDC[0]}/{STANDARDC[1]} covers the boundary")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
