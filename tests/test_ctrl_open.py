import json
import math
from pathlib import Path

import numpy as np
import pytest

from krail import ngspice, spec
from krail.cells import ctrl_open, tdc, tdc_mixed
from krail.cells.ctrl_open import SEQUENCE, Cycle, Disagreement
from krail.errors import KrailError

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "cases" / "tdc" / "size_tdc.json"
REGULATOR = spec.load(ROOT / "specs" / "aon_0v8.toml")
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27, "cap": "typ"}


@pytest.fixture(scope="module")
def figures():
    return tdc_mixed.figures_at(tdc_mixed.read(FIXTURE, REGULATOR), "tt", 27, 1.2)


# stimulus worked out from the fixture at tt and 1.2 V: T_res 200 ps, offset 200 ps, tau 200 ps, ring 1.6 ns, flop 150 ps,
# count 50 ps, tau_D 1.1 ns

def test_errors_sit_midway_between_thresholds(figures):
    assert ctrl_open.crossings(Cycle("up 1", turns=1), figures) == pytest.approx((30.3, 30.0))
    assert ctrl_open.crossings(Cycle("down 3", turns=-3), figures) == pytest.approx((30.0, 30.7))
    assert ctrl_open.crossings(Cycle("large", turns=-1, size="large"), figures) == pytest.approx((30.0, 35.0))
    # PHI_ERR of 1.35 ns, between tau_D and the ring period
    assert ctrl_open.crossings(Cycle("boost", turns=1, size="boost"), figures) == pytest.approx((31.15, 30.0))
    assert ctrl_open.crossings(Cycle("no ref", ref=False), figures) == (None, 30.0)
    assert ctrl_open.crossings(Cycle("no out", out=False), figures) == (30.0, None)


def test_late_conversion_ends_before_the_rising_clock(figures):
    # 50 - 4 - (0.15 + 3 * 1.6 + 0.05)
    assert ctrl_open.crossings(Cycle("late", turns=3, late=4.0), figures) == pytest.approx((41.7, 41.0))
    assert ctrl_open.expected(Cycle("late", turns=3, late=4.0), figures, 4) == {"turns": 3, "over": False}
    assert ctrl_open.expected(Cycle("after", turns=3, late=-0.8), figures, 4) == {"turns": 2, "over": False}


def test_rule_just_past_each_threshold(figures):
    assert ctrl_open.expected(Cycle("up 4", turns=4), figures, 4) == {"turns": 4, "over": False}
    # PHI_ERR of 1.5 and 1.7 ns about the ring period of 1.6 ns
    assert ctrl_open.expected(Cycle("up 6", turns=6), figures, 4) == {"turns": 4, "over": False}
    assert ctrl_open.expected(Cycle("up 7", turns=7), figures, 4) == {"turns": 4, "over": True}
    assert ctrl_open.expected(Cycle("large", size="large"), figures, 4) == {"turns": 4, "over": True}
    assert ctrl_open.expected(Cycle("none", ref=False, out=False), figures, 4) == {"turns": 0, "over": False}
    narrow = dict(figures, tau_s=figures["tau_s"] + 0.4e-9)
    with pytest.raises(KrailError, match="need no error"):
        ctrl_open.crossings(Cycle("up 1", turns=1), narrow)


def test_crossing_outside_the_conversion_is_refused(figures):
    ctrl_open.waves((Cycle("fits", turns=1, late=0.2),), figures)
    with pytest.raises(KrailError, match="outside the conversion"):
        ctrl_open.waves((Cycle("too late", turns=1, late=-3.0),), figures)
    with pytest.raises(KrailError, match="outside 0 to 511"):
        ctrl_open.waves((Cycle("load", load=512),), figures)
    with pytest.raises(KrailError, match="unknown error size"):
        ctrl_open.waves((Cycle("odd", size="huge"),), figures)


def test_edges_rise_at_the_crossing_and_fall_with_the_clock(figures):
    points, stop = ctrl_open.waves(SEQUENCE[:3], figures)
    assert points["PHI_OUT"][1:5] == [(30.0, 0), (30.05, 1), (50, 1), (50.05, 0)]
    assert points["PHI_REF"][1][0] == pytest.approx(30.5)
    assert (150, 0) in points["CK"] and (200, 1) in points["CK"]
    released = next(time for time, level in points["RSTN"] if level and time > ctrl_open.POWER_UP)
    assert released > ctrl_open.CK_RISE
    assert stop == 3 * 100 + 51


