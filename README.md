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
wrappers int1, int2 and modulator. The first integrator is drawn in Magic:
ota1 and int1_sc are leaves of their own, and int1 places both and draws the
wires between them. Every bench that goes through int1 simulates the
extracted int1, and int1_ac simulates the extracted leaves.

## 2. Results

Every figure below comes from the clean-clone CI run of commit 8da749d,
started on 21 December 2026 (.ci/run, 1199 s on 8 cores and 140.8
core-minutes of CPU), unless its row names another run. The int1,
int1_offset, int1_gain and mod_dc benches simulate the extracted int1, and
int1_ac and the model's block runs the extracted ota1 and int1_sc. The
datasheet, doc/datasheet.rst, gives the figures with their budgets.

The following table gives each row of the specification with its figure.

| Row | Limit | Figure | Source | State |
|---|---|---|---|---|
| offset | within ±200 uV | 0.0 uV tt, 0.0 uV ss_cold, 0.0 uV ff_hot | mod_dc, extracted int1 | met |
| offset_mismatch | 3 sigma within ±200 uV | -117 to +123 uV at tt, -115 to +114 uV at ss_cold, -127 to +146 uV at ff_hot (mean ± 3 sigma; sigma 39.9, 38.1 and 45.5 uV), 20 samples a corner, signoff sim on 23a95fd, the same in the clean-clone CI run of 9aa285f | int1_offset, extracted int1 | met |
| gain_error | 3 sigma within ±0.5% | 0.066% (mean 0.029%, 20 samples at tt) | int1_gain, extracted int1 | met |
| ota1_gain | at least 60 dB | 71.9 to 73.8 dB | int1_ac, extracted leaves | met |
| ota1_pm | at least 60 deg | 95.9 to 116.2 deg | int1_ac, extracted leaves | met |
| ota1_pm_hold | at least 45 deg | 86.6 to 88.9 deg | int1_ac, extracted leaves | met |
| ota1_cm_pm | at least 45 deg | 93.5 to 95.8 deg | int1_ac, extracted leaves | met |
| ota2_pm | at least 60 deg | 93.0 to 117.0 deg | int2_ac, schematic | met |
| ota2_pm_hold | at least 45 deg | 76.3 to 79.3 deg | int2_ac, schematic | met |
| ota2_cm_pm | at least 45 deg | 77.0 to 78.2 deg | int2_ac, schematic | met |
| noise | at most 20 uVrms at 85 C | 15.6 to 16.8 uV (estimate from .noise and kT/C) | model, extracted leaves | met |
| sndr | at least 78 dB | 81.6 to 83.3 dB | model, extracted leaves | met |
| power | at most 150 uW at tt | 89.7 uW | mod_dc, extracted int1 | met |
| function_tt | within ±0.5 %FS at ±0.4, ±0.6 V | -0.009 to 0.010 %FS | mod_dc, extracted int1 | met |
| function | within ±0.5 %FS at ±0.4 V | -0.015 to 0.014 %FS | mod_dc, extracted int1 | met |
| agreement | within 0.1 %FS at -0.4, 0, +0.4 V | 0.0024 %FS | mod_dc at tt, extracted int1 and model | met |
| decimator_failures, decimator_reset | 0 | 0 and 0 | decimator_bench, RTL | met |
| decimator_setup, decimator_hold | at least 0 ns | 900.0 ns and 0.096 ns | decimator_flow, sky130hd | met |
| decimator_route | 0 | 0 | decimator_flow, sky130hd | met |

The stretch rows of offset in mismatch (50 uV) and SNDR (84 dB) are missed,
and the stretch row of offset at the corners is met. offset_mismatch reads
96.0 uV against 140.1 uV in the CI run of b9a0a65: with the wiring of the
drawn int1 balanced its mean fell from 37.8 to -0.1 uV, and its sigma from
34.1 to 32.0 uV (design notes, sections 1.23 and 1.24).

