import math

import numpy as np

from krail import ngspice, noise
from krail.conditions import interpolated
from krail.errors import KrailError

# the plan's ramp and counter period, which the VTC, the skew cell and the turn counter start from
RAMP_CURRENT = 12e-6
RAMP_CAPACITOR = 0.5e-12
RING_PERIOD = 3.5e-9

# chosen by the loop study
V_RES = 6.4e-3
VRES_SPREAD = 0.20            # V_res may lie this far either side of its chosen value
V_TAUD_TURNS = 4
N_MAX = 4
K_BOOST = 4
K_OVERRANGE = 4
PROPORTIONAL = 1
MEASURE = {"replica": "fixed", "dead_band": True, "dither": True, "updates": 1, "boost": True,
           "holdoff": "both", "proportional": PROPORTIONAL}

DRAIN_STEP = 0.02
LOADS = (100e-6, 5e-3, 10e-3)
COLLAPSED = 0.5               # the gain bench's collapsed levels reach this VOUT
CYCLE_GAIN_LIMIT = 1.0

SOURCES = {
    "v_res_target_v": "The loop study chose it, and the skew cell's sink units centre the measured V_res on it.",
    "v_res_spread": "Within this share either side of the target K_bst G stays below 1 with the replica's 3 sigma "
                    "current.",
    "v_taud_turns": "The loop study chose tau_D as this many counts of the TDC.",
    "n_max": "It is the controller's thermometer length, chosen, and the timing cells check that N_max turns fit.",
    "k_boost": "The specification asks for a boost of four on measured counts.",
    "k_overrange": "The specification asks for a boost of four on overrange counts.",
    "measure": "The loop study chose the measures against the ripple.",
    "noise_v": "The limit of the comparator_noise row is taken as the bound of the comparators' noise.",
    "t_res_target_s": "It is V_res on the plan's ramp of 12 uA on 0.5 pF, where the VTC and the skew cell start.",
    "tau_d_target_s": "It is V_tauD on the plan's ramp of 12 uA on 0.5 pF.",
    "ring_period_target_s": "The turn counter is timed against the counter's register-to-register period at ss, "
                            "-40 C and VIN 1.0 V.",
    "vgl_v": "It is krail_vgl's VGL at the corner's process, temperature and VIN (vgl.corners).",
    "i_vgl_a": "A DC drain sweep of one LSB with its gate at that VGL gives the unit curve.",
    "gm_lsb_s": "It is the replica unit's g_m at the same point (gm_rep of vgl.corners).",
    "vtc": "The gain bench of the whole VTC on the schematic gives them (vtc.end_to_end, vtc.study_end_to_end).",
    "tdc": "The skew cell's turns and the timing cells' characterisation give them (tdc.corners, "
           "tdc.study_corners).",
    "kick": "The MSB switched on VGL with the chosen decoupling gives them (vgl.decoupling).",
    "loads": "Eqs. (3) to (7) take the corner's measured V_res, I_count and g_ds at VGL.",
}


def targets():
    """What the cells are sized to, before any cell is run."""
    slope = RAMP_CURRENT / RAMP_CAPACITOR
    return {
        "v_res_target_v": V_RES,
        "v_res_spread": VRES_SPREAD,
        "v_taud_turns": V_TAUD_TURNS,
        "n_max": N_MAX,
        "k_boost": K_BOOST,
        "k_overrange": K_OVERRANGE,
        "boost_by": "steps of the counter",
        "measure": dict(MEASURE),
        "noise_v": noise.LIMIT,
        "t_res_target_s": V_RES / slope,
        "tau_d_target_s": V_TAUD_TURNS * V_RES / slope,
        "ring_period_target_s": RING_PERIOD,
        "sources": dict(SOURCES),
    }


