import math
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    index = [header.index(name) for name in columns]
    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(fields[i]) for i in index]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: not finite")
        for name, value in zip(columns, values):
            table[name].append(value)
    if len(table[columns[0]]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return table


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level in one direction."""
    found = []
    for i in range(1, len(time)):
        a, b = signal[i - 1] - level, signal[i] - level
        if rising and a < 0 <= b or not rising and a > 0 >= b:
            found.append(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
    return found


# the flip-flop that retimes RST puts the internal reset out within a nanosecond of a CLK fall
RETIME_S = 5e-9


def reset_release(table):
    """Time at which the internal reset (rsti) falls, which must follow a CLK fall closely."""
    time, half = table["time"], table["vdd"][0] / 2
    releases = crossings(time, table["rsti"], half, rising=False)
    if not releases:
        raise MeasureError("the internal reset never falls")
    release = releases[0]
    falls = [t for t in crossings(time, table["clk"], half, rising=False) if t <= release]
    if not falls or release - falls[-1] > RETIME_S:
        raise MeasureError(f"the internal reset falls at {release:g} s, not within {RETIME_S:g} s of a CLK fall")
    return release


def sample(time, signal, at):
    """Linear interpolation of signal at time at."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:g} outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return signal[high]
    return signal[low] + (signal[high] - signal[low]) * (at - time[low]) / span


def window(time, signal, start, stop):
    """Points of signal from start to stop, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the record")
    points = [(start, sample(time, signal, start))]
    points += [(t, v) for t, v in zip(time, signal) if start < t < stop]
    points.append((stop, sample(time, signal, stop)))
    return points


def average(time, signal, start, stop):
    """Time average of signal from start to stop, by the trapezoid rule."""
    points = window(time, signal, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)
