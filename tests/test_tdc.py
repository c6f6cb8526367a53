import importlib.util
import json
import math
from pathlib import Path

import pytest

from krail.cells import tdc, tdc_bench, tdc_size, tdcskew
from krail.errors import KrailError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tdc"


def post():
    spec = importlib.util.spec_from_file_location("tdcrange_post", ROOT / "benches" / "tdcrange_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row(name, v_res, vin=1.0):
    return {"name": name, "vin": vin, "v_res_v": v_res}


# V_res window

def test_window_is_the_loops_v_res_and_spread():
    low, high = tdc_size.window(6.4e-3, 0.2)
    assert low == pytest.approx(5.12e-3) and high == pytest.approx(7.68e-3)


@pytest.mark.parametrize("v_res", [5.11e-3, 7.69e-3])
def test_v_res_just_outside_the_window_is_a_miss(v_res):
    rows = [row("tt", 6.4e-3), row("ss_cold", v_res), row("ff_cold", 6.0e-3)]
    _, _, misses = tdc_size.judge_window(rows, 5.12e-3, 7.68e-3)
    assert len(misses) == 1 and "ss_cold" in misses[0]


def test_v_res_just_inside_the_window_passes():
    rows = [row("tt", 5.13e-3), row("ss_cold", 7.67e-3)]
    assert tdc_size.judge_window(rows, 5.12e-3, 7.68e-3)[2] == []


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corners_are_picked_in_either_order(order):
    rows = [row("tt", 6.4e-3), row("ss_cold", 7.5e-3), row("ff_cold", 5.5e-3)][::order]
    least, most, _ = tdc_size.judge_window(rows, 5.12e-3, 7.68e-3)
    assert least["name"] == "ff_cold" and most["name"] == "ss_cold"


def test_no_rows_fail():
    with pytest.raises(KrailError):
        tdc_size.judge_window([], 5.12e-3, 7.68e-3)


# the VTC's gain between measured VIN

def test_gain_is_interpolated_between_measured_vin_and_never_extrapolated():
    rows = [{"name": "tt", "vin": 1.0, "g": 34.0}, {"name": "tt", "vin": 1.32, "g": 26.0}]
    assert tdc_size.interpolated(rows, "tt", 1.2, "g") == pytest.approx(34.0 - 8.0 * 0.2 / 0.32)
    assert tdc_size.interpolated(rows, "tt", 1.32, "g") == pytest.approx(26.0)
    with pytest.raises(KrailError, match="not around 1.4"):
        tdc_size.interpolated(rows, "tt", 1.4, "g")
    with pytest.raises(KrailError):
        tdc_size.interpolated(rows, "ss_cold", 1.0, "g")


# the picks

def test_sink_pick_centres_v_res():
    gains = {"a": 30e-9 / 1e-3, "b": 40e-9 / 1e-3}
    # T_res falls as 1/n from 6 mV x gain at 20 units
    candidates = {n: {p: 6.27e-3 * g * 20 / n for p, g in gains.items()} for n in (16, 20, 24)}
    assert tdc_size.pick_sink(candidates, gains, 5.12e-3, 7.68e-3) == 20


def test_first_pass_of_the_train():
    widths = [100e-12, 150e-12, 200e-12, 250e-12]
    levels = {"pass0": 0.0, "pass1": 0.1, "pass2": 1.1, "pass3": 1.2}
    assert tdc_size.first_pass(levels, widths, 1.2, "tt") == 2
    with pytest.raises(KrailError, match="narrowest"):
        tdc_size.first_pass({"pass0": 1.2, "pass1": 1.2, "pass2": 1.2, "pass3": 1.2}, widths, 1.2, "tt")
    with pytest.raises(KrailError, match="no pulse"):
        tdc_size.first_pass({k: 0.0 for k in levels}, widths, 1.2, "tt")
    with pytest.raises(KrailError, match="dies"):
        tdc_size.first_pass(dict(levels, pass3=0.0), widths, 1.2, "tt")


def test_entry_pick_brings_the_count_rule_to_floor():
    rows = [{"tau_s": 400e-12, "offset_s": 250e-12, "t_res_s": 200e-12,
             "trim_s": [0.0, 70e-12, 140e-12, 210e-12, 280e-12, 350e-12, 420e-12]}]
    assert tdc_size.pick_entry(rows) == 2


# the structural netlist

def test_ring_has_eight_cells_with_one_skew_cell():
    text = "\n".join(tdc.tdc(tdc.DELAYS).lines())
    ring = [line for line in text.splitlines() if line[:2] == "xr" and line[2].isdigit()]
    assert len(ring) == 8
    assert sum(tdcskew.NAME in line for line in ring) == 1
    assert "xr0 p0 entry p7 clrb" in text


def test_chain_needs_a_cell():
    with pytest.raises(ValueError):
        tdc.chain("x", "sg13g2_buf_1", "a", "b", 0)


def test_missing_delays_fail(tmp_path):
    path = tmp_path / "size.json"
    path.write_text(json.dumps({"tdc": {"delays": {"entry_cells": 1}}, "tdcskew": {"sizes": tdcskew.SIZES}}))
    with pytest.raises(KrailError, match="lack"):
        tdc.read(path)
    path.write_text("{not json")
    with pytest.raises(KrailError):
        tdc.read(path)


# the tdcrange bench

def test_committed_deck_is_the_generators():
    assert (ROOT / "benches" / "tdcrange.sp").read_text() == tdc_bench.deck()


def test_post_reads_a_table_and_refuses_a_garbled_one(tmp_path):
    module = post()
    good = CASES / "tdcrange.txt"
    table = module.read_table(good, len(tdc_bench.cases()))
    assert len(table) == len(tdc_bench.cases())
    bad = tmp_path / "tdcrange.txt"
    bad.write_text(good.read_text().replace("Index", "Inbox"))
    with pytest.raises(module.BenchError):
        module.read_table(bad, len(tdc_bench.cases()))
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in good.read_text().splitlines() if not line.startswith("5\t")))
    with pytest.raises(module.BenchError):
        module.read_table(short, len(tdc_bench.cases()))
    with pytest.raises(module.BenchError):
        module.read_table(tmp_path / "none.txt", 3)


