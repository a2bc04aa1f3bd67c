# ==============================================================================
# mod_dc.py                    modulator DC run, and the model at tt
# ==============================================================================
"""Whole modulator on transistors at the DC input of the run, from a supply
ramp, through the plain deck benches/mod_dc.sp.

    python3 -m model.mod_dc

At the typical corner the model is built from its own block runs, made
while ngspice runs, and run at the same input for the same samples without
noise, since the transistors make none in a transient.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import blocks, loop, measure, sinc3

SAMPLES = 512
BENCH_CURRENT = 5e-6
MODEL_CORNER = "tt"
ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mod_dc.sp"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class RunFailed(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

def wrappers():
    """int2 and modulator without their includes, since int1 comes from the netlist."""
    text = []
    for name in ("int2", "modulator"):
        body = (ROOT / "cells" / f"{name}.spice").read_text()
        text.append(re.sub(r"(?m)^\.include .*$", "", body))
    return "\n".join(text)


def substitute(deck, pattern, line):
    deck, count = re.subn(pattern, line, deck, flags=re.M)
    if count != 1:
        raise RunFailed(f"{DECK.name}: {count} lines match {pattern}")
    return deck


def write_run(folder, vin, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.read_text()
    deck = substitute(deck, r"^\.include cells/modulator\.spice$", "")
    deck = substitute(deck, r"^\.param vin=.*$", f".param vin={vin}")
    title, body = deck.split("\n", 1)
    head = f".include {header}\n.include {netlist}\n{wrappers()}\n"
    (folder / "mod.sp").write_text(f"{title}\n{head}{body}")
    (folder / ".spiceinit").write_text(SPICEINIT)


def start(run):
    """ngspice on the run's deck in the background, with its log beside it."""
    log = open(run / "ngspice.log", "w")
    return subprocess.Popen(["ngspice", "-b", "mod.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT), log


def wait(runs):
    for process, log in runs.values():
        process.wait()
        log.close()


def check(runs):
    for run, (process, _) in runs.items():
        if process.returncode != 0:
            raise RunFailed(f"ngspice exited {process.returncode} in {run.name}")


def finish(runs):
    """Waits for every run and fails if any of them failed."""
    wait(runs)
    check(runs)


def model_beside(runs, folder, header, netlist, temp_c):
    """Block results and the model, made while the transistor runs go on.

    runs maps each run folder to what start gave. Fails once all have ended
    if any of them failed.
    """
    try:
        params = blocks.measure(folder / "blocks", header, netlist)
        model = loop.from_blocks(params, temp_c)
    finally:
        wait(runs)
    check(runs)
    return params, model


def decisions(folder, vdd, count):
    """The last count bits of a run and its wrong decisions."""
    time, (dout, latch, _, x2, _) = measure.read_wrdata(folder / "mod_dc.txt", 5)
    bits, wrong, _ = measure.last_decisions(time, dout, latch, x2, vdd, count)
    return bits, wrong


def transistor_figures(folder, vdd, vin):
    """Decimated output, decisions, power and solver cost of a finished run."""
    time, (dout, latch, current, x2, clk) = measure.read_wrdata(folder / "mod_dc.txt", 5)
    bits, wrong, ends = measure.last_decisions(time, dout, latch, x2, vdd, SAMPLES)
    points = measure.time_points(time, clk, latch, vdd, start=ends[0])
    figures = measure.dc_figures(bits, vin)

    # ngspice gives the current into the source's positive node
    power = measure.average_power(time, -current, vdd, ends[0], ends[-1], BENCH_CURRENT)

    figures.update(ones=int(bits.sum()), wrong_decisions=wrong, power_uw=power * 1e6,
                   dout_glitches=measure.glitches(time, dout, latch, vdd, start=ends[0] - 1e-9),
                   points=points)
    return figures


# ------------------------------------------------------------------------------
# Model beside the transistors
# ------------------------------------------------------------------------------

def model_output(model, vin, samples=SAMPLES):
    bits = model.run(np.full(samples, vin), noise=False)[0]
    return sinc3.to_volts(sinc3.last_word(((bits + 1) // 2).astype(int)))


def agreement_pct_fs(transistor, model):
    """|model - transistor| of one decimated output (V), in percent of the 0.8 V full scale."""
    if not (np.isfinite(transistor) and np.isfinite(model)):
        raise ValueError("an output is not finite")
    return abs(model - transistor) / loop.VREF * 100.0


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    """Run folder, header, netlist, vdd and temperature that signoff gives a command bench."""
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def main():
    folder, header, netlist, vdd, temp_c = environment()
    vin = float(os.environ["SIGNOFF_VIN"])
    corner = os.environ["SIGNOFF_CORNER"]

    write_run(folder, vin, header, netlist)
    runs = {folder: start(folder)}
    model = None
    if corner == MODEL_CORNER:
        _, model = model_beside(runs, folder, header, netlist, temp_c)
    else:
        finish(runs)

    figures = transistor_figures(folder, vdd, vin)
    print(f"ones = {figures['ones']}")
    print(f"dout_glitches = {figures['dout_glitches']}")
    print(f"wrong_decisions = {figures['wrong_decisions']}")
    print(f"vout_v = {figures['vout_v']:.9f}")
    print(f"error_uv = {(figures['vout_v'] - vin) * 1e6:.3f}")
    print(f"error_pct_fs = {figures['error_pct_fs']:.5f}")
    print(f"power_uw = {figures['power_uw']:.3f}")

    # the offset is the output at zero input alone
    if vin == 0:
        print(f"offset_uv = {figures['offset_uv']:.3f}")

    if model is not None:
        modelled = model_output(model, vin)
        print(f"model_vout_v = {modelled:.9f}")
        print(f"agreement_pct_fs = {agreement_pct_fs(figures['vout_v'], modelled):.5f}")

    # solver cost, for the CPU record
    points = figures["points"]
    print(f"points_per_sample = {points['points_per_sample']:.1f}")
    for edge in measure.EDGES:
        print(f"points_{edge} = {points[edge]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, blocks.BlockFailed, loop.BadParameters, loop.MissingBlock,
            measure.BadWaveform, sinc3.ShortStream, ValueError, KeyError, OSError) as error:
        sys.exit(f"Error: {error}")
