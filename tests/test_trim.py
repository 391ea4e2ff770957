# Trim search tests on a synthetic ladder

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from caval_model import trim  # noqa: E402

LSB = 0.25 / 1024
LOW = 0.75

# ends moved per word count, in LSB at code 0 and code 1023, as the ladder's design gives them
BOTTOM = (0.150, 0.067)
TOP = (0.179, 0.238)


class Ladder:
    """Outputs at codes 0 and 1023 of a ladder whose words move the ends by known steps."""

    def __init__(self, offset, span, bottom=BOTTOM, top=TOP):
        self.offset, self.span = offset, span
        self.bottom, self.top = np.array(bottom), np.array(top)
        self.calls = []

    def errors(self, words):
        moved = np.subtract(words, trim.RESET)
        first, last = np.array([self.offset, self.offset + self.span]) + moved[0] * self.bottom + moved[1] * self.top
        return np.array([first, last - first])

    def __call__(self, words):
        self.calls.append(tuple(words))
        offset, span = self.errors(words)
        return LOW + offset * LSB, LOW + (offset + span + trim.TOP_CODE) * LSB

    def best(self):
        """Words with the smallest worst error, by trying every pair."""
        pairs = itertools.product(range(trim.TOP + 1), repeat=2)
        return min(pairs, key=lambda words: (trim.worst(self.errors(words)), words))


# check the errors

def test_errors_known_answer():
    assert trim.errors(LOW + 2 * LSB, LOW + 1022 * LSB) == pytest.approx([2, -3])
    assert trim.errors(LOW - 1.5 * LSB, LOW + 1024.5 * LSB) == pytest.approx([-1.5, 3])


# check the search

@pytest.mark.parametrize("offset, span", [(3.2, -2.5), (-6.0, 1.0), (0.4, 0.3), (-1.0, -4.5), (4.6, 0.85)])
def test_search_finds_the_best_words(offset, span):
    ladder = Ladder(offset, span)
    words, trials, _ = trim.search(ladder)
    assert words == ladder.best()
    assert trim.worst(trials.error(words)) < 0.2
    assert len(ladder.calls) <= 3 + trim.ROUNDS


def test_search_measures_its_steps():
    # a ladder with twice the steps needs about half the word counts
    offset, span = -3.0, 2.0
    single = trim.search(Ladder(offset, span))[0]
    double = trim.search(Ladder(offset, span, np.multiply(BOTTOM, 2), np.multiply(TOP, 2)))[0]
    assert double == Ladder(offset, span, np.multiply(BOTTOM, 2), np.multiply(TOP, 2)).best()
    moved = np.subtract(single, trim.RESET), np.subtract(double, trim.RESET)
    assert moved[1] == pytest.approx(moved[0] / 2, abs=1)


def test_search_follows_the_signs_of_the_steps():
    # a top word wired the other way round moves both ends down as it rises
    ladder = Ladder(2.0, -1.5, top=(-TOP[0], -TOP[1]))
    words, trials, _ = trim.search(ladder)
    assert words == ladder.best()
    assert trim.worst(trials.error(words)) < 0.2


def test_steps_from_the_probes():
    ladder = Ladder(1.0, -1.0)
    words, trials, jacobian = trim.search(ladder)
    first, last = np.array([[1, 0], [1, 1]]) @ jacobian
    assert first == pytest.approx([BOTTOM[0], TOP[0]])
    assert last == pytest.approx([BOTTOM[1], TOP[1]])


def test_both_orders_of_the_trials():
    ladder = Ladder(-2.3, 1.7)
    words = [trim.RESET, (trim.RESET[0] + trim.PROBE, trim.RESET[1]), (trim.RESET[0], trim.RESET[1] + trim.PROBE),
             (40, 60), (41, 59)]
    forward, backward = trim.Trials(), trim.Trials()
    for pair in words:
        forward.add(pair, *ladder(pair))
    for pair in words[::-1]:
        backward.add(pair, *ladder(pair))
    assert forward.best() == backward.best()
    jacobian = trim.steps(forward)
    assert trim.steps(backward) == pytest.approx(jacobian)
    assert trim.next_words(forward, jacobian) == trim.next_words(backward, jacobian)


def test_best_prefers_the_smaller_worst_error_in_either_order():
    ladder = Ladder(0.0, 0.0)
    low, high = (10, 10), (11, 10)
    for order in ([low, high], [high, low]):
        trials = trim.Trials()
        for pair in order:
            trials.add(pair, *ladder(pair))
        assert trials.best() == min(low, high, key=lambda words: trim.worst(ladder.errors(words)))


def test_words_stop_at_their_range():
    ladder = Ladder(-60.0, 0.0)
    words, trials, _ = trim.search(ladder)
    assert max(words) == trim.TOP or min(words) == 0
    assert trim.worst(trials.error(words)) > 1


# check bad input

def test_collinear_steps_fail():
    ladder = Ladder(1.0, 1.0, top=np.multiply(BOTTOM, 2))
    with pytest.raises(trim.TrimError, match="one line"):
        trim.search(ladder)


def test_missing_probe_fails():
    trials = trim.Trials()
    trials.add(trim.RESET, *Ladder(0, 0)(trim.RESET))
    with pytest.raises(trim.TrimError, match="no trial"):
        trim.steps(trials)


@pytest.mark.parametrize("words, ends, message", [
    ((128, 3), (0.75, 1.0), "not two 7-bit words"),
    ((-1, 3), (0.75, 1.0), "not two 7-bit words"),
    ((3, 3), (np.nan, 1.0), "not finite"),
])
def test_bad_trials_fail(words, ends, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.Trials().add(words, *ends)


def test_repeated_trial_fails():
    trials = trim.Trials()
    trials.add((3, 3), 0.75, 1.0)
    with pytest.raises(trim.TrimError, match="twice"):
        trials.add((3, 3), 0.75, 1.0)
