from dataclasses import dataclass

RATIOS = {0: 256, 1: 64}
FULL_SCALE = 1 << 23
HELD_BACK = 3


@dataclass(frozen=True)
class Word:
    cycle: int
    value: int


def scale(total, ratio):
    # exact, since a window of +1 and -1 sums to an even number
    return total * FULL_SCALE // ratio**3


def saturate(value):
    return max(-FULL_SCALE, min(FULL_SCALE - 1, value))


def comb(samples):
    for _ in range(3):
        samples = [newer - older for older, newer in zip(samples, samples[1:])]
    return samples[0]


def decimate(cycles):
    """Words for a list of (RST, OSR_SEL, BIT) a clock cycle, each tagged with the cycle of its last bit."""
    cycles = list(cycles)
    if not cycles or not cycles[0][0]:
        raise ValueError("the stream must start in reset")

    words = []
    setting = None
    for cycle, (reset, osr_sel, bit) in enumerate(cycles):
        if reset:
            first = second = third = 0
            setting = None
            continue

        # restart
        if osr_sel != setting:
            setting = osr_sel
            ratio = RATIOS[osr_sel]
            position = 0
            samples = []

        # integrate
        first += 1 if bit else -1
        second += first
        third += second

        # decimate, comb, scale
        position += 1
        if position == ratio:
            position = 0
            samples = samples[-HELD_BACK:] + [third]
            if len(samples) > HELD_BACK:
                words.append(Word(cycle, saturate(scale(comb(samples), ratio))))
    return words
