import importlib.util
import json
import math
import os
import shutil
import sys
import tempfile
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from krail import loopsize
from krail.errors import KrailError
from krail.models import loop as model

GENERATED_BY = "krail study loop"
RIPPLE_LOADS = np.round(np.arange(4.6e-3, 5.4e-3 + 1e-9, 0.05e-3), 9)
SETTLE_BAND = 0.010
PHASES = 10
BEFORE = 20
RIPPLE_LIMIT = 0.010
UGF_LIMIT = 0.25

MEASURES = {
    "plain": model.Options(replica="vss", dead_band=False),
    "replica": model.Options(replica="fixed", dead_band=False),
    "dead band": model.Options(replica="vss", dead_band=True),
    "replica and dead band": model.Options(replica="fixed", dead_band=True),
    "half-step dither": model.Options(replica="vss", dead_band=True, dither=True),
    "interleaved VTC pairs": model.Options(replica="vss", dead_band=True, updates=2),
    "replica following VOUT": model.Options(replica="follow", dead_band=True),
}


def worst(values, keys, largest=True):
    """(key, value) of the largest or least value; equal values go to the first key in sorted order."""
    if len(values) != len(keys) or not len(keys):
        raise KrailError("no values to pick the worst from")
    pairs = sorted(zip(keys, values), key=lambda pair: pair[0])
    if largest:
        return max(pairs, key=lambda pair: pair[1])
    return min(pairs, key=lambda pair: pair[1])


def ripple(loop, corner, options, loads, settle=100, window=400):
    """Peak-to-peak output and mean error over a window after settling, one run per load."""
    start = [model.code_for(loop, corner, options, current) for current in loads]
    record = model.simulate(loop, corner, options, model.Load(start=np.asarray(loads, float)), settle + window,
                            start, np.full(len(loads), loop.vref))
    part = slice(settle, settle + window)
    vpp = record.high[:, part].max(axis=1) - record.low[:, part].min(axis=1)
    error = record.mean[:, part].mean(axis=1) - loop.vref
    return vpp, error, record


def step_runs(loop, corner, options, start_load, end_load, cycles, vout=None):
    """A load step at ten phases of the clock, each run from the code that carries the start load."""
    period = 1.0 / loop.fck
    times = BEFORE * period + np.arange(PHASES) / PHASES * period
    load = model.Load(start=np.full(PHASES, start_load), times=times[:, None], levels=np.full((PHASES, 1), end_load))
    code = model.code_for(loop, corner, options, start_load)
    start = np.full(PHASES, loop.vref if vout is None else vout)
    return model.simulate(loop, corner, options, load, cycles, np.full(PHASES, code), start), times


def settle_time(record, times, loop, band=SETTLE_BAND):
    """Time from the step until the output stays within the band of its final mean, per run."""
    period = 1.0 / loop.fck
    final = record.mean[:, -20:].mean(axis=1)
    outside = (np.abs(record.low - final[:, None]) > band) | (np.abs(record.high - final[:, None]) > band)
    settled = []
    for run in range(record.low.shape[0]):
        late = np.nonzero(outside[run])[0]
        end = (late[-1] + 1) * period if len(late) else 0.0
        settled.append(max(end - times[run], 0.0))
    return np.asarray(settled), final


def undershoot(record, loop):
    return loop.vref - record.low[:, BEFORE:].min(axis=1)


def linear_response(scale, steps, loop, entry, options, vref_step=0.0, load_step=0.0):
    """Sampled output of the linearised loop: the code integrates the counts, the node settles towards it."""
    period = 1.0 / loop.fck
    gds = entry["gds"]
    decay = math.exp(-period * gds / loop.cload)
    out = np.zeros(steps)
    v = code = 0.0
    for n in range(steps):
        out[n] = v
        count = -(v - vref_step) / loop.v_res
        code += scale * count * entry["i_count_a"]
        kick = count * options.proportional * entry["i_lsb_a"]
        v = v * decay + (code + kick - load_step) / gds * (1 - decay)
    return out


def fit_scale(response, loop, entry, options, **steps):
    """The gain on the predicted loop whose response lies nearest the model's, by least squares."""
    target = np.asarray(response)
    if not np.all(np.isfinite(target)):
        raise KrailError("the step response to fit has missing samples")
    best = None
    for scale in np.exp(np.linspace(math.log(0.02), math.log(50), 301)):
        cost = float(np.sum((linear_response(scale, len(target), loop, entry, options, **steps) - target) ** 2))
        if best is None or cost < best[0]:
            best = (cost, scale)
    return best[1]


