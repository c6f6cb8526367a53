import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from krail import kit, proof
from krail.errors import KrailError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "lsb.sp"
HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, figures, row="lsb_drive"):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{row},{corner},{value},A,layout\n" for corner, value in figures.items()))
    return path


def size_json(tmp_path, predicted):
    corners = [{"signoff": name, "i_lsb_a": value} for name, value in predicted.items()]
    corners.append({"signoff": None, "i_lsb_a": 1.0})
    path = tmp_path / "size.json"
    path.write_text(json.dumps({"corners": corners}))
    return path


def test_just_inside_and_just_outside(tmp_path):
    predicted = size_json(tmp_path, {"tt": 20e-6})
    assert "within" in proof.lsb(values(tmp_path, {"tt": 20e-6 * 1.099}), predicted)
    with pytest.raises(KrailError, match="outside 10 %"):
        proof.lsb(values(tmp_path, {"tt": 20e-6 * 1.101}), predicted)
    with pytest.raises(KrailError, match="outside 10 %"):
        proof.lsb(values(tmp_path, {"tt": 20e-6 * 0.899}), predicted)


def test_worst_corner_in_both_orders():
    predicted = {"tt": 10.0, "ss_hot": 10.0}
    first = proof.compare({"tt": 10.5, "ss_hot": 9.2}, predicted)
    second = proof.compare({"ss_hot": 9.2, "tt": 10.5}, dict(reversed(list(predicted.items()))))
    assert first[0][0] == second[0][0] == "ss_hot"
    flipped = proof.compare({"tt": 9.2, "ss_hot": 10.5}, predicted)
    assert flipped[0][0] == "tt"


def test_missing_corner_fails():
    with pytest.raises(KrailError, match="corners differ"):
        proof.compare({"tt": 1.0}, {"tt": 1.0, "ss_hot": 1.0})


def test_missing_or_garbled_report_fails(tmp_path):
    predicted = size_json(tmp_path, {"tt": 20e-6})
    with pytest.raises(KrailError, match="no such file"):
        proof.lsb(tmp_path / "none.csv", predicted)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("this is, not\na values file\n")
    with pytest.raises(KrailError, match="not a values.csv"):
        proof.lsb(garbled, predicted)
    garbled.write_text(HEADER + "lsb_drive,tt,twenty,A,layout\n")
    with pytest.raises(KrailError, match="no number"):
        proof.lsb(garbled, predicted)
    with pytest.raises(KrailError, match="no figure"):
        proof.lsb(values(tmp_path, {"tt": 1.0}, row="other"), predicted)
    with pytest.raises(KrailError, match="no such file"):
        proof.lsb(values(tmp_path, {"tt": 1.0}), tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(KrailError, match="not a size.json"):
        proof.lsb(values(tmp_path, {"tt": 1.0}), tmp_path / "bad.json")


def run_bench(folder, netlist, vdd, process="tt", temp=27):
    folder.mkdir(parents=True, exist_ok=True)
    body = BENCH.read_text().split("\n", 1)[1].replace("{vdd}", str(vdd))
    deck = f"* lsb bench under test\n.lib cornerMOSlv.lib mos_{process}\n.temp {temp}\n.include {netlist}\n{body}"
    (folder / "deck.sp").write_text(deck)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root()), OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}


def fake_array(path, weights, dither=1.0):
    """krail_passarray as ideal currents: weights[n] microamps for bit n with its input high, dither for D_DITHER."""
    lines = [".subckt krail_passarray vin vout vss vgl d8 d7 d6 d5 d4 d3 d2 d1 d0 dd"]
    for bit, weight in enumerate(weights):
        lines.append(f"b{bit} vin vout i = {weight}e-6 * v(d{bit}) / 1.2")
    lines.append(f"bd vin vout i = {dither}e-6 * v(dd) / 1.2")
    lines.append("r0 vin vss 1e9")
    lines.append(".ends krail_passarray")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_bench_dnl_just_past_monotonic(tmp_path):
    ideal = [2.0**bit for bit in range(9)]
    below = list(ideal)
    below[8] = 255 + 0.001 - 0.002
    above = list(ideal)
    above[8] = 255 + 0.001
    bad = run_bench(tmp_path / "bad", fake_array(tmp_path / "bad.sp", below), 1.2)
    good = run_bench(tmp_path / "good", fake_array(tmp_path / "good.sp", above), 1.2)
    assert bad["monotonic"] == 0 and bad["dnl_min"] == pytest.approx(-1.001, abs=1e-6)
    assert good["monotonic"] == 1 and good["dnl_min"] == pytest.approx(-0.999, abs=1e-6)


def test_bench_worst_dnl_in_both_orders(tmp_path):
    low = [2.0**bit for bit in range(9)]
    low[2], low[7] = 3.5, 128.8
    high = [2.0**bit for bit in range(9)]
    high[2], high[7] = 4.8, 127.5
    first = run_bench(tmp_path / "first", fake_array(tmp_path / "first.sp", low), 1.2)
    second = run_bench(tmp_path / "second", fake_array(tmp_path / "second.sp", high), 1.2)
    assert first["dnl_min"] == pytest.approx(-0.5, abs=1e-6)
    assert first["dnl_b2"] == pytest.approx(-0.5, abs=1e-6)
    assert second["dnl_min"] == pytest.approx(-0.5 - 0.8, abs=1e-6)
    assert second["dnl_max"] == pytest.approx(0.8, abs=1e-6)
    assert second["ratio_b2"] == pytest.approx(4.8, abs=1e-6)


def test_bench_dither_against_bit_0(tmp_path):
    weights = [1.02] + [2.0**bit for bit in range(1, 9)]
    plain = run_bench(tmp_path / "plain", fake_array(tmp_path / "plain.sp", weights), 1.2)
    weak = run_bench(tmp_path / "weak", fake_array(tmp_path / "weak.sp", weights, dither=0.918), 1.2)
    assert plain["i_dither"] == pytest.approx(1e-6, rel=1e-6)
    assert plain["ratio_dither"] == pytest.approx(1 / 1.02, rel=1e-6)
    assert weak["ratio_dither"] == pytest.approx(0.9, rel=1e-6)

    # the dither stays off in every other code
    assert weak["i_lsb"] == plain["i_lsb"] == pytest.approx(1.02e-6, rel=1e-6)
    assert weak["i_full"] == plain["i_full"] == pytest.approx(511.02e-6, rel=1e-6)
    assert all(weak[f"ratio_b{bit}"] == plain[f"ratio_b{bit}"] for bit in range(1, 9))
    assert weak["dnl_min"] == plain["dnl_min"]


def test_lsb_at_tt_against_the_operating_point(built, tmp_path):
    """Hand calculation: the tt LSB current at 0.8 V from the 0.775 V point and its g_ds."""
    build = built
    result = json.loads((build / "size.json").read_text())
    width = result["pass"]["lsb_width_um"]
    point = next(p for p in result["sweep"] if p["process"] == "tt" and p["temp"] == 27 and p["vin"] == 1.2
                 and abs(p["vd"] - 0.775) < 1e-9 and abs(p["width_um"] - width) < 1e-9)
    hand = point["id_a"] - point["gds_s"] * 0.025
    measured = run_bench(tmp_path / "tt", build / "netlist" / "krail_passarray.spice", 1.2)["i_lsb"]
    assert measured == pytest.approx(hand, rel=0.05), (measured, hand)
