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
L 4 80 -20 80 340 {}
L 4 80 340 -80 340 {}
L 4 -80 340 -80 -20 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 345 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 7 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=inout}
L 7 -100 40 -80 40 {}
T {inp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=inn dir=inout}
L 7 -100 60 -80 60 {}
T {inn} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=outp dir=inout}
L 7 -100 80 -80 80 {}
T {outp} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=outn dir=inout}
L 7 -100 100 -80 100 {}
T {outn} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=cmfb dir=inout}
L 7 -100 120 -80 120 {}
T {cmfb} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vbn dir=inout}
L 7 -100 140 -80 140 {}
T {vbn} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vbp dir=inout}
L 7 -100 160 -80 160 {}
T {vbp} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vbcn dir=inout}
L 7 -100 180 -80 180 {}
T {vbcn} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vbcp dir=inout}
L 7 -100 200 -80 200 {}
T {vbcp} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=ch0 dir=inout}
L 7 -100 220 -80 220 {}
T {ch0} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=ch0d dir=inout}
L 7 -100 240 -80 240 {}
T {ch0d} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=ch0db dir=inout}
L 7 -100 260 -80 260 {}
T {ch0db} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=ch1 dir=inout}
L 7 -100 280 -80 280 {}
T {ch1} -75 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=ch1d dir=inout}
L 7 -100 300 -80 300 {}
T {ch1d} -75 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=ch1db dir=inout}
L 7 -100 320 -80 320 {}
T {ch1db} -75 314 0 0 0.15 0.15 {}
