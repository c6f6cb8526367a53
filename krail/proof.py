import csv
from pathlib import Path

from krail import sizejson
from krail.errors import KrailError

LSB_LIMIT = 0.10
LSB_ROW = "lsb_drive"


def read_values(path, row):
    """Figures of one row of signoff's values.csv, by corner."""
    path = Path(path)
    if not path.is_file():
        raise KrailError(f"{path}: no such file, run signoff first")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise KrailError(f"{path}: not a values.csv of signoff (header {reader.fieldnames})")
        for number, line in enumerate(reader, start=2):
            if line["row"] != row:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise KrailError(f"{path}:{number}: {row} at {line['where']}: {line['value']!r} is no number") from error
            if line["where"] in found:
                raise KrailError(f"{path}:{number}: {row} at {line['where']} appears twice")
            found[line["where"]] = value
    if not found:
        raise KrailError(f"{path}: no figure of row {row}")
    return found


def predicted_lsb(size_path):
    """LSB current of size.json at each signed-off corner, gate at VSS, drain at the nominal output."""
    path = Path(size_path)
    corners = sizejson.read(path, "corners")["corners"]
    try:
        predicted = {entry["signoff"]: float(entry["i_lsb_a"]) for entry in corners if entry.get("signoff")}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise KrailError(f"{path}: not a size.json of krail ({error})") from error
    if not predicted:
        raise KrailError(f"{path}: no signed-off corner")
    return predicted


def compare(measured, predicted):
    """Relative error at each corner, the worst first; a corner missing on either side is an error."""
    if set(measured) != set(predicted):
        raise KrailError(f"corners differ: measured {sorted(measured)}, predicted {sorted(predicted)}")
    errors = []
    for corner in measured:
        if predicted[corner] <= 0:
            raise KrailError(f"{corner}: predicted LSB current {predicted[corner]} is not positive")
        errors.append((corner, measured[corner], predicted[corner], measured[corner] / predicted[corner] - 1))
    return sorted(errors, key=lambda entry: (-abs(entry[3]), entry[0]))


def lsb(values_path, size_path, limit=LSB_LIMIT):
    errors = compare(read_values(values_path, LSB_ROW), predicted_lsb(size_path))
    lines = ["| Corner | Measured (uA) | Predicted (uA) | Error (%) |", "|---|---|---|---|"]
    for corner, measured, predicted, error in errors:
        lines.append(f"| {corner} | {measured * 1e6:.2f} | {predicted * 1e6:.2f} | {error * 100:+.2f} |")
    corner, _, _, worst = errors[0]
    verdict = "within" if abs(worst) <= limit else "outside"
    lines.append(f"\nlsb proof: worst {worst * 100:+.2f} % at {corner}, {verdict} {limit * 100:.0f} %")
    report = "\n".join(lines)
    if abs(worst) > limit:
        raise KrailError(report)
    return report
