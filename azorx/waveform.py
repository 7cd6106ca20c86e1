"""Reader for ngspice wrdata ASCII output."""

from pathlib import Path
from typing import NamedTuple

import numpy as np


class WrdataError(ValueError):
    pass


class Wrdata(NamedTuple):
    scale: np.ndarray
    vectors: dict


def read_wrdata(path, names=None, complex_values=False):
    """Read a wrdata file into its scale and a dict of vectors.

    Both layouts are read: a scale column before every vector (the default)
    and one scale column for all (`set wr_singlescale`). Vector names come
    from the header that `set wr_vecnames` writes, otherwise from `names`,
    otherwise they are the indices 0, 1 and so on. With complex_values each
    vector is written as a real and an imaginary column (AC output) and is
    returned complex.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WrdataError(f"{path}: empty file")

    header = None
    if not all(_is_number(token) for token in lines[0]):
        header = lines.pop(0)
    if len(lines) < 2:
        raise WrdataError(f"{path}: fewer than two data rows")

    width = len(lines[0])
    rows = []
    for number, tokens in enumerate(lines, start=2 if header else 1):
        if len(tokens) != width or not all(_is_number(token) for token in tokens):
            raise WrdataError(f"{path}: line {number} is not {width} numbers")
        rows.append([float(token) for token in tokens])
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WrdataError(f"{path}: non-finite value")
    if header is not None and len(header) != width:
        raise WrdataError(f"{path}: header has {len(header)} names for {width} columns")

    per_vector = 2 if complex_values else 1
    columns = _value_columns(table, per_vector, header)
    if not columns:
        raise WrdataError(f"{path}: {width} columns fit no wrdata layout")

    if header is not None:
        keys = [header[column] for column in columns]
    elif names is not None:
        keys = list(names)
    else:
        keys = list(range(len(columns)))
    if len(keys) != len(columns):
        raise WrdataError(f"{path}: {len(columns)} vectors but {len(keys)} names")
    if len(set(keys)) != len(keys):
        raise WrdataError(f"{path}: repeated vector name")

    scale = table[:, 0]
    if not np.all(np.diff(scale) > 0):
        raise WrdataError(f"{path}: scale does not increase")

    vectors = {}
    for key, column in zip(keys, columns):
        if complex_values:
            vectors[key] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[key] = table[:, column]
    return Wrdata(scale, vectors)


def _value_columns(table, per_vector, header):
    """First value column of each vector, or None if no layout fits."""
    width = table.shape[1]
    group = 1 + per_vector
    starts = range(0, width, group)
    same_scale = width % group == 0 and all(
        np.array_equal(table[:, start], table[:, 0]) for start in starts)

    # The header names the scale ahead of every vector, or only once.
    if header is not None:
        scale_name = header[0]
        if width % group == 0 and all(header[start] == scale_name for start in starts):
            return [start + 1 for start in starts] if same_scale else None
        if scale_name in header[1:] or (width - 1) % per_vector:
            return None
        return list(range(1, width, per_vector))

    if same_scale:
        return [start + 1 for start in starts]
    if width > 1 and (width - 1) % per_vector == 0:
        return list(range(1, width, per_vector))
    return None


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
