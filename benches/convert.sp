* SCIRA one conversion at typical
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/scira_bootstrap.spice
.include ../build/xschem/scira_comparator.spice
.include ../build/xschem/scira_driver.spice
.include ../cells/scira_cdac.spice
.include ../cells/scira_core.spice
.include ../cells/scira_adc.spice
.include adc_harness.spice
.param vdd=1.8 vref=1.2

* reset released at 410 ns, 10-bit mode
vrst rst_src 0 pwl(0 0 410n 0 411n {vdd})
vmode mode_src 0 0

* +0.5 V differential for the second conversion
vinp inp_src 0 pwl(0 0.6 1050n 0.6 1051n 0.85)
vinn inn_src 0 pwl(0 0.6 1050n 0.6 1051n 0.35)
vtag tag 0 pwl(0 0 1050n 0 1051n 1)

.options reltol=1e-4 vntol=1u abstol=1p
.control
set num_threads=1
save v(inp_src) v(inn_src) v(tag) v(vddd) v(xdut.sample) v(xdut.clkc) v(dvalid) v(dmode) v(xdut.topp) v(xdut.topn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 1n 2.62u
linearize
let vin = v(inp_src) - v(inn_src)
set wr_singlescale
set wr_vecnames
wrdata adc.txt vin v(tag) v(vddd) v(xdut.sample) v(xdut.clkc) v(dvalid) v(dmode) v(xdut.topp) v(xdut.topn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
