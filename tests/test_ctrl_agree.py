import os
import subprocess
import sys
from pathlib import Path

import pytest

from krail import ngspice, spec
from krail.cells import ctrl, ctrl_agree, ctrl_cosim
from krail.cells.ctrl_agree import SEQUENCE, Disagreement
from krail.errors import KrailError

ROOT = Path(__file__).resolve().parents[1]
N_MAX = 2
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}

# hand calculation of SEQUENCE at N_max = 2: the counter in half LSBs and the code after each step
COUNTER = [0, 618, 620, 628, 626, 625, 625, 629, 633, 629, 633, 510, 511, 512, 1018, 1023, 1023]
CODES = [0, 309, 312, 316, 311, 311, 312, 315, 318, 312, 318, 255, 256, 257, 509, 511, 511]
ASLEEP = {14, 15}


@pytest.fixture(scope="session")
def model(tmp_path_factory):
    return ctrl_cosim.compile_model(N_MAX, tmp_path_factory.mktemp("cosim"))


def verilog_ports():
    ports = []
    for line in (ROOT / "rtl" / "krail_ctrl_logic.v").read_text().splitlines():
        words = line.replace(",", " ").split()
        if words[:1] in (["input"], ["output"]):
            name = words[-1]
            ports += [f"{name}[{bit}]" for bit in range(8, -1, -1)] if "[8:0]" in words else [name]
    return ports + ["VDD", "VSS"]


def bracket(text, prefix):
    line = next(line for line in text.splitlines() if line.startswith(prefix))
    return [group.split() for group in line.replace("]", "[").split("[")[1::2]]


# the d_cosim model

def test_library_ports_run_most_significant_bit_first(model):
    inputs, outputs = model["inputs"], model["outputs"]
    assert [port for port in inputs if port.startswith("OVR_CODE")] == [f"OVR_CODE[{b}]" for b in range(8, -1, -1)]
    assert [port for port in outputs if port.startswith("D[")] == [f"D[{b}]" for b in range(8, -1, -1)]
    assert [port for port in outputs if port.startswith("CODE")] == [f"CODE[{b}]" for b in range(8, -1, -1)]
    assert model["n_max"] == N_MAX and Path(model["library"]).is_file()


def test_deck_bridges_follow_the_library_and_the_netlist(model):
    ports = verilog_ports()
    netlist = f".subckt {ctrl.TOP} {' '.join(ports)}\n.ends {ctrl.TOP}\n"
    text = ctrl_agree.deck(TT, SEQUENCE[:3], model, netlist, ports).text
    analog, digital = bracket(text, "abridge")
    assert digital == ["x_" + ctrl_agree.node(port) for port in model["inputs"]]
    assert [word for word in analog if word.startswith("ovr_code")] == [f"ovr_code{b}" for b in range(8, -1, -1)]
    _, outputs = bracket(text, "acosim")
    assert [word for word in outputs if word.startswith("y_d") and word != "y_d_dither"] == [
        f"y_d{b}" for b in range(8, -1, -1)]
    assert [word for word in outputs if word.startswith("y_code")] == [f"y_code{b}" for b in range(8, -1, -1)]
    gate = next(line for line in text.splitlines() if line.startswith("xgate")).split()[1:-1]
    assert gate[ports.index("OVR_CODE[8]")] == "ovr_code8" and gate[ports.index("OVR_CODE[0]")] == "ovr_code0"
    assert gate[ports.index("CODE[8]")] == "g_code8" and gate[ports.index("D[0]")] == "g_d0"
    assert gate[-2:] == ["vdd", "0"]


def test_model_reads_back_the_asymmetric_load_and_the_hand_calculation(model, tmp_path):
    deck = ctrl_agree.deck(TT, SEQUENCE, model)
    result = ngspice.run([deck], tmp_path, jobs=1)[0]
    ctrl_agree.check_log(result.folder)
    stream = ctrl_agree.decode(result.rows, TT["vdd"], "tt", ("rtl",))["rtl"]
    # 309 read least significant bit first would be 345
    assert SEQUENCE[1].load == 309 and stream[1]["code"] == 309
    assert [row["code"] for row in stream] == CODES
    assert [row["d"] for row in stream] == [0 if k in ASLEEP else code for k, code in enumerate(CODES)]
    assert [row["dither"] for row in stream] == [0 if k in ASLEEP else count & 1 for k, count in enumerate(COUNTER)]
    assert not any(row["dither_low"] for row in stream)


def test_reset_is_held_across_the_first_edges():
    points, _ = ctrl_agree.waves(SEQUENCE)
    released = next(time for time, level in points["RSTN"] if level and time > ctrl_agree.POWER_UP)
    first_add = next(time for time, level in points["CK_ADD"] if level)
    assert released > first_add > ctrl_agree.CK_RISE


