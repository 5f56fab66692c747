import re
import sys

from .icarus import BenchError, build_folder, simulate

# the rise that first shows reset and the fall after it, then two edges for each of the 7360
# cycles that the testbench runs
EDGES = 14722

# least words given out at each ratio
WORDS = 10


def read_report(text):
    """Unknown output bits from the reset testbench's report, once it has shown a complete run."""
    figures = {}
    for name, pattern in (("unknown_bits", r"unknown_bits (\d+)"), ("edges", r"edges (\d+)"), ("words", r"words (\d+) (\d+)")):
        match = re.search(rf"^{pattern}$", text, re.MULTILINE)
        if not match:
            raise BenchError(f"the reset testbench printed no '{name}' line")
        figures[name] = [int(group) for group in match.groups()]
    if figures["edges"][0] != EDGES:
        raise BenchError(f"{figures['edges'][0]} edges checked after reset, {EDGES} expected")
    if min(figures["words"]) < WORDS:
        raise BenchError(f"words at OSR 256 and 64: {figures['words']}, at least {WORDS} each expected")
    return figures["unknown_bits"][0]


def main():
    try:
        unknown = read_report(simulate("sinc3_reset_tb", build_folder()))
    except BenchError as error:
        print(f"sinc3 reset test: {error}", file=sys.stderr)
        return 1
    print(f"unknown_bits = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
