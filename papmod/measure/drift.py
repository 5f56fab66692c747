from .table import MeasureError, crossings, read_table, reset_release, sample

COLUMNS = ["time", "clk", "rsti", "v1", "vdd", "settle", "cycles", "ratio"]


def drift_per_cycle(table):
    """Least-squares slope of the held output, sampled at each CLK fall after the settling cycles."""
    time, threshold = table["time"], table["vdd"][0] / 2
    release = reset_release(table)
    falls = [t for t in crossings(time, table["clk"], threshold, rising=False) if t > release]
    settle, cycles = int(table["settle"][0]), int(table["cycles"][0])
    if cycles < 2 or len(falls) < settle + cycles + 1:
        raise MeasureError(f"{len(falls)} cycles recorded, {settle + cycles + 1} wanted")
    points = [(n, sample(time, table["v1"], falls[settle + n])) for n in range(cycles + 1)]
    mean_n = sum(n for n, _ in points) / len(points)
    mean_v = sum(v for _, v in points) / len(points)
    covariance = sum((n - mean_n) * (v - mean_v) for n, v in points)
    spread = sum((n - mean_n) ** 2 for n, _ in points)
    return covariance / spread


def measure(table):
    slope = drift_per_cycle(table)
    return {
        "drift_uv": slope * 1e6,
        "vos_mv": slope / table["ratio"][0] * 1e3,
    }


def run(folder):
    return measure(read_table(folder / "offset.dat", COLUMNS))
