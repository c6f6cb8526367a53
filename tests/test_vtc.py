import json
from pathlib import Path

import pytest

from krail.cells import vtc
from krail.errors import KrailError

ROOT = Path(__file__).resolve().parents[1]


def rising(low, high):
    step = (high - low) / 31
    return {code: low + step * code for code in range(32)}


def test_trim_range_just_short_is_refused():
    assert vtc.check_trim(rising(0.69, 0.91)) == pytest.approx((0.69, 0.91))
    with pytest.raises(KrailError, match="short of 0.7"):
        vtc.check_trim(rising(0.7001, 0.91))
    with pytest.raises(KrailError, match="short of 0.9"):
        vtc.check_trim(rising(0.69, 0.8999))


def test_monotonic_in_both_orders():
    balances = rising(0.69, 0.91)
    balances[20] = balances[19]
    with pytest.raises(KrailError, match="codes \\[20\\]"):
        vtc.check_trim(balances)
    reordered = dict(reversed(list(rising(0.69, 0.91).items())))
    assert vtc.check_trim(reordered) == pytest.approx((0.69, 0.91))
    falling = {code: 0.91 - (0.91 - 0.69) / 31 * code for code in range(32)}
    with pytest.raises(KrailError, match="does not rise"):
        vtc.check_trim(falling)
    with pytest.raises(KrailError, match="expected 0 to 31"):
        vtc.check_trim({code: 0.7 + code for code in range(31)})


def test_mid_code_ratio_is_one_and_codes_step_evenly():
    sizes = vtc.SIZES
    assert vtc.ratio(sizes, vtc.mid_code()) == pytest.approx(1.0)
    steps = {round(vtc.ratio(sizes, code + 1) - vtc.ratio(sizes, code), 9) for code in range(31)}
    assert steps == {0.25 / sizes["ramp_units"]}
    with pytest.raises(KrailError):
        vtc.ratio(sizes, 32)


def test_slope_and_balance_against_hand_calculations(built, tmp_path):
    """IM2 over the ramp node's capacitance, and Eq. (1), against what krail size dldo simulated at tt."""
    build = built
    result = json.loads((build / "size.json").read_text())["vtc"]
    tt = next(corner for corner in result["corners"] if corner["name"] == "tt")

    # 1 uA times 3 times 16 / 5 is 9.6 uA; 10 um square at 1.5 fF/um2 is 0.15 pF, and the pair's gate
    # (12 um2 at about 6 fF/um2) and the drains of 20 units of 6 um (about 3 fF each) add 0.13 pF
    hand_slope = 9.6e-6 / (10 * 10 * 1.5e-15 + 40 * 40e-18 + 0.13e-12)
    assert tt["slope_v_s"] == pytest.approx(hand_slope, rel=0.3)
    assert tt["balance_mid_v"] == pytest.approx(0.8 * 1.0, abs=0.010)
    assert tt["crossing_s"] < tt["reach_s"] < 50e-9

    # end to end: Eq. (1) at the mid code within 10 mV, and the time gain near the ramp's C/I
    whole = next(row for row in result["end_to_end"] if row["name"] == "tt" and row["vin"] == 1.32)
    assert whole["balance_mid_v"] == pytest.approx(0.8, abs=0.010)
    assert whole["time_gain_s_per_v"] == pytest.approx(whole["ramp_gain_s_per_v"], rel=0.2)
    assert whole["time_gain_s_per_v"] == pytest.approx(1 / tt["slope_v_s"], rel=0.3)
    assert 0 < whole["crossing_s"] < 50e-9

    netlist = vtc.build(build / "size.json", tmp_path)
    text = netlist.read_text()
    assert text.count("sg13_lv_pmos w=6u l=3u") == 5 + 1 + 16 + 12 + 3 + 7
    assert ".subckt krail_vtc VIN VSS VREF VOUT IBIAS CK SLEEP TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] PHI_REF PHI_OUT" in text


def gains(**ratios):
    return [{"name": name, "vin": 1.0, "ratio_min": low, "ratio_max": high} for name, (low, high) in ratios.items()]


def test_time_gain_just_inside_and_outside_the_limit():
    worst, misses = vtc.judge_gain(gains(tt=(0.801, 1.199)))
    assert misses == []
    for low, high in ((0.799, 1.0), (1.0, 1.201)):
        worst, misses = vtc.judge_gain(gains(tt=(low, high)))
        assert [row["name"] for row in misses] == ["tt"]


