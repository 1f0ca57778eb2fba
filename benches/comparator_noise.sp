* comparator input-referred noise, a .noise estimate
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/scira_bootstrap.spice
.include ../build/xschem/scira_comparator.spice
.include ../cells/scira_core.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vref=1.2
.param vcm=0.6 sel=0
.param rhold=1e12 vhold=0

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so this bench gives an estimate. .noise at a linear point of the
* integration phase gives the input-referred density, and noise_post.py weights
* it with the input pair's integrate-and-dump window, whose length comes from a
* short transient.

* Every source below has a dc value for .op and .noise and a waveform for the
* transient, which starts from its time-zero value.

* supplies from 0 V
vsupa supa 0 dc {vdd} pwl(0 0 20n {vdd})
rsupa supa vdda 1
vsupd supd 0 dc {vdd} pwl(0 0 20n {vdd})
rsupd supd vddd 1

* clock through a kit inverter, high at dc, rising once at 30 ns in the transient
vclk clkin 0 dc 0 pwl(0 {vdd} 20n {vdd} 29.5n {vdd} 30.5n 0)
xclk clkin 0 0 vddd vddd clkc sky130_fd_sc_hd__inv_2

* select through a kit inverter
vsel selin 0 dc {vdd*(1-sel)} pwl(0 0 20n {vdd*(1-sel)})
xsel selin 0 0 vddd vddd sel8 sky130_fd_sc_hd__inv_2

* SAMPLE held low by a kit inverter, so both switches are off
xsmp vddd 0 0 vddd vddd sample sky130_fd_sc_hd__inv_2

* inputs at the common mode through the column buffer model
vcmsrc cmbias 0 dc {vcm} pwl(0 0 20n {vcm})
rinp cmbias vinp 2k
cinp vinp 0 1p
rinn cmbias vinn 2k
cinn vinn 0 1p

* Top plates driven directly around vcm by the .noise input vdiff. It is 0 at dc,
* so the integration point is symmetric, and +0.5 mV in the transient.
vdiff diff 0 dc 0 ac 1 pwl(0 0.5m 1u 0.5m)
etopp topp cmbias diff 0 0.5
etopn topn cmbias diff 0 -0.5

xcore vinp vinn topp topn sample clkc sel8 outp outn vdda 0 scira_core

* a kit buffer and 5 fF of wire on each output
xldp outp 0 0 vddd vddd ldp sky130_fd_sc_hd__buf_2
xldn outn 0 0 vddd vddd ldn sky130_fd_sc_hd__buf_2
cwp outp 0 5f
cwn outn 0 5f

* Noiseless loads on the integrating nodes, open (1 Tohm) except for .noise.
* At rhold = 100 ohm they sink the pair's current and hold xp and xn near vhold,
* as during integration, when the latch is still off and the nodes charge.
vhold hold 0 dc {vhold}
rholdp xcore.xcmp.xp hold r={rhold} noisy=0
rholdn xcore.xcmp.xn hold r={rhold} noisy=0

* KLU gives wrong .noise results, so keep the Sparse solver.
.options sparse
* bypass=1 skips a device's evaluation while its terminals hold still; the
* windows moved by under 1 ps and the noise not at all.
.options reltol=1e-4 vntol=1e-7 abstol=1e-14 method=gear bypass=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdda) v(clkc) v(outp) v(xcore.xcmp.xp) v(xcore.xcmp.xn) v(xcore.xcmp.ap) v(xcore.xcmp.an)

echo bits cm_v window_s takeover_v > noise_windows.txt
let failures = 0

* cases: three common modes for each pair
compose case_bits values 10 10 10 8 8 8
compose case_sel values 0 0 0 1 1 1
compose case_mv values 600 300 20 600 300 20
let case_cm = case_mv / 1000

let run = 0
while run < 6
  let bits = case_bits[run]
  let mv = case_mv[run]
  let level = case_cm[run]
  let selv = case_sel[run]
  alterparam vcm=$&level
  alterparam sel=$&selv
  alterparam rhold=1e12
  alterparam vhold=0
  reset
  echo case $&run: pair of $&bits bits at common mode $&level V

  * The window ends when the common mode of ap and an rises through 50 mV. The
  * latch PMOS devices conduct from then on, so the input pair's charge on xp and
  * xn is handed to the latch. The pair keeps steering current after that, so
  * this short window gives an upper estimate of the noise. A 25 ps step limit
  * gave the windows of a 5 ps one within 1 ps, at a fifth of the time.
  tran 5p 46n 0 25p
  let supply = 0
  meas tran supply find v(vdda) at=28n
  if supply < 1
    let failures = failures + 1
  end
  let half = supply / 2
  let latch_cm = (v(xcore.xcmp.ap) + v(xcore.xcmp.an)) / 2
  let pair_cm = (v(xcore.xcmp.xp) + v(xcore.xcmp.xn)) / 2
  let tc = -1
  let tl = -1
  meas tran tc when v(clkc)=$&half rise=1 td=25n
  meas tran tl when latch_cm=0.05 rise=1 td=$&tc
  let window = tl - tc
  let takeover = -1
  if tc < 0
    let failures = failures + 1
    let window = -1
  end
  if tl < 0
    let failures = failures + 1
    let window = -1
  end
  if window > 0
    meas tran takeover find pair_cm at=$&tl
  end
  let window_ns = window * 1e9
  echo window $&window_ns ns with the pair common mode at $&takeover V at its end
  echo $&bits $&level $&window $&takeover >> noise_windows.txt

  * The latch's metastable point is no integration point: the latch holds xp and
  * xn above 1.1 V there, which leaves the pair in triode at low common mode.
  * Hold the integrating nodes halfway to the takeover level instead.
  let middle = takeover / 2
  alterparam rhold=100
  alterparam vhold=$&middle
  reset
  op
  let pair_v = v(xcore.xcmp.xp)
  let latch_v = v(xcore.xcmp.ap)
  let pair_split = abs(v(xcore.xcmp.xp) - v(xcore.xcmp.xn)) * 1e3
  echo integration point: xp $&pair_v V ap $&latch_v V xp - xn $&pair_split mV
  if pair_split > 1
    let failures = failures + 1
  end

  * noise referred to vdiff, output across the pair's integrating nodes
  noise v(xcore.xcmp.xp, xcore.xcmp.xn) vdiff dec 20 1k 100G
  setplot previous
  wrdata noise_{$&bits}b_{$&mv}mv.txt inoise_spectrum
  let run = run + 1
end

echo noise_failures = $&failures
.endc
.end
