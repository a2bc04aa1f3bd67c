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

bias is simulated at both temperature ends of every corner by bias_op. The
bench loads each output with a cascoded unit mirror whose drain sits at vcm
or 0.4 V from a rail, and reads the currents at the end of a 40 us
transient. The unit current stays within -3.6% and +5.2% of 2.5 uA, and at
most 0.34% of it is lost at the range edge. No change was needed.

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
injection capacitors are now 1 mF, still a short circuit beside the 1 TH
inductors from 1 Hz, where the sweep starts.

1.3 int2
--------

In the first int2_ac deck, results made with ``let`` belonged to the plot of
the first analysis and were lost after the second ``ac``, and ngspice printed
its own error lines. The results are now held in ``set`` variables.

The gate load copied onto the common-mode return node was first guessed at
60 fF. The operating point gives 2 x 51 fF, and with 100 fF the common-mode
phase margin moved from about 76 to 79 degrees.

The output range of ota2 is simulated by int2_swing, a DC sweep in the
arrangement of int2_ac. Sources in the DC feedback path set the
differential output, and the common-mode servo holds the output common
mode 10 mV above or below vcm. A 1 Hz AC point gives the gain at each step.
With the first cut's capacitors x2 peaks at 0.70 V differential at 0.75 of
full scale, so one output must reach 1.26 V. At ss_cold ota2 kept 53.1 dB
there at -20 C, and 44.7 dB at 85 C, where the range ends at 1.20 V. A
wider range would need a lower PMOS cascode bias, which ota1 shares. Cs2 and
Cdac2 were therefore halved to 0.25 pF and 0.125 pF. This halves x2 and
leaves the loop's transfer unchanged, because the comparator reads only the
sign of x2. The least gain over the swing is now 70.3 dB. Cdac2 is one MIM
capacitor of 11 x 5.425 um, half of an 11 x 11 um unit once the PDK's
0.15 um edge growth is counted.

In a clocked transient (int2_cm) the first cut's output common mode sat
+3.6 mV from vcm at tt, +7.4 mV at ss_cold and -11.4 mV at ff_hot as the
comparator read it. The folding sources and the tail of ota2 (L = 2 um)
were scaled by channel length from the bias diodes (L = 3.65 and 4.5 um),
so the cmfb voltage at which ota2 balances sat 4.4 mV above vbn at -20 C
and 8.7 mV below it at 85 C. The sources and the tail are now two fingers
of the bias units at the units' own length, which holds cmfb within 2.1 mV
of vbn at every corner and both temperature ends. The sources are 11.75 um
wide, not 12 um, because at 12 um cmfb sat 3.5 to 5.5 mV high.

The switch that joins the refresh capacitor to cmfb released its channel
charge onto the sense capacitors as p2 ended, which shifted the output
common mode for the whole of p1 (8.9 mV at sf, 1.62 V and -20 C). The sense
capacitors are now 100 fF and the refresh capacitors 50 fF, the switches on
the cmfb side are NMOS alone (their nodes sit at 0.73 to 0.82 V), and the
switch to cmfb opens on p2d, before the output side. The error is now
0.8 to 4.7 mV at every corner and crossing.

int2_cm reads the common mode 5 ns before latch rises, because the
StrongARM's kickback pulled it down by up to 67 mV while latch was high.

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
the model's noise figures are compared with a run at trtol = 1. Section 1.9
gives the settings that now make the loop benches decide correctly, and
comparator_tran runs under them.

1.6 int1 benches
----------------

In the first CI run, 2 of 20 mismatch samples of int1_offset and int1_gain
failed their run with a mean out1 of about 200 mV. The DAC pattern counter
stepped on latch and had already counted a p2 that the clock generator gave
while the supply ramped, so the pattern started one DAC step away from the
integrator's start. The counter now counts the end of each p2, is held in
reset until the first clock edge, and both bit lines stay low until then, so
that no DAC charge moves while the clocks start. A 60 us rerun of sample 10
gives states of 1.5, -200.6, 1.6 and 199.3 mV, a mean near zero.

1.7 Bit read point and dout glitch
----------------------------------

The mod_dc post script first read dout as latch fell. At ss_cold with zero
input, dout flips for about 12 ns just before latch falls at 4 of 512
decisions, and once at +0.4 V, so the run failed with dout between the rails.
dout returns to the decided bit as latch falls, before the DAC selects close,
so the loop integrates the right bit. The post script now reads the bit a
quarter sample after latch falls, where p2 uses it, and counts the decisions
at which the value as latch falls differs. The count is held to zero by the
project row dout_settled, which is open at ss_cold. The cause is not found
yet. The glitch starts at the clock edge that opens p1, while the StrongARM is
still in its evaluation phase, which points to a decision that was not fully
regenerated under the 20 ns time step cap. With the solver settings of section 1.9 no
glitch occurs at ss_cold in 512 decisions at zero input, so the cause was
the solver's step over the regeneration, the same as for the wrong
decisions.

1.8 Schematic drafting
----------------------

The first version of the drafting script, since removed from the tree,
wrote nrd=0 nrs=0 on every MOS, which replaced the kit's default of one
square of diffusion resistance. The pm_deg
of int1 moved from 99.69 to 99.20 degrees at tt. The script now keeps the
symbol's defaults unless the draft sets them, and every leaf was redrawn.
clockgen, dacdrv and comparator set nrd=0 nrs=0 on purpose, as drafted.

1.9 Comparator decisions in loop runs
-------------------------------------

In whole-modulator runs of 24 to 48 samples, 8 or 9 of 44 decisions at
every corner disagreed with the sign of x2 as latch rose, at 16 to 164 mV
of x2, and both StrongARM outputs stayed near mid-rail for the whole phase.
The cause is the charge tolerance of ngspice's truncation-error test. The
step is accepted when the error is below the larger of reltol times the
node charge and chgtol, which is 1e-14 C by default. The latch nodes hold a
few femtofarads at about 1 V, so their charge never reaches chgtol, the
test does not act on them, and the solver steps over the regeneration. A
smaller trtol alone tightens the test only where it acts.

Every bench that contains the comparator now runs with KLU, trtol = 1 and
chgtol = 3e-15 C, with steps capped at 100 ns. comparator_tran runs under
the same settings and decides 1 mV correctly at every corner, and 0.3 mV in
a trial. mod_dc counts the decisions whose bit disagrees with the sign of
x2 as latch rises, outside a band of 1 mV, as wrong_decisions, which the
project rows wrong_decisions and wrong_decisions_tt hold to zero. int2_cm,
the other bench whose loop the comparator closes, counts them the same way
(row int2_wrong_decisions). These settings were later replaced by loads on
the comparator and trtol = 3 (sections 1.20 and 1.21).

The following table gives the settings tried. The loop trials are 48
samples at 0.3 V input at tt, and the comparator trials are comparator_tran
at 1 mV (schematic netlists).

==================================  ===========  =========  ==================
Settings (all with KLU)             Step cap     Points a   Wrong decisions
                                                 sample
==================================  ===========  =========  ==================
trtol 1                             20 ns        631        1 of 48 (x2 at
                                                            -2.8 mV)
trtol 1                             100 ns       502        none of 48, 1 mV
                                                            wrong at tt and
                                                            ff_hot
trtol 1, Gear                       100 ns       680        none of 48, 1 mV
                                                            wrong at tt
trtol 1, chgtol 1e-16               100 ns       1216       none of 48, 1 mV
                                                            right
trtol 1, chgtol 1e-15               100 ns       804        none of 48, 1 mV
                                                            right
trtol 1, chgtol 3e-15               100 ns       649        none of 48, 1 mV
                                                            right
trtol 2, chgtol 1e-16               100 ns                  1 mV wrong at tt
                                                            and ff_hot
trtol 7, chgtol 1e-16               100 ns                  1 mV wrong at
                                                            every corner
==================================  ===========  =========  ==================

In the wrong decision at 20 ns, x2 swung by 3 mV from one time point to the
next while the latch regenerated, which is the trapezoidal rule ringing on
the kickback, not a circuit effect. Sparse 1.3 took 118 s where KLU took
96 s for the same 48 samples with the same decisions.

1.10 First-integrator offset in mismatch
----------------------------------------

The first cut read 295 uV at 3 sigma in mismatch (int1_offset, 20 samples
at tt) against the 200 uV row. The PMOS halves of the switches that meet a
summing node or a top plate carried most of it, because AVt of
pfet_01v8_lvt is twice that of nfet_01v8_lvt and its shortest channel is
0.35 um. The input chopper now takes its whole conductance from a 12/0.15
NMOS, and p2d and the p1 top-plate switch were made minimum transmission
gates. Section 5 gives the shares and the attempts. Both PMOS halves are
now 1 um wide, because they did not settle at ss_cold (see sections 1.23
and 1.25).

An NMOS-only switch at vcm does not conduct at ss_cold. At 1.62 V and -20 C
a 0.42/0.15 nfet_01v8_lvt is 1.6 MOhm and a 2/0.15 one 102 kOhm, against
63 kOhm for a minimum pfet_01v8_lvt. p2d and the top-plate switch therefore
keep a PMOS half. The chopper carries no DC current and only adds its
resistance in series with the OTA input, so its NMOS alone serves.

1.11 First-integrator benches
-----------------------------

The XSPICE counter that made the DAC pattern of int1_offset and int1_gain
cost 640 time points a sample, against 355 with PWL bit lines, because its
bridge events made the solver reject steps. The bit lines are now PWL
sources.

The clock divider has no reset and powers up in either phase. At ss, 1.62 V
and 85 C the first clock edge started p2, so the PWL bit lines stepped in
the middle of p2 and int1_gain read 6%. Each int1 deck now runs to the
middle of the first clocked period, reads p1, and moves the bit lines by one
period when p1 is low.

A full-scale input that stepped in the middle of p1 gave the minimum
top-plate switch half a phase to settle, and int1_gain read -0.34% at
ss_cold. The input now steps in the middle of p2, while Cs is held at vcm.

1.12 Drawn core
---------------

Every device from Magic's generator carries its own guard ring. With the
ring's metal on, the contacts of two abutting rings landed 0.05 um apart and
broke mcon.2 and met1.2, so the ring metal is left off and the rings of a
row merge into one ring of local interconnect, tied to its body net at both
ends. The generator's bottom gate contact left a metal1 island below the
minimum area (met1.6), so only the top contact is drawn. At an 18 um pitch
the MIM bottom plates were 1.14 um apart against the 1.2 um of capm.2b, and
the unit pitch is now 18.5 um. A 0.42 um PMOS finger between two wide ones
left an n-well notch under nwell.2a, so each PMOS row sits in one n-well.

In the first extraction of int1_sc the p1 clock tracks crossed only the
p-side spines and the p2 tracks only the n-side spines, so the floating top
plates picked up 0.11 fF more of one clock than of the other, about 100 uV
of offset. Shared nets now get a spine on both sides, and the tracks of
every channel mirror each other about the middle pair.

With the extracted int1_sc, int1_gain read 1.03% at tt against 0.00002% on
the schematic. The wiring of the Cs bottom plate coupled 103.0 fF to the top
plate and that of the Cdac bottom plate 83.4 fF, because the Cs track ran
next to the top-plate track in every channel and the Cdac track one place
further out. The channel order now puts the top-plate track between the two
bottom-plate tracks. They couple 163.5 and 163.6 fF on the p side and
163.7 and 163.1 fF on the n side, and int1_gain reads 0.228% at tt on the
drawn int1. The Cs track now also couples 20 fF to the summing node, a
charge that returns each sample and moves no DC figure. The rest of the
0.228% is not yet traced.

With the extracted leaves, the operating point of int1_ac failed at tt and
ff_hot at -20 C and fell back to a transient one, in which the 1 TH break
inductors are open. The OTA's inner nodes and cmfb now get node sets at
their tt levels. The hold-phase common-mode AC run then read -10 deg of
margin at ss_cold and -20 C, with a loop gain that jumped by tens of dB from
point to point. The floating metal pieces of the extraction are tied only by
femtofarads and signoff's 1e15 Ohm, which left that AC matrix
ill-conditioned. int1_ac now shunts every node with 1 TOhm, and reads 93.6
to 96.2 deg of common-mode margin at every corner. The first cut's bench
took the phase of cph unwrapped, which would have hidden such a reading as a
margin of several hundred degrees, so the phases are now wrapped into
(-360, 0] before each margin.

The nominal offset of the drawn int1 was 23.5 uV at tt with both DAC
patterns (22.4 uV after the output load of section 1.17), against 0.07 uV
on the schematic and the project's 20 uV. The
leaves' own wiring is not balanced (sump 64.1 fF and sumn 61.7 fF to vss,
outp 756 fF and outn 741 fF in all, and the input gate of ota1 couples
1.2 fF to its own output on one side against 0.3 fF on the other). The row
offset_nominal was open until section 1.23.

