import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

from krail import kit, ngspice, sizejson, spec
from krail.cells import ctrl, ctrl_cosim
from krail.errors import KrailError

CORNERS = ("tt", "ss_cold")
GENERATED_BY = "krail agree ctrl"
TIMEOUT = 1200.0

# cycle timing in ns from the falling CK that opens the conversion
PERIOD = 100
CK_RISE = 50
ADD_DELAY = 10
EDGE = 0.2
POWER_UP = 2
RESET_AT = 12
LEVELS_AT = 15
PULSE_FIRST = 20
PULSE_SPACING = 4
PULSE_WIDTH = 1.5
PULSE_LAST = 45
SAMPLE_HIGH = 95
SAMPLE_LOW = 45
STEP = 1
LONGEST_STEP = 5

LOW = 0.2
HIGH = 0.8
BITS = 9
MODELS = ("rtl", "gate")
SIGNALS = ("code", "d", "dither", "dither_low")
WARNINGS = ("mismatched XSPICE/co-simulator", "requested output in the past", "event is in the past",
            "Event queue overflow", "failed to load simulation binary", "no entry function")


@dataclass(frozen=True)
class Step:
    """one conversion: the PPD's levels, the count pulses, and the override, reset and sleep inputs"""
    label: str
    up: bool = True
    ref: bool = True
    out: bool = True
    busy: bool = False
    boost: bool = False
    boost_en: bool = False
    pulses: int = 0
    rstn: bool = True
    load: int | None = None
    sleep: bool = False


@dataclass(frozen=True)
class Disagreement:
    corner: str
    cycle: int
    signal: str
    rtl: int
    gate: int

    def __str__(self):
        return f"{self.corner} cycle {self.cycle} {self.signal}: d_cosim {self.rtl}, transistor {self.gate}"


# RSTN stays low across the first rising CK and CK_ADD; measured counts stay within N_max = 2
SEQUENCE = (
    Step("reset, boost up 2", pulses=2, boost=True, boost_en=True, rstn=False),
    Step("load 309", load=309, pulses=1),
    Step("up 2", pulses=2),
    Step("boost up 2", boost=True, boost_en=True, pulses=2),
    Step("boost down 2, sign change", up=False, boost=True, boost_en=True, pulses=2),
    Step("down 1, held", up=False, boost_en=True, pulses=1),
    Step("no edges, released", up=False, ref=False, out=False, boost_en=True, pulses=2),
    Step("boost up 1", boost=True, boost_en=True, pulses=1),
    Step("no PHI_REF", up=False, ref=False),
    Step("no PHI_OUT", out=False),
    Step("busy", busy=True, pulses=1),
    Step("load 255", load=255),
    Step("up 1, code 255 to 256", pulses=1),
    Step("up 1, counter 511 to 512", pulses=1),
    Step("load 509, sleep", load=509, sleep=True),
    Step("boost no PHI_REF, top, sleep", ref=False, boost=True, boost_en=True, sleep=True),
    Step("up 1, top", pulses=1),
)


# stimulus

def levels(step, loaded):
    return {"UP": step.up, "SEEN_REF": step.ref, "SEEN_OUT": step.out, "BUSY": step.busy, "BOOST": step.boost,
            "BOOST_EN": step.boost_en, "OVR_EN": step.load is not None, "SLEEP": step.sleep,
            **{f"OVR_CODE[{bit}]": bool((loaded >> bit) & 1) for bit in range(BITS)}}


