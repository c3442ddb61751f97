"""Select patterns of the 4 x 4 tile in each mode, and the readout equation."""

import numpy as np

H0 = (1, 1, 1, 1)
H1 = (1, 1, -1, -1)

# Walsh sequences in sequency order
WALSH = ((1, 1, 1, 1), (1, 1, -1, -1), (1, -1, -1, 1), (1, -1, 1, -1))

HAAR_MODE, WALSH_MODE, LOADED_MODE = 0, 1, 2


def _block(weights, block):
    """Place a two-element weight pair on rows or columns 2*block and 2*block + 1."""
    vector = [0, 0, 0, 0]
    vector[2 * block] = weights[0]
    vector[2 * block + 1] = weights[1]
    return tuple(vector)


def _check_index(index):
    if not 0 <= index <= 15:
        raise ValueError(f"coefficient index {index} is outside 0..15")


def pattern(index):
    """Return (row weights, column weights) of Haar coefficient index 0..15."""
    _check_index(index)
    level2 = {0: (H0, H0), 1: (H0, H1), 2: (H1, H0), 3: (H1, H1)}
    if index in level2:
        return level2[index]
    block, kind = divmod(index - 4, 3)
    row_block, column_block = divmod(block, 2)
    row_pair = (1, -1) if kind in (0, 2) else (1, 1)
    column_pair = (1, -1) if kind in (1, 2) else (1, 1)
    return _block(row_pair, row_block), _block(column_pair, column_block)


def walsh(index):
    """Return (row weights, column weights) of Walsh pattern index = 4p + q."""
    _check_index(index)
    return WALSH[index // 4], WALSH[index % 4]


def masks(rows, columns):
    """Return the 16-bit pattern word {row plus, row minus, column plus, column minus}, bit 3 of
    each mask first, for weights of +1, -1 and 0."""
    word = 0
    for vector in (rows, columns):
        if len(vector) != 4 or any(weight not in (-1, 0, 1) for weight in vector):
            raise ValueError(f"weights {vector} are not four of +1, -1 and 0")
        plus = sum(1 << k for k, weight in enumerate(vector) if weight == 1)
        minus = sum(1 << k for k, weight in enumerate(vector) if weight == -1)
        word = (word << 8) | (plus << 4) | minus
    return word


def bits(word):
    """Bits of a pattern word in the order they are shifted in on SDI."""
    if not 0 <= word <= 0xFFFF:
        raise ValueError(f"pattern word {word} is not sixteen bits")
    return [(word >> position) & 1 for position in range(15, -1, -1)]


def loaded(word):
    """Return (row weights, column weights, flag) that the tile reads from a pattern word.

    A row or column with both bits set reads as weight 0 and raises the flag. A pattern with more
    than two rows of weight -1 is read negated, which leaves every pixel's weight unchanged.
    """
    if not 0 <= word <= 0xFFFF:
        raise ValueError(f"pattern word {word} is not sixteen bits")
    row_plus, row_minus = (word >> 12) & 15, (word >> 8) & 15
    column_plus, column_minus = (word >> 4) & 15, word & 15

    def decode(plus, minus):
        return tuple(((plus >> k) & 1) - ((minus >> k) & 1) if not (plus >> k) & (minus >> k) & 1 else 0
                     for k in range(4))

    rows, columns = decode(row_plus, row_minus), decode(column_plus, column_minus)
    flag = bool(row_plus & row_minus or column_plus & column_minus)
    if rows.count(-1) > 2:
        rows = tuple(-weight for weight in rows)
        columns = tuple(-weight for weight in columns)
    return rows, columns, flag


def mode_pattern(mode, index, word=None):
    """Return (row weights, column weights) read in MODE for INDEX, or for the loaded WORD."""
    if mode == HAAR_MODE:
        return pattern(index)
    if mode == WALSH_MODE:
        return walsh(index)
    if mode == LOADED_MODE:
        if word is None:
            raise ValueError("the loaded mode needs a pattern word")
        return loaded(word)[:2]
    raise ValueError(f"mode {mode} is not 0, 1 or 2")


def weights(index, mode=HAAR_MODE, word=None):
    """Return the 4 x 4 weight matrix, rows i by columns j."""
    rows, columns = mode_pattern(mode, index, word)
    return np.outer(rows, columns)


def expected_output(vref, differences, gain=1.0 / 16.0):
    """Apply WOUT = VREF + gain * sum of weighted (Vint - VAPS) terms.

    differences holds the already weighted terms, so it is a plain sum here.
    """
    return vref + gain * float(np.sum(differences))
