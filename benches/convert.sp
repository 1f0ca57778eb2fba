* SCIRA one conversion at typical
.include adc_harness.spice

* reset released at 410 ns, 10-bit mode
vrst rst_src 0 pwl(0 0 410n 0 411n {vdd})
vmode mode_src 0 0

* mid-scale, then +0.5 V differential
vinp inp_src 0 pwl(0 0.6 1050n 0.6 1051n 0.85)
vinn inn_src 0 pwl(0 0.6 1050n 0.6 1051n 0.35)
vtag tag 0 1

.control
set adc_stop = 2.62u
.endc
.include adc_record.spice
.end
