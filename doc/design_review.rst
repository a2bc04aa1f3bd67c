.. ==============================================================================
.. design_review.rst            findings of the plan review and their tests
.. ==============================================================================

=========================
Rhoven plan review record
=========================

1. Findings
===========

The plan was reviewed against the specification before any circuit was
drawn, by reviewers who saw only the two documents. The table below keeps
each finding with its failing case, its severity, the fix now in the design,
and the test or run that covers it. A row whose run is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the DAC pattern ++-- and the input at vcm, out1 averages 0.2 V
       away from its start, and the finite-gain leak of 0.5/A0 a sample
       reads as 0.4 V/A0 of offset (200 uV at 66 dB) in every sample.
     - serious
     - int1_offset runs +--+ after 32 settling samples, fits the leak out of
       each step, and fails the run if mean out1 exceeds 10 mV.
     - ``tests/test_measure.py`` (leak of 2.5e-4 reads 0 within 5 uV),
       nominal int1_offset with +--+ and -++- (design notes, section 3)
   * - R2
     - A 512-sample transistor run was estimated at 6 to 30 minutes, which
       the 16 long runs of CI could not fit in 30 minutes.
     - serious
     - Four inputs in function_tt, time step capped at 20 ns, short int1
       benches, faults aimed at short benches.
     - Times of mod_dc at tt and ss_cold and of every bench in CI
       (design notes, section 4)
   * - R3
     - ota1's sampled thermal noise is kT F beta/CL whatever its gm, and is
       referred to the input by ((Cs + Cdac)/Cs)^2 = 4, so it was
       budgeted at half its value.
     - minor
     - Budget raised to 10.5 uV, input chopper switches held to 2.5 kOhm
       at 85 C. The model found ota1's sampled noise 1.5 times the budget
       (20.4 to 21.2 uV in all), and a differential load of two MIM units
       on int1's outputs brought it to 15.6 to 16.8 uV (design notes,
       sections 1.16 and 1.17).
     - noise row (model bench at 85 C at every corner), the planted fault
       int1_sc_no_load, ``tests/test_model.py`` (known noise with known
       capacitors)
   * - R4
     - The linear sum of the offset terms was 240 uV against the 200 uV row.
     - minor
     - Random terms add by root-sum-square, p1 top-plate and vcm switches
       sized near 30 kOhm, 3 sigma target 160 uV.
     - offset_mismatch (int1_offset, 20 samples, 64.7 uV after the
       resize), the share of each switch group by a threshold step on one
       device (design notes, section 5); no run with only the switches
       mismatched was made
   * - R5
     - With p2d and p2 opening together, a DAC switch opening first sends
       about 3 fC through Cdac into Cint, a 0.2% gain error that depends on
       the driver's delay.
     - minor
     - p2d opens 3 ns before p2 and the DAC selects.
     - clockgen_tran (row clock_p2d_lead, 1.8 ns at ff_hot), int1_gain
       in mismatch at tt; the run with the dacdrv delay moved by 1 ns is not
       built yet
   * - R6
     - Holding the chopper needed sources between clockgen and ota1, and
       the held offset reads near zero without mismatch.
     - minor
     - chop_en input on clockgen and the modulator, low holds state 0.
     - clockgen_tran (chop_edges_held, both directions after release);
       int1_held in mismatch with the chopper held in state 0, and the goal
       held_ratio. State 1 cannot be held and is not run; the
       specification asks for one held phase (design notes, section 1.23)
   * - R7
     - In p1 the feedback factor of int1 is about 0.94 and the crossover
       about 3.4 times higher than in p2, so 60 degrees in p2 can be 27 in
       p1, where the chop lands.
     - serious
     - Rows ota1_pm_hold and ota2_pm_hold, AC benches in both phases.
     - int1_ac and int2_ac (pm_hold_deg) at every corner and both
       temperature ends, and int1_chop in signoff/int1.toml, which holds
       the overshoot after the chop to 10% on the extracted int1 (8.6 to
       8.7%)
   * - R8
     - With the switches held, the summing nodes and cmfb see only
       capacitors and gates, so the AC benches had no operating point.
     - minor
     - Loops closed at DC through 1 TH inductors, the common-mode loop
       through a servo to vcm.
     - int1_ac and int2_ac fail unless summing nodes and output common
       mode sit at vcm within 10 mV
   * - R9
     - A signed sinc3 of gain 2^21 needs 23 bits and wraps at positive
       full scale.
     - minor
     - The bit enters as 0 or 1 and the 22-bit word is unsigned.
     - ``tests/test_sinc3.py`` (357,760, 1,755,776, 2,097,152 and
       1,048,576), decimator_bench on the RTL (rows decimator_failures and
       decimator_reset)
   * - R10
     - 512 periods of clk are 256 samples, too few for one sinc3 word.
     - minor
     - A cycle is one sample, the post script uses samples 130 to 511 and
       fails below 384 samples.
     - ``tests/test_sinc3.py`` (256 samples fail, window edges at 130
       and 511)
   * - R11
     - The offset rows resolve about 1e-4 of the signal charge a sample,
       near ngspice's default tolerance.
     - risk
     - None in the circuit. Nominal int1_offset is compared at reltol 1e-3
       and 1e-4.
     - Design notes, section 3

