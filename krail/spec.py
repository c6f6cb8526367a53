import hashlib
import tomllib
from dataclasses import dataclass
from pathlib import Path

from krail import units
from krail.errors import KrailError

KIT = "ihp-sg13g2"
LIBRARY = "cornerMOSlv"
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEVICE = "sg13_lv_pmos"
BITS = (4, 12)
EXTRACTIONS = ("wcs", "bcs")
STATISTICS = ("3sigma",)

TOP = ("name", "kit", "supply", "output", "load", "clock", "temperature", "process", "pass", "corner", "row")
CORNER = ("name", "process", "vin", "temp")
ROW = ("name", "figure")
ROW_OPTIONAL = ("min", "max", "stretch", "at", "corners", "samples", "statistic")
AT_UNITS = {"vin": "V", "iload": "A", "fck": "Hz", "temp": "C"}

RANGES = {
    "supply": {"vin_min": ("V", "0.5 V", "1.6 V"), "vin_nominal": ("V", "0.5 V", "1.6 V"), "vin_max": ("V", "0.5 V", "1.6 V")},
    "output": {"vout": ("V", "0.3 V", "1.5 V"), "tolerance": ("V", "0 V", "0.2 V")},
    "load": {
        "iload_min": ("A", "1 uA", "1 A"),
        "iload_max": ("A", "1 uA", "1 A"),
        "cload": ("F", "1 pF", "10 uF"),
        "esr": ("ohm", "0 ohm", "10 ohm"),
    },
    "clock": {"fck": ("Hz", "1 kHz", "1 GHz"), "fck_sleep": ("Hz", "1 kHz", "1 GHz"), "duty": ("%", "20 %", "80 %")},
    "temperature": {"tmin": ("C", "-55 C", "175 C"), "tnominal": ("C", "-55 C", "175 C"), "tmax": ("C", "-55 C", "175 C")},
}


