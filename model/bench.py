# ==============================================================================
# bench.py                     model bench: block runs, noise and SNDR
# ==============================================================================
"""Runs the block simulations at the corner of the run, builds the loop from
them and prints the model's figures.

    python3 -m model.bench

noise_uvrms is an estimate from .noise and kT/C, since ngspice has no
periodic noise analysis. sndr_db is the in-band SNDR of a -6 dBFS 100 Hz
tone over 26 whole periods (66,560 samples) after 1,024 samples of
start-up, with a 4-term Blackman-Harris window and noise seed 1.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

from model import blocks, loop

TONE_HZ = 100.0
TONE_V = 0.5 * loop.VREF
START_UP = 1024
SEED = 1


def save(params, temp_c, path):
    """Block results as JSON, for the datasheet's plots."""
    def plain(value):
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, np.ndarray):
            return value.tolist()
        return float(value) if isinstance(value, np.floating) else value
    path.write_text(json.dumps({"temp_c": temp_c, "blocks": plain(params)}, indent=1))


def load(path):
    record = json.loads(Path(path).read_text())
    return record["blocks"], record["temp_c"]


def noise_terms(model, temp_c):
    """In-band input noise (V rms) of the sampling kT/C, of int1's integrating phase and of the rest."""
    first, second = model.first, model.second
    sampling = loop.sampled_noise_v2(first, 0.0, temp_c)
    alone = loop.Integrator(cs=first.cs, cdac=first.cdac, cint=first.cint, cp=first.cp)
    quiet = loop.Integrator(cs=second.cs, cdac=second.cdac, cint=second.cint, cp=second.cp)
    later = loop.Integrator(cs=second.cs, cdac=second.cdac, cint=second.cint, cp=second.cp,
                            noise_v2=second.noise_v2, hold_noise_v2=second.hold_noise_v2)
    held = loop.Integrator(cs=first.cs, cdac=first.cdac, cint=first.cint, cp=first.cp,
                           hold_noise_v2=first.hold_noise_v2)

    alone.noise_v2 = sampling
    ktc = loop.input_noise_v2(alone, quiet)
    alone.noise_v2 = first.noise_v2 - sampling
    integrating = loop.input_noise_v2(alone, quiet)
    rest = loop.input_noise_v2(held, later)
    return {"noise_ktc_uvrms": np.sqrt(ktc), "noise_int1_p2_uvrms": np.sqrt(integrating),
            "noise_later_uvrms": np.sqrt(rest)}


def tone_run(model, seed=SEED, noise=True):
    """Bits after start-up and both states of the -6 dBFS tone run."""
    count = loop.coherent_count(TONE_HZ, 2**16)
    u = loop.tone(TONE_V, TONE_HZ, START_UP + count)
    bits, x1, x2 = model.run(u, seed=seed, noise=noise)
    return bits[START_UP:], x1, x2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    params = blocks.measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    save(params, temp_c, folder / "params.json")
    model = loop.from_blocks(params, temp_c)

    noise = np.sqrt(loop.input_noise_v2(model.first, model.second))
    terms = noise_terms(model, temp_c)
    bits, x1, x2 = tone_run(model)
    sndr = loop.sndr_db(bits, TONE_HZ)

    # least gain over the swing that the tone uses
    first, second = model.first, model.second
    gain1 = np.interp(np.linspace(x1.min(), x1.max(), 200), first.x, first.gain)
    gain2 = np.interp(np.linspace(x2.min(), x2.max(), 200), second.x, second.gain)
    print(f"a1_gain_min_db = {20 * np.log10(gain1.min()):.2f}")
    print(f"a2_gain_min_db = {20 * np.log10(gain2.min()):.2f}")
    print(f"int1_settled_fs = {first.settled[-1]:.6f}")
    print(f"int2_settled_fs = {second.settled[-1]:.6f}")
    print(f"int1_settled_spread = {np.ptp(first.settled):.6f}")
    print(f"int1_step_ratio_pct = {(params['int1']['step_ratio'] - 1) * 100:.4f}")
    print(f"int1_sample_noise_uv = {np.sqrt(first.noise_v2) * 1e6:.2f}")
    print(f"int1_charge_ratio_pct = {(first.cs / first.cdac - 1) * 100:.4f}")
    print(f"comparator_offset_mv = {model.offset * 1e3:.4f}")
    print(f"x1_peak_v = {np.abs(x1).max():.4f}")
    print(f"x2_peak_v = {np.abs(x2).max():.4f}")
    for name, value in terms.items():
        print(f"{name} = {value * 1e6:.3f}")
    print(f"noise_uvrms = {noise * 1e6:.3f}")
    print(f"sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockFailed, loop.BadParameters, loop.MissingBlock, KeyError, OSError) as error:
        sys.exit(f"Error: {error}")
