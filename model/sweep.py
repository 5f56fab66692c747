import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .loop import Loop, ParameterError, read_parameters
from .spectrum import tone_sndr

LEVELS_DBFS = np.arange(-100, 1, 5)

# osr, tone frequency, record length
SPEEDS = ((256, 1e3, 2 ** 18), (64, 4e3, 2 ** 16))


def sweep(loop, levels=LEVELS_DBFS, seed=1):
    rows = []
    for level in levels:
        amplitude = loop.vref_v * 10 ** (level / 20)
        row = {"level_dbfs": float(level)}
        for osr, frequency, samples in SPEEDS:
            row[f"sndr_osr{osr}_db"] = tone_sndr(loop, amplitude, frequency, samples, osr, seed)
        rows.append(row)
    return rows


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep", description="SNDR against input level")
    parser.add_argument("parameters", nargs="?", help="JSON file of the loop parameters, ideal loop without")
    parser.add_argument("--out", default="build/model/sweep.csv", help="CSV file written")
    options = parser.parse_args(arguments)
    try:
        loop = read_parameters(options.parameters) if options.parameters else Loop.ideal()
    except (ParameterError, OSError) as error:
        print(f"model.sweep: {error}", file=sys.stderr)
        return 1

    rows = sweep(loop)
    names = list(rows[0])
    print(" ".join(f"{name:>16}" for name in names))
    for row in rows:
        print(" ".join(f"{row[name]:16.2f}" for name in names))

    path = Path(options.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=names)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.4f}" for name, value in row.items()})
    print(f"written {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
