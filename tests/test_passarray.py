import copy
import json
import math
from pathlib import Path

import klayout.db as db
import pytest

from krail import spec
from krail.cells import passarray as netlist
from krail.errors import KrailError
from krail.tile import passarray
from krail.tile.layers import LAYERS, PIN_DATATYPE, nm

LSB = 0.44
ARRAY = netlist.Array(9, 8, (1, 2, 4), {bit: 2 ** (bit - 3) for bit in range(3, 9)})
DRIVERS = netlist.driver_units(ARRAY, LSB)
UNITS = [DRIVERS["units_per_bit"][str(bit)] for bit in range(9)] + [DRIVERS["dither_units"]]


@pytest.fixture(scope="module")
def floor():
    return passarray.plan(LSB, 9, 8)


@pytest.fixture(scope="module")
def drawn(floor):
    tiler, top, geometry = passarray.build_layout(floor, UNITS)
    return tiler.layout, top.cell, geometry


def size_of(floor):
    counts = floor.units_per_bit()
    return {
        "pass": {
            "bits": 9, "length_um": 0.13, "lsb_width_um": LSB, "unit_lsb": 8, "unit_width_um": LSB * 8,
            "fine_widths_um": [LSB, 2 * LSB, 4 * LSB],
            "units_per_bit": {str(bit): count for bit, count in counts.items()},
        },
        "driver": {"nmos_width_um": 1.0, "pmos_width_um": 2.0, **copy.deepcopy(DRIVERS)},
    }


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def pins(layout, cell, name):
    index = layout.layer(LAYERS[name][0], PIN_DATATYPE)
    texts = [shape.text for shape in cell.shapes(index).each() if shape.is_text()]
    boxes = [shape.box for shape in cell.shapes(index).each() if shape.is_box()]
    return {text.string: next(box for box in boxes if box.contains(text.trans.disp.to_p())) for text in texts}


def spot(x, y):
    return db.Region(db.Box(nm(x) - 1, nm(y) - 1, nm(x) + 1, nm(y) + 1))


def joined(shapes, start, end):
    """whether one merged polygon of shapes holds both points, each x, y in um"""
    piece = shapes.merged().interacting(spot(*start))
    return piece.count() == 1 and piece.interacting(spot(*end)).count() == 1


def test_units_per_bit(floor):
    assert floor.units_per_bit() == {3: 1, 4: 2, 5: 4, 6: 8, 7: 16, 8: 32}
    fine = {s.bit: s.width for s in floor.slots.values() if s.kind == "fine"}
    assert fine == {0: LSB, 1: 2 * LSB, 2: 4 * LSB}


def test_dither_slot_mirrors_bit_0(floor):
    centre = floor.columns // 2
    dither = [slot for slot in floor.slots.values() if slot.kind == "dither"]
    assert [(slot.row, slot.column, slot.width) for slot in dither] == [(2, centre, LSB)]
    assert floor.slots[(0, centre)].kind == "fine" and floor.slots[(0, centre)].bit == 0
    assert dither[0].bit == floor.bits and floor.tracks[2][-1] == floor.bits


