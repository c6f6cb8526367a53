from dataclasses import dataclass, field, replace

import numpy as np

from krail import sizejson
from krail.errors import KrailError
from krail.models import rules as rules_model

SUBSTEPS = 50
EDGE = 100e-9
SINK_KNEE = 0.2


@dataclass(frozen=True)
class Loop:
    fck: float
    cload: float
    esr: float
    vref: float
    bits: int
    slope: float
    ring: float
    n_max: int
    v_res: float
    v_taud: float
    k_boost: int
    k_overrange: int
    noise: float
    headroom: float
    floor: float
    low_detect: float
    i_target: float


@dataclass(frozen=True)
class Corner:
    name: str
    vin: float
    grid: np.ndarray
    i_vss: np.ndarray
    i_vgl: np.ndarray
    vgl: float


@dataclass(frozen=True)
class Options:
    """What the loop contains: the measures of the ripple study and the fixes of the large-signal study."""

    replica: str = "fixed"  # vss: gate at VSS; fixed: VGL set at 0.8 V drain; follow: unit current held at VOUT
    dead_band: bool = True
    dither: bool = False
    updates: int = 1
    boost: bool = True
    holdoff: str = "both"  # plan: after any sign change; both: only between two errors beyond V_tauD; short
    low_detect: bool = True
    noise: bool = True
    trim: float = 1.0
    proportional: float = 0.0  # codes added for one period per count of the conversion
    quantised: bool = True  # false: the TDC gives |dt| / T_res unrounded, to hold the model to the linear equations
    seed: int = 1


@dataclass
class Load:
    """Requested load current per run: a start level and steps with 100 ns edges."""

    start: np.ndarray
    times: np.ndarray = field(default_factory=lambda: np.zeros((1, 0)))
    levels: np.ndarray = field(default_factory=lambda: np.zeros((1, 0)))

    def at(self, t):
        current = np.array(self.start, dtype=float)
        for k in range(self.times.shape[1]):
            before = self.levels[:, k - 1] if k else self.start
            share = np.clip((t - self.times[:, k]) / EDGE, 0.0, 1.0)
            current = current + (self.levels[:, k] - before) * share
        return current


@dataclass
class Record:
    """Per cycle: the output at the sample, its extremes, the code after the update and the boost flag."""

    sample: np.ndarray
    low: np.ndarray
    high: np.ndarray
    mean: np.ndarray
    code: np.ndarray
    boost: np.ndarray
    wave: np.ndarray | None = None


def load_size(path):
    return sizejson.read(path, "loop.corners", "pass.bits", "conditions")


