"""Dyadic Haar patterns of the 4 x 4 tile and the readout equation."""

import numpy as np

H0 = (1, 1, 1, 1)
H1 = (1, 1, -1, -1)


def _block(weights, block):
    """Place a two-element weight pair on rows or columns 2*block and 2*block + 1."""
    vector = [0, 0, 0, 0]
    vector[2 * block] = weights[0]
    vector[2 * block + 1] = weights[1]
    return tuple(vector)


def pattern(index):
    """Return (row weights, column weights) of coefficient index 0..15."""
    if not 0 <= index <= 15:
        raise ValueError(f"coefficient index {index} is outside 0..15")
    level2 = {0: (H0, H0), 1: (H0, H1), 2: (H1, H0), 3: (H1, H1)}
    if index in level2:
        return level2[index]
    block, kind = divmod(index - 4, 3)
    row_block, column_block = divmod(block, 2)
    row_pair = (1, -1) if kind in (0, 2) else (1, 1)
    column_pair = (1, -1) if kind in (1, 2) else (1, 1)
    return _block(row_pair, row_block), _block(column_pair, column_block)


def weights(index):
    """Return the 4 x 4 weight matrix, rows i by columns j."""
    rows, columns = pattern(index)
    return np.outer(rows, columns)


def expected_output(vref, differences, gain=1.0 / 16.0):
    """Apply WOUT = VREF + gain * sum of weighted (Vint - VAPS) terms.

    differences holds the already weighted terms, so it is a plain sum here.
    """
    return vref + gain * float(np.sum(differences))