def test_pulses_past_the_conversion_are_refused():
    fits = (ctrl_agree.PULSE_LAST - ctrl_agree.PULSE_FIRST - ctrl_agree.PULSE_WIDTH) // ctrl_agree.PULSE_SPACING + 1
    ctrl_agree.waves((ctrl_agree.Step("fits", pulses=int(fits)),))
    with pytest.raises(KrailError, match="do not fit"):
        ctrl_agree.waves((ctrl_agree.Step("one too many", pulses=int(fits) + 1),))
    with pytest.raises(KrailError, match="outside"):
        ctrl_agree.waves((ctrl_agree.Step("load", load=512),))


# the comparison

def stream(codes):
    return [{"code": code, "d": code, "dither": 0, "dither_low": 0} for code in codes]


def test_equal_streams_agree():
    assert ctrl_agree.compare("tt", stream([0, 309, 312]), stream([0, 309, 312])) == []


def test_one_cycle_off_is_listed_in_both_orders():
    ours, theirs = stream([0, 309, 312]), stream([0, 309, 313])
    assert ctrl_agree.compare("ss_cold", ours, theirs) == [Disagreement("ss_cold", 2, "code", 312, 313),
                                                           Disagreement("ss_cold", 2, "d", 312, 313)]
    assert ctrl_agree.compare("ss_cold", theirs, ours) == [Disagreement("ss_cold", 2, "code", 313, 312),
                                                           Disagreement("ss_cold", 2, "d", 313, 312)]
    assert "cycle 2 code: d_cosim 313, transistor 312" in str(ctrl_agree.compare("tt", theirs, ours)[0])
    low = [dict(row) for row in ours]
    low[1]["dither_low"] = 1
    assert ctrl_agree.compare("tt", ours, low) == [Disagreement("tt", 1, "dither_low", 0, 1)]


def test_unequal_or_empty_streams_fail():
    with pytest.raises(KrailError, match="missing output"):
        ctrl_agree.compare("tt", stream([0, 309]), stream([0]))
    with pytest.raises(KrailError, match="missing output"):
        ctrl_agree.compare("tt", [], [])
    with pytest.raises(KrailError, match="no dither"):
        ctrl_agree.compare("tt", [{"code": 0, "d": 0, "dither_low": 0}], stream([0]))


def printed(codes, vdd=1.2, gate=None):
    lines = []
    for cycle, code in enumerate(codes):
        values = []
        for model in ctrl_agree.MODELS:
            value = code if model == "rtl" or gate is None else gate[cycle]
            bits = [((value >> bit) & 1) * vdd for bit in range(8, -1, -1)]
            values += bits + bits + [0, 0]
        lines.append(f"{ngspice.TAG} {cycle} " + " ".join(f"{v:g}" for v in values))
    return "\n".join(lines) + "\n"


def agree_deck(count):
    return ngspice.Deck("agree tt", "", ctrl_agree.fields(), count)


def test_printed_rows_are_read_as_codes():
    streams = ctrl_agree.read(printed([0, 309, 511]), agree_deck(3), 1.2, "tt")
    assert [row["code"] for row in streams["rtl"]] == [0, 309, 511]
    assert streams["gate"] == streams["rtl"]
    differ = ctrl_agree.read(printed([0, 309], gate=[0, 345]), agree_deck(2), 1.2, "tt")
    assert ctrl_agree.compare("tt", differ["rtl"], differ["gate"])[0] == Disagreement("tt", 1, "code", 309, 345)


def test_missing_or_garbled_line_fails():
    text = printed([0, 309, 312])
    with pytest.raises(KrailError, match="missing output"):
        ctrl_agree.read("\n".join(text.splitlines()[:2]), agree_deck(3), 1.2, "tt")
    with pytest.raises(KrailError, match="unparsed output"):
        ctrl_agree.read(text.replace(" 1.2 ", " 1.2x ", 1), agree_deck(3), 1.2, "tt")
    with pytest.raises(KrailError, match="unparsed output"):
        ctrl_agree.read(text.rsplit(" ", 1)[0] + "\n", agree_deck(3), 1.2, "tt")
    swapped = text.splitlines()
    swapped[1], swapped[2] = swapped[2], swapped[1]
    with pytest.raises(KrailError, match="row 1 is cycle 2"):
        ctrl_agree.read("\n".join(swapped), agree_deck(3), 1.2, "tt")


@pytest.mark.parametrize("volts, bit", [(0.24, 0), (0.96, 1)])
def test_levels_at_the_thresholds_are_read(volts, bit):
    assert ctrl_agree.level(volts, 1.2, "tt", 0, "gate_code0") == bit


@pytest.mark.parametrize("volts", [0.2401, 0.9599, 0.6])
def test_mid_rail_bit_is_garbled(volts):
    with pytest.raises(KrailError, match="garbled output at tt cycle 3: gate_code4"):
        ctrl_agree.level(volts, 1.2, "tt", 3, "gate_code4")


