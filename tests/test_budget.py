import shutil
from pathlib import Path

import pytest

from krail import budget
from krail.errors import KrailError

ROOT = Path(__file__).resolve().parents[1]
LEDGER = ROOT / "doc" / "ci_budget.rst"
LIMITS = ROOT / "signoff" / "dldo.limits.toml"
CONFIG = ROOT / "signoff" / "dldo.toml"


def test_ci_fits_two_cores_in_an_hour():
    seconds = budget.check(LEDGER, CONFIG)
    assert seconds <= 3600
    print(f"CI budget: {seconds:.0f} s of 3600 s on two cores")


def test_bench_runs_from_the_limits():
    import tomllib

    runs = budget.bench_runs(tomllib.loads(LIMITS.read_text()))
    assert runs == {"iq": 12, "loadreg": 48, "loadstep": 4, "ripple": 4, "trim": 4}
    runs = budget.bench_runs(budget.read_config(CONFIG))
    assert runs == {"iq": 12, "loadreg": 48, "loadstep": 4, "lsb": 4, "ripple": 4, "tdcrange": 3, "trim": 4,
                    "vgl": 44, "vgl_lsb": 2, "vgl_msb": 1, "vgl_step": 4,
                    "vtc_gain": 8, "vtc_mc": 40, "vtc_noise": 4, "vtc_trim": 4}


def with_line(tmp_path, old, new):
    text = LEDGER.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "ci_budget.rst"
    path.write_text(text.replace(old, new))
    return path


def build_row():
    import re

    return re.search(r'"build", "stage", "build", 1, [0-9.]+,', LEDGER.read_text()).group(0)


def test_one_second_over_fails(tmp_path):
    entries, allocations = budget.read_ledger(LEDGER)
    spent = budget.total(entries, allocations)
    anchor = '   "packages", "stage",'
    over = with_line(tmp_path, anchor, f'   "extra", "stage", "tests", 1, {3600 - spent + 1:.3f}, "test"\n{anchor}')
    with pytest.raises(KrailError, match="over 3600"):
        budget.check(over, CONFIG)
    under = with_line(tmp_path, anchor, f'   "extra", "stage", "tests", 1, {3600 - spent - 1:.3f}, "test"\n{anchor}')
    assert budget.check(under, CONFIG) <= 3600


def test_measured_bench_over_its_allocation_counts():
    entries = [budget.Entry("loadreg", "bench", "benches", 48, 100.0, "")]
    assert budget.total(entries, {"benches": 60.0}) == 2400.0
    assert budget.total(entries, {"benches": 3000.0}) == 3000.0


def test_stale_bench_count_fails(tmp_path):
    path = with_line(tmp_path, '"loadreg", "bench", "benches", 48,', '"loadreg", "bench", "benches", 47,')
    with pytest.raises(KrailError, match="the limits ask"):
        budget.check(path, CONFIG)


def test_garbled_or_missing_ledger_fails(tmp_path):
    with pytest.raises(KrailError, match="no such file"):
        budget.check(tmp_path / "none.rst", CONFIG)
    path = with_line(tmp_path, build_row(), '"build", "stage", "build", 1, five,')
    with pytest.raises(KrailError, match="build"):
        budget.check(path, CONFIG)
    path = with_line(tmp_path, ".. csv-table:: Allocations", ".. csv-table:: Other")
    with pytest.raises(KrailError, match="Allocations"):
        budget.check(path, CONFIG)
    path = with_line(tmp_path, build_row(), '"build", "stage", "build", 1, ,')
    with pytest.raises(KrailError, match="measured seconds"):
        budget.check(path, CONFIG)


def test_garbled_limits_fail(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text("[[corner]\n")
    with pytest.raises(KrailError):
        budget.check(LEDGER, bad)
    with pytest.raises(KrailError, match="no corner"):
        budget.bench_runs({"spec": []})
