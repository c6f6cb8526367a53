import math

import numpy as np

from krail import ngspice
from krail.errors import KrailError

# vtc and counter values of the plan, held here until the vtc and the controller are sized
RAMP_CURRENT = 12e-6
RAMP_CAPACITOR = 0.5e-12
RING_PERIOD = 3.5e-9
RAMP_HEADROOM = 0.1
COMPARATOR_FLOOR = 0.45
LOW_DETECT = 0.5
NOISE = 1e-3

# chosen by the loop study
V_RES = 6.4e-3
VRES_SPREAD = 0.20            # V_res may lie this far either side of its chosen value
V_TAUD_RES = 4
K_BOOST = 2
K_OVERRANGE = 4
PROPORTIONAL = 1
MEASURE = {"replica": "fixed", "dead_band": True, "dither": True, "updates": 1, "boost": True,
           "holdoff": "both", "low_detect": True, "proportional": PROPORTIONAL}

DRAIN_STEP = 0.02
GATE_STEP = 0.005
LOADS = (100e-6, 5e-3, 10e-3)


def study_corners(spec):
    """The signed-off corners, then ff hot and the two skewed corners at nominal supply and temperature."""
    corners = [{"name": c.name, "process": c.process, "vin": c.vin, "temp": c.temp} for c in spec.corners]
    extra = [("ff_hot", "ff", spec.vin_max, spec.tmax), ("sf", "sf", spec.vin_nominal, spec.tnominal),
             ("fs", "fs", spec.vin_nominal, spec.tnominal)]
    names = {corner["name"] for corner in corners}
    for name, process, vin, temp in extra:
        if process not in spec.process_corners:
            raise KrailError(f"process corner {process} is needed for the loop study corner {name}")
        if name not in names:
            corners.append({"name": name, "process": process, "vin": vin, "temp": temp})
    return corners


def sweep_deck(spec, library, corner, width_um, name, gate, drain, source, stop, step, node):
    """One DC sweep of the LSB device, printing the swept node's voltage and the drain current per point."""
    vin = corner["vin"]
    text = f"""* krail size dldo: {spec.device} {name} at {corner['name']}
{library}
.temp {corner['temp']:g}
vs s 0 {vin:.6g}
vg g 0 {gate:.6g}
vd d 0 {drain:.6g}
xm d g s s {spec.device} w={width_um:.6g}u l={spec.length * 1e6:.6g}u ng=1
.control
set num_threads=1
dc {source} 0 {stop:.6g} {step:g}
let current = i(vd)
let swept = v({node})
let points = length(current)
let n = 0
while n lt points
  let a = swept[n]
  let b = current[n]
  echo "{ngspice.TAG} $&a $&b"
  let n = n + 1
end
quit
.endc
.end
"""
    return ngspice.Deck(f"{name} {corner['name']}", text, ("v", "id"), int(round(stop / step)) + 1)


def drain_deck(spec, library, corner, width_um, gate):
    return sweep_deck(spec, library, corner, width_um, f"drain sweep, gate at {gate:.6g} V", gate, 0.0, "vd",
                      corner["vin"], DRAIN_STEP, "d")


def gate_deck(spec, library, corner, width_um):
    return sweep_deck(spec, library, corner, width_um, f"gate sweep, drain at {spec.vout:.6g} V", 0.0, spec.vout,
                      "vg", corner["vin"] - 0.1, GATE_STEP, "g")


def replica_gate(gate, current, target):
    """Gate voltage at which the unit carries the target; VSS where even full drive falls short."""
    gate = np.asarray(gate)
    current = np.asarray(current)
    if current[np.argmin(gate)] <= target:
        return 0.0
    order = np.argsort(current)
    return float(np.interp(target, current[order], gate[order]))


