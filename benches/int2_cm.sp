* int2_cm: int2 clocked by clockgen in a first-order loop with the comparator
* ==============================================================================
* int2_cm.sp              output common mode of the clocked int2
* ==============================================================================

.include cells/int2.spice

.param ramp=10u period='1/512k'
.param start='ramp + 2*period'
.param tstop='start + 2*period*40'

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

* out1 stands still at 0.2 V differential, through the output resistance of a settled int1
vin1p in1p_src 0 pwl(0 0 {ramp} 1.0)
rin1p in1p_src out1p 2k
vin1n in1n_src 0 pwl(0 0 {ramp} 0.8)
rin1n in1n_src out1n 2k

* clock starts once the supply is up
vclk clk_src 0 pulse(0 {vdd} {start} 1n 1n {period/2 - 1n} {period})
rclk clk_src clk 200
vchop chop_src 0 pwl(0 0 {ramp} {vdd})
rchop chop_src chop_en 1k

* int2 in its own loop: comparator, DAC drive and the modulator's wire loads
xbias vdd 0 ibias vbn vbp vbcn vbcp bias
xclock vdd 0 clk chop_en p1 p1b p1d p1db p2 p2b p2d p2db
+ ch0 ch0d ch0db ch1 ch1d ch1db latch clockgen
xint2 vdd 0 out1p out1n vcm vrefp vrefn out2p out2n vbn vbp vbcn vbcp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb int2
xcomp vdd 0 out2p out2n latch dout doutb comparator
xdac vdd 0 dout doutb p2 dacp dacpb dacn dacnb dacdrv
cw1p out1p 0 15f
cw1n out1n 0 15f
cw2p out2p 0 10f
cw2n out2n 0 10f
cwdp dacp 0 20f
cwdn dacn 0 20f
cwdpb dacpb 0 20f
cwdnb dacnb 0 20f
cwq dout 0 10f
cwqb doutb 0 10f

* The comparator closes the loop, so the solver settings of mod_dc are kept.
.options klu trtol=3
.tran 20n {tstop} 0 100n

.control
save v(out2p) v(out2n) v(vcm) v(latch) v(vdd) v(dout)
run

* ------------------------------------------------------------------------------
* Common mode 5 ns before each of the last 8 decisions
* ------------------------------------------------------------------------------
* The StrongARM kicks both inputs down as latch rises, so the common mode is read
* just before the edge.
let period = 1/512e3
let last = length(time) - 1
let half = v(vdd)[last] / 2
let cm = (v(out2p) + v(out2n)) / 2 - v(vcm)
let x2 = v(out2p) - v(out2n)
set upper = -1000
set lower = 1000
set x2_peak_v = 0
set decisions = 0
set k = 0
while $k < 8
  let from = 10e-6 + 2*period + 2*period*(32 + $k)
  let edge = -1
  meas tran edge when v(latch)=$&half rise=1 td=$&from
  if edge > 0
    let before = edge - 5e-9
    meas tran cmv find cm at=$&before
    meas tran x2v find x2 at=$&before
    let cmmv = cmv * 1000
    if cmmv > $upper
      set upper = $&cmmv
    end
    if cmmv < $lower
      set lower = $&cmmv
    end
    if abs(x2v) > $x2_peak_v
      let x2abs = abs(x2v)
      set x2_peak_v = $&x2abs
    end
    let count = $decisions + 1
    set decisions = $&count
  end
  let next = $k + 1
  set k = $&next
end

set cm_error_mv = $upper
if abs($lower) > abs($upper)
  set cm_error_mv = $lower
end
if $decisions < 8
  echo "Error: only $decisions of 8 decisions found"
end
echo "cm_error_mv = $cm_error_mv"
echo "cm_upper_mv = $upper"
echo "cm_lower_mv = $lower"
echo "x2_peak_v = $x2_peak_v"
wrdata int2_cm.txt v(dout) v(latch) x2
.endc

.end
