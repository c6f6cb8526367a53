import hashlib
import math
import re
import tomllib
import zipfile
from pathlib import Path

import pytest

from krail import spec, units
from krail.errors import KrailError

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "specs" / "aon_0v8.toml"
LIMITS = ROOT / "signoff" / "dldo.limits.toml"
CASES = ROOT / "tests" / "cases" / "spec"

SPICE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def close(a, b):
    if a is None or b is None:
        return a is None and b is None
    return math.isclose(a, b, rel_tol=1e-9)


def derive(tmp_path, old, new):
    text = DEFAULT.read_text()
    assert text.count(old) == 1, f"{old!r} is not unique in {DEFAULT.name}"
    path = tmp_path / "derived.toml"
    path.write_text(text.replace(old, new))
    return path


def refused(path, *fragments):
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    for fragment in fragments:
        assert fragment in str(caught.value)
    return str(caught.value)


# the default specification

def test_default_numbers():
    regulator = spec.load(DEFAULT)
    expected = {
        "vin_min": 1.0, "vin_nominal": 1.2, "vin_max": 1.32,
        "vout": 0.8, "tolerance": 0.025,
        "iload_min": 1e-4, "iload_max": 1e-2, "cload": 1e-9, "esr": 0.1,
        "fck": 10e6, "fck_sleep": 500e3, "duty": 0.5,
        "tmin": -40.0, "tnominal": 27.0, "tmax": 125.0,
        "length": 0.13e-6, "width_grid": 20e-9,
    }
    for name, value in expected.items():
        assert close(getattr(regulator, name), value), name
    assert regulator.name == "aon_0v8"
    assert regulator.kit == "ihp-sg13g2"
    assert regulator.library == "cornerMOSlv"
    assert regulator.process_corners == ["tt", "ss", "ff", "sf", "fs"]
    assert regulator.device == "sg13_lv_pmos"
    assert (regulator.bits, regulator.unit_lsb) == (9, 8)
    assert regulator.sha256 == hashlib.sha256(DEFAULT.read_bytes()).hexdigest()
    assert regulator.raw["supply"]["vin_max"] == "1.32 V"

    assert [corner.name for corner in regulator.corners] == ["tt", "ss_cold", "ss_hot", "ff_cold"]
    assert regulator.corners[1] == spec.Corner("ss_cold", "ss", 1.0, -40.0, "wcs", "wcs")
    assert regulator.corners[0].res is None

    rows = {row.name: row for row in regulator.rows}
    assert len(rows) == 17
    assert (rows["ripple"].max, rows["ripple"].unit, rows["ripple"].min) == (0.010, "V", None)
    assert close(rows["ripple"].at["iload"][0], 5e-3)
    assert close(rows["settle"].max, 20e-6) and rows["settle"].unit == "s"
    assert (rows["area"].max, rows["area"].unit) == (30000.0, "um2")
    assert (rows["efficiency"].min, rows["efficiency"].unit) == (98.5, "%")
    assert (rows["trim_monotonic"].min, rows["trim_monotonic"].unit) == (1.0, "")
    assert rows["vout_dropout"].corners == ["ss_cold"]
    assert rows["vout_dropout"].at == {"vin": [1.0]}
    assert (rows["vout_mc_heavy"].samples, rows["vout_mc_heavy"].statistic) == (40, "3sigma")
    assert rows["sleep_iq"].stretch and not rows["iq"].stretch


def test_path_forms(tmp_path):
    archive = tmp_path / "specs.zip"
    with zipfile.ZipFile(archive, "w") as bundle:
        bundle.write(DEFAULT, "aon_0v8.toml")
    traversable = zipfile.Path(archive, "aon_0v8.toml")
    hashes = {spec.load(form).sha256 for form in (str(DEFAULT), DEFAULT, traversable)}
    assert len(hashes) == 1


def test_spec_error_is_krail_error():
    assert issubclass(spec.SpecError, KrailError)


# quantities

@pytest.mark.parametrize("text, value, unit", [
    ("1.0 V", 1.0, "V"), ("25 mV", 0.025, "V"), ("0.1 mA", 1e-4, "A"), ("1 nF", 1e-9, "F"),
    ("0.1 ohm", 0.1, "ohm"), ("10 MHz", 1e7, "Hz"), ("500 kHz", 5e5, "Hz"), ("-40 C", -40.0, "C"),
    ("50 %", 50.0, "%"), ("0.13 um", 1.3e-7, "m"), ("20 nm", 2e-8, "m"), ("30000 um2", 30000.0, "um2"),
    ("150 uA", 1.5e-4, "A"), ("20 us", 2e-5, "s"), ("1", 1.0, ""), ("2 fF", 2e-15, "F"),
    ("1 GHz", 1e9, "Hz"), ("3 pF", 3e-12, "F"),
])
def test_quantity(text, value, unit):
    parsed = units.parse(text, "key")
    assert close(parsed[0], value) and parsed[1] == unit


