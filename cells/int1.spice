* ==============================================================================
* int1.spice                   first integrator from ota1 and int1_sc
* ==============================================================================

.subckt int1 vdd vss vinp vinn vcm vrefp vrefn outp outn vbn vbp vbcn vbcp
+ p1 p1b p1d p1db p2 p2b p2d p2db ch0 ch0d ch0db ch1 ch1d ch1db
+ dacp dacpb dacn dacnb

xsc vdd vss vinp vinn vcm vrefp vrefn sump sumn outp outn cmfb vbn vbp
+ p1 p1b p1d p1db p2 p2b p2d p2db dacp dacpb dacn dacnb int1_sc
xota vdd vss sump sumn outp outn cmfb vbn vbp vbcn vbcp
+ ch0 ch0d ch0db ch1 ch1d ch1db ota1

.ends
