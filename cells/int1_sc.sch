v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {int1_sc} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 30 0 0 {name=p1 lab=vss}
C {iopin.sym} 0 60 0 0 {name=p2 lab=vinp}
C {iopin.sym} 0 90 0 0 {name=p3 lab=vinn}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Mt1pn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum gate, low charge mismatch} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 140 0 0 {name=Mt2pn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum gate, low charge mismatch} 460 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 280 0 0 {name=Mb1pn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {input swing, settles Cs} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 420 0 0 {name=Mb2pn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {settles Cs in p2} 460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 560 0 0 {name=Md1pn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {resets Cdac} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=Mrpdacp L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.5 V reference, single nfet} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 840 0 0 {name=Mt1nn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum gate, low charge mismatch} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 980 0 0 {name=Mt2nn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum gate, low charge mismatch} 460 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1120 0 0 {name=Mb1nn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {input swing, settles Cs} 460 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1260 0 0 {name=Mb2nn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {settles Cs in p2} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=Md1nn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {resets Cdac} 460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1540 0 0 {name=Mrndacn L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 model=nfet_01v8 spiceprefix=X}
T {0.5 V reference, single nfet} 460 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 0 0 0 {name=Mrp2pon L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 880 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 140 0 0 {name=Mrp2pcn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 880 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 280 0 0 {name=Mrp2pvn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 420 0 0 {name=Mrp2prn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 880 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 560 0 0 {name=Mrp2non L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 880 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 700 0 0 {name=Mrp2ncn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 880 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 840 0 0 {name=Mrp2nvn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 880 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 980 0 0 {name=Mrp2nrn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 880 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1120 0 0 {name=Mrp1pon L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 880 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1260 0 0 {name=Mrp1pcn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1400 0 0 {name=Mrp1pvn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 880 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1540 0 0 {name=Mrp1prn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 880 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 0 0 0 {name=Mrp1non L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 1300 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 140 0 0 {name=Mrp1ncn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 1300 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 280 0 0 {name=Mrp1nvn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 420 0 0 {name=Mrp1nrn L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 1300 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 0 0 0 {name=Mt1pp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, resets the top plate at ss_cold} 1720 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 140 0 0 {name=Mt2pp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, settles 4 pF in p2 at ss_cold} 1720 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 280 0 0 {name=Mb1pp L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {input swing, settles Cs} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 420 0 0 {name=Mb2pp L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {settles Cs in p2} 1720 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 560 0 0 {name=Md1pp L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {resets Cdac} 1720 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 700 0 0 {name=Mrpdacn L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.3 V reference, single pfet} 1720 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 840 0 0 {name=Mt1np L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, resets the top plate at ss_cold} 1720 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 980 0 0 {name=Mt2np L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, settles 4 pF in p2 at ss_cold} 1720 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 1120 0 0 {name=Mb1np L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {input swing, settles Cs} 1720 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 1260 0 0 {name=Mb2np L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {settles Cs in p2} 1720 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 1400 0 0 {name=Md1np L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {resets Cdac} 1720 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1540 0 0 {name=Mrndacp L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 model=pfet_01v8 spiceprefix=X}
T {1.3 V reference, single pfet} 1720 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 0 0 0 {name=Mrp2pop L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 140 0 0 {name=Mrp2pcp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2140 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 280 0 0 {name=Mrp2pvp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 420 0 0 {name=Mrp2prp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 560 0 0 {name=Mrp2nop L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 700 0 0 {name=Mrp2ncp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 840 0 0 {name=Mrp2nvp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 980 0 0 {name=Mrp2nrp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1120 0 0 {name=Mrp1pop L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1260 0 0 {name=Mrp1pcp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1400 0 0 {name=Mrp1pvp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2140 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1540 0 0 {name=Mrp1prp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2140 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 0 {name=Mrp1nop L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 140 0 0 {name=Mrp1ncp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 280 0 0 {name=Mrp1nvp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 420 0 0 {name=Mrp1nrp L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {minimum, low charge} 2560 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 0 0 0 {name=Csp0 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cs unit 0.5 pF} 2980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 140 0 0 {name=Csp1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cs unit 0.5 pF} 2980 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 280 0 0 {name=Csp2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cs unit 0.5 pF} 2980 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 420 0 0 {name=Csp3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cs unit 0.5 pF} 2980 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 560 0 0 {name=Cdp0 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cdac unit 0.5 pF} 2980 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 700 0 0 {name=Cdp1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cdac unit 0.5 pF} 2980 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 840 0 0 {name=Cdp2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cdac unit 0.5 pF} 2980 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 980 0 0 {name=Cdp3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cdac unit 0.5 pF} 2980 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 1120 0 0 {name=Cip0 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 2980 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 1260 0 0 {name=Cip1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 2980 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 1400 0 0 {name=Cip2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 2980 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 1540 0 0 {name=Cip3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 2980 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 0 0 0 {name=Cip4 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 140 0 0 {name=Cip5 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3400 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 280 0 0 {name=Cip6 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 420 0 0 {name=Cip7 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3400 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 560 0 0 {name=Cip8 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3400 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 700 0 0 {name=Cip9 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3400 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 840 0 0 {name=Cip10 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3400 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 980 0 0 {name=Cip11 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3400 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 1120 0 0 {name=Cip12 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3400 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 1260 0 0 {name=Cip13 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3400 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 1400 0 0 {name=Cip14 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3400 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 1540 0 0 {name=Cip15 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3400 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 0 0 0 {name=Csn0 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cs unit 0.5 pF} 3820 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 140 0 0 {name=Csn1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cs unit 0.5 pF} 3820 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 280 0 0 {name=Csn2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cs unit 0.5 pF} 3820 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 420 0 0 {name=Csn3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cs unit 0.5 pF} 3820 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 560 0 0 {name=Cdn0 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cdac unit 0.5 pF} 3820 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 700 0 0 {name=Cdn1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cdac unit 0.5 pF} 3820 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 840 0 0 {name=Cdn2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cdac unit 0.5 pF} 3820 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 980 0 0 {name=Cdn3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cdac unit 0.5 pF} 3820 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 1120 0 0 {name=Cin0 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3820 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 1260 0 0 {name=Cin1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3820 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 1400 0 0 {name=Cin2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3820 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 1540 0 0 {name=Cin3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 3820 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 0 0 0 {name=Cin4 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 4240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 140 0 0 {name=Cin5 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 4240 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 280 0 0 {name=Cin6 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 4240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 420 0 0 {name=Cin7 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 4240 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 560 0 0 {name=Cin8 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 4240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 700 0 0 {name=Cin9 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 4240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 840 0 0 {name=Cin10 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 4240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 980 0 0 {name=Cin11 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 4240 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 1120 0 0 {name=Cin12 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 4240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 1260 0 0 {name=Cin13 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 4240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 1400 0 0 {name=Cin14 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 4240 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 1540 0 0 {name=Cin15 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {Cint unit 0.5 pF} 4240 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 0 0 0 {name=Ccp model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {CMFB sense 0.5 pF} 4660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 140 0 0 {name=Ccn model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {CMFB sense 0.5 pF} 4660 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 280 0 0 {name=Crp2p model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
T {CMFB refresh 0.25 pF} 4660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 420 0 0 {name=Crp2n model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
T {CMFB refresh 0.25 pF} 4660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 560 0 0 {name=Crp1p model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
T {CMFB refresh 0.25 pF} 4660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 700 0 0 {name=Crp1n model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
T {CMFB refresh 0.25 pF} 4660 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l0 sel=true lab=topp}
C {lab_pin.sym} 380 0 0 1 {name=l1 sel=true lab=p1}
C {lab_pin.sym} 420 30 0 0 {name=l2 sel=true lab=vcm}
C {lab_pin.sym} 420 0 0 0 {name=l3 sel=true lab=vss}
C {lab_pin.sym} 420 110 0 0 {name=l4 sel=true lab=topp}
C {lab_pin.sym} 380 140 0 1 {name=l5 sel=true lab=p2d}
C {lab_pin.sym} 420 170 0 0 {name=l6 sel=true lab=sump}
C {lab_pin.sym} 420 140 0 0 {name=l7 sel=true lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l8 sel=true lab=csbp}
C {lab_pin.sym} 380 280 0 1 {name=l9 sel=true lab=p1d}
C {lab_pin.sym} 420 310 0 0 {name=l10 sel=true lab=vinn}
C {lab_pin.sym} 420 280 0 0 {name=l11 sel=true lab=vss}
C {lab_pin.sym} 420 390 0 0 {name=l12 sel=true lab=csbp}
C {lab_pin.sym} 380 420 0 1 {name=l13 sel=true lab=p2}
C {lab_pin.sym} 420 450 0 0 {name=l14 sel=true lab=vcm}
C {lab_pin.sym} 420 420 0 0 {name=l15 sel=true lab=vss}
C {lab_pin.sym} 420 530 0 0 {name=l16 sel=true lab=cdbp}
C {lab_pin.sym} 380 560 0 1 {name=l17 sel=true lab=p1d}
C {lab_pin.sym} 420 590 0 0 {name=l18 sel=true lab=vcm}
C {lab_pin.sym} 420 560 0 0 {name=l19 sel=true lab=vss}
C {lab_pin.sym} 420 670 0 0 {name=l20 sel=true lab=cdbp}
C {lab_pin.sym} 380 700 0 1 {name=l21 sel=true lab=dacp}
C {lab_pin.sym} 420 730 0 0 {name=l22 sel=true lab=vrefn}
C {lab_pin.sym} 420 700 0 0 {name=l23 sel=true lab=vss}
C {lab_pin.sym} 420 810 0 0 {name=l24 sel=true lab=topn}
C {lab_pin.sym} 380 840 0 1 {name=l25 sel=true lab=p1}
C {lab_pin.sym} 420 870 0 0 {name=l26 sel=true lab=vcm}
C {lab_pin.sym} 420 840 0 0 {name=l27 sel=true lab=vss}
C {lab_pin.sym} 420 950 0 0 {name=l28 sel=true lab=topn}
C {lab_pin.sym} 380 980 0 1 {name=l29 sel=true lab=p2d}
C {lab_pin.sym} 420 1010 0 0 {name=l30 sel=true lab=sumn}
C {lab_pin.sym} 420 980 0 0 {name=l31 sel=true lab=vss}
C {lab_pin.sym} 420 1090 0 0 {name=l32 sel=true lab=csbn}
C {lab_pin.sym} 380 1120 0 1 {name=l33 sel=true lab=p1d}
C {lab_pin.sym} 420 1150 0 0 {name=l34 sel=true lab=vinp}
C {lab_pin.sym} 420 1120 0 0 {name=l35 sel=true lab=vss}
C {lab_pin.sym} 420 1230 0 0 {name=l36 sel=true lab=csbn}
C {lab_pin.sym} 380 1260 0 1 {name=l37 sel=true lab=p2}
C {lab_pin.sym} 420 1290 0 0 {name=l38 sel=true lab=vcm}
C {lab_pin.sym} 420 1260 0 0 {name=l39 sel=true lab=vss}
C {lab_pin.sym} 420 1370 0 0 {name=l40 sel=true lab=cdbn}
C {lab_pin.sym} 380 1400 0 1 {name=l41 sel=true lab=p1d}
C {lab_pin.sym} 420 1430 0 0 {name=l42 sel=true lab=vcm}
C {lab_pin.sym} 420 1400 0 0 {name=l43 sel=true lab=vss}
C {lab_pin.sym} 420 1510 0 0 {name=l44 sel=true lab=cdbn}
C {lab_pin.sym} 380 1540 0 1 {name=l45 sel=true lab=dacn}
C {lab_pin.sym} 420 1570 0 0 {name=l46 sel=true lab=vrefn}
C {lab_pin.sym} 420 1540 0 0 {name=l47 sel=true lab=vss}
C {lab_pin.sym} 840 -30 0 0 {name=l48 sel=true lab=rp2pt}
C {lab_pin.sym} 800 0 0 1 {name=l49 sel=true lab=p2}
C {lab_pin.sym} 840 30 0 0 {name=l50 sel=true lab=outp}
C {lab_pin.sym} 840 0 0 0 {name=l51 sel=true lab=vss}
C {lab_pin.sym} 840 110 0 0 {name=l52 sel=true lab=rp2pb}
C {lab_pin.sym} 800 140 0 1 {name=l53 sel=true lab=p2}
C {lab_pin.sym} 840 170 0 0 {name=l54 sel=true lab=cmfb}
C {lab_pin.sym} 840 140 0 0 {name=l55 sel=true lab=vss}
C {lab_pin.sym} 840 250 0 0 {name=l56 sel=true lab=rp2pt}
C {lab_pin.sym} 800 280 0 1 {name=l57 sel=true lab=p1}
C {lab_pin.sym} 840 310 0 0 {name=l58 sel=true lab=vcm}
C {lab_pin.sym} 840 280 0 0 {name=l59 sel=true lab=vss}
C {lab_pin.sym} 840 390 0 0 {name=l60 sel=true lab=rp2pb}
C {lab_pin.sym} 800 420 0 1 {name=l61 sel=true lab=p1}
C {lab_pin.sym} 840 450 0 0 {name=l62 sel=true lab=vbn}
C {lab_pin.sym} 840 420 0 0 {name=l63 sel=true lab=vss}
C {lab_pin.sym} 840 530 0 0 {name=l64 sel=true lab=rp2nt}
C {lab_pin.sym} 800 560 0 1 {name=l65 sel=true lab=p2}
C {lab_pin.sym} 840 590 0 0 {name=l66 sel=true lab=outn}
C {lab_pin.sym} 840 560 0 0 {name=l67 sel=true lab=vss}
C {lab_pin.sym} 840 670 0 0 {name=l68 sel=true lab=rp2nb}
C {lab_pin.sym} 800 700 0 1 {name=l69 sel=true lab=p2}
C {lab_pin.sym} 840 730 0 0 {name=l70 sel=true lab=cmfb}
C {lab_pin.sym} 840 700 0 0 {name=l71 sel=true lab=vss}
C {lab_pin.sym} 840 810 0 0 {name=l72 sel=true lab=rp2nt}
C {lab_pin.sym} 800 840 0 1 {name=l73 sel=true lab=p1}
C {lab_pin.sym} 840 870 0 0 {name=l74 sel=true lab=vcm}
C {lab_pin.sym} 840 840 0 0 {name=l75 sel=true lab=vss}
C {lab_pin.sym} 840 950 0 0 {name=l76 sel=true lab=rp2nb}
C {lab_pin.sym} 800 980 0 1 {name=l77 sel=true lab=p1}
C {lab_pin.sym} 840 1010 0 0 {name=l78 sel=true lab=vbn}
C {lab_pin.sym} 840 980 0 0 {name=l79 sel=true lab=vss}
C {lab_pin.sym} 840 1090 0 0 {name=l80 sel=true lab=rp1pt}
C {lab_pin.sym} 800 1120 0 1 {name=l81 sel=true lab=p1}
C {lab_pin.sym} 840 1150 0 0 {name=l82 sel=true lab=outp}
C {lab_pin.sym} 840 1120 0 0 {name=l83 sel=true lab=vss}
C {lab_pin.sym} 840 1230 0 0 {name=l84 sel=true lab=rp1pb}
C {lab_pin.sym} 800 1260 0 1 {name=l85 sel=true lab=p1}
C {lab_pin.sym} 840 1290 0 0 {name=l86 sel=true lab=cmfb}
C {lab_pin.sym} 840 1260 0 0 {name=l87 sel=true lab=vss}
C {lab_pin.sym} 840 1370 0 0 {name=l88 sel=true lab=rp1pt}
C {lab_pin.sym} 800 1400 0 1 {name=l89 sel=true lab=p2}
C {lab_pin.sym} 840 1430 0 0 {name=l90 sel=true lab=vcm}
C {lab_pin.sym} 840 1400 0 0 {name=l91 sel=true lab=vss}
C {lab_pin.sym} 840 1510 0 0 {name=l92 sel=true lab=rp1pb}
C {lab_pin.sym} 800 1540 0 1 {name=l93 sel=true lab=p2}
C {lab_pin.sym} 840 1570 0 0 {name=l94 sel=true lab=vbn}
C {lab_pin.sym} 840 1540 0 0 {name=l95 sel=true lab=vss}
C {lab_pin.sym} 1260 -30 0 0 {name=l96 sel=true lab=rp1nt}
C {lab_pin.sym} 1220 0 0 1 {name=l97 sel=true lab=p1}
C {lab_pin.sym} 1260 30 0 0 {name=l98 sel=true lab=outn}
C {lab_pin.sym} 1260 0 0 0 {name=l99 sel=true lab=vss}
C {lab_pin.sym} 1260 110 0 0 {name=l100 sel=true lab=rp1nb}
C {lab_pin.sym} 1220 140 0 1 {name=l101 sel=true lab=p1}
C {lab_pin.sym} 1260 170 0 0 {name=l102 sel=true lab=cmfb}
C {lab_pin.sym} 1260 140 0 0 {name=l103 sel=true lab=vss}
C {lab_pin.sym} 1260 250 0 0 {name=l104 sel=true lab=rp1nt}
C {lab_pin.sym} 1220 280 0 1 {name=l105 sel=true lab=p2}
C {lab_pin.sym} 1260 310 0 0 {name=l106 sel=true lab=vcm}
C {lab_pin.sym} 1260 280 0 0 {name=l107 sel=true lab=vss}
C {lab_pin.sym} 1260 390 0 0 {name=l108 sel=true lab=rp1nb}
C {lab_pin.sym} 1220 420 0 1 {name=l109 sel=true lab=p2}
C {lab_pin.sym} 1260 450 0 0 {name=l110 sel=true lab=vbn}
C {lab_pin.sym} 1260 420 0 0 {name=l111 sel=true lab=vss}
C {lab_pin.sym} 1680 30 0 0 {name=l112 sel=true lab=topp}
C {lab_pin.sym} 1640 0 0 1 {name=l113 sel=true lab=p1b}
C {lab_pin.sym} 1680 -30 0 0 {name=l114 sel=true lab=vcm}
C {lab_pin.sym} 1680 0 0 0 {name=l115 sel=true lab=vdd}
C {lab_pin.sym} 1680 170 0 0 {name=l116 sel=true lab=topp}
C {lab_pin.sym} 1640 140 0 1 {name=l117 sel=true lab=p2db}
C {lab_pin.sym} 1680 110 0 0 {name=l118 sel=true lab=sump}
C {lab_pin.sym} 1680 140 0 0 {name=l119 sel=true lab=vdd}
C {lab_pin.sym} 1680 310 0 0 {name=l120 sel=true lab=csbp}
C {lab_pin.sym} 1640 280 0 1 {name=l121 sel=true lab=p1db}
C {lab_pin.sym} 1680 250 0 0 {name=l122 sel=true lab=vinn}
C {lab_pin.sym} 1680 280 0 0 {name=l123 sel=true lab=vdd}
C {lab_pin.sym} 1680 450 0 0 {name=l124 sel=true lab=csbp}
C {lab_pin.sym} 1640 420 0 1 {name=l125 sel=true lab=p2b}
C {lab_pin.sym} 1680 390 0 0 {name=l126 sel=true lab=vcm}
C {lab_pin.sym} 1680 420 0 0 {name=l127 sel=true lab=vdd}
C {lab_pin.sym} 1680 590 0 0 {name=l128 sel=true lab=cdbp}
C {lab_pin.sym} 1640 560 0 1 {name=l129 sel=true lab=p1db}
C {lab_pin.sym} 1680 530 0 0 {name=l130 sel=true lab=vcm}
C {lab_pin.sym} 1680 560 0 0 {name=l131 sel=true lab=vdd}
C {lab_pin.sym} 1680 730 0 0 {name=l132 sel=true lab=cdbp}
C {lab_pin.sym} 1640 700 0 1 {name=l133 sel=true lab=dacnb}
C {lab_pin.sym} 1680 670 0 0 {name=l134 sel=true lab=vrefp}
C {lab_pin.sym} 1680 700 0 0 {name=l135 sel=true lab=vdd}
C {lab_pin.sym} 1680 870 0 0 {name=l136 sel=true lab=topn}
C {lab_pin.sym} 1640 840 0 1 {name=l137 sel=true lab=p1b}
C {lab_pin.sym} 1680 810 0 0 {name=l138 sel=true lab=vcm}
C {lab_pin.sym} 1680 840 0 0 {name=l139 sel=true lab=vdd}
C {lab_pin.sym} 1680 1010 0 0 {name=l140 sel=true lab=topn}
C {lab_pin.sym} 1640 980 0 1 {name=l141 sel=true lab=p2db}
C {lab_pin.sym} 1680 950 0 0 {name=l142 sel=true lab=sumn}
C {lab_pin.sym} 1680 980 0 0 {name=l143 sel=true lab=vdd}
C {lab_pin.sym} 1680 1150 0 0 {name=l144 sel=true lab=csbn}
C {lab_pin.sym} 1640 1120 0 1 {name=l145 sel=true lab=p1db}
C {lab_pin.sym} 1680 1090 0 0 {name=l146 sel=true lab=vinp}
C {lab_pin.sym} 1680 1120 0 0 {name=l147 sel=true lab=vdd}
C {lab_pin.sym} 1680 1290 0 0 {name=l148 sel=true lab=csbn}
C {lab_pin.sym} 1640 1260 0 1 {name=l149 sel=true lab=p2b}
C {lab_pin.sym} 1680 1230 0 0 {name=l150 sel=true lab=vcm}
C {lab_pin.sym} 1680 1260 0 0 {name=l151 sel=true lab=vdd}
C {lab_pin.sym} 1680 1430 0 0 {name=l152 sel=true lab=cdbn}
C {lab_pin.sym} 1640 1400 0 1 {name=l153 sel=true lab=p1db}
C {lab_pin.sym} 1680 1370 0 0 {name=l154 sel=true lab=vcm}
C {lab_pin.sym} 1680 1400 0 0 {name=l155 sel=true lab=vdd}
C {lab_pin.sym} 1680 1570 0 0 {name=l156 sel=true lab=cdbn}
C {lab_pin.sym} 1640 1540 0 1 {name=l157 sel=true lab=dacpb}
C {lab_pin.sym} 1680 1510 0 0 {name=l158 sel=true lab=vrefp}
C {lab_pin.sym} 1680 1540 0 0 {name=l159 sel=true lab=vdd}
C {lab_pin.sym} 2100 30 0 0 {name=l160 sel=true lab=rp2pt}
C {lab_pin.sym} 2060 0 0 1 {name=l161 sel=true lab=p2b}
C {lab_pin.sym} 2100 -30 0 0 {name=l162 sel=true lab=outp}
C {lab_pin.sym} 2100 0 0 0 {name=l163 sel=true lab=vdd}
C {lab_pin.sym} 2100 170 0 0 {name=l164 sel=true lab=rp2pb}
C {lab_pin.sym} 2060 140 0 1 {name=l165 sel=true lab=p2b}
C {lab_pin.sym} 2100 110 0 0 {name=l166 sel=true lab=cmfb}
C {lab_pin.sym} 2100 140 0 0 {name=l167 sel=true lab=vdd}
C {lab_pin.sym} 2100 310 0 0 {name=l168 sel=true lab=rp2pt}
C {lab_pin.sym} 2060 280 0 1 {name=l169 sel=true lab=p1b}
C {lab_pin.sym} 2100 250 0 0 {name=l170 sel=true lab=vcm}
C {lab_pin.sym} 2100 280 0 0 {name=l171 sel=true lab=vdd}
C {lab_pin.sym} 2100 450 0 0 {name=l172 sel=true lab=rp2pb}
C {lab_pin.sym} 2060 420 0 1 {name=l173 sel=true lab=p1b}
C {lab_pin.sym} 2100 390 0 0 {name=l174 sel=true lab=vbn}
C {lab_pin.sym} 2100 420 0 0 {name=l175 sel=true lab=vdd}
C {lab_pin.sym} 2100 590 0 0 {name=l176 sel=true lab=rp2nt}
C {lab_pin.sym} 2060 560 0 1 {name=l177 sel=true lab=p2b}
C {lab_pin.sym} 2100 530 0 0 {name=l178 sel=true lab=outn}
C {lab_pin.sym} 2100 560 0 0 {name=l179 sel=true lab=vdd}
C {lab_pin.sym} 2100 730 0 0 {name=l180 sel=true lab=rp2nb}
C {lab_pin.sym} 2060 700 0 1 {name=l181 sel=true lab=p2b}
C {lab_pin.sym} 2100 670 0 0 {name=l182 sel=true lab=cmfb}
C {lab_pin.sym} 2100 700 0 0 {name=l183 sel=true lab=vdd}
C {lab_pin.sym} 2100 870 0 0 {name=l184 sel=true lab=rp2nt}
C {lab_pin.sym} 2060 840 0 1 {name=l185 sel=true lab=p1b}
C {lab_pin.sym} 2100 810 0 0 {name=l186 sel=true lab=vcm}
C {lab_pin.sym} 2100 840 0 0 {name=l187 sel=true lab=vdd}
C {lab_pin.sym} 2100 1010 0 0 {name=l188 sel=true lab=rp2nb}
C {lab_pin.sym} 2060 980 0 1 {name=l189 sel=true lab=p1b}
C {lab_pin.sym} 2100 950 0 0 {name=l190 sel=true lab=vbn}
C {lab_pin.sym} 2100 980 0 0 {name=l191 sel=true lab=vdd}
C {lab_pin.sym} 2100 1150 0 0 {name=l192 sel=true lab=rp1pt}
C {lab_pin.sym} 2060 1120 0 1 {name=l193 sel=true lab=p1b}
C {lab_pin.sym} 2100 1090 0 0 {name=l194 sel=true lab=outp}
C {lab_pin.sym} 2100 1120 0 0 {name=l195 sel=true lab=vdd}
C {lab_pin.sym} 2100 1290 0 0 {name=l196 sel=true lab=rp1pb}
C {lab_pin.sym} 2060 1260 0 1 {name=l197 sel=true lab=p1b}
C {lab_pin.sym} 2100 1230 0 0 {name=l198 sel=true lab=cmfb}
C {lab_pin.sym} 2100 1260 0 0 {name=l199 sel=true lab=vdd}
C {lab_pin.sym} 2100 1430 0 0 {name=l200 sel=true lab=rp1pt}
C {lab_pin.sym} 2060 1400 0 1 {name=l201 sel=true lab=p2b}
C {lab_pin.sym} 2100 1370 0 0 {name=l202 sel=true lab=vcm}
C {lab_pin.sym} 2100 1400 0 0 {name=l203 sel=true lab=vdd}
C {lab_pin.sym} 2100 1570 0 0 {name=l204 sel=true lab=rp1pb}
C {lab_pin.sym} 2060 1540 0 1 {name=l205 sel=true lab=p2b}
C {lab_pin.sym} 2100 1510 0 0 {name=l206 sel=true lab=vbn}
C {lab_pin.sym} 2100 1540 0 0 {name=l207 sel=true lab=vdd}
C {lab_pin.sym} 2520 30 0 0 {name=l208 sel=true lab=rp1nt}
C {lab_pin.sym} 2480 0 0 1 {name=l209 sel=true lab=p1b}
C {lab_pin.sym} 2520 -30 0 0 {name=l210 sel=true lab=outn}
C {lab_pin.sym} 2520 0 0 0 {name=l211 sel=true lab=vdd}
C {lab_pin.sym} 2520 170 0 0 {name=l212 sel=true lab=rp1nb}
C {lab_pin.sym} 2480 140 0 1 {name=l213 sel=true lab=p1b}
C {lab_pin.sym} 2520 110 0 0 {name=l214 sel=true lab=cmfb}
C {lab_pin.sym} 2520 140 0 0 {name=l215 sel=true lab=vdd}
C {lab_pin.sym} 2520 310 0 0 {name=l216 sel=true lab=rp1nt}
C {lab_pin.sym} 2480 280 0 1 {name=l217 sel=true lab=p2b}
C {lab_pin.sym} 2520 250 0 0 {name=l218 sel=true lab=vcm}
C {lab_pin.sym} 2520 280 0 0 {name=l219 sel=true lab=vdd}
C {lab_pin.sym} 2520 450 0 0 {name=l220 sel=true lab=rp1nb}
C {lab_pin.sym} 2480 420 0 1 {name=l221 sel=true lab=p2b}
C {lab_pin.sym} 2520 390 0 0 {name=l222 sel=true lab=vbn}
C {lab_pin.sym} 2520 420 0 0 {name=l223 sel=true lab=vdd}
C {lab_pin.sym} 2920 -30 0 0 {name=l224 sel=true lab=topp}
C {lab_pin.sym} 2920 30 0 0 {name=l225 sel=true lab=csbp}
C {lab_pin.sym} 2920 110 0 0 {name=l226 sel=true lab=topp}
C {lab_pin.sym} 2920 170 0 0 {name=l227 sel=true lab=csbp}
C {lab_pin.sym} 2920 250 0 0 {name=l228 sel=true lab=topp}
C {lab_pin.sym} 2920 310 0 0 {name=l229 sel=true lab=csbp}
C {lab_pin.sym} 2920 390 0 0 {name=l230 sel=true lab=topp}
C {lab_pin.sym} 2920 450 0 0 {name=l231 sel=true lab=csbp}
C {lab_pin.sym} 2920 530 0 0 {name=l232 sel=true lab=topp}
C {lab_pin.sym} 2920 590 0 0 {name=l233 sel=true lab=cdbp}
C {lab_pin.sym} 2920 670 0 0 {name=l234 sel=true lab=topp}
C {lab_pin.sym} 2920 730 0 0 {name=l235 sel=true lab=cdbp}
C {lab_pin.sym} 2920 810 0 0 {name=l236 sel=true lab=topp}
C {lab_pin.sym} 2920 870 0 0 {name=l237 sel=true lab=cdbp}
C {lab_pin.sym} 2920 950 0 0 {name=l238 sel=true lab=topp}
C {lab_pin.sym} 2920 1010 0 0 {name=l239 sel=true lab=cdbp}
C {lab_pin.sym} 2920 1090 0 0 {name=l240 sel=true lab=sump}
C {lab_pin.sym} 2920 1150 0 0 {name=l241 sel=true lab=outn}
C {lab_pin.sym} 2920 1230 0 0 {name=l242 sel=true lab=sump}
C {lab_pin.sym} 2920 1290 0 0 {name=l243 sel=true lab=outn}
C {lab_pin.sym} 2920 1370 0 0 {name=l244 sel=true lab=sump}
C {lab_pin.sym} 2920 1430 0 0 {name=l245 sel=true lab=outn}
C {lab_pin.sym} 2920 1510 0 0 {name=l246 sel=true lab=sump}
C {lab_pin.sym} 2920 1570 0 0 {name=l247 sel=true lab=outn}
C {lab_pin.sym} 3340 -30 0 0 {name=l248 sel=true lab=sump}
C {lab_pin.sym} 3340 30 0 0 {name=l249 sel=true lab=outn}
C {lab_pin.sym} 3340 110 0 0 {name=l250 sel=true lab=sump}
C {lab_pin.sym} 3340 170 0 0 {name=l251 sel=true lab=outn}
C {lab_pin.sym} 3340 250 0 0 {name=l252 sel=true lab=sump}
C {lab_pin.sym} 3340 310 0 0 {name=l253 sel=true lab=outn}
C {lab_pin.sym} 3340 390 0 0 {name=l254 sel=true lab=sump}
C {lab_pin.sym} 3340 450 0 0 {name=l255 sel=true lab=outn}
C {lab_pin.sym} 3340 530 0 0 {name=l256 sel=true lab=sump}
C {lab_pin.sym} 3340 590 0 0 {name=l257 sel=true lab=outn}
C {lab_pin.sym} 3340 670 0 0 {name=l258 sel=true lab=sump}
C {lab_pin.sym} 3340 730 0 0 {name=l259 sel=true lab=outn}
C {lab_pin.sym} 3340 810 0 0 {name=l260 sel=true lab=sump}
C {lab_pin.sym} 3340 870 0 0 {name=l261 sel=true lab=outn}
C {lab_pin.sym} 3340 950 0 0 {name=l262 sel=true lab=sump}
C {lab_pin.sym} 3340 1010 0 0 {name=l263 sel=true lab=outn}
C {lab_pin.sym} 3340 1090 0 0 {name=l264 sel=true lab=sump}
C {lab_pin.sym} 3340 1150 0 0 {name=l265 sel=true lab=outn}
C {lab_pin.sym} 3340 1230 0 0 {name=l266 sel=true lab=sump}
C {lab_pin.sym} 3340 1290 0 0 {name=l267 sel=true lab=outn}
C {lab_pin.sym} 3340 1370 0 0 {name=l268 sel=true lab=sump}
C {lab_pin.sym} 3340 1430 0 0 {name=l269 sel=true lab=outn}
C {lab_pin.sym} 3340 1510 0 0 {name=l270 sel=true lab=sump}
C {lab_pin.sym} 3340 1570 0 0 {name=l271 sel=true lab=outn}
C {lab_pin.sym} 3760 -30 0 0 {name=l272 sel=true lab=topn}
C {lab_pin.sym} 3760 30 0 0 {name=l273 sel=true lab=csbn}
C {lab_pin.sym} 3760 110 0 0 {name=l274 sel=true lab=topn}
C {lab_pin.sym} 3760 170 0 0 {name=l275 sel=true lab=csbn}
C {lab_pin.sym} 3760 250 0 0 {name=l276 sel=true lab=topn}
C {lab_pin.sym} 3760 310 0 0 {name=l277 sel=true lab=csbn}
C {lab_pin.sym} 3760 390 0 0 {name=l278 sel=true lab=topn}
C {lab_pin.sym} 3760 450 0 0 {name=l279 sel=true lab=csbn}
C {lab_pin.sym} 3760 530 0 0 {name=l280 sel=true lab=topn}
C {lab_pin.sym} 3760 590 0 0 {name=l281 sel=true lab=cdbn}
C {lab_pin.sym} 3760 670 0 0 {name=l282 sel=true lab=topn}
C {lab_pin.sym} 3760 730 0 0 {name=l283 sel=true lab=cdbn}
C {lab_pin.sym} 3760 810 0 0 {name=l284 sel=true lab=topn}
C {lab_pin.sym} 3760 870 0 0 {name=l285 sel=true lab=cdbn}
C {lab_pin.sym} 3760 950 0 0 {name=l286 sel=true lab=topn}
C {lab_pin.sym} 3760 1010 0 0 {name=l287 sel=true lab=cdbn}
C {lab_pin.sym} 3760 1090 0 0 {name=l288 sel=true lab=sumn}
C {lab_pin.sym} 3760 1150 0 0 {name=l289 sel=true lab=outp}
C {lab_pin.sym} 3760 1230 0 0 {name=l290 sel=true lab=sumn}
C {lab_pin.sym} 3760 1290 0 0 {name=l291 sel=true lab=outp}
C {lab_pin.sym} 3760 1370 0 0 {name=l292 sel=true lab=sumn}
C {lab_pin.sym} 3760 1430 0 0 {name=l293 sel=true lab=outp}
C {lab_pin.sym} 3760 1510 0 0 {name=l294 sel=true lab=sumn}
C {lab_pin.sym} 3760 1570 0 0 {name=l295 sel=true lab=outp}
C {lab_pin.sym} 4180 -30 0 0 {name=l296 sel=true lab=sumn}
C {lab_pin.sym} 4180 30 0 0 {name=l297 sel=true lab=outp}
C {lab_pin.sym} 4180 110 0 0 {name=l298 sel=true lab=sumn}
C {lab_pin.sym} 4180 170 0 0 {name=l299 sel=true lab=outp}
C {lab_pin.sym} 4180 250 0 0 {name=l300 sel=true lab=sumn}
C {lab_pin.sym} 4180 310 0 0 {name=l301 sel=true lab=outp}
C {lab_pin.sym} 4180 390 0 0 {name=l302 sel=true lab=sumn}
C {lab_pin.sym} 4180 450 0 0 {name=l303 sel=true lab=outp}
C {lab_pin.sym} 4180 530 0 0 {name=l304 sel=true lab=sumn}
C {lab_pin.sym} 4180 590 0 0 {name=l305 sel=true lab=outp}
C {lab_pin.sym} 4180 670 0 0 {name=l306 sel=true lab=sumn}
C {lab_pin.sym} 4180 730 0 0 {name=l307 sel=true lab=outp}
C {lab_pin.sym} 4180 810 0 0 {name=l308 sel=true lab=sumn}
C {lab_pin.sym} 4180 870 0 0 {name=l309 sel=true lab=outp}
C {lab_pin.sym} 4180 950 0 0 {name=l310 sel=true lab=sumn}
C {lab_pin.sym} 4180 1010 0 0 {name=l311 sel=true lab=outp}
C {lab_pin.sym} 4180 1090 0 0 {name=l312 sel=true lab=sumn}
C {lab_pin.sym} 4180 1150 0 0 {name=l313 sel=true lab=outp}
C {lab_pin.sym} 4180 1230 0 0 {name=l314 sel=true lab=sumn}
C {lab_pin.sym} 4180 1290 0 0 {name=l315 sel=true lab=outp}
C {lab_pin.sym} 4180 1370 0 0 {name=l316 sel=true lab=sumn}
C {lab_pin.sym} 4180 1430 0 0 {name=l317 sel=true lab=outp}
C {lab_pin.sym} 4180 1510 0 0 {name=l318 sel=true lab=sumn}
C {lab_pin.sym} 4180 1570 0 0 {name=l319 sel=true lab=outp}
C {lab_pin.sym} 4600 -30 0 0 {name=l320 sel=true lab=cmfb}
C {lab_pin.sym} 4600 30 0 0 {name=l321 sel=true lab=outp}
C {lab_pin.sym} 4600 110 0 0 {name=l322 sel=true lab=cmfb}
C {lab_pin.sym} 4600 170 0 0 {name=l323 sel=true lab=outn}
C {lab_pin.sym} 4600 250 0 0 {name=l324 sel=true lab=rp2pb}
C {lab_pin.sym} 4600 310 0 0 {name=l325 sel=true lab=rp2pt}
C {lab_pin.sym} 4600 390 0 0 {name=l326 sel=true lab=rp2nb}
C {lab_pin.sym} 4600 450 0 0 {name=l327 sel=true lab=rp2nt}
C {lab_pin.sym} 4600 530 0 0 {name=l328 sel=true lab=rp1pb}
C {lab_pin.sym} 4600 590 0 0 {name=l329 sel=true lab=rp1pt}
C {lab_pin.sym} 4600 670 0 0 {name=l330 sel=true lab=rp1nb}
C {lab_pin.sym} 4600 730 0 0 {name=l331 sel=true lab=rp1nt}
