import math
from pathlib import Path

from krail.cells.parts import Instance, Mim, Mos, Subckt, nmos, pmos
from krail.errors import KrailError

TRIM_BITS = 5

# first sizes; the sizing checks them on simulated runs of the whole cell
SIZES = {
    "unit_w": 6.0, "unit_l": 3.0,           # pmos mirror unit, wide for headroom at VIN = 1.0 V
    "ramp_units": 16,                       # IM2 and IM3 at the mid trim code
    "base_units": 12,                       # IM3 with every trim bit off
    "diode_units": 5,                       # pmos diode carrying the mirror reference
    "ref_w": 2.0, "ref_l": 4.0,             # nmos diode of IBIAS
    "ref_ratio": 3,                         # nmos mirror feeding the pmos diode
    "sleep_w": 0.3,                         # nmos kept on in sleep
    "nb_w": 2.0, "nb_l": 2.0,               # nmos bias unit of the comparators
    "tail_units": 5,                        # comparator tail in nmos bias units
    "pf_w": 2.0, "pf_l": 1.0,               # pmos unit of the fold sources and its diode
    "pf_sink_units": 2,                     # nmos bias units feeding the fold diode
    "fold_units": 3,                        # fold source per side, above the tail current
    "pc_w": 0.5, "pc_l": 2.0,               # pmos diode that sets the cascode gates
    "cas_w": 4.0, "cas_l": 0.5,             # pmos cascodes
    "pair_w": 12.0, "pair_l": 1.0,          # nmos input pair
    "mirror_w": 2.0, "mirror_l": 1.0,       # nmos mirror unit under the cascodes
    "mirror_units": 3,
    "second_units": 2,                      # nmos of the second stage, in mirror units
    "reset_w": 2.0, "switch_w": 1.0,        # reset and bias switches, minimum length
    "trim_pass_n": 16.0, "trim_pass_p": 4.0,  # transmission gate from PB to a trim leg's gate
    "logic_n": 0.5, "logic_p": 1.0,         # inverters and gates
    "cap_w": 10.0, "cap_l": 10.0,           # C1 and C2, cap_cmim
    "length": 0.13,
}


def trim_units(sizes):
    """Units of each trim leg, bit 0 first: binary from a quarter unit."""
    return [0.25 * 2**bit for bit in range(TRIM_BITS)]


def ratio(sizes, code):
    """IM3/IM2 at a trim code, from the units alone."""
    if not 0 <= code < 2**TRIM_BITS:
        raise KrailError(f"trim code {code} is outside 0 to {2**TRIM_BITS - 1}")
    legs = sum(units for bit, units in enumerate(trim_units(sizes)) if code >> bit & 1)
    return (sizes["base_units"] + legs) / sizes["ramp_units"]


def mid_code():
    return 2 ** (TRIM_BITS - 1)


def comparator(sizes):
    """Folded-cascode comparator: the ramp against a level, held low while CK is high."""
    z = sizes
    lmin = z["length"]

    def units(prefix, count, make):
        return [make(f"{prefix}{k}") for k in range(count)]

    # the pair works into pmos sources held near VIN by the cascodes, so it stays saturated
    # with its gates at 0.9 V and VIN at 1.0 V, where a diode load left it in triode
    return Subckt("krail_vtc_comparator", ("RAMP", "LEVEL", "CK", "PHI", "PF", "NB", "PC", "VIN", "VSS"), tuple(
        units("xtail", z["tail_units"], lambda n: nmos(n, "tail", "NB", "VSS", z["nb_w"], z["nb_l"]))
        + [nmos("xinr", "fr", "RAMP", "tail", z["pair_w"], z["pair_l"]),
           nmos("xinl", "fl", "LEVEL", "tail", z["pair_w"], z["pair_l"])]
        + units("xsr", z["fold_units"], lambda n: pmos(n, "fr", "PF", "VIN", z["pf_w"], z["pf_l"]))
        + units("xsl", z["fold_units"], lambda n: pmos(n, "fl", "PF", "VIN", z["pf_w"], z["pf_l"]))
        + [pmos("xcr", "m", "PC", "fr", z["cas_w"], z["cas_l"]),
           pmos("xcl", "out", "PC", "fl", z["cas_w"], z["cas_l"])]
        + units("xmr", z["mirror_units"], lambda n: nmos(n, "m", "m", "VSS", z["mirror_w"], z["mirror_l"]))
        + units("xml", z["mirror_units"], lambda n: nmos(n, "out", "m", "VSS", z["mirror_w"], z["mirror_l"]))
        # second stage trips near the mirror's own balance, so its threshold follows the corner
        + [pmos("xsp", "second", "PF", "VIN", z["pf_w"], z["pf_l"])]
        + units("xsn", z["second_units"], lambda n: nmos(n, "second", "out", "VSS", z["mirror_w"], z["mirror_l"]))
        + [pmos("xnp1", "nor", "CK", "VIN", 2 * z["logic_p"], lmin),
           pmos("xnp2", "PHI", "second", "nor", 2 * z["logic_p"], lmin),
           nmos("xnn1", "PHI", "CK", "VSS", z["logic_n"], lmin),
           nmos("xnn2", "PHI", "second", "VSS", z["logic_n"], lmin)]))


