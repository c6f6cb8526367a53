import json
import math
import time
from pathlib import Path

from krail import kit, loopsize, ngspice
from krail.cells import ctrl_timing, tdc_report, tdc_size, vgl, vtc
from krail.cells.passarray import UPPER_PROCESS, Array, bounds, driver_size, pick, worst
from krail.conditions import describe, drains, slow_processes, supplies, temperatures, volts
from krail.errors import KrailError

GENERATED_BY = "krail size dldo"
START_NM = 1000
ITERATIONS = 4
FIELDS = ("vin", "vd", "v_source", "v_drain", "ids", "gm", "gds")
SETTLED = 1e-6


# decks

def library(spec, process):
    return f".lib {kit.model_file(spec.library + '.lib')} mos_{process}"


def deck(spec, process, temp, width_nm):
    device = f"@n.xm.n{spec.device}"
    figures = " ".join(f"$&{device}[{name}]" for name in ("ids", "gm", "gds"))
    text = f"""* {GENERATED_BY}: {spec.device} at {process}, {temp:g} C, w = {width_nm} nm
{library(spec, process)}
.temp {temp:g}
vs s 0 {spec.vin_nominal:.6g}
vg g 0 0
vd d 0 {spec.vout:.6g}
xm d g s s {spec.device} w={width_nm / 1000:.6g}u l={spec.length * 1e6:.6g}u ng=1
.control
set num_threads=1
foreach supply {" ".join(f"{v:.6g}" for v in supplies(spec))}
  alter vs dc = $supply
  foreach drain {" ".join(f"{v:.6g}" for v in drains(spec))}
    alter vd dc = $drain
    op
    echo "{ngspice.TAG} $supply $drain $&v(s) $&v(d) {figures}"
  end
end
quit
.endc
.end
"""
    name = f"{process} {temp:g} C w={width_nm} nm"
    return ngspice.Deck(name, text, FIELDS, len(supplies(spec)) * len(drains(spec)))


def points(spec, process, temp, width_nm, result):
    found = {}
    for row in result.rows:
        # a failed op leaves the node voltages off their sources, so the figures of that line are stale
        if abs(row["v_source"] - row["vin"]) > SETTLED or abs(row["v_drain"] - row["vd"]) > SETTLED:
            raise KrailError(f"unsettled operating point in {result.folder}: VIN {row['vin']:g} V, "
                             f"drain {row['vd']:g} V solved as {row['v_source']:g} V and {row['v_drain']:g} V")
        if row["ids"] <= 0:
            raise KrailError(f"drain current of {row['ids']:g} A in {result.folder} at VIN {row['vin']:g} V, "
                             f"drain {row['vd']:g} V")
        found[volts(row["vin"]), volts(row["vd"])] = {
            "process": process, "temp": temp, "vin": volts(row["vin"]), "vd": volts(row["vd"]),
            "width_um": width_nm / 1000, "id_a": row["ids"], "gm_s": row["gm"], "gds_s": row["gds"]}

    expected = {(vin, vd) for vin in supplies(spec) for vd in drains(spec)}
    if set(found) != expected:
        missing, unexpected = (", ".join(f"{vin:g}/{vd:g} V" for vin, vd in sorted(pairs)) or "none"
                               for pairs in (expected - set(found), set(found) - expected))
        raise KrailError(f"output of {result.folder} does not match the VIN/drain grid: missing {missing}, "
                         f"unexpected {unexpected}")
    return list(found.values())


class Sweeps:
    def __init__(self, spec, folder, jobs):
        self.spec = spec
        self.folder = folder
        self.jobs = jobs
        self.table = {}
        self.done = set()
        self.runs = 0
        self.cached = 0

    def sweep(self, processes, width_nm, multiples):
        wanted = [(process, temp, width_nm * m) for process in processes
                  for temp in temperatures(self.spec) for m in multiples]
        wanted = [item for item in dict.fromkeys(wanted) if item not in self.done]
        decks = [deck(self.spec, *item) for item in wanted]
        results = ngspice.run(decks, self.folder, self.jobs, label=f"device sweep at {width_nm / 1000:g} um")
        for item, result in zip(wanted, results):
            for point in points(self.spec, *item, result):
                self.table[item[0], item[1], point["vin"], point["vd"], item[2]] = point
            self.done.add(item)
            self.cached += result.cached
            self.runs += not result.cached

    def current(self, process, temp, vin, vd, width_nm):
        return self.table[process, temp, volts(vin), volts(vd), width_nm]["id_a"]


