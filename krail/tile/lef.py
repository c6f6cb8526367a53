from pathlib import Path

import klayout.db as db

from krail.errors import KrailError
from krail.tile.layers import LAYERS, METALS, PIN_DATATYPE

USE = {"VIN": "POWER", "VOUT": "POWER", "VSS": "GROUND"}
DIRECTION = {"VIN": "INOUT", "VOUT": "INOUT", "VSS": "INOUT", "VGL": "INOUT"}

# obstructions are the metal grown by this much and merged, to keep the abstract short
OBS_GROW = 0.5


def pins(layout, cell):
    """Pin boxes of the cell by net, from labelled shapes on the pin datatype of each metal."""
    found = {}
    for metal in METALS:
        number, _ = LAYERS[metal]
        index = layout.find_layer(number, PIN_DATATYPE)
        if index is None:
            continue
        boxes = []
        texts = []
        for shape in cell.shapes(index).each():
            if shape.is_text():
                texts.append(shape.text)
            elif shape.is_box():
                boxes.append(shape.box)
        for text in texts:
            point = text.trans.disp
            owners = [box for box in boxes if box.contains(db.Point(point.x, point.y))]
            if not owners:
                raise KrailError(f"{cell.name}: label {text.string} on {metal} lies on no pin box")
            found.setdefault(text.string, []).extend((metal, box) for box in owners)
    return found


def write(layout, cell, path, directions=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    dbu = layout.dbu
    box = cell.bbox()
    boundary_index = layout.find_layer(*LAYERS["prBoundary"])
    if boundary_index is not None and not cell.shapes(boundary_index).is_empty():
        box = cell.bbox_per_layer(boundary_index)
    if box.left != 0 or box.bottom != 0:
        raise KrailError(f"{cell.name}: the boundary must start at the origin, not at {box.left * dbu}, {box.bottom * dbu}")

    def um(value):
        return f"{value * dbu:.3f}"

    found = pins(layout, cell)
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for net in sorted(found):
        direction = {**DIRECTION, **(directions or {})}.get(net, "INPUT")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {USE.get(net, 'SIGNAL')} ;", "    PORT"]
        for metal, pin_box in found[net]:
            lines.append(f"      LAYER {metal} ;")
            lines.append(f"        RECT {um(pin_box.left)} {um(pin_box.bottom)} {um(pin_box.right)} {um(pin_box.top)} ;")
        lines += ["    END", f"  END {net}"]

    # obstructions: every metal not in a pin
    lines.append("  OBS")
    grow = int(round(OBS_GROW / dbu))
    for metal in METALS:
        index = layout.find_layer(*LAYERS[metal])
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        pin_region = db.Region()
        for net_boxes in found.values():
            for pin_metal, pin_box in net_boxes:
                if pin_metal == metal:
                    pin_region.insert(pin_box)
        covered = (region.sized(grow) & db.Region(box)) - pin_region
        shapes = covered.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        rects = sorted(p.bbox() for p in shapes.each())
        if not rects:
            continue
        lines.append(f"    LAYER {metal} ;")
        for r in rects:
            lines.append(f"      RECT {um(r.left)} {um(r.bottom)} {um(r.right)} {um(r.top)} ;")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
    return path
