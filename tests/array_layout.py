"""Prints what the array's GDS holds, one fact a line, for tests/array.test."""

import sys

import klayout.db as db

MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
NWELL = (64, 20)
ROW = 2.72


def main(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"array_layout: {path} has {len(tops)} top cells")
    top = tops[0]
    unit = layout.dbu

    def flat(layer):
        region = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
        region.merge()
        return region

    def texts(layer):
        return [(shape.text.string, shape.text.x, shape.text.y)
                for shape in top.shapes(layout.layer(*layer)).each() if shape.is_text()]

    # Tiles by row, N or FS, with the row taken from the tile's centre
    rows = {}
    count = 0
    for instance in top.each_inst():
        transform = instance.dcplx_trans
        flip = "other"
        if transform.angle == 0:
            flip = "FS" if transform.is_mirror() else "N"
        row = int(instance.dbbox().center().y // ROW)
        rows.setdefault(row, []).append((transform.disp.x, instance.cell.name, flip))
        count += 1
    print(f"instances {count}")
    for row, tiles in sorted(rows.items()):
        names = " ".join(sorted({name for _, name, _ in tiles}))
        flips = " ".join(sorted({flip for _, _, flip in tiles}))
        xs = " ".join(f"{x:g}" for x, _, _ in sorted(tiles))
        print(f"row {row} {names} {flips} x={xs}")

    # Straps: each met2 piece, its port label and the rail centres of its vias
    straps = flat(MET2)
    vias = flat(VIA1)
    rails = flat(MET1)
    labels = texts(MET2_LABEL)
    for strap in sorted(straps.each(), key=lambda polygon: polygon.bbox().left):
        box = strap.bbox()
        names = sorted({text for text, x, y in labels if box.contains(db.Point(x, y))})
        inside = vias & db.Region(strap)
        uncovered = (inside - rails).area()
        centres = sorted({round(via.bbox().center().y * unit, 3) for via in inside.each()})
        print(f"strap x={box.left * unit:g}..{box.right * unit:g} y={box.bottom * unit:g}..{box.top * unit:g}"
              f" {'/'.join(names) or 'unlabelled'} vias={inside.count()} at y={','.join(f'{c:g}' for c in centres)}"
              f" off_met1={uncovered}")
    print(f"vias {vias.count()}")

    # Output labels, and how many lie on li1
    li1 = flat(LI1)
    outputs = texts(LI1_LABEL)
    on_li1 = sum(1 for _, x, y in outputs if li1.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count())
    print(f"li1_labels {len(outputs)} on_li1 {on_li1}")
    for text, _, _ in sorted(outputs)[:3]:
        print(f"li1_label {text}")

    # n-well pieces
    wells = flat(NWELL)
    print(f"nwell {wells.count()} area {wells.area() * unit * unit:.4f} perimeter {wells.perimeter() * unit:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: array_layout.py ARRAY.gds")
    main(sys.argv[1])
