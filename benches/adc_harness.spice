* SCIRA whole-ADC test harness
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/scira_bootstrap.spice
.include ../build/xschem/scira_comparator.spice
.include ../build/xschem/scira_driver.spice
.include ../cells/scira_cdac.spice
.include ../cells/scira_core.spice
.include ../cells/scira_adc.spice
.param vdd=1.8 vref=1.2
.options reltol=1e-4 vntol=1u abstol=1p
* KLU runs these transients about a fifth faster than Sparse. No deck that
* includes this harness runs .noise, which KLU would break.
.options klu
* bypass=1 skips a device's evaluation while its terminals hold still: a fifth
* less time, the same codes at tt and slow_cold and the residue within 14 uV.
.options bypass=1

* supplies through 1 ohm, reference through 10 ohm, all ramping from 0 V
vdda vdda_src 0 pwl(0 0 200n {vdd})
rdda vdda_src vdda 1
vddd vddd_src 0 pwl(0 0 200n {vdd})
rddd vddd_src vddd 1
vref vref_src 0 pwl(0 0 200n {vref})
rref vref_src vref 10

* 20 MHz clock, rising edges at 50 ns multiples from 250 ns
* Only the logic's co-simulation bridge reads CLK, RST_N and MODE8, so plain
* sources drive them. The clock starts once the supplies are up. Clock edges
* during the ramp at slow_cold made ngspice reject a step behind the time
* Icarus had reached.
vclk clk 0 pulse(0 {vdd} 249.5n 1n 1n 24n 50n)

* reset and mode pins from the deck's sources
rrst rst_src rst_n 1
rmode mode_src mode8 1

* column buffer model on each input
rinp inp_src vinp 2k
cinp vinp 0 1p
rinn inn_src vinn 2k
cinn vinn 0 1p

* device under test with 5 fF output loads
xdut vdda vddd 0 vref vinp vinn clk rst_n mode8
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dmode dvalid scira_adc
cl9 dout9 0 5f
cl8 dout8 0 5f
cl7 dout7 0 5f
cl6 dout6 0 5f
cl5 dout5 0 5f
cl4 dout4 0 5f
cl3 dout3 0 5f
cl2 dout2 0 5f
cl1 dout1 0 5f
cl0 dout0 0 5f
cldm dmode 0 5f
cldv dvalid 0 5f

* conversion control from the RTL in Icarus
.model scira_ctrl_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/scira_ctrl.vvp"] delay=100p
