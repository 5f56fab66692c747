import os
import sys
from pathlib import Path

from . import commonmode, density, drift, overload, power, settling, stability
from .table import MeasureError

BENCHES = {
    "density": density.run,
    "overload": overload.run,
    "offset": drift.run,
    "settling": settling.run,
    "power": power.run,
    "stability": stability.run,
    "startup": commonmode.run_startup,
    "reset": commonmode.run_reset,
}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m papmod.measure {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    if len(arguments) == 2:
        folder = Path(arguments[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("measure: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


sys.exit(main(sys.argv[1:]))
