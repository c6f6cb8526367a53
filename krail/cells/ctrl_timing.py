import itertools
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from krail import kit, ngspice
from krail.cells import ctrl
from krail.errors import KrailError

STA_SCRIPT = ctrl.RTL / "sta.tcl"
FAST = "fast_1p32V_m40C"
TIMEOUT = 300
CK_ADD_DELAY_S = 10e-9
CLOCK_TRANSITION_S = 0.1e-9
PATHS = 4
LIBRARY_AGREEMENT = 0.15
NS = 1e-9

SETUP = ("turns", "counter", "add", "window", "release")
HOLD = ("add_hold", "clear_hold")
GROUPS = SETUP + HOLD
WHAT = {
    "turns": "turn counter, PHI_CNT to PHI_CNT",
    "counter": "counter, CK_ADD to CK_ADD",
    "add": "CK through the sum to the registers loaded on CK_ADD",
    "window": "turn counter to the taken registers, PHI_CNT to CK",
    "release": "release of the turn counter's clear, CK_ADD falling to PHI_CNT",
    "add_hold": "hold of the registers loaded on CK_ADD against CK",
    "clear_hold": "hold of the taken registers against the clear on CK_ADD",
}


# liberty

@dataclass(frozen=True)
class Pin:
    direction: str
    capacitance: float
    rise: float
    fall: float
    function: str | None


@dataclass
class Library:
    path: Path
    voltage: float
    temperature: float
    cells: dict
    wire_loads: list
    default_wire_load: str | None

    def wire_load(self, area):
        for low, high, name in self.wire_loads:
            if low <= area < high:
                return name
        if self.default_wire_load:
            return self.default_wire_load
        raise KrailError(f"{self.path}: no wire load model for an area of {area:g} um2")

    def pin(self, cell, name):
        try:
            return self.cells[cell][name]
        except KeyError:
            raise KrailError(f"{self.path}: no pin {name} on cell {cell}") from None


GROUP = re.compile(r'^\s*(\w+)\s*\((.*)\)\s*\{\s*$')
SIMPLE = re.compile(r'^\s*(\w+)\s*:\s*"?(.*?)"?\s*;\s*$')
FROM_AREA = re.compile(r"^\s*wire_load_from_area\s*\(\s*([0-9.eE+-]+)\s*,\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)\s*;")
libraries = {}


def read_liberty(path):
    """Operating point, wire loads and the pins of every cell of a Liberty file, with their functions."""
    path = Path(path)
    if path in libraries:
        return libraries[path]
    if not path.is_file():
        raise KrailError(f"Liberty file not found: {path}")
    stack = []
    top = {}
    cells = {}
    selections = {}
    pin = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        opened = GROUP.match(line)
        if opened:
            kind, name = opened.group(1), opened.group(2).strip().strip('"')
            stack.append((kind, name))
            if kind == "cell" and len(stack) == 2:
                cells[name] = {}
            elif kind == "pin" and len(stack) == 3 and stack[1][0] == "cell":
                pin = {}
                cells[stack[1][1]][name] = pin
            continue
        if "{" in line:
            raise KrailError(f"{path}, line {number}: unparsed group {line.strip()!r}")
        for _ in range(line.count("}")):
            if not stack:
                raise KrailError(f"{path}, line {number}: a group closes that never opened")
            kind, _ = stack.pop()
            if kind == "pin" and len(stack) == 2:
                pin = None
        if len(stack) == 2 and stack[1][0] == "wire_load_selection":
            found = FROM_AREA.match(line)
            if found:
                selections.setdefault(stack[1][1], []).append(
                    (float(found.group(1)), float(found.group(2)), found.group(3)))
            continue
        attribute = SIMPLE.match(line)
        if not attribute:
            continue
        key, value = attribute.groups()
        if len(stack) == 1:
            top[key] = value
        elif pin is not None and len(stack) == 3:
            pin[key] = value
    if stack:
        raise KrailError(f"{path}: the file ends inside group {stack[-1][0]} {stack[-1][1]}")
    try:
        voltage, temperature = float(top["nom_voltage"]), float(top["nom_temperature"])
    except (KeyError, ValueError):
        raise KrailError(f"{path}: no nominal voltage or temperature") from None

    pins = {}
    for cell, found in cells.items():
        pins[cell] = {}
        for name, attributes in found.items():
            direction = attributes.get("direction", "").strip('"')
            capacitance = float(attributes.get("capacitance", 0.0))
            pins[cell][name] = Pin(direction, capacitance, float(attributes.get("rise_capacitance", capacitance)),
                                   float(attributes.get("fall_capacitance", capacitance)), attributes.get("function"))
    if not pins:
        raise KrailError(f"{path}: no cell")
    wire_loads = selections.get(top.get("default_wire_load_selection"), [])
    library = Library(path, voltage, temperature, pins, wire_loads, top.get("default_wire_load"))
    libraries[path] = library
    return library


