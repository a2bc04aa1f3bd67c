* comparator: offset and hysteresis from a slow differential ramp up then down
* ==============================================================================
* comparator.sp                comparator offset and hysteresis
* ==============================================================================

* The input ramps by span/cycles a period, from -span up to +span and back.
.param period=1u ramp=1u
.param t_top='ramp + cycles*period' t_end='ramp + 2*cycles*period'
.param tstop='t_end + period'

* supply and comparator clock, high for the second half of each period
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vlatch latch_src 0 pulse(0 {vdd} {ramp + period/2} 1n 1n {period/2 - 1n} {period})
rlatch latch_src latch 200

* differential ramp about vcm, from int2 through its output resistance
vdiff diff 0 pwl(0 {-span} {ramp} {-span} {t_top} {span} {t_end} {-span})
binp inp_src 0 v = 0.9 + v(diff)/2
binn inn_src 0 v = 0.9 - v(diff)/2
rinp inp_src inp 1k
cinp inp 0 0.5p
rinn inn_src inn 1k
cinn inn 0 0.5p

xcomp vdd 0 inp inn latch q qb comparator

* dacdrv inputs as the load
cq  q  0 10f
cqb qb 0 10f

* solver settings under which the comparator decides as it would in silicon
.options klu trtol=1 chgtol=3e-15
.tran 20n {tstop} 0 100n

.control
save v(vdd) v(latch) v(q) v(inp) v(inn)
run
let vdd_level = v(vdd)[length(time) - 1]
echo "vdd_level = $&vdd_level"

* input as latch rises and q just before latch falls, one line per decision
let vd = v(inp) - v(inn)
let period = 1e-6
let ramp = 1e-6
let k = 0
while k < @DECISIONS@
  let rise = ramp + (k + 0.5)*period
  let late = ramp + (k + 0.95)*period
  let level = 0
  let bit = -1
  meas tran level find vd at=$&rise
  meas tran bit find v(q) at=$&late
  echo "decision $&k $&level $&bit"
  let k = k + 1
end
.endc

.end
