* int2_ac: ota2 loop gains with int2_sc held in p2 and in p1
* ==============================================================================
* int2_ac.sp              ota2 differential and common-mode loop margins
* ==============================================================================

* supplies and references
Vdd     vdd    0      {vdd}
Ibias   vdd    ibias  5u
Vcm     vcms   0      0.9
Rcm     vcms   vcm    100
Ccm     vcm    0      100p
Vrefp   vrefps 0      1.3
Rrefp   vrefps vrefp  100
Crefp   vrefp  0      100p
Vrefn   vrefns 0      0.5
Rrefn   vrefns vrefn  100
Crefn   vrefn  0      100p

* int1 output held at vcm
Rinp    vcm    inp    1k
Rinn    vcm    inn    1k

* clocks held by sel (1 holds p2 with dacp, 0 holds p1)
Vsel    sel    0      1
Bp1     p1s    0      V = (1 - v(sel)) * v(vdd)
Bp2     p2s    0      V = v(sel) * v(vdd)
Bp1b    p1bs   0      V = v(sel) * v(vdd)
Bp2b    p2bs   0      V = (1 - v(sel)) * v(vdd)
Rp1     p1s    p1     200
Rp1d    p1s    p1d    200
Rp1b    p1bs   p1b    200
Rp1db   p1bs   p1db   200
Rp2     p2s    p2     200
Rp2d    p2s    p2d    200
Rp2b    p2bs   p2b    200
Rp2db   p2bs   p2db   200
Rdacp   p2s    dacp   200
Rdacpb  p2bs   dacpb  200
Rdacn   0      dacn   200
Rdacnb  vdd    dacnb  200

* blocks
Xbias   vdd 0 ibias vbn vbp vbcn vbcp bias
Xsc     vdd 0 inp inn vcm vrefp vrefn sump sumn outp outn cmsense vbn vbp p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb int2_sc
Xota    vdd 0 ainp ainn outp outn acmfb vbn vbp vbcn vbcp ota2

* comparator input
Ccmpp   outp   0      5f
Ccmpn   outn   0      5f

* differential loop, closed at DC only
Lsump   sump   ainp   1T
Lsumn   sumn   ainn   1T
Lfbp    outn   ainp   1T
Lfbn    outp   ainn   1T
Cinjp   injp   ainp   1
Cinjn   injn   ainn   1
Vinjp   injp   0      DC 0 AC 0.5
Vinjn   injn   0      DC 0 AC 0.5 180
Cgatep  sump   0      9f
Cgaten  sumn   0      9f

* common-mode loop, servo to vcm at DC only
Bservo  servo  0      V = v(vbn) + 100 * ((v(outp) + v(outn)) / 2 - v(vcm))
Lservo  servo  acmfb  1T
Lcm     cmsense acmfb 1T
Cinjc   injc   acmfb  1
Vinjc   injc   0      DC 0 AC 0
Cgatec  cmsense 0     100f

.control
set num_threads=1
save v(sump) v(sumn) v(ainp) v(ainn) v(outp) v(outn) v(vcm) v(cmsense) v(acmfb)
set fail = 0

* ------------------------------------------------------------------------------
* p2 then p1
* ------------------------------------------------------------------------------
foreach phase 1 0
  alter vsel dc = $phase
  op
  let vcmv = v(vcm)
  let ocm = (v(outp) + v(outn)) / 2 - vcmv
  let sp = v(sump) - vcmv
  let sn = v(sumn) - vcmv
  echo phase $phase op: ocm $&ocm sump $&sp sumn $&sn cmfb $&v(acmfb)
  if abs(ocm) > 0.01 or abs(sp) > 0.01 or abs(sn) > 0.01
    set fail = 1
  end

  alter vinjp acmag = 0.5
  alter vinjn acmag = 0.5
  alter vinjc acmag = 0
  ac dec 20 1 10G
  let loop = -(v(sump) - v(sumn)) / (v(ainp) - v(ainn))
  let aol = (v(outp) - v(outn)) / (v(ainp) - v(ainn))
  let loopdb = db(loop)
  let loopph = 180 / pi * cph(loop)
  let a0 = db(aol[0])
  let ugf = -1
  let ph = -1000
  meas ac ugf when loopdb = 0 fall = 1
  meas ac ph find loopph at = ugf
  let pm = 180 + ph
  if ugf < 0 or ph < -999
    set fail = 1
  end
  echo phase $phase diff: ugf $&ugf pm $&pm a0 $&a0
  set pmv = $&pm
  set a0v = $&a0

  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter vinjc acmag = 1
  ac dec 20 1 10G
  let cmloop = -v(cmsense) / v(acmfb)
  let cmdb = db(cmloop)
  let cmph = 180 / pi * cph(cmloop)
  let cmugf = -1
  let cmphu = -1000
  meas ac cmugf when cmdb = 0 fall = 1
  meas ac cmphu find cmph at = cmugf
  let cmpm = 180 + cmphu
  if cmugf < 0 or cmphu < -999
    set fail = 1
  end
  let cmdc = cmdb[0]
  echo phase $phase cm: ugf $&cmugf pm $&cmpm dc $&cmdc
  if $phase = 1
    set pm_deg = $pmv
    set dc_gain_db = $a0v
    set cm_pm_deg = $&cmpm
  else
    set pm_hold_deg = $pmv
    if cmpm < $cm_pm_deg
      set cm_pm_deg = $&cmpm
    end
  end
end

echo "pm_deg = $pm_deg"
echo "pm_hold_deg = $pm_hold_deg"
echo "cm_pm_deg = $cm_pm_deg"
echo "dc_gain_db = $dc_gain_db"
if $fail > 0
  echo "Error: operating point off vcm or a margin not found"
end
.endc
.end
