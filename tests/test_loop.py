import json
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


@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_one_lsb_step(corner):
    options = quiet(replica="fixed")
    code = model.code_for(LOOP, CORNERS[corner], options, SIZE["conditions"]["iload_min_a"])
    load = code * unit(corner, options, LOOP.vref)
    record = one(corner, options, code + 1, LOOP.vref, load)

    expected = unit(corner, options, LOOP.vref) * PERIOD / SIZE["conditions"]["cload_f"]
    assert record.high[0, 0] - LOOP.vref == pytest.approx(expected, rel=0.02)

    # no count, the sample being inside the dead band
    assert record.sample[0, 0] - LOOP.vref < LOOP.v_res
    assert record.code[0, 0] == code + 1


@pytest.mark.parametrize("side", [1, -1])
def test_dead_band(side):
    options = quiet()
    vout = 0.8

    # output below the reference counts up
    for share, counts in ((0.99, 0), (1.01, 1)):
        loop = replace(LOOP, vref=vout + side * share * LOOP.v_res)
        record = parked("tt", options, 100, vout, loop=loop)
        assert record.code[0, 0] == 100 + side * counts

    loop = replace(LOOP, vref=vout + side * 0.99 * LOOP.v_res)
    assert parked("tt", quiet(dead_band=False), 100, vout, loop=loop).code[0, 0] == 100 + side


@pytest.mark.parametrize("boost, dither, gain", [(True, False, LOOP.k_overrange), (False, False, 1),
                                                 (True, True, LOOP.k_overrange)])
def test_overrange_above_reach(boost, dither, gain):
    record = one("tt", quiet(boost=boost, dither=dither), 256, CORNERS["tt"].vin)
    assert np.isnan(record.sample[0, 0])
    assert record.code[0, 0] == 256 - LOOP.n_max * gain


def test_overrange_below_low_detector():
    assert one("tt", quiet(boost=True), 0, 0.2).code[0, 0] == LOOP.n_max * LOOP.k_overrange
    assert one("tt", quiet(), 0, 0.2).code[0, 0] == LOOP.n_max
    assert parked("tt", quiet(), 10, 0.2).code[0, 0] == 10 + LOOP.n_max
    assert parked("tt", quiet(low_detect=False), 10, 0.2).code[0, 0] == 10 - LOOP.n_max


def test_startup_locks_without_low_detector():
    light = SIZE["conditions"]["iload_min_a"]
    record = one("tt", quiet(boost=True, low_detect=False), 0, 0.0, light, cycles=20)
    assert np.all(record.code == 0)
    assert record.high.max() < LOOP.low_detect

    record = one("tt", model.chosen(SIZE, noise=False), 0, 0.0, light, cycles=2)
    assert record.code[0, 0] == LOOP.n_max * LOOP.k_overrange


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
    with pytest.raises(KrailError, match="lacks a loop figure"):
        model.from_size(without)

    size = json.loads(json.dumps(SIZE))
    del size["loop"]["n_max"]
    with pytest.raises(KrailError, match="lacks a loop figure"):
        model.from_size(size)


@pytest.mark.parametrize("where", [0, 7])
def test_garbled_unit_curve(where):
    size = json.loads(json.dumps(SIZE))
    grid = size["loop"]["corners"][1]["vout_v"]
    grid[where + 1] = grid[where]
    with pytest.raises(KrailError, match="unit curve of ss_hot is garbled"):
        model.from_size(size)


def test_short_replica_curve():
    size = json.loads(json.dumps(SIZE))
    del size["loop"]["corners"][1]["i_vgl_a"][-3:]
    with pytest.raises(KrailError, match="unit curve of ss_hot is garbled"):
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
