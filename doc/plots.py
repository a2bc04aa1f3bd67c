# ==============================================================================
# plots.py                     typical curves of the datasheet
# ==============================================================================
"""Draws the datasheet's curves from sign-off run folders.

    python doc/plots.py SPEC_FOLDER [SPEC_FOLDER ...]

Each SPEC_FOLDER is the spec/ folder of a `signoff run` or `signoff sim`.
Each curve is taken from the first folder that holds its bench: mod_dc at
tt, int1_offset in mismatch at tt, int1_ac at tt and -20 C, and the model's
block results at tt (params.json).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, loop  # noqa: E402

OUT = Path(__file__).resolve().parent
SIZE = (5.0, 3.2)


def find(folders, pattern):
    for folder in folders:
        hits = sorted(Path(folder).glob(pattern))
        if hits:
            return hits
    sys.exit(f"Error: no {pattern} in {', '.join(map(str, folders))}")


def figure(path, source):
    """Read name = number lines from a post or run log."""
    found = re.search(rf"^{source} = (\S+)$", Path(path).read_text(), re.M)
    if not found:
        sys.exit(f"Error: {path} prints no {source}")
    return float(found.group(1))


def finish(axes, name):
    axes.grid(True, color="0.85")
    axes.figure.tight_layout()
    axes.figure.savefig(OUT / name, dpi=110)
    print(f"wrote doc/{name}")


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def spectrum(folders):
    params, temp_c = bench.load(find(folders, "model/tt*/params.json")[0])
    model = loop.from_blocks(params, temp_c)
    bits = bench.tone_run(model)[0]
    sndr = loop.sndr_db(bits, bench.TONE_HZ)

    power = np.abs(np.fft.rfft(bits * loop.blackman_harris(bits.size))) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30) - 6.0
    frequency = np.arange(power.size) * loop.SAMPLE_RATE / bits.size

    _, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], power_db[1:], lw=0.6, color="tab:blue")
    axes.axvline(1e3, color="0.4", ls="--", lw=0.8)
    axes.set_xlim(10, loop.SAMPLE_RATE / 2)
    axes.set_ylim(-170, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(f"Model at tt, {temp_c:.0f} C, -6 dBFS 100 Hz: SNDR {sndr:.1f} dB", fontsize=9)
    finish(axes, "plot_spectrum.png")


def transfer(folders):
    logs = find(folders, "mod_dc/tt_vin_*/command.log")
    points = sorted((figure(log, "vout_v"), figure(log, "error_pct_fs"),
                     float(log.parent.name.split("_")[-1])) for log in logs)
    vin = np.array([point[2] for point in points])
    error = np.array([point[1] for point in points])
    _, axes = plt.subplots(figsize=SIZE)
    axes.plot(vin, error, "o-", color="tab:blue")
    axes.axhspan(-0.5, 0.5, color="tab:green", alpha=0.08)
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Decimated output error (%FS)")
    axes.set_title("DC transfer at tt, extracted int1 (mod_dc)", fontsize=9)
    finish(axes, "plot_transfer.png")


def offset_spread(folders):
    logs = find(folders, "int1_offset/tt_sample_*/post.log")
    offsets = np.array([figure(log, "offset_uv") for log in logs])
    _, axes = plt.subplots(figsize=SIZE)
    axes.hist(offsets, bins=np.arange(-100, 101, 10), color="tab:blue", edgecolor="white")
    axes.axvline(offsets.mean(), color="0.3", lw=0.8)
    axes.set_xlabel("Input-referred offset (uV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"int1_offset, {offsets.size} mismatch samples at tt: "
                   f"mean {offsets.mean():.1f} uV, sigma {offsets.std(ddof=1):.1f} uV", fontsize=9)
    finish(axes, "plot_offset.png")


def loop_gain(folders):
    path = find(folders, "int1_ac/tt_temp_-20/int1_loop.txt")[0]
    table = np.loadtxt(path)
    frequency, magnitude, phase = table[:, 0], table[:, 1], table[:, 3]
    phase = np.degrees(np.unwrap(np.radians(phase)))
    phase -= 360 * np.round(phase[0] / 360)
    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    top.semilogx(frequency, magnitude, color="tab:blue")
    top.axhline(0, color="0.4", lw=0.8)
    top.set_ylabel("Loop gain (dB)")
    top.set_title("int1 loop gain in p2 at tt, -20 C, extracted ota1 and int1_sc (int1_ac)", fontsize=9)
    top.grid(True, color="0.85")
    bottom.semilogx(frequency, phase, color="tab:red")
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    finish(bottom, "plot_loop_gain.png")


def main():
    folders = sys.argv[1:]
    if not folders:
        sys.exit("usage: plots.py SPEC_FOLDER [SPEC_FOLDER ...]")
    transfer(folders)
    offset_spread(folders)
    loop_gain(folders)
    spectrum(folders)


if __name__ == "__main__":
    main()