def test_deck_wires_the_cells_and_the_library_ports(figures, tmp_path):
    library = tmp_path / "krail_ctrl_logic.so"
    library.write_bytes(b"model")
    inputs = ["CK", "CK_ADD", "PHI_CNT", "RSTN", "UP", "SEEN_REF", "SEEN_OUT", "BUSY", "BOOST", "BOOST_EN",
              "OVR_EN", "SLEEP"] + [f"OVR_CODE[{b}]" for b in range(8, -1, -1)]
    outputs = ["D_DITHER"] + [f"D[{b}]" for b in range(8, -1, -1)] + [f"CODE[{b}]" for b in range(8, -1, -1)]
    model = {"library": str(library), "inputs": inputs, "outputs": outputs}
    text = ctrl_open.deck("mixed", TT, SEQUENCE[:2], figures, model, "* cells").text
    cells = next(line for line in text.splitlines() if line.startswith("xcells")).split()
    assert cells[1:-1] == [port.lower() for port in tdc.PORTS[:-2]] + ["vdd", "0"]
    assert cells[-1] == tdc_mixed.NAME
    bridge = next(line for line in text.splitlines() if line.startswith("abridge"))
    assert bridge.split("]")[0].split("[")[1].split() == [port.lower().replace("[", "").replace("]", "")
                                                          for port in inputs]
    ports = inputs[:12] + ["VDD", "VSS"] + outputs
    gate = ctrl_open.deck("transistor", TT, SEQUENCE[:2], figures, model, "* cells", ports).text
    line = next(line for line in gate.splitlines() if line.startswith("xgate")).split()
    assert line[ports.index("PHI_CNT") + 1] == "phi_cnt" and line[ports.index("CODE[0]") + 1] == "g_code0"
    assert "cap_typ" in gate and "method=gear" in gate
    with pytest.raises(KrailError, match="does not drive"):
        ctrl_open.deck("mixed", TT, SEQUENCE[:2], figures, dict(model, inputs=inputs + ["TEST"]), "* cells")


# reading the runs

def row(cycle, code, flags=(1, 1, 1, 0, 0), vdd=1.2):
    values = {"cycle": cycle}
    values.update({f"code{bit}": ((code >> bit) & 1) * vdd for bit in range(9)})
    values.update({flag: level * vdd for flag, level in zip(ctrl_open.FLAGS, flags)})
    return values


def test_rows_are_read_as_codes_and_levels():
    stream = ctrl_open.decode([row(0, 0), row(1, 309, (0, 1, 0, 1, 1))], 1.2, "tt", "mixed")
    assert stream[1] == {"code": 309, "seen_ref": 0, "seen_out": 1, "up": 0, "busy": 1, "boost": 1}


def test_missing_lost_or_mid_rail_rows_fail():
    with pytest.raises(KrailError, match="row 1 is cycle 2"):
        ctrl_open.decode([row(0, 0), row(2, 1)], 1.2, "tt", "mixed")
    broken = row(0, 5)
    del broken["busy"]
    with pytest.raises(KrailError, match="no busy"):
        ctrl_open.decode([broken], 1.2, "tt", "mixed")
    broken = row(0, 5)
    broken["code4"] = 0.6
    with pytest.raises(KrailError, match=r"garbled output at tt \(transistor\) cycle 0: code4"):
        ctrl_open.decode([broken], 1.2, "tt", "transistor")


def test_printed_lines_are_parsed():
    deck = ngspice.Deck("open loop mixed tt", "", ctrl_open.fields(), 2)
    text = "\n".join(f"{ngspice.TAG} " + " ".join(f"{row(k, code)[field]:g}" for field in ctrl_open.fields())
                     for k, code in enumerate((256, 257))) + "\n"
    rows = ngspice.parse(text, "", deck, Path("tt"))
    assert [value["code"] for value in ctrl_open.decode(rows, 1.2, "tt", "mixed")] == [256, 257]
    with pytest.raises(KrailError, match="missing output"):
        ngspice.parse(text.splitlines()[0], "", deck, Path("tt"))


def waveform(path, pulses, stop=260, vdd=1.2):
    """PHI_CNT pulses of 0.1 ns at the given ns, as wrdata writes it (time and value, twice)"""
    times = [0.0]
    volts = [0.0]
    for start in sorted(pulses):
        times += [start - 0.01, start, start + 0.1, start + 0.11]
        volts += [0.0, vdd, vdd, 0.0]
    times.append(stop)
    volts.append(0.0)
    table = np.column_stack([np.array(times) * 1e-9, volts, np.array(times) * 1e-9, np.zeros(len(times))])
    np.savetxt(path, table)
    return path


def test_pulses_are_counted_per_cycle_up_to_the_rising_clock(tmp_path):
    path = waveform(tmp_path / "waves.txt", [31.6, 33.2, 49.9, 50.2, 131.6, 249.0])
    found = ctrl_open.pulses(path, 1.2, 3)
    assert [cycle["pulses"] for cycle in found] == [3, 1, 1]
    # each pulse crosses half the supply 5 ps before its top
    assert found[0]["margin"] == pytest.approx(50 - 49.895, abs=0.002)
    assert found[1]["margin"] == pytest.approx(150 - 131.595, abs=0.002)


def test_last_pulse_is_the_latest_in_either_order():
    assert ctrl_open.latest_margin(np.array([31.6, 48.0]), 50) == pytest.approx(2.0)
    assert ctrl_open.latest_margin(np.array([48.0, 31.6]), 50) == pytest.approx(2.0)
    assert math.isnan(ctrl_open.latest_margin(np.array([]), 50))


