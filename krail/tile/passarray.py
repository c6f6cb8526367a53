import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from krail import sizejson
from krail.spec import BITS
from krail.errors import KrailError
from krail.tile.layers import CUT, RULES, SHEET, Canvas, fit, nm, snap

PREFIX = "krail_pa_"

# slot geometry, um
PITCH_X = 1.10
ACT_X0 = 0.145
ACT_LENGTH_X = 0.81
ACT_Y0 = 0.45
GATE_X0 = ACT_X0 + 0.34
STRIPE_WIDTH = 0.21
SOURCE_X = ACT_X0 + 0.15
DRAIN_X = ACT_X0 + 0.66
GATE_X = ACT_X0 + 0.405
TRACK_PITCH = 0.41
TRACK_WIDTH = 0.20
ROWS = 3

# guard ring, drivers and top metal
RING_GAP = 0.60
RING_WIDTH = 0.36
DRIVER_WIDTH = 1.70
DRIVER_HEIGHT = 6.60
DRIVER_NMOS = 1.0
DRIVER_PMOS = 2.0
STRAP = 2.00
STRAP_GAP = 1.64
SPINE = 3.00
DRIVER_X0 = 0.50

# joins of a bit's driver units: inputs on metal3 below the outputs, outputs on metal4
JOIN_WIDTH = 0.26
JOIN_PITCH = 0.50
INPUT_JOIN_Y0 = 0.55


@dataclass
class Slot:
    row: int
    column: int
    kind: str  # unit, fine, dither, dummy
    bit: int = -1
    width: float = 0.0


@dataclass
class Floorplan:
    lsb: float
    bits: int
    unit_lsb: int
    columns: int
    slots: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    pitch_y: float = 0.0

    @property
    def unit_width(self):
        return round(self.lsb * self.unit_lsb, 4)

    @property
    def drivers(self):
        """one driver a bit, and the dither's after the msb's"""
        return self.bits + 1

    def units_per_bit(self):
        counts = {}
        for slot in self.slots.values():
            if slot.kind == "unit":
                counts[slot.bit] = counts.get(slot.bit, 0) + 1
        return dict(sorted(counts.items()))


def fine_bits(unit_lsb):
    return int(round(math.log2(unit_lsb)))


