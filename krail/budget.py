import csv
import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from krail.errors import KrailError

LIMIT_SECONDS = 3600
CORES = 2
KINDS = ("stage", "check", "bench")


@dataclass
class Entry:
    item: str
    kind: str
    budget: str
    runs: int
    seconds: float | None
    source: str


def read_ledger(path):
    """The ledger and the allocations, from the two csv-tables of the CI budget document."""
    path = Path(path)
    if not path.is_file():
        raise KrailError(f"{path}: no such file")
    tables = {}
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        found = re.match(r"\.\. csv-table:: (Ledger|Allocations)\s*$", line)
        if not found:
            continue
        rows = []
        for body in lines[number + 1:]:
            if body.strip() and not body.startswith("   "):
                break
            if body.strip() and not body.strip().startswith(":"):
                rows.append(body.strip())
        tables[found.group(1)] = list(csv.reader(rows, skipinitialspace=True))
    for name in ("Ledger", "Allocations"):
        if not tables.get(name):
            raise KrailError(f"{path}: no csv-table named {name}")

    entries = []
    for row in tables["Ledger"]:
        if len(row) != 6:
            raise KrailError(f"{path}: ledger row {row} has {len(row)} fields, not 6")
        item, kind, budget, runs, seconds, source = row
        if kind not in KINDS:
            raise KrailError(f"{path}: ledger row {item}: unknown kind {kind}")
        try:
            entry = Entry(item, kind, budget, int(runs), float(seconds) if seconds else None, source)
        except ValueError as error:
            raise KrailError(f"{path}: ledger row {item}: {error}") from error
        if entry.seconds is None and kind != "bench":
            raise KrailError(f"{path}: ledger row {item}: a {kind} must carry its measured seconds")
        entries.append(entry)

    allocations = {}
    for row in tables["Allocations"]:
        if len(row) != 3:
            raise KrailError(f"{path}: allocation row {row} has {len(row)} fields, not 3")
        try:
            allocations[row[0]] = float(row[1]) * 60
        except ValueError as error:
            raise KrailError(f"{path}: allocation row {row[0]}: {error}") from error
    return entries, allocations


def wall_seconds(entry):
    """Stages and checks are wall times on two cores; bench runs share the two cores."""
    if entry.seconds is None:
        return 0.0
    if entry.kind == "bench":
        return entry.runs * entry.seconds / CORES
    return entry.runs * entry.seconds


def total(entries, allocations):
    """Each budget counts its measured time or its allocation, whichever is greater."""
    spent = {}
    for entry in entries:
        spent[entry.budget] = spent.get(entry.budget, 0.0) + wall_seconds(entry)
    for entry in entries:
        if entry.seconds is None and entry.budget not in allocations:
            raise KrailError(f"bench {entry.item} is not measured and its budget {entry.budget} has no allocation")
    budgets = set(spent) | set(allocations)
    return sum(max(spent.get(name, 0.0), allocations.get(name, 0.0)) for name in budgets)


def bench_runs(limits):
    """Runs that the limits ask of each bench: one per corner, parameter set and sample, shared between rows."""
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise KrailError("the limits name no corner")
    typical = "tt" if "tt" in corners else corners[0]
    runs = {}
    for row in limits.get("spec", []):
        figure = row.get("figure", "")
        if "." not in figure:
            raise KrailError(f"row {row.get('name')}: figure {figure!r} names no bench")
        bench = figure.split(".")[0]
        if bench.startswith("$"):
            continue
        at = row.get("at", {})
        keys = sorted(at)
        values = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
        points = [tuple(zip(keys, combo)) for combo in itertools.product(*values)]
        if "samples" in row:
            names = [(typical, sample) for sample in range(int(row["samples"]))]
        else:
            names = [(name, None) for name in row.get("corners", corners)]
        for (name, sample), point in itertools.product(names, points):
            runs.setdefault(bench, set()).add((name, sample, point))
    return {bench: len(keys) for bench, keys in sorted(runs.items())}


def read_config(path):
    """A sign-off configuration with the rows and corners of the files it includes."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KrailError(f"{path}: {error}") from error
    included = config.pop("include", None)
    if included:
        parent = read_config(path.parents[1] / included if not Path(included).is_absolute() else included)
        for key in ("corner", "spec"):
            config[key] = parent.get(key, []) + config.get(key, [])
    return config


def check(ledger_path, config_path):
    entries, allocations = read_ledger(ledger_path)
    wanted = bench_runs(read_config(config_path))
    listed = {entry.item: entry.runs for entry in entries if entry.kind == "bench"}
    if listed != wanted:
        raise KrailError(f"the ledger lists bench runs {listed}, the limits ask {wanted}")
    seconds = total(entries, allocations)
    if seconds > LIMIT_SECONDS:
        raise KrailError(f"CI needs {seconds:.0f} s on {CORES} cores, over {LIMIT_SECONDS} s")
    return seconds
