* SCIRA sampling switches: held-sample SFDR, terminal voltages, droop and energy
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/scira_bootstrap.spice
.include ../build/xschem/scira_comparator.spice
.include ../build/xschem/scira_driver.spice
.include ../cells/scira_cdac.spice
.include ../cells/scira_core.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vref=1.2

* Hold reltol at 1e-4. At the default 1e-3 the held samples carry integration
* error that shows as a spur between 70 and 90 dB and moves with the method.
.options reltol=1e-4

* supplies and reference, ramped from 0 V
vsa va0 0 pwl(0 0 1u {vdd})
rsa va0 vdda 1
vsd vd0 0 pwl(0 0 1u {vdd})
rsd vd0 vddd 1
vsr vr0 0 pwl(0 0 1u {vref})
rsr vr0 vref 10

* differential input through the column buffer model
* 31 cycles in 64 us at -1 dBFS. The phase puts the held sample of the
* conversion period (and of the first recorded period) on the positive peak.
vcm cm 0 pwl(0 0 1u 0.6)
vsigp srcp cm sin(0 0.534758 484375 1.91435484u)
vsign srcn cm sin(0 -0.534758 484375 1.91435484u)
rinp srcp inp 2k
cinp inp 0 1p
rinn srcn inn 2k
cinn inn 0 1p

* SAMPLE: 475 ns high, 525 ns low, first rise at 2 us, through kit cells as in the ADC
vck1 ck1 0 pwl(0 0 1u {vdd})
vck ck ck1 pulse(0 {-vdd} 2u 1n 1n 474n 1u)
xck ck 0 0 vddd vddd ckb sky130_fd_sc_hd__inv_2
xbs ckb 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4
* estimated top-level route from the logic to the core, as in the ADC
cws sample 0 15f

* core under test: both switches, with the comparator held in reset as their load
xcore inp inn topp topn sample 0 0 outp outn vdda 0 scira_core
xlop outp 0 0 vddd vddd lop sky130_fd_sc_hd__buf_2
xlon outn 0 0 vddd vddd lon sky130_fd_sc_hd__buf_2

* arrays
xap topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0 scira_cdac
xan topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 scira_cdac

* bottom-plate drivers
xdp8 dp8 bp8 vref 0 scira_driver m=8
xdp7 dp7 bp7 vref 0 scira_driver m=4
xdp6 dp6 bp6 vref 0 scira_driver m=2
xdp5 dp5 bp5 vref 0 scira_driver m=1
xdp4 dp4 bp4 vref 0 scira_driver m=1
xdp3 dp3 bp3 vref 0 scira_driver m=1
xdp2 dp2 bp2 vref 0 scira_driver m=1
xdp1 dp1 bp1 vref 0 scira_driver m=1
xdp0 dp0 bp0 vref 0 scira_driver m=1
xdn8 dn8 bn8 vref 0 scira_driver m=8
xdn7 dn7 bn7 vref 0 scira_driver m=4
xdn6 dn6 bn6 vref 0 scira_driver m=2
xdn5 dn5 bn5 vref 0 scira_driver m=1
xdn4 dn4 bn4 vref 0 scira_driver m=1
xdn3 dn3 bn3 vref 0 scira_driver m=1
xdn2 dn2 bn2 vref 0 scira_driver m=1
xdn1 dn1 bn1 vref 0 scira_driver m=1
xdn0 dn0 bn0 vref 0 scira_driver m=1

* driver inputs through kit inverters
xep8 ep8 0 0 vddd vddd dp8 sky130_fd_sc_hd__inv_1
xep7 ep7 0 0 vddd vddd dp7 sky130_fd_sc_hd__inv_1
xep6 ep6 0 0 vddd vddd dp6 sky130_fd_sc_hd__inv_1
xep5 ep5 0 0 vddd vddd dp5 sky130_fd_sc_hd__inv_1
xep4 ep4 0 0 vddd vddd dp4 sky130_fd_sc_hd__inv_1
xep3 ep3 0 0 vddd vddd dp3 sky130_fd_sc_hd__inv_1
xep2 ep2 0 0 vddd vddd dp2 sky130_fd_sc_hd__inv_1
xep1 ep1 0 0 vddd vddd dp1 sky130_fd_sc_hd__inv_1
xep0 ep0 0 0 vddd vddd dp0 sky130_fd_sc_hd__inv_1
xen8 en8 0 0 vddd vddd dn8 sky130_fd_sc_hd__inv_1
xen7 en7 0 0 vddd vddd dn7 sky130_fd_sc_hd__inv_1
xen6 en6 0 0 vddd vddd dn6 sky130_fd_sc_hd__inv_1
xen5 en5 0 0 vddd vddd dn5 sky130_fd_sc_hd__inv_1
xen4 en4 0 0 vddd vddd dn4 sky130_fd_sc_hd__inv_1
xen3 en3 0 0 vddd vddd dn3 sky130_fd_sc_hd__inv_1
xen2 en2 0 0 vddd vddd dn2 sky130_fd_sc_hd__inv_1
xen1 en1 0 0 vddd vddd dn1 sky130_fd_sc_hd__inv_1
xen0 en0 0 0 vddd vddd dn0 sky130_fd_sc_hd__inv_1