def efficiency(load, quiescent):
    """Current efficiency in percent: the load's share of all current drawn."""
    if load <= 0 or quiescent < 0:
        raise KrailError(f"efficiency needs a positive load and a quiescent current of 0 or more, "
                         f"got {load} A and {quiescent} A")
    return 100.0 * load / (load + quiescent)


def needs(plots):
    """fail before any run when a module that the study imports later is missing"""
    wanted = ["numpy"] + (["matplotlib", "matplotlib.pyplot"] if plots else [])
    missing = []
    for name in wanted:
        try:
            found = importlib.util.find_spec(name)
        except (ImportError, ValueError):
            found = None
        if found is None and name.split(".")[0] not in missing:
            missing.append(name.split(".")[0])
    if missing:
        raise KrailError(f"the loop study needs {', '.join(missing)}; install the plot extra with "
                         f"pip install \".[plot]\" in the project's virtual environment and run it again")


def publish(out_dir, draw):
    """draw(folder) writes every output into a fresh folder; only a whole set replaces the old one"""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{out_dir.name}-", dir=out_dir.parent))
    try:
        draw(staging)
        written = sorted(path for path in staging.iterdir() if path.is_file())
        if not written:
            raise KrailError(f"the loop study wrote nothing into {staging}")
        for path in written:
            os.replace(path, out_dir / path.name)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return [out_dir / path.name for path in written]


def say(started, text):
    print(f"krail study: {text} ({time.monotonic() - started:.0f} s)", file=sys.stderr, flush=True)


