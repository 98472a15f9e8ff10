"""ngspice wrdata records"""

import math
from pathlib import Path

import numpy as np

# A cubic's weights grow as its stencil's span over its closest pair of points, and so does the
# error from the nine digits wrdata prints; points closer than this fraction of the largest step go.
CLOSE_FRACTION = 0.1


class MeasureError(Exception):
    """A record that can't be read, or a measurement that is undecided."""


class Record:
    """One wrdata file, with its scale column kept apart from the named vectors."""

    def __init__(self, path, scale_name, scale, columns):
        self.path = Path(path)
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    @property
    def names(self):
        return list(self.columns)

    def __len__(self):
        return len(self.scale)

    def __contains__(self, name):
        return _key(name) in self._lookup()

    def column(self, name):
        lookup = self._lookup()
        if _key(name) not in lookup:
            found = " ".join(self.names) or "none"
            raise MeasureError(f"{self.path}: no column '{name}' (columns: {found})")
        return self.columns[lookup[_key(name)]]

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is complex, a real vector was expected")
        return values

    def complex(self, name):
        values = self.column(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column '{name}' is real, a complex vector (two columns) was expected")
        return values

    def _lookup(self):
        return {_key(name): name for name in self.columns}


def _key(name):
    # ngspice vector names are case-insensitive
    return name.lower()


def parse_number(text, where):
    """A finite number, or an error that names where the text came from."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{text}' is not a finite number")
    return value


def _number(text, path, line_number):
    return parse_number(text, f"{path}:{line_number}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_record(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")

    # Split header and rows
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header_line, header = lines[0]
    if _is_number(header[0]):
        raise MeasureError(f"{path}:{header_line}: no header of vector names (set wr_vecnames before wrdata)")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data rows")

    # Parse rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} values where the header names {len(header)} columns")
        rows.append([_number(text, path, number) for text in fields])
    table = np.array(rows, dtype=float)

    # Pair complex columns
    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        paired = index + 1 < len(header) and _key(header[index + 1]) == _key(name)
        if any(_key(name) == _key(known) for known in columns):
            raise MeasureError(f"{path}: column '{name}' appears again apart from its pair")
        if paired:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1

    record = Record(path, header[0], table[:, 0], columns)
    for name in required:
        record.column(name)
    return record


def write_record(path, scale_name, scale, columns):
    """Write columns in the wrdata layout, a complex vector as two columns."""
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))

    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack(data):
        lines.append("".join(f" {value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def check_time(record):
    """Return the scale of a transient record after checking that it runs forward."""
    time = record.scale
    if len(time) < 2:
        raise MeasureError(f"{record.path}: a transient record needs at least two rows")
    if np.any(np.diff(time) < 0):
        row = int(np.argmax(np.diff(time) < 0)) + 2
        raise MeasureError(f"{record.path}: '{record.scale_name}' runs backwards at data row {row}")
    return time


def uniform_grid(time, start, stop, count):
    """Count uniform midpoints of [start, stop), which must lie inside the record."""
    span = time[-1] - time[0]
    slack = 1e-9 * span
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start:.6g} s to {stop:.6g} s lies outside the record ({time[0]:.6g} s to {time[-1]:.6g} s)"
        )
    if stop <= start:
        raise MeasureError(f"empty window {start:.6g} s to {stop:.6g} s")
    step = (stop - start) / count
    return start + (np.arange(count) + 0.5) * step


def resample(time, values, start, stop, count):
    """Interpolate linearly onto count uniform midpoints of [start, stop)."""
    grid = uniform_grid(time, start, stop, count)
    return grid, np.interp(grid, time, values)


def drop_close_points(time, values, least):
    """Keep both ends and drop any point nearer than least to the point kept before it."""
    if len(time) < 3 or np.all(np.diff(time) >= least):
        return time, values
    keep = [0]
    for index in range(1, len(time) - 1):
        if time[index] - time[keep[-1]] >= least:
            keep.append(index)
    if len(keep) > 1 and time[-1] - time[keep[-1]] < least:
        keep.pop()
    keep.append(len(time) - 1)
    return time[keep], values[keep]


def cubic_nodes(time, values, start, stop):
    """The record as nodes for cubic_interpolate, with points closer than CLOSE_FRACTION of the largest step dropped."""
    return drop_close_points(time, values, CLOSE_FRACTION * largest_step(time, start, stop))


def cubic_interpolate(time, values, points):
    """Cubic through the four record points around each point: the two ends of its step and one either side."""
    if len(time) < 4:
        raise MeasureError(f"cubic interpolation needs at least four points, the record has {len(time)}")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("cubic interpolation needs time points that strictly increase")

    # Pick each stencil, one-sided at the ends
    points = np.asarray(points, dtype=float)
    interval = np.searchsorted(time, points, side="right") - 1
    first = np.clip(interval - 1, 0, len(time) - 4)
    stencil = first[:, None] + np.arange(4)

    # Lagrange weights, measured from the stencil's first point
    nodes = time[stencil] - time[first][:, None]
    offset = points - time[first]
    weights = np.ones(stencil.shape)
    for node in range(4):
        for other in range(4):
            if other != node:
                weights[:, node] *= (offset - nodes[:, other]) / (nodes[:, node] - nodes[:, other])
    return np.sum(weights * values[stencil], axis=1)


def resample_cubic(time, values, start, stop, count):
    """Interpolate with cubic_interpolate onto count uniform midpoints of [start, stop)."""
    grid = uniform_grid(time, start, stop, count)
    nodes, node_values = cubic_nodes(time, values, start, stop)
    return grid, cubic_interpolate(nodes, node_values, grid)


def grid_count(time, start, stop, least=4096, most=2_000_000):
    """Choose a uniform grid about four times denser than the record inside the window."""
    inside = np.count_nonzero((time >= start) & (time <= stop))
    return int(min(max(4 * inside, least), most))


def largest_step(time, start, stop):
    """Largest record step among the segments that overlap [start, stop]."""
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), len(time) - 1)
    steps = np.diff(time[first : last + 1])
    return float(steps.max()) if len(steps) else 0.0


def window_mean(time, values, start, stop):
    """Time average over [start, stop) of the linear interpolant."""
    grid, sampled = resample(time, values, start, stop, grid_count(time, start, stop))
    return float(np.mean(sampled))
