import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from krail import loopsize, study
from krail.errors import KrailError
from krail.models import loop as model

CASES = Path(__file__).parent / "cases" / "loop"
SIZE = model.load_size(CASES / "size.json")
LOOP, CORNERS = model.from_size(SIZE)
PERIOD = 1 / LOOP.fck


def entry_of(size, name):
    return next(entry for entry in size["loop"]["corners"] if entry["name"] == name)


def quiet(**changes):
    """the chosen loop without noise, boost, dither or the proportional kick"""
    return model.chosen(SIZE, **{"noise": False, "boost": False, "dither": False, "proportional": 0.0, **changes})


def unit(corner, options, vout):
    return model.unit_current(LOOP, CORNERS[corner], options, np.array([vout]))[0][0]


def one(corner, options, code, vout, load=0.0, cycles=1, loop=LOOP):
    return model.simulate(loop, CORNERS[corner], options, model.Load(start=np.array([load])), cycles, [code], [vout])


def parked(corner, options, code, vout, cycles=1, loop=LOOP):
    """a run whose load takes exactly what the code supplies at the start voltage"""
    return one(corner, options, code, vout, code * unit(corner, options, vout), cycles, loop)


def level_for(corner, lag):
    """the output level at which the measured VTC gives this lag, between 0.7 and 0.9 V"""
    part = corner.levels >= 0.7
    return float(np.interp(lag, corner.lags[part], corner.levels[part]))


@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_one_lsb_step(corner):
    options = quiet(replica="fixed")
    code = model.code_for(LOOP, CORNERS[corner], options, SIZE["conditions"]["iload_min_a"])
    load = code * unit(corner, options, LOOP.vref)
    record = one(corner, options, code + 1, LOOP.vref, load)

    expected = unit(corner, options, LOOP.vref) * PERIOD / SIZE["conditions"]["cload_f"]
    assert record.high[0, 0] - LOOP.vref == pytest.approx(expected, rel=0.02)

    # no count, the sample being inside the dead band
    assert record.sample[0, 0] - LOOP.vref < CORNERS[corner].v_res
    assert record.code[0, 0] == code + 1


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_dead_band(side, corner):
    options = quiet()
    here = CORNERS[corner]
    vout = 0.8
    centre = level_for(here, 0.0)

    # the output below the reference counts up; the edge of the dead band is the measured dead zone
    for share, counts in ((0.98, 0), (1.02, 1)):
        seen = level_for(here, -side * share * here.dead_zone)
        loop = replace(LOOP, vref=LOOP.vref + vout - seen)
        record = parked(corner, options, 100, vout, loop=loop)
        assert record.code[0, 0] == 100 + side * counts
    assert abs(centre - 0.8) < 1e-3

    seen = level_for(here, -side * 0.98 * here.dead_zone)
    loop = replace(LOOP, vref=LOOP.vref + vout - seen)
    assert parked(corner, quiet(dead_band=False), 100, vout, loop=loop).code[0, 0] == 100 + side


@pytest.mark.parametrize("boost, gain", [(True, 4), (False, 1)])
def test_boost_step_by_hand(boost, gain):
    # an error of 1.2 ns at tt is beyond tau_D and gives floor((1.2 - dead zone) / T_res) + 1 = 5 turns,
    # held at N_max = 4, so the counter moves by 4 counts times K_bst
    here = CORNERS["tt"]
    assert LOOP.k_boost == 4
    dt = 1.2e-9
    assert dt > here.taud
    turns = math.floor((dt - here.dead_zone) / here.t_res) + 1
    assert turns == 5
    loop = replace(LOOP, vref=LOOP.vref + 0.8 - level_for(here, -dt))
    record = parked("tt", quiet(boost=boost), 100, 0.8, loop=loop)
    assert record.code[0, 0] == 100 + min(turns, LOOP.n_max) * gain
    assert bool(record.boost[0, 0]) == boost


def test_code_lands_after_the_code_delay():
    # the count of the first period reaches the array at CK_ADD, the corner's code delay after CK rises
    here = CORNERS["ss_hot"]
    options = quiet()
    code = 100
    load = code * unit("ss_hot", options, 0.78)
    record = model.simulate(LOOP, here, options, model.Load(start=np.array([load])), 2, [code], [0.78],
                            record_wave=True)
    assert record.code[0, 0] > code
    slope = np.diff(record.wave[0])
    step = PERIOD / model.SUBSTEPS
    changed = model.SUBSTEPS + np.nonzero(np.abs(np.diff(slope[model.SUBSTEPS - 1:])) > 1e-6)[0][0]
    assert changed * step - PERIOD == pytest.approx(here.code_delay, abs=step)
    timing = next(entry for entry in SIZE["tdc"]["corners"] if entry["name"] == "ss_hot")
    assert here.code_delay == timing["ck_add_rise_s"]