def plan(lsb, bits=9, unit_lsb=8):
    """Slot map: bits from the fine fingers up interleaved about the centre, a ring of dummies around."""
    low = fine_bits(unit_lsb)
    if bits < low + 2:
        raise KrailError(f"an array of {bits} bits has no unit bits above the {low} fine fingers")
    units = 2 ** (bits - low) - 1
    columns = 3
    while ROWS * columns < units + 4 or (ROWS * columns - units - 4) % 2:
        columns += 2
    centre = columns // 2
    floor = Floorplan(lsb=lsb, bits=bits, unit_lsb=unit_lsb, columns=columns)

    def put(row, column, kind, bit=-1, width=0.0):
        floor.slots[(row, column)] = Slot(row, column, kind, bit, width)

    # centre: one unit of the lowest unit bit, the fine fingers beside and below it, the dither above
    put(1, centre, "unit", low, lsb * unit_lsb)
    fine = [(1, centre - 1), (1, centre + 1), (0, centre)]
    for bit, (row, column) in zip(range(low - 1, -1, -1), fine):
        put(row, column, "fine", bit, round(lsb * 2**bit, 4))
    put(2, centre, "dither", bits, lsb)

    def mirror(row, column):
        return ROWS - 1 - row, columns - 1 - column

    pairs = []
    for row in range(ROWS):
        for column in range(columns):
            other = mirror(row, column)
            if (row, column) in floor.slots or other in floor.slots or (row, column) > other:
                continue
            distance = math.hypot((column - centre) * PITCH_X, (row - 1) * 7.0)
            pairs.append((distance, column, row, (row, column), other))
    pairs.sort()

    wanted = {bit: 2 ** (bit - low) // 2 for bit in range(low + 1, bits)}
    left = dict(wanted)
    for _, _, _, first, second in pairs:
        open_bits = [bit for bit in left if left[bit] > 0]
        if not open_bits:
            put(*first, "dummy")
            put(*second, "dummy")
            continue
        bit = max(open_bits, key=lambda b: (left[b] / wanted[b], b))
        left[bit] -= 1
        put(*first, "unit", bit, lsb * unit_lsb)
        put(*second, "unit", bit, lsb * unit_lsb)

    # dummy ring
    for row in range(-1, ROWS + 1):
        for column in range(-1, columns + 1):
            if (row, column) not in floor.slots:
                put(row, column, "dummy")

    for row in range(ROWS):
        floor.tracks[row] = sorted({s.bit for s in floor.slots.values() if s.row == row and s.kind != "dummy"})
    most = max(len(bits_in_row) for bits_in_row in floor.tracks.values())
    unit_top = ACT_Y0 + floor.unit_width
    floor.pitch_y = snap(math.ceil((unit_top + 0.27 + most * TRACK_PITCH + 0.30) * 10) / 10)
    return floor


def track_y(floor, index):
    """Bottom of a gate track inside the slot."""
    return round(ACT_Y0 + floor.unit_width + 0.27 + index * TRACK_PITCH, 3)


class Tiler:
    def __init__(self, floor, driver_nmos=DRIVER_NMOS, driver_pmos=DRIVER_PMOS):
        self.floor = floor
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}
        self.driver_nmos = driver_nmos
        self.driver_pmos = driver_pmos

    # one device in a slot

    def device(self, name, width, dummy=False):
        c = Canvas(self.layout, PREFIX + name)
        top = ACT_Y0 + width
        c.box("Activ", ACT_X0, ACT_Y0, ACT_X0 + ACT_LENGTH_X, top)
        c.box("pSD", ACT_X0 - 0.18, ACT_Y0 - 0.30, ACT_X0 + ACT_LENGTH_X + 0.18, top + 0.30)

        # gate and its contact above the channel
        c.box("GatPoly", GATE_X0, ACT_Y0 - RULES["gate_endcap"], GATE_X0 + RULES["gate_length"], top + 0.30)
        c.box("GatPoly", GATE_X - 0.15, top + 0.18, GATE_X + 0.15, top + 0.48)
        c.box("Cont", GATE_X - 0.08, top + 0.25, GATE_X + 0.08, top + 0.41)

        # source and drain columns
        for x in (SOURCE_X, DRAIN_X):
            for y in fit(width, 0.16, 0.18, 0.07):
                c.box("Cont", x - 0.08, ACT_Y0 + y - 0.08, x + 0.08, ACT_Y0 + y + 0.08)
        # short fingers get stripes reaching below the channel for the metal2 minimum area
        stripe_top = top - 0.02
        stripe_bottom = min(ACT_Y0 - 0.15, stripe_top - 0.70)
        half = STRIPE_WIDTH / 2
        for x in (SOURCE_X, DRAIN_X):
            c.box("Metal1", x - half, stripe_bottom, x + half, stripe_top)
        vias = fit(stripe_top - stripe_bottom, 0.19, 0.22, 0.05)
        if not vias:
            raise KrailError(f"{name}: no room for a via on a {width} um finger")
        stacks = [SOURCE_X] if dummy else [SOURCE_X, DRAIN_X]
        for x in stacks:
            c.box("Metal2", x - half, stripe_bottom, x + half, stripe_top)
            for y in vias:
                for via in ("Via1", "Via2"):
                    c.box(via, x - 0.095, stripe_bottom + y - 0.095, x + 0.095, stripe_bottom + y + 0.095)
            c.box("Metal3", x - half, 0.0, x + half, self.floor.pitch_y)

        if dummy:
            # gate, source and drain tied in metal1
            c.box("Metal1", SOURCE_X - half, top + 0.20, DRAIN_X + half, top + 0.46)
            c.box("Metal1", SOURCE_X - half, stripe_top - 0.1, SOURCE_X + half, top + 0.46)
            c.box("Metal1", DRAIN_X - half, stripe_top - 0.1, DRAIN_X + half, top + 0.46)
        else:
            c.box("Metal1", GATE_X - half, top + 0.20, GATE_X + half, top + 0.46)
        self.cells[name] = c
        return c

    def gate_stub(self, canvas, x, device_top, track_bottom):
        half = STRIPE_WIDTH / 2
        centre = track_bottom + TRACK_WIDTH / 2
        # at least 0.45 um long for the metal1 minimum area
        stub_top = max(centre + 0.145, device_top + 0.65)
        canvas.box("Metal1", x + GATE_X - half, device_top + 0.20, x + GATE_X + half, stub_top)
        canvas.box("Via1", x + GATE_X - 0.095, centre - 0.095, x + GATE_X + 0.095, centre + 0.095)

    # the driver of one bit: nmos from VGL, pmos from VIN

    def driver(self):
        c = Canvas(self.layout, PREFIX + "driver")
        w = DRIVER_WIDTH
        x0 = 0.30
        x1 = x0 + ACT_LENGTH_X
        source = x0 + 0.15
        drain = x0 + 0.66
        gate = x0 + 0.34
        half = STRIPE_WIDTH / 2
        n_bottom, n_top = 1.40, 1.40 + self.driver_nmos
        p_bottom = n_top + 1.0
        p_top = p_bottom + self.driver_pmos
        if p_top + 0.56 > DRIVER_HEIGHT:
            raise KrailError("the driver pmos does not fit the driver cell")

        # substrate tie and rails
        c.box("Activ", 0.0, 0.20, w, 0.56)
        c.box("pSD", 0.0, 0.02, w, 0.74)
        for x in fit(w, 0.16, 0.18, 0.09):
            c.box("Cont", x - 0.08, 0.30, x + 0.08, 0.46)
        c.box("Metal1", 0.0, 0.18, w, 0.58)
        c.box("Metal1", 0.0, 0.80, w, 1.10)
        tie = DRIVER_HEIGHT - 0.64
        c.box("Activ", 0.0, tie, w, tie + 0.36)
        for x in fit(w, 0.16, 0.18, 0.09):
            c.box("Cont", x - 0.08, tie + 0.10, x + 0.08, tie + 0.26)
        c.box("Metal1", 0.0, tie - 0.02, w, tie + 0.38)

        # transistors
        c.box("Activ", x0, n_bottom, x1, n_top)
        c.box("Activ", x0, p_bottom, x1, p_top)
        c.box("pSD", x0 - 0.18, p_bottom - 0.30, x1 + 0.18, p_top + 0.30)
        c.box("GatPoly", gate, n_bottom - 0.18, gate + 0.13, p_top + 0.18)
        for bottom, top in ((n_bottom, n_top), (p_bottom, p_top)):
            for x in (source, drain):
                for y in fit(top - bottom, 0.16, 0.18, 0.07):
                    c.box("Cont", x - 0.08, bottom + y - 0.08, x + 0.08, bottom + y + 0.08)
        c.box("Metal1", source - half, 1.10, source + half, n_top - 0.02)
        c.box("Metal1", source - half, p_bottom + 0.02, source + half, tie)
        c.box("Metal1", drain - half, n_bottom + 0.02, drain + half, p_top - 0.02)

        # input contact between the devices, left of the gate
        middle = (n_top + p_bottom) / 2
        c.box("GatPoly", x0, middle - 0.15, gate + 0.13, middle + 0.15)
        c.box("Cont", source - 0.08, middle - 0.08, source + 0.08, middle + 0.08)
        c.box("Metal1", source - half, middle - 0.25, source + half, middle + 0.25)
        c.box("Via1", source - 0.095, middle - 0.095, source + 0.095, middle + 0.095)
        c.box("Metal2", source - 0.10, 0.0, source + 0.10, middle + 0.15)

        # output up to the bit line
        c.box("Metal2", drain - 0.10, middle - 0.40, drain + 0.10, middle + 0.40)
        for via in ("Via1", "Via2"):
            c.box(via, drain - 0.095, middle - 0.095, drain + 0.095, middle + 0.095)
        c.box("Metal3", drain - half, middle - 0.15, drain + half, DRIVER_HEIGHT)
        self.cells["driver"] = c
        self.driver_input_x = source
        self.driver_output_x = drain
        return c

    def ring(self, width, height):
        """n-well tie ring, inner size width by height, origin at the inner corner."""
        c = Canvas(self.layout, PREFIX + "guard_ring")
        r = RING_WIDTH
        sides = [
            (-r, -r, width + r, 0.0),
            (-r, height, width + r, height + r),
            (-r, 0.0, 0.0, height),
            (width, 0.0, width + r, height),
        ]
        for x0, y0, x1, y1 in sides:
            c.box("Activ", x0, y0, x1, y1)
            c.box("Metal1", x0, y0, x1, y1)
        for x in fit(width + 2 * r, 0.16, 0.20, 0.10):
            for y in (-r / 2, height + r / 2):
                c.box("Cont", x - r - 0.08, y - 0.08, x - r + 0.08, y + 0.08)
        for y in fit(height - 0.2, 0.16, 0.20, 0.10):
            for x in (-r / 2, width + r / 2):
                c.box("Cont", x - 0.08, y + 0.1 - 0.08, x + 0.08, y + 0.1 + 0.08)
        self.cells["guard_ring"] = c
        return c


