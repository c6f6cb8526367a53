import pytest

from krail import noise
from krail.errors import KrailError

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"{row},{where},{value},V,schematic\n" for row, where, value in rows))
    return path


def test_worst_corner_from_values(tmp_path):
    path = values(tmp_path, [("comparator_noise", "tt", "1.58e-4"), ("comparator_noise", "ss_hot", "2.17e-4"),
                             ("lsb_drive", "tt", "2.5e-5")])
    assert noise.from_file(path) == pytest.approx(2.17e-4)


def test_missing_input_fails(tmp_path):
    with pytest.raises(KrailError, match="no such file"):
        noise.from_file(tmp_path / "values.csv")
    with pytest.raises(KrailError, match="no figure of row comparator_noise"):
        noise.from_values(values(tmp_path, [("lsb_drive", "tt", "2.5e-5")]))
    with pytest.raises(KrailError, match="no sigma_period line"):
        noise.from_text("vn_in = 1.1e-4\n")


def test_garbled_input_fails(tmp_path):
    with pytest.raises(KrailError, match="is no number"):
        noise.from_values(values(tmp_path, [("comparator_noise", "tt", "1.5e-4x")]))
    for text in ("sigma_period = 1.5e-4 V\n", "sigma_period = nan\n", "sigma_period =\n", "sigma_period = -1e-4\n"):
        with pytest.raises(KrailError, match="not a positive number"):
            noise.from_text("vn_in = 1.1e-4\n" + text)


def test_limit_is_a_maximum():
    assert noise.from_text("sigma_period = 1e-3\n") == pytest.approx(1e-3)
    with pytest.raises(KrailError, match="above 0.001 V"):
        noise.from_text("sigma_period = 1.001e-3\n")
    assert noise.from_text("sigma_period        =  1.58496e-04\n") == pytest.approx(1.58496e-4)