@pytest.mark.parametrize("text, unit, fragment", [
    ("1.0", "V", "no unit"),
    (1.0, "V", "quoted quantity"),
    ("1 mA", "V", "expected V"),
    ("1 xV", "V", "unknown unit"),
    ("1 kC", "C", "unknown unit"),
    ("one V", "V", "cannot read"),
    ("1 0 V", "V", "cannot read"),
])
def test_bad_quantity(text, unit, fragment):
    with pytest.raises(units.UnitError, match=fragment) as caught:
        units.parse(text, "supply.vin_min", unit)
    assert "supply.vin_min" in str(caught.value)


SUGGESTED = re.compile(r"as in (.*)$")


def suggestions(message):
    found = SUGGESTED.search(message)
    assert found, message
    return re.findall(r"'([^']*)'", found.group(1))


@pytest.mark.parametrize("unit", ["V", "A", "F", "ohm", "Hz", "s", "m", "C", "%", "um2", "", None])
@pytest.mark.parametrize("value", [0.8, 1, 25, 1e-05, True, [1]])
def test_hint_names_only_forms_that_parse(unit, value):
    with pytest.raises(units.UnitError, match="quoted quantity") as caught:
        units.parse(value, "output.vout", unit)
    forms = suggestions(str(caught.value))
    assert forms
    for form in forms:
        units.parse(form, "output.vout", unit)


def test_bare_output_voltage_is_refused_with_a_form_that_loads(tmp_path):
    message = refused(derive(tmp_path, 'vout = "0.8 V"', "vout = 0.8"), "output.vout", "'0.8 V'")
    form, = suggestions(message)
    assert spec.load(derive(tmp_path, 'vout = "0.8 V"', f'vout = "{form}"')).vout == 0.8


# bad files

def test_missing_file(tmp_path):
    refused(tmp_path / "absent.toml", "absent.toml", "cannot read")


def test_garbled_file():
    refused(CASES / "garbled.toml", "garbled.toml", "garbled TOML", "line 6")


@pytest.mark.parametrize("old, new, fragments", [
    ('name = "aon_0v8"\n', "", ["name: missing key"]),
    ('vin_max = "1.32 V"\n', "", ["supply.vin_max: missing key"]),
    ('vin_max = "1.32 V"', 'vin_max = "1.32 V"\nvin_peak = "1.4 V"', ["supply.vin_peak: unknown key"]),
    ('[pass]\n', "", ["pass: missing key"]),
    ('vin_min = "1.0 V"', 'vin_min = "1.0"', ["supply.vin_min", "no unit"]),
    ('vin_min = "1.0 V"', "vin_min = 1.0", ["supply.vin_min", "quoted quantity"]),
    ('vin_min = "1.0 V"', 'vin_min = "1 mA"', ["supply.vin_min", "expected V"]),
    ('cload = "1 nF"', 'cload = "1 nX"', ["load.cload", "unknown unit"]),
    ('fck = "10 MHz"', 'fck = "ten MHz"', ["clock.fck", "cannot read"]),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', ["kit: unknown kit 'nokit'"]),
    ('library = "cornerMOSlv"', 'library = "cornerMOShv"', ["process.library", "unknown library"]),
    ('corners = ["tt", "ss", "ff", "sf", "fs"]', 'corners = ["tt", "ss", "xx"]', ["process.corners[2]", "'xx'"]),
    ('corners = ["tt", "ss", "ff", "sf", "fs"]', 'corners = ["tt", "ss", "sf", "fs"]', ["corner[3].process", "'ff'"]),
    ('device = "sg13_lv_pmos"', 'device = "sg13_hv_pmos"', ["process.device", "unknown device"]),
    ('bits = 9', 'bits = "9"', ["pass.bits", "integer"]),
    ('temp = "125 C"', 'temp = "125 K"', ["corner[2].temp", "unknown unit"]),
    ('temp = "27 C"', 'temp = "27 C"\nsigma = 3', ["corner[0].sigma: unknown key"]),
    ('name = "tt"\n', "", ["corner[0].name: missing key"]),
    ('res = "bcs"', 'res = "typ"', ["corner[3].res", "'typ'"]),
    ('name = "ss_hot"', 'name = "ss_cold"', ["corner[2].name", "twice"]),
    ('vin = "1.32 V"', 'vin = "1.4 V"', ["corner[3].vin", "supply.vin_max"]),
    ('figure = "ripple.vpp"\n', "", ["row 'ripple'.figure: missing key"]),
    ('name = "ripple"\n', "", ["row[5].name: missing key"]),
    ('max = "20 us"\n', "", ["row 'settle': needs min or max"]),
    ('max = "20 us"', 'max = "20 us"\nweight = 2', ["row 'settle'.weight: unknown key"]),
    ('max = "10 mV"', "max = 0.010", ["row 'ripple'.max", "quoted quantity"]),
    ('max = "10 mV"', 'max = "10 mQ"', ["row 'ripple'.max", "unknown unit"]),
    ('max = "10 mV"', 'min = "1 mA"\nmax = "10 mV"', ["row 'ripple'.max", "unit of min"]),
    ('max = "0.7 V"', 'min = "0.8 V"\nmax = "0.7 V"', ["row 'trim_low'.min", "above max"]),
    ('at = {iload = "5 mA"}', 'at = {load = "5 mA"}', ["row 'ripple'.at.load: unknown key"]),
    ('at = {iload = "5 mA"}', 'at = {iload = "5 mV"}', ["row 'ripple'.at.iload", "expected A"]),
    ('at = {vin = "1.0 V"}', 'at = {vin = ["1.0 V", "1.3"]}', ["row 'vout_dropout'.at.vin", "no unit"]),
    ('corners = ["ss_cold"]', 'corners = ["ss_warm"]', ["row 'vout_dropout'.corners", "'ss_warm'"]),
    ('name = "undershoot"', 'name = "ripple"', ["row 'ripple'.name", "twice"]),
    ('max = "20 us"', 'max = "20 us"\nsamples = 40', ["row 'settle'", "samples and statistic"]),
    ('max = "20 us"', 'max = "20 us"\nsamples = 40\nstatistic = "worst"', ["row 'settle'.statistic", "'worst'"]),
    ('max = "20 us"', 'max = "20 us"\nstretch = "yes"', ["row 'settle'.stretch"]),
])
def test_bad_input(tmp_path, old, new, fragments):
    refused(derive(tmp_path, old, new), "derived.toml", *fragments)


