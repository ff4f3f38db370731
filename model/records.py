import math
import re

import numpy as np

_FIGURE_LINE = re.compile(r"\s*(\w+)\s*=(.*)")
_FIGURE_VALUE = re.compile(r"\s*(\S+)((?:\s+\w+\s*=\s*\S+)*)\s*")     # ngspice meas may add "at= t"


def _number(text, name, path):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} = {text} is not finite")
    return value


def read_figures(path, names):
    """Figures printed as "name = number" lines in an ngspice log, as a dict of floats.

    Every name must be printed at least once, with one numeric value. A name
    printed twice must repeat its value.
    """
    if isinstance(names, str) or not names:
        raise ValueError(f"read_figures needs a list of names, not {names!r}")
    wanted = {name.lower(): name for name in names}
    found = {}
    with open(path) as handle:
        for line in handle:
            match = _FIGURE_LINE.fullmatch(line.rstrip("\n"))
            if not match or match.group(1).lower() not in wanted:
                continue
            name = wanted[match.group(1).lower()]
            value = _FIGURE_VALUE.fullmatch(match.group(2))
            if not value:
                raise ValueError(f"{path}: cannot read {line.strip()!r}")
            number = _number(value.group(1), name, path)
            if name in found and found[name] != number:
                raise ValueError(f"{path}: {name} printed as {found[name]:g} and as {number:g}")
            found[name] = number

    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_waves(path, columns, *, min_rows=10):
    """Columns of an ngspice wrdata file, as a dict of arrays.

    The file must be written with wr_vecnames and wr_singlescale set, so that
    its first line names every column once.
    """
    if isinstance(columns, str) or not columns:
        raise ValueError(f"read_waves needs a list of columns, not {columns!r}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]

    names = [name.lower() for name in header]
    for column in columns:
        if names.count(column.lower()) != 1:
            raise ValueError(f"{path}: column {column} appears {names.count(column.lower())} times "
                             f"in the header {header}")
    if len(rows) < min_rows:
        raise ValueError(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    ragged = [index for index, row in enumerate(rows, start=1) if len(row) != len(names)]
    if ragged:
        raise ValueError(f"{path}: data row {ragged[0]} has {len(rows[ragged[0] - 1])} fields, "
                         f"the header {len(names)}")

    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite samples")
    return {column: data[:, names.index(column.lower())] for column in columns}
