import math

from .table import MeasureError, crossings, read_table, sample

COLUMNS = ["time", "p1", "p2", "v1", "ustep", "tstep", "vdd"]
TOLERANCE = 1e-3
# the settled value is read this many settling times after the phase starts, or the reading is refused
PHASE_MARGIN = 4


class PhaseTooShort(MeasureError):
    pass


def step_window(table):
    """End of the phase 2 before the step, end of the phase 1 after it, and the phase 2 that holds
    the time tstep, to its fall or to the end of the record."""
    time, half, at = table["time"], table["vdd"][0] / 2, table["tstep"][0]
    starts = [t for t in crossings(time, table["p2"], half, rising=True) if t <= at]
    if not starts:
        raise MeasureError(f"no phase 2 starts before {at:g} s")
    falls = crossings(time, table["p2"], half, rising=False)
    before = [t for t in falls if t < starts[-1]]
    if not before:
        raise MeasureError("no phase 2 ends before the step's phase 2")
    held = [t for t in crossings(time, table["p1"], half, rising=False) if before[-1] < t < starts[-1]]
    if not held:
        raise MeasureError("no phase 1 between the step's phase 2 and the one before")
    stops = [t for t in falls if t > at]
    return before[-1], held[-1], starts[-1], stops[0] if stops else time[-1]


def time_inside(points, final, band, start):
    """Last time that the output enters the band around its final value."""
    inside = start
    for (t0, va), (t1, vb) in zip(points, points[1:]):
        outside0, outside1 = abs(va - final) - band, abs(vb - final) - band
        if outside1 > 0:
            inside = t1
        elif outside0 > 0:
            inside = t0 + (t1 - t0) * outside0 / (outside0 - outside1)
    return inside


def measure(table):
    time, v1 = table["time"], table["v1"]
    ended, held, start, stop = step_window(table)
    previous, phase1, initial, final = (sample(time, v1, t) for t in (ended, held, start, stop))
    step = final - initial
    if step == 0:
        raise MeasureError("the output did not step")
    band = TOLERANCE * abs(step)
    points = [(start, initial)]
    points += [(t, v) for t, v in zip(time, v1) if start < t < stop]
    points.append((stop, final))

    settled = time_inside(points, final, band, start)
    if stop - start < PHASE_MARGIN * (settled - start):
        raise PhaseTooShort(
            f"phase 2 of {(stop - start) * 1e9:.0f} ns is too short to give the value settled to"
            f" after {(settled - start) * 1e9:.0f} ns")

    # linear time constant from the tail, slew rate from 10% to 50% of the step
    # The output first kicks away from its target through Ci1, so the slew is read where it
    # last passes 10% and 50% on its way back, not where it first leaves.
    tail = time_inside(points, final, 10 * band, start)
    tau = (settled - tail) / math.log(10)
    early = time_inside(points, final, 0.9 * abs(step), start)
    middle = time_inside(points, final, 0.5 * abs(step), start)
    if tau <= 0 or middle <= early:
        raise MeasureError("the step has no exponential tail or no rising edge to read")
    return {
        "t_settle_ns": (settled - start) * 1e9,
        "tau_ns": tau * 1e9,
        "slew_v_per_us": 0.4 * abs(step) / (middle - early) * 1e-6,
        # The state that the loop integrates changes from one phase-2 end to the next. In between,
        # the output is held through C3 in phase 1, runs open in the gap and kicks as phase 2
        # rises, so the step from that rise is no gain. The move over phase 1 is what int2 samples.
        "step_gain": (final - previous) / table["ustep"][0],
        "step_v": step,
        "phase1_move_mv": (phase1 - previous) * 1e3,
    }


def run(folder):
    return measure(read_table(folder / "settle.dat", COLUMNS))
