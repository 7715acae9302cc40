"""Tests of the tail code search from a seed"""

import pytest

from klovco import core_bench


def search(edge, seed):
    tried = []

    def clears(code):
        tried.append(code)
        return code >= edge

    return core_bench.least_code(seed, clears), tried


@pytest.mark.parametrize("edge", [1, 2, 9, 15, 16, 30, 31])
@pytest.mark.parametrize("seed", [0, 1, 5, 15, 16, 31, 40])
def test_finds_the_edge_from_any_seed(edge, seed):
    assert search(edge, seed)[0] == edge


def test_no_code_clears():
    assert search(32, 20)[0] is None


def test_a_good_seed_takes_two_trials():
    assert search(15, 15)[1] == [15, 14]
    assert search(15, 14)[1] == [14, 15]
