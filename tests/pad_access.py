"""Finds a free li1 channel from each named pin pad to a side of the cell."""

import math
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from gds_layers import read_top, region

BOUNDARY = (235, 4)
LI1 = (67, 20)
LICON = (66, 44)
POLY = (66, 20)
MCON = (67, 44)
METAL1 = (68, 20)

# Magic writes the text of a locali label here
LI1_LABEL = (67, 5)

# Tie wire, its li1 spacing (li.3 plus margin) and the narrowest channel, in nm
WIRE = 170
SPACING = 190
NARROWEST = WIRE + 2 * SPACING
STEP = 5

# Shapes are doubled before any sizing, so half of a 5 nm channel is a whole unit
SCALE = 2

ARC_POINTS = 32


def outward(value):
    return int(math.copysign(math.ceil(abs(value)), value))


def rounded_square(half, radius):
    """A square of the half-width given, grown by a disk of the radius.

    Each quarter arc is drawn outside the true circle, so the shape never
    falls short of it.
    """
    step = math.pi / 2 / ARC_POINTS
    outer = radius / math.cos(step / 2)
    points = []
    for quarter, (sx, sy) in enumerate(((1, 1), (-1, 1), (-1, -1), (1, -1))):
        start = quarter * math.pi / 2
        centre_x, centre_y = sx * half, sy * half
        angles = [(start, radius)]
        angles += [(start + (index + 0.5) * step, outer) for index in range(ARC_POINTS)]
        angles += [(start + math.pi / 2, radius)]
        for angle, distance in angles:
            points.append(kdb.Point(centre_x + outward(distance * math.cos(angle)),
                                    centre_y + outward(distance * math.sin(angle))))
    return kdb.Polygon(points)


def pin_net(layers, name, points):
    """li1 of the labelled net, joined through li1, gate contacts and poly, and mcon and metal1."""
    probe = kdb.Region()
    for point in points:
        probe.insert(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    net = layers["li1"].interacting(probe)
    if net.is_empty():
        raise ValueError(f"label {name} is not on li1")

    while True:
        poly = layers["poly"].overlapping(layers["licon"].overlapping(net))
        metal = layers["metal1"].overlapping(layers["mcon"].overlapping(net))
        grown = (net
                 + layers["li1"].overlapping(layers["licon"].overlapping(poly))
                 + layers["li1"].overlapping(layers["mcon"].overlapping(metal))).merged()
        if grown.area() == net.area():
            return net
        net = grown


class Cell:
    def __init__(self, path):
        layout, top = read_top(path)
        self.name = top.name

        boundary = region(layout, top, BOUNDARY)
        if boundary.is_empty():
            raise ValueError(f"{top.name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
        if layout.dbu != 0.001:
            raise ValueError(f"database unit is {layout.dbu} um, not 0.001")
        self.box = boundary.bbox()

        self.layers = {
            "li1": region(layout, top, LI1),
            "licon": region(layout, top, LICON),
            "poly": region(layout, top, POLY),
            "mcon": region(layout, top, MCON),
            "metal1": region(layout, top, METAL1),
        }

        self.labels = {}
        index = layout.find_layer(*LI1_LABEL)
        if index is not None:
            iterator = top.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    point = iterator.trans() * shape.text.trans.disp.to_p()
                    self.labels.setdefault(shape.text.string, []).append(point)
                iterator.next()

    def pad(self, name):
        """(own li1, other li1) for the pin, both doubled."""
        if name not in self.labels:
            raise ValueError(f"{self.name} has no li1 label {name}")
        own = pin_net(self.layers, name, self.labels[name])
        others = self.layers["li1"] - own
        double = kdb.ICplxTrans(SCALE)
        return own.transformed(double), others.transformed(double)

    def reaches(self, own, others, width):
        """Sides that a channel of the width (nm) reaches from the pad.

        A tie wire is a Manhattan li1 path WIRE wide, so its body is the centre
        line swept by a square of half-width WIRE/2, and li.3 is a Euclidean
        distance. Its centre line must therefore stay out of every other net's
        li1 grown by that square and then by a disk of radius (width - WIRE)/2,
        which is a growth of width/2 along straight edges, with round corners
        of radius (width - WIRE)/2. The growth is taken 1 nm short, so that a
        channel of exactly the width keeps a 2 nm strip of centre line; every
        drawn edge is on the 5 nm grid, so a channel one step narrower still
        closes. Past a corner, where the distance is not on the grid, the line
        may come up to 1 nm closer than the spacing. The whole channel stays
        inside the cell in y (the rail strips are other nets and bound it
        there), and it reaches a side where its centre line touches x = 0 or x
        = width of the cell. The wire joins the pad where its body touches the
        pin's own li1, which it may cross.
        """
        half = SCALE * WIRE // 2
        radius = SCALE * (width - WIRE) // 2 - SCALE
        grow = half + radius
        box = self.box.transformed(kdb.ICplxTrans(SCALE))

        forbidden = others.minkowski_sum(rounded_square(half, radius)) if not others.is_empty() else kdb.Region()
        inside = kdb.Region(kdb.Box(box.left, box.bottom + grow, box.right, box.top - grow))
        free = (inside - forbidden).merged()
        start = own.sized(half)
        sides = []
        for piece in free.interacting(start).each():
            bound = piece.bbox()
            if bound.left <= box.left and "left" not in sides:
                sides.append("left")
            if bound.right >= box.right and "right" not in sides:
                sides.append("right")
        return sorted(sides)

    def widest(self, own, others, side):
        """Widest channel (nm, in grid steps) to the side, given that NARROWEST reaches it."""
        low = NARROWEST
        high = (self.box.height() // STEP) * STEP + STEP
        while high - low > STEP:
            middle = low + ((high - low) // (2 * STEP)) * STEP
            if side in self.reaches(own, others, middle):
                low = middle
            else:
                high = middle
        return low


def check(path, pins):
    """Lines to print and the count of pins boxed in."""
    cell = Cell(path)
    lines = []
    boxed = 0
    for name in pins:
        own, others = cell.pad(name)
        sides = cell.reaches(own, others, NARROWEST)
        if not sides:
            lines.append(f"pad_access: {cell.name} {name}: boxed in")
            boxed += 1
            continue
        widths = [f"{side} {cell.widest(own, others, side) / 1000:.3f} um" for side in sides]
        lines.append(f"pad_access: {cell.name} {name}: {', '.join(widths)}")
    return lines, boxed


def main(arguments):
    if len(arguments) < 2:
        print("usage: pad_access.py FILE.gds PIN ...", file=sys.stderr)
        return 2
    path, pins = arguments[0], arguments[1:]
    try:
        lines, boxed = check(path, pins)
    except Exception as error:
        print(f"pad_access: error: {path}: {error}")
        return 2
    for line in lines:
        print(line)
    return 1 if boxed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
