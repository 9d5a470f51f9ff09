"""Measures the gap from each gate contact (licon on poly) to PSDM in GDS files."""

import sys

import klayout.db as kdb

from gds_layers import gate_contacts, read_top, region

PSDM = (94, 20)

# Farther than this a gap is not measured, and counts as met
SEARCH_UM = 2.0


def gap(path):
    """Returns (cell name, least gap in um, or a reason why there is none)."""
    layout, top = read_top(path)

    contacts = gate_contacts(layout, top)
    if contacts.is_empty():
        return top.name, "no gate contact"
    psdm = region(layout, top, PSDM)
    if not (contacts & psdm).is_empty():
        return top.name, 0.0

    search = int(round(SEARCH_UM / layout.dbu))
    pairs = contacts.separation_check(psdm, search, False, kdb.Metrics.Euclidian)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        return top.name, f"no PSDM within {SEARCH_UM} um of a gate contact"
    return top.name, min(distances) * layout.dbu


def main(arguments):
    if len(arguments) < 2:
        print("usage: contact_psdm.py LIMIT_UM FILE.gds ...", file=sys.stderr)
        return 2
    try:
        limit = float(arguments[0])
    except ValueError:
        print(f"contact_psdm: error: limit {arguments[0]!r} is not a number")
        return 2

    broken = 0
    short = 0
    for path in arguments[1:]:
        try:
            name, least = gap(path)
        except Exception as error:
            print(f"contact_psdm: error: {path}: {error}")
            broken += 1
            continue
        if isinstance(least, str):
            print(f"contact_psdm: {name}: {least}")
            continue
        # Compare in nanometres, which is the grid, to keep float error out
        below = round(least * 1000) < round(limit * 1000)
        verdict = "below" if below else "meets"
        print(f"contact_psdm: {name}: {least:.3f} um from gate contact to PSDM, {verdict} {limit:.3f}")
        short += below
    if broken:
        return 2
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
