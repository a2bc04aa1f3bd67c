# ==============================================================================
# test_measure.py              known-answer cases of the bench measurements
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from model import measure

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 1 / 512e3


# ------------------------------------------------------------------------------
# Synthetic bench waveforms
# ------------------------------------------------------------------------------

def clocked_waveforms(bits, points=40):
    """latch high in the second half of p1, dout settles 20 ns after latch rises."""
    time = np.arange(2 * len(bits) * points + 1) * (2 * PERIOD / (2 * points))
    phase = (time % (2 * PERIOD)) / PERIOD
    latch = np.where((phase >= 0.5) & (phase < 1.0), VDD, 0.0)
    index = np.floor((time - 0.5 * PERIOD - 20e-9) / (2 * PERIOD)).astype(int)
    held = np.where(index >= 0, np.asarray(bits)[np.clip(index, 0, len(bits) - 1)], 0)
    return time, held * VDD, latch


def leaky_run(leak, offset, pattern, start=0.3, a1=0.25):
    states = [start]
    for bit in pattern:
        states.append((1 - leak) * states[-1] + a1 * offset - a1 * 0.8 * bit)
    return np.array(states)


# ------------------------------------------------------------------------------
# Bitstream and DC figures
# ------------------------------------------------------------------------------

def test_bits_are_those_held_through_p2():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, dout, latch = clocked_waveforms(bits)
    assert list(measure.bitstream(time, dout, latch, VDD)) == bits


def test_bits_are_read_in_the_middle_of_p2():
    time, dout, latch = clocked_waveforms([1, 0, 1, 0], points=400)
    falls, reads = measure.read_times(time, latch, VDD, 0.0)
    assert falls == pytest.approx([(2 * k + 1) * PERIOD for k in range(4)], abs=5e-9)
    assert reads == pytest.approx(falls + PERIOD / 2, abs=5e-9)


def test_a_glitch_as_latch_falls_is_counted_and_not_read():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, dout, latch = clocked_waveforms(bits, points=400)
    fall = 7 * PERIOD
    dout[(time > fall - 12e-9) & (time < fall + 1e-9)] = 0.0
    assert measure.glitches(time, dout, latch, VDD) == 1
    assert list(measure.bitstream(time, dout, latch, VDD)) == bits


def test_dout_between_rails_fails():
    time, dout, latch = clocked_waveforms([1, 0, 1])
    with pytest.raises(measure.BadWaveform):
        measure.bitstream(time, dout * 0 + VDD / 2, latch, VDD)


def test_dc_figures_of_a_known_stream():
    bits = np.resize([1, 1, 0, 1], 512)
    figures = measure.dc_figures(bits, 0.39)
    assert figures["vout_v"] == pytest.approx(0.4)
    assert figures["error_pct_fs"] == pytest.approx(1.25)
    swapped = measure.dc_figures(1 - bits, -0.39)
    assert swapped["error_pct_fs"] == pytest.approx(-1.25)


def test_offset_of_a_stream_one_code_above_mid_scale():
    bits = np.resize([1, 0], 512)
    bits[511] = 1
    assert measure.dc_figures(bits, 0.0)["offset_uv"] == pytest.approx(1.6e6 / 2**21)


def test_power_from_a_constant_current():
    time = np.linspace(0, 1e-3, 1001)
    power = measure.average_power(time, np.full_like(time, 50e-6), 1.8, 0.2e-3, 0.8e-3, bench_current=5e-6)
    assert power == pytest.approx(99e-6)


# ------------------------------------------------------------------------------
# First integrator
# ------------------------------------------------------------------------------

PATTERN = np.resize([1, -1, -1, 1], 64)


def test_leak_alone_reads_no_offset():
    states = leaky_run(2.5e-4, 0.0, PATTERN)
    assert abs(measure.integrator_offset(states, PATTERN)) < 5e-6


def test_planted_offset_reads_back_with_its_sign():
    for offset in (120e-6, -120e-6):
        states = leaky_run(2.5e-4, offset, PATTERN)
        assert measure.integrator_offset(states, PATTERN) == pytest.approx(offset, abs=5e-6)


def test_swapped_pattern_reads_the_same_offset():
    states = leaky_run(2.5e-4, 80e-6, -PATTERN)
    assert measure.integrator_offset(states, -PATTERN) == pytest.approx(80e-6, abs=5e-6)


def test_unbalanced_pattern_fails():
    pattern = np.resize([1, 1, -1, 1], 64)
    with pytest.raises(measure.BadWaveform):
        measure.integrator_offset(leaky_run(0, 0, pattern), pattern)


def test_charge_ratio_error_cancels_offset():
    # Cs 0.3% above Cdac, with an offset of 150 uV
    a_s, a_d, offset = 0.25 * 1.003, 0.25, 150e-6
    up = [a_s * 0.8 - a_d * 0.8 + a_s * offset] * 8
    down = [-a_s * 0.8 + a_d * 0.8 + a_s * offset] * 8
    assert measure.charge_ratio_error(up, down) == pytest.approx(0.003, rel=1e-3)
    assert measure.charge_ratio_error(down, up) == pytest.approx(-0.003, rel=1e-3)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.BadWaveform):
        measure.read_wrdata(tmp_path / "absent.txt", 2)


def test_garbled_file_fails():
    with pytest.raises(measure.BadWaveform):
        measure.read_wrdata(CASES / "garbled_wrdata.txt", 2)


def test_wrong_column_count_fails():
    with pytest.raises(measure.BadWaveform):
        measure.read_wrdata(CASES / "two_vectors_wrdata.txt", 3)


def test_wrdata_columns():
    time, (first, second) = measure.read_wrdata(CASES / "two_vectors_wrdata.txt", 2)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(first) == [0.0, 1.8, 1.8]
    assert list(second) == [1.8, 0.0, 0.9]
