v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comparator} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 30 0 0 {name=p1 lab=vss}
C {iopin.sym} 0 60 0 0 {name=p2 lab=inp}
C {iopin.sym} 0 90 0 0 {name=p3 lab=inn}
C {iopin.sym} 0 120 0 0 {name=p4 lab=latch}
C {iopin.sym} 0 150 0 0 {name=p5 lab=q}
C {iopin.sym} 0 180 0 0 {name=p6 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail switch, small clock load} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M2 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {input pair, long L for matching} 460 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=M3 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {input pair, long L for matching} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=M4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {regenerating pair, minimum L for speed} 460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=M5 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {regenerating pair, minimum L for speed} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M12 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {low threshold, moves after the decision} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=M14 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {low threshold, moves after the decision} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=M18 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {NOR, drives dacdrv} 460 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=M19 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {NOR, drives dacdrv} 460 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1260 0 0 {name=M22 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {NOR, drives dacdrv} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M23 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {NOR, drives dacdrv} 460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=M6 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {regenerating pair, minimum L for speed} 880 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 140 0 0 {name=M7 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {regenerating pair, minimum L for speed} 880 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 280 0 0 {name=M8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset switch, small clock load} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 420 0 0 {name=M9 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset switch, small clock load} 880 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 560 0 0 {name=M10 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset switch, clears memory} 880 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 700 0 0 {name=M11 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset switch, clears memory} 880 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 840 0 0 {name=M13 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {low threshold, moves after the decision} 880 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 980 0 0 {name=M15 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {low threshold, moves after the decision} 880 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1120 0 0 {name=M16 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {NOR, drives dacdrv} 880 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1260 0 0 {name=M17 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {NOR, drives dacdrv} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1400 0 0 {name=M20 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {NOR, drives dacdrv} 880 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1540 0 0 {name=M21 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {NOR, drives dacdrv} 880 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l0 sel=true lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l1 sel=true lab=latch}
C {lab_pin.sym} 420 30 0 0 {name=l2 sel=true lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l3 sel=true lab=vss}
C {lab_pin.sym} 420 110 0 0 {name=l4 sel=true lab=drain_p}
C {lab_pin.sym} 380 140 0 1 {name=l5 sel=true lab=inp}
C {lab_pin.sym} 420 170 0 0 {name=l6 sel=true lab=tail}
C {lab_pin.sym} 420 140 0 0 {name=l7 sel=true lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l8 sel=true lab=drain_n}
C {lab_pin.sym} 380 280 0 1 {name=l9 sel=true lab=inn}
C {lab_pin.sym} 420 310 0 0 {name=l10 sel=true lab=tail}
C {lab_pin.sym} 420 280 0 0 {name=l11 sel=true lab=vss}
C {lab_pin.sym} 420 390 0 0 {name=l12 sel=true lab=out_p}
C {lab_pin.sym} 380 420 0 1 {name=l13 sel=true lab=out_n}
C {lab_pin.sym} 420 450 0 0 {name=l14 sel=true lab=drain_p}
C {lab_pin.sym} 420 420 0 0 {name=l15 sel=true lab=vss}
C {lab_pin.sym} 420 530 0 0 {name=l16 sel=true lab=out_n}
C {lab_pin.sym} 380 560 0 1 {name=l17 sel=true lab=out_p}
C {lab_pin.sym} 420 590 0 0 {name=l18 sel=true lab=drain_n}
C {lab_pin.sym} 420 560 0 0 {name=l19 sel=true lab=vss}
C {lab_pin.sym} 420 670 0 0 {name=l20 sel=true lab=set}
C {lab_pin.sym} 380 700 0 1 {name=l21 sel=true lab=out_p}
C {lab_pin.sym} 420 730 0 0 {name=l22 sel=true lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l23 sel=true lab=vss}
C {lab_pin.sym} 420 810 0 0 {name=l24 sel=true lab=reset}
C {lab_pin.sym} 380 840 0 1 {name=l25 sel=true lab=out_n}
C {lab_pin.sym} 420 870 0 0 {name=l26 sel=true lab=vss}
C {lab_pin.sym} 420 840 0 0 {name=l27 sel=true lab=vss}
C {lab_pin.sym} 420 950 0 0 {name=l28 sel=true lab=q}
C {lab_pin.sym} 380 980 0 1 {name=l29 sel=true lab=reset}
C {lab_pin.sym} 420 1010 0 0 {name=l30 sel=true lab=vss}
C {lab_pin.sym} 420 980 0 0 {name=l31 sel=true lab=vss}
C {lab_pin.sym} 420 1090 0 0 {name=l32 sel=true lab=q}
C {lab_pin.sym} 380 1120 0 1 {name=l33 sel=true lab=qb}
C {lab_pin.sym} 420 1150 0 0 {name=l34 sel=true lab=vss}
C {lab_pin.sym} 420 1120 0 0 {name=l35 sel=true lab=vss}
C {lab_pin.sym} 420 1230 0 0 {name=l36 sel=true lab=qb}
C {lab_pin.sym} 380 1260 0 1 {name=l37 sel=true lab=set}
C {lab_pin.sym} 420 1290 0 0 {name=l38 sel=true lab=vss}
C {lab_pin.sym} 420 1260 0 0 {name=l39 sel=true lab=vss}
C {lab_pin.sym} 420 1370 0 0 {name=l40 sel=true lab=qb}
C {lab_pin.sym} 380 1400 0 1 {name=l41 sel=true lab=q}
C {lab_pin.sym} 420 1430 0 0 {name=l42 sel=true lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l43 sel=true lab=vss}
C {lab_pin.sym} 840 30 0 0 {name=l44 sel=true lab=out_p}
C {lab_pin.sym} 800 0 0 1 {name=l45 sel=true lab=out_n}
C {lab_pin.sym} 840 -30 0 0 {name=l46 sel=true lab=vdd}
C {lab_pin.sym} 840 0 0 0 {name=l47 sel=true lab=vdd}
C {lab_pin.sym} 840 170 0 0 {name=l48 sel=true lab=out_n}
C {lab_pin.sym} 800 140 0 1 {name=l49 sel=true lab=out_p}
C {lab_pin.sym} 840 110 0 0 {name=l50 sel=true lab=vdd}
C {lab_pin.sym} 840 140 0 0 {name=l51 sel=true lab=vdd}
C {lab_pin.sym} 840 310 0 0 {name=l52 sel=true lab=out_p}
C {lab_pin.sym} 800 280 0 1 {name=l53 sel=true lab=latch}
C {lab_pin.sym} 840 250 0 0 {name=l54 sel=true lab=vdd}
C {lab_pin.sym} 840 280 0 0 {name=l55 sel=true lab=vdd}
C {lab_pin.sym} 840 450 0 0 {name=l56 sel=true lab=out_n}
C {lab_pin.sym} 800 420 0 1 {name=l57 sel=true lab=latch}
C {lab_pin.sym} 840 390 0 0 {name=l58 sel=true lab=vdd}
C {lab_pin.sym} 840 420 0 0 {name=l59 sel=true lab=vdd}
C {lab_pin.sym} 840 590 0 0 {name=l60 sel=true lab=drain_p}
C {lab_pin.sym} 800 560 0 1 {name=l61 sel=true lab=latch}
C {lab_pin.sym} 840 530 0 0 {name=l62 sel=true lab=vdd}
C {lab_pin.sym} 840 560 0 0 {name=l63 sel=true lab=vdd}
C {lab_pin.sym} 840 730 0 0 {name=l64 sel=true lab=drain_n}
C {lab_pin.sym} 800 700 0 1 {name=l65 sel=true lab=latch}
C {lab_pin.sym} 840 670 0 0 {name=l66 sel=true lab=vdd}
C {lab_pin.sym} 840 700 0 0 {name=l67 sel=true lab=vdd}
C {lab_pin.sym} 840 870 0 0 {name=l68 sel=true lab=set}
C {lab_pin.sym} 800 840 0 1 {name=l69 sel=true lab=out_p}
C {lab_pin.sym} 840 810 0 0 {name=l70 sel=true lab=vdd}
C {lab_pin.sym} 840 840 0 0 {name=l71 sel=true lab=vdd}
C {lab_pin.sym} 840 1010 0 0 {name=l72 sel=true lab=reset}
C {lab_pin.sym} 800 980 0 1 {name=l73 sel=true lab=out_n}
C {lab_pin.sym} 840 950 0 0 {name=l74 sel=true lab=vdd}
C {lab_pin.sym} 840 980 0 0 {name=l75 sel=true lab=vdd}
C {lab_pin.sym} 840 1150 0 0 {name=l76 sel=true lab=q_up}
C {lab_pin.sym} 800 1120 0 1 {name=l77 sel=true lab=reset}
C {lab_pin.sym} 840 1090 0 0 {name=l78 sel=true lab=vdd}
C {lab_pin.sym} 840 1120 0 0 {name=l79 sel=true lab=vdd}
C {lab_pin.sym} 840 1290 0 0 {name=l80 sel=true lab=q}
C {lab_pin.sym} 800 1260 0 1 {name=l81 sel=true lab=qb}
C {lab_pin.sym} 840 1230 0 0 {name=l82 sel=true lab=q_up}
C {lab_pin.sym} 840 1260 0 0 {name=l83 sel=true lab=vdd}
C {lab_pin.sym} 840 1430 0 0 {name=l84 sel=true lab=qb_up}
C {lab_pin.sym} 800 1400 0 1 {name=l85 sel=true lab=set}
C {lab_pin.sym} 840 1370 0 0 {name=l86 sel=true lab=vdd}
C {lab_pin.sym} 840 1400 0 0 {name=l87 sel=true lab=vdd}
C {lab_pin.sym} 840 1570 0 0 {name=l88 sel=true lab=qb}
C {lab_pin.sym} 800 1540 0 1 {name=l89 sel=true lab=q}
C {lab_pin.sym} 840 1510 0 0 {name=l90 sel=true lab=qb_up}
C {lab_pin.sym} 840 1540 0 0 {name=l91 sel=true lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 0 0 0 {name=C1 model=cap_mim_m3_1 W=8.35 L=8.35 MF=1 spiceprefix=X}
T {150 fF, out_p swing well above chgtol} 1300 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 140 0 0 {name=C2 model=cap_mim_m3_1 W=8.35 L=8.35 MF=1 spiceprefix=X}
T {150 fF, out_n swing well above chgtol} 1300 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 280 0 0 {name=C3 model=cap_mim_m3_1 W=3.25 L=3.25 MF=1 spiceprefix=X}
T {25 fF across, truncation test sees the decision} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 420 0 0 {name=C4 model=cap_mim_m3_1 W=3.25 L=3.25 MF=1 spiceprefix=X}
T {25 fF across, plates swapped to match C3} 1300 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 560 0 0 {name=C5 model=cap_mim_m3_1 W=6.8 L=6.8 MF=1 spiceprefix=X}
T {101 fF, drain discharge spans several steps} 1300 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 700 0 0 {name=C6 model=cap_mim_m3_1 W=6.8 L=6.8 MF=1 spiceprefix=X}
T {101 fF, drain discharge spans several steps} 1300 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 -30 0 0 {name=l92 sel=true lab=out_p}
C {lab_pin.sym} 1240 30 0 0 {name=l93 sel=true lab=vss}
C {lab_pin.sym} 1240 110 0 0 {name=l94 sel=true lab=out_n}
C {lab_pin.sym} 1240 170 0 0 {name=l95 sel=true lab=vss}
C {lab_pin.sym} 1240 250 0 0 {name=l96 sel=true lab=out_p}
C {lab_pin.sym} 1240 310 0 0 {name=l97 sel=true lab=out_n}
C {lab_pin.sym} 1240 390 0 0 {name=l98 sel=true lab=out_n}
C {lab_pin.sym} 1240 450 0 0 {name=l99 sel=true lab=out_p}
C {lab_pin.sym} 1240 530 0 0 {name=l100 sel=true lab=drain_p}
C {lab_pin.sym} 1240 590 0 0 {name=l101 sel=true lab=vss}
C {lab_pin.sym} 1240 670 0 0 {name=l102 sel=true lab=drain_n}
C {lab_pin.sym} 1240 730 0 0 {name=l103 sel=true lab=vss}
