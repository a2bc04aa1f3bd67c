# ==============================================================================
# test_blocks.py               known-answer cases of the block-run readers
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import blocks

CASES = Path(__file__).parent / "cases"
UNIT = 100e-15
QUIET_LOG = "sump_error_mv = 0\nsumn_error_mv = 0\ncm_error_mv = 0\n"
TEST_CELLS = {
    "cell":      "sc_test",
    "ota":       "ota_test",
    "sum":       ("sump", "sumn"),
    "top":       ("topp", "topn"),
    "sample":    ("csbp", "csbn"),
    "dac":       ("cdbp", "cdbn"),
    "out":       ("outn", "outp"),
    "ota_input": ("inp", "inn"),
}


def write_wrdata(path, scale, vectors):
    """A file as ngspice's wrdata writes it, the scale before every vector."""
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


# ------------------------------------------------------------------------------
# Netlist capacitors
# ------------------------------------------------------------------------------

def test_capacitors_of_a_known_netlist():
    text = (CASES / "blocks_cells.spice").read_text()
    caps = blocks.integrator_capacitors(text, TEST_CELLS, {(10.0, 10.0): UNIT})
    femtofarads = {key: value * 1e15 for key, value in caps.items()}
    assert femtofarads == pytest.approx({"cs": 208.0, "cdac": 200.0, "cint": 402.0, "cp": 80.0}, rel=1e-9)


def test_mim_sizes_skip_dummies_and_read_both_spellings():
    caps = blocks.capacitors(blocks.subckt_lines((CASES / "blocks_cells.spice").read_text(), "sc_test"))
    assert blocks.mim_sizes(caps) == [(10.0, 10.0)]
    assert sum(count for a, b, value, count in caps if isinstance(value, tuple) and a != b) == 16


def test_a_unit_without_a_value_fails():
    text = (CASES / "blocks_cells.spice").read_text()
    with pytest.raises(blocks.BlockFailed):
        blocks.integrator_capacitors(text, TEST_CELLS, {(15.0, 15.0): UNIT})


def test_a_missing_subcircuit_fails():
    text = (CASES / "blocks_cells.spice").read_text()
    with pytest.raises(blocks.BlockFailed):
        blocks.integrator_capacitors(text, dict(TEST_CELLS, ota="ota1"), {(10.0, 10.0): UNIT})


def test_spice_numbers():
    assert blocks.spice_number("5f") == pytest.approx(5e-15, rel=1e-12, abs=0)
    assert blocks.spice_number("1.6312e-13") == pytest.approx(1.6312e-13, rel=1e-12, abs=0)
    assert blocks.spice_number("2MEG") == pytest.approx(2e6, rel=1e-12, abs=0)
    assert blocks.spice_number("0.3pF") == pytest.approx(0.3e-12, rel=1e-12, abs=0)
    assert blocks.spice_number("1m") == pytest.approx(1e-3, rel=1e-12, abs=0)
    assert blocks.spice_number("2.5u") == pytest.approx(2.5e-6, rel=1e-12, abs=0)
    with pytest.raises(blocks.BlockFailed):
        blocks.spice_number("W")


# ------------------------------------------------------------------------------
# Gain over the swing
# ------------------------------------------------------------------------------

def test_gain_of_a_linear_transfer():
    x = np.arange(-1.4, 1.4 + 1e-9, 0.025)
    assert blocks.transfer_gain(x, x / 2000) == pytest.approx(np.full(x.size, 2000.0), rel=1e-9)


def test_gain_of_a_cubic_transfer():
    x = np.arange(-1.4, 1.4 + 1e-9, 0.025)
    a0, cubic = 2000.0, 0.005
    gain = blocks.transfer_gain(x, x / a0 + cubic * x ** 3)
    assert gain == pytest.approx(1 / (1 / a0 + 3 * cubic * x ** 2), rel=0.02)
    assert gain[np.argmin(np.abs(x))] == pytest.approx(a0, rel=0.01)


def test_swing_ends_at_the_gain_floor():
    x = np.arange(-1.4, 1.4 + 1e-9, 0.025)
    gain = blocks.transfer_gain(x, x / 3000 + 0.0225 * x ** 3)
    kept = blocks.usable_swing(x, gain)
    assert x[kept][0] == pytest.approx(-1.2)
    assert x[kept][-1] == pytest.approx(1.2)
    assert np.all(20 * np.log10(gain[kept]) >= 20)


def test_a_sweep_short_of_the_swing_fails():
    x = np.arange(-1.0, 1.0 + 1e-9, 0.025)
    with pytest.raises(blocks.BlockFailed):
        blocks.usable_swing(x, blocks.transfer_gain(x, x / 3000))


def test_a_falling_transfer_fails():
    x = np.arange(-1.4, 1.4 + 1e-9, 0.025)
    with pytest.raises(blocks.BlockFailed):
        blocks.transfer_gain(x, -x / 3000)