The following table gives int1_offset at tt (+--+) with int1_sc extracted,
ota1 schematic and parts of int1_sc's wiring capacitance taken out of its
extracted netlist, which localizes the offset.

=============================================  ===========
Extracted int1_sc                              offset (uV)
=============================================  ===========
whole, ota1 schematic                          23.0
ota1 alone extracted, int1_sc schematic        4.3
without the wiring of sump and sumn            23.3
without the wiring of the top plates           7.9
without the wiring of outp and outn            10.7
without the top-plate to output coupling       17.3
without the CMFB network's wiring              20.8
=============================================  ===========

Most of the offset comes through the top plates. Each top plate couples to
both outputs, 8.2 fF on the p side against 6.8 fF on the n side, which
leaves a differential charge wherever the output common mode differs
between the phases (not yet measured). The p2 clock also couples 71.2 aF to topp against 65.6 aF to topn,
about 5 uV. The fix is to balance the top plates' neighbours in the array
and the channels, which section 1.23 does.


1.13 Wired schematics of ota1 and int1_sc
-----------------------------------------

ota1 and int1_sc are drawn with wires between pins. Labels stand only on
ports and on the net on of ota1, which crosses the sheet. Both sheets use the
kit's three-terminal MOS symbols, which carry the body net as an attribute,
because a label on the body pin of the four-terminal symbols covers the
symbol's model and size texts. The netlists keep every device line, model,
size and port of the drafted sheets, which was checked by comparing the
sorted device lines of both netlists, by LVS of the drawn cells, and by
int1_ac at tt, whose figures did not move.

The first wired ota1 gave its internal nets the default names net1 to net9.
The nodesets of int1_ac name these nodes (xota.tail, xota.fn and others), and
would have pointed at no node whenever ota1 is simulated from its schematic,
as in signoff/int1_sc.toml. Each internal net of both cells is now named by a
wire label, and every name of the drafted netlists is kept.

The first int1_sc sheet placed the p and n halves side by side and was about
7000 units wide, too wide for the size notes to be read in a picture. The p
half now sits above the shared input and reference buses with the n half
mirrored below them, and the SC common-mode network is drawn the same way
about the cmfb and vbn buses.

1.14 sinc3 decimator
--------------------

The RTL matched the Python sinc3 on every word of the first decimator_bench
run, so no functional change was needed. The integrators are chained within
one clock rather than pipelined, because a pipelined chain would shift the
word by two samples against the model's convolution.

With the flow's default Kogge-Stone carry map and SYNTH_ARGS = -noabc,
synthesis gave 1286 cells (5 full adders, 111 half adders, 11351 um2), and
the flow took 222 s on 2 cores. Dropping the carry map and keeping ABC gave
680 cells (100 full adders, 32 half adders, 8548 um2), 874 placed logic
cells and a 130 s flow. The map is dropped by setting SYNTH_OPERATIONS_ARGS,
since the prefix adders gain nothing at 512 kHz.

The worst hold slack is 0.096 ns at the fast corner, on integrator feedback
with 0.25 ns of clock uncertainty and the 5% derate. The flow adds delay
gates on rst_n to meet the removal check. The SDC takes dout as changing 0
to 50 ns after the falling edge of clk, when the comparator's SR latch
changes, and gives rst_n and the outputs 20% of the period. These budgets
are the design's own choice.

1.15 Model block runs
---------------------

The model takes its parameters from block runs of the leaves in the
arrangement of int1_ac and int2_ac (benches/model/), made by the model bench
at its own corner and temperature on the same netlists, extracted ota1 and
int1_sc included.

The first step bench gave int1 only 83% of a full-scale step at ss_cold.
The input stepped 250 ns before p1 ended, and the minimum top-plate switch
settles Cs with a time constant of about 220 ns there. p1 now lasts one
clock period after the input step, as in the modulator, and the same run
reads 0.9976.

With the common-mode servo gain of int1_ac (1000), Newton fell back to gmin
stepping at every point of the DC sweep, three times as slow. The sweep uses
a gain of 100, which holds the output common mode within 0.12 mV. The first
log check treated ngspice's "Dynamic gmin stepping failed" warning as a
failure at ss_cold, although true gmin stepping then found the operating
point. Only errors, failed measures and aborted analyses now fail a run.

At ss_cold, int1 transfers 99.76% of a full-scale step by the end of p2,
against 100.01% at tt and 100.02% at ff_hot. x1 first moves 0.27 V the wrong
way, then settles with a tail of about 0.35 us from the minimum p2d
transmission gate. With the four p2d devices eight times wider in a scratch
copy of the extracted netlist, the same run reads 99.96%. The loss is common
to the input and DAC charges, so it acts as a slightly lower a1 and does not
reach the DC transfer. p2d stays minimum because of its share of the offset
budget. At ss_cold, ota1 keeps at least 20 dB only within ±1.14 V of x1, and
ota2 within ±1.12 V of x2, short of the ±1.2 V sweep. Within ±0.5 V they
keep 68.9 dB and 73.5 dB.

The comparator run first failed at ff_hot and -20 C. A noiseless ramp of
20 uV a decision still toggled the decision over 0.22 mV about the trip,
from the solver alone (a 1 at -110 uV, a 0 at +70 uV). The run now takes
such a band whole and centres the trip on it, and fails only for a band
wider than 0.5 mV, half the 1 mV band within which the loop benches allow a
wrong decision.

1.16 Input noise
----------------

The first model runs estimated 20.4 uV at tt, 21.2 uV at ss_cold and
20.7 uV at ff_hot, all at 85 C, against the specification's 20 uV. The
sample noise that int1 keeps is 58.6 uV at tt and 85 C, of which 25.6 uV
is the kT/C of the sampling phase and 52.6 uV the held share of the 150 uV
that .noise gives at the output in p2. A device breakdown of that .noise run
(ptspersum 1, tt, 85 C) gives the output noise of each group below.

=======================================  ============
Group                                    Output (uV)
=======================================  ============
input pair, 8 fingers                    86
NMOS sinks (2/2, cmfb)                   79
PMOS sources (15/2)                      59
p2d switches                             43
flicker of ota1, every device            54
=======================================  ============

The sinks and sources raise ota1's excess noise factor to about 2.3, so its
sampled noise is 1.5 times the plan's 10.5 uV. The flicker is counted
although the chopper moves it to 128 kHz, so the estimate errs high by
about 4% of its variance at tt. The breakdown gives 22 uV at the output for
each conducting input chopper switch, and a trial with all four drawn ten
times longer (1.5 um, schematic and layout, extracted) moved the estimate
only from 20.38 to 20.48 uV at tt, so that slip cannot serve as the planted
fault of the model. Why the longer switches add so little was not
investigated further.

The row is met by the output load of section 1.17, which brings the
estimate to 16.0 uV at tt, 15.6 uV at ss_cold and 16.8 uV at ff_hot.

1.17 Output load of int1
------------------------

int1_sc carries two MIM units of the array's size between outp and outn,
cross-connected, so that each output has one top plate and one bottom plate
(Cl0 has its top plate on outp, Cl1 on outn). The load narrows ota1's noise
bandwidth in p2 and loads only the differential mode, so the common-mode
loop is left alone. A trial with an ideal capacitor between the outputs in
the p2 .noise run (tt, 85 C) gave 150.4 uV of output noise without a load,
123.2 uV with 0.46 pF, 109.8 uV with 0.92 pF and 95.2 uV with 1.84 pF, and
two units (0.92 pF) were chosen. The units take the two bottom corners of
the dummy ring, because no active unit has a corner as an edge neighbour,
and their tracks run in the channel under the ring.

The following table gives the figures before and after the load (signoff
sim at each corner, extracted leaves for model and int1_ac, extracted int1
for the rest).

=================================  =====================  =====================
Figure                             Before                 After
=================================  =====================  =====================
noise at 85 C, tt/ss_cold/ff_hot   20.38/21.15/20.75 uV   16.01/15.59/16.79 uV
int1 sample noise, tt, 85 C        58.64 uV               45.80 uV
ota1_pm, worst corner              84.6 deg               95.2 deg
ota1_pm_hold, worst corner         79.8 deg               86.9 deg
int1_chop_overshoot                8.7 to 9.2%            3.6 to 4.1%
int1_settled_fs, ss_cold, -20 C    0.99756                0.99688
offset_nominal, tt                 23.5 and 23.6 uV       22.4 and 22.5 uV
int1_gain, tt                      0.2276%                0.2275%
=================================  =====================  =====================

In the channel under the ring the outp track lies next to the vss track and
the outn track does not, so the output wiring is less balanced than before
(outp 177.2 fF and outn 147.5 fF to vss, against 148.8 and 131.7 fF). The
nominal offset still fell by 1.1 uV. The vss track now runs between the two
output tracks in that channel (section 1.23).

The planted fault tests/faults/int1_sc_no_load.patch leaves the load out of
both the schematic and the layout script. LVS still matches, and the noise
row fails (20.37 uV at tt and 85 C in a patched copy, signoff sim of the
model bench).

1.18 Model against transistors
------------------------------

The first agree run at tt (signoff sim, before the output load) read
0.0874 %FS, inside the 0.1 %FS row but with little to spare. The
transistors gave -0.40071 and +0.40074 V at -0.4 and +0.4 V, and the model
-0.40003 and +0.40004 V. The model took Cs and Cdac from the extracted
leaves, which agree within 0.02%, while the drawn int1 moves about 0.23%
more input charge than DAC charge a sample (section 1.12), and that ratio
sets the modulator's DC gain. The model's block runs now include the
int1_gain deck on the drawn int1, and the model takes Cdac as Cs over the
measured charge ratio. The same run on the final circuit reads 0.0192 %FS
(transistors -0.40071, 0.0000244 and +0.40076 V, model -0.40087, 0 and
+0.40087 V, no wrong decision).

The first tone run (make tone, before the output load) gave an in-band SNDR
of 82.15 dB on transistors against 88.79 dB for the noiseless model on the
same input, length and window, a difference of 6.6 dB. With 2048 samples
the band holds eight bins of 125 Hz, the tone and its window take bins 2 to
4, and the noise is read in bins 5 to 8 alone, so one record is one draw of
the quantization noise. The tone command now also runs the model at 16
starting phases of the same tone. On the final circuit (make tone, commit
b6c4c0e, 93 minutes) the transistors give 82.15 dB, the noiseless model
83.88 dB, a difference of 1.7 dB, and the model 77.5 to 89.3 dB over the 16
phases, no wrong decision. With its noise the model reads 85.02 dB on the
same record.

1.19 Cheaper modulator runs
---------------------------

Each change below was tried to cut the time points or the CPU of a
modulator run (section 4.4), and each failed as given. The runs are 40
samples of the mod_dc deck at 0.3 V with the extracted int1, 38 decisions
counted against the sign of x2 as in mod_dc.

- trtol raised to 2, 3 or 7 beside chgtol = 3e-15 left 2 (ff_hot), 3 and 6
  wrong decisions, and trtol = 7 with chgtol = 1e-15 left 5. The
  comparator's fault was traced to chgtol, but trtol still sets how far a
  step may reach into the latch's regeneration, so both stay.
- trtol = 1.5 decided every loop sample right at ff_hot at 0.3, 0.4 and
  -0.6 V (539 points a sample against 623), but comparator_tran decided
  1 mV wrongly at tt. chgtol of 4e-15 to 1e-14 at trtol = 1 did the same
  at tt and ff_hot, so 3e-15 is the largest charge tolerance that
  resolves 1 mV.
- Device bypass (bypass = 1) gave the same time points and decisions with
  17% less CPU, but moved the nominal offset of int1_offset from 22.4 to
  29.2 uV at tt. A device whose terminal voltages change by less than the
  Newton tolerance keeps the charges and currents of its last evaluation,
  an error that the offset rows of the int1 benches resolve, so those
  benches run without it. The benches whose loop the comparator closes
  (mod_dc, agree, int2_cm) now run with it, since their rows are far
  coarser. In 40-sample runs at 0.3 V it cut the CPU by 18% at tt, 15% at
  ss_cold and 16% at ff_hot beside five other runs, with the same time
  points and no wrong decision, and comparator_tran decided 1 mV at every
  corner with the same decision times to the picosecond. In the CI run it
  lowered the DC gain by about 1.7e-4, so that the largest DC figure, at
  tt and +0.6 V, moved by 0.0101 %FS, just past the 0.01 %FS that a
  change to the runs may move (section 2).
- A 250 ns step cap in place of 100 ns left one wrong decision, Gear
  integration took 855 points a sample against 623 at ff_hot, and
  itl4 = 30 and newtrunc changed nothing.
- A 0.2 ns edge on the bench clock in place of 1 ns added 2% of points.
- In int1_offset a 50 ns step cap in place of 20 ns cut 30% of the points
  and moved the nominal offset by 0.6 uV. A 100 ns cap left the mean of out1
  at 210 mV, one DAC step off, and was not traced further. The int1 benches
  keep their 20 ns cap.
