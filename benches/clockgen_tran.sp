* clockgen_tran: clock generator on its loads, chopper held for 16 samples then running
* ==============================================================================
* clockgen_tran.sp             phase gaps and chopper sequence of clockgen
* ==============================================================================

.param ramp=10u period='1/512k'
.param start='ramp + 2*period'
.param release='start + 32*period + period/4'
.param tstop='start + 2*period*(16 + 6)'

* supply and clock
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} {start} 1n 1n {period/2 - 1n} {period})
rclk clk_src clk 200
vchop chop_src 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rchop chop_src chop_en 1k

xclock vdd 0 clk chop_en p1 p1b p1d p1db p2 p2b p2d p2db
+ ch0 ch0d ch0db ch1 ch1d ch1db latch clockgen

* loads: phase lines 0.3 pF, chopper lines 0.1 pF, comparator clock 50 fF
cp1   p1   0 0.3p
cp1b  p1b  0 0.3p
cp1d  p1d  0 0.3p
cp1db p1db 0 0.3p
cp2   p2   0 0.3p
cp2b  p2b  0 0.3p
cp2d  p2d  0 0.3p
cp2db p2db 0 0.3p
cc0   ch0   0 0.1p
cc0d  ch0d  0 0.1p
cc0db ch0db 0 0.1p
cc1   ch1   0 0.1p
cc1d  ch1d  0 0.1p
cc1db ch1db 0 0.1p
clatch latch 0 50f

.options klu
.tran 20n {tstop} 0 20n

.control
save v(vdd) v(p1) v(p1d) v(p2) v(p2d) v(latch)
+ v(ch0) v(ch0d) v(ch0db) v(ch1) v(ch1d) v(ch1db)
run

* ------------------------------------------------------------------------------
* Window and threshold
* ------------------------------------------------------------------------------

let period = 1/512e3
let start = 10e-6 + 2*period
let release = start + 32*period + period/4
let settled = start + 4*period
let last = length(time) - 1
let half = v(vdd)[last]/2
let low = v(vdd)[last]/10

* ------------------------------------------------------------------------------
* Phase edges of the first chopped sample
* ------------------------------------------------------------------------------

* failed measurements keep the sentinel -1 and are caught below
let p1_on = -1
let ch0_off = -1
let p2_off = -1
let p2d_off = -1
let p1d_on = -1
let p1_off = -1
let p1d_off = -1
let p2_on = -1
let p2d_on = -1
meas tran ch0_off when v(ch0)=$&half fall=1 td=$&release
let sample = ch0_off - period
meas tran p1_on when v(p1)=$&half rise=1 td=$&sample
let before = p1_on - period/2
meas tran p2_off when v(p2)=$&half fall=1 td=$&before
meas tran p2d_off when v(p2d)=$&half fall=1 td=$&before
meas tran p1d_on when v(p1d)=$&half rise=1 td=$&before
meas tran p1_off when v(p1)=$&half fall=1 td=$&p1_on
meas tran p1d_off when v(p1d)=$&half fall=1 td=$&p1_on
meas tran p2_on when v(p2)=$&half rise=1 td=$&p1_on
meas tran p2d_on when v(p2d)=$&half rise=1 td=$&p1_on

let gap_start_p1 = (p1_on - p2_off)*1e9
let gap_start_p1d = (p1d_on - p2_off)*1e9
let gap_start_p2 = (p2_on - p1d_off)*1e9
let nonoverlap_ns = gap_start_p1
if gap_start_p1d < nonoverlap_ns
  let nonoverlap_ns = gap_start_p1d
end
if gap_start_p2 < nonoverlap_ns
  let nonoverlap_ns = gap_start_p2
end
let p2d_lead_ns = (p2_off - p2d_off)*1e9
let latch_off = -1
meas tran latch_off when v(latch)=$&half fall=1 td=$&p1_on
let p2d_lag_ns = (p2d_on - p2_on)*1e9
let p1d_lag_ns = (p1d_off - p1_off)*1e9
let p1_width_us = (p1_off - p1_on)*1e6
let latch_after_p1d_ns = (latch_off - p1d_off)*1e9
let p2_after_latch_ns = (p2_on - latch_off)*1e9

* ------------------------------------------------------------------------------
* Chopper, state 0 to 1 and back, the first two after release
* ------------------------------------------------------------------------------

let ch0d_off = -1
let ch1_on = -1
let ch1d_on = -1
let up_latch = -1
meas tran ch0d_off when v(ch0d)=$&half fall=1 td=$&release
meas tran ch1_on when v(ch1)=$&half rise=1 td=$&release
meas tran ch1d_on when v(ch1d)=$&half rise=1 td=$&release
meas tran up_latch when v(latch)=$&half rise=1 td=$&ch0_off
let up_closed = ch1_on
if ch1d_on > up_closed
  let up_closed = ch1d_on
