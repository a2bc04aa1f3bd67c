# ==============================================================================
# test_mod_dc.py               known-answer cases of the modulator run
# ==============================================================================

import numpy as np
import pytest

from model import loop, mod_dc


def test_agreement_in_percent_of_full_scale():
    # 0.8 mV off at +0.4 V is 0.1 %FS, and 0.4 mV is half of it
    assert mod_dc.agreement_pct_fs(0.4, 0.4008) == pytest.approx(0.1)
    assert mod_dc.agreement_pct_fs(-0.4, -0.4004) == pytest.approx(0.05)


def test_sign_of_the_difference_does_not_count():
    assert mod_dc.agreement_pct_fs(0.4, 0.4008) == pytest.approx(mod_dc.agreement_pct_fs(0.4008, 0.4))


def test_garbled_outputs_fail():
    with pytest.raises(ValueError):
        mod_dc.agreement_pct_fs(np.nan, 0.4)
    with pytest.raises(ValueError):
        mod_dc.agreement_pct_fs(0.4, np.inf)


def test_model_output_of_the_ideal_loop_reads_its_input():
    model = loop.ideal_loop()
    assert mod_dc.model_output(model, 0.4) == pytest.approx(0.4, abs=2e-3)
    assert mod_dc.model_output(model, -0.4) == pytest.approx(-0.4, abs=2e-3)


def test_hann_sndr_of_the_ideal_loop_on_the_tone_bin():
    from model import tone
    setting = tone.setting()
    bits = loop.ideal_loop().run(setting.input(), noise=False)[0][tone.START:]
    assert setting.hz == 375.0 and setting.bin == 3 and setting.samples == 2048
    assert setting.amplitude == pytest.approx(0.8 * 10 ** (-6 / 20))
    assert 80 < tone.hann_sndr(bits, setting.bin) < 90


def test_hann_sndr_of_a_garbled_record_fails():
    from model import tone
    with pytest.raises(loop.BadParameters):
        tone.hann_sndr([1.0, np.nan] * 1024, 3)


def test_tone_moves_to_the_nearest_whole_bin():
    from model import tone
    setting = tone.setting(-3, 600, 4096)
    assert setting.bin == 10 and setting.hz == pytest.approx(625.0)
    assert setting.amplitude == pytest.approx(0.8 * 10 ** (-3 / 20))


def test_tone_outside_the_band_or_at_full_scale_fails():
    from model import tone
    with pytest.raises(loop.BadParameters):
        tone.setting(-6, 1500, 2048)
    with pytest.raises(loop.BadParameters):
        tone.setting(-6, 100, 2048)
    with pytest.raises(loop.BadParameters):
        tone.setting(0, 375, 2048)


def test_shifted_tone_starts_on_its_phase():
    from model import tone
    setting = tone.setting()
    assert np.allclose(setting.input(), loop.tone(setting.amplitude, setting.hz, tone.START + setting.samples))
    assert setting.input(0.25)[0] == pytest.approx(setting.amplitude)


def test_held_chopper_deck_ties_chop_en_low(tmp_path):
    from model import tone
    tone.write_run(tmp_path / "held", "header.spice", "cells.spice", tone.setting(), chop=0)
    deck = (tmp_path / "held" / "mod.sp").read_text()
    assert "vchop chop_src 0 0\n" in deck
    assert "wrdata tone_states.txt" in deck
    tone.write_run(tmp_path / "chopped", "header.spice", "cells.spice", tone.setting(), chop=1)
    assert "vchop chop_src 0 pwl" in (tmp_path / "chopped" / "mod.sp").read_text()