- A latch stage loaded by 7.5 x 7.5 um in place of 9 x 9 um brought latch
  1.4 to 4.1 ns after the new chopper state instead of 4.3 to 10.6 ns, and
  saved 12 points a sample (1.9%) with no change in CPU. The smaller margin
  was not worth it, and the 9 x 9 um load was kept.

A second set of trials looked for a way to keep fine steps at the latch
alone and let the rest of the modulator run at the default trtol of 7.
The runs are the same 40-sample decks, and comparator_tran at 1 mV.

- In a run at trtol = 7 that decided wrongly, the step that crossed the
  latch edge was 1.26 ns long, and the StrongARM both discharged and
  regenerated within it. With a probe that carried the decision, the latch
  first decided right and then flipped 2 ns later, with its outputs ringing
  from step to step. Both are the trapezoidal rule on a stiff positive
  feedback loop stepped far beyond its time constant.
- The probe was an ideal amplifier that copies the difference of the
  latch's outputs and of its drains onto a 1 pF capacitor, so that the
  truncation test sees the decision, which no single device charge
  carries. At trtol = 3 the loop decided right at tt (436 points a sample),
  but comparator_tran decided 1 mV wrongly at tt and ff_hot, and at
  trtol = 7 the probe changed nothing (8 wrong).
- Trapezoidal damping (xmu 0.1 and 0.3) and Gear at trtol = 7 left 4 to 10
  wrong decisions.
- Looser Newton tolerances (vntol 1e-5 and 1e-4) changed the iterations by
  1%, and abstol = 1e-10 decided 1 mV wrongly at ff_hot.
- A line of XSPICE buffers started by latch, meant to place a time point
  every 50 or 100 ps for 2 to 4 ns after each latch edge, cost as much as
  trtol = 1, because ngspice lowers trtol to 1 for the whole circuit once
  an XSPICE device is present. This also explains part of the cost of the
  XSPICE counter of the first benches. With that lowering overridden
  (xtrtol = 7), the line starts only at the first time point past the
  latch edge, after the step that carries the decision, and 1 mV was
  decided wrongly at every corner.
- A chain of lossless lines for the same purpose stopped the run, since
  with steps longer than its delay the line sets a breakpoint behind the
  current time.
- 100 pF decoupling on vdd, vrefp, vrefn and vcm, or a 3 ns edge on the
  bench clock, moved the points by under 0.5%.
- With clockgen's fifteen outputs taken from pulse sources with 0.5 ns
  edges at the times of a transistor run, a 24-sample run took 64 s of CPU
  against 105 s side by side, with 20% fewer Newton iterations and 27% less
  load time an iteration, while the points rose from 656 to 721 a sample.
  This bounds what any clock generator can save at about 38% of a
  modulator run. Most of it is the evaluation of clockgen's 82 MOS devices
  and the roughly 30 points at each clk edge where its divider switches.

1.20 Comparator at the solver's own tolerance
---------------------------------------------

The regenerating nodes and input-pair drains of the StrongARM held a few
femtofarads, so their charge never reached ngspice's default chgtol and
the truncation test did not act on them (section 1.9). They now carry kit
MIM capacitors, and every loop bench runs without the tight tolerances.

The first attempt followed a trial with ideal capacitors, 250 fF from
each of out_p and out_n to vss and 100 fF from each drain. With the kit's
capacitors comparator_tran decided 1 mV right at trtol = 3 at every
locked corner and crossing, but at ngspice's defaults it decided wrongly
at ff_hot (five of six decisions), at ff with high passives at 0.8 times
the values, and at tt at 1.25 times. In the failing run at ff_hot the
steps fell to about 1.5 ns while the drains discharged, and grew to 4 ns
just as the latch regenerated. The truncation test weighs each capacitor's
charge against its own level, which is set by the common mode of about
1.8 V, while the decision rests on a difference of a few millivolts. A
trapezoidal step of about twice the regeneration time constant turned
out_p - out_n from -18.6 mV to +116 mV in one step. More capacitance to
vss only moves the step at which this happens, which is why the ideal
trial failed on both sides of 250 fF.

A capacitor across out_p and out_n carries the charge of the difference
itself, so the truncation test limits the step on the decision. 50 fF
across the outputs beside the 250 fF to vss decided right at every corner
at both settings, but took 54.3 ns at ss_cold at 1.25 times. The design
keeps 150 fF from each output to vss, 50 fF across them as two 25 fF
units with opposite plates (so that each output sees one top and one
bottom plate), and 101 fF from each drain to vss. The table gives how
many of the three locked corners and nine crossings (sf and fs at 1.62 V
at both ends, ss and ff with the opposite passives, ff at 1.62 V at both
ends and ss_cold at 85 C) decided 1 mV right, with all six capacitors at
0.8, 1 and 1.25 times their size, and the longest decision time in a run
with a 50 ps step cap (comparator_tran, schematic).

========================  ============  ============  ============
Setting                   0.8 times     1 times       1.25 times
========================  ============  ============  ============
trtol 3                   12 of 12      12 of 12      12 of 12
trtol 4                   12 of 12      12 of 12      12 of 12
trtol 5                   12 of 12      12 of 12      12 of 12
defaults (trtol 7)        12 of 12      12 of 12      12 of 12
trtol 1, chgtol 3e-15     --            12 of 12      --
longest time, 50 ps cap   29.5 ns       36.3 ns       44.5 ns
========================  ============  ============  ============

At the loose settings the bench reads decision times up to about 30%
below the 50 ps reference, so the reference gives the true time, which
stays within the 50 ns budget at 1.25 times. The MIM units of these sizes
spread by -23% to +10% over the kit's capacitor corners, more than the
-11% to +12% of the 15 um units, since their edge term weighs more.

The loading slows the decision and lowers the kickback. The table gives
both at 1 mV in the comparator_tran arrangement (1 kOhm and 0.5 pF at each
input, 50 ps step cap).

=================  ==============  ==============  ==============  ==============
Corner             Kick, present   Kick, loaded    Decision,       Decision,
                   (mV diff.)      (mV diff.)      present (ns)    loaded (ns)
=================  ==============  ==============  ==============  ==============
ss_cold, -20 C     0.788           0.097           1.8             36.3
tt                 1.157           0.171           1.1             18.5
ff_hot, 85 C       1.282           0.287           0.9             14.5
=================  ==============  ==============  ==============  ==============

The common-mode dip at the inputs falls from 2.6 to 2.2 mV at ss_cold and
from 3.4 to 2.9 mV at ff_hot. The 551 fF added switch once a sample, about
0.5 uW at 1.8 V by C vdd^2 fs (an estimate, not a run). The MIM mismatch of
the loads adds comparator offset, which is not simulated, and which the
in-band gain of int1 divides.

1.21 Loop solver settings
-------------------------

With the loaded comparator, mod_dc, int2_cm and comparator_tran run at the
loosest settings that decide every sample right and leave the DC figures
where the tight settings put them. Each setting was first tried in
40-sample mod_dc runs at 0.3 V at each corner (extracted int1, 36
decisions counted), with the time points a sample at each clock edge. The
runs were made side by side with up to 15 others on 8 cores, so their CPU
is not compared. Every setting runs with KLU and without device bypass,
and the first row holds the comparator without its loads.

=====================  ========  =======  =======  =======  =======  =======  ======
Setting                Corner    p1       mid p1   p2       mid p2   Total    Wrong
                                 start             start
=====================  ========  =======  =======  =======  =======  =======  ======
trtol 3, no loads      tt        93.7     84.9     110.0    34.5     323.1    1
trtol 3                tt        93.6     94.4     112.7    34.5     335.3    0
trtol 3                ss_cold   94.6     92.8     109.9    35.0     332.3    0
trtol 3                ff_hot    88.8     91.4     108.8    35.5     324.5    0
trtol 4                tt        81.4     84.0     98.8     31.5     295.8    0
trtol 4                ss_cold   81.6     82.7     97.1     31.6     293.1    0
trtol 4                ff_hot    76.4     81.1     96.4     32.0     285.9    0
trtol 5                tt        71.8     77.2     89.9     30.0     268.9    0
trtol 5                ss_cold   74.2     76.3     87.9     33.9     272.3    0
trtol 5                ff_hot    72.1     75.7     87.3     30.1     265.1    0
defaults (trtol 7)     ss_cold   60.1     67.5     73.4     29.0     230.1    0
defaults (trtol 7)     tt        --       --       --       --       --       --
=====================  ========  =======  =======  =======  =======  =======  ======

At the defaults the run at tt failed its post, because the clock divider
skipped a state at sample 15: latch rose twice within one clock period, a
solver error of the divider's flops stepped over at the default trtol. The
defaults were not tried further. The present comparator at trtol 3 decided
one sample of 36 wrongly, as in section 1.19, and the loaded one none.

Settings that passed the short runs were confirmed on 512-sample runs at
±0.4 V at each corner, against the run of commit bb8d6f8 (trtol 1,
chgtol 3e-15, no bypass, the comparator without loads). The table gives
the DC errors at -0.4 and +0.4 V in %FS, and below them the loop's
offset, half the sum of the two errors. No run had a wrong decision or an
unsettled dout.

=========  ==================  ==================  ==================  ==================
Corner     bb8d6f8             trtol 3             trtol 4             trtol 5
=========  ==================  ==================  ==================  ==================
tt         -0.0852 / 0.0911    -0.08707 / 0.09127  -0.08640 / 0.09003  -0.08516 / 0.09308
           23.6 uV             16.8 uV             14.5 uV             31.7 uV
ss_cold    -0.1114 / 0.1137    -0.11139 / 0.11435  -0.11177 / 0.11435  -0.11158 / 0.11463
           9.2 uV              11.8 uV             10.3 uV             12.2 uV
ff_hot     -0.1006 / 0.1085    -0.09766 / 0.10586  -0.09642 / 0.10891  -0.09823 / 0.10929
           31.6 uV             32.8 uV             50.0 uV             44.2 uV
=========  ==================  ==================  ==================  ==================

At trtol 3 every DC error lies within 0.0029 %FS of bb8d6f8 and the
offset within 6.8 uV, inside the guard of 0.01 %FS and 10 uV, at 325 to
335 points a sample. At trtol 4 (286 to 296 points) the offset at ff_hot
moved by 18.4 uV, and at trtol 5 (265 to 274 points) by 12.6 uV, past the
guard, although every DC error stayed within 0.0042 %FS. The loops
therefore run at trtol 3. The moves do not grow steadily with trtol,
since one sinc3 word of a run also moves with small changes of its
pattern. The 512-sample runs took 942 to 992 s of CPU at trtol 3 and 800
to 816 s at trtol 5 side by side with 15 runs on 8 cores, and 706 to
741 s at trtol 4 with 7 others.

At trtol 3, int2_cm keeps its common mode within 1.6 to 3.7 mV of vcm
with no wrong decision at every corner, both temperature ends and ff at
1.62 V (3.6 mV before), and comparator_tran decides 1 mV in 10.7 to
30.9 ns at the three corners (CI run of b9a0a65).

1.22 Step cap of the first-integrator benches
---------------------------------------------

The int1 benches keep their 20 ns step cap, because no wider cap held
every int1 offset within 1 uV of it. The table gives the candidates
(extracted int1, tt unless named, copies of the decks with only the cap
changed).

==============================  ==============  ==============  ==============  ==============
Figure                          20 ns           30 ns           50 ns           100 ns
==============================  ==============  ==============  ==============  ==============
int1_offset points a run        27,840          23,104          19,521          17,630
int1_offset, tt, +--+ (uV)      23.745          23.649          23.160          fails
int1_offset, tt, -++- (uV)      23.991          --              23.361          fails
int1_offset, ss_cold +--+ (uV)  24.398          --              24.183          26.241
int1_offset, ss_cold -++- (uV)  22.948          --              23.085          24.419
int1_gain, tt (%)               0.22758         --              0.22773         fails
int1_gain, ss_cold (%)          0.19635         --              0.19642         0.19675
int1_gain, ff_hot (%)           0.25877         --              0.25883         0.25885
largest mismatch move (uV)      --              2.04            2.11            --
==============================  ==============  ==============  ==============  ==============

A 40 ns cap moved one mismatch sample by 2.07 uV. The 30 ns set ran all 20
samples (3 sigma 140.73 uV against 140.09 uV), the 40 and 50 ns sets were
stopped once a sample had moved by more than 1 uV. The CPU fell far less
than the points, by nothing measurable at 30 ns and about 20 to 25% at 40
and 50 ns.

At 100 ns the mean of out1 read about 210 mV, one DAC step off. At every
third rising edge of clk the first step after the edge follows the size of
the quiet steps before it, up to 0.52 ns at a 20 ns cap and 1.50 ns at
100 ns, and at 100 ns such a step jumped the whole 1 ns edge. The divider's
master flop then toggled in place of its slave, the divider skipped a
state, and the fixed-time bit lines stepped in the middle of p2.

