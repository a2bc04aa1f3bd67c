v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 420 {}
L 4 80 420 -80 420 {}
L 4 -80 420 -80 -20 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 425 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 7 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=inout}
L 7 -100 40 -80 40 {}
T {clk} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=chop_en dir=inout}
L 7 -100 60 -80 60 {}
T {chop_en} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=p1 dir=inout}
L 7 -100 80 -80 80 {}
T {p1} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=p1b dir=inout}
L 7 -100 100 -80 100 {}
T {p1b} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=p1d dir=inout}
L 7 -100 120 -80 120 {}
T {p1d} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=p1db dir=inout}
L 7 -100 140 -80 140 {}
T {p1db} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=p2 dir=inout}
L 7 -100 160 -80 160 {}
T {p2} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=p2b dir=inout}
L 7 -100 180 -80 180 {}
T {p2b} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=p2d dir=inout}
L 7 -100 200 -80 200 {}
T {p2d} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=p2db dir=inout}
L 7 -100 220 -80 220 {}
T {p2db} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=ch0 dir=inout}
L 7 -100 240 -80 240 {}
T {ch0} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=ch0d dir=inout}
L 7 -100 280 -80 280 {}
T {ch0d} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=ch0db dir=inout}
L 7 -100 300 -80 300 {}
T {ch0db} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=ch1 dir=inout}
L 7 -100 320 -80 320 {}
T {ch1} -75 314 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=ch1d dir=inout}
L 7 -100 360 -80 360 {}
T {ch1d} -75 354 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=ch1db dir=inout}
L 7 -100 380 -80 380 {}
T {ch1db} -75 374 0 0 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=latch dir=inout}
L 7 -100 400 -80 400 {}
T {latch} -75 394 0 0 0.15 0.15 {}
