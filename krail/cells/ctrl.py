import os
import re
import shutil
import subprocess
from pathlib import Path

from krail import kit
from krail.errors import KrailError

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TOP = "krail_ctrl_logic"
SYNTH_SCRIPT = RTL / "synth.tcl"
SLOW = "slow_1p08V_125C"
TIMEOUT = 600


def tool(name, purpose):
    found = shutil.which(name)
    if found is None:
        raise KrailError(f"{name} not found on PATH; {purpose} needs it")
    return found


def stdcells():
    return kit.folder() / "libs.ref" / "sg13g2_stdcell"


def liberty(corner=SLOW):
    path = stdcells() / "lib" / f"sg13g2_stdcell_{corner}.lib"
    if not path.is_file():
        raise KrailError(f"Liberty file of the standard cells not found: {path}")
    return path


def cell_spice():
    path = stdcells() / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise KrailError(f"SPICE netlist of the standard cells not found: {path}")
    return path


# synthesis

STAT_CELLS = re.compile(r"^\s*(\d+)\s+(\S+)\s+cells\s*$", re.MULTILINE)
STAT_AREA = re.compile(r"Chip area for module '\\?krail_ctrl_logic':\s*([0-9.eE+-]+)")


def synthesise(n_max, folder):
    """The controller's logic mapped to sg13g2_stdcell with the slow library: netlist, cell count and area."""
    yosys = tool("yosys", "the synthesis of the controller's logic")
    if not isinstance(n_max, int) or n_max < 1:
        raise KrailError(f"N_max of {n_max!r} turns cannot size the turn counter")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in (f"{TOP}.v", f"{TOP}.stat"):
        (folder / name).unlink(missing_ok=True)
    env = dict(os.environ, KRAIL_LIBERTY=str(liberty()), KRAIL_N_MAX=str(n_max), KRAIL_OUT=str(folder),
               TMPDIR="/tmp")
    try:
        done = subprocess.run([yosys, "-q", "-l", str(folder / "yosys.log"), "-c", str(SYNTH_SCRIPT)], cwd=folder,
                              env=env, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise KrailError(f"yosys did not finish the controller's synthesis in {TIMEOUT} s") from None
    if done.returncode != 0:
        raise KrailError(f"yosys failed on the controller's logic (see {folder / 'yosys.log'}): "
                         f"{(done.stderr or done.stdout).strip()[-400:]}")
    return read_stat(folder / f"{TOP}.stat") | {"netlist": str(folder / f"{TOP}.v"), "n_max": n_max}


def read_stat(path):
    path = Path(path)
    if not path.is_file():
        raise KrailError(f"{path}: no synthesis statistics")
    text = path.read_text()
    cells = STAT_CELLS.search(text)
    area = STAT_AREA.search(text)
    if not cells or not area:
        raise KrailError(f"{path}: no cell count or area in the synthesis statistics")
    kinds = {}
    for count, name in re.findall(r"^\s*(\d+)\s+[0-9.eE+-]+\s+(sg13g2_\w+)\s*$", text, re.MULTILINE):
        kinds[name] = int(count)
    if sum(kinds.values()) != int(cells.group(1)):
        raise KrailError(f"{path}: the cell kinds add up to {sum(kinds.values())}, not {cells.group(1)}")
    return {"cells": int(cells.group(1)), "area_um2": float(area.group(1)), "kinds": kinds,
            "flip_flops": sum(count for name, count in kinds.items() if name.startswith("sg13g2_df"))}


# schematic netlist of the mapped logic

PORT = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+?)\s*;\s*$")
WIRE = re.compile(r"^\s*wire\s+(?:signed\s+)?(?:\[(\d+):(\d+)\]\s+)?(\S+?)\s*;\s*$")
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\(\s*$")
PIN = re.compile(r"^\s*\.(\w+)\((.*?)\),?\s*$")
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;\s*$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


def cell_pins(path=None):
    """The port order of every standard cell in the kit's SPICE netlist."""
    pins = {}
    for line in Path(path or cell_spice()).read_text().splitlines():
        match = SUBCKT.match(line.strip())
        if match:
            pins[match.group(1)] = match.group(2).split()
    if not pins:
        raise KrailError(f"no subcircuit in {path or cell_spice()}")
    return pins


def net_name(text):
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:].replace(" ", "").replace(".", "_")
    if not re.fullmatch(r"[A-Za-z_][\w.$]*(\[\d+\])?", text):
        raise KrailError(f"net {text!r} of the mapped netlist is not a plain net or bit")
    return text


