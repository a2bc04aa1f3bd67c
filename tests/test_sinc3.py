# ==============================================================================
# test_sinc3.py                known-answer cases of the sinc3 decimator
# ==============================================================================

import numpy as np
import pytest

from model import sinc3


def repeat(pattern, count):
    return np.resize(np.array(pattern), count)


def test_constant_one_fills_in_three_words():
    assert list(sinc3.words(np.ones(512, int))) == [357_760, 1_755_776, 2_097_152, 2_097_152]


def test_constant_zero_is_negative_full_scale():
    assert list(sinc3.words(np.zeros(512, int))) == [0, 0, 0, 0]


def test_alternating_is_mid_scale():
    assert list(sinc3.words(repeat([1, 0], 512))[2:]) == [1_048_576, 1_048_576]


def test_three_quarters_reads_plus_half_scale():
    bits = repeat([1, 1, 0, 1], 512)
    assert sinc3.last_word(bits) == 1_572_864
    assert sinc3.to_volts(sinc3.last_word(bits)) == pytest.approx(0.4, abs=1e-12)


def test_sign_swapped_stream_reads_minus_half_scale():
    bits = 1 - repeat([1, 1, 0, 1], 512)
    assert sinc3.last_word(bits) == 524_288
    assert sinc3.to_volts(sinc3.last_word(bits)) == pytest.approx(-0.4, abs=1e-12)


def test_last_word_covers_samples_130_to_511():
    bits = repeat([1, 0], 512)
    base = sinc3.last_word(bits)
    early = bits.copy()
    early[:130] = 1
    assert sinc3.last_word(early) == base
    first = bits.copy()
    first[130] ^= 1
    assert abs(sinc3.last_word(first) - base) == 1
    last = bits.copy()
    last[511] ^= 1
    assert abs(sinc3.last_word(last) - base) == 1


def test_short_stream_fails():
    with pytest.raises(sinc3.ShortStream):
        sinc3.last_word(np.ones(256, int))


def test_stream_of_383_fails_and_384_passes():
    with pytest.raises(sinc3.ShortStream):
        sinc3.last_word(np.ones(383, int))
    assert sinc3.last_word(np.ones(384, int)) == 2_097_152


def test_non_binary_stream_fails():
    with pytest.raises(ValueError):
        sinc3.words(np.array([1, -1] * 256))
