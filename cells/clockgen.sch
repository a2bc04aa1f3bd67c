v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clockgen} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} 0 30 0 0 {name=p1 lab=vss}
C {iopin.sym} 0 60 0 0 {name=p2 lab=clk}
C {iopin.sym} 0 90 0 0 {name=p3 lab=chop_en}
C {iopin.sym} 0 120 0 0 {name=p4 lab=p1}
C {iopin.sym} 0 150 0 0 {name=p5 lab=p1b}
C {iopin.sym} 0 180 0 0 {name=p6 lab=p1d}
C {iopin.sym} 0 210 0 0 {name=p7 lab=p1db}
C {iopin.sym} 0 240 0 0 {name=p8 lab=p2}
C {iopin.sym} 0 270 0 0 {name=p9 lab=p2b}
C {iopin.sym} 0 300 0 0 {name=p10 lab=p2d}
C {iopin.sym} 0 330 0 0 {name=p11 lab=p2db}
C {iopin.sym} 0 360 0 0 {name=p12 lab=ch0}
C {iopin.sym} 0 420 0 0 {name=p14 lab=ch0d}
C {iopin.sym} 0 450 0 0 {name=p15 lab=ch0db}
C {iopin.sym} 0 480 0 0 {name=p16 lab=ch1}
C {iopin.sym} 0 540 0 0 {name=p18 lab=ch1d}
C {iopin.sym} 0 570 0 0 {name=p19 lab=ch1db}
C {iopin.sym} 0 600 0 0 {name=p20 lab=latch}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {inverted clock for the latches} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=M7 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {clocked inverter} 460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=M8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {clocked inverter} 460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 0 0 {name=M9 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives two delay stages} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M11 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak keeper, loses to the input} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=M13 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {slave transmission gate} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 980 0 0 {name=M15 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives the state flop clock} 460 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=M17 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak keeper, loses to the gate} 460 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1260 0 0 {name=M22 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {clocked NAND} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M23 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {clocked NAND} 460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1540 0 0 {name=M24 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {clocked NAND} 460 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=M25 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {overrides the slave keeper} 880 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 140 0 0 {name=M27 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak keeper, loses to the input} 880 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 280 0 0 {name=M29 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {slave transmission gate} 880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 420 0 0 {name=M31 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives two delay stages} 880 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 560 0 0 {name=M33 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak keeper, loses to the gate} 880 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 700 0 0 {name=M35 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {sets the late edge of ch0} 880 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 840 0 0 {name=M37 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.1 pF in about 1 ns} 880 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1120 0 0 {name=M41 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {sets the late edge of ch0d} 880 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1260 0 0 {name=M43 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.1 pF in about 1 ns} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1400 0 0 {name=M45 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.1 pF in about 1 ns} 880 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1540 0 0 {name=M47 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {sets the late edge of ch1} 880 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M49 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.1 pF in about 1 ns} 1300 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 280 0 0 {name=M53 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {sets the late edge of ch1d} 1300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 420 0 0 {name=M55 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.1 pF in about 1 ns} 1300 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 560 0 0 {name=M57 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.1 pF in about 1 ns} 1300 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 700 0 0 {name=M59 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {sets the late edge of p1} 1300 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 840 0 0 {name=M61 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 1300 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 980 0 0 {name=M63 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 1300 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1120 0 0 {name=M65 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {sets the late edge of p1d} 1300 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1260 0 0 {name=M67 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 1300 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1400 0 0 {name=M69 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 1300 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1540 0 0 {name=M71 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {sets the late edge of p2} 1300 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 0 0 0 {name=M73 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 1720 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 140 0 0 {name=M75 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 1720 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 280 0 0 {name=M77 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {sets the late edge of p2d} 1720 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 420 0 0 {name=M79 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 1720 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 560 0 0 {name=M81 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 1720 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 700 0 0 {name=M85 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {sets the late rise of latch} 1720 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 840 0 0 {name=M86 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {NAND series device} 1720 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 980 0 0 {name=M87 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives the comparator clock} 1720 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=M2 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {inverted clock for the latches} 2140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 280 0 0 {name=M5 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {clocked inverter} 2140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 420 0 0 {name=M6 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {clocked inverter} 2140 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 560 0 0 {name=M10 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives two delay stages} 2140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 700 0 0 {name=M12 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper, loses to the input} 2140 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 840 0 0 {name=M14 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {slave transmission gate} 2140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 980 0 0 {name=M16 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the state flop clock} 2140 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1120 0 0 {name=M18 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper, loses to the gate} 2140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1260 0 0 {name=M19 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {clocked NAND} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1400 0 0 {name=M20 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {clocked NAND} 2140 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1540 0 0 {name=M21 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {clocked NAND} 2140 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M26 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {overrides the slave keeper} 2560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 140 0 0 {name=M28 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper, loses to the input} 2560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 280 0 0 {name=M30 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {slave transmission gate} 2560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 420 0 0 {name=M32 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives two delay stages} 2560 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 560 0 0 {name=M34 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper, loses to the gate} 2560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 700 0 0 {name=M36 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {fast open edge} 2560 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 840 0 0 {name=M38 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.1 pF in about 1 ns} 2560 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1120 0 0 {name=M42 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {opens 3 ns late} 2560 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1260 0 0 {name=M44 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.1 pF in about 1 ns} 2560 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1400 0 0 {name=M46 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.1 pF in about 1 ns} 2560 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1540 0 0 {name=M48 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {fast open edge} 2560 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 0 0 0 {name=M50 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.1 pF in about 1 ns} 2980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 280 0 0 {name=M54 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {opens 3 ns late} 2980 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 420 0 0 {name=M56 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.1 pF in about 1 ns} 2980 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 560 0 0 {name=M58 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.1 pF in about 1 ns} 2980 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 700 0 0 {name=M60 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {fast open edge} 2980 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 840 0 0 {name=M62 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 2980 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 980 0 0 {name=M64 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 2980 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 1120 0 0 {name=M66 L=0.22 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {opens 3 ns late} 2980 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 1260 0 0 {name=M68 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 2980 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 1400 0 0 {name=M70 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 2980 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 1540 0 0 {name=M72 L=0.22 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {opens 3 ns late} 2980 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 0 0 0 {name=M74 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 3400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 140 0 0 {name=M76 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 3400 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 280 0 0 {name=M78 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {fast open edge} 3400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 420 0 0 {name=M80 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 3400 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 560 0 0 {name=M82 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives 0.3 pF in about 1 ns} 3400 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 700 0 0 {name=M83 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch falls at once} 3400 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 840 0 0 {name=M84 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch falls at once} 3400 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3340 980 0 0 {name=M88 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the comparator clock} 3400 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 0 0 0 {name=C1 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
T {late edge of ch0, with the L=4 nmos} 3820 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 140 0 0 {name=C2 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
T {late edge of ch0d, with the L=4 nmos} 3820 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 280 0 0 {name=C3 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
T {late edge of ch1, with the L=4 nmos} 3820 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 420 0 0 {name=C4 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
T {late edge of ch1d, with the L=4 nmos} 3820 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 560 0 0 {name=C5 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {late edge of p1, with the L=4 nmos} 3820 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 700 0 0 {name=C6 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {late edge of p1d, with the L=4 nmos} 3820 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 840 0 0 {name=C7 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {late edge of p2, with the L=4 nmos} 3820 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 980 0 0 {name=C8 model=cap_mim_m3_1 W=10.2 L=10.2 MF=1 spiceprefix=X}
T {late edge of p2d, with the L=4 nmos} 3820 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 1120 0 0 {name=C9 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
T {late rise of latch, with the L=4 nmos} 3820 1100 0 0 0.2 0.2 {}
C {capa.sym} 4180 0 0 0 {name=Cw1 m=1 value=30f}
T {estimated wire load} 4240 -20 0 0 0.2 0.2 {}
C {capa.sym} 4180 140 0 0 {name=Cw2 m=1 value=30f}
T {estimated wire load} 4240 120 0 0 0.2 0.2 {}
C {capa.sym} 4180 280 0 0 {name=Cw3 m=1 value=30f}
T {estimated wire load} 4240 260 0 0 0.2 0.2 {}
C {capa.sym} 4180 420 0 0 {name=Cw4 m=1 value=30f}
T {estimated wire load} 4240 400 0 0 0.2 0.2 {}
C {capa.sym} 4180 560 0 0 {name=Cw5 m=1 value=30f}
T {estimated wire load} 4240 540 0 0 0.2 0.2 {}
C {capa.sym} 4180 700 0 0 {name=Cw6 m=1 value=30f}
T {estimated wire load} 4240 680 0 0 0.2 0.2 {}
C {capa.sym} 4180 840 0 0 {name=Cw7 m=1 value=30f}
T {estimated wire load} 4240 820 0 0 0.2 0.2 {}
C {capa.sym} 4180 980 0 0 {name=Cw8 m=1 value=30f}
T {estimated wire load} 4240 960 0 0 0.2 0.2 {}
C {capa.sym} 4180 1120 0 0 {name=Cw9 m=1 value=15f}
T {estimated wire load} 4240 1100 0 0 0.2 0.2 {}
C {capa.sym} 4180 1400 0 0 {name=Cw11 m=1 value=15f}
T {estimated wire load} 4240 1380 0 0 0.2 0.2 {}
C {capa.sym} 4180 1540 0 0 {name=Cw12 m=1 value=15f}
T {estimated wire load} 4240 1520 0 0 0.2 0.2 {}
C {capa.sym} 4600 0 0 0 {name=Cw13 m=1 value=15f}
T {estimated wire load} 4660 -20 0 0 0.2 0.2 {}
C {capa.sym} 4600 280 0 0 {name=Cw15 m=1 value=15f}
T {estimated wire load} 4660 260 0 0 0.2 0.2 {}
C {capa.sym} 4600 420 0 0 {name=Cw16 m=1 value=15f}
T {estimated wire load} 4660 400 0 0 0.2 0.2 {}
C {capa.sym} 4600 560 0 0 {name=Cw17 m=1 value=15f}
T {estimated wire load} 4660 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l0 sel=true lab=clk_inv}
C {lab_pin.sym} 380 0 0 1 {name=l1 sel=true lab=clk}
C {lab_pin.sym} 420 30 0 0 {name=l2 sel=true lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l3 sel=true lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l8 sel=true lab=q_inv}
C {lab_pin.sym} 380 280 0 1 {name=l9 sel=true lab=clk}
C {lab_pin.sym} 420 310 0 0 {name=l10 sel=true lab=div_down}
C {lab_pin.sym} 420 280 0 0 {name=l11 sel=true lab=vss}
C {lab_pin.sym} 420 390 0 0 {name=l12 sel=true lab=div_down}
C {lab_pin.sym} 380 420 0 1 {name=l13 sel=true lab=r_inv}
C {lab_pin.sym} 420 450 0 0 {name=l14 sel=true lab=vss}
C {lab_pin.sym} 420 420 0 0 {name=l15 sel=true lab=vss}
C {lab_pin.sym} 420 530 0 0 {name=l16 sel=true lab=q}
C {lab_pin.sym} 380 560 0 1 {name=l17 sel=true lab=q_inv}
C {lab_pin.sym} 420 590 0 0 {name=l18 sel=true lab=vss}
C {lab_pin.sym} 420 560 0 0 {name=l19 sel=true lab=vss}
C {lab_pin.sym} 420 670 0 0 {name=l20 sel=true lab=q_inv}
C {lab_pin.sym} 380 700 0 1 {name=l21 sel=true lab=q}
C {lab_pin.sym} 420 730 0 0 {name=l22 sel=true lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l23 sel=true lab=vss}
C {lab_pin.sym} 420 810 0 0 {name=l24 sel=true lab=r}
C {lab_pin.sym} 380 840 0 1 {name=l25 sel=true lab=clk_inv}
C {lab_pin.sym} 420 870 0 0 {name=l26 sel=true lab=q}
C {lab_pin.sym} 420 840 0 0 {name=l27 sel=true lab=vss}
C {lab_pin.sym} 420 950 0 0 {name=l28 sel=true lab=r_inv}
C {lab_pin.sym} 380 980 0 1 {name=l29 sel=true lab=r}
C {lab_pin.sym} 420 1010 0 0 {name=l30 sel=true lab=vss}
C {lab_pin.sym} 420 980 0 0 {name=l31 sel=true lab=vss}
C {lab_pin.sym} 420 1090 0 0 {name=l32 sel=true lab=r}
C {lab_pin.sym} 380 1120 0 1 {name=l33 sel=true lab=r_inv}
C {lab_pin.sym} 420 1150 0 0 {name=l34 sel=true lab=vss}
C {lab_pin.sym} 420 1120 0 0 {name=l35 sel=true lab=vss}
C {lab_pin.sym} 420 1230 0 0 {name=l36 sel=true lab=next_inv}
C {lab_pin.sym} 380 1260 0 1 {name=l37 sel=true lab=r_inv}
C {lab_pin.sym} 420 1290 0 0 {name=l38 sel=true lab=state_down}
C {lab_pin.sym} 420 1260 0 0 {name=l39 sel=true lab=vss}
C {lab_pin.sym} 420 1370 0 0 {name=l40 sel=true lab=state_down}
C {lab_pin.sym} 380 1400 0 1 {name=l41 sel=true lab=state_inv}
C {lab_pin.sym} 420 1430 0 0 {name=l42 sel=true lab=state_low}
C {lab_pin.sym} 420 1400 0 0 {name=l43 sel=true lab=vss}
C {lab_pin.sym} 420 1510 0 0 {name=l44 sel=true lab=state_low}
C {lab_pin.sym} 380 1540 0 1 {name=l45 sel=true lab=chop_en}
C {lab_pin.sym} 420 1570 0 0 {name=l46 sel=true lab=vss}
C {lab_pin.sym} 420 1540 0 0 {name=l47 sel=true lab=vss}
C {lab_pin.sym} 840 -30 0 0 {name=l48 sel=true lab=next}
C {lab_pin.sym} 800 0 0 1 {name=l49 sel=true lab=next_inv}
C {lab_pin.sym} 840 30 0 0 {name=l50 sel=true lab=vss}
C {lab_pin.sym} 840 0 0 0 {name=l51 sel=true lab=vss}
C {lab_pin.sym} 840 110 0 0 {name=l52 sel=true lab=next_inv}
C {lab_pin.sym} 800 140 0 1 {name=l53 sel=true lab=next}
C {lab_pin.sym} 840 170 0 0 {name=l54 sel=true lab=vss}
C {lab_pin.sym} 840 140 0 0 {name=l55 sel=true lab=vss}
C {lab_pin.sym} 840 250 0 0 {name=l56 sel=true lab=state}
C {lab_pin.sym} 800 280 0 1 {name=l57 sel=true lab=r}
C {lab_pin.sym} 840 310 0 0 {name=l58 sel=true lab=next}
C {lab_pin.sym} 840 280 0 0 {name=l59 sel=true lab=vss}
C {lab_pin.sym} 840 390 0 0 {name=l60 sel=true lab=state_inv}
C {lab_pin.sym} 800 420 0 1 {name=l61 sel=true lab=state}
C {lab_pin.sym} 840 450 0 0 {name=l62 sel=true lab=vss}
C {lab_pin.sym} 840 420 0 0 {name=l63 sel=true lab=vss}
C {lab_pin.sym} 840 530 0 0 {name=l64 sel=true lab=state}
C {lab_pin.sym} 800 560 0 1 {name=l65 sel=true lab=state_inv}
C {lab_pin.sym} 840 590 0 0 {name=l66 sel=true lab=vss}
C {lab_pin.sym} 840 560 0 0 {name=l67 sel=true lab=vss}
C {lab_pin.sym} 840 670 0 0 {name=l68 sel=true lab=ch0_slow}
C {lab_pin.sym} 800 700 0 1 {name=l69 sel=true lab=state_inv}
C {lab_pin.sym} 840 730 0 0 {name=l70 sel=true lab=vss}
C {lab_pin.sym} 840 700 0 0 {name=l71 sel=true lab=vss}
C {lab_pin.sym} 840 810 0 0 {name=l72 sel=true lab=ch0}
C {lab_pin.sym} 800 840 0 1 {name=l73 sel=true lab=ch0_slow}
C {lab_pin.sym} 840 870 0 0 {name=l74 sel=true lab=vss}
C {lab_pin.sym} 840 840 0 0 {name=l75 sel=true lab=vss}
C {lab_pin.sym} 840 1090 0 0 {name=l80 sel=true lab=ch0d_slow}
C {lab_pin.sym} 800 1120 0 1 {name=l81 sel=true lab=state_inv}
C {lab_pin.sym} 840 1150 0 0 {name=l82 sel=true lab=vss}
C {lab_pin.sym} 840 1120 0 0 {name=l83 sel=true lab=vss}
C {lab_pin.sym} 840 1230 0 0 {name=l84 sel=true lab=ch0d}
C {lab_pin.sym} 800 1260 0 1 {name=l85 sel=true lab=ch0d_slow}
C {lab_pin.sym} 840 1290 0 0 {name=l86 sel=true lab=vss}
C {lab_pin.sym} 840 1260 0 0 {name=l87 sel=true lab=vss}
C {lab_pin.sym} 840 1370 0 0 {name=l88 sel=true lab=ch0db}
C {lab_pin.sym} 800 1400 0 1 {name=l89 sel=true lab=ch0d}
C {lab_pin.sym} 840 1430 0 0 {name=l90 sel=true lab=vss}
C {lab_pin.sym} 840 1400 0 0 {name=l91 sel=true lab=vss}
C {lab_pin.sym} 840 1510 0 0 {name=l92 sel=true lab=ch1_slow}
C {lab_pin.sym} 800 1540 0 1 {name=l93 sel=true lab=state}
C {lab_pin.sym} 840 1570 0 0 {name=l94 sel=true lab=vss}
C {lab_pin.sym} 840 1540 0 0 {name=l95 sel=true lab=vss}
C {lab_pin.sym} 1260 -30 0 0 {name=l96 sel=true lab=ch1}
C {lab_pin.sym} 1220 0 0 1 {name=l97 sel=true lab=ch1_slow}
C {lab_pin.sym} 1260 30 0 0 {name=l98 sel=true lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l99 sel=true lab=vss}
C {lab_pin.sym} 1260 250 0 0 {name=l104 sel=true lab=ch1d_slow}
C {lab_pin.sym} 1220 280 0 1 {name=l105 sel=true lab=state}
C {lab_pin.sym} 1260 310 0 0 {name=l106 sel=true lab=vss}
C {lab_pin.sym} 1260 280 0 0 {name=l107 sel=true lab=vss}
C {lab_pin.sym} 1260 390 0 0 {name=l108 sel=true lab=ch1d}
C {lab_pin.sym} 1220 420 0 1 {name=l109 sel=true lab=ch1d_slow}
C {lab_pin.sym} 1260 450 0 0 {name=l110 sel=true lab=vss}
C {lab_pin.sym} 1260 420 0 0 {name=l111 sel=true lab=vss}
C {lab_pin.sym} 1260 530 0 0 {name=l112 sel=true lab=ch1db}
C {lab_pin.sym} 1220 560 0 1 {name=l113 sel=true lab=ch1d}
C {lab_pin.sym} 1260 590 0 0 {name=l114 sel=true lab=vss}
C {lab_pin.sym} 1260 560 0 0 {name=l115 sel=true lab=vss}
C {lab_pin.sym} 1260 670 0 0 {name=l116 sel=true lab=p1_slow}
C {lab_pin.sym} 1220 700 0 1 {name=l117 sel=true lab=q}
C {lab_pin.sym} 1260 730 0 0 {name=l118 sel=true lab=vss}
C {lab_pin.sym} 1260 700 0 0 {name=l119 sel=true lab=vss}
C {lab_pin.sym} 1260 810 0 0 {name=l120 sel=true lab=p1}
C {lab_pin.sym} 1220 840 0 1 {name=l121 sel=true lab=p1_slow}
C {lab_pin.sym} 1260 870 0 0 {name=l122 sel=true lab=vss}
C {lab_pin.sym} 1260 840 0 0 {name=l123 sel=true lab=vss}
C {lab_pin.sym} 1260 950 0 0 {name=l124 sel=true lab=p1b}
C {lab_pin.sym} 1220 980 0 1 {name=l125 sel=true lab=p1}
C {lab_pin.sym} 1260 1010 0 0 {name=l126 sel=true lab=vss}
C {lab_pin.sym} 1260 980 0 0 {name=l127 sel=true lab=vss}
C {lab_pin.sym} 1260 1090 0 0 {name=l128 sel=true lab=p1d_slow}
C {lab_pin.sym} 1220 1120 0 1 {name=l129 sel=true lab=q}
C {lab_pin.sym} 1260 1150 0 0 {name=l130 sel=true lab=vss}
C {lab_pin.sym} 1260 1120 0 0 {name=l131 sel=true lab=vss}
C {lab_pin.sym} 1260 1230 0 0 {name=l132 sel=true lab=p1d}
C {lab_pin.sym} 1220 1260 0 1 {name=l133 sel=true lab=p1d_slow}
C {lab_pin.sym} 1260 1290 0 0 {name=l134 sel=true lab=vss}
C {lab_pin.sym} 1260 1260 0 0 {name=l135 sel=true lab=vss}
C {lab_pin.sym} 1260 1370 0 0 {name=l136 sel=true lab=p1db}
C {lab_pin.sym} 1220 1400 0 1 {name=l137 sel=true lab=p1d}
C {lab_pin.sym} 1260 1430 0 0 {name=l138 sel=true lab=vss}
C {lab_pin.sym} 1260 1400 0 0 {name=l139 sel=true lab=vss}
C {lab_pin.sym} 1260 1510 0 0 {name=l140 sel=true lab=p2_slow}
C {lab_pin.sym} 1220 1540 0 1 {name=l141 sel=true lab=q_inv}
C {lab_pin.sym} 1260 1570 0 0 {name=l142 sel=true lab=vss}
C {lab_pin.sym} 1260 1540 0 0 {name=l143 sel=true lab=vss}
C {lab_pin.sym} 1680 -30 0 0 {name=l144 sel=true lab=p2}
C {lab_pin.sym} 1640 0 0 1 {name=l145 sel=true lab=p2_slow}
C {lab_pin.sym} 1680 30 0 0 {name=l146 sel=true lab=vss}
C {lab_pin.sym} 1680 0 0 0 {name=l147 sel=true lab=vss}
C {lab_pin.sym} 1680 110 0 0 {name=l148 sel=true lab=p2b}
C {lab_pin.sym} 1640 140 0 1 {name=l149 sel=true lab=p2}
C {lab_pin.sym} 1680 170 0 0 {name=l150 sel=true lab=vss}
C {lab_pin.sym} 1680 140 0 0 {name=l151 sel=true lab=vss}
C {lab_pin.sym} 1680 250 0 0 {name=l152 sel=true lab=p2d_slow}
C {lab_pin.sym} 1640 280 0 1 {name=l153 sel=true lab=q_inv}
C {lab_pin.sym} 1680 310 0 0 {name=l154 sel=true lab=vss}
C {lab_pin.sym} 1680 280 0 0 {name=l155 sel=true lab=vss}
C {lab_pin.sym} 1680 390 0 0 {name=l156 sel=true lab=p2d}
C {lab_pin.sym} 1640 420 0 1 {name=l157 sel=true lab=p2d_slow}
C {lab_pin.sym} 1680 450 0 0 {name=l158 sel=true lab=vss}
C {lab_pin.sym} 1680 420 0 0 {name=l159 sel=true lab=vss}
C {lab_pin.sym} 1680 530 0 0 {name=l160 sel=true lab=p2db}
C {lab_pin.sym} 1640 560 0 1 {name=l161 sel=true lab=p2d}
C {lab_pin.sym} 1680 590 0 0 {name=l162 sel=true lab=vss}
C {lab_pin.sym} 1680 560 0 0 {name=l163 sel=true lab=vss}
C {lab_pin.sym} 1680 670 0 0 {name=l164 sel=true lab=latch_slow}
C {lab_pin.sym} 1640 700 0 1 {name=l165 sel=true lab=r}
C {lab_pin.sym} 1680 730 0 0 {name=l166 sel=true lab=latch_low}
C {lab_pin.sym} 1680 700 0 0 {name=l167 sel=true lab=vss}
C {lab_pin.sym} 1680 810 0 0 {name=l168 sel=true lab=latch_low}
C {lab_pin.sym} 1640 840 0 1 {name=l169 sel=true lab=p1d}
C {lab_pin.sym} 1680 870 0 0 {name=l170 sel=true lab=vss}
C {lab_pin.sym} 1680 840 0 0 {name=l171 sel=true lab=vss}
C {lab_pin.sym} 1680 950 0 0 {name=l172 sel=true lab=latch}
C {lab_pin.sym} 1640 980 0 1 {name=l173 sel=true lab=latch_slow}
C {lab_pin.sym} 1680 1010 0 0 {name=l174 sel=true lab=vss}
C {lab_pin.sym} 1680 980 0 0 {name=l175 sel=true lab=vss}
C {lab_pin.sym} 2100 30 0 0 {name=l176 sel=true lab=clk_inv}
C {lab_pin.sym} 2060 0 0 1 {name=l177 sel=true lab=clk}
C {lab_pin.sym} 2100 -30 0 0 {name=l178 sel=true lab=vdd}
C {lab_pin.sym} 2100 0 0 0 {name=l179 sel=true lab=vdd}
C {lab_pin.sym} 2100 310 0 0 {name=l184 sel=true lab=div_up}
C {lab_pin.sym} 2060 280 0 1 {name=l185 sel=true lab=r_inv}
C {lab_pin.sym} 2100 250 0 0 {name=l186 sel=true lab=vdd}
C {lab_pin.sym} 2100 280 0 0 {name=l187 sel=true lab=vdd}
C {lab_pin.sym} 2100 450 0 0 {name=l188 sel=true lab=q_inv}
C {lab_pin.sym} 2060 420 0 1 {name=l189 sel=true lab=clk_inv}
C {lab_pin.sym} 2100 390 0 0 {name=l190 sel=true lab=div_up}
C {lab_pin.sym} 2100 420 0 0 {name=l191 sel=true lab=vdd}
C {lab_pin.sym} 2100 590 0 0 {name=l192 sel=true lab=q}
C {lab_pin.sym} 2060 560 0 1 {name=l193 sel=true lab=q_inv}
C {lab_pin.sym} 2100 530 0 0 {name=l194 sel=true lab=vdd}
C {lab_pin.sym} 2100 560 0 0 {name=l195 sel=true lab=vdd}
C {lab_pin.sym} 2100 730 0 0 {name=l196 sel=true lab=q_inv}
C {lab_pin.sym} 2060 700 0 1 {name=l197 sel=true lab=q}
C {lab_pin.sym} 2100 670 0 0 {name=l198 sel=true lab=vdd}
C {lab_pin.sym} 2100 700 0 0 {name=l199 sel=true lab=vdd}
C {lab_pin.sym} 2100 870 0 0 {name=l200 sel=true lab=r}
C {lab_pin.sym} 2060 840 0 1 {name=l201 sel=true lab=clk}
C {lab_pin.sym} 2100 810 0 0 {name=l202 sel=true lab=q}
C {lab_pin.sym} 2100 840 0 0 {name=l203 sel=true lab=vdd}
C {lab_pin.sym} 2100 1010 0 0 {name=l204 sel=true lab=r_inv}
C {lab_pin.sym} 2060 980 0 1 {name=l205 sel=true lab=r}
C {lab_pin.sym} 2100 950 0 0 {name=l206 sel=true lab=vdd}
C {lab_pin.sym} 2100 980 0 0 {name=l207 sel=true lab=vdd}
C {lab_pin.sym} 2100 1150 0 0 {name=l208 sel=true lab=r}
C {lab_pin.sym} 2060 1120 0 1 {name=l209 sel=true lab=r_inv}
C {lab_pin.sym} 2100 1090 0 0 {name=l210 sel=true lab=vdd}
C {lab_pin.sym} 2100 1120 0 0 {name=l211 sel=true lab=vdd}
C {lab_pin.sym} 2100 1290 0 0 {name=l212 sel=true lab=state_up}
C {lab_pin.sym} 2060 1260 0 1 {name=l213 sel=true lab=r}
C {lab_pin.sym} 2100 1230 0 0 {name=l214 sel=true lab=vdd}
C {lab_pin.sym} 2100 1260 0 0 {name=l215 sel=true lab=vdd}
C {lab_pin.sym} 2100 1430 0 0 {name=l216 sel=true lab=next_inv}
C {lab_pin.sym} 2060 1400 0 1 {name=l217 sel=true lab=state_inv}
C {lab_pin.sym} 2100 1370 0 0 {name=l218 sel=true lab=state_up}
C {lab_pin.sym} 2100 1400 0 0 {name=l219 sel=true lab=vdd}
C {lab_pin.sym} 2100 1570 0 0 {name=l220 sel=true lab=next_inv}
C {lab_pin.sym} 2060 1540 0 1 {name=l221 sel=true lab=chop_en}
C {lab_pin.sym} 2100 1510 0 0 {name=l222 sel=true lab=state_up}
C {lab_pin.sym} 2100 1540 0 0 {name=l223 sel=true lab=vdd}
C {lab_pin.sym} 2520 30 0 0 {name=l224 sel=true lab=next}
C {lab_pin.sym} 2480 0 0 1 {name=l225 sel=true lab=next_inv}
C {lab_pin.sym} 2520 -30 0 0 {name=l226 sel=true lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l227 sel=true lab=vdd}
C {lab_pin.sym} 2520 170 0 0 {name=l228 sel=true lab=next_inv}
C {lab_pin.sym} 2480 140 0 1 {name=l229 sel=true lab=next}
C {lab_pin.sym} 2520 110 0 0 {name=l230 sel=true lab=vdd}
C {lab_pin.sym} 2520 140 0 0 {name=l231 sel=true lab=vdd}
C {lab_pin.sym} 2520 310 0 0 {name=l232 sel=true lab=state}
C {lab_pin.sym} 2480 280 0 1 {name=l233 sel=true lab=r_inv}
C {lab_pin.sym} 2520 250 0 0 {name=l234 sel=true lab=next}
C {lab_pin.sym} 2520 280 0 0 {name=l235 sel=true lab=vdd}
C {lab_pin.sym} 2520 450 0 0 {name=l236 sel=true lab=state_inv}
C {lab_pin.sym} 2480 420 0 1 {name=l237 sel=true lab=state}
C {lab_pin.sym} 2520 390 0 0 {name=l238 sel=true lab=vdd}
C {lab_pin.sym} 2520 420 0 0 {name=l239 sel=true lab=vdd}
C {lab_pin.sym} 2520 590 0 0 {name=l240 sel=true lab=state}
C {lab_pin.sym} 2480 560 0 1 {name=l241 sel=true lab=state_inv}
C {lab_pin.sym} 2520 530 0 0 {name=l242 sel=true lab=vdd}
C {lab_pin.sym} 2520 560 0 0 {name=l243 sel=true lab=vdd}
C {lab_pin.sym} 2520 730 0 0 {name=l244 sel=true lab=ch0_slow}
C {lab_pin.sym} 2480 700 0 1 {name=l245 sel=true lab=state_inv}
C {lab_pin.sym} 2520 670 0 0 {name=l246 sel=true lab=vdd}
C {lab_pin.sym} 2520 700 0 0 {name=l247 sel=true lab=vdd}
C {lab_pin.sym} 2520 870 0 0 {name=l248 sel=true lab=ch0}
C {lab_pin.sym} 2480 840 0 1 {name=l249 sel=true lab=ch0_slow}
C {lab_pin.sym} 2520 810 0 0 {name=l250 sel=true lab=vdd}
C {lab_pin.sym} 2520 840 0 0 {name=l251 sel=true lab=vdd}
C {lab_pin.sym} 2520 1150 0 0 {name=l256 sel=true lab=ch0d_slow}
C {lab_pin.sym} 2480 1120 0 1 {name=l257 sel=true lab=state_inv}
C {lab_pin.sym} 2520 1090 0 0 {name=l258 sel=true lab=vdd}
C {lab_pin.sym} 2520 1120 0 0 {name=l259 sel=true lab=vdd}
C {lab_pin.sym} 2520 1290 0 0 {name=l260 sel=true lab=ch0d}
C {lab_pin.sym} 2480 1260 0 1 {name=l261 sel=true lab=ch0d_slow}
C {lab_pin.sym} 2520 1230 0 0 {name=l262 sel=true lab=vdd}
C {lab_pin.sym} 2520 1260 0 0 {name=l263 sel=true lab=vdd}
C {lab_pin.sym} 2520 1430 0 0 {name=l264 sel=true lab=ch0db}
C {lab_pin.sym} 2480 1400 0 1 {name=l265 sel=true lab=ch0d}
C {lab_pin.sym} 2520 1370 0 0 {name=l266 sel=true lab=vdd}
C {lab_pin.sym} 2520 1400 0 0 {name=l267 sel=true lab=vdd}
C {lab_pin.sym} 2520 1570 0 0 {name=l268 sel=true lab=ch1_slow}
C {lab_pin.sym} 2480 1540 0 1 {name=l269 sel=true lab=state}
C {lab_pin.sym} 2520 1510 0 0 {name=l270 sel=true lab=vdd}
C {lab_pin.sym} 2520 1540 0 0 {name=l271 sel=true lab=vdd}
C {lab_pin.sym} 2940 30 0 0 {name=l272 sel=true lab=ch1}
C {lab_pin.sym} 2900 0 0 1 {name=l273 sel=true lab=ch1_slow}
C {lab_pin.sym} 2940 -30 0 0 {name=l274 sel=true lab=vdd}
C {lab_pin.sym} 2940 0 0 0 {name=l275 sel=true lab=vdd}
C {lab_pin.sym} 2940 310 0 0 {name=l280 sel=true lab=ch1d_slow}
C {lab_pin.sym} 2900 280 0 1 {name=l281 sel=true lab=state}
C {lab_pin.sym} 2940 250 0 0 {name=l282 sel=true lab=vdd}
C {lab_pin.sym} 2940 280 0 0 {name=l283 sel=true lab=vdd}
C {lab_pin.sym} 2940 450 0 0 {name=l284 sel=true lab=ch1d}
C {lab_pin.sym} 2900 420 0 1 {name=l285 sel=true lab=ch1d_slow}
C {lab_pin.sym} 2940 390 0 0 {name=l286 sel=true lab=vdd}
C {lab_pin.sym} 2940 420 0 0 {name=l287 sel=true lab=vdd}
C {lab_pin.sym} 2940 590 0 0 {name=l288 sel=true lab=ch1db}
C {lab_pin.sym} 2900 560 0 1 {name=l289 sel=true lab=ch1d}
C {lab_pin.sym} 2940 530 0 0 {name=l290 sel=true lab=vdd}
C {lab_pin.sym} 2940 560 0 0 {name=l291 sel=true lab=vdd}
C {lab_pin.sym} 2940 730 0 0 {name=l292 sel=true lab=p1_slow}
C {lab_pin.sym} 2900 700 0 1 {name=l293 sel=true lab=q}
C {lab_pin.sym} 2940 670 0 0 {name=l294 sel=true lab=vdd}
C {lab_pin.sym} 2940 700 0 0 {name=l295 sel=true lab=vdd}
C {lab_pin.sym} 2940 870 0 0 {name=l296 sel=true lab=p1}
C {lab_pin.sym} 2900 840 0 1 {name=l297 sel=true lab=p1_slow}
C {lab_pin.sym} 2940 810 0 0 {name=l298 sel=true lab=vdd}
C {lab_pin.sym} 2940 840 0 0 {name=l299 sel=true lab=vdd}
C {lab_pin.sym} 2940 1010 0 0 {name=l300 sel=true lab=p1b}
C {lab_pin.sym} 2900 980 0 1 {name=l301 sel=true lab=p1}
C {lab_pin.sym} 2940 950 0 0 {name=l302 sel=true lab=vdd}
C {lab_pin.sym} 2940 980 0 0 {name=l303 sel=true lab=vdd}
C {lab_pin.sym} 2940 1150 0 0 {name=l304 sel=true lab=p1d_slow}
C {lab_pin.sym} 2900 1120 0 1 {name=l305 sel=true lab=q}
C {lab_pin.sym} 2940 1090 0 0 {name=l306 sel=true lab=vdd}
C {lab_pin.sym} 2940 1120 0 0 {name=l307 sel=true lab=vdd}
C {lab_pin.sym} 2940 1290 0 0 {name=l308 sel=true lab=p1d}
C {lab_pin.sym} 2900 1260 0 1 {name=l309 sel=true lab=p1d_slow}
C {lab_pin.sym} 2940 1230 0 0 {name=l310 sel=true lab=vdd}
C {lab_pin.sym} 2940 1260 0 0 {name=l311 sel=true lab=vdd}
C {lab_pin.sym} 2940 1430 0 0 {name=l312 sel=true lab=p1db}
C {lab_pin.sym} 2900 1400 0 1 {name=l313 sel=true lab=p1d}
C {lab_pin.sym} 2940 1370 0 0 {name=l314 sel=true lab=vdd}
C {lab_pin.sym} 2940 1400 0 0 {name=l315 sel=true lab=vdd}
C {lab_pin.sym} 2940 1570 0 0 {name=l316 sel=true lab=p2_slow}
C {lab_pin.sym} 2900 1540 0 1 {name=l317 sel=true lab=q_inv}
C {lab_pin.sym} 2940 1510 0 0 {name=l318 sel=true lab=vdd}
C {lab_pin.sym} 2940 1540 0 0 {name=l319 sel=true lab=vdd}
C {lab_pin.sym} 3360 30 0 0 {name=l320 sel=true lab=p2}
C {lab_pin.sym} 3320 0 0 1 {name=l321 sel=true lab=p2_slow}
C {lab_pin.sym} 3360 -30 0 0 {name=l322 sel=true lab=vdd}
C {lab_pin.sym} 3360 0 0 0 {name=l323 sel=true lab=vdd}
C {lab_pin.sym} 3360 170 0 0 {name=l324 sel=true lab=p2b}
C {lab_pin.sym} 3320 140 0 1 {name=l325 sel=true lab=p2}
C {lab_pin.sym} 3360 110 0 0 {name=l326 sel=true lab=vdd}
C {lab_pin.sym} 3360 140 0 0 {name=l327 sel=true lab=vdd}
C {lab_pin.sym} 3360 310 0 0 {name=l328 sel=true lab=p2d_slow}
C {lab_pin.sym} 3320 280 0 1 {name=l329 sel=true lab=q_inv}
C {lab_pin.sym} 3360 250 0 0 {name=l330 sel=true lab=vdd}
C {lab_pin.sym} 3360 280 0 0 {name=l331 sel=true lab=vdd}
C {lab_pin.sym} 3360 450 0 0 {name=l332 sel=true lab=p2d}
C {lab_pin.sym} 3320 420 0 1 {name=l333 sel=true lab=p2d_slow}
C {lab_pin.sym} 3360 390 0 0 {name=l334 sel=true lab=vdd}
C {lab_pin.sym} 3360 420 0 0 {name=l335 sel=true lab=vdd}
C {lab_pin.sym} 3360 590 0 0 {name=l336 sel=true lab=p2db}
C {lab_pin.sym} 3320 560 0 1 {name=l337 sel=true lab=p2d}
C {lab_pin.sym} 3360 530 0 0 {name=l338 sel=true lab=vdd}
C {lab_pin.sym} 3360 560 0 0 {name=l339 sel=true lab=vdd}
C {lab_pin.sym} 3360 730 0 0 {name=l340 sel=true lab=latch_slow}
C {lab_pin.sym} 3320 700 0 1 {name=l341 sel=true lab=r}
C {lab_pin.sym} 3360 670 0 0 {name=l342 sel=true lab=vdd}
C {lab_pin.sym} 3360 700 0 0 {name=l343 sel=true lab=vdd}
C {lab_pin.sym} 3360 870 0 0 {name=l344 sel=true lab=latch_slow}
C {lab_pin.sym} 3320 840 0 1 {name=l345 sel=true lab=p1d}
C {lab_pin.sym} 3360 810 0 0 {name=l346 sel=true lab=vdd}
C {lab_pin.sym} 3360 840 0 0 {name=l347 sel=true lab=vdd}
C {lab_pin.sym} 3360 1010 0 0 {name=l348 sel=true lab=latch}
C {lab_pin.sym} 3320 980 0 1 {name=l349 sel=true lab=latch_slow}
C {lab_pin.sym} 3360 950 0 0 {name=l350 sel=true lab=vdd}
C {lab_pin.sym} 3360 980 0 0 {name=l351 sel=true lab=vdd}
C {lab_pin.sym} 3760 -30 0 0 {name=l352 sel=true lab=ch0_slow}
C {lab_pin.sym} 3760 30 0 0 {name=l353 sel=true lab=vss}
C {lab_pin.sym} 3760 110 0 0 {name=l354 sel=true lab=ch0d_slow}
C {lab_pin.sym} 3760 170 0 0 {name=l355 sel=true lab=vss}
C {lab_pin.sym} 3760 250 0 0 {name=l356 sel=true lab=ch1_slow}
C {lab_pin.sym} 3760 310 0 0 {name=l357 sel=true lab=vss}
C {lab_pin.sym} 3760 390 0 0 {name=l358 sel=true lab=ch1d_slow}
C {lab_pin.sym} 3760 450 0 0 {name=l359 sel=true lab=vss}
C {lab_pin.sym} 3760 530 0 0 {name=l360 sel=true lab=p1_slow}
C {lab_pin.sym} 3760 590 0 0 {name=l361 sel=true lab=vss}
C {lab_pin.sym} 3760 670 0 0 {name=l362 sel=true lab=p1d_slow}
C {lab_pin.sym} 3760 730 0 0 {name=l363 sel=true lab=vss}
C {lab_pin.sym} 3760 810 0 0 {name=l364 sel=true lab=p2_slow}
C {lab_pin.sym} 3760 870 0 0 {name=l365 sel=true lab=vss}
C {lab_pin.sym} 3760 950 0 0 {name=l366 sel=true lab=p2d_slow}
C {lab_pin.sym} 3760 1010 0 0 {name=l367 sel=true lab=vss}
C {lab_pin.sym} 3760 1090 0 0 {name=l368 sel=true lab=latch_slow}
C {lab_pin.sym} 3760 1150 0 0 {name=l369 sel=true lab=vss}
C {lab_pin.sym} 4180 -30 0 0 {name=l370 sel=true lab=p1}
C {lab_pin.sym} 4180 30 0 0 {name=l371 sel=true lab=vss}
C {lab_pin.sym} 4180 110 0 0 {name=l372 sel=true lab=p1b}
C {lab_pin.sym} 4180 170 0 0 {name=l373 sel=true lab=vss}
C {lab_pin.sym} 4180 250 0 0 {name=l374 sel=true lab=p1d}
C {lab_pin.sym} 4180 310 0 0 {name=l375 sel=true lab=vss}
C {lab_pin.sym} 4180 390 0 0 {name=l376 sel=true lab=p1db}
C {lab_pin.sym} 4180 450 0 0 {name=l377 sel=true lab=vss}
C {lab_pin.sym} 4180 530 0 0 {name=l378 sel=true lab=p2}
C {lab_pin.sym} 4180 590 0 0 {name=l379 sel=true lab=vss}
C {lab_pin.sym} 4180 670 0 0 {name=l380 sel=true lab=p2b}
C {lab_pin.sym} 4180 730 0 0 {name=l381 sel=true lab=vss}
C {lab_pin.sym} 4180 810 0 0 {name=l382 sel=true lab=p2d}
C {lab_pin.sym} 4180 870 0 0 {name=l383 sel=true lab=vss}
C {lab_pin.sym} 4180 950 0 0 {name=l384 sel=true lab=p2db}
C {lab_pin.sym} 4180 1010 0 0 {name=l385 sel=true lab=vss}
C {lab_pin.sym} 4180 1090 0 0 {name=l386 sel=true lab=ch0}
C {lab_pin.sym} 4180 1150 0 0 {name=l387 sel=true lab=vss}
C {lab_pin.sym} 4180 1370 0 0 {name=l390 sel=true lab=ch0d}
C {lab_pin.sym} 4180 1430 0 0 {name=l391 sel=true lab=vss}
C {lab_pin.sym} 4180 1510 0 0 {name=l392 sel=true lab=ch0db}
C {lab_pin.sym} 4180 1570 0 0 {name=l393 sel=true lab=vss}
C {lab_pin.sym} 4600 -30 0 0 {name=l394 sel=true lab=ch1}
C {lab_pin.sym} 4600 30 0 0 {name=l395 sel=true lab=vss}
C {lab_pin.sym} 4600 250 0 0 {name=l398 sel=true lab=ch1d}
C {lab_pin.sym} 4600 310 0 0 {name=l399 sel=true lab=vss}
C {lab_pin.sym} 4600 390 0 0 {name=l400 sel=true lab=ch1db}
C {lab_pin.sym} 4600 450 0 0 {name=l401 sel=true lab=vss}
C {lab_pin.sym} 4600 530 0 0 {name=l402 sel=true lab=latch}
C {lab_pin.sym} 4600 590 0 0 {name=l403 sel=true lab=vss}