def test_kick_charge_of_the_msb():
    # VGL's kick takes the measured dip's charge from 256 units switched on; a count of 16 LSB on 100 units
    # loses 100 * 16 / 256 ** 2 of it, which the output shows against a run without the kick
    here = CORNERS["tt"]
    options = quiet(boost=True)
    runs = []
    load = 100 * unit("tt", options, 0.75)
    for kick in (True, False):
        runs.append(model.simulate(LOOP, here, replace(options, kick=kick), model.Load(start=np.array([load])), 3,
                                   [100], [0.75], record_wave=True))
    after = runs[0].code[0, 0]
    assert after == 100 + LOOP.n_max * LOOP.k_boost
    end = 2 * model.SUBSTEPS - 1
    lost = (runs[1].wave[0, end] - runs[0].wave[0, end]) * LOOP.cload
    expected = after * here.kick_dip * (after - 100) / here.kick_units**2
    assert lost == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_kick_against_hand_calculation(name):
    # the dip's charge against the LSB's g_m times VGL's step and recovery, over 256 units
    entry = next(e for e in SIZE["loop"]["corners"] if e["name"] == name)
    kick = entry["kick"]
    tau = model.recovery(kick["vgl_step_v"], kick["settle_s"], kick["band_v"])
    hand = kick["lsb_units"] * entry["gm_lsb_s"] * kick["vgl_step_v"] * tau
    assert 0.6 < kick["dip_q_c"] / hand < 1.6


def test_recovery():
    assert model.recovery(0.01, 100e-9, 0.01 * math.exp(-2)) == pytest.approx(50e-9)
    assert model.recovery(0.0004, 100e-9, 0.0005) == 0.0
    assert model.recovery(0.01, 0.0, 0.0005) == 0.0


@pytest.mark.parametrize("boost, dither, gain", [(True, False, LOOP.k_overrange), (False, False, 1),
                                                 (True, True, LOOP.k_overrange)])
def test_overrange_above_reach(boost, dither, gain):
    record = one("tt", quiet(boost=boost, dither=dither), 256, CORNERS["tt"].vin)
    assert np.isnan(record.sample[0, 0])
    assert record.code[0, 0] == 256 - LOOP.n_max * gain


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_top_level_already_overranges(name):
    # PHI_OUT is taken as missing above the highest measured level, which must change no count
    here = CORNERS[name]
    turns = math.floor((here.count_room - here.lags[-1]) / here.ring)
    assert math.floor((here.lags[-1] - here.dead_zone) / here.t_res) + 1 > turns


def test_collapsed_output_counts_up():
    assert one("tt", quiet(boost=True), 0, 0.2).code[0, 0] == LOOP.n_max * LOOP.k_overrange
    assert one("tt", quiet(), 0, 0.2).code[0, 0] == LOOP.n_max
    assert parked("tt", quiet(), 10, 0.2).code[0, 0] == 10 + LOOP.n_max
    assert parked("tt", quiet(), 10, 0.0).code[0, 0] == 10 + LOOP.n_max


def test_startup_from_code_0():
    light = SIZE["conditions"]["iload_min_a"]
    record = one("tt", model.chosen(SIZE, noise=False), 0, 0.0, light, cycles=200)
    assert record.code[0, 0] == LOOP.n_max * LOOP.k_overrange
    assert abs(record.mean[0, -20:].mean() - LOOP.vref) < 0.01


def test_counter_saturates():
    top = 2**LOOP.bits - 1
    options = quiet(boost=True)
    low = one("ff_cold", options, 5, LOOP.vref + 0.1, cycles=3)
    assert np.all(low.code == 0)
    high = parked("ff_cold", options, top - 6, LOOP.vref - 0.1, cycles=3)
    assert np.all(high.code == top)


def test_counter_saturates_with_dither():
    # the dither unit sits beside the binary units, so the top code is the full array plus half an LSB
    top = 2**LOOP.bits - 1
    record = parked("ff_cold", quiet(boost=True, dither=True), top - 6, LOOP.vref - 0.1, cycles=3)
    assert np.all(record.code == top + 0.5)


