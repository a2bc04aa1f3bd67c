v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bias} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 30 0 0 {name=p1 lab=vss}
C {iopin.sym} 0 60 0 0 {name=p2 lab=ibias}
C {iopin.sym} 0 90 0 0 {name=p3 lab=vbn}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vbp}
C {iopin.sym} 0 150 0 0 {name=p5 lab=vbcn}
C {iopin.sym} 0 180 0 0 {name=p6 lab=vbcp}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M0 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit sink takes bench 5 uA} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M1 L=4.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit width, long L, 2.5 uA} 460 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=M3 L=4.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit width, long L, 2.5 uA} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=M7 L=5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak diode, lifts vbcn by 0.3 V} 460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=M10 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {cascode, matches unit drain} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M11 L=4.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit width, long L, diode} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=M2 L=3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak diode, lifts vbcp by 0.3 V} 880 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 140 0 0 {name=M4 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {cascode, keeps diode at vdd-0.3} 880 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 280 0 0 {name=M5 L=3.65 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit width, long L, diode} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 420 0 0 {name=M6 L=3.65 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit width, long L, 2.5 uA} 880 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 560 0 0 {name=M8 L=3.65 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit width, long L, 2.5 uA} 880 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 700 0 0 {name=M9 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {cascode, matches unit drain} 880 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l0 sel=true lab=ibias}
C {lab_pin.sym} 380 0 0 1 {name=l1 sel=true lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l2 sel=true lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l3 sel=true lab=vss}
C {lab_pin.sym} 420 110 0 0 {name=l4 sel=true lab=vbcp}
C {lab_pin.sym} 380 140 0 1 {name=l5 sel=true lab=ibias}
C {lab_pin.sym} 420 170 0 0 {name=l6 sel=true lab=vss}
C {lab_pin.sym} 420 140 0 0 {name=l7 sel=true lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l8 sel=true lab=vbp}
C {lab_pin.sym} 380 280 0 1 {name=l9 sel=true lab=ibias}
C {lab_pin.sym} 420 310 0 0 {name=l10 sel=true lab=vss}
C {lab_pin.sym} 420 280 0 0 {name=l11 sel=true lab=vss}
C {lab_pin.sym} 420 390 0 0 {name=l12 sel=true lab=vbcn}
C {lab_pin.sym} 380 420 0 1 {name=l13 sel=true lab=vbcn}
C {lab_pin.sym} 420 450 0 0 {name=l14 sel=true lab=vss}
C {lab_pin.sym} 420 420 0 0 {name=l15 sel=true lab=vss}
C {lab_pin.sym} 420 530 0 0 {name=l16 sel=true lab=vbn}
C {lab_pin.sym} 380 560 0 1 {name=l17 sel=true lab=vbcn}
C {lab_pin.sym} 420 590 0 0 {name=l18 sel=true lab=nc10}
C {lab_pin.sym} 420 560 0 0 {name=l19 sel=true lab=vss}
C {lab_pin.sym} 420 670 0 0 {name=l20 sel=true lab=nc10}
C {lab_pin.sym} 380 700 0 1 {name=l21 sel=true lab=vbn}
C {lab_pin.sym} 420 730 0 0 {name=l22 sel=true lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l23 sel=true lab=vss}
C {lab_pin.sym} 840 30 0 0 {name=l24 sel=true lab=vbcp}
C {lab_pin.sym} 800 0 0 1 {name=l25 sel=true lab=vbcp}
C {lab_pin.sym} 840 -30 0 0 {name=l26 sel=true lab=vdd}
C {lab_pin.sym} 840 0 0 0 {name=l27 sel=true lab=vdd}
C {lab_pin.sym} 840 170 0 0 {name=l28 sel=true lab=vbp}
C {lab_pin.sym} 800 140 0 1 {name=l29 sel=true lab=vbcp}
C {lab_pin.sym} 840 110 0 0 {name=l30 sel=true lab=pc4}
C {lab_pin.sym} 840 140 0 0 {name=l31 sel=true lab=vdd}
C {lab_pin.sym} 840 310 0 0 {name=l32 sel=true lab=pc4}
C {lab_pin.sym} 800 280 0 1 {name=l33 sel=true lab=vbp}
C {lab_pin.sym} 840 250 0 0 {name=l34 sel=true lab=vdd}
C {lab_pin.sym} 840 280 0 0 {name=l35 sel=true lab=vdd}
C {lab_pin.sym} 840 450 0 0 {name=l36 sel=true lab=vbcn}
C {lab_pin.sym} 800 420 0 1 {name=l37 sel=true lab=vbp}
C {lab_pin.sym} 840 390 0 0 {name=l38 sel=true lab=vdd}
C {lab_pin.sym} 840 420 0 0 {name=l39 sel=true lab=vdd}
C {lab_pin.sym} 840 590 0 0 {name=l40 sel=true lab=pd8}
C {lab_pin.sym} 800 560 0 1 {name=l41 sel=true lab=vbp}
C {lab_pin.sym} 840 530 0 0 {name=l42 sel=true lab=vdd}
C {lab_pin.sym} 840 560 0 0 {name=l43 sel=true lab=vdd}
C {lab_pin.sym} 840 730 0 0 {name=l44 sel=true lab=vbn}
C {lab_pin.sym} 800 700 0 1 {name=l45 sel=true lab=vbcp}
C {lab_pin.sym} 840 670 0 0 {name=l46 sel=true lab=pd8}
C {lab_pin.sym} 840 700 0 0 {name=l47 sel=true lab=vdd}