# plausible ranges, each edge just inside and just outside

@pytest.mark.parametrize("old, inside, outside, fragments", [
    ('vin_max = "1.32 V"', '"1.6 V"', '"1.61 V"', ["supply.vin_max", "1.6 V"]),
    ('vin_min = "1.0 V"', '"0.85 V"', '"0.49 V"', ["supply.vin_min", "0.5 V"]),
    ('vin_nominal = "1.2 V"', '"1.32 V"', '"1.33 V"', ["supply.vin_max", "supply.vin_nominal"]),
    ('vin_nominal = "1.2 V"', '"1.0 V"', '"0.99 V"', ["supply.vin_nominal", "supply.vin_min"]),
    ('vout = "0.8 V"', '"0.99 V"', '"1.0 V"', ["output.vout", "supply.vin_min"]),
    ('vout = "0.8 V"', '"0.3 V"', '"0.29 V"', ["output.vout", "0.3 V"]),
    ('tolerance = "25 mV"', '"0.2 V"', '"0.21 V"', ["output.tolerance", "0.2 V"]),
    ('tolerance = "25 mV"', '"1 uV"', '"0 V"', ["output.tolerance", "above 0 V"]),
    ('iload_min = "0.1 mA"', '"1 uA"', '"0.99 uA"', ["load.iload_min", "1 uA"]),
    ('iload_max = "10 mA"', '"1 A"', '"1.01 A"', ["load.iload_max", "1 A"]),
    ('iload_min = "0.1 mA"', '"9.9 mA"', '"10 mA"', ["load.iload_max", "load.iload_min"]),
    ('cload = "1 nF"', '"1 pF"', '"0.99 pF"', ["load.cload", "1 pF"]),
    ('cload = "1 nF"', '"10 uF"', '"10.1 uF"', ["load.cload", "10 uF"]),
    ('esr = "0.1 ohm"', '"0 ohm"', '"-0.1 ohm"', ["load.esr", "0 ohm"]),
    ('esr = "0.1 ohm"', '"10 ohm"', '"10.1 ohm"', ["load.esr", "10 ohm"]),
    ('fck = "10 MHz"', '"1 GHz"', '"1.01 GHz"', ["clock.fck", "1 GHz"]),
    ('fck_sleep = "500 kHz"', '"1 kHz"', '"0.99 kHz"', ["clock.fck_sleep", "1 kHz"]),
    ('fck_sleep = "500 kHz"', '"10 MHz"', '"10.1 MHz"', ["clock.fck", "clock.fck_sleep"]),
    ('duty = "50 %"', '"20 %"', '"19.9 %"', ["clock.duty", "20 %"]),
    ('duty = "50 %"', '"80 %"', '"80.1 %"', ["clock.duty", "80 %"]),
    ('tmin = "-40 C"', '"-55 C"', '"-55.1 C"', ["temperature.tmin", "-55 C"]),
    ('tmax = "125 C"', '"175 C"', '"175.1 C"', ["temperature.tmax", "175 C"]),
    ('tnominal = "27 C"', '"124 C"', '"125 C"', ["temperature.tmax", "temperature.tnominal"]),
    ('bits = 9', "12", "13", ["pass.bits", "12"]),
    ('length = "0.13 um"', '"10 um"', '"10.1 um"', ["pass.length", "10 um"]),
    ('length = "0.13 um"', '"130 nm"', '"0.12 um"', ["pass.length", "0.13 um"]),
    ('unit_lsb = 8', "64", "128", ["pass.unit_lsb", "64"]),
    ('unit_lsb = 8', "1", "0", ["pass.unit_lsb", "1"]),
    ('unit_lsb = 8', "16", "12", ["pass.unit_lsb", "power of two"]),
    ('width_grid = "20 nm"', '"5 nm"', '"4 nm"', ["pass.width_grid", "5 nm"]),
    ('width_grid = "20 nm"', '"1 um"', '"1.005 um"', ["pass.width_grid", "1 um"]),
    ('width_grid = "20 nm"', '"25 nm"', '"22 nm"', ["pass.width_grid", "multiple of 5 nm"]),
])
def test_range(tmp_path, old, inside, outside, fragments):
    key = old.split(" = ")[0]
    spec.load(derive(tmp_path, old, f"{key} = {inside}"))
    refused(derive(tmp_path, old, f"{key} = {outside}"), *fragments)


