import fnmatch
import math
import os
import sys
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from krail.errors import KrailError
from krail.tile.layers import RULES, Canvas, fit, nm, snap
from krail.cells.parts import Instance, Mim, Mos

PREFIX = "krail_an_"

# rows, um
BOTTOM = 0.35
GAP = 0.30
TAP_GAP = 0.60
TAP_SIZE = 1.0
TAP_REACH = 34.0
RUN_GAP = 1.5
BLOCK_GAP = 1.0
FINGER = 6.0
WELL = 0.31

# channels, um
WIRE = 0.20
POWER_WIRE = 0.50
POWER_TRUNK = 1.00
LEVEL_SPACE = 0.30
SPACE = 0.21
WIDE_SPACE = 0.24
LANE = 0.50
EDGE = 0.30
# clearance of the ramp nodes, whose every fF slows the conversion: empty space, as a grounded
# shield at the minimum space loads them by some 80 fF
QUIET = 2.00
QUIET_LANES = 12
QUIET_REACH = 3
PORT_EDGE = 0.60
PORT_SPACE = 0.60
EMPTY = 1.20
MARGIN = 0.60
VIA = 0.19
VIA_SPACE = 0.22
VIA_END = 0.145

# gate contact, from the top of the active
GATE_POLY = (0.18, 0.48)
GATE_CONT = 0.33
GATE_METAL = (0.20, 0.54)

# capacitor plates and the stacks that bring them down
CAP_RIM = 0.60
CAP_FOOT = 2.00
CAP_PAD = (0.40, 1.40)
CAP_STACK_X = 1.50
BRIDGE = 2.00
ISLAND_Y = 1.00


@dataclass(frozen=True)
class Terminal:
    pin: str
    x: float
    y: float
    up: bool


@dataclass
class Part:
    """A drawn piece of a row: its cell, size and the ends of its stubs, origin at the bottom left."""
    cell: object
    width: float
    height: float
    terminals: tuple
    block: bool = False
    kind: str = ""
    active: float = 0.0


@dataclass(frozen=True)
class Row:
    """Devices left to right by name pattern; 'dummy:NAME' is one finger of NAME tied to its bulk,
    'nmos:PATTERN' takes only the nmos of a pattern."""
    entries: tuple


@dataclass(frozen=True)
class Matched:
    """Groups of unit devices interleaved about one centre in rows, with dummies at the row ends."""
    groups: tuple
    rows: int


@dataclass(frozen=True)
class Over:
    """Two capacitors side by side over the rows, mirrored about a shared bottom plate, their top plates
    brought down beside them onto the trunks; the feet sit in the given row (negative from the top)."""
    entries: tuple
    row: int


@dataclass
class Placed:
    item: object
    part: Part
    nets: dict
    x: float = 0.0
    y: float = 0.0


@dataclass
class Block:
    name: str
    canvas: Canvas
    width: float
    height: float
    ports: tuple
    port_x: dict
    places: dict = field(default_factory=dict)
    stack: object = None

    def part(self):
        terminals = tuple(Terminal(port, self.port_x[port], 0.0, False) for port in self.ports)
        return Part(self.canvas, self.width, self.height, terminals, block=True)


def load_kit():
    base = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not (base / "sg13g2_pycell_lib").is_dir():
        raise KrailError(f"no IHP SG13G2 PCells under {base}")
    for path in (str(base / "pycell4klayout-api" / "source" / "python"), str(base)):
        if path not in sys.path:
            sys.path.insert(0, path)
    import pya

    # the kit warns on every PCell that psutil is missing
    verbosity = pya.Logger.verbosity
    pya.Logger.set_verbosity(-1)
    # the kit preprocesses its modules into fixed file names in the temporary folder, so two
    # builds at once (the planted faults) remove each other's files; each import gets its own
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="krail-pcells-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared
            pya.Logger.set_verbosity(verbosity)


def tag(value):
    return f"{value:g}".replace(".", "p")


def dummy_of(mos, name):
    return replace(mos, name=name, d=mos.b, g=mos.b, s=mos.b)


def fingers(mos):
    return math.ceil(mos.w / FINGER - 1e-9)


