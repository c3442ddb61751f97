"""Pattern table and readout equation."""

import numpy as np
import pytest

import haar


def test_low_pass_is_all_ones():
    assert np.array_equal(haar.weights(0), np.ones((4, 4)))


def test_level_two_diagonal():
    expected = np.array([[1, 1, -1, -1], [1, 1, -1, -1], [-1, -1, 1, 1], [-1, -1, 1, 1]])
    assert np.array_equal(haar.weights(3), expected)


def test_level_one_first_and_last_block():
    first = np.zeros((4, 4))
    first[0, 0:2] = 1
    first[1, 0:2] = -1
    assert np.array_equal(haar.weights(4), first)
    last = np.zeros((4, 4))
    last[2, 2], last[2, 3], last[3, 2], last[3, 3] = 1, -1, -1, 1
    assert np.array_equal(haar.weights(15), last)


def test_patterns_are_orthogonal_and_have_two_positive_pixels():
    stack = np.array([haar.weights(k).ravel() for k in range(16)])
    gram = stack @ stack.T
    assert np.count_nonzero(gram - np.diag(np.diag(gram))) == 0
    assert all((haar.weights(k) == 1).sum() >= 2 for k in range(16))


def test_index_outside_range_fails():
    with pytest.raises(ValueError):
        haar.pattern(16)


def test_equation_gain_and_sign():
    # 0.8 V below VAPS on all sixteen pixels gives LL 0.8 V below VREF
    terms = haar.weights(0) * -0.8
    assert haar.expected_output(1.6, terms) == pytest.approx(0.8, abs=1e-12)
