"""Pattern table and readout equation."""

import numpy as np
import pytest

import patterns


def test_low_pass_is_all_ones():
    assert np.array_equal(patterns.weights(0), np.ones((4, 4)))


def test_level_two_diagonal():
    expected = np.array([[1, 1, -1, -1], [1, 1, -1, -1], [-1, -1, 1, 1], [-1, -1, 1, 1]])
    assert np.array_equal(patterns.weights(3), expected)


def test_level_one_first_and_last_block():
    first = np.zeros((4, 4))
    first[0, 0:2] = 1
    first[1, 0:2] = -1
    assert np.array_equal(patterns.weights(4), first)
    last = np.zeros((4, 4))
    last[2, 2], last[2, 3], last[3, 2], last[3, 3] = 1, -1, -1, 1
    assert np.array_equal(patterns.weights(15), last)


def test_patterns_are_orthogonal_and_have_two_positive_pixels():
    stack = np.array([patterns.weights(k).ravel() for k in range(16)])
    gram = stack @ stack.T
    assert np.count_nonzero(gram - np.diag(np.diag(gram))) == 0
    assert all((patterns.weights(k) == 1).sum() >= 2 for k in range(16))


def test_index_outside_range_fails():
    with pytest.raises(ValueError):
        patterns.pattern(16)


def test_equation_gain_and_sign():
    # 0.8 V below VAPS on all sixteen pixels gives LL 0.8 V below VREF
    terms = patterns.weights(0) * -0.8
    assert patterns.expected_output(1.6, terms) == pytest.approx(0.8, abs=1e-12)


def test_walsh_sequences_in_sequency_order():
    assert patterns.walsh(0) == ((1, 1, 1, 1), (1, 1, 1, 1))
    assert patterns.walsh(6) == ((1, 1, -1, -1), (1, -1, -1, 1))
    assert patterns.walsh(11) == ((1, -1, -1, 1), (1, -1, 1, -1))
    for sequency, vector in enumerate(patterns.WALSH):
        changes = sum(a != b for a, b in zip(vector, vector[1:]))
        assert changes == sequency


def test_walsh_patterns_are_orthogonal_and_balanced():
    stack = np.array([patterns.weights(k, patterns.WALSH_MODE).ravel() for k in range(16)])
    assert np.array_equal(stack @ stack.T, 16 * np.eye(16))
    assert all((patterns.weights(k, patterns.WALSH_MODE) == -1).sum() == 8 for k in range(1, 16))


def test_mask_word_bit_order():
    # Row 3 of weight +1 alone sets the first bit shifted in
    word = patterns.masks((0, 0, 0, 1), (0, 0, 0, 0))
    assert word == 0x8000
    assert patterns.bits(word)[0] == 1 and sum(patterns.bits(word)) == 1
    # Column 0 of weight -1 alone sets the last bit
    word = patterns.masks((0, 0, 0, 0), (-1, 0, 0, 0))
    assert word == 0x0001
    assert patterns.bits(word)[-1] == 1 and sum(patterns.bits(word)) == 1


def test_loaded_pattern_round_trip():
    rows, columns = (1, -1, 0, 1), (-1, 1, 1, 0)
    assert patterns.loaded(patterns.masks(rows, columns)) == (rows, columns, False)


def test_both_bits_read_as_zero_and_flag():
    word = patterns.masks((1, 1, 0, 0), (1, 0, 0, 0)) | (1 << 9)
    rows, columns, flag = patterns.loaded(word)
    assert rows == (1, 0, 0, 0) and columns == (1, 0, 0, 0) and flag


def test_three_and_four_minus_rows_are_negated():
    for rows in ((-1, -1, -1, 1), (-1, -1, -1, -1)):
        columns = (-1, 0, 1, 1)
        read_rows, read_columns, _ = patterns.loaded(patterns.masks(rows, columns))
        assert read_rows == tuple(-w for w in rows) and read_columns == tuple(-w for w in columns)
        assert np.array_equal(np.outer(read_rows, read_columns), np.outer(rows, columns))
    # Two rows of weight -1 stay as loaded
    assert patterns.loaded(patterns.masks((-1, -1, 1, 1), (1, 1, 1, 1)))[0] == (-1, -1, 1, 1)


def test_bad_mode_and_weights_fail():
    with pytest.raises(ValueError):
        patterns.mode_pattern(3, 0)
    with pytest.raises(ValueError):
        patterns.mode_pattern(patterns.LOADED_MODE, 0)
    with pytest.raises(ValueError):
        patterns.masks((2, 0, 0, 0), (1, 1, 1, 1))
    with pytest.raises(ValueError):
        patterns.loaded(1 << 16)
