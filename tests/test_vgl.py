import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from krail.cells import vgl
from krail.errors import KrailError

ROOT = Path(__file__).resolve().parents[1]


def row(process, temp, vin, floor, signoff=None, vgl_v=0.3):
    return {"process": process, "temp": temp, "vin": vin, "signoff": signoff, "full_scale_floor_a": floor,
            "vgl": vgl_v}


def test_full_scale_just_under_the_load_is_refused():
    rows = [row("tt", 27.0, 1.2, 10.4e-3), row("sf", 125.0, 1.32, 10.0e-3 + 1e-9)]
    assert vgl.check_full_scale(rows, 10e-3)["process"] == "sf"
    rows[1]["full_scale_floor_a"] = 10e-3 - 1e-9
    with pytest.raises(KrailError, match="sf, 125 C, VIN 1.32 V"):
        vgl.check_full_scale(rows, 10e-3)
    with pytest.raises(KrailError, match="no corners"):
        vgl.check_full_scale([], 10e-3)


def test_worst_full_scale_in_both_orders():
    rows = [row("ff", -40.0, 1.32, 11.0e-3), row("ss", 125.0, 1.0, 10.2e-3), row("tt", 27.0, 1.2, 10.6e-3)]
    assert vgl.check_full_scale(rows, 10e-3)["process"] == "ss"
    assert vgl.check_full_scale(rows[::-1], 10e-3)["process"] == "ss"


def test_floor_follows_the_replica_only_where_it_regulates():
    held = {"sigma": 0.05, "i_target": 24e-6, "i_unit_vref": 24e-6}
    assert vgl.floor_current(held, 12e-3) == pytest.approx(12e-3 * 0.85)
    # VGL on VSS: the units carry their full drive, which a replica 3 sigma strong does not reach
    railed = {"sigma": 0.05, "i_target": 24e-6, "i_unit_vref": 20e-6}
    assert vgl.floor_current(railed, 11e-3) == pytest.approx(11e-3)


def test_rail_just_over_20_mV_is_refused_and_the_highest_is_taken_in_both_orders():
    rows = [row("ss", -40.0, 1.0, 11e-3, "ss_cold", 0.006), row("ss", 125.0, 1.0, 11e-3, "ss_hot", 0.0199),
            row("tt", 27.0, 1.2, 11e-3, "tt", 0.35), row("ss", 27.0, 1.0, 11e-3, None, 0.05)]
    assert vgl.check_rail(rows, ["ss", "fs"], 1.0)["signoff"] == "ss_hot"
    assert vgl.check_rail(rows[::-1], ["ss", "fs"], 1.0)["signoff"] == "ss_hot"
    rows[1]["vgl"] = 0.0201
    with pytest.raises(KrailError, match="20.1 mV above VSS at ss, 125 C"):
        vgl.check_rail(rows, ["ss", "fs"], 1.0)
    with pytest.raises(KrailError, match="no signed-off slow corner"):
        vgl.check_rail(rows, ["ss"], 1.32)


def test_boost_gain_against_the_hand_calculation():
    # 4 times 12 uA times 100 ns on 1 nF is 4.8 mV, against 5.12 mV
    assert vgl.boost_gain(24e-6, 100e-9, 1e-9, 5.12e-3) == pytest.approx(4.8e-3 / 5.12e-3)
    assert vgl.check_boost(25.5e-6, 100e-9, 1e-9, 5.12e-3) < 1
    with pytest.raises(KrailError, match="not below 1"):
        vgl.check_boost(25.7e-6, 100e-9, 1e-9, 5.12e-3)
    with pytest.raises(KrailError):
        vgl.boost_gain(24e-6, 100e-9, 1e-9, 0.0)


def test_decoupling_just_over_1_mV_or_one_period_is_refused():
    assert vgl.check_decoupling(0.999e-3, 90e-9, 100e-9) == pytest.approx(0.999e-3)
    with pytest.raises(KrailError, match="1.001 mV"):
        vgl.check_decoupling(1.001e-3, 90e-9, 100e-9)
    with pytest.raises(KrailError, match="101.0 ns"):
        vgl.check_decoupling(0.5e-3, 101e-9, 100e-9)


def size_file(tmp_path, sizes):
    path = tmp_path / "size.json"
    path.write_text(json.dumps({"vgl": {"sizes": sizes}}))
    return path