def test_dc_file_gives_its_gain_and_errors(tmp_path):
    x = np.arange(-1.4, 1.4 + 1e-9, 0.025)
    sweep = x.copy()
    path = write_wrdata(tmp_path / "dc.txt", sweep,
                        [x, x / 2000, np.full(x.size, 2e-3), np.full(x.size, -3e-3), -x * 1e-3])
    log = "sump_error_mv = 0.4\nsumn_error_mv = -0.6\ncm_error_mv = 0.05\n"
    result = blocks.read_dc_sweep(log, path, "dc")
    assert result["gain"] == pytest.approx(np.full(x.size, 2000.0), rel=1e-9)
    assert result["x"][[0, -1]] == pytest.approx([-1.4, 1.4])
    assert blocks.worst(result["sum_error_mv"]) == pytest.approx(3.0)
    assert blocks.worst(result["cm_error_mv"]) == pytest.approx(1.4)


def test_garbled_or_missing_dc_file_fails(tmp_path):
    log = "sump_error_mv = 0.4\nsumn_error_mv = -0.6\ncm_error_mv = 0.05\n"
    with pytest.raises(blocks.BlockFailed):
        blocks.read_dc_sweep(log, CASES / "blocks_garbled_dc.txt", "dc")
    with pytest.raises(blocks.BlockFailed):
        blocks.read_dc_sweep(log, tmp_path / "absent.txt", "dc")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_step_log_gives_its_settled_fraction():
    step = blocks.read_step((CASES / "blocks_step.log").read_text(), "step", -1)
    fraction, ideal = blocks.settled_fraction(step["x_start"], step["x_end"], step["u_held"],
                                              step["ref_held"], step["dac"], 2e-12, 2e-12, 8e-12)
    assert ideal == pytest.approx(0.4)
    assert fraction == pytest.approx(0.399 / 0.4)


def test_dac_sign_sets_the_step():
    fraction, ideal = blocks.settled_fraction(0.0, 0.1, 0.8, 0.8, 1, 2e-12, 1e-12, 8e-12)
    assert ideal == pytest.approx(0.1)
    assert fraction == pytest.approx(1.0)
    with pytest.raises(blocks.BlockFailed):
        blocks.settled_fraction(0.0, 0.1, 0.8, 0.8, 1, 2e-12, 2e-12, 8e-12)


def test_step_log_without_a_figure_fails():
    text = (CASES / "blocks_step.log").read_text().replace("x_end", "x_stop")
    with pytest.raises(blocks.BlockFailed):
        blocks.read_step(text, "step", -1)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def single_pole(tmp_path, corner, density, gain):
    frequency = np.logspace(0, 11, 221)
    shape = 1 / np.sqrt(1 + (frequency / corner) ** 2)
    return write_wrdata(tmp_path / "noise.txt", frequency, [density * shape, gain * shape])


def test_noise_file_gives_its_variance_and_bandwidth(tmp_path):
    corner, density = 2e6, 50e-9
    path = single_pole(tmp_path, corner, density, 1.5)
    log = "sump_error_mv = 0.1\nsumn_error_mv = 0.1\ncm_error_mv = 0.1\n"
    result = blocks.read_noise(log, path, "noise")
    exact = density ** 2 * corner * (math.atan(1e11 / corner) - math.atan(1 / corner))
    assert result["variance"] == pytest.approx(exact, rel=0.01, abs=0)
    assert result["bandwidth"] == pytest.approx(corner * math.atan(math.sqrt(99)), rel=0.02)


def test_noise_still_rising_at_the_top_fails(tmp_path):
    frequency = np.logspace(0, 11, 221)
    flat = np.full(frequency.size, 1e-9)
    path = write_wrdata(tmp_path / "noise.txt", frequency, [flat, np.ones(frequency.size)])
    with pytest.raises(blocks.BlockFailed):
        blocks.read_noise(QUIET_LOG, path, "noise")


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(blocks.BlockFailed):
        blocks.read_noise(QUIET_LOG, tmp_path / "absent.txt", "noise")


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def test_comparator_log_gives_offset_and_hysteresis():
    text = (CASES / "blocks_comparator.log").read_text()
    offset, hysteresis = blocks.read_comparator(text, "comparator", 41)
    assert offset == pytest.approx(-50e-6, abs=1e-9)
    assert hysteresis == pytest.approx(400e-6, abs=1e-9)


def test_sign_swapped_comparator_fails():
    lines = []
    for line in (CASES / "blocks_comparator.log").read_text().splitlines():
        if line.startswith("decision"):
            words = line.split()
            words[3] = "3.2e-06" if float(words[3]) > 0.9 else "1.79999"
            line = " ".join(words)
        lines.append(line)
    with pytest.raises(blocks.BlockFailed):
        blocks.read_comparator("\n".join(lines), "comparator", 41)


def test_undecided_or_short_comparator_log_fails():
    text = (CASES / "blocks_comparator.log").read_text()
    undecided = re.sub(r"^(decision 30 \S+) \S+$", r"\1 0.9", text, flags=re.MULTILINE)
    assert undecided != text
    with pytest.raises(blocks.BlockFailed):
        blocks.read_comparator(undecided, "comparator", 41)
    with pytest.raises(blocks.BlockFailed):
        blocks.read_comparator(text, "comparator", 43)