The 20 ns cap is itself not converged to 1 uV. One mismatch sample read
37.35 uV at 20 ns and 42.11 uV at 10 ns, and another 24.11 and 22.21 uV,
so the moves of the wider caps lie within the error of the reference.
The 10 ns runs took about twice the CPU, and the benches keep 20 ns, the
reference of the CI record.

int1_held reads an unchopped offset of millivolts, so it now runs no
settling samples and a window of 8, the fewest that the balanced fit
takes, in place of 4 and 16. Over the 20 seeds its sigma reads 6212.3 uV
against 6213.5 uV, and the fit residual stays under 9.8 uV (limit 50 uV)
with out1 under 249 mV (limit 300 mV) in every seed. A run takes 4,427
points against 8,489.

1.23 First integrator balanced and settled
------------------------------------------

**Settling at ss_cold.** At ss_cold and -20 C int1 moved 0.9969 of a
full-scale step in p2 against 0.9993 or better at the other corners. A
copy of the model's step deck at that corner (extracted ota1 and int1_sc
of the CI run of b9a0a65, x1 from -0.2 to +0.2 V, 0.8 V input and DAC -1)
read x1 at 0.188 V after 960 ns of p2 and still rising at its end, 1.94 us
in: after slewing, x1 settled with a time constant of about 320 ns, against
about 90 ns at tt. Only the top-plate switch that joins Cs and Cdac to the
summing node (p2d) lies in series with those 4 pF. Its NMOS half hardly
conducts at vcm at that corner (section 1.10), so the 0.42/0.35 PMOS alone
set the time constant. The following table gives the share of the step at
the end of p2 with one switch group widened in the extracted netlist.

=========================================  ===========
Extracted int1_sc, devices widened         Share of step
=========================================  ===========
none                                       0.99686
p2 bottom-plate switches, 4 times          0.99707
DAC reference switches, 4 times            0.99699
p2d NMOS, 4 times (1.68/0.15)              0.99903
p2d PMOS, 1.6 times (0.67/0.35)            0.99929
p2d PMOS, 2 times (0.84/0.35)              0.99946
p2d PMOS, 2.38 times (1/0.35)              0.99951
p2d PMOS, 3, 4 or 6 times                  0.99953
p2d NMOS and PMOS, 10 times                0.99953
=========================================  ===========

The p2d PMOS is now 1/0.35 in the schematic and the layout script alike.
The remaining 0.0005 does not depend on the switch, since ten times both
halves read the same, and is of the size that ota1's 67 dB at that corner
leaves. On the drawn int1_sc the time constant at
ss_cold and -20 C is about 170 ns, and the step reads 0.99958 at the end of
p2 (model step deck, signoff sim of the model at ss_cold). On the
schematic the full-scale step reads 0.99936 with the 1 um PMOS against
0.99771 with 0.42 um (the three step decks at ss_cold and -20 C run by hand
on the xschem netlists of bias, ota1 and int1_sc, junction areas of the
1 um device kept in the 0.42 um copy). signoff sim --schematic of the
model bench stops, because the cells.spice that it writes defines int1_sc
and ota1 twice, once as leaves and once again after the int1 wrapper, and
the model refuses a netlist with two definitions of a cell. The p2d
switch's charge mismatch is part of offset_mismatch, which fell (below).

**Settling shares in the model.** With the wider switch the model at
ss_cold and -20 C read 77.59 dB, under the 78 dB row, where it had read
80.82 dB. Its three step runs gave shares of 1.00143, 1.00011 and 0.99958
of the 0.4, 0.8 and 1.6 V steps (input-referred), against 0.99773, 0.99701
and 0.99686 before, and the model, which scales each step by the share at
its size, read that spread as a gain that falls with the step, a
compression that the loop turns into distortion. The three runs all hold
the DAC at -1, so the DAC charge is the same in each and the input charge
changes. A least-squares fit of the two charge gains to the three runs
gives the input charge 0.12% less gain than the DAC charge at that corner,
and with that ratio taken out the shares agree within 0.00013. The ratio
of input to DAC charge is the modulator's DC gain, which the model takes
from the charge run on the drawn int1 (section 1.18), so the step runs no
longer carry it: each share is now taken against the input charge scaled
by the fitted ratio (model/blocks.py, integrator_parameters). The
following table gives the model at each corner on the final circuit
(signoff sim of the model, extracted ota1 and int1_sc, before and after
the fit, and the CI run of b9a0a65 for the old circuit).

==================  ==================  ==================  ==================  ==================  ========
Corner              Shares, b9a0a65     SNDR (dB),          Shares, final       SNDR (dB),          Ratio
                                        b9a0a65                                 final               (%)
==================  ==================  ==================  ==================  ==================  ========
ss_cold, -20 C      0.99773 0.99701     80.82               1.00024 1.00011     81.93               -0.119
                    0.99686                                 1.00017
ss_cold, 85 C       0.99930 0.99939     82.10               1.00010 1.00011     82.34               -0.012
                    0.99928                                 1.00011
tt, -20 C           0.99987 1.00002     83.85               1.00027 1.00021     82.91               -0.007
                    1.00013                                 1.00024
tt, 85 C            0.99911 1.00001     80.04               0.99980 1.00019     82.26               +0.032
                    1.00007                                 1.00000
ff_hot, -20 C       1.00002 1.00008     81.84               1.00024 1.00024     83.05               +0.002
                    1.00025                                 1.00024
ff_hot, 85 C        0.99997 1.00009     82.22               1.00055 1.00024     82.11               +0.033
                    1.00037                                 1.00040
==================  ==================  ==================  ==================  ==================  ========

The shares are given for the 0.4, 0.8 and 1.6 V steps. Without the fit,
the final circuit's raw shares at the full-scale step are 0.99958 at
ss_cold and -20 C and 0.99948 to 1.00056 elsewhere, so int1 settles at
ss_cold as at the other corners. The SNDR of one record moves by a few dB
with small changes of the loop (section 1.18), so the table compares the
shares, not the SNDR alone.

**Nominal offset.** offset_nominal read 23.7 and 24.0 uV at tt with the
two DAC patterns against the project's 20 uV. Each change below was
extracted and run through int1_offset at tt (signoff sim, extracted int1,
no mismatch).

===============================================================  ==============
Attempt                                                          offset (uV),
                                                                 +--+ and -++-
===============================================================  ==============
before (CI run of b9a0a65)                                       23.745, 23.991
p2d PMOS 1 um                                                    23.079, 23.185
and half the rows of int1_sc with the track order turned, vss    14.155, 14.400
between the output-load tracks
and the chopper clocks of ota1 side by side in its channels      10.411, 10.896
and the clock spines of ota1 innermost, vss beside the inputs    1.677, 1.916
===============================================================  ==============

In int1_sc a stub comes down from its row and crosses every track above
its own, so within one channel the lower half of a pair crosses more
tracks than the upper half: the topp stubs crossed both output tracks and
the topn stubs neither. The p transistor rows and the upper half of the
array, the point-symmetric partners of the others, now take the middle of
the track order reversed. The coupling of the top plates to both outputs
went from 8.19 fF on the p side and 6.84 fF on the n side to 7.89 and
7.13 fF, outn and outp to vss from 147.5 and 177.2 fF to 175.1 and
172.2 fF, and cdbp and cdbn to vss from 46.4 and 73.9 fF to 62.0 and
58.2 fF (extracted int1_sc). The channel under the dummy ring now runs
outn, vss and outp.

With that, removing groups of wiring capacitance from the extracted int1
netlist located the other 14 uV: all wiring out, -1.4 uV; ota1's inner
wiring out, 3.5 uV; the coupling of ota1's chopped gates gp and gn to the
chopper clocks out, 5.5 uV; the top plates' wiring out, 10.4 uV; the
outputs' or the summing nodes' wiring out, no change. gp and gn change
summing node at every chop, so a gate that couples more to one chopper
phase than to the other carries a net charge into the summing nodes once
a chop, while a node that stays on one summing node gives back at the
falling edge what it took at the rising one. What counts is the double
difference, (C(ch0x, gp) - C(ch1x, gp)) - (C(ch0x, gn) - C(ch1x, gn)) for
each chopper clock ch0x, ch1x. In int1 the port riser of ch1db, the
outermost shared spine of ota1, ran down past ota1 beside the spines of
inp and gp, and gave gp and gn 1065.0 and 1058.9 aF of coupling to ch1db
against 173.6 and 176.8 aF to ch0db, a double difference of -9.3 aF, about
as many microvolts at 1.8 V over the 2.2 pF of Cs. ota1 now runs the two
phases of each chopper clock side by side in its channels and puts their
spines innermost with vss outermost, beside the inputs. Every double
difference of gp and gn is then within 0.5 aF, and ch1db couples 65.8 aF to each
summing node in place of 3411 and 3333 aF.

**Offset and gain in mismatch.** On the final circuit (signoff sim,
extracted int1, 20 samples at tt) offset_mismatch reads 95.80 uV at
3 sigma about a mean of 0.85 uV, sigma 31.65 uV, against 140.09 uV, mean
37.79 uV and sigma 34.10 uV in the CI run of b9a0a65, and gain_error
reads 0.259% against 0.268%. The CI run of 17e9d2e gives the same figures.
The extracted int1 lists its devices in another order since the layout
changed (44 of its 171 devices keep their place), so each device takes
other mismatch draws on the same seeds, and the sigmas compare draws as
well as circuits: the unchopped sigma of int1_held reads 4311.9 uV against
6212.3 uV on the same seeds (section 5 gives the same effect for
clockgen).

**Tone at ss_cold.** make tone now takes a corner (CORNER=ss_cold). On
the final circuit (commit 17e9d2e, extracted int1, 2048 samples of a
-6 dBFS 375 Hz tone, Hann window, tone on bin 3 of eight in band, noise in
bins 5 to 8) the transistors at ss_cold and -20 C read an in-band SNDR of
82.29 dB with no wrong decision. On the same input, length and window the
model reads 88.03 dB without noise and 83.00 dB with its noise, and 81.38
to 91.71 dB without noise over 16 starting phases of the tone. The
transistor figure lies 0.9 dB above the lowest phase. The run took
3,200 s of CPU on one core (52 minutes, block runs of the model
included). Finding 29's tone at that corner (-3 dBFS, 625 Hz, rectangular
window, before the wider switch) read 76.9 dB against 81.5 dB for the
noiseless model.

**Held chopper.** chop_en holds the chopper in state 0 only. The
specification asks for a bench with the chopper held in one phase, whose
unchopped offset the datasheet puts beside the chopped one, and int1_held
is that bench, so held_state_one is no longer an open item.

1.24 Tone floor at ff_hot
-------------------------

Finding 39 of the design review read a -6 dBFS 375 Hz tone at ff_hot and
85 C over 2048 samples with a rectangular window: 66.5 dB on transistors
against 78.7 dB for the ideal loop and a median of 78.3 dB for the model
with noise, with the transistors' in-band bins flat at about -75 dB re the
tone.

**The bench.** make tone now takes the corner, the level (LEVEL, dBFS),
the frequency (FREQ, moved to the nearest whole bin), the record length
(SAMPLES) and the chopper (CHOP=0 holds chop_en low). Its deck also saves
x1, and model/tone.py prints the transistors' in-band SNDR beside the
model's on the same input, length and Hann window: without noise, over 16
starting phases without noise, and with noise over 16 seeds (median and
spread). From x1 it reads what the model's ideal chopper leaves out
(chopper_terms): the move of x1 across each chop as a share of x1, its mean
and its alternating part, and the difference of the charge that a sample
moves in the two chopper states. On the ideal loop over 16 starting
phases, the Hann window over 4096 samples reads 83.73 to 89.62 dB (median
84.67 dB) and over 2048 samples 81.69 to 91.00 dB (median 84.07 dB),
against 85.27 dB over 65,536 samples with the 4-term Blackman-Harris
window, whose side lobes lie below -92 dB, so the Hann window's leakage
does not set the floor that it reads.

**Runs before the change.** The following table gives the tone at ff_hot
and tt on the circuit of commit 429938d (make tone, extracted int1, 2048
samples, -6 dBFS at 375 Hz, Hann window). No run made a wrong decision.

===========  =======  ===========  ===========  ============  ====================  =======
Corner       Chopper  Transistors  Model        Model, 16     Model with noise,     CPU (s)
                      (dB)         (dB)         phases (dB)   16 seeds (dB)
===========  =======  ===========  ===========  ============  ====================  =======
ff_hot       chopped  85.23        81.21        79.21-89.97   82.92 (78.97-87.55)   2595
ff_hot       held     87.17        81.21        79.21-89.97   82.92 (78.97-87.55)   2320
tt           chopped  87.27        84.70        78.38-88.32   82.06 (76.07-87.31)   2629
===========  =======  ===========  ===========  ============  ====================  =======

