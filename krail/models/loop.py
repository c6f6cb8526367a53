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
    vref_measured: float
    bits: int
    n_max: int
    k_boost: int
    k_overrange: int
    noise: float
    i_target: float


@dataclass(frozen=True)
class Corner:
    """One study corner as the sizing measured it: unit curves, VTC, timing cells and VGL's kick."""

    name: str
    vin: float
    signoff: bool
    grid: np.ndarray
    i_vss: np.ndarray
    i_vgl: np.ndarray
    vgl: float
    time_gain: float
    crossing: float
    levels: np.ndarray
    lags: np.ndarray
    t_res: float
    v_res: float
    dead_zone: float
    taud: float
    v_taud: float
    ring: float
    count_room: float
    code_delay: float
    kick_units: float
    kick_dip: float
    kick_tau: float


@dataclass(frozen=True)
class Options:
    """What the loop contains: the measures of the ripple study and the fixes of the large-signal study."""

    replica: str = "fixed"  # vss: gate at VSS; fixed: VGL of krail_vgl; follow: unit current held at VOUT
    dead_band: bool = True
    dither: bool = False
    updates: int = 1
    boost: bool = True
    holdoff: str = "both"  # plan: after any sign change; both: only between two errors beyond V_tauD; short
    noise: bool = True
    proportional: float = 0.0  # codes added for one period per count of the conversion
    quantised: bool = True  # false: the TDC gives |dt| / T_res unrounded, to hold the model to the linear equations
    kick: bool = True  # VGL's step and recovery when the code moves
    seed: int = 1


@dataclass
class Load:
    """Requested load current per run: a start level and steps with linear edges."""

    start: np.ndarray
    times: np.ndarray = field(default_factory=lambda: np.zeros((1, 0)))
    levels: np.ndarray = field(default_factory=lambda: np.zeros((1, 0)))
    edge: float | np.ndarray = EDGE

    def at(self, t):
        current = np.array(self.start, dtype=float)
        edge = np.asarray(self.edge, dtype=float)
        for k in range(self.times.shape[1]):
            before = self.levels[:, k - 1] if k else self.start
            share = np.clip((t - self.times[:, k]) / edge, 0.0, 1.0)
            current = current + (self.levels[:, k] - before) * share
        return current


@dataclass
class Record:
    """Per cycle: the output at the sample, its extremes, the counter's new code and the boost flag."""

    sample: np.ndarray
    low: np.ndarray
    high: np.ndarray
    mean: np.ndarray
    code: np.ndarray
    boost: np.ndarray
    wave: np.ndarray | None = None


def load_size(path):
    return sizejson.read(path, "loop.corners", "pass.bits", "conditions")


def need(tree, dotted, prefix=""):
    """a figure of size.json by its dotted key; a missing key fails with its name"""
    value = tree
    walked = [prefix] if prefix else []
    for part in dotted.split("."):
        walked.append(part)
        if not isinstance(value, dict) or part not in value:
            raise KrailError(f"size.json lacks {'.'.join(walked)}")
        value = value[part]
    return value


def number(tree, dotted, prefix=""):
    value = need(tree, dotted, prefix)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        name = f"{prefix}.{dotted}" if prefix else dotted
        raise KrailError(f"size.json: {name} is {value!r}, not a number")
    return float(value)


def recovery(step, settle, band):
    """time constant of VGL's return from a step to within the band in the settling time"""
    if step <= band or settle <= 0:
        return 0.0
    return settle / np.log(step / band)


