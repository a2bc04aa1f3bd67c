# ==============================================================================
# mod_dc_post.py               bitstream, sinc3 and power of a mod_dc run
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

SAMPLES = 512
BENCH_CURRENT = 5e-6

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
vin = float(os.environ["SIGNOFF_VIN"])

time, (dout, latch, current, x2, clk) = measure.read_wrdata(folder / "mod_dc.txt", 5)

# last 512 decisions, after start-up
try:
    bits, wrong, ends = measure.last_decisions(time, dout, latch, x2, vdd, SAMPLES)
    points = measure.time_points(time, clk, latch, vdd, start=ends[0])
except measure.BadWaveform as problem:
    sys.exit(f"Error: {problem}")
figures = measure.dc_figures(bits, vin)
glitches = measure.glitches(time, dout, latch, vdd, start=ends[0] - 1e-9)

# ngspice gives the current into the source's positive node
power = measure.average_power(time, -current, vdd, ends[0], ends[-1], BENCH_CURRENT)

print(f"ones = {int(bits.sum())}")
print(f"dout_glitches = {glitches}")
print(f"wrong_decisions = {wrong}")
print(f"vout_v = {figures['vout_v']:.9f}")
print(f"error_uv = {(figures['vout_v'] - vin) * 1e6:.3f}")
print(f"error_pct_fs = {figures['error_pct_fs']:.5f}")
print(f"power_uw = {power * 1e6:.3f}")

# the offset is the output at zero input alone
if vin == 0:
    print(f"offset_uv = {figures['offset_uv']:.3f}")

# solver cost, for the CPU record
print(f"points_per_sample = {points['points_per_sample']:.1f}")
for edge in measure.EDGES:
    print(f"points_{edge} = {points[edge]:.1f}")