def level_rows(counts, busy=(), up=None):
    cases = tdc_bench.cases()
    rows = []
    for k, case in enumerate(cases):
        rows.append({"taken": counts[k], "ideal": counts[k], "busy_at": 1.0 if k in busy else 0.0,
                     "boost_at": 0.0, "up_at": 1.0 if (case.dt_ns or 0) > 0 else 0.0,
                     "ref_at": 0.0 if case.ref_ns is None else 1.0, "out_at": 0.0 if case.out_ns is None else 1.0})
    return cases, rows


def expected_counts(t_res, n_max):
    return [min(n_max, math.floor(abs(case.dt_ns or 0) * 1e-9 / t_res)) for case in tdc_bench.cases()]


def test_hand_count_matches_and_a_factor_of_two_is_caught():
    module = post()
    t_res = 0.15e-9
    counts = expected_counts(t_res, 4)
    cases, rows = level_rows(counts)
    figures = module.judge(cases, rows, t_res, 5e-9, 4)
    assert figures["count_error"] == 0 and figures["saturated"] == 1 and figures["direction"] == 1
    # the counts of a T_res twice as long lie two counts off at 0.5 ns
    halved = expected_counts(2 * t_res, 4)
    cases, rows = level_rows(halved)
    assert module.judge(cases, rows, t_res, 5e-9, 4)["count_error"] >= 2


def test_swapped_sense_is_caught():
    module = post()
    counts = expected_counts(0.2e-9, 4)
    cases, rows = level_rows(counts)
    for r in rows:
        r["up_at"] = 1.0 - r["up_at"]
    assert module.judge(cases, rows, 0.2e-9, 5e-9, 4)["direction"] == 0


