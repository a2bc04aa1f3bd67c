v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {int2_sc} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 30 0 0 {name=p1 lab=vss}
C {iopin.sym} 0 60 0 0 {name=p2 lab=inp}
C {iopin.sym} 0 90 0 0 {name=p3 lab=inn}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vcm}
C {iopin.sym} 0 150 0 0 {name=p5 lab=vrefp}
C {iopin.sym} 0 180 0 0 {name=p6 lab=vrefn}
C {iopin.sym} 0 210 0 0 {name=p7 lab=sump}
C {iopin.sym} 0 240 0 0 {name=p8 lab=sumn}
C {iopin.sym} 0 270 0 0 {name=p9 lab=outp}
C {iopin.sym} 0 300 0 0 {name=p10 lab=outn}
C {iopin.sym} 0 330 0 0 {name=p11 lab=cmfb}
C {iopin.sym} 0 360 0 0 {name=p12 lab=vbn}
C {iopin.sym} 0 390 0 0 {name=p13 lab=vbp}
C {iopin.sym} 0 420 0 0 {name=p14 lab=p1}
C {iopin.sym} 0 450 0 0 {name=p15 lab=p1b}
C {iopin.sym} 0 480 0 0 {name=p16 lab=p1d}
C {iopin.sym} 0 510 0 0 {name=p17 lab=p1db}
C {iopin.sym} 0 540 0 0 {name=p18 lab=p2}
C {iopin.sym} 0 570 0 0 {name=p19 lab=p2b}
C {iopin.sym} 0 600 0 0 {name=p20 lab=p2d}
C {iopin.sym} 0 630 0 0 {name=p21 lab=p2db}
C {iopin.sym} 0 660 0 0 {name=p22 lab=dacp}
C {iopin.sym} 0 690 0 0 {name=p23 lab=dacpb}
C {iopin.sym} 0 720 0 0 {name=p24 lab=dacn}
C {iopin.sym} 0 750 0 0 {name=p25 lab=dacnb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG, samples out1} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 140 0 0 {name=M3 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG, low charge} 460 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 280 0 0 {name=M5 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG, bottom reset} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 420 0 0 {name=M7 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG at mid-rail} 460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 560 0 0 {name=M9 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG, DAC reset} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=M12 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {single switch to vrefn} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 840 0 0 {name=M13 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG, samples out1} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 980 0 0 {name=M15 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG, low charge} 460 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1120 0 0 {name=M17 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG, bottom reset} 460 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1260 0 0 {name=M19 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG at mid-rail} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=M21 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG, DAC reset} 460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1540 0 0 {name=M24 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {single switch to vrefn} 460 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 0 0 0 {name=M25 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG to vcm} 880 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 140 0 0 {name=M27 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {NMOS alone at vbn, low charge} 880 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 280 0 0 {name=M29 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG to output} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 420 0 0 {name=M31 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {NMOS alone on p2d, opens before output side} 880 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 560 0 0 {name=M33 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG to vcm} 880 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 700 0 0 {name=M35 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {NMOS alone at vbn, low charge} 880 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 840 0 0 {name=M37 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum TG to output} 880 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 980 0 0 {name=M39 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {NMOS alone on p2d, opens before output side} 880 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 0 0 0 {name=M2 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG, samples out1} 1300 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 140 0 0 {name=M4 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG, low charge} 1300 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 280 0 0 {name=M6 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG, bottom reset} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 420 0 0 {name=M8 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG at mid-rail} 1300 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 560 0 0 {name=M10 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG, DAC reset} 1300 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 700 0 0 {name=M11 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {single switch to vrefp} 1300 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 840 0 0 {name=M14 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG, samples out1} 1300 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 980 0 0 {name=M16 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG, low charge} 1300 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1120 0 0 {name=M18 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG, bottom reset} 1300 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1260 0 0 {name=M20 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG at mid-rail} 1300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1400 0 0 {name=M22 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG, DAC reset} 1300 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1540 0 0 {name=M23 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {single switch to vrefp} 1300 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 0 0 0 {name=M26 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG to vcm} 1720 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 280 0 0 {name=M30 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG to output} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 560 0 0 {name=M34 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG to vcm} 1720 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 840 0 0 {name=M38 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum TG to output} 1720 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {Cs2, one unit, halves x2 for range} 2140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 280 0 0 {name=C3 model=cap_mim_m3_1 W=11 L=5.425 MF=1 spiceprefix=X}
T {Cdac2, half of Cs2, 0.125 pF} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 420 0 0 {name=C4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {Cint2 unit, 0.25 pF} 2140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 560 0 0 {name=C5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {Cint2 unit, 0.25 pF} 2140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 700 0 0 {name=C6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {Cint2 unit, 0.25 pF} 2140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 840 0 0 {name=C7 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {Cint2 unit, 0.25 pF} 2140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 980 0 0 {name=C8 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {Cs2, one unit, halves x2 for range} 2140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1260 0 0 {name=C10 model=cap_mim_m3_1 W=11 L=5.425 MF=1 spiceprefix=X}
T {Cdac2, half of Cs2, 0.125 pF} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1400 0 0 {name=C11 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {Cint2 unit, 0.25 pF} 2140 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1540 0 0 {name=C12 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {Cint2 unit, 0.25 pF} 2140 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C13 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {Cint2 unit, 0.25 pF} 2560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 140 0 0 {name=C14 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {Cint2 unit, 0.25 pF} 2560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 280 0 0 {name=C15 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
T {sense cap, 100 fF, divides switch charge on cmfb} 2560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 420 0 0 {name=C16 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
T {sense cap, 100 fF, divides switch charge on cmfb} 2560 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 560 0 0 {name=C17 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
T {refresh cap, 50 fF, half the sense cap} 2560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 700 0 0 {name=C18 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
T {refresh cap, 50 fF, half the sense cap} 2560 680 0 0 0.2 0.2 {}
C {capa.sym} 2920 0 0 0 {name=Cw1 m=1 value=5f}
T {estimated wire load} 2980 -20 0 0 0.2 0.2 {}
C {capa.sym} 2920 140 0 0 {name=Cw2 m=1 value=5f}
T {estimated wire load} 2980 120 0 0 0.2 0.2 {}
C {capa.sym} 2920 280 0 0 {name=Cw3 m=1 value=15f}
T {estimated wire load} 2980 260 0 0 0.2 0.2 {}
C {capa.sym} 2920 420 0 0 {name=Cw4 m=1 value=15f}
T {estimated wire load} 2980 400 0 0 0.2 0.2 {}
C {capa.sym} 2920 560 0 0 {name=Cw5 m=1 value=10f}
T {estimated wire load} 2980 540 0 0 0.2 0.2 {}
C {capa.sym} 2920 700 0 0 {name=Cw6 m=1 value=10f}
T {estimated wire load} 2980 680 0 0 0.2 0.2 {}
C {capa.sym} 2920 840 0 0 {name=Cw7 m=1 value=10f}
T {estimated wire load} 2980 820 0 0 0.2 0.2 {}
C {capa.sym} 2920 980 0 0 {name=Cw8 m=1 value=10f}
T {estimated wire load} 2980 960 0 0 0.2 0.2 {}
C {capa.sym} 2920 1120 0 0 {name=Cw9 m=1 value=10f}
T {estimated wire load} 2980 1100 0 0 0.2 0.2 {}
C {capa.sym} 2920 1260 0 0 {name=Cw10 m=1 value=10f}
T {estimated wire load} 2980 1240 0 0 0.2 0.2 {}
C {capa.sym} 2920 1400 0 0 {name=Cw11 m=1 value=10f}
T {estimated wire load} 2980 1380 0 0 0.2 0.2 {}
C {capa.sym} 2920 1540 0 0 {name=Cw12 m=1 value=10f}
T {estimated wire load} 2980 1520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l0 sel=true lab=botsn}
C {lab_pin.sym} 380 0 0 1 {name=l1 sel=true lab=p1d}
C {lab_pin.sym} 420 30 0 0 {name=l2 sel=true lab=inp}
C {lab_pin.sym} 420 0 0 0 {name=l3 sel=true lab=vss}
C {lab_pin.sym} 420 110 0 0 {name=l4 sel=true lab=topn}
C {lab_pin.sym} 380 140 0 1 {name=l5 sel=true lab=p1}
C {lab_pin.sym} 420 170 0 0 {name=l6 sel=true lab=vcm}
C {lab_pin.sym} 420 140 0 0 {name=l7 sel=true lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l8 sel=true lab=botsn}
C {lab_pin.sym} 380 280 0 1 {name=l9 sel=true lab=p2}
C {lab_pin.sym} 420 310 0 0 {name=l10 sel=true lab=vcm}
C {lab_pin.sym} 420 280 0 0 {name=l11 sel=true lab=vss}
C {lab_pin.sym} 420 390 0 0 {name=l12 sel=true lab=topn}
C {lab_pin.sym} 380 420 0 1 {name=l13 sel=true lab=p2d}
C {lab_pin.sym} 420 450 0 0 {name=l14 sel=true lab=sumn}
C {lab_pin.sym} 420 420 0 0 {name=l15 sel=true lab=vss}
C {lab_pin.sym} 420 530 0 0 {name=l16 sel=true lab=botdn}
C {lab_pin.sym} 380 560 0 1 {name=l17 sel=true lab=p1d}
C {lab_pin.sym} 420 590 0 0 {name=l18 sel=true lab=vcm}
C {lab_pin.sym} 420 560 0 0 {name=l19 sel=true lab=vss}
C {lab_pin.sym} 420 670 0 0 {name=l20 sel=true lab=botdn}
C {lab_pin.sym} 380 700 0 1 {name=l21 sel=true lab=dacn}
C {lab_pin.sym} 420 730 0 0 {name=l22 sel=true lab=vrefn}
C {lab_pin.sym} 420 700 0 0 {name=l23 sel=true lab=vss}
C {lab_pin.sym} 420 810 0 0 {name=l24 sel=true lab=botsp}
C {lab_pin.sym} 380 840 0 1 {name=l25 sel=true lab=p1d}
C {lab_pin.sym} 420 870 0 0 {name=l26 sel=true lab=inn}
C {lab_pin.sym} 420 840 0 0 {name=l27 sel=true lab=vss}
C {lab_pin.sym} 420 950 0 0 {name=l28 sel=true lab=topp}
C {lab_pin.sym} 380 980 0 1 {name=l29 sel=true lab=p1}
C {lab_pin.sym} 420 1010 0 0 {name=l30 sel=true lab=vcm}
C {lab_pin.sym} 420 980 0 0 {name=l31 sel=true lab=vss}
C {lab_pin.sym} 420 1090 0 0 {name=l32 sel=true lab=botsp}
C {lab_pin.sym} 380 1120 0 1 {name=l33 sel=true lab=p2}
C {lab_pin.sym} 420 1150 0 0 {name=l34 sel=true lab=vcm}
C {lab_pin.sym} 420 1120 0 0 {name=l35 sel=true lab=vss}
C {lab_pin.sym} 420 1230 0 0 {name=l36 sel=true lab=topp}
C {lab_pin.sym} 380 1260 0 1 {name=l37 sel=true lab=p2d}
C {lab_pin.sym} 420 1290 0 0 {name=l38 sel=true lab=sump}
C {lab_pin.sym} 420 1260 0 0 {name=l39 sel=true lab=vss}
C {lab_pin.sym} 420 1370 0 0 {name=l40 sel=true lab=botdp}
C {lab_pin.sym} 380 1400 0 1 {name=l41 sel=true lab=p1d}
C {lab_pin.sym} 420 1430 0 0 {name=l42 sel=true lab=vcm}
C {lab_pin.sym} 420 1400 0 0 {name=l43 sel=true lab=vss}
C {lab_pin.sym} 420 1510 0 0 {name=l44 sel=true lab=botdp}
C {lab_pin.sym} 380 1540 0 1 {name=l45 sel=true lab=dacp}
C {lab_pin.sym} 420 1570 0 0 {name=l46 sel=true lab=vrefn}
C {lab_pin.sym} 420 1540 0 0 {name=l47 sel=true lab=vss}
C {lab_pin.sym} 840 -30 0 0 {name=l48 sel=true lab=refoutp}
C {lab_pin.sym} 800 0 0 1 {name=l49 sel=true lab=p1}
C {lab_pin.sym} 840 30 0 0 {name=l50 sel=true lab=vcm}
C {lab_pin.sym} 840 0 0 0 {name=l51 sel=true lab=vss}
C {lab_pin.sym} 840 110 0 0 {name=l52 sel=true lab=refcmp}
C {lab_pin.sym} 800 140 0 1 {name=l53 sel=true lab=p1}
C {lab_pin.sym} 840 170 0 0 {name=l54 sel=true lab=vbn}
C {lab_pin.sym} 840 140 0 0 {name=l55 sel=true lab=vss}
C {lab_pin.sym} 840 250 0 0 {name=l56 sel=true lab=refoutp}
C {lab_pin.sym} 800 280 0 1 {name=l57 sel=true lab=p2}
C {lab_pin.sym} 840 310 0 0 {name=l58 sel=true lab=outp}
C {lab_pin.sym} 840 280 0 0 {name=l59 sel=true lab=vss}
C {lab_pin.sym} 840 390 0 0 {name=l60 sel=true lab=refcmp}
C {lab_pin.sym} 800 420 0 1 {name=l61 sel=true lab=p2d}
C {lab_pin.sym} 840 450 0 0 {name=l62 sel=true lab=cmfb}
C {lab_pin.sym} 840 420 0 0 {name=l63 sel=true lab=vss}
C {lab_pin.sym} 840 530 0 0 {name=l64 sel=true lab=refoutn}
C {lab_pin.sym} 800 560 0 1 {name=l65 sel=true lab=p1}
C {lab_pin.sym} 840 590 0 0 {name=l66 sel=true lab=vcm}
C {lab_pin.sym} 840 560 0 0 {name=l67 sel=true lab=vss}
C {lab_pin.sym} 840 670 0 0 {name=l68 sel=true lab=refcmn}
C {lab_pin.sym} 800 700 0 1 {name=l69 sel=true lab=p1}
C {lab_pin.sym} 840 730 0 0 {name=l70 sel=true lab=vbn}
C {lab_pin.sym} 840 700 0 0 {name=l71 sel=true lab=vss}
C {lab_pin.sym} 840 810 0 0 {name=l72 sel=true lab=refoutn}
C {lab_pin.sym} 800 840 0 1 {name=l73 sel=true lab=p2}
C {lab_pin.sym} 840 870 0 0 {name=l74 sel=true lab=outn}
C {lab_pin.sym} 840 840 0 0 {name=l75 sel=true lab=vss}
C {lab_pin.sym} 840 950 0 0 {name=l76 sel=true lab=refcmn}
C {lab_pin.sym} 800 980 0 1 {name=l77 sel=true lab=p2d}
C {lab_pin.sym} 840 1010 0 0 {name=l78 sel=true lab=cmfb}
C {lab_pin.sym} 840 980 0 0 {name=l79 sel=true lab=vss}
C {lab_pin.sym} 1260 30 0 0 {name=l80 sel=true lab=botsn}
C {lab_pin.sym} 1220 0 0 1 {name=l81 sel=true lab=p1db}
C {lab_pin.sym} 1260 -30 0 0 {name=l82 sel=true lab=inp}
C {lab_pin.sym} 1260 0 0 0 {name=l83 sel=true lab=vdd}
C {lab_pin.sym} 1260 170 0 0 {name=l84 sel=true lab=topn}
C {lab_pin.sym} 1220 140 0 1 {name=l85 sel=true lab=p1b}
C {lab_pin.sym} 1260 110 0 0 {name=l86 sel=true lab=vcm}
C {lab_pin.sym} 1260 140 0 0 {name=l87 sel=true lab=vdd}
C {lab_pin.sym} 1260 310 0 0 {name=l88 sel=true lab=botsn}
C {lab_pin.sym} 1220 280 0 1 {name=l89 sel=true lab=p2b}
C {lab_pin.sym} 1260 250 0 0 {name=l90 sel=true lab=vcm}
C {lab_pin.sym} 1260 280 0 0 {name=l91 sel=true lab=vdd}
C {lab_pin.sym} 1260 450 0 0 {name=l92 sel=true lab=topn}
C {lab_pin.sym} 1220 420 0 1 {name=l93 sel=true lab=p2db}
C {lab_pin.sym} 1260 390 0 0 {name=l94 sel=true lab=sumn}
C {lab_pin.sym} 1260 420 0 0 {name=l95 sel=true lab=vdd}
C {lab_pin.sym} 1260 590 0 0 {name=l96 sel=true lab=botdn}
C {lab_pin.sym} 1220 560 0 1 {name=l97 sel=true lab=p1db}
C {lab_pin.sym} 1260 530 0 0 {name=l98 sel=true lab=vcm}
C {lab_pin.sym} 1260 560 0 0 {name=l99 sel=true lab=vdd}
C {lab_pin.sym} 1260 730 0 0 {name=l100 sel=true lab=botdn}
C {lab_pin.sym} 1220 700 0 1 {name=l101 sel=true lab=dacpb}
C {lab_pin.sym} 1260 670 0 0 {name=l102 sel=true lab=vrefp}
C {lab_pin.sym} 1260 700 0 0 {name=l103 sel=true lab=vdd}
C {lab_pin.sym} 1260 870 0 0 {name=l104 sel=true lab=botsp}
C {lab_pin.sym} 1220 840 0 1 {name=l105 sel=true lab=p1db}
C {lab_pin.sym} 1260 810 0 0 {name=l106 sel=true lab=inn}
C {lab_pin.sym} 1260 840 0 0 {name=l107 sel=true lab=vdd}
C {lab_pin.sym} 1260 1010 0 0 {name=l108 sel=true lab=topp}
C {lab_pin.sym} 1220 980 0 1 {name=l109 sel=true lab=p1b}
C {lab_pin.sym} 1260 950 0 0 {name=l110 sel=true lab=vcm}
C {lab_pin.sym} 1260 980 0 0 {name=l111 sel=true lab=vdd}
C {lab_pin.sym} 1260 1150 0 0 {name=l112 sel=true lab=botsp}
C {lab_pin.sym} 1220 1120 0 1 {name=l113 sel=true lab=p2b}
C {lab_pin.sym} 1260 1090 0 0 {name=l114 sel=true lab=vcm}
C {lab_pin.sym} 1260 1120 0 0 {name=l115 sel=true lab=vdd}
C {lab_pin.sym} 1260 1290 0 0 {name=l116 sel=true lab=topp}
C {lab_pin.sym} 1220 1260 0 1 {name=l117 sel=true lab=p2db}
C {lab_pin.sym} 1260 1230 0 0 {name=l118 sel=true lab=sump}
C {lab_pin.sym} 1260 1260 0 0 {name=l119 sel=true lab=vdd}
C {lab_pin.sym} 1260 1430 0 0 {name=l120 sel=true lab=botdp}
C {lab_pin.sym} 1220 1400 0 1 {name=l121 sel=true lab=p1db}
C {lab_pin.sym} 1260 1370 0 0 {name=l122 sel=true lab=vcm}
C {lab_pin.sym} 1260 1400 0 0 {name=l123 sel=true lab=vdd}
C {lab_pin.sym} 1260 1570 0 0 {name=l124 sel=true lab=botdp}
C {lab_pin.sym} 1220 1540 0 1 {name=l125 sel=true lab=dacnb}
C {lab_pin.sym} 1260 1510 0 0 {name=l126 sel=true lab=vrefp}
C {lab_pin.sym} 1260 1540 0 0 {name=l127 sel=true lab=vdd}
C {lab_pin.sym} 1680 30 0 0 {name=l128 sel=true lab=refoutp}
C {lab_pin.sym} 1640 0 0 1 {name=l129 sel=true lab=p1b}
C {lab_pin.sym} 1680 -30 0 0 {name=l130 sel=true lab=vcm}
C {lab_pin.sym} 1680 0 0 0 {name=l131 sel=true lab=vdd}
C {lab_pin.sym} 1680 310 0 0 {name=l136 sel=true lab=refoutp}
C {lab_pin.sym} 1640 280 0 1 {name=l137 sel=true lab=p2b}
C {lab_pin.sym} 1680 250 0 0 {name=l138 sel=true lab=outp}
C {lab_pin.sym} 1680 280 0 0 {name=l139 sel=true lab=vdd}
C {lab_pin.sym} 1680 590 0 0 {name=l144 sel=true lab=refoutn}
C {lab_pin.sym} 1640 560 0 1 {name=l145 sel=true lab=p1b}
C {lab_pin.sym} 1680 530 0 0 {name=l146 sel=true lab=vcm}
C {lab_pin.sym} 1680 560 0 0 {name=l147 sel=true lab=vdd}
C {lab_pin.sym} 1680 870 0 0 {name=l152 sel=true lab=refoutn}
C {lab_pin.sym} 1640 840 0 1 {name=l153 sel=true lab=p2b}
C {lab_pin.sym} 1680 810 0 0 {name=l154 sel=true lab=outn}
C {lab_pin.sym} 1680 840 0 0 {name=l155 sel=true lab=vdd}
C {lab_pin.sym} 2080 -30 0 0 {name=l160 sel=true lab=topn}
C {lab_pin.sym} 2080 30 0 0 {name=l161 sel=true lab=botsn}
C {lab_pin.sym} 2080 250 0 0 {name=l164 sel=true lab=topn}
C {lab_pin.sym} 2080 310 0 0 {name=l165 sel=true lab=botdn}
C {lab_pin.sym} 2080 390 0 0 {name=l166 sel=true lab=sumn}
C {lab_pin.sym} 2080 450 0 0 {name=l167 sel=true lab=outp}
C {lab_pin.sym} 2080 530 0 0 {name=l168 sel=true lab=sumn}
C {lab_pin.sym} 2080 590 0 0 {name=l169 sel=true lab=outp}
C {lab_pin.sym} 2080 670 0 0 {name=l170 sel=true lab=sumn}
C {lab_pin.sym} 2080 730 0 0 {name=l171 sel=true lab=outp}
C {lab_pin.sym} 2080 810 0 0 {name=l172 sel=true lab=sumn}
C {lab_pin.sym} 2080 870 0 0 {name=l173 sel=true lab=outp}
C {lab_pin.sym} 2080 950 0 0 {name=l174 sel=true lab=topp}
C {lab_pin.sym} 2080 1010 0 0 {name=l175 sel=true lab=botsp}
C {lab_pin.sym} 2080 1230 0 0 {name=l178 sel=true lab=topp}
C {lab_pin.sym} 2080 1290 0 0 {name=l179 sel=true lab=botdp}
C {lab_pin.sym} 2080 1370 0 0 {name=l180 sel=true lab=sump}
C {lab_pin.sym} 2080 1430 0 0 {name=l181 sel=true lab=outn}
C {lab_pin.sym} 2080 1510 0 0 {name=l182 sel=true lab=sump}
C {lab_pin.sym} 2080 1570 0 0 {name=l183 sel=true lab=outn}
C {lab_pin.sym} 2500 -30 0 0 {name=l184 sel=true lab=sump}
C {lab_pin.sym} 2500 30 0 0 {name=l185 sel=true lab=outn}
C {lab_pin.sym} 2500 110 0 0 {name=l186 sel=true lab=sump}
C {lab_pin.sym} 2500 170 0 0 {name=l187 sel=true lab=outn}
C {lab_pin.sym} 2500 250 0 0 {name=l188 sel=true lab=cmfb}
C {lab_pin.sym} 2500 310 0 0 {name=l189 sel=true lab=outp}
C {lab_pin.sym} 2500 390 0 0 {name=l190 sel=true lab=cmfb}
C {lab_pin.sym} 2500 450 0 0 {name=l191 sel=true lab=outn}
C {lab_pin.sym} 2500 530 0 0 {name=l192 sel=true lab=refcmp}
C {lab_pin.sym} 2500 590 0 0 {name=l193 sel=true lab=refoutp}
C {lab_pin.sym} 2500 670 0 0 {name=l194 sel=true lab=refcmn}
C {lab_pin.sym} 2500 730 0 0 {name=l195 sel=true lab=refoutn}
C {lab_pin.sym} 2920 -30 0 0 {name=l196 sel=true lab=sump}
C {lab_pin.sym} 2920 30 0 0 {name=l197 sel=true lab=vss}
C {lab_pin.sym} 2920 110 0 0 {name=l198 sel=true lab=sumn}
C {lab_pin.sym} 2920 170 0 0 {name=l199 sel=true lab=vss}
C {lab_pin.sym} 2920 250 0 0 {name=l200 sel=true lab=outp}
C {lab_pin.sym} 2920 310 0 0 {name=l201 sel=true lab=vss}
C {lab_pin.sym} 2920 390 0 0 {name=l202 sel=true lab=outn}
C {lab_pin.sym} 2920 450 0 0 {name=l203 sel=true lab=vss}
C {lab_pin.sym} 2920 530 0 0 {name=l204 sel=true lab=p1}
C {lab_pin.sym} 2920 590 0 0 {name=l205 sel=true lab=vss}
C {lab_pin.sym} 2920 670 0 0 {name=l206 sel=true lab=p1b}
C {lab_pin.sym} 2920 730 0 0 {name=l207 sel=true lab=vss}
C {lab_pin.sym} 2920 810 0 0 {name=l208 sel=true lab=p1d}
C {lab_pin.sym} 2920 870 0 0 {name=l209 sel=true lab=vss}
C {lab_pin.sym} 2920 950 0 0 {name=l210 sel=true lab=p1db}
C {lab_pin.sym} 2920 1010 0 0 {name=l211 sel=true lab=vss}
C {lab_pin.sym} 2920 1090 0 0 {name=l212 sel=true lab=p2}
C {lab_pin.sym} 2920 1150 0 0 {name=l213 sel=true lab=vss}
C {lab_pin.sym} 2920 1230 0 0 {name=l214 sel=true lab=p2b}
C {lab_pin.sym} 2920 1290 0 0 {name=l215 sel=true lab=vss}
C {lab_pin.sym} 2920 1370 0 0 {name=l216 sel=true lab=p2d}
C {lab_pin.sym} 2920 1430 0 0 {name=l217 sel=true lab=vss}
C {lab_pin.sym} 2920 1510 0 0 {name=l218 sel=true lab=p2db}
C {lab_pin.sym} 2920 1570 0 0 {name=l219 sel=true lab=vss}
