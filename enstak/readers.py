import math
from pathlib import Path

import numpy as np

from enstak import MeasurementError


def _read_text(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")

    # ngspice ends every line, so a missing newline means the file was cut short
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line is cut off")
    return text


def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasurementError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {token!r} is not finite")
    return value


def _column_layout(header, path):
    """Group the header into vectors; a name written twice in a row is a complex vector."""
    layout = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in layout:
            raise MeasurementError(f"{path}: vector {name!r} appears twice")
        if index + 1 < len(header) and header[index + 1] == name:
            layout[name] = (index, index + 1)
            index += 2
        else:
            layout[name] = (index,)
            index += 1
    return layout


def read_columns(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the names asked for (every vector if
    names is None). Complex vectors, written as a real and an imaginary
    column under the same name, come back as complex arrays.
    """
    text = _read_text(path)
    numbered = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    header_line = numbered[0][1]
    header = header_line.lower().split()
    try:
        [float(name) for name in header]
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path}: no vector names on the first line (set wr_vecnames)")
    rows = numbered[1:]
    if not rows:
        raise MeasurementError(f"{path}: header but no rows")

    # parse rows
    table = []
    for number, line in rows:
        tokens = line.split()
        if len(tokens) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} entries where the header names {len(header)}"
            )
        table.append(tokens)
    try:
        data = np.array(table, dtype=float)
    except ValueError:
        for number, line in rows:
            for token in line.split():
                _number(token, f"{path}:{number}")
        raise MeasurementError(f"{path}: rows do not parse as numbers") from None
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(f"{path}:{rows[row][0]}: {table[row][column]!r} is not finite")

    # scale must rise
    steps = np.diff(data[:, 0])
    if (steps < 0).any():
        row = int(np.argmax(steps < 0)) + 1
        raise MeasurementError(f"{path}:{rows[row][0]}: {header[0]} runs backwards")

    # ngspice repeats a time point at each breakpoint, so keep the last of each repeat
    data = data[np.append(steps > 0, True)]

    layout = _column_layout(header, path)
    vectors = {}
    for name, columns in layout.items():
        if len(columns) == 2:
            vectors[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
        else:
            vectors[name] = data[:, columns[0]]
    if names is None:
        return vectors

    # requested vectors
    picked = {}
    for name in names:
        key = name.lower()
        if key not in vectors:
            raise MeasurementError(f"{path}: no vector {name!r} (has {', '.join(vectors)})")
        picked[name] = vectors[key]
    return picked


def read_values(path):
    """Read the 'name = value' lines that ngspice print writes after a one-point analysis."""
    text = _read_text(path)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{path}:{number}"
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or not name or len(name.split()) != 1 or len(value.split()) != 1:
            raise MeasurementError(f"{where}: not a 'name = value' line: {line.strip()!r}")
        if name in values:
            raise MeasurementError(f"{where}: {name!r} appears twice")
        values[name] = _number(value.strip(), where)
    return values