def corner_of(entry, where):
    def at(key):
        return number(entry, key, where)

    try:
        grid, i_vss, i_vgl, levels, lags = (np.asarray(need(entry, key, where), float) for key in
                                            ("vout_v", "i_vss_a", "i_vgl_a", "vtc.levels_v", "vtc.lag_s"))
    except (TypeError, ValueError) as error:
        raise KrailError(f"size.json: a curve of {where} is garbled ({error})") from error
    if (grid.ndim != 1 or len(grid) < 3 or np.any(np.diff(grid) <= 0) or i_vss.shape != grid.shape
            or i_vgl.shape != grid.shape):
        raise KrailError(f"size.json: the unit curve of {where} is garbled")
    if levels.ndim != 1 or len(levels) < 3 or np.any(np.diff(levels) <= 0) or lags.shape != levels.shape:
        raise KrailError(f"size.json: the VTC's lag curve of {where} is garbled")
    if not (np.all(np.isfinite(i_vss)) and np.all(np.isfinite(i_vgl)) and np.all(np.isfinite(lags))):
        raise KrailError(f"size.json: a curve of {where} is not finite")
    if not isinstance(need(entry, "signoff", where), bool):
        raise KrailError(f"size.json: {where}.signoff is not true or false")

    t_res, time_gain, units = at("tdc.t_res_s"), at("vtc.time_gain_s_per_v"), at("kick.lsb_units")
    if t_res <= 0 or time_gain <= 0 or units <= 0:
        raise KrailError(f"size.json: T_res, the time gain and the kick's units of {where} must be positive")
    return Corner(
        name=entry["name"], vin=at("vin"), signoff=entry["signoff"], grid=grid, i_vss=i_vss, i_vgl=i_vgl,
        vgl=at("vgl_v"), time_gain=time_gain, crossing=at("vtc.crossing_s"), levels=levels, lags=lags,
        t_res=t_res, v_res=at("tdc.v_res_v"), dead_zone=at("tdc.dead_zone_s"), taud=at("tdc.taud_s"),
        v_taud=at("tdc.v_taud_v"), ring=at("tdc.ring_period_s"), count_room=at("tdc.count_room_s"),
        code_delay=at("tdc.code_delay_s"), kick_units=units, kick_dip=at("kick.dip_q_c"),
        kick_tau=recovery(at("kick.vgl_step_v"), at("kick.settle_s"), at("kick.band_v")))


def from_size(size, vref=None):
    """The loop and its corners from size.json, and nothing typed here."""
    drains = need(size, "conditions.drains")
    if not isinstance(drains, list) or len(drains) != 3:
        raise KrailError("size.json: conditions.drains is garbled")
    model = Loop(
        fck=number(size, "conditions.fck_hz"), cload=number(size, "conditions.cload_f"),
        esr=number(size, "conditions.esr_ohm"), vref=vref if vref is not None else float(drains[1]),
        vref_measured=float(drains[1]), bits=int(number(size, "pass.bits")), n_max=int(number(size, "loop.n_max")),
        k_boost=int(number(size, "loop.k_boost")), k_overrange=int(number(size, "loop.k_overrange")),
        noise=number(size, "loop.noise_v"), i_target=number(size, "loop.i_target_a"))
    entries = need(size, "loop.corners")
    if not isinstance(entries, list) or not entries:
        raise KrailError("size.json: loop.corners is empty or garbled")
    corners = {}
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise KrailError(f"size.json lacks loop.corners[{index}].name")
        corners[entry["name"]] = corner_of(entry, f"loop.corners.{entry['name']}")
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


def lag_of(loop, corner, seen):
    """PHI_OUT's lag behind PHI_REF for the output as the comparator sees it, from the VTC's measured curve.

    Below the lowest measured level the lowest level's lag is taken. Above the highest level PHI_OUT is
    taken as missing (NaN), which counts down as an overrange, as the lag at the highest level already does.
    """
    level = seen - (loop.vref - loop.vref_measured)
    lag = np.interp(np.maximum(level, corner.levels[0]), corner.levels, corner.lags)
    return np.where(level > corner.levels[-1], np.nan, lag)


def switched_on(before, after):
    """LSB widths whose gates go from VIN to VGL between two array states (binary code, dither unit on); only
    these load VGL, since the drivers of the units that switch off charge their gates from VIN"""
    (code_before, dither_before), (code_after, dither_after) = before, after
    old = np.rint(code_before).astype(np.int64)
    new = np.rint(code_after).astype(np.int64)
    return (new & ~old).astype(float) + (dither_after & ~dither_before)


def per_run(value, batch, default):
    if value is None:
        return np.full(batch, default, dtype=float)
    return np.broadcast_to(np.asarray(value, dtype=float), (batch,)).copy()


