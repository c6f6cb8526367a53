import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from krail.tile import passarray
from krail.tile.layers import LAYERS, PIN_DATATYPE

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("guard_ring", ROOT / "rules" / "guard_ring.py")
guard_ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_ring)

GAP = passarray.RING_GAP
WIDTH = passarray.RING_WIDTH


def um(value):
    return int(round(value * 1000))


def write_ring(path, gap=GAP, width=WIDTH, opening=0.0, layer="Activ", tied=True):
    """A pass unit of 2 x 4 um with a tie ring around it, as the tiler would draw it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("krail_passarray")
    unit = layout.create_cell(passarray.PREFIX + "unit")

    def box(cell, name, x0, y0, x1, y1, datatype=None):
        number, default = LAYERS[name]
        cell.shapes(layout.layer(number, default if datatype is None else datatype)).insert(
            db.Box(um(x0), um(y0), um(x1), um(y1)))

    box(unit, "Activ", 0.5, 0.5, 1.5, 3.5)
    box(unit, "pSD", 0.0, 0.0, 2.0, 4.0)
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans()))

    inner, outer = gap, gap + width
    ring = db.Region(db.Box(um(-outer), um(-outer), um(2 + outer), um(4 + outer)))
    ring -= db.Region(db.Box(um(-inner), um(-inner), um(2 + inner), um(4 + inner)))
    if opening:
        ring -= db.Region(db.Box(um(-outer - 1), um(2 - opening / 2), um(-inner + 0.01), um(2 + opening / 2)))
    for name in (layer, "Metal1"):
        number, datatype = LAYERS[name]
        layout.cell(top.cell_index()).shapes(layout.layer(number, datatype)).insert(ring)
    box(top, "Cont", -inner - width / 2 - 0.08, 3.0, -inner - width / 2 + 0.08, 3.16)
    box(top, "NWell", -outer - 0.3, -outer - 0.3, 2 + outer + 0.3, 4 + outer + 0.3)

    # a metal1 pin beside the ring, joined to it when tied
    reach = -outer if tied else -outer - 0.5
    box(top, "Metal1", -outer - 2.0, 1.0, reach, 1.4)
    box(top, "Metal1", -outer - 2.0, 1.0, -outer - 1.6, 1.4, PIN_DATATYPE)
    number, _ = LAYERS["Metal1"]
    top.shapes(layout.layer(number, PIN_DATATYPE)).insert(db.Text("VIN", db.Trans(um(-outer - 1.8), um(1.2))))
    layout.write(str(path))
    return path


def test_closed_ring_passes(tmp_path):
    assert "closed" in guard_ring.check(write_ring(tmp_path / "ring.gds"))


def test_gap_just_wider_than_allowed_fails(tmp_path):
    with pytest.raises(guard_ring.RingError, match="gap wider"):
        guard_ring.check(write_ring(tmp_path / "ring.gds", gap=GAP + 0.01))


def test_gap_just_narrower_passes(tmp_path):
    assert "closed" in guard_ring.check(write_ring(tmp_path / "ring.gds", gap=GAP - 0.01))


def test_opening_fails_and_names_it(tmp_path):
    with pytest.raises(guard_ring.RingError, match=r"krail_passarray: the n-well tie ring is open, gap of 0\.400 um"):
        guard_ring.check(write_ring(tmp_path / "ring.gds", opening=0.4))


def test_ring_narrower_than_promised_fails(tmp_path):
    with pytest.raises(guard_ring.RingError, match="narrower"):
        guard_ring.check(write_ring(tmp_path / "ring.gds", width=WIDTH - 0.01))


def test_ring_on_the_wrong_layer_fails(tmp_path):
    with pytest.raises(guard_ring.RingError, match="open"):
        guard_ring.check(write_ring(tmp_path / "ring.gds", layer="GatPoly"))


def test_ring_not_at_vin_fails(tmp_path):
    with pytest.raises(guard_ring.RingError, match="not connected to VIN"):
        guard_ring.check(write_ring(tmp_path / "ring.gds", tied=False))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(guard_ring.RingError, match="no such GDS"):
        guard_ring.check(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(guard_ring.RingError, match="unreadable"):
        guard_ring.check(path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(guard_ring.RingError, match="no cell"):
        guard_ring.check(write_ring(tmp_path / "ring.gds"), cell_name="krail_other")


def test_command_exit_codes(tmp_path, capsys):
    assert guard_ring.main([str(write_ring(tmp_path / "good.gds"))]) == 0
    assert guard_ring.main([str(write_ring(tmp_path / "bad.gds", opening=1.0))]) == 1
    assert "guard ring: FAIL" in capsys.readouterr().out


def test_drawn_array_passes(tmp_path):
    floor = passarray.plan(0.44, 9, 8)
    tiler, top, _ = passarray.build_layout(floor)
    path = tmp_path / "krail_passarray.gds"
    tiler.layout.write(str(path))
    assert "closed" in guard_ring.check(path)
