import shutil
import subprocess
from pathlib import Path

import pytest

from krail.cells import ctrl_tb
from krail.errors import KrailError
from krail.models import vectors

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ctrl"


def changes(cycles, n_max=4):
    """counter steps (half LSBs) and codes of a sequence that starts with a load"""
    rows = vectors.expect(cycles, n_max)
    return [b[0] - a[0] for a, b in zip(rows, rows[1:])], [row[1] for row in rows[1:]]


def test_committed_vectors_are_the_generators():
    written = vectors.files()
    committed = {path.name: path.read_text() for path in CASES.glob("*.vec")}
    assert committed == written


def test_one_count_and_its_edges():
    steps, codes = changes([vectors.load(200), vectors.up(0.97), vectors.up(1.03), vectors.down(0.97),
                            vectors.down(1.03), vectors.up(2.01)])
    assert steps == [0, 1, 0, -1, 2]
    # the proportional term adds the count in LSBs for one period
    assert codes == [200, 201, 200, 199, 203]


def test_overrange_both_directions():
    n_max = 4
    for boost_en, gain in ((True, 4), (False, 1)):
        up, _ = changes([vectors.load(200), vectors.Cycle(t_ref=None, boost_en=boost_en)], n_max)
        down, _ = changes([vectors.load(200), vectors.Cycle(t_out=None, boost_en=boost_en)], n_max)
        running, _ = changes([vectors.load(200), vectors.down(3, vectors.LATE, boost_en=boost_en)], n_max)
        # whole LSBs, so twice the half-LSB count
        assert up == [2 * n_max * gain]
        assert down == running == [-2 * n_max * gain]


def test_nmax_saturates_inside_the_conversion():
    for n_max in vectors.N_MAX:
        steps, _ = changes([vectors.load(200), vectors.up(n_max + 2, vectors.EARLY, boost_en=False)], n_max)
        assert steps == [n_max]


@pytest.mark.parametrize("first, second", [(vectors.up, vectors.down), (vectors.down, vectors.up)])
def test_holdoff_in_both_orders(first, second):
    big = vectors.BIG
    steps, _ = changes([vectors.load(200), first(big), second(big), second(1), second(big), second(0.5),
                        second(0.5), second(big)])
    sign = 1 if first is vectors.up else -1
    # boosted, then held from the change of sign until two conversions inside V_tauD
    assert steps == [4 * 4 * sign, -4 * sign, -sign, -4 * sign, 0, 0, -16 * sign]


def test_small_sign_change_starts_no_holdoff():
    steps, _ = changes([vectors.load(200), vectors.up(vectors.BIG), vectors.down(1), vectors.down(vectors.BIG)])
    assert steps == [16, -1, -16]


def test_carries():
    steps, codes = changes([vectors.load(255), vectors.up(1), vectors.up(1)])
    rows = vectors.expect([vectors.load(255), vectors.up(1), vectors.up(1)], 4)
    assert [row[0] for row in rows] == [510, 511, 512]
    assert codes == [256, 257]
    assert [row[2] for row in rows] == [0, 1, 0]


def test_saturation_and_reset():
    rows = vectors.expect([vectors.load(511), vectors.up(1), vectors.up(vectors.BIG)], 4)
    assert [row[:2] for row in rows] == [(1022, 511), (1023, 511), (1023, 511)]
    rows = vectors.expect([vectors.load(1), vectors.down(1), vectors.down(vectors.BIG)], 4)
    assert [row[:2] for row in rows] == [(2, 1), (1, 0), (0, 0)]
    rows = vectors.expect([vectors.load(200), vectors.reset(), vectors.up(2)], 4)
    assert [row[:2] for row in rows] == [(400, 200), (0, 0), (2, 3)]


def test_load_out_of_range_fails():
    with pytest.raises(KrailError, match="OVR_CODE 512"):
        vectors.expect([vectors.load(512)], 4)


def test_fixed_list_fails_only_where_listed(tmp_path):
    outcomes = ctrl_tb.fixed_list(tmp_path)
    assert len(outcomes) == len(list(CASES.glob("*.vec")))
    failed = {Path(outcome.file).name for outcome in outcomes if outcome.failures}
    assert failed == set(ctrl_tb.listed_misses())