# boolean functions of the cells

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!'()&*+|^]))")


def parse_function(text):
    """A Liberty function as a tree of ("var", name), ("const", value), ("not", x) and binary operators."""
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise KrailError(f"unparsed Liberty function {text!r} at {text[position:]!r}")
        name, constant, symbol = match.groups()
        tokens.append(("var", name) if name else ("const", int(constant)) if constant else ("op", symbol))
        position = match.end()
    if not tokens:
        raise KrailError("empty Liberty function")

    def peek():
        return tokens[0] if tokens else ("end", None)

    def take(symbol):
        if peek() != ("op", symbol):
            raise KrailError(f"Liberty function {text!r}: expected {symbol!r}")
        tokens.pop(0)

    def operand():
        kind, value = peek()
        if (kind, value) == ("op", "!"):
            tokens.pop(0)
            node = ("not", operand())
        elif (kind, value) == ("op", "("):
            tokens.pop(0)
            node = either()
            take(")")
        elif kind in ("var", "const"):
            tokens.pop(0)
            node = (kind, value)
        else:
            raise KrailError(f"Liberty function {text!r}: unexpected {value!r}")
        while peek() == ("op", "'"):
            tokens.pop(0)
            node = ("not", node)
        return node

    def exclusive():
        node = operand()
        while peek() == ("op", "^"):
            tokens.pop(0)
            node = ("xor", node, operand())
        return node

    def both():
        node = exclusive()
        while True:
            kind, value = peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                tokens.pop(0)
            elif not (kind in ("var", "const") or (kind, value) in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, exclusive())

    def either():
        node = both()
        while peek() in (("op", "+"), ("op", "|")):
            tokens.pop(0)
            node = ("or", node, both())
        return node

    tree = either()
    if tokens:
        raise KrailError(f"Liberty function {text!r}: unparsed {tokens[0][1]!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "var":
        if tree[1] not in values:
            raise KrailError(f"no value for input {tree[1]}")
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def inputs_of(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(inputs_of(branch) for branch in tree[1:]))


def sensitise(function, pin, inverting, inputs=None):
    """Values of the side inputs that let pin through to the output with the given sense."""
    tree = parse_function(function)
    sides = sorted((set(inputs) if inputs is not None else inputs_of(tree)) - {pin})
    if pin not in inputs_of(tree):
        raise KrailError(f"{pin} is not an input of {function!r}")
    for values in itertools.product((0, 1), repeat=len(sides)):
        held = dict(zip(sides, values))
        low, high = evaluate(tree, held | {pin: 0}), evaluate(tree, held | {pin: 1})
        if low != high and (high == 0) == inverting:
            return held
    sense = "inverting" if inverting else "non-inverting"
    raise KrailError(f"no values of {', '.join(sides) or 'the other inputs'} make {function!r} {sense} from {pin}")


# reports

@dataclass(frozen=True)
class Point:
    pin: str
    cell: str
    rising: bool
    fanout: int | None
    cap: float | None
    slew: float | None
    delay: float | None
    time: float


@dataclass(frozen=True)
class TimingPath:
    group: str
    kind: str
    startpoint: str
    endpoint: str
    launch: str
    launch_time: float
    reference: float
    points: tuple
    arrival: float
    required: float
    slack: float

    @property
    def needed(self):
        """Time from the launching edge that the path needs, with the setup or recovery time of its end."""
        return self.reference - self.launch_time - self.slack

    def describe(self):
        return f"{self.startpoint} to {self.endpoint} through {(len(self.points) - 1) // 2} cells"


HEADER = ("Fanout", "Cap", "Slew", "Delay", "Time")
PIN_ROW = re.compile(r"^([\^v]) (\S+) \((\S+)\)$")
CLOCK_ROW = re.compile(r"^clock (\S+) \((rise|fall) edge\)$")
SLACK_ROW = re.compile(r"^slack \((MET|VIOLATED)\)$")
KNOWN = re.compile(r"^(clock network delay( \((ideal|propagated)\))?|clock reconvergence pessimism|clock uncertainty"
                   r"|library (setup|hold|recovery|removal) time|max_delay|min_delay|data arrival time"
                   r"|data required time)$")
DIGITS = 2e-4


def columns(header):
    ends = []
    for name in HEADER:
        at = header.find(name)
        if at < 0:
            raise KrailError(f"no {name} column in the report header {header.strip()!r}")
        ends.append(at + len(name))
    return ends


def number(text, where):
    text = text.strip()
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise KrailError(f"{where}: unparsed figure {text!r}") from None


def parse_path(block, group, where):
    lines = block.splitlines()
    fields = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Fanout"):
        line = lines[index].strip()
        index += 1
        if not line:
            continue
        key, _, value = line.partition(":")
        if key not in ("Startpoint", "Endpoint", "Path Group", "Path Type") or not value:
            raise KrailError(f"{where}: unparsed line {line!r}")
        fields[key] = value.strip()
    missing = [key for key in ("Startpoint", "Endpoint", "Path Type") if key not in fields]
    if missing or index >= len(lines):
        raise KrailError(f"{where}: a path without {', '.join(missing) or 'its table'}")
    ends = columns(lines[index])
    index += 1
    rows = []
    for line in lines[index:]:
        if not line.strip():
            continue
        if set(line.strip()) == {"-"}:
            rows.append(None)
            continue
        values = []
        start = 0
        for end in ends:
            values.append(number(line[start:end], where))
            start = end
        rows.append((values, line[ends[-1]:].strip()))

    launch = None
    reference = None
    points = []
    arrival = required = slack = last = None
    section = "launch"
    for row in rows:
        if row is None:
            if section == "capture" and required is not None:
                section = "totals"
            continue
        (fanout, cap, slew, delay, time), text = row
        clock = CLOCK_ROW.match(text)
        pin = PIN_ROW.match(text)
        if section == "launch":
            if time is not None and delay is not None and last is not None and abs(last + delay - time) > 2 * DIGITS:
                raise KrailError(f"{where}: {text!r} at {time:g} does not add up from {last:g} and {delay:g}")
            if time is not None:
                last = time
            if clock and launch is None:
                launch = (f"{clock.group(1)} {clock.group(2)}", time)
            elif pin:
                if time is None:
                    raise KrailError(f"{where}: no time at {pin.group(2)}")
                points.append(Point(pin.group(2), pin.group(3), pin.group(1) == "^",
                                    None if fanout is None else int(fanout), cap, slew, delay, time))
            elif text == "data arrival time":
                arrival = time
                section = "capture"
            elif not KNOWN.match(text):
                raise KrailError(f"{where}: unparsed line {text!r}")
        elif section == "capture":
            if clock and reference is None:
                reference = time
            elif text in ("max_delay", "min_delay") and reference is None:
                reference = time
            elif text == "data required time":
                required = time
            elif not (pin or KNOWN.match(text)):
                raise KrailError(f"{where}: unparsed line {text!r}")
        else:
            found = SLACK_ROW.match(text)
            if found:
                if slack is not None:
                    raise KrailError(f"{where}: two slacks in one path")
                slack = time
            elif text not in ("data required time", "data arrival time"):
                raise KrailError(f"{where}: unparsed line {text!r}")

    if launch is None and points:
        # a path under set_max_delay shows no launching clock, only its start at the launching edge
        clocked = re.search(r"clocked by (\S+?)\)|clock source '(\S+?)'", fields["Startpoint"])
        launch = (clocked.group(1) or clocked.group(2) if clocked else "", points[0].time)
    if None in (launch, reference, arrival, required, slack) or not points:
        raise KrailError(f"{where}: a path from {fields['Startpoint']} without its launch, arrival, required time "
                         f"or slack (a truncated report?)")
    kind = fields["Path Type"]
    if kind not in ("max", "min"):
        raise KrailError(f"{where}: path type {kind!r}")
    if abs(points[-1].time - arrival) > DIGITS:
        raise KrailError(f"{where}: the path from {fields['Startpoint']} ends at {points[-1].time:g}, not at its "
                         f"arrival {arrival:g}")
    expected = required - arrival if kind == "max" else arrival - required
    if abs(expected - slack) > 2 * DIGITS:
        raise KrailError(f"{where}: slack {slack:g} does not follow from the arrival {arrival:g} and the required "
                         f"time {required:g}")
    return TimingPath(group, kind, fields["Startpoint"].split()[0], fields["Endpoint"].split()[0], launch[0],
                      launch[1], reference, tuple(points), arrival, required, slack)


def parse_report(text, group, where="OpenSTA report"):
    """Every path of one report of rtl/sta.tcl; an empty, unparsed or truncated report fails."""
    head, *blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    if head.strip():
        raise KrailError(f"{where}: unparsed text before the first path: {head.strip()[:80]!r}")
    if not blocks:
        raise KrailError(f"{where}: no path in the report")
    return [parse_path(block, group, f"{where}, path {index}") for index, block in enumerate(blocks, 1)]


def worst(paths):
    """The path of least slack, whatever the order of the report."""
    if not paths:
        raise KrailError("no path to pick the worst of")
    return min(paths, key=lambda path: (path.slack, -path.arrival, path.startpoint, path.endpoint))


# runs

def run_sta(netlist, liberty_path, folder, clock_period, ring_period, wire_load, ck_add_delay=CK_ADD_DELAY_S):
    """OpenSTA on the mapped netlist; the paths of every report of rtl/sta.tcl, by group."""
    sta = ctrl.tool("sta", "the timing of the controller's logic")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for group in GROUPS + ("limits",):
        (folder / f"{group}.rpt").unlink(missing_ok=True)
    env = dict(os.environ, KRAIL_LIBERTY=str(liberty_path), KRAIL_NETLIST=str(Path(netlist).resolve()),
               KRAIL_OUT=str(folder), KRAIL_CLOCK_PERIOD=f"{clock_period / NS:.6g}", KRAIL_CK_ADD_DELAY=f"{ck_add_delay / NS:.6g}",
               KRAIL_RING_PERIOD=f"{ring_period / NS:.6g}", KRAIL_CLOCK_TRANSITION=f"{CLOCK_TRANSITION_S / NS:.6g}",
               KRAIL_WIRE_LOAD=wire_load, KRAIL_PATHS=str(PATHS))
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise KrailError(f"sta did not finish the controller's timing in {TIMEOUT} s") from None
    (folder / "sta.log").write_text(done.stdout + done.stderr)
    complaints = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"\s*(Error|Warning)", line)]
    if done.returncode != 0 or complaints:
        reason = (complaints or (done.stderr or done.stdout).strip().splitlines() or ["no output"])[0]
        raise KrailError(f"sta failed on the controller's logic (see {folder / 'sta.log'}): {reason}")
    found = {}
    for group in GROUPS:
        report = folder / f"{group}.rpt"
        if not report.is_file():
            raise KrailError(f"sta wrote no report {report}")
        found[group] = parse_report(report.read_text(), group, str(report))
    return found


