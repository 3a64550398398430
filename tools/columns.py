"""Numeric column files that the benches write for the plots."""

from pathlib import Path

import numpy as np


class ColumnsError(Exception):
    pass


def read_columns(path, count):
    """Rows of exactly count numbers, at least two of them, as one array per column.

    Lines that start with # are skipped, as numpy's savetxt writes its header so.
    """
    path = Path(path)
    if not path.is_file():
        raise ColumnsError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise ColumnsError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != count:
            raise ColumnsError(f"{path}:{number}: {len(values)} columns, expected {count}")
        rows.append(values)
    if len(rows) < 2:
        raise ColumnsError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ColumnsError(f"{path} holds a value that is not finite")
    return [data[:, index] for index in range(count)]
