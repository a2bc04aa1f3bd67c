* ==============================================================================
* int2.spice              second integrator, int2_sc around ota2
* ==============================================================================
.subckt int2 vdd vss inp inn vcm vrefp vrefn outp outn vbn vbp vbcn vbcp p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb
Xsc  vdd vss inp inn vcm vrefp vrefn sump sumn outp outn cmfb vbn vbp p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb int2_sc
Xota vdd vss sump sumn outp outn cmfb vbn vbp vbcn vbcp ota2
.ends