class Parts:
    """Cells of the kit's PCells, with the contacts and via landings that the rows route from."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}
        self.kits = {}
        load_kit()

    def pcell(self, name, params, cell_name):
        """A static copy of one of the kit's PCells, made once."""
        if cell_name in self.kits:
            return self.kits[cell_name]
        import pya

        verbosity = pya.Logger.verbosity
        pya.Logger.set_verbosity(-1)
        try:
            variant = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        finally:
            pya.Logger.set_verbosity(verbosity)
        if variant is None:
            raise KrailError(f"the kit's library SG13_dev has no PCell {name}")
        cell = self.layout.cell(self.layout.convert_cell_to_static(variant.cell_index()))
        cell.name = PREFIX + "kit_" + cell_name
        # the kit's labels would name nets of the extraction
        for layer in self.layout.layer_indexes():
            texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(layer).erase(shape)
        # the buried layer of ntap1 leaves notches against the one the deck derives from the well
        buried = self.layout.find_layer(32, 0)
        if buried is not None:
            cell.clear(buried)
        self.kits[cell_name] = cell
        return cell

    def place_kit(self, canvas, cell, x, y):
        canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(round(x * 1000), round(y * 1000)))))

    def mos(self, kind, w, l, tie=""):
        """A transistor; tie S or D straps the gate to that side in metal1, SD to both."""
        key = (kind, w, l, tie)
        if key in self.cells:
            return self.cells[key]
        if w < 0.3:
            raise KrailError(f"a {kind} finger of {w:g} um is under the 0.3 um that the rows route")
        name = f"{kind}_w{tag(w)}_l{tag(l)}"
        kit = self.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}, name)
        c = Canvas(self.layout, PREFIX + name + (f"_tie{tie.lower()}" if tie else ""))
        self.place_kit(c, kit, 0.0, BOTTOM)
        active = db.Region(kit.begin_shapes_rec(self.layout.layer(1, 0))).bbox()
        poly = db.Region(kit.begin_shapes_rec(self.layout.layer(5, 0))).bbox()
        length = active.width() / 1000
        top = BOTTOM + w
        gate = (poly.left + poly.right) / 2000
        half_gate = max(l / 2, 0.15)
        source, drain = 0.15, length - 0.15
        # a narrow short finger brings the end of the gate's metal2 stub under the space from its neighbours'
        across, up = gate - source - WIRE, w + GATE_CONT - 2 * VIA_END - 0.15
        if up < 0.21 and math.hypot(max(across, 0.0), up) < 0.21:
            raise KrailError(f"a {kind} finger of {w:g} by {l:g} um leaves its gate stub closer to its "
                             f"source and drain than the metal2 space")

        # gate contact above the active
        c.box("GatPoly", gate - l / 2, top, gate + l / 2, top + GATE_POLY[0] + 0.01)
        c.box("GatPoly", gate - half_gate, top + GATE_POLY[0], gate + half_gate, top + GATE_POLY[1])
        c.box("Cont", gate - 0.08, top + GATE_CONT - 0.08, gate + 0.08, top + GATE_CONT + 0.08)
        c.box("Metal1", gate - 0.145, top + GATE_METAL[0], gate + 0.145, top + GATE_METAL[1])
        if not tie:
            c.box("Via1", gate - VIA / 2, top + GATE_CONT - VIA / 2, gate + VIA / 2, top + GATE_CONT + VIA / 2)
        for side, x in (("S", source), ("D", drain)):
            if side in tie:
                c.box("Metal1", x - 0.08, top - 0.1, x + 0.08, top + GATE_METAL[1])
                c.box("Metal1", min(x, gate) - 0.08, top + GATE_METAL[0], max(x, gate) + 0.08, top + GATE_METAL[1])

        # source and drain landings at the foot of their stripes
        landing = BOTTOM + 0.15
        for x in (source, drain) if tie != "SD" else (source,):
            c.box("Metal1", x - 0.145, BOTTOM - 0.02, x + 0.145, BOTTOM + 0.30)
            c.box("Via1", x - VIA / 2, landing - VIA / 2, x + VIA / 2, landing + VIA / 2)
        terminals = [Terminal("S", source, landing + VIA_END, False)]
        if tie != "SD":
            terminals.append(Terminal("D", drain, landing + VIA_END, False))
        if not tie:
            terminals.append(Terminal("G", gate, top + GATE_CONT - VIA_END, True))
        part = Part(c, length, top + GATE_METAL[1], tuple(terminals), kind=kind, active=w)
        self.cells[key] = part
        return part

    def tap(self, kind):
        if kind in self.cells:
            return self.cells[kind]
        # 1 um square, so that the buried layer of an ntap1 keeps its minimum width
        pcell = "ntap1" if kind == "pmos" else "ptap1"
        kit = self.pcell(pcell, {"w": f"{TAP_SIZE:g}u", "l": f"{TAP_SIZE:g}u"}, pcell)
        c = Canvas(self.layout, PREFIX + pcell)
        self.place_kit(c, kit, 0.0, BOTTOM)
        x, y = TAP_SIZE / 2, BOTTOM + TAP_SIZE / 2
        c.box("Metal1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
        c.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        part = Part(c, TAP_SIZE, BOTTOM + TAP_SIZE, (Terminal("TIE", x, y + VIA_END, False),), kind=kind,
                    active=TAP_SIZE)
        self.cells[kind] = part
        return part

    def cap(self, w, l):
        key = ("cap", w, l)
        if key in self.cells:
            return self.cells[key]
        name = f"cmim_w{tag(w)}_l{tag(l)}"
        kit = self.pcell("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, name)
        c = Canvas(self.layout, PREFIX + name)
        width = w + 2 * CAP_RIM
        self.place_kit(c, kit, CAP_RIM, CAP_FOOT + CAP_RIM)
        low, high = CAP_PAD
        middle = (low + high) / 2

        plate = db.Region(kit.begin_shapes_rec(self.layout.layer(126, 0))).bbox()
        if min(plate.width(), plate.height()) / 1000 < RULES["tm1_width"]:
            raise KrailError(f"a cmim of {w:g} by {l:g} um has a top plate under the TopMetal1 width")
        plate_left = CAP_RIM + plate.left / 1000
        plate_bottom = CAP_FOOT + CAP_RIM + plate.bottom / 1000

        # top plate out on a topmetal1 tab to a metal5 island; where the plate's edge lies inside the
        # tab, the tab reaches a full width into the plate, so that the corner of the join keeps it
        top_x = CAP_STACK_X
        reach = CAP_FOOT + CAP_RIM + 1.0
        if plate_left > top_x - 0.82:
            reach = max(reach, plate_bottom + RULES["tm1_width"])
        c.box("TopMetal1", top_x - 0.82, low - 0.3, top_x + 0.82, reach)
        c.box("TopVia1", top_x - 0.21, middle - 0.21, top_x + 0.21, middle + 0.21)
        c.box("Metal5", top_x - 0.5, low, top_x + 0.5, high)

        # bottom plate down on a metal5 tongue; under 3.05 um the stacks would stand closer than the
        # metal space, so the tongue keeps its distance from the top plate's stack
        bottom_x = max(width - CAP_STACK_X, CAP_STACK_X + 1.25)
        c.box("Metal5", bottom_x - 0.5, low, bottom_x + 0.5, CAP_FOOT + 0.01)

        for x in (top_x, bottom_x):
            for metal in ("Metal4", "Metal3", "Metal2"):
                c.box(metal, x - 0.5, low, x + 0.5, high)
            for via in ("Via4", "Via3", "Via2"):
                cuts(c, via, x - 0.5, low, x + 0.5, high, 0.1)
        terminals = (Terminal("PLUS", top_x, middle, False), Terminal("MINUS", bottom_x, middle, False))
        part = Part(c, width, CAP_FOOT + l + 2 * CAP_RIM, terminals, block=True)
        self.cells[key] = part
        return part

    def lifted(self, w, l):
        """A capacitor drawn over the rows: origin at the bottom left of its metal5 plate, the top plate
        out on a topmetal1 tab to the left, down to a metal4 pad that a trunk reaches."""
        key = ("lifted", w, l)
        if key in self.cells:
            return self.cells[key]
        name = f"cmim_w{tag(w)}_l{tag(l)}"
        kit = self.pcell("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, name)
        c = Canvas(self.layout, PREFIX + name + "_lifted")
        self.place_kit(c, kit, CAP_RIM, CAP_RIM)
        plate = w + 2 * CAP_RIM
        # the pad lands on a lane of the trunks, counted from the middle of the shared bottom plate
        island = math.ceil((BRIDGE / 2 + plate + 1.1) / LANE) * LANE - BRIDGE / 2 - plate
        x, y = -island, ISLAND_Y
        # the tab reaches a full width into the plate, so that no corner of the join is narrower
        c.box("TopMetal1", x - 0.82, y - 0.82, CAP_RIM + 0.18 + 1.74, y + 0.82)
        c.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        c.box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        c.box("Metal4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        cuts(c, "Via4", x - 0.5, y - 0.5, x + 0.5, y + 0.5, 0.1)
        part = Part(c, plate, l + 2 * CAP_RIM, (Terminal("PLUS", x, y, False),), block=True)
        self.cells[key] = part
        return part


def cuts(canvas, via, x0, y0, x1, y1, margin=0.005):
    """An array of vias filling a rectangle."""
    xs = fit(x1 - x0, VIA, VIA_SPACE, margin)
    ys = fit(y1 - y0, VIA, VIA_SPACE, margin)
    if not xs or not ys:
        raise KrailError(f"no room for a {via} in {x1 - x0:.3f} by {y1 - y0:.3f} um")
    for x in xs:
        for y in ys:
            canvas.box(via, x0 + x - VIA / 2, y0 + y - VIA / 2, x0 + x + VIA / 2, y0 + y + VIA / 2)


# floorplan

def centroid(groups, rows):
    """Slots of a matched array as {(row, column): device or None}, None for a dummy.

    Devices of one group that share nets and size sit in pairs of slots mirrored through the centre,
    so each group's centroid is the array's. Devices left single pair up with a single of the same size.
    """
    count = sum(len(group) for group in groups)
    if rows < 1 or count == 0:
        raise KrailError("a matched array needs at least one row and one device")
    columns = math.ceil(count / rows)
    centre = ((rows - 1) / 2, (columns - 1) / 2)

    def mirror(slot):
        return rows - 1 - slot[0], columns - 1 - slot[1]

    def distance(slot):
        # rows count double, so that the groups spread along the rows first
        return (2 * (slot[0] - centre[0])) ** 2 + (slot[1] - centre[1]) ** 2

    slots = [(r, c) for r in range(rows) for c in range(columns)]
    pairs = sorted({min(s, mirror(s)) for s in slots if s != mirror(s)}, key=lambda s: (distance(s), s))
    middle = [s for s in slots if s == mirror(s)]

    units = []
    singles = []
    for group in groups:
        by_kind = {}
        for mos in group:
            by_kind.setdefault((mos.d, mos.g, mos.s, mos.w, mos.l), []).append(mos)
        couples = []
        for same in by_kind.values():
            couples += [(same[k], same[k + 1]) for k in range(0, len(same) - 1, 2)]
            if len(same) % 2:
                singles.append(same[-1])
        if couples:
            units.append(couples)
    singles.sort(key=lambda mos: (mos.w, mos.l))
    odd = [(singles[k], singles[k + 1]) for k in range(0, len(singles) - 1, 2)]
    if odd:
        units.append(odd)
    alone = singles[-1] if len(singles) % 2 else None

    grid = {}
    if alone is not None and middle:
        grid[middle.pop()] = alone
        alone = None
    # with no middle slot the lone device takes the pair nearest the centre, a dummy its mirror; after the
    # couples it would sit at the edge, away from the centroid of the devices it is matched to
    if alone is not None:
        slot = pairs.pop(0)
        grid[slot], grid[mirror(slot)] = alone, None
    left = [len(couples) for couples in units]
    for slot in pairs:
        open_groups = [k for k in range(len(units)) if left[k]]
        if open_groups:
            k = max(open_groups, key=lambda k: (left[k] / len(units[k]), -k))
            first, second = units[k][len(units[k]) - left[k]]
            left[k] -= 1
        else:
            first = second = None
        grid[slot] = first
        grid[mirror(slot)] = second
    for slot in middle:
        grid[slot] = None
    return grid, columns


class Plan:
    """The devices of one subcircuit taken by a floorplan, row by row, each exactly once."""

    def __init__(self, subckt, entries):
        self.subckt = subckt
        self.parts = {part.name: part for part in subckt.parts}
        self.placed = {}
        self.rows = []
        self.grids = []
        self.over = None
        dummies = 0
        for entry in entries:
            if isinstance(entry, Over):
                caps = [cap for pattern in entry.entries for cap in self.take(pattern)]
                if len(caps) != 2 or {(cap.w, cap.l) for cap in caps} != {(caps[0].w, caps[0].l)}:
                    raise KrailError(f"{subckt.name}: an overlay takes two capacitors of one size, "
                                     f"not {', '.join(cap.name for cap in caps)}")
                self.over = (caps, entry.row)
                continue
            if isinstance(entry, Matched):
                groups = [self.take(pattern) for pattern in entry.groups]
                grid, columns = centroid(groups, entry.rows)
                unit = groups[0][0]
                first = len(self.rows)
                for r in range(entry.rows):
                    row = [dummy_of(unit, f"dummy{dummies}")]
                    for c in range(columns):
                        row.append(grid[(r, c)] or dummy_of(unit, f"dummy{dummies + 1 + c}"))
                    row.append(dummy_of(unit, f"dummy{dummies + columns + 1}"))
                    dummies += columns + 2
                    self.rows.append(("matched" if r % 2 == 0 else "flipped", row))
                self.grids.append((first, entry.rows, columns, grid))
                continue
            row = []
            for pattern in entry.entries:
                if pattern.startswith("dummy:"):
                    original = self.parts.get(pattern[6:])
                    if original is None:
                        raise KrailError(f"{subckt.name}: floorplan entry '{pattern}' copies no device")
                    # one finger is enough to give the outer finger of the original its neighbour
                    dummy = dummy_of(original, f"dummy{dummies}")
                    row.append(replace(dummy, w=snap(dummy.w / fingers(dummy))))
                    dummies += 1
                elif pattern.split(":")[0] in ("nmos", "pmos"):
                    kind, _, rest = pattern.partition(":")
                    row += self.take(rest, kind)
                else:
                    row += self.take(pattern)
            self.rows.append(("row", row))
        missing = [name for name in self.parts if name not in self.placed]
        if missing:
            raise KrailError(f"{subckt.name}: the floorplan places no {', '.join(missing)}")

    def take(self, pattern, kind=""):
        names = [name for name in self.parts if fnmatch.fnmatchcase(name, pattern)
                 and (not kind or getattr(self.parts[name], "kind", "") == kind)]
        if not names:
            raise KrailError(f"{self.subckt.name}: floorplan entry '{pattern}' matches no device")
        for name in names:
            if name in self.placed:
                raise KrailError(f"{self.subckt.name}: device {name} is placed twice, "
                                 f"by '{self.placed[name]}' and by '{pattern}'")
            self.placed[name] = pattern
        return [self.parts[name] for name in names]


# drawing

def width_of(net, power):
    return POWER_WIRE if net in power else WIRE


def tie_of(mos):
    if mos.g == mos.s == mos.d:
        return "SD"
    if mos.g == mos.s:
        return "S"
    if mos.g == mos.d:
        return "D"
    return ""


def levels(nodes, below, space, apart=()):
    """Tracks of one channel in levels from the bottom: a node after every node it must lie above,
    nodes side by side in a level where their spans leave room (the constrained left-edge rule).
    Nodes of the nets apart share a level with no other net."""
    placed = {}
    rows = []
    while len(placed) < len(nodes):
        ready = sorted((n for n in nodes if n not in placed and all(m in placed for m in below.get(n, ()))),
                       key=lambda n: nodes[n][0])
        level = []
        right = None
        for n in ready:
            if level and (n[0] in apart) != (level[0][0] in apart):
                continue
            if right is None or nodes[n][0] >= right + space:
                level.append(n)
                right = nodes[n][1]
        for n in level:
            placed[n] = len(rows)
        rows.append(level)
    return rows


class Stack:
    """Rows of parts, each with a routing channel below it and one above the last: metal2 stubs from the
    terminals, a metal3 track per net in each channel, and metal4 trunks joining a net's tracks."""

    def __init__(self, layout, parts, subckt, entries, blocks, power=("VIN", "VSS"), pins=False, name=None, quiet=()):
        self.layout = layout
        self.kit = parts
        self.subckt = subckt
        self.plan = Plan(subckt, entries)
        self.blocks = blocks
        self.power = set(power)
        self.canvas = Canvas(layout, name or subckt.name)
        self.pins = pins
        self.plates = {cap.top for cap in self.plan.over[0]} if self.plan.over else set()
        # nets kept clear like the top plates, in their tracks and trunks, without the plates' pairing
        self.quiet = self.plates | set(quiet)
        self.rows = [self.row(kind, items) for kind, items in self.plan.rows]
        self.draw()

    def part_of(self, item):
        if isinstance(item, Mos):
            # wide devices in parallel fingers, which the comparison merges
            count = fingers(item)
            w = snap(item.w / count)
            part = self.kit.mos(item.kind, w, item.l, tie_of(item))
            return [Placed(item, part, {"S": item.s, "D": item.d, "G": item.g}) for _ in range(count)]
        if isinstance(item, Mim):
            return [Placed(item, self.kit.cap(item.w, item.l), {"PLUS": item.top, "MINUS": item.bottom})]
        if isinstance(item, Instance):
            block = self.blocks.get(item.cell)
            if block is None:
                raise KrailError(f"{self.subckt.name}: no layout of {item.cell} for {item.name}")
            if len(item.nets) != len(block.ports):
                raise KrailError(f"{self.subckt.name}: {item.name} has {len(item.nets)} nets, "
                                 f"{item.cell} has {len(block.ports)} ports")
            return [Placed(item, block.part(), dict(zip(block.ports, item.nets)))]
        raise KrailError(f"{self.subckt.name}: cannot draw {item!r}")

    def row(self, kind, items):
        """Parts left to right; each run of one device kind gets taps at its ends and where it is long."""
        placed = [p for item in items for p in self.part_of(item)]
        runs = []
        for p in placed:
            device = "" if p.part.block else p.part.kind
            if not runs or runs[-1][0] != device or not device:
                runs.append((device, []))
            runs[-1][1].append(p)
        pitch = max(p.part.width for p in placed) + GAP if kind in ("matched", "flipped") else 0.0
        laid = []
        wells = []
        for device, run in runs:
            if not device:
                laid += run
                continue
            rails = {p.item.b for p in run}
            if len(rails) > 1:
                raise KrailError(f"{self.subckt.name}: a {device} run has bulks {sorted(rails)}")
            rail = rails.pop()
            tap = self.kit.tap(device)
            width = self.lay(run, pitch)
            count = max(1, math.ceil(width / TAP_REACH))
            starts = [p.x for p in run]
            inner = {min(range(1, len(run)), key=lambda i: abs(starts[i] - width * k / count))
                     for k in range(1, count)} if len(run) > 1 else set()
            with_taps = [Placed(None, tap, {"TIE": rail})]
            for i, p in enumerate(run):
                if i in inner:
                    with_taps.append(Placed(None, tap, {"TIE": rail}))
                with_taps.append(p)
            with_taps.append(Placed(None, tap, {"TIE": rail}))
            wells.append((device, with_taps))
            laid += with_taps
        width = self.lay(laid, pitch)
        return {"placed": laid, "width": width, "wells": wells, "flipped": kind == "flipped",
                "height": max(p.part.height for p in laid)}

    def lay(self, placed, pitch):
        x = 0.0
        for k, p in enumerate(placed):
            if k:
                before = placed[k - 1]
                if before.part.block or p.part.block:
                    x += BLOCK_GAP
                elif before.item is None and p.item is None:
                    x += RUN_GAP
                elif before.item is None or p.item is None:
                    x += TAP_GAP
                elif pitch:
                    x += pitch - before.part.width
                else:
                    x += GAP
            p.x = x
            x += p.part.width
        return x

    def draw(self):
        c = self.canvas
        rows = self.rows
        width = snap(max(row["width"] for row in rows) + 2 * MARGIN)
        for row in rows:
            shift = snap((width - row["width"]) / 2)
            for p in row["placed"]:
                p.x = snap(p.x + shift)
        stubs = self.stubs(width)
        nodes, below = self.order(stubs)
        self.trunks = self.lanes(nodes, width)

        # tracks in levels
        spans_x = {}
        for (channel, node), found in nodes.items():
            net = node[0]
            xs = [self.x_of(p, t) for p, t in found]
            pad = 0.2 + (POWER_TRUNK / 2 if net in self.power else 0.0)
            if net in self.trunks:
                xs.append(self.trunks[net])
            x0, x1 = min(xs) - pad, max(xs) + pad
            if x1 - x0 < 1.0:
                x0, x1 = (x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5
            spans_x[(channel, node)] = (snap(x0), snap(x1))
        self.pair(spans_x)
        y = 0.0
        track_at = {}
        for k in range(len(rows) + 1):
            mine = {node: spans_x[(k, node)] for channel, node in nodes if channel == k}
            stack = levels(mine, below.get(k, {}), LEVEL_SPACE, self.quiet)
            if stack:
                y += PORT_EDGE if k == 0 else EDGE
                for i, level in enumerate(stack):
                    if i:
                        y += self.spacing(k, stack[i - 1], level, nodes, mine)
                    wide = max(width_of(node[0], self.power) for node in level)
                    for node in level:
                        track_at[(k, node)] = (y + wide / 2, width_of(node[0], self.power))
                    y += wide
                y += EDGE
            elif k < len(rows):
                y += EMPTY
            if k < len(rows):
                rows[k]["y"] = y
                y += rows[k]["height"]
        self.width, self.height = width, snap(y)

        # parts
        self.places = {}
        for row in rows:
            for p in row["placed"]:
                p.y = row["y"]
                if row["flipped"]:
                    c.place(p.part.cell, p.x, p.y + row["height"], mirror=True)
                    middle = p.y + row["height"] - p.part.height / 2
                else:
                    c.place(p.part.cell, p.x, p.y)
                    middle = p.y + p.part.height / 2
                if p.item is not None:
                    self.places.setdefault(p.item.name, []).append((p.x + p.part.width / 2, middle))
        self.places = {name: (sum(x for x, _ in xy) / len(xy), sum(y for _, y in xy) / len(xy))
                       for name, xy in self.places.items()}

        # wells and implants
        for row in rows:
            for device, run in row["wells"]:
                if device != "pmos":
                    continue
                top = max(p.part.active for p in run)
                y0 = row["y"] + BOTTOM
                if row["flipped"]:
                    y0 = row["y"] + row["height"] - BOTTOM - top
                c.box("NWell", run[0].x - WELL, y0 - WELL, run[-1].x + run[-1].part.width + WELL, y0 + top + WELL)
                # one implant over the devices between taps, as apart they would leave slivers
                for first, last in runs(run):
                    c.box("pSD", first.x - 0.18, y0 - 0.30, last.x + last.part.width + 0.18, y0 + top + 0.30)

        # tracks and stubs
        for (channel, node), (x0, x1) in spans_x.items():
            centre, wide = track_at[(channel, node)]
            net = node[0]
            c.box("Metal3", x0, centre - wide / 2, x1, centre + wide / 2)
            vias = []
            for p, t in nodes[(channel, node)]:
                x = self.x_of(p, t)
                y_end = t.y + (p.y if p is not None else 0.0)
                half = self.half_of(p, net)
                if t.up:
                    c.box("Metal2", x - half, y_end, x + half, centre + VIA_END)
                else:
                    c.box("Metal2", x - half, centre - VIA_END, x + half, y_end)
                if all(abs(x - other) >= half + other_half + VIA_SPACE for other, other_half in vias):
                    cuts(c, "Via2", x - half, centre - wide / 2, x + half, centre + wide / 2)
                    vias.append((x, half))
                if p is None and self.pins:
                    c.pin("Metal2", net, x - half, 0.0, x + half, 0.5)
            # stubs of one net from both sides that nearly meet are joined, not left a notch apart
            ups = [(self.x_of(p, t), self.half_of(p, net)) for p, t in nodes[(channel, node)] if t.up]
            downs = [(self.x_of(p, t), self.half_of(p, net)) for p, t in nodes[(channel, node)] if not t.up]
            for a, half_a in ups:
                for b, half_b in downs:
                    if abs(a - b) < half_a + half_b + 0.26:
                        c.box("Metal2", min(a - half_a, b - half_b), centre - VIA_END,
                              max(a + half_a, b + half_b), centre + VIA_END)

        # trunks
        feet = self.lift(c, rows, width)
        for net, x in self.trunks.items():
            ys = [track_at[key] for key in track_at if key[1][0] == net]
            wide = POWER_TRUNK if net in self.power else WIRE
            reach = ys + feet.get(net, [])
            # the top plates' trunks run over the same height, the shorter one on as a matching stub
            if net in self.plates:
                reach = [track_at[key] for key in track_at if key[1][0] in self.plates]
                reach += [foot for other in self.plates for foot in feet.get(other, [])]
            y0 = min(y - w / 2 for y, w in reach) - 0.05
            y1 = max(y + w / 2 for y, w in reach) + 0.05
            if y1 - y0 < 1.0:
                y0, y1 = (y0 + y1) / 2 - 0.5, (y0 + y1) / 2 + 0.5
            c.box("Metal4", x - wide / 2, y0, x + wide / 2, y1)
            for y, w in ys:
                cuts(c, "Via3", x - wide / 2, y - w / 2, x + wide / 2, y + w / 2)

    def pair(self, spans_x):
        """Tracks of the two capacitors' top plates made mirror images about the bottom plate's trunk,
        each as long as the longer of the two."""
        if self.plan.over is None:
            return
        caps, _ = self.plan.over
        a, b = caps[0].top, caps[1].top
        axis = self.trunks[caps[0].bottom]
        for channel, node in list(spans_x):
            if node[0] != a or (channel, (b, node[1])) not in spans_x:
                continue
            a0, a1 = spans_x[(channel, node)]
            b0, b1 = spans_x[(channel, (b, node[1]))]
            x0, x1 = min(a0, snap(2 * axis - b1)), max(a1, snap(2 * axis - b0))
            spans_x[(channel, node)] = (x0, x1)
            spans_x[(channel, (b, node[1]))] = (snap(2 * axis - x1), snap(2 * axis - x0))

    def stubs(self, width):
        """Stub ends by channel and net: a row's channel lies below it and its gates go up to the next;
        a flipped row is mirrored in its band, its gates going down. The ports come up from the foot."""
        stubs = {}
        for k, row in enumerate(self.rows):
            for p in row["placed"]:
                for t in p.part.terminals:
                    if row["flipped"]:
                        t = Terminal(t.pin, t.x, row["height"] - t.y, not t.up)
                    stubs.setdefault(k + 1 if t.up else k, {}).setdefault(p.nets[t.pin], []).append((p, t))

        # each port under the middle of its net's terminals where the others leave room
        seen = {}
        for nets in stubs.values():
            for net, found in nets.items():
                seen.setdefault(net, []).extend(p.x + t.x for p, t in found)
        ports = self.subckt.ports
        middle = {n: sum(seen[n]) / len(seen[n]) if seen.get(n) else width / 2 for n in ports}
        wanted = sorted(ports, key=lambda n: middle[n])
        room = [width_of(n, self.power) + PORT_SPACE for n in wanted]
        xs = [middle[n] for n in wanted]
        xs[0] = max(xs[0], MARGIN + room[0] / 2)
        for i in range(1, len(xs)):
            xs[i] = max(xs[i], xs[i - 1] + (room[i - 1] + room[i]) / 2)
        xs[-1] = min(xs[-1], width - MARGIN - room[-1] / 2)
        for i in range(len(xs) - 2, -1, -1):
            xs[i] = min(xs[i], xs[i + 1] - (room[i] + room[i + 1]) / 2)
        if xs[0] < MARGIN + room[0] / 2 - 1e-6:
            raise KrailError(f"{self.subckt.name}: the foot has no room for {len(ports)} ports")
        self.port_x = {port: snap(x) for port, x in zip(wanted, xs)}
        for port in ports:
            stubs.setdefault(0, {}).setdefault(port, []).append((None, Terminal(port, self.port_x[port], 0.0, True)))
        return stubs

    def order(self, stubs):
        """Tracks by channel, and the tracks each must lie above. A stub from below must end under any stub
        from above at its place; where that goes round in a circle, one net takes two tracks."""
        nodes = {}
        below = {}
        for channel, nets in stubs.items():
            groups = {(net, ""): found for net, found in nets.items()}
            while True:
                after = {}
                for a, found_a in groups.items():
                    for b, found_b in groups.items():
                        if a[0] != b[0] and self.meet(found_a, a[0], found_b, b[0]):
                            after.setdefault(b, set()).add(a)
                stuck = cycle(groups, after) or self.unpaired(groups)
                if stuck is None:
                    break
                found = groups.pop(stuck)
                groups[(stuck[0], "up")] = [(p, t) for p, t in found if t.up]
                groups[(stuck[0], "down")] = [(p, t) for p, t in found if not t.up]
            for node, found in groups.items():
                nodes[(channel, node)] = found
            below[channel] = after
        return nodes, below

    def unpaired(self, groups):
        """A top plate's track to split in two because the other one's is split, else None."""
        split = {net for net, side in groups if side}
        for net in sorted(self.plates):
            found = groups.get((net, ""), [])
            if split & (self.plates - {net}) and any(t.up for _, t in found) and not all(t.up for _, t in found):
                return (net, "")
        return None

    def lanes(self, nodes, width):
        """Trunk of each net with more than one track, on a lane clear of blocks and of the other trunks."""
        rows = self.rows
        keys_of = {}
        for channel, node in nodes:
            keys_of.setdefault(node[0], []).append(channel)
        lanes = [round(MARGIN / 2 + k * LANE, 3) for k in range(int((width - MARGIN) / LANE) + 1)]
        taken = {}
        trunks = {}
        spans = {net: (min(chs), max(chs)) for net, chs in keys_of.items() if len(chs) > 1}
        pinned = self.pinned(width, lanes)
        for net, (lane, row) in pinned.items():
            if net not in keys_of:
                raise KrailError(f"{self.subckt.name}: {net} of a capacitor reaches no other terminal")
            low, high = min(keys_of[net]), max(max(keys_of[net]), row + 1)
            if any(p.x - 0.6 <= lanes[lane] <= p.x + p.part.width + 0.6
                   for k in range(low, high) for p in rows[k]["placed"] if p.part.block):
                raise KrailError(f"{self.subckt.name}: the trunk of {net} to its capacitor would cross a block")
            spans[net] = (low, high)
            taken.setdefault(lane, []).append((low, high, QUIET_LANES if net in self.plates else 1))
            trunks[net] = lanes[lane]
        for net in sorted(spans, key=lambda n: (n not in self.power, -(spans[n][1] - spans[n][0]), n)):
            if net in pinned:
                continue
            low, high = spans[net]
            xs = [self.x_of(p, t) for (channel, node), found in nodes.items() if node[0] == net for p, t in found]
            want = sum(xs) / len(xs)
            reach = 1 if net in self.power else QUIET_REACH if net in self.quiet else 0
            blocked = [(p.x - 0.6 - reach * LANE, p.x + p.part.width + 0.6 + reach * LANE)
                       for k in range(low, high) for p in rows[k]["placed"] if p.part.block]
            chosen = None
            for lane in sorted(range(reach, len(lanes) - reach), key=lambda i: abs(lanes[i] - want)):
                if any(a <= lanes[lane] <= b for a, b in blocked):
                    continue
                if any(abs(i - lane) <= r + reach and not (high < a or b < low)
                       for i, held in taken.items() for a, b, r in held):
                    continue
                chosen = lane
                break
            if chosen is None:
                raise KrailError(f"{self.subckt.name}: no free lane for the trunk of {net}")
            taken.setdefault(chosen, []).append((low, high, reach))
            trunks[net] = lanes[chosen]
        return trunks

    def x_of(self, p, t):
        return t.x + (p.x if p is not None else 0.0)

    def half_of(self, p, net):
        return (width_of(net, self.power) if p is None else WIRE) / 2

    def meet(self, lower, lower_net, upper, upper_net):
        """Whether a stub from below of one net and a stub from above of the other share a place."""
        return any(t.up and not u.up and abs(self.x_of(p, t) - self.x_of(q, u))
                   < self.half_of(p, lower_net) + self.half_of(q, upper_net) + 0.26
                   for p, t in lower for q, u in upper)

    def spacing(self, channel, low, high, nodes, spans):
        """Space between two levels of tracks: more where a stub from below ends under one from above,
        and a wide gap between a top plate's track and another net's beside it."""
        for a, b in [(a, b) for a in low for b in high] + [(b, a) for a in low for b in high]:
            if a[0] in self.quiet and b[0] not in self.quiet:
                (a0, a1), (b0, b1) = spans[a], spans[b]
                if a0 < b1 + QUIET and b0 < a1 + QUIET:
                    return QUIET
        for a in low:
            for b in high:
                if a[0] != b[0] and self.meet(nodes[(channel, a)], a[0], nodes[(channel, b)], b[0]):
                    return LEVEL_SPACE
        if any(width_of(node[0], self.power) > 0.39 for node in low + high):
            return WIDE_SPACE
        return SPACE

    def pinned(self, width, lanes):
        """Lanes of the nets that the overlaid capacitors fix: the top plates' pads and the shared bottom plate."""
        if self.plan.over is None:
            return {}
        caps, row = self.plan.over
        row = row % len(self.rows)
        part = self.kit.lifted(caps[0].w, caps[0].l)
        middle = min(range(len(lanes)), key=lambda i: abs(lanes[i] - width / 2))
        offset = round((BRIDGE / 2 + part.width - part.terminals[0].x) / LANE)
        if middle - offset - 1 < 0 or middle + offset + 1 >= len(lanes):
            raise KrailError(f"{self.subckt.name}: the rows are narrower than the capacitors over them")
        if any(p.part.block for p in self.rows[row]["placed"]):
            raise KrailError(f"{self.subckt.name}: the capacitors' feet would land on a block in row {row}")
        self.over_at = (middle, offset, row, part)
        nets = {caps[0].top: middle - offset, caps[1].top: middle + offset, caps[0].bottom: middle}
        if len(nets) != 3 or caps[1].bottom != caps[0].bottom:
            raise KrailError(f"{self.subckt.name}: the capacitors over the rows share their bottom plate only")
        return {net: (lane, row) for net, lane in nets.items()}

    def lift(self, c, rows, width):
        """Draws the overlaid capacitors; returns the feet that the trunks reach, by net."""
        if self.plan.over is None:
            return {}
        caps, _ = self.plan.over
        middle, offset, row, part = self.over_at
        centre = round(MARGIN / 2 + middle * LANE, 3)
        bottom = rows[row]["y"]
        top = bottom + part.height
        if top > self.height:
            self.height = snap(top + MARGIN)
        left = centre - BRIDGE / 2 - part.width
        c.cell.insert(db.CellInstArray(part.cell.cell.cell_index(), db.Trans(db.Trans.R0, db.Point(nm(left), nm(bottom)))))
        c.cell.insert(db.CellInstArray(part.cell.cell.cell_index(),
                                       db.Trans(db.Trans.M90, db.Point(nm(centre + BRIDGE / 2 + part.width), nm(bottom)))))
        for cap, x in zip(caps, (left, centre + BRIDGE / 2)):
            self.places[cap.name] = (x + part.width / 2, bottom + part.height / 2)

        # shared bottom plate down onto the trunk between the plates
        c.box("Metal5", centre - BRIDGE / 2, bottom, centre + BRIDGE / 2, bottom + BRIDGE)
        cuts(c, "Via4", centre - POWER_TRUNK / 2, bottom + 0.3, centre + POWER_TRUNK / 2, bottom + BRIDGE - 0.3, 0.1)
        foot = bottom + ISLAND_Y
        return {caps[0].top: [(foot, 1.0)], caps[1].top: [(foot, 1.0)], caps[0].bottom: [(bottom + BRIDGE / 2, BRIDGE)]}


def cycle(nodes, after):
    """A node to split when the order of the tracks has a cycle, else None."""
    left = set(nodes)
    while left:
        free = [n for n in left if not (after.get(n, set()) & left)]
        if not free:
            both = [n for n in left if any(t.up for _, t in nodes[n]) and any(not t.up for _, t in nodes[n])]
            return max(sorted(both), key=lambda n: len(after.get(n, ())))
        left -= set(free)
    return None


def runs(run):
    """First and last device of each stretch between taps."""
    found = []
    for p in run:
        if p.item is None:
            found.append([])
        else:
            found[-1].append(p)
    return [(stretch[0], stretch[-1]) for stretch in found if stretch]


def draw(layout, parts, subckt, entries, blocks, pins=False, quiet=()):
    stack = Stack(layout, parts, subckt, entries, blocks, pins=pins, quiet=quiet)
    return Block(subckt.name, stack.canvas, stack.width, stack.height, subckt.ports, stack.port_x, stack.places, stack)


def write_gds(layout, cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)
    return path