def test_offset_and_scale_per_run():
    options = quiet()
    here = CORNERS["tt"]
    code = 100
    load = code * unit("tt", options, 0.8)
    offsets = np.array([0.0, 0.03, -0.03])
    record = model.simulate(LOOP, here, options, model.Load(start=np.full(3, load)), 1, np.full(3, code),
                            np.full(3, 0.8), offset=offsets)
    # the output 30 mV below an offset reference counts up, above it counts down
    assert record.code[0, 0] == code
    assert record.code[1, 0] > code > record.code[2, 0]

    record = model.simulate(LOOP, here, options, model.Load(start=np.full(2, load)), 1, np.full(2, code),
                            np.full(2, 0.8), scale=np.array([1.0, 1.1]))
    # 10 % more current charges C_L against the units' own g_ds
    gds = -model.unit_current(LOOP, here, options, np.array([0.8]))[1][0] * code * 1.1
    rise = 0.1 * load / gds * (1 - math.exp(-gds * PERIOD / LOOP.cload))
    assert record.high[1, 0] - record.high[0, 0] == pytest.approx(rise, rel=0.03)


def test_worst_picks():
    assert study.worst([3.0, 7.0, 5.0], ["a", "b", "c"]) == ("b", 7.0)
    assert study.worst([5.0, 7.0, 3.0], ["c", "b", "a"]) == ("b", 7.0)
    assert study.worst([3.0, 7.0, 5.0], ["a", "b", "c"], largest=False) == ("a", 3.0)
    assert study.worst([5.0, 7.0, 3.0], ["c", "b", "a"], largest=False) == ("a", 3.0)

    # ties
    assert study.worst([2.0, 2.0, 1.0], ["b", "a", "c"]) == ("a", 2.0)
    assert study.worst([2.0, 2.0, 1.0], ["a", "b", "c"]) == ("a", 2.0)
    assert study.worst([1.0, 1.0, 2.0], ["b", "a", "c"], largest=False) == ("a", 1.0)
    assert study.worst([1.0, 1.0], [5e-3, 4.6e-3]) == (4.6e-3, 1.0)

    for values, keys in (([], []), ([1.0], ["a", "b"]), ([1.0, 2.0], ["a"])):
        with pytest.raises(KrailError):
            study.worst(values, keys)


def test_efficiency():
    assert round(study.efficiency(80e-3, 15e-6), 2) == 99.98
    assert study.efficiency(1e-3, 0.0) == 100.0
    for load, quiescent in ((0.0, 15e-6), (-1e-3, 15e-6), (80e-3, -1e-6)):
        with pytest.raises(KrailError):
            study.efficiency(load, quiescent)


def test_ugf_limits():
    assert loopsize.ugf(1e5, 1e8, 1e9) == pytest.approx(1e5, rel=0.01)
    assert loopsize.ugf(1e8, 1e5, 1e12) == pytest.approx((1e8 * 1e5) ** 0.5, rel=0.02)
    assert loopsize.ugf(3e8, 2e4, 1e13) == pytest.approx((3e8 * 2e4) ** 0.5, rel=0.02)


