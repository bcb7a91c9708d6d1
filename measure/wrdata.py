"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import numpy as np


class MeasureError(Exception):
    """A run left a file that cannot give the figure."""


def read_blocks(path):
    """Every block of a wrdata file as {vector name: numpy array}.

    Complex vectors are written as two columns under one name, real part
    first, so a repeated name is joined into one complex array. A file
    written with appendwrite holds one block for each analysis.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    blocks, header, rows = [], None, []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if header is not None:
                blocks.append(_block(path, header, rows))
            header, rows = words, []
            continue
        if header is None:
            raise MeasureError(f"{path}:{number}: data before any header")
        if len(values) != len(header):
            raise MeasureError(f"{path}:{number}: {len(values)} columns under {len(header)} names")
        rows.append(values)
    if header is not None:
        blocks.append(_block(path, header, rows))
    if not blocks:
        raise MeasureError(f"{path} holds no data")
    return blocks


def _block(path, header, rows):
    if not rows:
        raise MeasureError(f"{path}: a header with no rows ({' '.join(header)})")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value that is not finite")
    block, column = {}, 0
    while column < len(header):
        name = header[column].lower()
        if column + 1 < len(header) and header[column + 1].lower() == name:
            block[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            block[name] = table[:, column]
            column += 1
    return block


def vector(block, name):
    """One vector of a block, by its ngspice name (case does not matter)."""
    try:
        return block[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} among {', '.join(block)}") from None