def from_size(size, vref=None):
    """The loop and its corners from size.json, and nothing typed here."""
    try:
        loop = size["loop"]
        conditions = size["conditions"]
        drains = conditions["drains"]
        model = Loop(
            fck=conditions["fck_hz"], cload=conditions["cload_f"], esr=conditions["esr_ohm"],
            vref=vref if vref is not None else drains[1], bits=size["pass"]["bits"],
            slope=loop["ramp_slope_v_s"], ring=loop["ring_period_s"], n_max=loop["n_max"],
            v_res=loop["v_res_v"], v_taud=loop["v_taud_v"], k_boost=loop["k_boost"],
            k_overrange=loop["k_overrange"], noise=loop["noise_v"], headroom=loop["ramp_headroom_v"],
            floor=loop["comparator_floor_v"], low_detect=loop["low_detect_v"], i_target=loop["i_target_a"])
        corners = {}
        for entry in loop["corners"]:
            corners[entry["name"]] = Corner(entry["name"], entry["vin"], np.asarray(entry["vout_v"], float),
                                            np.asarray(entry["i_vss_a"], float), np.asarray(entry["i_vgl_a"], float),
                                            entry["vgl_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise KrailError(f"size.json lacks a loop figure ({error})") from error
    for corner in corners.values():
        if (len(corner.grid) < 3 or np.any(np.diff(corner.grid) <= 0) or len(corner.i_vss) != len(corner.grid)
                or len(corner.i_vgl) != len(corner.grid)):
            raise KrailError(f"size.json: the unit curve of {corner.name} is garbled")
    return model, corners


def chosen(size, **changes):
    """The loop's options as size.json carries them, with changes for a study."""
    try:
        measure = dict(size["loop"]["measure"])
    except (KeyError, TypeError) as error:
        raise KrailError(f"size.json lacks the chosen loop measure ({error})") from error
    unknown = set(measure) - set(Options.__dataclass_fields__)
    if unknown:
        raise KrailError(f"size.json names unknown loop options {sorted(unknown)}")
    return replace(Options(**measure), **changes)


def unit_current(loop, corner, options, vout):
    """Current of one LSB at the given output voltages, and its slope against the output."""
    v = np.clip(vout, corner.grid[0], corner.grid[-1])
    if options.replica == "follow":
        # the replica holds the target until VGL would have to fall below VSS
        full = np.interp(v, corner.grid, corner.i_vss)
        full_slope = np.interp(v, corner.grid, np.gradient(corner.i_vss, corner.grid))
        limited = full < loop.i_target
        return np.where(limited, full, loop.i_target), np.where(limited, full_slope, 0.0)
    curve = corner.i_vss if options.replica == "vss" else corner.i_vgl
    current = np.interp(v, corner.grid, curve)
    slope = np.interp(v, corner.grid, np.gradient(curve, corner.grid))
    return current, slope


def simulate(loop, corner, options, load, cycles, code, vout, record_wave=False):
    """Run a batch for a number of cycles from the given codes and output voltages.

    The runs of a batch share the corner and the options; loads, codes, voltages and noise differ per run.

    With dither the code counts half LSBs: its lowest bit drives one LSB unit for the first half of
    each period. With two updates per period the second VTC pair is released at the rising clock and
    its code change lands at the falling one.
    """
    rules = rules_of(loop, options)
    scale = rules.scale
    code = np.array(code, dtype=float) * scale
    batch = code.shape[0]
    vcap = np.array(vout, dtype=float) * np.ones(batch)
    period = 1.0 / loop.fck
    step = period / SUBSTEPS
    t_res = loop.v_res / loop.slope
    t_taud = loop.v_taud / loop.slope
    rng = np.random.default_rng(options.seed)
    ref_cross = loop.vref / loop.slope
    reach = min(options.trim * loop.slope * period / 2, corner.vin - loop.headroom)
    releases = [period / 2] if options.updates == 1 else [period / 2, 0.0]
    ends = [SUBSTEPS - 1] if options.updates == 1 else [SUBSTEPS - 1, SUBSTEPS // 2 - 1]

    state = rules_model.Holdoff(batch)
    record = Record(*(np.zeros((batch, cycles)) for _ in range(6)))
    waves = np.zeros((batch, cycles * SUBSTEPS)) if record_wave else None
    vout_now = vcap.copy()
    kick = np.zeros(batch)

    def convert(crossing):
        # a missing output edge: the low detector counts up below its level, otherwise the output is above reach
        collapsed = (vout_now < loop.low_detect) & options.low_detect
        conversion = rules_model.measure(rules, np.full(batch, ref_cross), crossing, period / 2, loop.ring, t_res,
                                         t_taud, collapsed, options.quantised, options.dead_band)
        return rules_model.decide(rules, state, conversion)

    for n in range(cycles):
        t0 = n * period
        low = np.full(batch, np.inf)
        high = np.full(batch, -np.inf)
        total = np.zeros(batch)
        noise = [rng.normal(0.0, loop.noise, batch) if options.noise else np.zeros(batch) for _ in releases]
        crossing = [np.full(batch, np.nan) for _ in releases]
        sampled = np.full(batch, np.nan)
        boosted = np.zeros(batch, dtype=bool)

        for k in range(SUBSTEPS):
            local = k * step

            # array and load; the dither unit sits beside the binary units, so it can add to a full array
            whole, dither = rules_model.array_code(rules, code, kick)
            on = whole + (dither & (local < period / 2))
            if not options.quantised:
                on = np.clip(code / scale + kick, 0, 2**loop.bits - 1)
            unit, slope = unit_current(loop, corner, options, vout_now)
            supply = on * unit
            request = load.at(t0 + local + step / 2)
            sink = request * np.clip(vout_now / SINK_KNEE, 0.0, 1.0)
            sink_slope = np.where(vout_now < SINK_KNEE, request / SINK_KNEE, 0.0)

            # one implicit step of the output node, the conductances linearised
            conductance = np.maximum(-on * slope + sink_slope, 0.0)
            vcap = vcap + step * (supply - sink) / (loop.cload + step * conductance)
            vout_now = vcap + loop.esr * (supply - sink)
            low = np.minimum(low, vout_now)
            high = np.maximum(high, vout_now)
            total += vout_now
            if record_wave:
                waves[:, n * SUBSTEPS + k] = vout_now

            # each output ramp crosses the output as the comparator sees it, with its noise
            for p, release in enumerate(releases):
                since = local + step - release
                if 0 < since <= period / 2:
                    seen = vout_now + noise[p]
                    ramp = min(options.trim * loop.slope * since, reach)
                    fire = np.isnan(crossing[p]) & (ramp >= seen) & (seen >= loop.floor)
                    # the crossing inside this substep, with the output held over it
                    exact = np.clip(seen / (options.trim * loop.slope), since - step, since)
                    crossing[p] = np.where(fire, exact, crossing[p])
                    if p == 0:
                        sampled = np.where(fire, seen, sampled)
                if k == ends[p]:
                    change, kick_next, boosting = convert(crossing[p])
                    code = rules_model.count(rules, code, change)
                    kick = kick_next
                    boosted |= boosting

        record.sample[:, n] = sampled
        record.low[:, n] = low
        record.high[:, n] = high
        record.mean[:, n] = total / SUBSTEPS
        record.code[:, n] = code / scale
        record.boost[:, n] = boosted
    record.wave = waves
    return record


def rules_of(loop, options):
    return rules_model.Rules(n_max=loop.n_max, k_boost=loop.k_boost, k_overrange=loop.k_overrange,
                             proportional=options.proportional, dither=options.dither, boost=options.boost,
                             holdoff=options.holdoff, bits=loop.bits)


def code_for(loop, corner, options, current, vout=None):
    """The code that carries a load current at the nominal output."""
    v = np.asarray([loop.vref if vout is None else vout])
    unit, _ = unit_current(loop, corner, options, v)
    return float(np.clip(np.round(current / unit[0]), 0, 2**loop.bits - 1))


def with_options(options, **changes):
    return replace(options, **changes)
