import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from krail import spec, study
from krail.errors import KrailError
from krail.models import loop as model

CASES = Path(__file__).parent / "cases" / "loop"
SIZE = model.load_size(CASES / "size.json")
LOOP, CORNERS = model.from_size(SIZE)
PERIOD = 1 / LOOP.fck
CLOAD = SIZE["conditions"]["cload_f"]
ROOT = Path(__file__).resolve().parents[1]
LIMITS = study.limits_of(spec.load(ROOT / "specs" / "aon_0v8.toml"))


def in_orders(table):
    """the table as given and reversed"""
    keys = list(table)
    return [{key: table[key] for key in keys}, {key: table[key] for key in reversed(keys)}]


# picks

def test_worst_ripple_over_corners_and_loads():
    table = {("tt", 5e-3): 3e-3, ("ff_cold", 4.6e-3): 7e-3, ("ff_cold", 5.4e-3): 5e-3}
    for given in in_orders(table):
        assert study.pick(given) == (("ff_cold", 4.6e-3), 7e-3)
        assert study.pick(given, largest=False) == (("tt", 5e-3), 3e-3)

    # equal values go to the first key in sorted order
    tied = {("tt", 4.6e-3): 7e-3, ("ff_cold", 5.4e-3): 7e-3, ("ff_cold", 4.6e-3): 7e-3, ("ss_cold", 5e-3): 1e-3}
    for given in in_orders(tied):
        assert study.pick(given) == (("ff_cold", 4.6e-3), 7e-3)


@pytest.mark.parametrize("values", [[1.0, float("nan")], [float("inf"), 1.0], [None, 1.0]])
def test_worst_refuses_missing_values(values):
    with pytest.raises((KrailError, TypeError)):
        study.worst(values, ["a", "b"])
    with pytest.raises(KrailError, match="no values"):
        study.pick({})


def fake(light, tail=1e-3, settle=5e-6, disturbance=1e-3, vpp=None):
    """results of the study's sections as summary reads them, per corner"""
    plan = replace(study.QUICK, edges=(10e-9, 10e-6))
    results = {section: {} for section in ("ripple", "carry", "light", "settle", "disturbance", "edges", "ugf")}
    results["stability"] = {"0.1 to 10 mA|both": {"tail_max_v": 1e-3}, "0.1 to 10 mA|plan": {"tail_max_v": 0.6}}
    for name, (low, high) in light.items():
        results["ripple"][f"chosen|{name}"] = {"loads_a": [4.6e-3, 5e-3], "vpp_v": (vpp or {}).get(name, [1e-3, 2e-3])}
        results["carry"][f"chosen|{name}"] = {"loads_a": [5.65e-3, 5.66e-3], "vpp_v": None}
        results["light"][f"chosen|{name}"] = {"vmin_v": low, "vmax_v": high}
        results["settle"][name] = {key: {"tail_max_v": tail, "settle_max_s": settle}
                                   for key in ("boost|above", "boost|below", "no boost|above")}
        results["settle"][name]["no boost|below"] = {"tail_max_v": 0.6, "settle_max_s": 30e-6}
        results["disturbance"][name] = {"tail_max_v": disturbance}
        results["edges"][name] = {"on_max_v": [0.79, 0.1], "cut_min_pct": [1.0, 45.0]}
    return results, plan


def test_light_load_picks_over_corners():
    light = {"tt": (0.790, 0.806), "ff_cold": (0.780, 0.803), "ss_cold": (0.795, 0.812)}
    for given in in_orders(light):
        results, plan = fake(given)
        out = study.summary(results, list(given), plan, LIMITS)
        assert out["light"]["lowest"] == ("ff_cold", 0.780)
        assert out["light"]["highest"] == ("ss_cold", 0.812)
        assert out["light"]["met"]

    # just past each end of the output window
    for low, high, met in ((0.7749, 0.80, False), (0.7751, 0.80, True), (0.79, 0.8251, False), (0.79, 0.8249, True)):
        results, plan = fake({"tt": (low, high), "ff_cold": (0.79, 0.81)})
        assert study.summary(results, ["tt", "ff_cold"], plan, LIMITS)["light"]["met"] is met


