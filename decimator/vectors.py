import re

import numpy

from .reference import RATIOS

CLOCK = 2.048e6
SLOW, FAST = 0, 1
SEED = 11

# when RST changes before the fall that samples it: 5 ns after the previous fall, 20 ns after the
# rise, or 5 ns before the fall
EARLIEST, NOMINAL, LATEST = "e", "n", "l"
LINE = re.compile(r"([01]) ([01]) ([01]) ([enl])")


def held(count, osr_sel, when=NOMINAL, decision=0):
    # The first fall with RST high still reads a decision. The comparator latch is preset to 0
    # from then on.
    return [(1, osr_sel, int(decision), when)] + [(1, osr_sel, 0, NOMINAL)] * (count - 1)


def released(osr_sel, bits, when=NOMINAL):
    # the fall that releases reset reads the preset
    return [(0, osr_sel, 0, when)] + running(osr_sel, bits)


def running(osr_sel, bits):
    return [(0, osr_sel, int(bit), NOMINAL) for bit in bits]


def span(osr_sel, count, extra=0):
    return count * RATIOS[osr_sel] + extra


def tone(amplitude, frequency, length):
    return amplitude * numpy.sin(2 * numpy.pi * frequency * numpy.arange(length) / CLOCK)


def stimulus(modulate):
    """(RST, OSR_SEL, BIT, RST timing) for each cycle; modulate turns differential volts a cycle into bits."""
    generator = numpy.random.default_rng(SEED)
    cycles = held(4, SLOW)

    # -6 dBFS tones
    cycles += released(SLOW, modulate(tone(0.4, 1000.0, span(SLOW, 64))), EARLIEST)
    cycles += running(FAST, modulate(tone(0.4, 4000.0, span(FAST, 256, 17))))

    # near full scale
    cycles += running(FAST, modulate(numpy.full(span(FAST, 30), 0.7)))
    cycles += running(SLOW, modulate(numpy.full(span(SLOW, 10, 99), -0.7)))
    cycles += running(FAST, modulate(numpy.linspace(-0.72, 0.72, span(FAST, 120))))

    # overload runs across a change of ratio, both ways
    ones, zeros = numpy.ones, numpy.zeros
    cycles += running(SLOW, ones(span(SLOW, 8, 31)))
    cycles += running(FAST, ones(span(FAST, 8, 5)))
    cycles += running(SLOW, ones(span(SLOW, 8)))
    cycles += running(FAST, zeros(span(FAST, 8, 40)))
    cycles += running(SLOW, zeros(span(SLOW, 8, 3)))
    cycles += running(FAST, zeros(span(FAST, 8)))
    cycles += running(SLOW, ones(span(SLOW, 4)))
    cycles += running(SLOW, zeros(span(SLOW, 6)))

    # random, fair and heavily biased
    cycles += running(FAST, generator.random(span(FAST, 120)) < 0.5)
    cycles += running(SLOW, generator.random(span(SLOW, 20, 77)) < 0.5)
    cycles += running(FAST, generator.random(span(FAST, 40)) < 0.97)
    cycles += running(SLOW, generator.random(span(SLOW, 10)) < 0.03)

    # ratio changed back within the held-back words
    cycles += running(FAST, generator.random(span(FAST, 2, 9)) < 0.5)
    cycles += running(SLOW, generator.random(span(SLOW, 1, 50)) < 0.5)
    cycles += running(FAST, generator.random(span(FAST, 10)) < 0.5)

    # resets in the middle of a word, RST changed at each time of its window
    cycles += running(SLOW, modulate(tone(0.4, 1000.0, span(SLOW, 12, 100))))
    cycles += held(3, SLOW, NOMINAL, decision=1)
    cycles += released(SLOW, modulate(tone(0.4, 1000.0, span(SLOW, 12))), LATEST)
    cycles += held(2, SLOW, EARLIEST, decision=1)
    cycles += released(SLOW, modulate(tone(0.4, 1000.0, span(SLOW, 12))), NOMINAL)
    cycles += held(1, FAST, LATEST, decision=1)
    cycles += released(FAST, modulate(tone(0.4, 4000.0, span(FAST, 20, 33))), EARLIEST)
    cycles += held(2, SLOW, EARLIEST)
    cycles += released(FAST, generator.random(span(FAST, 12)) < 0.5, LATEST)

    # A reset first sampled at the fall that reads a word's last bit, which is still counted and
    # completes the word.
    bits = generator.random(span(FAST, 6)) < 0.5
    cycles += running(FAST, bits[:-1])
    cycles += held(2, FAST, LATEST, decision=bits[-1])
    cycles += released(FAST, generator.random(span(FAST, 6)) < 0.5, NOMINAL)

    # flush
    cycles += held(3, FAST)
    return cycles


def write(cycles, path):
    path.write_text("".join(f"{reset} {osr_sel} {bit} {when}\n" for reset, osr_sel, bit, when in cycles))


def read(path):
    cycles = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.fullmatch(line)
        if not match:
            raise ValueError(f"{path}: line {number} is not RST OSR_SEL BIT WHEN: {line!r}")
        reset, osr_sel, bit, when = match.groups()
        cycles.append((int(reset), int(osr_sel), int(bit), when))
    if not cycles:
        raise ValueError(f"{path}: no vectors")
    return cycles
