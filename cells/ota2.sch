v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota2} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 30 0 0 {name=p1 lab=vss}
C {iopin.sym} 0 60 0 0 {name=p2 lab=inp}
C {iopin.sym} 0 90 0 0 {name=p3 lab=inn}
C {iopin.sym} 0 120 0 0 {name=p4 lab=outp}
C {iopin.sym} 0 150 0 0 {name=p5 lab=outn}
C {iopin.sym} 0 180 0 0 {name=p6 lab=cmfb}
C {iopin.sym} 0 210 0 0 {name=p7 lab=vbn}
C {iopin.sym} 0 240 0 0 {name=p8 lab=vbp}
C {iopin.sym} 0 270 0 0 {name=p9 lab=vbcn}
C {iopin.sym} 0 300 0 0 {name=p10 lab=vbcp}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=4.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1 model=nfet_01v8 spiceprefix=X}
T {two units of the vbn diode, 5 uA tail} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M2 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak inversion for gm} 460 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=M3 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak inversion for gm} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=M8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit cascode width} 460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=M9 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit cascode width} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M10 L=4.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {2.5 uA at vbn, long L} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=M11 L=4.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {2.5 uA at vbn, long L} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=M4 L=3.65 W=11.75 nf=2 ad=1.704 as=3.408 pd=12.33 ps=24.66 mult=1 model=pfet_01v8 spiceprefix=X}
T {two vbp units, 2% narrow for the shorter cascode} 880 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 140 0 0 {name=M5 L=3.65 W=11.75 nf=2 ad=1.704 as=3.408 pd=12.33 ps=24.66 mult=1 model=pfet_01v8 spiceprefix=X}
T {two vbp units, 2% narrow for the shorter cascode} 880 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 280 0 0 {name=M6 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit cascode width} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 420 0 0 {name=M7 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit cascode width} 880 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l0 sel=true lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l1 sel=true lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l2 sel=true lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l3 sel=true lab=vss}
C {lab_pin.sym} 420 110 0 0 {name=l4 sel=true lab=foldn}
C {lab_pin.sym} 380 140 0 1 {name=l5 sel=true lab=inp}
C {lab_pin.sym} 420 170 0 0 {name=l6 sel=true lab=tail}
C {lab_pin.sym} 420 140 0 0 {name=l7 sel=true lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l8 sel=true lab=foldp}
C {lab_pin.sym} 380 280 0 1 {name=l9 sel=true lab=inn}
C {lab_pin.sym} 420 310 0 0 {name=l10 sel=true lab=tail}
C {lab_pin.sym} 420 280 0 0 {name=l11 sel=true lab=vss}
C {lab_pin.sym} 420 390 0 0 {name=l12 sel=true lab=outn}
C {lab_pin.sym} 380 420 0 1 {name=l13 sel=true lab=vbcn}
C {lab_pin.sym} 420 450 0 0 {name=l14 sel=true lab=sinkn}
C {lab_pin.sym} 420 420 0 0 {name=l15 sel=true lab=vss}
C {lab_pin.sym} 420 530 0 0 {name=l16 sel=true lab=outp}
C {lab_pin.sym} 380 560 0 1 {name=l17 sel=true lab=vbcn}
C {lab_pin.sym} 420 590 0 0 {name=l18 sel=true lab=sinkp}
C {lab_pin.sym} 420 560 0 0 {name=l19 sel=true lab=vss}
C {lab_pin.sym} 420 670 0 0 {name=l20 sel=true lab=sinkn}
C {lab_pin.sym} 380 700 0 1 {name=l21 sel=true lab=cmfb}
C {lab_pin.sym} 420 730 0 0 {name=l22 sel=true lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l23 sel=true lab=vss}
C {lab_pin.sym} 420 810 0 0 {name=l24 sel=true lab=sinkp}
C {lab_pin.sym} 380 840 0 1 {name=l25 sel=true lab=cmfb}
C {lab_pin.sym} 420 870 0 0 {name=l26 sel=true lab=vss}
C {lab_pin.sym} 420 840 0 0 {name=l27 sel=true lab=vss}
C {lab_pin.sym} 840 30 0 0 {name=l28 sel=true lab=foldn}
C {lab_pin.sym} 800 0 0 1 {name=l29 sel=true lab=vbp}
C {lab_pin.sym} 840 -30 0 0 {name=l30 sel=true lab=vdd}
C {lab_pin.sym} 840 0 0 0 {name=l31 sel=true lab=vdd}
C {lab_pin.sym} 840 170 0 0 {name=l32 sel=true lab=foldp}
C {lab_pin.sym} 800 140 0 1 {name=l33 sel=true lab=vbp}
C {lab_pin.sym} 840 110 0 0 {name=l34 sel=true lab=vdd}
C {lab_pin.sym} 840 140 0 0 {name=l35 sel=true lab=vdd}
C {lab_pin.sym} 840 310 0 0 {name=l36 sel=true lab=outn}
C {lab_pin.sym} 800 280 0 1 {name=l37 sel=true lab=vbcp}
C {lab_pin.sym} 840 250 0 0 {name=l38 sel=true lab=foldn}
C {lab_pin.sym} 840 280 0 0 {name=l39 sel=true lab=vdd}
C {lab_pin.sym} 840 450 0 0 {name=l40 sel=true lab=outp}
C {lab_pin.sym} 800 420 0 1 {name=l41 sel=true lab=vbcp}
C {lab_pin.sym} 840 390 0 0 {name=l42 sel=true lab=foldp}
C {lab_pin.sym} 840 420 0 0 {name=l43 sel=true lab=vdd}
