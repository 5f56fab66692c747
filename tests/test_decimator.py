import numpy
import pytest

from decimator import bench, reset, vectors
from decimator.icarus import BenchError, simulate
from decimator.reference import FULL_SCALE, HELD_BACK, RATIOS, decimate

START = 4

# the cycle of the first counted decision, one after the release cycle
FIRST = START + 1


def stream(osr_sel, bits, when=vectors.NOMINAL):
    return vectors.held(START, osr_sel) + vectors.released(osr_sel, bits, when)


def values(osr_sel, bits):
    return [word.value for word in decimate(stream(osr_sel, bits))]


@pytest.mark.parametrize("osr_sel", [0, 1])
def test_ones_saturate_and_zeros_reach_negative_full_scale(osr_sel):
    length = 8 * RATIOS[osr_sel]
    assert set(values(osr_sel, [1] * length)) == {FULL_SCALE - 1}
    assert set(values(osr_sel, [0] * length)) == {-FULL_SCALE}


@pytest.mark.parametrize("osr_sel", [0, 1])
def test_alternating_bits_give_zero(osr_sel):
    assert set(values(osr_sel, [1, 0] * 4 * RATIOS[osr_sel])) == {0}


def test_density_of_three_quarters_at_osr_64():
    assert set(values(1, [1, 1, 1, 0] * 2 * 64)) == {1 << 22}


@pytest.mark.parametrize("osr_sel", [0, 1])
def test_three_words_held_back_after_reset(osr_sel):
    ratio = RATIOS[osr_sel]
    words = decimate(stream(osr_sel, [1] * 8 * ratio))
    assert HELD_BACK == 3
    assert len(words) == 8 - 3
    assert words[0].cycle == FIRST + 4 * ratio - 1


def test_ratio_change_restarts_count_and_holds_back_three():
    cycles = stream(0, [0] * (5 * 256 + 100)) + vectors.running(1, [1] * 8 * 64)
    change = FIRST + 5 * 256 + 100
    after = [word for word in decimate(cycles) if word.cycle >= change]
    assert [word.cycle for word in after] == [change + (index + 1) * 64 - 1 for index in range(3, 8)]
    assert {word.value for word in after} == {FULL_SCALE - 1}


def test_reset_in_a_word_restarts_count():
    cycles = stream(1, [1] * 300) + vectors.held(2, 1) + vectors.released(1, [0] * 5 * 64)
    restart = FIRST + 300 + 2 + 1
    assert [word.cycle for word in decimate(cycles) if word.cycle >= restart] == [restart + 4 * 64 - 1, restart + 5 * 64 - 1]


def test_preset_read_at_release_is_not_counted():
    cycles = stream(1, [1] * 8 * 64)
    preset = START
    assert cycles[preset] == (0, 1, 0, vectors.NOMINAL)
    flipped = cycles[:preset] + [(0, 1, 1, vectors.NOMINAL)] + cycles[preset + 1 :]
    assert decimate(flipped) == decimate(cycles)


@pytest.mark.parametrize("osr_sel", [0, 1])
def test_reference_matches_sinc3_kernel(osr_sel):
    ratio = RATIOS[osr_sel]
    bits = numpy.random.default_rng(2).random(12 * ratio) < 0.6
    signs = numpy.where(bits, 1, -1)
    kernel = numpy.convolve(numpy.convolve(numpy.ones(ratio), numpy.ones(ratio)), numpy.ones(ratio)).astype(int)
    for word in decimate(stream(osr_sel, bits)):
        last = word.cycle - FIRST
        window = signs[last - len(kernel) + 1 : last + 1][::-1]
        assert word.value == int(numpy.dot(kernel, window)) * FULL_SCALE // ratio**3


def test_stream_must_start_in_reset():
    with pytest.raises(ValueError):
        decimate(vectors.running(0, [1] * 1000))


@pytest.mark.parametrize("text", ["1 0 0 n\n0 0 2 n\n", "1 0 0 n\n0 0 1\n", "1 0 0 n\n0 0 1 x\n"])
def test_garbled_vector_file_fails_in_python(tmp_path, text):
    path = tmp_path / "vectors.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        vectors.read(path)
    with pytest.raises(FileNotFoundError):
        vectors.read(tmp_path / "missing.txt")


@pytest.mark.parametrize(
    "text",
    [
        "1 0 0 n\n0 1 q n\n0 1 1 n\n",
        "1 0 0 n\n\n0 0 1 n\n",
        "1 0 0 n\n0 3 1 n\n",
        "1 0 0 n\n0 1 1\n",
        "1 0 0 n\n0 1 1 x\n",
        "1 0 0 n\n0 1 1 e 1\n",
    ],
)
def test_garbled_vector_file_fails_in_testbench(tmp_path, text):
    path = tmp_path / "vectors.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        simulate("sinc3_tb", tmp_path, [f"+vectors={path}", f"+words={tmp_path / 'words.txt'}"])


def test_missing_vector_file_fails_in_testbench(tmp_path):
    with pytest.raises(BenchError):
        simulate("sinc3_tb", tmp_path, [f"+vectors={tmp_path / 'missing.txt'}", f"+words={tmp_path / 'words.txt'}"])


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sinc3")
    bits = numpy.random.default_rng(4).random(10 * 64 + 5 * 256) < 0.5
    cycles = stream(1, bits[: 10 * 64]) + vectors.running(0, bits[10 * 64 :]) + vectors.held(2, 0)
    vectors.write(cycles, folder / "vectors.txt")
    failures, checked = bench.check(folder / "vectors.txt", folder)
    return folder, cycles, failures, checked


