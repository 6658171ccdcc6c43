# ==============================================================================
# test_table.py  refusals of garbled and truncated tables
# ==============================================================================
import os

import pytest

from asapulse.channel import COLUMNS
from asapulse.errors import (BadValueError, MissingColumnError,
                             MissingFileError, TruncatedError)
from asapulse.table import read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("name, error", [
    ("missing_column.txt", MissingColumnError),
    ("nan_value.txt", BadValueError),
    ("garbled.txt", BadValueError),
    ("truncated.txt", TruncatedError),
    ("backwards.txt", TruncatedError),
    ("no_such_file.txt", MissingFileError),
])
def test_refused(name, error):
    with pytest.raises(error):
        read_table(os.path.join(CASES, name), COLUMNS)


def test_missing_column_named():
    with pytest.raises(MissingColumnError, match="ivddl"):
        read_table(os.path.join(CASES, "missing_column.txt"), COLUMNS)


def test_header_only(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" ".join(COLUMNS) + "\n")
    with pytest.raises(TruncatedError):
        read_table(str(p), COLUMNS)


def test_reads_columns(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" time  a  b \n 0.0 1.0 2.0 \n 1e-6 3.0 4.0 \n")
    d = read_table(str(p), ("a", "b"))
    assert list(d["a"]) == [1.0, 3.0]
    assert list(d["b"]) == [2.0, 4.0]
