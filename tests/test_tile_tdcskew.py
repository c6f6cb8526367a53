import json
import re
from collections import Counter

import klayout.db as db
import pytest

from krail.cells import tdcskew
from krail.errors import KrailError
from krail.tile import analog
from krail.tile import tdcskew as tile


@pytest.fixture(scope="module")
def block():
    _, block = tile.draw(tdcskew.SIZES)
    return block


def drawn_names(block):
    return Counter(item.name for _, items in block.stack.plan.rows for item in items
                   if not item.name.startswith("dummy"))


def centre(block, pattern):
    points = [xy for name, xy in block.places.items() if re.match(pattern, name)]
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def test_every_device_is_drawn_once(block):
    names = drawn_names(block)
    assert set(names) == {part.name for part in tdcskew.tdcskew(tdcskew.SIZES).parts}
    assert set(names.values()) == {1}
    assert set(names) <= set(block.places)


# a listed miss (signoff/pending, krail:cell:krail_tdcskew:mirror_centre): with the mirror in three rows the
# diode and its load sit 0.19 um off the sinks' centre in y at 24 sink units
@pytest.mark.xfail(strict=True, reason="the diode and the load sit off the sinks' centre in three rows")
def test_mirror_units_share_a_centre_between_dummies(block):
    pitch = max(p.part.width for row in block.stack.rows for p in row["placed"]
                if p.item is not None and p.item.name.startswith("xsink")) + analog.GAP
    # the diode and the single load unit pair up in mirrored slots, one slot from the centre
    sink = centre(block, "xsink")
    pair = centre(block, "xbias|xload")
    assert pair == pytest.approx(sink, abs=0.01)
    for prefix in ("xbias", "xload"):
        other = centre(block, prefix)
        assert abs(other[0] - sink[0]) < 1.5 * pitch and abs(other[1] - sink[1]) < 1.5 * pitch, prefix
    for kind, row in block.stack.plan.rows:
        if kind in ("matched", "flipped"):
            assert row[0].name.startswith("dummy") and row[-1].name.startswith("dummy")
            assert row[0].d == row[0].g == row[0].s == "VSS"


def test_ramp_node_is_kept_clear(block):
    trunks = block.stack.trunks
    others = [x for net, x in trunks.items() if net != tile.RAMP]
    assert min(abs(x - trunks[tile.RAMP]) for x in others) > analog.QUIET_REACH * analog.LANE


def test_build_writes_the_cell_its_abstract_and_netlist(tmp_path, capsys):
    (tmp_path / "size.json").write_text(json.dumps({"tdcskew": {"sizes": dict(tdcskew.SIZES)}}))
    tile.build(tmp_path / "size.json", tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{tdcskew.NAME}.gds"))
    (top,) = layout.top_cells()
    labels = [shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each()
              if shape.is_text()]
    assert top.name == tdcskew.NAME
    assert sorted(labels) == sorted(tdcskew.PORTS)

    # the area printed is the boundary's and the abstract's
    width, height, area = map(float, re.search(r"([\d.]+) x ([\d.]+) um, (\d+) um2", capsys.readouterr().out).groups())
    boundary = top.bbox_per_layer(layout.find_layer(189, 0))
    assert (boundary.width() / 1000, boundary.height() / 1000) == pytest.approx((width, height), abs=0.005)
    assert area == pytest.approx(width * height, abs=1)
    text = (tmp_path / "lef" / f"{tdcskew.NAME}.lef").read_text()
    assert f"SIZE {width:.3f} BY {height:.3f} ;" in text

    for port, direction, use in (("IN", "INPUT", "SIGNAL"), ("OUT", "OUTPUT", "SIGNAL"), ("IBIAS", "INPUT", "SIGNAL"),
                                 ("VIN", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")):
        assert f"PIN {port}\n    DIRECTION {direction} ;\n    USE {use} ;" in text
    assert (tmp_path / "netlist" / f"{tdcskew.NAME}.spice").read_text().count(".subckt") == 1


def test_missing_or_garbled_size_json_fails(tmp_path):
    with pytest.raises(KrailError, match="no such file"):
        tile.build(tmp_path / "size.json", tmp_path)
    (tmp_path / "size.json").write_text("{")
    with pytest.raises(KrailError, match="not a size.json"):
        tile.build(tmp_path / "size.json", tmp_path)
    (tmp_path / "size.json").write_text(json.dumps({"vtc": {"sizes": {}}}))
    with pytest.raises(KrailError, match="no tdcskew.sizes"):
        tile.build(tmp_path / "size.json", tmp_path)
    (tmp_path / "size.json").write_text(json.dumps({"tdcskew": {"sizes": {"sink_units": 50}}}))
    with pytest.raises(KrailError, match="lack"):
        tile.build(tmp_path / "size.json", tmp_path)
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("sink_units, load_units", [(30, 1), (90, 2)])
def test_floorplan_draws_over_the_sizing_range(sink_units, load_units):
    sizes = dict(tdcskew.SIZES, sink_units=sink_units, load_units=load_units)
    _, block = tile.draw(sizes)
    assert set(drawn_names(block)) == {part.name for part in tdcskew.tdcskew(sizes).parts}
    assert max(block.width, block.height) < 1.6 * min(block.width, block.height)


def test_small_parts_are_refused_before_drawing():
    with pytest.raises(KrailError, match="under the TopMetal1 width"):
        tile.draw(dict(tdcskew.SIZES, cap_w=2.0, cap_l=2.0))
    with pytest.raises(KrailError, match="metal2 space"):
        tile.draw(dict(tdcskew.SIZES, logic_n=0.3))
