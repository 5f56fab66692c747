from . import density
from .table import MeasureError, crossings, read_table, reset_release, sample

COLUMNS = ["time", "clk", "rst", "bit", "v1", "v2", "vin", "vover", "vref", "vdd", "over", "cycles"]
WINDOW = 32
# a window of 32 decisions may miss the ideal count by two
SLACK = 2 / WINDOW


def recovery(bits, ideal):
    """Decisions after the input returns until every later window of 32 keeps its density."""
    last = len(bits) - WINDOW
    if last < WINDOW:
        raise MeasureError(f"{len(bits)} decisions after the input returned, too few to judge recovery")
    settled = None
    for start in range(last + 1):
        share = sum(bits[start:start + WINDOW]) / WINDOW
        if abs(share - ideal) > SLACK:
            settled = None
        elif settled is None:
            settled = start
    if settled is None or settled > last - WINDOW:
        raise MeasureError("the density did not return within the record")
    return settled


def measure(table):
    bits = density.decisions(table)
    over = int(table["over"][0])
    vref = table["vref"][0]
    if not 0 < over < len(bits):
        raise MeasureError(f"{over} overload cycles in a record of {len(bits)}")
    time, threshold = table["time"], table["vdd"][0] / 2
    rises = [t for t in crossings(time, table["clk"], threshold, rising=True) if t > reset_release(table)]
    states = [(abs(sample(time, table["v1"], t)), abs(sample(time, table["v2"], t))) for t in rises[:over]]
    return {
        "overload_density": sum(bits[:over]) / over,
        "overload_v1_peak": max(state[0] for state in states),
        "overload_v2_peak": max(state[1] for state in states),
        "recovery_cycles": recovery(bits[over:], (1 + table["vin"][0] / vref) / 2),
    }


def run(folder):
    return measure(read_table(folder / "overload.dat", COLUMNS))
