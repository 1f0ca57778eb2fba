* SCIRA array steps on the top plates, and the top-plate capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/scira_bootstrap.spice
.include ../build/xschem/scira_comparator.spice
.include ../build/xschem/scira_driver.spice
.include ../cells/scira_cdac.spice
.include ../cells/scira_core.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vref=1.2

* The differential level leaves the moving side's top plate 10 to 30 mV above
* ground once all its plates have moved, as at the end of a conversion.
.param swing=1.18

.options reltol=1e-4 vntol=1e-7 abstol=1e-14

* supplies and reference, ramped from 0 V
vsa va0 0 pwl(0 0 1u {vdd})
rsa va0 vdda 1
vsd vd0 0 pwl(0 0 1u {vdd})
rsd vd0 vddd 1
vsr vr0 0 pwl(0 0 1u {vref})
rsr vr0 vref 10

* input through the column buffer model: +swing for the priming sample and
* conversion A, -swing for conversion B, 0 for the charge steps. Each level
* changes after the plates have returned, because a step at the pins reaches
* the held top plates through the open switches and would add to the steps.
* That feedthrough is measured on its own at the end, with a 1 V differential
* step of the pins at 5.76 us.
vsigp srcp 0 pwl(0 0 1u {0.6+swing/2} 3.98u {0.6+swing/2} 3.981u {0.6-swing/2} 4.98u {0.6-swing/2} 4.981u 0.6
+ 5.76u 0.6 5.761u 1.1)
vsign srcn 0 pwl(0 0 1u {0.6-swing/2} 3.98u {0.6-swing/2} 3.981u {0.6+swing/2} 4.98u {0.6+swing/2} 4.981u 0.6
+ 5.76u 0.6 5.761u 0.1)
rinp srcp inp 2k
cinp inp 0 1p
rinn srcn inn 2k
cinn inn 0 1p

* SAMPLE: 475 ns high every 1 us from 2 us, through kit cells as in the ADC
vck1 ck1 0 pwl(0 0 1u {vdd})
vck ck ck1 pulse(0 {-vdd} 2u 1n 1n 474n 1u)
xck ck 0 0 vddd vddd ckb sky130_fd_sc_hd__inv_2
xbs ckb 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4
cws sample 0 15f

* CLKC through the kit clock buffer, rising 25 ns after SAMPLE falls and every
* 50 ns after that for the ten decisions of conversions A and B
vclka clka 0 pulse(0 {vdd} 3.4995u 1n 1n 24n 50n 10)
vclkb clkin clka pulse(0 {vdd} 4.4995u 1n 1n 24n 50n 10)
xclk clkin 0 0 vddd vddd clkc sky130_fd_sc_hd__clkbuf_4
cwck clkc 0 10f

* core with the 10-bit pair selected, as the arrays' load
xcore inp inn topp topn sample clkc 0 outp outn vdda 0 scira_core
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

* conversion A, held at 3.476 us: the P plates move from the MSB down, one
* after each decision, and all return at 3.975 us, 25 ns before SAMPLE rises
vep8 ep8 0 pwl(0 0 1u {vdd} 3.525u {vdd} 3.526u 0 3.975u 0 3.976u {vdd})
vep7 ep7 0 pwl(0 0 1u {vdd} 3.575u {vdd} 3.576u 0 3.975u 0 3.976u {vdd})
vep6 ep6 0 pwl(0 0 1u {vdd} 3.625u {vdd} 3.626u 0 3.975u 0 3.976u {vdd})
vep5 ep5 0 pwl(0 0 1u {vdd} 3.675u {vdd} 3.676u 0 3.975u 0 3.976u {vdd})
vep4 ep4 0 pwl(0 0 1u {vdd} 3.725u {vdd} 3.726u 0 3.975u 0 3.976u {vdd})
vep3 ep3 0 pwl(0 0 1u {vdd} 3.775u {vdd} 3.776u 0 3.975u 0 3.976u {vdd})
vep2 ep2 0 pwl(0 0 1u {vdd} 3.825u {vdd} 3.826u 0 3.975u 0 3.976u {vdd})
vep1 ep1 0 pwl(0 0 1u {vdd} 3.875u {vdd} 3.876u 0 3.975u 0 3.976u {vdd})
vep0 ep0 0 pwl(0 0 1u {vdd} 3.925u {vdd} 3.926u 0 3.975u 0 3.976u {vdd})

