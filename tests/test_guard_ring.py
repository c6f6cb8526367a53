import importlib.util
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from krail.cells.passarray import Array, driver_units
from krail.tile import passarray
from krail.tile.layers import LAYERS, PIN_DATATYPE, Canvas, nm

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("guard_ring", ROOT / "rules" / "guard_ring.py")
guard_ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_ring)

CASES = ROOT / "tests" / "cases" / "guard_ring" / "cases.toml"
GAP = passarray.RING_GAP
WIDTH = passarray.RING_WIDTH
PITCH_Y = 2.5
COLUMNS = 2
CONTACT_X = 1.7
FEED_X = 0.4
DRIVERS = driver_units(Array(9, 8, (1, 2, 4), {bit: 2 ** (bit - 3) for bit in range(3, 9)}), 0.44)
UNITS = [DRIVERS["units_per_bit"][str(bit)] for bit in range(9)] + [DRIVERS["dither_units"]]


def write_ring(path, gap=GAP, width=WIDTH, gaps=None, narrowed=None, recess=None, notch=None, openings=(),
               layer="Activ", contact="over", feed="over", label="inside", well=True, rows=2):
    """Pass units as the tiler draws them, in slots of 1.10 by 2.50 um, two columns by rows, with a tie ring around."""
    floor = passarray.Floorplan(lsb=0.125, bits=5, unit_lsb=8, columns=COLUMNS, pitch_y=PITCH_Y)
    tiler = passarray.Tiler(floor)
    layout = tiler.layout
    unit = tiler.device("unit", 1.0)
    top = Canvas(layout, "krail_passarray")
    for row in range(rows):
        for column in range(COLUMNS):
            top.place(unit, column * passarray.PITCH_X, row * PITCH_Y)
    across, up = COLUMNS * passarray.PITCH_X, rows * PITCH_Y

    # ring band, each side at its own gap from the slots
    spacing = {"left": gap, "right": gap, "bottom": gap, "top": gap} | (gaps or {})
    inner = (-spacing["left"], -spacing["bottom"], across + spacing["right"], up + spacing["top"])
    outer = (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)

    def stretch(side, along, near, far):
        """Part of one side: along is a centre and length (length 0 for the side between the corners),
        near and far the depth out from the inner edge."""
        centre, length = along
        upright = side in ("left", "right")
        if length:
            low, high = centre - length / 2, centre + length / 2
        else:
            low, high = (inner[1], inner[3]) if upright else (inner[0], inner[2])
        x0, y0, x1, y1 = {
            "left": (inner[0] - far, low, inner[0] - near, high),
            "right": (inner[2] + near, low, inner[2] + far, high),
            "bottom": (low, inner[1] - far, high, inner[1] - near),
            "top": (low, inner[3] + near, high, inner[3] + far),
        }[side]
        return db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def middle(side):
        return up / 2 if side in ("left", "right") else across / 2

    ring = db.Region(db.Box(*map(nm, outer))) - db.Region(db.Box(*map(nm, inner)))
    if narrowed:
        side, kept, length = narrowed
        ring -= stretch(side, (middle(side), length), kept, width + 0.1)
    if recess:
        side, depth, length = recess
        ring -= stretch(side, (middle(side), length), 0.0, depth)
    if notch:
        corner, size = notch
        x = outer[0] if "left" in corner else outer[2] - size
        y = outer[1] if "bottom" in corner else outer[3] - size
        ring -= db.Region(db.Box(nm(x), nm(y), nm(x + size), nm(y + size)))
    for side, size, centre in openings:
        ring -= stretch(side, (centre, size), -0.01, width + 0.1)
    for name in (layer, "Metal1"):
        top.cell.shapes(top.layer(name)).insert(ring)
    if well:
        top.box("NWell", outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)

    # a contact on the bottom side, or just below it, touching its edge
    if contact == "over":
        y = inner[1] - width / 2
        top.box("Cont", CONTACT_X - 0.08, y - 0.08, CONTACT_X + 0.08, y + 0.08)
    elif contact == "beside":
        top.box("Cont", CONTACT_X - 0.08, outer[1] - 0.16, CONTACT_X + 0.08, outer[1])
        top.box("Metal1", CONTACT_X - 0.15, outer[1] - 0.24, CONTACT_X + 0.15, outer[1] + 0.1)

    # a metal1 feed from a VIN pin below the ring
    reach = {"over": outer[1] + width / 2, "abutting": outer[1], "corner": outer[1], "apart": outer[1] - 0.5}[feed]
    feed_x = outer[0] - 0.2 if feed == "corner" else FEED_X
    end = outer[1] - 2.0
    top.box("Metal1", feed_x - 0.2, end, feed_x + 0.2, reach)
    top.box("Metal1", feed_x - 0.2, end, feed_x + 0.2, end + 0.4, PIN_DATATYPE)
    x, y = {"inside": (feed_x, end + 0.2), "edge": (feed_x, end), "beside": (feed_x + 0.5, end + 0.2)}[label]
    top.cell.shapes(top.layer("Metal1", PIN_DATATYPE)).insert(db.Text("VIN", db.Trans(nm(x), nm(y))))
    layout.write(str(path))
    return path


