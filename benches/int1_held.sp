* int1_held: first integrator with the chopper held in state 0, input at vcm, DAC pattern +--+
* ==============================================================================
* int1_held.sp                 input-referred offset of the unchopped int1
* ==============================================================================

.include cells/int1.spice
.include cells/int2.spice

.param flip=0
.param ramp=10u period='1/512k'
* The run holds no settling samples and a window of 8, the shortest that the balanced fit
* takes (HELD_WINDOW in int1_post.py). A run of 4 settling and 16 window samples reads the same
* sigma to within 0.02%.
.param tstop='ramp + 4*period + 2*period*(8 + 2)'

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

* input held at vcm
rinp vcm vinp 1k
rinn vcm vinn 1k

* clock, chop_en low holds the chopper in state 0
vclk clk_src 0 pulse(0 {vdd} {ramp + 2*period} 1n 1n {period/2 - 1n} {period})
rclk clk_src clk 200
vchop chop_src 0 0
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

* DAC pattern +--+ (or -++- with flip=1), stepped in the middle of p1 and read in p2. Both bit
* lines stay low until the middle of the first p1, so that no DAC charge moves while the clocks
* start.
.param shift=0 start='ramp + (2.5 + shift)*period' cycle='2*period'
vbit bit_src 0 pwl(0 0 {start} 0 {start + 1n} {vdd*(1 - flip)} {start + cycle} {vdd*(1 - flip)} {start + cycle + 1n} {vdd*flip}
+ {start + 3*cycle} {vdd*flip} {start + 3*cycle + 1n} {vdd*(1 - flip)} {start + 5*cycle} {vdd*(1 - flip)} {start + 5*cycle + 1n} {vdd*flip})
+ r={start + cycle + 1n}
rbit bit_src bit 1k
vbitb bitb_src 0 pwl(0 0 {start} 0 {start + 1n} {vdd*flip} {start + cycle} {vdd*flip} {start + cycle + 1n} {vdd*(1 - flip)}
+ {start + 3*cycle} {vdd*(1 - flip)} {start + 3*cycle + 1n} {vdd*flip} {start + 5*cycle} {vdd*flip} {start + 5*cycle + 1n} {vdd*(1 - flip)})
+ r={start + cycle + 1n}
rbitb bitb_src bitb 1k

* The step cap stays at 20 ns. Caps of 30 to 50 ns moved single mismatch offsets by up to 2 uV,
* and at 100 ns one step passed a whole clk edge, so that the divider skipped a state.
.options klu
.tran 20n {tstop} 0 20n

.control
save v(out1p) v(out1n) v(latch) v(bit) v(p1) v(vdd)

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
wrdata int1_held.txt x1 v(latch) v(bit)
.endc

.end