def test_d_cosim_warnings_fail(tmp_path):
    (tmp_path / "stdout.txt").write_text("krail 0 1\n")
    (tmp_path / "stderr.txt").write_text("Warning: mismatched XSPICE/co-simulator input counts: 20/21.\n")
    with pytest.raises(KrailError, match="mismatched"):
        ctrl_agree.check_log(tmp_path)
    (tmp_path / "stderr.txt").write_text("")
    ctrl_agree.check_log(tmp_path)


def test_corners_come_from_the_specification():
    regulator = spec.load(ROOT / "specs" / "aon_0v8.toml")
    tt, cold = ctrl_agree.corners(regulator)
    assert (tt["process"], tt["vdd"], tt["temp"]) == ("tt", 1.2, 27)
    assert (cold["process"], cold["vdd"], cold["temp"]) == ("ss", 1.0, -40)
    with pytest.raises(KrailError, match="no corner nokit"):
        ctrl_agree.corners(regulator, ("tt", "nokit"))


# the build

COMPILED = "c++ -Os -I. -fpic -c -o verilated.o verilated.cpp\n"


def test_compiler_flags_are_checked(tmp_path):
    ctrl_cosim.check_flags(COMPILED, tmp_path)
    with pytest.raises(KrailError, match="native"):
        ctrl_cosim.check_flags(COMPILED.replace("-Os", "-Os -march=native"), tmp_path)
    with pytest.raises(KrailError, match="no compiler command"):
        ctrl_cosim.check_flags("make: Nothing to be done\n", tmp_path)


def test_port_lists_are_read_and_refused_when_garbled(tmp_path):
    header = tmp_path / "inputs.h"
    header.write_text("/* Generated code: do not edit. */\nVL_DATA(8,CK,0,0)\nVL_DATA(16,OVR_CODE,8,0)\n")
    assert ctrl_cosim.port_bits(header) == ["CK"] + [f"OVR_CODE[{b}]" for b in range(8, -1, -1)]
    header.write_text("VL_DATA(8,CK,0,0)\nVL_DATA(16,OVR_CODE,0,8)\n")
    with pytest.raises(KrailError, match="high:low"):
        ctrl_cosim.port_bits(header)
    header.write_text("VL_DATA(8,CK,0\n")
    with pytest.raises(KrailError, match="unparsed"):
        ctrl_cosim.port_bits(header)
    with pytest.raises(KrailError, match="no port list"):
        ctrl_cosim.port_bits(tmp_path / "outputs.h")


def test_stale_model_is_refused(model, tmp_path):
    folder = Path(model["library"]).parent
    build = tmp_path / "build"
    (build / "ctrl").mkdir(parents=True)
    for name in (ctrl_cosim.LIBRARY, ctrl_cosim.PORTS):
        (build / "ctrl" / name).write_bytes((folder / name).read_bytes())
    (build / "size.json").write_text('{"loop": {"n_max": 4}}')
    with pytest.raises(KrailError, match="N_MAX 2, size.json 4"):
        ctrl_agree.prepare(build / "size.json", build)
    with pytest.raises(KrailError, match="no d_cosim model"):
        ctrl_agree.prepare(build / "size.json", tmp_path)
    (build / "size.json").write_text('{"loop": {"n_max": 2}}')
    with pytest.raises(KrailError, match="no controller section"):
        ctrl_agree.prepare(build / "size.json", build)
    (build / "size.json").write_text('{"loop": {"n_max": 2}, "ctrl": {"n_max": 2, "cells": 264}}')
    with pytest.raises(KrailError, match="no mapped netlist"):
        ctrl_agree.prepare(build / "size.json", build)


def tools_but(missing, folder):
    folder.mkdir()
    for name in ("ngspice", "make", "c++", "g++", "verilator", "yosys"):
        found = subprocess.run(["which", name], capture_output=True, text=True).stdout.strip()
        if name != missing and found:
            (folder / name).symlink_to(found)
    return folder


def test_missing_verilator_fails_the_build_with_its_name(tmp_path):
    (tmp_path / "size.json").write_text('{"loop": {"n_max": 2}}')
    path = tools_but("verilator", tmp_path / "bin")
    done = subprocess.run([sys.executable, "-m", "krail", "cosim", "ctrl", "--from", str(tmp_path / "size.json"),
                           "--build", str(tmp_path)], cwd=ROOT, env=dict(os.environ, PATH=str(path)),
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "verilator not found" in done.stderr
    assert not (tmp_path / "ctrl" / ctrl_cosim.LIBRARY).exists()


def test_missing_yosys_fails_the_synthesis_with_its_name(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tools_but("yosys", tmp_path / "bin")))
    with pytest.raises(KrailError, match="yosys not found"):
        ctrl.synthesise(N_MAX, tmp_path / "synth")
