from .table import MeasureError, average, crossings, read_table, reset_release, window

STARTUP = ["time", "cm1", "cm2", "vcm", "t_check", "period"]
RESET = ["time", "clk", "rst", "rsti", "p2", "y", "xcm", "vcmi", "vdd"]


def startup(table):
    """Output common-mode error of each OTA, averaged over the clock period that ends at t_check."""
    time, stop = table["time"], table["t_check"][0]
    start = stop - table["period"][0]
    figures = {}
    for name in ("cm1", "cm2"):
        error = [c - v for c, v in zip(table[name], table["vcm"])]
        figures[f"{name}_error_signed_mv"] = average(time, error, start, stop) * 1e3
    figures["cm_error_mv"] = max(abs(v) for v in figures.values())
    return figures


def reset(table):
    """Summing-node common-mode error in the first phase 2 after the internal reset falls, its first
    tenth left out, and the highest Y from the pin's fall to the end of that phase, over the supply."""
    time, vdd = table["time"], table["vdd"][0]
    release = reset_release(table)
    pins = [t for t in crossings(time, table["rst"], vdd / 2, rising=False) if t <= release]
    if not pins:
        raise MeasureError("the internal reset falls before the RST pin")
    starts = [t for t in crossings(time, table["p2"], vdd / 2, rising=True) if t > release]
    if not starts:
        raise MeasureError("no phase 2 after the internal reset falls")
    stops = [t for t in crossings(time, table["p2"], vdd / 2, rising=False) if t > starts[0]]
    if not stops:
        raise MeasureError("the first phase 2 after reset does not end")
    start, stop = starts[0], stops[0]
    error = [x - v for x, v in zip(table["xcm"], table["vcmi"])]
    points = window(time, error, start + 0.1 * (stop - start), stop)
    signed = max((v for _, v in points), key=abs)
    held = window(time, table["y"], pins[0], stop)
    return {
        "cm_error_signed_mv": signed * 1e3,
        "cm_error_mv": abs(signed) * 1e3,
        "y_peak": max(v for _, v in held) / vdd,
        "release_after_pin_ns": (release - pins[0]) * 1e9,
    }


def run_startup(folder):
    return startup(read_table(folder / "startup.dat", STARTUP))


def run_reset(folder):
    return reset(read_table(folder / "reset.dat", RESET))
