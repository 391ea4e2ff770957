# Window-end trim search

import itertools

import numpy as np

from caval_model import dac
from caval_model.dac import LOW, LSB

BITS = 7
TOP = 2**BITS - 1
RESET = (62, 49)
PROBE = 32
TOP_CODE = 1023
ROUNDS = 2


# ladder sections in segments: the fixed part, then each bit's portion and the string that shunts it
BOTTOM_FIXED = 1422
TOP_FIXED = 275
BOTTOM_PORTIONS = np.array([1, 2, 4, 8, 16, 32, 64])
BOTTOM_SHUNTS = 4 * BOTTOM_PORTIONS
TOP_PORTIONS = np.array([2, 4, 8, 16, 16, 32, 64])
TOP_SHUNTS = np.array([26, 52, 104, 208, 96, 192, 384])


class TrimError(Exception):
    pass


def bits(word):
    return np.array([word >> bit & 1 for bit in range(BITS)])


def sections(words):
    """Bottom and top sections in segments, switches ideal. A bottom bit at 0 and a top bit at 1 shunt their portions."""
    def shunted(portions, shunts, on):
        return np.where(on, portions * shunts / (portions + shunts), portions).sum()

    bottom, top = words
    return (BOTTOM_FIXED + shunted(BOTTOM_PORTIONS, BOTTOM_SHUNTS, bits(bottom) == 0),
            TOP_FIXED + shunted(TOP_PORTIONS, TOP_SHUNTS, bits(top) == 1))


def ladder(ends, words):
    """Resistances below tap 0 and above tap 1024 at the words, from those at the reset words.

    R_bottom(words) = R_bottom(reset) S_bottom(words) / S_bottom(reset), and the same for the top,
    where S are the sections in segments. The segments track the string over corners and temperature.
    """
    bottom, top = np.divide(sections(words), sections(RESET))
    return ends[0] * bottom, ends[1] * top


def model(parameters, words, **options):
    """The DAC's model with its window ends moved by the words, from block runs made at the reset words."""
    return dac.Model(parameters, ends=ladder(parameters.ends, words), **options)


def model_ends(parameters, words, **options):
    """The model's outputs at codes 0 and 1023 in V at the words."""
    first, last = model(parameters, words, **options).output([0, TOP_CODE])
    return float(first), float(last)


def model_search(parameters, **options):
    """The search of the words run on the model's own ladder."""
    return search(lambda words: model_ends(parameters, words, **options))


def errors(first, last):
    """Offset at code 0 and span error from code 0 to code 1023, both in LSB."""
    return np.array([(first - LOW) / LSB, (last - first) / LSB - TOP_CODE])


def worst(error):
    return float(np.abs(error).max())


class Trials:
    """Outputs at codes 0 and 1023 measured for each pair of words (bottom, top)."""

    def __init__(self):
        self.ends = {}

    def add(self, words, first, last):
        words = tuple(int(word) for word in words)
        if len(words) != 2 or not all(0 <= word <= TOP for word in words):
            raise TrimError(f"words {words} are not two {BITS}-bit words")
        if not (np.isfinite(first) and np.isfinite(last)):
            raise TrimError(f"words {words}: an output is not finite")
        if words in self.ends:
            raise TrimError(f"words {words} were measured twice")
        self.ends[words] = (float(first), float(last))

    def error(self, words):
        return errors(*self.ends[tuple(words)])

    def best(self):
        """Measured words with the smallest worst error, the lower words on a tie."""
        return min(self.ends, key=lambda words: (worst(self.error(words)), words))


def probes(reset=RESET, probe=PROBE):
    """The reset words, then each word a probe's count up."""
    return [tuple(reset), (reset[0] + probe, reset[1]), (reset[0], reset[1] + probe)]


def steps(trials, reset=RESET, probe=PROBE):
    """Error per word count of each word, from the probes one word either side of reset."""
    words = probes(reset, probe)
    missing = [pair for pair in words if pair not in trials.ends]
    if missing:
        raise TrimError(f"no trial at words {missing[0]}, so the steps cannot be measured")
    origin, bottom, top = (trials.error(pair) for pair in words)
    jacobian = np.column_stack([(bottom - origin) / probe, (top - origin) / probe])
    if abs(np.linalg.det(jacobian)) < 1e-9:
        raise TrimError("the two words move the ends along one line, so they cannot be solved together")
    return jacobian


def next_words(trials, jacobian):
    """Newton step from the best trial, rounded to the neighbour that the steps predict best."""
    start = np.array(trials.best(), dtype=float)
    target = start - np.linalg.solve(jacobian, trials.error(start))
    candidates = set()
    for rounding in itertools.product((np.floor, np.ceil), repeat=2):
        words = tuple(int(np.clip(round_(value), 0, TOP)) for round_, value in zip(rounding, target))
        candidates.add(words)
    predicted = lambda words: worst(trials.error(start) + jacobian @ (np.array(words) - start))
    return min(candidates, key=lambda words: (predicted(words), words))


def search(measure, reset=RESET, probe=PROBE, rounds=ROUNDS):
    """Words for codes 0 and 1023 at 0.750 V and 1023 steps, found by calling measure(words).

    measure returns the outputs at codes 0 and 1023 in V for a pair of words.
    """
    trials = Trials()
    for words in probes(reset, probe):
        trials.add(words, *measure(words))
    jacobian = steps(trials, reset, probe)
    for _ in range(rounds):
        words = next_words(trials, jacobian)
        if words in trials.ends:
            break
        trials.add(words, *measure(words))
    return trials.best(), trials, jacobian
