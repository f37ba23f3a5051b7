"""Figures of a signoff values.csv."""

import csv
import math
from pathlib import Path


def read_figures(path, error=ValueError):
    """(line number, row, where, value) for each line, refusing a missing file, header or number."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    figures = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise error(f"{path}: no header with row, where and value")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise error(f"{path}:{number}: {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise error(f"{path}:{number}: {value} is not finite")
            figures.append((number, line["row"], line["where"] or "", value))
    return figures