2. Second review cases
======================

Two more cases were found by reading the plan. Both held for it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Failing case
     - Rule
     - State
   * - S1
     - At ss_cold with a -6 dBFS tone int1 peaks near 1.15 V, where the gain
       of ota1 may have fallen by 20 dB. The loss of 2 x1/A then follows the
       tone, yet a constant-gain model still prints about 83 dB.
     - The model takes each OTA's gain against differential output over the
       full swing, and its large-step settling, at every SNDR corner and
       temperature, from extracted ota1.
     - The model bench at every corner and both temperatures
       (a1_gain_min_db, int1_settled_fs), and make tone at ss_cold
       (design notes, section 1.23)
   * - S2
     - ota1 and int1_sc are drawn as separate leaves, so the summing-node,
       output, CMFB and clock wires between them are never drawn or
       extracted.
     - A drawn int1 parent cell places and routes both leaves, passes DRC,
       LVS and extraction, and its netlist serves the int1 and modulator
       benches.
     - layout/int1.tcl, which passes DRC and LVS in signoff/int1.toml.
       The int1 and modulator benches simulate its extraction.

3. Review of the first cut and second review
============================================

The first cut was read as netlists and waveforms beside a few short runs,
and the revised plan was read again against the netlists and the kit's
model files. The table below keeps each finding with its fix and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F11
     - In 44-sample modulator runs, 8 or 9 decisions at every corner
       disagreed with the sign of x2 at 16 to 164 mV, and a 2048-sample
       tone run read 72 dB against the ideal loop's 85 dB.
     - serious
     - Every bench with the comparator runs with KLU, trtol = 1 and
       chgtol = 3e-15 C (design notes, section 1.9).
     - Rows wrong_decisions and wrong_decisions_tt (mod_dc, every corner),
       int2_wrong_decisions (int2_cm), comparator_tran at 1 mV under the
       same settings
   * - F12
     - The clean-clone CI run took 66 minutes and the landing check 83,
       with the model, agree and the drawn core still to come.
     - serious
     - KLU in every transient, shorter int1 benches, cheaper DAC pattern
       sources.
     - CI time and each bench's time (design notes, section 4)
   * - F13
     - Every xschem leaf is a grid of devices joined by labels alone,
       drafted by a script that was still in the tree.
     - minor
     - The drafting script has left the tree, and ota1 and int1_sc are
       redrawn with wires (design notes, section 1.13).
     - LVS of the drawn ota1 and int1_sc against the redrawn schematics
       (signoff/ota1.toml, signoff/int1_sc.toml), int1_ac unchanged at tt
   * - F14
     - The offset budget gave the wrong terms. The input chopper, most of
       it from its PMOS half, is the largest, then p2d and the top-plate
       switch.
     - serious
     - The input chopper is a 12/0.15 NMOS alone, and p2d and the top-plate
       switch are a minimum NMOS beside a 1 um PMOS (design notes,
       section 5).
     - offset_mismatch (int1_offset, 20 samples, 64.7 uV at 3 sigma on the
       schematic), the table of shares in the design notes
   * - F15
     - Held in p2, the summing nodes and cmfb of the wrappers have no DC
       path, so the model's block runs would rail.
     - serious
     - The model's block runs use the leaves in the arrangement of int1_ac
       and int2_ac (benches/model/).
     - The model bench fails unless every summing node and output common
       mode of its block runs sits at vcm within 10 mV
   * - F16
     - With the chopper held, x1 ramps about 1 mV a sample, so the held
       bench would fail the 10 mV mean guard of int1_offset.
     - serious
     - int1_held fits the offset with the leak and an even-order term as
       free terms, checks the fit residual and keeps x1 under 0.3 V.
     - int1_held in mismatch (every seed gives a figure) and the goal
       held_ratio, at least 10
   * - F17
     - A 15 x 15 um MIM unit is 0.459 pF, not 0.5 pF, so kT/C is 12.9 uV
       at typical and about 13.7 uV at ff_hot.
     - minor
     - The budget states it (17.7 uV in total at ff_hot).
     - noise row, with each MIM unit's value from a run at the corner
   * - F18
     - x2 at 0.75 of full scale needs about 1.25 V a side at ss_cold,
       beyond the estimated range of ota2.
     - minor
     - Cs2 and Cdac2 are halved, which halves x2 and leaves the loop's
       transfer unchanged.
     - int2_swing, row ota2_swing_gain (at least 50 dB over the swing at
       every corner and both temperature ends)
   * - F19
     - Three agree runs of about 400 samples one after another take about
       an hour.
     - minor
     - agree starts its three runs side by side with minutes set.
     - agree took 14 minutes at tt on its own (signoff sim), and its time
       in CI is in the design notes, section 4

