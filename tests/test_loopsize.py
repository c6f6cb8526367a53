import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from krail import loopsize, ngspice, study
from krail.cells import vtc
from krail.errors import KrailError
from krail.models import loop as model

ROOT = Path(__file__).resolve().parents[1]
SPEC = SimpleNamespace(fck=10e6, cload=1e-9, esr=0.1, vout=0.8)
NAMES = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"]
STAGE = ("v_res_target_v", "v_res_spread", "v_taud_turns", "n_max", "k_boost", "k_overrange", "boost_by", "measure",
         "noise_v", "t_res_target_s", "tau_d_target_s", "sources", "corners", "i_target_a")
CORNER = ("name", "process", "temp", "vin", "signoff", "vgl_v", "i_target_a", "vout_v", "i_vss_a", "i_vgl_a",
          "i_lsb_a", "gds_lsb_s", "i_count_a", "gm_lsb_s", "vtc", "tdc", "kick", "loads")
VTC = ("time_gain_s_per_v", "crossing_s", "levels_v", "lag_s", "collapse_out_first", "source")
TDC = ("t_res_s", "v_res_v", "dead_zone_s", "taud_s", "v_taud_v", "ring_period_s", "count_room_s", "turns_fit",
       "code_delay_s")
KICK = ("lsb_units", "charge_c", "dip_q_c", "vgl_step_v", "settle_s", "band_v")
LOAD = ("load_a", "code", "gds_s", "h0_rad_s", "p1_rad_s", "z1_rad_s", "ugf_hz", "case", "cycle_gain", "boost")


@pytest.fixture(scope="module")
def size(built):
    return json.loads((built / "size.json").read_text())


# equations

def test_equations_against_a_hand_calculation():
    # 5 mA from 20 uA steps is 250 codes of 10 uS, so g_ds = 2.5 mS
    row = loopsize.equations(SPEC, 20e-6, 10e-6, 5e-3, 6.4e-3, 1)
    assert row["gds_s"] == pytest.approx(2.5e-3)
    assert row["h0_rad_s"] == pytest.approx(10e6 * 20e-6 / (6.4e-3 * 2.5e-3))
    assert row["p1_rad_s"] == pytest.approx(1 / (1e-9 * (0.1 + 400)))
    assert row["z1_rad_s"] == pytest.approx(1e10)
    assert row["cycle_gain"] == pytest.approx(20e-6 * 100e-9 / (1e-9 * 6.4e-3))
    assert row["case"] == "H0 > p1"
    double = loopsize.equations(SPEC, 20e-6, 10e-6, 5e-3, 6.4e-3, 2)
    assert double["h0_rad_s"] == pytest.approx(2 * row["h0_rad_s"])


def test_no_unity_gain_fails():
    with pytest.raises(KrailError, match="no unity-gain"):
        loopsize.ugf(1e-3, 1.0, 1.0)


def gains(name, off, on):
    return {"name": name, "tdc": {"v_res_v": 6e-3},
            "loads": [{"boost": False, "cycle_gain": g} for g in off] + [{"boost": True, "cycle_gain": g} for g in on]}


def test_cycle_gain_just_past_one_is_a_miss():
    assert loopsize.judge_cycle_gain([gains("tt", [0.2, 0.25], [0.8, 0.999])]) == []
    misses = loopsize.judge_cycle_gain([gains("tt", [0.2], [0.8]), gains("ff_cold", [0.26], [1.0, 0.9])])
    assert len(misses) == 1 and misses[0].startswith("ff_cold") and "boost on" in misses[0]


@pytest.mark.parametrize("order", [1, -1])
def test_cycle_gain_takes_the_greatest_in_either_order(order):
    misses = loopsize.judge_cycle_gain([gains("ss_hot", [0.3, 1.2, 1.05][::order], [0.5])])
    assert len(misses) == 1 and "1.200 with boost off" in misses[0]


def test_cycle_gain_without_boosted_figures_fails():
    with pytest.raises(KrailError, match="fs: no loop figures with boost on"):
        loopsize.judge_cycle_gain([gains("fs", [0.2], [])])


