import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from krail import kit, ngspice, sizejson, spec
from krail.cells import ctrl, ctrl_agree, tdc, tdc_mixed, tdcskew
from krail.errors import KrailError

CORNERS = ("tt", "ss_cold")
FORMS = ("mixed", "transistor")
GENERATED_BY = "krail agree tdc"
TIMEOUT = 3600.0
IBIAS = 1e-6

# cycle timing in ns from the falling CK that opens the conversion
PERIOD = 100
CK_RISE = 50
CK_EDGE = 0.1
PHI_EDGE = 0.05
LEVEL_EDGE = 0.2
POWER_UP = 2
LEVELS_AT = 15
RESET_AT = 12
CROSSING = 30.0
LARGE = 5.0
FLAGS_BEFORE = 0.2
STEP = 0.01
LONGEST_STEP = 0.1

BITS = 9
FLAGS = ("seen_ref", "seen_out", "up", "busy", "boost")
WAVES = "waves.txt"


@dataclass(frozen=True)
class Cycle:
    """one conversion: an error in turns of the ring, positive when PHI_OUT comes first, or of a size (large:
    past the ring period, so the ring holds high; boost: between tau_D and the ring period), or an edge left
    out. late places the first edge so that the last turn reaches PHI_CNT that many ns before CK rises"""
    label: str
    turns: int = 1
    size: str = "turns"
    late: float | None = None
    ref: bool = True
    out: bool = True
    rstn: bool = True
    load: int | None = None
    boost_en: bool = False


@dataclass(frozen=True)
class Disagreement:
    corner: str
    cycle: int
    label: str
    mixed: int
    transistor: int

    def __str__(self):
        return (f"{self.corner} cycle {self.cycle} ({self.label}): CODE {self.mixed} in the mixed form, "
                f"{self.transistor} at transistor level")


SEQUENCE = (
    Cycle("reset, up 2", turns=2, rstn=False),
    Cycle("load 256", turns=1, load=256),
    Cycle("up 1", turns=1),
    Cycle("down 1", turns=-1),
    Cycle("up 2", turns=2),
    Cycle("down 3", turns=-3),
    Cycle("up 3, last turn 4 ns before CK", turns=3, late=4.0),
    Cycle("down 2, last turn 2 ns before CK", turns=-2, late=2.0),
    Cycle("up 2, last turn 1 ns before CK", turns=2, late=1.0),
    Cycle("down 1, last turn 0.5 ns before CK", turns=-1, late=0.5),
    Cycle("up 1, last turn 0.2 ns before CK", turns=1, late=0.2),
    Cycle("up 3, last turn 0.8 ns after CK", turns=3, late=-0.8),
    Cycle("up large", turns=1, size="large"),
    Cycle("down large", turns=-1, size="large"),
    Cycle("no PHI_REF", ref=False),
    Cycle("no PHI_OUT", out=False),
    Cycle("no edges", ref=False, out=False),
    Cycle("boost, up large", turns=1, size="large", boost_en=True),
    Cycle("boost, up large", turns=1, size="large", boost_en=True),
    Cycle("boost, up large", turns=1, size="large", boost_en=True),
    Cycle("boost, up past tau_D", turns=1, size="boost", boost_en=True),
    Cycle("boost, up 1", turns=1, boost_en=True),
    Cycle("boost, down 1, boost left", turns=-1, boost_en=True),
    Cycle("boost, down 2", turns=-2, boost_en=True),
    Cycle("down large, boost off", turns=-1, size="large"),
    Cycle("up 1", turns=1),
)


# stimulus

def in_ns(figures):
    return {key: value * 1e9 for key, value in figures.items()}


def error_ns(cycle, figures):
    """the signed error (PHI_REF less PHI_OUT) in ns, a measured one midway between two thresholds of the count
    rule"""
    f = in_ns(figures)
    if cycle.size == "large":
        magnitude = LARGE
    elif cycle.size == "boost":
        magnitude = (f["boost_s"] + f["ring_period_s"]) / 2 - f["tau_s"]
    elif cycle.size == "turns":
        magnitude = f["offset_s"] + (abs(cycle.turns) + 0.5) * f["t_res_s"] - f["tau_s"]
    else:
        raise KrailError(f"cycle {cycle.label}: unknown error size {cycle.size!r}")
    if magnitude <= 0:
        raise KrailError(f"cycle {cycle.label}: {abs(cycle.turns)} turns need no error at this corner")
    return math.copysign(magnitude, cycle.turns)


