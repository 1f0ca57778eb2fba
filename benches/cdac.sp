* SCIRA DAC array: bit weights and top-plate parasitic
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/scira_cdac.spice
.include cdac_weights.spice

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* capacitance of each terminal to TOP, in fF
let c8 = mag(vb8#branch) / omega * 1e15
let c7 = mag(vb7#branch) / omega * 1e15
let c6 = mag(vb6#branch) / omega * 1e15
let c5 = mag(vb5#branch) / omega * 1e15
let c4 = mag(vb4#branch) / omega * 1e15
let c3 = mag(vb3#branch) / omega * 1e15
let c2 = mag(vb2#branch) / omega * 1e15
let c1 = mag(vb1#branch) / omega * 1e15
let c0 = mag(vb0#branch) / omega * 1e15
let c_dummy = mag(vdummy#branch) / omega * 1e15
let c_top_vss = mag(vvss#branch) / omega * 1e15
let c_total = mag(vtop#branch) / omega * 1e15

* unit from the least-squares fit of C_k = u 2^k over the nine bits
* (ngspice has no sum, so nine times the mean stands for it)
let weights = vector(9)
let weights = 2 ^ weights
let caps = vector(9)
let caps[0] = c0
let caps[1] = c1
let caps[2] = c2
let caps[3] = c3
let caps[4] = c4
let caps[5] = c5
let caps[6] = c6
let caps[7] = c7
let caps[8] = c8
let unit_ff = mean(weights * caps) / mean(weights * weights)
let weight_error = 9 * mean(abs(caps / unit_ff - weights))

* top plate's own parasitic against the array (bits and dummy)
let array_ff = 9 * mean(caps) + c_dummy
let top_parasitic_pct = 100 * c_top_vss / array_ff

let c8_ff = c8
let c7_ff = c7
let c6_ff = c6
let c5_ff = c5
let c4_ff = c4
let c3_ff = c3
let c2_ff = c2
let c1_ff = c1
let c0_ff = c0
let dummy_ff = c_dummy
let top_vss_ff = c_top_vss
let total_ff = c_total
echo "c8_ff = $&c8_ff"
echo "c7_ff = $&c7_ff"
echo "c6_ff = $&c6_ff"
echo "c5_ff = $&c5_ff"
echo "c4_ff = $&c4_ff"
echo "c3_ff = $&c3_ff"
echo "c2_ff = $&c2_ff"
echo "c1_ff = $&c1_ff"
echo "c0_ff = $&c0_ff"
echo "dummy_ff = $&dummy_ff"
echo "unit_ff = $&unit_ff"
echo "top_vss_ff = $&top_vss_ff"
echo "total_ff = $&total_ff"
echo "weight_error = $&weight_error"
echo "top_parasitic_pct = $&top_parasitic_pct"
.endc
.end
