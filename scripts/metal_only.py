"""Checks that an ECO changed only li1 and the layers above it, against the original GDS."""

import os
import re
import sys

import klayout.db as kdb

from gds_layers import read_top

# Layers that an ECO may change: li1 and everything above it
CHANGEABLE = {"li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"}

# Layers that every array of our cells holds
REQUIRED = [(65, 20), (65, 44), (66, 20), (66, 44), (64, 20), (93, 44), (94, 20), (78, 44), (95, 20), (81, 4)]

# Places printed for each differing layer
SHOWN = 5


def kit_layer_names():
    """(layer, datatype) -> name such as poly.drawing, from the kit's KLayout layer properties."""
    if not os.environ.get("PDK_ROOT"):
        raise ValueError("PDK_ROOT is not set")
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    with open(path) as handle:
        text = handle.read()
    names = {}
    for name, layer, datatype in re.findall(r"<name>\s*(\S+)\s+-\s+(\d+)/(\d+)\s*</name>", text):
        names.setdefault((int(layer), int(datatype)), name)
    if not names:
        raise ValueError(f"{path} names no layer")
    return names


def flat_layers(path):
    """Returns dbu and (layer, datatype) -> (merged region, set of texts) of the flattened top cell."""
    if not os.path.isfile(path):
        raise ValueError("missing")
    if os.path.getsize(path) == 0:
        raise ValueError("empty file")
    layout, top = read_top(path)
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = kdb.Region(top.begin_shapes_rec(index)).merged()
        texts = set()
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                texts.add((text.string, text.x, text.y))
            iterator.next()
        layers[(info.layer, info.datatype)] = (shapes, texts)
    return layout.dbu, layers


def describe(key, names):
    name = names.get(key, "unnamed")
    return f"{name} {key[0]}/{key[1]}"


def main(arguments):
    if len(arguments) != 2:
        print("usage: metal_only.py ORIGINAL.gds ECO.gds", file=sys.stderr)
        return 2

    try:
        names = kit_layer_names()
    except (OSError, ValueError) as error:
        print(f"metal_only: error: kit layer names: {error}")
        return 2

    read = []
    for path in arguments:
        try:
            read.append(flat_layers(path))
        except Exception as error:
            print(f"metal_only: error: {path}: {error}")
            return 2
    (dbu, original), (eco_dbu, eco) = read
    if dbu != eco_dbu:
        print(f"metal_only: error: database units differ ({dbu} and {eco_dbu} um)")
        return 2

    # Both files must hold the layers of our cells
    broken = 0
    for key in REQUIRED:
        for path, layers in zip(arguments, (original, eco)):
            if key not in layers or (layers[key][0].is_empty() and not layers[key][1]):
                print(f"metal_only: error: {path} has no {describe(key, names)}")
                broken += 1
    if broken:
        return 2

    compared = 0
    differing = 0
    for key in sorted(set(original) | set(eco)):
        name = names.get(key, "")
        if name.split(".")[0] in CHANGEABLE:
            continue
        compared += 1
        empty = (kdb.Region(), set())
        before_shapes, before_texts = original.get(key, empty)
        after_shapes, after_texts = eco.get(key, empty)
        changed = before_shapes ^ after_shapes
        places = [box for box in (polygon.bbox() for polygon in changed.each())]
        places += [kdb.Box(x, y, x, y) for _, x, y in sorted(before_texts ^ after_texts)]
        if not places:
            continue
        differing += 1
        for box in places[:SHOWN]:
            print(f"metal_only: {describe(key, names)} differs at "
                  f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
        if len(places) > SHOWN:
            print(f"metal_only: {describe(key, names)}: {len(places) - SHOWN} more places")

    print(f"metal_only: {compared} layers below li1 compared, {differing} differ")
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
