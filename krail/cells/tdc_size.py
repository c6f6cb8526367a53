import math

from krail import loopsize, ngspice
from krail.cells import tdc, tdc_decks, tdcskew
from krail.conditions import interpolated
from krail.errors import KrailError

SINK_CANDIDATES = (24, 32, 40)
SINK_RANGE = (12, 40)
WIDE_S = 2.0e-9
ENTRY_TARGET = 0.0          # offset of the count rule left by the entry's trim, in turns
CK_ADD_MARGIN_S = 1.0e-9


def points(spec):
    """the signed-off corners at their own VIN and at both ends of the VIN range"""
    found = []
    for corner in spec.corners:
        for vin in sorted({spec.vin_min, corner.vin, spec.vin_max}):
            found.append({"name": corner.name, "process": corner.process, "temp": corner.temp, "vin": vin,
                          "cap": corner.cap or "typ", "signoff": math.isclose(vin, corner.vin)})
    return found


def label(point):
    return f"{point['name']} at {point['vin']:g} V"


def window(v_res=loopsize.V_RES, spread=loopsize.VRES_SPREAD):
    return v_res * (1 - spread), v_res * (1 + spread)


def judge_window(rows, low, high):
    """the rows with the least and the greatest V_res, and a miss for each row outside the window"""
    if not rows:
        raise KrailError("no V_res to judge")
    least = min(rows, key=lambda row: row["v_res_v"])
    most = max(rows, key=lambda row: row["v_res_v"])
    misses = [f"V_res of {row['v_res_v'] * 1e3:.2f} mV at {label(row)} is outside {low * 1e3:.2f} to "
              f"{high * 1e3:.2f} mV" for row in rows if not low <= row["v_res_v"] <= high]
    return least, most, misses


def pick_sink(candidates, gains, low, high):
    """the sink units that centre V_res in the window over every point, from turns at a few unit counts;
    log T_res is taken as linear in the count between the two candidates that bracket it"""
    counts = sorted(candidates)
    centre = math.sqrt(low * high)

    def t_res(point, n):
        for a, b in zip(counts, counts[1:]):
            if a <= n <= b:
                ta, tb = candidates[a][point], candidates[b][point]
                return math.exp(math.log(ta) + (math.log(tb) - math.log(ta)) * (n - a) / (b - a))
        raise KrailError(f"{n} sink units lie outside the candidates {counts}")

    best = None
    for n in range(counts[0], counts[-1] + 1):
        v = [t_res(point, n) / gains[point] for point in gains]
        score = max(math.log(max(v) / centre), math.log(centre / min(v)))
        if best is None or score < best[0]:
            best = (score, n)
    return best[1]


def first_pass(row, widths, vin, where):
    """index of the narrowest pulse of the train that passes, refused when the train does not bracket it"""
    passed = [row[f"pass{k}"] > vin / 2 for k in range(len(widths))]
    if not any(passed):
        raise KrailError(f"no pulse of the train up to {widths[-1] * 1e12:.0f} ps passes the ring at {where}")
    first = passed.index(True)
    if first == 0:
        raise KrailError(f"the narrowest pulse of the train ({widths[0] * 1e12:.0f} ps) passes the ring at {where}, "
                         "so the death width lies below it")
    if not all(passed[first:]):
        raise KrailError(f"a pulse wider than {widths[first] * 1e12:.0f} ps dies in the ring at {where}")
    return first


def pick_entry(rows):
    """trim taps of the entry that bring the count rule nearest floor(|dt| / T_res) over every point"""
    best = None
    for taps in range(tdc_decks.TRIM_TAPS + 1):
        errors = [(row["tau_s"] - row["trim_s"][taps] - row["offset_s"]) / row["t_res_s"] - ENTRY_TARGET
                  for row in rows]
        worst = max(abs(e) for e in errors)
        if best is None or worst < best[0]:
            best = (worst, taps)
    return best[1]


def pick_boost(rows, turns=loopsize.V_TAUD_TURNS):
    """delay gates of tau_D whose rise delay less tau, the estimate of V_tauD in time, lies nearest turns T_res
    at every point"""
    best = None
    for cells in range(1, 16):
        errors = [math.log(max(cells * row["gate_rise_s"] - row["tau_s"], 1e-15) / (turns * row["t_res_s"]))
                  for row in rows]
        worst = max(abs(e) for e in errors)
        if best is None or worst < best[0]:
            best = (worst, cells)
    return best[1]


