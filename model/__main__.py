import argparse
import sys

from .loop import ParameterError, density, read_parameters, simulate
from .spectrum import sndr_osr64_db, sndr_osr256_db


def figures(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="SNDR of the loop at both OSRs")
    parser.add_argument("parameters", help="JSON file of the loop parameters")
    options = parser.parse_args(arguments)
    loop = read_parameters(options.parameters)
    for name, value in loop.parameters().items():
        print(f"{name} = {value:.6g}")
    print(f"sndr_osr256_db = {sndr_osr256_db(loop):.6g}")
    print(f"sndr_osr64_db = {sndr_osr64_db(loop):.6g}")


def dc_density(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model density",
                                     description="bit density from reset at a DC input, without noise")
    parser.add_argument("parameters", help="JSON file of the loop parameters")
    parser.add_argument("--vin", type=float, required=True, help="differential input, V")
    parser.add_argument("--cycles", type=int, required=True, help="decisions counted from reset")
    options = parser.parse_args(arguments)
    if options.cycles < 1:
        parser.error("--cycles must be at least 1")
    loop = read_parameters(options.parameters)
    bits = simulate(loop, [options.vin] * options.cycles, noise=False)
    print(f"density = {density(bits):.6g}")


def main(arguments):
    try:
        if arguments and arguments[0] == "density":
            dc_density(arguments[1:])
        else:
            figures(arguments)
    except (ParameterError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
