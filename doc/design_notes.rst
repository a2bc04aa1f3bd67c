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

1.2 int2
--------

In the first int2_ac deck, results made with ``let`` belonged to the plot of
the first analysis and were lost after the second ``ac``, and ngspice printed
its own error lines. The results are now held in ``set`` variables.

The gate load copied onto the common-mode return node was first guessed at
60 fF. The operating point gives 2 x 51 fF, and with 100 fF the common-mode
phase margin moved from about 76 to 79 degrees.