def test_worst_time_gain_in_both_orders():
    rows = gains(tt=(0.95, 1.05), ss_cold=(0.9, 1.35), ff_cold=(0.7, 1.1))
    for order in (rows, rows[::-1]):
        worst, misses = vtc.judge_gain(order)
        assert worst["name"] == "ss_cold"
        assert sorted(row["name"] for row in misses) == ["ff_cold", "ss_cold"]


def test_garbled_time_gains_fail():
    with pytest.raises(KrailError, match="no end-to-end"):
        vtc.judge_gain([])
    with pytest.raises(KrailError, match="ratio_max"):
        vtc.judge_gain([{"name": "tt", "ratio_min": 1.0, "ratio_max": float("nan")}])
    with pytest.raises(KrailError, match="ratio_min"):
        vtc.judge_gain([{"name": "tt", "ratio_max": 1.0}])


def test_trim_deck_is_written_from_the_sizes():
    assert (ROOT / vtc.TRIM_DECK).read_text() == vtc.trim_deck(vtc.SIZES)
    periods, starts = vtc.trim_sequence(vtc.SIZES)
    codes = [code for code, _ in periods[vtc.WARM_PERIODS:]]
    assert sorted(set(codes)) == list(range(32))
    # one bit changes between codes, so the bias settles from a small step
    changes = [bin(a ^ b).count("1") for a, b in zip(codes, codes[1:]) if a != b]
    assert set(changes) == {1}

    # every measured period sits at its code and at Eq. (1) 60, 20 mV below and 20 mV above
    for index, start in enumerate(starts):
        code = vtc.gray(index)
        assert periods[start - 1][0] == code
        for point, offset in enumerate(vtc.TRIM_OFFSETS):
            level = periods[start + point]
            assert level == (code, pytest.approx(0.8 * vtc.ratio(vtc.SIZES, code) + offset))


def test_missing_or_garbled_size_json_fails(tmp_path):
    with pytest.raises(KrailError, match="no such file"):
        vtc.build(tmp_path / "size.json", tmp_path)
    (tmp_path / "size.json").write_text("{")
    with pytest.raises(KrailError, match="not a size.json"):
        vtc.build(tmp_path / "size.json", tmp_path)
    (tmp_path / "size.json").write_text(json.dumps({"vtc": {"sizes": {"unit_w": 2.0}}}))
    with pytest.raises(KrailError, match="lack"):
        vtc.build(tmp_path / "size.json", tmp_path)


def test_mismatch_against_a_hand_calculation():
    # mirror: sqrt(2) * hypot(17 * 2.2 mV, 0.33 %) / sqrt(16 units of 18 um2), times 3 and 0.8 V
    parts = vtc.mismatch(vtc.SIZES)
    mirror = 3 * 0.8 * 2**0.5 * ((17 * 2.2e-3) ** 2 + 0.0033**2) ** 0.5 / 288**0.5
    assert parts["mirror"] == pytest.approx(mirror, rel=1e-6)
    # pair: sqrt(2) * 3.9 mV / sqrt(12 um2) for each comparator, sqrt(2) for the two
    pair = 3 * 2**0.5 * 2**0.5 * 3.9e-3 / 12**0.5
    assert pair < parts["comparators"] < 2 * pair


def test_crossings_refuse_a_missing_or_foreign_netlist(tmp_path):
    with pytest.raises(KrailError, match="no netlist"):
        vtc.crossings(tmp_path / "none.spice", tmp_path)
    other = tmp_path / "other.spice"
    other.write_text(".subckt krail_passarray VIN VOUT\n.ends\n")
    with pytest.raises(KrailError, match="no subcircuit krail_vtc"):
        vtc.crossings(other, tmp_path)


def test_study_corners_run_the_gain_bench_at_their_own_vin(built):
    size = json.loads((built / "size.json").read_text())
    rows = size["vtc"]["study_end_to_end"]
    assert [(row["name"], row["vin"]) for row in rows] == [("ff_hot", 1.32), ("sf", 1.2), ("fs", 1.2)]
    _, misses = vtc.judge_gain(rows)
    for row in misses:
        assert any(miss.startswith(f"{row['name']} at VIN") for miss in size["vtc"]["end_to_end_misses"])
    for row in rows:
        levels = row["levels_v"]
        order = sorted(range(len(levels)), key=lambda k: levels[k])
        entry = next(entry for entry in size["loop"]["corners"] if entry["name"] == row["name"])
        assert entry["vtc"]["levels_v"] == [levels[k] for k in order]
        assert entry["vtc"]["lag_s"] == [row["lag_s"][k] for k in order]
        assert entry["vtc"]["time_gain_s_per_v"] == row["time_gain_s_per_v"]
