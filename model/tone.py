# ==============================================================================
# tone.py                      model against transistors on a tone
# ==============================================================================
"""Runs the whole modulator on transistors with a -6 dBFS tone and prints its
in-band SNDR beside the model's for the same input, length and window.

    python3 -m model.tone

2048 samples leave only eight bins of 125 Hz in the 1 kHz band, so the tone
is placed on bin 3 (375 Hz), a whole number of periods, and a Hann window
keeps it to bins 2 to 4. The noise is read in bins 5 to 8. The transistors
make no noise in a transient, so the model runs without noise too, and the
model's figure with its noise is printed beside them.
"""

import sys

import numpy as np

from model import bench, blocks, loop, measure, mod_dc

SAMPLES = 2048
TONE_BIN = 3
TONE_HZ = TONE_BIN * loop.SAMPLE_RATE / SAMPLES
TONE_V = 0.5 * loop.VREF
START = 8
PHASES = 16


def hann_sndr(bits, tone_bin=TONE_BIN, osr=loop.OSR):
    """In-band SNDR with a Hann window, tone on bins tone_bin +- 1, DC bins 0 and 1 left out."""
    bits = np.asarray(bits, dtype=float)
    if bits.size < 256 or not np.all(np.isfinite(bits)):
        raise loop.BadParameters("too few or garbled samples for a spectrum")
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(bits.size) / bits.size)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    band = bits.size // (2 * osr)
    if not 2 < tone_bin < band - 1:
        raise loop.BadParameters("the tone does not lie inside the band")
    signal = power[tone_bin - 1: tone_bin + 2].sum()
    noise = power[2: band + 1].sum() - signal
    return 10.0 * np.log10(signal / noise)


def shifted(phase):
    """The tone started a share phase/PHASES of a period later."""
    n = np.arange(START + SAMPLES)
    return TONE_V * np.sin(2.0 * np.pi * (TONE_HZ * n / loop.SAMPLE_RATE + phase / PHASES))


def write_run(folder, header, netlist):
    mod_dc.write_run(folder, 0.0, header, netlist)
    deck = (folder / "mod.sp").read_text()
    count = SAMPLES + START
    deck = mod_dc.substitute(deck, r"^\.param samples=.*$", f".param samples={count}")

    # sine from the first sample on, riding on the ramped common mode
    for side, sign in (("p", "+"), ("n", "-")):
        line = (f"bin{side} vin{side}_src 0 v = 0.9*min(time/{{ramp}}, 1) "
                f"{sign} {TONE_V / 2}*sin(2*pi*{TONE_HZ}*max(time - {{ramp + 2*period}}, 0))")
        deck = mod_dc.substitute(deck, rf"^vin{side} vin{side}_src 0 pwl.*$", line)
    (folder / "mod.sp").write_text(deck)


def main():
    folder, header, netlist, vdd, temp_c = mod_dc.environment()

    run = folder / "mod_tone"
    write_run(run, header, netlist)
    params, model = mod_dc.model_beside({run: mod_dc.start(run)}, folder, header, netlist, temp_c)

    bits, wrong = mod_dc.decisions(run, vdd, SAMPLES)

    bench.save(params, temp_c, folder / "params.json")
    u = loop.tone(TONE_V, TONE_HZ, START + SAMPLES)
    quiet = model.run(u, noise=False)[0][START:]
    noisy = model.run(u, seed=1)[0][START:]

    # With four noise bins, one record is one draw of the quantization noise,
    # so the model is also run at 16 starting phases of the same tone.
    spread = [hann_sndr(model.run(shifted(phase), noise=False)[0][START:]) for phase in range(PHASES)]

    print(f"tone_hz = {TONE_HZ:.3f}")
    print(f"wrong_decisions = {wrong}")
    print(f"transistor_sndr_db = {hann_sndr(2 * bits - 1):.2f}")
    print(f"model_sndr_db = {hann_sndr(quiet):.2f}")
    print(f"model_sndr_min_db = {min(spread):.2f}")
    print(f"model_sndr_max_db = {max(spread):.2f}")
    print(f"model_noisy_sndr_db = {hann_sndr(noisy):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (mod_dc.RunFailed, blocks.BlockFailed, loop.BadParameters, loop.MissingBlock,
            measure.BadWaveform, ValueError, OSError) as error:
        sys.exit(f"Error: {error}")
