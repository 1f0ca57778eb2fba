"""Reading of the tables that the benches write."""

from pathlib import Path

import numpy as np


class RecordError(RuntimeError):
    """Raised when a bench's record is missing or cannot be read."""


def read_table(path, columns, rows=None, min_rows=1):
    """Read a wrdata table with a one-line header of the given column count.

    Returns the rows as a 2-D array. The header must have exactly as many
    names as columns; where `columns` is a list of names they must match too.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing: the deck wrote no record")
    with path.open() as handle:
        header = handle.readline().split()
    count = columns if isinstance(columns, int) else len(columns)
    if len(header) != count or (not isinstance(columns, int) and header != list(columns)):
        raise RecordError(f"{path}: header {header} does not name the {count} expected columns")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise RecordError(f"{path}: unreadable number ({err})") from err
    if table.shape[1] != count or table.shape[0] < min_rows or (rows is not None and table.shape[0] != rows):
        wanted = rows if rows is not None else f"at least {min_rows}"
        raise RecordError(f"{path}: expected {wanted} rows of {count} columns, found {table.shape[0]} of {table.shape[1]}")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: the record holds a value that is not finite")
    return table