def pick_ck_add(rows, needed):
    """delay gates of CK_ADD: the least count that covers the sum's settling with margin at every point"""
    worst = max((needed[label(row)] + CK_ADD_MARGIN_S) / row["gate_rise_s"] for row in rows)
    return math.ceil(worst - 1e-9)


def turn_figures(turns, point, gain, crossing):
    """T_res, V_res and the ring period of one point from the closed ring's turns"""
    t_res = tdc_decks.shrink(turns)
    if not t_res > 0:
        raise KrailError(f"the ring does not shrink a pulse at {label(point)}")
    return {**{key: point[key] for key in ("name", "process", "temp", "vin", "signoff")},
            "t_res_s": t_res, "v_res_v": t_res / gain, "time_gain_s_per_v": gain, "crossing_s": crossing,
            "ring_period_s": turns["period"]}


def characterise(row, turns, point, widths, gain, crossing):
    """figures of one point from the opened ring, the PPD, the taps and gates, and the closed ring's turns"""
    where = label(point)
    vin = point["vin"]
    first = first_pass(row, widths, vin, where)
    drive = row["w_in"] - WIDE_S
    t_res = tdc_decks.shrink(turns)
    if not t_res > 0:
        raise KrailError(f"the ring does not shrink a pulse at {where} (turns of {turns['w1'] * 1e12:.0f} and "
                         f"{turns[f'w{tdc_decks.TURNS}'] * 1e12:.0f} ps)")
    w_first = widths[first] + drive
    return {
        **{key: point[key] for key in ("name", "process", "temp", "vin", "signoff")},
        "t_res_s": t_res, "v_res_v": t_res / gain, "time_gain_s_per_v": gain, "crossing_s": crossing,
        "first_width_s": w_first, "train_step_s": widths[1] - widths[0], "offset_s": w_first - t_res,
        "ring_period_s": turns["period"], "pass_shrink_s": row["w_in"] - row["w_out"],
        "skew_rise_s": row["skew_rise"], "skew_fall_s": row["skew_fall"],
        "cell_rise_s": row["ring_rise"] - row["skew_rise"], "cell_fall_s": row["ring_fall"] - row["skew_fall"],
        "tau_s": row["tau"], "flop_s": row["flop"],
        "trim_s": [0.0] + [row["w_trim"] - row[f"trim{k}"] for k in range(1, tdc_decks.TRIM_TAPS + 1)],
        "gate_rise_s": row["gate_rise"] / tdc_decks.GATE_CELLS, "gate_fall_s": row["gate_fall"] / tdc_decks.GATE_CELLS,
        "buffer_s": row["buffer"], "clear_s": row["clear"],
    }


def settle(rows, logic):
    """the logic's need of CK_ADD and its count window at each point: the slow corners' transistor-level
    figures at their own VIN, the other points scaled from ss_hot by their delay gates"""
    figures = logic["figures"]
    reference = next((row for row in rows if row["name"] == "ss_hot" and row["signoff"]), None)
    if reference is None:
        raise KrailError("the logic's settling needs the ss_hot point to scale from")
    needed, windows = {}, {}
    for row in rows:
        if row["signoff"] and row["name"] in figures["ck_add_needed"]:
            needed[label(row)] = figures["ck_add_needed"][row["name"]]
            windows[label(row)] = figures["count_window"][row["name"]]
        else:
            scale = row["gate_rise_s"] / reference["gate_rise_s"]
            needed[label(row)] = figures["ck_add_needed"]["ss_hot"] * scale
            windows[label(row)] = figures["count_window"]["ss_hot"] * scale
    return needed, windows


def count_room(row, half_period, trim, count_window):
    """time from the crossing to the rising CK less the entry's trim, its buffer and the count window: a turn
    counts while the later edge plus k ring periods stays within it"""
    return half_period - row["crossing_s"] - trim - row["buffer_s"] - count_window


def turns_that_fit(row, half_period, trim, count_window):
    """count pulses that arrive before CK rises less the count window, the last turn ending a period after
    the latest edge that starts it"""
    return math.floor(count_room(row, half_period, trim, count_window) / row["ring_period_s"] + 1e-9)


