from pathlib import Path
from types import SimpleNamespace

import pytest

from krail import ngspice, size
from krail.cells import passarray
from krail.errors import KrailError


def stand_in():
    return SimpleNamespace(
        name="aon_0v8", kit="ihp-sg13g2", vin_min=1.0, vin_nominal=1.2, vin_max=1.32, vout=0.8, tolerance=0.025,
        iload_min=0.1e-3, iload_max=10e-3, cload=1e-9, esr=0.1, fck=10e6, fck_sleep=500e3, duty=0.5,
        tmin=-40.0, tnominal=27.0, tmax=125.0, library="cornerMOSlv", process_corners=["tt", "ss", "ff", "sf", "fs"],
        device="sg13_lv_pmos", bits=9, length=0.13e-6, unit_lsb=8, width_grid=20e-9, corners=[], rows=[],
        path=Path("specs/aon_0v8.toml"), sha256="0" * 64)


def linear(per_um):
    """made-up currents proportional to width, per_um[(process, temp)] in uA per um"""
    return lambda process, temp, vin, vd, width_nm: per_um[process, temp] * 1e-6 * width_nm / 1000


def window_of(per_um, drop=0.0):
    spec = stand_in()
    return passarray.bounds(spec, passarray.Array.of(spec), 440, linear(per_um), drop)


FLAT = {(process, temp): 60.0 for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-40.0, 27.0, 125.0)}


def test_array_counts():
    array = passarray.Array.of(stand_in())
    assert array.fine == (1, 2, 4)
    assert array.units == {3: 1, 4: 2, 5: 4, 6: 8, 7: 16, 8: 32}
    assert (array.lsb, array.halved().lsb) == (511, 383)


def test_check_width():
    window = window_of({**FLAT, ("ss", 125.0): 51.7, ("ss", -40.0): 54.9})
    low, high = window["low_um"], window["high_um"]
    assert low == pytest.approx(10e-3 / (511 * 51.7e-6))
    assert high == pytest.approx(10e-3 / (383 * 54.9e-6))

    with pytest.raises(KrailError, match="below the lower bound") as error:
        passarray.check_width(low - 0.001, window)
    assert "ss, 125 C" in str(error.value)
    with pytest.raises(KrailError, match="above the upper bound") as error:
        passarray.check_width(high + 0.001, window)
    assert "ss, -40 C" in str(error.value)
    for width in (low, low + 0.001, (low + high) / 2, high - 0.001, high):
        passarray.check_width(width, window)


def test_pick_rounds_up():
    window = {"low_um": 0.38, "high_um": 0.47, "low_case": {}, "high_case": {}}
    assert passarray.pick(window, 20) == 440
    window = {"low_um": 0.381, "high_um": 0.459, "low_case": {}, "high_case": {}}
    assert passarray.pick(window, 20) == 420


def test_worst_corner_in_both_orders():
    corners = [{"process": "ss", "temp": 125.0, "full_scale_low_a": 11.6e-3},
               {"process": "fs", "temp": 125.0, "full_scale_low_a": 13.1e-3},
               {"process": "ss", "temp": -40.0, "full_scale_low_a": 12.3e-3}]
    assert passarray.worst(corners, "full_scale_low_a")["temp"] == 125.0
    assert passarray.worst(corners[::-1], "full_scale_low_a")["process"] == "ss"
    assert passarray.worst(corners[::-1], "full_scale_low_a")["temp"] == 125.0


def test_lower_bound_takes_the_slowest_pmos():
    window = window_of({**FLAT, ("fs", 27.0): 50.0, ("sf", 125.0): 40.0, ("ss", -40.0): 55.0})
    assert (window["low_case"]["process"], window["low_case"]["temp"]) == ("fs", 27.0)
    assert window["low_um"] == pytest.approx(10e-3 / (511 * 50e-6))


def test_empty_window_gives_both_bounds():
    window = window_of({**FLAT, ("ss", 125.0): 40.0, ("ss", -40.0): 70.0})
    with pytest.raises(KrailError, match="no LSB width fits") as error:
        passarray.pick(window, 20)
    message = str(error.value)
    assert f"{window['low_um']:.3f} um" in message and f"{window['high_um']:.3f} um" in message
    assert "ss, 125 C" in message and "ss, -40 C" in message


def test_unsettled_point_fails():
    row = {"vin": 1.0, "vd": 0.775, "v_source": 0.0, "v_drain": 0.0, "ids": 0.0, "gm": 0.0, "gds": 1e-9}
    result = ngspice.Result(None, Path("build/runs/size/abc"), [row], False, 0.1)
    with pytest.raises(KrailError, match="unsettled operating point in build/runs/size/abc"):
        size.points(stand_in(), "ss", 125.0, 440, result)


def test_lsb_current_at_ss_hot(tmp_path):
    spec = stand_in()
    result, = ngspice.run([size.deck(spec, "ss", 125.0, 440)], tmp_path, jobs=1)
    found = {(point["vin"], point["vd"]): point for point in size.points(spec, "ss", 125.0, 440, result)}
    assert found[1.0, 0.8]["id_a"] == pytest.approx(21.8e-6, rel=0.1)
    assert found[1.0, 0.775]["id_a"] > found[1.0, 0.8]["id_a"] > found[1.0, 0.825]["id_a"]
