import io
import subprocess
from pathlib import Path

import pytest

from krail import kit, ngspice
from krail.errors import KrailError

CASES = Path(__file__).parent / "cases" / "size"
SWEEP = ngspice.Deck("ss 125 C w=440 nm", "", ("vin", "vd", "v_source", "v_drain", "ids", "gm", "gds"), 9)

DIVIDER = """* divider
r1 a b 1k
r2 b 0 3k
v1 a 0 {volts}
.control
set num_threads=1
op
echo "krail $&v(b) $&i(v1)"
quit
.endc
.end
"""


def output(name):
    err = CASES / f"{name}.err"
    return (CASES / f"{name}.out").read_text(), err.read_text() if err.exists() else ""


def divider(volts=1.0):
    return ngspice.Deck("divider", DIVIDER.format(volts=volts), ("v", "i"), 1)


def test_good_output_parses():
    rows = ngspice.parse(*output("good"), SWEEP, Path("run"))
    assert len(rows) == 9
    assert rows[1]["vd"] == 0.8 and rows[1]["ids"] == pytest.approx(22.1317e-6)


@pytest.mark.parametrize("name, message", [
    ("missing", "missing output"),
    ("garbled", "unparsed output"),
    ("noparam", "no such parameter"),
    ("unsettled", "DC solution failed"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(KrailError, match=message) as error:
        ngspice.parse(*output(name), SWEEP, Path("build/runs/size/abc"))
    assert "build/runs/size/abc" in str(error.value)


def test_cache_skips_ngspice(tmp_path, monkeypatch):
    started = []
    real = subprocess.run

    def counted(*args, **kwargs):
        started.append(args)
        return real(*args, **kwargs)

    monkeypatch.setattr(ngspice.subprocess, "run", counted)
    first = ngspice.run([divider(), divider(2.0)], tmp_path, jobs=2)
    assert len(started) == 2
    assert [result.cached for result in first] == [False, False]
    assert first[0].rows[0]["v"] == pytest.approx(0.75)
    assert (first[0].folder / ".spiceinit").is_file()

    second = ngspice.run([divider(), divider(2.0)], tmp_path, jobs=2)
    assert len(started) == 2
    assert [result.cached for result in second] == [True, True]
    assert second[1].rows == first[1].rows


def test_failed_run_names_folder(tmp_path):
    deck = ngspice.Deck("broken", DIVIDER.format(volts=1.0).replace("r2 b 0 3k", "x2 b 0 nosuchcell"), ("v", "i"), 1)
    with pytest.raises(KrailError) as error:
        ngspice.run([deck], tmp_path, jobs=1)
    assert str(tmp_path) in str(error.value)
    assert not list(tmp_path.glob("*/result.json"))


def test_timeout_fails(tmp_path):
    text = DIVIDER.format(volts=1.0).replace("op\n", "let i = 0\nwhile i >= 0\n  let i = i + 1\nend\n")
    with pytest.raises(KrailError, match="timed out"):
        ngspice.run([ngspice.Deck("endless", text, ("v", "i"), 1)], tmp_path, jobs=1, timeout=2)


def test_deck_needs_one_thread(tmp_path):
    deck = ngspice.Deck("threads", DIVIDER.format(volts=1.0).replace("set num_threads=1\n", ""), ("v", "i"), 1)
    with pytest.raises(KrailError, match="num_threads"):
        ngspice.run([deck], tmp_path)


def test_missing_kit_and_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KrailError, match=str(tmp_path / "ihp-sg13g2")):
        kit.models()

    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KrailError, match="ngspice not found"):
        kit.ngspice()


def test_missing_model_file():
    with pytest.raises(KrailError, match="nosuch.lib"):
        kit.identity(".lib nosuch.lib mos_tt\n")


def named(fields=("gain", "balance")):
    return ngspice.Deck("bench", "", fields, 1, named=True)


def test_named_figures_are_read_and_checked(tmp_path):
    rows = ngspice.parse("gain = 3.4e-08\nnoise = 1\nbalance = 0.8\n", "", named(), tmp_path)
    assert rows == [{"gain": 3.4e-08, "balance": 0.8}]
    with pytest.raises(KrailError, match="printed no balance"):
        ngspice.parse("gain = 3.4e-08\n", "", named(), tmp_path)
    with pytest.raises(KrailError, match="unparsed"):
        ngspice.parse("gain = 3.4e-08\nbalance = \n", "", named(), tmp_path)
    with pytest.raises(KrailError, match="unparsed"):
        ngspice.parse("gain = nan\nbalance = 0.8\n", "", named(), tmp_path)
    with pytest.raises(KrailError, match="twice"):
        ngspice.parse("gain = 1\ngain = 2\nbalance = 0.8\n", "", named(), tmp_path)


class Screen(io.StringIO):
    def __init__(self, terminal):
        super().__init__()
        self.terminal = terminal

    def isatty(self):
        return self.terminal


def test_progress_counts_on_a_terminal(tmp_path):
    screen = Screen(True)
    decks = [divider(1.0), divider(2.0), divider(3.0)]
    ngspice.run(decks[:1], tmp_path, jobs=1, stream=Screen(False))
    ngspice.run(decks, tmp_path, jobs=1, label="dividers", stream=screen)
    shown = screen.getvalue()
    assert shown.startswith("\rkrail: dividers: 1/3 runs")
    assert "\rkrail: dividers: 2/3 runs" in shown and "\rkrail: dividers: 3/3 runs" in shown
    assert shown.endswith("\n") and shown.count("\n") == 1
    assert "3/3 runs, 1 cached" in shown.splitlines()[-1]


def test_progress_is_one_line_per_group_off_a_terminal(tmp_path):
    log = Screen(False)
    ngspice.run([divider(1.0), divider(2.0)], tmp_path, jobs=2, label="first", stream=log)
    ngspice.run([divider(1.0), divider(2.0)], tmp_path, jobs=2, label="second", stream=log)
    lines = log.getvalue().splitlines()
    assert len(lines) == 2 and "\r" not in log.getvalue()
    assert lines[0].startswith("krail: first: 2/2 runs, 0 cached")
    assert lines[1].startswith("krail: second: 2/2 runs, 2 cached")


def test_progress_names_failed_runs(tmp_path):
    log = Screen(False)
    bad = ngspice.Deck("bad", DIVIDER.format(volts="nonsense"), ("v", "i"), 1)
    with pytest.raises(KrailError):
        ngspice.run([divider(1.0), bad], tmp_path, jobs=1, label="mixed", stream=log)
    assert log.getvalue().startswith("krail: mixed: 1/2 runs, 0 cached, 1 failed")