# transistor-level run of one path

PROCESS = {"slow": "ss", "typ": "tt", "fast": "ff"}
TOLERANCE = 0.5e-15
ORDER = 50e-12


def stages(path, library):
    """(cell, instance, input pin, output pin, input rising, output rising) of each cell that the path crosses."""
    points = path.points
    if len(points) < 3 or len(points) % 2 != 1 or not points[0].pin.endswith("/CLK"):
        raise KrailError(f"path {path.describe()} does not run from a flip-flop's clock to an input pin")
    found = []
    for entering, leaving in zip(points[0:-1:2], points[1::2]):
        instance, pin_in = entering.pin.split("/")
        other, pin_out = leaving.pin.split("/")
        if other != instance or entering.cell != leaving.cell:
            raise KrailError(f"path {path.describe()}: {entering.pin} and {leaving.pin} are not one cell")
        library.pin(entering.cell, pin_in)
        if library.pin(leaving.cell, pin_out).direction != "output":
            raise KrailError(f"path {path.describe()}: {leaving.pin} is not an output")
        found.append((entering.cell, instance, pin_in, pin_out, entering.rising, leaving.rising))
    return found


def fanout(netlist_text, library):
    """Cell and connections of each instance, and the input pins and output ports on each net."""
    ports, instances, aliases = ctrl.parse_mapped(netlist_text)
    if aliases:
        raise KrailError("the mapped netlist joins nets by assign, which the path deck does not follow")
    cells = {name: (cell, connected) for cell, name, connected in instances}
    loads = {}
    for cell, name, connected in instances:
        for pin, net in connected.items():
            if library.pin(cell, pin).direction == "input":
                loads.setdefault(net, []).append((name, pin))
    for kind, name in ports:
        if kind == "output":
            loads.setdefault(name, []).append(("", name))
    return cells, loads