def finish(row, delays, needed, count_window, half_period, n_max):
    """the entry's trim, boost, CK_ADD and the turns that fit at one characterised point, and its misses"""
    where = label(row)
    trim = row["trim_s"][delays["entry_cells"]]
    row["entry_trim_s"] = trim
    row["ring_offset_s"] = row["offset_s"]
    row["offset_s"] = row["ring_offset_s"] + trim
    row["entry_error_turns"] = (row["tau_s"] - row["offset_s"]) / row["t_res_s"]
    row["dead_zone_s"] = row["t_res_s"] + row["offset_s"] - row["tau_s"]
    row["boost_s"] = delays["boost_cells"] * row["gate_rise_s"]
    row["v_taud_v"] = (row["boost_s"] - row["tau_s"]) / row["time_gain_s_per_v"]
    row["ck_add_rise_s"] = delays["ck_add_cells"] * row["gate_rise_s"]
    row["ck_add_fall_s"] = delays["ck_add_cells"] * row["gate_fall_s"]
    row["ck_add_needed_s"] = needed
    row["count_window_s"] = count_window
    row["count_s"] = row["buffer_s"]
    row["count_room_s"] = count_room(row, half_period, trim, count_window)
    row["turns_fit"] = turns_that_fit(row, half_period, trim, count_window)
    misses = []
    if not -1 < row["entry_error_turns"] < 1:
        misses.append(f"the count at {where} is floor((|dt| {row['entry_error_turns']:+.2f} T_res) / T_res), "
                      "more than one count from floor(|dt| / T_res)")
    if row["ck_add_rise_s"] < needed:
        misses.append(f"CK_ADD rises {row['ck_add_rise_s'] * 1e9:.2f} ns after CK at {where}, before the sum "
                      f"settles at {needed * 1e9:.2f} ns")
    if row["ck_add_fall_s"] + row["clear_s"] > row["crossing_s"]:
        misses.append(f"CK_ADD falls {row['ck_add_fall_s'] * 1e9:.2f} ns after CK at {where}, after the crossing "
                      f"at {row['crossing_s'] * 1e9:.2f} ns")
    if row["turns_fit"] < n_max:
        misses.append(f"{row['turns_fit']} turns of {row['ring_period_s'] * 1e9:.2f} ns fit after the crossing at "
                      f"{where}, below N_max = {n_max}")
    # a pulse as wide as the ring period holds the ring high, which the logic takes as N_max, so the
    # period need only hold the pulse of N_max - 1 turns
    longest = (n_max - 1) * row["t_res_s"] + row["first_width_s"]
    if not row["ring_period_s"] > longest:
        misses.append(f"the ring period of {row['ring_period_s'] * 1e9:.2f} ns at {where} is shorter than the "
                      f"entry's pulse of N_max - 1 turns ({longest * 1e9:.2f} ns)")
    return misses