The project adds its own rows, all met in the same run. The
comparator, whose outputs and drains carry MIM loads so that ngspice
resolves its decisions at trtol = 3, decides 1 mV in 10.7 to 30.9 ns, and
no decision of the eleven mod_dc runs or of int2_cm disagrees with the sign
of x2 outside 1 mV, nor is dout unsettled as latch falls. The clock generator keeps a p1 to p2 gap of at least
7.43 ns, ff at 1.62 V included. int2's output common mode stays within
3.7 mV of vcm, ota2 keeps at least 71.0 dB over the swing of x2 at 0.75 of
full scale, and the bias mirrors hold their current within -3.6% and +5.2%
at both temperature ends. The unchopped offset sigma is 4.31 mV against a
chopped sigma of 32.0 uV (int1_held and int1_offset, 20 samples at tt), a
ratio of 135 against the goal of 10. The drawn int1 passes DRC and LVS, and
its overshoot after the chop is 3.5 to 3.7% of x1 before int2 samples
(int1_chop, signoff/int1.toml). The nominal offset of the drawn int1 reads
0.1 and -0.04 uV at tt with the two DAC patterns, within the project's 20 uV
(offset_nominal). The CI run itself met its aim of 30 minutes on 8 cores
and 200 core-minutes in the hour that it ran, with a modulator run at 331 to
339 time points a sample as before, while the same work took 35 minutes in
another hour; ci_time stays open on signoff/pending for the 2-core host
(doc/design_notes.rst, section 4.9).

The DC transfer has a gain within 0.03% of one at every corner: the
extracted int1 moves 0.02 to 0.04% more input charge than DAC charge a
sample. The model takes that ratio from its own run of the int1_gain deck,
and agrees with the transistors within 0.0024 %FS at -0.4, 0 and +0.4 V.
Until commit 311d12e the gain was about 1.002, because ota1's chopped nodes
coupled to the summing nodes and outputs made x1 grow by about 0.1% at each
chop, and int1_gain read 0.23% because it counted the step in which its
input moves (design notes, section 1.24). The zero-input figure is one
sinc3 word of the loop's idle pattern, which runs 0011 without slips at
every corner, and the word before it in the same runs reads -7.6, -4.6 and
0.0 uV. The offset from the ±0.4 V pair, half the sum of the two errors, is
-6.1, -3.1 and 1.5 uV at tt, ss_cold and ff_hot.

The crossings of process, supply and temperature that the locked corners
do not name are run outside CI by `make crossings`. Their results are in
doc/design_notes.rst, section 6.

## 3. Use

The sign-off command `signoff` must be installed on the machine; the project
does not carry it. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on signoff/pending.

The commands are:

| Command | What it does |
|---|---|
| `make sim VIN=0.2` | the whole modulator at typical for 512 samples at a DC input (V, default 0), with the model beside it, printing the decimated outputs of both, the input-referred error (and the offset at zero input) in about 16 minutes on an idle machine |
| `make tone` | the whole modulator on a tone at one corner (`CORNER=tt` by default, or ss_cold or ff_hot), `LEVEL` dBFS (-6), `FREQ` Hz (375, moved to the nearest whole bin) and `SAMPLES` long (2048), `CHOP=0` to hold the chopper, beside the model on the same input and Hann window, over 16 starting phases and with its noise over 16 seeds, with the chopper's terms read from x1 (about 33 core-minutes for 2048 samples and 64 for 4096 at ff_hot on one core) |
| `make test` | pytest, then `signoff run` on each configuration in signoff/, then signoff/pending, with the Python packages in build/venv, which it makes first |
| `make layout` | the drawn cells from their Magic scripts, into build/layout and build/int1 |
| `make pictures` | the layout pictures in doc/ |
| `make schematics` | the ota1 and int1_sc schematics as pictures in doc/ (needs rsvg-convert and ImageMagick) |
| `make plots PLOT_RUNS="..."` | the datasheet's curves in doc/ from sign-off run folders, with matplotlib added to build/venv |
| `make rtl-check` | the decimator's self-checking Icarus bench |
| `make flow` | the decimator through the OpenROAD flow on sky130hd, about 4 minutes |
| `make crossings` | the block benches at the crossings of process, supply and temperature, outside CI |

Other tools used are ngspice, xschem (with a `.xschem` folder in HOME), Magic
and Netgen with the sky130A PDK, KLayout's Python module, Icarus Verilog,
OpenROAD-flow-scripts (FLOW_HOME) with Yosys, and Python 3 with its venv
module. The Makefile installs NumPy, SciPy and pytest from PyPI into
build/venv, and runs pytest, the post scripts and the model from there.

## 4. Tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaves and the SPICE wrappers int1, int2, modulator |
| benches/ | ngspice decks and their post scripts, and the model's block decks in benches/model/ |
| model/ | the loop model, its block runs, the mod_dc and tone commands, sinc3 and the bench measurements |
| rtl/, tb/, flow/ | the sinc3 decimator, its Icarus bench, its OpenROAD configuration and script |
| signoff/ | sign-off configurations, the locked limits, pending list, the sim, tone and crossings sweeps |
| tests/ | pytest cases, planted faults |
| layout/ | Magic scripts of ota1, int1_sc and int1, the layout picture script |
| doc/ | datasheet, design review record, design notes, pictures and the plot script |
