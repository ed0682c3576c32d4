"""Reader for ngspice wrdata files."""

from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path, names=None):
    """Read a wrdata file into a dict of arrays keyed by vector name.

    The file must carry a header line (set wr_vecnames). Both layouts are
    accepted: one scale column per vector, and a single scale column
    (set wr_singlescale). The scale is returned under its own name, usually
    "time". Every name in names must be present.
    """
    path = Path(path)
    lines = path.read_text().splitlines()
    header_index = next((i for i, line in enumerate(lines) if line.strip()), None)
    if header_index is None:
        raise MeasurementError(f"{path}: empty file")
    header = lines[header_index].split()
    if _is_number(header[0]):
        raise MeasurementError(f"{path}: no header line, set wr_vecnames before wrdata")

    # read the numeric rows
    rows = []
    for number, line in enumerate(lines[header_index + 1:], start=header_index + 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise MeasurementError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: header but no data")
    table = np.array(rows)

    # split scale and vectors
    scale = header[0]
    if len(header) > 2 and header[2] == scale:
        if len(header) % 2:
            raise MeasurementError(f"{path}: odd column count for scale and value pairs")
        for column in range(2, len(header), 2):
            if header[column] != scale:
                raise MeasurementError(f"{path}: column {column + 1} should be {scale}")
            if not np.array_equal(table[:, column], table[:, 0]):
                raise MeasurementError(f"{path}: scale column {column + 1} differs from the first")
        value_columns = range(1, len(header), 2)
    else:
        value_columns = range(1, len(header))
    result = {scale: table[:, 0]}
    for column in value_columns:
        name = header[column]
        if name in result:
            raise MeasurementError(f"{path}: vector {name} appears twice")
        result[name] = table[:, column]

    # check requested vectors
    missing = [name for name in (names or []) if name not in result]
    if missing:
        raise MeasurementError(f"{path}: missing vectors {', '.join(missing)}")
    return result
