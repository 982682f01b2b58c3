"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math

import numpy as np


class WaveError(Exception):
    pass


def read(path, names=()):
    """{column name: array}. Every named column must be there, and every row whole and numeric."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    header = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise WaveError(f"{path}: line {number} has {len(words)} values for {len(header)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}: line {number} is not numeric") from None
        if not all(map(math.isfinite, row)):
            raise WaveError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)
    table = np.array(rows)
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    if missing := [name for name in names if name.lower() not in columns]:
        raise WaveError(f"{path}: no column {', '.join(missing)}")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0) and np.any(np.diff(scale) >= 0):
        raise WaveError(f"{path}: the first column is not monotonic")
    return columns


def scale(columns):
    return next(iter(columns.values()))


def run(measure, *args):
    """Exit status of a measurement: 1, with an error line that sign-off reads, when its input is unusable."""
    try:
        measure(*args)
    except (WaveError, ValueError) as error:
        print(f"error: {error}")
        return 1
    return 0