def test_saturation_takes_busy_or_n_max():
    module = post()
    counts = expected_counts(0.2e-9, 4)
    cases, rows = level_rows(counts)
    over = [k for k, case in enumerate(cases) if case.dt_ns and abs(case.dt_ns) >= 10]
    for k in over:
        rows[k]["taken"] = 1
    assert module.judge(cases, rows, 0.2e-9, 5e-9, 4)["saturated"] == 0
    for k in over:
        rows[k]["busy_at"] = 1.0
    assert module.judge(cases, rows, 0.2e-9, 5e-9, 4)["saturated"] == 1


def test_late_disagreement_is_caught():
    module = post()
    counts = expected_counts(0.2e-9, 4)
    cases, rows = level_rows(counts)
    late = next(k for k, case in enumerate(cases) if case.label.startswith("late"))
    rows[late]["ideal"] = rows[late]["taken"] + 1
    assert module.judge(cases, rows, 0.2e-9, 5e-9, 4)["late_agree"] == 0


def test_characterisation_must_name_the_corner():
    module = post()
    size = {"tdc": {"n_max": 4, "corners": [{"name": "tt", "vin": 1.2, "t_res_s": 2e-10, "boost_s": 1e-9,
                                             "tau_s": 4e-10, "time_gain_s_per_v": 3e-8}]}}
    assert module.characterised(size, "tt", 1.2)[1] == 4
    with pytest.raises(module.BenchError):
        module.characterised(size, "tt", 1.0)
    with pytest.raises(module.BenchError):
        module.characterised({"tdc": {}}, "tt", 1.2)
    size["tdc"]["corners"][0]["t_res_s"] = "fast"
    with pytest.raises(module.BenchError):
        module.characterised(size, "tt", 1.2)


def test_shrink_is_read_once_and_refused_when_garbled(tmp_path):
    module = post()
    path = tmp_path / "turns.txt"
    path.write_text("shrink = 1.900000e-10\n")
    assert module.read_shrink(path) == pytest.approx(1.9e-10)
    # V_res of the extracted cell against a hand figure: 190 ps over 30 ps/mV is 6.33 mV
    assert module.read_shrink(path) / 3e-8 == pytest.approx(6.333e-3, rel=1e-3)
    for text in ("", "shrink = fast\n", "shrink = -1e-10\n", "shrink = 1e-10\nshrink = 2e-10\n"):
        path.write_text(text)
        with pytest.raises(module.BenchError):
            module.read_shrink(path)


def test_unreadable_shrink_leaves_v_res_unprinted(tmp_path):
    import subprocess
    import sys

    (tmp_path / "tdcrange.txt").write_text((CASES / "tdcrange.txt").read_text())
    (tmp_path / "turns.txt").write_text("shrink = -1e-8\n")
    size = {"tdc": {"n_max": 4, "corners": [{"name": "tt", "vin": 1.2, "t_res_s": 1.89e-10, "boost_s": 1.4e-9,
                                             "tau_s": 4.3e-10, "time_gain_s_per_v": 2.86e-8}]}}
    (tmp_path / "size.json").write_text(json.dumps(size))
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
           "KRAIL_SIZE_JSON": str(tmp_path / "size.json"), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "tdcrange_post.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "count_error = 0" in done.stdout and "v_res" not in done.stdout
    assert "v_res not measured" in done.stderr
    (tmp_path / "turns.txt").write_text("shrink = 1.218e-10\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "tdcrange_post.py")], env=env,
                          capture_output=True, text=True)
    assert "v_res = 0.00425874" in done.stdout
    env["SIGNOFF_CORNER"] = "ff_cold"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "tdcrange_post.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode == 1


# turns that fit and the study points

