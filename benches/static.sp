* SCIRA static codes, 10-bit mode
.include adc_harness.spice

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

.control
set adc_stop = 9.65u
.endc
.include adc_record.spice
.end
