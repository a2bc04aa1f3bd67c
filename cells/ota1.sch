v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ota1} -820 -1100 0 0 0.6 0.6 {}
T {chopped folded-cascode OTA} -820 -1040 0 0 0.3 0.3 {}
T {2.5 units, 7 uA fold plus 5 uA} -588 -532 0 0 0.2 0.2 {layer=8}
T {unit cascode, 5 uA} -588 -412 0 0 0.2 0.2 {layer=8}
T {unit cascode, 5 uA} -588 -292 0 0 0.2 0.2 {layer=8}
T {unit sink, 5 uA at cmfb = vbn} -588 -192 0 0 0.2 0.2 {layer=8}
T {2.5 units, 7 uA fold plus 5 uA} 588 -532 0 1 0.2 0.2 {layer=8}
T {unit cascode, 5 uA} 588 -412 0 1 0.2 0.2 {layer=8}
T {unit cascode, 5 uA} 588 -292 0 1 0.2 0.2 {layer=8}
T {unit sink, 5 uA at cmfb = vbn} 588 -192 0 1 0.2 0.2 {layer=8}
T {20 um2 for matching, LVT keeps tail headroom} -212 -272 0 1 0.2 0.2 {layer=8}
T {20 um2 for matching, LVT keeps tail headroom} 212 -272 0 0 0.2 0.2 {layer=8}
T {13.5 uA tail, wide device runs above 2.4 units} 12 -152 0 0 0.2 0.2 {layer=8}
T {NMOS only, 2.3 kOhm at ss 85 C} -408 -592 0 0 0.2 0.2 {layer=8}
T {NMOS only, 2.3 kOhm at ss 85 C} -218 -592 0 0 0.2 0.2 {layer=8}
T {NMOS only, 2.3 kOhm at ss 85 C} 218 -592 0 1 0.2 0.2 {layer=8}
T {NMOS only, 2.3 kOhm at ss 85 C} 408 -592 0 1 0.2 0.2 {layer=8}
T {output swing, few kOhm} 912 -432 0 0 0.2 0.2 {layer=8}
T {output swing, few kOhm} 912 -272 0 0 0.2 0.2 {layer=8}
T {output swing, few kOhm} 1112 -432 0 0 0.2 0.2 {layer=8}
T {output swing, few kOhm} 1112 -272 0 0 0.2 0.2 {layer=8}
T {output swing, few kOhm} 1312 -432 0 0 0.2 0.2 {layer=8}
T {output swing, few kOhm} 1312 -272 0 0 0.2 0.2 {layer=8}
T {output swing, few kOhm} 1512 -432 0 0 0.2 0.2 {layer=8}
T {output swing, few kOhm} 1512 -272 0 0 0.2 0.2 {layer=8}
T {input chopper} -460 -780 0 0 0.3 0.3 {}
T {folded cascode} -700 -650 0 0 0.3 0.3 {}
T {input pair and tail} -260 -150 0 0 0.3 0.3 {}
T {output chopper} 840 -600 0 0 0.3 0.3 {}
N -600 -590 -600 -620 {lab=vdd}
N -600 -530 -600 -500 {lab=fn}
N -600 -500 -600 -470 {lab=fn}
N -600 -410 -600 -380 {lab=on}
N -600 -380 -600 -350 {lab=on}
N -600 -290 -600 -270 {lab=sn}
N -600 -270 -600 -250 {lab=sn}
N -600 -190 -600 -160 {lab=vss}
N 600 -590 600 -620 {lab=vdd}
N 600 -530 600 -500 {lab=fp}
N 600 -500 600 -470 {lab=fp}
N 600 -410 600 -380 {lab=op}
N 600 -380 600 -350 {lab=op}
N 600 -290 600 -270 {lab=sp}
N 600 -270 600 -250 {lab=sp}
N 600 -190 600 -160 {lab=vss}
N -200 -330 -200 -500 {lab=fn}
N -200 -500 -400 -500 {lab=fn}
N -400 -500 -600 -500 {lab=fn}
N 200 -330 200 -500 {lab=fp}
N 200 -500 400 -500 {lab=fp}
N 400 -500 600 -500 {lab=fp}
N -200 -270 -200 -240 {lab=tail}
N -200 -240 -100 -240 {lab=tail}
N -100 -240 0 -240 {lab=tail}
N 0 -240 200 -240 {lab=tail}
N 200 -240 200 -270 {lab=tail}
N 0 -240 0 -210 {lab=tail}
N 0 -150 0 -120 {lab=vss}
N -820 -720 -420 -720 {lab=inp}
N -420 -720 230 -720 {lab=inp}
N 230 -720 230 -650 {lab=inp}
N -420 -720 -420 -650 {lab=inp}
N -820 -690 -230 -690 {lab=inn}
N -230 -690 420 -690 {lab=inn}
N 420 -690 420 -650 {lab=inn}
N -230 -690 -230 -650 {lab=inn}
N -420 -590 -420 -560 {lab=gp}
N -420 -560 -300 -560 {lab=gp}
N -300 -560 -230 -560 {lab=gp}
N -230 -560 -160 -560 {lab=gp}
N -160 -560 -160 -300 {lab=gp}
N -230 -590 -230 -560 {lab=gp}
N 420 -590 420 -560 {lab=gn}
N 420 -560 300 -560 {lab=gn}
N 300 -560 230 -560 {lab=gn}
N 230 -560 160 -560 {lab=gn}
N 160 -560 160 -300 {lab=gn}
N 230 -590 230 -560 {lab=gn}
N 600 -380 680 -380 {lab=op}
N 680 -380 760 -380 {lab=op}
N 760 -540 760 -380 {lab=op}
N 760 -380 760 -220 {lab=op}
N 780 -520 780 -300 {lab=on}
N 780 -300 780 -240 {lab=on}
N 780 -300 720 -300 {lab=on}
N -600 -380 -680 -380 {lab=on}
N 900 -490 900 -540 {lab=op}
N 900 -270 900 -220 {lab=op}
N 900 -430 900 -400 {lab=outp}
N 900 -330 900 -400 {lab=outp}
N 1100 -490 1100 -520 {lab=on}
N 1100 -270 1100 -240 {lab=on}
N 1100 -430 1100 -400 {lab=outp}
N 1100 -330 1100 -400 {lab=outp}
N 1300 -490 1300 -540 {lab=op}
N 1300 -270 1300 -220 {lab=op}
N 1300 -430 1300 -380 {lab=outn}
N 1300 -330 1300 -380 {lab=outn}
N 1500 -490 1500 -520 {lab=on}
N 1500 -270 1500 -240 {lab=on}
N 1500 -430 1500 -380 {lab=outn}
N 1500 -330 1500 -380 {lab=outn}
N 760 -540 900 -540 {lab=op}
N 900 -540 1300 -540 {lab=op}
N 760 -220 900 -220 {lab=op}
N 900 -220 1300 -220 {lab=op}
N 780 -520 1100 -520 {lab=on}
N 1100 -520 1500 -520 {lab=on}
N 780 -240 1100 -240 {lab=on}
N 1100 -240 1500 -240 {lab=on}
N 900 -400 1100 -400 {lab=outp}
N 1100 -400 1600 -400 {lab=outp}
N 1300 -380 1500 -380 {lab=outn}
N 1500 -380 1600 -380 {lab=outn}
C {iopin.sym} -820 -960 0 1 {name=p0 lab=vdd}
C {iopin.sym} -820 -930 0 1 {name=p1 lab=vss}
C {iopin.sym} -820 -720 0 1 {name=p2 lab=inp}
C {iopin.sym} -820 -690 0 1 {name=p3 lab=inn}
C {iopin.sym} 1600 -400 0 0 {name=p4 lab=outp}
C {iopin.sym} 1600 -380 0 0 {name=p5 lab=outn}
C {iopin.sym} -820 -900 0 1 {name=p6 lab=cmfb}
C {iopin.sym} -820 -870 0 1 {name=p7 lab=vbn}
C {iopin.sym} -820 -840 0 1 {name=p8 lab=vbp}
C {iopin.sym} -820 -810 0 1 {name=p9 lab=vbcn}
C {iopin.sym} -820 -780 0 1 {name=p10 lab=vbcp}
C {iopin.sym} 1600 -960 0 0 {name=p11 lab=ch0}
C {iopin.sym} 1600 -930 0 0 {name=p13 lab=ch0d}
C {iopin.sym} 1600 -900 0 0 {name=p14 lab=ch0db}
C {iopin.sym} 1600 -870 0 0 {name=p15 lab=ch1}
C {iopin.sym} 1600 -840 0 0 {name=p17 lab=ch1d}
C {iopin.sym} 1600 -810 0 0 {name=p18 lab=ch1db}
C {sky130_fd_pr/pfet3_01v8.sym} -620 -560 0 0 {name=M4 L=2 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -620 -440 0 0 {name=M6 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -620 -320 0 0 {name=M8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -620 -220 0 0 {name=M10 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 620 -560 0 1 {name=M5 L=2 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 620 -440 0 1 {name=M7 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 620 -320 0 1 {name=M9 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 620 -220 0 1 {name=M11 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -180 -300 0 1 {name=M1 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 180 -300 0 0 {name=M2 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -180 0 0 {name=M3 L=2 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -440 -620 0 0 {name=Mci0an L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -250 -620 0 0 {name=Mci1bn L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 250 -620 0 1 {name=Mci1an L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 440 -620 0 1 {name=Mci0bn L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 880 -460 0 0 {name=Mco0an L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 880 -300 0 0 {name=Mco0ap L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1080 -460 0 0 {name=Mco1bn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1080 -300 0 0 {name=Mco1bp L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1280 -460 0 0 {name=Mco1an L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1280 -300 0 0 {name=Mco1ap L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1480 -460 0 0 {name=Mco0bn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 body=vss model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1480 -300 0 0 {name=Mco0bp L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 body=vdd model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -640 -560 0 0 {name=l0 lab=vbp}
C {lab_pin.sym} -640 -440 0 0 {name=l1 lab=vbcp}
C {lab_pin.sym} -640 -320 0 0 {name=l2 lab=vbcn}
C {lab_pin.sym} -640 -220 0 0 {name=l3 lab=cmfb}
C {lab_pin.sym} -600 -620 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -600 -160 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 640 -560 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} 640 -440 0 1 {name=l7 lab=vbcp}
C {lab_pin.sym} 640 -320 0 1 {name=l8 lab=vbcn}
C {lab_pin.sym} 640 -220 0 1 {name=l9 lab=cmfb}
C {lab_pin.sym} 600 -620 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 600 -160 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -40 -180 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 0 -120 0 0 {name=l13 lab=vss}
C {lab_pin.sym} -460 -620 0 0 {name=l14 lab=ch0}
C {lab_pin.sym} -270 -620 0 0 {name=l15 lab=ch1}
C {lab_pin.sym} 270 -620 0 1 {name=l16 lab=ch1}
C {lab_pin.sym} 460 -620 0 1 {name=l17 lab=ch0}
C {lab_pin.sym} 720 -300 0 0 {name=l18 lab=on}
C {lab_pin.sym} -680 -380 0 0 {name=l19 lab=on}
C {lab_pin.sym} 860 -460 0 0 {name=l20 lab=ch0d}
C {lab_pin.sym} 860 -300 0 0 {name=l21 lab=ch0db}
C {lab_pin.sym} 1060 -460 0 0 {name=l22 lab=ch1d}
C {lab_pin.sym} 1060 -300 0 0 {name=l23 lab=ch1db}
C {lab_pin.sym} 1260 -460 0 0 {name=l24 lab=ch1d}
C {lab_pin.sym} 1260 -300 0 0 {name=l25 lab=ch1db}
C {lab_pin.sym} 1460 -460 0 0 {name=l26 lab=ch0d}
C {lab_pin.sym} 1460 -300 0 0 {name=l27 lab=ch0db}
C {lab_wire.sym} -400 -500 0 0 {name=n0 lab=fn}
C {lab_wire.sym} 400 -500 0 0 {name=n1 lab=fp}
C {lab_wire.sym} -600 -270 0 0 {name=n2 lab=sn}
C {lab_wire.sym} 600 -270 0 0 {name=n3 lab=sp}
C {lab_wire.sym} -100 -240 0 0 {name=n4 lab=tail}
C {lab_wire.sym} -300 -560 0 0 {name=n5 lab=gp}
C {lab_wire.sym} 300 -560 0 0 {name=n6 lab=gn}
C {lab_wire.sym} 680 -380 0 0 {name=n7 lab=op}