# the measured figures that the loop takes

def corner(name="ff_hot", process="ff", temp=125.0, vin=1.32, signoff=False):
    return {"name": name, "process": process, "temp": temp, "vin": vin, "cap": "typ", "signoff": signoff}


def test_a_missing_vgl_corner_fails_with_its_name():
    rows = [{"process": "ff", "temp": -40.0, "vin": 1.32, "vgl": 0.54, "i_target": 25e-6, "gm_rep": 1e-4}]
    with pytest.raises(KrailError, match="ff_hot: the VGL replica has no corners at ff, 125 C, VIN 1.32 V"):
        loopsize.replica_point(rows, corner())
    rows.append(dict(rows[0], temp=125.0, vgl=float("nan")))
    with pytest.raises(KrailError, match="ff_hot: the VGL replica's vgl"):
        loopsize.replica_point(rows, corner())


def test_a_missing_tdc_corner_fails_with_its_name():
    timing = {"corners": [{"name": "ff_cold", "vin": 1.32, "signoff": True}]}
    with pytest.raises(KrailError, match="ff_hot: tdc.study_corners has no rows"):
        loopsize.timing_row(timing, corner())
    with pytest.raises(KrailError, match="tt: tdc.corners has no rows"):
        loopsize.timing_row(timing, corner("tt", "tt", 27.0, 1.2, True))


def test_a_missing_kick_or_gain_bench_fails_with_its_name():
    replica = {"decoupling": {"chosen": 85, "settle_band_v": 5e-4, "study_corners": [],
                              "candidates": [{"cap_units": 85, "corners": [{"signoff": "tt"}]}]}}
    with pytest.raises(KrailError, match="sf: vgl.decoupling.study_corners has no MSB kicks"):
        loopsize.kick_figures(replica, corner("sf", "sf", 27.0, 1.2), 256)
    with pytest.raises(KrailError, match="ss_cold: vgl.decoupling.candidates has no MSB kicks"):
        loopsize.kick_figures(replica, corner("ss_cold", "ss", -40.0, 1.0, True), 256)
    with pytest.raises(KrailError, match="fs: no gain bench of the VTC in vtc.study_end_to_end"):
        loopsize.gain_rows({"end_to_end": [{"name": "fs"}]}, corner("fs", "fs", 27.0, 1.2))


LEVELS = [0.7, 0.8, 0.9, 0.0, 0.5]


def gain_row(vin, lags, levels=LEVELS):
    return {"name": "tt", "vin": vin, "lag_s": lags, "levels_v": levels}


def test_lag_curve_is_interpolated_level_by_level_and_sorted():
    ramps = {"end_to_end": [gain_row(1.0, [-2e-9, 0.0, 2e-9, -20e-9, -8e-9]),
                            gain_row(1.32, [-1e-9, 1e-9, 3e-9, -10e-9, -4e-9])]}
    timing = {"time_gain_s_per_v": 28e-9, "crossing_s": 23e-9}
    found = loopsize.vtc_figures(ramps, corner("tt", "tt", 27.0, 1.2, True), timing)
    share = 0.2 / 0.32
    assert found["levels_v"] == [0.0, 0.5, 0.7, 0.8, 0.9]
    assert found["lag_s"] == pytest.approx([-20e-9 + 10e-9 * share, -8e-9 + 4e-9 * share, -2e-9 + 1e-9 * share,
                                            1e-9 * share, 2e-9 + 1e-9 * share])
    assert found["collapse_out_first"] is True
    assert found["source"] == "interpolated between the gain benches at VIN 1 and 1.32 V"