def wiring(spec, width_nm):
    # imported here so that the sizing does not pull in klayout until it needs the tiler's estimate
    from krail.tile import passarray

    ohms = passarray.wiring_estimate(width_nm / 1000, spec.bits, spec.unit_lsb)
    if not isinstance(ohms, (int, float)) or not math.isfinite(ohms) or ohms < 0:
        raise KrailError(f"wiring estimate of the pass array is {ohms!r} ohm")
    return float(ohms)


# figures per corner

def signoff_name(spec, process, temp, vin):
    for corner in spec.corners:
        if corner.process == process and math.isclose(corner.temp, temp) and math.isclose(corner.vin, vin):
            return corner.name
    return None


def corner_figures(spec, array, width_nm, current, table):
    low_vd, mid_vd = drains(spec)[:2]
    figures = []
    for process in spec.process_corners:
        for temp in temperatures(spec):
            for vin in supplies(spec):
                lsb = table[process, temp, vin, mid_vd, width_nm]
                figures.append({
                    "process": process, "temp": temp, "vin": vin, "signoff": signoff_name(spec, process, temp, vin),
                    "i_lsb_a": lsb["id_a"], "gm_s": lsb["gm_s"], "gds_s": lsb["gds_s"],
                    "full_scale_low_a": array.full_scale(lambda m: current(process, temp, vin, low_vd, width_nm * m)),
                    "full_scale_a": array.full_scale(lambda m: current(process, temp, vin, mid_vd, width_nm * m)),
                    "step_v": lsb["id_a"] / spec.fck / spec.cload})
    return figures


# run