def test_size_errors(tmp_path):
    with pytest.raises(KrailError, match="no such file"):
        model.load_size(tmp_path / "size.json")

    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"loop": {"corners": [')
    with pytest.raises(KrailError, match="not a size.json"):
        model.load_size(garbled)

    without = {key: value for key, value in SIZE.items() if key != "loop"}
    garbled.write_text(json.dumps(without))
    with pytest.raises(KrailError, match="not a size.json"):
        model.load_size(garbled)
    with pytest.raises(KrailError, match="lacks loop"):
        model.from_size(without)

    size = json.loads(json.dumps(SIZE))
    del size["loop"]["n_max"]
    with pytest.raises(KrailError, match="lacks loop.n_max"):
        model.from_size(size)


@pytest.mark.parametrize("key", ["vtc.lag_s", "vtc.time_gain_s_per_v", "vtc.crossing_s", "tdc.t_res_s",
                                 "tdc.dead_zone_s", "tdc.code_delay_s", "tdc.count_room_s", "tdc.ring_period_s",
                                 "kick.dip_q_c", "kick.settle_s", "vgl_v"])
def test_missing_measured_figure_is_named(key):
    size = json.loads(json.dumps(SIZE))
    entry = entry_of(size, "ff_cold")
    *path, last = key.split(".")
    for part in path:
        entry = entry[part]
    del entry[last]
    with pytest.raises(KrailError, match=f"lacks loop.corners.ff_cold.{key}$"):
        model.from_size(size)


@pytest.mark.parametrize("value", ["fast", None, float("nan"), True])
def test_garbled_measured_figure(value):
    size = json.loads(json.dumps(SIZE))
    entry_of(size, "tt")["tdc"]["t_res_s"] = value
    with pytest.raises(KrailError, match="loop.corners.tt.tdc.t_res_s is"):
        model.from_size(size)


def test_garbled_lag_curve():
    size = json.loads(json.dumps(SIZE))
    levels = entry_of(size, "tt")["vtc"]["levels_v"]
    levels[3] = levels[2]
    with pytest.raises(KrailError, match="lag curve of loop.corners.tt is garbled"):
        model.from_size(size)
    size = json.loads(json.dumps(SIZE))
    del entry_of(size, "tt")["vtc"]["lag_s"][-1]
    with pytest.raises(KrailError, match="lag curve of loop.corners.tt is garbled"):
        model.from_size(size)


@pytest.mark.parametrize("where", [0, 7])
def test_garbled_unit_curve(where):
    size = json.loads(json.dumps(SIZE))
    grid = entry_of(size, "ss_hot")["vout_v"]
    grid[where + 1] = grid[where]
    with pytest.raises(KrailError, match="unit curve of loop.corners.ss_hot is garbled"):
        model.from_size(size)


def test_short_replica_curve():
    size = json.loads(json.dumps(SIZE))
    del entry_of(size, "ss_hot")["i_vgl_a"][-3:]
    with pytest.raises(KrailError, match="unit curve of loop.corners.ss_hot is garbled"):
        model.from_size(size)


def test_ripple_worst_load():
    # without the dead band the light load rings far harder than the heavy one
    options = replace(study.MEASURES["replica"], noise=False)
    picks = []
    for loads in ([1e-3, 8e-3], [8e-3, 1e-3]):
        vpp, _, _ = study.ripple(LOOP, CORNERS["tt"], options, loads, settle=50, window=100)
        assert vpp[loads.index(1e-3)] > 2 * vpp[loads.index(8e-3)]
        picks.append((study.worst(vpp, loads), study.worst(vpp, loads, largest=False)))
    assert picks[0] == picks[1]
    assert picks[0][0][0] == 1e-3
    assert picks[0][1][0] == 8e-3


# study outputs

def seeded(folder):
    folder.mkdir()
    for name in ("results.json", "tables.rst", "ripple.png"):
        (folder / name).write_text(f"old {name}\n")
    return {path.name: path.read_text() for path in folder.iterdir()}


def test_missing_plot_module_fails_before_any_run(tmp_path, monkeypatch):
    real = study.importlib.util.find_spec
    monkeypatch.setattr(study.importlib.util, "find_spec",
                        lambda name, *rest: None if name.startswith("matplotlib") else real(name, *rest))

    def started(*args):
        raise AssertionError("the study read size.json before it checked its modules")

    monkeypatch.setattr(model, "load_size", started)
    old = seeded(tmp_path / "loop")
    with pytest.raises(KrailError, match=r"needs matplotlib; install the plot extra with pip install \"\.\[plot\]\""):
        study.run(CASES / "size.json", tmp_path / "loop")
    assert {path.name: path.read_text() for path in (tmp_path / "loop").iterdir()} == old
    study.needs(plots=False)


def test_outputs_stay_when_drawing_fails(tmp_path):
    old = seeded(tmp_path / "loop")

    def draw(folder):
        (folder / "results.json").write_text("new\n")
        (folder / "tables.rst").write_text("new\n")
        raise KrailError("plot failed")

    with pytest.raises(KrailError, match="plot failed"):
        study.publish(tmp_path / "loop", draw)
    assert {path.name: path.read_text() for path in (tmp_path / "loop").iterdir()} == old
    assert sorted(path.name for path in tmp_path.iterdir()) == ["loop"]


def test_outputs_replace_the_old_ones_together(tmp_path):
    seeded(tmp_path / "loop")

    def draw(folder):
        for name in ("results.json", "tables.rst", "ripple.png", "light.png"):
            (folder / name).write_text(f"new {name}\n")

    written = study.publish(tmp_path / "loop", draw)
    assert sorted(path.name for path in written) == ["light.png", "results.json", "ripple.png", "tables.rst"]
    assert all(path.read_text() == f"new {path.name}\n" for path in (tmp_path / "loop").iterdir())
    assert sorted(path.name for path in tmp_path.iterdir()) == ["loop"]


def test_a_study_that_writes_nothing_fails(tmp_path):
    old = seeded(tmp_path / "loop")
    with pytest.raises(KrailError, match="wrote nothing"):
        study.publish(tmp_path / "loop", lambda folder: None)
    assert {path.name: path.read_text() for path in (tmp_path / "loop").iterdir()} == old


def test_units_switched_on():
    # bits that go from off to on, the dither unit beside them; units that switch off do not count
    def on(before, after):
        return model.switched_on((np.array([before[0]]), np.array([before[1]])),
                                 (np.array([after[0]]), np.array([after[1]])))[0]

    assert on((255, False), (256, False)) == 256
    assert on((256, False), (255, False)) == 255
    assert on((100, False), (116, False)) == 16
    assert on((116, False), (100, False)) == 0
    assert on((7, False), (7, True)) == 1
    assert on((7, True), (7, False)) == 0
    assert on((511, True), (0, False)) == 0
