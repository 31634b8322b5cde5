"""Read the text files written by ngspice's `wrdata` with `set wr_singlescale` and `set wr_vecnames`.

What ngspice-45 writes, found by running it:
  * one header line: the scale's name (`frequency` or `time`), then one name per column;
  * a complex vector (AC analysis) takes two columns, real then imaginary part, and its name is
    written twice in the header (`v1 v1`); a real vector (transient, noise spectra, the scale) takes one;
  * then one line per point, every field in `%e` form, fields separated by blanks.
Without wr_singlescale the scale is repeated before every vector, and without wr_vecnames there is no
header; both are refused here, as is anything missing, empty, truncated, garbled or not finite.
"""
import math
import os

import numpy as np

from meas import MeasError


class Waves:
    """The vectors of one wrdata file: `scale` (array), `scale_name`, and `vec[name]` (real or complex)."""

    def __init__(self, path, scale_name, scale, vec):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vec = vec

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vec:
            raise MeasError(f"{self.path}: no vector '{name}' (has: {', '.join(self.vec) or 'none'})")
        return self.vec[key]

    def __len__(self):
        return len(self.scale)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _columns(header, path):
    """Group the header's names into vectors: (name, first column, is_complex)."""
    names = [n.lower() for n in header]
    cols = []
    k = 1
    while k < len(names):
        name = names[k]
        if name == names[0]:
            raise MeasError(f"{path}: the scale '{names[0]}' repeats in the header; "
                            "the deck must `set wr_singlescale` before wrdata")
        if k + 1 < len(names) and names[k + 1] == name:
            cols.append((name, k, True))
            k += 2
        else:
            cols.append((name, k, False))
            k += 1
    seen = set()
    for name, _, _ in cols:
        if name in seen:
            raise MeasError(f"{path}: vector '{name}' appears twice in the header")
        seen.add(name)
    return cols


def text_lines(path, writer):
    """The lines of a whole text file that `writer` wrote: missing, empty or cut files fail."""
    if not os.path.isfile(path):
        raise MeasError(f"{path}: missing ({writer} did not write it)")
    with open(path, "r", encoding="ascii", errors="replace") as fh:
        text = fh.read()
    if not text.strip():
        raise MeasError(f"{path}: empty")
    if not text.endswith("\n"):
        raise MeasError(f"{path}: truncated (the last line has no end)")
    return text.splitlines()


def number_rows(lines, path, width, comments=False):
    """The rows of numbers under a header line: each line holds `width` finite numbers; with
    `comments`, lines starting with # are skipped. A blank, short, long or garbled line fails."""
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if comments and line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if not fields:
            raise MeasError(f"{path}: line {number} is blank (a second block or a cut file)")
        if len(fields) != width:
            raise MeasError(f"{path}: line {number} has {len(fields)} fields, the header has {width} "
                            "(truncated or garbled)")
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise MeasError(f"{path}: line {number} is garbled: '{line.strip()}'") from None
        if not all(math.isfinite(x) for x in row):
            raise MeasError(f"{path}: line {number} holds a value that is not finite: '{line.strip()}'")
        rows.append(row)
    return rows


def read_wrdata(path, scale=None, need=(), min_points=2):
    """Read one wrdata file. `scale` is the expected scale name, `need` the vector names it must hold."""
    lines = text_lines(path, "the deck")
    header = lines[0].split()
    if _is_number(header[0]):
        raise MeasError(f"{path}: no header line of names; the deck must `set wr_vecnames`")
    if len(header) < 2:
        raise MeasError(f"{path}: header '{lines[0].strip()}' names no vector")
    if scale is not None and header[0].lower() != scale:
        raise MeasError(f"{path}: scale is '{header[0]}', expected '{scale}'")
    cols = _columns(header, path)
    width = len(header)
    rows = number_rows(lines, path, width)
    if len(rows) < min_points:
        raise MeasError(f"{path}: {len(rows)} data lines, at least {min_points} needed")
    data = np.array(rows)
    x = data[:, 0]
    if np.any(np.diff(x) < 0) or (len(x) > 1 and not x[-1] > x[0]):
        raise MeasError(f"{path}: the scale '{header[0]}' does not increase (garbled or merged runs)")
    vec = {}
    for name, k, is_complex in cols:
        vec[name] = data[:, k] + 1j * data[:, k + 1] if is_complex else data[:, k]
    waves = Waves(path, header[0].lower(), x, vec)
    for name in need:
        waves[name]
    return waves


def read_in(folder, name, **kw):
    """read_wrdata on a file of the run's folder."""
    return read_wrdata(os.path.join(folder, name), **kw)
