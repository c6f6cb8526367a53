"""Guard-ring rule of krail_passarray: a closed n-well tie ring at VIN around the pass devices."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from krail.tile.layers import LAYERS, PIN_DATATYPE  # noqa: E402
from krail.tile.passarray import PREFIX, RING_GAP, RING_WIDTH  # noqa: E402

PASS_CELLS = ("unit", "dummy", "fine")
TEXT_DATATYPES = (PIN_DATATYPE, 25)
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
SLACK = 0.001


class RingError(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.3f}"


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingError(f"{path}: no cell {cell_name}")
    return layout, cell


def flat(layout, cell, name, datatype=None):
    number, default = LAYERS[name]
    index = layout.find_layer(number, default if datatype is None else datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def pass_devices(layout, cell):
    """Boundaries of the placed pass units, fingers and dummies."""
    boxes = db.Region()
    for inst in cell.each_inst():
        name = layout.cell(inst.cell_index).name
        if name.startswith(PREFIX) and name[len(PREFIX):].startswith(PASS_CELLS):
            boxes.insert(inst.bbox())
    return boxes


def vin_labels(layout, cell):
    points = {}
    for name in STACK:
        if not name.startswith(("Metal", "TopMetal")):
            continue
        for datatype in TEXT_DATATYPES:
            index = layout.find_layer(LAYERS[name][0], datatype)
            if index is None:
                continue
            iterator = cell.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text() and shape.text_string == "VIN":
                    position = iterator.trans() * shape.text_pos
                    points.setdefault(name, []).append(position)
                iterator.next()
    return points


def net_of(layout, cell, seed):
    """Metal, cut and tie shapes joined to the seed region, by repeated overlap through the stack."""
    layers = [seed] + [flat(layout, cell, name) for name in STACK]
    net = [seed] + [db.Region() for _ in STACK]
    changed = True
    while changed:
        changed = False
        for i in range(len(layers) - 1):
            for a, b in ((i, i + 1), (i + 1, i)):
                grown = layers[b].interacting(net[a]) if not net[a].is_empty() else db.Region()
                if (grown - net[b]).is_empty():
                    continue
                net[b] = (net[b] + grown).merged()
                changed = True
    return dict(zip(["tie"] + STACK, net))


def check(path, cell_name="krail_passarray", gap=RING_GAP, width=RING_WIDTH):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    devices = pass_devices(layout, cell)
    if devices.is_empty():
        raise RingError(f"{cell_name}: no pass units or dummies to enclose")
    field = devices.bbox()

    # n-well ties: Activ out of pSD and inside NWell
    well = flat(layout, cell, "NWell")
    tie = (flat(layout, cell, "Activ") - flat(layout, cell, "pSD")) & well
    ring = None
    for polygon in tie.each():
        for hole in range(polygon.holes()):
            inner = db.Polygon(list(polygon.each_point_hole(hole))).bbox()
            if inner.contains(field.p1) and inner.contains(field.p2):
                ring = polygon
                break
        if ring:
            break

    if ring is None:
        band = db.Region(field.enlarged(round((gap + width) / dbu))) - db.Region(field.enlarged(round(gap / dbu)))
        missing = (band - tie).merged()
        if missing.is_empty():
            raise RingError(f"{cell_name}: no closed n-well tie ring around the pass devices")
        worst = max(missing.each(), key=lambda p: p.area()).bbox()
        raise RingError(
            f"{cell_name}: the n-well tie ring is open, gap of {um(max(worst.width(), worst.height()), dbu)} um "
            f"at ({um(worst.left, dbu)}, {um(worst.bottom, dbu)}) to ({um(worst.right, dbu)}, {um(worst.top, dbu)})"
        )

    outer = ring.bbox()
    inner = None
    for hole in range(ring.holes()):
        box = db.Polygon(list(ring.each_point_hole(hole))).bbox()
        if box.contains(field.p1) and box.contains(field.p2):
            inner = box
    sides = {
        "left": (field.left - inner.left, inner.left - outer.left),
        "right": (inner.right - field.right, outer.right - inner.right),
        "bottom": (field.bottom - inner.bottom, inner.bottom - outer.bottom),
        "top": (inner.top - field.top, outer.top - inner.top),
    }
    for side, (spacing, thickness) in sides.items():
        if spacing * dbu > gap + SLACK:
            raise RingError(f"{cell_name}: the ring lies {um(spacing, dbu)} um from the pass devices on the {side}, "
                            f"gap wider than the {gap:.3f} um promised")
        if thickness * dbu < width - SLACK:
            raise RingError(f"{cell_name}: the ring is {um(thickness, dbu)} um wide on the {side}, "
                            f"narrower than the {width:.3f} um promised")

    # tied to VIN
    net = net_of(layout, cell, db.Region(ring))
    labels = vin_labels(layout, cell)
    if not labels:
        raise RingError(f"{cell_name}: no VIN label on any metal")
    tied = any(net[name].interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count()
               for name, points in labels.items() for p in points)
    if not tied:
        raise RingError(f"{cell_name}: the n-well tie ring is not connected to VIN")
    gaps = ", ".join(f"{side} {um(spacing, dbu)}" for side, (spacing, _) in sides.items())
    return f"{cell_name}: closed n-well tie ring at VIN, gaps {gaps} um"


def main(argv=None):
    parser = argparse.ArgumentParser(description="guard-ring rule of the pass array")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="krail_passarray")
    args = parser.parse_args(argv)
    try:
        print(f"guard ring: PASS {check(args.gds, args.cell)}")
    except RingError as error:
        print(f"guard ring: FAIL {error}")
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