end
let up_first = ch1_on
if ch1d_on < up_first
  let up_first = ch1d_on
end
let chop_up_in_out_ns = (ch0d_off - ch0_off)*1e9
let chop_up_out_new_ns = (up_first - ch0d_off)*1e9
let chop_up_latch_ns = (up_latch - up_closed)*1e9
let chop_up_skew_ns = (up_closed - up_first)*1e9

let ch1_off = -1
let ch1d_off = -1
let ch0_on = -1
let ch0d_on = -1
let down_latch = -1
meas tran ch1_off when v(ch1)=$&half fall=1 td=$&release
meas tran ch1d_off when v(ch1d)=$&half fall=1 td=$&release
meas tran ch0_on when v(ch0)=$&half rise=1 td=$&release
meas tran ch0d_on when v(ch0d)=$&half rise=1 td=$&release
meas tran down_latch when v(latch)=$&half rise=1 td=$&ch1_off
let down_closed = ch0_on
if ch0d_on > down_closed
  let down_closed = ch0d_on
end
let down_first = ch0_on
if ch0d_on < down_first
  let down_first = ch0d_on
end
let chop_down_in_out_ns = (ch1d_off - ch1_off)*1e9
let chop_down_out_new_ns = (down_first - ch1d_off)*1e9
let chop_down_latch_ns = (down_latch - down_closed)*1e9
let chop_down_skew_ns = (down_closed - down_first)*1e9

let chop_in_out_ns = chop_up_in_out_ns
if chop_down_in_out_ns < chop_in_out_ns
  let chop_in_out_ns = chop_down_in_out_ns
end
let chop_out_new_ns = chop_up_out_new_ns
if chop_down_out_new_ns < chop_out_new_ns
  let chop_out_new_ns = chop_down_out_new_ns
end
let latch_after_chop_ns = chop_up_latch_ns
if chop_down_latch_ns < latch_after_chop_ns
  let latch_after_chop_ns = chop_down_latch_ns
end

* the chop lands in the middle of p1, well inside the phase
let chop_in_p1_us = (ch0_off - p1_on)*1e6

* ------------------------------------------------------------------------------
* Chopper edges while held, overlap of the phases after start-up
* ------------------------------------------------------------------------------

let held = (time gt settled) and (time lt release)
let held_pairs = held[1,$&last]
let chop_edges_held = 0
foreach net ch0 ch0d ch0db ch1 ch1d ch1db
  let above = v($net) gt half
  let edges = abs(above[1,$&last] - above[0,$&last - 1])
  let chop_edges_held = chop_edges_held + mean(edges*held_pairs)*length(edges)
end
let live = time gt settled
let both = ((v(p1) gt low) or (v(p1d) gt low)) and ((v(p2) gt low) or (v(p2d) gt low))
let overlap_points = mean(both*live)*length(both)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "p2d_lead_ns = $&p2d_lead_ns"
echo "p2d_lag_ns = $&p2d_lag_ns"
echo "p1d_lag_ns = $&p1d_lag_ns"
echo "chop_up_in_out_ns = $&chop_up_in_out_ns"
echo "chop_up_out_new_ns = $&chop_up_out_new_ns"
echo "chop_down_in_out_ns = $&chop_down_in_out_ns"
echo "chop_down_out_new_ns = $&chop_down_out_new_ns"
echo "chop_in_out_ns = $&chop_in_out_ns"
echo "chop_out_new_ns = $&chop_out_new_ns"
echo "chop_up_skew_ns = $&chop_up_skew_ns"
echo "chop_down_skew_ns = $&chop_down_skew_ns"
echo "latch_after_chop_ns = $&latch_after_chop_ns"
echo "latch_after_p1d_ns = $&latch_after_p1d_ns"
echo "p2_after_latch_ns = $&p2_after_latch_ns"
echo "chop_in_p1_us = $&chop_in_p1_us"
echo "p1_width_us = $&p1_width_us"
echo "chop_edges_held = $&chop_edges_held"
echo "overlap_points = $&overlap_points"

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------

foreach edge p1_on p2_off p2d_off p1d_on p1_off p1d_off p2_on p2d_on latch_off ch0_off ch0d_off ch1_on ch1d_on up_latch ch1_off ch1d_off ch0_on ch0d_on down_latch
  if $edge < 0
    echo "Error: edge $edge not found"
  end
end
foreach gap nonoverlap_ns p2d_lead_ns p2d_lag_ns p1d_lag_ns chop_up_in_out_ns chop_up_out_new_ns chop_down_in_out_ns chop_down_out_new_ns latch_after_chop_ns latch_after_p1d_ns p2_after_latch_ns
  if $gap le 0
    echo "Error: gap $gap is negative"
  end
end
if chop_edges_held > 0
  echo "Error: chopper moved while chop_en was low"
end
if overlap_points > 0
  echo "Error: p1 and p2 families overlap"
end
.endc

.end
