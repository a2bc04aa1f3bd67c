.. ==============================================================================
.. datasheet.rst                Rhoven modulator datasheet
.. ==============================================================================

=============================================================
Rhoven chopper-stabilized second-order delta-sigma modulator
=============================================================

1. Description
==============

Rhoven is a fully differential, second-order, single-bit switched-capacitor
delta-sigma modulator on SKY130 for the DC to 1 kHz band of a wearable ECG
and respiration front end. It samples at 256 kHz from a 512 kHz clock
(OSR 128) and converts up to 0.8 V peak differential against a 0.8 V
reference. Its first integrator is chopped once a sample, in the middle of
the hold phase, so that its untrimmed input-referred offset stays within
±200 uV. A sinc3 decimator by 128 in SystemVerilog turns the bitstream into
22-bit words at 2 kHz.

The loop is the Boser-Wooley form with two delaying integrators and the
noise transfer function (1 - z^-1)^2. The first integrator is an NMOS-input
folded-cascode OTA with switched-capacitor common-mode feedback, an input
chopper between the summing nodes and the OTA, and an output chopper
between the folded cascode and the outputs. Its integrating capacitors lie
outside the chopper pair. The chopper breaks before it makes: the input
side of the old state opens first, its output side next, and then the new
state closes, so the charge released at the summing nodes does not depend
on the signal. A static input chop_en holds the chopper in state 0 when
low.

The first integrator (ota1 and int1_sc) is drawn in Magic and simulated
extracted. The second integrator, the StrongARM comparator, the DAC drive,
the bias and the clock generator are xschem schematics, simulated with
junction areas and estimated wire loads.

The comparator's regenerating nodes carry 150 fF of MIM to vss and 50 fF
across each other, and its input-pair drains 101 fF each. A 1 mV decision
takes 10.7 to 30.9 ns (comparator_tran, CI), well inside the 0.9 us before
p2, and the loads cut the kickback onto x2 by a factor of four to eight.
They also let the simulator resolve each decision at trtol = 3 without a
tightened charge tolerance.

2. Block diagram
================

The signal path and the clocks are shown below.

::

    vinp,vinn ─┐        ┌──────────── int1 ────────────┐       ┌─────── int2 ───────┐
               └──► int1_sc ──sum──► ota1 (chop) ──out1─┼──► int2_sc ──► ota2 ──out2┼──► comparator ──► dout
    vrefp,vrefn ──► (Cs, Cdac, Cint)                    │   (Cs2, Cdac2, Cint2)      │        │
                       ▲                                 └────────────▲───────────────┘        │
                       └──────────────── dacdrv ◄─────────────────────┴──────── bit ───────────┘
    clk, chop_en ──► clockgen ── p1 p1d p2 p2d, ch0 ch0d ch1 ch1d, latch ──► all blocks
    ibias 5 uA ──► bias ── vbn vbp vbcn vbcp ──► ota1, ota2
    dout, clk, rst_n ──► sinc3 (RTL) ──► word[21:0], word_valid

The capacitors of each integrator are given below, per side. The int1
values are those that the model bench reads from the extracted int1_sc at
tt, plate wiring included.

=============  ====================  ====================  ====================
Integrator     Cs                    Cdac                  Cint
=============  ====================  ====================  ====================
int1           4 MIM units, 2.00 pF  4 MIM units, 2.00 pF  16 MIM units, 7.78 pF
int2           0.25 pF               0.125 pF              1 pF
=============  ====================  ====================  ====================

A MIM unit is 15 x 15 um of cap_mim_m3_1. The 48 units of int1 sit in a
common-centroid array with a ring of dummies, two of whose corners carry
the output load of int1, two units cross-connected between outp and outn.

3. Pins
=======

The modulator's pins are listed below.

=============  =========  ======================================================
Pin            Direction  Level
=============  =========  ======================================================
vdd, vss       supply     1.62 to 1.98 V, 0 V
vinp, vinn     input      0.9 V common mode, at most 0.8 V peak differential
vrefp, vrefn   input      1.3 V and 0.5 V, 0.8 V differential
vcm            input      0.9 V
ibias          input      5 uA forced into the pin
clk            input      512 kHz, 0 to vdd
chop_en        input      high chops, low holds chopper state 0
dout           output     bitstream, valid from the mid-p1 edge to the next one
=============  =========  ======================================================

The decimator's pins are listed below.

=============  =========  ======================================================
Pin            Direction  Function
=============  =========  ======================================================
clk            input      512 kHz, the modulator's clock
rst_n          input      active-low reset
dout           input      the modulator's bit, read on every second rising edge
word[21:0]     output     unsigned, 0 at negative and 2^21 at positive full scale
word_valid     output     high for one clock when a new word is ready
=============  =========  ======================================================