def test_model_is_built_beside_runs_and_a_failed_run_fails(tmp_path, monkeypatch):
    import subprocess
    from model import blocks

    monkeypatch.setattr(blocks, "measure", lambda *args: {"made": True})
    monkeypatch.setattr(loop, "from_blocks", lambda params, temp_c: ("model", params, temp_c))
    runs = {}
    for name, command in (("good", "true"), ("bad", "false")):
        folder = tmp_path / name
        folder.mkdir()
        log = open(folder / "ngspice.log", "w")
        runs[folder] = (subprocess.Popen([command], stdout=log), log)
    with pytest.raises(mod_dc.RunFailed, match="in bad"):
        mod_dc.model_beside(runs, tmp_path, "header", "netlist", 27.0)
    assert all(log.closed for _, log in runs.values())

    good = {tmp_path / "good": runs[tmp_path / "good"]}
    good[tmp_path / "good"] = (subprocess.Popen(["true"]), open(tmp_path / "good" / "ngspice.log", "w"))
    params, model = mod_dc.model_beside(good, tmp_path, "header", "netlist", 27.0)
    assert params == {"made": True} and model == ("model", {"made": True}, 27.0)


def test_a_failed_run_fails_away_from_the_model_corner(tmp_path):
    import subprocess
    log = open(tmp_path / "ngspice.log", "w")
    with pytest.raises(mod_dc.RunFailed):
        mod_dc.finish({tmp_path: (subprocess.Popen(["false"], stdout=log), log)})
    assert log.closed


def test_figures_of_a_missing_or_garbled_run_fail(tmp_path):
    from model import measure
    with pytest.raises(measure.BadWaveform):
        mod_dc.transistor_figures(tmp_path, 1.8, 0.0)
    (tmp_path / "mod_dc.txt").write_text("0 1 0 1\n1e-9 1 1e-9 x\n")
    with pytest.raises(measure.BadWaveform):
        mod_dc.transistor_figures(tmp_path, 1.8, 0.0)


def synthetic_tone_run(folder, growth, charge, samples=200, vdd=1.8):
    """mod_dc.txt and tone_states.txt of a loop whose x1 grows by growth[s] across the chop into
    state s and takes charge[s] volts a bit in state s, with the clock and latch of the deck."""
    period = 1 / 512e3
    points = 400
    rng = np.random.default_rng(3)
    bits = rng.choice([-1.0, 1.0], samples)
    time = 10e-6 + np.arange(samples * points) * (2 * period / points)
    sample, within = np.divmod(np.arange(time.size), points)
    within = within * (2 * period / points)
    # clk high in the first half of p1 and of p2, latch from just after the chop to p2
    clk = np.where((within < period / 2) | ((within >= period) & (within < 1.5 * period)), vdd, 0.0)
    latch = np.where((within >= period / 2 + 20e-9) & (within < period + 5e-9), vdd, 0.0)
    dout = np.where(bits[sample] > 0, vdd, 0.0)
    # x1 moves 20 ns after the chop and 100 ns into p2
    start = np.empty(samples)
    x = 0.1
    for n in range(samples):
        start[n] = x
        x = x * (1 + growth[n % 2]) - charge[n % 2] * bits[n]
    chopped = start * (1 + np.array(growth)[np.arange(samples) % 2])
    x1 = np.where(within < period / 2 + 20e-9, start[sample],
                  np.where(within < period + 100e-9, chopped[sample], chopped[sample] - np.array(charge)[sample % 2] * bits[sample]))
    zero = np.zeros(time.size)
    np.savetxt(folder / "mod_dc.txt", np.column_stack([column for wave in (dout, latch, zero, zero, clk) for column in (time, wave)]))
    np.savetxt(folder / "tone_states.txt", np.column_stack([time, latch, time, x1, time, clk]))


def test_chopper_terms_read_growth_and_charge_of_each_state(tmp_path):
    from model import tone
    synthetic_tone_run(tmp_path, growth=(1e-3, 2e-4), charge=(0.2, 0.2002))
    growth, alternating, charge = tone.chopper_terms(tmp_path, 1.8, tone.setting())
    assert growth == pytest.approx(6e-4, rel=1e-3)
    assert alternating == pytest.approx(4e-4, rel=1e-3)
    assert charge == pytest.approx(1e-3, rel=1e-2)


def test_chopper_terms_of_an_ideal_chopper_are_zero(tmp_path):
    from model import tone
    synthetic_tone_run(tmp_path, growth=(0.0, 0.0), charge=(0.2, 0.2))
    assert tone.chopper_terms(tmp_path, 1.8, tone.setting()) == pytest.approx((0, 0, 0), abs=1e-9)
