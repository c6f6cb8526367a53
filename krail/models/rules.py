from dataclasses import dataclass

import numpy as np

EPSILON = 1e-9


@dataclass(frozen=True)
class Rules:
    """What one conversion does to the counter, as the controller's logic does it."""

    n_max: int
    k_boost: int
    k_overrange: int
    proportional: float = 1.0
    dither: bool = True
    boost: bool = True
    holdoff: str = "both"  # plan: after any sign change; both: only between two errors beyond V_tauD; short
    bits: int = 9

    @property
    def scale(self):
        return 2 if self.dither else 1

    @property
    def top(self):
        return self.scale * 2**self.bits - 1


@dataclass(frozen=True)
class Conversion:
    """The PPD, the ring and the boost detector at the rising CK, per run of a batch."""

    counts: np.ndarray
    up: np.ndarray
    over: np.ndarray
    big: np.ndarray
    none: np.ndarray


class Holdoff:
    """The boost hold-off's registers, as RSTN or OVR_EN leave them."""

    def __init__(self, batch):
        self.last_sign = np.zeros(batch)
        self.last_big = np.zeros(batch, dtype=bool)
        self.quiet = np.full(batch, 2)
        self.held = np.zeros(batch, dtype=bool)


def measure(rules, t_ref, t_out, room, ring, t_res, t_taud, collapsed=None, quantised=True,
            dead_band=True, dead_zone=None):
    """Counts, direction, overrange and the boost detector's flag of one conversion per run.

    Crossing times are counted from the release of the ramps, NaN where an edge never comes. A count is
    a turn of the ring that the error pulse survives: none below the dead zone (T_res unless given), then
    one more per T_res. The turns that fit run from the later edge up to room, the last time after
    release at which a count pulse is still taken. A missing PHI_REF with PHI_OUT present counts up, a
    missing PHI_OUT counts down unless the output has collapsed.
    """
    t_ref = np.asarray(t_ref, dtype=float)
    t_out = np.asarray(t_out, dtype=float)
    have_ref = ~np.isnan(t_ref)
    have_out = ~np.isnan(t_out)
    both = have_ref & have_out
    none = ~have_ref & ~have_out
    collapsed = np.zeros(t_ref.shape, dtype=bool) if collapsed is None else np.asarray(collapsed, dtype=bool)

    error = np.where(both, t_out - np.where(have_ref, t_ref, 0.0), 0.0)
    later = np.where(both, np.maximum(np.nan_to_num(t_ref), np.nan_to_num(t_out)), 0.0)
    turns_left = np.floor((room - later) / ring + EPSILON)
    zone = t_res if dead_zone is None else dead_zone
    counts = np.where(np.abs(error) + EPSILON * t_res >= zone,
                      np.floor((np.abs(error) - zone) / t_res + EPSILON) + 1, 0.0)
    if not quantised:
        counts = np.abs(error) / t_res
    elif not dead_band:
        counts = np.maximum(counts, 1.0)

    up = np.where(both, error < 0, (have_out & ~have_ref) | (have_ref & ~have_out & collapsed))
    over = ~none & ((counts > turns_left) | ~both)
    counts = np.where(none, 0.0, np.where(over, rules.n_max, np.minimum(counts, rules.n_max)))
    big = ~none & (over | (np.abs(error) > t_taud))
    return Conversion(counts, up, over, big, none)


def decide(rules, state, conversion):
    """The counter's step (in counter units), the proportional term (in LSBs) and where boost acted.

    Boost is held off from a change of sign between two errors beyond V_tauD until the error has stayed
    inside V_tauD for two conversions (the plan's variant holds it off after any change of sign, and the
    short one ends it after one quiet conversion).
    """
    c = conversion
    sign = np.where(c.up, 1.0, -1.0)
    flipped = (sign != state.last_sign) & (state.last_sign != 0) & ~c.none
    if rules.holdoff != "plan":
        flipped &= c.big & state.last_big
    state.quiet = np.where(c.big, 0, state.quiet + 1)
    state.held = (state.held & ~(state.quiet >= (1 if rules.holdoff == "short" else 2))) | flipped
    boosting = c.big & ~state.held if rules.boost else np.zeros(c.big.shape, dtype=bool)
    gain = np.where(boosting, np.where(c.over, rules.k_overrange, rules.k_boost), 1.0)
    state.last_sign = np.where(c.none, state.last_sign, sign)
    state.last_big = np.where(c.none, state.last_big, c.big)

    # overrange steps in whole LSBs, so the dither bit does not halve the slew
    step = np.where(c.over, rules.scale, 1.0)
    return sign * c.counts * gain * step, sign * c.counts * rules.proportional, boosting


def count(rules, counter, change):
    """The counter after a step, saturated at both ends."""
    return np.clip(counter + change, 0, rules.top)


def array_code(rules, counter, kick):
    """The array's binary code with the proportional term, and the dither bit, from the counter."""
    whole = np.floor(np.asarray(counter, dtype=float) / rules.scale + EPSILON)
    code = np.clip(whole + kick, 0, 2**rules.bits - 1)
    dither = np.mod(counter, 2) == 1 if rules.dither else np.zeros(np.shape(code), dtype=bool)
    return code, dither
