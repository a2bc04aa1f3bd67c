# ==============================================================================
# int1_post.py                 offset and gain figures of the int1 benches
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

WINDOW = 64
MEAN_LIMIT = 10e-3
HELD_WINDOW = 8
HELD_RESIDUAL_LIMIT = 50e-6
HELD_SWING_LIMIT = 0.3
# x1 is read just before p1 opens, so that the next phase's charge is not in it
EARLY = 20e-9

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
bench = sys.argv[1]


def check_mean(states):
    mean = float(np.mean(states))
    print(f"mean_out1_mv = {mean * 1e3:.4f}")
    if abs(mean) > MEAN_LIMIT:
        sys.exit(f"Error: mean differential out1 is {mean * 1e3:.2f} mV, over {MEAN_LIMIT * 1e3:.0f} mV")


if bench == "offset":
    time, (x1, latch, bit) = measure.read_wrdata(folder / "int1_offset.txt", 3)
    ends = measure.sample_ends(time, latch, vdd, WINDOW + 1) - EARLY
    states = np.interp(ends, time, x1)
    pattern = np.where(np.interp(ends, time, bit) > vdd / 2, 1, -1)[:-1]
    check_mean(states)
    print(f"offset_uv = {measure.integrator_offset(states, pattern) * 1e6:.3f}")

elif bench == "held":
    time, (x1, latch, bit) = measure.read_wrdata(folder / "int1_held.txt", 3)
    ends = measure.sample_ends(time, latch, vdd, HELD_WINDOW + 1) - EARLY
    states = np.interp(ends, time, x1)
    pattern = np.where(np.interp(ends, time, bit) > vdd / 2, 1, -1)[:-1]
    offset, leak, residual = measure.integrator_fit(states, pattern)
    peak = float(np.max(np.abs(states)))
    print(f"peak_out1_mv = {peak * 1e3:.3f}")
    print(f"fit_residual_uv = {residual * 1e6:.3f}")
    if peak > HELD_SWING_LIMIT:
        sys.exit(f"Error: differential out1 reaches {peak * 1e3:.0f} mV, over {HELD_SWING_LIMIT * 1e3:.0f} mV")
    if residual > HELD_RESIDUAL_LIMIT:
        sys.exit(f"Error: fit residual is {residual * 1e6:.1f} uV, over {HELD_RESIDUAL_LIMIT * 1e6:.0f} uV")
    print(f"offset_uv = {offset * 1e6:.3f}")

elif bench == "gain":
    time, (x1, latch, up, down) = measure.read_wrdata(folder / "int1_gain.txt", 4)
    try:
        mean, error = measure.charge_ratio_run(time, x1, latch, up, down, vdd, EARLY)
    except measure.BadWaveform as problem:
        sys.exit(f"Error: {problem}")
    check_mean([mean])
    print(f"gain_error_pct = {error * 100:.5f}")

else:
    sys.exit(f"Error: unknown bench {bench}")
