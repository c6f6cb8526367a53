import math
from pathlib import Path

import klayout.db as db

from krail.cells import vgl
from krail.tile import analog, lef
from krail.tile.analog import Matched, Row

DIRECTION = {"VREF": "INPUT", "IBIAS": "INPUT", "VGL": "OUTPUT"}
BIAS_ROWS = 3
CAPS_PER_ROW = 12


def floorplan(sizes):
    """Rows bottom up, by device name; an edit here follows a change of the netlist."""
    amplifier = Row(
        ("dummy:xinr", "xinr", "xinx", "dummy:xinx", "xnd", "xdown*")
        + ("dummy:xrep", "dummy:xrep", "xrep", "dummy:xrep", "dummy:xrep")
        + ("xldr", "xcrr", "xcrx", "xldx", "xturn", "xup*")
    )
    bias = Matched(("xbias", "xsink*", "xtail*"), rows=BIAS_ROWS)

    # the decoupling matches nothing, so it takes plain rows without dummies, filled evenly
    count = sizes["cap_units"]
    rows = math.ceil(count / CAPS_PER_ROW)
    per_row = math.ceil(count / rows)
    caps = [Row(tuple(f"xcap{k}" for k in range(first, min(count, first + per_row))))
            for first in range(0, count, per_row)]
    return [amplifier, bias] + caps


def draw(sizes, plan=None):
    layout = db.Layout()
    layout.dbu = 0.001
    parts = analog.Parts(layout)
    cell = vgl.vgl(sizes)
    block = analog.draw(layout, parts, cell, plan or floorplan(sizes), {}, pins=True)
    block.canvas.box("prBoundary", 0.0, 0.0, block.width, block.height)
    return layout, block


def build(size_json, build_dir):
    sizes = vgl.read_sizes(size_json)
    layout, block = draw(sizes)
    build_dir = Path(build_dir)
    analog.write_gds(layout, block.canvas.cell, build_dir / "gds" / f"{vgl.NAME}.gds")
    lef.write(layout, block.canvas.cell, build_dir / "lef" / f"{vgl.NAME}.lef", DIRECTION)
    vgl.write(sizes, build_dir / "netlist" / f"{vgl.NAME}.spice")
    print(f"krail tile: {vgl.NAME} {block.width:.2f} x {block.height:.2f} um, {block.width * block.height:.0f} um2, "
          f"{len(block.places)} parts")
    return layout, block
