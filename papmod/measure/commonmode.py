from .table import MeasureError, average, crossings, read_table, reset_release, window

STARTUP = ["time", "cm1", "cm2", "vcm", "t_check", "period"]
RESET = ["time", "p2", "rst", "xcm", "vcmi", "vdd"]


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
    """Worst summing-node common-mode error in the first phase 2 after RST falls, its first tenth left out."""
    time, threshold = table["time"], table["vdd"][0] / 2
    release = reset_release(table)
    starts = [t for t in crossings(time, table["p2"], threshold, rising=True) if t > release]
    if not starts:
        raise MeasureError("no phase 2 after RST falls")
    stops = [t for t in crossings(time, table["p2"], threshold, rising=False) if t > starts[0]]
    if not stops:
        raise MeasureError("the first phase 2 after RST does not end")
    start, stop = starts[0], stops[0]
    error = [x - v for x, v in zip(table["xcm"], table["vcmi"])]
    points = window(time, error, start + 0.1 * (stop - start), stop)
    signed = max((v for _, v in points), key=abs)
    return {"cm_error_signed_mv": signed * 1e3, "cm_error_mv": abs(signed) * 1e3}


def run_startup(folder):
    return startup(read_table(folder / "startup.dat", STARTUP))


def run_reset(folder):
    return reset(read_table(folder / "reset.dat", RESET))
