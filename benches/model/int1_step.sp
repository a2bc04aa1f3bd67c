* int1_step: int1 transfer of one p2 phase after a p1 phase that samples a step
* ==============================================================================
* int1_step.sp                 large-step settling of int1
* ==============================================================================

.param period='1/512k' edge=1n lead=3n gap=5n t_in=50n
.param t_p1=2u t_p1d='t_p1 + lead' t_p2='t_p1d + gap' t_p2d='t_p2 + lead'
.param t_end='t_p1 + period'
.param inp='0.9 + vstep/2' inn='0.9 - vstep/2'
.param selp='(1 + dac)/2*vdd' seln='(1 - dac)/2*vdd'

* supply, references and bias
vsupply vdd 0 {vdd}
vcm vcm_src 0 0.9
rcm vcm_src vcm 100
ccm vcm 0 100p
vrefp vrefp_src 0 1.3
rrefp vrefp_src vrefp 100
crefp vrefp 0 100p
vrefn vrefn_src 0 0.5
rrefn vrefn_src vrefn 100
crefn vrefn 0 100p
ibias 0 ibias 5u
xbias vdd 0 ibias vbn vbp vbcn vbcp bias

* p1 from the start, then p2 with the DAC selects
vp1 p1_src 0 pwl(0 {vdd} {t_p1} {vdd} {t_p1 + edge} 0)
vp1b p1b_src 0 pwl(0 0 {t_p1} 0 {t_p1 + edge} {vdd})
vp1d p1d_src 0 pwl(0 {vdd} {t_p1d} {vdd} {t_p1d + edge} 0)
vp1db p1db_src 0 pwl(0 0 {t_p1d} 0 {t_p1d + edge} {vdd})
vp2 p2_src 0 pwl(0 0 {t_p2} 0 {t_p2 + edge} {vdd})
vp2b p2b_src 0 pwl(0 {vdd} {t_p2} {vdd} {t_p2 + edge} 0)
vp2d p2d_src 0 pwl(0 0 {t_p2d} 0 {t_p2d + edge} {vdd})
vp2db p2db_src 0 pwl(0 {vdd} {t_p2d} {vdd} {t_p2d + edge} 0)
vdacp dacp_src 0 pwl(0 0 {t_p2} 0 {t_p2 + edge} {selp})
vdacpb dacpb_src 0 pwl(0 {vdd} {t_p2} {vdd} {t_p2 + edge} {vdd - selp})
vdacn dacn_src 0 pwl(0 0 {t_p2} 0 {t_p2 + edge} {seln})
vdacnb dacnb_src 0 pwl(0 {vdd} {t_p2} {vdd} {t_p2 + edge} {vdd - seln})
rp1 p1_src p1 200
rp1b p1b_src p1b 200
rp1d p1d_src p1d 200
rp1db p1db_src p1db 200
rp2 p2_src p2 200
rp2b p2b_src p2b 200
rp2d p2d_src p2d 200
rp2db p2db_src p2db 200
rdacp dacp_src dacp 200
rdacpb dacpb_src dacpb 200
rdacn dacn_src dacn 200
rdacnb dacnb_src dacnb 200

* chopper held in state 0
vhigh high 0 {vdd}
rch0 high ch0 200
rch0d high ch0d 200
rch0db 0 ch0db 200
rch1 0 ch1 200
rch1d 0 ch1d 200
rch1db high ch1db 200

* differential input step early in p1, as the input reaches the bottom plates each p1
vinp vinp_src 0 pwl(0 0.9 {t_in} 0.9 {t_in + 10n} {inp})
rinp vinp_src vinp 1k
vinn vinn_src 0 pwl(0 0.9 {t_in} 0.9 {t_in + 10n} {inn})
rinn vinn_src vinn 1k

* integrator, closed around Cint
xsc vdd 0 vinp vinn vcm vrefp vrefn sump sumn outp outn cmfb vbn vbp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb int1_sc
xota vdd 0 sump sumn outp outn cmfb vbn vbp vbcn vbcp
+ ch0 ch0d ch0db ch1 ch1d ch1db ota1

* The 1 TH paths set the start of x1 and the common mode in the operating point and
* carry a constant current through the phase that follows.
vset set 0 {xstart}
esetp outn fbp set 0 -0.5
esetn outp fbn set 0 0.5
lfbp fbp sump 1T
lfbn fbn sumn 1T
bocm ocm 0 v = (v(outp) + v(outn))/2
bservo servo 0 v = v(vbn) + 100*(v(ocm) - v(vcm))
lservo servo cmfb 1T

.options klu rshunt=1e12
.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9
.nodeset v(cmfb)=0.74 v(xota.tail)=0.39 v(xota.sn)=0.32 v(xota.sp)=0.32
.nodeset v(xota.fn)=1.45 v(xota.fp)=1.45 v(xota.on)=0.9 v(xota.op)=0.9 v(xota.gn)=0.9 v(xota.gp)=0.9

.control
save outp outn sump sumn vinp vinn vrefp vrefn vcm

op
let sump_error_mv = (v(sump) - v(vcm))*1e3
let sumn_error_mv = (v(sumn) - v(vcm))*1e3
let cm_error_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
echo "sump_error_mv = $&sump_error_mv"
echo "sumn_error_mv = $&sumn_error_mv"
echo "cm_error_mv = $&cm_error_mv"

tran 1n 4.2u 0 5n
let x = v(outp) - v(outn)
let u = v(vinp) - v(vinn)
let ref = v(vrefp) - v(vrefn)
let t_p1 = 2e-6
let t_end = t_p1 + 1/512e3
let t_start = 40e-9
let t_input = t_p1 - 10e-9
let t_held = t_end - 2e-9
let x_start = -1
let x_end = -1
let u_held = -1
let ref_held = -1
meas tran x_start find x at=$&t_start
meas tran u_held find u at=$&t_input
meas tran x_end find x at=$&t_held
meas tran ref_held find ref at=$&t_held
echo "x_start = $&x_start"
echo "x_end = $&x_end"
echo "u_held = $&u_held"
echo "ref_held = $&ref_held"
.endc

.end