# ------------------------------------------------------------------------------
# Logs and worst cases
# ------------------------------------------------------------------------------

def test_log_errors_and_failed_measures_fail():
    assert blocks.check_log((CASES / "blocks_step.log").read_text(), "step")
    with pytest.raises(blocks.BlockFailed):
        blocks.check_log("Error: no such vector x\n", "deck")
    with pytest.raises(blocks.BlockFailed):
        blocks.check_log(" meas tran x_end find x at=2.25e-06 failed!\n", "deck")
    with pytest.raises(blocks.BlockFailed):
        blocks.check_log("doAnalyses: Too many iterations without convergence\n", "deck")


def test_figure_that_is_not_a_number_fails():
    with pytest.raises(blocks.BlockFailed):
        blocks.read_figures("x_end = nan\n", ["x_end"], "deck")


def test_worst_in_both_orders():
    assert blocks.worst([3.0, -5.0]) == 5.0
    assert blocks.worst([-5.0, 3.0]) == 5.0


def test_steps_come_out_rising_with_their_shares():
    caps = {"cs": 2e-12, "cdac": 2e-12, "cint": 8e-12, "cp": 0.2e-12}
    dc = {"x": np.array([-1.0, 0.0, 1.0]), "gain": np.full(3, 1e3), "vin": np.array([-1e-3, 0.0, 1e-3])}
    steps = [{"x_start": -0.2, "x_end": 0.198, "u_held": 0.8, "ref_held": 0.8, "dac": -1},
             {"x_start": -0.05, "x_end": 0.05, "u_held": -0.4, "ref_held": 0.8, "dac": -1}]
    noise = {"variance": 1e-8, "bandwidth": 5e6}
    result = blocks.integrator_parameters(caps, dc, steps, noise, noise)
    assert result["steps"] == pytest.approx([0.4, 1.6])
    # two steps fit the two charge gains exactly, 0.99333 for the input and
    # 0.99667 for the DAC, so both shares are the DAC's gain
    assert result["step_ratio"] == pytest.approx(0.298 / 0.3 / (0.199333 / 0.2), rel=1e-4)
    assert result["settled"] == pytest.approx([0.996667, 0.996667], rel=1e-5)


def step_run(u, gain_in, gain_dac, cs=2e-12, cdac=2e-12, cint=8e-12, ref=0.8, dac=-1, x_start=-0.1):
    moved = gain_in * cs * u / cint - gain_dac * dac * cdac * ref / cint
    return {"x_start": x_start, "x_end": x_start + moved, "u_held": u, "ref_held": ref, "dac": dac}


def test_input_and_dac_gains_are_told_apart():
    steps = [step_run(u, 0.998, 1.0002) for u in (0.8, 0.0, -0.4)]
    gain_in, gain_dac = blocks.charge_gains(steps, 2e-12, 2e-12, 8e-12)
    assert gain_in == pytest.approx(0.998)
    assert gain_dac == pytest.approx(1.0002)


def test_unequal_charge_gains_leave_the_shares_flat():
    caps = {"cs": 2e-12, "cdac": 2e-12, "cint": 8e-12, "cp": 0.2e-12}
    dc = {"x": np.array([-1.0, 0.0, 1.0]), "gain": np.full(3, 1e3), "vin": np.array([-1e-3, 0.0, 1e-3])}
    noise = {"variance": 1e-8, "bandwidth": 5e6}
    steps = [step_run(u, 0.998, 1.0002) for u in (0.8, 0.0, -0.4)]
    result = blocks.integrator_parameters(caps, dc, steps, noise, noise)
    assert result["settled"] == pytest.approx([1.0002] * 3)
    assert result["step_ratio"] == pytest.approx(0.998 / 1.0002)


def test_steps_that_hold_one_charge_ratio_fail():
    steps = [step_run(u, 1.0, 1.0) for u in (0.8, 0.8)]
    with pytest.raises(blocks.BlockFailed):
        blocks.charge_gains(steps, 2e-12, 2e-12, 8e-12)


def ramp_decisions(rise_trip, fall_trip, toggles=()):
    level = np.concatenate([np.linspace(-1e-3, 1e-3, 101), np.linspace(1e-3, -1e-3, 101)[1:]])
    decision = np.where(np.arange(level.size) <= 100, level > rise_trip, level > fall_trip).astype(int)
    for index in toggles:
        decision[index] = 1 - decision[index]
    return level, decision


def test_comparator_chatter_near_the_trip_is_taken_whole():
    # trips at +30 uV on the rise and -10 uV on the fall, two stray bits beside the rise
    level, decision = ramp_decisions(30e-6, -10e-6, toggles=(51, 52))
    offset, hysteresis = blocks.comparator_figures(level, decision)
    assert offset == pytest.approx(-10e-6, abs=1e-9)
    assert hysteresis == pytest.approx(40e-6, abs=1e-9)


def test_comparator_chatter_over_a_wide_band_fails():
    level, decision = ramp_decisions(0.0, 0.0, toggles=(20,))
    with pytest.raises(blocks.BlockFailed):
        blocks.comparator_figures(level, decision)
