v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {int1_sc} -100 -1250 0 0 0.8 0.8 {}
T {first-integrator capacitors and switches} -100 -1160 0 0 0.4 0.4 {}
T {input swing, settles Cs} 132 -172 0 0 0.2 0.2 {layer=8}
T {input swing, settles Cs} 332 -162 0 0 0.2 0.2 {layer=8}
T {settles Cs in p2} 632 -172 0 0 0.2 0.2 {layer=8}
T {settles Cs in p2} 832 -162 0 0 0.2 0.2 {layer=8}
T {resets Cdac} 1032 -172 0 0 0.2 0.2 {layer=8}
T {resets Cdac} 1232 -162 0 0 0.2 0.2 {layer=8}
T {0.5 V reference, single nfet} 1532 -172 0 0 0.2 0.2 {layer=8}
T {1.3 V reference, single pfet} 1782 -162 0 0 0.2 0.2 {layer=8}
T {Cs unit 0.5 pF} 175 -344 0 0 0.2 0.2 {layer=8}
T {Cdac unit 0.5 pF} 1075 -344 0 0 0.2 0.2 {layer=8}
T {Cs unit 0.5 pF} 365 -344 0 0 0.2 0.2 {layer=8}
T {Cdac unit 0.5 pF} 1265 -344 0 0 0.2 0.2 {layer=8}
T {Cs unit 0.5 pF} 555 -344 0 0 0.2 0.2 {layer=8}
T {Cdac unit 0.5 pF} 1455 -344 0 0 0.2 0.2 {layer=8}
T {Cs unit 0.5 pF} 745 -344 0 0 0.2 0.2 {layer=8}
T {Cdac unit 0.5 pF} 1645 -344 0 0 0.2 0.2 {layer=8}
T {minimum gate, low charge mismatch} 432 -542 0 0 0.2 0.2 {layer=8}
T {1 um, top plate settles within p1 at ss_cold} 702 -552 0 0 0.2 0.2 {layer=8}
T {minimum gate, low charge mismatch} 1132 -542 0 0 0.2 0.2 {layer=8}
T {1 um, settles 4 pF in 170 ns at ss_cold} 1402 -552 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 315 -744 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 505 -744 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 695 -744 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 885 -744 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1075 -744 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1265 -744 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1455 -744 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1645 -744 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 315 -944 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 505 -944 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 695 -944 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 885 -944 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1075 -944 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1265 -944 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1455 -944 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1645 -944 0 0 0.2 0.2 {layer=8}
T {input swing, settles Cs} 132 238 0 0 0.2 0.2 {layer=8}
T {input swing, settles Cs} 332 228 0 0 0.2 0.2 {layer=8}
T {settles Cs in p2} 632 238 0 0 0.2 0.2 {layer=8}
T {settles Cs in p2} 832 228 0 0 0.2 0.2 {layer=8}
T {resets Cdac} 1032 238 0 0 0.2 0.2 {layer=8}
T {resets Cdac} 1232 228 0 0 0.2 0.2 {layer=8}
T {0.5 V reference, single nfet} 1532 238 0 0 0.2 0.2 {layer=8}
T {1.3 V reference, single pfet} 1782 228 0 0 0.2 0.2 {layer=8}
T {Cs unit 0.5 pF} 175 332 0 0 0.2 0.2 {layer=8}
T {Cdac unit 0.5 pF} 1075 332 0 0 0.2 0.2 {layer=8}
T {Cs unit 0.5 pF} 365 332 0 0 0.2 0.2 {layer=8}
T {Cdac unit 0.5 pF} 1265 332 0 0 0.2 0.2 {layer=8}
T {Cs unit 0.5 pF} 555 332 0 0 0.2 0.2 {layer=8}
T {Cdac unit 0.5 pF} 1455 332 0 0 0.2 0.2 {layer=8}
T {Cs unit 0.5 pF} 745 332 0 0 0.2 0.2 {layer=8}
T {Cdac unit 0.5 pF} 1645 332 0 0 0.2 0.2 {layer=8}
T {minimum gate, low charge mismatch} 432 608 0 0 0.2 0.2 {layer=8}
T {1 um, top plate settles within p1 at ss_cold} 702 618 0 0 0.2 0.2 {layer=8}
T {minimum gate, low charge mismatch} 1132 608 0 0 0.2 0.2 {layer=8}
T {1 um, settles 4 pF in 170 ns at ss_cold} 1402 618 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 315 732 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 505 732 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 695 732 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 885 732 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1075 732 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1265 732 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1455 732 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1645 732 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 315 932 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 505 932 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 695 932 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 885 932 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1075 932 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1265 932 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1455 932 0 0 0.2 0.2 {layer=8}
T {Cint unit 0.5 pF} 1645 932 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 2732 188 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 2932 178 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3132 188 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3332 178 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 2732 458 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 2932 468 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3132 458 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3332 468 0 0 0.2 0.2 {layer=8}
T {CMFB refresh 0.25 pF} 3015 326 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3632 188 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3832 178 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 4032 188 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 4232 178 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3632 458 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3832 468 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 4032 458 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 4232 468 0 0 0.2 0.2 {layer=8}
T {CMFB refresh 0.25 pF} 3915 326 0 0 0.2 0.2 {layer=8}
T {CMFB sense 0.5 pF} 2565 326 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 2732 -122 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 2932 -112 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3132 -122 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3332 -112 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 2732 -392 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 2932 -402 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3132 -392 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3332 -402 0 0 0.2 0.2 {layer=8}
T {CMFB refresh 0.25 pF} 3015 -338 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3632 -122 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3832 -112 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 4032 -122 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 4232 -112 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3632 -392 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 3832 -402 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 4032 -392 0 0 0.2 0.2 {layer=8}
T {minimum, low charge} 4232 -402 0 0 0.2 0.2 {layer=8}
T {CMFB refresh 0.25 pF} 3915 -338 0 0 0.2 0.2 {layer=8}
T {CMFB sense 0.5 pF} 2565 -338 0 0 0.2 0.2 {layer=8}
T {input and reference buses} -100 -140 0 0 0.3 0.3 {}
T {SC common-mode feedback} 2400 -680 0 0 0.3 0.3 {}
T {differential load, halves
ota1's sampled noise power} 1965 36 0 0 0.2 0.2 {layer=8}
T {differential load, halves
ota1's sampled noise power} 2215 36 0 0 0.2 0.2 {layer=8}
T {output load} 1900 -140 0 0 0.3 0.3 {}
N 120 -230 120 -250 {lab=csbp}
N 120 -250 320 -250 {lab=csbp}
N 320 -250 320 -230 {lab=csbp}
N 120 -170 120 -150 {lab=vinn}
N 120 -150 320 -150 {lab=vinn}
N 320 -150 320 -170 {lab=vinn}
N 620 -230 620 -250 {lab=csbp}
N 620 -250 820 -250 {lab=csbp}
N 820 -250 820 -230 {lab=csbp}
N 620 -170 620 -150 {lab=vcm}
N 620 -150 820 -150 {lab=vcm}
N 820 -150 820 -170 {lab=vcm}
N 1020 -230 1020 -250 {lab=cdbp}
N 1020 -250 1220 -250 {lab=cdbp}
N 1220 -250 1220 -230 {lab=cdbp}
N 1020 -170 1020 -150 {lab=vcm}
N 1020 -150 1220 -150 {lab=vcm}
N 1220 -150 1220 -170 {lab=vcm}
N 120 -150 120 -80 {lab=vinn}
N 620 -150 620 -40 {lab=vcm}
N 1020 -150 1020 -40 {lab=vcm}
N 1520 -170 1520 0 {lab=vrefn}
N 1770 -170 1770 40 {lab=vrefp}
N -100 -80 120 -80 {lab=vinn}
N 160 -350 160 -300 {lab=csbp}
N 160 -410 160 -450 {lab=topp}
N 1060 -350 1060 -300 {lab=cdbp}
N 1060 -410 1060 -450 {lab=topp}
N 350 -350 350 -300 {lab=csbp}
N 350 -410 350 -450 {lab=topp}
N 1250 -350 1250 -300 {lab=cdbp}
N 1250 -410 1250 -450 {lab=topp}
N 540 -350 540 -300 {lab=csbp}
N 540 -410 540 -450 {lab=topp}
N 1440 -350 1440 -300 {lab=cdbp}
N 1440 -410 1440 -450 {lab=topp}
N 730 -350 730 -300 {lab=csbp}
N 730 -410 730 -450 {lab=topp}
N 1630 -350 1630 -300 {lab=cdbp}
N 1630 -410 1630 -450 {lab=topp}
N 120 -250 120 -300 {lab=csbp}
N 120 -300 160 -300 {lab=csbp}
N 160 -300 250 -300 {lab=csbp}
N 250 -300 350 -300 {lab=csbp}
N 350 -300 540 -300 {lab=csbp}
N 540 -300 620 -300 {lab=csbp}
N 620 -300 730 -300 {lab=csbp}
N 620 -250 620 -300 {lab=csbp}
N 1020 -250 1020 -300 {lab=cdbp}
N 1020 -300 1060 -300 {lab=cdbp}
N 1060 -300 1120 -300 {lab=cdbp}
N 1120 -300 1250 -300 {lab=cdbp}
N 1250 -300 1440 -300 {lab=cdbp}
N 1440 -300 1520 -300 {lab=cdbp}
N 1520 -300 1630 -300 {lab=cdbp}
N 1630 -300 1770 -300 {lab=cdbp}
N 1770 -300 1770 -230 {lab=cdbp}
N 1520 -230 1520 -300 {lab=cdbp}
N 160 -450 250 -450 {lab=topp}
N 250 -450 350 -450 {lab=topp}
N 350 -450 420 -450 {lab=topp}
N 420 -450 540 -450 {lab=topp}
N 540 -450 730 -450 {lab=topp}
N 730 -450 1060 -450 {lab=topp}
N 1060 -450 1120 -450 {lab=topp}
N 1120 -450 1250 -450 {lab=topp}
N 1250 -450 1440 -450 {lab=topp}
N 1440 -450 1630 -450 {lab=topp}
N 420 -550 420 -530 {lab=topp}
N 420 -530 690 -530 {lab=topp}
N 690 -530 690 -550 {lab=topp}
N 420 -610 420 -630 {lab=vcm}
N 420 -630 690 -630 {lab=vcm}
N 690 -630 690 -610 {lab=vcm}
N 1120 -550 1120 -530 {lab=topp}
N 1120 -530 1390 -530 {lab=topp}
N 1390 -530 1390 -550 {lab=topp}
N 1120 -610 1120 -630 {lab=sump}
N 1120 -630 1390 -630 {lab=sump}
N 1390 -630 1390 -610 {lab=sump}
N 420 -530 420 -450 {lab=topp}
N 1120 -530 1120 -450 {lab=topp}
N 420 -630 420 -660 {lab=vcm}
N 1120 -630 1120 -660 {lab=sump}
N 300 -750 300 -710 {lab=outn}
N 490 -750 490 -710 {lab=outn}
N 680 -750 680 -710 {lab=outn}
N 870 -750 870 -710 {lab=outn}
N 1060 -750 1060 -710 {lab=outn}
N 1250 -750 1250 -710 {lab=outn}
N 1440 -750 1440 -710 {lab=outn}
N 1630 -750 1630 -710 {lab=outn}
N 300 -810 490 -810 {lab=sump}
N 490 -810 680 -810 {lab=sump}
N 680 -810 870 -810 {lab=sump}
N 870 -810 1060 -810 {lab=sump}
N 1060 -810 1250 -810 {lab=sump}
N 1250 -810 1440 -810 {lab=sump}
N 1440 -810 1630 -810 {lab=sump}
N 1630 -810 1760 -810 {lab=sump}
N 240 -710 300 -710 {lab=outn}
N 300 -710 490 -710 {lab=outn}
N 490 -710 680 -710 {lab=outn}
N 680 -710 870 -710 {lab=outn}
N 870 -710 1060 -710 {lab=outn}
N 1060 -710 1250 -710 {lab=outn}
N 1250 -710 1440 -710 {lab=outn}
N 1440 -710 1630 -710 {lab=outn}
N 300 -950 300 -910 {lab=outn}
N 490 -950 490 -910 {lab=outn}
N 680 -950 680 -910 {lab=outn}
N 870 -950 870 -910 {lab=outn}
N 1060 -950 1060 -910 {lab=outn}
N 1250 -950 1250 -910 {lab=outn}
N 1440 -950 1440 -910 {lab=outn}
N 1630 -950 1630 -910 {lab=outn}
N 300 -1010 490 -1010 {lab=sump}
N 490 -1010 680 -1010 {lab=sump}
N 680 -1010 870 -1010 {lab=sump}
N 870 -1010 1060 -1010 {lab=sump}
N 1060 -1010 1250 -1010 {lab=sump}
N 1250 -1010 1440 -1010 {lab=sump}
N 1440 -1010 1630 -1010 {lab=sump}
N 1630 -1010 1760 -1010 {lab=sump}
N 240 -910 300 -910 {lab=outn}
N 300 -910 490 -910 {lab=outn}
N 490 -910 680 -910 {lab=outn}
N 680 -910 870 -910 {lab=outn}
N 870 -910 1060 -910 {lab=outn}
N 1060 -910 1250 -910 {lab=outn}
N 1250 -910 1440 -910 {lab=outn}
N 1440 -910 1630 -910 {lab=outn}
N 1760 -1010 1760 -810 {lab=sump}
N 1760 -1010 1900 -1010 {lab=sump}
N 240 -910 240 -710 {lab=outn}
N 240 -710 -100 -710 {lab=outn}
N 120 230 120 250 {lab=csbn}
N 120 250 320 250 {lab=csbn}
N 320 250 320 230 {lab=csbn}
N 120 170 120 150 {lab=vinp}
N 120 150 320 150 {lab=vinp}
N 320 150 320 170 {lab=vinp}
N 620 230 620 250 {lab=csbn}
N 620 250 820 250 {lab=csbn}
N 820 250 820 230 {lab=csbn}
N 620 170 620 150 {lab=vcm}
N 620 150 820 150 {lab=vcm}
N 820 150 820 170 {lab=vcm}
N 1020 230 1020 250 {lab=cdbn}
N 1020 250 1220 250 {lab=cdbn}
N 1220 250 1220 230 {lab=cdbn}
N 1020 170 1020 150 {lab=vcm}
N 1020 150 1220 150 {lab=vcm}
N 1220 150 1220 170 {lab=vcm}
N 120 150 120 80 {lab=vinp}
N 620 150 620 -40 {lab=vcm}
N 1020 150 1020 -40 {lab=vcm}
N 1520 170 1520 0 {lab=vrefn}
N 1770 170 1770 40 {lab=vrefp}
N -100 80 120 80 {lab=vinp}
N 160 350 160 300 {lab=csbn}
N 160 410 160 450 {lab=topn}
N 1060 350 1060 300 {lab=cdbn}
N 1060 410 1060 450 {lab=topn}
N 350 350 350 300 {lab=csbn}
N 350 410 350 450 {lab=topn}
N 1250 350 1250 300 {lab=cdbn}
N 1250 410 1250 450 {lab=topn}
N 540 350 540 300 {lab=csbn}
N 540 410 540 450 {lab=topn}
N 1440 350 1440 300 {lab=cdbn}
N 1440 410 1440 450 {lab=topn}
N 730 350 730 300 {lab=csbn}
N 730 410 730 450 {lab=topn}
N 1630 350 1630 300 {lab=cdbn}
N 1630 410 1630 450 {lab=topn}
N 120 250 120 300 {lab=csbn}
N 120 300 160 300 {lab=csbn}
N 160 300 250 300 {lab=csbn}
N 250 300 350 300 {lab=csbn}
N 350 300 540 300 {lab=csbn}
N 540 300 620 300 {lab=csbn}
N 620 300 730 300 {lab=csbn}
N 620 250 620 300 {lab=csbn}
N 1020 250 1020 300 {lab=cdbn}
N 1020 300 1060 300 {lab=cdbn}
N 1060 300 1120 300 {lab=cdbn}
N 1120 300 1250 300 {lab=cdbn}
N 1250 300 1440 300 {lab=cdbn}
N 1440 300 1520 300 {lab=cdbn}
N 1520 300 1630 300 {lab=cdbn}
N 1630 300 1770 300 {lab=cdbn}
N 1770 300 1770 230 {lab=cdbn}
N 1520 230 1520 300 {lab=cdbn}
N 160 450 250 450 {lab=topn}
N 250 450 350 450 {lab=topn}
N 350 450 420 450 {lab=topn}
N 420 450 540 450 {lab=topn}
N 540 450 730 450 {lab=topn}
N 730 450 1060 450 {lab=topn}
N 1060 450 1120 450 {lab=topn}
N 1120 450 1250 450 {lab=topn}
N 1250 450 1440 450 {lab=topn}
N 1440 450 1630 450 {lab=topn}
N 420 550 420 530 {lab=topn}
N 420 530 690 530 {lab=topn}
N 690 530 690 550 {lab=topn}
N 420 610 420 630 {lab=vcm}
N 420 630 690 630 {lab=vcm}
N 690 630 690 610 {lab=vcm}
N 1120 550 1120 530 {lab=topn}
N 1120 530 1390 530 {lab=topn}
N 1390 530 1390 550 {lab=topn}
N 1120 610 1120 630 {lab=sumn}
N 1120 630 1390 630 {lab=sumn}
N 1390 630 1390 610 {lab=sumn}
N 420 530 420 450 {lab=topn}
N 1120 530 1120 450 {lab=topn}
N 420 630 420 660 {lab=vcm}
N 1120 630 1120 660 {lab=sumn}
N 300 750 300 710 {lab=outp}
N 490 750 490 710 {lab=outp}
N 680 750 680 710 {lab=outp}
N 870 750 870 710 {lab=outp}
N 1060 750 1060 710 {lab=outp}
N 1250 750 1250 710 {lab=outp}
N 1440 750 1440 710 {lab=outp}
N 1630 750 1630 710 {lab=outp}
N 300 810 490 810 {lab=sumn}
N 490 810 680 810 {lab=sumn}
N 680 810 870 810 {lab=sumn}
N 870 810 1060 810 {lab=sumn}
N 1060 810 1250 810 {lab=sumn}
N 1250 810 1440 810 {lab=sumn}
N 1440 810 1630 810 {lab=sumn}
N 1630 810 1760 810 {lab=sumn}
N 240 710 300 710 {lab=outp}
N 300 710 490 710 {lab=outp}
N 490 710 680 710 {lab=outp}
N 680 710 870 710 {lab=outp}
N 870 710 1060 710 {lab=outp}
N 1060 710 1250 710 {lab=outp}
N 1250 710 1440 710 {lab=outp}
N 1440 710 1630 710 {lab=outp}
N 300 950 300 910 {lab=outp}
N 490 950 490 910 {lab=outp}
N 680 950 680 910 {lab=outp}
N 870 950 870 910 {lab=outp}
N 1060 950 1060 910 {lab=outp}
N 1250 950 1250 910 {lab=outp}
N 1440 950 1440 910 {lab=outp}
N 1630 950 1630 910 {lab=outp}
N 300 1010 490 1010 {lab=sumn}
N 490 1010 680 1010 {lab=sumn}
N 680 1010 870 1010 {lab=sumn}
N 870 1010 1060 1010 {lab=sumn}
N 1060 1010 1250 1010 {lab=sumn}
N 1250 1010 1440 1010 {lab=sumn}
N 1440 1010 1630 1010 {lab=sumn}
N 1630 1010 1760 1010 {lab=sumn}
N 240 910 300 910 {lab=outp}
N 300 910 490 910 {lab=outp}
N 490 910 680 910 {lab=outp}
N 680 910 870 910 {lab=outp}
N 870 910 1060 910 {lab=outp}
N 1060 910 1250 910 {lab=outp}
N 1250 910 1440 910 {lab=outp}
N 1440 910 1630 910 {lab=outp}
N 1760 1010 1760 810 {lab=sumn}
N 1760 1010 1900 1010 {lab=sumn}
N 240 910 240 710 {lab=outp}
N 240 710 -100 710 {lab=outp}
N -100 -40 620 -40 {lab=vcm}
N 620 -40 1020 -40 {lab=vcm}
N -100 0 1520 0 {lab=vrefn}
N -100 40 1770 40 {lab=vrefp}
N 2720 180 2720 200 {lab=rp2nb}
N 2720 200 2920 200 {lab=rp2nb}
N 2920 200 2920 180 {lab=rp2nb}
N 2720 120 2720 100 {lab=cmfb}
N 2720 100 2920 100 {lab=cmfb}
N 2920 100 2920 120 {lab=cmfb}
N 3120 180 3120 200 {lab=rp2nb}
N 3120 200 3320 200 {lab=rp2nb}
N 3320 200 3320 180 {lab=rp2nb}
N 3120 120 3120 100 {lab=vbn}
N 3120 100 3320 100 {lab=vbn}
N 3320 100 3320 120 {lab=vbn}
N 2720 400 2720 380 {lab=rp2nt}
N 2720 380 2920 380 {lab=rp2nt}
N 2920 380 2920 400 {lab=rp2nt}
N 2720 460 2720 480 {lab=outn}
N 2720 480 2920 480 {lab=outn}
N 2920 480 2920 460 {lab=outn}
N 3120 400 3120 380 {lab=rp2nt}
N 3120 380 3320 380 {lab=rp2nt}
N 3320 380 3320 400 {lab=rp2nt}
N 3120 460 3120 480 {lab=vcm}
N 3120 480 3320 480 {lab=vcm}
N 3320 480 3320 460 {lab=vcm}
N 2720 200 2720 230 {lab=rp2nb}
N 2720 230 2820 230 {lab=rp2nb}
N 2820 230 3000 230 {lab=rp2nb}
N 3000 230 3120 230 {lab=rp2nb}
N 3120 230 3120 200 {lab=rp2nb}
N 3000 260 3000 230 {lab=rp2nb}
N 2720 380 2720 350 {lab=rp2nt}
N 2720 350 2820 350 {lab=rp2nt}
N 2820 350 3000 350 {lab=rp2nt}
N 3000 350 3120 350 {lab=rp2nt}
N 3120 350 3120 380 {lab=rp2nt}
N 3000 320 3000 350 {lab=rp2nt}
N 2720 100 2720 -20 {lab=cmfb}
N 3120 100 3120 20 {lab=vbn}
N 2720 480 2720 540 {lab=outn}
N 3120 480 3120 580 {lab=vcm}
N 3620 180 3620 200 {lab=rp1nb}
N 3620 200 3820 200 {lab=rp1nb}
N 3820 200 3820 180 {lab=rp1nb}
N 3620 120 3620 100 {lab=cmfb}
N 3620 100 3820 100 {lab=cmfb}
N 3820 100 3820 120 {lab=cmfb}
N 4020 180 4020 200 {lab=rp1nb}
N 4020 200 4220 200 {lab=rp1nb}
N 4220 200 4220 180 {lab=rp1nb}
N 4020 120 4020 100 {lab=vbn}
N 4020 100 4220 100 {lab=vbn}
N 4220 100 4220 120 {lab=vbn}
N 3620 400 3620 380 {lab=rp1nt}
N 3620 380 3820 380 {lab=rp1nt}
N 3820 380 3820 400 {lab=rp1nt}
N 3620 460 3620 480 {lab=outn}
N 3620 480 3820 480 {lab=outn}
N 3820 480 3820 460 {lab=outn}
N 4020 400 4020 380 {lab=rp1nt}
N 4020 380 4220 380 {lab=rp1nt}
N 4220 380 4220 400 {lab=rp1nt}
N 4020 460 4020 480 {lab=vcm}
N 4020 480 4220 480 {lab=vcm}
N 4220 480 4220 460 {lab=vcm}
N 3620 200 3620 230 {lab=rp1nb}
N 3620 230 3720 230 {lab=rp1nb}
N 3720 230 3900 230 {lab=rp1nb}
N 3900 230 4020 230 {lab=rp1nb}
N 4020 230 4020 200 {lab=rp1nb}
N 3900 260 3900 230 {lab=rp1nb}
N 3620 380 3620 350 {lab=rp1nt}
N 3620 350 3720 350 {lab=rp1nt}
N 3720 350 3900 350 {lab=rp1nt}
N 3900 350 4020 350 {lab=rp1nt}
N 4020 350 4020 380 {lab=rp1nt}
N 3900 320 3900 350 {lab=rp1nt}
N 3620 100 3620 -20 {lab=cmfb}
N 4020 100 4020 20 {lab=vbn}
N 3620 480 3620 540 {lab=outn}
N 4020 480 4020 580 {lab=vcm}
N 2550 260 2550 -20 {lab=cmfb}
N 2550 320 2550 540 {lab=outn}
N 2400 540 2550 540 {lab=outn}
N 2550 540 2720 540 {lab=outn}
N 2720 540 3620 540 {lab=outn}
N 2400 580 3120 580 {lab=vcm}
N 3120 580 4020 580 {lab=vcm}
N 2720 -180 2720 -200 {lab=rp2pb}
N 2720 -200 2920 -200 {lab=rp2pb}
N 2920 -200 2920 -180 {lab=rp2pb}
N 2720 -120 2720 -100 {lab=cmfb}
N 2720 -100 2920 -100 {lab=cmfb}
N 2920 -100 2920 -120 {lab=cmfb}
N 3120 -180 3120 -200 {lab=rp2pb}
N 3120 -200 3320 -200 {lab=rp2pb}
N 3320 -200 3320 -180 {lab=rp2pb}
N 3120 -120 3120 -100 {lab=vbn}
N 3120 -100 3320 -100 {lab=vbn}
N 3320 -100 3320 -120 {lab=vbn}
N 2720 -400 2720 -380 {lab=rp2pt}
N 2720 -380 2920 -380 {lab=rp2pt}
N 2920 -380 2920 -400 {lab=rp2pt}
N 2720 -460 2720 -480 {lab=outp}
N 2720 -480 2920 -480 {lab=outp}
N 2920 -480 2920 -460 {lab=outp}
N 3120 -400 3120 -380 {lab=rp2pt}
N 3120 -380 3320 -380 {lab=rp2pt}
N 3320 -380 3320 -400 {lab=rp2pt}
N 3120 -460 3120 -480 {lab=vcm}
N 3120 -480 3320 -480 {lab=vcm}
N 3320 -480 3320 -460 {lab=vcm}
N 2720 -200 2720 -230 {lab=rp2pb}
N 2720 -230 2820 -230 {lab=rp2pb}
N 2820 -230 3000 -230 {lab=rp2pb}
N 3000 -230 3120 -230 {lab=rp2pb}
N 3120 -230 3120 -200 {lab=rp2pb}
N 3000 -260 3000 -230 {lab=rp2pb}
N 2720 -380 2720 -350 {lab=rp2pt}
N 2720 -350 2820 -350 {lab=rp2pt}
N 2820 -350 3000 -350 {lab=rp2pt}
N 3000 -350 3120 -350 {lab=rp2pt}
N 3120 -350 3120 -380 {lab=rp2pt}
N 3000 -320 3000 -350 {lab=rp2pt}
N 2720 -100 2720 -20 {lab=cmfb}
N 3120 -100 3120 20 {lab=vbn}
N 2720 -480 2720 -540 {lab=outp}
N 3120 -480 3120 -580 {lab=vcm}
N 3620 -180 3620 -200 {lab=rp1pb}
N 3620 -200 3820 -200 {lab=rp1pb}
N 3820 -200 3820 -180 {lab=rp1pb}
N 3620 -120 3620 -100 {lab=cmfb}
N 3620 -100 3820 -100 {lab=cmfb}
N 3820 -100 3820 -120 {lab=cmfb}
N 4020 -180 4020 -200 {lab=rp1pb}
N 4020 -200 4220 -200 {lab=rp1pb}
N 4220 -200 4220 -180 {lab=rp1pb}
N 4020 -120 4020 -100 {lab=vbn}
N 4020 -100 4220 -100 {lab=vbn}
N 4220 -100 4220 -120 {lab=vbn}
N 3620 -400 3620 -380 {lab=rp1pt}
N 3620 -380 3820 -380 {lab=rp1pt}
N 3820 -380 3820 -400 {lab=rp1pt}
N 3620 -460 3620 -480 {lab=outp}
N 3620 -480 3820 -480 {lab=outp}
N 3820 -480 3820 -460 {lab=outp}
N 4020 -400 4020 -380 {lab=rp1pt}
N 4020 -380 4220 -380 {lab=rp1pt}
N 4220 -380 4220 -400 {lab=rp1pt}
N 4020 -460 4020 -480 {lab=vcm}
N 4020 -480 4220 -480 {lab=vcm}
N 4220 -480 4220 -460 {lab=vcm}
N 3620 -200 3620 -230 {lab=rp1pb}
N 3620 -230 3720 -230 {lab=rp1pb}
N 3720 -230 3900 -230 {lab=rp1pb}
N 3900 -230 4020 -230 {lab=rp1pb}
N 4020 -230 4020 -200 {lab=rp1pb}
N 3900 -260 3900 -230 {lab=rp1pb}
N 3620 -380 3620 -350 {lab=rp1pt}
N 3620 -350 3720 -350 {lab=rp1pt}
N 3720 -350 3900 -350 {lab=rp1pt}
N 3900 -350 4020 -350 {lab=rp1pt}
N 4020 -350 4020 -380 {lab=rp1pt}
N 3900 -320 3900 -350 {lab=rp1pt}
N 3620 -100 3620 -20 {lab=cmfb}
N 4020 -100 4020 20 {lab=vbn}
N 3620 -480 3620 -540 {lab=outp}
N 4020 -480 4020 -580 {lab=vcm}
N 2550 -260 2550 -20 {lab=cmfb}
N 2550 -320 2550 -540 {lab=outp}
N 2400 -540 2550 -540 {lab=outp}
N 2550 -540 2720 -540 {lab=outp}
N 2720 -540 3620 -540 {lab=outp}
N 2400 -580 3120 -580 {lab=vcm}
N 3120 -580 4020 -580 {lab=vcm}
N 2400 -20 2550 -20 {lab=cmfb}
N 2550 -20 2720 -20 {lab=cmfb}
N 2720 -20 3620 -20 {lab=cmfb}
N 2400 20 3120 20 {lab=vbn}
N 3120 20 4020 20 {lab=vbn}
N 1630 -710 1950 -710 {lab=outn}
N 1950 -710 2200 -710 {lab=outn}
N 1950 -710 1950 -30 {lab=outn}
N 2200 -710 2200 -30 {lab=outn}
N 1630 710 1950 710 {lab=outp}
N 1950 710 2200 710 {lab=outp}
N 1950 710 1950 30 {lab=outp}
N 2200 710 2200 30 {lab=outp}
C {iopin.sym} 2400 -1040 0 1 {name=p0 lab=vdd}
C {iopin.sym} 2400 -1010 0 1 {name=p1 lab=vss}
C {iopin.sym} -100 80 0 1 {name=p2 lab=vinp}
C {iopin.sym} -100 -80 0 1 {name=p3 lab=vinn}
C {iopin.sym} -100 -40 0 1 {name=p4 lab=vcm}
C {iopin.sym} -100 40 0 1 {name=p5 lab=vrefp}
C {iopin.sym} -100 0 0 1 {name=p6 lab=vrefn}
C {iopin.sym} 1900 -1010 0 0 {name=p7 lab=sump}
C {iopin.sym} 1900 1010 0 0 {name=p8 lab=sumn}
C {iopin.sym} -100 710 0 1 {name=p9 lab=outp}
C {iopin.sym} -100 -710 0 1 {name=p10 lab=outn}
C {iopin.sym} 2400 -20 0 1 {name=p11 lab=cmfb}
C {iopin.sym} 2400 20 0 1 {name=p12 lab=vbn}
C {iopin.sym} 2400 -980 0 1 {name=p13 lab=vbp}
C {iopin.sym} 2700 -1040 0 0 {name=p14 lab=p1}
C {iopin.sym} 2700 -1010 0 0 {name=p15 lab=p1b}
C {iopin.sym} 2700 -980 0 0 {name=p16 lab=p1d}
C {iopin.sym} 2700 -950 0 0 {name=p17 lab=p1db}
C {iopin.sym} 2900 -1040 0 0 {name=p18 lab=p2}
C {iopin.sym} 2900 -1010 0 0 {name=p19 lab=p2b}
C {iopin.sym} 2900 -980 0 0 {name=p20 lab=p2d}
C {iopin.sym} 2900 -950 0 0 {name=p21 lab=p2db}
C {iopin.sym} 3100 -1040 0 0 {name=p22 lab=dacp}
C {iopin.sym} 3100 -1010 0 0 {name=p23 lab=dacpb}
C {iopin.sym} 3100 -980 0 0 {name=p24 lab=dacn}
C {iopin.sym} 3100 -950 0 0 {name=p25 lab=dacnb}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 100 -200 0 0 {name=Mb1pn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 -200 2 1 {name=Mb1pp L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 -200 0 0 {name=Mb2pn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 -200 2 1 {name=Mb2pp L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 -200 0 0 {name=Md1pn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 -200 2 1 {name=Md1pp L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 -200 0 0 {name=Mrpdacp L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1750 -200 2 1 {name=Mrpdacn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -380 0 0 {name=Csp0 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -380 0 0 {name=Cdp0 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -380 0 0 {name=Csp1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -380 0 0 {name=Cdp1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -380 0 0 {name=Csp2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -380 0 0 {name=Cdp2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 730 -380 0 0 {name=Csp3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1630 -380 0 0 {name=Cdp3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 -580 2 1 {name=Mt1pn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 670 -580 0 0 {name=Mt1pp L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1100 -580 2 1 {name=Mt2pn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1370 -580 0 0 {name=Mt2pp L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -780 0 0 {name=Cip0 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 490 -780 0 0 {name=Cip1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -780 0 0 {name=Cip2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 870 -780 0 0 {name=Cip3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -780 0 0 {name=Cip4 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -780 0 0 {name=Cip5 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -780 0 0 {name=Cip6 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1630 -780 0 0 {name=Cip7 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -980 0 0 {name=Cip8 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 490 -980 0 0 {name=Cip9 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -980 0 0 {name=Cip10 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 870 -980 0 0 {name=Cip11 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -980 0 0 {name=Cip12 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -980 0 0 {name=Cip13 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -980 0 0 {name=Cip14 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1630 -980 0 0 {name=Cip15 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 100 200 2 1 {name=Mb1nn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 200 0 0 {name=Mb1np L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 200 2 1 {name=Mb2nn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 200 0 0 {name=Mb2np L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 200 2 1 {name=Md1nn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1200 200 0 0 {name=Md1np L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 200 2 1 {name=Mrndacn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1750 200 0 0 {name=Mrndacp L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 380 2 0 {name=Csn0 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 380 2 0 {name=Cdn0 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 380 2 0 {name=Csn1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 380 2 0 {name=Cdn1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 380 2 0 {name=Csn2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 380 2 0 {name=Cdn2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 730 380 2 0 {name=Csn3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1630 380 2 0 {name=Cdn3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 580 0 0 {name=Mt1nn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 670 580 2 1 {name=Mt1np L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1100 580 0 0 {name=Mt2nn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1370 580 2 1 {name=Mt2np L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 780 2 0 {name=Cin0 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 490 780 2 0 {name=Cin1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 780 2 0 {name=Cin2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 870 780 2 0 {name=Cin3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 780 2 0 {name=Cin4 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 780 2 0 {name=Cin5 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 780 2 0 {name=Cin6 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1630 780 2 0 {name=Cin7 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 980 2 0 {name=Cin8 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 490 980 2 0 {name=Cin9 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 980 2 0 {name=Cin10 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 870 980 2 0 {name=Cin11 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 980 2 0 {name=Cin12 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 980 2 0 {name=Cin13 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 980 2 0 {name=Cin14 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1630 980 2 0 {name=Cin15 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 0 2 0 {name=Cl0 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=Cl1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2700 150 2 1 {name=Mrp2ncn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 150 0 0 {name=Mrp2ncp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3100 150 2 1 {name=Mrp2nrn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3300 150 0 0 {name=Mrp2nrp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2700 430 0 0 {name=Mrp2non L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 430 2 1 {name=Mrp2nop L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3100 430 0 0 {name=Mrp2nvn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3300 430 2 1 {name=Mrp2nvp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 290 0 0 {name=Crp2n model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3600 150 2 1 {name=Mrp1ncn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3800 150 0 0 {name=Mrp1ncp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4000 150 2 1 {name=Mrp1nrn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4200 150 0 0 {name=Mrp1nrp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3600 430 0 0 {name=Mrp1non L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3800 430 2 1 {name=Mrp1nop L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4000 430 0 0 {name=Mrp1nvn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4200 430 2 1 {name=Mrp1nvp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 290 0 0 {name=Crp1n model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 290 0 0 {name=Ccn model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2700 -150 0 0 {name=Mrp2pcn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 -150 2 1 {name=Mrp2pcp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3100 -150 0 0 {name=Mrp2prn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3300 -150 2 1 {name=Mrp2prp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2700 -430 2 1 {name=Mrp2pon L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2900 -430 0 0 {name=Mrp2pop L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3100 -430 2 1 {name=Mrp2pvn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3300 -430 0 0 {name=Mrp2pvp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -290 2 0 {name=Crp2p model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3600 -150 0 0 {name=Mrp1pcn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3800 -150 2 1 {name=Mrp1pcp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4000 -150 0 0 {name=Mrp1prn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4200 -150 2 1 {name=Mrp1prp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3600 -430 2 1 {name=Mrp1pon L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3800 -430 0 0 {name=Mrp1pop L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4000 -430 2 1 {name=Mrp1pvn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4200 -430 0 0 {name=Mrp1pvp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -290 2 0 {name=Crp1p model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 -290 2 0 {name=Ccp model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l0 lab=p1d}
C {lab_pin.sym} 280 -200 0 0 {name=l1 lab=p1db}
C {lab_pin.sym} 580 -200 0 0 {name=l2 lab=p2}
C {lab_pin.sym} 780 -200 0 0 {name=l3 lab=p2b}
C {lab_pin.sym} 980 -200 0 0 {name=l4 lab=p1d}
C {lab_pin.sym} 1180 -200 0 0 {name=l5 lab=p1db}
C {lab_pin.sym} 1480 -200 0 0 {name=l6 lab=dacp}
C {lab_pin.sym} 1730 -200 0 0 {name=l7 lab=dacnb}
C {lab_pin.sym} 380 -580 0 0 {name=l8 lab=p1}
C {lab_pin.sym} 650 -580 0 0 {name=l9 lab=p1b}
C {lab_pin.sym} 1080 -580 0 0 {name=l10 lab=p2d}
C {lab_pin.sym} 1350 -580 0 0 {name=l11 lab=p2db}
C {lab_pin.sym} 420 -660 0 0 {name=l12 lab=vcm}
C {lab_pin.sym} 1120 -660 0 0 {name=l13 lab=sump}
C {lab_pin.sym} 80 200 0 0 {name=l14 lab=p1d}
C {lab_pin.sym} 280 200 0 0 {name=l15 lab=p1db}
C {lab_pin.sym} 580 200 0 0 {name=l16 lab=p2}
C {lab_pin.sym} 780 200 0 0 {name=l17 lab=p2b}
C {lab_pin.sym} 980 200 0 0 {name=l18 lab=p1d}
C {lab_pin.sym} 1180 200 0 0 {name=l19 lab=p1db}
C {lab_pin.sym} 1480 200 0 0 {name=l20 lab=dacn}
C {lab_pin.sym} 1730 200 0 0 {name=l21 lab=dacpb}
C {lab_pin.sym} 380 580 0 0 {name=l22 lab=p1}
C {lab_pin.sym} 650 580 0 0 {name=l23 lab=p1b}
C {lab_pin.sym} 1080 580 0 0 {name=l24 lab=p2d}
C {lab_pin.sym} 1350 580 0 0 {name=l25 lab=p2db}
C {lab_pin.sym} 420 660 0 0 {name=l26 lab=vcm}
C {lab_pin.sym} 1120 660 0 0 {name=l27 lab=sumn}
C {lab_pin.sym} 2680 150 0 0 {name=l28 lab=p2}
C {lab_pin.sym} 2880 150 0 0 {name=l29 lab=p2b}
C {lab_pin.sym} 3080 150 0 0 {name=l30 lab=p1}
C {lab_pin.sym} 3280 150 0 0 {name=l31 lab=p1b}
C {lab_pin.sym} 2680 430 0 0 {name=l32 lab=p2}
C {lab_pin.sym} 2880 430 0 0 {name=l33 lab=p2b}
C {lab_pin.sym} 3080 430 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 3280 430 0 0 {name=l35 lab=p1b}
C {lab_pin.sym} 3580 150 0 0 {name=l36 lab=p1}
C {lab_pin.sym} 3780 150 0 0 {name=l37 lab=p1b}
C {lab_pin.sym} 3980 150 0 0 {name=l38 lab=p2}
C {lab_pin.sym} 4180 150 0 0 {name=l39 lab=p2b}
C {lab_pin.sym} 3580 430 0 0 {name=l40 lab=p1}
C {lab_pin.sym} 3780 430 0 0 {name=l41 lab=p1b}
C {lab_pin.sym} 3980 430 0 0 {name=l42 lab=p2}
C {lab_pin.sym} 4180 430 0 0 {name=l43 lab=p2b}
C {lab_pin.sym} 2400 540 0 0 {name=l44 lab=outn}
C {lab_pin.sym} 2400 580 0 0 {name=l45 lab=vcm}
C {lab_pin.sym} 2680 -150 0 0 {name=l46 lab=p2}
C {lab_pin.sym} 2880 -150 0 0 {name=l47 lab=p2b}
C {lab_pin.sym} 3080 -150 0 0 {name=l48 lab=p1}
C {lab_pin.sym} 3280 -150 0 0 {name=l49 lab=p1b}
C {lab_pin.sym} 2680 -430 0 0 {name=l50 lab=p2}
C {lab_pin.sym} 2880 -430 0 0 {name=l51 lab=p2b}
C {lab_pin.sym} 3080 -430 0 0 {name=l52 lab=p1}
C {lab_pin.sym} 3280 -430 0 0 {name=l53 lab=p1b}
C {lab_pin.sym} 3580 -150 0 0 {name=l54 lab=p1}
C {lab_pin.sym} 3780 -150 0 0 {name=l55 lab=p1b}
C {lab_pin.sym} 3980 -150 0 0 {name=l56 lab=p2}
C {lab_pin.sym} 4180 -150 0 0 {name=l57 lab=p2b}
C {lab_pin.sym} 3580 -430 0 0 {name=l58 lab=p1}
C {lab_pin.sym} 3780 -430 0 0 {name=l59 lab=p1b}
C {lab_pin.sym} 3980 -430 0 0 {name=l60 lab=p2}
C {lab_pin.sym} 4180 -430 0 0 {name=l61 lab=p2b}
C {lab_pin.sym} 2400 -540 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 2400 -580 0 0 {name=l63 lab=vcm}
C {lab_wire.sym} 250 -300 0 0 {name=n0 lab=csbp}
C {lab_wire.sym} 1120 -300 0 0 {name=n1 lab=cdbp}
C {lab_wire.sym} 250 -450 0 0 {name=n2 lab=topp}
C {lab_wire.sym} 250 300 0 0 {name=n3 lab=csbn}
C {lab_wire.sym} 1120 300 0 0 {name=n4 lab=cdbn}
C {lab_wire.sym} 250 450 0 0 {name=n5 lab=topn}
C {lab_wire.sym} 2820 230 0 0 {name=n6 lab=rp2nb}
C {lab_wire.sym} 2820 350 0 0 {name=n7 lab=rp2nt}
C {lab_wire.sym} 3720 230 0 0 {name=n8 lab=rp1nb}
C {lab_wire.sym} 3720 350 0 0 {name=n9 lab=rp1nt}
C {lab_wire.sym} 2820 -230 0 0 {name=n10 lab=rp2pb}
C {lab_wire.sym} 2820 -350 0 0 {name=n11 lab=rp2pt}
C {lab_wire.sym} 3720 -230 0 0 {name=n12 lab=rp1pb}
C {lab_wire.sym} 3720 -350 0 0 {name=n13 lab=rp1pt}
