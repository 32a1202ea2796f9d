from pathlib import Path

import numpy as np
import pytest

from enstak import MeasurementError
from enstak.readers import read_columns, read_values

CASES = Path(__file__).parent / "cases"


def test_columns_by_name_in_any_case():
    """Catches a reader that drops rows or columns or looks names up case-sensitively."""
    rows = (CASES / "if_sines.txt").read_text().splitlines()
    columns = read_columns(CASES / "if_sines.txt", ["TIME", "V(IFN)"])
    assert list(columns) == ["TIME", "V(IFN)"]
    assert columns["TIME"].size == len(rows) - 1
    last = [float(token) for token in rows[-1].split()]
    assert columns["TIME"][-1] == last[0]
    assert columns["V(IFN)"][-1] == last[2]


def test_complex_vector():
    """Catches an AC vector (real and imaginary columns under one name) read as a duplicate or as reals."""
    first = [float(token) for token in (CASES / "loop_gain.txt").read_text().splitlines()[1].split()]
    columns = read_columns(CASES / "loop_gain.txt")
    assert list(columns) == ["frequency", "v(ret)"]
    assert columns["v(ret)"][0] == complex(first[1], first[2])


@pytest.mark.parametrize(
    "name, message",
    [
        ("cut_row.txt", "cut off"),
        ("header_only.txt", "no rows"),
        ("bad_token.txt", "not a number"),
        ("not_finite.txt", "not finite"),
        ("ragged_row.txt", "entries where the header names 3"),
        ("time_backwards.txt", "runs backwards"),
        ("duplicate_names.txt", "appears twice"),
        ("empty.txt", "empty"),
        ("no_such_file.txt", "missing"),
    ],
)
def test_broken_column_file(name, message):
    """Catches a truncated, garbled or missing column file being read as data."""
    with pytest.raises(MeasurementError, match=message):
        read_columns(CASES / name)


def test_absent_vector():
    """Catches a vector asked for that the bench never wrote."""
    with pytest.raises(MeasurementError, match="no vector 'v\\(ifq\\)'"):
        read_columns(CASES / "if_sines.txt", ["time", "v(ifq)"])


def test_values():
    """Catches lost or misread entries of a value table."""
    values = read_values(CASES / "noise_402.txt")
    assert len(values) == len((CASES / "noise_402.txt").read_text().splitlines())
    assert values["frequency"] == 402e6
    assert values["onoise_rport"] == 1e-9
    assert values["onoise.m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8"] == 2e-9


def test_values_skip_blank_lines(tmp_path):
    """Catches blank lines between entries being taken for garbage."""
    path = tmp_path / "values.txt"
    path.write_text("\nfrequency = 4.02e8\n\nonoise_spectrum = 1e-9\n\n")
    assert read_values(path) == {"frequency": 4.02e8, "onoise_spectrum": 1e-9}


@pytest.mark.parametrize(
    "name, message",
    [
        ("values_garbled.txt", "not a 'name = value' line"),
        ("values_cut_line.txt", "cut off"),
        ("values_const_plot.txt", "not a number"),
        ("empty.txt", "empty"),
        ("no_such_file.txt", "missing"),
    ],
)
def test_broken_value_file(name, message):
    """Catches a garbled, cut, empty or missing value table, and the constants plot of a failed run."""
    with pytest.raises(MeasurementError, match=message):
        read_values(CASES / name)


def test_repeated_time_points():
    """Catches a breakpoint's repeated time point kept twice, or a file refused for it."""
    columns = read_columns(CASES / "time_repeats.txt", ["time", "v(ifp)"])
    assert list(columns["time"]) == [0.0, 2e-9]
    assert columns["v(ifp)"][-1] == 0.750551


def test_scale_strictly_increasing():
    """Catches a column file whose time runs backwards after a restart."""
    columns = read_columns(CASES / "port_rf.txt", ["time"])
    assert (np.diff(columns["time"]) > 0).all()