def test_ripple_pick_over_corners_and_loads():
    vpp = {"tt": [4e-3, 9e-3], "ff_cold": [9e-3, 2e-3]}
    for given in in_orders({"tt": (0.79, 0.81), "ff_cold": (0.79, 0.81)}):
        results, plan = fake(given, vpp=vpp)
        out = study.summary(results, list(given), plan, LIMITS)["ripple"]
        assert (out["corner"], out["load_a"], out["vpp_v"]) == ("ff_cold", 4.6e-3, 9e-3)
        assert out["met"]
    results, plan = fake({"tt": (0.79, 0.81)}, vpp={"tt": [4e-3, 10.1e-3]})
    assert not study.summary(results, ["tt"], plan, LIMITS)["ripple"]["met"]


@pytest.mark.parametrize("changes, flagged", [
    ({}, []),
    ({"tail": 10.1e-3}, ["tt boost, above", "tt boost, below"]),
    ({"tail": 9.9e-3}, []),
    ({"settle": 20.1e-6}, ["tt boost, above", "tt boost, below"]),
    ({"disturbance": 10.1e-3}, ["tt disturbance"]),
])
def test_unstable_cases(changes, flagged):
    results, plan = fake({"tt": (0.79, 0.81)}, **changes)
    assert study.summary(results, ["tt"], plan, LIMITS)["unstable"] == flagged


# load regulation under mismatch

def pairs(values, other=0.8):
    """one (from below, from above) pair per sample, with the given value on its own side of the other"""
    return [[value, other] if value < other else [other, value] for value in values]


def test_loadreg_takes_the_side_further_from_the_reference():
    light = [[0.795, 0.803], [0.801, 0.790]]
    heavy = [[0.799, 0.812], [0.806, 0.804]]
    rows, _ = study.loadreg(light, heavy, 0.8, LIMITS)
    assert rows["vout_light"] == pytest.approx([0.795, 0.790])
    assert rows["vout_heavy"] == pytest.approx([0.812, 0.806])
    assert rows["signed"] == pytest.approx([0.017, 0.016])
    assert rows["delta"] == pytest.approx([0.017, 0.016])

    swapped, _ = study.loadreg([pair[::-1] for pair in light], [pair[::-1] for pair in heavy], 0.8, LIMITS)
    assert swapped == rows

    # a heavy output below the light one: delta stays positive
    rows, stats = study.loadreg(heavy, light, 0.8, LIMITS)
    assert rows["signed"] == pytest.approx([-0.017, -0.016])
    assert rows["delta"] == pytest.approx([0.017, 0.016])
    assert stats["delta"]["mean"] > 0


@pytest.mark.parametrize("centre, edge, met", [(0.8, 0.8249, True), (0.8, 0.8251, False), (0.79, 0.7751, True),
                                               (0.79, 0.7749, False)])
def test_loadreg_three_sigma_limits(centre, edge, met):
    # two samples whose mean plus or minus 3 sigma (ddof 1) lands on the edge
    spread = abs(edge - centre) / (3 * math.sqrt(2))
    values = [centre - spread, centre + spread]
    _, stats = study.loadreg(pairs(values), pairs(values), 0.8, LIMITS)
    assert (stats["vout_heavy"]["high"] if edge > centre else stats["vout_heavy"]["low"]) == pytest.approx(edge)
    assert stats["vout_light"]["met"] is met
    assert stats["vout_heavy"]["met"] is met


@pytest.mark.parametrize("delta, met", [(0.0149, True), (0.0151, False)])
def test_loadreg_delta_limit(delta, met):
    light = pairs([0.8 - delta / 2, 0.799])
    heavy = pairs([0.8 + delta / 2, 0.801])
    _, stats = study.loadreg(light, heavy, 0.8, LIMITS)
    assert stats["delta"]["greatest"] == pytest.approx(delta)
    assert stats["delta"]["met"] is met


@pytest.mark.parametrize("light, heavy", [
    ([[0.8, float("nan")], [0.8, 0.8]], [[0.8, 0.8], [0.8, 0.8]]),
    ([[0.8, 0.8]], [[0.8, 0.8]]),
    ([[0.8, 0.8], [0.8, 0.8]], [[0.8, 0.8]]),
    ([[0.8], [0.8]], [[0.8], [0.8]]),
])
def test_loadreg_refuses_garbled_draws(light, heavy):
    with pytest.raises(KrailError):
        study.loadreg(light, heavy, 0.8, LIMITS)