def test_count_room_and_turns_against_a_hand_calculation():
    # 50 ns less a 30 ns crossing, 0.2 ns of trim, 0.3 ns of buffer and a 1 ns window leave 18.5 ns
    row = {"crossing_s": 30e-9, "buffer_s": 0.3e-9, "ring_period_s": 3.7e-9}
    assert tdc_size.count_room(row, 50e-9, 0.2e-9, 1e-9) == pytest.approx(18.5e-9)
    assert tdc_size.turns_that_fit(row, 50e-9, 0.2e-9, 1e-9) == 5
    assert tdc_size.turns_that_fit(dict(row, ring_period_s=3.701e-9), 50e-9, 0.2e-9, 1e-9) == 4


def characterised(**changes):
    row = {"name": "ff_hot", "vin": 1.32, "t_res_s": 140e-12, "offset_s": 300e-12, "tau_s": 350e-12,
           "trim_s": [0.0, 60e-12], "gate_rise_s": 0.3e-9, "gate_fall_s": 0.32e-9, "time_gain_s_per_v": 22e-9,
           "clear_s": 0.2e-9, "crossing_s": 20e-9, "buffer_s": 0.1e-9, "ring_period_s": 1.8e-9,
           "first_width_s": 0.4e-9}
    return dict(row, **changes)


DELAYS = {"entry_cells": 1, "boost_cells": 4, "ck_add_cells": 20}


def test_finish_against_a_hand_calculation():
    row = characterised()
    assert tdc_size.finish(row, DELAYS, 5e-9, 1e-9, 50e-9, 4) == []
    assert row["offset_s"] == pytest.approx(360e-12)
    assert row["dead_zone_s"] == pytest.approx(140e-12 + 360e-12 - 350e-12)
    assert row["v_taud_v"] == pytest.approx((1.2e-9 - 350e-12) / 22e-9)
    assert row["ck_add_rise_s"] == pytest.approx(6e-9)
    assert row["turns_fit"] == math.floor((50e-9 - 20e-9 - 60e-12 - 0.1e-9 - 1e-9) / 1.8e-9)


def test_finish_just_past_each_limit_is_a_miss():
    assert "before the sum settles" in " ".join(tdc_size.finish(characterised(), DELAYS, 6.001e-9, 1e-9, 50e-9, 4))
    late = tdc_size.finish(characterised(crossing_s=6.39e-9), DELAYS, 5e-9, 1e-9, 50e-9, 4)
    assert any("after the crossing" in miss for miss in late)
    assert any("below N_max = 17" in miss for miss in tdc_size.finish(characterised(), DELAYS, 5e-9, 1e-9, 50e-9, 17))
    far = tdc_size.finish(characterised(tau_s=500.1e-12), DELAYS, 5e-9, 1e-9, 50e-9, 4)
    assert len(far) == 1 and "more than one count" in far[0] and "ff_hot at 1.32 V" in far[0]


def test_study_points_need_their_turns_and_one_run_each():
    timing = {"study_turns": {}, "sizes": tdcskew.SIZES}
    corner = {"name": "sf", "process": "sf", "temp": 27.0, "vin": 1.2, "cap": "typ", "signoff": False}
    with pytest.raises(KrailError, match="sf: no turns of the sized ring at sf at 1.2 V"):
        tdc_size.study_decks(lambda point: "", timing, [corner])
    with pytest.raises(KrailError, match="0 characterisations for 1 study points"):
        tdc_size.characterise_study(None, timing, [corner], [], [], {})


def test_study_rows_in_the_built_sizing(built):
    timing = json.loads((built / "size.json").read_text())["tdc"]
    rows = timing["study_corners"]
    assert [(row["name"], row["vin"], row["signoff"]) for row in rows] == [
        ("ff_hot", 1.32, False), ("sf", 1.2, False), ("fs", 1.2, False)]
    low, high = timing["window_v"]
    for row in rows:
        assert row["v_res_v"] == pytest.approx(row["t_res_s"] / row["time_gain_s_per_v"])
        assert (low <= row["v_res_v"] <= high) or any(tdc_size.label(row) in miss for miss in timing["misses"])
