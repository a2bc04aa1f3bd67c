* int1_ac: ota1 with int1_sc in p2 and in p1, loops broken at the OTA inputs and at cmfb
* ==============================================================================
* int1_ac.sp                   loop gain and phase margins of int1
* ==============================================================================

* supply, references and bias
vsupply vdd 0 {vdd}
vota vdd vdd_ota 0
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

* held clocks, phase = 1 for p2 (integrating) and 0 for p1 (hold)
vphase phase 0 1
bp1 p1_src 0 v = {vdd}*(1 - v(phase))
bp2 p2_src 0 v = {vdd}*v(phase)
bp1b p1b_src 0 v = {vdd}*v(phase)
bp2b p2b_src 0 v = {vdd}*(1 - v(phase))
rp1 p1_src p1 200
rp1d p1_src p1d 200
rp2 p2_src p2 200
rp2d p2_src p2d 200
rdacp p2_src dacp 200
rp1b p1b_src p1b 200
rp1db p1b_src p1db 200
rp2b p2b_src p2b 200
rp2db p2b_src p2db 200
rdacpb p2b_src dacpb 200
vdacn dacn_src 0 0
rdacn dacn_src dacn 200
vdacnb dacnb_src 0 {vdd}
rdacnb dacnb_src dacnb 200

* chopper held in state 0
vch0 ch_on 0 {vdd}
vch1 ch_off 0 0
rch0 ch_on ch0 200
rch0d ch_on ch0d 200
rch0db ch_off ch0db 200
rch1 ch_off ch1 200
rch1d ch_off ch1d 200
rch1db ch_on ch1db 200

* input held at vcm
rinp vcm vinp 1k
rinn vcm vinn 1k

* integrator, loops opened at the OTA inputs and at cmfb
xsc vdd 0 vinp vinn vcm vrefp vrefn sump sumn outp outn cmfb_sc vbn vbp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb int1_sc
xota vdd_ota 0 inp inn outp outn cmfb vbn vbp vbcn vbcp
+ ch0 ch0d ch0db ch1 ch1d ch1db ota1

* int2 sampling capacitor (0.25 pF) and wiring, connected in p1 only
cloadp outp loadp 0.3p
cloadn outn loadn 0.3p
rloadp loadp 0 1T
rloadn loadn 0 1T

* differential break, closed at DC
* The inductors across Cint give the summing nodes a DC level, which they lack with
* the switches held.
lbreakp sump inp 1T
lbreakn sumn inn 1T
ldcp outn sump 1T
ldcn outp sumn 1T
cinjp inp injp 1m
cinjn inn injn 1m
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5

* common-mode break, closed at DC through a servo to vcm
bocm ocm 0 v = (v(outp) + v(outn))/2
bservo servo 0 v = v(vbn) + 1000*(v(ocm) - v(vcm))
lservo servo cmfb 1T
lbreakc cmfb_sc cmfb 1T
cinjc cmfb injc 1m
vinjc injc 0 dc 0 ac 0
* Extracted leaves add enough nodes that Newton loses the operating point from a start
* at mid-rail alone, so the OTA's inner nodes and cmfb get their tt levels too. Their
* floating metal pieces, tied only by femtofarads, left the hold-phase common-mode AC
* run ill-conditioned (its loop gain jumped by 50 dB from point to point), so every node
* gets a 1 TOhm shunt, far above the 20 GOhm of Cint at 1 Hz.
.options rshunt=1e12
.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9 v(inp)=0.9 v(inn)=0.9
.nodeset v(cmfb)=0.74 v(cmfb_sc)=0.74 v(xota.tail)=0.39 v(xota.sn)=0.32 v(xota.sp)=0.32
.nodeset v(xota.fn)=1.45 v(xota.fp)=1.45 v(xota.on)=0.9 v(xota.op)=0.9 v(xota.gn)=0.9 v(xota.gp)=0.9

.control
set num_threads=1
save sump sumn inp inn outp outn cmfb cmfb_sc vcm ocm vbn vota#branch
let failed = 0

* operating point
op
let iota = i(vota)*1e6
let dsump = abs(v(sump) - v(vcm))*1e3
let dsumn = abs(v(sumn) - v(vcm))*1e3
let docm = abs(v(ocm) - v(vcm))*1e3
if dsump > 10 or dsumn > 10 or docm > 10
  echo "Error: summing nodes or output common mode more than 10 mV from vcm"
  let failed = 1
end
echo "ota1_current_ua = $&iota"

* differential loop in p2
* Phases are wrapped into (-360, 0] before each margin, because cph can gather whole
* turns of numerical noise below the crossover.
ac dec 20 1 1G
let loop = -(v(sump) - v(sumn))/(v(inp) - v(inn))
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let gaindb = db(gain)
let dc_gain_db = gaindb[0]
wrdata int1_loop.txt loopdb loopph
let fc = -1
meas ac fc when loopdb=0
let ph = 0
meas ac ph find loopph at=fc
let ph = ph - 360*ceil(ph/360)
let pm_deg = 180 + ph
set fc_p2 = "$&fc"
set dc_gain_db = "$&dc_gain_db"
set pm_deg = "$&pm_deg"

* common-mode loop in p2
alter vinjp ac = 0
alter vinjn ac = 0
alter vinjc ac = 1
ac dec 20 1 1G
let cmloop = -v(cmfb_sc)/v(cmfb)
let cmdb = db(cmloop)
let cmph = 180/pi*cph(cmloop)
let fcm = -1
meas ac fcm when cmdb=0
let phc = 0
meas ac phc find cmph at=fcm
let phc = phc - 360*ceil(phc/360)
let cm_pm_p2 = 180 + phc
set cm_pm_p2 = "$&cm_pm_p2"
set fcm_p2 = "$&fcm"

* hold phase p1 with int2's load
alter vphase dc = 0
alter rloadp resistance = 1
alter rloadn resistance = 1
op
let dsump = abs(v(sump) - v(vcm))*1e3
let dsumn = abs(v(sumn) - v(vcm))*1e3
let docm = abs(v(ocm) - v(vcm))*1e3
if dsump > 10 or dsumn > 10 or docm > 10
  echo "Error: summing nodes or output common mode more than 10 mV from vcm in p1"
  let failed = 1
end
ac dec 20 1 1G
let cmloop = -v(cmfb_sc)/v(cmfb)
let cmdb = db(cmloop)
let cmph = 180/pi*cph(cmloop)
let fcm = -1
meas ac fcm when cmdb=0
let phc = 0
meas ac phc find cmph at=fcm
let phc = phc - 360*ceil(phc/360)
let cm_pm_p1 = 180 + phc
set cm_pm_p1 = "$&cm_pm_p1"
set fcm_p1 = "$&fcm"

alter vinjp ac = 0.5
alter vinjn ac = -0.5
alter vinjc ac = 0
ac dec 20 1 1G
let loop = -(v(sump) - v(sumn))/(v(inp) - v(inn))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let fc = -1
meas ac fc when loopdb=0
let ph = 0
meas ac ph find loopph at=fc
let ph = ph - 360*ceil(ph/360)
let pm_hold_deg = 180 + ph
let fc_p1 = fc

* figures
let cm_pm_deg = $cm_pm_p1
if $cm_pm_p2 < $cm_pm_p1
  let cm_pm_deg = $cm_pm_p2
end
if $fc_p2 < 0 or fc_p1 < 0 or $fcm_p1 < 0 or $fcm_p2 < 0
  echo "Error: a loop gain never crossed 0 dB"
end
echo "dc_gain_db = $dc_gain_db"
echo "pm_deg = $pm_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc

.end
