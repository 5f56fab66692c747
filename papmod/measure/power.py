from .table import MeasureError, average, read_table


def measure(table, sources):
    time = table["time"]
    start, stop = table["t_from"][0], table["t_to"][0]
    figures = {}
    for name in sources:
        figures[f"{name}_mw"] = average(time, table[f"p_{name}"], start, stop) * 1e3
    figures["total_mw"] = sum(figures.values())
    return figures


def run(folder):
    path = folder / "power.dat"
    try:
        header = path.read_text().split("\n", 1)[0].split()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    sources = [name[2:] for name in header if name.startswith("p_")]
    if not sources:
        raise MeasureError(f"{path}: no power column")
    table = read_table(path, ["time", "t_from", "t_to"] + [f"p_{name}" for name in sources])
    return measure(table, sources)
