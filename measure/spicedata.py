"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np

from measure import MeasureError


def read(path, names=()):
    """Return the columns of a wrdata file as a dict of name to array.

    The scale comes first under its own name. A name given twice in a row is a
    complex vector (real, then imaginary). Every name in names must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = lines[0].split()
    columns = _columns(path, header)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite in '{line.strip()}'")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    table = np.array(rows)
    data = {}
    for name, index, is_complex in columns:
        if is_complex:
            data[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            data[name] = table[:, index]

    for name in names:
        if name not in data:
            raise MeasureError(f"{path}: no column '{name}' (has {', '.join(data)})")
    return data


def _columns(path, header):
    columns = []
    seen = set()
    index = 0
    while index < len(header):
        name = header[index]
        if name in seen:
            raise MeasureError(f"{path}: column '{name}' appears twice apart")
        seen.add(name)
        is_complex = index + 1 < len(header) and header[index + 1] == name
        if is_complex and index + 2 < len(header) and header[index + 2] == name:
            raise MeasureError(f"{path}: column '{name}' appears three times in a row")
        if is_complex and index == 0:
            raise MeasureError(f"{path}: the scale '{name}' cannot be complex")
        columns.append((name, index, is_complex))
        index += 2 if is_complex else 1
    return columns


def write(path, data):
    """Write a dict of name to array in the layout that read() takes, scale first."""
    header, columns = [], []
    for name, values in data.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values.astype(float))
    lines = [" ".join(f"{name:<15}" for name in header)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def scale(data):
    """The first column of a file read by read()."""
    return next(iter(data.values()))


def read_values(path, names):
    """Read 'name = number' lines and return the requested numbers as a dict."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name or not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: expected 'name = number', got '{line.strip()}'")
        if name in values:
            raise MeasureError(f"{path}:{number}: '{name}' given twice")
        values[name] = value
    for name in names:
        if name not in values:
            raise MeasureError(f"{path}: no value '{name}'")
    return values


def increasing(values, label, strict=True):
    """Raise unless values rise (strictly, or never fall when strict is false)."""
    steps = np.diff(values)
    if np.any(steps <= 0) if strict else np.any(steps < 0):
        raise MeasureError(f"{label} does not rise monotonically")