def path_deck(path, netlist_text, library, condition, cell_pins=None):
    """ngspice deck of the path's own cells with their side inputs held; the rest of each net's load, pins and
    wire as OpenSTA sums them, is a capacitor. Returns the deck and the time of the launching clock edge."""
    cells, loads = fanout(netlist_text, library)
    pins = cell_pins or ctrl.cell_pins()
    steps = stages(path, library)

    nets = []
    for index, (cell, instance, pin_in, pin_out, _, _) in enumerate(steps):
        if cells.get(instance, (None,))[0] != cell:
            raise KrailError(f"instance {instance} ({cell}) of the path is not in the mapped netlist")
        nets.append(cells[instance][1][pin_out])
        if index and cells[instance][1].get(pin_in) != nets[-2]:
            raise KrailError(f"{instance}/{pin_in} is not on net {nets[-2]}")
    end_instance, end_pin = path.points[-1].pin.split("/")
    if cells.get(end_instance, (None, {}))[1].get(end_pin) != nets[-1]:
        raise KrailError(f"the path's end {path.points[-1].pin} is not on net {nets[-1]}")

    lines = []
    for index, (cell, instance, pin_in, pin_out, rising_in, rising_out) in enumerate(steps):
        if index == 0:
            connect = {"CLK": "clk", "D": "d", "RESET_B": "resetb", pin_out: "p0"}
        else:
            function = library.pin(cell, pin_out).function
            if function is None:
                raise KrailError(f"{cell}/{pin_out} has no function in {library.path}")
            inputs = [pin for pin, found in library.cells[cell].items() if found.direction == "input"]
            side = sensitise(function, pin_in, rising_in != rising_out, inputs)
            connect = {pin_in: f"p{index - 1}", pin_out: f"p{index}"} | {
                pin: "vdd" if value else "0" for pin, value in side.items()}
        lines.append(instance_line(f"xs{index}", cell, connect, pins, library))

    # the report's load less the next stage's own pin, checked against the netlist's fanout
    for index, net in enumerate(nets):
        point = path.points[2 * index + 1]
        if point.cap is None or point.fanout is None:
            raise KrailError(f"the report gives no load at {point.pin}")
        on_net = loads.get(net, [])
        if len(on_net) != point.fanout:
            raise KrailError(f"net {net} has {len(on_net)} loads in the netlist, {point.fanout} in the report")
        pin_caps = {(instance, pin): pin_capacitance(library, cells, instance, pin, point.rising)
                    for instance, pin in on_net}
        if sum(pin_caps.values()) > point.cap * 1e-12 + TOLERANCE:
            raise KrailError(f"net {net} carries {point.cap * 1e3:.2f} fF in the report, less than its pins")
        own = pin_caps[steps[index + 1][1], steps[index + 1][2]] if index + 1 < len(steps) else 0.0
        lines.append(f"cl{index} p{index} 0 {point.cap * 1e-12 - own:.4g}")

    vdd = condition["vin"]
    before = 0 if steps[0][5] else 1
    ramp = CLOCK_TRANSITION_S / 0.6
    first, second = 2e-9, 6e-9
    edge = second + ramp / 2
    stop = second + 3 * (path.arrival - path.launch_time) * NS + 1e-9
    clock = " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in (
        (0, 0), (first, 0), (first + ramp, 1), (first + 2e-9, 1), (first + 2e-9 + ramp, 0), (second, 0),
        (second + ramp, 1)))
    measures = [f"meas tran t{index} when v(p{index})={vdd / 2:.6g} "
                f"{'rise' if path.points[2 * index + 1].rising else 'fall'}=1 td={edge:.6g}"
                for index in range(len(nets))]
    text = f"""* krail size dldo: path {path.describe()} of the controller's logic at {describe(condition)}
.lib {kit.model_file('cornerMOSlv.lib')} mos_{condition['process']}
.include {ctrl.cell_spice()}
.temp {condition['temp']:g}
vvdd vdd 0 {vdd:.6g}
vclk clk 0 pwl({clock})
vresetb resetb 0 pwl(0 0 0.5n 0 0.55n {vdd:.6g})
vd d 0 pwl(0 {before * vdd:.6g} 3n {before * vdd:.6g} 3.05n {(1 - before) * vdd:.6g})
{chr(10).join(lines)}
.control
set num_threads=1
* the latches of the flip-flops defeat the operating point at -40 C, so the run starts from zero and the
* first clock edge sets the launching flop before the measured one
tran 20p {stop:.6g} uic
{chr(10).join(measures)}
echo "{ngspice.TAG} {' '.join(f'$&t{index}' for index in range(len(nets)))}"
quit
.endc
.end
"""
    fields = tuple(f"t{index}" for index in range(len(nets)))
    return ngspice.Deck(f"ctrl path {path.group} at {describe(condition)}", text, fields, 1), edge