def test_level_just_past_half_the_supply_is_a_pulse(tmp_path):
    times = np.array([0, 30, 30.01, 30.1, 30.11, 40, 40.01, 40.1, 40.11, 60]) * 1e-9
    volts = np.array([0, 0, 0.601, 0.601, 0, 0, 0.599, 0.599, 0, 0])
    np.savetxt(tmp_path / "waves.txt", np.column_stack([times, volts, times, volts]))
    assert ctrl_open.pulses(tmp_path / "waves.txt", 1.2, 1)[0]["pulses"] == 1


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(KrailError, match="no PHI_CNT waveform"):
        ctrl_open.pulses(tmp_path / "waves.txt", 1.2, 1)
    (tmp_path / "waves.txt").write_text("0 0 0 0\n1e-9 x 1e-9 0\n")
    with pytest.raises(KrailError, match="no PHI_CNT waveform"):
        ctrl_open.pulses(tmp_path / "waves.txt", 1.2, 1)
    (tmp_path / "waves.txt").write_text("0 0\n1e-9 0\n")
    with pytest.raises(KrailError, match="expected columns"):
        ctrl_open.pulses(tmp_path / "waves.txt", 1.2, 1)
    (tmp_path / "waves.txt").write_text("0 0 0 0\n2e-9 nan 2e-9 0\n")
    with pytest.raises(KrailError, match="garbled"):
        ctrl_open.pulses(tmp_path / "waves.txt", 1.2, 1)
    (tmp_path / "waves.txt").write_text("0 0 0 0\n2e-9 0 2e-9 0\n1e-9 0 1e-9 0\n")
    with pytest.raises(KrailError, match="garbled"):
        ctrl_open.pulses(tmp_path / "waves.txt", 1.2, 1)
    waveform(tmp_path / "waves.txt", [31.6], stop=140)
    with pytest.raises(KrailError, match="before cycle 1 is taken"):
        ctrl_open.pulses(tmp_path / "waves.txt", 1.2, 2)


# the comparison

def streams(codes):
    return [{"code": code} for code in codes]


def test_equal_codes_agree():
    cycles = SEQUENCE[:3]
    assert ctrl_open.compare("tt", cycles, streams([0, 256, 257]), streams([0, 256, 257])) == []


def test_every_differing_code_is_listed_in_both_orders():
    cycles = SEQUENCE[:3]
    ours, theirs = streams([0, 256, 257]), streams([0, 256, 258])
    assert ctrl_open.compare("ss_cold", cycles, ours, theirs) == [Disagreement("ss_cold", 2, "up 1", 257, 258)]
    assert ctrl_open.compare("ss_cold", cycles, theirs, ours) == [Disagreement("ss_cold", 2, "up 1", 258, 257)]
    text = str(ctrl_open.compare("tt", cycles, ours, theirs)[0])
    assert text == "tt cycle 2 (up 1): CODE 257 in the mixed form, 258 at transistor level"


def test_unequal_or_empty_streams_fail():
    with pytest.raises(KrailError, match="missing output"):
        ctrl_open.compare("tt", SEQUENCE[:3], streams([0, 256]), streams([0, 256, 257]))
    with pytest.raises(KrailError, match="missing output"):
        ctrl_open.compare("tt", SEQUENCE[:3], streams([0, 256]), streams([0, 256]))
    with pytest.raises(KrailError, match="missing output"):
        ctrl_open.compare("tt", (), [], [])


# the inputs of the bench

def test_cells_netlist_needs_the_delays_and_the_skew_sizes(tmp_path):
    text = ctrl_open.cells_netlist(FIXTURE)
    assert ".subckt krail_tdc " in text and ".subckt krail_tdcskew " in text
    assert text.count("sg13g2_dlygate4sd3_1") == 2 + 3 + 24
    size = json.loads(FIXTURE.read_text())
    del size["tdc"]["delays"]["boost_cells"]
    (tmp_path / "size.json").write_text(json.dumps(size))
    with pytest.raises(KrailError, match="has no boost_cells"):
        ctrl_open.cells_netlist(tmp_path / "size.json")
    size["tdc"]["delays"]["boost_cells"] = 2.5
    (tmp_path / "size.json").write_text(json.dumps(size))
    with pytest.raises(KrailError, match="not a count of cells"):
        ctrl_open.cells_netlist(tmp_path / "size.json")
    del size["tdcskew"]
    (tmp_path / "size.json").write_text(json.dumps(size))
    with pytest.raises(KrailError, match="no tdcskew.sizes"):
        ctrl_open.cells_netlist(tmp_path / "size.json")


def test_corners_carry_the_capacitor_corner():
    tt, cold = ctrl_open.corners(REGULATOR)
    assert (tt["process"], tt["vdd"], tt["temp"], tt["cap"]) == ("tt", 1.2, 27, "typ")
    assert (cold["process"], cold["vdd"], cold["temp"], cold["cap"]) == ("ss", 1.0, -40, "wcs")
    with pytest.raises(KrailError, match="no corner nokit"):
        ctrl_open.corners(REGULATOR, ("tt", "nokit"))