def test_rtl_matches_reference_on_short_run(short_run):
    _, _, failures, checked = short_run
    assert failures == [] and checked == 7 + 2


def edited(short_run, change):
    folder, cycles, _, _ = short_run
    lines = (folder / "words.txt").read_text().splitlines()
    path = folder / "edited.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return bench.read_words(path, len(cycles)), decimate(cycles)


def test_planted_wrong_word_is_counted(short_run):
    def plant(lines):
        cycle, ready, word = lines[2].split()
        return lines[:2] + [f"{cycle} {ready} {int(word, 16) ^ 1:06x}"] + lines[3:]

    observed, expected = edited(short_run, plant)
    assert len(bench.compare(expected, observed)) == 1


def test_unknown_and_extra_words_are_counted(short_run):
    def plant(lines):
        cycle, ready, word = lines[0].split()
        return [f"{cycle} {ready} 0x{word[2:]}", f"{int(cycle) + 1} 1 000000"] + lines[1:]

    observed, expected = edited(short_run, plant)
    assert len(bench.compare(expected, observed)) == 2


@pytest.mark.parametrize(
    "change",
    [
        lambda lines: lines[1:],
        lambda lines: lines[:-1],
        lambda lines: lines[:1] + ["12 1 oops"] + lines[1:],
        lambda lines: lines[:-1] + ["end 5"],
    ],
    ids=["missing word", "no end line", "garbled line", "short run"],
)
def test_incomplete_word_file_fails(short_run, change):
    with pytest.raises(BenchError):
        observed, expected = edited(short_run, change)
        bench.compare(expected, observed)


def test_missing_word_file_fails(tmp_path):
    with pytest.raises(BenchError):
        bench.read_words(tmp_path / "words.txt", 10)


REPORT = "unknown_bits 3\nedges 14722\nwords 12 11\n"


def test_reset_report_read():
    assert reset.read_report(REPORT) == 3


@pytest.mark.parametrize(
    "text",
    [REPORT.replace("unknown_bits 3\n", ""), REPORT.replace("edges 14722", "edges 400"), REPORT.replace("words 12 11", "words 12 0")],
    ids=["no count", "stopped early", "no fast words"],
)
def test_incomplete_reset_report_fails(text):
    with pytest.raises(BenchError):
        reset.read_report(text)


# known answers at OSR 64, where a word is its window sum times 32 exactly

RATIO = 64
TIMES = [vectors.EARLIEST, vectors.NOMINAL, vectors.LATEST]

# Words four to eight of four words of ones then four of zeros, and the reverse. The words one
# and two after the step are 32 (R^3 - R(R+1)(R+2)/3) and -32 (R^3 - R(R-1)(R-2)/3) for R = 64.
ONES_THEN_ZEROS = [FULL_SCALE - 1, 5459968, -5722112, -FULL_SCALE, -FULL_SCALE]
ZEROS_THEN_ONES = [-FULL_SCALE, -5459968, 5722112, FULL_SCALE - 1, FULL_SCALE - 1]


def word_ends(first):
    return [first + index * RATIO - 1 for index in range(4, 9)]


def simulated(folder, cycles):
    path = folder / "vectors.txt"
    vectors.write(cycles, path)
    failures, _ = bench.check(path, folder)
    assert failures == []
    return [(cycle - bench.LATENCY, value) for cycle, value in bench.read_words(folder / "words.txt", len(cycles))]


@pytest.mark.parametrize("when", TIMES)
def test_words_start_at_first_counted_decision(tmp_path, when):
    cycles = stream(1, [1] * 4 * RATIO + [0] * 4 * RATIO, when) + vectors.held(2, 1)
    expected = list(zip(word_ends(FIRST), ONES_THEN_ZEROS))
    assert [(word.cycle, word.value) for word in decimate(cycles)] == expected
    assert simulated(tmp_path, cycles) == expected


@pytest.mark.parametrize(
    "enter, leave, falls",
    [(vectors.EARLIEST, vectors.LATEST, 2), (vectors.NOMINAL, vectors.NOMINAL, 3), (vectors.LATEST, vectors.EARLIEST, 1)],
)
def test_reset_in_a_word_drops_it_and_restarts_at_first_counted_decision(tmp_path, enter, leave, falls):
    before = [1] * (4 * RATIO + RATIO // 2)
    cycles = stream(1, before) + vectors.held(falls, 1, enter, decision=1)
    cycles += vectors.released(1, [0] * 4 * RATIO + [1] * 4 * RATIO, leave) + vectors.held(2, 1)
    restart = FIRST + len(before) + falls + 1
    expected = [(FIRST + 4 * RATIO - 1, FULL_SCALE - 1)] + list(zip(word_ends(restart), ZEROS_THEN_ONES))
    assert [(word.cycle, word.value) for word in decimate(cycles)] == expected
    assert simulated(tmp_path, cycles) == expected


def test_decision_read_as_reset_enters_completes_a_word(tmp_path):
    cycles = stream(1, [1] * (4 * RATIO - 1)) + vectors.held(2, 1, vectors.LATEST, decision=0)

    # a window of ones but for its newest bit, 32 (R^3 - 2)
    expected = [(FIRST + 4 * RATIO - 1, FULL_SCALE - 64)]
    assert [(word.cycle, word.value) for word in decimate(cycles)] == expected
    assert simulated(tmp_path, cycles) == expected
