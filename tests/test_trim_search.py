# ==============================================================================
# test_trim_search.py    symmetry-trim search rule
# ==============================================================================

import itertools
import random

import pytest

from model import trim_search
from model.trim_search import TrimError, search_decisions, search_detector, search_lists


def raw_lists(first_above, second_above):
    """Raw decisions of a rising-duty ring whose undone decision turns at the given codes."""
    low = [int(code >= first_above) for code in range(16)]
    high = [int(code < second_above) for code in range(16)]
    return low, high


def reader(decisions):
    return lambda code: (decisions[0][code], decisions[1][code])


class Asker:
    """One decision at a time from raw decisions, recording what the search asks for."""

    def __init__(self, decisions):
        self.decisions = decisions
        self.asked = []

    def __call__(self, code, swap):
        assert (code, swap) not in self.asked
        self.asked.append((code, swap))
        return self.decisions[swap][code]

    def codes(self, swap):
        return [code for code, state in self.asked if state == swap]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_no_offset_gives_the_shared_crossing():
    result = search_lists(raw_lists(9, 9))
    assert (result.code, result.trim_fail, result.crossings) == (9, False, (9, 9))


@pytest.mark.parametrize("crossings, code", [((4, 13), 9), ((13, 4), 9), ((5, 8), 7), ((8, 5), 7), ((1, 2), 2)])
def test_large_offset_is_cancelled_in_both_orders(crossings, code):
    result = search_lists(raw_lists(*crossings))
    assert result.crossings == crossings
    assert result.code == code
    assert not result.trim_fail


def test_swap_high_decisions_are_inverted():
    low, high = raw_lists(6, 10)
    result = search_lists((low, [1 - value for value in high]))
    assert result.trim_fail


def test_falling_duty_uses_the_other_direction():
    low = [int(code < 3) for code in range(16)]
    high = [int(code >= 11) for code in range(16)]
    result = search_lists((low, high), rising=False)
    assert result.crossings == (3, 11)
    assert result.code == 7


def test_first_crossing_is_taken_after_a_glitch():
    low = [0, 0, 0, 1, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]
    assert trim_search.crossing([bool(value) for value in low]) == 3


# ------------------------------------------------------------------------------
# No crossing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("decisions", [
    ([1] * 16, [0] * 16),
    ([0] * 16, [1] * 16),
    ([int(code >= 5) for code in range(16)], [1] * 16),
    ([1] * 16, [int(code < 5) for code in range(16)]),
])
def test_no_crossing_fails_to_the_reset_code(decisions):
    for result in (search_lists(decisions), search_detector(reader(decisions))[0]):
        assert result.trim_fail
        assert result.code == trim_search.RESET_CODE == 8


# ------------------------------------------------------------------------------
# Binary search against the linear scan
# ------------------------------------------------------------------------------

def test_binary_search_matches_linear_scan_on_monotonic_decisions():
    for first, second in itertools.product(range(17), repeat=2):
        decisions = raw_lists(first, second)
        linear = search_lists(decisions)
        binary, codes = search_detector(reader(decisions))
        assert binary == linear, (first, second)
        assert len(codes) == len(set(codes)) <= 16


@pytest.mark.parametrize("crossings, reads", [((8, 8), 2), ((9, 9), 2), ((7, 8), 4), ((9, 10), 3)])
def test_search_near_the_reset_code_reads_few_codes(crossings, reads):
    _, codes = search_detector(reader(raw_lists(*crossings)))
    assert codes[0] == trim_search.RESET_CODE
    assert len(codes) <= reads


# ------------------------------------------------------------------------------
# Decisions asked for one at a time
# ------------------------------------------------------------------------------

def test_one_at_a_time_matches_the_paired_search():
    tables = [raw_lists(first, second) for first, second in itertools.product(range(17), repeat=2)]
    generator = random.Random(5)
    tables += [tuple([generator.randint(0, 1) for _ in range(16)] for _ in range(2)) for _ in range(300)]
    for decisions in tables:
        asker = Asker(decisions)
        assert search_decisions(asker) == search_detector(reader(decisions)), decisions


def test_swap_high_is_asked_only_near_the_crossings():
    asker = Asker(raw_lists(5, 3))
    result, order = search_decisions(asker)
    assert (result.code, result.crossings) == (4, (5, 3))
    assert asker.codes(0) == [8, 7, 5, 1, 3, 4]
    assert asker.codes(1) == [5, 4, 2, 3]
    assert order == [8, 7, 5, 1, 3, 4, 2]


@pytest.mark.parametrize("crossings, low, high", [((4, 6), [8, 7, 5, 1, 3, 4], [4, 5, 7, 6]),
                                                  ((6, 4), [8, 7, 5, 6], [6, 5, 3, 4])])
def test_asked_decisions_in_both_orders(crossings, low, high):
    asker = Asker(raw_lists(*crossings))
    result, _ = search_decisions(asker)
    assert result.crossings == crossings
    assert result.code == 5
    assert (asker.codes(0), asker.codes(1)) == (low, high)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("decisions", [
    ([0] * 15, [1] * 16),
    ([0] * 8 + [2] + [1] * 7, [1] * 16),
    ([0] * 8 + ["1"] * 8, [1] * 16),
    ([0] * 8 + [None] * 8, [1] * 16),
    ([0] * 16,),
])
def test_garbled_decisions_raise(decisions):
    with pytest.raises(TrimError):
        search_lists(decisions)


def test_garbled_reading_raises():
    with pytest.raises(TrimError):
        search_detector(lambda code: (1,))
    with pytest.raises(TrimError):
        search_detector(lambda code: (0.5, 1))


@pytest.mark.parametrize("value", [2, 0.5, "1", None])
def test_garbled_single_decision_raises(value):
    with pytest.raises(TrimError):
        search_decisions(lambda code, swap: value)


def test_crossing_out_of_range_raises():
    with pytest.raises(TrimError):
        trim_search.combine((3, 16))
