import math
import re
from pathlib import Path

from krail import kit, sizejson, spec
from krail.cells import tdc
from krail.errors import KrailError

NAME = "krail_tdc_mixed"
PORTS = tdc.PORTS
GENERATED_BY = "krail cosim tdc"
LIBRARY = "cornerMOSlv.lib"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# the figures of the characterisation that the model reads
FIGURES = ("t_res_s", "ring_period_s", "offset_s", "tau_s", "boost_s", "ck_add_rise_s", "ck_add_fall_s", "clear_s",
           "flop_s", "count_s")
SIGNED = ("offset_s",)

# two corner parameters of every cornerMOSlv section, which together tell the five processes apart
TELLERS = ("sg13g2_lv_nmos_ctl", "sg13g2_lv_pmos_ctl")
TELLER_MATCH = 1e-4
TEMP_MATCH = 1e-3
VIN_MATCH = 1e-6

STEP = 1e-12
EDGE = 1e-11
BIAS_OHMS = 5e5
FALLBACK = 1e-9
OUTPUTS = ("PHI_CNT", "UP", "SEEN_REF", "SEEN_OUT", "BUSY", "BOOST", "CK_ADD", "PHI_ERR")
IDENTIFIER = re.compile(r"^[a-z][a-z0-9_]*$")


# the characterisation

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KrailError(f"{where} is {value!r}, not a number")
    return float(value)


def entries(section, where):
    """the entries of a tdc section, every figure a finite number, every delay positive"""
    if not isinstance(section, dict):
        raise KrailError(f"{where}: no tdc section, the characterisation of the timing cells")
    corners = section.get("corners")
    if not isinstance(corners, list) or not corners:
        raise KrailError(f"{where}: tdc.corners holds no characterised corner")
    found = []
    for index, entry in enumerate(corners):
        label = f"{where}: tdc.corners[{index}]"
        if not isinstance(entry, dict):
            raise KrailError(f"{label} is not a table")
        for key in ("name", "process") + ("temp", "vin") + FIGURES:
            if key not in entry:
                raise KrailError(f"{label} ({entry.get('name', 'unnamed')}) has no {key}")
        name, process = entry["name"], entry["process"]
        if not isinstance(name, str) or not IDENTIFIER.match(name):
            raise KrailError(f"{label}: name {name!r} is not a corner name")
        if process not in PROCESSES:
            raise KrailError(f"{label} ({name}): process {process!r} is not a section of {LIBRARY}")
        row = {"name": name, "process": process, "temp": number(entry["temp"], f"{label} ({name}) temp"),
               "vin": number(entry["vin"], f"{label} ({name}) vin")}
        for key in FIGURES:
            row[key] = number(entry[key], f"{label} ({name}) {key}")
            if key not in SIGNED and row[key] <= 0:
                raise KrailError(f"{label} ({name}): {key} is {row[key]:g}, not a positive delay")
        found.append(row)
    return found


def groups(rows, where):
    """the entries by corner, each a process, a temperature and its VIN points in rising order"""
    found = {}
    for row in rows:
        group = found.setdefault(row["name"], {"name": row["name"], "process": row["process"], "temp": row["temp"],
                                               "points": []})
        if group["process"] != row["process"] or abs(group["temp"] - row["temp"]) > TEMP_MATCH:
            raise KrailError(f"{where}: corner {row['name']} is characterised at {group['process']} "
                             f"{group['temp']:g} C and at {row['process']} {row['temp']:g} C")
        if any(abs(point["vin"] - row["vin"]) <= VIN_MATCH for point in group["points"]):
            raise KrailError(f"{where}: corner {row['name']} is characterised twice at VIN {row['vin']:g} V")
        group["points"].append(row)
    for group in found.values():
        group["points"].sort(key=lambda point: point["vin"])
    pairs = {}
    for group in found.values():
        for other in pairs.get(group["process"], []):
            if abs(other["temp"] - group["temp"]) <= TEMP_MATCH:
                raise KrailError(f"{where}: corners {other['name']} and {group['name']} are both "
                                 f"{group['process']} at {group['temp']:g} C")
        pairs.setdefault(group["process"], []).append(group)
    return list(found.values())


def required(regulator, names=None):
    """(name, process, temp, vin) of every point the characterisation must hold: each signed-off corner (or each
    of names) at its own VIN, where the sizing runs every timing cell"""
    return [(corner.name, corner.process, corner.temp, corner.vin) for corner in regulator.corners
            if names is None or corner.name in names]


