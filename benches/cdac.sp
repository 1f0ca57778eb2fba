* provisional array weights
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/scira_cdac.spice
vtop top 0 dc 0.6 ac 1
vb8 b8 0 0
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vr vref 0 0
vs vss 0 0
xdac top b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vss scira_cdac
.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c_bit8_ff = mag(i(vb8)) / w * 1e15
let c_bit7_ff = mag(i(vb7)) / w * 1e15
let c_bit6_ff = mag(i(vb6)) / w * 1e15
let c_bit5_ff = mag(i(vb5)) / w * 1e15
let c_bit4_ff = mag(i(vb4)) / w * 1e15
let c_bit3_ff = mag(i(vb3)) / w * 1e15
let c_bit2_ff = mag(i(vb2)) / w * 1e15
let c_bit1_ff = mag(i(vb1)) / w * 1e15
let c_bit0_ff = mag(i(vb0)) / w * 1e15
let c_dummy_ff = mag(i(vr)) / w * 1e15
echo "c_bit8_ff = $&c_bit8_ff"
echo "c_bit7_ff = $&c_bit7_ff"
echo "c_bit6_ff = $&c_bit6_ff"
echo "c_bit5_ff = $&c_bit5_ff"
echo "c_bit4_ff = $&c_bit4_ff"
echo "c_bit3_ff = $&c_bit3_ff"
echo "c_bit2_ff = $&c_bit2_ff"
echo "c_bit1_ff = $&c_bit1_ff"
echo "c_bit0_ff = $&c_bit0_ff"
echo "c_dummy_ff = $&c_dummy_ff"
.endc
.end
