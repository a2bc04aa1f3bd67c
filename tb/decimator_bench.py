# ==============================================================================
# decimator_bench.py           sinc3 RTL against the Python sinc3 in Icarus
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sinc3  # noqa: E402

SOURCES = ["rtl/sinc3.sv", "tb/sinc3_tb.sv"]
RESET = 2
RESET_ENTRIES = 2
MID_RESET_ENTRIES = 3
SHORT = 512
LONG = 4096
SINE_AMPLITUDE = 0.5
SINE_PERIOD = 1024
SUMMARY = re.compile(r"^summary checked=(\d+) received=(\d+) failures=(\d+) unknown_outputs=(\d+)$")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Stimuli
# ------------------------------------------------------------------------------

def loop_bits(count, amplitude=SINE_AMPLITUDE, period=SINE_PERIOD):
    """Bits of the ideal second-order loop for a sine, 1 for v = +1."""
    x1 = x2 = 0.0
    bits = np.empty(count, dtype=np.int64)
    for n in range(count):
        u = amplitude * math.sin(2 * math.pi * n / period)
        v = 1.0 if x2 >= 0 else -1.0
        x1, x2 = x1 + 0.25 * (u - v), x2 + 0.5 * x1 - 0.25 * v
        bits[n] = 1 if v > 0 else 0
    return bits


def cases():
    """Stimulus entries and expected words of each case."""
    reset = [RESET] * RESET_ENTRIES
    ones = np.ones(SHORT, dtype=np.int64)
    zeros = np.zeros(SHORT, dtype=np.int64)
    alternating = np.resize([1, 0], SHORT)
    sine = loop_bits(LONG)

    # reset 700 samples in, part way through the sixth word
    before = sine[:700]
    after = ones
    mid_reset = reset + list(before) + [RESET] * MID_RESET_ENTRIES + list(after)

    return {
        "constant_one": (reset + list(ones), sinc3.words(ones)),
        "constant_zero": (reset + list(zeros), sinc3.words(zeros)),
        "alternating": (reset + list(alternating), sinc3.words(alternating)),
        "sine": (reset + list(sine), sinc3.words(sine)),
        "mid_reset": (mid_reset, np.concatenate([sinc3.words(before), sinc3.words(after)])),
    }


def write_lines(path, values):
    path.write_text("".join(f"{int(value)}\n" for value in values))


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def parse_summary(text):
    """(checked, received, failures, unknown_outputs) from the testbench output."""
    found = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"{len(found)} summary lines in the testbench output, 1 expected")
    return tuple(int(value) for value in found[0].groups())


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sinc3_tb.vvp"

    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + SOURCES, folder / "iverilog.log")
    if not image.is_file():
        raise BenchError("iverilog wrote no image")

    failures = 0
    unknown_outputs = 0
    for name, (stimulus, words) in cases().items():
        stimulus_path = folder / f"{name}.stim"
        expected_path = folder / f"{name}.words"
        write_lines(stimulus_path, stimulus)
        write_lines(expected_path, words)

        output = run(["vvp", "-n", str(image), f"+stimulus={stimulus_path}", f"+expected={expected_path}"],
                     folder / f"{name}.log")
        checked, received, case_failures, case_unknown = parse_summary(output)
        if checked != len(words):
            raise BenchError(f"{name}: the testbench read {checked} words of {len(words)}")
        print(f"# {name}: {received} of {checked} words, {case_failures} failures, "
              f"{case_unknown} unknown output bits", file=sys.stderr)
        failures += case_failures
        unknown_outputs += case_unknown

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError) as error:
        sys.exit(f"Error: {error}")
