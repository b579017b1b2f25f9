# ---------------------------------------------------------------------------
# test_records.py: wrdata tables, cut and garbled
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gibfold.records import read_table, sample

TABLE = "time v(a) xadc.s0p\n0 1 2\n1e-9 3 4\n2e-9 5 6\n"


def test_columns_by_name(tmp_path):
    (tmp_path / "run.txt").write_text(TABLE)
    time, data = read_table(tmp_path / "run.txt", ["xadc.s0p", "V(A)"], start=0, stop=2e-9)
    assert time.tolist() == [0, 1e-9, 2e-9]
    assert data[:, 0].tolist() == [2, 4, 6]
    assert data[:, 1].tolist() == [1, 3, 5]
    assert sample(time, data, [0.5e-9])[0].tolist() == pytest.approx([3, 2])


@pytest.mark.parametrize("text, message", [
    ("time v(a) xadc.s0p\n0 1 2\n1e-9 3 4\n2e-9 5\n", "do not fill"),
    ("time v(a) xadc.s0p\n0 1 2\n1e-9 3 x\n", "unreadable"),
    ("0 1 2\n1e-9 3 4\n", "header"),
    ("time v(a) xadc.s0p\n0 1 2\n0 3 4\n", "rise strictly"),
    ("time v(a) xadc.s0p\n0 1 2\n1e-9 nan 4\n", "NaN"),
    ("time v(a) xadc.s0p\n", "do not fill"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    (tmp_path / "run.txt").write_text(text)
    with pytest.raises(ValueError, match=message):
        read_table(tmp_path / "run.txt", ["v(a)"])


def test_cut_or_missing_tables_fail(tmp_path):
    (tmp_path / "run.txt").write_text(TABLE)
    with pytest.raises(ValueError, match="ends at"):
        read_table(tmp_path / "run.txt", ["v(a)"], stop=3e-9)
    with pytest.raises(ValueError, match="starts at"):
        read_table(tmp_path / "run.txt", ["v(a)"], start=-1e-9)
    with pytest.raises(ValueError, match="appears 0 times"):
        read_table(tmp_path / "run.txt", ["v(b)"])
    with pytest.raises(OSError):
        read_table(tmp_path / "absent.txt", ["v(a)"])
    time, data = read_table(tmp_path / "run.txt", ["v(a)"])
    with pytest.raises(ValueError, match="outside"):
        sample(time, data, [2.5e-9])
