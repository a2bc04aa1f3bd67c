# ==============================================================================
# sinc3.py                     sinc3 decimation by 128 of the bitstream
# ==============================================================================
"""Sinc3 decimator by 128, bit for bit the word that the RTL decimator gives.

The bit enters as 0 or 1 and each word is unsigned, 0 at negative full scale
and 2**21 at positive full scale.
"""

import numpy as np

RATIO = 128
ORDER = 3
FULL_SCALE_CODE = RATIO ** ORDER
LENGTH = ORDER * (RATIO - 1) + 1
MIN_SAMPLES = 384
VREF = 0.8


class ShortStream(ValueError):
    pass


def impulse_response():
    box = np.ones(RATIO, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def words(bits):
    """Every output word, one for each 128 samples, from the first sample on.

    The first two words are partial: the filter is still filling.
    """
    bits = np.asarray(bits, dtype=np.int64)
    if bits.size and not np.isin(bits, (0, 1)).all():
        raise ValueError("a bitstream holds only 0 and 1")
    full = np.convolve(bits, impulse_response())[: bits.size]
    return full[RATIO - 1 :: RATIO]


def last_word(bits):
    """The last full word of a stream of at least 384 samples.

    For 512 samples it covers samples 130 to 511.
    """
    bits = np.asarray(bits)
    if bits.size < MIN_SAMPLES:
        raise ShortStream(f"{bits.size} samples, at least {MIN_SAMPLES} needed for one full sinc3 word")
    usable = bits.size - bits.size % RATIO
    return int(words(bits[:usable])[-1])


def to_volts(word):
    """Differential input that the word stands for, in V."""
    return (2.0 * word / FULL_SCALE_CODE - 1.0) * VREF
