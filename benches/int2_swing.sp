* int2_swing: ota2 gain against its differential output, int2_sc held in p2
* ==============================================================================
* int2_swing.sp           ota2 gain over the output swing of x2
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

* clocks held in p2 with dacp
Rp1     0      p1     200
Rp1d    0      p1d    200
Rp1b    vdd    p1b    200
Rp1db   vdd    p1db   200
Rp2     vdd    p2     200
Rp2d    vdd    p2d    200
Rp2b    0      p2b    200
Rp2db   0      p2db   200
Rdacp   vdd    dacp   200
Rdacpb  0      dacpb  200
Rdacn   0      dacn   200
Rdacnb  vdd    dacnb  200

* blocks
Xbias   vdd 0 ibias vbn vbp vbcn vbcp bias
Xsc     vdd 0 inp inn vcm vrefp vrefn sump sumn outp outn cmsense vbn vbp p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb int2_sc
Xota    vdd 0 ainp ainn outp outn acmfb vbn vbp vbcn vbcp ota2

* comparator input
Ccmpp   outp   0      5f
Ccmpn   outn   0      5f

* differential loop closed at DC, the sources at the break set the output
Lsump   sump   ainp   1T
Lsumn   sumn   ainn   1T
Vsetp   outn   fbp    DC 0
Vsetn   outp   fbn    DC 0
Lfbp    fbp    ainp   1T
Lfbn    fbn    ainn   1T
Cinjp   injp   ainp   1
Cinjn   injn   ainn   1
Vinjp   injp   0      DC 0 AC 0.5
Vinjn   injn   0      DC 0 AC 0.5 180
Cgatep  sump   0      9f
Cgaten  sumn   0      9f

* common-mode loop, servo to vcm plus a shift
Vshift  shift  0      DC 0
Bservo  servo  0      V = v(vbn) + 100 * ((v(outp) + v(outn)) / 2 - v(vcm) - v(shift))
Lservo  servo  acmfb  1T
Lcm     cmsense acmfb 1T
Cgatec  cmsense 0     100f

* Every step starts its operating point from scratch, and with the summing nodes
* on 1 TH inductors Newton needs these levels to converge at every corner.
.nodeset v(ainp)=0.9 v(ainn)=0.9 v(sump)=0.9 v(sumn)=0.9 v(outp)=0.9 v(outn)=0.9
.nodeset v(acmfb)=0.78 v(cmsense)=0.78 v(ibias)=0.78 v(vbn)=0.78 v(vbp)=0.5
.nodeset v(vbcn)=1.05 v(vbcp)=0.32 v(xota.tail)=0.2 v(xota.foldn)=1.49 v(xota.foldp)=1.49
.nodeset v(xota.sinkn)=0.29 v(xota.sinkp)=0.29

.control
set num_threads=1
save v(outp) v(outn) v(ainp) v(ainn) v(vcm)
* With Cs2 = 0.25 pF and Cdac2 = 0.125 pF, x2 peaks at 0.35 V differential for a
* 100 Hz tone at 0.75 of full scale (difference equations of the loop), and the
* output common mode may sit up to 10 mV off vcm.
set xpeak = 0.35
set cmerr = 0.01
set floor = 50
set gain_min_db = 1000
set gain_mid_db = -1
set top_v = -1
set bottom_v = 10

* ------------------------------------------------------------------------------
* Sweep at both common-mode shifts
* ------------------------------------------------------------------------------
* ota2 is symmetric, so the output is swept in one direction only.
foreach shift 1 -1
  let shv = $shift * $cmerr
  alter vshift dc = $&shv
  set k = 0
  while $k < 41
    let vod = $k * 0.025
    let half = vod / 2
    let nhalf = -half
    alter vsetp dc = $&half
    alter vsetn dc = $&nhalf
    op
    let od = v(outp) - v(outn)
    let ocm = (v(outp) + v(outn)) / 2 - v(vcm)
    let hi = v(outp)
    if v(outn) > hi
      let hi = v(outn)
    end
    let lo = v(outp)
    if v(outn) < lo
      let lo = v(outn)
    end
    set od = $&od
    set ocm = $&ocm
    set hi = $&hi
    set lo = $&lo
    ac lin 1 1 1
    let gain = db((v(outp) - v(outn)) / (v(ainp) - v(ainn)))
    set gdb = $&gain
    if abs($od) < 0.013 and abs($ocm) < 0.013
      set gain_mid_db = $gdb
    end
    if abs($od) <= $xpeak + 1e-3 and $gdb < $gain_min_db
      set gain_min_db = $gdb
    end
    if $gdb >= $floor and $hi > $top_v
      set top_v = $hi
    end
    if $gdb >= $floor and $lo < $bottom_v
      set bottom_v = $lo
    end
    echo shift $&shv vod $od ocm $ocm high $hi low $lo gain $gdb
    let kn = $k + 1
    set k = $&kn
  end
end

if $gain_mid_db < 0 or $gain_min_db > 999 or $top_v < 0
  echo "Error: the sweep did not reach the output it set"
end
echo "gain_mid_db = $gain_mid_db"
echo "gain_min_db = $gain_min_db"
echo "top_v = $top_v"
echo "bottom_v = $bottom_v"
.endc
.end
