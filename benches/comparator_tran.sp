* comparator_tran: decision time of the comparator at 1 mV, both signs
* ==============================================================================
* comparator_tran.sp           decision time and sign at 1 mV input
* ==============================================================================

.param ramp=1u period=1u
.param tstop='ramp + 6*period'

* supply and comparator clock, high for half a period
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 1
vlatch latch_src 0 pulse(0 {vdd} {ramp + period/2} 1n 1n {period/2 - 1n} {period})
rlatch latch_src latch 200

* 1 mV about 0.9 V, sign flipping while latch is low (+ - + - + -)
vinp inp_src 0 pulse(0.9005 0.8995 {ramp + 1.25*period} 1n 1n {period - 1n} {2*period})
rinp inp_src inp 1k
cinp inp 0 0.5p
vinn inn_src 0 pulse(0.8995 0.9005 {ramp + 1.25*period} 1n 1n {period - 1n} {2*period})
rinn inn_src inn 1k
cinn inn 0 0.5p

xcomp vdd 0 inp inn latch q qb comparator

* dacdrv inputs as the load
cq  q  0 10f
cqb qb 0 10f

* Solver settings of the modulator benches, so that this bench shows that they resolve
* 1 mV. At these settings the decision time reads up to 30% below a run with 50 ps steps.
.options klu trtol=3
.tran 20n {tstop} 0 100n

.control
save v(vdd) v(latch) v(q) v(qb)
run

let period = 1e-6
let ramp = 1e-6
let last = length(time) - 1
let half = v(vdd)[last]/2

* decisions 3 (+) and 4 (-) follow opposite ones, so q or qb rises at each
* searches start a quarter period early, because a crossing right at td is missed
let t3 = ramp + 2.25*period
let t4 = ramp + 3.25*period
let latch_pos = -1
let latch_neg = -1
let q_rise = -1
let qb_rise = -1
meas tran latch_pos when v(latch)=$&half rise=1 td=$&t3
meas tran q_rise when v(q)=$&half rise=1 td=$&t3
meas tran latch_neg when v(latch)=$&half rise=1 td=$&t4
meas tran qb_rise when v(qb)=$&half rise=1 td=$&t4
let decision_pos_ns = (q_rise - latch_pos)*1e9
let decision_neg_ns = (qb_rise - latch_neg)*1e9
let decision_ns = decision_pos_ns
if decision_neg_ns > decision_ns
  let decision_ns = decision_neg_ns
end
if latch_pos < 0 or latch_neg < 0 or q_rise < 0 or qb_rise < 0
  echo "Error: a decision edge is missing"
end

* sign of every decision, read just before latch falls
let decision_correct = 1
let k = 0
while k < 6
  let when = ramp + (k + 0.95)*period
  let got = -1
  meas tran got find v(q) at=$&when
  let want = 1 - (k - 2*floor(k/2))
  if (got gt half) ne want
    let decision_correct = 0
  end
  let k = k + 1
end

echo "decision_pos_ns = $&decision_pos_ns"
echo "decision_neg_ns = $&decision_neg_ns"
echo "decision_ns = $&decision_ns"
echo "decision_correct = $&decision_correct"
if decision_correct < 1
  echo "Error: wrong decision at 1 mV"
end
.endc

.end