@pytest.mark.parametrize("bits, unit_lsb", [(4, 1), (6, 2), (4, 4), (7, 4), (5, 8), (12, 8)])
def test_dither_slot_kept_in_other_arrays(bits, unit_lsb):
    floor = passarray.plan(LSB, bits, unit_lsb)
    dither = [(slot.row, slot.column) for slot in floor.slots.values() if slot.kind == "dither"]
    assert dither == [(2, floor.columns // 2)]
    low = passarray.fine_bits(unit_lsb)
    assert floor.units_per_bit() == {bit: 2 ** (bit - low) for bit in range(low, bits)}


def test_every_centroid_near_the_centre(floor):
    centre_x = (floor.columns - 1) / 2 * passarray.PITCH_X
    centre_y = (passarray.ROWS - 1) / 2 * floor.pitch_y
    for bit in range(9):
        slots = [s for s in floor.slots.values() if s.bit == bit and s.kind != "dummy"]
        weight = sum(s.width for s in slots)
        x = sum(s.column * passarray.PITCH_X * s.width for s in slots) / weight
        y = sum(s.row * floor.pitch_y * s.width for s in slots) / weight
        assert abs(x - centre_x) <= passarray.PITCH_X + 1e-9, (bit, x, centre_x)
        assert abs(y - centre_y) <= floor.pitch_y + 1e-9, (bit, y, centre_y)


def test_dummies_surround_the_array(floor):
    for (row, column), slot in floor.slots.items():
        if row in (-1, passarray.ROWS) or column in (-1, floor.columns):
            assert slot.kind == "dummy", (row, column)
    assert len(floor.slots) == (passarray.ROWS + 2) * (floor.columns + 2)


def test_guard_ring_present(drawn):
    layout, top, geometry = drawn
    ring = layout.cell("krail_pa_guard_ring")
    assert ring is not None
    assert any(inst.cell_index == ring.cell_index() for inst in top.each_inst())
    tie = region(layout, ring, "Activ")
    polygons = list(tie.merged().each())
    assert len(polygons) == 1 and polygons[0].holes() == 1
    well = region(layout, top, "NWell")
    ring_box = db.Box(*(round(v * 1000) for v in (geometry.ring_x0, geometry.ring_y0, geometry.ring_x1, geometry.ring_y1)))
    assert (db.Region(ring_box) - well).is_empty()


def test_no_two_devices_overlap(drawn, floor):
    layout, top, _ = drawn
    active = db.Region()
    pieces = 0
    for inst in top.each_inst():
        child = layout.cell(inst.cell_index)
        if not child.name.startswith("krail_pa_") or child.name in ("krail_pa_guard_ring", "krail_pa_driver"):
            continue
        shapes = region(layout, child, "Activ").transformed(inst.cplx_trans)
        active += shapes
        pieces += shapes.count()
    assert pieces == len(floor.slots)
    assert active.merged().count() == pieces


def test_netlist_and_layout_agree_on_devices(drawn, floor):
    layout, top, _ = drawn
    gates = (region(layout, top, "GatPoly") & region(layout, top, "Activ")).merged().count()
    dummies = sum(1 for inst in top.each_inst() if layout.cell(inst.cell_index).name == "krail_pa_dummy")
    devices = [line for line in netlist.passarray_lines(size_of(floor)) if line.startswith("x")]
    assert gates - dummies == len(devices)


def test_dither_drawn_once_beside_the_fine_fingers(drawn, floor):
    layout, top, geometry = drawn
    centre = floor.columns // 2
    placed = [inst for inst in top.each_inst() if layout.cell(inst.cell_index).name == "krail_pa_dither"]
    assert len(placed) == 1
    x, y = geometry.slot_origin(2, centre)
    assert placed[0].trans.disp == db.Vector(nm(x), nm(y))
    below = next(inst for inst in top.each_inst() if layout.cell(inst.cell_index).name == "krail_pa_fine0")
    assert below.trans.disp == db.Vector(*map(nm, geometry.slot_origin(0, centre)))
    assert region(layout, layout.cell("krail_pa_dither"), "Activ").bbox().height() == nm(LSB)

    # its gate track runs from the tenth driver's line to the gate stub
    track = y + passarray.track_y(floor, floor.tracks[2].index(floor.bits)) + passarray.TRACK_WIDTH / 2
    bus = geometry.bus_x(floor.bits)
    assert joined(region(layout, top, "Metal2"), (bus, track), (x + passarray.GATE_X, track))
    assert joined(region(layout, top, "Metal3"), (bus, passarray.DRIVER_HEIGHT), (bus, track))
    drivers = [inst for inst in top.each_inst() if layout.cell(inst.cell_index).name == "krail_pa_driver"]
    assert len(drivers) == sum(UNITS)


def test_dither_pin_beside_the_bit_pins(drawn):
    layout, top, _ = drawn
    found = pins(layout, top, "Metal2")
    assert sorted(found) == sorted([f"D[{bit}]" for bit in range(9)] + ["D_DITHER"])
    last, dither = found["D[8]"], found["D_DITHER"]
    assert (dither.bottom, dither.top, dither.width()) == (0, last.top, last.width())
    assert dither.left - last.left == nm(passarray.DRIVER_WIDTH)


def test_netlist_dither_unit_and_port_order(floor):
    lines = netlist.passarray_lines(size_of(floor))
    assert lines[0] == (".subckt krail_passarray VIN VOUT VSS VGL D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] "
                        "D_DITHER")
    dither = [line for line in lines if line.split()[0] in ("xdnd_0", "xdpd_0", "xpd")]
    assert dither == [
        "xdnd_0 gd D_DITHER VGL VSS sg13_lv_nmos w=1u l=0.13u ng=1",
        "xdpd_0 gd D_DITHER VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1",
        "xpd VOUT gd VIN VIN sg13_lv_pmos w=0.44u l=0.13u ng=1",
    ]
    assert sum(" gd " in line for line in lines) == 3


def test_netlist_weights_are_the_bits_and_one_dither_lsb(floor):
    widths = {}
    for line in netlist.passarray_lines(size_of(floor)):
        if line.startswith("xp"):
            gate = line.split()[2]
            width = float(line.split("w=")[1].split("u")[0])
            widths[gate] = widths.get(gate, 0.0) + width
    assert widths.pop("gd") == pytest.approx(LSB)
    assert {gate: round(width / LSB) for gate, width in widths.items()} == {f"g{bit}": 2**bit for bit in range(9)}
    assert sum(widths.values()) == pytest.approx(511 * LSB)


def test_netlist_refuses_missing_units(floor):
    size = size_of(floor)
    del size["pass"]["units_per_bit"]["8"]
    with pytest.raises(KrailError, match="units for bits"):
        netlist.passarray_lines(size)
    with pytest.raises(KrailError, match="lacks"):
        netlist.passarray_lines({"pass": {}})


def test_size_json_without_the_lsb_width_fails(floor, tmp_path):
    size = size_of(floor)
    del size["pass"]["lsb_width_um"]
    with pytest.raises(KrailError, match="lacks what the netlister needs .*lsb_width_um"):
        netlist.passarray_lines(size)
    (tmp_path / "size.json").write_text('{"pass": {"bits": 9, "unit_lsb": 8}}')
    with pytest.raises(KrailError, match="lsb_width_um"):
        passarray.build(tmp_path / "size.json", tmp_path)


def test_size_json_missing_or_garbled(tmp_path):
    with pytest.raises(KrailError, match="no such file"):
        passarray.read_size(tmp_path / "size.json")
    (tmp_path / "size.json").write_text("{ not json")
    with pytest.raises(KrailError, match="not a size.json"):
        passarray.read_size(tmp_path / "size.json")


@pytest.mark.parametrize("bits, found", [
    (8, "--bits 8 disagrees with the 9-bit array in .* accepts 4 to 12 bits"),
    (4, "--bits 4 disagrees"),
    (12, "--bits 12 disagrees"),
    (3, "--bits 3 is outside the 4 to 12 bits that the specification reader accepts"),
    (13, "--bits 13 is outside the 4 to 12"),
    (0, "--bits 0 is outside"),
    (99, "--bits 99 is outside"),
    (-3, "--bits -3 is outside"),
])
def test_bits_disagree_names_the_range_and_the_way_to_size(tmp_path, bits, found):
    (tmp_path / "size.json").write_text('{"pass": {"lsb_width_um": 0.44, "bits": 9, "unit_lsb": 8}}')
    with pytest.raises(KrailError, match=found) as error:
        passarray.build(tmp_path / "size.json", tmp_path, bits=bits)
    assert "sized from the specification, with pass.bits set and krail size dldo run" in str(error.value)
    assert not (tmp_path / "gds").exists()


def test_bits_range_is_the_readers():
    assert spec.BITS == (4, 12)
    for bits in (3, 13):
        with pytest.raises(KrailError, match="pass.bits"):
            spec.integer(bits, "pass.bits", *spec.BITS)


# driver units

def test_driver_units_follow_the_gate_load():
    assert UNITS == [1, 1, 1, 1, 1, 2, 3, 6, 12, 1]
    for bit, units in enumerate(UNITS[:9]):
        gate = 2**bit * LSB
        assert gate / units <= netlist.GATE_PER_DRIVER_UM
        assert units == 1 or gate / (units - 1) > netlist.GATE_PER_DRIVER_UM


def test_netlist_repeats_the_driver_unit(floor):
    units = {}
    for line in netlist.passarray_lines(size_of(floor)):
        fields = line.split()
        if not fields[0].startswith(("xdn", "xdp")):
            continue
        assert "m=" not in line
        kind = fields[0][:3]
        device = ("VGL", "VSS", "sg13_lv_nmos", "w=1u") if kind == "xdn" else ("VIN", "VIN", "sg13_lv_pmos", "w=2u")
        assert tuple(fields[3:7]) == device
        units.setdefault((fields[1], fields[2]), []).append(kind)
    expected = {(f"g{bit}", f"D[{bit}]"): UNITS[bit] for bit in range(9)}
    expected[("gd", "D_DITHER")] = UNITS[9]
    assert {key: kinds.count("xdn") for key, kinds in units.items()} == expected
    assert {key: kinds.count("xdp") for key, kinds in units.items()} == expected


def net_of(extracted, layer, x, y):
    net = extracted.probe_net(layer, db.DPoint(x, y))
    return net.cluster_id if net else None


def extract_metals(layout, cell):
    extracted = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extracted.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("Metal2", "Via2", "Metal3", "Via3", "Metal4")}
    for name in ("Metal2", "Metal3", "Metal4"):
        extracted.connect(layers[name])
    for via, below, above in (("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4")):
        extracted.connect(layers[via], layers[below])
        extracted.connect(layers[via], layers[above])
    extracted.extract_netlist()
    return extracted, layers


def test_layout_joins_the_driver_units_of_each_bit(drawn, floor):
    layout, top, geometry = drawn
    extracted, layers = extract_metals(layout, top)
    tiler = passarray.Tiler(floor)
    tiler.driver()
    middle = 1.40 + passarray.DRIVER_NMOS + 0.50
    pin = pins(layout, top, "Metal2")
    places = [inst.trans.disp.x / 1000 for inst in top.each_inst()
              if layout.cell(inst.cell_index).name == "krail_pa_driver"]
    assert len(places) == sum(UNITS)

    outputs, inputs = {}, {}
    for x in places:
        out = net_of(extracted, layers["Metal3"], x + tiler.driver_output_x, middle + 0.30)
        into = net_of(extracted, layers["Metal2"], x + tiler.driver_input_x, middle - 0.30)
        outputs[out] = outputs.get(out, 0) + 1
        inputs[into] = inputs.get(into, 0) + 1

    for line in range(floor.drivers):
        name = f"D[{line}]" if line < floor.bits else "D_DITHER"
        box = pin[name]
        into = net_of(extracted, layers["Metal2"], box.center().x / 1000, box.center().y / 1000)
        out = net_of(extracted, layers["Metal3"], geometry.bus_x(line), passarray.DRIVER_HEIGHT + 0.5)
        assert inputs.pop(into) == UNITS[line], name
        assert outputs.pop(out) == UNITS[line], name
    assert not inputs and not outputs


def test_size_json_without_the_driver_units_fails(floor, tmp_path):
    for key in ("units_per_bit", "dither_units"):
        size = size_of(floor)
        del size["driver"][key]
        with pytest.raises(KrailError, match=f"no driver.{key}"):
            netlist.passarray_lines(size)
        (tmp_path / "size.json").write_text(json.dumps(size))
        with pytest.raises(KrailError, match=f"no driver.{key}"):
            passarray.build(tmp_path / "size.json", tmp_path)
        assert not (tmp_path / "gds").exists()


def test_size_json_with_driver_units_short_of_a_bit_fails(floor):
    size = size_of(floor)
    del size["driver"]["units_per_bit"]["8"]
    with pytest.raises(KrailError, match="driver units for bits"):
        netlist.passarray_lines(size)
    size = size_of(floor)
    size["driver"]["units_per_bit"]["0"] = 0
    with pytest.raises(KrailError, match="no driver unit"):
        netlist.passarray_lines(size)


def test_carry_bench_drives_every_port_and_prints_its_figures(floor):
    deck = (Path(__file__).resolve().parents[1] / "benches" / "carry.sp").read_text()
    ports = netlist.passarray_lines(size_of(floor))[0].split()[2:]
    instance = next(line.split() for line in deck.splitlines() if line.startswith("xdut"))
    assert instance[-1] == "krail_passarray" and len(instance) - 2 == len(ports)
    assert instance[1:5] == ["vin", "vout", "vss", "vgl"] and instance[5:14] == ["high"] + ["low"] * 8
    assert "xvgl vin vss vref ibias vgl krail_vgl" in deck
    for figure in ("carry_up_dip", "carry_down_bump", "carry_down_dip", "carry_up_bump"):
        assert f'echo "{figure} = $&{figure}"' in deck