With the Hann window the transistors read above the model's median, so
the floor of finding 39 does not show in this window.

**The rectangular window.** A rectangular window treats the record as
one period of a periodic sequence. From x1[n+1] = x1[n] + a1 (u[n] - v[n])
the bits over a record are the input less the first difference of x1 over
a1, and the transform of that difference over N samples holds, besides
the shaped part, the term (x1[N] - x1[0]) / a1, which is the same in every
bin. In band the shaped part is small, so the in-band bins of a
rectangular window lie flat at the level of x1's change over the record,
whatever the circuit. On the ff_hot run above, with the record started a
few samples later each time:

======  ===========  ===========  ======================  ===========
Start   Rectangular  Flat bins    x1[N] - x1[0] over a1,  Hann (dB)
        (dB)         (dB re the   against the tone (dB)
                     tone)
======  ===========  ===========  ======================  ===========
0       39.79        -48.2        -48.2                   85.25
1       78.72        -88.0        -101.9                  85.24
2       39.71        -48.2        -48.2                   85.24
3       80.07        -89.6        -99.0                   85.23
4       39.80        -48.2        -48.2                   85.23
======  ===========  ===========  ======================  ===========

One sample moves the rectangular figure by 40 dB and the Hann figure by
0.01 dB, and where x1's change is large it sets the flat bins to the
tenth of a dB. The ideal loop and the model show the same: over 16
starting phases of the same tone the rectangular window reads 39.70 to
87.59 dB on the ideal loop and 39.66 to 80.37 dB on the model with noise
over 2048 samples, against 81.69 to 91.00 and 78.67 to 89.09 dB with the
Hann window (block results of the ff_hot run above). Finding 39's floor,
flat at about -75 dB re the tone, is what this term gives for a change of
x1 of about 19 mV over that record, and the ideal loop's and the model's
figures beside it, read through the same window, each carried the term of
their own records. That record is not kept, so its x1 was not read. A
rectangular window over whole periods is therefore no measure of the
in-band floor.

**Candidates.** Each was checked on the runs above.

- The chopper. With chop_en low the ff_hot tone reads 87.17 dB against
  85.23 dB chopping, both above the model's median, and the rectangular
  window's flat bins read -48.2 dB in both. The chopper does not make the
  floor, but it has terms that the model lacks (below).
- A DAC or reference charge that depends on the bit before. A
  least-squares fit of x1's step from one sample to the next (the bit,
  the tone's sine and cosine, x1 to the third power, the chopper state and
  its products) gives 0.1 ppm of the DAC charge for the bit before and
  -0.1 ppm for the bit times the bit before, at ff_hot, with 1.1 uV rms
  left over. Ruled out.
- int1's settling. The same fit leaves 1.12 uV rms a sample at ff_hot and
  1.01 uV at tt, which referred to the input lies at -120 dBc in band,
  35 dB under the transistors' own in-band noise. Ruled out.

**Chopper terms.** chopper_terms read, at ff_hot (tt), a growth of x1 of
964 ppm (854 ppm) across each chop, 712 ppm (631 ppm) more in one
direction than the mean and less in the other, and a charge 785 ppm
(697 ppm) larger in one chopper state than in the other. With the chopper
held all three read under 1 ppm. The cause is the coupling between ota1's
chopped nodes and the fixed ones in the extracted int1. The chopper
connects gp (gn) to sump (sumn) and op (on) to outp (outn) in state 0, and
the other way round in state 1:

- gp to op (3404 aF) and gn to on (3417 aF): at each chop the gate node
  carries its charge to the other summing node while its op moves by x1,
  which leaves (C(gp, op) + C(gn, on)) x1 on the summing nodes in either
  direction, a growth of 6.8 fF over 8 pF, 850 ppm, a chop.
- sump to op (2562 aF) and sumn to on (2347 aF), with gp and gn to the
  outputs: a positive feedback capacitance in one state and a feedback one
  in the other, so the integrating capacitance differs by 10.8 fF between
  the states, 680 ppm of 2 times 8 pF.

The spines of gp and op side by side, the tracks and stubs of op and on
crossing those of the inputs in the chopper row's channel, the input riser
that int1 takes up past ota1's top rows, and the op and on columns beside
the input devices made them. On the ideal loop the measured terms move the SNDR
of a -6 dBFS tone over 65,536 samples (Blackman-Harris window) from 85.27
to 85.19 dB, within the loop's scatter of about 1 dB from one small change
to the next, so they cost no SNDR that the model would miss. The
coupling is still the circuit's error, and ota1 is now drawn without it.
Each step below was extracted in int1 (signoff run of signoff/int1.toml,
DRC and LVS passing). The state difference is that of the integrating
capacitance, both sides together.

============  ==========  ==========  ==================================================
State         sump-op,    gp-op,      Step
difference    sumn-on     gn-on
(aF)          (aF)        (aF)
============  ==========  ==========  ==================================================
10835         2562, 2347  3404, 3417  before (commit 429938d)
1939          491, 459    16, 19      inputs on the outermost spines, outputs next, fn
                                      between the spines of gp and op; in the chopper
                                      channel the inputs below, vss between, op and on
                                      on top
1047          257, 257    6, 6        and the output devices of the chopper row turned,
                                      op and on at the ends of the row
331           78, 78      6, 6        and the output spines down past the input feet
============  ==========  ==========  ==================================================

With the final ota1 a 400-sample cut of the tone deck at ff_hot, run by
hand on the new extraction, reads a growth of -27 ppm a chop, 22 ppm
alternating and a charge difference of 22 ppm, against 963, 711 and 787
ppm on the old one; at tt -25, 20 and 22 ppm. The other int1 figures
stay (signoff sim at tt, extracted int1, 20 mismatch samples):
offset_nominal 0.109 and -0.038 uV (was 1.677 and 1.916 uV),
offset_mismatch 95.99 uV at 3 sigma (95.80), sigma 31.97 uV (31.65),
gain_error 0.2598% (0.259%), the unchopped sigma 4311.2 uV (4311.9), the
chop overshoot 3.47 to 3.67% (signoff run of int1.toml), and ota1's DC gain
72.08 to 73.79 dB (signoff run of ota1.toml).

**DC gain and the charge run.** With the chopper's growth gone, the
clean-clone CI run of 311d12e read the transistors' DC gain as 1.00008
(0.4000259 and -0.4000381 V at +-0.4 V, tt), against 1.0018 before, while
the model still read 1.0020, so the agreement row rose from 0.0122 to
0.0975 %FS, inside its 0.1 %FS. With x1[n+1] = x1[n] + e x1[n] + a1 u[n]
- b1 vref v[n], and x2 holding x1 at 0.4 v on average, the DC gain is
1 / (1 - 2e): the old circuit's e of about +860 ppm a sample (the growth
across the chop less the leak) had raised it by 0.17%. The model takes its
DC gain from its charge run, the int1_gain deck on the drawn int1, which
read 0.23% more input charge than DAC charge, while the step-to-step fit
on the loop's own tone runs gives 0.03 to 0.04% and the model's step runs
0.00% at tt. The int1_gain record at tt (the model's copy of the deck, run
by hand) shows why: its steady steps read +0.0706 and -0.0697 mV in the two
halves, 0.035%, and the last step of each half, in which the input moves to
the next half in the middle of p2, read +4.205 and -2.146 mV, a kick of x1
of about -2.6 mV per volt of the input's move, which is no charge of the
sample. The eight-step means that held those two steps gave 0.229%, the
same with chop_en low. The same deck with the input and both references at
+-0.3 and +-0.2 V a side read 0.234 and 0.245% that way, so the kick is not
a voltage coefficient. The extracted couplings of vinp and vinn to the
summing nodes and top plates (0.5 to 0.6 fF a side) account for about
0.1 mV of it; its path was not traced further. In the loop the input moves
by millivolts a sample, so the kick is a high-pass term far below the
quantization noise. The old agreement of 0.0122 %FS came from the 0.23%
of the charge run and the 0.17% of the chopper standing in for each other.
charge_ratio_run (model/measure.py) now takes the seven steps of each half
whose both ends lie in it. The deck then reads 0.0351% at tt, the
gain_error row 0.066% at 3 sigma over 20 samples (was 0.260%), and the
agreement row 0.0024 %FS (CI run of 8da749d, section 4.9).

**Tone after the change.** The following table gives the tone on the
circuit of 311d12e, before the charge run was read anew (make tone,
extracted int1, -6 dBFS at 375 Hz, Hann window, chopping). No run made a
wrong decision.

==============  =======  ===========  ===========  ============  ====================  ===========  =======
Corner          Samples  Transistors  Model        Model, 16     Model with noise,     Chopper      CPU (s)
                         (dB)         (dB)         phases (dB)   16 seeds (dB)         terms (ppm)
==============  =======  ===========  ===========  ============  ====================  ===========  =======
ff_hot, 85 C    2048     83.25        86.52        80.21-92.50   83.14 (79.69-90.01)   -25, 22, 22  1998
ff_hot, 85 C    4096     84.65        84.64        81.05-89.24   82.55 (78.62-85.18)   -25, 22, 23  3921
tt, 27 C        4096     83.34        82.16        80.61-88.97   82.86 (79.73-85.00)   -23, 20, 21  4003
ss_cold, -20 C  2048     86.85        89.01        80.15-89.01   84.30 (79.73-89.69)   -24, 19, 7   1991
==============  =======  ===========  ===========  ============  ====================  ===========  =======

The chopper terms are the growth of x1 a chop, its alternating part and
the charge difference of the two states. The CPU is that of the whole make
tone run on one core, block runs of the model included. The runs before
the change took 2320 to 2629 s for 2048 samples with five other runs
beside them on the host, so the two sets do not compare the circuits'
cost.

The same runs on the final circuit (commit 8da749d, whose model takes the
charge ratio read anew) give the following table. The circuit did not
change, and the transistors read as on 311d12e; the model moves with its
DC ratio, as one record's draw of the quantization noise does.

==============  =======  ===========  ===========  ============  ====================  ===========  =======
Corner          Samples  Transistors  Model        Model, 16     Model with noise,     Chopper      CPU (s)
                         (dB)         (dB)         phases (dB)   16 seeds (dB)         terms (ppm)
==============  =======  ===========  ===========  ============  ====================  ===========  =======
ff_hot, 85 C    2048     83.25        87.05        78.57-87.05   82.33 (75.22-89.68)   -25, 22, 22  1952
ff_hot, 85 C    4096     84.65        86.62        80.79-88.99   83.42 (80.44-85.36)   -25, 22, 23  3821
tt, 27 C        4096     83.34        85.06        79.48-88.82   82.79 (78.31-85.29)   -23, 20, 21  3859
ss_cold, -20 C  2048     86.85        85.73        79.65-91.02   84.23 (78.69-88.63)   -24, 19, 7   1981
==============  =======  ===========  ===========  ============  ====================  ===========  =======

The transistors read 0.5 to 2.6 dB above the model's median with noise at
every corner run, inside its spread over the 16 seeds, and at ff_hot
within the 3 dB that finding 39 asks: 1.23 dB over 4096 samples and
0.92 dB over 2048. A transient on transistors makes no noise, so the
transistors are expected above that median by up to the share of the
model's noise, which over 4096 samples at ff_hot moves the model from
86.62 dB without noise to 83.42 dB.

1.25 Top plates at ss_cold
--------------------------

With the offset rows in mismatch run at every corner, int1_offset read
-742 to +656 uV at 3 sigma about the mean at ss_cold (sigma 233 uV, 20
samples, extracted int1 of d700e3f, signoff sim), against -96 to +96 uV at
tt and -119 to +125 uV at ff_hot. The nominal offset stayed below 1 uV at
every corner. CI had not seen it, because a row with samples ran at tt
alone until the lock named the corners.

A 20 mV step in series with the gate of each of the 85 MOS devices of the
extracted int1, one at a time, was run at ss_cold with nominal devices, as
in section 5. Each offset per volt, times the device's Pelgrom sigma, gives
its share. The following table gives the 3-sigma shares by group, added by
root-sum-square.

==========================================  =========  =========  =========  =========
Group                                       ss_cold,   ss_cold    tt         ff_hot
                                            before     after      after      after
==========================================  =========  =========  =========  =========
p1 top-plate switches, both sides           555.2 uV   53.8 uV    61.1 uV    68.2 uV
p2d, both sides                             35.8 uV    37.6 uV    53.9 uV    64.4 uV
input chopper                               50.0 uV    44.8 uV    3.4 uV     58.2 uV
ota1, chopped                               17.4 uV    17.4 uV    21.9 uV    32.2 uV
CMFB switches                               31.4 uV    9.0 uV     12.4 uV    27.4 uV
other int1_sc switches                      36.5 uV    6.5 uV     4.5 uV     9.2 uV
output chopper                              4.3 uV     1.1 uV     0.2 uV     2.3 uV
root-sum-square                             561.0 uV   82.1 uV    85.5 uV    118.6 uV
==========================================  =========  =========  =========  =========

