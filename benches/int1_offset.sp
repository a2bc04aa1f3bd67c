* int1_offset: first integrator with clockgen and dacdrv, input at vcm, DAC pattern +--+
* ==============================================================================
* int1_offset.sp               input-referred offset of the chopped int1
* ==============================================================================

.include cells/int1.spice
.include cells/int2.spice

.param flip=0
.param ramp=10u period='1/512k'
.param tstop='ramp + 4*period + 2*period*(32 + 64 + 2)'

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
+ ch0 ch0b ch0d ch0db ch1 ch1b ch1d ch1db latch clockgen
xint1 vdd 0 vinp vinn vcm vrefp vrefn out1p out1n vbn vbp vbcn vbcp
+ p1 p1b p1d p1db p2 p2b p2d p2db ch0 ch0b ch0d ch0db ch1 ch1b ch1d ch1db
+ dacp dacpb dacn dacnb int1
xint2 vdd 0 out1p out1n vcm vrefp vrefn out2p out2n vbn vbp vbcn vbcp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb int2
xdac vdd 0 bit bitb p2 dacp dacpb dacn dacnb dacdrv

* DAC pattern +--+ (or -++- with flip=1), stepped as each p2 ends. The counter is held in
* reset and both bit lines stay low until the first clock edge, so that no DAC charge moves
* while the clocks start and the pattern begins with the first clocked integration.
vrun run 0 pwl(0 0 {ramp + 2.5*period} 0 {ramp + 2.5*period + 1n} 1)
aadc [p2] [dp2] p2_adc
a0 dq0b dp2b null dstop dq0 dq0b toggle
aend dp2 dp2b inverter
arun [run] [drun] run_adc
astop drun dstop inverter
a1 dq1b dq0b null dstop dq1 dq1b toggle
axn [dq0 dq1] dpattern pattern_gate
adac [dpattern] [apattern] bit_dac
.model p2_adc adc_bridge(in_low='0.4*vdd' in_high='0.6*vdd')
.model inverter d_inverter
.model run_adc adc_bridge(in_low=0.3 in_high=0.7)
.model toggle d_dff(ic=0)
.model pattern_gate d_xnor
.model bit_dac dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
bbit bit_src 0 v = {vdd}*v(run)*abs({flip} - v(apattern))
rbit bit_src bit 1k
bbitb bitb_src 0 v = {vdd}*v(run) - v(bit_src)
rbitb bitb_src bitb 1k

.tran 20n {tstop} 0 20n

.control
save v(out1p) v(out1n) v(latch) v(bit)
run
let x1 = v(out1p) - v(out1n)
wrdata int1_offset.txt x1 v(latch) v(bit)
.endc

.end