def mismatch_size(total=0.0139, sigma=0.0467):
    return {"vtc": {"mismatch_3sigma_v": {"total": total}},
            "vgl": {"corners": [{"signoff": None, "sigma": 0.5}, {"signoff": "tt", "sigma": sigma}]}}


def test_draw_sigmas():
    offsets, scales, offset_sigma, scale_sigma = study.draw(mismatch_size(), 4000)
    assert offset_sigma == pytest.approx(0.0139 / 3)
    assert scale_sigma == 0.0467
    assert offsets.std() == pytest.approx(0.0139 / 3, rel=0.05)
    assert (scales - 1).std() == pytest.approx(0.0467, rel=0.05)
    assert abs(offsets.mean()) < 3e-4 and abs(scales.mean() - 1) < 3e-3
    assert np.array_equal(study.draw(mismatch_size(), 4000)[0], offsets)


def test_draw_refuses_missing_sigmas():
    size = mismatch_size()
    del size["vtc"]["mismatch_3sigma_v"]
    with pytest.raises(KrailError, match="lacks a mismatch figure"):
        study.draw(size, 4)
    size = mismatch_size()
    size["vgl"]["corners"].pop()
    with pytest.raises(KrailError, match="lacks a mismatch figure"):
        study.draw(size, 4)
    with pytest.raises(KrailError, match="must be positive"):
        study.draw(mismatch_size(total=0.0), 4)


def test_forced_runs_park_at_the_offset():
    # the VTC's offset moves the parked output by itself, within the dead band from either side
    corner = CORNERS["tt"]
    options = model.chosen(SIZE, noise=False)
    sides, parked, _, predicted = study.forced_runs(LOOP, corner, options, [5e-3, 5e-3], [0.05, -0.05],
                                                    [1.0, 1.0], park=40, average=10)
    assert predicted.tolist() == [model.code_for(LOOP, corner, options, 5e-3)] * 2
    assert parked.all()
    band = corner.dead_zone / corner.time_gain + corner.v_res
    for run, target in enumerate((0.85, 0.75)):
        assert np.all(np.abs(sides[run] - target) < band)
    assert np.all(sides[0] - sides[1] > 0.1 - 2 * band)


def test_mismatch_case_runs():
    plan = replace(study.QUICK, samples=2, park=30, average=10)
    size = dict(SIZE, **mismatch_size())
    result = study.mismatch_case(LOOP, CORNERS["tt"], model.chosen(SIZE), size, 1e-4, 1e-2, plan, LIMITS)
    assert len(result["rows"]["vout_light"]) == 2
    assert set(result["stats"]) == {"vout_light", "vout_heavy", "delta", "signed"}
    assert result["codes"][1] > result["codes"][0]


# load step

def test_start_code_in_half_lsbs():
    corner = CORNERS["tt"]
    unit = np.interp(LOOP.vref, corner.grid, corner.i_vgl)
    load = 4.3 * unit
    assert study.start_code(LOOP, corner, model.chosen(SIZE, dither=True), load) == 4.5
    assert study.start_code(LOOP, corner, model.chosen(SIZE, dither=False), load) == 4.0
    assert study.inside(corner) == pytest.approx(min(corner.v_res, corner.dead_zone / corner.time_gain) / 2)


def test_settle_time_against_hand():
    cycles = 60
    mean = np.full((3, cycles), 0.8)
    low, high = mean - 0.001, mean + 0.001
    low[0, 20:35] = 0.7
    low[1, 20] = 0.7895
    low[2, 20] = 0.7905
    record = model.Record(sample=mean.copy(), low=low, high=high, mean=mean, code=0 * mean, boost=0 * mean)
    seconds, final = study.settle_time(record, np.full(3, 20 * PERIOD), LOOP)
    assert seconds == pytest.approx([15 * PERIOD, PERIOD, 0.0])
    assert final == pytest.approx([0.8] * 3)


def test_window_time_against_hand():
    cycles = 40
    mean = np.full((2, cycles), 0.8)
    low, high = mean - 0.001, mean + 0.001
    high[0, 22] = 0.8251
    low[1, 25] = 0.7749
    low[1, 26] = 0.7751
    record = model.Record(sample=mean.copy(), low=low, high=high, mean=mean, code=0 * mean, boost=0 * mean)
    assert study.window_time(record, np.full(2, 20 * PERIOD), LOOP, LIMITS) == pytest.approx([3 * PERIOD, 6 * PERIOD])


