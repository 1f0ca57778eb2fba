* SCIRA function from power-up, both modes, with a reset mid-run
.include adc_harness.spice

* Reset released at 410 ns. The first conversion after each release primes the
* switches and gives no code. A second reset from 7700 to 7830 ns cuts an 8-bit
* conversion. MODE8 is high from 5050 ns and falls during the 8-bit priming
* conversion after that reset, so the next code is the first 10-bit one after
* a short priming hold.
vrst rst_src 0 pwl(0 0 410n 0 411n {vdd} 7700n {vdd} 7701n 0 7830n 0 7831n {vdd})
vmode mode_src 0 pwl(0 0 5050n 0 5051n {vdd} 8300n {vdd} 8301n 0)

* Levels change just after each SAMPLE falls, for the next conversion. The
* first code after each release sits at a full-scale end, where a weakly
* boosted switch errs most.
vinp inp_src 0 pwl(0 0.6
+ 1050n 0.600 1051n 1.100
+ 2050n 1.100 2051n 0.100
+ 3050n 0.100 3051n 0.450
+ 4050n 0.450 4051n 0.750
+ 5050n 0.750 5051n 0.150
+ 5800n 0.150 5801n 0.400
+ 6300n 0.400 6301n 0.800
+ 6800n 0.800 6801n 1.050
+ 7300n 1.050 7301n 0.600
+ 8050n 0.600 8051n 0.100
+ 8950n 0.100 8951n 1.100
+ 9950n 1.100 9951n 1.230
+ 10950n 1.230 10951n -0.030)
vinn inn_src 0 pwl(0 0.6
+ 1050n 0.600 1051n 0.100
+ 2050n 0.100 2051n 1.100
+ 3050n 1.100 3051n 0.750
+ 4050n 0.750 4051n 0.450
+ 5050n 0.450 5051n 1.050
+ 5800n 1.050 5801n 0.800
+ 6300n 0.800 6301n 0.400
+ 6800n 0.400 6801n 0.150
+ 7300n 0.150 7301n 0.600
+ 8050n 0.600 8051n 1.100
+ 8950n 1.100 8951n 0.100
+ 9950n 0.100 9951n -0.030
+ 10950n -0.030 10951n 1.230)

* kind of each conversion, read by the post step (not connected)
* 1: 10-bit, 2: 8-bit, 3: first 10-bit code after a release
vtag tag 0 pwl(0 3 2050n 3 2051n 1 5050n 1 5051n 2 8050n 2 8051n 3 8950n 3 8951n 1)

.control
set adc_stop = 12.52u
.endc
.include adc_record.spice
.end