* one conversion in the hold phase that starts at 68.475 us
* The held sample is the positive peak, so the P side is higher at first. The
* order below follows the ideal residue: one plate moves 50 ns after each
* decision slot, and every plate returns at 68.975 us, 25 ns before SAMPLE rises.
vep8 ep8 0 pwl(0 0 1u {vdd} 68.525u {vdd} 68.526u 0 68.975u 0 68.976u {vdd})
vep7 ep7 0 pwl(0 0 1u {vdd} 68.575u {vdd} 68.576u 0 68.975u 0 68.976u {vdd})
vep6 ep6 0 pwl(0 0 1u {vdd} 68.625u {vdd} 68.626u 0 68.975u 0 68.976u {vdd})
vep5 ep5 0 pwl(0 0 1u {vdd} 68.675u {vdd} 68.676u 0 68.975u 0 68.976u {vdd})
ven4 en4 0 pwl(0 0 1u {vdd} 68.725u {vdd} 68.726u 0 68.975u 0 68.976u {vdd})
vep3 ep3 0 pwl(0 0 1u {vdd} 68.775u {vdd} 68.776u 0 68.975u 0 68.976u {vdd})
ven2 en2 0 pwl(0 0 1u {vdd} 68.825u {vdd} 68.826u 0 68.975u 0 68.976u {vdd})
vep1 ep1 0 pwl(0 0 1u {vdd} 68.875u {vdd} 68.876u 0 68.975u 0 68.976u {vdd})
ven0 en0 0 pwl(0 0 1u {vdd} 68.925u {vdd} 68.926u 0 68.975u 0 68.976u {vdd})
vep4 ep4 0 pwl(0 0 1u {vdd})
vep2 ep2 0 pwl(0 0 1u {vdd})
vep0 ep0 0 pwl(0 0 1u {vdd})
ven8 en8 0 pwl(0 0 1u {vdd})
ven7 en7 0 pwl(0 0 1u {vdd})
ven6 en6 0 pwl(0 0 1u {vdd})
ven5 en5 0 pwl(0 0 1u {vdd})
ven3 en3 0 pwl(0 0 1u {vdd})
ven1 en1 0 pwl(0 0 1u {vdd})

.control
set num_threads=1

* nets of each switch, named as in the schematic
set local = ( gate ctop cbot gp nb nb2 mid sb ph1 ph2 x1 s1 sd cbg cgx si )
save v(inp) v(inn) v(topp) v(topn) v(sample) v(vdda) i(vsa)
foreach side xcore.xswp. xcore.xswn.
  foreach net $local
    save v($side$net)
  end
end

tran 5n 69.2u

* record every terminal of both switches at the simulator's own time points
* for the stress check of the post step
let p_vin = v(inp)
let n_vin = v(inn)
let p_vout = v(topp)
let n_vout = v(topn)
let p_sample = v(sample)
let n_sample = v(sample)
let p_vdda = v(vdda)
let n_vdda = v(vdda)
let p_vss = 0*v(vdda)
let n_vss = 0*v(vdda)
set nodes = ( p_vin n_vin p_vout n_vout p_sample n_sample p_vdda n_vdda p_vss n_vss )
foreach net $local
  let p_$net = v(xcore.xswp.$net)
  let n_$net = v(xcore.xswn.$net)
  set nodes = ( $nodes p_$net n_$net )
end
set wr_singlescale
set wr_vecnames
wrdata sampler_nodes.txt $nodes

* energy from VDDA per sample and side, over a steady period
meas tran qsup integ i(vsa) from=42u to=43u
let energy_pj = -qsup*vecmax(v(vdda))/2*1e12
print energy_pj

* held samples 20 ns after SAMPLE falls, droop to 520 ns, on a 5 ns grid
linearize v(topp) v(topn)
let nsamp = 64
let held = vector(nsamp)
let droop = vector(nsamp)
let j = 0
while j < nsamp
  let i0 = 899 + 200*j
  let i1 = i0 + 100
  let held[j] = v(topp)[i0] - v(topn)[i0]
  let dp = abs(v(topp)[i1] - v(topp)[i0])
  let dn = abs(v(topn)[i1] - v(topn)[i0])
  let droop[j] = dp
  if dn > dp
    let droop[j] = dn
  end
  let j = j + 1
end
let droop_mv = vecmax(droop)*1000
print droop_mv

* write the record for the post step
set grid = $curplot
setplot new
let sample_index = vector(64)
let diff_v = {$grid}.held
setscale sample_index diff_v
set wr_singlescale
set wr_vecnames
wrdata sampler_samples.txt diff_v
.endc
.end