def ports():
    trim = tuple(f"TRIM[{bit}]" for bit in range(TRIM_BITS - 1, -1, -1))
    return ("VIN", "VSS", "VREF", "VOUT", "IBIAS", "CK", "SLEEP") + trim + ("PHI_REF", "PHI_OUT")


def vtc(sizes):
    z = sizes
    lmin = z["length"]
    uw, ul = z["unit_w"], z["unit_l"]
    parts = []

    # bias: IBIAS into an nmos diode, mirrored into the pmos diode PB; sleep leaves 1/20 of it
    parts.append(nmos("xref", "IBIAS", "IBIAS", "VSS", z["ref_w"], z["ref_l"]))
    for k in range(z["ref_ratio"]):
        parts.append(nmos(f"xmir{k}", "awake", "IBIAS", "VSS", z["ref_w"], z["ref_l"]))
    parts.append(nmos("xwake", "PB", "sleepb", "awake", z["switch_w"], lmin))
    parts.append(nmos("xkeep", "PB", "IBIAS", "VSS", z["sleep_w"], z["ref_l"]))
    parts.append(nmos("xsln", "sleepb", "SLEEP", "VSS", z["logic_n"], lmin))
    parts.append(pmos("xslp", "sleepb", "SLEEP", "VIN", z["logic_p"], lmin))
    for k in range(z["diode_units"]):
        parts.append(pmos(f"xdio{k}", "PB", "PB", "VIN", uw, ul))

    # comparator bias from one PB unit, so that it scales with PB in sleep
    parts.append(pmos("xnbs", "NB", "PB", "VIN", uw, ul))
    parts.append(nmos("xnb", "NB", "NB", "VSS", z["nb_w"], z["nb_l"]))
    parts.append(pmos("xpf", "PF", "PF", "VIN", z["pf_w"], z["pf_l"]))
    for k in range(z["pf_sink_units"]):
        parts.append(nmos(f"xpfs{k}", "PF", "NB", "VSS", z["nb_w"], z["nb_l"]))
    parts.append(pmos("xpc", "PC", "PC", "VIN", z["pc_w"], z["pc_l"]))
    parts.append(nmos("xpcs", "PC", "NB", "VSS", z["nb_w"], z["nb_l"]))

    # ramp of VREF: IM2 into C1
    for k in range(z["ramp_units"]):
        parts.append(pmos(f"xim2_{k}", "RA", "PB", "VIN", uw, ul))
    # the legs that are off at the mid code, copied off on RA so that both ramps carry the same drains
    for bit, units in enumerate(trim_units(z)[:-1]):
        whole = int(units)
        for k in range(max(whole, 1)):
            parts.append(pmos(f"xdum{bit}_{k}", "RA", "VIN", "VIN", uw * (units if not whole else 1), ul))
    parts.append(Mim("xc1", "RA", "VSS", z["cap_w"], z["cap_l"]))
    parts.append(nmos("xrst1", "RA", "CK", "VSS", z["reset_w"], lmin))

    # ramp of VOUT: IM3, the base and the trim legs, into C2
    for k in range(z["base_units"]):
        parts.append(pmos(f"xim3_{k}", "RB", "PB", "VIN", uw, ul))
    for bit, units in enumerate(trim_units(z)):
        gate = f"tg{bit}"
        # the leg's gate swings between PB (on) and VIN (off), so no switch sits in the ramp's path;
        # at ss_cold and VIN 1.0 V PB lies near the threshold of both pass devices, and with a narrow
        # nmos the gate floated and the ramp lifted it, so the nmos is wide
        parts.append(nmos(f"xtin{bit}", f"tb{bit}", f"TRIM[{bit}]", "VSS", z["logic_n"], lmin))
        parts.append(pmos(f"xtip{bit}", f"tb{bit}", f"TRIM[{bit}]", "VIN", z["logic_p"], lmin))
        parts.append(pmos(f"xtp{bit}", gate, f"TRIM[{bit}]", "VIN", z["logic_p"], lmin))
        parts.append(nmos(f"xtn{bit}", gate, f"TRIM[{bit}]", "PB", z["trim_pass_n"], lmin))
        parts.append(pmos(f"xtq{bit}", gate, f"tb{bit}", "PB", z["trim_pass_p"], lmin))
        whole = int(units)
        if whole:
            for k in range(whole):
                parts.append(pmos(f"xleg{bit}_{k}", "RB", gate, "VIN", uw, ul))
        else:
            parts.append(pmos(f"xleg{bit}_0", "RB", gate, "VIN", uw * units, ul))
    parts.append(Mim("xc2", "RB", "VSS", z["cap_w"], z["cap_l"]))
    parts.append(nmos("xrst2", "RB", "CK", "VSS", z["reset_w"], lmin))

    # comparators
    parts.append(Instance("xcref", "krail_vtc_comparator", ("RA", "VREF", "CK", "PHI_REF", "PF", "NB", "PC", "VIN", "VSS")))
    parts.append(Instance("xcout", "krail_vtc_comparator", ("RB", "VOUT", "CK", "PHI_OUT", "PF", "NB", "PC", "VIN", "VSS")))
    return Subckt("krail_vtc", ports(), tuple(parts))


