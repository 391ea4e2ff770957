# Model ladder with the trim words

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from caval_model import blocks, dac, trim  # noqa: E402

LSB = 0.25 / 1024
LOW = 0.75
CURRENT = 1e-6
REFERENCE = 1.2
OFFSET = 0.4e-3


def parameters(low=LOW, step=LSB):
    """Block runs of a plain ladder, a leak-free tree and a buffer with a fixed offset, on a pin without load."""
    taps = low + np.arange(1025) * step
    sweep = np.linspace(taps[0], taps[-1], 65)
    tree = np.column_stack([sweep] + [0 * sweep] * 5 + [8e3 + 0 * sweep])
    sweep = np.linspace(taps[0], taps[-1], 17)
    transfer = np.column_stack([sweep, sweep + OFFSET, sweep + OFFSET, 0 * sweep])
    frequency = np.logspace(0, 7, 71)
    noise = np.column_stack([frequency, 1e-8 + 0 * frequency, 1e-8 + 0 * frequency])
    return blocks.Parameters("plain", 27.0, taps, REFERENCE, CURRENT, tree, transfer, complex(1, 0.1), noise)


def ends(words, low=LOW, step=LSB):
    """Taps 0 and 1024 at the words, from the sections' counts: +0.2 segment and -1/7 segment a count."""
    bottom = low / CURRENT * (1536 + 0.2 * (words[0] - 62)) / 1536
    string = 1024 * step / CURRENT
    top = (REFERENCE - low - 1024 * step) / CURRENT * (410 - (words[1] - 49) / 7) / 410
    total = bottom + string + top
    return REFERENCE * bottom / total, REFERENCE * (bottom + string) / total


# check the sections

def test_reset_sections():
    assert trim.sections(trim.RESET) == pytest.approx((1536, 410), abs=1e-9)


@pytest.mark.parametrize("word", [1, 2, 31, 32, 62, 63, 64, 100, 127])
def test_one_count_of_each_word(word):
    bottom = trim.sections((word, trim.RESET[1]))[0] - trim.sections((word - 1, trim.RESET[1]))[0]
    top = trim.sections((trim.RESET[0], word))[1] - trim.sections((trim.RESET[0], word - 1))[1]
    assert bottom == pytest.approx(0.2, abs=1e-9)
    assert top == pytest.approx(-1 / 7, abs=1e-9)


def test_words_keep_to_their_sections():
    assert trim.sections((0, 49))[1] == trim.sections((127, 49))[1]
    assert trim.sections((62, 0))[0] == trim.sections((62, 127))[0]


# check the ladder

def test_reset_words_keep_the_block_run():
    run = parameters()
    model = trim.model(run, trim.RESET)
    assert trim.ladder(run.ends, trim.RESET) == pytest.approx(run.ends, rel=1e-12)
    assert model.levels == pytest.approx(run.taps, abs=1e-12)


@pytest.mark.parametrize("words", [(62, 49), (0, 49), (127, 49), (62, 0), (62, 127), (30, 90), (100, 10)])
@pytest.mark.parametrize("low, step", [(LOW, LSB), (0.748, 1.004 * LSB)])
def test_window_ends_against_the_sections(words, low, step):
    levels = trim.model(parameters(low, step), words).levels
    assert (levels[0], levels[-1]) == pytest.approx(ends(words, low, step), abs=1e-12)

    # the string's own taps stay on a straight line between the ends
    assert np.diff(levels) == pytest.approx(np.full(1024, (levels[-1] - levels[0]) / 1024), abs=1e-15)


def test_one_count_moves_the_ends():
    run = parameters()
    first, last = trim.model_ends(run, trim.RESET)
    bottom = np.subtract(trim.model_ends(run, (63, 49)), (first, last)) / LSB
    top = np.subtract(trim.model_ends(run, (62, 50)), (first, last)) / LSB
    print(f"one count: bottom {bottom[0]:.4f} and {bottom[1]:.4f} LSB, top {top[0]:.4f} and {top[1]:.4f} LSB")
    assert bottom == pytest.approx([0.150, 0.067], abs=0.005)
    assert top == pytest.approx([0.179, 0.238], abs=0.005)


def test_output_follows_the_window_ends():
    run = parameters()
    assert dac.Model(run).output([0])[0] == pytest.approx(LOW + OFFSET, abs=1e-12)
    for words in [(20, 100), (110, 5)]:
        low, high = ends(words)
        first, last = trim.model_ends(run, words)
        assert first == pytest.approx(low + OFFSET, abs=1e-12)
        assert last == pytest.approx(low + (high - low) * 1023 / 1024 + OFFSET, abs=1e-12)


def test_model_search_lands_within_a_step():
    run = parameters(0.7512, 0.997 * LSB)
    words, trials, _ = trim.model_search(run)
    error = trim.errors(*trim.model_ends(run, words))
    print(f"model's words {words}, offset {error[0]:.4f} LSB, span {error[1]:.4f} LSB")
    assert error == pytest.approx(trials.error(words), abs=1e-9)
    assert trim.worst(error) < 0.15
    assert words[0] < trim.RESET[0]
