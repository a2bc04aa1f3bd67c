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


def decided_x2(bits, time, points=40):
    """x2 that holds, through each p1, the level whose sign gives the bit."""
    index = np.clip(np.floor(time / (2 * PERIOD)).astype(int), 0, len(bits) - 1)
    return np.where(np.asarray(bits)[index] > 0, 5e-3, -5e-3)


def test_decisions_that_follow_x2_are_right():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, dout, latch = clocked_waveforms(bits)
    x2 = decided_x2(bits, time)
    assert measure.wrong_decisions(time, x2, dout, latch, VDD) == 0
    assert measure.wrong_decisions(time, -x2, dout, latch, VDD) == len(bits)


def test_each_wrong_decision_is_counted_once():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, dout, latch = clocked_waveforms(bits)
    x2 = decided_x2(bits, time)
    for sample in (3, 6):
        x2[(time > 2 * sample * PERIOD) & (time < (2 * sample + 1) * PERIOD)] *= -1
    assert measure.wrong_decisions(time, x2, dout, latch, VDD) == 2


def test_decisions_inside_the_band_are_not_counted():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, dout, latch = clocked_waveforms(bits)
    x2 = -decided_x2(bits, time) / 10
    assert measure.wrong_decisions(time, x2, dout, latch, VDD) == 0
    assert measure.wrong_decisions(time, x2, dout, latch, VDD, band=0.1e-3) == len(bits)


def test_last_decisions_take_the_window_after_start_up():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, dout, latch = clocked_waveforms(bits)
    x2 = decided_x2(bits, time)
    for sample in (1, 7):
        x2[(time > 2 * sample * PERIOD) & (time < (2 * sample + 1) * PERIOD)] *= -1
    last, wrong, ends = measure.last_decisions(time, dout, latch, x2, VDD, 4)
    assert list(last) == bits[-4:]
    assert wrong == 1
    assert ends.size == 5


def test_last_decisions_fail_on_a_short_run():
    bits = [1, 0, 0, 1]
    time, dout, latch = clocked_waveforms(bits)
    with pytest.raises(measure.BadWaveform):
        measure.last_decisions(time, dout, latch, decided_x2(bits, time), VDD, 4)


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


# ------------------------------------------------------------------------------
# Time points of a sample
# ------------------------------------------------------------------------------

def clocked_time_points(samples, extra, latch="mid_p1"):
    """Ten points a clock half-period, and extra[k] more 2 ns after edge k of each sample.

    The edges of a sample are p1 start, mid p1, p2 start and mid p2. latch is
    high from 14 ns after mid p1 to 7 ns after p2 starts ("mid_p1"), stays low
    ("low"), or rises at every clock edge ("every_edge").
    """
    half = PERIOD / 2
    base = np.arange(samples * 4 * 10) * (half / 10) + half / 20
    added = [(4 * sample + edge) * half + 2e-9 + np.arange(count) * 1e-11
             for sample in range(samples) for edge, count in enumerate(extra)]
    time = np.sort(np.concatenate([base, *added]))
    phase = (time % (2 * PERIOD)) / half
    clk = np.where(np.floor(phase) % 2 == 0, VDD, 0.0)
    if latch == "mid_p1":
        rise, fall = 1 + 14e-9 / half, 2 + 7e-9 / half
        level = np.where((phase >= rise) & (phase < fall), VDD, 0.0)
    elif latch == "low":
        level = np.zeros_like(time)
    else:
        level = np.where((phase % 1) < 0.5, VDD, 0.0)
    return time, clk, level


def test_points_fall_to_the_edge_before_them():
    time, clk, latch = clocked_time_points(6, [7, 23, 31, 2])
    figures = measure.time_points(time, clk, latch, VDD, start=0.0)
    assert figures["samples"] == 4
    assert figures["p1_start"] == pytest.approx(10 + 7)
    assert figures["mid_p1"] == pytest.approx(10 + 23)
    assert figures["p2_start"] == pytest.approx(10 + 31)
    assert figures["mid_p2"] == pytest.approx(10 + 2)
    assert figures["points_per_sample"] == pytest.approx(40 + 63)


def test_unequal_edges_keep_their_places_in_both_orders():
    time, clk, latch = clocked_time_points(6, [2, 31, 23, 7])
    figures = measure.time_points(time, clk, latch, VDD, start=0.0)
    assert [figures[name] for name in measure.EDGES] == pytest.approx([12, 41, 33, 17])


