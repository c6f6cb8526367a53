from krail.cells import tdc_size

TABLE_HEAD = ("| Corner | VIN (V) | T_res (ps) | Time gain (ps/mV) | V_res (mV) | Ring period (ns) | Offset (ps) "
              "| tau (ps) | Entry error (turns) | Dead zone (ps) | V_tauD, estimated (mV) "
              "| CK_ADD rise, fall, needed (ns) | Turns that fit after the schematic's crossing |")
TABLE_RULE = "|---|---|---|---|---|---|---|---|---|---|---|---|---|"


def full_row(row, low, high):
    mark = "" if low <= row["v_res_v"] <= high else " (outside)"
    return (f"| {row['name']} | {row['vin']:g} | {row['t_res_s'] * 1e12:.0f} "
            f"| {row['time_gain_s_per_v'] * 1e9:.1f} | {row['v_res_v'] * 1e3:.2f}{mark} "
            f"| {row['ring_period_s'] * 1e9:.2f} | {row['offset_s'] * 1e12:.0f} | {row['tau_s'] * 1e12:.0f} "
            f"| {row['entry_error_turns']:+.2f} | {row['dead_zone_s'] * 1e12:.0f} | {row['v_taud_v'] * 1e3:.1f} "
            f"| {row['ck_add_rise_s'] * 1e9:.2f}, {row['ck_add_fall_s'] * 1e9:.2f}, {row['ck_add_needed_s'] * 1e9:.2f} "
            f"| {row['turns_fit']} |")


def markdown(result):
    low, high = result["window_v"]
    delays = result["delays"]
    sizes = result["sizes"]
    least, most = result["least_v_res"], result["greatest_v_res"]
    lines = [
        "## Timing cells of the controller", "",
        f"The skew cell krail_tdcskew discharges its ramp node into a MIM of {sizes['cap_w']:g} x {sizes['cap_l']:g} um "
        f"through {sizes['sink_units']} bias units of IBIAS, and its detector trips a fixed gate drive below VIN, so "
        f"T_res follows C/I as the VTC's ramps do. The sink units were picked from turns of the ring opened at its "
        f"entry with {', '.join(result['sink_candidates'])} units, so that V_res = T_res / (end-to-end time gain of "
        f"the VTC) sits in the middle of its window of {low * 1e3:.2f} to {high * 1e3:.2f} mV on a log scale. "
        f"V_res runs from {least['v_res_v'] * 1e3:.2f} mV ({least['point']}) to {most['v_res_v'] * 1e3:.2f} mV "
        f"({most['point']}).", "",
        f"The ring's entry trims PHI_ERR by {delays['entry_cells']} buffers, so that a PHI_ERR of |dt| + tau gives "
        f"floor((|dt| + e) / T_res) turns with e, the entry error, near zero. tau_D is {delays['boost_cells']} delay "
        "gates, chosen so that V_tauD, the sizing's estimate from their rise delay less tau over the time gain, lies "
        f"near {tdc_size.loopsize.V_TAUD_TURNS} V_res. The sizing does not measure where BOOST sets. CK_ADD is "
        f"{delays['ck_add_cells']} delay gates after CK. N_max is {result['n_max']}, and at least "
        f"{result['turns_fit']} turns fit between the latest crossing of the VTC's schematic runs and the rising CK, "
        "less the logic's count window. After the drawn VTC's later crossing at ss_cold and ss_hot with VIN 1.0 V the "
        "N_max-th count can arrive inside the turn counter's window, and BOOST stays low for an error of 1.25 times "
        "V_tauD there (the document \"Timing cells of the controller\", section Characterisation, names the run).",
        "",
        "Where the VTC's gain bench did not run at a point's VIN (tt at 1.2 V), the time gain and the crossing are "
        "interpolated between its runs at 1.0 and 1.32 V. "
        "The offset is the PHI_ERR width that gives one turn less T_res, with the entry's trim and to the step of the "
        "pulse train, so a PHI_ERR of width W gives floor((W - offset) / T_res) turns. The CK_ADD "
        "need is the logic's own transistor-level figure at the slow corners and scaled by the delay gates elsewhere.",
        "",
        TABLE_HEAD,
        TABLE_RULE,
    ]
    lines += [full_row(row, low, high) for row in result["corners"]]
    if result.get("study_corners"):
        lines += ["", "The study corners outside sign-off are characterised at their own VIN with the same sink units "
                  "and delay counts, and judged against the same window:", "", TABLE_HEAD, TABLE_RULE]
        lines += [full_row(row, low, high) for row in result["study_corners"]]
    lines += ["", "At the other ends of the VIN range the closed ring's turns alone are run:", "",
              "| Corner | VIN (V) | T_res (ps) | Time gain (ps/mV) | V_res (mV) | Ring period (ns) |",
              "|---|---|---|---|---|---|"]
    for row in result["vin_ends"]:
        mark = "" if low <= row["v_res_v"] <= high else " (outside)"
        lines.append(f"| {row['name']} | {row['vin']:g} | {row['t_res_s'] * 1e12:.0f} "
                     f"| {row['time_gain_s_per_v'] * 1e9:.1f} | {row['v_res_v'] * 1e3:.2f}{mark} "
                     f"| {row['ring_period_s'] * 1e9:.2f} |")
    lines += [""]
    if result["misses"]:
        lines += ["Misses:", ""] + [f"- {miss}" for miss in result["misses"]] + [""]
    return "\n".join(lines)