def pin_capacitance(library, cells, instance, pin, rising):
    if not instance:
        return 0.0
    found = library.pin(cells[instance][0], pin)
    return (found.rise if rising else found.fall) * 1e-12


def instance_line(name, cell, connect, pins, library):
    if cell not in pins:
        raise KrailError(f"cell {cell} is not in the kit's SPICE netlist")
    extra = set(connect) - set(pins[cell])
    if extra:
        raise KrailError(f"{cell} has no pins {sorted(extra)}")
    nets = []
    for pin in pins[cell]:
        if pin in ("VDD", "VSS"):
            nets.append("vdd" if pin == "VDD" else "0")
        elif pin in connect:
            nets.append(connect[pin])
        elif library.pin(cell, pin).direction == "input":
            raise KrailError(f"input {pin} of {cell} ({name}) is neither on the path nor held")
        else:
            nets.append(f"{name}_{pin.lower()}")
    return f"{name} {' '.join(nets)} {cell}"


def arrivals(result, edge):
    """Arrival at each stage after the launching edge; a stage that never switched, or switched out of order,
    fails the run."""
    row = result.rows[0]
    times = [row[f"t{index}"] - edge for index in range(len(row))]
    if times[0] <= 0:
        raise KrailError(f"{result.folder}: the launching flop did not switch after its clock edge")
    for index in range(1, len(times)):
        if times[index] < times[index - 1] - ORDER:
            raise KrailError(f"{result.folder}: stage {index} switched {times[index] * 1e9:.3f} ns after the edge, "
                             f"before the stage that drives it ({times[index - 1] * 1e9:.3f} ns)")
    return times