4. Review of the plan beyond the specification and of the built tree
====================================================================

The plan's sections on CPU, sign-off with no open row, the drawn modulator
and the modes were read against the specification and the built tree, and
the landed tree was rerun on a clean clone and at inputs that no row uses.
The table below keeps each finding. A finding whose part is not built yet
says so and names the run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F20
     - The locked rows fix about 13.6 modulator runs a CI run, and the
       other benches take about 86 core-minutes, so 10 core-minutes a run
       gives about 222 core-minutes, over the 200 that let 2 cores finish
       within 120 minutes.
     - serious
     - The run target is set from that sum (about 6.5 core-minutes with
       int1 drawn), and mod_dc and agree move to the drawn modulator only
       once one run of it is measured within it.
     - The CPU of the clean-clone CI run and of each bench (design notes,
       section 4). The target is missed and ci_time stays on
       signoff/pending.
   * - F21
     - A listed parent could take the extracted int1 away from a bench
       that instantiates both the parent and its children.
     - checked, held in part
     - Each bench's netlist is confirmed from its run folder whenever a
       parent is listed.
     - int1_gain reads about 0.23% at tt only on the extracted int1, and
       its run folder holds the extracted int1. The drawn leaves are not
       built yet, and their benches are confirmed when they are.
   * - F22
     - Counting decisions against the sign of x2 cannot fail for a layout
       fault of the drawn modulator, and a stopped divider makes no
       decisions at all.
     - serious
     - The start-up row also requires exactly 48 decisions, 22 ± 2 ones in
       the last 32 at 0.3 V, and both integrator common modes within
       10 mV of vcm.
     - Not built yet. The start-up row of signoff/modulator.toml and its
       planted layout fault will cover it.
   * - F23
     - Two channels inside the modulator would add about 61 uW of OTA
       current to 89.4 uW, over the 150 uW row.
     - serious
     - The two-channel block is a new top cell, and the single channel
       that the locked rows judge stays as it is.
     - Not built yet. The power row on the single channel and the
       two-channel figures of the new top cell will cover it.
   * - F24
     - A sinc3 by 256 has a DC gain of 2^24, which a 22-bit word cannot
       hold, and its 1 kHz word rate puts the first null inside the band.
     - minor
     - The word keeps its 22-bit full scale at every ratio, and the ratio
       of 256 serves a band below 500 Hz alone.
     - Not built yet. The decimator bench at every ratio, with the known
       words of a constant input, will cover it.
   * - F25
     - Beside seven other single-thread runs, three mod_dc runs passed
       their 60-minute time-out and agree its 45, and CI ended SIGNOFF
       FAIL after 121 minutes.
     - serious
     - The CPU of a modulator sample is cut at its cause where the
       decisions allow (design notes, sections 1.19 and 4.4).
     - The CPU of the clean-clone CI run, printed by .ci/run and recorded
       in the design notes, section 4.
   * - F26
     - A mod_dc sample takes about 686 time points, 590 of them near the
       four clock edges, at a median step of 0.085 ns.
     - serious
     - clockgen lost its clock buffer and the ch0b and ch1b drivers. The
       solver settings were tried one by one, and trtol = 1 with
       chgtol = 3e-15 stays, because every looser setting decided wrongly
       in the loop or in comparator_tran.
     - mod_dc prints its points a sample at each clock edge in every run,
       and wrong_decisions is zero in every run (design notes, section 4.4)
   * - F27
     - make test ran python3 -m pytest, and a fresh python3 has neither
       pytest nor SciPy.
     - minor
     - The Makefile builds build/venv with NumPy, SciPy and pytest and runs
       the tests, the post scripts and the model from it.
     - make pytest on a clean clone with an empty HOME, and .ci/run, which
       calls make test alone
   * - F28
     - make sim at -0.25 V printed offset_uv = -2.5043e+05, the output in
       microvolts.
     - minor
     - mod_dc prints the offset at zero input alone.
     - make sim VIN=-0.25 on a clean clone (design notes, section 4.5)
   * - F29
     - At ss_cold and -20 C int1 settles 0.9978 to 0.9969 of a step in p2,
       which costs the model 1.5 to 3 dB of SNDR there, and a 2048-sample
       transistor tone read 4.6 dB under the noiseless model.
     - serious
     - The p2d PMOS, which alone conducts at that corner, is 1/0.35 in
       place of 0.42/0.35 in schematic and layout alike (time constant
       about 320 to 170 ns). The model fits the input and DAC charge gains
       to its step runs, which share one DAC sign, so that their ratio no
       longer reads as a share that changes with the step.
     - int1_settled_fs and the shares of the model bench at every corner,
       and make tone CORNER=ss_cold beside the model's 16 phases (82.29 dB
       against 81.38 to 91.71 dB, design notes, section 1.23)

