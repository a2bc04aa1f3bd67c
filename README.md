<!-- ========================================================================== -->
<!-- README.md                    Rhoven modulator overview and results        -->
<!-- ========================================================================== -->

# Rhoven

Rhoven is a fully differential, second-order, single-bit switched-capacitor
delta-sigma modulator on SKY130 for the DC to 1 kHz band of a wearable ECG and
respiration front end. It samples at 256 kHz (OSR 128) from a 512 kHz clock,
runs from 1.62 to 1.98 V over -20 to 85 C, and converts up to 0.8 V peak
differential against a 0.8 V bench reference. Its first integrator is
chopper-stabilized: the chopper swaps once per sample in the middle of the hold
phase, input side first, then output side, then the new state, so that the
untrimmed offset stays within ±200 uV.

## 1. Block diagram

    vinp,vinn ─┐        ┌──────────── int1 ────────────┐       ┌─────── int2 ───────┐
               └──► int1_sc ──sum──► ota1 (chop) ──out1─┼──► int2_sc ──► ota2 ──out2┼──► comparator ──► dout
    vrefp,vrefn ──► (Cs, Cdac, Cint)                    │   (Cs2, Cdac2, Cint2)      │        │
                       ▲                                 └────────────▲───────────────┘        │
                       └──────────────── dacdrv ◄─────────────────────┴──────── bit ───────────┘
    clk, chop_en ──► clockgen ── p1 p1d p2 p2d, ch0 ch0d ch1 ch1d, latch ──► all blocks
    ibias 5 uA ──► bias ── vbn vbp vbcn vbcp ──► ota1, ota2

The leaves are xschem schematics in cells/, joined by the hand-written SPICE
wrappers int1, int2 and modulator.

## 2. Results

RESULTS_TABLE

## 3. Use

The sign-off command `signoff` must be installed on the machine; the project
does not carry it. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on signoff/pending.

The two commands are:

| Command | What it does |
|---|---|
| `make sim VIN=0.2` | the whole modulator at typical for 512 samples at a DC input (V, default 0), printing the decimated output and the input-referred offset |
| `make test` | pytest, then `signoff run` on each configuration in signoff/, then signoff/pending |

Other tools used are ngspice, xschem (with a `.xschem` folder in HOME), and
Python 3 with NumPy, SciPy and pytest. `.ci/run` installs the Python packages
in build/venv.

## 4. Tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaves and the SPICE wrappers int1, int2, modulator |
| benches/ | ngspice decks and their post scripts |
| model/ | sinc3 and the bench measurements |
| signoff/ | sign-off configuration, the locked limits, pending list |
| tests/ | pytest cases, planted faults |
| tools/ | the schematic drafting script |
| doc/ | design review record, design notes |