def run(spec, build_dir, jobs=0):
    start = time.monotonic()
    build_dir = Path(build_dir)
    array = Array.of(spec)
    grid_nm = round(spec.width_grid * 1e9)
    sweeps = Sweeps(spec, build_dir / "runs" / "size", jobs)
    slow = list(dict.fromkeys(slow_processes(spec) + [UPPER_PROCESS]))

    width_nm = START_NM
    history = []
    for _ in range(ITERATIONS):
        sweeps.sweep(slow, width_nm, array.multiples)
        ohms = wiring(spec, width_nm)
        window = bounds(spec, array, width_nm, sweeps.current, spec.iload_max * ohms)
        chosen = pick(window, grid_nm)
        history.append({"swept_um": width_nm / 1000, "low_um": window["low_um"], "high_um": window["high_um"],
                        "pick_um": chosen / 1000})
        if chosen == width_nm:
            break
        width_nm = chosen
    else:
        picks = ", ".join(f"{step['pick_um']:.3f}" for step in history)
        raise KrailError(f"the LSB width did not settle in {ITERATIONS} sweeps: picks {picks} um")
    window["iterations"] = history

    sweeps.sweep(spec.process_corners, width_nm, array.multiples)
    corners = corner_figures(spec, array, width_nm, sweeps.current, sweeps.table)

    # what the cells are sized to, and the corners of the loop study
    loop = loopsize.targets()
    study = loopsize.study_corners(spec)
    extra = [corner for corner in study if not corner["signoff"]]

    # the VTC on simulated ramps
    signed = [{"name": c.name, "process": c.process, "vin": c.vin, "temp": c.temp, "cap": c.cap or "typ"}
              for c in spec.corners]

    def vtc_library(corner):
        return f"{library(spec, corner['process'])}\n.lib {kit.model_file('cornerCAP.lib')} cap_{corner['cap']}"

    ramps = vtc.size(spec, signed, vtc_library, build_dir / "runs" / "size", jobs, loop["t_res_target_s"],
                     loop["tau_d_target_s"], extra)
    sweeps.runs += ramps.pop("runs")
    sweeps.cached += ramps.pop("cached")
    grid = [{key: corner[key] for key in ("process", "temp", "vin", "signoff")} for corner in corners]
    drivers = driver_size(array, width_nm / 1000)
    replica = vgl.size(spec, grid, array, width_nm / 1000, spec.iload_max * ohms, drivers, loop["v_res_target_v"],
                       build_dir / "runs" / "size", jobs)
    sweeps.runs += replica.pop("runs")
    sweeps.cached += replica.pop("cached")
    earliest = min(row["crossing_s"] for row in ramps["end_to_end"])
    logic = ctrl_timing.size(spec, loop, earliest, build_dir, jobs)
    sweeps.runs += logic.pop("runs")
    sweeps.cached += logic.pop("cached")
    timing = tdc_size.size(spec, vtc_library, build_dir / "runs" / "size", jobs, ramps["end_to_end"], logic, loop,
                           extra)
    sweeps.runs += timing.pop("runs")
    sweeps.cached += timing.pop("cached")

    # the study corners' timing cells and MSB kicks and the loop's drain sweeps share one group of runs
    kicks = vgl.study_dip_decks(spec, replica, extra, round(width_nm / 1000 * array.unit_lsb, 6), drivers)
    chars = tdc_size.study_decks(vtc_library, timing, extra)
    units = loopsize.drain_decks(spec, lambda process: library(spec, process), study, width_nm / 1000,
                                 replica["corners"])
    results = ngspice.run(kicks + chars + units, build_dir / "runs" / "size", jobs, label="study corners")
    sweeps.runs += sum(not result.cached for result in results)
    sweeps.cached += sum(result.cached for result in results)
    vgl.study_dips(spec, replica, extra, results[:len(kicks)])
    tdc_size.characterise_study(spec, timing, extra, results[len(kicks):len(kicks) + len(chars)],
                                ramps["study_end_to_end"], logic)
    timing.pop("study_turns")
    loop.update(loopsize.measured(spec, loop, study, results[len(kicks) + len(chars):], replica, ramps, timing,
                                  vgl.MSB_UNITS * array.unit_lsb))
    seconds = time.monotonic() - start
    result = report(spec, array, width_nm, window, ohms, sweeps, corners, seconds)
    result["loop"] = loop
    result["vtc"] = ramps
    result["vgl"] = replica
    result["ctrl"] = logic
    result["tdc"] = timing
    result["tdcskew"] = {"sizes": timing["sizes"]}

    build_dir.mkdir(parents=True, exist_ok=True)
    (build_dir / "size.json").write_text(json.dumps(result, indent=1) + "\n")
    (build_dir / "size.md").write_text(markdown(result) + loopsize.markdown(result["loop"]) + "\n"
                                       + vtc.markdown(result["vtc"]) + "\n" + vgl.markdown(result["vgl"])
                                       + quiescent(result) + "\n" + ctrl_timing.markdown(result["ctrl"]) + "\n"
                                       + tdc_report.markdown(result["tdc"]))
    for miss in loop["misses"]:
        print(f"krail size: loop miss: {miss}")
    for miss in ramps["end_to_end_misses"] + ramps["eq1_misses"] + ramps["supply_misses"]:
        print(f"krail size: VTC miss: {miss}")
    for miss in replica["misses"]:
        print(f"krail size: VGL replica miss: {miss}")
    for miss in logic["misses"]:
        print(f"krail size: controller logic miss: {miss}")
    for miss in timing["misses"]:
        print(f"krail size: timing cells miss: {miss}")
    for row in ramps["trim_end_to_end"]:
        if row["miss"]:
            print(f"krail size: VTC trim miss at {row['name']}: {row['miss']}")
    print(f"krail size: W = {width_nm / 1000:g} um in [{window['low_um']:.3f}, {window['high_um']:.3f}] um, "
          f"{sweeps.runs} runs, {sweeps.cached} cached, {seconds:.1f} s")
    return result


