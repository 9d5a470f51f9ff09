"""Writes small GDS cases for pad_access.py into the folder given."""

import os
import sys

import klayout.db as kdb

BOUNDARY = (235, 4)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LICON = (66, 44)
POLY = (66, 20)

# Six sites by one row, in nm
WIDTH = 2760
HEIGHT = 2720

# A 0.17 um pad, centred at y = 1.36 um
PAD_BOTTOM = 1275
PAD_TOP = 1445
MIDDLE = 1360


def write(folder, name, li1, label="pad", rails=True, boundary=True, extra=(), more_labels=()):
    """One cell with pin A labelled at the centre of the first li1 box, or at the point given."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if boundary:
        cell.shapes(layout.layer(*BOUNDARY)).insert(kdb.Box(0, 0, WIDTH, HEIGHT))
    shapes = list(li1)
    if rails:
        shapes += [(0, -85, WIDTH, 85), (0, HEIGHT - 85, WIDTH, HEIGHT + 85)]
    for box in shapes:
        cell.shapes(layout.layer(*LI1)).insert(kdb.Box(*box))
    for layer, box in extra:
        cell.shapes(layout.layer(*layer)).insert(kdb.Box(*box))
    if label == "pad":
        pad = li1[0]
        label = ((pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2)
    if label is not None:
        x, y = label
        cell.shapes(layout.layer(*LI1_LABEL)).insert(kdb.Text("A", kdb.Trans(x, y)))
    for text, (x, y) in more_labels:
        cell.shapes(layout.layer(*LI1_LABEL)).insert(kdb.Text(text, kdb.Trans(x, y)))
    layout.write(os.path.join(folder, name + ".gds"))


def channel(left_open, width_nm):
    """A pad in a channel of the width given, open on one side only.

    Two bars bound the channel and a wall 0.19 um past the pad closes the
    other side.
    """
    half = width_nm // 2
    below = MIDDLE - half
    above = MIDDLE + (width_nm - half)
    pad = (1300, PAD_BOTTOM, 1470, PAD_TOP)
    if left_open:
        wall = 1470 + 190
        return [pad, (0, 300, wall + 170, below), (0, above, wall + 170, 2400), (wall, below, wall + 170, above)]
    wall = 1300 - 190 - 170
    return [pad, (wall, 300, WIDTH, below), (wall, above, WIDTH, 2400), (wall, below, wall + 170, above)]


def two_sides(left_nm, right_nm):
    """A pad with a channel to each side, each of its own width."""
    pad = (1300, PAD_BOTTOM, 1470, PAD_TOP)
    shapes = [pad]
    for start, end, width in ((0, 1300 - 300, left_nm), (1470 + 300, WIDTH, right_nm)):
        half = width // 2
        shapes += [(start, 300, end, MIDDLE - half), (start, MIDDLE + (width - half), end, 2400)]
    return shapes


def main(folder):
    os.makedirs(folder, exist_ok=True)

    pad = (1300, PAD_BOTTOM, 1470, PAD_TOP)
    ring = [(1110, 1085, 1660, 1155), (1110, 1565, 1660, 1635), (1110, 1085, 1180, 1635),
            (1590, 1085, 1660, 1635)]
    write(folder, "boxed", [pad] + ring)

    # A open to the left and B boxed in, for the worst of two pins
    ring_b = [(box[0] + 1100, box[1], box[2] + 1100, box[3]) for box in ring]
    pad_b = (2400, PAD_BOTTOM, 2570, PAD_TOP)
    write(folder, "open_and_boxed", channel(True, 550) + [pad_b] + ring_b, more_labels=[("B", (2485, MIDDLE))])

    write(folder, "left_550", channel(True, 550))
    write(folder, "left_545", channel(True, 545))
    write(folder, "right_550", channel(False, 550))
    write(folder, "right_545", channel(False, 545))
    write(folder, "sides_600_700", two_sides(600, 700))
    write(folder, "sides_700_600", two_sides(700, 600))

    # One obstacle corner near a pad at the left edge: the pad ends 0.095 um
    # from the side, the corner sits at (0.32, 1.06) um
    write(folder, "corner", [(95, PAD_BOTTOM, 265, PAD_TOP), (320, 300, 2000, 1060),
                             (320, 1660, 2000, 2400), (1700, 1060, 2000, 1660)])

    # A bar across the 0.55 um channel, 0.19 um from each bound; of the pin's
    # own net through two gate contacts and poly, or of another net
    bar = (600, PAD_BOTTOM, 770, PAD_TOP)
    gate = [(LICON, bar), (LICON, pad), (POLY, (550, 1250, 1520, 1470))]
    write(folder, "own_net", channel(True, 550) + [bar], extra=gate)
    write(folder, "other_net", channel(True, 550) + [bar])

    # A channel bounded by the VGND strip, or by the cell's bottom edge where
    # there is no rail, 0.55 um wide or one step less
    low_pad = (1300, 300, 1470, 470)
    for width in (550, 545):
        top = 85 + width
        write(folder, f"rail_{width}", [low_pad, (0, top, 1830, 2400), (1660, 85, 1830, top)])
        write(folder, f"below_{width}", [low_pad, (0, width, 1830, 2400), (1660, 0, 1830, width)],
              rails=False)

    write(folder, "no_label", [pad], label=None)
    write(folder, "label_off_li1", [pad], label=(pad[0], 2000))
    write(folder, "no_boundary", [pad], boundary=False)

    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("this is not a GDS stream\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
