# ==============================================================================
# tone.py                      model against transistors on a tone
# ==============================================================================
"""Runs the whole modulator on transistors with a tone and prints its in-band
SNDR beside the model's for the same input, length and window.

    python3 -m model.tone

The level (dBFS), frequency (Hz), record length (samples) and chopper
(1 chopping, 0 held in state 0) come from signoff's --at as SIGNOFF_LEVEL,
SIGNOFF_FREQ, SIGNOFF_SAMPLES and SIGNOFF_CHOP; by default -6 dBFS at 375 Hz
over 2048 samples, chopping. The frequency is moved to the nearest bin, so
that the record holds whole periods, and a Hann window keeps the tone to
that bin +- 1. The noise is read over the rest of the band from bin 2 up.
The transistors make no noise in a transient, so the model runs without
noise too, and with its noise over 16 seeds beside them.
"""

import os
import sys
from dataclasses import dataclass

import numpy as np

from model import bench, blocks, loop, measure, mod_dc

START = 8
PHASES = 16
SEEDS = 16
DEFAULT = {"level": -6.0, "freq": 375.0, "samples": 2048, "chop": 1}


@dataclass
class Tone:
    """A tone on a whole bin of a record."""

    level_dbfs: float
    bin: int
    samples: int

    @property
    def hz(self):
        return self.bin * loop.SAMPLE_RATE / self.samples

    @property
    def amplitude(self):
        return loop.VREF * 10.0 ** (self.level_dbfs / 20.0)

    def input(self, phase=0.0):
        """The input from START samples before the record, started a share phase of a period later."""
        n = np.arange(START + self.samples)
        return self.amplitude * np.sin(2.0 * np.pi * (self.hz * n / loop.SAMPLE_RATE + phase))


def setting(level=DEFAULT["level"], freq=DEFAULT["freq"], samples=DEFAULT["samples"]):
    """The tone nearest freq on a record of samples, inside the band and below full scale."""
    samples = int(float(samples))
    band = samples // (2 * loop.OSR)
    tone_bin = int(round(float(freq) * samples / loop.SAMPLE_RATE))
    if samples < 256 or not 2 < tone_bin < band - 1:
        raise loop.BadParameters(f"{freq} Hz over {samples} samples does not lie inside the band")
    if not float(level) < 0:
        raise loop.BadParameters(f"level {level} dBFS is not below full scale")
    return Tone(float(level), tone_bin, samples)


def hann_sndr(bits, tone_bin, osr=loop.OSR):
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


def chopper_terms(folder, vdd, tone, settle=20):
    """x1 across each chop and the charge of each sample, for each chopper state.

    x1 is read just before each chop (in the middle of p1) and at the end of
    p1, when int2 has sampled it. Across a chop, x1 should not move; its move
    is fitted as a share of x1 for each direction of the chop. From the end of
    p1 to the next chop, x1 takes the charge of the input and the DAC; the
    charge is fitted against the bit and the tone (its sine and cosine, so that
    no phase is assumed) for each state, and the difference of the two DAC
    charges is returned relative to their mean. The first settle samples are
    left out. Which state comes first is not known, so the function returns
    the mean growth across a chop, half the difference of the two directions
    and the size of the charge difference, as shares.
    """
    time, (dout, latch, _, _, clk) = measure.read_wrdata(folder / "mod_dc.txt", 5)
    states_time, (_, x1, _) = measure.read_wrdata(folder / "tone_states.txt", 3)
    rises, starts, period = measure.clock_edges(time, clk, latch, vdd)
    starts_p2 = rises[starts][settle:]
    if starts_p2.size < 64:
        raise measure.BadWaveform("too few samples for the chopper terms")
    before_chop = np.interp(starts_p2 - period / 2 - 5e-9, states_time, x1)
    end_p1 = np.interp(starts_p2 - 2e-9, states_time, x1)
    bit = np.where(np.interp(starts_p2 - 2e-9, time, dout) > 0.5 * vdd, 1.0, -1.0)
    phase = 2.0 * np.pi * tone.hz * starts_p2
    state = np.arange(starts_p2.size) % 2

    growth, charge = [], []
    for s in (0, 1):
        here = np.flatnonzero(state == s)
        here = here[here + 1 < starts_p2.size]
        # the chop in the middle of p1 of each sample, into state s
        fit, *_ = np.linalg.lstsq(np.column_stack([before_chop[here], np.ones(here.size)]),
                                  end_p1[here] - before_chop[here], rcond=None)
        growth.append(fit[0])
        # charge of the sample, from the end of p1 to the next chop
        columns = np.column_stack([end_p1[here], bit[here], np.sin(phase[here]), np.cos(phase[here]),
                                   np.ones(here.size)])
        fit, *_ = np.linalg.lstsq(columns, before_chop[here + 1] - end_p1[here], rcond=None)
        charge.append(fit[1])
    return (0.5 * (growth[0] + growth[1]), 0.5 * abs(growth[1] - growth[0]),
            abs(charge[1] - charge[0]) / abs(0.5 * (charge[0] + charge[1])))


