* int1_gain: first integrator, input charge against DAC charge at full scale over 16 samples
* ==============================================================================
* int1_gain.sp                 charge ratio of Cs to Cdac in int1
* ==============================================================================

.include cells/int1.spice
.include cells/int2.spice

.param ramp=10u period='1/512k'
.param tstop='ramp + 4*period + 2*period*28'

* supply, references and bias
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 1
vrefp vrefp_src 0 pwl(0 0 {ramp} 1.3)
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 pwl(0 0 {ramp} 0.5)
rrefn vrefn_src vrefn 10
vcm vcm_src 0 pwl(0 0 {ramp} 0.9)
rcm vcm_src vcm 10
ibias 0 ibias 5u

* clock
vclk clk_src 0 pulse(0 {vdd} {ramp + 2*period} 1n 1n {period/2 - 1n} {period})
rclk clk_src clk 200
vchop chop_src 0 pwl(0 0 {ramp} {vdd})
rchop chop_src chop_en 1k

* the first integrator, its clocks and DAC drive, int2 as its load
xbias vdd 0 ibias vbn vbp vbcn vbcp bias
xclock vdd 0 clk chop_en p1 p1b p1d p1db p2 p2b p2d p2db
+ ch0 ch0d ch0db ch1 ch1d ch1db latch clockgen
xint1 vdd 0 vinp vinn vcm vrefp vrefn out1p out1n vbn vbp vbcn vbcp
+ p1 p1b p1d p1db p2 p2b p2d p2db ch0 ch0d ch0db ch1 ch1d ch1db
+ dacp dacpb dacn dacnb int1
xint2 vdd 0 out1p out1n vcm vrefp vrefn out2p out2n vbn vbp vbcn vbcp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb int2
xdac vdd 0 bit bitb p2 dacp dacpb dacn dacnb dacdrv

* 8 samples of +--+ at zero input, 8 at +0.8 V with bit 1, 8 at -0.8 V with bit 0, then +--+
* at zero input again. The bit steps in the middle of p1. Both bit lines stay low until the
* middle of the first p1, so that no DAC charge moves while the clocks start.
.param shift=0 start='ramp + (2.5 + shift)*period' cycle='2*period'
vbit bit_src 0 pwl(0 0 {start} 0 {start + 1n} {vdd} {start + cycle} {vdd} {start + cycle + 1n} 0
+ {start + 3*cycle} 0 {start + 3*cycle + 1n} {vdd} {start + 5*cycle} {vdd} {start + 5*cycle + 1n} 0
+ {start + 7*cycle} 0 {start + 7*cycle + 1n} {vdd} {start + 16*cycle} {vdd} {start + 16*cycle + 1n} 0
+ {start + 24*cycle} 0 {start + 24*cycle + 1n} {vdd} {start + 25*cycle} {vdd} {start + 25*cycle + 1n} 0
+ {start + 27*cycle} 0 {start + 27*cycle + 1n} {vdd})
rbit bit_src bit 1k
vbitb bitb_src 0 pwl(0 0 {start} 0 {start + 1n} 0 {start + cycle} 0 {start + cycle + 1n} {vdd}
+ {start + 3*cycle} {vdd} {start + 3*cycle + 1n} 0 {start + 5*cycle} 0 {start + 5*cycle + 1n} {vdd}
+ {start + 7*cycle} {vdd} {start + 7*cycle + 1n} 0 {start + 16*cycle} 0 {start + 16*cycle + 1n} {vdd}
+ {start + 24*cycle} {vdd} {start + 24*cycle + 1n} 0 {start + 25*cycle} 0 {start + 25*cycle + 1n} {vdd}
+ {start + 27*cycle} {vdd} {start + 27*cycle + 1n} 0)
rbitb bitb_src bitb 1k

* markers of the full-scale samples, read by the post script
vup up 0 pwl(0 0 {start + 8*cycle} 0 {start + 8*cycle + 1n} 1 {start + 16*cycle} 1 {start + 16*cycle + 1n} 0)
vdown down 0 pwl(0 0 {start + 16*cycle} 0 {start + 16*cycle + 1n} 1 {start + 24*cycle} 1 {start + 24*cycle + 1n} 0)

* full-scale input, +-0.4 V per side about vcm. It steps in the middle of p2, while Cs is
* held at vcm, so that p1 samples a settled input.
vinp vinp_src 0 pwl(0 0 {ramp} 0.9 {start + 8*cycle - period} 0.9 {start + 8*cycle - period + 1n} 1.3
+ {start + 16*cycle - period} 1.3 {start + 16*cycle - period + 1n} 0.5 {start + 24*cycle - period} 0.5 {start + 24*cycle - period + 1n} 0.9)
rinp vinp_src vinp 1k
vinn vinn_src 0 pwl(0 0 {ramp} 0.9 {start + 8*cycle - period} 0.9 {start + 8*cycle - period + 1n} 0.5
+ {start + 16*cycle - period} 0.5 {start + 16*cycle - period + 1n} 1.3 {start + 24*cycle - period} 1.3 {start + 24*cycle - period + 1n} 0.9)
rinn vinn_src vinn 1k

* The step cap stays at 20 ns, as in int1_offset. At 100 ns one step passed a whole clk edge,
* so that the divider skipped a state.
.options klu
.tran 20n {tstop} 0 20n

.control
save v(out1p) v(out1n) v(latch) v(up) v(down) v(p1) v(vdd)

* The divider may start in either phase. A first run to the middle of the first clocked
* period finds it, and the bit lines move by one period when p1 is not high there.
tran 20n 15u 0 20n
meas tran first_p1 find v(p1) at=15u
meas tran first_vdd find v(vdd) at=15u
if first_p1 < first_vdd/2
  alterparam shift=1
end
reset
run
let x1 = v(out1p) - v(out1n)
wrdata int1_gain.txt x1 v(latch) v(up) v(down)
.endc

.end
