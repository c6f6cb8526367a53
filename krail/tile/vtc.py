from pathlib import Path

import klayout.db as db

from krail import vtc
from krail.errors import KrailError
from krail.tile import analog, lef
from krail.tile.analog import Matched, Over, Row

MIRROR_ROWS = 6
DIRECTION = {"PHI_REF": "OUTPUT", "PHI_OUT": "OUTPUT"}


def floorplans():
    """Rows of each cell, bottom up, by device name; an edit here follows a change of the netlist."""
    bits = range(vtc.TRIM_BITS)
    comparator = [
        Row(("dummy:xinr", "xinr", "xinl", "dummy:xinl", "xtail", "xin", "xnn*")),
        Row(("xlr", "xll", "xip", "xnp*")),
    ]
    top = [
        Row(("xref", "xmir*", "xkeep", "xwake", "xsn", "xrst*") + tuple(f"nmos:xt*{bit}" for bit in bits)
            + ("xsp",) + tuple(f"pmos:xt*{bit}" for bit in bits)),
        Matched(("xdio*", "xim2_*", "xim3_*", "xleg*", "xdum*"), rows=MIRROR_ROWS),
        Row(("xcref", "xcout")),
        Over(("xc1", "xc2"), row=-2),
    ]
    return {"krail_vtc_comparator": comparator, "krail_vtc": top}


def draw(sizes, plans=None):
    """Layout of krail_vtc and its comparator; returns the layout and the blocks by cell name."""
    plans = plans or floorplans()
    layout = db.Layout()
    layout.dbu = 0.001
    parts = analog.Parts(layout)
    blocks = {}
    cells = vtc.cells(sizes)
    for cell in cells:
        if cell.name not in plans:
            raise KrailError(f"no floorplan for {cell.name}")
        blocks[cell.name] = analog.draw(layout, parts, cell, plans[cell.name], blocks, pins=cell is cells[-1])
    top = blocks["krail_vtc"]
    top.canvas.box("prBoundary", 0.0, 0.0, top.width, top.height)
    return layout, blocks


def build(size_json, build_dir):
    sizes = vtc.read_sizes(size_json)
    layout, blocks = draw(sizes)
    top = blocks["krail_vtc"]
    build_dir = Path(build_dir)
    analog.write_gds(layout, top.canvas.cell, build_dir / "gds" / "krail_vtc.gds")
    vtc.write(sizes, build_dir / "netlist" / "krail_vtc.spice")
    lef.write(layout, top.canvas.cell, build_dir / "lef" / "krail_vtc.lef", DIRECTION)
    print(f"krail tile: krail_vtc {top.width:.2f} x {top.height:.2f} um, {top.width * top.height:.0f} um2, "
          f"{len(top.places)} parts")
    return layout, blocks
