"""Measures the NPC enclosure of each gate contact (licon on poly) in GDS files."""

import math
import sys
from decimal import Decimal, InvalidOperation
from fractions import Fraction

import klayout.db as kdb

from gds_layers import gate_contacts, read_top, region

NPC = (95, 20)


def point_to_edge(point, edge):
    """Squared distance in database units, exact."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    px, py = point.x - edge.p1.x, point.y - edge.p1.y
    along = px * dx + py * dy
    length = dx * dx + dy * dy
    if along <= 0 or length == 0:
        return px * px + py * py
    if along >= length:
        qx, qy = point.x - edge.p2.x, point.y - edge.p2.y
        return qx * qx + qy * qy
    across = px * dy - py * dx
    return Fraction(across * across, length)


def edge_to_edge(first, second):
    # Edges of a contact inside NPC never cross NPC's, so the least distance is at an end
    return min(point_to_edge(first.p1, second), point_to_edge(first.p2, second),
               point_to_edge(second.p1, first), point_to_edge(second.p2, first))


def enclosure(path):
    """Returns (cell name, database unit, least enclosure in database units, its contact's box).

    The enclosure is None without a gate contact and -1 for a contact not wholly inside NPC.
    """
    layout, top = read_top(path)

    contacts = gate_contacts(layout, top)
    if contacts.is_empty():
        return top.name, layout.dbu, None, None
    npc = region(layout, top, NPC)
    npc_edges = list(npc.edges().each())

    least = None
    for contact in contacts.each():
        box = contact.bbox()
        if not (kdb.Region(contact) - npc).is_empty():
            return top.name, layout.dbu, -1, box
        squared = min(edge_to_edge(mine, theirs)
                      for mine in contact.each_edge() for theirs in npc_edges)
        # Rounded down, so it falls below an on-grid limit exactly when the true distance does
        steps = math.isqrt(math.floor(squared))
        if least is None or steps < least[0]:
            least = steps, box
    return (top.name, layout.dbu) + least


def main(arguments):
    if len(arguments) < 2:
        print("usage: contact_npc.py LIMIT_UM FILE.gds ...", file=sys.stderr)
        return 2

    # A bad limit still lets every file be measured, without a verdict
    broken = 0
    try:
        limit = Decimal(arguments[0])
        if not limit.is_finite() or limit <= 0:
            raise InvalidOperation
    except InvalidOperation:
        print(f"contact_npc: error: limit {arguments[0]!r} is not a positive number")
        limit = None
        broken += 1

    short = 0
    for path in arguments[1:]:
        try:
            name, dbu, least, box = enclosure(path)
        except Exception as error:
            print(f"contact_npc: error: {path}: {error}")
            broken += 1
            continue
        if least is None:
            print(f"contact_npc: {name}: no gate contact")
            continue

        grid = Decimal(str(dbu))
        x, y = (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu
        place = f"({x:.3f}, {y:.3f}) um"
        if least < 0:
            figure = f"gate contact at {place} not wholly inside NPC"
        else:
            figure = f"{least * grid:.3f} um NPC enclosure of gate contact at {place}"
        if limit is None:
            print(f"contact_npc: {name}: {figure}")
            continue

        steps = limit / grid
        if steps != steps.to_integral_value():
            print(f"contact_npc: error: {path}: limit {limit} um is off the {grid} um grid")
            broken += 1
            continue
        below = least < steps
        verdict = "below" if below else "meets"
        print(f"contact_npc: {name}: {figure}, {verdict} {limit:.3f}")
        short += below
    if broken:
        return 2
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
