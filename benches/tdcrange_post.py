import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from krail.cells import tdc_bench  # noqa: E402

COLUMNS = ("taken", "ideal", "busy_at", "boost_at", "up_at", "ref_at", "out_at")
HIGH = 0.5
BOOST_MARGIN = 0.2
VOLTS = 1e-6


class BenchError(Exception):
    pass


def read_table(path, count):
    """the columns of ngspice's print, one row per case; a missing file, column or row fails"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    # ngspice puts the plot's scale, time, before the vectors
    header = next((line.split() for line in lines if line.split()[:1] == ["Index"]), None)
    if header is None or tuple(header[1:]) != ("time",) + COLUMNS:
        raise BenchError(f"{path}: no table with the columns time {' '.join(COLUMNS)}")
    rows = {}
    for line in lines:
        words = line.split()
        if not words or not words[0].isdigit():
            continue
        # the scale runs on past the cases with no vector beside it
        if len(words) == 2 and int(words[0]) >= count:
            continue
        if len(words) != len(COLUMNS) + 2:
            raise BenchError(f"{path}: unparsed row {line!r}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise BenchError(f"{path}: unparsed row {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: a level that is not a number in {line!r}")
        rows[int(words[0])] = dict(zip(COLUMNS, values))
    if sorted(rows) != list(range(count)):
        raise BenchError(f"{path}: {len(rows)} rows of {count} cases")
    return [rows[k] for k in range(count)]


def read_shrink(path):
    """the shrink of one turn that the deck printed as 'shrink = number'"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    found = [line.split("=") for line in text.splitlines() if line.strip().startswith("shrink")]
    if len(found) != 1 or len(found[0]) != 2:
        raise BenchError(f"{path}: no single line 'shrink = number'")
    try:
        value = float(found[0][1])
    except ValueError:
        raise BenchError(f"{path}: unparsed shrink {found[0][1].strip()!r}") from None
    if not math.isfinite(value) or not value > 0:
        raise BenchError(f"{path}: the ring does not shrink the pulse ({value!r} s)")
    return value


def characterised(size, corner, vdd):
    """the sizing's figures of the timing cells at this corner and VIN"""
    try:
        rows = size["tdc"]["corners"]
        n_max = int(size["tdc"]["n_max"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"size.json has no characterisation of the timing cells ({error!r})") from None
    for row in rows:
        if row.get("name") == corner and abs(row.get("vin", -1) - vdd) <= VOLTS:
            for key in ("t_res_s", "boost_s", "tau_s", "time_gain_s_per_v"):
                if not isinstance(row.get(key), (int, float)) or not row[key] > 0:
                    raise BenchError(f"size.json: {key} of {corner} at {vdd:g} V is not a positive number")
            return row, n_max
    raise BenchError(f"size.json has no timing cells characterised at {corner}, VIN {vdd:g} V")


def judge(cases, table, t_res, boost_dt, n_max):
    """the bench's figures: the count's worst error, the saturation, the sense, the late pulses and the boost"""
    count_error = None
    saturated = direction = late = boost = 1
    for case, row in zip(cases, table):
        taken = round(row["taken"])
        busy = row["busy_at"] > HIGH
        if case.label.startswith("late"):
            late = min(late, int(taken == round(row["ideal"])))
            continue
        if case.dt_ns is None:
            seen = (row["ref_at"] > HIGH, row["out_at"] > HIGH)
            direction = min(direction, int(seen == (case.ref_ns is not None, case.out_ns is not None)))
            continue
        dt = case.dt_ns * 1e-9
        expected = math.floor(abs(dt) / t_res)
        if expected < n_max:
            error = abs(taken - expected)
            count_error = error if count_error is None else max(count_error, error)
        else:
            saturated = min(saturated, int(taken == n_max or busy))
        if expected >= 1:
            direction = min(direction, int((row["up_at"] > HIGH) == (dt > 0)))
        if abs(abs(dt) - boost_dt) > BOOST_MARGIN * boost_dt:
            boost = min(boost, int((row["boost_at"] > HIGH) == (abs(dt) > boost_dt)))
    if count_error is None:
        raise BenchError("no case lies in the measured range of the counter")
    return {"count_error": count_error, "saturated": saturated, "direction": direction, "late_agree": late,
            "boost_agree": boost}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not corner or not vdd:
        raise BenchError("SIGNOFF_CORNER and SIGNOFF_VDD must name the run's corner")
    size_path = Path(os.environ.get("KRAIL_SIZE_JSON", "build/size.json"))
    try:
        size = json.loads(size_path.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{size_path}: {error}") from None
    row, n_max = characterised(size, corner, float(vdd))
    cases = tdc_bench.cases()
    table = read_table(folder / "tdcrange.txt", len(cases))
    figures = judge(cases, table, row["t_res_s"], row["boost_s"] - row["tau_s"], n_max)
    # a shrink that cannot be read leaves v_res unprinted, so its row fails as not measured while the counts
    # are still judged
    try:
        figures["v_res"] = read_shrink(folder / "turns.txt") / row["time_gain_s_per_v"]
    except BenchError as error:
        print(f"tdcrange_post: v_res not measured: {error}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"tdcrange_post: {error}", file=sys.stderr)
        sys.exit(1)