def test_lag_curve_at_a_measured_vin_and_a_late_collapsed_edge():
    ramps = {"study_end_to_end": [{"name": "sf", "vin": 1.2, "lag_s": [-2e-9, 0.0, 2e-9, -20e-9, 1e-12],
                                   "levels_v": LEVELS}]}
    timing = {"time_gain_s_per_v": 27e-9, "crossing_s": 23e-9}
    found = loopsize.vtc_figures(ramps, corner("sf", "sf", 27.0, 1.2), timing)
    assert found["source"] == "gain bench at VIN 1.2 V"
    assert found["lag_s"] == [-20e-9, 1e-12, -2e-9, 0.0, 2e-9]
    assert found["collapse_out_first"] is False


def test_lag_curve_is_never_extrapolated_nor_taken_short():
    ramps = {"end_to_end": [gain_row(1.0, [0.0] * 5), gain_row(1.32, [0.0] * 5)]}
    timing = {"time_gain_s_per_v": 28e-9, "crossing_s": 23e-9}
    with pytest.raises(KrailError, match="not around 1.4 V"):
        loopsize.vtc_figures(ramps, corner("tt", "tt", 27.0, 1.4, True), timing)
    ramps["end_to_end"][1]["lag_s"] = [0.0] * 4
    with pytest.raises(KrailError, match="tt: the gain bench at VIN 1.32 V gives 4 lags at levels"):
        loopsize.vtc_figures(ramps, corner("tt", "tt", 27.0, 1.2, True), timing)

    # the two VIN must have measured the same levels, or the interpolation would mix them
    ramps = {"end_to_end": [gain_row(1.0, [0.0] * 5), gain_row(1.32, [0.0] * 5, [0.7, 0.8, 0.91, 0.0, 0.5])]}
    with pytest.raises(KrailError, match="not at the 5 levels"):
        loopsize.vtc_figures(ramps, corner("tt", "tt", 27.0, 1.2, True), timing)
    ramps = {"end_to_end": [gain_row(1.0, [], []), gain_row(1.32, [], [])]}
    with pytest.raises(KrailError, match="not at the 0 levels"):
        loopsize.vtc_figures(ramps, corner("tt", "tt", 27.0, 1.2, True), timing)


def test_gain_bench_prints_its_levels():
    # the deck measures each period's VOUT and prints it beside the lag, and the sizing reads both by name
    text = (ROOT / vtc.GAIN_DECK).read_text()
    assert 'echo "level_$&k = $&value"' in text
    assert all(f"level_{k}" in vtc.GAIN_FIELDS for k in vtc.GAIN_PERIODS)


def sweep(values, currents):
    return ngspice.Result(None, Path("."), [{"v": v, "id": i} for v, i in zip(values, currents)], True, 0.0)


def test_unit_curves_at_the_nominal_output_against_a_hand_calculation():
    grid = [0.76, 0.78, 0.80, 0.82, 0.84]
    current = [26e-6, 25e-6, 24e-6, 23e-6, 22e-6]
    unit = loopsize.unit_curves(SPEC, corner(), sweep(grid, [50e-6] * 5), sweep(grid, current))
    assert unit["i_lsb_a"] == pytest.approx(24e-6)
    assert unit["gds_lsb_s"] == pytest.approx(50e-6)
    assert unit["i_count_a"] == pytest.approx(12e-6)
    with pytest.raises(KrailError, match="ff_hot: the two drain sweeps"):
        loopsize.unit_curves(SPEC, corner(), sweep(grid[:-1], [1e-6] * 4), sweep(grid, current))
    with pytest.raises(KrailError, match="does not reach 0.8 V"):
        loopsize.unit_curves(SPEC, corner(), sweep(grid[:2], [1e-6] * 2), sweep(grid[:2], current[:2]))


# the built size.json

def test_every_study_corner_carries_the_schema(size):
    loop = size["loop"]
    assert all(key in loop for key in STAGE)
    assert loop["k_boost"] == 4 and loop["k_overrange"] == 4
    assert [entry["name"] for entry in loop["corners"]] == NAMES
    for entry in loop["corners"]:
        assert all(key in entry for key in CORNER), entry["name"]
        assert all(key in entry["vtc"] for key in VTC), entry["name"]
        assert all(key in entry["tdc"] for key in TDC), entry["name"]
        assert all(key in entry["kick"] for key in KICK), entry["name"]
        assert len(entry["loads"]) == 2 * len(loopsize.LOADS)
        assert all(key in row for row in entry["loads"] for key in LOAD), entry["name"]
        levels = entry["vtc"]["levels_v"]
        assert len(levels) == 15 and levels == sorted(levels) and len(entry["vtc"]["lag_s"]) == 15
    signed = {entry["name"]: entry["signoff"] for entry in loop["corners"]}
    assert signed == {name: name in NAMES[:4] for name in NAMES}