def study_corners(spec):
    """The signed-off corners at their own VIN, then ff hot and the two skewed processes at nominal VIN and
    temperature; the passives of an added corner follow the signed-off corner of its process."""
    corners = [{"name": c.name, "process": c.process, "temp": c.temp, "vin": c.vin, "cap": c.cap or "typ",
                "signoff": True} for c in spec.corners]
    extra = [("ff_hot", "ff", spec.vin_max, spec.tmax), ("sf", "sf", spec.vin_nominal, spec.tnominal),
             ("fs", "fs", spec.vin_nominal, spec.tnominal)]
    names = {corner["name"] for corner in corners}
    for name, process, vin, temp in extra:
        if process not in spec.process_corners:
            raise KrailError(f"process corner {process} is needed for the loop study corner {name}")
        if name not in names:
            cap = next((c.cap for c in spec.corners if c.process == process and c.cap), "typ")
            corners.append({"name": name, "process": process, "temp": temp, "vin": vin, "cap": cap,
                            "signoff": False})
    return corners


def where(corner):
    return f"{corner['process']}, {corner['temp']:g} C, VIN {corner['vin']:g} V"


# drain sweeps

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


def replica_point(rows, corner):
    """krail_vgl's row at the corner's process, temperature and VIN."""
    found = [row for row in rows if row.get("process") == corner["process"]
             and math.isclose(row.get("temp", math.nan), corner["temp"])
             and math.isclose(row.get("vin", math.nan), corner["vin"])]
    if len(found) != 1:
        raise KrailError(f"{corner['name']}: the VGL replica has {len(found) or 'no'} corners at {where(corner)}")
    row = found[0]
    for key in ("vgl", "i_target", "gm_rep"):
        value = row.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KrailError(f"{corner['name']}: the VGL replica's {key} at {where(corner)} is {value!r}")
    return row


def drain_decks(spec, library_of, corners, width_um, replica_rows):
    """The LSB's drain sweeps at every study corner, gate at VSS and at krail_vgl's VGL."""
    decks = []
    for corner in corners:
        gate = replica_point(replica_rows, corner)["vgl"]
        decks.append(drain_deck(spec, library_of(corner["process"]), corner, width_um, 0.0))
        decks.append(drain_deck(spec, library_of(corner["process"]), corner, width_um, gate))
    return decks


def unit_curves(spec, corner, vss, vgl):
    """The two drain sweeps of one corner and the LSB's operating point at the nominal output."""
    grid = [round(row["v"], 6) for row in vss.rows]
    if [round(row["v"], 6) for row in vgl.rows] != grid:
        raise KrailError(f"{corner['name']}: the two drain sweeps of the LSB are on different grids")
    i_vss = [row["id"] for row in vss.rows]
    i_vgl = [row["id"] for row in vgl.rows]
    at = np.asarray(grid)
    if not at[0] <= spec.vout <= at[-1]:
        raise KrailError(f"{corner['name']}: the drain sweep ({at[0]:g} to {at[-1]:g} V) does not reach "
                         f"{spec.vout:g} V")
    i_lsb = float(np.interp(spec.vout, at, i_vgl))
    gds = abs(float(np.interp(spec.vout, at, np.gradient(np.asarray(i_vgl), at))))
    if not gds > 0 or not i_lsb > 0:
        raise KrailError(f"{corner['name']}: LSB current {i_lsb:g} A, g_ds {gds:g} S at the nominal output")
    # one count moves the counter by half an LSB when the dither bit is its lowest bit
    i_count = i_lsb / 2 if MEASURE["dither"] else i_lsb
    return {"vout_v": grid, "i_vss_a": i_vss, "i_vgl_a": i_vgl, "i_lsb_a": i_lsb, "gds_lsb_s": gds,
            "i_count_a": i_count}


# measured figures of the cells

def gain_rows(ramps, corner):
    key = "end_to_end" if corner["signoff"] else "study_end_to_end"
    rows = [row for row in ramps.get(key, []) if row.get("name") == corner["name"]]
    if not rows:
        raise KrailError(f"{corner['name']}: no gain bench of the VTC in vtc.{key}")
    return rows


