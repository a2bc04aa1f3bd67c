# ==============================================================================
# agree.py                     model against transistors at three DC inputs
# ==============================================================================
"""Runs the whole modulator on transistors at -0.4, 0 and +0.4 V side by side,
builds the model from its own block runs at the same corner, runs it at the
same inputs, and prints the largest difference of the decimated outputs.

    python3 -m model.agree

The transistor runs use the deck of mod_dc with 388 samples in place of
516, the fewest that leave one full sinc3 word (384 samples) after the
start-up samples of mod_dc. The model is run without noise, since the
transistors make none in a transient.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import blocks, loop, measure, sinc3

INPUTS = (-0.4, 0.0, 0.4)
SAMPLES = 388
WINDOW = sinc3.MIN_SAMPLES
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


def label(vin):
    if vin == 0:
        return "zero"
    return f"{'n' if vin < 0 else 'p'}{abs(vin):.1f}".replace(".", "p")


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
    deck = substitute(deck, r"^\.param samples=.*$", f".param samples={SAMPLES}")
    title, body = deck.split("\n", 1)
    head = f".include {header}\n.include {netlist}\n{wrappers()}\n"
    (folder / "mod.sp").write_text(f"{title}\n{head}{body}")
    (folder / ".spiceinit").write_text(SPICEINIT)


def start(run):
    """ngspice on the run's deck in the background, with its log beside it."""
    log = open(run / "ngspice.log", "w")
    return subprocess.Popen(["ngspice", "-b", "mod.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT), log


def model_beside(runs, folder, header, netlist, temp_c):
    """Block results and the model, made while the transistor runs go on.

    runs maps each run folder to what start gave. Fails once all have ended
    if any of them failed.
    """
    try:
        params = blocks.measure(folder / "blocks", header, netlist)
        model = loop.from_blocks(params, temp_c)
    finally:
        for process, log in runs.values():
            process.wait()
            log.close()
    for run, (process, _) in runs.items():
        if process.returncode != 0:
            raise RunFailed(f"ngspice exited {process.returncode} in {run.name}")
    return params, model


def decisions(folder, vdd, count):
    """The last count bits of a run and its wrong decisions."""
    time, (dout, latch, _, x2, _) = measure.read_wrdata(folder / "mod_dc.txt", 5)
    bits, wrong, _ = measure.last_decisions(time, dout, latch, x2, vdd, count)
    return bits, wrong


def decimate(folder, vdd):
    bits, wrong = decisions(folder, vdd, WINDOW)
    return sinc3.to_volts(sinc3.last_word(bits)), wrong


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def model_output(model, vin):
    bits = model.run(np.full(SAMPLES, vin), noise=False)[0]
    return sinc3.to_volts(sinc3.last_word(((bits[-WINDOW:] + 1) // 2).astype(int)))


def largest_difference(transistor, model):
    """Largest |model - transistor| over the inputs, in percent of the 0.8 V full scale."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size == 0:
        raise ValueError("one output of each kind for every input")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("an output is not finite")
    return float(np.max(np.abs(model - transistor))) / loop.VREF * 100.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    # three transistor runs side by side
    folders = {vin: folder / f"mod_{label(vin)}" for vin in INPUTS}
    for vin, run in folders.items():
        write_run(run, vin, header, netlist)
    _, model = model_beside({run: start(run) for run in folders.values()}, folder, header, netlist, temp_c)

    transistor, predicted = [], []
    for vin, run in folders.items():
        vout, wrong = decimate(run, vdd)
        modelled = model_output(model, vin)
        transistor.append(vout)
        predicted.append(modelled)
        name = label(vin)
        print(f"transistor_{name}_v = {vout:.7f}")
        print(f"model_{name}_v = {modelled:.7f}")
        print(f"wrong_decisions_{name} = {wrong}")
    print(f"error_pct_fs = {largest_difference(transistor, predicted):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, blocks.BlockFailed, loop.BadParameters, loop.MissingBlock,
            measure.BadWaveform, sinc3.ShortStream, ValueError, OSError) as error:
        sys.exit(f"Error: {error}")