def with_bits(tmp_path, bits, unit_lsb):
    text = DEFAULT.read_text()
    assert text.count("bits = 9") == 1 and text.count("unit_lsb = 8") == 1
    path = tmp_path / "derived.toml"
    path.write_text(text.replace("unit_lsb = 8", f"unit_lsb = {unit_lsb}").replace("bits = 9", f"bits = {bits}"))
    return path


def test_fewest_bits_with_fine_fingers_below_them(tmp_path):
    assert spec.load(with_bits(tmp_path, 4, 4)).bits == 4
    refused(with_bits(tmp_path, 3, 4), "pass.bits", "outside 4 to 12")
    assert spec.load(with_bits(tmp_path, 5, 8)).bits == 5
    refused(with_bits(tmp_path, 4, 8), "pass.bits", "fewer than two unit bits above the 3 fine bits")
    assert spec.load(with_bits(tmp_path, 8, 64)).bits == 8
    refused(with_bits(tmp_path, 7, 64), "pass.bits", "6 fine bits")


# the specification against the locked sign-off limits

def spice(value):
    if not isinstance(value, str):
        return float(value)
    number, suffix = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", value.lower()).groups()
    return float(number) * SPICE[suffix]


def listed(value):
    return value if isinstance(value, list) else [value]


def test_rows_match_limits():
    limits = tomllib.loads(LIMITS.read_text())
    rows = {row.name: row for row in spec.load(DEFAULT).rows}
    assert set(rows) == {entry["name"] for entry in limits["spec"]}

    for entry in limits["spec"]:
        row = rows[entry["name"]]
        assert row.figure == entry["figure"], row.name
        assert row.unit == entry.get("unit", ""), row.name
        assert close(row.min, entry.get("min")), row.name
        assert close(row.max, entry.get("max")), row.name
        assert row.stretch == entry.get("stretch", False), row.name
        assert row.corners == entry.get("corners"), row.name
        assert row.samples == entry.get("samples"), row.name
        assert row.statistic == entry.get("statistic"), row.name

        at = {"vin" if key == "vdd" else key: [spice(value) for value in listed(values)]
              for key, values in entry.get("at", {}).items()}
        assert set(row.at) == set(at), row.name
        for key, values in at.items():
            assert len(row.at[key]) == len(values), f"{row.name} at {key}"
            assert all(close(a, b) for a, b in zip(row.at[key], values)), f"{row.name} at {key}"


def test_corners_match_limits():
    limits = tomllib.loads(LIMITS.read_text())
    corners = {corner.name: corner for corner in spec.load(DEFAULT).corners}
    assert set(corners) == {entry["name"] for entry in limits["corner"]}

    for entry in limits["corner"]:
        corner = corners[entry["name"]]
        assert corner.process == entry["process"], corner.name
        assert close(corner.vin, entry["vdd"]), corner.name
        assert close(corner.temp, entry["temp"]), corner.name
        assert (corner.res, corner.cap) == (entry.get("res"), entry.get("cap")), corner.name