The p1 top-plate switch (0.42/0.15 NMOS and 0.42/0.35 PMOS) carried it
all. Each PMOS moved the offset by 4.1 uV per mV of threshold at ss_cold
against 0.33 uV at tt, and each NMOS by 2.9 uV against 0.06 uV. That is
six times what the switch's own channel charge gives, so the term is not
charge injection. At ss_cold and -20 C the NMOS half hardly conducts at
vcm, and the minimum PMOS settles the top plate with a time constant of
about 290 ns. In the nominal run the Cdac bottom plate kicked the top
plate, which stood +163 or -175 mV from vcm 20 ns into p1 and ended it
208 uV above or 280 uV below vcm. The bit sets the sign of the kick, and
the two directions settle unequally, so a threshold step on one side
changes that side's DAC charge by a different amount for the two bits, and
the balanced pattern reads the difference as offset. It is a true offset of the
modulator as well, whose DAC charges would differ in the same way. For the
same reason the chopper appeared to work ten times worse at ss_cold, since
this term is not chopped.

The following table gives each attempt at ss_cold, with the PMOS of both
top-plate switches widened in the extracted netlist of d700e3f and the
share of one PMOS from the same threshold step.

=======  ==================  ==============  =============================
Attempt  Top-plate PMOS      Share of one    int1_offset, 20 samples
                             PMOS, 1 sigma
=======  ==================  ==============  =============================
0        0.42/0.35           115.6 uV        sigma 233 uV (signoff sim)
1        1/0.35              15.2 uV         mean -13.3, sigma 25.4 uV
2        2/0.35              17.6 uV         not run
=======  ==================  ==============  =============================

With 1 um the top plate ends p1 within 6 uV of vcm, the same on both
sides, and the share falls to what its channel charge gives. With 2 um the
larger channel charge outweighs what the settling gains, so the PMOS of
the top-plate switch is now 1/0.35 in the schematic and the layout script,
like p2d's (section 1.23). The redrawn int1_sc passes DRC and LVS with its
area unchanged.

The following table gives int1_offset on the redrawn int1 (20 samples a
corner, signoff sim), beside the runs before it.

=======  ============================  ============================
Corner   Before (mean, sigma, 3 sigma  After (mean, sigma, 3 sigma
         about the mean)               about the mean)
=======  ============================  ============================
tt       -0.1, 32.0, ±96 uV (CI)       3.0, 39.9, -117 to +123 uV
ss_cold  -42.9, 233, -742 to +656 uV   -0.5, 38.1, -115 to +114 uV
ff_hot   3.3, 40.7, -119 to +125 uV    9.3, 45.5, -127 to +146 uV
=======  ============================  ============================

The row is met at every corner. The wider PMOS releases more charge, so the
sigma grew by 25% at tt and 12% at ff_hot. The measured sigmas exceed the
root-sum-square of the shares by 15 to 40%, as the first cut's did
(section 5).

2. Whole modulator
==================

The whole modulator converts at every corner with the extracted int1. The
figures below come from the mod_dc runs of the clean-clone CI run of commit
17e9d2e (512 samples after a supply ramp, sinc3 word over samples 130 to
511, loaded comparator, trtol = 3 without device bypass), beside those of
commit b9a0a65, before the balanced int1 and the wider p2d switch (section
1.23).

The following table gives the decimated DC error at each input and corner.

=========  =========  ==============  =============  =============  =============
Corner     vin (V)    vout (V)        error (%FS)    error (%FS),   power (uW)
                                                     b9a0a65
=========  =========  ==============  =============  =============  =============
tt         -0.6       -0.601025       -0.1281        -0.1248        89.71
tt         -0.4       -0.400717       -0.0897        -0.0871        89.72
tt         0          0               0              0.0046         89.73
tt         +0.4       0.400728        0.0910         0.0913         89.73
tt         +0.6       0.601078        0.1348         0.1409         89.72
ss_cold    -0.4       -0.400740       -0.0925        -0.1114        81.32
ss_cold    0          0               0              0.0046         81.32
ss_cold    +0.4       0.400724        0.0905         0.1144         81.33
ff_hot     -0.4       -0.400822       -0.1028        -0.0977        102.08
ff_hot     0          0               0              0.0047         102.09
ff_hot     +0.4       0.400823        0.1029         0.1059         102.08
=========  =========  ==============  =============  =============  =============

No run has a wrong decision or an unsettled dout, and every run took 331
to 338 time points a sample. The error follows a gain of about 1.002,
which comes from the extracted int1, whose Cs charge exceeds its Cdac
charge by 0.2 to 0.26% (int1_charge_ratio_pct of the model bench, section
1.12). At ss_cold the error fell from 0.114 to 0.091 %FS at ±0.4 V, the
corner whose settling changed. The loop's offset from the ±0.4 V pair,
half the sum of the two errors, is 5.3 uV at tt, -8.0 uV at ss_cold and
0.4 uV at ff_hot, against 16.8, 11.8 and 32.8 uV in b9a0a65. Power
includes the bench bias current times vdd.

At zero input the loop now runs the idle pattern 0011 without slips from
the 16th sample on at every corner, so the last full sinc3 word reads 0 uV
at tt, ss_cold and ff_hot, and the word before it -6.1, -3.1 and 0.0 uV.
In b9a0a65 the pattern slipped and the last word read 36.6, 36.6 and
37.4 uV, the word before it -15.3, 3.1 and 51.9 uV. The zero-input figure
is therefore one word of an idle pattern and says less of the offset than
the ±0.4 V pair does.

The model runs beside each mod_dc run at tt and reads its decimated output
at the same input. The following table gives both (CI run of 17e9d2e,
model without noise, extracted leaves and int1 for its block runs).

==========  ===============  ===============  ===============
Input (V)   Transistors (V)  Model (V)        Difference
                                              (%FS)
==========  ===============  ===============  ===============
-0.6        -0.601025        -0.601211        0.0233
-0.4        -0.400717        -0.400813        0.0119
0           0                0                0
+0.4        0.400728         0.400826         0.0122
+0.6        0.601078         0.601238         0.0200
==========  ===============  ===============  ===============

The agreement row reads -0.4, 0 and +0.4 V, and the largest difference
there is 0.0122 %FS, against 0.0235 %FS in b9a0a65.

3. Offset extraction checks
===========================

The offset of int1 is fitted step by step, with the DAC step and the
finite-gain leak as free terms, so that neither can pose as offset. The
nominal int1_offset runs below are schematic runs at tt with the chopper
running, from the offset_nominal row of signoff/rhoven.toml. The first three
were made with the first version of the bench, whose pattern counter stepped
on latch (section 1.6). The last two come from the clean-clone CI run with
the present bench.

The following table gives the nominal offset for both DAC patterns and both
solver tolerances.

==========  =======  ===========  ==========  ============
Pattern     reltol   Bench        offset_uv   mean out1
==========  =======  ===========  ==========  ============
+--+        1e-3     first        -1.73       3.44 mV
-++-        1e-3     first        0.89        -3.43 mV
+--+        1e-4     first        0.15        3.45 mV
+--+        1e-3     present      0.29        0.007 mV
-++-        1e-3     present      0.10        -0.007 mV
==========  =======  ===========  ==========  ============

The two patterns agree within 2.6 uV and read within ±20 uV in both
versions. The two tolerances agree within 1.9 uV, inside the 10 uV that the
offset rows can bear. The run at reltol 1e-4 took 1178 s on one thread
against about 420 s at 1e-3, so the benches keep the default tolerance. The
comparison at reltol 1e-4 was not repeated with the present bench.

4. CPU time
===========

4.1 First cut
-------------

The first clean-clone CI run took 3970 s on 8 cores. mod_dc (11 runs of
1449 to 1615 s) and int1_offset (22 runs of 385 to 510 s) made up most of
it. The following table gives one run of each changed bench at tt before
and after each change, as ngspice's analysis time on a shared machine.

=================  ======================================  ===========  ========
Bench              Change                                  Points a     Seconds
                                                           sample
=================  ======================================  ===========  ========
int1_offset        first cut (Sparse, XSPICE pattern,      639          296
                   32 settling samples)
int1_offset        KLU                                     639          235
int1_offset        PWL bit lines                           356          104
int1_offset        8 settling samples, phase probe         360          91
int1_gain          first cut                               602          60.6
int1_gain          KLU, PWL sources, phase probe           342          26.8
mod_dc             first cut (Sparse, trtol 7, 20 ns cap)  390          1449 to
                                                                        1615
mod_dc             KLU, trtol 1, chgtol 3e-15, 100 ns cap  690          1488 to
                                                                        1560
comparator_tran    first cut (20 ps cap)                                50 to 71
comparator_tran    loop settings (100 ns cap)                           under 2
=================  ======================================  ===========  ========

The mod_dc runs were made three side by side with schematic leaves. The
correct comparator costs about 1.8 times the time points of the first cut,
and KLU and the wider step cap take back the time. Cutting the settling
samples of int1_offset from 32 to 8 moved the nominal offset by less than
1 uV and the mean of x1 by less than 0.01 mV, and the 64-sample window is
kept. A mod_dc run with extracted ota1 and int1_sc took 1633 s on one core
against 1294 s with the schematic leaves of the same tree.

4.2 Drawn core
--------------

The clean-clone CI run of commit 2fa3f8b took 2603 s on 8 cores (43
minutes, against 66 for the first cut), with the drawn core. The following
table gives the time of each bench in that run, from the time stamps of its
deck and log.

=================  ======  ===============  ===========
Bench              Runs    Each (s)         Sum (min)
=================  ======  ===============  ===========
mod_dc             11      1152 to 1390     238
int1_offset        22      75 to 96         32
int1_gain          20      31 to 38         12
int1_held          20      21 to 23         7
int2_cm            8       48 to 53         7
int2_swing         6       2 to 22          1
clockgen_tran      6       5 to 6           under 1
int1_ac            6       1 to 4           under 1
comparator_tran    3       under 1          under 1
int2_ac            6       under 1          under 1
bias_op            6       under 1          under 1
=================  ======  ===============  ===========

The three drawn cells took about 2 minutes of the run with their DRC, LVS,
extraction and rows, and the planted faults 11 s. mod_dc holds 80% of the
simulation time, and its eleven runs fill two waves on 8 cores. A machine
with 2 cores would take about 2.5 hours, past the 120-minute limit of CI.

4.3 Model, agree and decimator
------------------------------

The clean-clone CI run of commit 2c6442a, with the model, agree and the
decimator, took 3530 s on 8 cores (59 minutes). The following table gives
the time of each bench in that run, from the time stamps of its files.

=================  ======  ===============  ===========
Bench              Runs    Each (s)         Sum (min)
=================  ======  ===============  ===========
mod_dc             11      1310 to 1827     284
int1_offset        22      72 to 121        31
agree              1       1359             23, on 3 cores
int1_held          20      34 to 46         13
int2_cm            8       84 to 97         12
int1_gain          20      33 to 37         11
model              6       54 to 60         6
decimator_flow     1       271              5, on 2 cores
int2_swing         6       3 to 40          3
clockgen_tran      6       8 to 11          1
int1_ac            6       1 to 3           under 1
decimator_bench    1       1                under 1
comparator_tran    3       under 1          under 1
int2_ac            6       under 1          under 1
bias_op            6       under 1          under 1
=================  ======  ===============  ===========

agree started after most of the mod_dc runs, and its three modulator runs
beside them slowed every run of the last wave. The planted faults took
114 s, most of it the model at three corners for the missing output load.

4.4 Time points of a modulator sample
-------------------------------------

A modulator run costs its time points times the work of each, and about
70% of that work is the evaluation of the MOS devices (ngspice's load
time, 229 of 323 s in a 40-sample run). clockgen held 88 of the
modulator's 267 MOS devices. Each point of a run is counted for the last
edge of clk, less 1 ns, before it, so that each sample splits into the
four edges p1 start, mid p1 (chop and latch), p2 start and mid p2. mod_dc
prints that count for every run (points_per_sample and points_EDGE).

The following table gives the points a sample at each edge, from 40-sample
mod_dc runs at tt and 0.3 V with the extracted int1 (34 samples counted
after start-up), and the wrong decisions among their last 38.

=====================================  =======  =======  =======  =======  =======  =======
Change                                 p1       mid p1   p2       mid p2   Total    Wrong
                                       start             start
=====================================  =======  =======  =======  =======  =======  =======
Before: trtol 1, chgtol 3e-15          187.7    204.2    235.9    59.5     687.3    0
trtol 2                                143.3    149.5    171.7    49.2     513.6    0, 2 at
                                                                                    ff_hot
