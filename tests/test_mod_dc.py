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
    u = loop.tone(tone.TONE_V, tone.TONE_HZ, tone.START + tone.SAMPLES)
    bits = loop.ideal_loop().run(u, noise=False)[0][tone.START:]
    assert tone.TONE_HZ == 375.0
    assert 80 < tone.hann_sndr(bits) < 90


def test_hann_sndr_of_a_garbled_record_fails():
    from model import tone
    with pytest.raises(loop.BadParameters):
        tone.hann_sndr([1.0, np.nan] * 1024)


def test_shifted_tone_starts_on_its_phase():
    from model import tone
    assert np.allclose(tone.shifted(0), loop.tone(tone.TONE_V, tone.TONE_HZ, tone.START + tone.SAMPLES))
    assert tone.shifted(4)[0] == pytest.approx(tone.TONE_V)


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
