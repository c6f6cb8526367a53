import math
from pathlib import Path

import klayout.db as db

from krail.cells import tdcskew
from krail.tile import analog, lef
from krail.tile.analog import Matched, Row

DIRECTION = {"IN": "INPUT", "OUT": "OUTPUT", "IBIAS": "INPUT"}
# the ramp node, whose wiring adds to the MIM and so to the slow edge
RAMP = "x"


def floorplan(sizes):
    """Rows bottom up, by device name; an edit here follows a change of the netlist."""
    # rows as the square root of a third of the units, which keeps the block near square
    units = 1 + sizes["sink_units"] + sizes["load_units"]
    mirror = Matched(("xbias", "xsink*", "xload*"), rows=max(2, round(math.sqrt(units / 3))))

    # the inverters in a row of their own, and the ramp node's devices beside the capacitor, to keep x short
    logic = Row(("xini", "xzn", "xan", "xbn", "xon", "xinp", "xzp", "xap", "xbp", "xop"))
    ramp = Row(("xrst", "xsw", "xcap", "xpre", "xdet"))
    return [mirror, logic, ramp]


def draw(sizes, plan=None):
    layout = db.Layout()
    layout.dbu = 0.001
    parts = analog.Parts(layout)
    cell = tdcskew.tdcskew(sizes)
    block = analog.draw(layout, parts, cell, plan or floorplan(sizes), {}, pins=True, quiet=(RAMP,))
    block.canvas.box("prBoundary", 0.0, 0.0, block.width, block.height)
    return layout, block


def build(size_json, build_dir):
    sizes = tdcskew.read_sizes(size_json)
    layout, block = draw(sizes)
    build_dir = Path(build_dir)
    analog.write_gds(layout, block.canvas.cell, build_dir / "gds" / f"{tdcskew.NAME}.gds")
    lef.write(layout, block.canvas.cell, build_dir / "lef" / f"{tdcskew.NAME}.lef", DIRECTION)
    tdcskew.write(sizes, build_dir / "netlist" / f"{tdcskew.NAME}.spice")
    print(f"krail tile: {tdcskew.NAME} {block.width:.2f} x {block.height:.2f} um, "
          f"{block.width * block.height:.0f} um2, {len(block.places)} parts")
    return layout, block
