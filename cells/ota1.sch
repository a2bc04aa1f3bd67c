v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota1} 0 -260 0 0 0.4 0.4 {}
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
C {iopin.sym} 0 330 0 0 {name=p11 lab=ch0}
C {iopin.sym} 0 360 0 0 {name=p12 lab=ch0b}
C {iopin.sym} 0 390 0 0 {name=p13 lab=ch0d}
C {iopin.sym} 0 420 0 0 {name=p14 lab=ch0db}
C {iopin.sym} 0 450 0 0 {name=p15 lab=ch1}
C {iopin.sym} 0 480 0 0 {name=p16 lab=ch1b}
C {iopin.sym} 0 510 0 0 {name=p17 lab=ch1d}
C {iopin.sym} 0 540 0 0 {name=p18 lab=ch1db}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Mci0an L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {NMOS only, 2.3 kOhm at ss 85 C} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 140 0 0 {name=Mci0bn L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {NMOS only, 2.3 kOhm at ss 85 C} 460 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 280 0 0 {name=Mci1an L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {NMOS only, 2.3 kOhm at ss 85 C} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 420 0 0 {name=Mci1bn L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {NMOS only, 2.3 kOhm at ss 85 C} 460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 560 0 0 {name=M1 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {20 um2 for matching, LVT keeps tail headroom} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=M2 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {20 um2 for matching, LVT keeps tail headroom} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=M3 L=2 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 mult=1 model=nfet_01v8 spiceprefix=X}
T {13.5 uA tail, wide device runs above 2.4 units} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=M8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit cascode, 5 uA} 460 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=M9 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit cascode, 5 uA} 460 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1260 0 0 {name=M10 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit sink, 5 uA at cmfb = vbn} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M11 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit sink, 5 uA at cmfb = vbn} 460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1540 0 0 {name=Mco0an L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {output swing, few kOhm} 460 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 0 0 0 {name=Mco0bn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {output swing, few kOhm} 880 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 140 0 0 {name=Mco1an L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {output swing, few kOhm} 880 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 280 0 0 {name=Mco1bn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {output swing, few kOhm} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 560 0 0 {name=M4 L=2 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {2.5 units, 7 uA fold plus 5 uA} 1300 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 700 0 0 {name=M5 L=2 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {2.5 units, 7 uA fold plus 5 uA} 1300 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 840 0 0 {name=M6 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit cascode, 5 uA} 1300 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 980 0 0 {name=M7 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit cascode, 5 uA} 1300 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1120 0 0 {name=Mco0ap L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {output swing, few kOhm} 1300 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1260 0 0 {name=Mco0bp L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {output swing, few kOhm} 1300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1400 0 0 {name=Mco1ap L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {output swing, few kOhm} 1300 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1540 0 0 {name=Mco1bp L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {output swing, few kOhm} 1300 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l0 sel=true lab=inp}
C {lab_pin.sym} 380 0 0 1 {name=l1 sel=true lab=ch0}
C {lab_pin.sym} 420 30 0 0 {name=l2 sel=true lab=gp}
C {lab_pin.sym} 420 0 0 0 {name=l3 sel=true lab=vss}
C {lab_pin.sym} 420 110 0 0 {name=l4 sel=true lab=inn}
C {lab_pin.sym} 380 140 0 1 {name=l5 sel=true lab=ch0}
C {lab_pin.sym} 420 170 0 0 {name=l6 sel=true lab=gn}
C {lab_pin.sym} 420 140 0 0 {name=l7 sel=true lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l8 sel=true lab=inp}
C {lab_pin.sym} 380 280 0 1 {name=l9 sel=true lab=ch1}
C {lab_pin.sym} 420 310 0 0 {name=l10 sel=true lab=gn}
C {lab_pin.sym} 420 280 0 0 {name=l11 sel=true lab=vss}
C {lab_pin.sym} 420 390 0 0 {name=l12 sel=true lab=inn}
C {lab_pin.sym} 380 420 0 1 {name=l13 sel=true lab=ch1}
C {lab_pin.sym} 420 450 0 0 {name=l14 sel=true lab=gp}
C {lab_pin.sym} 420 420 0 0 {name=l15 sel=true lab=vss}
C {lab_pin.sym} 420 530 0 0 {name=l16 sel=true lab=fn}
C {lab_pin.sym} 380 560 0 1 {name=l17 sel=true lab=gp}
C {lab_pin.sym} 420 590 0 0 {name=l18 sel=true lab=tail}
C {lab_pin.sym} 420 560 0 0 {name=l19 sel=true lab=vss}
C {lab_pin.sym} 420 670 0 0 {name=l20 sel=true lab=fp}
C {lab_pin.sym} 380 700 0 1 {name=l21 sel=true lab=gn}
C {lab_pin.sym} 420 730 0 0 {name=l22 sel=true lab=tail}
C {lab_pin.sym} 420 700 0 0 {name=l23 sel=true lab=vss}
C {lab_pin.sym} 420 810 0 0 {name=l24 sel=true lab=tail}
C {lab_pin.sym} 380 840 0 1 {name=l25 sel=true lab=vbn}
C {lab_pin.sym} 420 870 0 0 {name=l26 sel=true lab=vss}
C {lab_pin.sym} 420 840 0 0 {name=l27 sel=true lab=vss}
C {lab_pin.sym} 420 950 0 0 {name=l28 sel=true lab=on}
C {lab_pin.sym} 380 980 0 1 {name=l29 sel=true lab=vbcn}
C {lab_pin.sym} 420 1010 0 0 {name=l30 sel=true lab=sn}
C {lab_pin.sym} 420 980 0 0 {name=l31 sel=true lab=vss}
C {lab_pin.sym} 420 1090 0 0 {name=l32 sel=true lab=op}
C {lab_pin.sym} 380 1120 0 1 {name=l33 sel=true lab=vbcn}
C {lab_pin.sym} 420 1150 0 0 {name=l34 sel=true lab=sp}
C {lab_pin.sym} 420 1120 0 0 {name=l35 sel=true lab=vss}
C {lab_pin.sym} 420 1230 0 0 {name=l36 sel=true lab=sn}
C {lab_pin.sym} 380 1260 0 1 {name=l37 sel=true lab=cmfb}
C {lab_pin.sym} 420 1290 0 0 {name=l38 sel=true lab=vss}
C {lab_pin.sym} 420 1260 0 0 {name=l39 sel=true lab=vss}
C {lab_pin.sym} 420 1370 0 0 {name=l40 sel=true lab=sp}
C {lab_pin.sym} 380 1400 0 1 {name=l41 sel=true lab=cmfb}
C {lab_pin.sym} 420 1430 0 0 {name=l42 sel=true lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l43 sel=true lab=vss}
C {lab_pin.sym} 420 1510 0 0 {name=l44 sel=true lab=op}
C {lab_pin.sym} 380 1540 0 1 {name=l45 sel=true lab=ch0d}
C {lab_pin.sym} 420 1570 0 0 {name=l46 sel=true lab=outp}
C {lab_pin.sym} 420 1540 0 0 {name=l47 sel=true lab=vss}
C {lab_pin.sym} 840 -30 0 0 {name=l48 sel=true lab=on}
C {lab_pin.sym} 800 0 0 1 {name=l49 sel=true lab=ch0d}
C {lab_pin.sym} 840 30 0 0 {name=l50 sel=true lab=outn}
C {lab_pin.sym} 840 0 0 0 {name=l51 sel=true lab=vss}
C {lab_pin.sym} 840 110 0 0 {name=l52 sel=true lab=op}
C {lab_pin.sym} 800 140 0 1 {name=l53 sel=true lab=ch1d}
C {lab_pin.sym} 840 170 0 0 {name=l54 sel=true lab=outn}
C {lab_pin.sym} 840 140 0 0 {name=l55 sel=true lab=vss}
C {lab_pin.sym} 840 250 0 0 {name=l56 sel=true lab=on}
C {lab_pin.sym} 800 280 0 1 {name=l57 sel=true lab=ch1d}
C {lab_pin.sym} 840 310 0 0 {name=l58 sel=true lab=outp}
C {lab_pin.sym} 840 280 0 0 {name=l59 sel=true lab=vss}
C {lab_pin.sym} 1260 590 0 0 {name=l76 sel=true lab=fn}
C {lab_pin.sym} 1220 560 0 1 {name=l77 sel=true lab=vbp}
C {lab_pin.sym} 1260 530 0 0 {name=l78 sel=true lab=vdd}
C {lab_pin.sym} 1260 560 0 0 {name=l79 sel=true lab=vdd}
C {lab_pin.sym} 1260 730 0 0 {name=l80 sel=true lab=fp}
C {lab_pin.sym} 1220 700 0 1 {name=l81 sel=true lab=vbp}
C {lab_pin.sym} 1260 670 0 0 {name=l82 sel=true lab=vdd}
C {lab_pin.sym} 1260 700 0 0 {name=l83 sel=true lab=vdd}
C {lab_pin.sym} 1260 870 0 0 {name=l84 sel=true lab=on}
C {lab_pin.sym} 1220 840 0 1 {name=l85 sel=true lab=vbcp}
C {lab_pin.sym} 1260 810 0 0 {name=l86 sel=true lab=fn}
C {lab_pin.sym} 1260 840 0 0 {name=l87 sel=true lab=vdd}
C {lab_pin.sym} 1260 1010 0 0 {name=l88 sel=true lab=op}
C {lab_pin.sym} 1220 980 0 1 {name=l89 sel=true lab=vbcp}
C {lab_pin.sym} 1260 950 0 0 {name=l90 sel=true lab=fp}
C {lab_pin.sym} 1260 980 0 0 {name=l91 sel=true lab=vdd}
C {lab_pin.sym} 1260 1150 0 0 {name=l92 sel=true lab=op}
C {lab_pin.sym} 1220 1120 0 1 {name=l93 sel=true lab=ch0db}
C {lab_pin.sym} 1260 1090 0 0 {name=l94 sel=true lab=outp}
C {lab_pin.sym} 1260 1120 0 0 {name=l95 sel=true lab=vdd}
C {lab_pin.sym} 1260 1290 0 0 {name=l96 sel=true lab=on}
C {lab_pin.sym} 1220 1260 0 1 {name=l97 sel=true lab=ch0db}
C {lab_pin.sym} 1260 1230 0 0 {name=l98 sel=true lab=outn}
C {lab_pin.sym} 1260 1260 0 0 {name=l99 sel=true lab=vdd}
C {lab_pin.sym} 1260 1430 0 0 {name=l100 sel=true lab=op}
C {lab_pin.sym} 1220 1400 0 1 {name=l101 sel=true lab=ch1db}
C {lab_pin.sym} 1260 1370 0 0 {name=l102 sel=true lab=outn}
C {lab_pin.sym} 1260 1400 0 0 {name=l103 sel=true lab=vdd}
C {lab_pin.sym} 1260 1570 0 0 {name=l104 sel=true lab=on}
C {lab_pin.sym} 1220 1540 0 1 {name=l105 sel=true lab=ch1db}
C {lab_pin.sym} 1260 1510 0 0 {name=l106 sel=true lab=outp}
C {lab_pin.sym} 1260 1540 0 0 {name=l107 sel=true lab=vdd}