def vtc_figures(ramps, corner, timing_row):
    """The VTC's time gain, crossing and lag curve at the corner's VIN, at the levels that the gain bench measured,
    in ascending order; at a VIN between two gain benches each level is interpolated as the timing cells
    interpolate the gain."""
    rows = gain_rows(ramps, corner)
    vin = corner["vin"]
    own = [row for row in rows if math.isclose(row["vin"], vin)]
    levels = rows[0].get("levels_v", [])
    for row in rows:
        if row.get("levels_v") != levels or len(row.get("lag_s", [])) != len(levels) or not levels:
            raise KrailError(f"{corner['name']}: the gain bench at VIN {row['vin']:g} V gives "
                             f"{len(row.get('lag_s', []))} lags at levels {row.get('levels_v')}, not at the "
                             f"{len(levels)} levels {levels}")
    if own:
        lags = list(own[0]["lag_s"])
        source = f"gain bench at VIN {vin:g} V"
    else:
        lags = [interpolated([{"name": row["name"], "vin": row["vin"], "lag": row["lag_s"][k]}
                              for row in rows], corner["name"], vin, "lag") for k in range(len(levels))]
        measured = " and ".join(f"{row['vin']:g}" for row in sorted(rows, key=lambda row: row["vin"]))
        source = f"interpolated between the gain benches at VIN {measured} V"
    order = sorted(range(len(levels)), key=lambda k: levels[k])
    collapsed = [lags[k] for k in order if levels[k] <= COLLAPSED + 1e-9]
    if not collapsed:
        raise KrailError(f"{corner['name']}: the gain bench has no level at or below {COLLAPSED:g} V")
    return {"time_gain_s_per_v": timing_row["time_gain_s_per_v"], "crossing_s": timing_row["crossing_s"],
            "levels_v": [levels[k] for k in order], "lag_s": [lags[k] for k in order],
            "collapse_out_first": all(lag < 0 for lag in collapsed), "source": source}


def timing_row(timing, corner):
    if corner["signoff"]:
        rows = [row for row in timing.get("corners", []) if row.get("name") == corner["name"] and row.get("signoff")]
        key = "tdc.corners"
    else:
        rows = [row for row in timing.get("study_corners", []) if row.get("name") == corner["name"]]
        key = "tdc.study_corners"
    if len(rows) != 1:
        raise KrailError(f"{corner['name']}: {key} has {len(rows) or 'no'} rows at {where(corner)}")
    row = rows[0]
    if not math.isclose(row["vin"], corner["vin"]):
        raise KrailError(f"{corner['name']}: {key} is at VIN {row['vin']:g} V, not {corner['vin']:g} V")
    return row


def tdc_figures(row):
    return {"t_res_s": row["t_res_s"], "v_res_v": row["v_res_v"], "dead_zone_s": row["dead_zone_s"],
            "taud_s": row["boost_s"] - row["tau_s"], "v_taud_v": row["v_taud_v"],
            "ring_period_s": row["ring_period_s"], "count_room_s": row["count_room_s"], "turns_fit": row["turns_fit"],
            "code_delay_s": row["ck_add_rise_s"]}


def kick_figures(replica, corner, lsb_units):
    decoupling = replica["decoupling"]
    if corner["signoff"]:
        chosen = [c for c in decoupling["candidates"] if c["cap_units"] == decoupling["chosen"]]
        rows = [row for c in chosen for row in c["corners"] if row.get("signoff") == corner["name"]]
        key = "vgl.decoupling.candidates"
    else:
        rows = [row for row in decoupling.get("study_corners", []) if row.get("name") == corner["name"]]
        key = "vgl.decoupling.study_corners"
    if len(rows) != 1:
        raise KrailError(f"{corner['name']}: {key} has {len(rows) or 'no'} MSB kicks with "
                         f"{decoupling['chosen']} decoupling units")
    row = rows[0]
    return {"lsb_units": lsb_units, "charge_c": row["charge"], "dip_q_c": row["dip_q"],
            "vgl_step_v": row["vgl_step"], "settle_s": row["settle"], "band_v": decoupling["settle_band_v"]}


