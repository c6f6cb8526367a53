from pathlib import Path

import klayout.db as db

from krail.cells import vgl
from krail.tile import analog, lef
from krail.tile.analog import Matched, Row

DIRECTION = {"VREF": "INPUT", "IBIAS": "INPUT", "VGL": "OUTPUT"}


def floorplan():
    """Rows bottom up, by device name; an edit here follows a change of the netlist."""
    return [
        Matched(("xbias", "xsink*", "xtail*"), rows=2),
        Row(("dummy:xinr", "xinr", "xinx", "dummy:xinx", "xnd", "xdown*")),
        Row(("dummy:xrep", "dummy:xrep", "xrep", "dummy:xrep", "dummy:xrep")),
        Row(("xldr", "xcrr", "xcrx", "xldx", "xturn", "xup*")),
        Matched(("xcap*",), rows=7),
    ]


def draw(sizes, plan=None):
    layout = db.Layout()
    layout.dbu = 0.001
    parts = analog.Parts(layout)
    cell = vgl.vgl(sizes)
    block = analog.draw(layout, parts, cell, plan or floorplan(), {}, pins=True)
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