5. Review after the first CPU cuts
==================================

The tree after device bypass was read as netlists, records and waveforms,
its CI was rerun on a clean clone, and the comparator was tried with loaded
regenerating nodes in short runs. The revised plan sections on the
comparator, the order of work and the CPU were then read against the
specification. The table below keeps each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F30
     - trtol = 1 and chgtol = 3e-15, which the StrongARM needed, act on
       the whole circuit and gave about 650 time points a sample. With
       ideal loads on the latch the defaults decided 1 mV right, but the
       loop still made one wrong decision in 36.
     - serious
     - The comparator carries kit MIM loads (150 fF to vss and 50 fF
       across its outputs, 101 fF on each drain), and the loop benches
       run at trtol = 3 without device bypass.
     - comparator_tran at every corner and crossing at 0.8, 1 and 1.25
       times the loads, wrong_decisions in every mod_dc and int2_cm run,
       and points a sample of each mod_dc run (design notes, sections
       1.20 and 1.21)
   * - F31
     - The clean-clone run of 41a89ea took 113 minutes of the 120 that CI
       allows, and hosts differ by up to 1.7 times.
     - serious
     - The budget holds the 8-core run to 60 minutes and aims at 30
       minutes and 200 core-minutes.
     - The time and CPU of the clean-clone run (design notes, section
       4.7)
   * - F32
     - agree repeated three of mod_dc's runs at tt and started last,
       because its row was the last of the locked file.
     - serious
     - mod_dc is a command bench that runs the model beside each run at
       tt, the agreement row reads mod_dc.agreement_pct_fs and comes
       first, and agree is gone.
     - The agreement row at -0.4, 0 and +0.4 V, and tests/test_mod_dc.py
   * - F33
     - The CPU aims took the default trtol, which the trial had rejected.
     - serious
     - The aims are set from runs at the chosen settings, confirmed on
       512-sample runs at ±0.4 V at each corner.
     - Design notes, section 1.21
   * - F34
     - No core-minute budget keeps a 2-core host inside 120 minutes with
       the locked rows on transistors.
     - serious
     - Recorded as out of reach by analysis on signoff/pending (ci_time).
     - The clean-clone record
   * - F35
     - Each solver change was held to 0.01 %FS of the run before it, so
       small moves in one direction could add up to a large offset.
     - serious
     - Every change is compared with the run of bb8d6f8, with the loop's
       offset from the ±0.4 V pair within 10 uV, each int1 offset within
       1 uV and int1_gain within 0.01%.
     - The DC and offset table against bb8d6f8 (design notes, section 2)
   * - F36
     - The latch loads had been tried only as ideal capacitors, while the
       kit's MIM corners move them by -11% to +12%.
     - minor
     - comparator_tran with the kit's capacitors at every corner and
       crossing at 0.8, 1 and 1.25 times their size, at trtol 3, 4, 5 and
       the defaults.
     - Design notes, section 1.20
   * - F37
     - measure.time_points failed on a coarse run, because latch read half
       way at the clk crossing that starts p2.
     - minor
     - The edge that starts p2 is the one that follows a rise of latch
       within a clock period.
     - tests/test_measure.py (a waveform with no points near the edges)
   * - F38
     - At zero input one sinc3 word of the idle pattern moves by up to
       47 uV from one word to the next.
     - minor
     - The datasheet gives the offset from the ±0.4 V pair beside the
       zero-input word.
     - The datasheet's offset table, from the CI run
   * - F39
     - A -6 dBFS 375 Hz tone at ff_hot over 2048 samples with a
       rectangular window read 66.5 dB on transistors against 78.7 dB for
       the ideal loop and a median of 78.3 dB for the model with noise,
       its in-band bins flat at about -75 dB re the tone.
     - serious
     - The flat bins are the rectangular window's term (x1[N] - x1[0]) / a1,
       which one sample's shift of the same record moves by 40 dB. make
       tone takes any corner, level, frequency, length and chopper, reads
       the Hann window beside the model's median with noise over 16 seeds,
       and reads the chopper's terms from x1. The chopper's terms that it
       found (a growth of x1 of 964 ppm a chop and a charge 785 ppm larger
       in one state, from ota1's chopped nodes coupling to the summing
       nodes and outputs) are drawn out of ota1, to 22 ppm.
     - make tone at ff_hot, tt and ss_cold on the final circuit beside the
       model's median (design notes, section 1.24)
   * - F40
     - The minimum p1 top-plate PMOS left the top plates unsettled at
       ss_cold, where offset in mismatch read -742 to +656 uV.
     - serious
     - The top-plate PMOS is 1 um wide.
     - offset_mismatch at every corner (design notes, section 1.25)
