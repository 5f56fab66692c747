from .table import MeasureError, crossings, read_table, reset_release, sample

COLUMNS = ["time", "clk", "rsti", "bit", "vin", "vref", "vdd", "cycles"]


def decision_times(table):
    """CLK rise of each decision after reset, where the latch fires, and the CLK fall that reads it."""
    time, threshold = table["time"], table["vdd"][0] / 2
    release = reset_release(table)
    rises = [t for t in crossings(time, table["clk"], threshold, rising=True) if t > release]
    falls = crossings(time, table["clk"], threshold, rising=False)
    times = []
    for rise in rises:
        later = [t for t in falls if t > rise]
        if later:
            times.append((rise, later[0]))
    return times


def decisions(table):
    """Bits read at each CLK fall, from the first decision after reset."""
    time, vdd = table["time"], table["vdd"][0]
    threshold = vdd / 2
    cycles = int(table["cycles"][0])
    reads = [read for _, read in decision_times(table)]
    if len(reads) < cycles:
        raise MeasureError(f"{len(reads)} decisions recorded, {cycles} wanted")
    bits = []
    for at in reads[:cycles]:
        level = sample(time, table["bit"], at)
        if 0.3 * vdd < level < 0.7 * vdd:
            raise MeasureError(f"BIT at {level:.3f} V, no logic level, at {at:g} s")
        bits.append(int(level > threshold))
    return bits


def bit_density(table):
    """Share of ones in the bitstream, counted from the first decision after reset."""
    bits = decisions(table)
    return sum(bits) / len(bits)


def code(value):
    """Output word of a decimator at this density: +-2^23 at +-full scale, saturating."""
    return max(-(2 ** 23), min(2 ** 23 - 1, round((2 * value - 1) * 2 ** 23)))


def measure(table):
    value = bit_density(table)
    ideal = (1 + table["vin"][0] / table["vref"][0]) / 2
    return {
        "value": value,
        "ideal": ideal,
        "signed_error": value - ideal,
        "error": abs(value - ideal),
        "code": code(value),
    }


def run(folder):
    return measure(read_table(folder / "density.dat", COLUMNS))
