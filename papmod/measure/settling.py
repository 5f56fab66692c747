from .table import MeasureError, crossings, read_table, sample

COLUMNS = ["time", "p2", "v1", "ustep", "tstep", "vdd"]
TOLERANCE = 1e-3
# the settled value is read this many settling times after the phase starts, or the reading is refused
PHASE_MARGIN = 4


def step_window(table):
    """Phase 2 that holds the time tstep, to its fall or to the end of the record."""
    time, threshold, at = table["time"], table["vdd"][0] / 2, table["tstep"][0]
    starts = [t for t in crossings(time, table["p2"], threshold, rising=True) if t <= at]
    if not starts:
        raise MeasureError(f"no phase 2 starts before {at:g} s")
    stops = [t for t in crossings(time, table["p2"], threshold, rising=False) if t > at]
    return starts[-1], stops[0] if stops else time[-1]


def measure(table):
    time, v1 = table["time"], table["v1"]
    start, stop = step_window(table)
    initial, final = sample(time, v1, start), sample(time, v1, stop)
    step = final - initial
    if step == 0:
        raise MeasureError("the output did not step")
    band = TOLERANCE * abs(step)
    points = [(start, initial)]
    points += [(t, v) for t, v in zip(time, v1) if start < t < stop]
    points.append((stop, final))

    settled = start
    for (t0, va), (t1, vb) in zip(points, points[1:]):
        outside0, outside1 = abs(va - final) - band, abs(vb - final) - band
        if outside1 > 0:
            settled = t1
        elif outside0 > 0:
            settled = t0 + (t1 - t0) * outside0 / (outside0 - outside1)
    if stop - start < PHASE_MARGIN * (settled - start):
        raise MeasureError(
            f"phase 2 of {(stop - start) * 1e9:.0f} ns is too short to give the value settled to"
            f" after {(settled - start) * 1e9:.0f} ns")
    return {
        "t_settle_ns": (settled - start) * 1e9,
        "step_gain": step / table["ustep"][0],
        "step_v": step,
    }


def run(folder):
    return measure(read_table(folder / "settle.dat", COLUMNS))
