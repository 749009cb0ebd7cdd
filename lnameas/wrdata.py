# ==============================================================================
# wrdata.py: reader for ngspice wrdata tables
# ==============================================================================

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A bench result that is missing, garbled or out of range."""


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of vectors; a vector whose name is repeated in
    two adjacent columns is complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    header = lines[0]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return data[:, 0], vectors


def require(vectors, names, path="table"):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    return [vectors[name] for name in names]