def run(size_path, out_dir, quick=False, plots=True):
    started = time.monotonic()
    needs(plots)
    size = model.load_size(size_path)
    loop, corners = model.from_size(size)
    chosen = model.chosen(size)
    out_dir = Path(out_dir)
    names = list(corners)
    window = 100 if quick else 400
    cycles = 160 if quick else 260
    measures = dict(MEASURES, chosen=chosen)
    results = {"generated_by": GENERATED_BY, "quick": quick, "corners": names,
               "loop": {key: size["loop"][key] for key in ("v_res_v", "t_res_s", "v_taud_v", "tau_d_s", "n_max",
                                                            "k_boost", "k_overrange", "noise_v", "i_target_a",
                                                            "measure", "boost_by")}}

    # ripple at 5 mA, every measure and corner
    results["ripple"] = {}
    for measure, options in measures.items():
        for name in names:
            vpp, error, _ = ripple(loop, corners[name], options, RIPPLE_LOADS, window=window)
            load, value = worst(vpp, list(RIPPLE_LOADS))
            results["ripple"][f"{measure}|{name}"] = {"vpp_max_v": float(value), "at_a": float(load),
                                                      "error_max_v": float(np.abs(error).max()),
                                                      "vpp_v": vpp.tolist(), "error_v": error.tolist()}
    say(started, "ripple done")

    # the lightest load, with and without the proportional term
    results["light"] = {}
    light = size["conditions"]["iload_min_a"]
    for name in names:
        for label, options in (("chosen", chosen), ("no proportional", replace(chosen, proportional=0.0)),
                               ("replica and dead band", MEASURES["replica and dead band"])):
            _, _, record = ripple(loop, corners[name], options, [light], window=window)
            part = slice(100, 100 + window)
            results["light"][f"{label}|{name}"] = {"vmin_v": float(record.low[0, part].min()),
                                                   "vmax_v": float(record.high[0, part].max())}
    say(started, "light load done")

    # settling after the 0.1 to 10 mA step over ten phases, with and without boost
    results["settle"] = {}
    for name in names:
        for boost in (True, False):
            record, times = step_runs(loop, corners[name], replace(chosen, boost=boost), light,
                                      size["conditions"]["iload_max_a"], cycles)
            seconds, _ = settle_time(record, times, loop)
            results["settle"][f"{name}|{boost}"] = {"settle_max_s": float(seconds.max()),
                                                    "undershoot_max_v": float(undershoot(record, loop).max())}
    say(started, "settling done")

    # release, and start-up from code 0 at 0 V with the plan's rule and with the low detector
    results["recovery"] = {}
    for name in names:
        record, times = step_runs(loop, corners[name], chosen, size["conditions"]["iload_max_a"], light, cycles)
        seconds, _ = settle_time(record, times, loop)
        entry = {"recover_max_s": float(seconds.max()),
                 "overshoot_max_v": float((record.high[:, BEFORE:].max(axis=1) - loop.vref).max())}
        for detect in (True, False):
            start = model.simulate(loop, corners[name], replace(chosen, low_detect=detect),
                                   model.Load(start=np.array([light])), cycles + 40, [0], [0.0])
            seconds, final = settle_time(start, np.zeros(1), loop)
            entry["startup_" + ("detector" if detect else "plan")] = {"final_v": float(final[0]),
                                                                      "settle_s": float(seconds[0])}
        results["recovery"][name] = entry
    say(started, "recovery and start-up done")

    # boost at ff_cold after steps, with the plan's hold-off and with the hold-off on large errors only
    results["stability"] = {}
    cold = corners["ff_cold"]
    for label, (low, high) in {"1 to 5 mA": (1e-3, 5e-3), "0.1 to 10 mA": (light, 10e-3)}.items():
        for holdoff in ("plan", "both", "short"):
            record, times = step_runs(loop, cold, replace(chosen, holdoff=holdoff), low, high, cycles)
            seconds, _ = settle_time(record, times, loop)
            tail = record.high[:, -60:].max(axis=1) - record.low[:, -60:].min(axis=1)
            results["stability"][f"{label}|{holdoff}"] = {"settle_max_s": float(seconds.max()),
                                                          "tail_vpp_max_v": float(tail.max())}
    offsets = np.array([0.04, 0.07, 0.10, -0.04, -0.07, -0.10])
    for load in (5e-3, 10e-3):
        code = model.code_for(loop, cold, chosen, load)
        record = model.simulate(loop, cold, chosen, model.Load(start=np.full(len(offsets), load)), 200,
                                np.full(len(offsets), code), loop.vref + offsets)
        tail = record.high[:, -60:].max(axis=1) - record.low[:, -60:].min(axis=1)
        final = record.mean[:, -20:].mean(axis=1)
        results["stability"][f"disturbance at {load * 1e3:g} mA"] = {
            "tail_vpp_max_v": float(tail.max()), "error_max_v": float(np.abs(final - loop.vref).max())}
    say(started, "boost stability done")

    # a step that arrives with the output above or below the reference
    results["holdoff"] = {}
    for holdoff in ("plan", "both"):
        for name in ("tt", "ss_cold", "ff_cold"):
            options = replace(chosen, holdoff=holdoff, noise=False)
            seconds = []
            for offset in (0.004, -0.004):
                record, times = step_runs(loop, corners[name], options, light, 10e-3, cycles, loop.vref + offset)
                seconds.append(float(settle_time(record, times, loop)[0].max()))
            results["holdoff"][f"{name}|{holdoff}"] = {"above_s": seconds[0], "below_s": seconds[1]}
    say(started, "hold-off done")

    # fitted against predicted UGF at 5 mA
    results["ugf"] = {}
    entries = {entry["name"]: entry for entry in size["loop"]["corners"]}
    quiet = replace(chosen, noise=False)
    for name in names:
        predicted = next(l for l in entries[name]["loads"] if not l["boost"] and abs(l["load_a"] - 5e-3) < 1e-9)
        entry = dict(entries[name], gds=predicted["gds_s"])
        code = model.code_for(loop, corners[name], quiet, 5e-3)
        shifted = replace(loop, vref=loop.vref + loop.v_res)
        vref_run = model.simulate(shifted, corners[name], quiet, model.Load(start=np.array([5e-3])), 80, [code],
                                  [loop.vref])
        step = 0.02 * 5e-3
        load = model.Load(start=np.array([5e-3]), times=np.array([[0.0]]), levels=np.array([[5e-3 + step]]))
        load_run = model.simulate(loop, corners[name], quiet, load, 80, [code], [loop.vref])
        linear = replace(quiet, quantised=False)
        linear_run = model.simulate(shifted, corners[name], linear, model.Load(start=np.array([5e-3])), 80, [code],
                                    [loop.vref])
        row = {"predicted_hz": predicted["ugf_hz"], "case": predicted["case"]}
        for kind, record, steps in (("vref", vref_run, {"vref_step": loop.v_res}),
                                    ("load", load_run, {"load_step": step}),
                                    ("linear", linear_run, {"vref_step": loop.v_res})):
            scale = fit_scale(record.sample[0] - loop.vref, loop, entry, quiet, **steps)
            fitted = loopsize.ugf(scale * predicted["h0_rad_s"], predicted["p1_rad_s"], predicted["z1_rad_s"])
            row[f"{kind}_fitted_hz"] = fitted / (2 * math.pi)
            row[f"{kind}_difference"] = row[f"{kind}_fitted_hz"] / predicted["ugf_hz"] - 1
        results["ugf"][name] = row
    say(started, "UGF fit done")

    def draw(folder):
        if plots:
            figures(size, loop, corners, chosen, folder, cycles)
            say(started, "plots drawn")
        results["seconds"] = time.monotonic() - started
        (folder / "results.json").write_text(json.dumps(results, indent=1) + "\n")
        (folder / "tables.rst").write_text(tables(results, loop))

    publish(out_dir, draw)
    return results


