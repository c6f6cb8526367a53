import concurrent.futures
import hashlib
import importlib.util
import itertools
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from krail import loopsize, spec
from krail.errors import KrailError
from krail.models import loop as model

GENERATED_BY = "krail study loop"
ROOT = Path(__file__).resolve().parents[1]
RIPPLE_LOADS = np.round(np.arange(4.6e-3, 5.4e-3 + 1e-9, 0.05e-3), 9)
CARRY_CODES = (255.0, 255.25, 255.5, 255.75, 256.0)
EDGES = (10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6, 5e-6, 10e-6)
MAIN_CORNERS = ("tt", "ss_cold", "ff_cold")
SETTLE_BAND = 0.010
PHASES = 10
BEFORE = 20
TAIL = 60
UGF_LIMIT = 0.25
UGF_STEP = 3
FORCED = 8
SEED = 14
DISTURBANCES = (0.04, 0.07, 0.10, -0.04, -0.07, -0.10)

MEASURES = {
    "plain": model.Options(replica="vss", dead_band=False),
    "replica": model.Options(replica="fixed", dead_band=False),
    "dead band": model.Options(replica="vss", dead_band=True),
    "replica and dead band": model.Options(replica="fixed", dead_band=True),
    "half-step dither": model.Options(replica="vss", dead_band=True, dither=True),
    "interleaved VTC pairs": model.Options(replica="vss", dead_band=True, updates=2),
    "replica following VOUT": model.Options(replica="follow", dead_band=True),
}


@dataclass(frozen=True)
class Plan:
    """Run lengths in clock periods, and the draw's size."""

    settle: int = 100
    window: int = 1000
    light_window: int = 1000
    step_cycles: int = 260
    edges: tuple = EDGES
    samples: int = 40
    park: int = 200
    average: int = 100


FULL = Plan()
QUICK = Plan(settle=60, window=150, light_window=150, step_cycles=160, edges=(10e-9, 100e-9, 1e-6, 10e-6),
             samples=8, park=100, average=20)


@dataclass(frozen=True)
class Limits:
    """The specification's limits that the study's verdicts use."""

    ripple: float
    output: tuple
    loadreg: float
    settle: float
    undershoot: float
    boost_cut: float


def limits_of(regulator):
    """The limits from the specification's rows; the output window at 0.1 mA is vout_light's."""
    rows = {row.name: row for row in regulator.rows}

    def bound(name, side):
        value = getattr(rows[name], side) if name in rows else None
        if value is None:
            raise KrailError(f"the specification {regulator.name} gives no {side} for the row {name}")
        return value

    return Limits(ripple=bound("ripple", "max"), output=(bound("vout_light", "min"), bound("vout_light", "max")),
                  loadreg=bound("loadreg", "max"), settle=bound("settle", "max"),
                  undershoot=bound("undershoot", "max"), boost_cut=bound("boost_cut", "min"))


def specification_of(size):
    """The specification that the sizing read, which must not have changed since."""
    try:
        path, sha = Path(size["spec"]["path"]), size["spec"]["sha256"]
    except (KeyError, TypeError) as error:
        raise KrailError(f"size.json lacks the specification's path or hash ({error})") from error
    path = path if path.is_absolute() else ROOT / path
    regulator = spec.load(path)
    if regulator.sha256 != sha:
        raise KrailError(f"{path} has changed since the sizing that wrote size.json; size again")
    return regulator


# picks