# loop equations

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


def loads(spec, unit, v_res, k_boost):
    rows = [dict(equations(spec, unit["i_count_a"], unit["gds_lsb_s"], load, v_res, 1, unit["i_lsb_a"]),
                 boost=False) for load in LOADS]
    return rows + [dict(equations(spec, unit["i_count_a"], unit["gds_lsb_s"], load, v_res, k_boost,
                                  unit["i_lsb_a"]), boost=True) for load in LOADS]


def judge_cycle_gain(entries, limit=CYCLE_GAIN_LIMIT):
    """A miss for every corner whose greatest per-cycle gain, boost off or on, is not below the limit."""
    misses = []
    for entry in entries:
        for boost in (False, True):
            rows = [row for row in entry["loads"] if row["boost"] is boost]
            if not rows:
                raise KrailError(f"{entry['name']}: no loop figures with boost {'on' if boost else 'off'}")
            worst = max(rows, key=lambda row: row["cycle_gain"])
            if not worst["cycle_gain"] < limit:
                misses.append(f"{entry['name']}: G per cycle is {worst['cycle_gain']:.3f} with boost "
                              f"{'on' if boost else 'off'} (V_res {entry['tdc']['v_res_v'] * 1e3:.2f} mV), "
                              f"not below {limit:g}")
    return misses


def measured(spec, stage, corners, drains, replica, ramps, timing, lsb_units):
    """The loop's figures at every study corner from the drain sweeps and the cells' measured sections."""
    if len(drains) != 2 * len(corners):
        raise KrailError(f"{len(drains)} drain sweeps for {len(corners)} study corners")
    entries = []
    for index, corner in enumerate(corners):
        point = replica_point(replica["corners"], corner)
        unit = unit_curves(spec, corner, drains[2 * index], drains[2 * index + 1])
        row = timing_row(timing, corner)
        tdc = tdc_figures(row)
        entry = {key: corner[key] for key in ("name", "process", "temp", "vin", "cap", "signoff")}
        entry.update(vgl_v=point["vgl"], i_target_a=point["i_target"], **unit, gm_lsb_s=point["gm_rep"])
        entry["vtc"] = vtc_figures(ramps, corner, row)
        entry["tdc"] = tdc
        entry["kick"] = kick_figures(replica, corner, lsb_units)
        entry["loads"] = loads(spec, unit, tdc["v_res_v"], stage["k_boost"])
        entries.append(entry)
    return {"corners": entries, "i_target_a": replica["i_target_a"], "misses": judge_cycle_gain(entries)}


