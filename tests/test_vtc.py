import json
from pathlib import Path

import pytest

from krail import vtc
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
    """IM2 over C1 and Eq. (1), against the ramps that krail size dldo simulated at tt."""
    build = built
    result = json.loads((build / "size.json").read_text())["vtc"]
    tt = next(corner for corner in result["corners"] if corner["name"] == "tt")

    # 1 uA times 3 times 16 / 4 is 12 uA; 18 um square at 1.5 fF/um2 is 0.49 pF
    hand_slope = 12e-6 / (18 * 18 * 1.5e-15 + 72 * 40e-18)
    assert tt["slope_v_s"] == pytest.approx(hand_slope, rel=0.15)
    assert tt["balance_mid_v"] == pytest.approx(0.8 * 1.0, abs=0.010)
    assert tt["crossing_s"] < tt["reach_s"] < 50e-9

    netlist = vtc.build(build / "size.json", tmp_path)
    text = netlist.read_text()
    assert text.count("sg13_lv_pmos w=2u l=4u") == 4 + 16 + 12 + 4 + 2 + 1 + 2 + 1
    assert ".subckt krail_vtc VIN VSS VREF VOUT IBIAS CK SLEEP TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] PHI_REF PHI_OUT" in text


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
    # mirror: sqrt(2) * hypot(12 * 2.2 mV, 0.33 %) / sqrt(128 um2), times 3 and 0.8 V
    parts = vtc.mismatch(vtc.SIZES)
    mirror = 3 * 0.8 * 2**0.5 * ((12 * 2.2e-3) ** 2 + 0.0033**2) ** 0.5 / 128**0.5
    assert parts["mirror"] == pytest.approx(mirror, rel=1e-6)
    assert parts["total"] < 13e-3
