"""Reader for ngspice wrdata files.

The decks write with ``set wr_singlescale`` and ``set wr_vecnames``, so a file
holds one header line of names and then rows of numbers. The first column is
the scale (``time`` or ``frequency``). A complex vector takes two adjacent
columns under the same name, real part first.
"""

import os
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A wrdata file that can't be measured."""


class Waves:
    """Named vectors of one wrdata file, with the scale under its own name."""

    def __init__(self, path, scale_name, vectors):
        self.path = Path(path)
        self.scale_name = scale_name
        self.vectors = vectors

    @property
    def scale(self):
        return self.vectors[self.scale_name]

    @property
    def names(self):
        return list(self.vectors)

    def __contains__(self, name):
        return name in self.vectors

    def __getitem__(self, name):
        if name not in self.vectors:
            raise WaveError(
                f"{self.path}: no column '{name}' (columns: {', '.join(self.vectors)})"
            )
        return self.vectors[name]

    def require(self, *names):
        for name in names:
            self[name]
        return self


def locate(path):
    """Find a file here, or else in the run folder named by SIGNOFF_DIR."""
    candidate = Path(path)
    if candidate.is_file():
        return candidate
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not candidate.is_absolute():
        in_run = Path(run_dir) / candidate
        if in_run.is_file():
            return in_run
    raise WaveError(f"{path}: no such file")


def _group_columns(path, header):
    groups = []
    for index, name in enumerate(header):
        if groups and groups[-1][0] == name:
            if len(groups[-1][1]) == 2:
                raise WaveError(f"{path}: column '{name}' appears more than twice")
            groups[-1][1].append(index)
        else:
            groups.append((name, [index]))

    seen = set()
    for name, _ in groups:
        if name in seen:
            raise WaveError(f"{path}: column '{name}' appears twice, apart")
        seen.add(name)
    return groups


def read_wrdata(path, columns=(), min_rows=2):
    """Read a wrdata file and check it.

    Raise WaveError for a missing, empty or truncated file, a field that is
    not a number, fewer than ``min_rows`` rows, a scale that ever decreases,
    or a missing column among ``columns``. Repeated scale values are kept,
    because ngspice prints nine digits and a short step can repeat a time.
    """
    path = locate(path)
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")

    # Parse the header
    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise WaveError(f"{path}: no header line (write with 'set wr_vecnames')")
    groups = _group_columns(path, header)
    if len(groups[0][1]) != 1:
        raise WaveError(f"{path}: the scale '{header[0]}' is complex")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(
                f"{path}: line {number} has {len(fields)} fields, the header has "
                f"{len(header)} (truncated or garbled file)"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}: line {number}: {error}") from None
    if len(rows) < min_rows:
        raise WaveError(f"{path}: {len(rows)} rows of data, at least {min_rows} needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0]) + 2
        raise WaveError(f"{path}: line {row} holds nan or inf")

    # Check the scale
    scale = table[:, 0]
    steps = np.diff(scale)
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 3
        raise WaveError(f"{path}: '{header[0]}' decreases at line {row}")
    if scale[-1] <= scale[0]:
        raise WaveError(f"{path}: '{header[0]}' does not advance")

    # Build the vectors
    vectors = {}
    for name, indices in groups:
        if len(indices) == 2:
            vectors[name] = table[:, indices[0]] + 1j * table[:, indices[1]]
        else:
            vectors[name] = table[:, indices[0]].copy()

    waves = Waves(path, header[0], vectors)
    waves.require(*columns)
    return waves