def describe(condition):
    return f"{condition['process']}, {condition['temp']:g} C, {condition['vin']:g} V"


def library_condition(library, corner=ctrl.SLOW):
    process = PROCESS.get(corner.split("_")[0])
    if process is None:
        raise KrailError(f"no cornerMOSlv section for the Liberty corner {corner}")
    return {"name": corner, "process": process, "temp": library.temperature, "vin": library.voltage}


# judgement

def judge(library_figures, factor, corner, limits):
    """The figures of the slow library scaled to one corner and held against their limits; misses are returned."""
    scaled = {name: value * factor for name, value in library_figures.items()}
    ns = {name: value / NS for name, value in scaled.items()}
    at = f"{corner} ({factor:.3f} times the slow library)"
    misses = []
    if not scaled["turn_period"] < limits["ring_period"]:
        misses.append(f"{at}: the turn counter needs {ns['turn_period']:.3f} ns, not below the ring period of "
                      f"{limits['ring_period'] / NS:.3f} ns")
    if not scaled["counter_period"] < limits["clock_period"]:
        misses.append(f"{at}: the counter needs {ns['counter_period']:.3f} ns, not below the clock period of "
                      f"{limits['clock_period'] / NS:.3f} ns")
    if not scaled["ck_add_needed"] <= limits["ck_add_delay"]:
        misses.append(f"{at}: the sum needs CK_ADD {ns['ck_add_needed']:.3f} ns after CK rises, beyond the "
                      f"CK_ADD delay of {limits['ck_add_delay'] / NS:.3f} ns")
    released = limits["ck_add_delay"] + scaled["release"]
    if not released < limits["earliest_crossing"]:
        misses.append(f"{at}: the turn counter leaves its clear {released / NS:.3f} ns after CK falls, not before "
                      f"the earliest crossing at {limits['earliest_crossing'] / NS:.3f} ns")
    return scaled, misses


def judge_hold(slacks, library_name):
    return [f"{library_name}: {WHAT[group]} has {slack / NS:.3f} ns of hold slack"
            for group, slack in slacks.items() if not slack >= 0]


def path_record(path):
    cells = list(dict.fromkeys(f"{point.pin.split('/')[0]} {point.cell}" for point in path.points[:-1]
                               if point.cell not in ("in", "out")))
    return {"startpoint": path.startpoint, "endpoint": path.endpoint, "launch": path.launch,
            "slack_s": path.slack * NS, "needed_s": path.needed * NS, "arrival_s": (path.arrival - path.launch_time) * NS,
            "cells": cells}