def ugf(h0, p1, z1):
    """Unity-gain angular frequency of H0 (1 + s/z1) / (s (1 + s/p1)), by bisection in log frequency."""
    def gain(w):
        return h0 / w * math.sqrt(1 + (w / z1) ** 2) / math.sqrt(1 + (w / p1) ** 2)

    low, high = 1.0, 1e13
    if gain(low) < 1 or gain(high) > 1:
        raise KrailError(f"no unity-gain frequency for H0 {h0:.3g}, p1 {p1:.3g}, z1 {z1:.3g}")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain(middle) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def equations(spec, i_count, gds_lsb, load, v_res, k_boost, i_lsb=None):
    """Eqs. (3) to (7) at one load.

    The paper's g_m of the LSB switch times its gate swing is read as i_count, the current step that one
    count of the TDC makes; g_ds is that of the LSBs that carry the load.
    """
    code = load / (i_lsb or i_count)
    gds = code * gds_lsb
    h0 = spec.fck * k_boost * i_count / (v_res * gds)
    p1 = 1 / (spec.cload * (spec.esr + 1 / gds))
    z1 = 1 / (spec.esr * spec.cload)
    w = ugf(h0, p1, z1)
    gain = i_count * k_boost / (spec.fck * spec.cload * v_res)
    return {"load_a": load, "code": code, "gds_s": gds, "h0_rad_s": h0, "p1_rad_s": p1, "z1_rad_s": z1,
            "ugf_hz": w / (2 * math.pi), "case": "H0 < p1" if h0 < p1 else "H0 > p1", "cycle_gain": gain}


def run(spec, library_of, width_um, folder, jobs, slow_current):
    """Device curves and loop figures of every study corner."""
    corners = study_corners(spec)
    target = slow_current
    gates = ngspice.run([gate_deck(spec, library_of(c["process"]), c, width_um) for c in corners], folder, jobs,
                        label="replica gate")
    vgl = {}
    for corner, result in zip(corners, gates):
        vgl[corner["name"]] = replica_gate([r["v"] for r in result.rows], [r["id"] for r in result.rows], target)

    decks = []
    for corner in corners:
        decks.append(drain_deck(spec, library_of(corner["process"]), corner, width_um, 0.0))
        decks.append(drain_deck(spec, library_of(corner["process"]), corner, width_um, vgl[corner["name"]]))
    results = ngspice.run(decks, folder, jobs, label="loop drains")
    runs = sum(not result.cached for result in gates + results)
    cached = len(gates) + len(results) - runs

    slope = RAMP_CURRENT / RAMP_CAPACITOR
    crossing = spec.vout / slope
    n_max = math.floor((0.5 / spec.fck - crossing) / RING_PERIOD)
    if n_max < 1:
        raise KrailError(f"the ramp crosses {spec.vout:g} V {crossing * 1e9:.1f} ns after release, "
                         f"no turn of the ring fits before the clock rises")
    figures = []
    for index, corner in enumerate(corners):
        vss, rep = results[2 * index], results[2 * index + 1]
        grid = [round(row["v"], 6) for row in vss.rows]
        i_vss = [row["id"] for row in vss.rows]
        i_rep = [row["id"] for row in rep.rows]
        entry = dict(corner, vgl_v=vgl[corner["name"]], vout_v=grid, i_vss_a=i_vss, i_vgl_a=i_rep)

        # operating point at the nominal output, gate at VGL
        at = np.asarray(grid)
        i_lsb = float(np.interp(spec.vout, at, i_rep))
        gds = float(np.interp(spec.vout, at, np.gradient(np.asarray(i_rep), at)))
        gds = -gds if gds < 0 else gds
        if gds <= 0 or i_lsb <= 0:
            raise KrailError(f"{corner['name']}: LSB current {i_lsb:g} A, g_ds {gds:g} S at VGL {vgl[corner['name']]:g} V")
        entry["i_lsb_a"] = i_lsb
        entry["gds_lsb_s"] = gds
        # one count moves the counter by half an LSB when the dither bit is its lowest bit
        i_count = i_lsb / 2 if MEASURE["dither"] else i_lsb
        entry["i_count_a"] = i_count
        entry["loads"] = [dict(equations(spec, i_count, gds, load, V_RES, 1, i_lsb), boost=False) for load in LOADS]
        entry["loads"] += [dict(equations(spec, i_count, gds, load, V_RES, K_BOOST, i_lsb), boost=True)
                           for load in LOADS]
        figures.append(entry)

    return {
        "i_target_a": target,
        "ramp_slope_v_s": slope,
        "ramp_current_a": RAMP_CURRENT,
        "ramp_capacitor_f": RAMP_CAPACITOR,
        "ramp_headroom_v": RAMP_HEADROOM,
        "comparator_floor_v": COMPARATOR_FLOOR,
        "low_detect_v": LOW_DETECT,
        "ring_period_s": RING_PERIOD,
        "crossing_s": crossing,
        "n_max": n_max,
        "v_res_v": V_RES,
        "t_res_s": V_RES / slope,
        "v_taud_v": V_TAUD_RES * V_RES,
        "tau_d_s": V_TAUD_RES * V_RES / slope,
        "k_boost": K_BOOST,
        "k_overrange": K_OVERRANGE,
        "boost_by": "steps of the counter",
        "measure": dict(MEASURE),
        "noise_v": NOISE,
        "sources": {
            "ramp": "the plan's VTC (12 uA on 0.5 pF) until the VTC is sized",
            "ring_period_s": "the plan's counter period at ss, -40 C until the controller is sized",
            "noise_v": "assumed until the comparator noise analysis",
            "v_res_v": "chosen by the loop study",
            "measure": "chosen by the loop study",
        },
        "corners": figures,
        "runs": runs,
        "cached": cached,
    }


