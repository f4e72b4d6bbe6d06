# ==============================================================================
# wrdata.py    reader for ngspice wrdata files
# ==============================================================================

import math
from pathlib import Path

import numpy as np

from .errors import MeasurementError


def _columns(header):
    """Group header names into vectors: a name repeated in the next column is complex."""
    vectors = []
    index = 0
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            if index + 2 < len(header) and header[index + 2].lower() == name:
                raise MeasurementError(f"header names {name!r} three times in a row")
            vectors.append((name, index, True))
            index += 2
        else:
            vectors.append((name, index, False))
            index += 1
    return vectors


def read_wrdata(path, names):
    """Read a file written with wr_singlescale and wr_vecnames.

    Returns (scale, vectors), where vectors maps every requested name, as
    given, to a float array, or to a complex array where the file holds a
    real and an imaginary column for it.  Names match the header without
    regard to case, and a bare node name (out) also matches v(out).
    """
    if isinstance(names, str):
        names = [names]
    try:
        names = [str(name) for name in names]
    except TypeError as error:
        raise MeasurementError(f"vector names {names!r} are not a list of names") from error
    if not names:
        raise MeasurementError("no vector names requested")

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror or error})") from error

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # header
    header = lines[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path}: no header line (set wr_vecnames)")

    vectors = _columns(header)
    scale_name = vectors[0][0]
    if any(name == scale_name for name, _, _ in vectors[1:]):
        raise MeasurementError(f"{path}: scale {scale_name!r} repeated (set wr_singlescale)")

    # numbers
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")
    width = len(header)
    table = np.empty((len(rows), width))
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasurementError(
                f"{path}: line {number} has {len(row)} fields, header has {width}")
        for column, field in enumerate(row):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(
                    f"{path}: line {number}, column {column + 1}: {field!r} is not a number"
                ) from None
            if not math.isfinite(value):
                raise MeasurementError(
                    f"{path}: line {number}, column {column + 1}: {field!r} is not finite")
            table[number - 2, column] = value

    # requested vectors
    by_name = {name: (index, is_complex) for name, index, is_complex in vectors[1:]}
    scale = table[:, 0].copy()
    found = {}
    for requested in names:
        key = requested.lower()
        if key not in by_name and f"v({key})" in by_name:
            key = f"v({key})"
        if key not in by_name:
            known = ", ".join(name for name, _, _ in vectors[1:])
            raise MeasurementError(f"{path}: no vector {requested!r} (file has {known})")
        index, is_complex = by_name[key]
        if is_complex:
            found[requested] = table[:, index] + 1j * table[:, index + 1]
        else:
            found[requested] = table[:, index].copy()
    return scale, found
