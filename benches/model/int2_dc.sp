* int2_dc: ota2 gain against the differential output of int2, held in p2
* ==============================================================================
* int2_dc.sp                   ota2 DC transfer over the swing of x2
* ==============================================================================

* supplies and references
vdd     vdd    0      {vdd}
ibias   vdd    ibias  5u
vcm     vcms   0      0.9
rcm     vcms   vcm    100
ccm     vcm    0      100p
vrefp   vrefps 0      1.3
rrefp   vrefps vrefp  100
crefp   vrefp  0      100p
vrefn   vrefns 0      0.5
rrefn   vrefns vrefn  100
crefn   vrefn  0      100p

* int1 output held at vcm
rinp    vcm    inp    1k
rinn    vcm    inn    1k

* clocks held in p2 with dacp
rp1     0      p1     200
rp1d    0      p1d    200
rp1b    vdd    p1b    200
rp1db   vdd    p1db   200
rp2     vdd    p2     200
rp2d    vdd    p2d    200
rp2b    0      p2b    200
rp2db   0      p2db   200
rdacp   vdd    dacp   200
rdacpb  0      dacpb  200
rdacn   0      dacn   200
rdacnb  vdd    dacnb  200

* blocks
xbias   vdd 0 ibias vbn vbp vbcn vbcp bias
xsc     vdd 0 inp inn vcm vrefp vrefn sump sumn outp outn cmsense vbn vbp p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb int2_sc
xota    vdd 0 ainp ainn outp outn acmfb vbn vbp vbcn vbcp ota2

* comparator input
ccmpp   outp   0      5f
ccmpn   outn   0      5f

* differential loop closed at DC, half of vset in each feedback branch
lsump   sump   ainp   1T
lsumn   sumn   ainn   1T
vset    set    0      dc 0
esetp   outn   fbp    set 0 -0.5
esetn   outp   fbn    set 0 0.5
lfbp    fbp    ainp   1T
lfbn    fbn    ainn   1T

* common-mode loop, servo to vcm
bservo  servo  0      v = v(vbn) + 100*((v(outp) + v(outn))/2 - v(vcm))
lservo  servo  acmfb  1T
lcm     cmsense acmfb 1T

.options reltol=1e-6 vntol=1e-10
.nodeset v(ainp)=0.9 v(ainn)=0.9 v(sump)=0.9 v(sumn)=0.9 v(outp)=0.9 v(outn)=0.9
.nodeset v(acmfb)=0.78 v(cmsense)=0.78 v(ibias)=0.78 v(vbn)=0.78 v(vbp)=0.5
.nodeset v(vbcn)=1.05 v(vbcp)=0.32 v(xota.tail)=0.2 v(xota.foldn)=1.49 v(xota.foldp)=1.49
.nodeset v(xota.sinkn)=0.29 v(xota.sinkp)=0.29

.control
save outp outn sump sumn ainp ainn vcm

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
let vin = v(ainp) - v(ainn)
let sump_error = v(sump) - v(vcm)
let sumn_error = v(sumn) - v(vcm)
let ocm = (v(outp) + v(outn))/2 - v(vcm)
wrdata @OUTPUT@ x vin sump_error sumn_error ocm
.endc

.end