def crossings(cycle, figures):
    """(PHI_REF, PHI_OUT) crossing in ns after CK falls, None for an edge left out"""
    if not cycle.ref and not cycle.out:
        return None, None
    if not cycle.ref:
        return None, CROSSING
    if not cycle.out:
        return CROSSING, None
    error = error_ns(cycle, figures)
    first = CROSSING
    if cycle.late is not None:
        f = in_ns(figures)
        first = CK_RISE - cycle.late - (f["flop_s"] + abs(cycle.turns) * f["ring_period_s"] + f["count_s"])
    if error >= 0:
        return first + error, first
    return first, first - error


def expected(cycle, figures, n_max):
    """the conversion by the characterisation's count rule: turns taken at the rising CK and whether it is an
    overrange"""
    t_ref, t_out = crossings(cycle, figures)
    if t_ref is None and t_out is None:
        return {"turns": 0, "over": False}
    if t_ref is None or t_out is None:
        return {"turns": n_max, "over": True}
    f = in_ns(figures)
    width = abs(t_ref - t_out) + f["tau_s"]
    if width >= f["ring_period_s"]:
        return {"turns": n_max, "over": True}
    turns = max(math.floor((width - f["offset_s"]) / f["t_res_s"]), 0)
    first = min(t_ref, t_out)
    fit = math.floor((CK_RISE - first - f["flop_s"] - f["count_s"]) / f["ring_period_s"])
    return {"turns": min(turns, fit, n_max), "over": False}


def levels(cycle, loaded):
    return {"RSTN": cycle.rstn, "BOOST_EN": cycle.boost_en, "OVR_EN": cycle.load is not None, "SLEEP": False,
            **{f"OVR_CODE[{bit}]": bool((loaded >> bit) & 1) for bit in range(BITS)}}


def waves(cycles, figures):
    """every driven input as (ns, level) points from 0 ns, and the stop time"""
    if not cycles:
        raise KrailError("the open-loop bench needs at least one cycle")
    count = len(cycles)
    stop = count * PERIOD + CK_RISE + 1
    points = {"CK": [(0, 0)], "PHI_REF": [(0, 0)], "PHI_OUT": [(0, 0)]}
    for k in range(count + 1):
        start = k * PERIOD
        if k:
            points["CK"] += [(start, 1), (start + CK_EDGE, 0)]
        points["CK"] += [(start + CK_RISE, 0), (start + CK_RISE + CK_EDGE, 1)]

    loaded = 0
    previous = None
    for k, cycle in enumerate(cycles):
        start = k * PERIOD
        if cycle.load is not None:
            if not 0 <= cycle.load < 2**BITS:
                raise KrailError(f"cycle {k} ({cycle.label}) loads {cycle.load}, outside 0 to {2**BITS - 1}")
            loaded = cycle.load
        now = levels(cycle, loaded)
        for name, level in now.items():
            if previous is None:
                points[name] = [(0, 0), (POWER_UP, int(level))]
            elif level != previous[name]:
                at = start + (RESET_AT if name == "RSTN" else LEVELS_AT)
                points[name] += [(at, int(not level)), (at + LEVEL_EDGE, int(level))]
        previous = now

        # the VTC's edges rise at the crossing and fall as CK rises
        for name, crossing in zip(("PHI_REF", "PHI_OUT"), crossings(cycle, figures)):
            if crossing is None:
                continue
            if not LEVELS_AT + LEVEL_EDGE < crossing < CK_RISE - PHI_EDGE:
                raise KrailError(f"cycle {k} ({cycle.label}): {name} at {crossing:.3f} ns is outside the "
                                 f"conversion")
            points[name] += [(start + crossing, 0), (start + crossing + PHI_EDGE, 1),
                             (start + CK_RISE, 1), (start + CK_RISE + PHI_EDGE, 0)]
    return points, stop


# decks

def sample_rows(count):
    """grid indices of each cycle: the flags just before its rising CK, CODE at the next rising CK"""
    return [(round((k * PERIOD + CK_RISE - FLAGS_BEFORE) / STEP), round(((k + 1) * PERIOD + CK_RISE) / STEP))
            for k in range(count)]


def fields():
    return ("cycle",) + tuple(f"code{bit}" for bit in reversed(range(BITS))) + FLAGS