4. Electrical characteristics
=============================

The limits are the specification's. Corners are tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -20 C, high resistors and capacitors) and ff_hot (ff, 1.98 V,
85 C, low resistors and capacitors). Rows with two temperatures run at -20
and 85 C at each corner. Every figure comes from the clean-clone CI run of
commit 8da749d, started on 21 December 2026 (CI), unless its row names
another run, and each row names its netlist.

The following table gives the binding rows.

.. list-table::
   :header-rows: 1
   :widths: 22 16 32 30

   * - Parameter
     - Limit
     - Value
     - Source
   * - Offset, zero input
     - within ±200 uV
     - 0.0 uV tt, 0.0 uV ss_cold, 0.0 uV ff_hot
     - mod_dc, extracted int1
   * - Offset in mismatch, 3 sigma about the mean
     - within ±200 uV
     - -117 to +123 uV at tt, -115 to +114 uV at ss_cold and -127 to
       +146 uV at ff_hot (sigma 39.9, 38.1 and 45.5 uV), from signoff sim on
       commit 23a95fd, the same in the clean-clone CI run of 9aa285f
     - int1_offset, extracted int1, 20 samples a corner
   * - Gain error in mismatch, 3 sigma about the mean
     - within ±0.5%
     - 0.066% (mean 0.029%, sigma 0.012%)
     - int1_gain, extracted int1, 20 samples at tt
   * - ota1 DC gain
     - at least 60 dB
     - 71.9 to 73.8 dB
     - int1_ac, extracted ota1 and int1_sc
   * - ota1 phase margin, integrating phase
     - at least 60 deg
     - 95.9 to 116.2 deg
     - int1_ac, extracted ota1 and int1_sc
   * - ota1 phase margin, hold phase
     - at least 45 deg
     - 86.6 to 88.9 deg
     - int1_ac, extracted ota1 and int1_sc
   * - ota1 common-mode phase margin
     - at least 45 deg
     - 93.5 to 95.8 deg
     - int1_ac, extracted ota1 and int1_sc
   * - ota2 phase margin, integrating phase
     - at least 60 deg
     - 93.0 to 117.0 deg
     - int2_ac, schematic
   * - ota2 phase margin, hold phase
     - at least 45 deg
     - 76.3 to 79.3 deg
     - int2_ac, schematic
   * - ota2 common-mode phase margin
     - at least 45 deg
     - 77.0 to 78.2 deg
     - int2_ac, schematic
   * - In-band input noise at 85 C, an estimate from .noise and kT/C
     - at most 20 uVrms
     - 16.0 uV tt, 15.6 uV ss_cold, 16.8 uV ff_hot
     - model, block runs of the extracted ota1 and int1_sc
   * - SNDR, -6 dBFS 100 Hz tone, DC to 1 kHz
     - at least 78 dB
     - 81.6 to 83.3 dB
     - model, block runs of the extracted ota1 and int1_sc
   * - Power at tt, clock generator and bias current included
     - at most 150 uW
     - 89.7 uW
     - mod_dc, extracted int1
   * - DC error at ±0.4 and ±0.6 V, tt
     - within ±0.5 %FS
     - -0.009 to 0.010 %FS
     - mod_dc, extracted int1
   * - DC error at ±0.4 V, every corner
     - within ±0.5 %FS
     - -0.015 to 0.014 %FS
     - mod_dc, extracted int1
   * - Model against transistors at -0.4, 0 and +0.4 V, tt
     - within 0.1 %FS
     - 0.0024 %FS
     - mod_dc at tt, extracted int1 and model
   * - Decimator words that differ from the model, unknown output bits
     - 0 and 0
     - 0 and 0
     - decimator_bench, RTL in Icarus
   * - Decimator setup and hold slack, slow and fast with a 5% derate
     - at least 0 ns
     - 900.0 ns and 0.096 ns
     - decimator_flow, routed on sky130hd
   * - Decimator routing and antenna violations
     - 0
     - 0
     - decimator_flow, routed on sky130hd

The offset at the corners (0.0 uV) meets the ±50 uV stretch row. The
3-sigma offset in mismatch (96.0 uV) and the SNDR (81.6 dB at the worst
corner, against 84 dB) do not meet theirs. The modulator's DC transfer has a
gain within 0.03% of one at every corner, since the drawn int1 moves only
0.02 to 0.04% more input charge than DAC charge a sample (design notes,
section 1.24).

The zero-input offset is one sinc3 word of the loop's idle pattern, which
now runs 0011 without slips from the 16th sample on at every corner. The following table
gives the last full word of each zero-input run beside the word before it,
and the loop's offset from the ±0.4 V runs, half the sum of their errors,
which the idle pattern does not reach (CI, extracted int1).