trtol 3                                118.6    122.3    145.9    42.5     429.3    3
trtol 7                                72.5     78.9     90.5     29.5     271.4    6
trtol 7, chgtol 1e-15                  87.7     95.2     109.6    31.1     323.5    5
trtol 7, chgtol 1e-14 (defaults)       62.5     64.9     74.0     28.5     229.9    4
After: clockgen without its clock      184.7    184.7    228.6    56.6     654.7    0
buffer and the ch0b, ch1b drivers
And the latch stage at 7.5 um          184.6    173.6    227.6    56.6     642.4    0
(not kept)
=====================================  =======  =======  =======  =======  =======  =======

Within an edge the points gather where transitions follow one another. In
the run before the change, 40 to 70 points of each edge fell in its first
3 ns, where clk, its inverter, its buffer, the divider and the first phase
driver switch in turn, and 20 to 30 fell at each delayed edge (p2 and the
DAC selects 3 ns after p2d, the chopper's output side 3 ns after its input
side, the new state 4 ns later, latch 5 to 6 ns after that, p1d and latch
at the start of p2) and in the settling after p1 and p2 close. The edge in
the middle of p2, where only clk, its inverter and the flops move, took
60 points. About 260 steps a sample were rejected beside the 687 accepted.
Most fall at edges that no source marks: in a trial with clockgen's outputs
taken from pulse sources, the rejections of a 40-sample run fell from
11,400 to 4,800, while the points rose with the sources' own breakpoints.

The following table gives the attempts on the CPU of a modulator
run. Section 1.19 gives each failure.

=======  ==========================================  ==========================================
Attempt  Change                                      Figure
=======  ==========================================  ==========================================
1        Solver settings: trtol 1.5 to 7, chgtol     Every setting that cut points decided
         4e-15 to 1e-14, a 250 ns cap, Gear,         wrongly in the loop or in comparator_tran,
         itl4, newtrunc, device bypass               or moved the offset (bypass, 17% less CPU
                                                     and 6.8 uV more offset). None is kept.
2        clockgen: the clock buffer, the ch0b and    654.7 points a sample against 687.3 (-4.7%),
         ch1b drivers and their loads removed        7% fewer Newton iterations and 10% less
         (82 MOS against 88)                         CPU in runs side by side. Kept.
3        Clock edges: a 0.2 ns bench clock edge,     +2%, -1.9% at the same CPU, and -30% in
         the latch stage at 7.5 um, a 50 ns cap in   int1_offset with 0.6 uV of offset. None
         the int1 benches                            is kept.
4        Fine steps at the latch alone: a            The loop decided right only at trtol 3
         differential probe, trapezoidal damping,    with the probe, and comparator_tran
         Newton tolerances, delay lines of XSPICE    decided 1 mV wrongly with every setting
         buffers and of lossless lines, supply       above trtol 1. None is kept. Ideal clocks
         decoupling, a 3 ns clock edge, and ideal    bound clockgen's share at 38% of the CPU.
         clocks as a bound
5        Device bypass in the benches whose loop     15 to 18% less CPU in 40-sample runs at
         the comparator closes                       every corner, the same points, no wrong
                                                     decision. DC figures moved by up to
                                                     0.0101 %FS. Kept in mod_dc, agree and
                                                     int2_cm.
=======  ==========================================  ==========================================

A modulator run therefore stays near 650 time points a sample, four times
the 170 that a CI run of 200 core-minutes needs. The points are set by the
sequence of edges that the timing asks for (twelve groups a sample) and by
the truncation test that the comparator needs, and neither gives way
without a wrong decision.

4.5 CI run with the leaner clock generator
------------------------------------------

The clean-clone CI run of commit bb8d6f8 (empty HOME, .ci/run) took 5870 s
on 8 cores (98 minutes) and 701.5 core-minutes of CPU, user and system
time of every process that it waited for. It exited 0 with SIGNOFF OPEN
on rhoven (offset_nominal alone failing, on signoff/pending) and SIGNOFF
PASS on ota1, int1_sc and int1. This machine is slower than the one of the
earlier records: the same int1_offset runs took 111 to 221 s against 72 to
121 s in the run of commit 2c6442a. A 16-sample mod_dc run took 91 s of
CPU alone, 122 to 138 s with three others beside it and 132 to 141 s with
seven, so a run's CPU grows by about half on a loaded machine. The
following table gives the time of each bench in the run, from the time
stamps of its files.

=================  ======  ===============  ===========
Bench              Runs    Each (s)         Sum (min)
=================  ======  ===============  ===========
mod_dc             11      2358 to 3008     495
int1_offset        22      111 to 221       54
agree              1       2085             35, on 3 cores
int1_gain          20      46 to 79         20
int1_held          20      39 to 74         19
int2_cm            8       98 to 123        15
model              6       93 to 108        10
decimator_flow     1       466              8, on 2 cores
int2_swing         6       5 to 52          3
clockgen_tran      6       10 to 15         1
int1_ac            6       1 to 6           under 1
int2_ac            6       under 2          under 1
comparator_tran    3       under 2          under 1
bias_op            6       under 2          under 1
decimator_bench    1       2                under 1
=================  ======  ===============  ===========

The drawn cells took about 2 minutes with their DRC, LVS, extraction and
rows, and the planted faults 164 s. mod_dc holds 75% of the benches' run
time. Its runs took 626 to 660 points a sample (650 to 656 at tt, 656 to
660 at ss_cold and 626 to 628 at ff_hot), and at zero input 186, 183, 227
and 57 points at the four edges at tt. signoff starts the runs in the order of the rows, and
the agreement row is the last of the locked ones, so agree started after
the first eight mod_dc runs had ended, beside the last three. No key of
signoff starts a bench earlier.

`make sim VIN=-0.25` on a clean clone of bb8d6f8 with an empty HOME built
its venv, netlists and layout and ran mod_dc in 55 minutes, the first 35
of them beside other runs. It printed vout_v = -0.25043 and error_uv =
-431.82, no offset figure and no wrong decision, and exited 0.

The run misses the 30 minutes and the 200 core-minutes of the aim. At
about 470 core-minutes without the load's share, a 2-core machine would
take about four hours, so ci_time stays on signoff/pending.

The landing CI run of the same commits on this machine passed CI's limit
of 120 minutes and was stopped during rhoven's rows. The machine's speed
varies by up to 1.7 times from one hour to the next: the same 24-sample
mod_dc run took 175 s of CPU and, ten minutes later beside two others,
105 s. A run measured at 98 minutes therefore has no margin against the
limit, and only a cheaper modulator run gives one.

4.6 CI run with device bypass
-----------------------------

The clean-clone CI run of commit 41a89ea (empty HOME, .ci/run) took 6763 s
on 8 cores (113 minutes) and 790.5 core-minutes of CPU. It exited 0 with
SIGNOFF OPEN on rhoven (offset_nominal alone failing, on signoff/pending)
and SIGNOFF PASS on ota1, int1_sc and int1. The machine ran about 1.35
times slower than in the run of bb8d6f8: int1_offset, which runs without
bypass, took 144 to 312 s a run against 111 to 221 s. That ate the 16% that
bypass saves, and the run came within 7 minutes of CI's limit. The
following table gives the time of each bench, from the time stamps of its
files.

=================  ======  ===============  ===========
Bench              Runs    Each (s)         Sum (min)
=================  ======  ===============  ===========
mod_dc             11      2716 to 3129     539
int1_offset        22      144 to 312       77
agree              1       2410             40, on 3 cores
int1_held          20      71 to 109        30
int1_gain          20      62 to 96         26
int2_cm            8       145 to 163       21
model              6       119 to 149       13
decimator_flow     1       510              9, on 2 cores
int2_swing         6       7 to 71          4
clockgen_tran      6       11 to 17         2
int1_ac            6       1 to 7           under 1
int2_ac            6       under 2          under 1
comparator_tran    3       under 2          under 1
bias_op            6       under 2          under 1
decimator_bench    1       2                under 1
=================  ======  ===============  ===========

rhoven's rows took 6429 s and its planted faults 214 s. The three mod_dc
runs at zero input started first and ended after 48 minutes. The other
runs at tt and the first at ss_cold started after 20 minutes, once the
int1 benches, int1_ac, int2_ac and the model had been started, and the
last three mod_dc runs started at 48 minutes and ended at 100. agree
started at 67 minutes, when the runs at tt ended, and ran for 40 minutes
beside the last mod_dc runs and the project's benches. The run is bound by
its CPU, since 791 core-minutes on 8 cores need 99 minutes however the runs
are ordered, and only a cheaper modulator run shortens it.

4.7 CI run with the loaded comparator
-------------------------------------

The clean-clone CI run of commit b9a0a65 (empty HOME, CI=true, .ci/run)
took 1863 s on 8 cores (31 minutes) and 218.1 core-minutes of CPU, against
113 minutes and 790.5 core-minutes for 41a89ea. It exited 0 with SIGNOFF
OPEN on rhoven (offset_nominal alone failing, on signoff/pending) and
SIGNOFF PASS on ota1, int1_sc and int1. The following table gives the time
of each bench. The mod_dc and model runs are timed from their own files,
the deck benches from the first output of ngspice to its last (int1_offset
from the 7 of its 22 runs that started once the record began).

=================  ======  ===============  ===========
Bench              Runs    Each (s)         Sum (min)
=================  ======  ===============  ===========
mod_dc             11      727 to 882       145
int1_offset        22      76 to 96         about 31
int1_gain          20      25 to 39         about 11
model              6       74 to 105        9
int1_held          20      7 to 16          about 4
int2_cm            8       22 to 34         4
decimator_flow     1       204              3, on 2 cores
int2_swing         6       2 to 21          1
clockgen_tran      6       3 to 7           under 1
int1_ac            6       1 to 3           under 1
int2_ac            6       under 2          under 1
comparator_tran    3       under 2          under 1
bias_op            6       under 2          under 1
decimator_bench    1       1                under 1
=================  ======  ===============  ===========

rhoven's rows took 1683 s and its planted faults 112 s. The drawn cells
took about a minute with their DRC, LVS, extraction and rows. The five
mod_dc runs of the agreement and offset rows started first and ended after
13 to 15 minutes, and the other six started at 15 minutes and ended by 28.
Each mod_dc run at tt carries the model's block runs beside it (about 90 s
on two more cores). The cells.spice of every mod_dc run folder holds the
extracted int1 (856 capacitors in its subcircuit), as the rows and this
record say.

The machine ran faster than in the run of 41a89ea. int1_offset, which did
not change, took 76 to 96 s a run against 144 to 312 s there. Of the
factor of 3.6 by which the mod_dc runs shortened (727 to 882 s against
2716 to 3129 s), about 2 is the hour, and about 1.7 the halved time points
less the 16% that device bypass had saved. An hour 1.9 times slower than
this one would take the run past the 60 minutes of the budget.

The run meets the 60 minutes of the budget and misses its aim of 30
minutes and 200 core-minutes by 1 minute and 18 core-minutes. A 2-core
host would need about 110 minutes in a good hour and up to 1.7 times that
in a slow one, so it stays out of reach by analysis (ci_time on
signoff/pending).

4.8 CI run with the balanced int1
---------------------------------

The clean-clone CI run of commit 17e9d2e (empty HOME, CI=true, .ci/run)
took 2091 s on 8 cores (35 minutes) and 245.6 core-minutes of CPU, against
1863 s and 218.1 core-minutes for b9a0a65. It exited 0 with SIGNOFF PASS on
rhoven, ota1, int1_sc and int1. The following table gives the time of each
bench, timed as in section 4.7 (int1_offset from all 22 of its runs).

=================  ======  ===============  ===========
Bench              Runs    Each (s)         Sum (min)
=================  ======  ===============  ===========
mod_dc             11      824 to 928       161
int1_offset        22      62 to 136        about 34
int1_gain          20      25 to 47         about 12
model              6       104 to 127       11
int1_held          20      6 to 20          about 4
int2_cm            8       21 to 35         3
decimator_flow     1       206              3, on 2 cores
int2_swing         6       2 to 24          1
the other six      28      under 20         under 1 each
=================  ======  ===============  ===========

rhoven's rows took 1888 s and its planted faults 122 s. The five mod_dc
runs of the agreement and offset rows started at 1.4 minutes and ended
after 16.3 to 16.9, and the other six started at 17.0 to 18.7 minutes and
ended by 32.8. The cells.spice of every mod_dc run folder holds the
extracted int1 (852 capacitors in its subcircuit).

A mod_dc run took 331 to 338 time points a sample against 325 to 336,
so the mod_dc runs took about 11% more CPU for 1% more points, and
int1_offset, whose deck did not change, took 62 to 136 s a run against 76
to 96 s. That points to a slower hour of the host rather than to the
circuit, but the old commit was not rerun in the same hour, so the cause
is not shown. The run meets the 60 minutes of the budget and misses its
aim of 30 minutes and 200 core-minutes by 5 minutes and 46 core-minutes
(ci_time on signoff/pending).

