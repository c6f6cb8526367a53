from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from krail.errors import KrailError
from krail.models import rules as rules_model

GENERATED_BY = "krail vectors"
FOLDER = Path(__file__).resolve().parents[2] / "tests" / "cases" / "ctrl"
N_MAX = (2, 4)
RANDOM_SEED = 12
RANDOM_CYCLES = 2000

# stimulus timing in ps: the plan's ramp, ring and boost window
T_RES = 267
RING = 3500
TAU_D = 1067
HALF = 50000
CROSSING = 33333
EARLY = 20000
LATE = 45000


@dataclass(frozen=True)
class Cycle:
    """One clock period: the inputs of the logic and the crossings of the two ramps (ps after release, None if
    the edge never comes)."""

    t_ref: int | None = CROSSING
    t_out: int | None = CROSSING
    rstn: bool = True
    ovr_en: bool = False
    ovr_code: int = 0
    boost_en: bool = True
    sleep: bool = False


@dataclass(frozen=True)
class Case:
    name: str
    about: str
    cycles: tuple


# cycles

def up(counts, t_ref=CROSSING, **inputs):
    """PHI_OUT ahead of PHI_REF by a number of counts: the output is low, the counter counts up."""
    return Cycle(t_ref=t_ref, t_out=t_ref - round(counts * T_RES), **inputs)


def down(counts, t_ref=CROSSING, **inputs):
    return Cycle(t_ref=t_ref, t_out=t_ref + round(counts * T_RES), **inputs)


def load(code, **inputs):
    return Cycle(ovr_en=True, ovr_code=code, **inputs)


def reset(**inputs):
    return up(3, rstn=False, **inputs)


# the fixed list

BIG = 4.5


def cases(n_max):
    over = n_max + 2
    return [
        Case("count_threshold", "errors just inside and just outside one and two counts, both signs",
             (load(200), up(0.97), up(1.03), down(0.97), down(1.03), up(1.99), up(2.01), down(2.01))),
        Case("nmax_saturation", "early crossings whose counts reach and pass N_max inside the conversion",
             (load(200), up(over, EARLY, boost_en=False), up(n_max, EARLY, boost_en=False),
              down(over, EARLY, boost_en=False), up(over, EARLY), up(over, EARLY))),
        Case("overrange_missing_ref", "PHI_OUT without PHI_REF counts N_max whole LSBs up",
             (load(200), Cycle(t_ref=None), Cycle(t_ref=None), Cycle(t_ref=None, boost_en=False))),
        Case("overrange_missing_out", "PHI_REF without PHI_OUT counts N_max whole LSBs down",
             (load(200), Cycle(t_out=None), Cycle(t_out=None), Cycle(t_out=None, boost_en=False))),
        Case("overrange_running_up", "a conversion still running at the rising CK, output low",
             (load(200), up(3, LATE), up(3, LATE, boost_en=False), up(1, LATE))),
        Case("overrange_running_down", "a conversion still running at the rising CK, output high",
             (load(200), down(3, LATE), down(3, LATE, boost_en=False), down(1, LATE))),
        Case("holdoff_up_then_down", "hold-off started by a big error up then down, ended by two quiet conversions",
             (load(200), up(BIG), down(BIG), down(1), down(BIG), down(0.5), down(0.5), down(BIG), down(BIG))),
        Case("holdoff_down_then_up", "hold-off started by a big error down then up, ended by two quiet conversions",
             (load(200), down(BIG), up(BIG), up(1), up(BIG), up(0.5), up(0.5), up(BIG), up(BIG))),
        Case("holdoff_one_quiet", "one quiet conversion does not end the hold-off; a small sign change starts none",
             (load(200), up(BIG), down(BIG), up(1), down(BIG), down(1), up(1), up(BIG), down(0.5), up(0.5),
              down(BIG))),
        Case("holdoff_overrange", "overranges of opposite sign start the hold-off as measured errors do",
             (load(200), Cycle(t_ref=None), Cycle(t_out=None), Cycle(t_out=None), down(1), down(1),
              Cycle(t_out=None))),
        Case("saturation_zero", "the counter and the code stop at zero",
             (load(1), down(1), down(1), down(BIG), Cycle(t_out=None), down(1), up(1))),
        Case("saturation_top", "the counter and the code stop at the top",
             (load(511), up(1), up(1), up(BIG), Cycle(t_ref=None), up(1), down(1))),
        Case("carry_255_256", "the MSB carry with the proportional term on both sides",
             (load(255), up(2), down(2), down(2), up(1), up(1), down(1))),
        Case("carry_511_512", "the half-count carry, where all ten counter bits change, and the dither bit",
             (load(255), up(1), up(1), down(1), down(1), up(1), Cycle(t_ref=None))),
        Case("ovr_en", "OVR_EN loads the code over a conversion and clears the hold-off",
             (load(200), up(BIG), down(BIG), load(300, t_out=CROSSING + 6 * T_RES), down(BIG), up(BIG),
              load(5), load(506), up(1))),
        Case("boost_en_low", "BOOST_EN low leaves measured and overrange counts unboosted",
             (load(200, boost_en=False), up(BIG, boost_en=False), Cycle(t_ref=None, boost_en=False),
              Cycle(t_out=None, boost_en=False), up(BIG), down(BIG, boost_en=False))),
        Case("rstn_mid_conversion", "RSTN low from the middle of a conversion clears everything to code 0",
             (load(200), up(BIG), reset(), up(2), up(1), reset(), down(BIG), up(BIG))),
        Case("no_edges", "a period with neither edge leaves the counter and the hold-off alone",
             (load(200), up(BIG), Cycle(t_ref=None, t_out=None), down(BIG), Cycle(t_ref=None, t_out=None),
              up(1))),
        Case("sleep", "SLEEP takes the main array and the dither unit off while the counter goes on",
             (load(200), up(1), up(1, sleep=True), up(1, sleep=True), up(1), down(2))),
    ]