def test_missing_or_garbled_size_json_fails(tmp_path):
    with pytest.raises(KrailError):
        vgl.read_sizes(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"vgl": {"sizes": ')
    with pytest.raises(KrailError):
        vgl.read_sizes(garbled)
    sizes = dict(vgl.SIZES)
    assert vgl.read_sizes(size_file(tmp_path, sizes)) == sizes
    del sizes["cap_units"]
    with pytest.raises(KrailError, match="cap_units"):
        vgl.read_sizes(size_file(tmp_path, sizes))
    with pytest.raises(KrailError, match="sink_units"):
        vgl.read_sizes(size_file(tmp_path, {**vgl.SIZES, "sink_units": 20.5}))
    with pytest.raises(KrailError, match="pair_w"):
        vgl.read_sizes(size_file(tmp_path, {**vgl.SIZES, "pair_w": -1.0}))
    with pytest.raises(KrailError):
        vgl.read_sizes(size_file(tmp_path, {**vgl.SIZES, "pair_w": "wide"}))


def test_mismatch_coefficients_missing_or_garbled_fail(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KrailError, match="not found"):
        vgl.coefficients()
    (models / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(KrailError, match="lacks"):
        vgl.coefficients()
    (models / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = wide\n")
    with pytest.raises(KrailError, match="unparsed"):
        vgl.coefficients()


def test_sigma_against_pelgrom_by_hand():
    coefficients = {("pmos", "delvto"): 2.2e-3, ("pmos", "factuo"): 0.0033,
                    ("nmos", "delvto"): 3.9e-3, ("nmos", "factuo"): 0.005}
    op = {"gm_rep": 100e-6, "i_target": 25e-6, "gm_sink": 15e-6, "i_sink": 1e-6}
    # replica 0.44 x 0.13 um: 4 /V times 9.2 mV is 3.7 %, with 1.4 % of current factor;
    # diode and sink of 8 um2: 15 /V times 1.38 mV is 2.1 %, with 0.18 %
    replica = ((4 * 2.2e-3) ** 2 + 0.0033**2) / (0.44 * 0.13)
    sink = ((15 * 3.9e-3) ** 2 + 0.005**2) * (1 / 8 + 1 / (8 * 21))
    assert vgl.sigma(vgl.SIZES, op, coefficients) == pytest.approx((replica + sink) ** 0.5, rel=1e-6)
    assert 0.04 < vgl.sigma(vgl.SIZES, op, coefficients) < 0.05


def test_netlist_holds_the_sized_counts_and_the_loop_break():
    sizes = {**vgl.SIZES, "sink_units": 19, "cap_units": 40}
    text = vgl.netlist_text(sizes)
    assert text.count(" IBIAS VSS VSS sg13_lv_nmos") == 1 + 19 + sizes["tail_units"]
    assert sum(line.startswith("xcap") for line in text.splitlines()) == 40
    assert "xrep x VGL VIN VIN sg13_lv_pmos w=0.44u l=0.13u" in text
    opened = vgl.loop_text(sizes)
    assert ".subckt krail_vgl_open VIN VSS VREF IBIAS VGL G" in opened
    assert "xrep x G VIN VIN" in opened and "xrep x VGL" not in opened


def test_sized_replica_and_the_kick_against_q_over_c(built):
    result = json.loads((built / "size.json").read_text())["vgl"]
    assert result["misses"] is not None
    assert vgl.SINK_RANGE[0] <= result["sizes"]["sink_units"] <= vgl.SINK_RANGE[1]
    assert result["sizes"]["cap_units"] in vgl.CAP_CHOICES
    chosen = next(c for c in result["decoupling"]["candidates"] if c["cap_units"] == result["sizes"]["cap_units"])
    ff = next(figure for figure in chosen["corners"] if figure["signoff"] == "ff_cold")

    # the MSB's 32 units of 3.52 um at L 0.13 um hold about 90 fC between VIN and VGL, and the kick is
    # that charge on the decoupling, less what the amplifier takes back within the edge
    assert 50e-15 < ff["charge"] < 200e-15
    hand = vgl.hand_kick(ff["charge"], result["sizes"]["cap_units"], ff["cgg"])
    assert ff["vgl_step"] == pytest.approx(hand, rel=0.25)
    assert ff["vgl_step"] < hand


def test_lsb_rows_hold_the_sized_i_target(built):
    import tomllib

    result = json.loads((built / "size.json").read_text())["vgl"]
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "dldo.toml").read_text())["spec"]}
    for name, corner in (("vgl_lsb_tt", "tt"), ("vgl_lsb_ff", "ff_cold")):
        target = next(row["i_target"] for row in result["corners"] if row["signoff"] == corner)
        assert rows[name]["corners"] == [corner]
        assert rows[name]["min"] == pytest.approx(0.9 * target, abs=0.1e-6)
        assert rows[name]["max"] == pytest.approx(1.1 * target, abs=0.1e-6)


def test_loop_gain_against_the_kick_recovery(built):
    """A loop with VGL's capacitor as its dominant pole takes ln(kick / band) / (2 pi f_u) to come back."""
    import math

    result = json.loads((built / "size.json").read_text())["vgl"]
    chosen = next(c for c in result["decoupling"]["candidates"] if c["cap_units"] == result["sizes"]["cap_units"])
    ff = next(figure for figure in chosen["corners"] if figure["signoff"] == "ff_cold")
    loop = next(row for row in result["loop"] if row["signoff"] == "ff_cold")
    band = result["decoupling"]["settle_band_v"]
    hand = math.log(ff["vgl_step"] / band) / (2 * math.pi * loop["ugf"])
    assert ff["settle"] == pytest.approx(hand, rel=0.5)


def test_quiescent_budget_sums_the_measured_parts_only():
    from krail import size

    result = {"vtc": {"end_to_end": [{"supply_a": 50e-6}, {"supply_a": 54e-6}]},
              "vgl": {"supply": {"i_target": 25e-6, "amplifier_a": 7e-6}}}
    text = size.quiescent(result)
    # 54 + 26 + 7 measured against 61 + 24 + 5 planned
    assert "| sum of the measured parts only | 90 | 87.0 |" in text
    assert "| VTC (comparators, ramps and bias) | 61 | 54.0 |" in text
    assert "| controller and clock | 25 | logic and timing cells built, supply not measured |" in text
    assert "| gate drive | 8 | drivers built in the pass array, supply not measured |" in text
    assert "| total |" not in text
    result["vtc"]["end_to_end"].reverse()
    assert "| VTC (comparators, ramps and bias) | 61 | 54.0 |" in size.quiescent(result)
    with pytest.raises(KrailError, match="supply figure"):
        size.quiescent({"vtc": {"end_to_end": []}, "vgl": {}})
    with pytest.raises(KrailError, match="supply figure"):
        size.quiescent({"vtc": {"end_to_end": [{"supply_a": 50e-6}]}, "vgl": {"supply": {"i_target": 25e-6}}})


def test_kick_runs_only_where_the_loop_is_stable(built):
    result = json.loads((built / "size.json").read_text())["vgl"]
    for candidate in result["decoupling"]["candidates"]:
        if candidate["pm"] >= vgl.PHASE_MARGIN:
            assert len(candidate["corners"]) == 4 and candidate["dip_v"] > 0
        else:
            assert candidate["corners"] == [] and candidate["dip_v"] is None
            assert "the kick was not run" in candidate["miss"]


def kick(dip_q, settle):
    return SimpleNamespace(rows=[{"dip_q": dip_q, "charge": 2e-13, "vgl_level": 0.6, "vgl_peak": 0.607,
                                  "settle": settle, "vgl_step": 7e-3, "cgg": 2.4e-13}])


def test_study_kicks_just_past_the_limits_are_misses_with_their_corner():
    corners = [{"name": "ff_hot", "process": "ff", "temp": 125.0, "vin": 1.32},
               {"name": "sf", "process": "sf", "temp": 27.0, "vin": 1.2}]
    spec = SimpleNamespace(cload=1e-9, fck=10e6)

    def replica():
        return {"sizes": {"cap_units": 85}, "decoupling": {}, "misses": ["earlier"]}

    done = vgl.study_dips(spec, replica(), corners, [kick(0.999e-12, 90e-9), kick(0.5e-12, 99e-9)])
    assert done["misses"] == ["earlier"]
    assert [row["name"] for row in done["decoupling"]["study_corners"]] == ["ff_hot", "sf"]
    assert done["decoupling"]["study_corners"][0]["dip_v"] == pytest.approx(0.999e-3)
    done = vgl.study_dips(spec, replica(), corners, [kick(1.001e-12, 90e-9), kick(0.5e-12, 101e-9)])
    assert len(done["misses"]) == 3
    assert done["misses"][1].startswith("decoupling at ff_hot (ff, 125 C, VIN 1.32 V)") and "1.001 mV" in done["misses"][1]
    assert done["misses"][2].startswith("decoupling at sf") and "101.0 ns" in done["misses"][2]
    with pytest.raises(KrailError, match="1 MSB kicks for 2 study corners"):
        vgl.study_dips(spec, replica(), corners, [kick(0.5e-12, 50e-9)])


def test_loop_gain_decks_group_the_vin_of_one_process_and_temperature():
    grid = [{"process": p, "temp": t, "vin": v} for p in ("tt", "ff") for t in (-40.0, 125.0) for v in (1.0, 1.32)]
    groups = vgl.by_process_and_temp(list(reversed(grid)))
    assert [[(c["process"], c["temp"], c["vin"]) for c in group] for group in groups][0] == [
        ("ff", 125.0, 1.32), ("ff", 125.0, 1.0)]
    assert sorted(len(group) for group in groups) == [2, 2, 2, 2]

    spec = SimpleNamespace(library="cornerMOSlv", vout=0.8)
    sizes = dict(vgl.SIZES, cap_units=85)
    deck = vgl.loop_deck(spec, groups[0], sizes)
    assert deck.points == 2 and deck.text.count("ac dec 20 1k 1g") == 2
    assert "alter vin dc = 1.32" in deck.text and "alter vin dc = 1" in deck.text
    with pytest.raises(KrailError, match="one process and temperature"):
        vgl.loop_deck(spec, [grid[0], grid[2]], sizes)