def merge(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1] + 1e-6:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def driver_row(units):
    """Line of each driver unit from the left: the first unit of every line under its bit line, then the
    further units of each line side by side, which run on under the array."""
    row = list(range(len(units)))
    for line, count in enumerate(units):
        row += [line] * (count - 1)
    return row


class Geometry:
    """Where the parts of the top cell sit, in um."""

    def __init__(self, floor, units=None):
        self.floor = floor
        py = floor.pitch_y
        self.row = driver_row(units or [1] * floor.drivers)
        self.row_width = DRIVER_X0 + len(self.row) * DRIVER_WIDTH
        self.bus_width = DRIVER_X0 + floor.drivers * DRIVER_WIDTH
        self.ring_x0 = self.bus_width + 1.0
        self.ring_y0 = DRIVER_HEIGHT + 1.4
        self.x_slots = self.ring_x0 + RING_WIDTH + RING_GAP
        self.y_slots = self.ring_y0 + RING_WIDTH + RING_GAP
        self.slots_width = (floor.columns + 2) * PITCH_X
        self.slots_height = (ROWS + 2) * py
        self.ring_x1 = self.x_slots + self.slots_width + RING_GAP + RING_WIDTH
        self.ring_y1 = self.y_slots + self.slots_height + RING_GAP + RING_WIDTH
        self.out_spine_x0 = self.ring_x1 + RULES["tm1_space"]
        self.width = max(self.out_spine_x0 + SPINE, self.row_width + 0.30)
        self.height = self.ring_y1
        self.straps = []
        y = self.y_slots
        k = 0
        while y + STRAP <= self.y_slots + self.slots_height + 1e-6:
            self.straps.append(("VIN" if k % 2 == 0 else "VOUT", y, y + STRAP))
            y += STRAP + STRAP_GAP
            k += 1

    def slot_origin(self, row, column):
        return self.x_slots + (column + 1) * PITCH_X, self.y_slots + (row + 1) * self.floor.pitch_y

    def bus_x(self, line):
        return self.unit_x(line) + 0.30 + 0.66

    def unit_x(self, index):
        return DRIVER_X0 + index * DRIVER_WIDTH

    def joined_lines(self):
        """lines with more than one driver unit, each with its join track"""
        return sorted({line for line in self.row if self.row.count(line) > 1})

    def stripes(self):
        """Metal3 columns of each net as (net, x, [y intervals])."""
        floor = self.floor
        py = floor.pitch_y
        columns = {}
        for (row, column), slot in floor.slots.items():
            x, y = self.slot_origin(row, column)
            columns.setdefault(("VIN", round(x + SOURCE_X, 3)), []).append((y, y + py))
            if slot.kind != "dummy":
                columns.setdefault(("VOUT", round(x + DRAIN_X, 3)), []).append((y, y + py))
        return [(net, x, merge(spans)) for (net, x), spans in sorted(columns.items())]


