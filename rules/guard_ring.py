"""Guard-ring rule of krail_passarray: a closed n-well tie ring at VIN around the pass devices."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from krail.tile.layers import LAYERS, PIN_DATATYPE  # noqa: E402
from krail.tile.passarray import ACT_Y0, GATE_X0, PITCH_X, RING_GAP, RING_WIDTH  # noqa: E402

TEXT_DATATYPES = (PIN_DATATYPE, 25)
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
SLACK = 0.001


class RingError(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.3f}"


def at(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)})"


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
    # shapes that meet only at a corner stay apart
    return db.Region(cell.begin_shapes_rec(index)).merged(True, 0)


def on_grid(values, pitch, slack):
    return all(min(offset, pitch - offset) <= slack for offset in ((v - values[0]) % pitch for v in values))


def slot_field(layout, cell):
    """Boundary of the slots, from the gates of the pass devices and where the tiler puts a gate in its slot."""
    dbu = layout.dbu
    slack = round(SLACK / dbu)
    poly = flat(layout, cell, "GatPoly")
    channel = poly & flat(layout, cell, "Activ")
    pmos = channel & flat(layout, cell, "pSD")

    # a driver is an inverter whose poly also gates an nmos, a pass device gates a pmos alone
    gates = pmos.not_overlapping(poly.overlapping(channel - pmos))
    if gates.is_empty():
        raise RingError(f"{cell.name}: no pass devices to enclose (no pmos gate of GatPoly over Activ in pSD)")

    boxes = [gate.bbox() for gate in gates.each()]
    lefts = sorted({box.left for box in boxes})
    bottoms = sorted({box.bottom for box in boxes})
    pitch_x = round(PITCH_X / dbu)
    if not on_grid(lefts, pitch_x, slack):
        raise RingError(f"{cell.name}: the pass devices are off the {PITCH_X:.2f} um slot pitch, "
                        f"so the slot boundary is unknown")
    if len(bottoms) < 2:
        raise RingError(f"{cell.name}: the pass devices fill one row, so the slot height is unknown")
    pitch_y = min(high - low for low, high in zip(bottoms, bottoms[1:]) if high - low > slack)
    if not on_grid(bottoms, pitch_y, slack):
        raise RingError(f"{cell.name}: the rows of pass devices are not evenly pitched, "
                        f"so the slot boundary is unknown")
    gate_x0, act_y0 = round(GATE_X0 / dbu), round(ACT_Y0 / dbu)
    return db.Box(lefts[0] - gate_x0, bottoms[0] - act_y0,
                  lefts[-1] - gate_x0 + pitch_x, bottoms[-1] - act_y0 + pitch_y)


def farthest(box, field):
    """How far a box reaches out of the field, and on which side."""
    reaches = {
        "left": field.left - box.left,
        "right": box.right - field.right,
        "bottom": field.bottom - box.bottom,
        "top": box.top - field.top,
    }
    side = max(reaches, key=reaches.get)
    return reaches[side], side


def enclosing_ring(tie, field):
    """The innermost tie polygon with a hole around the whole field, and that hole."""
    found = []
    for polygon in tie.each():
        for k in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(k))))
            if (db.Region(field) - hole).is_empty():
                found.append((hole.area(), polygon, hole))
    if not found:
        return None, None
    _, polygon, hole = min(found, key=lambda item: item[0])
    return db.Region(polygon), hole


def openings(tie, field, reach, slack):
    """Stretches of each side that no tie crosses between the slots and reach beyond them, widest first."""
    zone = field.enlarged(reach, reach)
    strips = {
        "left": db.Box(zone.left, zone.bottom, field.left, zone.top),
        "right": db.Box(field.right, zone.bottom, zone.right, zone.top),
        "bottom": db.Box(zone.left, zone.bottom, zone.right, field.bottom),
        "top": db.Box(zone.left, field.top, zone.right, zone.top),
    }
    found = []
    for side, strip in strips.items():
        upright = side in ("left", "right")
        spans = sorted((box.bottom, box.top) if upright else (box.left, box.right)
                       for box in (polygon.bbox() for polygon in (tie & db.Region(strip)).each()))
        start, end = (strip.bottom, strip.top) if upright else (strip.left, strip.right)
        reached = start
        for low, high in spans + [(end, end)]:
            if low - reached > slack:
                found.append((low - reached, side, reached, low))
            reached = max(reached, high)
    return sorted(found, key=lambda item: -item[0])


def band_across(side, low, high, field, gap, width):
    """The stretch low to high of the promised ring band on one side."""
    inner, outer = field.enlarged(gap, gap), field.enlarged(gap + width, gap + width)
    return {
        "left": db.Box(outer.left, low, inner.left, high),
        "right": db.Box(inner.right, low, outer.right, high),
        "bottom": db.Box(low, outer.bottom, high, inner.bottom),
        "top": db.Box(low, inner.top, high, outer.top),
    }[side]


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
    """Metal, cut and tie shapes joined to the seed region through the stack, each join by shared area."""
    layers = [seed] + [flat(layout, cell, name) for name in STACK]
    net = [seed] + [db.Region() for _ in STACK]
    grew = {0}
    while grew:
        a = grew.pop()
        for b in (a - 1, a + 1):
            if not 0 <= b < len(layers):
                continue
            joined = layers[b].overlapping(net[a])
            if (joined - net[b]).is_empty():
                continue
            net[b] = (net[b] + joined).merged()
            grew.add(b)
    return dict(zip(["tie"] + STACK, net))


def check(path, cell_name="krail_passarray", gap=RING_GAP, width=RING_WIDTH):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    slack = round(SLACK / dbu)
    field = slot_field(layout, cell)
    reach = round((gap + width) / dbu) + slack

    # n-well ties: Activ out of pSD and inside NWell
    well = flat(layout, cell, "NWell")
    tie = ((flat(layout, cell, "Activ") - flat(layout, cell, "pSD")) & well).merged(True, 0)
    ring, hole = enclosing_ring(tie, field)

    if ring is None:
        if tie.overlapping(db.Region(field.enlarged(reach, reach))).is_empty():
            raise RingError(f"{cell_name}: no n-well tie ring around the slots at {at(field, dbu)}")
        into = tie.overlapping(db.Region(field)) & db.Region(field)
        if not into.is_empty():
            raise RingError(f"{cell_name}: the n-well tie ring runs into the slots at {at(into.bbox(), dbu)}")
        gaps = openings(tie, field, reach, slack)
        if not gaps:
            raise RingError(f"{cell_name}: the n-well tie around the slots covers every side but does not join "
                            f"into one closed ring, its pieces meet only at corners or pass by each other")
        size, side, low, high = gaps[0]
        more = f", and {len(gaps) - 1} more" if len(gaps) > 1 else ""
        opening = band_across(side, low, high, field, round(gap / dbu), round(width / dbu))
        raise RingError(f"{cell_name}: the n-well tie ring is open, gap of {um(size, dbu)} um "
                        f"on the {side} at {at(opening, dbu)}{more}")

    # gap from the slots along the whole inner edge
    allowed = db.Region(field.enlarged(round(gap / dbu) + slack, round(gap / dbu) + slack))
    beyond = hole - allowed
    if not beyond.is_empty():
        spacing, side, box = max((farthest(polygon.bbox(), field) + (polygon.bbox(),) for polygon in beyond.each()),
                                 key=lambda item: item[0])
        raise RingError(f"{cell_name}: the ring lies {um(spacing, dbu)} um from the slots on the {side}, "
                        f"at {at(box, dbu)}, gap wider than the {gap:.3f} um promised")

    # width at every point of the ring, within the band next to the slots
    least = round((width - SLACK) / dbu)
    band = ring & db.Region(field.enlarged(reach, reach))
    narrow = list(band.width_check(least).each())
    if narrow:
        # name the stretch by the facing edges where they overlap, a neck at a corner by its closest points
        named = list(band.width_check(least, False, db.Metrics.Projection).each()) or narrow
        narrowest = min(named, key=lambda pair: pair.distance())
        box = narrowest.bbox()
        raise RingError(f"{cell_name}: the ring is {um(narrowest.distance(), dbu)} um wide on the "
                        f"{farthest(box, field)[1]} at {at(box, dbu)}, narrower than the {width:.3f} um promised")

    # tied to VIN
    net = net_of(layout, cell, ring)
    labels = vin_labels(layout, cell)
    if not labels:
        raise RingError(f"{cell_name}: no VIN label on any metal")
    tied = any(not db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)).inside(net[name]).is_empty()
               for name, points in labels.items() for p in points)
    if not tied:
        raise RingError(f"{cell_name}: the n-well tie ring is not connected to VIN")

    inner = hole.bbox()
    spacings = {"left": field.left - inner.left, "right": inner.right - field.right,
                "bottom": field.bottom - inner.bottom, "top": inner.top - field.top}
    gaps = ", ".join(f"{side} {um(spacing, dbu)}" for side, spacing in spacings.items())
    return f"{cell_name}: closed n-well tie ring at VIN, gaps {gaps} um from the slots"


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
