import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dco_table  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_rows(path, rows):
    path.write_text("band,fine,f_hz\n" + "".join(f"{b},{f},{v}\n" for b, f, v in rows))


def ladder():
    rows = []
    for band in range(16):
        top = 3.5e9 - band * 37e6
        rows += [(band, 0, top), (band, 255, top - 95e6)]
    return rows


def test_a_table_survives_the_round_trip(tmp_path):
    write_rows(tmp_path / "dco_table.csv", ladder())
    table = dco_table.read_table(str(tmp_path / "dco_table.csv"))
    dco_table.write_table(str(tmp_path / "copy.csv"), table, "tt, 1.8 V, 25 C")
    text = (tmp_path / "copy.csv").read_text()
    assert text.startswith("# written by benches/dco_table.py from the dco bench run tt, 1.8 V, 25 C\n")
    assert dco_table.read_table(str(tmp_path / "copy.csv")) == [(b, f, round(v, 1)) for b, f, v in ladder()]


def test_a_missing_band_fails(tmp_path):
    write_rows(tmp_path / "dco_table.csv", [row for row in ladder() if row[0] != 9])
    with pytest.raises(MeasureError):
        dco_table.read_table(str(tmp_path / "dco_table.csv"))


def test_a_garbled_or_missing_table_fails(tmp_path):
    (tmp_path / "bad.csv").write_text("band,fine,f_hz\n0,0,fast\n")
    with pytest.raises(MeasureError):
        dco_table.read_table(str(tmp_path / "bad.csv"))
    (tmp_path / "headless.csv").write_text("0,0,3.5e9\n")
    with pytest.raises(MeasureError):
        dco_table.read_table(str(tmp_path / "headless.csv"))
    with pytest.raises(MeasureError):
        dco_table.read_table(str(tmp_path / "none.csv"))
