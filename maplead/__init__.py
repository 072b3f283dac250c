# ------------------------------------------------------------------------------
# __init__.py : Maplead product analysis code
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np


def read_wrdata(path, columns=None):
    """Names and rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror or error}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    names = lines[0].split()
    if all(_is_number(name) for name in names):
        raise ValueError(f"{path} has no header line of vector names (set wr_vecnames)")
    if columns is not None and len(names) != columns:
        raise ValueError(f"{path} has {len(names)} columns ({' '.join(names)}), expected {columns};"
                         " a complex vector takes two columns, so write its mag()")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path} line {number} has {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path} line {number} is not numeric: {line.strip()[:60]}") from None
    if not rows:
        raise ValueError(f"{path} has a header but no data")
    return names, np.array(rows)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
