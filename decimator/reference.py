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
    """Words for a list of (RST, OSR_SEL, BIT, ...) a clock cycle, each tagged with the cycle of its last bit.

    A cycle runs from one CLK rise to the next. Its RST is the value sampled at its CLK fall, its
    BIT is read at that fall, and its OSR_SEL is sampled at the rise that ends it. The modulator's
    reset flop samples RST at each fall and sets or clears the loop just after it, and the BIT
    read at a fall was latched at the rise before, so a cycle's bit is counted when RST was
    sampled low at the previous cycle's fall. The bit read at the fall that releases reset is the
    comparator's preset, and the bit read at the fall that enters reset is still a decision.
    Fields after BIT, such as the testbench's RST timing, are ignored.
    """
    cycles = list(cycles)
    if not cycles or not cycles[0][0]:
        raise ValueError("the stream must start in reset")

    words = []
    setting = None
    previous_reset = 1
    for cycle, (reset, osr_sel, bit, *_) in enumerate(cycles):
        counted = not previous_reset
        previous_reset = reset
        if not counted:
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
