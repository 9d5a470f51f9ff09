"""Each spare input of the tile reaches its tie on li1 alone, at its chosen level.

    $PYTHON_EXE scripts/tile_ties.py TILE.gds CELL LEVELS

LEVELS holds the lines of scripts/tie_level.tcl. A pin is found by its label on
li1 in the spare cell, and its tie by the HI or LO label of a tiehilo_1 in the
same merged li1 shape.
"""

import re
import sys

import klayout.db as kdb

TIE_CELL = "scsparefab__tiehilo_1"
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LEVEL_NAMES = {0: "LO", 1: "HI"}


def read_levels(path):
    """Dict cell -> {pin: level} from the tie_level lines."""
    levels = {}
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path} holds no tie levels")
    pattern = re.compile(r"^tie_level: (\S+) ((?:\S+=[01] )+)least \S+ most \S+$")
    for line in lines:
        match = pattern.match(line)
        if not match:
            raise ValueError(f"{path}: unreadable line: {line}")
        pins = {}
        for word in match.group(2).split():
            pin, level = word.split("=")
            pins[pin] = int(level)
        levels[match.group(1)] = pins
    return levels


def layer_index(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        raise ValueError(f"the GDS has no layer {layer[0]}/{layer[1]}")
    return index


def labels(layout, cell, names):
    """Labels on li1 in cells of the given names: (cell, instance, text, point)."""
    found = []
    iterator = cell.begin_shapes_rec(layer_index(layout, LI1_LABEL))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text() and iterator.cell().name in names:
            trans = iterator.trans()
            point = trans * kdb.Point(shape.text.x, shape.text.y)
            instance = trans * kdb.Point(0, 0)
            found.append((iterator.cell().name, (instance.x, instance.y), shape.text.string, point))
        iterator.next()
    return found


def check(gds, top, levels):
    """Lines to print and the count of inputs that failed."""
    layout = kdb.Layout()
    layout.read(gds)
    cell = layout.cell(top)
    if cell is None:
        raise ValueError(f"{gds} has no cell {top}")
    dbu = layout.dbu
    li1 = kdb.Region(cell.begin_shapes_rec(layer_index(layout, LI1))).merged()
    if li1.is_empty():
        raise ValueError(f"{top} has no li1")

    ties = [entry for entry in labels(layout, cell, {TIE_CELL}) if entry[2] in ("HI", "LO")]
    spares = labels(layout, cell, set(levels))
    lines = []
    failed = 0

    instances = {}
    for name, origin, text, point in spares:
        instances.setdefault((name, origin), {})[text] = point
    for name in levels:
        if not any(key[0] == name for key in instances):
            raise ValueError(f"{top} has no {name}")

    for (name, origin), pins in sorted(instances.items()):
        place = f"{name} at ({origin[0] * dbu:.3f}, {origin[1] * dbu:.3f})"
        for pin, level in sorted(levels[name].items()):
            if pin not in pins:
                raise ValueError(f"{place} has no label {pin} on li1")
            point = pins[pin]
            probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            shapes = li1.interacting(probe)
            if shapes.count() != 1:
                raise ValueError(f"{place} pin {pin} lies on {shapes.count()} li1 shapes")
            reached = [(text, tie_point) for _, _, text, tie_point in ties
                       if shapes.interacting(kdb.Region(kdb.Box(tie_point.x - 1, tie_point.y - 1,
                                                                tie_point.x + 1, tie_point.y + 1))).count()]
            wanted = LEVEL_NAMES[level]
            if len(reached) == 1 and reached[0][0] == wanted:
                tie = reached[0][1]
                lines.append(f"tile_ties: {place} {pin} reaches {wanted} at "
                             f"({tie.x * dbu:.3f}, {tie.y * dbu:.3f})")
            else:
                failed += 1
                got = ", ".join(text for text, _ in reached) or "no tie"
                lines.append(f"tile_ties: FAIL {place} {pin} should reach {wanted} and reaches {got}")
    return lines, failed


def main(argv):
    if len(argv) != 4:
        print("usage: tile_ties.py TILE.gds CELL LEVELS", file=sys.stderr)
        return 2
    try:
        levels = read_levels(argv[3])
        lines, failed = check(argv[1], argv[2], levels)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"tile_ties: error: {error}")
        return 1
    for line in lines:
        print(line)
    total = len(lines)
    print(f"tile_ties: {total - failed} of {total} spare inputs reach their tie level")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
