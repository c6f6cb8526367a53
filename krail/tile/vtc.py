from pathlib import Path

import klayout.db as db

from krail.cells import vtc
from krail.errors import KrailError
from krail.tile import analog, lef
from krail.tile.analog import Matched, Over, Row

MIRROR_ROWS = 6
COMPARATOR = "krail_vtc_comparator"
DIRECTION = {"PHI_REF": "OUTPUT", "PHI_OUT": "OUTPUT", "PHI": "OUTPUT"}


def floorplans():
    """Rows of each cell, bottom up, by device name; an edit here follows a change of the netlist."""
    bits = range(vtc.TRIM_BITS)
    comparator = [
        Row(("xtail*", "xnn*")),
        Row(("dummy:xinr", "xinr", "xinl", "dummy:xinl", "xsn*")),
        Row(("dummy:xmr0", "xmr0", "xml0", "xml1", "xmr1", "xmr2", "xml2", "dummy:xml2")),
        Row(("dummy:xsr0", "xsr0", "xsl0", "xsl1", "xsr1", "xsr2", "xsl2", "dummy:xsl2", "xsp")),
        Row(("xcr", "xcl", "xnp*")),
    ]

    # the bias in two rows, the short devices first, so that neither is wider than the mirror array
    top = [
        Row(("xwake", "xsln") + tuple(f"nmos:xt*{bit}" for bit in bits) + ("xrst*",)
            + ("xslp", "xpf", "xpc") + tuple(f"pmos:xt*{bit}" for bit in bits)),
        Row(("xref", "xmir*", "xkeep", "xnb", "xpfs*", "xpcs")),
        Matched(("xdio*", "xim2_*", "xim3_*", "xleg*", "xdum*", "xnbs"), rows=MIRROR_ROWS),
        Row(("xcref", "xcout")),
        Over(("xc1", "xc2"), row=-2),
    ]
    return {COMPARATOR: comparator, "krail_vtc": top}


def draw(sizes, plans=None):
    """Layout of krail_vtc and its comparator, each with its ports labelled; returns the layout and the
    blocks by cell name."""
    plans = plans or floorplans()
    layout = db.Layout()
    layout.dbu = 0.001
    parts = analog.Parts(layout)
    blocks = {}
    cells = vtc.cells(sizes)
    for cell in cells:
        if cell.name not in plans:
            raise KrailError(f"no floorplan for {cell.name}")
        block = analog.draw(layout, parts, cell, plans[cell.name], blocks, pins=True)
        block.canvas.box("prBoundary", 0.0, 0.0, block.width, block.height)
        blocks[cell.name] = block
    return layout, blocks


def build(size_json, build_dir):
    sizes = vtc.read_sizes(size_json)
    layout, blocks = draw(sizes)
    build_dir = Path(build_dir)
    for name, block in blocks.items():
        analog.write_gds(layout, block.canvas.cell, build_dir / "gds" / f"{name}.gds")
        lef.write(layout, block.canvas.cell, build_dir / "lef" / f"{name}.lef", DIRECTION)
        print(f"krail tile: {name} {block.width:.2f} x {block.height:.2f} um, {block.width * block.height:.0f} um2, "
              f"{len(block.places)} parts")
    vtc.write(sizes, build_dir / "netlist" / "krail_vtc.spice")
    vtc.write_comparator(sizes, build_dir / "netlist" / f"{COMPARATOR}.spice")
    return layout, blocks
