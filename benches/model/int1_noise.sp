* int1_noise: output noise of int1 closed around its own Cint, held in p2 or p1
* ==============================================================================
* int1_noise.sp                output noise and noise bandwidth of int1
* ==============================================================================

* phase = 1 holds p2 (integrating), 0 holds p1 (hold, int2 sampling the output)
.param clk1='(1 - phase)*vdd' clk2='phase*vdd' rload='1 + (1e12 - 1)*phase'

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

* held clocks, DAC select on dacp
vclk1 clk1 0 {clk1}
vclk1b clk1b 0 {vdd - clk1}
vclk2 clk2 0 {clk2}
vclk2b clk2b 0 {vdd - clk2}
rp1 clk1 p1 200
rp1d clk1 p1d 200
rp1b clk1b p1b 200
rp1db clk1b p1db 200
rp2 clk2 p2 200
rp2d clk2 p2d 200
rp2b clk2b p2b 200
rp2db clk2b p2db 200
rdacp clk2 dacp 200
rdacpb clk2b dacpb 200
rdacn 0 dacn 200
vhigh high 0 {vdd}
rdacnb high dacnb 200

* chopper held in state 0
rch0 high ch0 200
rch0d high ch0d 200
rch0db 0 ch0db 200
rch1 0 ch1 200
rch1d 0 ch1d 200
rch1db high ch1db 200

* input held at vcm through the source resistance of the bench
rinp vcm vinp 1k
rinn vcm vinn 1k

* integrator, closed around Cint, with a test source in series with each OTA input
xsc vdd 0 vinp vinn vcm vrefp vrefn sump sumn outp outn cmfb vbn vbp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb int1_sc
xota vdd 0 inp inn outp outn cmfb vbn vbp vbcn vbcp
+ ch0 ch0d ch0db ch1 ch1d ch1db ota1
vtestp inp sump dc 0 ac 0.5
vtestn inn sumn dc 0 ac -0.5

* int2 sampling capacitor and wiring, connected in p1 only
cloadp outp loadp 0.3p
cloadn outn loadn 0.3p
rloadp loadp 0 {rload}
rloadn loadn 0 {rload}

* DC levels of the summing nodes and of cmfb through 1 TH
lfbp outn sump 1T
lfbn outp sumn 1T
bocm ocm 0 v = (v(outp) + v(outn))/2
bservo servo 0 v = v(vbn) + 100*(v(ocm) - v(vcm))
lservo servo cmfb 1T

* KLU breaks .noise, so this deck keeps the default solver.
.options rshunt=1e12
.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9 v(inp)=0.9 v(inn)=0.9
.nodeset v(cmfb)=0.74 v(xota.tail)=0.39 v(xota.sn)=0.32 v(xota.sp)=0.32
.nodeset v(xota.fn)=1.45 v(xota.fp)=1.45 v(xota.on)=0.9 v(xota.op)=0.9 v(xota.gn)=0.9 v(xota.gp)=0.9

.control

op
let sump_error_mv = (v(sump) - v(vcm))*1e3
let sumn_error_mv = (v(sumn) - v(vcm))*1e3
let cm_error_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
echo "sump_error_mv = $&sump_error_mv"
echo "sumn_error_mv = $&sumn_error_mv"
echo "cm_error_mv = $&cm_error_mv"

* closed-loop gain from the OTA input to the output
ac dec 20 1 100G
let gain = mag(v(outp) - v(outn))
set acplot = $curplot

noise v(outp, outn) vtestp dec 20 1 100G
setplot noise1
let density = onoise_spectrum
let gain = {$acplot}.gain
wrdata @OUTPUT@ density gain
.endc

.end