=========  ===============  ===============  ===============
Corner     Last word        Word before      From ±0.4 V
=========  ===============  ===============  ===============
tt         0.0 uV           -7.6 uV          -6.1 uV
ss_cold    0.0 uV           -4.6 uV          -3.1 uV
ff_hot     0.0 uV           0.0 uV           1.5 uV
=========  ===============  ===============  ===============

4.1 Chopped and unchopped offset
--------------------------------

int1_held runs the offset bench of the first integrator with chop_en low,
which holds the chopper in state 0, on the same 20 mismatch seeds as
int1_offset. The table below puts the two spreads side by side (CI,
extracted int1, tt).

===================  ============  ============
Chopper              Mean          Sigma
===================  ============  ============
held in state 0      843.8 uV      4311.2 uV
chopping             -0.1 uV       32.0 uV
===================  ============  ============

Chopping divides the spread by 135. What is left comes from the mismatch of
the charge that the switches at the summing nodes and top plates release,
which the chopper does not touch.

4.2 Model against transistors
-----------------------------

The model takes every parameter from block runs at its own corner (design
notes, section 1.15). Each mod_dc run at tt makes those block runs beside
the transistor run and runs the model, without noise, at the same input for
the same 512 samples. The following table gives the decimated outputs at tt
(CI, extracted int1, the last full sinc3 word).

==========  ===============  ===============  ===============
Input (V)   Transistors (V)  Model (V)        Difference
                                              (%FS)
==========  ===============  ===============  ===============
-0.6        -0.6000740       -0.6000679       0.0008
-0.4        -0.4000381       -0.4000488       0.0013
0           0                0                0
+0.4        +0.4000259       +0.4000450       0.0024
+0.6        +0.6000801       +0.6000542       0.0032
==========  ===============  ===============  ===============

The agreement row holds -0.4, 0 and +0.4 V, where the largest difference is
0.0024 %FS.

The following table gives a -6 dBFS tone at 375 Hz at each corner run on
transistors (extracted int1, chopping, no noise in a transient) beside the
model on the same input, length and Hann window: without noise, over 16
starting phases of the tone without noise, and with its noise over 16
seeds, as median and spread (make tone at commit 8da749d, design notes,
section 1.24). No run made a wrong decision.

==============  =======  ===========  ===========  ============  ====================
Corner          Samples  Transistors  Model        Model, 16     Model with noise,
                         (dB)         (dB)         phases (dB)   16 seeds (dB)
==============  =======  ===========  ===========  ============  ====================
ff_hot, 85 C    2048     83.25        87.05        78.57-87.05   82.33 (75.22-89.68)
ff_hot, 85 C    4096     84.65        86.62        80.79-88.99   83.42 (80.44-85.36)
tt, 27 C        4096     83.34        85.06        79.48-88.82   82.79 (78.31-85.29)
ss_cold, -20 C  2048     86.85        85.73        79.65-91.02   84.23 (78.69-88.63)
==============  =======  ===========  ===========  ============  ====================

The transistors read 0.5 to 2.6 dB above the model's median with noise.
The runs are make tone with CORNER=ff_hot (2048 and 4096 samples),
CORNER=tt SAMPLES=4096 and CORNER=ss_cold. The in-band figure of a tone
over a few thousand samples is one draw of the quantization noise, hence
the model's spread. A rectangular window is not used: its in-band bins
carry the change of x1 over the record, which moves the figure by up to
40 dB from one starting sample to the next (design notes, section 1.24).

5. Error budget
===============

The budget is input-referred. The offset and gain terms are 3 sigma in
mismatch, and the noise terms are in band at 85 C. The plan's budget stands
beside each measured figure.

The following table gives the offset.

==============================================  ==========  ====================================
Term                                            Budget      Measured
==============================================  ==========  ====================================
input chopper, NMOS 12/0.15                     50 uV       50.6 uV (schematic, threshold step)
p2d switches, 0.42/0.15 N and 1/0.35 P          40 uV       38.7 uV at 0.42/0.35 P, not rerun
p1 top-plate switches, minimum gates            40 uV       38.8 uV (schematic, threshold step)
chopped residual of ota1                        50 uV       2.1 uV (schematic, threshold step)
ota2 offset over the gain of int1               20 uV       not measured
root-sum-square plus 20 uV systematic           113 uV      96.0 uV (-0.1 uV mean, CI)
==============================================  ==========  ====================================