def waves(steps):
    """every input as (ns, level) points from 0 ns, and the stop time; the inputs rise with VDD"""
    if not steps:
        raise KrailError("the agree bench needs at least one step")
    count = len(steps)
    stop = count * PERIOD + CK_RISE + 5
    points = {"CK": [(0, 0)], "CK_ADD": [(0, 0)], "PHI_CNT": [(0, 0)],
              "RSTN": [(0, 0), (POWER_UP, int(steps[0].rstn))]}
    for k in range(count + 1):
        start = k * PERIOD
        if k:
            points["CK"] += [(start, 1), (start + EDGE, 0)]
        points["CK"] += [(start + CK_RISE, 0), (start + CK_RISE + EDGE, 1)]
        if k < count:
            rise = start + CK_RISE + ADD_DELAY
            points["CK_ADD"] += [(rise, 0), (rise + EDGE, 1), (rise + PERIOD - CK_RISE, 1),
                                 (rise + PERIOD - CK_RISE + EDGE, 0)]

    loaded = 0
    previous = None
    for k, step in enumerate(steps):
        start = k * PERIOD
        if step.load is not None:
            if not 0 <= step.load < 2**BITS:
                raise KrailError(f"step {k} ({step.label}) loads {step.load}, outside 0 to {2**BITS - 1}")
            loaded = step.load
        now = levels(step, loaded)
        for name, level in now.items():
            if previous is None:
                points[name] = [(0, 0), (POWER_UP, int(level))]
            elif level != previous[name]:
                points[name] += [(start + LEVELS_AT, int(not level)), (start + LEVELS_AT + EDGE, int(level))]
        previous = now
        if k and step.rstn != steps[k - 1].rstn:
            points["RSTN"] += [(start + RESET_AT, int(not step.rstn)), (start + RESET_AT + EDGE, int(step.rstn))]

        last = PULSE_FIRST + (step.pulses - 1) * PULSE_SPACING + PULSE_WIDTH
        if step.pulses < 0 or last > PULSE_LAST:
            raise KrailError(f"step {k} ({step.label}): {step.pulses} count pulses do not fit the conversion")
        for pulse in range(step.pulses):
            rise = start + PULSE_FIRST + pulse * PULSE_SPACING
            points["PHI_CNT"] += [(rise, 0), (rise + EDGE, 1), (rise + PULSE_WIDTH, 1),
                                  (rise + PULSE_WIDTH + EDGE, 0)]
    return points, stop


def node(port):
    return port.lower().replace("[", "").replace("]", "")


