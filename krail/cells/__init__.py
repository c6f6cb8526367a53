from importlib import import_module

from krail.errors import KrailError

# drawn cells in build order; each has its sizing and netlist in krail.cells.NAME and its tiler in
# krail.tile.NAME, whose build(size_json, build_dir) writes the GDS, netlist and LEF
CELLS = ("passarray", "vgl", "vtc", "tdcskew")


def tiler(name):
    if name not in CELLS:
        raise KrailError(f"unknown block '{name}', krail tiles {', '.join(CELLS)}")
    return import_module(f"krail.tile.{name}")