def cases():
    found = []
    for case in tomllib.loads(CASES.read_text())["case"]:
        marks = [pytest.mark.xfail(strict=True, reason=case["known_miss"])] if "known_miss" in case else []
        found.append(pytest.param(case, id=case["name"], marks=marks))
    return found


@pytest.mark.parametrize("case", cases())
def test_case(case, tmp_path):
    drawing = {key: value for key, value in case.items() if key not in ("name", "verdict", "says", "known_miss")}
    path = write_ring(tmp_path / f"{case['name']}.gds", **drawing)
    assert case["verdict"] in ("pass", "fail")
    if case["verdict"] == "pass":
        assert re.search(case["says"], guard_ring.check(path))
    else:
        with pytest.raises(guard_ring.RingError, match=case["says"]):
            guard_ring.check(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(guard_ring.RingError, match="no such GDS"):
        guard_ring.check(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(guard_ring.RingError, match="unreadable"):
        guard_ring.check(path)


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(guard_ring.RingError, match="unreadable"):
        guard_ring.check(path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(guard_ring.RingError, match="no cell"):
        guard_ring.check(write_ring(tmp_path / "ring.gds"), cell_name="krail_other")


def test_command_exit_codes(tmp_path, capsys):
    assert guard_ring.main([str(write_ring(tmp_path / "good.gds"))]) == 0
    assert guard_ring.main([str(write_ring(tmp_path / "bad.gds", openings=[("left", 1.0, 2.5)]))]) == 1
    assert "guard ring: FAIL" in capsys.readouterr().out


# the array as tiled

def draw_array(path, flatten=False):
    tiler, top, geometry = passarray.build_layout(passarray.plan(0.44, 9, 8), UNITS)
    if flatten:
        top.cell.flatten(True)
    tiler.layout.write(str(path))
    return tiler.layout, top.cell, geometry


def slots_of(geometry):
    g = geometry
    return db.Box(nm(g.x_slots), nm(g.y_slots), nm(g.x_slots + g.slots_width), nm(g.y_slots + g.slots_height))


@pytest.mark.parametrize("flatten", [False, True], ids=["hierarchical", "flattened"])
def test_drawn_array_passes(tmp_path, flatten):
    layout, cell, geometry = draw_array(tmp_path / "krail_passarray.gds", flatten)
    assert guard_ring.slot_field(layout, cell) == slots_of(geometry)
    verdict = guard_ring.check(tmp_path / "krail_passarray.gds")
    assert "closed n-well tie ring at VIN, gaps left 0.600, right 0.600, bottom 0.600, top 0.600 um" in verdict


def test_opening_in_the_drawn_ring_is_named(tmp_path):
    path = tmp_path / "krail_passarray.gds"
    layout, cell, g = draw_array(path, flatten=True)
    activ = cell.shapes(layout.layer(*LAYERS["Activ"]))
    cut = db.Box(nm(g.x_slots + 10.0), nm(g.ring_y1 - 1.0), nm(g.x_slots + 10.5), nm(g.ring_y1 + 1.0))
    kept = db.Region(activ) - db.Region(cut)
    activ.clear()
    activ.insert(kept)
    layout.write(str(path))
    x0, x1, y0, y1 = (f"{value:.3f}" for value in (g.x_slots + 10.0, g.x_slots + 10.5, g.ring_y1 - WIDTH, g.ring_y1))
    with pytest.raises(guard_ring.RingError) as caught:
        guard_ring.check(path)
    assert str(caught.value) == (
        f"krail_passarray: the n-well tie ring is open, gap of 0.500 um on the top at ({x0}, {y0}) to ({x1}, {y1})")


def test_planted_fault_is_caught(tmp_path):
    for folder in ("krail", "rules"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "guard_ring.patch")], cwd=tmp_path, check=True)
    draw = ("from krail.tile import passarray; "
            f"tiler, _, _ = passarray.build_layout(passarray.plan(0.44, 9, 8), {UNITS}); "
            "tiler.layout.write('krail_passarray.gds')")
    subprocess.run([sys.executable, "-c", draw], cwd=tmp_path, check=True)
    result = subprocess.run([sys.executable, "rules/guard_ring.py", "krail_passarray.gds"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "guard ring: FAIL krail_passarray: no n-well tie ring around the slots" in result.stdout