def deck(form, corner, cycles, figures, model, netlist, gate_ports=None):
    """one form of the controller at one corner: the timing cells and the logic, driven by the same waves"""
    vdd = corner["vdd"]
    points, stop = waves(cycles, figures)
    inputs = list(model["inputs"])
    outputs = list(model["outputs"])
    cells = ("PHI_REF", "PHI_OUT", "CK", "IBIAS", "PHI_CNT", "UP", "SEEN_REF", "SEEN_OUT", "BUSY", "BOOST",
             "CK_ADD", "PHI_ERR", "VIN", "VSS")
    if cells != tdc.PORTS:
        raise KrailError(f"the ports of {tdc.NAME} changed to {' '.join(tdc.PORTS)}; the bench wires "
                         f"{' '.join(cells)}")
    timing = {"PHI_CNT", "UP", "SEEN_REF", "SEEN_OUT", "BUSY", "BOOST", "CK_ADD"}
    undriven = sorted(set(inputs) - set(points) - timing)
    if undriven:
        raise KrailError(f"the d_cosim model has inputs {undriven} that the open-loop bench does not drive")

    name = tdc.NAME if form == "transistor" else tdc_mixed.NAME
    lines = [f"* {GENERATED_BY}: {name} and the "
             f"{'mapped netlist' if form == 'transistor' else 'd_cosim model'} of {ctrl.TOP} at {corner['name']}, "
             f"VDD {vdd:g} V"]
    lines += [f".lib {kit.model_file('cornerMOSlv.lib')} mos_{corner['process']}"]
    if form == "transistor":
        lines += [f".lib {kit.model_file('cornerCAP.lib')} cap_{corner['cap']}", f".include {ctrl.cell_spice()}"]
    else:
        lines += [f"* d_cosim model {model['library']} sha256 {ctrl_agree.digest(model['library'])}"]
    lines += [f".param vdd = {vdd:g}", f".temp {corner['temp']:g}", netlist.rstrip(), ""]

    lines += [f"vvdd vdd 0 {vdd:g}", f"ibias vdd ibias {IBIAS:g}"]
    lines += [f"v{ctrl_agree.node(port)} {ctrl_agree.node(port)} 0 {ctrl_agree.pwl(wave, vdd)}"
              for port, wave in points.items()]
    wired = ["vdd" if port == "VIN" else "0" if port == "VSS" else port.lower() for port in cells]
    lines += ["", f"xcells {' '.join(wired)} {name}"]

    if form == "transistor":
        nodes = []
        for port in gate_ports:
            if port in ("VDD", "VSS"):
                nodes.append("vdd" if port == "VDD" else "0")
            elif port in points or port in timing:
                nodes.append(ctrl_agree.node(port))
            elif port in outputs:
                nodes.append(f"g_{ctrl_agree.node(port)}")
            else:
                raise KrailError(f"port {port} of the mapped netlist is neither driven nor an output of the model")
        missing = [port for port in outputs if port not in gate_ports]
        if missing:
            raise KrailError(f"outputs {missing} of the d_cosim model are not ports of the mapped netlist")
        lines += [f"xgate {' '.join(nodes)} {ctrl.TOP}", "",
                  "* the run starts from zero (uic) with VDD on from the start, because a VDD ramp stopped at the skew",
                  "* cell's bias node. the trapezoidal rule stopped at the ring (tt, 156 ns) and at CK_ADD (ss_cold,",
                  "* 746 ns); gear stopped at the bias node 0.73 ns in at ss_cold unless the first step is 10 ps,",
                  "* and at PHI_CNT (tt, 558 ns) with steps of up to 0.5 ns",
                  ".options vntol=1e-4 abstol=1e-10 reltol=0.003 method=gear"]
        code = "g_code"
    else:
        digital_in = " ".join("x_" + ctrl_agree.node(port) for port in inputs)
        digital_out = " ".join("y_" + ctrl_agree.node(port) for port in outputs)
        lines += [
            "* the library's own port order, which is not the order of the Verilog ports",
            f"abridge [{' '.join(ctrl_agree.node(port) for port in inputs)}] [{digital_in}] adc",
            f"acosim [{digital_in}] [{digital_out}] null cosim",
            f"adac [{digital_out}] [{' '.join('g_' + ctrl_agree.node(port) for port in outputs)}] dac",
            f".model adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)",
            f".model cosim d_cosim(simulation=\"{model['library']}\")",
            f".model dac dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g})",
        ]
        code = "g_code"

    rows = sample_rows(len(cycles))
    printed = [(f"code{bit}", f"{code}{bit}", 1) for bit in reversed(range(BITS))]
    printed += [(flag, flag, 0) for flag in FLAGS]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g}n {stop}n 0 {LONGEST_STEP:g}n uic",
        f"wrdata {WAVES} v(phi_cnt) v(ck)",
        f"linearize {' '.join(sorted({vector for _, vector, _ in printed}))}",
        "compose at_flags values " + " ".join(str(row[0]) for row in rows),
        "compose at_code values " + " ".join(str(row[1]) for row in rows),
        "let cycle = 0",
        f"while cycle lt {len(cycles)}",
        "  let flags = at_flags[cycle]",
        "  let taken = at_code[cycle]",
    ]
    lines += [f"  let s_{field} = {vector}[{('flags', 'taken')[sample]}]" for field, vector, sample in printed]
    lines += [
        f"  echo \"{ngspice.TAG} $&cycle " + " ".join(f"$&s_{field}" for field, _, _ in printed) + "\"",
        "  let cycle = cycle + 1",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return ngspice.Deck(f"open loop {form} {corner['name']}", "\n".join(lines) + "\n", fields(), len(cycles))


# reading and comparing

def decode(rows, vdd, corner, form):
    """each row as CODE and the timing cells' levels before the rising CK; a mid-rail bit or a lost cycle fails"""
    stream = []
    for index, row in enumerate(rows):
        if row.get("cycle") != index:
            raise KrailError(f"missing output at {corner} ({form}): row {index} is cycle {row.get('cycle')}")
        code = 0
        for bit in reversed(range(BITS)):
            name = f"code{bit}"
            if name not in row:
                raise KrailError(f"missing output at {corner} ({form}) cycle {index}: no {name}")
            code = code * 2 + ctrl_agree.level(row[name], vdd, f"{corner} ({form})", index, name)
        values = {"code": code}
        for flag in FLAGS:
            if flag not in row:
                raise KrailError(f"missing output at {corner} ({form}) cycle {index}: no {flag}")
            values[flag] = ctrl_agree.level(row[flag], vdd, f"{corner} ({form})", index, flag)
        stream.append(values)
    return stream


def rising(times, volts, threshold):
    """the times at which a waveform rises through threshold, interpolated"""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    above = volts > threshold
    found = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - volts[found]) / (volts[found + 1] - volts[found])
    return times[found] + share * (times[found + 1] - times[found])