def markdown(loop):
    """The loop section of size.md."""
    lines = [
        "",
        "## Loop",
        "",
        f"The VGL replica holds an on LSB at {loop['i_target_a'] * 1e6:.2f} uA with its drain at the nominal output, "
        f"the lowest LSB current of the slow corners at the lowest VIN. V_res is {loop['v_res_v'] * 1e3:.1f} mV "
        f"(T_res {loop['t_res_s'] * 1e12:.0f} ps on a ramp of {loop['ramp_slope_v_s'] * 1e-6:.1f} mV/ns), "
        f"V_tauD {loop['v_taud_v'] * 1e3:.1f} mV (tau_D {loop['tau_d_s'] * 1e12:.0f} ps) and N_max {loop['n_max']} "
        f"turns of a {loop['ring_period_s'] * 1e9:g} ns ring. Boost multiplies measured counts by "
        f"{loop['k_boost']} and overrange counts by {loop['k_overrange']}, by {loop['boost_by']}.",
        "",
        "In Eqs. (3) to (7) the paper's g_m of the LSB switch times its gate swing is read as the current step of one "
        "count of the TDC (I_count, half an LSB with the dither bit), with the gate at VGL, and g_ds is that of the "
        "LSBs that carry the load, at the nominal output. UGF is the unity-gain frequency of "
        "H0 (1 + s/z1) / (s (1 + s/p1)); the delay of one period is left out of its magnitude.",
        "",
        "| Corner | VGL (V) | I_LSB (uA) | g_ds per LSB (uS) | Load (mA) | Boost | H0 (krad/s) | p1 (krad/s) "
        "| z1 (Grad/s) | UGF (kHz) | Case | G per cycle |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in loop["corners"]:
        for entry in corner["loads"]:
            lines.append(
                f"| {corner['name']} | {corner['vgl_v']:.3f} | {corner['i_lsb_a'] * 1e6:.2f} "
                f"| {corner['gds_lsb_s'] * 1e6:.1f} | {entry['load_a'] * 1e3:g} | {'yes' if entry['boost'] else 'no'} "
                f"| {entry['h0_rad_s'] / 1e3:.0f} | {entry['p1_rad_s'] / 1e3:.0f} | {entry['z1_rad_s'] / 1e9:.0f} "
                f"| {entry['ugf_hz'] / 1e3:.0f} | {entry['case']} | {entry['cycle_gain']:.3f} |")
    return "\n".join(lines) + "\n"
