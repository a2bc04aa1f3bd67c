# ==============================================================================
# int2_cm_post.py              wrong decisions of the int2 loop bench
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

# the clock starts two periods after the 10 us supply ramp
START = 10e-6 + 2 / 512e3

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

time, (dout, latch, x2) = measure.read_wrdata(folder / "int2_cm.txt", 3)
print(f"wrong_decisions = {measure.wrong_decisions(time, x2, dout, latch, vdd, start=START)}")
