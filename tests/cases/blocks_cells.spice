* capacitor known answer: unit 10 x 10 um, p and n sides mirrored
.subckt sc_test vdd vss sump sumn outp outn
X0 topp csbp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 topp csbp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 topp cdbp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=2
X3 sump outn sky130_fd_pr__cap_mim_m3_1
+ l=10 w=10 m=4
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 topn csbn sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=2
X6 topn cdbn sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=2
X7 sumn outp sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=4
X8 topp p2d sump vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 topp csbp 10f
Cw1 topp csbn 2e-15
Cw2 sump csbp 20f
Cw3 sump vss 50f
Cw4 sump sumn 5f
Cw5 sump outn 3f
Cw6 topp outp 1f
Cw7 topn csbn 1e-14
Cw8 topn csbp 2f
Cw9 sumn csbn 20f
Cw10 sumn vss 25f m=2
Cw11 sumn outp 3f
Cw12 topn outn 0.001p
Cw13 outp outn 100f
.ends sc_test

.subckt ota_test vdd vss inp inn outp outn
Cw0 inp gp 4f
Cw1 inn gn 4f
Cw2 inp inn 1f
.ends ota_test