@pytest.mark.parametrize("patch, caught", [
    ("ctrl_holdoff", "holdoff_up_then_down"),
    ("ctrl_overrange_step", "overrange_missing_ref"),
    ("ctrl_proportional_half", "carry_511_512"),
])
def test_planted_logic_bugs_are_caught(tmp_path, patch, caught):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    for name in ("krail_ctrl_logic.v", "tb_krail_ctrl_logic.v"):
        shutil.copy(ROOT / "rtl" / name, copy / "rtl" / name)
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / f"{patch}.patch")], cwd=copy, check=True)
    outcomes = ctrl_tb.run_files(sorted(CASES.glob(f"{caught}.n*.vec")), tmp_path / "run", copy / "rtl")
    assert all(outcome.failures for outcome in outcomes)


def test_random_draw_is_scored(tmp_path):
    outcomes = ctrl_tb.random_score(tmp_path, count=50)
    assert [outcome.cycles for outcome in outcomes] == [51, 51]


def test_result_lines():
    good = "RESULT case=x cycles=3 failures=0\n"
    assert ctrl_tb.read_result(good, "x.vec").cycles == 3
    with pytest.raises(KrailError, match="0 result lines"):
        ctrl_tb.read_result("", "x.vec")
    with pytest.raises(KrailError, match="2 result lines"):
        ctrl_tb.read_result(good + good, "x.vec")
    with pytest.raises(KrailError, match="unparsed"):
        ctrl_tb.read_result("ERROR unparsed cycle line 1 of x\n" + good, "x.vec")
    with pytest.raises(KrailError, match="1 failures counted, 0 printed"):
        ctrl_tb.read_result("RESULT case=x cycles=3 failures=1\n", "x.vec")
    with pytest.raises(KrailError, match="no cycle"):
        ctrl_tb.read_result("RESULT case=x cycles=0 failures=0\n", "x.vec")


def test_garbled_vector_file_fails(tmp_path):
    text = (CASES / "count_threshold.n4.vec").read_text()
    bad = tmp_path / "bad.n4.vec"
    bad.write_text(text.replace("cycle 1 0 0 1 0 33333 33074 400 200 0", "cycle 1 0 0 1 0 33333 x 400 200 0"))
    with pytest.raises(KrailError, match="unparsed cycle line"):
        ctrl_tb.run_files([bad], tmp_path)
    wrong = tmp_path / "wrong.vec"
    wrong.write_text(text.replace("params 4 ", "params 4 267 3500\nparams 2 "))
    with pytest.raises(KrailError, match="params line"):
        ctrl_tb.run_files([wrong], tmp_path)
    unknown = tmp_path / "unknown.vec"
    unknown.write_text(text.replace("params 4 267", "params 4 x"))
    with pytest.raises(KrailError, match="params line"):
        ctrl_tb.run_files([unknown], tmp_path)
    with pytest.raises(KrailError, match="no vector file"):
        ctrl_tb.fixed_list(tmp_path, cases=tmp_path / "none")


def test_misses_list_is_read_strictly(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# comment\nsleep.n4.vec the reason\n")
    assert ctrl_tb.listed_misses(path) == {"sleep.n4.vec": "the reason"}
    path.write_text("sleep.n4.vec\n")
    with pytest.raises(KrailError, match="line 1"):
        ctrl_tb.listed_misses(path)
    with pytest.raises(KrailError, match="no such file"):
        ctrl_tb.listed_misses(tmp_path / "none.txt")


@pytest.mark.parametrize("name", ["iverilog", "vvp"])
def test_missing_icarus_fails_with_its_name(tmp_path, monkeypatch, name):
    real = shutil.which("iverilog")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    if name == "vvp":
        (bin_dir / "iverilog").symlink_to(real)
    monkeypatch.setenv("PATH", str(bin_dir))
    with pytest.raises(KrailError, match=f"{name} not found"):
        ctrl_tb.fixed_list(tmp_path / "run")
