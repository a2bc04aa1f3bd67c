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

Every figure below comes from the schematic netlists of the leaves (no
layout is drawn yet), in the clean-clone CI run of 20 December 2026. Rows
marked open are on signoff/pending.

The following table gives each row of the specification with its figure.

| Row | Limit | Figure | Source | State |
|---|---|---|---|---|
| offset | within ±200 uV | -4.6 uV tt, -12.2 uV ss_cold, -8.4 uV ff_hot | mod_dc, schematic | met |
| offset_mismatch | 3 sigma within ±200 uV | 295 uV (20 samples at tt) | int1_offset, schematic | open |
| gain_error | 3 sigma within ±0.5% | 0.035% (20 samples at tt) | int1_gain, schematic | met |
| ota1_gain | at least 60 dB | 72.4 to 74.2 dB | int1_ac, schematic | met |
| ota1_pm | at least 60 deg | 95.0 to 136.5 deg | int1_ac, schematic | met |
| ota1_pm_hold | at least 45 deg | 83.6 to 88.5 deg | int1_ac, schematic | met |
| ota1_cm_pm | at least 45 deg | 88.3 to 88.7 deg | int1_ac, schematic | met |
| ota2_pm | at least 60 deg | 98.2 to 134.6 deg | int2_ac, schematic | met |
| ota2_pm_hold | at least 45 deg | 72.2 to 75.2 deg | int2_ac, schematic | met |
| ota2_cm_pm | at least 45 deg | 79.1 to 80.4 deg | int2_ac, schematic | met |
| power | at most 150 uW at tt | 88.2 uW | mod_dc, schematic | met |
| function_tt | within ±0.5 %FS at ±0.4, ±0.6 V | -0.018 to 0.014 %FS | mod_dc, schematic | met |
| function | within ±0.5 %FS at ±0.4 V | -0.020 to 0.018 %FS | mod_dc, schematic | met |
| noise | at most 20 uVrms | not run | model, not built | open |
| sndr | at least 78 dB | not run | model, not built | open |
| agreement | within 0.1 %FS | not run | agree, not built | open |
| decimator rows | | not run | decimator, not built | open |

The project adds rows for the clock generator and the comparator, met at
every corner: the p1 to p2 gap is 8.5 to 14.6 ns (at least 5), the chopper
opens its output side 1.7 to 5.7 ns after its input side and closes the new
state 3.6 to 5.1 ns later, no chopper edge occurs while chop_en is low, and
the comparator decides on 1 mV in 0.9 to 1.8 ns. At ss_cold, dout is not yet
settled as latch falls at 4 of 512 decisions (row dout_settled, open).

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