def test_loop_equations_at_ff_hot_against_its_measured_figures(size):
    """H0 and G at ff_hot, 5 mA with boost, from the corner's own measured V_res, I_count and g_ds."""
    entry = next(entry for entry in size["loop"]["corners"] if entry["name"] == "ff_hot")
    cells = next(row for row in size["tdc"]["study_corners"] if row["name"] == "ff_hot")
    conditions = size["conditions"]
    fck, cload = conditions["fck_hz"], conditions["cload_f"]
    v_res = cells["v_res_v"]
    i_lsb = float(np.interp(0.8, entry["vout_v"], entry["i_vgl_a"]))
    i_count = i_lsb / 2
    gds = 5e-3 / i_lsb * entry["gds_lsb_s"]
    row = next(row for row in entry["loads"] if row["boost"] and math.isclose(row["load_a"], 5e-3))
    assert entry["tdc"]["v_res_v"] == v_res and entry["i_count_a"] == pytest.approx(i_count, rel=1e-9)
    assert row["h0_rad_s"] == pytest.approx(fck * 4 * i_count / (v_res * gds), rel=1e-6)
    assert row["cycle_gain"] == pytest.approx(i_count * 4 / (fck * cload * v_res), rel=1e-6)
    plain = next(row for row in entry["loads"] if not row["boost"] and math.isclose(row["load_a"], 5e-3))
    assert plain["cycle_gain"] == pytest.approx(row["cycle_gain"] / 4, rel=1e-9)


def test_drain_sweep_at_vgl_against_the_replica_unit_curve(size):
    """The LSB's current at the nominal output with its gate at krail_vgl's VGL, run twice: in the loop's drain
    sweep and in the replica's own deck with the amplifier holding VGL."""
    for entry in size["loop"]["corners"]:
        replica = loopsize.replica_point(size["vgl"]["corners"], entry)
        curve = dict((round(drain, 6), current) for drain, current in replica["lsb_curve"])
        at = entry["vout_v"].index(0.8)
        assert entry["i_vgl_a"][at] == pytest.approx(curve[0.8], rel=0.03), entry["name"]
        assert entry["vgl_v"] == replica["vgl"]


def test_study_corners_are_characterised_beside_the_signed_off_ones(size):
    extra = ["ff_hot", "sf", "fs"]
    assert [row["name"] for row in size["vtc"]["study_end_to_end"]] == extra
    assert [row["name"] for row in size["tdc"]["study_corners"]] == extra
    assert [row["name"] for row in size["vgl"]["decoupling"]["study_corners"]] == extra
    low, high = size["tdc"]["window_v"]
    for row in size["tdc"]["study_corners"]:
        inside = low <= row["v_res_v"] <= high
        assert inside or any(row["name"] in miss and "V_res" in miss for miss in size["tdc"]["misses"])


# the loop study's settling time

def record(lows, highs, means):
    return model.Record(*(np.asarray(values, float) for values in (means, lows, highs, means, means, means)))


def test_settle_time_just_inside_and_outside_the_band():
    period = 100e-9
    loop = SimpleNamespace(fck=1 / period)
    base = [0.8] * 40
    late = list(base)
    late[10] = 0.8 - 0.0101
    inside = list(base)
    inside[10] = 0.8 - 0.0099
    seconds, _ = study.settle_time(record([late, inside], [base, base], [base, base]), np.zeros(2), loop)
    assert seconds[0] == pytest.approx(11 * period)
    assert seconds[1] == 0.0