def build_layout(floor, units, driver_nmos=DRIVER_NMOS, driver_pmos=DRIVER_PMOS):
    """units: driver units of bits 0 up, then of the dither unit"""
    if len(units) != floor.drivers or min(units) < 1:
        raise KrailError(f"driver units {units} for the {floor.drivers} drivers of the array")
    t = Tiler(floor, driver_nmos, driver_pmos)
    g = Geometry(floor, units)
    unit = t.device("unit", floor.unit_width)
    dummy = t.device("dummy", floor.unit_width, dummy=True)
    low = fine_bits(floor.unit_lsb)
    fines = {bit: t.device(f"fine{bit}", round(floor.lsb * 2**bit, 4)) for bit in range(low)}
    dither = t.device("dither", floor.lsb)
    driver = t.driver()
    ring = t.ring(g.ring_x1 - g.ring_x0 - 2 * RING_WIDTH, g.ring_y1 - g.ring_y0 - 2 * RING_WIDTH)
    top = Canvas(t.layout, "krail_passarray")
    half = STRIPE_WIDTH / 2

    # slots and their gate stubs
    reach = {}
    for (row, column), slot in sorted(floor.slots.items()):
        x, y = g.slot_origin(row, column)
        if slot.kind == "dummy":
            top.place(dummy, x, y)
            continue
        top.place({"unit": unit, "dither": dither}.get(slot.kind) or fines[slot.bit], x, y)
        track = y + track_y(floor, floor.tracks[row].index(slot.bit))
        t.gate_stub(top, x, y + ACT_Y0 + slot.width, track)
        key = (row, slot.bit)
        reach[key] = max(reach.get(key, 0.0), x + GATE_X)

    # gate tracks out to the bit lines
    line_top = {}
    for (row, bit), right in reach.items():
        _, y = g.slot_origin(row, 0)
        bottom = y + track_y(floor, floor.tracks[row].index(bit))
        centre = bottom + TRACK_WIDTH / 2
        bus = g.bus_x(bit)
        top.box("Metal2", bus - 0.145, bottom, right + 0.145, bottom + TRACK_WIDTH)
        top.box("Via2", bus - 0.095, centre - 0.095, bus + 0.095, centre + 0.095)
        line_top[bit] = max(line_top.get(bit, 0.0), centre + 0.145)

    # drivers and bit lines
    for index in range(len(g.row)):
        top.place(driver, g.unit_x(index), 0.0)
    for line in range(floor.drivers):
        bus = g.bus_x(line)
        top.box("Metal3", bus - half, DRIVER_HEIGHT - 0.5, bus + half, line_top[line])
    top.box("NWell", DRIVER_X0 - 0.30, 1.40 + driver_nmos + 0.50, g.row_width + 0.30, DRIVER_HEIGHT - 0.04)
    top.box("pSD", DRIVER_X0 - 0.10, 0.02, g.row_width + 0.10, 0.74)
    join_drivers(t, top, g)

    # driver supply joins the guard ring
    tie = DRIVER_HEIGHT - 0.64
    top.box("Metal1", g.bus_width - 0.1, tie - 0.02, g.ring_x0 + RING_WIDTH, tie + 0.38)
    top.box("Metal1", g.ring_x0, tie - 0.02, g.ring_x0 + RING_WIDTH, g.ring_y0 + RING_WIDTH)

    # guard ring in the array's n-well
    top.place(ring, g.ring_x0 + RING_WIDTH, g.ring_y0 + RING_WIDTH)
    well = RULES["nwell_over_nact"]
    top.box("NWell", g.ring_x0 - well, g.ring_y0 - well, g.ring_x1 + well, g.ring_y1 + well)

    # straps on metal4, metal5 and topmetal1
    stripes = g.stripes()
    for net, y0, y1 in g.straps:
        x1 = g.ring_x1 if net == "VIN" else g.x_slots + g.slots_width
        for metal in ("Metal4", "Metal5"):
            top.box(metal, g.x_slots, y0, x1, y1)
        for x in fit(x1 - g.x_slots, 0.42, 0.42, 0.5):
            xc = g.x_slots + x
            top.box("TopVia1", xc - 0.21, (y0 + y1) / 2 - 0.21, xc + 0.21, (y0 + y1) / 2 + 0.21)
        if net == "VIN":
            top.box("TopMetal1", 0.0, y0, g.ring_x1, y1)
        else:
            top.box("TopMetal1", SPINE + RULES["tm1_space"], y0, g.width, y1)
        for stripe_net, x, spans in stripes:
            if stripe_net != net:
                continue
            for low_y, high_y in spans:
                a, b = max(low_y, y0), min(high_y, y1)
                for y in fit(b - a, 0.19, 0.22, 0.06):
                    for via in ("Via3", "Via4"):
                        top.box(via, x - 0.095, a + y - 0.095, x + 0.095, a + y + 0.095)

        # ring taps under the input straps
        if net == "VIN":
            xr = g.ring_x1 - RING_WIDTH / 2
            for metal in ("Metal2", "Metal3"):
                top.box(metal, xr - 0.18, y0, xr + 0.18, y1)
            for y in fit(y1 - y0, 0.19, 0.22, 0.06):
                for via in ("Via1", "Via2", "Via3"):
                    top.box(via, xr - 0.095, y0 + y - 0.095, xr + 0.095, y0 + y + 0.095)

    # spines on topmetal1 and topmetal2
    spines = {"VIN": (0.0, 0.0, SPINE, g.ring_y1), "VOUT": (g.out_spine_x0, g.y_slots, g.width, g.y_slots + g.slots_height)}
    for net, (x0, y0, x1, y1) in spines.items():
        top.box("TopMetal1", x0, y0, x1, y1)
        top.box("TopMetal2", x0, y0, x1, y1)
        top.pin("TopMetal2", net, x0, y0, x1, y1)
        for y in fit(y1 - y0, 0.9, 1.06, 0.5):
            xc = (x0 + x1) / 2
            top.box("TopVia2", xc - 0.45, y0 + y - 0.45, xc + 0.45, y0 + y + 0.45)

    # pins of the driver row
    top.pin("Metal1", "VSS", DRIVER_X0, 0.18, DRIVER_X0 + 1.0, 0.58)
    top.pin("Metal1", "VGL", DRIVER_X0, 0.80, DRIVER_X0 + 1.0, 1.10)
    for line in range(floor.drivers):
        x = DRIVER_X0 + line * DRIVER_WIDTH + t.driver_input_x
        name = f"D[{line}]" if line < floor.bits else "D_DITHER"
        top.pin("Metal2", name, x - 0.10, 0.0, x + 0.10, 0.40)

    top.box("prBoundary", 0.0, 0.0, g.width, g.height)
    return t, top, g