def parse_mapped(text):
    """Ports (in order, bits expanded), instances and aliases of a netlist written by yosys write_verilog."""
    ports = []
    instances = []
    aliases = []
    lines = text.splitlines()
    index = 0
    module = None
    while index < len(lines):
        line = lines[index]
        index += 1
        stripped = line.strip()
        if not stripped or stripped.startswith("/*") or stripped.startswith("//"):
            continue
        if stripped.startswith("module "):
            if module is not None:
                raise KrailError("the mapped netlist holds more than one module")
            module = stripped.split()[1].split("(")[0]
            while not lines[index - 1].rstrip().endswith(");"):
                index += 1
            continue
        if stripped == "endmodule":
            break
        port = PORT.match(line)
        if port:
            kind, high, low, name = port.groups()
            if high is None:
                ports.append((kind, name))
            else:
                step = -1 if int(high) >= int(low) else 1
                ports += [(kind, f"{name}[{bit}]") for bit in range(int(high), int(low) + step, step)]
            continue
        if WIRE.match(line):
            continue
        assign = ASSIGN.match(line)
        if assign:
            aliases.append((net_name(assign.group(1)), net_name(assign.group(2))))
            continue
        instance = INSTANCE.match(line)
        if instance:
            cell, name = instance.groups()
            pins = {}
            while True:
                if index >= len(lines):
                    raise KrailError(f"instance {name} of the mapped netlist is not closed")
                body = lines[index]
                index += 1
                if body.strip() == ");":
                    break
                pin = PIN.match(body)
                if not pin:
                    raise KrailError(f"unparsed pin line of instance {name}: {body.strip()!r}")
                pins[pin.group(1)] = net_name(pin.group(2))
            instances.append((cell, name.lstrip("\\"), pins))
            continue
        raise KrailError(f"unparsed line of the mapped netlist: {stripped!r}")
    if module != TOP:
        raise KrailError(f"the mapped netlist holds module {module!r}, not {TOP}")
    if not instances:
        raise KrailError("the mapped netlist holds no cell")
    return ports, instances, aliases


def joined(aliases, port_names):
    """Each net joined by assign statements to the one name that stands for it, a port's where there is one."""
    groups = []
    for pair in aliases:
        merged = set(pair)
        for group in [group for group in groups if group & merged]:
            merged |= group
            groups.remove(group)
        groups.append(merged)
    rename = {}
    for group in groups:
        ports = sorted(name for name in group if name in port_names)
        if len(ports) > 1:
            raise KrailError(f"ports {' and '.join(ports)} are joined in the mapped netlist")
        keep = ports[0] if ports else sorted(group)[0]
        rename.update({name: keep for name in group if name != keep})
    return rename


def spice(verilog_path, pins=None, power=("VDD", "VSS")):
    """The mapped logic as a SPICE subcircuit of kit standard cells, for simulation and later for LVS."""
    ports, instances, aliases = parse_mapped(Path(verilog_path).read_text())
    pins = pins or cell_pins()
    port_names = [name for _, name in ports]
    rename = joined(aliases, port_names)
    lines = [f"* {TOP}: the controller's logic mapped to sg13g2_stdcell, written by krail from {Path(verilog_path).name}",
             f".subckt {TOP} {' '.join(port_names + list(power))}"]
    for cell, name, connected in instances:
        if cell not in pins:
            raise KrailError(f"cell {cell} of instance {name} is not in the kit's SPICE netlist")
        nets = []
        for pin in pins[cell]:
            if pin in ("VDD", "VSS"):
                nets.append(power[0] if pin == "VDD" else power[1])
            elif pin in connected:
                nets.append(rename.get(connected[pin], connected[pin]))
            else:
                raise KrailError(f"pin {pin} of instance {name} ({cell}) is not connected")
        extra = set(connected) - set(pins[cell])
        if extra:
            raise KrailError(f"instance {name} connects pins {sorted(extra)} that {cell} does not have")
        lines.append(f"X{name.strip('_')} {' '.join(nets)} {cell}")
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n"
