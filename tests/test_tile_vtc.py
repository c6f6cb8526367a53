import json

import klayout.db as db
import pytest

from krail.cells import vtc
from krail.errors import KrailError
from krail.tile import analog
from krail.tile import vtc as tile


@pytest.fixture(scope="module")
def blocks():
    _, blocks = tile.draw(vtc.SIZES)
    return blocks


def with_parts(cell, parts):
    return vtc.Subckt(cell.name, cell.ports, tuple(parts))


def test_floorplan_refuses_a_device_it_does_not_place():
    top = vtc.cells(vtc.SIZES)[-1]
    extra = vtc.nmos("xspare", "PB", "VSS", "VSS", 1.0, 0.13)
    with pytest.raises(KrailError, match="places no xspare"):
        analog.Plan(with_parts(top, top.parts + (extra,)), tile.floorplans()["krail_vtc"])


def test_floorplan_refuses_a_device_placed_twice():
    plans = tile.floorplans()
    comparator = vtc.cells(vtc.SIZES)[0]
    rows = plans["krail_vtc_comparator"] + [analog.Row(("xtail0",))]
    with pytest.raises(KrailError, match="xtail0 is placed twice"):
        analog.Plan(comparator, rows)


def test_mirror_centroids_agree(blocks):
    top = blocks["krail_vtc"]
    plan = top.stack.plan
    pitch = max(p.part.width for row in top.stack.rows for p in row["placed"] if p.item is not None
                and p.item.name.startswith("xim2_")) + analog.GAP

    def centroid(prefix):
        points = [xy for name, xy in top.places.items() if name.startswith(prefix)]
        return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)

    ramp, out = centroid("xim2_"), centroid("xim3_")
    assert abs(ramp[0] - out[0]) < pitch and abs(ramp[1] - out[1]) < pitch
    assert len(plan.grids) == 1
    rows = {row for row, _ in plan.grids[0][3]}
    assert len(rows) == tile.MIRROR_ROWS


def test_matched_array_has_dummies_at_the_row_ends(blocks):
    stack = blocks["krail_vtc"].stack
    for kind, row in stack.plan.rows:
        if kind in ("matched", "flipped"):
            assert row[0].name.startswith("dummy") and row[-1].name.startswith("dummy")
            assert row[0].d == row[0].g == row[0].s == "VIN"


def test_ports_are_labelled_and_the_layout_written(tmp_path):
    size = {"vtc": {"sizes": dict(vtc.SIZES)}}
    (tmp_path / "size.json").write_text(json.dumps(size))
    layout, blocks = tile.build(tmp_path / "size.json", tmp_path)
    assert (tmp_path / "gds" / "krail_vtc.gds").is_file()
    text = (tmp_path / "lef" / "krail_vtc.lef").read_text()
    for port in vtc.ports():
        assert f"PIN {port}\n" in text
    assert "PIN PHI_OUT\n    DIRECTION OUTPUT" in text
    assert "PIN CK\n    DIRECTION INPUT" in text
    text = (tmp_path / "lef" / "krail_vtc_comparator.lef").read_text()
    assert "PIN PHI\n    DIRECTION OUTPUT" in text
    assert (tmp_path / "netlist" / "krail_vtc_comparator.spice").read_text().count(".subckt") == 1


def test_comparator_gds_labels_its_ports_alone(tmp_path):
    size = {"vtc": {"sizes": dict(vtc.SIZES)}}
    (tmp_path / "size.json").write_text(json.dumps(size))
    tile.build(tmp_path / "size.json", tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "krail_vtc_comparator.gds"))
    (top,) = layout.top_cells()
    labels = [shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each()
              if shape.is_text()]
    assert top.name == "krail_vtc_comparator"
    assert sorted(labels) == sorted(vtc.comparator(vtc.SIZES).ports)


def test_missing_or_garbled_size_json_fails(tmp_path):
    with pytest.raises(KrailError, match="no such file"):
        tile.build(tmp_path / "size.json", tmp_path)
    (tmp_path / "size.json").write_text("{")
    with pytest.raises(KrailError, match="not a size.json"):
        tile.build(tmp_path / "size.json", tmp_path)
    assert not (tmp_path / "gds").exists()
