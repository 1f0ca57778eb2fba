* SCIRA function from power-up, both modes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/scira_bootstrap.spice
.include ../build/xschem/scira_comparator.spice
.include ../build/xschem/scira_driver.spice
.include ../cells/scira_cdac.spice
.include ../cells/scira_core.spice
.include ../cells/scira_adc.spice
.include adc_harness.spice
.param vdd=1.8 vref=1.2

* reset released at 410 ns; MODE8 raised for conversions 5 to 8
vrst rst_src 0 pwl(0 0 410n 0 411n {vdd})
vmode mode_src 0 pwl(0 0 5050n 0 5051n {vdd} 7300n {vdd} 7301n 0)

* four 10-bit levels, four 8-bit levels, one more 10-bit level, then 105% of full scale each way
vinp inp_src 0 pwl(0 0.6
+ 1050n 0.600 1051n 0.100
+ 2050n 0.100 2051n 0.450
+ 3050n 0.450 3051n 0.750
+ 4050n 0.750 4051n 1.100
+ 5050n 1.100 5051n 0.150
+ 5800n 0.150 5801n 0.400
+ 6300n 0.400 6301n 0.800
+ 6800n 0.800 6801n 1.050
+ 7300n 1.050 7301n 0.900
+ 8050n 0.900 8051n 1.230
+ 9050n 1.230 9051n -0.030)
vinn inn_src 0 pwl(0 0.6
+ 1050n 0.600 1051n 1.100
+ 2050n 1.100 2051n 0.750
+ 3050n 0.750 3051n 0.450
+ 4050n 0.450 4051n 0.100
+ 5050n 0.100 5051n 1.050
+ 5800n 1.050 5801n 0.800
+ 6300n 0.800 6301n 0.400
+ 6800n 0.400 6801n 0.150
+ 7300n 0.150 7301n 0.300
+ 8050n 0.300 8051n -0.030
+ 9050n -0.030 9051n 1.230)

* expected mode of each conversion that counts (1: 10-bit, 2: 8-bit), read by the post step
vtag tag 0 pwl(0 0 1050n 0 1051n 1 5050n 1 5051n 2 7300n 2 7301n 1)

.options reltol=1e-4 vntol=1u abstol=1p
.control
set num_threads=1
save v(inp_src) v(inn_src) v(tag) v(vddd) v(xdut.sample) v(xdut.clkc) v(dvalid) v(dmode) v(xdut.topp) v(xdut.topn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 1n 10.62u
linearize
let vin = v(inp_src) - v(inn_src)
set wr_singlescale
set wr_vecnames
wrdata adc.txt vin v(tag) v(vddd) v(xdut.sample) v(xdut.clkc) v(dvalid) v(dmode) v(xdut.topp) v(xdut.topn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
