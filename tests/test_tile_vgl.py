import json
from collections import Counter

import klayout.db as db
import pytest

from krail.cells import vgl
from krail.errors import KrailError
from krail.tile import analog
from krail.tile import vgl as tile


@pytest.fixture(scope="module")
def block():
    _, block = tile.draw(vgl.SIZES)
    return block


def drawn_names(block):
    return Counter(item.name for _, items in block.stack.plan.rows for item in items
                   if not item.name.startswith("dummy"))


def test_every_device_is_drawn_once(block):
    names = drawn_names(block)
    assert set(names) == {part.name for part in vgl.vgl(vgl.SIZES).parts}
    assert set(names.values()) == {1}
    assert set(names) <= set(block.places)


def test_replica_has_dummies_on_both_sides(block):
    replica = next(part for part in vgl.vgl(vgl.SIZES).parts if part.name == "xrep")
    (row,) = [row for row in block.stack.rows if any(p.item == replica for p in row["placed"])]
    placed = row["placed"]
    k = next(k for k, p in enumerate(placed) if p.item == replica)
    for neighbour in (placed[k - 1], placed[k + 1]):
        dummy = neighbour.item
        assert dummy is not None and dummy.name.startswith("dummy")
        assert dummy.d == dummy.g == dummy.s == dummy.b == "VIN"
        assert (dummy.kind, dummy.w, dummy.l) == (replica.kind, replica.w, replica.l)


def test_bias_units_share_a_centre():
    # an even sink count leaves the diode alone in the matched array
    for sink_units in (20, 21):
        _, block = tile.draw(dict(vgl.SIZES, sink_units=sink_units))
        pitch = max(p.part.width for row in block.stack.rows for p in row["placed"]
                    if p.item is not None and p.item.name.startswith("xsink")) + analog.GAP

        def centre(prefix):
            points = [xy for name, xy in block.places.items() if name.startswith(prefix)]
            return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)

        sink = centre("xsink")
        for prefix in ("xtail", "xbias"):
            other = centre(prefix)
            assert abs(other[0] - sink[0]) < pitch and abs(other[1] - sink[1]) < pitch, prefix


def test_ports_are_labelled_and_the_abstract_written(tmp_path):
    (tmp_path / "size.json").write_text(json.dumps({"vgl": {"sizes": dict(vgl.SIZES)}}))
    tile.build(tmp_path / "size.json", tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{vgl.NAME}.gds"))
    (top,) = layout.top_cells()
    labels = [shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each()
              if shape.is_text()]
    assert top.name == vgl.NAME
    assert sorted(labels) == sorted(vgl.PORTS)
    text = (tmp_path / "lef" / f"{vgl.NAME}.lef").read_text()
    for port in vgl.PORTS:
        assert f"PIN {port}\n" in text
    assert "PIN VGL\n    DIRECTION OUTPUT" in text
    assert "PIN VIN\n    DIRECTION INOUT ;\n    USE POWER" in text
    assert (tmp_path / "netlist" / f"{vgl.NAME}.spice").read_text().count(".subckt") == 1


def test_size_json_without_vgl_sizes_fails(tmp_path):
    for size in ({"vtc": {"sizes": {}}}, {"vgl": {}}):
        (tmp_path / "size.json").write_text(json.dumps(size))
        with pytest.raises(KrailError, match="no vgl.sizes"):
            tile.build(tmp_path / "size.json", tmp_path)
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("sink_units", [18, 26])
@pytest.mark.parametrize("cap_units", [40, 100])
def test_floorplan_draws_over_the_sizing_range(sink_units, cap_units):
    sizes = dict(vgl.SIZES, sink_units=sink_units, cap_units=cap_units)
    _, block = tile.draw(sizes)
    assert set(drawn_names(block)) == {part.name for part in vgl.vgl(sizes).parts}
    assert max(block.width, block.height) < 1.6 * min(block.width, block.height)