def check_required(found, regulator, where, names=None):
    for name, process, temp, vin in required(regulator, names):
        group = next((group for group in found if group["name"] == name), None)
        if group is None:
            raise KrailError(f"{where}: tdc.corners has no entry for corner {name}")
        if group["process"] != process or abs(group["temp"] - temp) > TEMP_MATCH:
            raise KrailError(f"{where}: corner {name} is characterised at {group['process']} {group['temp']:g} C, "
                             f"the specification signs it off at {process} {temp:g} C")
        if not any(abs(point["vin"] - vin) <= VIN_MATCH for point in group["points"]):
            raise KrailError(f"{where}: corner {name} has no entry at VIN {vin:g} V")


def read(path, regulator=None, names=None):
    """the corners of the tdc section of path (a size.json), checked against the signed-off corners (or those
    of names)"""
    path = Path(path)
    size = sizejson.read(path)
    found = groups(entries(size.get("tdc"), str(path)), str(path))
    if regulator is not None:
        check_required(found, regulator, str(path), names)
    return found


# the kit's corner parameters

def tellers(library=None):
    """the values of TELLERS that each process section of cornerMOSlv sets"""
    path = Path(library) if library else kit.model_file(LIBRARY)
    sections = {}
    current = None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            current = words[1].lower()
            sections[current] = {}
        elif words[:1] and words[0].lower() == ".endl":
            current = None
        elif current and words[:1] == [".param"]:
            match = re.match(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                sections[current][match.group(1)] = float(match.group(2))
    values = {}
    for process in PROCESSES:
        section = sections.get(f"mos_{process}")
        if section is None:
            raise KrailError(f"{path}: no section mos_{process}")
        missing = [name for name in TELLERS if name not in section]
        if missing:
            raise KrailError(f"{path}: section mos_{process} sets no {', '.join(missing)}")
        values[process] = tuple(section[name] for name in TELLERS)
    for k, first in enumerate(PROCESSES):
        for second in PROCESSES[k + 1:]:
            if all(abs(a - b) <= TELLER_MATCH for a, b in zip(values[first], values[second])):
                raise KrailError(f"{path}: {' and '.join(TELLERS)} do not tell mos_{first} from mos_{second}")
    return values


# the lookup

def delays(figures):
    """the delays of the primitives from one corner's figures; a negative offset widens the pulse's entry and a
    positive one raises the width below which the pulse dies in the skew stage"""
    f = figures
    filtered = max(f["offset_s"], 0.0)
    return {
        "clear": f["clear_s"],
        "flop": f["flop_s"] - STEP,
        "reset_loop": f["tau_s"] - 4 * STEP,
        "entry_fall": STEP + max(-f["offset_s"], 0.0),
        "filter_rise": STEP + filtered,
        "skew_rise": STEP + f["t_res_s"],
        "restore_fall": STEP + filtered,
        "ring_rest": f["ring_period_s"] - f["t_res_s"] - filtered - 5 * STEP,
        "count": f["count_s"],
        "boost": f["boost_s"],
        "ck_add_rise": f["ck_add_rise_s"],
        "ck_add_fall": f["ck_add_fall_s"],
    }


def check_delays(found, where):
    for group in found:
        for point in group["points"]:
            for key, value in delays(point).items():
                if value < STEP:
                    raise KrailError(f"{where}: corner {group['name']} at VIN {point['vin']:g} V leaves the "
                                     f"{key.replace('_', ' ')} delay at {value:g} s")


def param(name):
    return f"krail_tdc_{name}"


def interpolated(points, key):
    """a numparam expression of vdd, linear between the characterised VIN points"""
    if len(points) == 1:
        return f"{points[0][key]:.6g}"
    parts = []
    for first, second in zip(points, points[1:]):
        slope = (second[key] - first[key]) / (second["vin"] - first["vin"])
        parts.append((second["vin"], f"{first[key]:.6g} + ({slope:.6g}) * (vdd - {first['vin']:g})"))
    text = parts[-1][1]
    for vin, expression in reversed(parts[:-1]):
        text = f"vdd <= {vin:g} ? {expression} : {text}"
    return text


def lookup_lines(found, values):
    processes = sorted({group["process"] for group in found})
    lines = ["* kit process from the corner parameters"]
    for process in processes:
        tests = " && ".join(f"abs({name} - {value:g}) < {TELLER_MATCH:g}" for name, value in zip(TELLERS,
                                                                                               values[process]))
        lines.append(f".param {param('is_' + process)} = {{{tests} ? 1 : 0}}")
    lines.append(f".param {param('process_known')} = {{{' || '.join(param('is_' + p) for p in processes)} ? 1 : 0}}")

    for group in found:
        points = group["points"]
        supplies = " ".join(f"{point['vin']:g}" for point in points)
        lines += ["", f"* {group['name']}: {group['process']} at {group['temp']:g} C, VIN {supplies} V"]
        low, high = points[0]["vin"], points[-1]["vin"]
        lines.append(f".param {param(group['name'] + '_vin_known')} = "
                     f"{{vdd >= {low - VIN_MATCH:.7g} && vdd <= {high + VIN_MATCH:.7g} ? 1 : 0}}")
        for key in FIGURES:
            lines.append(f".param {param(group['name'] + '_' + key)} = {{{interpolated(points, key)}}}")
        for key in delays(points[0]):
            lines.append(f".param {param(group['name'] + '_' + key)} = {{{derived(group['name'], key)}}}")

    lines += ["", "* the corner of the deck; temper is only known when the models are set up, so these stay",
              "* expressions"]
    for group in found:
        lines.append(f".param {param(group['name'] + '_here')} = {{{param('is_' + group['process'])} && "
                     f"abs(temper - ({group['temp']:g})) < {TEMP_MATCH:g} ? 1 : 0}}")
    here = [param(group["name"] + "_here") for group in found]
    lines.append(f".param {param('temp_known')} = {{{' || '.join(here)} ? 1 : 0}}")
    lines.append(f".param {param('vin_known')} = {{{pick(found, 'vin_known', '1')}}}")
    for key in FIGURES + tuple(delays(found[0]["points"][0])):
        lines.append(f".param {param(key)} = {{{pick(found, key, f'{FALLBACK:g}')}}}")
    return lines


def derived(name, key):
    """the delay of one primitive from a corner's interpolated figures, as delays() computes it"""
    p = {figure: param(f"{name}_{figure}") for figure in FIGURES}
    filtered = f"max({p['offset_s']}, 0)"
    return {
        "clear": p["clear_s"],
        "flop": f"{p['flop_s']} - {STEP:g}",
        "reset_loop": f"{p['tau_s']} - {4 * STEP:g}",
        "entry_fall": f"{STEP:g} + max(-{p['offset_s']}, 0)",
        "filter_rise": f"{STEP:g} + {filtered}",
        "skew_rise": f"{STEP:g} + {p['t_res_s']}",
        "restore_fall": f"{STEP:g} + {filtered}",
        "ring_rest": f"{p['ring_period_s']} - {p['t_res_s']} - {filtered} - {5 * STEP:g}",
        "count": p["count_s"],
        "boost": p["boost_s"],
        "ck_add_rise": p["ck_add_rise_s"],
        "ck_add_fall": p["ck_add_fall_s"],
    }[key]


def pick(found, key, otherwise):
    text = otherwise
    for group in reversed(found):
        text = f"{param(group['name'] + '_here')} ? {param(group['name'] + '_' + key)} : {text}"
    return text


# the model

def model_lines(lookup):
    d = {key: f"{{{param(key)}}}" for key in delays({figure: 1.0 for figure in FIGURES})}
    inputs = ("PHI_REF", "PHI_OUT", "CK")
    lines = [f".subckt {NAME} {' '.join(PORTS)}", ""] + lookup + [
        "",
        "* a corner that was not characterised stops the run here, with its value in the message",
        f"bkrail_tdc_process_not_characterised VSS VSS i={{{param('process_known')} ? 0 : sqrt(-{TELLERS[0]})}}",
        f"bkrail_tdc_temperature_not_characterised VSS VSS i={{{param('process_known')} * "
        f"(1 - {param('temp_known')}) > 0.5 ? sqrt(-abs(temper) - 1e-6) : 0}}",
        f"bkrail_tdc_vin_not_characterised VSS VSS i={{{param('temp_known')} * (1 - {param('vin_known')}) > 0.5 "
        f"? sqrt(-vdd) : 0}}",
        f"rbias IBIAS VSS {BIAS_OHMS:g}",
        "",
        f"ain [{' '.join(inputs)}] [{' '.join(name.lower() + '_d' for name in inputs)}] adc",
        "aone one high",
        "",
        "* clear while CK is high",
        "ackd ck_d ckd clear",
        "aclrb ckd clrb inverter",
        "",
        "* PPD: reset loop of tau, the seen flags and the polarity flop",
        "aqa one phi_ref_d null reset_ab qa null flop_ppd",
        "aqb one phi_out_d null reset_ab qb null flop_ppd",
        "aboth [qa qb] both and",
        "abothd both bothd reset_loop",
        "areset [bothd ckd] reset_ab or",
        "aerr [qa qb] phi_err_d or",
        "aseenr one phi_ref_d null ckd seen_ref_d null flop",
        "aseeno one phi_out_d null ckd seen_out_d null flop",
        "aup phi_out_d phi_ref_d null ckd up_d null flop",
        "",
        "* ring: entry, the skew stage as filter, shrink and restore, then the rest of the turn",
        "aentry phi_err_d entry entry",
        "ajoin [entry p7] joined or",
        "agate [joined clrb] p1 and",
        "afilter p1 s1 filter",
        "askew s1 s2 skew",
        "arestore s2 s3 restore",
        "arest s3 p7 ring_rest",
        "acnt p7 phi_cnt_d count",
        "",
        "* held, boost and CK_ADD",
        "aheld phi_err_d p7 null ckd held null flop",
        "abusy [held phi_err_d] busy_d or",
        "aerrd phi_err_d errd boost",
        "along [phi_err_d errd] long and",
        "aboost one long null ckd boost_d null flop",
        "ackadd ck_d ck_add_d ck_add",
        "",
        f"aout [{' '.join(name.lower() + '_d' for name in OUTPUTS)}] [{' '.join(OUTPUTS)}] dac",
        "",
        f".model adc adc_bridge(in_low={{vdd / 2}} in_high={{vdd / 2}} rise_delay={STEP:g} fall_delay={STEP:g})",
        f".model dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd / 2}} t_rise={EDGE:g} t_fall={EDGE:g})",
        ".model high d_pullup",
        f".model inverter d_inverter(rise_delay={STEP:g} fall_delay={STEP:g} inertial_delay=false)",
        f".model and d_and(rise_delay={STEP:g} fall_delay={STEP:g} inertial_delay=false)",
        f".model or d_or(rise_delay={STEP:g} fall_delay={STEP:g} inertial_delay=false)",
        flop("flop_ppd", d["flop"], f"{STEP:g}"),
        flop("flop", d["flop"], d["flop"]),
        buffer("clear", d["clear"], d["clear"]),
        buffer("reset_loop", d["reset_loop"], d["reset_loop"]),
        buffer("entry", f"{STEP:g}", d["entry_fall"]),
        buffer("filter", d["filter_rise"], f"{STEP:g}"),
        buffer("skew", d["skew_rise"], f"{STEP:g}"),
        buffer("restore", f"{STEP:g}", d["restore_fall"]),
        buffer("ring_rest", d["ring_rest"], d["ring_rest"]),
        buffer("count", d["count"], d["count"]),
        buffer("boost", d["boost"], d["boost"]),
        buffer("ck_add", d["ck_add_rise"], d["ck_add_fall"]),
        f".ends {NAME}",
    ]
    return lines


def flop(name, clock, reset):
    # the output delays of d_dff add to those from clk and reset
    return (f".model {name} d_dff(clk_delay={clock} reset_delay={reset} rise_delay={STEP:g} fall_delay={STEP:g} "
            f"set_delay={STEP:g} ic=0)")


def buffer(name, rise, fall):
    # a transport delay: with inertial_delay a stage swallows every pulse shorter than its own delay, and the
    # ring's pulses are shorter than the ring
    return f".model {name} d_buffer(rise_delay={rise} fall_delay={fall} inertial_delay=false)"


def netlist_text(found, values, source):
    check_delays(found, source)
    lines = [f"* {NAME}: XSPICE model of {tdc.NAME}, generated by {GENERATED_BY} from {source}", ""]
    lines += model_lines(lookup_lines(found, values))
    return "\n".join(lines) + "\n"


def write(found, path, source, values=None):
    path = Path(path)
    text = netlist_text(found, values or tellers(), source)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def build(size_json, build_dir, characterisation=None):
    """build/netlist/krail_tdc_mixed.spice from the tdc section of characterisation (size.json by default)"""
    size = sizejson.read(size_json, "spec.path")
    regulator = spec.load(size["spec"]["path"])
    source = Path(characterisation or size_json)
    found = read(source, regulator)
    return write(found, Path(build_dir) / "netlist" / f"{NAME}.spice", source.name)


def figures_at(found, process, temp, vin):
    """the figures that the lookup gives at one corner, the same interpolation in Python"""
    group = next((group for group in found if group["process"] == process
                  and abs(group["temp"] - temp) <= TEMP_MATCH), None)
    if group is None:
        raise KrailError(f"the timing cells are not characterised at {process} {temp:g} C")
    points = group["points"]
    if not points[0]["vin"] - VIN_MATCH <= vin <= points[-1]["vin"] + VIN_MATCH:
        raise KrailError(f"the timing cells of {group['name']} are not characterised at VIN {vin:g} V")
    if len(points) == 1:
        return {key: points[0][key] for key in FIGURES}
    upper = next((k for k in range(1, len(points)) if vin <= points[k]["vin"]), len(points) - 1)
    first, second = points[upper - 1], points[upper]
    share = (vin - first["vin"]) / (second["vin"] - first["vin"])
    return {key: first[key] + share * (second[key] - first[key]) for key in FIGURES}