def test_coarse_steps_about_the_p2_edge_still_tell_it():
    # With no points near the edges, latch reads exactly half way at the clk
    # crossing that starts p2, since it falls 7 ns after it.
    time, clk, latch = clocked_time_points(6, [0, 0, 0, 0])
    figures = measure.time_points(time, clk, latch, VDD, start=0.0)
    assert figures["samples"] == 4
    assert [figures[name] for name in measure.EDGES] == pytest.approx([10, 10, 10, 10])


def test_latch_that_marks_no_edge_or_every_edge_fails():
    for latch in ("low", "every_edge"):
        time, clk, level = clocked_time_points(6, [7, 23, 31, 2], latch=latch)
        with pytest.raises(measure.BadWaveform):
            measure.time_points(time, clk, level, VDD, start=0.0)


def test_time_points_of_a_run_without_clock_fail():
    time, clk, latch = clocked_time_points(6, [7, 23, 31, 2])
    with pytest.raises(measure.BadWaveform):
        measure.time_points(time, clk * 0, latch, VDD, start=0.0)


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


def test_held_offset_reads_back_through_its_ramp():
    pattern = PATTERN[:16]
    for offset in (4e-3, -4e-3):
        states = leaky_run(2.5e-4, offset, pattern, start=0.0)
        fitted, leak, residual = measure.integrator_fit(states, pattern)
        assert fitted == pytest.approx(offset, abs=1e-6)
        assert leak == pytest.approx(2.5e-4, rel=1e-3)
        assert residual < 1e-9


def test_even_order_reading_does_not_pose_as_offset():
    charge = leaky_run(2.5e-4, 175e-6, PATTERN, start=0.0)
    states = charge + 0.17 * charge**2
    fitted, _, residual = measure.integrator_fit(states, PATTERN)
    assert fitted == pytest.approx(175e-6, abs=5e-6)
    assert residual < 50e-6
    assert measure.integrator_offset(states, PATTERN) > 200e-6


def test_fit_residual_shows_a_disturbed_step():
    pattern = PATTERN[:16]
    states = leaky_run(2.5e-4, 4e-3, pattern, start=0.0)
    states[9:] += 2e-3
    _, _, residual = measure.integrator_fit(states, pattern)
    assert residual > 1e-3


def test_fit_of_a_garbled_run_fails():
    pattern = PATTERN[:16]
    states = leaky_run(2.5e-4, 4e-3, pattern)
    with pytest.raises(measure.BadWaveform):
        measure.integrator_fit(states[:-1], pattern)
    states[5] = np.nan
    with pytest.raises(measure.BadWaveform):
        measure.integrator_fit(states, pattern)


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


def marked_run(steps):
    """An int1_gain record: x1 moving by each step once a sample, the first 8 samples marked up
    and the next 8 down."""
    states = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.linspace(0, 17 * 2 * PERIOD, 17 * 400 + 1)
    sample = np.floor(time / (2 * PERIOD)).astype(int)
    latch = np.where((time % (2 * PERIOD)) < PERIOD, VDD, 0.0)
    x1 = states[np.clip(sample, 0, 16)]
    up = ((sample >= 0) & (sample < 8)).astype(float)
    down = ((sample >= 8) & (sample < 16)).astype(float)
    return time, x1, latch, up, down


def test_charge_ratio_run_reads_the_marked_steps():
    # a 0.2% charge ratio error moves x1 by +-0.4 mV a step, and 0.1 mV of offset rides on both
    time, x1, latch, up, down = marked_run(np.concatenate([np.full(8, 0.5e-3), np.full(8, -0.3e-3)]))
    mean, error = measure.charge_ratio_run(time, x1, latch, up, down, VDD, early=0.0)
    assert error == pytest.approx(0.002, abs=1e-9)
    with pytest.raises(measure.BadWaveform):
        measure.charge_ratio_run(time, x1, latch, up, 0 * down, VDD, early=0.0)


def test_charge_ratio_run_leaves_out_the_step_in_which_the_input_moves():
    # the last step of each half carries the kick of the input's move to the next half
    steps = np.concatenate([np.full(7, 0.5e-3), [4.6e-3], np.full(7, -0.3e-3), [-2.4e-3]])
    time, x1, latch, up, down = marked_run(steps)
    mean, error = measure.charge_ratio_run(time, x1, latch, up, down, VDD, early=0.0)
    assert error == pytest.approx(0.002, abs=1e-9)
