import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from krail import kit, loopsize, study
from krail.errors import KrailError
from krail.models import loop as model

ROOT = Path(__file__).resolve().parents[1]
SIZE = json.loads((ROOT / "tests" / "cases" / "loop" / "size.json").read_text())
SPEC = SimpleNamespace(fck=10e6, cload=1e-9, esr=0.1)


def test_replica_gate_interpolates_and_falls_to_vss():
    gate = [0.0, 0.2, 0.4, 0.6]
    current = [40e-6, 30e-6, 20e-6, 10e-6]
    assert loopsize.replica_gate(gate, current, 25e-6) == pytest.approx(0.3)
    assert loopsize.replica_gate(gate[::-1], current[::-1], 25e-6) == pytest.approx(0.3)
    assert loopsize.replica_gate(gate, current, 40e-6) == 0.0
    assert loopsize.replica_gate(gate, current, 45e-6) == 0.0


def test_equations_against_a_hand_calculation():
    # 5 mA from 20 uA steps is 250 codes of 10 uS, so g_ds = 2.5 mS
    row = loopsize.equations(SPEC, 20e-6, 10e-6, 5e-3, 6.4e-3, 1)
    assert row["gds_s"] == pytest.approx(2.5e-3)
    assert row["h0_rad_s"] == pytest.approx(10e6 * 20e-6 / (6.4e-3 * 2.5e-3))
    assert row["p1_rad_s"] == pytest.approx(1 / (1e-9 * (0.1 + 400)))
    assert row["z1_rad_s"] == pytest.approx(1e10)
    assert row["cycle_gain"] == pytest.approx(20e-6 * 100e-9 / (1e-9 * 6.4e-3))
    assert row["case"] == "H0 > p1"
    double = loopsize.equations(SPEC, 20e-6, 10e-6, 5e-3, 6.4e-3, 2)
    assert double["h0_rad_s"] == pytest.approx(2 * row["h0_rad_s"])


def test_no_unity_gain_fails():
    with pytest.raises(KrailError, match="no unity-gain"):
        loopsize.ugf(1e-3, 1.0, 1.0)


def record(lows, highs, means):
    return model.Record(*(np.asarray(values, float) for values in (means, lows, highs, means, means, means)))


def test_settle_time_just_inside_and_outside_the_band():
    period = 100e-9
    loop = SimpleNamespace(fck=1 / period)
    base = [0.8] * 40
    late = list(base)
    late[10] = 0.8 - 0.0101
    inside = list(base)
    inside[10] = 0.8 - 0.0099
    seconds, _ = study.settle_time(record([late, inside], [base, base], [base, base]), np.zeros(2), loop)
    assert seconds[0] == pytest.approx(11 * period)
    assert seconds[1] == 0.0


def test_vgl_holds_the_target_in_a_second_simulation(tmp_path):
    """An ngspice run of the LSB device with its gate at the sized VGL carries the replica's target."""
    corner = next(entry for entry in SIZE["loop"]["corners"] if entry["name"] == "tt")
    deck = f"""* replica point
.lib cornerMOSlv.lib mos_tt
.temp {corner['temp']}
vs s 0 {corner['vin']}
vg g 0 {corner['vgl_v']}
vd d 0 0.8
xm d g s s sg13_lv_pmos w=0.44u l=0.13u ng=1
.control
set num_threads=1
op
print i(vd)
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root()), OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    current = float(re.search(r"^i\(vd\)\s*=\s*(\S+)", run.stdout, re.M).group(1))
    assert current == pytest.approx(SIZE["loop"]["i_target_a"], rel=0.02)


RAMP = re.compile(r"ramp of ([-\d.]+) mV/ns")


def ramp_in_markdown(text):
    found = RAMP.findall(text)
    if len(found) != 1:
        raise AssertionError(f"expected one ramp figure in size.md, found {len(found)}")
    return float(found[0])


def test_ramp_in_size_md_reads_back_as_size_json():
    assert SIZE["loop"]["ramp_slope_v_s"] == 24e6
    assert ramp_in_markdown(loopsize.markdown(SIZE["loop"])) == 24.0
    slower = dict(SIZE["loop"], ramp_slope_v_s=2.35e6)
    assert ramp_in_markdown(loopsize.markdown(slower)) == 2.4


def test_ramp_reader_refuses_a_missing_figure():
    with pytest.raises(AssertionError, match="found 0"):
        ramp_in_markdown("T_res 267 ps on a ramp of 24 V/us")


def test_ramp_in_the_built_size_md(built):
    size = json.loads((built / "size.json").read_text())
    text = (built / "size.md").read_text()
    assert ramp_in_markdown(text) == pytest.approx(size["loop"]["ramp_slope_v_s"] * 1e-6, abs=0.05)