def report(spec, array, width_nm, window, ohms, sweeps, corners, seconds):
    width_um = width_nm / 1000
    sweep = [sweeps.table[process, temp, vin, vd, width_nm * m]
             for process in spec.process_corners for temp in temperatures(spec) for m in array.multiples
             for vin in supplies(spec) for vd in drains(spec)]
    return {
        "generated_by": GENERATED_BY,
        "spec": {"name": spec.name, "path": str(spec.path), "sha256": spec.sha256},
        "kit": {"name": kit.KIT, "path": str(kit.folder()), "library": spec.library,
                "models": [{"path": path, "sha256": sha} for path, sha in kit.identity(library(spec, "tt"))]},
        "device": {"name": spec.device, "length_um": spec.length * 1e6, "fingers": 1},
        "conditions": {"processes": list(spec.process_corners), "temps": list(temperatures(spec)),
                       "vins": list(supplies(spec)), "drains": list(drains(spec)),
                       "iload_max_a": spec.iload_max, "fck_hz": spec.fck, "cload_f": spec.cload,
                       "esr_ohm": spec.esr, "iload_min_a": spec.iload_min},
        "pass": {
            "bits": spec.bits, "length_um": spec.length * 1e6, "lsb_width_um": width_um,
            "width_grid_um": spec.width_grid * 1e6, "unit_lsb": spec.unit_lsb,
            "unit_width_um": width_um * spec.unit_lsb, "fine_widths_um": [width_um * m for m in array.fine],
            "units_per_bit": {str(bit): count for bit, count in array.units.items()},
            "lsb_full": array.lsb, "lsb_halved_msb": array.halved().lsb,
            "window": window, "wiring_ohm": ohms, "wiring_drop_v": spec.iload_max * ohms},
        "driver": driver_size(array, width_um),
        "sweep": sweep,
        "corners": corners,
        "worst": {"full_scale": worst(corners, "full_scale_low_a"), "halved_msb": window["high_case"]},
        "timing": {"seconds": seconds, "runs": sweeps.runs, "cached": sweeps.cached},
    }


