* int1_chop: first integrator stepped by the DAC, overshoot of x1 after the chop in p1
* ==============================================================================
* int1_chop.sp                 overshoot of x1 after the chop
* ==============================================================================

.include cells/int1.spice
.include cells/int2.spice

.param ramp=10u period='1/512k'
.param tstop='ramp + 10*period'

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

* The bit is held high from the middle of the first p1, so that every p2 steps x1 by the same
* DAC charge and no DAC charge moves while the clocks start.
.param shift=0 start='ramp + (2.5 + shift)*period'
vbit bit_src 0 pwl(0 0 {start} 0 {start + 1n} {vdd})
rbit bit_src bit 1k
vbitb bitb_src 0 0
rbitb bitb_src bitb 1k

.options klu
.tran 20n {tstop} 0 5n

.control
save v(out1p) v(out1n) v(p1) v(clk) v(bit) v(vdd)

* The divider may start in either phase, found as in int1_offset.
tran 20n 15u 0 20n
meas tran first_p1 find v(p1) at=15u
meas tran first_vdd find v(vdd) at=15u
if first_p1 < first_vdd/2
  alterparam shift=1
end
reset
run
let x1 = v(out1p) - v(out1n)
meas tran vdd_level find v(vdd) at=15u
let half = vdd_level/2

* the second p1 after the bit rises, x1 two DAC steps from zero
meas tran bit_time when v(bit)=$&half rise=1
meas tran p1_rise when v(p1)=$&half rise=2 from=$&bit_time
meas tran chop_time when v(clk)=$&half fall=1 from=$&p1_rise
meas tran p1_fall when v(p1)=$&half fall=1 from=$&p1_rise
let sample_time = p1_fall - 20n

* The figure is the largest excursion of x1 from the value that int2 samples, anywhere between
* the chop and the end of p1, so the chop's own kick counts as well as any ringing.
meas tran x1_held find x1 at=$&sample_time
meas tran x1_max max x1 from=$&chop_time to=$&sample_time
meas tran x1_min min x1 from=$&chop_time to=$&sample_time
let above = abs(x1_max - x1_held)
let below = abs(x1_min - x1_held)
let deviation = above
if below > above
  let deviation = below
end
let overshoot_pct = 100*deviation/abs(x1_held)
let x1_held_mv = 1000*x1_held
print x1_held_mv overshoot_pct
wrdata int1_chop.txt x1 v(p1) v(clk)
.endc

.end
