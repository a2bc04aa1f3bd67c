* bias_op: bias generator into unit mirror copies at vcm and at the edges of the range
* ==============================================================================
* bias_op.sp              bias currents and mirror headroom
* ==============================================================================

.param ramp=10u tstop=40u

* supply and bench current
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 1
ibias 0 ibias 5u

xbias vdd 0 ibias vbn vbp vbcn vbcp bias

* gate loads of ota1, ota2 and the comparator
cvbn  vbn  0 0.3p
cvbp  vbp  0 0.5p
cvbcn vbcn 0 0.1p
cvbcp vbcp 0 0.1p

* cascoded unit mirrors, drains at vcm and at the edges of the integrator range
vmid  mid  0   0.9
vlow  low  0   0.4
vhigh vdd  high 0.4
xsl  sl  vbn  0  0 sky130_fd_pr__nfet_01v8 L=4.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsl dsl vbcn sl 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsl  low  dsl 0
xsh  sh  vbn  0  0 sky130_fd_pr__nfet_01v8 L=4.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsh dsh vbcn sh 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsh  mid  dsh 0

xpl  pl  vbp  vdd vdd sky130_fd_pr__pfet_01v8 L=3.65 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcpl dpl vbcp pl  vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vpl  dpl  high 0
xph  ph  vbp  vdd vdd sky130_fd_pr__pfet_01v8 L=3.65 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcph dph vbcp ph  vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vph  dph  mid  0

.tran 100n {tstop}

.control
save i(vsl) i(vsh) i(vpl) i(vph) v(vbn) v(vbp) v(vbcn) v(vbcp)
run

* ------------------------------------------------------------------------------
* Unit currents at the end of the run
* ------------------------------------------------------------------------------
let last = length(time) - 1
let unit = 2.5e-6
let sink_edge_ua = i(vsl)[last] * 1e6
let sink_mid_ua = i(vsh)[last] * 1e6
let source_edge_ua = i(vpl)[last] * 1e6
let source_mid_ua = i(vph)[last] * 1e6
let current_error_pct = 0
foreach current sink_edge_ua sink_mid_ua source_edge_ua source_mid_ua
  let error = 100 * ($current / 2.5 - 1)
  if abs(error) > abs(current_error_pct)
    let current_error_pct = error
  end
end

* current lost at the range edges, where the cascodes leave saturation first
let sink_drop = 100 * (1 - sink_edge_ua / sink_mid_ua)
let source_drop = 100 * (1 - source_edge_ua / source_mid_ua)
let mirror_drop_pct = sink_drop
if source_drop > sink_drop
  let mirror_drop_pct = source_drop
end
let vbn_v = v(vbn)[last]
let vbp_v = v(vbp)[last]
let vbcn_v = v(vbcn)[last]
let vbcp_v = v(vbcp)[last]
echo "sink_edge_ua = $&sink_edge_ua"
echo "sink_mid_ua = $&sink_mid_ua"
echo "source_edge_ua = $&source_edge_ua"
echo "source_mid_ua = $&source_mid_ua"
echo "current_error_pct = $&current_error_pct"
echo "mirror_drop_pct = $&mirror_drop_pct"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbcn_v = $&vbcn_v"
echo "vbcp_v = $&vbcp_v"
.endc

.end