# sizing

FIGURES = {"turn_period": "turns", "counter_period": "counter", "ck_add_needed": "add", "count_window": "window",
           "release": "release"}
SIMULATED = ("add", "turns")


def size(spec, loop, crossings, build_dir, jobs=0):
    """Synthesis, static timing and the slow corners' factor of the controller's logic; misses are returned."""
    build_dir = Path(build_dir)
    folder = build_dir / "ctrl"
    synthesis = ctrl.synthesise(loop["n_max"], folder)
    netlist = Path(synthesis["netlist"])
    spice_path = build_dir / "netlist" / f"{ctrl.TOP}.spice"
    spice_path.parent.mkdir(parents=True, exist_ok=True)
    spice_path.write_text(ctrl.spice(netlist))

    slow = read_liberty(ctrl.liberty())
    fast = read_liberty(ctrl.liberty(FAST))
    wire_load = slow.wire_load(synthesis["area_um2"])
    clock_period = 1 / spec.fck
    ring_period = loop["ring_period_target_s"]
    setup = run_sta(netlist, slow.path, folder / "sta" / "slow", clock_period, ring_period, wire_load)
    hold = run_sta(netlist, fast.path, folder / "sta" / "fast", clock_period, ring_period, wire_load)
    worst_setup = {group: worst(setup[group]) for group in SETUP}
    slacks = {group: worst(hold[group]).slack * NS for group in HOLD}
    library_figures = {name: worst_setup[group].needed * NS for name, group in FIGURES.items()}

    # transistor-level runs of the worst paths at the library's condition and the slow corners
    base = library_condition(slow)
    corners = [{"name": c.name, "process": c.process, "temp": c.temp, "vin": c.vin}
               for c in spec.corners if c.process == base["process"]]
    if not corners:
        raise KrailError(f"no signed-off corner with the {base['process']} process of the slow library")
    text = netlist.read_text()
    wanted = [(group, condition) for group in SIMULATED for condition in [base] + corners]
    decks = [path_deck(worst_setup[group], text, slow, condition) for group, condition in wanted]
    results = ngspice.run([deck for deck, _ in decks], build_dir / "runs" / "size", jobs, label="controller paths")
    simulated = {(group, condition["name"]): arrivals(result, edge)[-1]
                 for (group, condition), result, (_, edge) in zip(wanted, results, decks)}

    misses = []
    agreement = {}
    for group in SIMULATED:
        sta_delay = (worst_setup[group].arrival - worst_setup[group].launch_time) * NS
        ratio = simulated[group, base["name"]] / sta_delay
        agreement[group] = {"sta_s": sta_delay, "spice_s": simulated[group, base["name"]], "ratio": ratio}
        if not abs(ratio - 1) <= LIBRARY_AGREEMENT:
            misses.append(f"the transistor-level run of the {group} path at the library's condition gives "
                          f"{ratio:.3f} times OpenSTA's delay, outside {LIBRARY_AGREEMENT:.0%}")
    factors = {c["name"]: {group: simulated[group, c["name"]] / simulated[group, base["name"]]
                           for group in SIMULATED} for c in corners}

    limits = {"ring_period": ring_period, "clock_period": clock_period, "ck_add_delay": CK_ADD_DELAY_S,
              "earliest_crossing": crossings}
    scaled = {}
    for corner in corners:
        factor = max(factors[corner["name"]].values())
        scaled[corner["name"]], found = judge(library_figures, factor, corner["name"], limits)
        misses += found
    misses += judge_hold(slacks, fast.path.stem)

    figures = {name: {"library_s": value} | {corner: scaled[corner][name] for corner in scaled}
               for name, value in library_figures.items()}
    counts = {"runs": sum(not result.cached for result in results), "cached": sum(result.cached for result in results)}
    return {
        "n_max": loop["n_max"], "cells": synthesis["cells"], "flip_flops": synthesis["flip_flops"],
        "area_um2": synthesis["area_um2"], "kinds": synthesis["kinds"],
        "netlist": str(netlist), "spice": str(spice_path),
        "library": slow.path.stem, "library_condition": base, "hold_library": fast.path.stem, "wire_load": wire_load,
        "clock_period_s": clock_period, "ring_period_s": ring_period, "ck_add_delay_s": CK_ADD_DELAY_S,
        "earliest_crossing_s": crossings, "clock_transition_s": CLOCK_TRANSITION_S,
        "figures": figures, "hold_slack_s": slacks,
        "factor": {name: max(found.values()) for name, found in factors.items()}, "factor_paths": factors,
        "agreement": agreement,
        "worst_paths": {group: path_record(path) for group, path in worst_setup.items()},
        "limit_violations": limit_lines(folder / "sta" / "slow" / "limits.rpt"),
        "misses": misses, **counts,
    }