def pulses(path, vdd, count):
    """per cycle the PHI_CNT pulses from CK falling to CK rising, and the margin of the last one to the rising
    CK in ns (NaN when there is none)"""
    path = Path(path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise KrailError(f"{path}: no PHI_CNT waveform ({error})") from None
    if table.shape[1] != 4 or table.shape[0] < 2:
        raise KrailError(f"{path}: expected columns of time and PHI_CNT, time and CK, got {table.shape[1]}")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise KrailError(f"{path}: the PHI_CNT waveform is garbled")
    end = table[-1, 0] * 1e9
    if end < (count - 1) * PERIOD + CK_RISE:
        raise KrailError(f"{path}: the PHI_CNT waveform ends at {end:.1f} ns, before cycle {count - 1} is taken")
    edges = rising(table[:, 0] * 1e9, table[:, 1], vdd / 2)
    found = []
    for k in range(count):
        start, taken = k * PERIOD, k * PERIOD + CK_RISE
        inside = edges[(edges >= start) & (edges < taken)]
        found.append({"pulses": int(inside.size), "margin": latest_margin(inside, taken)})
    return found


def latest_margin(edges, taken):
    return float(taken - max(edges)) if len(edges) else math.nan


def compare(corner, cycles, mixed, transistor):
    """every cycle whose CODE differs between the two forms; streams of unequal length are refused"""
    if len(mixed) != len(transistor) or len(mixed) != len(cycles) or not mixed:
        raise KrailError(f"missing output at {corner}: {len(mixed)} cycles of the mixed form, {len(transistor)} "
                         f"at transistor level, {len(cycles)} driven")
    return [Disagreement(corner, k, cycle.label, ours["code"], theirs["code"])
            for k, (cycle, ours, theirs) in enumerate(zip(cycles, mixed, transistor)) if ours["code"] != theirs["code"]]


# the bench

def corners(regulator, names=CORNERS):
    found = {corner.name: corner for corner in regulator.corners}
    missing = [name for name in names if name not in found]
    if missing:
        raise KrailError(f"{regulator.path}: no corner {', '.join(missing)}")
    return [{"name": name, "process": found[name].process, "vdd": found[name].vin, "temp": found[name].temp,
             "cap": found[name].cap or "typ"} for name in names]


def cells_netlist(characterisation):
    """krail_tdc with krail_tdcskew from the delays of the tdc section and the sizes of the tdcskew section"""
    size = sizejson.read(characterisation, "tdc.delays", "tdcskew.sizes")
    delays = size["tdc"]["delays"]
    missing = [key for key in tdc.DELAYS if key not in delays]
    if missing:
        raise KrailError(f"{characterisation}: tdc.delays has no {', '.join(missing)}")
    # the reset loop and the entry may have no added cell, the two delay chains need one
    for key in tdc.DELAYS:
        least = 0 if key in ("taud_cells", "entry_cells") else 1
        if isinstance(delays[key], bool) or not isinstance(delays[key], int) or delays[key] < least:
            raise KrailError(f"{characterisation}: tdc.delays.{key} is {delays[key]!r}, not a count of cells")
    return tdc.netlist_text(delays, tdcskew.read_sizes(characterisation))


def run(size_json, build_dir, characterisation=None, names=CORNERS, jobs=0, cycles=SEQUENCE):
    model, mapped, logic, ports = ctrl_agree.prepare(size_json, build_dir)
    regulator = spec.load(sizejson.read(size_json, "spec.path")["spec"]["path"])
    chosen = corners(regulator, names)
    source = Path(characterisation or size_json)
    found = tdc_mixed.read(source, regulator, names)
    mixed = tdc_mixed.netlist_text(found, tdc_mixed.tellers(), source.name)
    cells = cells_netlist(source)

    decks = []
    figures = {}
    for corner in chosen:
        figures[corner["name"]] = tdc_mixed.figures_at(found, corner["process"], corner["temp"], corner["vdd"])
        for form in FORMS:
            netlist = mixed if form == "mixed" else cells + "\n" + logic
            decks.append(deck(form, corner, cycles, figures[corner["name"]], model, netlist, ports))
    results = ngspice.run(decks, Path(build_dir) / "runs" / "open", jobs, timeout=TIMEOUT, label="agree tdc")

    report = {"n_max": model["n_max"], "cells": mapped["cells"], "cycles": cycles, "source": str(source),
              "corners": []}
    for index, corner in enumerate(chosen):
        entry = {"name": corner["name"], "figures": figures[corner["name"]], "forms": {}}
        for offset, form in enumerate(FORMS):
            result = results[2 * index + offset]
            if form == "mixed":
                ctrl_agree.check_log(result.folder)
            entry["forms"][form] = {
                "folder": str(result.folder), "seconds": ctrl_agree.seconds(Path(result.folder) / "result.json"),
                "stream": decode(result.rows, corner["vdd"], corner["name"], form),
                "pulses": pulses(Path(result.folder) / WAVES, corner["vdd"], len(cycles))}
        entry["expected"] = [expected(cycle, entry["figures"], model["n_max"]) for cycle in cycles]
        entry["disagreements"] = compare(corner["name"], cycles, entry["forms"]["mixed"]["stream"],
                                         entry["forms"]["transistor"]["stream"])
        report["corners"].append(entry)
    return report


def table(report):
    lines = [f"open-loop bench: {tdc_mixed.NAME} with the d_cosim model against {tdc.NAME} with the mapped "
             f"logic ({report['cells']} cells), N_MAX = {report['n_max']}, characterisation {report['source']}"]
    for corner in report["corners"]:
        f = corner["figures"]
        forms = corner["forms"]
        lines += ["", f"{corner['name']}: T_res {f['t_res_s'] * 1e12:.0f} ps, ring {f['ring_period_s'] * 1e9:.3f} ns, "
                      f"tau {f['tau_s'] * 1e12:.0f} ps, offset {f['offset_s'] * 1e12:.0f} ps, "
                      f"tau_D {f['boost_s'] * 1e9:.3f} ns"]
        lines += [f"{corner['name']} {form}: {forms[form]['seconds']:.0f} s of ngspice ({forms[form]['folder']})"
                  for form in FORMS]
        lines += ["| Cycle | Conversion | Rule | CODE mixed | CODE transistor | Pulses | Last pulse before CK (ns) "
                  "| SEEN_REF SEEN_OUT UP BUSY BOOST |", "|---|---|---|---|---|---|---|---|"]
        for k, cycle in enumerate(report["cycles"]):
            ours, theirs = forms["mixed"]["stream"][k], forms["transistor"]["stream"][k]
            counted = [forms[form]["pulses"][k] for form in FORMS]
            rule = corner["expected"][k]
            flags = ["".join(str(stream[flag]) for flag in FLAGS) for stream in (ours, theirs)]
            lines.append(
                f"| {k} | {cycle.label} | {rule['turns']}{' over' if rule['over'] else ''} | {ours['code']} "
                f"| {theirs['code']} | {counted[0]['pulses']} / {counted[1]['pulses']} "
                f"| {counted[0]['margin']:.2f} / {counted[1]['margin']:.2f} | {flags[0]} / {flags[1]} |")
        misses = corner["disagreements"]
        lines.append(f"{corner['name']}: {len(misses)} disagreements")
        lines += [f"  {miss}" for miss in misses]
    return "\n".join(lines)