def test_carried_start_holds_its_sign():
    options = model.chosen(SIZE, noise=False, boost=False)
    corner = CORNERS["tt"]
    offset = study.inside(corner)
    record, _ = study.step_runs(LOOP, corner, options, 0.1e-3, 1e-3, study.BEFORE, carried=True,
                                starts=(LOOP.vref + offset, LOOP.vref - offset))
    assert np.all(record.sample[:study.PHASES, -1] > LOOP.vref)
    assert np.all(record.sample[study.PHASES:, -1] < LOOP.vref)


def test_undershoot_of_the_step_period_against_hand():
    # a 10 ns edge at the start of a period: the array holds its code to the period's end, so the output
    # falls by the step's charge on C_L, less the half edge
    options = model.chosen(SIZE, noise=False)
    record, _ = study.step_runs(LOOP, CORNERS["tt"], options, 0.1e-3, 1e-3, study.BEFORE + 1, edges=(10e-9,))
    expected = 0.9e-3 * (PERIOD - 5e-9) / CLOAD
    assert study.undershoot(record, cycles=1)[0] == pytest.approx(expected, rel=0.05)
    assert study.undershoot(record, cycles=1)[1] < expected


def test_boost_cut():
    assert study.boost_cut([0.1, 0.3], [0.2, 0.3]) == pytest.approx([50.0, 0.0])
    assert study.boost_cut([0.3], [0.2]) == pytest.approx([-50.0])
    with pytest.raises(KrailError, match="positive undershoot"):
        study.boost_cut([0.1], [0.0])


def test_boost_cuts_a_slow_step():
    entry = study.edge_case(LOOP, CORNERS["ff_cold"], model.chosen(SIZE, noise=False), 0.1e-3, 10e-3, (2e-6,))
    assert entry["on_max_v"][0] < entry["off_max_v"][0]
    assert entry["cut_min_pct"][0] > 0


def test_edge_of_the_undershoot_row():
    edges, values = [10e-9, 1e-6, 10e-6], [0.79, 0.30, 0.10]
    for order in ([0, 1, 2], [2, 0, 1]):
        given = [edges[k] for k in order], [values[k] for k in order]
        assert study.met_from(*given, lambda value: value <= 0.150) == 10e-6
        assert study.crossing_edge(*given, 0.150) == pytest.approx(10 ** -5.25)

    # met at a middle edge only does not hold from there; just past the row at the shorter edge
    assert study.met_from([1e-6, 2e-6, 5e-6], [0.2, 0.1, 0.2], lambda value: value <= 0.15) is None
    assert study.met_from([1e-6, 2e-6, 5e-6], [0.151, 0.149, 0.1], lambda value: value <= 0.15) == 2e-6
    assert study.crossing_edge([1e-6, 2e-6], [0.3, 0.2], 0.15) is None
    with pytest.raises(KrailError, match="missing values"):
        study.met_from([1e-6, 2e-6], [0.1, float("nan")], lambda value: value <= 0.15)


# MSB carry

def test_carry_loads_against_the_unit_curve():
    corner = CORNERS["ff_cold"]
    options = model.chosen(SIZE)
    unit = np.interp(LOOP.vref, corner.grid, corner.i_vgl)
    loads = study.carry_loads(LOOP, corner, options)
    assert loads[study.CARRY_CODES.index(255.5)] == pytest.approx(255.5 * unit)
    assert model.code_for(LOOP, corner, options, loads[0]) == 255
    assert model.code_for(LOOP, corner, options, loads[-1]) == 256


# at the carry 256 units switch on and load VGL with their gate charge, while the 255 that switch off
# are charged from VIN, so the carry takes the MSB's whole kick
def test_msb_carry_takes_the_kick():
    corner = CORNERS["ff_cold"]
    lows = []
    for kick in (True, False):
        options = model.chosen(SIZE, noise=False, boost=False, proportional=0.0, kick=kick)
        load = 255.5 * study.unit_at(LOOP, corner, options, LOOP.vref)
        record = model.simulate(LOOP, corner, options, model.Load(start=np.array([load])), 3, [255.5],
                                [LOOP.vref - 1.5 * corner.v_res])
        assert record.code[0, 0] == 256
        lows.append(record.low[0, 1])
    assert lows[1] - lows[0] > 0.5 * corner.kick_dip / CLOAD