def pwl(points, vdd, per_line=8):
    words = [f"{time:g}n {level * vdd:g}" for time, level in points]
    lines = [" ".join(words[i:i + per_line]) for i in range(0, len(words), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def sample_times(count):
    """each row's grid points: D and D_DITHER while CK is high, CODE at the next rising CK, D_DITHER before it"""
    return [(k * PERIOD + SAMPLE_HIGH, (k + 1) * PERIOD + CK_RISE, (k + 1) * PERIOD + SAMPLE_LOW)
            for k in range(count)]


def columns(models):
    """(field, node, sample) of every printed figure; sample 0 is CK high, 1 the rising CK, 2 CK low"""
    found = []
    for model in models:
        prefix = {"rtl": "r_", "gate": "g_"}[model]
        found += [(f"{model}_code{bit}", f"{prefix}code{bit}", 1) for bit in reversed(range(BITS))]
        found += [(f"{model}_d{bit}", f"{prefix}d{bit}", 0) for bit in reversed(range(BITS))]
        found += [(f"{model}_dither", f"{prefix}d_dither", 0), (f"{model}_dither_low", f"{prefix}d_dither", 2)]
    return found


def fields(models=MODELS):
    return ("cycle",) + tuple(name for name, _, _ in columns(models))


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def deck(corner, steps, model, netlist=None, gate_ports=None):
    """the same PWL inputs drive the d_cosim model and, given its netlist, the mapped logic at transistor level"""
    vdd = corner["vdd"]
    points, stop = waves(steps)
    inputs = list(model["inputs"])
    outputs = list(model["outputs"])
    undriven = sorted(set(inputs) - set(points))
    if undriven:
        raise KrailError(f"the d_cosim model has inputs {undriven} that the agree bench does not drive")
    models = MODELS if netlist else ("rtl",)

    lines = [
        f"* {GENERATED_BY}: {' and '.join({'rtl': 'd_cosim model', 'gate': 'mapped netlist'}[m] for m in models)} "
        f"of {ctrl.TOP} at {corner['name']}, VDD {vdd:g} V",
        f"* d_cosim model {model['library']} sha256 {digest(model['library'])}",
    ]
    if netlist:
        lines += [f".lib {kit.model_file('cornerMOSlv.lib')} mos_{corner['process']}",
                  f".include {ctrl.cell_spice()}"]
    lines += [f".temp {corner['temp']:g}"]
    if netlist:
        lines += [netlist.rstrip()]
    lines += ["", f"vvdd vdd 0 pwl(0 0 {POWER_UP}n {vdd:g})"]
    lines += [f"v{node(name)} {node(name)} 0 {pwl(wave, vdd)}" for name, wave in points.items()]

    if netlist:
        nodes = []
        for port in gate_ports:
            if port in points:
                nodes.append(node(port))
            elif port in ("VDD", "VSS"):
                nodes.append("vdd" if port == "VDD" else "0")
            elif port in outputs:
                nodes.append(f"g_{node(port)}")
            else:
                raise KrailError(f"port {port} of the mapped netlist is neither driven nor an output of the model")
        missing = [port for port in outputs if port not in gate_ports]
        if missing:
            raise KrailError(f"outputs {missing} of the d_cosim model are not ports of the mapped netlist")
        lines += ["", f"xgate {' '.join(nodes)} {ctrl.TOP}"]

    digital_in = " ".join("x_" + node(port) for port in inputs)
    digital_out = " ".join("y_" + node(port) for port in outputs)
    lines += [
        "",
        "* the library's own port order, which is not the order of the Verilog ports",
        f"abridge [{' '.join(node(port) for port in inputs)}] [{digital_in}] adc",
        f"acosim [{digital_in}] [{digital_out}] null cosim",
        f"adac [{digital_out}] [{' '.join('r_' + node(port) for port in outputs)}] dac",
        f".model adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g})",
        f".model cosim d_cosim(simulation=\"{model['library']}\")",
        f".model dac dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g})",
    ]

    printed = columns(models)
    times = sample_times(len(steps))
    lines += [
        "",
        "* the operating point of the mapped logic at -40 C did not converge in 15 minutes, so the run starts",
        "* from zero with VDD ramped; a reltol of 0.005 failed in that ramp, 0.003 passed at both corners",
        ".options vntol=1e-4 abstol=1e-10 reltol=0.003",
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP}n {stop}n 0 {LONGEST_STEP}n uic",
        f"linearize {' '.join(sorted({vector for _, vector, _ in printed}))}",
        "compose at_high values " + " ".join(str(row[0] // STEP) for row in times),
        "compose at_rising values " + " ".join(str(row[1] // STEP) for row in times),
        "compose at_low values " + " ".join(str(row[2] // STEP) for row in times),
        "let cycle = 0",
        f"while cycle lt {len(steps)}",
        "  let high = at_high[cycle]",
        "  let rising = at_rising[cycle]",
        "  let low = at_low[cycle]",
    ]
    lines += [f"  let {name} = {vector}[{('high', 'rising', 'low')[sample]}]" for name, vector, sample in printed]
    lines += [
        f"  echo \"{ngspice.TAG} " + " ".join(f"$&{name}" for name in fields(models)) + "\"",
        "  let cycle = cycle + 1",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return ngspice.Deck(f"agree {corner['name']}{'' if netlist else ' d_cosim'}", "\n".join(lines) + "\n",
                        fields(models), len(steps))


# reading and comparing

def level(volts, vdd, corner, cycle, name):
    if volts <= LOW * vdd:
        return 0
    if volts >= HIGH * vdd:
        return 1
    raise KrailError(f"garbled output at {corner} cycle {cycle}: {name} at {volts:.3g} V, "
                     f"between {LOW * vdd:.3g} and {HIGH * vdd:.3g} V")


def decode(rows, vdd, corner, models=MODELS):
    """per model, each row as integers (code, d, dither, dither_low), refusing a mid-rail bit or a lost cycle"""
    streams = {model: [] for model in models}
    for index, row in enumerate(rows):
        if row.get("cycle") != index:
            raise KrailError(f"missing output at {corner}: row {index} is cycle {row.get('cycle')}")
        for model in models:
            values = {}
            for signal in ("code", "d"):
                value = 0
                for bit in reversed(range(BITS)):
                    name = f"{model}_{signal}{bit}"
                    value = value * 2 + level(row[name], vdd, corner, index, name)
                values[signal] = value
            for signal in ("dither", "dither_low"):
                name = f"{model}_{signal}"
                values[signal] = level(row[name], vdd, corner, index, name)
            streams[model].append(values)
    return streams


def read(stdout, deck_, vdd, corner, stderr=""):
    """the printed rows of one run as streams; a missing, garbled or mid-rail line fails"""
    models = tuple(model for model in MODELS if f"{model}_code0" in deck_.fields)
    rows = ngspice.parse(stdout, stderr, deck_, Path(corner))
    return decode(rows, vdd, corner, models)


def compare(corner, rtl, gate):
    """every cycle and signal where the two streams differ; streams of unequal length are refused"""
    if len(rtl) != len(gate) or not rtl:
        raise KrailError(f"missing output at {corner}: {len(rtl)} cycles of the d_cosim model, "
                         f"{len(gate)} of the transistor netlist")
    found = []
    for cycle, (ours, theirs) in enumerate(zip(rtl, gate)):
        for signal in SIGNALS:
            if signal not in ours or signal not in theirs:
                raise KrailError(f"missing output at {corner} cycle {cycle}: no {signal}")
            if ours[signal] != theirs[signal]:
                found.append(Disagreement(corner, cycle, signal, ours[signal], theirs[signal]))
    return found


def check_log(folder):
    text = ""
    for name in ("stdout.txt", "stderr.txt"):
        path = Path(folder) / name
        if path.is_file():
            text += path.read_text(errors="replace")
    for line in text.splitlines():
        if any(warning in line for warning in WARNINGS):
            raise KrailError(f"d_cosim complained in {folder}: {line.strip()}")


# the bench

def corners(regulator, names=CORNERS):
    """the named signed-off corners of the specification that the sizing read"""
    found = {corner.name: corner for corner in regulator.corners}
    missing = [name for name in names if name not in found]
    if missing:
        raise KrailError(f"{regulator.path}: no corner {', '.join(missing)}")
    return [{"name": name, "process": found[name].process, "vdd": found[name].vin, "temp": found[name].temp}
            for name in names]


def prepare(size_json, build_dir):
    """the compiled model and the mapped netlist at the model's N_MAX"""
    size = sizejson.read(size_json, "loop.n_max")
    folder = (Path(build_dir) / "ctrl").resolve()
    model = ctrl_cosim.load(folder)
    if model.get("n_max") != size["loop"]["n_max"]:
        raise KrailError(f"the d_cosim model in {folder} has N_MAX {model.get('n_max')}, size.json "
                         f"{size['loop']['n_max']}; run make build")
    if model.get("source_sha256") != digest(ctrl_cosim.SOURCE):
        raise KrailError(f"the d_cosim model in {folder} was built from another {ctrl_cosim.SOURCE.name}; "
                         f"run make build")
    # the netlist that the sizing mapped and timed
    mapped = size.get("ctrl")
    if not isinstance(mapped, dict) or mapped.get("n_max") != model["n_max"] or "cells" not in mapped:
        raise KrailError(f"{size_json} has no controller section at N_MAX {model['n_max']}; run make build")
    path = Path(build_dir) / "netlist" / f"{ctrl.TOP}.spice"
    if not path.is_file():
        raise KrailError(f"{path}: no mapped netlist of the controller's logic; run make build")
    netlist = path.read_text()
    ports = ctrl.SUBCKT.match(netlist.splitlines()[1]).group(2).split()
    return model, mapped, netlist, ports


def run(size_json, build_dir, names=CORNERS, jobs=0, steps=SEQUENCE):
    model, mapped, netlist, ports = prepare(size_json, build_dir)
    chosen = corners(spec.load(sizejson.read(size_json, "spec.path")["spec"]["path"]), names)
    decks = [deck(corner, steps, model, netlist, ports) for corner in chosen]
    results = ngspice.run(decks, Path(build_dir) / "runs" / "agree", jobs, timeout=TIMEOUT, label="agree ctrl")
    report = {"n_max": model["n_max"], "cells": mapped["cells"], "steps": steps, "corners": []}
    for corner, result in zip(chosen, results):
        check_log(result.folder)
        streams = decode(result.rows, corner["vdd"], corner["name"])
        report["corners"].append({
            "name": corner["name"], "folder": str(result.folder), "streams": streams,
            "seconds": seconds(Path(result.folder) / "result.json"),
            "disagreements": compare(corner["name"], streams["rtl"], streams["gate"])})
    return report


def seconds(path):
    try:
        return float(json.loads(Path(path).read_text())["seconds"])
    except (OSError, ValueError, KeyError, TypeError):
        return math.nan


def table(report):
    lines = [f"krail_ctrl_logic at N_MAX = {report['n_max']}, {report['cells']} cells"]
    for corner in report["corners"]:
        rtl, gate = corner["streams"]["rtl"], corner["streams"]["gate"]
        lines += ["", f"{corner['name']}: {len(rtl)} cycles, {corner['seconds']:.0f} s of ngspice ({corner['folder']})",
                  "| Cycle | Step | CODE d_cosim | CODE transistor | D | D_DITHER high | D_DITHER low |",
                  "|---|---|---|---|---|---|---|"]
        for cycle, (step, ours, theirs) in enumerate(zip(report["steps"], rtl, gate)):
            pair = [f"{ours[signal]}" if ours[signal] == theirs[signal] else f"{ours[signal]} / {theirs[signal]}"
                    for signal in ("d", "dither", "dither_low")]
            lines.append(f"| {cycle} | {step.label} | {ours['code']} | {theirs['code']} | {' | '.join(pair)} |")
        misses = corner["disagreements"]
        lines.append(f"{corner['name']}: {len(misses)} disagreements")
        lines += [f"  {miss}" for miss in misses]
    return "\n".join(lines)
