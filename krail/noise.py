import math
import re
from pathlib import Path

from krail import proof
from krail.errors import KrailError

ROW = "comparator_noise"
FIGURE = "sigma_period"
LIMIT = 1e-3


def check(figures, limit=LIMIT):
    """The largest per-period sigma of the comparators over the corners, refused past the limit."""
    if not figures:
        raise KrailError(f"no {FIGURE} figure")
    for where, value in figures.items():
        if not math.isfinite(value) or value <= 0:
            raise KrailError(f"{FIGURE} at {where} is {value!r}, not a positive number")
    where = max(figures, key=figures.get)
    if figures[where] > limit:
        raise KrailError(f"{FIGURE} at {where} is {figures[where]:.4g} V, above {limit:g} V")
    return figures[where]


def from_values(path, limit=LIMIT):
    """Per-period sigma from signoff's values.csv."""
    return check(proof.read_values(path, ROW), limit)


def from_text(text, limit=LIMIT):
    """Per-period sigma from what the vtc_noise bench printed, one figure a run."""
    pattern = re.compile(rf"^\s*{FIGURE}\s*=\s*(\S+)\s*$")
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("=")
        if words[0].strip() != FIGURE:
            continue
        match = pattern.match(line)
        try:
            figures[f"line {number}"] = float(match.group(1)) if match else math.nan
        except ValueError:
            figures[f"line {number}"] = math.nan
    if not figures:
        raise KrailError(f"the text holds no {FIGURE} line")
    return check(figures, limit)


def from_file(path, limit=LIMIT):
    path = Path(path)
    if not path.is_file():
        raise KrailError(f"{path}: no such file")
    if path.suffix == ".csv":
        return from_values(path, limit)
    return from_text(path.read_text(errors="replace"), limit)
