import re
import sys

from model import loop

from . import vectors
from .icarus import BenchError, build_folder, simulate
from .reference import FULL_SCALE, decimate

# a word is registered at the rising edge that ends the cycle of its last bit
LATENCY = 1

WORD = re.compile(r"(\d+) ([01xzXZ]) ([0-9a-fA-FxzXZ]{6})")
END = re.compile(r"end (\d+)")


def modulate(volts):
    return loop.simulate(loop.Loop.ideal(), volts, seed=1) > 0


def read_words(path, cycles):
    """Cycle and signed value of each word the testbench wrote; None for a word with unknown bits."""
    if not path.exists():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines or not END.fullmatch(lines[-1]):
        raise BenchError(f"{path} has no end line, so the simulation stopped early")
    if int(END.fullmatch(lines[-1]).group(1)) != cycles:
        raise BenchError(f"{path} ends after {lines[-1].split()[1]} cycles, {cycles} were given")

    observed = []
    for number, line in enumerate(lines[:-1], 1):
        match = WORD.fullmatch(line)
        if not match:
            raise BenchError(f"{path}: line {number} is not CYCLE DRDY DOUT: {line!r}")
        cycle, ready, text = match.groups()
        if ready != "1" or re.search("[xzXZ]", text):
            observed.append((int(cycle), None))
            continue
        value = int(text, 16)
        observed.append((int(cycle), value - 2 * FULL_SCALE if value >= FULL_SCALE else value))
    return observed


def compare(expected, observed):
    """Failures among the words given out: wrong, unknown, misplaced or extra words and missing ones."""
    if len(observed) < len(expected):
        raise BenchError(f"{len(observed)} words from the simulation, {len(expected)} expected")
    wanted = {word.cycle + LATENCY: word.value for word in expected}
    seen = set()
    failures = []
    for cycle, value in observed:
        seen.add(cycle)
        if wanted.get(cycle) != value or value is None:
            failures.append(f"cycle {cycle}: {value} given, {wanted.get(cycle, 'no word')} expected")
    failures += [f"cycle {cycle}: no word given, {value} expected" for cycle, value in wanted.items() if cycle not in seen]
    return failures


def check(vector_path, folder):
    """Failures and the number of words compared, for the vectors in vector_path."""
    cycles = vectors.read(vector_path)
    word_path = folder / "words.txt"
    word_path.unlink(missing_ok=True)
    simulate("sinc3_tb", folder, [f"+vectors={vector_path}", f"+words={word_path}"])
    expected = decimate(cycles)
    return compare(expected, read_words(word_path, len(cycles))), len(expected)


def main():
    folder = build_folder()
    try:
        vectors.write(vectors.stimulus(modulate), folder / "vectors.txt")
        failures, checked = check(folder / "vectors.txt", folder)
    except (BenchError, ValueError) as error:
        print(f"sinc3 bench: {error}", file=sys.stderr)
        return 1
    for failure in failures[:20]:
        print(failure, file=sys.stderr)
    print(f"failures = {len(failures)}")
    print(f"words_checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