def simulate(loop, corner, options, load, cycles, code, vout, record_wave=False, offset=None, scale=None):
    """Run a batch for a number of cycles from the given codes and output voltages.

    The runs of a batch share the corner and the options; loads, codes, voltages, noise, the VTC's offset
    and the units' full-scale factor differ per run.

    The conversion is decided at the rising CK and its code reaches the array the corner's code delay
    later (CK_ADD). Every unit that switches on loads VGL with its gate charge, and the on units lose the
    charge that the MSB's measured dip scales to, with VGL's measured recovery. With dither the code counts half LSBs:
    its lowest bit drives one LSB unit for the first half of each period. With two updates per period the
    second VTC pair is released at the rising clock and decided at the falling one.
    """
    rules = rules_of(loop, options)
    counter = np.array(code, dtype=float) * rules.scale
    batch = counter.shape[0]
    offset = per_run(offset, batch, 0.0)
    scale = per_run(scale, batch, 1.0)
    vcap = np.array(vout, dtype=float) * np.ones(batch)
    period = 1.0 / loop.fck
    step = period / SUBSTEPS
    rng = np.random.default_rng(options.seed)
    releases = [period / 2] if options.updates == 1 else [period / 2, 0.0]
    ends = [SUBSTEPS - 1] if options.updates == 1 else [SUBSTEPS - 1, SUBSTEPS // 2 - 1]
    delay = int(round(corner.code_delay / step))

    # VGL's kick: lost current per on unit and per MSB's worth of switched units, averaged over a substep
    tau = max(corner.kick_tau, step)
    fade = np.exp(-step / tau)
    rate = corner.kick_dip / (corner.kick_units * tau) * tau / step * (1 - fade) if options.kick else 0.0

    state = rules_model.Holdoff(batch)
    record = Record(*(np.zeros((batch, cycles)) for _ in range(6)))
    waves = np.zeros((batch, cycles * SUBSTEPS)) if record_wave else None
    vout_now = vcap.copy()
    applied = counter.copy()
    kick = np.zeros(batch)
    pending = {}
    shift = np.zeros(batch)
    before = None

    def convert(crossing):
        conversion = rules_model.measure(rules, np.full(batch, corner.crossing), crossing,
                                         corner.crossing + corner.count_room,
                                         corner.ring, corner.t_res, corner.taud, None, options.quantised,
                                         options.dead_band, corner.dead_zone)
        return rules_model.decide(rules, state, conversion)

    for n in range(cycles):
        low = np.full(batch, np.inf)
        high = np.full(batch, -np.inf)
        total = np.zeros(batch)
        noise = [rng.normal(0.0, loop.noise, batch) if options.noise else np.zeros(batch) for _ in releases]
        crossing = [np.full(batch, np.nan) for _ in releases]
        sampled = np.full(batch, np.nan)
        boosted = np.zeros(batch, dtype=bool)

        for k in range(SUBSTEPS):
            local = k * step
            now = n * SUBSTEPS + k
            if now in pending:
                applied, kick = pending.pop(now)

            # array and load; the dither unit sits beside the binary units, so it can add to a full array
            whole, dither = rules_model.array_code(rules, applied, kick)
            dither = dither & (local < period / 2)
            on = whole + dither
            if options.quantised:
                state_now = (whole, dither)
                moved = 0.0 if before is None else switched_on(before, state_now)
            else:
                on = np.clip(applied / rules.scale + kick, 0, 2**loop.bits - 1)
                state_now = on
                moved = 0.0 if before is None else np.maximum(on - before, 0.0)
            shift = shift * fade + moved / corner.kick_units
            before = state_now
            unit, slope = unit_current(loop, corner, options, vout_now)
            supply = on * scale * (unit - rate * shift)
            request = load.at(n * period + local + step / 2)
            sink = request * np.clip(vout_now / SINK_KNEE, 0.0, 1.0)
            sink_slope = np.where(vout_now < SINK_KNEE, request / SINK_KNEE, 0.0)

            # one implicit step of the output node, the conductances linearised
            conductance = np.maximum(-on * scale * slope + sink_slope, 0.0)
            vcap = vcap + step * (supply - sink) / (loop.cload + step * conductance)
            vout_now = vcap + loop.esr * (supply - sink)
            low = np.minimum(low, vout_now)
            high = np.maximum(high, vout_now)
            total += vout_now
            if record_wave:
                waves[:, now] = vout_now

            # PHI_OUT fires once the time since release passes the crossing plus the output's lag
            for p, release in enumerate(releases):
                since = local + step - release
                if 0 < since <= period / 2:
                    seen = vout_now - offset + noise[p]
                    edge = corner.crossing + lag_of(loop, corner, seen)
                    fire = np.isnan(crossing[p]) & (edge <= since)
                    crossing[p] = np.where(fire, np.clip(edge, since - step, since), crossing[p])
                    if p == 0:
                        sampled = np.where(fire, seen, sampled)
                if k == ends[p]:
                    change, kick_next, boosting = convert(crossing[p])
                    counter = rules_model.count(rules, counter, change)
                    pending[now + 1 + delay] = (counter.copy(), kick_next)
                    boosted |= boosting

        record.sample[:, n] = sampled
        record.low[:, n] = low
        record.high[:, n] = high
        record.mean[:, n] = total / SUBSTEPS
        record.code[:, n] = counter / rules.scale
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