def join_drivers(tiler, top, g):
    """Inputs and outputs of the driver units of each line, on tracks of the line across the row."""
    lines = g.joined_lines()
    middle = 1.40 + tiler.driver_nmos + 0.50
    output_y0 = middle + 0.45
    span = (len(lines) - 1) * JOIN_PITCH + JOIN_WIDTH
    if INPUT_JOIN_Y0 + span > middle - 0.15 - RULES["mx_space"] or output_y0 + span > DRIVER_HEIGHT - 0.20:
        raise KrailError(f"the joins of {len(lines)} driver lines with several units do not fit the driver row")
    places = {line: [] for line in lines}
    for index, line in enumerate(g.row):
        if line in places:
            places[line].append(g.unit_x(index))
    for k, line in enumerate(lines):
        xs = places[line]
        y_in = INPUT_JOIN_Y0 + k * JOIN_PITCH
        y_out = output_y0 + k * JOIN_PITCH
        first, last = xs[0], xs[-1]
        top.box("Metal3", first + tiler.driver_input_x - 0.145, y_in,
                last + tiler.driver_input_x + 0.145, y_in + JOIN_WIDTH)
        top.box("Metal4", first + tiler.driver_output_x - 0.145, y_out,
                last + tiler.driver_output_x + 0.145, y_out + JOIN_WIDTH)
        for x in xs:
            via_in = (x + tiler.driver_input_x, y_in + JOIN_WIDTH / 2)
            via_out = (x + tiler.driver_output_x, y_out + JOIN_WIDTH / 2)
            top.box("Via2", via_in[0] - 0.095, via_in[1] - 0.095, via_in[0] + 0.095, via_in[1] + 0.095)
            top.box("Via3", via_out[0] - 0.095, via_out[1] - 0.095, via_out[0] + 0.095, via_out[1] + 0.095)