* conversion B, held at 4.476 us: the same on the N side
ven8 en8 0 pwl(0 0 1u {vdd} 4.525u {vdd} 4.526u 0 4.975u 0 4.976u {vdd})
ven7 en7 0 pwl(0 0 1u {vdd} 4.575u {vdd} 4.576u 0 4.975u 0 4.976u {vdd})
ven6 en6 0 pwl(0 0 1u {vdd} 4.625u {vdd} 4.626u 0 4.975u 0 4.976u {vdd})
ven5 en5 0 pwl(0 0 1u {vdd} 4.675u {vdd} 4.676u 0 4.975u 0 4.976u {vdd})
ven4 en4 0 pwl(0 0 1u {vdd} 4.725u {vdd} 4.726u 0 4.975u 0 4.976u {vdd})
ven3 en3 0 pwl(0 0 1u {vdd} 4.775u {vdd} 4.776u 0 4.975u 0 4.976u {vdd})
ven2 en2 0 pwl(0 0 1u {vdd} 4.825u {vdd} 4.826u 0 4.975u 0 4.976u {vdd})
ven1 en1 0 pwl(0 0 1u {vdd} 4.875u {vdd} 4.876u 0 4.975u 0 4.976u {vdd})
ven0 en0 0 pwl(0 0 1u {vdd} 4.925u {vdd} 4.926u 0 4.975u 0 4.976u {vdd})

* held at 5.476 us: 50 fC into each top plate in turn, through a 0 V source
* that measures it
iqp 0 qp pwl(0 0 5.6u 0 5.601u 10u 5.605u 10u 5.606u 0)
vqp qp topp 0
iqn 0 qn pwl(0 0 5.7u 0 5.701u 10u 5.705u 10u 5.706u 0)
vqn qn topn 0

.control
set num_threads=1
save v(topp) v(topn) v(inp) v(inn) v(clkc) v(vddd) i(vqp) i(vqn)
tran 5n 5.8u

* top plates 0.5 ns before each CLKC edge, as the offset bench reads them,
* with the units moved so far
meas tran supply find v(vddd) at=3.4u
let half = supply / 2
compose units values 0 256 384 448 480 496 504 508 510 511
let rows = 20
let group = vector(rows)
let moved_p = vector(rows)
let moved_n = vector(rows)
let top_p = vector(rows)
let top_n = vector(rows)
let failed = 0
let row = 0
while row < rows
  let k = row % 10
  let conversion = floor(row / 10)
  let after = 3.49e-6 + 1e-6 * conversion + 50e-9 * k
  let tc = -1
  meas tran tc when v(clkc)=$&half rise=1 td=$&after
  if tc < after
    let failed = failed + 1
  end
  let before = tc - 0.5e-9
  meas tran vp find v(topp) at=$&before
  meas tran vn find v(topn) at=$&before
  let top_p[row] = vp
  let top_n[row] = vn
  let group[row] = conversion
  let moved_p[row] = units[k] * (1 - conversion)
  let moved_n[row] = units[k] * conversion
  let row = row + 1
end
echo clock_failures = $&failed

* charge into each top plate and the step that it made
meas tran qp integ i(vqp) from=5.59u to=5.65u
meas tran qn integ i(vqn) from=5.69u to=5.75u
meas tran p0 find v(topp) at=5.595u
meas tran p1 find v(topp) at=5.65u
meas tran n0 find v(topn) at=5.695u
meas tran n1 find v(topn) at=5.75u
let charge = vector(2)
let charge[0] = qp
let charge[1] = qn
let rise = vector(2)
let rise[0] = p1 - p0
let rise[1] = n1 - n0

* held difference against the pins' difference across the pin step
let fp0 = 0
let fn0 = 0
let fp1 = 0
let fn1 = 0
let pp0 = 0
let pn0 = 0
let pp1 = 1
let pn1 = 1
meas tran fp0 find v(topp) at=5.755u
meas tran fn0 find v(topn) at=5.755u
meas tran pp0 find v(inp) at=5.755u
meas tran pn0 find v(inn) at=5.755u
meas tran fp1 find v(topp) at=5.795u
meas tran fn1 find v(topn) at=5.795u
meas tran pp1 find v(inp) at=5.795u
meas tran pn1 find v(inn) at=5.795u
let pin_step = (pp1 - pn1) - (pp0 - pn0)
let feed_ratio = ((fp1 - fn1) - (fp0 - fn0)) / pin_step
echo pin_step_v = $&pin_step
echo feed_ratio = $&feed_ratio

* write both tables for the fit
set run = $curplot
set wr_singlescale
set wr_vecnames
setplot new
let index = vector(20)
let conversion = {$run}.group
let moved_p = {$run}.moved_p
let moved_n = {$run}.moved_n
let top_p = {$run}.top_p
let top_n = {$run}.top_n
setscale index conversion moved_p moved_n top_p top_n
wrdata model_atten_steps.txt conversion moved_p moved_n top_p top_n
setplot new
let side = vector(2)
let charge_c = {$run}.charge
let rise_v = {$run}.rise
setscale side charge_c rise_v
wrdata model_atten_charge.txt charge_c rise_v
.endc
.end
