import csv
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/trnoise/repeat.toml"
VALUES = ROOT / "build" / "signoff" / "repeat.sim.repeat" / "spec" / "values.csv"


def figures():
    signoff = shutil.which("signoff")
    assert signoff, "signoff not found on PATH"
    VALUES.unlink(missing_ok=True)
    done = subprocess.run([signoff, "sim", CONFIG, "repeat", "--corner", "tt", "--schematic"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    with VALUES.open(newline="") as handle:
        found = {line["row"]: float(line["value"]) for line in csv.DictReader(handle)}
    assert set(found) == {"white_rms", "step_rms"}, found
    return found


def test_trrandom_repeats_and_trnoise_does_not():
    """The long benches inject comparator noise with trrandom, because only it repeats under signoff's seed."""
    first, second = figures(), figures()
    assert first["step_rms"] == second["step_rms"]
    assert first["white_rms"] != second["white_rms"]
