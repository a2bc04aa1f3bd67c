.. ==============================================================================
.. design_notes.rst             design failures met, with cause and fix
.. ==============================================================================

=====================
Rhoven design notes
=====================

1. Failures and fixes
=====================

Each failure met while building the first cut is kept here with its cause
and its fix. Figures are from schematic netlists unless a note says otherwise.

1.1 bias
--------

Half-current mirrors drawn at half the unit width ran 15 to 40% off, and the
unit sink carried 6.3 uA instead of 5 uA. The cause is the narrow-width
effect of SKY130 devices near 1 um. Every mirror now keeps the unit width and
takes a longer channel for half the current.

The first vbcn diode (W=0.5 L=4) left the unit sink's drain at 0.16 V, in
triode at ss_cold. A longer diode (W=0.5 L=5) at 2.5 uA lifts it to 0.28 to
0.30 V at every corner.

1.2 int1
--------

The first common-mode servo of int1_ac was a floating controlled source on
vbn. Because vbn is a high-impedance node upward, the operating point settled
at vbn = 18 V and cmfb = -31 V. The servo is now a ground-referenced source
that reads v(vbn), with a nodeset near mid-rail.

With a standard-threshold input pair the tail node of ota1 sat at 0.25 V, too
little for the tail sink. The pair is now LVT (nfet_01v8_lvt, 20/1), which
lifts the tail node to 0.35 V.

The tail drawn at W = 5.6 carried 15.7 uA instead of 13.6 uA, since mirror
current does not scale linearly with width near 2 um. The tail and
folding-source widths were trimmed until cmfb sits within 0.4 mV of vbn at tt.

With 1 F injection capacitors the common-mode loop of int1_ac showed numerical
noise from 300 Hz to 100 kHz and an unwrapped phase of -1165 degrees. The
injection capacitors are now 1 mF, which is still far below any loop pole.

1.3 int2
--------

In the first int2_ac deck, results made with ``let`` belonged to the plot of
the first analysis and were lost after the second ``ac``, and ngspice printed
its own error lines. The results are now held in ``set`` variables.

The gate load copied onto the common-mode return node was first guessed at
60 fF. The operating point gives 2 x 51 fF, and with 100 fF the common-mode
phase margin moved from about 76 to 79 degrees.

1.4 clockgen
------------

The chopper-state flop stuck at ss_cold. The slave node sat at 0.68 V,
because the master's output driver (0.42/0.84 um) lost to an L = 1 um keeper
through the transmission gate. All keepers are now L = 2 um, and the driver
is 0.84/1.68 um.

1.5 comparator
--------------

A NAND SR latch on the StrongARM outputs gave 0.73 mV of hysteresis at tt,
because the load that a NAND puts on its input depends on the held bit.
Low-threshold inverters now sit between the StrongARM and a NOR latch, and
the hysteresis is below the 0.026 mV that a slow ramp resolves.

With a 20 ns step cap and default tolerances, comparator_tran decided wrongly
even at 20 mV, because ngspice covered the regeneration in one or two steps.
comparator_tran caps its step at 20 ps. The modulator benches keep the 20 ns
cap, and their DC figures (section 2) show a working loop, but the decisions
on small int2 outputs there may be set by the solver. This is open until
the model's noise figures are compared with a run at trtol = 1.

1.6 Schematic drafting
----------------------

The first version of tools/spice2sch.py wrote nrd=0 nrs=0 on every MOS, which
replaced the kit's default of one square of diffusion resistance. The pm_deg
of int1 moved from 99.69 to 99.20 degrees at tt. The script now keeps the
symbol's defaults unless the draft sets them, and every leaf was redrawn.
clockgen, dacdrv and comparator set nrd=0 nrs=0 on purpose, as drafted.

2. Whole modulator at typical
=============================

FUNCTION_TABLE

3. Offset extraction checks
===========================

The offset of int1 is fitted step by step, with the DAC step and the
finite-gain leak as free terms, so that neither can pose as offset. The
nominal int1_offset runs below are schematic runs at tt with the chopper
running, from the offset_nominal row of signoff/rhoven.toml.

The following table gives the nominal offset for both DAC patterns and both
solver tolerances.

==========  =======  ==========  ============
Pattern     reltol   offset_uv   mean out1
==========  =======  ==========  ============
+--+        1e-3     -1.73       3.44 mV
-++-        1e-3     0.89        -3.43 mV
+--+        1e-4     0.15        3.45 mV
==========  =======  ==========  ============

The two patterns agree within 2.6 uV and both read within ±20 uV. The two
tolerances agree within 1.9 uV, inside the 10 uV that the offset rows can
bear. The run at reltol 1e-4 took 1178 s on one thread against about 420 s at
1e-3, so the benches keep the default tolerance.

4. CPU time
===========

CPU_TABLE