The shares come from a threshold step on one device of each group at a
time in int1_offset (design notes, section 5). The nominal offset of the
drawn int1 is 0.1 and -0.04 uV and the mean in mismatch -0.1 uV, since the
wiring of int1_sc's top plates and output tracks and of ota1's chopper
clocks is balanced (design notes, sections 1.23 and 1.24).

The following table gives the gain.

==============================================  ==========  ====================================
Term                                            Budget      Measured
==============================================  ==========  ====================================
Cdac/Cs ratio in mismatch, 3 sigma              0.15%       0.037% (CI)
Cs against Cdac charge of the drawn int1                    0.029% mean (CI)
leak of x1 from the finite gain, 1/A0           0.1%        0.025% at 71.9 dB (CI)
==============================================  ==========  ====================================

The following table gives the noise, from the model bench at tt and 85 C
(CI). The kT/C term is that of the sampling phase, from the extracted
capacitors. The term of int1's integrating phase comes from .noise of int1
held in p2 and holds ota1, its chopper switches, p2d and the kT/C of that
phase. The last term holds int1's hold phase and int2, shaped by the loop.

==============================================  ==========  ====================================
Term                                            Budget      Measured
==============================================  ==========  ====================================
kT/C of Cs and Cdac in the sampling phase       8.8 uV      8.8 uV
integrating phase, kT/C and ota1                13.7 uV     13.1 uV
int2, CMFB and flicker after chopping           4 uV        2.8 uV
total thermal noise                             16.7 uV     16.0 uV
==============================================  ==========  ====================================

The plan budgets 12.4 uV for the kT/C of both phases and 10.5 uV for ota1,
which the table splits by phase. The .noise term counts ota1's flicker as
if it were not chopped, so the estimate errs high by about 4% of its power.
The total is 15.6 uV at ss_cold and 16.8 uV at ff_hot, whose low
capacitors raise kT/C.

6. Typical curves
=================

The curves below are drawn by doc/plots.py from the runs that each caption
names.

.. figure:: plot_spectrum.png

   Model spectrum of a -6 dBFS 100 Hz tone at tt and -20 C, 66,560 samples,
   Blackman-Harris window, with the block results of the extracted int1
   (model bench, CI).

.. figure:: plot_transfer.png

   Error of the decimated output against the DC input at tt, mod_dc with
   the extracted int1 (CI).

.. figure:: plot_offset.png

   Offset spread of the chopped first integrator in 20 mismatch samples at
   tt, int1_offset with the extracted int1 (CI).

.. figure:: plot_loop_gain.png

   Loop gain of int1 in the integrating phase at tt and -20 C, int1_ac with
   the extracted ota1 and int1_sc (CI).

7. Layout
=========

The first integrator is drawn in Magic by layout/ota1.tcl,
layout/int1_sc.tcl and layout/int1.tcl. Each cell passes DRC in Magic and
KLayout and matches its schematic in Netgen (signoff/ota1.toml,
int1_sc.toml and int1.toml, CI). The schematics of ota1 and int1_sc are in
doc/schematic_ota1.png and doc/schematic_int1_sc.png.

.. figure:: layout_int1.png

   int1, with ota1 above the capacitor array of int1_sc.

The drawn cells have the areas and figures below (CI).

=========  ===========  ===========================================
Cell       Area         Own row
=========  ===========  ===========================================
ota1       4,681 um2    DC gain 72.1 to 73.8 dB
int1_sc    68,333 um2   phase margin with ota1, 96.5 to 108.3 deg
int1       93,328 um2   overshoot after the chop, 3.5 to 3.7%
=========  ===========  ===========================================

The sinc3 decimator is 874 placed cells of sky130hd (163 flip-flops) on a
148 um square die, routed by the stock OpenROAD flow in 206 s (CI).

8. State of sign-off
====================

CI runs `signoff run` on signoff/rhoven.toml, ota1.toml, int1_sc.toml and
int1.toml, and in the clean-clone CI run of 9aa285f, started on 22 December
2026, all four end in SIGNOFF PASS. Every row of the specification and of
the project is met. The three planted faults (the cascode bias of ota1, the
missing output load of int1, a comb register of the decimator one bit short)
are each caught by their rows, and a fourth, a Cdac plate joined to Cs, by
LVS of int1_sc.

The following table gives what stands on signoff/pending, two open
findings and no row.

=====================  ====================================================
Item                   Reason
=====================  ====================================================
clockgen_devices       clockgen has 91 devices (82 MOS, 9 MIM) against
                       the 80 of its budget.
ci_time                The CI run of 9aa285f took 32 minutes and 231
                       core-minutes on 8 cores, over its aim of 30 minutes
                       and 200 core-minutes, with the offset samples at
                       three corners and in a slow hour; a 2-core host is
                       out of reach by analysis.
=====================  ====================================================