def random_cycles(n_max, seed=RANDOM_SEED, count=RANDOM_CYCLES):
    """A draw of conversions of every kind, for a score of the logic against the rules."""
    rng = np.random.default_rng(seed + n_max)
    cycles = []
    for _ in range(count):
        pick = rng.random()
        inputs = {"boost_en": bool(rng.random() > 0.1), "sleep": bool(rng.random() < 0.02)}
        if pick < 0.02:
            cycles.append(reset(**inputs))
        elif pick < 0.05:
            cycles.append(load(int(rng.integers(0, 512)), **inputs))
        elif pick < 0.08:
            cycles.append(Cycle(t_ref=None, **inputs))
        elif pick < 0.11:
            cycles.append(Cycle(t_out=None, **inputs))
        elif pick < 0.12:
            cycles.append(Cycle(t_ref=None, t_out=None, **inputs))
        else:
            t_ref = int(rng.integers(EARLY, LATE + 3000))
            error = float(rng.normal(0.0, 3.0))
            cycles.append(replace(up(error, t_ref), **inputs) if error >= 0 else replace(down(-error, t_ref), **inputs))
    return (load(256),) + tuple(cycles)


# expected codes

def rules_for(n_max):
    return rules_model.Rules(n_max=n_max, k_boost=4, k_overrange=4, proportional=1.0, dither=True, boost=True,
                             holdoff="both", bits=9)


def expect(cycles, n_max):
    """Counter, code and dither bit after each cycle, from the loop model's rules, starting from reset."""
    rules = rules_for(n_max)
    state = rules_model.Holdoff(1)
    counter = np.zeros(1)
    rows = []
    for cycle in cycles:
        if not cycle.rstn:
            state = rules_model.Holdoff(1)
            counter = np.zeros(1)
            code = np.zeros(1)
        elif cycle.ovr_en:
            if not 0 <= cycle.ovr_code < 2**rules.bits:
                raise KrailError(f"OVR_CODE {cycle.ovr_code} is outside the array's {rules.bits} bits")
            state = rules_model.Holdoff(1)
            counter = np.array([cycle.ovr_code * rules.scale], dtype=float)
            code = np.array([cycle.ovr_code], dtype=float)
        else:
            nan = float("nan")
            conversion = rules_model.measure(
                rules, [nan if cycle.t_ref is None else cycle.t_ref * 1e-12],
                [nan if cycle.t_out is None else cycle.t_out * 1e-12], HALF * 1e-12, RING * 1e-12,
                T_RES * 1e-12, TAU_D * 1e-12)
            change, kick, _ = rules_model.decide(replace(rules, boost=cycle.boost_en), state, conversion)
            counter = rules_model.count(rules, counter, change)
            code, _ = rules_model.array_code(rules, counter, kick)
        rows.append((int(counter[0]), int(code[0]), int(counter[0]) % 2))
    return rows


# vector files

def text(name, about, cycles, n_max):
    lines = [f"# generated by {GENERATED_BY} from the loop model's conversion rules; do not edit",
             f"case {name}",
             f"# {about}",
             "# n_max t_res ring tau_d half (ps)",
             f"params {n_max} {T_RES} {RING} {TAU_D} {HALF}",
             "# rstn ovr_en ovr_code boost_en sleep t_ref t_out (ps, -1 for no edge) then counter code dither"]
    for cycle, (counter, code, dither) in zip(cycles, expect(cycles, n_max)):
        edges = [-1 if edge is None else edge for edge in (cycle.t_ref, cycle.t_out)]
        lines.append(f"cycle {int(cycle.rstn)} {int(cycle.ovr_en)} {cycle.ovr_code} {int(cycle.boost_en)} "
                     f"{int(cycle.sleep)} {edges[0]} {edges[1]} {counter} {code} {dither}")
    return "\n".join(lines) + "\n"


def files(n_values=N_MAX):
    """Name and text of every vector file of the fixed list."""
    return {f"{case.name}.n{n_max}.vec": text(case.name, case.about, case.cycles, n_max)
            for n_max in n_values for case in cases(n_max)}


def write(folder=FOLDER):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = files()
    for stale in folder.glob("*.vec"):
        if stale.name not in written:
            stale.unlink()
    for name, body in written.items():
        (folder / name).write_text(body)
    return sorted(written)
