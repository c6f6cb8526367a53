import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from krail import kit

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "fullscale" / "array_op.sp"


def array_current(folder, netlist, process, temp, vin, vout):
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.read_text().format(process=process, temp=temp, netlist=netlist, vin=vin, vout=vout)
    (folder / "deck.sp").write_text(deck)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root()), OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.search(r"^i\(vout\)\s*=\s*(\S+)", run.stdout, re.M)
    assert found, run.stdout
    return float(found.group(1))


def corner(result, process, temp, vin):
    for entry in result["corners"]:
        if entry["process"] == process and entry["temp"] == temp and abs(entry["vin"] - vin) < 1e-9:
            return entry
    raise AssertionError(f"size.json has no corner {process} {temp} {vin}")


def test_full_scale_matches_netlisted_array(built, tmp_path):
    result = json.loads((built / "size.json").read_text())
    predicted = corner(result, "ss", 125, 1.0)["full_scale_low_a"]
    netlist = built / "netlist" / "krail_passarray.spice"
    simulated = array_current(tmp_path / "schematic", netlist, "ss", 125, 1.0, 0.775)
    assert abs(simulated / predicted - 1) < 0.10, (simulated, predicted)


def test_wiring_estimate_matches_extraction(built, tmp_path):
    """The tiler's wiring estimate against the current lost in the extracted array."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    for name in ("dldo.toml", "dldo.limits.toml", "pending"):
        shutil.copy(ROOT / "signoff" / name, project / "signoff" / name)
    (project / "build").symlink_to(built)
    run = subprocess.run([signoff, "extract", "signoff/dldo.toml", "krail_passarray"], cwd=project,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    extracted = built / "extracted" / "krail_passarray.spice"
    schematic = built / "netlist" / "krail_passarray.spice"

    plain = array_current(tmp_path / "plain", schematic, "ss", 125, 1.0, 0.775)
    raised = array_current(tmp_path / "raised", schematic, "ss", 125, 1.0, 0.785)
    wired = array_current(tmp_path / "wired", extracted, "ss", 125, 1.0, 0.775)
    slope = (plain - raised) / 0.010
    ohms = (plain - wired) / slope / wired

    result = json.loads((built / "size.json").read_text())
    estimate = result["pass"]["wiring_ohm"]
    assert 0.75 < estimate / ohms < 1.33, (estimate, ohms)