def limit_lines(path):
    lines = [line.split() for line in Path(path).read_text().splitlines()]
    return [" ".join(words) for words in lines if words and "(VIOLATED)" in words]


ROWS = (("turn_period", "turn counter period", "ring_period_s", "the ring period"),
        ("counter_period", "counter period", "clock_period_s", "the clock period"),
        ("ck_add_needed", "CK_ADD delay needed after CK rises", "ck_add_delay_s", "the CK_ADD delay"),
        ("count_window", "lead of the last count pulse before CK rises", None, ""),
        ("release", "release of the clear after CK_ADD falls", None, ""))


def markdown(result):
    corners = list(result["factor"])
    condition = result["library_condition"]
    agreement = result["agreement"]
    release_limit = result["earliest_crossing_s"] - result["ck_add_delay_s"]
    lines = [
        "## Controller logic", "",
        f"The controller's logic is synthesised with N_MAX = {result['n_max']} to {result['cells']} cells of "
        f"sg13g2_stdcell, {result['flip_flops']} of them flip-flops, with {result['area_um2']:.0f} um2 of cell area. "
        f"OpenSTA times the mapped netlist with the library {result['library']} and its wire load {result['wire_load']}, "
        f"CK at {result['clock_period_s'] / NS:g} ns, CK_ADD {result['ck_add_delay_s'] / NS:g} ns after CK and "
        f"PHI_CNT at the ring period of {result['ring_period_s'] / NS:g} ns. A figure is the time that the worst path "
        f"of its group needs from its launching edge, with the setup or recovery time of its end.",
        "",
        f"The worst paths of the sum and of the turn counter were run at transistor level with mos_ss at the "
        f"library's condition ({describe(condition)}) and at each signed-off corner of that process. At the library's "
        f"condition the runs gave {agreement['add']['ratio']:.3f} and {agreement['turns']['ratio']:.3f} of OpenSTA's "
        f"delay. The larger ratio of the two paths between a corner and the library's condition scales every figure "
        f"to that corner: " + ", ".join(f"{corner} {result['factor'][corner]:.3f}" for corner in corners) + ".",
        "",
        "| Figure | Slow library (ns) | " + " | ".join(f"{corner} (ns)" for corner in corners) + " | Limit (ns) |",
        "|---|---|" + "---|" * len(corners) + "---|",
    ]
    for name, label, limit, limit_name in ROWS:
        figure = result["figures"][name]
        if limit:
            bound = f"{result[limit] / NS:.3f}, {limit_name}"
        elif name == "release":
            bound = f"{release_limit / NS:.3f}, the earliest crossing less the CK_ADD delay"
        else:
            bound = ""
        lines.append(f"| {label} | {figure['library_s'] / NS:.3f} | "
                     + " | ".join(f"{figure[corner] / NS:.3f}" for corner in corners) + f" | {bound} |")
    paths = result["worst_paths"]
    lines += [
        "",
        f"The sum's worst path runs from {paths['add']['startpoint']} through {len(paths['add']['cells'])} cells to "
        f"{paths['add']['endpoint']}, and the counter's from {paths['counter']['startpoint']} through "
        f"{len(paths['counter']['cells'])} cells to {paths['counter']['endpoint']}. With the library "
        f"{result['hold_library']} the hold slack is {result['hold_slack_s']['add_hold'] / NS:.3f} ns from CK to "
        f"the registers loaded on CK_ADD and {result['hold_slack_s']['clear_hold'] / NS:.3f} ns from the clear on "
        f"CK_ADD to the taken registers.",
    ]
    if result["limit_violations"]:
        lines += ["", "OpenSTA reports these pins over a limit of the library (pin, limit, value, slack): "
                  + "; ".join(result["limit_violations"]) + "."]
    lines += ["", "Misses:" if result["misses"] else "The logic meets every limit above.", ""]
    lines += [f"- {miss}" for miss in result["misses"]]
    return "\n".join(lines) + "\n"
