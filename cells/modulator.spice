* ==============================================================================
* modulator.spice              whole Rhoven modulator from its leaves
* ==============================================================================

.include cells/int1.spice
.include cells/int2.spice

.subckt modulator vdd vss vinp vinn vrefp vrefn vcm ibias clk chop_en dout

* bias and clocks
xbias vdd vss ibias vbn vbp vbcn vbcp bias
xclock vdd vss clk chop_en p1 p1b p1d p1db p2 p2b p2d p2db
+ ch0 ch0d ch0db ch1 ch1d ch1db latch clockgen

* integrators
xint1 vdd vss vinp vinn vcm vrefp vrefn out1p out1n vbn vbp vbcn vbcp
+ p1 p1b p1d p1db p2 p2b p2d p2db ch0 ch0d ch0db ch1 ch1d ch1db
+ dacp dacpb dacn dacnb int1
xint2 vdd vss out1p out1n vcm vrefp vrefn out2p out2n vbn vbp vbcn vbcp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb int2

* quantizer and DAC drive
xcomp vdd vss out2p out2n latch dout doutb comparator
xdac vdd vss dout doutb p2 dacp dacpb dacn dacnb dacdrv

* estimated wire loads between the blocks
cw1p out1p vss 15f
cw1n out1n vss 15f
cw2p out2p vss 10f
cw2n out2n vss 10f
cwdp dacp vss 20f
cwdn dacn vss 20f
cwdpb dacpb vss 20f
cwdnb dacnb vss 20f
cwq dout vss 10f
cwqb doutb vss 10f

.ends
