# ===========================================================================
# waveform.py   ngspice wrdata files into numpy arrays
# ===========================================================================
import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def _key(name):
    """Compare names case-blind, with v(node) and node taken as one."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_wrdata(path, names, scale="time", merge_repeats=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by the scale ("time", or
    "v-sweep" for a DC sweep) and by each name as given. Node names match
    with or without v(), case-blind.

    ngspice prints the scale with numdgt digits, and where a transient
    cuts its step far below that resolution, successive rows print the
    same time. With merge_repeats, each run of rows at one printed time is
    kept as its last row. A scale that goes back still fails.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    if not path.is_file():
        raise WaveformError("%s: no such file" % path)
    with open(path, "r", errors="replace") as handle:
        lines = [(number, line) for number, line in enumerate(handle.read().splitlines(), 1)
                 if line.strip()]
    if not lines:
        raise WaveformError("%s: empty file" % path)

    # header
    header = lines[0][1].split()
    scale = scale.lower()
    if header[0].lower() != scale:
        raise WaveformError("%s: first column is '%s', not %s (was wr_vecnames set?)"
                            % (path, header[0], scale))
    if any(column.lower() == scale for column in header[1:]):
        raise WaveformError("%s: repeated %s column, written without wr_singlescale"
                            % (path, scale))
    columns = {}
    for index, column in enumerate(header):
        columns.setdefault(_key(column), index)
    wanted = {}
    for name in names:
        index = columns.get(_key(name))
        if index is None:
            raise WaveformError("%s: no column '%s' (columns: %s)"
                                % (path, name, " ".join(header[1:])))
        wanted[name] = index

    # rows
    width = len(header)
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != width:
            raise WaveformError("%s line %d: %d fields, header has %d"
                                % (path, number, len(fields), width))
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError("%s line %d: not a number in '%s'"
                                % (path, number, line.strip())) from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError("%s line %d: non-finite value" % (path, number))
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError("%s: %d data rows, need at least 2" % (path, len(rows)))
    data = np.array(rows)

    # scale must increase
    if merge_repeats:
        last = np.append(data[1:, 0] != data[:-1, 0], True)
        kept = [number for (number, _), keep in zip(lines[1:], last) if keep]
        data = data[last]
        lines = lines[:1] + [(number, "") for number in kept]
    axis = data[:, 0]
    steps = np.diff(axis)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise WaveformError("%s line %d: %s %.9g does not increase from %.9g"
                            % (path, lines[bad + 2][0], scale, axis[bad + 1], axis[bad]))

    result = {scale: axis}
    for name, index in wanted.items():
        result[name] = data[:, index].copy()
    return result