def write_run(folder, header, netlist, tone, chop):
    mod_dc.write_run(folder, 0.0, header, netlist)
    deck = (folder / "mod.sp").read_text()
    deck = mod_dc.substitute(deck, r"^\.param samples=.*$", f".param samples={tone.samples + START}")

    # sine from the first sample on, riding on the ramped common mode
    for side, sign in (("p", "+"), ("n", "-")):
        line = (f"bin{side} vin{side}_src 0 v = 0.9*min(time/{{ramp}}, 1) "
                f"{sign} {tone.amplitude / 2}*sin(2*pi*{tone.hz}*max(time - {{ramp + 2*period}}, 0))")
        deck = mod_dc.substitute(deck, rf"^vin{side} vin{side}_src 0 pwl.*$", line)
    if not chop:
        deck = mod_dc.substitute(deck, r"^vchop chop_src 0 .*$", "vchop chop_src 0 0")

    # both integrator outputs beside the decisions, for tracing the loop
    deck = mod_dc.substitute(deck, r"^save v\(dout\) .*$", r"\g<0> v(xmod.out1p) v(xmod.out1n)")
    deck = mod_dc.substitute(deck, r"^run$",
                             "run\nlet x1 = v(xmod.out1p) - v(xmod.out1n)\n"
                             "wrdata tone_states.txt v(xmod.latch) x1 v(clk)")
    (folder / "mod.sp").write_text(deck)


def main():
    folder, header, netlist, vdd, temp_c = mod_dc.environment()
    told = {name: os.environ.get(f"SIGNOFF_{name.upper()}", value) for name, value in DEFAULT.items()}
    tone = setting(told["level"], told["freq"], told["samples"])
    chop = int(float(told["chop"]))
    if chop not in (0, 1):
        raise loop.BadParameters(f"chop = {told['chop']}: 1 chops, 0 holds the chopper")

    run = folder / "mod_tone"
    write_run(run, header, netlist, tone, chop)
    params, model = mod_dc.model_beside({run: mod_dc.start(run)}, folder, header, netlist, temp_c)

    bits, wrong = mod_dc.decisions(run, vdd, tone.samples)
    np.savetxt(run / "bits.txt", bits, fmt="%d")
    bench.save(params, temp_c, folder / "params.json")

    quiet = model.run(tone.input(), noise=False)[0][START:]
    noisy = [hann_sndr(model.run(tone.input(), seed=seed)[0][START:], tone.bin) for seed in range(1, SEEDS + 1)]

    # With few noise bins, one record is one draw of the quantization noise,
    # so the noiseless model is also run at 16 starting phases of the same tone.
    spread = [hann_sndr(model.run(tone.input(phase / PHASES), noise=False)[0][START:], tone.bin)
              for phase in range(PHASES)]

    print(f"tone_hz = {tone.hz:.3f}")
    print(f"level_dbfs = {tone.level_dbfs:.2f}")
    print(f"samples = {tone.samples}")
    print(f"chop = {chop}")
    print(f"wrong_decisions = {wrong}")
    print(f"transistor_sndr_db = {hann_sndr(2 * bits - 1, tone.bin):.2f}")
    print(f"model_sndr_db = {hann_sndr(quiet, tone.bin):.2f}")
    print(f"model_sndr_min_db = {min(spread):.2f}")
    print(f"model_sndr_max_db = {max(spread):.2f}")
    print(f"model_noisy_median_db = {np.median(noisy):.2f}")
    print(f"model_noisy_min_db = {min(noisy):.2f}")
    print(f"model_noisy_max_db = {max(noisy):.2f}")

    # what the model's ideal chopper leaves out, in parts per million
    growth, alternating, charge = chopper_terms(run, vdd, tone)
    print(f"chop_growth_ppm = {growth * 1e6:.1f}")
    print(f"chop_growth_alternating_ppm = {alternating * 1e6:.1f}")
    print(f"state_charge_difference_ppm = {charge * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (mod_dc.RunFailed, blocks.BlockFailed, loop.BadParameters, loop.MissingBlock,
            measure.BadWaveform, ValueError, OSError) as error:
        sys.exit(f"Error: {error}")