def markdown(loop):
    """The loop section of size.md."""
    if not loop["corners"]:
        raise KrailError("the loop section has no study corners")
    kick = loop["corners"][0]["kick"]
    lines = [
        "",
        "## Loop",
        "",
        f"The cells are sized to V_res = {loop['v_res_target_v'] * 1e3:.1f} mV within {loop['v_res_spread']:.0%} "
        f"(T_res {loop['t_res_target_s'] * 1e12:.0f} ps on the plan's ramp), V_tauD of {loop['v_taud_turns']} counts "
        f"and N_max = {loop['n_max']} turns, with the turn counter timed against a "
        f"{loop['ring_period_target_s'] * 1e9:g} ns ring. Boost multiplies measured counts by {loop['k_boost']} and "
        f"overrange counts by {loop['k_overrange']}, by {loop['boost_by']}. krail_vgl's I_target is "
        f"{loop['i_target_a'] * 1e6:.2f} uA.",
        "",
        "Every figure below is measured by this sizing at the corner's own VIN. VGL is krail_vgl's at the corner "
        "(vgl.corners), and I_LSB and g_ds come from a drain sweep of one LSB with its gate at that VGL, at the "
        "nominal output. The time gain and the crossing come from the VTC's gain bench on the schematic "
        "(vtc.end_to_end, vtc.study_end_to_end), interpolated between VIN 1.0 and 1.32 V where no bench ran at the "
        "corner's VIN, and so does the edge order with VOUT collapsed. T_res, V_res, the dead zone, V_tauD "
        "(estimated from the boost gates' rise delay less tau), the ring period and the code delay (CK_ADD after "
        "the rising CK) come from the timing cells (tdc.corners, tdc.study_corners). "
        f"When the MSB ({kick['lsb_units']} LSB widths) switches on, its gates dump their charge onto VGL, and "
        "the units already on lose charge against a held VGL until VGL is back within "
        f"{kick['band_v'] * 1e3:g} mV (vgl.decoupling, with the chosen decoupling).",
        "",
        "| Corner | Sign-off | VIN (V) | VGL (V) | I_LSB (uA) | g_ds per LSB (uS) | Time gain (ps/mV) "
        "| Crossing (ns) | PHI_OUT first when collapsed | T_res (ps) | V_res (mV) | Dead zone (ps) "
        "| V_tauD, estimated (mV) | Turns that fit after the schematic's crossing | Code delay (ns) "
        "| Gate charge (fC) | VGL step (mV) | Charge lost (pC) | VGL settles (ns) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in loop["corners"]:
        vtc, tdc, kick = corner["vtc"], corner["tdc"], corner["kick"]
        lines.append(
            f"| {corner['name']} | {'yes' if corner['signoff'] else 'no'} | {corner['vin']:g} | {corner['vgl_v']:.3f} "
            f"| {corner['i_lsb_a'] * 1e6:.2f} | {corner['gds_lsb_s'] * 1e6:.1f} "
            f"| {vtc['time_gain_s_per_v'] * 1e9:.1f} | {vtc['crossing_s'] * 1e9:.1f} "
            f"| {'yes' if vtc['collapse_out_first'] else 'no'} | {tdc['t_res_s'] * 1e12:.0f} "
            f"| {tdc['v_res_v'] * 1e3:.2f} | {tdc['dead_zone_s'] * 1e12:.0f} | {tdc['v_taud_v'] * 1e3:.1f} "
            f"| {tdc['turns_fit']} | {tdc['code_delay_s'] * 1e9:.2f} | {kick['charge_c'] * 1e15:.0f} "
            f"| {kick['vgl_step_v'] * 1e3:.1f} | {kick['dip_q_c'] * 1e12:.2f} | {kick['settle_s'] * 1e9:.0f} |")
    lines += [
        "",
        "In Eqs. (3) to (7) the paper's g_m of the LSB switch times its gate swing is read as the current step of one "
        "count of the TDC (I_count, half an LSB with the dither bit), and g_ds is that of the LSBs that carry the "
        "load. V_res is the corner's measured one. UGF is the unity-gain frequency of H0 (1 + s/z1) / (s (1 + s/p1)); "
        "the delay of one period is left out of its magnitude.",
        "",
        "| Corner | Load (mA) | Boost | H0 (krad/s) | p1 (krad/s) | z1 (Grad/s) | UGF (kHz) | Case | G per cycle |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in loop["corners"]:
        for entry in corner["loads"]:
            lines.append(
                f"| {corner['name']} | {entry['load_a'] * 1e3:g} | {'yes' if entry['boost'] else 'no'} "
                f"| {entry['h0_rad_s'] / 1e3:.0f} | {entry['p1_rad_s'] / 1e3:.0f} | {entry['z1_rad_s'] / 1e9:.0f} "
                f"| {entry['ugf_hz'] / 1e3:.0f} | {entry['case']} | {entry['cycle_gain']:.3f} |")
    lines += ["", f"G per cycle must stay below {CYCLE_GAIN_LIMIT:g} with boost off and on at every corner.", ""]
    if loop["misses"]:
        lines += ["Misses:", ""] + [f"- {miss}" for miss in loop["misses"]] + [""]
    return "\n".join(lines)