class SpecError(KrailError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vin: float
    temp: float
    res: str | None
    cap: str | None


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    stretch: bool
    at: dict
    corners: list | None
    samples: int | None
    statistic: str | None


@dataclass(frozen=True)
class Spec:
    name: str
    kit: str
    vin_min: float
    vin_nominal: float
    vin_max: float
    vout: float
    tolerance: float
    iload_min: float
    iload_max: float
    cload: float
    esr: float
    fck: float
    fck_sleep: float
    duty: float
    tmin: float
    tnominal: float
    tmax: float
    library: str
    process_corners: list
    device: str
    bits: int
    length: float
    unit_lsb: int
    width_grid: float
    corners: list
    rows: list
    raw: dict
    path: object
    sha256: str


def load(path):
    source = Path(path) if isinstance(path, str) else path
    try:
        data = source.read_bytes()
    except OSError as error:
        raise SpecError(f"{source}: cannot read the specification: {error.strerror or error}") from None
    try:
        raw = tomllib.loads(data.decode("utf-8"))
    except UnicodeDecodeError:
        raise SpecError(f"{source}: not a UTF-8 text file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{source}: garbled TOML: {error}") from None

    try:
        fields = read(raw)
    except (SpecError, units.UnitError) as error:
        raise SpecError(f"{source}: {error}") from None
    return Spec(**fields, raw=raw, path=source, sha256=hashlib.sha256(data).hexdigest())


def fail(key, message):
    raise SpecError(f"{key}: {message}")


def table(data, key, required, optional=()):
    if not isinstance(data, dict):
        fail(key, "expected a table")
    prefix = f"{key}." if key else ""
    for name in required:
        if name not in data:
            fail(prefix + name, "missing key")
    for name in data:
        if name not in required and name not in optional:
            fail(prefix + name, "unknown key")
    return data


def text(value, key):
    if not isinstance(value, str) or not value:
        fail(key, f"expected a non-empty string, got {value!r}")
    return value


def integer(value, key, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        fail(key, f"expected an integer, got {value!r}")
    if not low <= value <= high:
        fail(key, f"{value} is outside {low} to {high}")
    return value


def quantity(value, key, unit, low, high):
    number, _ = units.parse(value, key, unit)
    if not units.parse(low, key, unit)[0] <= number <= units.parse(high, key, unit)[0]:
        fail(key, f"{value!r} is outside {low} to {high}")
    return number


def rising(raw, fields, section, names, strict):
    for low, high in zip(names, names[1:]):
        if fields[high] < fields[low] or (strict and fields[high] == fields[low]):
            relation = "above" if strict else "at least"
            fail(f"{section}.{high}", f"{raw[section][high]!r} must be {relation} {section}.{low} {raw[section][low]!r}")


def read(raw):
    table(raw, "", TOP)
    fields = {"name": text(raw["name"], "name"), "kit": text(raw["kit"], "kit")}
    if fields["kit"] != KIT:
        fail("kit", f"unknown kit {fields['kit']!r}, krail knows {KIT}")

    # quantities
    for section, entries in RANGES.items():
        table(raw[section], section, tuple(entries))
        for name, (unit, low, high) in entries.items():
            fields[name] = quantity(raw[section][name], f"{section}.{name}", unit, low, high)
    rising(raw, fields, "supply", ("vin_min", "vin_nominal", "vin_max"), strict=False)
    rising(raw, fields, "load", ("iload_min", "iload_max"), strict=True)
    rising(raw, fields, "clock", ("fck_sleep", "fck"), strict=False)
    rising(raw, fields, "temperature", ("tmin", "tnominal", "tmax"), strict=True)
    if fields["vout"] >= fields["vin_min"]:
        fail("output.vout", f"{raw['output']['vout']!r} must be below supply.vin_min {raw['supply']['vin_min']!r}")
    if fields["tolerance"] <= 0:
        fail("output.tolerance", f"{raw['output']['tolerance']!r} must be above 0 V")
    fields["duty"] /= 100

    # process
    process = table(raw["process"], "process", ("library", "corners", "device"))
    fields["library"] = text(process["library"], "process.library")
    if fields["library"] != LIBRARY:
        fail("process.library", f"unknown library {fields['library']!r}, {KIT} has {LIBRARY}")
    corners = process["corners"]
    if not isinstance(corners, list) or not corners:
        fail("process.corners", "expected a non-empty list")
    for i, name in enumerate(corners):
        if name not in PROCESS_CORNERS:
            fail(f"process.corners[{i}]", f"unknown process corner {name!r}, {LIBRARY} has {' '.join(PROCESS_CORNERS)}")
    if len(set(corners)) != len(corners):
        fail("process.corners", "repeats a process corner")
    fields["process_corners"] = list(corners)
    fields["device"] = text(process["device"], "process.device")
    if fields["device"] != DEVICE:
        fail("process.device", f"unknown device {fields['device']!r}, krail sizes {DEVICE}")

    # pass array
    array = table(raw["pass"], "pass", ("bits", "length", "unit_lsb", "width_grid"))
    fields["bits"] = integer(array["bits"], "pass.bits", *BITS)
    fields["length"] = quantity(array["length"], "pass.length", "m", "0.13 um", "10 um")
    fields["unit_lsb"] = integer(array["unit_lsb"], "pass.unit_lsb", 1, 64)
    if fields["unit_lsb"] & (fields["unit_lsb"] - 1):
        fail("pass.unit_lsb", f"{fields['unit_lsb']} is not a power of two")
    fine = fields["unit_lsb"].bit_length() - 1
    if fields["bits"] < fine + 2:
        fail("pass.bits", f"{fields['bits']} bits leave fewer than two unit bits above the {fine} fine bits "
                          f"of unit_lsb = {fields['unit_lsb']}")
    fields["width_grid"] = quantity(array["width_grid"], "pass.width_grid", "m", "5 nm", "1 um")
    steps = fields["width_grid"] / 5e-9
    if abs(steps - round(steps)) > 1e-6:
        fail("pass.width_grid", f"{array['width_grid']!r} is not a multiple of 5 nm")

    fields["corners"] = read_corners(raw["corner"], fields)
    fields["rows"] = read_rows(raw["row"], [corner.name for corner in fields["corners"]])
    return fields


def read_corners(data, fields):
    if not isinstance(data, list) or not data:
        fail("corner", "expected one or more [[corner]] tables")
    corners = []
    for i, entry in enumerate(data):
        key = f"corner[{i}]"
        table(entry, key, CORNER, ("res", "cap"))
        name = text(entry["name"], f"{key}.name")
        process = entry["process"]
        if process not in fields["process_corners"]:
            fail(f"{key}.process", f"{process!r} is not in process.corners")
        vin = units.parse(entry["vin"], f"{key}.vin", "V")[0]
        if not fields["vin_min"] <= vin <= fields["vin_max"]:
            fail(f"{key}.vin", f"{entry['vin']!r} is outside supply.vin_min to supply.vin_max")
        temp = units.parse(entry["temp"], f"{key}.temp", "C")[0]
        if not fields["tmin"] <= temp <= fields["tmax"]:
            fail(f"{key}.temp", f"{entry['temp']!r} is outside temperature.tmin to temperature.tmax")
        for extraction in ("res", "cap"):
            if extraction in entry and entry[extraction] not in EXTRACTIONS:
                fail(f"{key}.{extraction}", f"{entry[extraction]!r} is not one of {' '.join(EXTRACTIONS)}")
        if name in [corner.name for corner in corners]:
            fail(f"{key}.name", f"corner {name!r} is defined twice")
        corners.append(Corner(name, process, vin, temp, entry.get("res"), entry.get("cap")))
    return corners


def read_rows(data, corner_names):
    if not isinstance(data, list) or not data:
        fail("row", "expected one or more [[row]] tables")
    rows = []
    for i, entry in enumerate(data):
        named = isinstance(entry, dict) and isinstance(entry.get("name"), str)
        key = f"row {entry['name']!r}" if named else f"row[{i}]"
        table(entry, key, ROW, ROW_OPTIONAL)
        name = text(entry["name"], f"{key}.name")
        if name in [row.name for row in rows]:
            fail(f"{key}.name", "row is defined twice")
        figure = text(entry["figure"], f"{key}.figure")

        # limits
        if "min" not in entry and "max" not in entry:
            fail(key, "needs min or max")
        limits = {}
        for bound in ("min", "max"):
            if bound in entry:
                limits[bound] = units.parse(entry[bound], f"{key}.{bound}")
        if len({unit for _, unit in limits.values()}) > 1:
            fail(f"{key}.max", f"{entry['max']!r} is not in the unit of min {entry['min']!r}")
        if len(limits) == 2 and limits["min"][0] > limits["max"][0]:
            fail(f"{key}.min", "is above max")
        unit = next(iter(limits.values()))[1]

        # conditions
        at = {}
        for variable, values in table(entry.get("at", {}), f"{key}.at", (), AT_UNITS).items():
            values = values if isinstance(values, list) else [values]
            if not values:
                fail(f"{key}.at.{variable}", "expected a value or a non-empty list")
            at[variable] = [units.parse(value, f"{key}.at.{variable}", AT_UNITS[variable])[0] for value in values]
        corners = entry.get("corners")
        if corners is not None:
            if not isinstance(corners, list) or not corners:
                fail(f"{key}.corners", "expected a non-empty list of corner names")
            for corner in corners:
                if corner not in corner_names:
                    fail(f"{key}.corners", f"{corner!r} is not a defined corner")

        # mismatch
        samples = entry.get("samples")
        statistic = entry.get("statistic")
        if (samples is None) != (statistic is None):
            fail(key, "needs both samples and statistic, or neither")
        if samples is not None:
            integer(samples, f"{key}.samples", 2, 10000)
            if statistic not in STATISTICS:
                fail(f"{key}.statistic", f"unknown statistic {statistic!r}, krail knows {' '.join(STATISTICS)}")
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            fail(f"{key}.stretch", f"expected true or false, got {stretch!r}")

        rows.append(Row(name, figure, limits.get("min", (None,))[0], limits.get("max", (None,))[0],
                        unit, stretch, at, corners, samples, statistic))
    return rows
