from . import density
from .table import MeasureError, read_table, sample

COLUMNS = ["time", "clk", "rsti", "bit", "v1", "v2", "vin", "vover", "vref", "vdd", "over", "cycles"]


def recovery(bits, held):
    """Decisions after the input returns for which the bitstream still holds its overload value."""
    stuck = 0
    for bit in bits:
        if bit != held:
            return stuck
        stuck += 1
    raise MeasureError(f"the bitstream held {held} for all {len(bits)} decisions after the input returned")


def measure(table):
    bits = density.decisions(table)
    over = int(table["over"][0])
    if not 0 < over < len(bits):
        raise MeasureError(f"{over} overload cycles in a record of {len(bits)}")
    time = table["time"]
    rises = [rise for rise, _ in density.decision_times(table)[:over]]
    states = [(abs(sample(time, table["v1"], t)), abs(sample(time, table["v2"], t))) for t in rises]
    return {
        "overload_density": sum(bits[:over]) / over,
        "overload_v1_peak": max(state[0] for state in states),
        "overload_v2_peak": max(state[1] for state in states),
        "recovery_cycles": recovery(bits[over:], int(table["vover"][0] > 0)),
        "density_after": sum(bits[over:]) / len(bits[over:]),
    }


def run(folder):
    return measure(read_table(folder / "overload.dat", COLUMNS))