def mv(value):
    return f"{value * 1e3:.1f}"


def us(value):
    return f"{value * 1e6:.1f}"


def grid(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def tables(results, loop):
    names = results["corners"]
    out = [f".. generated by {GENERATED_BY}; do not edit", ""]

    out += ["Ripple at 5 mA", "~~~~~~~~~~~~~~", "",
            "Largest peak-to-peak output over the loads from 4.6 to 5.4 mA, in mV, with its largest parked "
            "error in mV after the slash.", ""]
    def by_corner(table, labels, cell):
        rows = [[label] + [cell(table[f"{label}|{name}"]) for name in names] for label in labels]
        return [grid(["Measure"] + names, rows), ""]

    measures = list(dict.fromkeys(key.split("|")[0] for key in results["ripple"]))
    out += by_corner(results["ripple"], measures,
                     lambda entry: f"{mv(entry['vpp_max_v'])} / {mv(entry['error_max_v'])}")

    out += ["Lightest load", "~~~~~~~~~~~~~", "", "Lowest and highest output at 0.1 mA, in mV.", ""]
    out += by_corner(results["light"], ("chosen", "no proportional", "replica and dead band"),
                     lambda entry: f"{mv(entry['vmin_v'])} to {mv(entry['vmax_v'])}")

    out += ["Load step, release and start-up", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
            "Worst over ten step phases: settling within 10 mV after the 0.1 to 10 mA step with and without "
            "boost (us), undershoot (mV), recovery and overshoot after the release (us, mV), and start-up from "
            "code 0 at 0 V with the low detector and with the plan's rule (final output in mV, settling in us).",
            ""]
    rows = []
    for name in names:
        on, off = results["settle"][f"{name}|True"], results["settle"][f"{name}|False"]
        rec = results["recovery"][name]
        cut = 100 * (off["undershoot_max_v"] - on["undershoot_max_v"]) / off["undershoot_max_v"]
        rows.append([name, us(on["settle_max_s"]), us(off["settle_max_s"]), mv(on["undershoot_max_v"]),
                     f"{cut:.1f}", us(rec["recover_max_s"]), mv(rec["overshoot_max_v"]),
                     f"{mv(rec['startup_detector']['final_v'])} in {us(rec['startup_detector']['settle_s'])}",
                     mv(rec["startup_plan"]["final_v"])])
    out += [grid(["Corner", "Settle, boost", "Settle, no boost", "Undershoot", "Boost cut (%)", "Recovery",
                  "Overshoot", "Start-up, detector", "Start-up, plan"], rows), ""]

    out += ["Boost stability at ff_cold", "~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
            "Settling (us) and the peak-to-peak output over the last 6 us (mV), worst over ten step phases, with "
            "the plan's hold-off, with the hold-off started only between two errors beyond V_tauD (both), and "
            "with that start but an end at the first conversion inside V_tauD (short). The disturbances start 40 "
            "to 100 mV off the reference in either direction.", ""]
    rows = []
    for key, entry in results["stability"].items():
        if "settle_max_s" in entry:
            rows.append([key.replace("|", ", hold-off "), us(entry["settle_max_s"]), mv(entry["tail_vpp_max_v"])])
        else:
            rows.append([key, f"final error {mv(entry['error_max_v'])}", mv(entry["tail_vpp_max_v"])])
    out += [grid(["Case", "Settle", "Tail"], rows), ""]

    out += ["Sign of the error at the step", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
            "Settling (us) after the 0.1 to 10 mA step that arrives with the output 4 mV above and 4 mV below "
            "the reference, without noise.", ""]
    rows = [[key.replace("|", ", hold-off "), us(entry["above_s"]), us(entry["below_s"])]
            for key, entry in results["holdoff"].items()]
    out += [grid(["Corner", "Above", "Below"], rows), ""]

    out += ["UGF", "~~~", "",
            "Predicted UGF of Eqs. (3) to (7) at 5 mA without boost, and the UGF of the same loop with its gain "
            "fitted to the model's response to a VREF step of one V_res and to a 2 % load step (kHz), and to the "
            "VREF step with the TDC's rounding taken out. A difference over 25 % is a miss.", ""]
    rows = []
    for name in names:
        entry = results["ugf"][name]
        rows.append([name, entry["case"], f"{entry['predicted_hz'] / 1e3:.0f}",
                     f"{entry['vref_fitted_hz'] / 1e3:.0f} ({100 * entry['vref_difference']:+.0f} %)",
                     f"{entry['load_fitted_hz'] / 1e3:.0f} ({100 * entry['load_difference']:+.0f} %)",
                     f"{entry['linear_fitted_hz'] / 1e3:.0f} ({100 * entry['linear_difference']:+.0f} %)"])
    out += [grid(["Corner", "Case", "Predicted", "VREF step", "Load step", "Unrounded VREF step"], rows), ""]
    out.append(f"The study took {results['seconds']:.0f} s.")
    return "\n".join(out) + "\n"


def finish(figure, axes, pyplot, title, xlabel, ylabel, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def figures(size, loop, corners, chosen, out_dir, cycles):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    period_us = 1e6 / loop.fck
    cold = corners["ff_cold"]

    # ripple against load at ff_cold
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for measure, options in dict(MEASURES, chosen=chosen).items():
        if measure == "replica following VOUT":
            continue
        vpp, _, _ = ripple(loop, cold, options, RIPPLE_LOADS, window=200)
        axes.plot(RIPPLE_LOADS * 1e3, vpp * 1e3, marker=".", label=measure)
    axes.axhline(RIPPLE_LIMIT * 1e3, color="black", linewidth=0.8)
    axes.set_ylim(0, 60)
    finish(figure, axes, pyplot, "ripple at ff_cold (axis cut at 60 mV)", "load (mA)", "ripple (mV peak to peak)",
           out_dir / "ripple.png")

    # output after the 0.1 to 10 mA step at tt, with and without boost
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    light = size["conditions"]["iload_min_a"]
    for boost in (True, False):
        options = replace(chosen, boost=boost)
        code = model.code_for(loop, corners["tt"], options, light)
        load = model.Load(start=np.array([light]), times=np.array([[BEFORE / loop.fck]]), levels=np.array([[10e-3]]))
        record = model.simulate(loop, corners["tt"], options, load, cycles, [code], [loop.vref], record_wave=True)
        t = np.arange(record.wave.shape[1]) * period_us / model.SUBSTEPS
        axes.plot(t, record.wave[0], linewidth=0.8, label="boost" if boost else "no boost")
    finish(figure, axes, pyplot, "0.1 to 10 mA step at tt", "time (us)", "VOUT (V)", out_dir / "loadstep.png")

    # the lightest load with and without the proportional term
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, options in (("chosen", chosen), ("no proportional", replace(chosen, proportional=0.0))):
        code = model.code_for(loop, corners["tt"], options, light)
        record = model.simulate(loop, corners["tt"], options, model.Load(start=np.array([light])), 200, [code],
                                [loop.vref], record_wave=True)
        t = np.arange(record.wave.shape[1]) * period_us / model.SUBSTEPS
        axes.plot(t, record.wave[0] * 1e3, linewidth=0.8, label=label)
    finish(figure, axes, pyplot, "0.1 mA at tt", "time (us)", "VOUT (mV)", out_dir / "light.png")