def build(size_json, build_dir, bits=None):
    from krail.tile import lef

    size = read_size(size_json)
    passes = size["pass"]
    if bits is not None and bits != passes["bits"]:
        low, high = BITS
        if not low <= bits <= high:
            found = f"--bits {bits} is outside the {low} to {high} bits that the specification reader accepts"
        else:
            found = (f"--bits {bits} disagrees with the {passes['bits']}-bit array in {size_json} "
                     f"(the specification reader accepts {low} to {high} bits)")
        raise KrailError(f"{found}; an array of another width is sized from the specification, "
                         f"with pass.bits set and krail size dldo run, before it is tiled")
    from krail.cells import passarray as netlist

    floor = plan(passes["lsb_width_um"], passes["bits"], passes["unit_lsb"])
    counts, dither = netlist.driver_counts(size, passes["bits"])
    driver = size["driver"]
    tiler, top, geometry = build_layout(
        floor, counts + [dither], driver.get("nmos_width_um", DRIVER_NMOS), driver.get("pmos_width_um", DRIVER_PMOS)
    )

    gds = Path(build_dir) / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    for canvas in list(tiler.cells.values()) + [top]:
        options = db.SaveLayoutOptions()
        options.clear_cells()
        options.add_cell(canvas.cell.cell_index())
        tiler.layout.write(str(gds / f"{canvas.name}.gds"), options)

    netlist.write_passarray(size, Path(build_dir) / "netlist" / "krail_passarray.spice")
    lef.write(tiler.layout, top.cell, Path(build_dir) / "lef" / "krail_passarray.lef")
    print(f"krail tile: krail_passarray {geometry.width:.2f} x {geometry.height:.2f} um, {len(floor.slots)} slots, "
          f"{len(geometry.row)} driver units")
    return tiler, top, geometry


