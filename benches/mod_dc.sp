* mod_dc: whole modulator from a supply ramp, then 512 samples at a DC input
* ==============================================================================
* mod_dc.sp                    DC conversion, offset and power on transistors
* ==============================================================================

.include cells/modulator.spice

.param vin=0
.param samples=516
.param ramp=10u period='1/512k'
.param tstop='ramp + 8*period + 2*period*samples'

* supply, references and bias, ramped together
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 1
vrefp vrefp_src 0 pwl(0 0 {ramp} 1.3)
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 pwl(0 0 {ramp} 0.5)
rrefn vrefn_src vrefn 10
vcm vcm_src 0 pwl(0 0 {ramp} 0.9)
rcm vcm_src vcm 10
ibias 0 ibias 5u

* differential input about 0.9 V
vinp vinp_src 0 pwl(0 0 {ramp} {0.9 + vin/2})
rinp vinp_src vinp 1k
vinn vinn_src 0 pwl(0 0 {ramp} {0.9 - vin/2})
rinn vinn_src vinn 1k

* clock starts once the supply is up
vclk clk_src 0 pulse(0 {vdd} {ramp + 2*period} 1n 1n {period/2 - 1n} {period})
rclk clk_src clk 200
vchop chop_src 0 pwl(0 0 {ramp} {vdd})
rchop chop_src chop_en 1k

xmod vdd 0 vinp vinn vrefp vrefn vcm ibias clk chop_en dout modulator
cload dout 0 20f

* The comparator's loads let the solver resolve its decisions at the default charge
* tolerance. trtol = 3 is the loosest setting that kept the DC errors and the offset of the
* +-0.4 V pair where trtol = 1 put them. Device bypass stays off, since it moved the DC gain.
.options klu trtol=3
.tran 20n {tstop} 0 100n

.control
save v(dout) v(xmod.latch) i(vsupply) v(xmod.out2p) v(xmod.out2n) v(clk)
run
let x2 = v(xmod.out2p) - v(xmod.out2n)
wrdata mod_dc.txt v(dout) v(xmod.latch) i(vsupply) x2 v(clk)
.endc

.end
