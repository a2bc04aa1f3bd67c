# ==============================================================================
# test_agree.py                known-answer cases of the agreement figure
# ==============================================================================

import numpy as np
import pytest

from model import agree, loop


def test_largest_difference_in_percent_of_full_scale():
    # 0.8 mV off at +0.4 V is 0.1 %FS
    assert agree.largest_difference([-0.4, 0.0, 0.4], [-0.4002, 0.0, 0.4008]) == pytest.approx(0.1)


def test_largest_difference_is_found_in_either_order():
    small, large = [0.0, 0.4], [0.0001, 0.3996]
    assert agree.largest_difference(small, large) == pytest.approx(0.05)
    assert agree.largest_difference(small[::-1], large[::-1]) == pytest.approx(0.05)


def test_sign_of_the_difference_does_not_count():
    assert agree.largest_difference([0.4], [0.4008]) == agree.largest_difference([0.4008], [0.4])


def test_missing_or_garbled_outputs_fail():
    with pytest.raises(ValueError):
        agree.largest_difference([0.0, 0.4], [0.0])
    with pytest.raises(ValueError):
        agree.largest_difference([0.0, np.nan], [0.0, 0.4])
    with pytest.raises(ValueError):
        agree.largest_difference([], [])


def test_model_output_of_the_ideal_loop_reads_its_input():
    model = loop.ideal_loop()
    assert agree.model_output(model, 0.4) == pytest.approx(0.4, abs=2e-3)
    assert agree.model_output(model, -0.4) == pytest.approx(-0.4, abs=2e-3)


def test_labels_name_the_sign():
    assert [agree.label(vin) for vin in agree.INPUTS] == ["n0p4", "zero", "p0p4"]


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
    with pytest.raises(agree.RunFailed, match="in bad"):
        agree.model_beside(runs, tmp_path, "header", "netlist", 27.0)
    assert all(log.closed for _, log in runs.values())

    good = {tmp_path / "good": runs[tmp_path / "good"]}
    good[tmp_path / "good"] = (subprocess.Popen(["true"]), open(tmp_path / "good" / "ngspice.log", "w"))
    params, model = agree.model_beside(good, tmp_path, "header", "netlist", 27.0)
    assert params == {"made": True} and model == ("model", {"made": True}, 27.0)
