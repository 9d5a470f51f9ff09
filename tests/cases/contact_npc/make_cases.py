"""Writes small GDS cases for contact_npc.py into the folder given."""

import os
import sys

import klayout.db as kdb

# Gate contact pad at the row's position, contact y = 1.075 to 1.245 um
CONTACT = kdb.Box(175, 1075, 345, 1245)
PAD = kdb.Box(115, 985, 405, 1335)


def write(folder, name, npc_boxes, offsets=(0,), contact=True):
    """Gate pads shifted right by each offset, under the NPC boxes given."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    poly, licon, npc = layout.layer(66, 20), layout.layer(66, 44), layout.layer(95, 20)

    for offset in offsets:
        shift = kdb.Trans(offset, 0)
        cell.shapes(poly).insert(PAD.transformed(shift))
        if contact:
            cell.shapes(licon).insert(CONTACT.transformed(shift))
    for box in npc_boxes:
        cell.shapes(npc).insert(box)
    layout.write(os.path.join(folder, name + ".gds"))


def band(enclosure_nm, left=0, right=1840):
    """NPC band that encloses the contact by the amount given in y."""
    return kdb.Box(left, CONTACT.bottom - enclosure_nm, right, CONTACT.top + enclosure_nm)


def main(folder):
    write(folder, "y_105", [band(105)])
    write(folder, "y_110", [band(110)])
    write(folder, "x_105", [band(110, left=CONTACT.left - 105)])
    write(folder, "touching", [band(0)])
    write(folder, "partly_outside", [kdb.Box(0, 1100, 1840, 1355)])
    write(folder, "no_npc", [])

    # One NPC piece per contact, the second contact 1 um to the right
    write(folder, "least_first", [band(105, 0, 700), band(120, 1000, 1700)], (0, 1000))
    write(folder, "least_second", [band(120, 0, 700), band(105, 1000, 1700)], (0, 1000))

    # Band of 0.965 to 1.355 um with a notch whose corner sits 0.06 um right
    # of and 0.08 um above the contact's top right corner
    write(folder, "notch", [kdb.Box(0, 965, 1840, 1325), kdb.Box(0, 1325, 405, 1355)])

    write(folder, "no_contact", [band(110)], contact=False)
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("this is not a GDS stream\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