def cells(sizes):
    """The subcircuits of krail_vtc, leaves first."""
    return [comparator(sizes), vtc(sizes)]


def netlist_text(sizes):
    return "\n".join(line for cell in cells(sizes) for line in cell.lines() + [""])


def read_sizes(size_json):
    from krail import sizejson

    path = Path(size_json)
    sizes = sizejson.read(path, "vtc.sizes")["vtc"]["sizes"]
    missing = set(SIZES) - set(sizes) if isinstance(sizes, dict) else set(SIZES)
    if missing:
        raise KrailError(f"{path}: the VTC sizes lack {sorted(missing)}")
    return sizes


def build(size_json, build_dir):
    """The layout, netlist and abstract of krail_vtc from the sizes in size.json."""
    from krail.tile import vtc as tile

    tile.build(size_json, build_dir)
    return Path(build_dir) / "netlist" / "krail_vtc.spice"


def write(sizes, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "* krail_vtc and its comparator, generated by krail tile vtc from size.json\n"
    path.write_text(text + netlist_text(sizes))
    return path


def write_comparator(sizes, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "* krail_vtc_comparator, generated by krail tile vtc from size.json\n"
    path.write_text(text + "\n".join(comparator(sizes).lines() + [""]))
    return path


def balance(vref, sizes, code):
    """Eq. (1) with C1 = C2: the output at which both ramps cross together."""
    return vref * ratio(sizes, code)


def slope(current, capacitance):
    if capacitance <= 0:
        raise KrailError("the ramp capacitor must be positive")
    return current / capacitance


def mim_capacitance(w_um, l_um, area_f_per_um2=1.5e-15, edge_f_per_um=40e-18):
    return w_um * l_um * area_f_per_um2 + 2 * (w_um + l_um) * edge_f_per_um


def ramp_current(sizes, ibias):
    return ibias * sizes["ref_ratio"] * sizes["ramp_units"] / sizes["diode_units"]


def predicted_crossing(sizes, ibias, level):
    return level / slope(ramp_current(sizes, ibias), mim_capacitance(sizes["cap_w"], sizes["cap_l"]))


def check_math(sizes):
    if not math.isclose(ratio(sizes, mid_code()), 1.0):
        raise KrailError(f"IM3/IM2 at the mid code is {ratio(sizes, mid_code()):g}, not 1")


# sizing from simulated ramps

REACH = 0.9
TRIM_LOW = 0.7
TRIM_HIGH = 0.9
ERROR_BUDGET = 13e-3
ERROR_PARTS = {"comparators": 9e-3, "mirror": 8e-3, "capacitors": 2e-3}


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def ramp_deck(spec, library, corner, netlist, code, tag):
    # library carries the mos and the mim corner of this corner
    """One VTC with VOUT at the reference, two clock periods; prints the crossing of 0.8 and 0.9 V and the balance."""
    from krail import ngspice

    vin = corner["vin"]
    period = 1.0 / spec.fck
    half = period / 2
    bits = code_bits(code)
    trims = "\n".join(f"vt{bit} t{bit} 0 {vin * value:.6g}" for bit, value in enumerate(bits))
    release = half + period
    text = f"""* krail size dldo: VTC ramps at {corner['name']}, trim code {code}
{library}
.temp {corner['temp']:g}
{netlist}
vin vin 0 {vin:.6g}
ibias vin ibias {1e-6:g}
vref vref 0 {spec.vout:.6g}
vout vout 0 {spec.vout:.6g}
vck ck 0 pulse({vin:.6g} 0 {half:.6g} 100p 100p {half - 100e-12:.6g} {period:.6g})
vsl sleep 0 0
{trims}
xdut vin 0 vref vout ibias ck sleep t4 t3 t2 t1 t0 phiref phiout krail_vtc
.control
set num_threads=1
tran 0.2n {release + half:.6g}
meas tran t08 when v(xdut.ra)={spec.vout:.6g} rise=2
meas tran t09 when v(xdut.ra)={REACH:.6g} rise=2
meas tran vbal find v(xdut.rb) when v(xdut.ra)={spec.vout:.6g} rise=2
echo "{tag} $&t08 $&t09 $&vbal"
quit
.endc
.end
"""
    return ngspice.Deck(f"vtc {corner['name']} code {code}", text, ("t08", "t09", "vbal"), 1)


def check_trim(balances, low=TRIM_LOW, high=TRIM_HIGH):
    """Balance points by trim code must rise with the code and span low to high."""
    codes = sorted(balances)
    if codes != list(range(2**TRIM_BITS)):
        raise KrailError(f"trim balances for codes {codes}, expected 0 to {2**TRIM_BITS - 1}")
    values = [balances[code] for code in codes]
    falls = [code for code in codes[1:] if values[code] <= values[code - 1]]
    if falls:
        raise KrailError(f"the balance point does not rise at trim codes {falls}")
    if values[0] > low:
        raise KrailError(f"the lowest trim reaches {values[0]:.4f} V, short of {low} V")
    if values[-1] < high:
        raise KrailError(f"the highest trim reaches {values[-1]:.4f} V, short of {high} V")
    return values[0], values[-1]


def mismatch(sizes, gm_over_id_mirror=17.0, gm_over_id_pair=25.0, gm_over_id_load=12.0, vout=0.8):
    """3 sigma output error from the kit's mismatch coefficients, in volts, by part and in all."""
    a_vt_p, a_beta_p, a_vt_n = 2.2e-3, 0.0033, 3.9e-3
    area = sizes["unit_w"] * sizes["unit_l"] * sizes["ramp_units"]
    mirror = math.sqrt(2) * math.hypot(gm_over_id_mirror * a_vt_p, a_beta_p) / math.sqrt(area)

    # the fold sources and the nmos mirror are referred to the pair by their currents and g_m/I_D
    tail = sizes["tail_units"]
    pair_current = tail / 2
    fold_current = sizes["fold_units"] * sizes["pf_sink_units"]
    branch_current = fold_current - pair_current
    pair = math.sqrt(2) * a_vt_n / math.sqrt(sizes["pair_w"] * sizes["pair_l"])
    fold = (math.sqrt(2) * a_vt_p / math.sqrt(sizes["fold_units"] * sizes["pf_w"] * sizes["pf_l"])
            * fold_current / pair_current * gm_over_id_load / gm_over_id_pair)
    load = (math.sqrt(2) * a_vt_n / math.sqrt(sizes["mirror_units"] * sizes["mirror_w"] * sizes["mirror_l"])
            * branch_current / pair_current * gm_over_id_load / gm_over_id_pair)
    comparator = math.sqrt(2) * math.sqrt(pair**2 + fold**2 + load**2)
    capacitor = math.sqrt(2) * 0.01 / math.sqrt(sizes["cap_w"] * sizes["cap_l"])
    parts = {"comparators": 3 * comparator, "mirror": 3 * mirror * vout, "capacitors": 3 * capacitor * vout}
    parts["total"] = math.sqrt(sum(value**2 for value in parts.values()))
    return parts


def size(spec, corners, library_of, folder, jobs, t_res, tau_d, study=()):
    """Checks of the VTC: ramps alone at every corner and trim code at ss_hot, and the whole cell end to end,
    with the gain bench at the study corners outside sign-off."""
    from krail import ngspice

    sizes = dict(SIZES)
    check_math(sizes)
    # the netlist goes into each deck, so that the cache does not depend on where the project lies
    netlist = netlist_text(sizes)
    decks = [ramp_deck(spec, library_of(c), c, netlist, mid_code(), ngspice.TAG) for c in corners]
    hot = next(c for c in corners if c["name"] == "ss_hot")
    trims = [ramp_deck(spec, library_of(hot), hot, netlist, code, ngspice.TAG)
             for code in range(2**TRIM_BITS)]
    results = ngspice.run(decks + trims, folder, jobs, label="VTC ramps")

    half = 0.5 / spec.fck
    figures = []
    for corner, result in zip(corners, results[:len(corners)]):
        row = result.rows[0]
        t08 = row["t08"] - 1.5 / spec.fck
        t09 = row["t09"] - 1.5 / spec.fck
        if not 0 < t09 < half:
            raise KrailError(f"{corner['name']}: the ramp reaches {REACH} V {t09 * 1e9:.1f} ns after release, "
                             f"not before the clock rises at {half * 1e9:g} ns")
        slope_v_s = spec.vout / t08
        figures.append({"name": corner["name"], "crossing_s": t08, "reach_s": t09, "slope_v_s": slope_v_s,
                        "v_res_v": slope_v_s * t_res, "v_taud_v": slope_v_s * tau_d, "balance_mid_v": row["vbal"]})
    balances = {code: result.rows[0]["vbal"] for code, result in enumerate(results[len(corners):])}
    whole = end_to_end(spec, corners, library_of, folder, jobs, netlist, sizes, t_res, tau_d, study)
    runs = sum(not result.cached for result in results) + whole.pop("runs")
    cached = len(results) + whole.pop("cached") - sum(not result.cached for result in results)
    return {
        "sizes": sizes,
        "trim_units": trim_units(sizes),
        "ratio_mid": ratio(sizes, mid_code()),
        "ramp_current_a": ramp_current(sizes, 1e-6),
        "capacitor_f": mim_capacitance(sizes["cap_w"], sizes["cap_l"]),
        "predicted_crossing_s": predicted_crossing(sizes, 1e-6, spec.vout),
        "corners": figures,
        "trim_balance_v": [balances[code] for code in range(2**TRIM_BITS)],
        "trim_lowest_v": min(balances.values()),
        "trim_highest_v": max(balances.values()),
        "mismatch_3sigma_v": mismatch(sizes),
        **whole,
        "runs": runs,
        "cached": cached,
    }


def judge_gain(corners, limit=None):
    """The corner whose end-to-end time gain strays furthest from the ramp's own C/I, and every miss."""
    limit = GAIN_LIMIT if limit is None else limit
    if not corners:
        raise KrailError("no end-to-end time gains to judge")
    for corner in corners:
        for key in ("ratio_min", "ratio_max"):
            value = corner.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise KrailError(f"{corner.get('name', '?')}: time gain ratio {key} is {value!r}")

    def spread(corner):
        return max(1 - corner["ratio_min"], corner["ratio_max"] - 1)

    worst = max(corners, key=spread)
    misses = [corner for corner in corners if spread(corner) > limit]
    return worst, misses


def end_to_end(spec, corners, library_of, folder, jobs, netlist, sizes, t_res, tau_d, study=()):
    """The gain bench at every corner at both ends of VIN and at each study corner at its own VIN, and the trim
    bench at every corner at the lowest VIN."""
    from krail import ngspice

    supplies = (spec.vin_min, spec.vin_max)
    gain_text = (ROOT / GAIN_DECK).read_text()
    trim_text = trim_deck(sizes)
    if (ROOT / TRIM_DECK).read_text() != trim_text:
        raise KrailError(f"{TRIM_DECK} differs from krail.cells.vtc.trim_deck(); write it again from the sizes")
    gains = [(corner, vin) for corner in corners for vin in supplies]
    extra = [(corner, corner["vin"]) for corner in study]
    # the trim runs are the longest, so they start first and the gain runs fill in behind them
    decks = [bench_deck(trim_text, library_of(corner), corner, spec.vin_min, netlist, "vtc trim", TRIM_FIELDS)
             for corner in corners]
    decks += [bench_deck(gain_text, library_of(corner), corner, vin, netlist, "vtc gain", GAIN_FIELDS)
              for corner, vin in gains + extra]
    results = ngspice.run(decks, folder, jobs, timeout=BENCH_TIMEOUT, label="VTC end to end")
    trims, measured = results[:len(corners)], results[len(corners):]

    def gain_row(corner, vin, result):
        row = gain_figures(result.rows[0])
        return {"name": corner["name"], "vin": vin, **row,
                "v_res_v": t_res / row["time_gain_s_per_v"], "v_taud_v": tau_d / row["time_gain_s_per_v"],
                "signed": math.isclose(vin, corner["vin"])}

    gain_rows = [gain_row(corner, vin, result) for (corner, vin), result in zip(gains, measured)]
    study_rows = [gain_row(corner, vin, result) for (corner, vin), result in zip(extra, measured[len(gains):])]
    worst, misses = judge_gain(gain_rows)
    if study_rows:
        misses += judge_gain(study_rows)[1]
    trim_rows = [{"name": corner["name"], "vin": spec.vin_min, **trim_figures(result.rows[0])}
                 for corner, result in zip(corners, trims)]

    eq1 = [row for row in gain_rows + study_rows if abs(row["eq1_error_v"]) > EQ1_LIMIT]
    supply = [row for row in gain_rows + study_rows if row["supply_a"] > SUPPLY_LIMIT]
    runs = sum(not result.cached for result in results)
    return {
        "end_to_end": gain_rows,
        "end_to_end_worst": {"name": worst["name"], "vin": worst["vin"], "ratio_min": worst["ratio_min"],
                             "ratio_max": worst["ratio_max"]},
        "end_to_end_misses": [f"{row['name']} at VIN {row['vin']:g} V: time gain {row['ratio_min']:.2f} to "
                              f"{row['ratio_max']:.2f} of the ramp's C/I" for row in misses],
        "eq1_misses": [f"{row['name']} at VIN {row['vin']:g} V: balance {row['balance_mid_v'] * 1e3:.1f} mV"
                       for row in eq1],
        "supply_misses": [f"{row['name']} at VIN {row['vin']:g} V: supply {row['supply_a'] * 1e6:.1f} uA"
                          for row in supply],
        "trim_end_to_end": trim_rows,
        "collapse_out_first": all(row["collapse_out_first"] for row in gain_rows),
        "study_end_to_end": study_rows,
        "runs": runs,
        "cached": len(results) - runs,
    }


def gain_figures(row):
    """The gain bench's printed figures under the names of size.json."""
    return {"time_gain_s_per_v": row["time_gain"], "ramp_gain_s_per_v": row["ramp_gain"],
            "gain_ratio": row["gain_ratio"], "ratio_min": row["ratio_min"], "ratio_max": row["ratio_max"],
            "crossing_s": row["crossing"], "balance_mid_v": row["balance"], "eq1_error_v": row["eq1_error"],
            "collapse_out_first": bool(row["collapse_out_first"]), "supply_a": row["supply"],
            "lag_s": [row[f"lag_{k}"] for k in GAIN_PERIODS],
            "levels_v": [round(row[f"level_{k}"], 6) for k in GAIN_PERIODS]}


def trim_figures(row):
    """The trim bench's printed figures under the names of size.json, with the verdict of check_trim."""
    balances = {code: row[f"balance_{code}"] for code in range(2**TRIM_BITS)}
    try:
        check_trim(balances)
        miss = ""
    except KrailError as error:
        miss = str(error)
    return {"balance_v": [balances[code] for code in range(2**TRIM_BITS)], "lowest_v": row["vout_lowest"],
            "highest_v": row["vout_highest"], "min_step_v": row["min_step"],
            "unbracketed": int(row["unbracketed"]), "miss": miss}


def bench_deck(text, library, corner, vin, netlist, name, fields):
    """A sign-off bench deck made runnable on the schematic: models, temperature and the netlist in front."""
    from krail import ngspice

    title, body = text.split("\n", 1)
    body = body.replace("{vdd}", f"{vin:.6g}")
    deck = (f"* krail size dldo: {title} at {corner['name']}, VIN {vin:g} V\n{library}\n"
            f".temp {corner['temp']:g}\n{netlist}\n{body}")
    return ngspice.Deck(f"{name} {corner['name']} {vin:g} V", deck, fields, 1, named=True)


# end-to-end benches

ROOT = Path(__file__).resolve().parents[2]
GAIN_DECK = "benches/vtc_gain.sp"
GAIN_PERIODS = range(3, 18)
TRIM_DECK = "benches/vtc_trim.sp"
GAIN_FIELDS = ("time_gain", "ramp_gain", "gain_ratio", "ratio_min", "ratio_max", "crossing", "balance",
               "eq1_error", "collapse_out_first", "supply") + tuple(f"lag_{k}" for k in GAIN_PERIODS) + tuple(
    f"level_{k}" for k in GAIN_PERIODS)
TRIM_FIELDS = ("monotonic", "vout_lowest", "vout_highest", "min_step", "unbracketed") + tuple(
    f"balance_{code}" for code in range(2**TRIM_BITS))
GAIN_LIMIT = 0.2
EQ1_LIMIT = 10e-3
SUPPLY_LIMIT = 56e-6
BENCH_TIMEOUT = 1800.0
TRIM_OFFSETS = (-0.06, -0.02, 0.02)
WARM_PERIODS = 3
LONG_SETTLE = 4


def gray(index):
    return index ^ (index >> 1)


def trim_sequence(sizes):
    """(code, VOUT) of every period of the trim bench, codes in Gray order, and the first measured period of each."""
    periods = [(mid_code(), 0.8)] * WARM_PERIODS
    starts = []
    previous = mid_code()
    for index in range(2**TRIM_BITS):
        code = gray(index)
        estimate = 0.8 * ratio(sizes, code)
        # switching a leg of two or four units kicks PB harder than a period can settle
        settle = LONG_SETTLE if (code ^ previous) >> 3 else 1
        periods += [(code, estimate + TRIM_OFFSETS[0])] * settle
        starts.append(len(periods))
        periods += [(code, estimate + offset) for offset in TRIM_OFFSETS]
        previous = code
    return periods, starts


def pwl(values, per_line=6):
    points = []
    for k, value in enumerate(values):
        points.append(f"{k * 100 + (0.1 if k else 0):g}n {value:.6g}")
        points.append(f"{(k + 1) * 100:g}n {value:.6g}")
    lines = [" ".join(points[i:i + per_line]) for i in range(0, len(points), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def trim_deck(sizes):
    """The trim bench, written from the trim sequence; benches/vtc_trim.sp is this text."""
    periods, starts = trim_sequence(sizes)
    count = len(periods)
    measured = len(TRIM_OFFSETS)
    lines = [
        "vtc trim bench: balance point of VOUT against VREF at every trim code",
        f"* generated by krail.cells.vtc.trim_deck from the VTC sizes; {count} periods of 100 ns",
        "vin vin 0 {vdd}",
        "ibias vin ibias 1u",
        "vref vref 0 0.8",
        "vsl sleep 0 0",
        "vck ck 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)",
        "",
        "* each code settles for one period, four after a leg of two or four units switches, then VOUT steps",
        "* 60 and 20 mV below and 20 mV above Eq. (1)",
        "vvout vout 0 " + pwl([level for _, level in periods]),
    ]
    for bit in range(TRIM_BITS):
        lines.append(f"vcode{bit} code{bit} 0 " + pwl([(code >> bit) & 1 for code, _ in periods]))
        lines.append(f"bt{bit} t{bit} 0 v = {{vdd}} * v(code{bit})")
    codes = " ".join(str(gray(index)) for index in range(2**TRIM_BITS))
    lines += [
        "xdut vin 0 vref vout ibias ck sleep t4 t3 t2 t1 t0 phi_ref phi_out krail_vtc",
        "",
        ".control",
        "set num_threads=1",
        f"tran 0.2n {count * 100}n",
        "let vdd = v(vin)[0]",
        "let window = 49.8n",
        f"compose order values {codes}",
        "compose start values " + " ".join(str(start) for start in starts),
        f"let balance = vector({2**TRIM_BITS})",
        "let unbracketed = 0",
        "",
        "* lag of PHI_OUT behind PHI_REF in each measured period, from the high time of each edge",
        "let index = 0",
        f"while index lt {2**TRIM_BITS}",
        f"  let lag = vector({measured})",
        f"  let level = vector({measured})",
        "  let point = 0",
        f"  while point lt {measured}",
        "    let t0 = (start[index] + point) * 100n + 50n",
        "    let t1 = t0 + window",
        "    meas tran high_ref avg v(phi_ref) from=$&t0 to=$&t1",
        "    meas tran high_out avg v(phi_out) from=$&t0 to=$&t1",
        "    meas tran vlevel avg v(vout) from=$&t0 to=$&t1",
        "    let lag[point] = (high_ref - high_out) / vdd * window",
        "    let level[point] = vlevel",
        "    let point = point + 1",
        "  end",
        "",
        "  * zero of the lag between the two points around it, else from the nearest pair",
        f"  let low = {measured - 2}",
        "  if lag[0] ge 0",
        "    let low = 0",
        "  end",
        "  let point = 0",
        f"  while point lt {measured - 1}",
        "    if lag[point] lt 0",
        "      if lag[point + 1] ge 0",
        "        let low = point",
        "      end",
        "    end",
        "    let point = point + 1",
        "  end",
        "  if lag[low] * lag[low + 1] gt 0",
        "    let unbracketed = unbracketed + 1",
        "  end",
        "  let code = order[index]",
        "  let balance[code] = level[low] - lag[low] * (level[low + 1] - level[low]) / (lag[low + 1] - lag[low])",
        "  let index = index + 1",
        "end",
        "",
        "let monotonic = 1",
        "let min_step = 1",
        "let code = 1",
        f"while code lt {2**TRIM_BITS}",
        "  let step = balance[code] - balance[code - 1]",
        "  if step lt min_step",
        "    let min_step = step",
        "  end",
        "  if step le 0",
        "    let monotonic = 0",
        "  end",
        "  let code = code + 1",
        "end",
        "let lowest = balance[0]",
        f"let highest = balance[{2**TRIM_BITS - 1}]",
        'echo "monotonic = $&monotonic"',
        'echo "vout_lowest = $&lowest"',
        'echo "vout_highest = $&highest"',
        'echo "min_step = $&min_step"',
        'echo "unbracketed = $&unbracketed"',
        "let code = 0",
        f"while code lt {2**TRIM_BITS}",
        "  let value = balance[code]",
        '  echo "balance_$&code = $&value"',
        "  let code = code + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def markdown(figures):
    lines = [
        "## Voltage-to-time converter",
        "",
        "The end-to-end time gain is the slope of the time from PHI_REF to PHI_OUT against VOUT at the mid trim "
        "code, fitted over 0.7 to 0.9 V, beside the ramp's own C/I at VREF. The ratio columns give the lowest and "
        f"highest gain of the eight 25 mV steps against that C/I; the limit is {GAIN_LIMIT:.0%} either side. "
        "The crossing is the time of PHI_REF after release.",
        "",
        "| Corner | VIN (V) | Time gain (ps/mV) | Ramp C/I (ps/mV) | Step ratio | Crossing (ns) | Balance (mV) "
        "| V_res (mV) | PHI_OUT first below 0.5 V | Supply (uA) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in figures["end_to_end"]:
        lines.append(f"| {row['name']} | {row['vin']:g} | {row['time_gain_s_per_v'] * 1e9:.1f} "
                     f"| {row['ramp_gain_s_per_v'] * 1e9:.1f} | {row['ratio_min']:.2f} to {row['ratio_max']:.2f} "
                     f"| {row['crossing_s'] * 1e9:.1f} | {row['balance_mid_v'] * 1e3:.1f} | {row['v_res_v'] * 1e3:.2f} "
                     f"| {'yes' if row['collapse_out_first'] else 'no'} | {row['supply_a'] * 1e6:.1f} |")
    if figures.get("study_end_to_end"):
        lines += ["", "The gain bench also runs at the study corners outside sign-off, each at its own VIN only, "
                  "judged against the same limits.", "",
                  "| Corner | VIN (V) | Time gain (ps/mV) | Ramp C/I (ps/mV) | Step ratio | Crossing (ns) "
                  "| Balance (mV) | PHI_OUT first below 0.5 V | Supply (uA) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row in figures["study_end_to_end"]:
            lines.append(f"| {row['name']} | {row['vin']:g} | {row['time_gain_s_per_v'] * 1e9:.1f} "
                         f"| {row['ramp_gain_s_per_v'] * 1e9:.1f} | {row['ratio_min']:.2f} to {row['ratio_max']:.2f} "
                         f"| {row['crossing_s'] * 1e9:.1f} | {row['balance_mid_v'] * 1e3:.1f} "
                         f"| {'yes' if row['collapse_out_first'] else 'no'} | {row['supply_a'] * 1e6:.1f} |")
    lines += ["", "The trim bench runs every code at the lowest VIN.", "",
              "| Corner | VIN (V) | Code 0 (mV) | Code 16 (mV) | Code 31 (mV) | Smallest step (mV) | Verdict |",
              "|---|---|---|---|---|---|---|"]
    for row in figures["trim_end_to_end"]:
        balance = row["balance_v"]
        lines.append(f"| {row['name']} | {row['vin']:g} | {balance[0] * 1e3:.1f} | {balance[mid_code()] * 1e3:.1f} "
                     f"| {balance[-1] * 1e3:.1f} | {row['min_step_v'] * 1e3:.1f} | {row['miss'] or 'met'} |")
    errors = figures["mismatch_3sigma_v"]
    parts = ERROR_PARTS
    lines += ["", f"The predicted 3 sigma output error is {errors['comparators'] * 1e3:.1f} mV from the comparators, "
              f"{errors['mirror'] * 1e3:.1f} mV from the mirror ratio and {errors['capacitors'] * 1e3:.1f} mV from "
              f"the capacitors (allocated {parts['comparators'] * 1e3:g}, {parts['mirror'] * 1e3:g} and "
              f"{parts['capacitors'] * 1e3:g} mV), {errors['total'] * 1e3:.1f} mV in all, against "
              f"{ERROR_BUDGET * 1e3:g} mV.", ""]
    misses = figures["end_to_end_misses"] + figures["eq1_misses"] + figures["supply_misses"] + [
        f"{row['name']}: {row['miss']}" for row in figures["trim_end_to_end"] if row["miss"]]
    if misses:
        lines += ["Misses:", ""] + [f"- {miss}" for miss in misses] + [""]
    return "\n".join(lines)


# crossings of the corners outside CI

CROSSINGS = (
    {"name": "ff_hot", "process": "ff", "temp": 125.0, "vin": 1.0, "cap": "bcs"},
    {"name": "ss_cold_high", "process": "ss", "temp": -40.0, "vin": 1.32, "cap": "wcs"},
    {"name": "sf", "process": "sf", "temp": 27.0, "vin": 1.0, "cap": "typ"},
    {"name": "fs", "process": "fs", "temp": 27.0, "vin": 1.0, "cap": "typ"},
)


def crossings(netlist_path, folder, jobs=0):
    """The gain and trim benches once at each crossing, on a netlist of krail_vtc (the extracted one by default)."""
    from krail import kit, ngspice

    path = Path(netlist_path)
    if not path.is_file():
        raise KrailError(f"{path}: no netlist of krail_vtc, run signoff first or give --netlist")
    netlist = path.read_text()
    if ".subckt krail_vtc " not in netlist.lower().replace("\t", " "):
        raise KrailError(f"{path}: holds no subcircuit krail_vtc")

    def library(corner):
        return (f".lib {kit.model_file('cornerMOSlv.lib')} mos_{corner['process']}\n"
                f".lib {kit.model_file('cornerCAP.lib')} cap_{corner['cap']}")

    gain_text = (ROOT / GAIN_DECK).read_text()
    trim_text = (ROOT / TRIM_DECK).read_text()
    decks = [bench_deck(gain_text, library(c), c, c["vin"], netlist, "vtc gain", GAIN_FIELDS) for c in CROSSINGS]
    decks += [bench_deck(trim_text, library(c), c, c["vin"], netlist, "vtc trim", TRIM_FIELDS) for c in CROSSINGS]
    results = ngspice.run(decks, folder, jobs, timeout=BENCH_TIMEOUT, label="VTC crossings")
    return [{**corner, **gain_figures(gain.rows[0]), "trim": trim_figures(trim.rows[0])}
            for corner, gain, trim in zip(CROSSINGS, results, results[len(CROSSINGS):])]
