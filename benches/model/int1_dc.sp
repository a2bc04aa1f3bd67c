* int1_dc: ota1 gain against the differential output of int1, held in p2
* ==============================================================================
* int1_dc.sp                   ota1 DC transfer over the swing of x1
* ==============================================================================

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

* clocks held in p2 with dacp
vhigh high 0 {vdd}
rp1 0 p1 200
rp1d 0 p1d 200
rp1b high p1b 200
rp1db high p1db 200
rp2 high p2 200
rp2d high p2d 200
rp2b 0 p2b 200
rp2db 0 p2db 200
rdacp high dacp 200
rdacpb 0 dacpb 200
rdacn 0 dacn 200
rdacnb high dacnb 200

* chopper held in state 0
rch0 high ch0 200
rch0d high ch0d 200
rch0db 0 ch0db 200
rch1 0 ch1 200
rch1d 0 ch1d 200
rch1db high ch1db 200

* input held at vcm
rinp vcm vinp 1k
rinn vcm vinn 1k

* integrator, loops opened at the OTA inputs and at cmfb
xsc vdd 0 vinp vinn vcm vrefp vrefn sump sumn outp outn cmfb_sc vbn vbp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb int1_sc
xota vdd 0 inp inn outp outn cmfb vbn vbp vbcn vbcp
+ ch0 ch0d ch0db ch1 ch1d ch1db ota1

* int2 sampling capacitor and wiring, open in p2
cloadp outp loadp 0.3p
cloadn outn loadn 0.3p
rloadp loadp 0 1T
rloadn loadn 0 1T

* differential loop closed at DC, the sources at the break set the output
* Each half of vset sits in one feedback branch, so the output moves about vcm.
lsump sump inp 1T
lsumn sumn inn 1T
vset set 0 dc 0
esetp outn fbp set 0 -0.5
esetn outp fbn set 0 0.5
lfbp fbp inp 1T
lfbn fbn inn 1T

* common-mode loop, servo to vcm
* A servo gain of 1000 made Newton fall back to gmin stepping at every point of the
* sweep, three times as slow, and 100 still holds the common mode within 0.1 mV.
bocm ocm 0 v = (v(outp) + v(outn))/2
bservo servo 0 v = v(vbn) + 100*(v(ocm) - v(vcm))
lservo servo cmfb 1T
lbreakc cmfb_sc cmfb 1T

* Extracted leaves need the inner levels of int1_ac to converge, and a shunt on every
* node, because their floating metal is tied only by femtofarads.
.options rshunt=1e12 reltol=1e-6 vntol=1e-10
.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9 v(inp)=0.9 v(inn)=0.9
.nodeset v(cmfb)=0.74 v(cmfb_sc)=0.74 v(xota.tail)=0.39 v(xota.sn)=0.32 v(xota.sp)=0.32
.nodeset v(xota.fn)=1.45 v(xota.fp)=1.45 v(xota.on)=0.9 v(xota.op)=0.9 v(xota.gn)=0.9 v(xota.gp)=0.9

.control
save outp outn sump sumn inp inn vcm

* operating point at x = 0
op
let sump_error_mv = (v(sump) - v(vcm))*1e3
let sumn_error_mv = (v(sumn) - v(vcm))*1e3
let cm_error_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
echo "sump_error_mv = $&sump_error_mv"
echo "sumn_error_mv = $&sumn_error_mv"
echo "cm_error_mv = $&cm_error_mv"

* sweep of the output
dc vset @XSTART@ @XSTOP@ @XSTEP@
let x = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let sump_error = v(sump) - v(vcm)
let sumn_error = v(sumn) - v(vcm)
let ocm = (v(outp) + v(outn))/2 - v(vcm)
wrdata @OUTPUT@ x vin sump_error sumn_error ocm
.endc

.end