# a listed miss: at ss_cold VGL rests on VSS and recovers from the MSB's kick in about 70 ns, so a code that
# moves across the carry loses enough charge to put the ripple over the 10 mV row
@pytest.mark.xfail(strict=True, reason="VGL's kick at the MSB carry gives 10.4 mV of ripple at ss_cold")
def test_ripple_at_the_msb_carry_at_ss_cold():
    corner = CORNERS["ss_cold"]
    options = model.chosen(SIZE)
    vpp, _, _ = study.ripple(LOOP, corner, options, study.carry_loads(LOOP, corner, options), settle=100,
                             window=600)
    assert vpp.max() <= LIMITS.ripple


# UGF

def test_fit_recovers_a_known_gain():
    _, entry = study.predicted_entry(SIZE, "tt")
    options = model.chosen(SIZE)
    response = study.linear_response(1.7, 60, LOOP, entry, options, vref_step=0.02)
    assert study.fit_scale(response, LOOP, entry, options, vref_step=0.02) == pytest.approx(1.7, rel=0.03)
    response[5] = np.nan
    with pytest.raises(KrailError, match="missing samples"):
        study.fit_scale(response, LOOP, entry, options, vref_step=0.02)


def test_linear_response_settles_on_the_array_conductance():
    # without the integrator a load step leaves -load / g_ds, and the first period falls by load T / C_L
    _, entry = study.predicted_entry(SIZE, "tt")
    options = model.chosen(SIZE, proportional=0.0)
    out = study.linear_response(0.0, 200, LOOP, entry, options, load_step=1e-4)
    assert out[-1] == pytest.approx(-1e-4 / entry["gds"], rel=1e-3)
    assert out[1] == pytest.approx(-1e-4 * PERIOD / CLOAD, rel=0.2)


def test_predicted_entry_needs_the_equations():
    with pytest.raises(KrailError, match="lacks the loop equations of ff_hot"):
        study.predicted_entry(SIZE, "ff_hot")
    with pytest.raises(KrailError, match="lacks the loop equations of tt at 7 mA"):
        study.predicted_entry(SIZE, "tt", 7e-3)


def test_unrounded_loop_meets_the_predicted_ugf():
    row = study.ugf_case(LOOP, CORNERS["tt"], model.chosen(SIZE), SIZE, cycles=60)
    assert row["step_v"] == pytest.approx(3 * CORNERS["tt"].v_res)
    assert not any(row[kind]["boosted"] for kind in ("vref", "load", "unrounded"))
    assert abs(row["unrounded"]["difference"]) <= study.UGF_LIMIT


# the run's name

def test_revision_names_the_commit(monkeypatch, tmp_path):
    assert re.match(r"[0-9a-f]{12}( with changes to .+)?$", study.revision())
    with pytest.raises(KrailError, match="git cannot name the commit"):
        study.revision(tmp_path)
    monkeypatch.setattr(study.shutil, "which", lambda name: None)
    with pytest.raises(KrailError, match="needs git"):
        study.revision()


def test_study_needs_the_main_corners(tmp_path):
    size = json.loads((CASES / "size.json").read_text())
    size["loop"]["corners"] = [entry for entry in size["loop"]["corners"] if entry["name"] != "ss_cold"]
    (tmp_path / "size.json").write_text(json.dumps(size))
    with pytest.raises(KrailError, match="needs the corner ss_cold"):
        study.run(tmp_path / "size.json", tmp_path / "loop", plots=False)
    assert not (tmp_path / "loop").exists()


def test_limits_come_from_the_specification(tmp_path):
    assert LIMITS == study.Limits(ripple=0.010, output=(0.775, 0.825), loadreg=0.015, settle=20e-6, undershoot=0.150,
                                  boost_cut=40.0)
    regulator = spec.load(ROOT / "specs" / "aon_0v8.toml")
    without = replace(regulator, rows=[row for row in regulator.rows if row.name != "boost_cut"])
    with pytest.raises(KrailError, match="no min for the row boost_cut"):
        study.limits_of(without)

    # a specification changed after the sizing is refused
    size = {"spec": {"path": str(ROOT / "specs" / "aon_0v8.toml"), "sha256": "0" * 64}}
    with pytest.raises(KrailError, match="has changed since the sizing"):
        study.specification_of(size)
    with pytest.raises(KrailError, match="lacks the specification"):
        study.specification_of({})
