* SCIRA analog power in each mode
.include adc_harness.spice

* reset released at 410 ns; four 10-bit conversions from 1550 ns, eight 8-bit ones from 5550 ns
vrst rst_src 0 pwl(0 0 410n 0 411n {vdd})
vmode mode_src 0 pwl(0 0 5050n 0 5051n {vdd})

* levels spread over the range, set in each hold phase
vinp inp_src 0 pwl(0 0.6
+ 1050n 0.60 1051n 0.15 2050n 0.15 2051n 0.45 3050n 0.45 3051n 0.75 4050n 0.75 4051n 1.05
+ 5050n 1.05 5051n 0.15 5800n 0.15 5801n 0.45 6300n 0.45 6301n 0.75 6800n 0.75 6801n 1.05
+ 7300n 1.05 7301n 0.15 7800n 0.15 7801n 0.45 8300n 0.45 8301n 0.75 8800n 0.75 8801n 1.05)
vinn inn_src 0 pwl(0 0.6
+ 1050n 0.60 1051n 1.05 2050n 1.05 2051n 0.75 3050n 0.75 3051n 0.45 4050n 0.45 4051n 0.15
+ 5050n 0.15 5051n 1.05 5800n 1.05 5801n 0.75 6300n 0.75 6301n 0.45 6800n 0.45 6801n 0.15
+ 7300n 0.15 7301n 1.05 7800n 1.05 7801n 0.75 8300n 0.75 8301n 0.45 8800n 0.45 8801n 0.15)

.control
set num_threads=1
save vdda#branch vref#branch v(vdda_src) v(vref_src) v(dmode)
tran 1n 9.56u 0 10n

* average supply and reference power over whole conversions
let pvdda = -v(vdda_src) * vdda#branch
let pvref = -v(vref_src) * vref#branch
meas tran pa10 avg pvdda from=1550n to=5550n
meas tran pr10 avg pvref from=1550n to=5550n
meas tran pa8 avg pvdda from=5550n to=9550n
meas tran pr8 avg pvref from=5550n to=9550n
meas tran mode8_seen find v(dmode) at=9540n
let analog_10b_uw = (pa10 + pr10) * 1e6
let analog_8b_uw = (pa8 + pr8) * 1e6
let vref_10b_uw = pr10 * 1e6
let vref_8b_uw = pr8 * 1e6
let analog_energy_10b_pj = analog_10b_uw * 1
let analog_energy_8b_pj = analog_8b_uw * 0.5
let analog_ratio_pct = 100 * analog_energy_8b_pj / analog_energy_10b_pj
echo "analog_10b_uw = $&analog_10b_uw"
echo "analog_8b_uw = $&analog_8b_uw"
echo "vref_10b_uw = $&vref_10b_uw"
echo "vref_8b_uw = $&vref_8b_uw"
echo "analog_energy_10b_pj = $&analog_energy_10b_pj"
echo "analog_energy_8b_pj = $&analog_energy_8b_pj"
echo "analog_ratio_pct = $&analog_ratio_pct"
.endc
.end