def read_size(path):
    return sizejson.read(path, "pass.lsb_width_um", "pass.bits", "pass.unit_lsb")


def wiring_estimate(lsb_width_um, bits=9, unit_lsb=8):
    """Series resistance of the VIN and VOUT wiring of the array, in ohms, as the tiler draws it.

    Each net is a spine feeding straps, straps feeding metal3 columns and columns feeding the devices.
    A conductor that delivers its current evenly along its length counts a third of its resistance.
    """
    floor = plan(lsb_width_um, bits, unit_lsb)
    g = Geometry(floor)
    stripes = g.stripes()
    units = sum(1 for slot in floor.slots.values() if slot.kind != "dummy")
    vias = len(fit(floor.unit_width + 0.13, 0.19, 0.22, 0.05))
    contacts = len(fit(floor.unit_width, 0.16, 0.18, 0.07))
    total = 0.0
    for net in ("VIN", "VOUT"):
        straps = [strap for strap in g.straps if strap[0] == net]
        columns = [stripe for stripe in stripes if stripe[0] == net]
        spine = parallel(SHEET["TopMetal1"], SHEET["TopMetal2"]) * (g.height / SPINE) / 3
        feed = SHEET["TopMetal1"] * (g.x_slots - SPINE) / STRAP
        across = parallel(SHEET["TopMetal1"], SHEET["Metal5"] / 2) * (g.slots_width / STRAP) / 3
        cuts = CUT["TopVia1"] / len(fit(g.slots_width, 0.42, 0.42, 0.5))
        strap = (feed + across + cuts) / len(straps)
        reach = (STRAP + STRAP_GAP) / 2
        conductance = 0.0
        for _, _, spans in columns:
            crossings = sum(
                1 for _, y0, y1 in straps for low, high in spans if min(high, y1) - max(low, y0) > 0.5
            )
            stack = CUT["Via3"] / 5 + CUT["Via4"] / 5
            conductance += 1.0 / (SHEET["Metal3"] * reach / STRIPE_WIDTH / 2 + stack / max(crossings, 1))
        column = 1.0 / conductance
        device = (CUT["Via1"] / vias + CUT["Via2"] / vias + 22.0 / contacts) / units
        total += spine + strap + column + device
    return round(total, 4)


def parallel(*sheets):
    return 1.0 / sum(1.0 / r for r in sheets)
