* SCIRA static codes, 10-bit mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/scira_bootstrap.spice
.include ../build/xschem/scira_comparator.spice
.include ../build/xschem/scira_driver.spice
.include ../cells/scira_cdac.spice
.include ../cells/scira_core.spice
.include ../cells/scira_adc.spice
.include adc_harness.spice
.param vdd=1.8 vref=1.2

* reset released at 410 ns, 10-bit mode throughout
vrst rst_src 0 pwl(0 0 410n 0 411n {vdd})
vmode mode_src 0 0

* eight levels across 95% of full scale, each set in the previous conversion's hold phase
vinp inp_src 0 pwl(0 0.6
+ 1050n 0.60000 1051n 0.03000
+ 2050n 0.03000 2051n 0.19286
+ 3050n 0.19286 3051n 0.35571
+ 4050n 0.35571 4051n 0.51857
+ 5050n 0.51857 5051n 0.68143
+ 6050n 0.68143 6051n 0.84429
+ 7050n 0.84429 7051n 1.00714
+ 8050n 1.00714 8051n 1.17000)
vinn inn_src 0 pwl(0 0.6
+ 1050n 0.60000 1051n 1.17000
+ 2050n 1.17000 2051n 1.00714
+ 3050n 1.00714 3051n 0.84429
+ 4050n 0.84429 4051n 0.68143
+ 5050n 0.68143 5051n 0.51857
+ 6050n 0.51857 6051n 0.35571
+ 7050n 0.35571 7051n 0.19286
+ 8050n 0.19286 8051n 0.03000)

* conversions that count, read by the post step (not connected to the circuit)
vtag tag 0 pwl(0 0 1050n 0 1051n 1)

.options reltol=1e-4 vntol=1u abstol=1p
.control
set num_threads=1
save v(inp_src) v(inn_src) v(tag) v(vddd) v(xdut.sample) v(xdut.clkc) v(dvalid) v(dmode) v(xdut.topp) v(xdut.topn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 1n 9.65u
linearize
let vin = v(inp_src) - v(inn_src)
set wr_singlescale
set wr_vecnames
wrdata adc.txt vin v(tag) v(vddd) v(xdut.sample) v(xdut.clkc) v(dvalid) v(dmode) v(xdut.topp) v(xdut.topn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