def worst(values, keys, largest=True):
    """(key, value) of the largest or least value; equal values go to the first key in sorted order."""
    if len(values) != len(keys) or not len(keys):
        raise KrailError("no values to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise KrailError(f"a value to pick the worst from is missing or not finite ({list(values)})")
    pairs = sorted(zip(keys, values), key=lambda pair: pair[0])
    if largest:
        return max(pairs, key=lambda pair: pair[1])
    return min(pairs, key=lambda pair: pair[1])


def pick(table, largest=True):
    """worst over a table keyed by (corner, load) or any sortable key"""
    return worst(list(table.values()), list(table.keys()), largest)


def met_from(edges, values, holds):
    """Shortest edge from which the row holds at every longer edge, or None."""
    order = np.argsort(edges)
    edges = np.asarray(edges, float)[order]
    values = np.asarray(values, float)[order]
    if not len(edges) or not np.all(np.isfinite(values)):
        raise KrailError("the edge sweep has missing values")
    met = np.array([holds(value) for value in values])
    if not met[-1]:
        return None
    first = len(met) - 1
    while first > 0 and met[first - 1]:
        first -= 1
    return float(edges[first])


def crossing_edge(edges, values, limit):
    """Edge at which the values cross the limit, interpolated in log edge between the grid points around it."""
    order = np.argsort(edges)
    edges = np.asarray(edges, float)[order]
    values = np.asarray(values, float)[order]
    for k in range(len(edges) - 1, 0, -1):
        a, b = values[k - 1] - limit, values[k] - limit
        if a == 0:
            return float(edges[k - 1])
        if a * b < 0:
            share = a / (a - b)
            return float(math.exp(math.log(edges[k - 1]) + share * math.log(edges[k] / edges[k - 1])))
    return None


def boost_cut(on, off):
    """Per-run cut of the undershoot by boost, in percent."""
    on, off = np.asarray(on, float), np.asarray(off, float)
    if np.any(off <= 0) or not np.all(np.isfinite(on)):
        raise KrailError("a boost cut needs a positive undershoot without boost")
    return 100.0 * (off - on) / off


def loadreg(light, heavy, vref, limits):
    """Output rows of one draw from the parked outputs of both start sides.

    light and heavy hold one (from below, from above) pair per sample; each row takes the side further
    from the reference, delta is the absolute difference and signed the heavy less the light.
    """
    light = np.asarray(light, float)
    heavy = np.asarray(heavy, float)
    if light.ndim != 2 or light.shape[1] != 2 or light.shape != heavy.shape or len(light) < 2:
        raise KrailError("a mismatch draw needs two or more samples with both start sides at both loads")
    if not (np.all(np.isfinite(light)) and np.all(np.isfinite(heavy))):
        raise KrailError("a mismatch sample has no parked output")

    def further(pairs):
        side = np.argmax(np.abs(pairs - vref), axis=1)
        return pairs[np.arange(len(pairs)), side]

    vout_light, vout_heavy = further(light), further(heavy)
    signed = vout_heavy - vout_light
    rows = {"vout_light": vout_light, "vout_heavy": vout_heavy, "delta": np.abs(signed), "signed": signed}
    stats = {}
    for name, values in rows.items():
        mean, sigma = float(values.mean()), float(values.std(ddof=1))
        stats[name] = {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
                       "least": float(values.min()), "greatest": float(values.max())}
    low, high = limits.output
    for name in ("vout_light", "vout_heavy"):
        stats[name]["met"] = bool(stats[name]["low"] >= low and stats[name]["high"] <= high)
    stats["delta"]["met"] = bool(stats["delta"]["greatest"] <= limits.loadreg)
    return {name: values.tolist() for name, values in rows.items()}, stats


# runs

def unit_at(loop, corner, options, vout):
    return float(model.unit_current(loop, corner, options, np.array([vout]))[0][0])


def carry_loads(loop, corner, options):
    """Loads about the MSB carry, where the parked code moves between 255 and 256."""
    unit = unit_at(loop, corner, options, loop.vref)
    return np.array([code * unit for code in CARRY_CODES])


def ripple(loop, corner, options, loads, settle=100, window=400):
    """Peak-to-peak output and mean error over a window after settling, one run per load."""
    start = [model.code_for(loop, corner, options, current) for current in loads]
    record = model.simulate(loop, corner, options, model.Load(start=np.asarray(loads, float)), settle + window,
                            start, np.full(len(loads), loop.vref))
    part = slice(settle, settle + window)
    vpp = record.high[:, part].max(axis=1) - record.low[:, part].min(axis=1)
    error = record.mean[:, part].mean(axis=1) - loop.vref
    return vpp, error, record


def drift(record, settle, block=50):
    """Range of the output's mean over blocks of the window, per run."""
    part = record.mean[:, settle:]
    blocks = part[:, :part.shape[1] // block * block].reshape(part.shape[0], -1, block).mean(axis=2)
    return blocks.max(axis=1) - blocks.min(axis=1)


def ripple_case(loop, corner, options, loads, settle, window):
    vpp, error, record = ripple(loop, corner, options, loads, settle, window)
    codes = record.code[:, settle:]
    return {"loads_a": [float(load) for load in loads], "vpp_v": vpp.tolist(), "error_v": error.tolist(),
            "drift_v": drift(record, settle).tolist(),
            "codes": [[float(codes[run].min()), float(codes[run].max())] for run in range(len(loads))]}


def beyond(loads):
    """a carry above the heaviest load, which the array never reaches in operation"""
    return {"loads_a": [float(load) for load in loads], "vpp_v": None}


def light_case(loop, corner, options, load, settle, window):
    _, _, record = ripple(loop, corner, options, [load], settle, window)
    part = slice(settle, settle + window)
    return {"vmin_v": float(record.low[0, part].min()), "vmax_v": float(record.high[0, part].max())}


def start_code(loop, corner, options, current):
    """The parked code of a load, in half LSBs where the dither bit is on."""
    if not options.dither:
        return model.code_for(loop, corner, options, current)
    unit = unit_at(loop, corner, options, loop.vref)
    return float(np.clip(np.round(2 * current / unit) / 2, 0, 2**loop.bits - 1))


def inside(corner):
    """an output error of either sign that gives no count"""
    return min(corner.v_res, corner.dead_zone / corner.time_gain) / 2


def step_runs(loop, corner, options, start_load, end_load, cycles, starts=None, edges=None, carried=False):
    """A load step at ten phases of the clock for every start voltage and edge, from the code of the start load.

    Runs are ordered by edge, then start voltage, then phase. With carried, the load before the step is what
    the start code carries at the start voltage, so that the output holds its start until the step.
    """
    period = 1.0 / loop.fck
    starts = [loop.vref] if starts is None else list(starts)
    grid = list(itertools.product(range(len(edges or [None])), range(len(starts)), range(PHASES)))
    runs = len(grid)
    times = BEFORE * period + np.array([phase for *_, phase in grid]) / PHASES * period
    extra = {} if edges is None else {"edge": np.array([edges[edge] for edge, _, _ in grid])}
    load = model.Load(start=np.full(runs, start_load), times=times[:, None], levels=np.full((runs, 1), end_load),
                      **extra)
    code = start_code(loop, corner, options, start_load)
    vout = np.array([starts[start] for _, start, _ in grid])
    if carried:
        load.start = code * model.unit_current(loop, corner, options, vout)[0]
    return model.simulate(loop, corner, options, load, cycles, np.full(runs, code), vout), times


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


def window_time(record, times, loop, limits):
    """Time from the step until the output stays inside the output row, per run."""
    period = 1.0 / loop.fck
    outside = (record.low < limits.output[0]) | (record.high > limits.output[1])
    seconds = []
    for run in range(record.low.shape[0]):
        late = np.nonzero(outside[run])[0]
        seconds.append(max((late[-1] + 1) * period - times[run], 0.0) if len(late) else 0.0)
    return np.asarray(seconds)


def before(record):
    """The output's mean over the ten periods before the step, per run."""
    return record.mean[:, BEFORE - 10:BEFORE].mean(axis=1)


def undershoot(record, cycles=None):
    end = None if cycles is None else BEFORE + cycles
    return before(record) - record.low[:, BEFORE:end].min(axis=1)


def overshoot(record):
    return record.high[:, BEFORE:].max(axis=1) - before(record)


def tail(record):
    return record.high[:, -TAIL:].max(axis=1) - record.low[:, -TAIL:].min(axis=1)


def settle_case(loop, corner, options, light, heavy, cycles):
    """The light to heavy step with the output above and below the reference, boost on and off.

    The runs have no comparator noise, so that the last conversion before the step sees the sign it was given.
    """
    offset = inside(corner)
    row = {}
    for boost in (True, False):
        record, times = step_runs(loop, corner, replace(options, boost=boost, noise=False), light, heavy, cycles,
                                  starts=(loop.vref + offset, loop.vref - offset), carried=True)
        seconds, final = settle_time(record, times, loop)
        at_step = record.sample[:, BEFORE - 1] - loop.vref
        for side, runs in (("above", slice(0, PHASES)), ("below", slice(PHASES, 2 * PHASES))):
            row[f"{'boost' if boost else 'no boost'}|{side}"] = {
                "settle_max_s": float(seconds[runs].max()), "undershoot_max_v": float(undershoot(record)[runs].max()),
                "tail_max_v": float(tail(record)[runs].max()),
                "final_error_max_v": float(np.abs(final[runs] - loop.vref).max()),
                "error_at_step_v": [float(np.nanmin(at_step[runs])), float(np.nanmax(at_step[runs]))]}
    return row


def holdoff_case(loop, corner, options, light, heavy, cycles):
    """Settling from both signs of the error with each hold-off rule, without noise."""
    offset = inside(corner)
    row = {}
    for holdoff in ("plan", "both"):
        record, times = step_runs(loop, corner, replace(options, holdoff=holdoff, noise=False), light, heavy, cycles,
                                  starts=(loop.vref + offset, loop.vref - offset), carried=True)
        seconds, _ = settle_time(record, times, loop)
        row[holdoff] = {"above_s": float(seconds[:PHASES].max()), "below_s": float(seconds[PHASES:].max())}
    return row


def recovery_case(loop, corner, options, light, heavy, cycles, limits):
    record, times = step_runs(loop, corner, options, heavy, light, cycles)
    seconds, _ = settle_time(record, times, loop)
    start = model.simulate(loop, corner, options, model.Load(start=np.array([light])), cycles + 40, [0], [0.0])
    started, final = settle_time(start, np.zeros(1), loop)
    return {"recover_max_s": float(seconds.max()), "overshoot_max_v": float(overshoot(record).max()),
            "recover_window_max_s": float(window_time(record, times, loop, limits).max()),
            "startup": {"final_v": float(final[0]), "settle_s": float(started[0]),
                        "window_s": float(window_time(start, np.zeros(1), loop, limits)[0]),
                        "code": float(start.code[0, -1])}}


def stability_case(loop, corner, options, low, high, cycles):
    record, times = step_runs(loop, corner, options, low, high, cycles)
    seconds, final = settle_time(record, times, loop)
    return {"settle_max_s": float(seconds.max()), "tail_max_v": float(tail(record).max()),
            "final_error_max_v": float(np.abs(final - loop.vref).max())}


def disturbance_case(loop, corner, options, loads=(5e-3, 10e-3), cycles=200):
    """The loop parked at its code with the output pushed off the reference, per load and offset."""
    grid = list(itertools.product(loads, DISTURBANCES))
    codes = [model.code_for(loop, corner, options, load) for load, _ in grid]
    record = model.simulate(loop, corner, options, model.Load(start=np.array([load for load, _ in grid])), cycles,
                            codes, np.array([loop.vref + offset for _, offset in grid]))
    final = record.mean[:, -20:].mean(axis=1)
    return {"tail_max_v": float(tail(record).max()), "final_error_max_v": float(np.abs(final - loop.vref).max())}


def edge_case(loop, corner, options, light, heavy, edges):
    """Undershoot with and without boost for each edge time, worst over the step's phases."""
    cycles = BEFORE + math.ceil(max(edges) * loop.fck) + 80
    shots = {}
    for boost in (True, False):
        record, _ = step_runs(loop, corner, replace(options, boost=boost), light, heavy, cycles, edges=edges)
        shots[boost] = undershoot(record).reshape(len(edges), PHASES)
    cut = boost_cut(shots[True], shots[False])
    return {"edges_s": list(edges), "on_max_v": shots[True].max(axis=1).tolist(),
            "off_max_v": shots[False].max(axis=1).tolist(), "cut_min_pct": cut.min(axis=1).tolist()}


def draw(size, samples, seed=SEED):
    """VTC offsets in volts and replica full-scale factors, one per sample, at tt."""
    try:
        offset_sigma = size["vtc"]["mismatch_3sigma_v"]["total"] / 3
        entry = next(entry for entry in size["vgl"]["corners"] if entry["signoff"] == "tt")
        scale_sigma = entry["sigma"]
    except (KeyError, TypeError, StopIteration) as error:
        raise KrailError(f"size.json lacks a mismatch figure for the loop study ({error})") from error
    if not (offset_sigma > 0 and scale_sigma > 0):
        raise KrailError(f"size.json's mismatch sigmas must be positive, got {offset_sigma} V and {scale_sigma}")
    rng = np.random.default_rng(seed)
    return rng.normal(0.0, offset_sigma, samples), 1.0 + rng.normal(0.0, scale_sigma, samples), \
        offset_sigma, scale_sigma


def forced_runs(loop, corner, options, loads, offsets, scales, park, average):
    """Each run forced 8 codes below its predicted code, parked, then forced 8 above; mean output per side.

    loads, offsets and scales hold one value per run. The second segment starts from the first one's
    output, as the bench holds VOUT while it loads the new code.
    """
    loads = np.asarray(loads, float)
    predicted = np.array([model.code_for(loop, corner, options, load) for load in loads])
    top = 2**loop.bits - 1
    vout = np.full(len(loads), loop.vref)
    sides, parked, ripples = [], [], []
    for side, sign in enumerate((-1, 1)):
        record = model.simulate(loop, corner, replace(options, seed=options.seed + side), model.Load(start=loads),
                                park + average, np.clip(predicted + sign * FORCED, 0, top), vout, record_wave=True,
                                offset=offsets, scale=scales)
        part = slice(park, park + average)
        vpp = record.high[:, part].max(axis=1) - record.low[:, part].min(axis=1)
        sides.append(record.mean[:, part].mean(axis=1))
        ripples.append(vpp)
        parked.append(vpp < corner.v_res)
        vout = record.wave[:, -1]
    return np.stack(sides, axis=1), np.stack(parked, axis=1), np.stack(ripples, axis=1), predicted


def mismatch_case(loop, corner, options, size, light, heavy, plan, limits):
    offsets, scales, offset_sigma, scale_sigma = draw(size, plan.samples)
    n = plan.samples
    loads = np.concatenate([np.full(n, light), np.full(n, heavy)])
    sides, parked, ripples, predicted = forced_runs(loop, corner, options, loads, np.tile(offsets, 2),
                                                    np.tile(scales, 2), plan.park, plan.average)
    rows, stats = loadreg(sides[:n], sides[n:], loop.vref, limits)
    return {"offset_sigma_v": offset_sigma, "scale_sigma": scale_sigma, "seed": SEED, "average": plan.average,
            "offsets_v": offsets.tolist(), "scales": scales.tolist(), "codes": [predicted[0], predicted[n]],
            "sides_light_v": sides[:n].tolist(), "sides_heavy_v": sides[n:].tolist(),
            "unparked": [int((~parked[:n]).sum()), int((~parked[n:]).sum())],
            "ripple_max_v": [float(ripples[:n].max()), float(ripples[n:].max())], "rows": rows, "stats": stats}


def linear_response(scale, steps, loop, entry, options, vref_step=0.0, load_step=0.0):
    """Sampled output of the linearised loop: the code integrates the counts, the node settles towards it.

    entry holds the corner's i_count_a, i_lsb_a and v_res_v and the array's gds at the load.
    """
    period = 1.0 / loop.fck
    gds = entry["gds"]
    decay = math.exp(-period * gds / loop.cload)
    out = np.zeros(steps)
    v = code = 0.0
    for n in range(steps):
        out[n] = v
        count = -(v - vref_step) / entry["v_res_v"]
        code += scale * count * entry["i_count_a"]
        kick = count * options.proportional * entry["i_lsb_a"]
        v = v * decay + (code + kick - load_step) / gds * (1 - decay)
    return out


def fit_scale(response, loop, entry, options, **steps):
    """The gain on the predicted loop whose response lies nearest the model's, by least squares."""
    target = np.asarray(response)
    if not len(target) or not np.all(np.isfinite(target)):
        raise KrailError("the step response to fit has missing samples")
    best = None
    for scale in np.exp(np.linspace(math.log(0.02), math.log(50), 301)):
        cost = float(np.sum((linear_response(scale, len(target), loop, entry, options, **steps) - target) ** 2))
        if best is None or cost < best[0]:
            best = (cost, scale)
    return best[1]


def predicted_entry(size, name, load=5e-3):
    try:
        entry = next(entry for entry in size["loop"]["corners"] if entry["name"] == name)
        equations = next(row for row in entry["loads"] if not row["boost"] and abs(row["load_a"] - load) < 1e-9)
        return equations, {"i_count_a": entry["i_count_a"], "i_lsb_a": entry["i_lsb_a"],
                           "v_res_v": entry["tdc"]["v_res_v"], "gds": equations["gds_s"]}
    except (KeyError, TypeError, StopIteration) as error:
        raise KrailError(f"size.json lacks the loop equations of {name} at {load * 1e3:g} mA ({error})") from error


def ugf_case(loop, corner, options, size, cycles=80, load=5e-3):
    """UGF of the predicted loop with its gain fitted to the model's VREF and load steps, without boost."""
    predicted, entry = predicted_entry(size, corner.name, load)
    quiet = replace(options, noise=False)
    code = model.code_for(loop, corner, quiet, load)
    step_v = UGF_STEP * entry["v_res_v"]
    unit_peak = np.abs(linear_response(1.0, cycles, loop, entry, quiet, load_step=1.0)).max()
    step_a = step_v / unit_peak
    parked = model.Load(start=np.array([load]))
    stepped = model.Load(start=np.array([load]), times=np.array([[0.0]]), levels=np.array([[load + step_a]]))
    runs = {"vref": (model.simulate(loop, corner, quiet, parked, cycles, [code], [loop.vref], offset=[step_v]),
                     {"vref_step": step_v}),
            "load": (model.simulate(loop, corner, quiet, stepped, cycles, [code], [loop.vref]),
                     {"load_step": step_a}),
            "unrounded": (model.simulate(loop, corner, replace(quiet, quantised=False), parked, cycles, [code],
                                         [loop.vref], offset=[step_v]), {"vref_step": step_v})}
    row = {"predicted_hz": predicted["ugf_hz"], "case": predicted["case"], "step_v": step_v, "load_step_a": step_a,
           "dead_zone_v": corner.dead_zone / corner.time_gain}
    for kind, (record, steps) in runs.items():
        # the sample is the output as the comparator sees it, so the VTC's offset is added back
        response = record.sample[0] - loop.vref + steps.get("vref_step", 0.0)
        scale = fit_scale(response, loop, entry, quiet, **steps)
        fitted = loopsize.ugf(scale * predicted["h0_rad_s"], predicted["p1_rad_s"], predicted["z1_rad_s"])
        row[kind] = {"fitted_hz": fitted / (2 * math.pi), "scale": float(scale),
                     "difference": fitted / (2 * math.pi) / predicted["ugf_hz"] - 1,
                     "peak_v": float(np.nanmax(np.abs(response))), "response_v": response.tolist(),
                     "standing_v": float(steps.get("vref_step", 0.0) - response[-10:].mean()),
                     "boosted": bool(record.boost[0].any())}
    return row


def efficiency(load, quiescent):
    """Current efficiency in percent: the load's share of all current drawn."""
    if load <= 0 or quiescent < 0:
        raise KrailError(f"efficiency needs a positive load and a quiescent current of 0 or more, "
                         f"got {load} A and {quiescent} A")
    return 100.0 * load / (load + quiescent)


# the study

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


def revision(root=ROOT):
    """The commit of the tree that runs the study, and whether its code differs from that commit."""
    if shutil.which("git") is None:
        raise KrailError("the loop study names the commit that made its figures and needs git")
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=12", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True).stdout.splitlines()
    except subprocess.CalledProcessError as error:
        raise KrailError(f"git cannot name the commit of {root}: {error.stderr.strip()}") from error
    changed = sorted(line[3:] for line in status if not line[3:].startswith("doc/"))
    return head + (f" with changes to {', '.join(changed)}" if changed else "")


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


def call(task):
    function, args = task
    return function(*args)


def tasks_of(size, loop, corners, chosen, plan, limits):
    """Every run of the study as (section, key, function, arguments), heaviest first."""
    conditions = size["conditions"]
    light, heavy = conditions["iload_min_a"], conditions["iload_max_a"]
    measures = dict(MEASURES, chosen=chosen)
    names = list(corners)
    tasks = []
    for measure, options in measures.items():
        for name in names:
            tasks.append(("ripple", f"{measure}|{name}", ripple_case,
                          (loop, corners[name], options, RIPPLE_LOADS, plan.settle, plan.window)))
    for measure, options in dict(measures, **{"chosen without VGL's kick": replace(chosen, kick=False)}).items():
        for name in names:
            loads = carry_loads(loop, corners[name], options)
            if loads.max() > heavy:
                tasks.append(("carry", f"{measure}|{name}", beyond, (loads,)))
            else:
                tasks.append(("carry", f"{measure}|{name}", ripple_case,
                              (loop, corners[name], options, loads, plan.settle, plan.window)))
    for name in names:
        tasks.append(("edges", name, edge_case, (loop, corners[name], chosen, light, heavy, plan.edges)))
    for name in names:
        tasks.append(("settle", name, settle_case, (loop, corners[name], chosen, light, heavy, plan.step_cycles)))
        tasks.append(("recovery", name, recovery_case, (loop, corners[name], chosen, light, heavy,
                                                        plan.step_cycles, limits)))
        tasks.append(("disturbance", name, disturbance_case, (loop, corners[name], chosen)))
        for label, options in (("chosen", chosen), ("no proportional", replace(chosen, proportional=0.0)),
                               ("replica and dead band", MEASURES["replica and dead band"])):
            tasks.append(("light", f"{label}|{name}", light_case,
                          (loop, corners[name], options, light, plan.settle, plan.light_window)))
    for name in MAIN_CORNERS:
        tasks.append(("holdoff", name, holdoff_case, (loop, corners[name], chosen, light, heavy, plan.step_cycles)))
    cold = corners["ff_cold"]
    for label, (low, high) in {"1 to 5 mA": (1e-3, 5e-3), "0.1 to 10 mA": (light, heavy)}.items():
        for holdoff in ("plan", "both", "short"):
            tasks.append(("stability", f"{label}|{holdoff}", stability_case,
                          (loop, cold, replace(chosen, holdoff=holdoff), low, high, plan.step_cycles)))
    tasks.append(("mismatch", "tt", mismatch_case, (loop, corners["tt"], chosen, size, light, heavy, plan, limits)))
    for name in MAIN_CORNERS:
        tasks.append(("ugf", name, ugf_case, (loop, corners[name], chosen, size)))
    return tasks


def summary(results, names, plan, limits):
    """The picks and verdicts that the document states."""
    out = {}
    table = {}
    for name in names:
        entry = results["ripple"][f"chosen|{name}"]
        carry = results["carry"][f"chosen|{name}"]
        for load, vpp in zip(entry["loads_a"] + carry["loads_a"], entry["vpp_v"] + (carry["vpp_v"] or [])):
            table[(name, round(load, 9))] = vpp
    (corner, load), vpp = pick(table)
    out["ripple"] = {"corner": corner, "load_a": load, "vpp_v": vpp, "met": vpp <= limits.ripple}

    lowest = pick({name: results["light"][f"chosen|{name}"]["vmin_v"] for name in names}, largest=False)
    highest = pick({name: results["light"][f"chosen|{name}"]["vmax_v"] for name in names})
    out["light"] = {"lowest": lowest, "highest": highest,
                    "met": lowest[1] >= limits.output[0] and highest[1] <= limits.output[1]}

    unstable = []
    for name in names:
        for key, entry in results["settle"][name].items():
            if key.startswith("boost") and (entry["tail_max_v"] > limits.ripple or entry["settle_max_s"] > limits.settle):
                unstable.append(f"{name} {key.replace('|', ', ')}")
        if results["disturbance"][name]["tail_max_v"] > limits.ripple:
            unstable.append(f"{name} disturbance")
    for key, entry in results["stability"].items():
        if key.endswith("|both") and entry["tail_max_v"] > limits.ripple:
            unstable.append(f"ff_cold {key.replace('|', ', hold-off ')}")
    out["unstable"] = unstable

    sweep = list(plan.edges)
    shots = np.max([results["edges"][name]["on_max_v"] for name in names], axis=0)
    cuts = np.min([results["edges"][name]["cut_min_pct"] for name in names], axis=0)
    out["edges"] = {"edges_s": sweep, "undershoot_v": shots.tolist(), "cut_pct": cuts.tolist(),
                    "undershoot_from_s": met_from(sweep, shots, lambda value: value <= limits.undershoot),
                    "undershoot_at_s": crossing_edge(sweep, shots, limits.undershoot),
                    "cut_met_s": [edge for edge, cut in zip(sweep, cuts) if cut >= limits.boost_cut],
                    "cut_at_s": crossing_edge(sweep, cuts, limits.boost_cut)}

    out["ugf"] = {name: {kind: abs(results["ugf"][name][kind]["difference"]) <= UGF_LIMIT
                         for kind in ("vref", "load", "unrounded")} for name in results["ugf"]}
    return out


def run(size_path, out_dir, quick=False, plots=True, jobs=1):
    started = time.monotonic()
    needs(plots)
    size = model.load_size(size_path)
    loop, corners = model.from_size(size)
    chosen = model.chosen(size)
    made_by = revision()
    plan = QUICK if quick else FULL
    names = list(corners)
    for name in MAIN_CORNERS:
        if name not in corners:
            raise KrailError(f"the loop study needs the corner {name} in size.json's loop section")
    limits = limits_of(specification_of(size))
    tasks = tasks_of(size, loop, corners, chosen, plan, limits)
    say(started, f"{len(tasks)} batches on {jobs} {'process' if jobs == 1 else 'processes'}")

    results = {"generated_by": GENERATED_BY, "commit": made_by, "quick": quick, "corners": names,
               "limits": asdict(limits),
               "size_json": {"path": str(size_path),
                             "sha256": hashlib.sha256(Path(size_path).read_bytes()).hexdigest()[:16]},
               "loop": {key: size["loop"][key] for key in ("n_max", "k_boost", "k_overrange", "noise_v", "measure",
                                                           "boost_by", "sources")},
               "corner_figures": {name: {"v_res_v": corner.v_res, "v_taud_v": corner.v_taud, "t_res_s": corner.t_res,
                                         "time_gain_s_per_v": corner.time_gain, "crossing_s": corner.crossing,
                                         "code_delay_s": corner.code_delay, "vin": corner.vin,
                                         "dead_zone_v": corner.dead_zone / corner.time_gain,
                                         "signoff": corner.signoff}
                                  for name, corner in corners.items()}}
    if jobs > 1:
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
            outcomes = list(pool.map(call, [(function, args) for _, _, function, args in tasks]))
    else:
        outcomes = [call((function, args)) for _, _, function, args in tasks]
    for (section, key, _, _), outcome in zip(tasks, outcomes):
        results.setdefault(section, {})[key] = outcome
    results["summary"] = summary(results, names, plan, limits)
    say(started, "runs done")

    def write(folder):
        if plots:
            figures(size, loop, corners, chosen, folder, plan, made_by, results)
            say(started, "plots drawn")
        results["seconds"] = time.monotonic() - started
        results["jobs"] = jobs
        (folder / "results.json").write_text(json.dumps(results, indent=1, default=float) + "\n")
        (folder / "tables.rst").write_text(tables(results))

    publish(out_dir, write)
    return results


# tables

def mv(value):
    return f"{value * 1e3:.1f}"


def us(value):
    return f"{value * 1e6:.1f}"


def edge_text(seconds):
    return f"{seconds * 1e9:.0f} ns" if seconds < 1e-6 else f"{seconds * 1e6:.3g} us"


def edge_or_none(seconds):
    return "none in the sweep" if seconds is None else edge_text(seconds)


def grid(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def tables(results):
    names = results["corners"]
    run_name = f"({GENERATED_BY}, commit {results['commit']}{', quick' if results['quick'] else ''})"
    out = [f".. generated by {GENERATED_BY}; do not edit", ""]

    def section(title, text):
        out.extend([title, "~" * len(title), "", text, ""])

    def by_corner(title, table, labels, cell):
        rows = [[label] + [cell(table[f"{label}|{name}"]) for name in names] for label in labels]
        out.extend([grid(f"{title} {run_name}", ["Measure"] + names, rows), ""])

    picks = results["summary"]
    edges = picks["edges"]
    section("Summary", "The worst cases of the chosen loop over the study's corners, and the edge times at which the "
            "stretch rows of the load step would be met.")
    rows = [["Ripple at 4.6 to 5.4 mA and at the MSB carry", f"{mv(picks['ripple']['vpp_v'])} mV",
             f"{picks['ripple']['corner']}, {picks['ripple']['load_a'] * 1e3:.2f} mA",
             "met" if picks["ripple"]["met"] else "missed"],
            ["Lowest output at 0.1 mA", f"{mv(picks['light']['lowest'][1])} mV", picks["light"]["lowest"][0],
             "met" if picks["light"]["lowest"][1] >= results["limits"]["output"][0] else "missed"],
            ["Highest output at 0.1 mA", f"{mv(picks['light']['highest'][1])} mV", picks["light"]["highest"][0],
             "met" if picks["light"]["highest"][1] <= results["limits"]["output"][1] else "missed"],
            ["Cases with boost that do not settle or keep oscillating", str(len(picks["unstable"])),
             ", ".join(picks["unstable"]) or "none", "met" if not picks["unstable"] else "missed"],
            [f"Undershoot of {results['limits']['undershoot'] * 1e3:g} mV at most, from edge time", edge_or_none(edges["undershoot_from_s"]),
             f"crossing near {edge_or_none(edges['undershoot_at_s'])}", ""],
            [f"Boost cut of {results['limits']['boost_cut']:g} % at least, at edge times", ", ".join(edge_text(edge) for edge in edges["cut_met_s"])
             or "none", f"crossing near {edge_or_none(edges['cut_at_s'])}", ""]]
    rows += [[f"UGF fit at {name}", ", ".join(f"{kind} {'met' if met else 'missed'}" for kind, met in entry.items()),
              "", ""] for name, entry in picks["ugf"].items()]
    out.extend([grid(f"Summary {run_name}", ["Case", "Value", "Where", "Verdict"], rows), ""])

    section("Figures of the corners", "The figures that the model takes from the loop section of size.json at each "
            "corner: the VTC's time gain and crossing of VREF after CK falls, the skew cell's T_res and V_res, the "
            "dead zone of the PPD and the ring as an output error, V_tauD, and the delay from CK to the new code.")
    rows = []
    for name in names:
        figure = results["corner_figures"][name]
        rows.append([name, f"{figure['vin']:g}", f"{figure['time_gain_s_per_v'] * 1e9:.1f}",
                     f"{figure['crossing_s'] * 1e9:.1f}", f"{figure['t_res_s'] * 1e12:.0f}", mv(figure["v_res_v"]),
                     mv(figure["dead_zone_v"]), mv(figure["v_taud_v"]), f"{figure['code_delay_s'] * 1e9:.1f}"])
    out.extend([grid(f"Corner figures {run_name}", ["Corner", "VIN (V)", "Time gain (ps/mV)", "Crossing (ns)",
                                                    "T_res (ps)", "V_res (mV)", "Dead zone (mV)", "V_tauD (mV)",
                                                    "Code delay (ns)"], rows), ""])

    measures = list(dict.fromkeys(key.split("|")[0] for key in results["ripple"]))
    section("Ripple at 5 mA", "Largest peak-to-peak output over the loads from 4.6 to 5.4 mA in mV, then the largest "
            "parked error and the largest drift of the 5 us mean across the window, both in mV.")
    by_corner("Ripple", results["ripple"], measures,
              lambda entry: f"{mv(max(entry['vpp_v']))} / {mv(max(map(abs, entry['error_v'])))} / "
                            f"{mv(max(entry['drift_v']))}")
    ff = results["ripple"]["chosen|ff_cold"]
    rows = [[f"{load * 1e3:.2f}", mv(vpp), mv(error), f"{codes[0]:g} to {codes[1]:g}"]
            for load, vpp, error, codes in zip(ff["loads_a"], ff["vpp_v"], ff["error_v"], ff["codes"])
            if load >= 5.35e-3 - 1e-9]
    out.extend([grid(f"Chosen measure at ff_cold near the top of the sweep {run_name}",
                     ["Load (mA)", "Ripple (mV)", "Error (mV)", "Codes"], rows), ""])

    section("Ripple at the MSB carry", "Largest peak-to-peak output in mV at the loads that park the code at 255 to "
            "256 in quarter LSBs, with the load of code 256 in mA after the slash.")
    by_corner("Ripple at the MSB carry", results["carry"], list(dict.fromkeys(key.split("|")[0]
                                                                              for key in results["carry"])),
              lambda entry: (f"{mv(max(entry['vpp_v']))}" if entry["vpp_v"] else "beyond 10 mA")
              + f" / {entry['loads_a'][-1] * 1e3:.2f}")

    section("Lightest load", "Lowest and highest output at 0.1 mA, in mV.")
    by_corner("Output at 0.1 mA", results["light"], ("chosen", "no proportional", "replica and dead band"),
              lambda entry: f"{mv(entry['vmin_v'])} to {mv(entry['vmax_v'])}")

    section("Load step", "Worst over ten step phases after the 0.1 to 10 mA step of 100 ns edges, without noise and "
            "with the output started above or below the reference by half the smaller of V_res and the dead zone, the "
            "light load being what the parked code carries there: settling within 10 "
            "mV (us), undershoot (mV) and the peak-to-peak output over the last 6 us (mV). The last column gives the "
            "range of the error that the last conversion before the step saw, from the starts above and below (mV).")
    rows = []
    for name in names:
        row = [name]
        for key in ("boost|above", "boost|below", "no boost|above", "no boost|below"):
            entry = results["settle"][name][key]
            row.append(f"{us(entry['settle_max_s'])} / {mv(entry['undershoot_max_v'])} / {mv(entry['tail_max_v'])}")
        above, below = (results["settle"][name][f"boost|{side}"]["error_at_step_v"] for side in ("above", "below"))
        row.append(f"{mv(above[0])} to {mv(above[1])}, {mv(below[0])} to {mv(below[1])}")
        rows.append(row)
    out.extend([grid(f"Load step {run_name}", ["Corner", "Boost, above", "Boost, below", "No boost, above",
                                               "No boost, below", "Error at the step"], rows), ""])

    section("Release and start-up", "Worst over ten phases after the 10 to 0.1 mA release: overshoot (mV), the time "
            "until the output stays within 10 mV of its final mean and the time until it stays within 775 to 825 mV "
            "(us). Start-up from code 0 at 0 V with 0.1 mA: final output (mV), and the same two times (us).")
    rows = []
    for name in names:
        entry = results["recovery"][name]
        rows.append([name, mv(entry["overshoot_max_v"]), us(entry["recover_max_s"]), us(entry["recover_window_max_s"]),
                     mv(entry["startup"]["final_v"]), us(entry["startup"]["settle_s"]),
                     us(entry["startup"]["window_s"])])
    out.extend([grid(f"Release and start-up {run_name}", ["Corner", "Overshoot", "Within 10 mV", "Within the row",
                                                          "Start-up final", "Start-up within 10 mV",
                                                          "Start-up within the row"], rows), ""])

    section("Boost stability", "Settling (us), the peak-to-peak output over the last 6 us and the final error (mV), "
            "worst over ten step phases at ff_cold, with the plan's hold-off, with the hold-off started only between "
            "two errors beyond V_tauD (both) and with that start but an end at the first conversion inside V_tauD "
            "(short); then the disturbances of 40 to 100 mV of either sign at 5 and 10 mA at every corner.")
    rows = [[f"ff_cold, {key.replace('|', ', hold-off ')}", us(entry["settle_max_s"]), mv(entry["tail_max_v"]),
             mv(entry["final_error_max_v"])] for key, entry in results["stability"].items()]
    rows += [[f"{name}, disturbance", "", mv(results["disturbance"][name]["tail_max_v"]),
              mv(results["disturbance"][name]["final_error_max_v"])] for name in names]
    out.extend([grid(f"Boost stability {run_name}", ["Case", "Settle", "Tail", "Final error"], rows), ""])

    section("Hold-off and the sign of the error", "Settling (us) after the 0.1 to 10 mA step that arrives with the "
            "output above and below the reference as in the load step, without noise.")
    rows = [[f"{name}, hold-off {holdoff}", us(entry["above_s"]), us(entry["below_s"])]
            for name, row in results["holdoff"].items() for holdoff, entry in row.items()]
    out.extend([grid(f"Hold-off {run_name}", ["Case", "Above", "Below"], rows), ""])

    section("Edge time of the load step", "Undershoot (mV) with and without boost and the least boost cut (%) over "
            "ten step phases, against the edge time of the 0.1 to 10 mA step.")
    rows = []
    for k, edge in enumerate(edges["edges_s"]):
        row = [edge_text(edge)]
        for name in names:
            entry = results["edges"][name]
            row.append(f"{mv(entry['on_max_v'][k])} / {mv(entry['off_max_v'][k])} / {entry['cut_min_pct'][k]:.0f}")
        rows.append(row)
    out.extend([grid(f"Undershoot against edge time {run_name}", ["Edge"] + names, rows), ""])

    mismatch = results["mismatch"]["tt"]
    stats = mismatch["stats"]
    section("Mismatch at tt", f"{len(mismatch['offsets_v'])} samples (seed {mismatch['seed']}) of the VTC offset "
            f"(sigma {mv(mismatch['offset_sigma_v'])} mV) and the replica's full scale (sigma "
            f"{100 * mismatch['scale_sigma']:.2f} %), each forced 8 codes below and then 8 above its predicted code "
            f"({mismatch['codes'][0]:g} at 0.1 mA, {mismatch['codes'][1]:g} at 10 mA) and averaged over the last "
            f"{mismatch['average']} periods of each side, in mV. The output's peak-to-peak over that window stayed "
            f"above V_res in {mismatch['unparked'][0]} of {2 * len(mismatch['offsets_v'])} segments at 0.1 mA "
            f"(at most {mv(mismatch['ripple_max_v'][0])} mV) and in {mismatch['unparked'][1]} at 10 mA "
            f"(at most {mv(mismatch['ripple_max_v'][1])} mV).")
    rows = [[name, mv(stats[name]["mean"]), mv(stats[name]["sigma"]), mv(stats[name]["low"]), mv(stats[name]["high"]),
             f"{mv(stats[name]['least'])} to {mv(stats[name]['greatest'])}",
             ("met" if stats[name]["met"] else "missed") if "met" in stats[name] else ""]
            for name in ("vout_light", "vout_heavy", "delta", "signed")]
    out.extend([grid(f"Mismatch draw {run_name}", ["Figure", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma",
                                                   "Range", "Verdict"], rows), ""])

    section("UGF", "Predicted UGF of Eqs. (3) to (7) at 5 mA without boost (kHz), and the UGF of the same loop with "
            "its gain fitted to the model's response to a VREF step of three V_res, to a load step that moves the "
            "output as far, and to the VREF step with the TDC's rounding taken out. A difference over 25 % is a miss.")
    rows = []
    for name, entry in results["ugf"].items():
        rows.append([name, entry["case"], f"{entry['predicted_hz'] / 1e3:.0f}"]
                    + [f"{entry[kind]['fitted_hz'] / 1e3:.0f} ({100 * entry[kind]['difference']:+.0f} %)"
                       for kind in ("vref", "load", "unrounded")])
    out.extend([grid(f"UGF fit {run_name}", ["Corner", "Case", "Predicted", "VREF step", "Load step",
                                             "Unrounded VREF step"], rows), ""])
    out.append(f"The study took {results['seconds']:.0f} s on {results['jobs']} "
               f"{'process' if results['jobs'] == 1 else 'processes'}.")
    return "\n".join(out) + "\n"


# plots

def finish(figure, axes, pyplot, title, xlabel, ylabel, path, made_by):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=7)
    figure.text(0.99, 0.01, f"{GENERATED_BY}, commit {made_by}", fontsize=6, ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


def figures(size, loop, corners, chosen, out_dir, plan, made_by, results):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    period_us = 1e6 / loop.fck
    light = size["conditions"]["iload_min_a"]
    heavy = size["conditions"]["iload_max_a"]

    # ripple against load at ff_cold
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for measure, options in dict(MEASURES, chosen=chosen).items():
        if measure == "replica following VOUT":
            continue
        entry = results["ripple"][f"{measure}|ff_cold"]
        axes.plot(np.array(entry["loads_a"]) * 1e3, np.array(entry["vpp_v"]) * 1e3, marker=".", label=measure)
    axes.axhline(results["limits"]["ripple"] * 1e3, color="black", linewidth=0.8)
    axes.set_ylim(0, 60)
    finish(figure, axes, pyplot, "ripple at ff_cold (axis cut at 60 mV)", "load (mA)", "ripple (mV peak to peak)",
           out_dir / "ripple.png", made_by)

    # output after the 0.1 to 10 mA step at tt, with and without boost
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for boost in (True, False):
        options = replace(chosen, boost=boost)
        code = model.code_for(loop, corners["tt"], options, light)
        load = model.Load(start=np.array([light]), times=np.array([[BEFORE / loop.fck]]), levels=np.array([[heavy]]))
        record = model.simulate(loop, corners["tt"], options, load, plan.step_cycles, [code], [loop.vref],
                                record_wave=True)
        t = np.arange(record.wave.shape[1]) * period_us / model.SUBSTEPS
        axes.plot(t, record.wave[0], linewidth=0.8, label="boost" if boost else "no boost")
    finish(figure, axes, pyplot, "0.1 to 10 mA step at tt", "time (us)", "VOUT (V)", out_dir / "loadstep.png",
           made_by)

    # the lightest load with and without the proportional term
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, options in (("chosen", chosen), ("no proportional", replace(chosen, proportional=0.0))):
        code = model.code_for(loop, corners["tt"], options, light)
        record = model.simulate(loop, corners["tt"], options, model.Load(start=np.array([light])), 200, [code],
                                [loop.vref], record_wave=True)
        t = np.arange(record.wave.shape[1]) * period_us / model.SUBSTEPS
        axes.plot(t, record.wave[0] * 1e3, linewidth=0.8, label=label)
    finish(figure, axes, pyplot, "0.1 mA at tt", "time (us)", "VOUT (mV)", out_dir / "light.png", made_by)

    # undershoot against the step's edge time
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for k, name in enumerate(MAIN_CORNERS):
        entry = results["edges"][name]
        for boost, style in ((True, "-"), (False, "--")):
            axes.plot(np.array(entry["edges_s"]) * 1e9, np.array(entry["on_max_v" if boost else "off_max_v"]) * 1e3,
                      style, color=f"C{k}", marker=".", label=f"{name}, {'boost' if boost else 'no boost'}")
    axes.axhline(results["limits"]["undershoot"] * 1e3, color="black", linewidth=0.8)
    axes.set_xscale("log")
    finish(figure, axes, pyplot, "undershoot of the 0.1 to 10 mA step", "edge time (ns)", "undershoot (mV)",
           out_dir / "edges.png", made_by)