def size(spec, library_of, folder, jobs, end_to_end, logic, loop, study=()):
    """the sink units and delay counts from the signed-off points and the VIN ends; the sized ring's turns at the
    study points too, which study_decks takes its trains from"""
    low, high = window(loop["v_res_target_v"], loop["v_res_spread"])
    wanted = points(spec)
    gains = {label(p): interpolated(end_to_end, p["name"], p["vin"], "time_gain_s_per_v") for p in wanted}
    crossings = {label(p): interpolated(end_to_end, p["name"], p["vin"], "crossing_s") for p in wanted}

    # the sink units from turns of a few candidates
    decks = [tdc_decks.turn_deck(library_of(p), p, dict(tdcskew.SIZES, sink_units=n))
             for n in SINK_CANDIDATES for p in wanted]
    results = ngspice.run(decks, folder, jobs, label="skew cell turns")
    candidates = {}
    for index, n in enumerate(SINK_CANDIDATES):
        candidates[n] = {}
        for k, p in enumerate(wanted):
            row = results[index * len(wanted) + k].rows[0]
            candidates[n][label(p)] = tdc_decks.shrink(row)
            if not candidates[n][label(p)] > 0:
                raise KrailError(f"the ring does not shrink a pulse at {label(p)} with {n} sink units")
    sink = pick_sink(candidates, gains, low, high)
    sizes = dict(tdcskew.SIZES, sink_units=sink)

    # the sized ring, the PPD, the trim taps and the delay gates at the signed-off points, and the turns alone at
    # the other ends of the VIN range and at the study points
    complete = [p for p in wanted if p["signoff"]]
    ends = [p for p in wanted if not p["signoff"]]
    study = [study_point(p) for p in study]
    below = max(n for n in candidates if n <= sink)
    trains = {label(p): tdc_decks.train_widths(candidates[below][label(p)]) for p in complete}
    decks = [tdc_decks.char_deck(library_of(p), p, sizes, trains[label(p)], WIDE_S) for p in complete]
    decks += [tdc_decks.turn_deck(library_of(p), p, sizes) for p in complete + ends + study]
    chars = ngspice.run(decks, folder, jobs, label="timing cells")
    turns = chars[len(complete):]
    rows = [characterise(result.rows[0], turn.rows[0], p, trains[label(p)], gains[label(p)], crossings[label(p)])
            for p, result, turn in zip(complete, chars, turns)]
    others = [turn_figures(turn.rows[0], p, gains[label(p)], crossings[label(p)])
              for p, turn in zip(ends, turns[len(complete):])]
    study_turns = {label(p): turn.rows[0] for p, turn in zip(study, turns[len(complete) + len(ends):])}

    # delay counts
    entry = pick_entry(rows)
    boost = pick_boost(rows, loop["v_taud_turns"])
    needed, count_windows = settle(rows, logic)
    ck_add = pick_ck_add(rows, needed)
    delays = {"taud_cells": 0, "entry_cells": entry, "boost_cells": boost, "ck_add_cells": ck_add}
    half_period = 0.5 / spec.fck

    misses = []
    least, most, window_misses = judge_window(rows + others, low, high)
    misses += window_misses
    for row in rows:
        misses += finish(row, delays, needed[label(row)], count_windows[label(row)], half_period, loop["n_max"])
    counts = {"runs": sum(not r.cached for r in results + chars), "cached": sum(r.cached for r in results + chars)}
    return {
        "sizes": sizes, "delays": delays, "n_max": loop["n_max"],
        "turns_fit": min(row["turns_fit"] for row in rows),
        "window_v": [low, high], "sink_candidates": {str(n): found for n, found in candidates.items()},
        "corners": rows, "vin_ends": others,
        "least_v_res": {"point": label(least), "v_res_v": least["v_res_v"]},
        "greatest_v_res": {"point": label(most), "v_res_v": most["v_res_v"]},
        "misses": misses, "study_turns": study_turns, **counts,
    }


# study corners outside sign-off, at their own VIN only

def study_point(corner):
    return {key: corner[key] for key in ("name", "process", "temp", "vin", "cap")} | {"signoff": False}


def study_decks(library_of, timing, corners):
    """the sized ring opened at its entry, the PPD, the taps and the gates at each study point, with a train
    built from the sized ring's turns there as the signed-off points build theirs"""
    decks = []
    for corner in corners:
        point = study_point(corner)
        turns = timing["study_turns"].get(label(point))
        if turns is None:
            raise KrailError(f"{corner['name']}: no turns of the sized ring at {label(point)}")
        widths = tdc_decks.train_widths(tdc_decks.shrink(turns))
        decks.append(tdc_decks.char_deck(library_of(point), point, timing["sizes"], widths, WIDE_S))
    return decks


def characterise_study(spec, timing, corners, chars, gain_rows, logic):
    """rows of the study points as characterise gives them, with the signed-off points' delay counts; the rows
    go to timing["study_corners"] and their misses to timing["misses"]"""
    if len(chars) != len(corners):
        raise KrailError(f"{len(chars)} characterisations for {len(corners)} study points")
    rows = []
    for corner, result in zip(corners, chars):
        point = study_point(corner)
        gain = interpolated(gain_rows, point["name"], point["vin"], "time_gain_s_per_v")
        crossing = interpolated(gain_rows, point["name"], point["vin"], "crossing_s")
        turns = timing["study_turns"][label(point)]
        widths = tdc_decks.train_widths(tdc_decks.shrink(turns))
        rows.append(characterise(result.rows[0], turns, point, widths, gain, crossing))
    needed, count_windows = settle(timing["corners"] + rows, logic)
    low, high = timing["window_v"]
    misses = judge_window(rows, low, high)[2] if rows else []
    for row in rows:
        misses += finish(row, timing["delays"], needed[label(row)], count_windows[label(row)], 0.5 / spec.fck,
                         timing["n_max"])
    timing["study_corners"] = rows
    timing["misses"] = timing["misses"] + misses
    return timing
