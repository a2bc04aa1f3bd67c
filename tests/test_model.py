# ==============================================================================
# test_model.py                known-answer cases of the loop model
# ==============================================================================

import numpy as np
import pytest

from model import loop

COUNT = loop.coherent_count(100, 2**16)


def tone_bits(model, osr_settle=1024, noise=False):
    u = loop.tone(0.4, 100, osr_settle + COUNT)
    return model.run(u, noise=noise)[0][osr_settle:]


def stage(**changes):
    values = dict(cs=2e-12, cdac=2e-12, cint=8e-12, cp=0.0,
                  x=[-1.2, 1.2], gain=[1e4, 1e4], steps=[1.6], settled=[1.0])
    values.update(changes)
    return loop.Integrator(**values)


def block(**changes):
    values = dict(cs=2e-12, cdac=2e-12, cint=8e-12, cp=0.0, x=[-1.2, 1.2], gain=[1e4, 1e4],
                  steps=[1.6], settled=[1.0], noise_p2_v2=0.0, noise_p1_v2=0.0)
    values.update(changes)
    return values


# ------------------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------------------

def test_ideal_loop_gains_15_db_per_octave_of_osr():
    bits = tone_bits(loop.ideal_loop())
    rise = loop.sndr_db(bits, 100, osr=128) - loop.sndr_db(bits, 100, osr=64)
    assert rise == pytest.approx(15, abs=2)


def test_ideal_loop_follows_a_dc_input():
    bits = loop.ideal_loop().run(np.full(4096, 0.2), noise=False)[0]
    assert bits[1024:].mean() * loop.VREF == pytest.approx(0.2, abs=2e-3)


def test_sign_swapped_input_swaps_the_bits():
    model = loop.ideal_loop()
    up = model.run(np.full(512, 0.3), noise=False)[0]
    down = model.run(np.full(512, -0.3), noise=False)[0]
    assert up[64:].mean() == pytest.approx(0.375, abs=0.02)
    assert down[64:].mean() == pytest.approx(-0.375, abs=0.02)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def test_clean_tone_has_no_noise_in_band():
    floor = 1e-9 * np.random.default_rng(1).standard_normal(COUNT)
    assert loop.sndr_db(loop.tone(0.5, 100, COUNT) + floor, 100) > 140


def test_record_of_broken_periods_fails():
    with pytest.raises(loop.BadParameters):
        loop.sndr_db(loop.tone(0.5, 100, 2**16), 100)


def test_tone_outside_the_band_fails():
    with pytest.raises(loop.BadParameters):
        loop.sndr_db(loop.tone(0.5, 2000, 2560 * 26), 2000)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_sampling_ktc_of_2_pf_at_85_c():
    first = stage()
    first.noise_v2 = loop.sampled_noise_v2(first, 0.0, 85.0)
    noise = np.sqrt(loop.input_noise_v2(first, stage()))
    assert noise * 1e6 == pytest.approx(8.79, abs=0.01)


def test_known_output_noise_with_known_capacitors():
    # 100 nV/rtHz over a 10 MHz noise bandwidth at the output, feedback 2/3
    first = stage()
    first.noise_v2 = loop.sampled_noise_v2(first, 1e-14 * 10e6, 85.0)
    noise = np.sqrt(loop.input_noise_v2(first, stage()))
    assert noise * 1e6 == pytest.approx(38.29, abs=0.01)


def test_second_stage_noise_is_shaped_away():
    quiet = stage()
    loud = stage(cs=0.25e-12, cdac=0.125e-12, cint=1e-12)
    loud.noise_v2 = 1e-6
    noise = np.sqrt(loop.input_noise_v2(quiet, loud))
    # 1 mV a sample at x2 is 1 mV * 2 pi / sqrt(3) / 128^1.5 / (a1 a2) at the input
    assert noise == pytest.approx(1e-3 * np.pi / np.sqrt(3) / 128**1.5 / (0.25 * 0.25), rel=1e-9)


# ------------------------------------------------------------------------------
# Errors of the blocks
# ------------------------------------------------------------------------------

def test_gain_that_drops_at_the_ends_lowers_sndr():
    flat = loop.Loop(stage(), stage(cs=0.25e-12, cdac=0.125e-12, cint=1e-12))
    drooping = loop.Loop(stage(x=[-1.2, -0.2, -0.1, 0.1, 0.2, 1.2],
                               gain=[20, 20, 1e4, 1e4, 20, 20]),
                         stage(cs=0.25e-12, cdac=0.125e-12, cint=1e-12))
    assert loop.sndr_db(tone_bits(drooping), 100) < loop.sndr_db(tone_bits(flat), 100) - 3


def test_unequal_capacitors_scale_the_dc_transfer():
    model = loop.Loop(stage(cdac=2.02e-12), stage(cs=0.25e-12, cdac=0.125e-12, cint=1e-12))
    bits = model.run(np.full(8192, 0.4), noise=False)[0]
    assert bits[1024:].mean() * loop.VREF == pytest.approx(0.4 / 1.01, abs=5e-4)


def test_block_results_build_the_loop():
    params = {"int1": block(charge_ratio=1.002), "int2": block(cs=0.25e-12, cdac=0.125e-12, cint=1e-12),
              "comparator": {"offset_v": 1e-3, "hysteresis_v": 2e-3}}
    model = loop.from_blocks(params, 85.0)
    assert model.offset == 1e-3 and model.hysteresis == 2e-3
    assert model.first.a / model.first.b == pytest.approx(1.002, rel=1e-12)
    assert model.second.b == pytest.approx(0.125, rel=1e-12)
    assert model.first.noise_v2 == pytest.approx(6.181e-10, rel=1e-3)


def test_block_results_without_the_charge_ratio_fail():
    params = {"int1": block(), "int2": block(), "comparator": {"offset_v": 0.0, "hysteresis_v": 0.0}}
    with pytest.raises(loop.MissingBlock):
        loop.from_blocks(params, 27.0)


def test_missing_block_result_fails():
    params = {"int1": block(), "comparator": {"offset_v": 0.0, "hysteresis_v": 0.0}}
    with pytest.raises(loop.MissingBlock):
        loop.from_blocks(params, 27.0)


def test_garbled_block_result_fails():
    params = {"int1": block(gain=[1e4, np.nan], charge_ratio=1.0), "int2": block(),
              "comparator": {"offset_v": 0.0, "hysteresis_v": 0.0}}
    with pytest.raises(loop.BadParameters):
        loop.from_blocks(params, 27.0)


def test_negative_noise_fails():
    params = {"int1": block(noise_p2_v2=-1e-9, charge_ratio=1.0), "int2": block(),
              "comparator": {"offset_v": 0.0, "hysteresis_v": 0.0}}
    with pytest.raises(loop.BadParameters):
        loop.from_blocks(params, 27.0)


def test_noise_terms_add_up_to_the_total():
    from model import bench
    params = {"int1": block(charge_ratio=1.0, noise_p2_v2=1e-7, noise_p1_v2=1e-8),
              "int2": block(cs=0.25e-12, cdac=0.125e-12, cint=1e-12, noise_p2_v2=1e-7, noise_p1_v2=1e-7),
              "comparator": {"offset_v": 0.0, "hysteresis_v": 0.0}}
    model = loop.from_blocks(params, 85.0)
    terms = bench.noise_terms(model, 85.0)
    total = np.sqrt(loop.input_noise_v2(model.first, model.second))
    assert terms["noise_ktc_uvrms"] == pytest.approx(8.79e-6, rel=1e-3)
    assert np.sqrt(sum(value**2 for value in terms.values())) == pytest.approx(total, rel=1e-9)
