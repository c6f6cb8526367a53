import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from krail import sizejson
from krail.cells.ctrl import RTL, TOP, tool
from krail.errors import KrailError

SOURCE = RTL / f"{TOP}.v"
LIBRARY = f"{TOP}.so"
OBJECTS = f"{TOP}_obj_dir"
PORTS = "ports.json"
TIMEOUT = 600

# the caller's compiler and make settings could carry -march=native or silence the compile lines
UNSET = ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS", "CXX", "CC", "OPT", "OPT_FAST", "OPT_SLOW", "OPT_GLOBAL",
         "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")
COMPILE = re.compile(r"^\S*(?:c\+\+|g\+\+)\s.*\s-c\s", re.MULTILINE)
VL_DATA = re.compile(r"^VL_DATA\((\d+),(\w+),(\d+),(\d+)\)\s*$")


def tools():
    return {name: tool(name, "the d_cosim model of the controller's logic")
            for name in ("verilator", "ngspice", "make", "c++", "g++")}


def port_bits(header, empty=False):
    """the XSPICE bits of one vlnggen header (inputs.h, outputs.h), most significant bit first"""
    header = Path(header)
    if not header.is_file():
        raise KrailError(f"{header}: vlnggen wrote no port list")
    bits = []
    for line in header.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("/*"):
            continue
        match = VL_DATA.match(line)
        if not match:
            raise KrailError(f"{header}: unparsed port line {line!r}")
        _, name, high, low = match.groups()
        high, low = int(high), int(low)
        if high == 0 and low == 0:
            bits.append(name)
        elif high > low:
            bits += [f"{name}[{bit}]" for bit in range(high, low - 1, -1)]
        else:
            raise KrailError(f"{header}: port {name} runs [{high}:{low}], the shim only handles [high:low]")
    if not bits and not empty:
        raise KrailError(f"{header}: no port")
    return bits


def compile_model(n_max, folder):
    """krail_ctrl_logic.so for d_cosim, built by ngspice's vlnggen with N_MAX set, and its port order"""
    found = tools()
    if not isinstance(n_max, int) or n_max < 1:
        raise KrailError(f"N_max of {n_max!r} turns cannot size the turn counter")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(folder / OBJECTS, ignore_errors=True)
    for name in (LIBRARY, PORTS, "vlnggen.log"):
        (folder / name).unlink(missing_ok=True)

    # the separator keeps ngspice from reading -G as one of its own options
    env = {key: value for key, value in os.environ.items() if key not in UNSET}
    command = [found["ngspice"], "vlnggen", "--", f"-GN_MAX={n_max}", str(SOURCE)]
    try:
        done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, errors="replace",
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise KrailError(f"vlnggen did not build the d_cosim model in {TIMEOUT} s") from None
    log = done.stdout + "\n" + done.stderr
    (folder / "vlnggen.log").write_text(log)

    # vlnggen quits with status 0 when verilator or the compiler fails, so the log and the library decide
    failed = [line.strip() for line in log.splitlines()
              if line.startswith("%Error") or "Error " in line or "error:" in line or "Can not find" in line]
    if done.returncode != 0 or failed or not (folder / LIBRARY).is_file():
        reason = failed[0] if failed else log.strip()[-400:]
        raise KrailError(f"vlnggen did not build {LIBRARY} (see {folder / 'vlnggen.log'}): {reason}")
    check_flags(log, folder / "vlnggen.log")

    objects = folder / OBJECTS
    ports = {"n_max": n_max, "source": str(SOURCE), "source_sha256": hashlib.sha256(SOURCE.read_bytes()).hexdigest(),
             "inputs": port_bits(objects / "inputs.h"),
             "outputs": port_bits(objects / "outputs.h"), "inouts": port_bits(objects / "inouts.h", empty=True)}
    (folder / PORTS).write_text(json.dumps(ports, indent=1) + "\n")
    return {"library": str(folder / LIBRARY), **ports}


def check_flags(log, where):
    lines = [line for line in log.splitlines() if COMPILE.match(line)]
    if not lines:
        raise KrailError(f"{where}: no compiler command in the vlnggen log, so its flags cannot be checked")
    native = [line for line in lines if "-march=native" in line or "-mtune=native" in line]
    if native:
        raise KrailError(f"{where}: the d_cosim model was compiled with native flags: {native[0][:200]}")


def build(size_json, build_dir):
    size = sizejson.read(size_json, "loop.n_max")
    return compile_model(size["loop"]["n_max"], Path(build_dir) / "ctrl")


def load(folder):
    """the library and port order that build() left in folder, refused if either is missing"""
    folder = Path(folder).resolve()
    library = folder / LIBRARY
    if not library.is_file():
        raise KrailError(f"{library}: no d_cosim model of the controller's logic, run make build first")
    try:
        ports = json.loads((folder / PORTS).read_text())
    except (OSError, ValueError) as error:
        raise KrailError(f"{folder / PORTS}: no port order of the d_cosim model ({error})") from None
    if not isinstance(ports, dict) or not all(isinstance(ports.get(key), list) for key in ("inputs", "outputs")):
        raise KrailError(f"{folder / PORTS}: not a port order written by krail")
    return {"library": str(library), **ports}