def markdown(result):
    array = result["pass"]
    window = array["window"]
    low, high = window["low_case"], window["high_case"]
    vd_low, vd = result["conditions"]["drains"][:2]
    iload = result["conditions"]["iload_max_a"] * 1e3
    lines = [
        f"# LSB sizing of {result['spec']['name']}, generated by {GENERATED_BY}",
        "",
        f"Specification {result['spec']['path']} (sha256 {result['spec']['sha256'][:12]}), kit {result['kit']['name']}, "
        f"library {result['kit']['library']}, device {result['device']['name']} with "
        f"L = {array['length_um']:g} um and one finger per device.",
        "",
        "## Window",
        "",
        f"The lower bound is the narrowest LSB with which the full array ({low['lsb']} LSB) carries {iload:g} mA "
        f"at VIN = {low['vin']:g} V and the output at {vd_low:g} V, after the wiring drop of "
        f"{array['wiring_drop_v'] * 1e3:.1f} mV ({array['wiring_ohm']:g} ohm), in every corner with a slow PMOS. "
        f"The upper bound is the widest LSB with which the array with halved MSB ({high['lsb']} LSB) still does not "
        f"carry {iload:g} mA at its most favourable slow case. Currents scale linearly in width about the swept width.",
        "",
        "| Bound | Width (um) | Set by | Array current at swept W (mA) |",
        "|---|---|---|---|",
        f"| lower | {window['low_um']:.3f} | full array, {describe(low)} | {low['current_a'] * 1e3:.2f} |",
        f"| upper | {window['high_um']:.3f} | halved MSB, {describe(high)} | {high['current_a'] * 1e3:.2f} |",
        "",
        "## Chosen width",
        "",
        f"The LSB is W = {array['lsb_width_um']:g} um, the centre of the window rounded up to the "
        f"{array['width_grid_um'] * 1e3:g} nm width grid. The rounding is upwards because the dropout side later "
        f"loses current to extraction and mismatch that the sweep does not see. The device was swept again at each "
        f"pick until the pick held.",
        "",
        "| Swept W (um) | Lower bound (um) | Upper bound (um) | Pick (um) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {step['swept_um']:g} | {step['low_um']:.3f} | {step['high_um']:.3f} | {step['pick_um']:g} |"
              for step in window["iterations"]]
    drivers = result["driver"]["units_per_bit"]
    lines += ["", "## Units per bit", "",
              f"Each bit has a driver unit (NMOS {result['driver']['nmos_width_um']:g} um, PMOS "
              f"{result['driver']['pmos_width_um']:g} um) for each {result['driver']['gate_per_unit_um']:g} um of "
              f"pass gate or part of it, and the dither unit has {result['driver']['dither_units']}.", "",
              "| Bit | Device | Width (um) | Units | LSB | Driver units |", "|---|---|---|---|---|---|"]
    for bit, width in enumerate(array["fine_widths_um"]):
        lines.append(f"| {bit} | finger | {width:g} | | {1 << bit} | {drivers[str(bit)]} |")
    for bit, count in array["units_per_bit"].items():
        lines.append(f"| {bit} | unit | {array['unit_width_um']:g} | {count} | {count * array['unit_lsb']} "
                     f"| {drivers[bit]} |")

    worst_case = result["worst"]["full_scale"]
    lines += [
        "",
        "## Corners",
        "",
        f"I_LSB, g_m and g_ds are those of the LSB device at a drain of {vd:g} V with the gate at VSS. The step is "
        f"I_LSB T / C_L with T = {1e9 / result['conditions']['fck_hz']:g} ns and "
        f"C_L = {result['conditions']['cload_f'] * 1e9:g} nF. The lowest full-scale current is "
        f"{worst_case['full_scale_low_a'] * 1e3:.2f} mA at {worst_case['process']}, {worst_case['temp']:g} C, "
        f"VIN {worst_case['vin']:g} V, and the halved MSB carries {high['current_a'] * 1e3:.2f} mA at {describe(high)}.",
        "",
        f"| Process | Temp (C) | VIN (V) | Sign-off | I_LSB (uA) | g_m (uS) | g_ds (uS) "
        f"| Full scale at {vd_low:g} V (mA) | Full scale at {vd:g} V (mA) | Step (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in result["corners"]:
        lines.append(f"| {corner['process']} | {corner['temp']:g} | {corner['vin']:g} | {corner['signoff'] or ''} "
                     f"| {corner['i_lsb_a'] * 1e6:.1f} | {corner['gm_s'] * 1e6:.1f} | {corner['gds_s'] * 1e6:.1f} "
                     f"| {corner['full_scale_low_a'] * 1e3:.2f} | {corner['full_scale_a'] * 1e3:.2f} "
                     f"| {corner['step_v'] * 1e3:.2f} |")
    timing = result["timing"]
    lines += ["", f"The sizing took {timing['seconds']:.1f} s with {timing['runs']} ngspice runs and "
              f"{timing['cached']} cached runs.", ""]
    return "\n".join(lines)


# the plan's quiescent allocations, uA
QUIESCENT_PLAN = {"VTC (comparators, ramps and bias)": 61, "replica": 24, "its amplifier": 5,
                  "controller and clock": 25, "gate drive": 8}
QUIESCENT_UNMEASURED = {"controller and clock": "logic and timing cells built, supply not measured",
                        "gate drive": "drivers built in the pass array, supply not measured"}
QUIESCENT_LIMIT = 150


def quiescent(result):
    """The plan's quiescent budget with the sized figures of the built cells, worst signed-off corner each."""
    try:
        vtc_supply = max(row["supply_a"] for row in result["vtc"]["end_to_end"])
        supply = result["vgl"]["supply"]
        supply["i_target"], supply["amplifier_a"]
    except (KeyError, TypeError, ValueError) as error:
        raise KrailError(f"the sizing lacks a supply figure for the quiescent budget ({error!r})") from None
    sized = {"VTC (comparators, ramps and bias)": vtc_supply, "replica": supply["i_target"] + 1e-6,
             "its amplifier": supply["amplifier_a"]}
    lines = ["## Quiescent budget", "",
             "Sized figures are the worst signed-off corner of each cell; the replica counts IBIAS with I_target. "
             "The controller's logic and timing cells and the pass array's gate drivers are built, but the sizing "
             "does not measure their supply. The last row sums the measured parts only, so it is not the "
             "regulator's quiescent current.", "",
             "| Part | Plan (uA) | Sized (uA) |", "|---|---|---|"]
    for part, plan in QUIESCENT_PLAN.items():
        shown = f"{sized[part] * 1e6:.1f}" if part in sized else QUIESCENT_UNMEASURED[part]
        lines.append(f"| {part} | {plan} | {shown} |")
    lines += [f"| sum of the measured parts only | {sum(QUIESCENT_PLAN[part] for part in sized)} "
              f"| {sum(sized.values()) * 1e6:.1f} |", "",
              f"The limit is {QUIESCENT_LIMIT} uA.", ""]
    return "\n".join(lines)

