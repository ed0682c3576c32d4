"""Tests of the wrdata reader."""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.wrdata import read

CASES = Path(__file__).parent / "cases"
TIME = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
A = [0.0, 0.3, 1.2, 1.2, 0.6]
B = [1.2, 1.0, 0.25, -0.1, 0.0]


@pytest.mark.parametrize("name", ["wrdata_pairs.txt", "wrdata_single.txt"])
def test_both_layouts_give_the_typed_values(name):
    data = read(CASES / name, ["v(a)", "v(b)"])
    assert list(data) == ["time", "v(a)", "v(b)"]
    np.testing.assert_array_equal(data["time"], TIME)
    np.testing.assert_array_equal(data["v(a)"], A)
    np.testing.assert_array_equal(data["v(b)"], B)


def test_missing_vector_fails():
    with pytest.raises(MeasurementError, match="v\\(c\\)"):
        read(CASES / "wrdata_pairs.txt", ["v(a)", "v(c)"])


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        read(CASES / "wrdata_absent.txt")


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt", "empty"),
    ("wrdata_header_only.txt", "no data"),
    ("wrdata_no_header.txt", "no header"),
    ("wrdata_garbled.txt", ":5: not a number"),
    ("wrdata_short_row.txt", ":4: 3 columns"),
    ("wrdata_nan.txt", ":3: NaN"),
    ("wrdata_scale_mismatch.txt", "scale column 3"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read(CASES / name)