4.9 CI run with ota1's chopped nodes apart
-------------------------------------------

The clean-clone CI run of commit 8da749d (empty HOME, CI=true, .ci/run)
took 1199 s on 8 cores (20 minutes) and 140.8 core-minutes of CPU, and
that of 311d12e, the layout change alone, 1198 s and 140.5 core-minutes.
Both exited 0 with SIGNOFF PASS on rhoven, ota1, int1_sc and int1. The
following table gives the time of each bench of 8da749d, timed as in
section 4.7.

=================  ======  ===============  ===========
Bench              Runs    Each (s)         Sum (min)
=================  ======  ===============  ===========
mod_dc             11      485 to 512       91
int1_offset        22      up to 79         21
int1_gain          20      up to 34         8
model              6       49 to 61         6
int1_held          20      up to 10         3
int2_cm            8       up to 23         3
decimator_flow     1       124              2, on 2 cores
int2_swing         6       1 to 20          1
the other six      28      under 5          under 1 each
=================  ======  ===============  ===========

rhoven's rows took 1068 s and its planted faults 75 s. A mod_dc run took
331 to 339 time points a sample, as in 17e9d2e (331 to 338), and the
cells.spice of every mod_dc run folder holds the extracted int1 (846
capacitors in its subcircuit). The same work took 824 to 928 s a mod_dc run
and 35 minutes in the run of 17e9d2e, so the host ran about 1.7 times
faster in this hour, the spread between hours that the plan allows for.
The run meets the aim of 30 minutes and 200 core-minutes here; in a slow
hour it would take about 34 minutes and 240 core-minutes, and a 2-core host
about 70 minutes in a good hour and 120 in a slow one, so ci_time stays on
signoff/pending.

4.10 CI run with the offset samples at three corners
----------------------------------------------------

The clean-clone CI run of commit 9aa285f (empty HOME, CI=true, .ci/run)
took 1914 s on 8 cores (32 minutes) and 230.9 core-minutes of CPU. It
exited 0 with SIGNOFF PASS on rhoven, ota1, int1_sc and int1. The
following table gives the time of each bench, each run timed from the first
to the last file written in its run folder.

=================  ======  ===============  ===========
Bench              Runs    Each (s)         Sum (min)
=================  ======  ===============  ===========
mod_dc             11      569 to 731       120
int1_offset        62      58 to 110        76
int1_gain          20      25 to 38         10
model              6       69 to 79         7
int1_held          20      11 to 15         4
int2_cm            8       22 to 36         4
decimator_flow     1       152              3, on 2 cores
int2_swing         6       2 to 19          1
the other six      28      under 7          under 1 each
=================  ======  ===============  ===========

rhoven's rows took 1753 s and its planted faults 99 s. int1_offset now runs
20 samples at each of tt, ss_cold and ff_hot, as the lock asks, beside the
two nominal patterns at tt: 62 runs against 22 in the run of 8da749d
(section 4.9). A mod_dc run took 330.5 to 338.2 time points a sample, as
in 8da749d (331 to 339), but 569 to 731 s against 485 to 512 s, so the host
ran 1.2 to 1.4 times slower in this hour. The cells.spice of the run
folders int1_offset/ss_cold_sample_1 and mod_dc/tt_vin_0 holds the
extracted int1 (846 capacitors in its subcircuit), with both p1 top-plate
PMOS at 1/0.35. The run misses the aim of 30 minutes and 200 core-minutes,
and ci_time stays on signoff/pending.

5. Offset in mismatch
=====================

The share of each switch group was found in int1_offset at tt with the
chopper running, by a 20 mV source in series with the gate of one device at
a time. The offset moved per volt, times the Pelgrom sigma of the device
(AVt/sqrt(W L) with AVtn = 5.5 mV.um for nfet_01v8_lvt and AVtp =
10.9 mV.um for pfet_01v8_lvt), gives its share, and the devices of a group
add by root-sum-square. Groups marked by symmetry were simulated on one
device and scaled. The nominal run read 0.5 uV.

The following table gives the 3 sigma shares of the first cut (schematic).

=================================================  ===========
Group (first-cut size, um)                         3 sigma (uV)
=================================================  ===========
Input chopper PMOS (4 x 6/0.35)                    204.8
p2d PMOS (2 x 4/0.35)                              102.0
p1 top plate PMOS (2 x 1/0.35)                     75.0
p1 top plate NMOS (2 x 0.5/0.15)                   22.2
p1d input switches, by symmetry                    18.6
Input chopper NMOS (4 x 3/0.15)                    17.7
p2d NMOS (2 x 2/0.15)                              17.3
p1d Cdac reset switches, by symmetry               14.9
CMFB switches (one of 16 simulated)                10.8
ota1 input pair, output chopper, p2 bottom plate   2.1, 1.8, 0.1
Root-sum-square                                    244.5
=================================================  ===========

The root-sum-square of 244.5 uV is close to the 241 uV that the charge
budget predicts. The rest of the 295 uV measured comes partly from the
fit. In mismatch x1 steps about 3% more on one side of its start than on
the other, and the three-term fit of int1_offset reads that as offset. A
fit with an even-order term in x1 read 177 uV where the three-term fit read
209 uV on one first-cut sample. The row keeps the three-term fit, the
more pessimistic reading, since the cause of the unequal steps is not
isolated.

The following table gives the on-resistance of single switches at vcm
(schematic, DC).

==========================  =======  ========  ========  ========  =======
Switch (um)                 tt       ss, 1.62  ss, 1.62  ff, 1.62  ff_hot
                                     V, -20 C  V, 85 C   V, -20 C
==========================  =======  ========  ========  ========  =======
nfet_01v8_lvt 0.42/0.15     10.9k    1.57M     236k      33.6k     4.3k
nfet_01v8_lvt 2/0.15        1.8k     102k      19.4k     7.9k      830
nfet_01v8_lvt 12/0.15       259      7.9k      2.34k     830       140
pfet_01v8_lvt 0.42/0.35     37k      62.6k     49.3k     25.8k     27.3k
Minimum transmission gate   8.4k     60k       41k       14.6k     3.7k
==========================  =======  ========  ========  ========  =======

The following table gives each attempt with its sizes and its figure
(int1_offset, 20 samples at tt, schematic, 3 sigma about the mean).

=======  ===========================  ======================  ==========
Attempt  Input chopper                p2d and top plate       offset
=======  ===========================  ======================  ==========
0        3/0.15 N and 6/0.35 P        2/0.15 N and 4/0.35 P,  295 uV
                                      0.5/0.15 N and 1/0.35
                                      P
1        12/0.15 N and 0.42/0.35 P    0.42/0.15 N and         115.4 uV
                                      0.42/0.35 P
2        12/0.15 N only               0.42/0.15 N and         64.7 uV
                                      0.42/0.35 P
=======  ===========================  ======================  ==========

In attempt 1 the shares at tt were 87 uV for the chopper (50.6 NMOS and
70.8 PMOS), 38.7 uV for p2d and 38.8 uV for the top plate, 103 uV in
root-sum-square, and the sigma read 36.0 uV about a mean of 7.4 uV.
Attempt 2 drops the chopper's PMOS half, which gave 10% of the chopper's
conductance at ss_cold and 70.8 uV of offset. The row (200 uV) is met and
the stretch row (50 uV) is missed. The nominal offset with the attempt 2
sizes is within 0.9 uV at tt, ss_cold and ff_hot with both DAC patterns,
and the nominal gain error is -0.012% at ss_cold and -0.0001% at ff_hot.

The mismatch of a sample is drawn device by device in the order of the
netlist, and every int1 bench places clockgen ahead of int1. When clockgen
lost two devices (section 4.4), each int1 device took another draw, and
the row read 140.1 uV (mean 37.8 uV, sigma 34.1 uV, CI run of bb8d6f8)
against 114.7 uV before. The following table tells the draw from the
circuit (int1_offset, 20 samples at tt, extracted int1, signoff sim).

===========================================  ==========  ==========
clockgen                                     Mean        Sigma
===========================================  ==========  ==========
before, with its clock buffer                23.6 uV     24.0 uV
after, as in CI                              37.8 uV     34.1 uV
after, two unconnected devices appended      22.8 uV     22.4 uV
===========================================  ==========  ==========

The appended devices give int1 back its earlier draws, and the offset
returns within 1.6 uV of the mean and sigma of the circuit before, so the
change of the row is a new draw of the mismatch and not of the circuit.
Twenty samples leave a sigma uncertain by about 16%.

6. Corners and crossings
========================

The crossings of process, supply and temperature that the locked corners do
not name were run once, outside CI, on each block's shortest bench:
bias_op, int2_ac, int2_swing, int2_cm, comparator_tran, clockgen_tran and
int1_ac (extracted leaves). ss at 1.62 V and 85 C and ff at 1.62 V are the
locked corners with `at`, and the rows that hold them are in
signoff/rhoven.toml (int2_common_mode_ff_low, clock_nonoverlap_ff_low,
clock_nonoverlap_ss_hot, and every row with both temperature ends). The
mixed processes and the passives of the opposite extreme have corners of
their own in signoff/sweeps/crossings.toml (`make crossings`).

The following table gives the least margin of each block at the crossings
(schematic leaves except int1_ac).

=========================  ==================================  ==============
Block and bench            Worst figure                        Where
=========================  ==================================  ==============
bias (bias_op)             -4.16% current, 0.34% drop          sf 1.62 V 85 C
int2 (int2_ac)             75.42 deg in the hold phase         ss low RC
ota2 (int2_swing)          70.27 dB over the swing             ff 1.62 V 85 C
int2 (int2_cm)             4.68 mV common-mode error           sf 1.62 V -20 C
comparator                 1.765 ns decision at 1 mV           ss low RC
clockgen                   7.46 ns p1 to p2 gap                ff 1.62 V -20 C
int1 (int1_ac)             83.3 deg, 78.8 deg in the hold      ss low RC
                           phase
int1 (int1_ac)             70.4 dB                             sf 1.62 V -20 C
=========================  ==================================  ==============

Every crossing passes. int1_ac first read -952.6 deg of common-mode margin
at fs, 1.62 V, 85 C and -539.3 deg at ss with low passives, which was the
ill-conditioned AC run of section 1.12. After its fix it reads 94.3 deg at
both. The int1 benches were also run at ss, 1.62 V, 85 C and ff, 1.62 V,
-20 C with the resized switches: int1_gain read +0.0003% and -0.0002%, and
the nominal offset -2.6 uV and 0.8 uV (schematic).

7. Layout
=========

ota1, int1_sc and int1 are drawn by the Magic scripts in layout/ and each
passes signoff's DRC (KLayout and Magic) and LVS in a configuration of its
own. The input pair of ota1 is four units a side in two rows of ABBA and
BAAB, and the choppers are mirrored about the axis. The 48 MIM units of
int1_sc sit in a 6 by 8 common-centroid array with a ring of dummies, two
of whose corners hold the output load (section 1.17), and every group's
centroid falls on the array centre. int1 places both leaves and draws the
wires between them, sump and sumn on one track height mirrored about the
axis. The unused chopper ports ch0b and ch1b left ota1, int1 and clockgen
together with their two tracks in ota1's channels, one in each half, so
the channels stay mirrored.

The following table gives each drawn cell (clean-clone CI run of commit
17e9d2e, extracted).

=========  ===========  =======================================
Cell       Area (um2)   Row
=========  ===========  =======================================
ota1       4681         ota1_dc_gain, 72.1 to 73.8 dB
int1_sc    68333        int1_sc_pm, 96.5 to 108.3 deg
int1       93328        int1_chop_overshoot, 3.5 to 3.8%
=========  ===========  =======================================

Before the output load, the chop kicked x1 by 8.7% of its value on the
extracted int1, against 4.5% on the schematic, and recovered in about 80 ns
without ringing, so int2 sampled a settled value. The increase came from
the leaves' own wiring, and the load has brought it to 4.0% at most.
The planted layout fault joins the Cdac units of the p side to the Cs bottom
plate, and LVS of int1_sc fails with it.

8. Open problems
================

These problems are open. All but the spread of the clockgen delays are on
signoff/pending.

- clockgen has 91 devices (82 MOS, 9 MIM) against the 80 of its budget.
- The 3 ns delays of clockgen spread from 1.7 ns at ff_hot to 6.8 ns at
  ss_cold, because they come from short-channel PMOS devices.
- The CI run meets its aim of 30 minutes and 200 core-minutes on 8 cores
  only in a fast hour of the host (20 minutes and 140.8 core-minutes for
  8da749d, 35 minutes and 245.6 core-minutes for the same work of 17e9d2e
  in another hour), and a 2-core host is out of reach (section 4.9).
