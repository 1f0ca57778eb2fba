* comparator input capacitance at the top plates
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/scira_bootstrap.spice
.include ../build/xschem/scira_comparator.spice
.include ../cells/scira_core.spice

.param vdd=1.8 vref=1.2
.param vcm=0.6 sel=0
* Each top plate steps by dv and back while the other holds. TOPP sits two
* steps above TOPN, so every decision goes the same way.
.param dv=10m

* supplies from 0 V
vsupa supa 0 pwl(0 0 20n {vdd})
rsupa supa vdda 1
vsupd supd 0 pwl(0 0 20n {vdd})
rsupd supd vddd 1

* clock through the kit clock buffer that drives CLKC in the ADC, rising every 50 ns
vclk clkin 0 pulse(0 {vdd} 49.5n 1n 1n 24n 50n)
xclk clkin 0 0 vddd vddd clkc sky130_fd_sc_hd__clkbuf_4
cwck clkc 0 10f
cwsl sel8 0 6f

* select through a kit inverter
vsel selin 0 pwl(0 0 20n {vdd*(1-sel)})
xsel selin 0 0 vddd vddd sel8 sky130_fd_sc_hd__inv_2

* switch inputs at the common mode through the column buffer model
vcmsrc cmsrc 0 pwl(0 0 20n {vcm})
rinp cmsrc vinp 2k
cinp vinp 0 1p
rinn cmsrc vinn 2k
cinn vinn 0 1p

* SAMPLE as in the comparator bench: the switches are primed, track until
* 180 ns and stay off from then on
vsam samsrc 0 pwl(0 0 30n 0 31n {vdd} 80n {vdd} 81n 0 100n 0 101n {vdd} 180n {vdd} 181n 0)
xsam samsrc 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4

* Top plates driven by the bench. Steps of 200 ps fall 12 ns into an
* evaluation half (decided and latched) or 12 ns into a reset half. Each up
* step is undone one clock cycle later at the same phase, so leakage and the
* comparator's own periodic charge cancel in the difference.
vtopp topp 0 pwl(0 0 20n {vcm+dv}
+ 212n {vcm+dv} 212.2n {vcm+2*dv} 262n {vcm+2*dv} 262.2n {vcm+dv}
+ 337n {vcm+dv} 337.2n {vcm+2*dv} 387n {vcm+2*dv} 387.2n {vcm+dv})
vtopn topn 0 pwl(0 0 20n {vcm-dv}
+ 237n {vcm-dv} 237.2n {vcm} 287n {vcm} 287.2n {vcm-dv}
+ 312n {vcm-dv} 312.2n {vcm} 362n {vcm} 362.2n {vcm-dv})

xcore vinp vinn topp topn sample clkc sel8 outp outn vdda 0 scira_core

* a kit buffer and 5 fF of wire on each output
xldp outp 0 0 vddd vddd ldp sky130_fd_sc_hd__buf_2
xldn outn 0 0 vddd vddd ldn sky130_fd_sc_hd__buf_2
cwp outp 0 5f
cwn outn 0 5f

.options reltol=1e-5 vntol=1e-7 abstol=1e-15 method=gear bypass=1

.control
set num_threads=1
save v(clkc) v(outp) v(vdda) i(vtopp) i(vtopn)

let failures = 0
let dv = 10m
let worst = vector(4)

* cases: both pairs at 0.6 V and 20 mV common mode
compose case_sel values 0 0 1 1
compose case_cm values 0.6 0.02 0.6 0.02

let run = 0
while run < 4
  let cm = case_cm[run]
  let selv = case_sel[run]
  alterparam vcm=$&cm
  alterparam sel=$&selv
  reset
  tran 20p 400n 0 100p
  echo case $&run: SEL8 $&selv, common mode $&cm V

  let supply = 0
  meas tran supply find v(vdda) at=150n
  if supply < 1
    let failures = failures + 1
  end
  let half = supply / 2

  * each window runs from 1 ns before its step to 6 ns after it
  compose ups values 212n 337n 312n 237n
  compose sides values 0 0 1 1
  compose phases values 0 1 0 1
  let k = 0
  while k < 4
    let tup = ups[k]
    let t1 = tup - 1n
    let t2 = tup + 6n
    let t3 = tup + 49n
    let t4 = tup + 56n
    let qup = 0
    let qdown = 0
    let side = sides[k]
    let phase = phases[k]
    if side = 0
      meas tran qup integ i(vtopp) from=$&t1 to=$&t2
      meas tran qdown integ i(vtopp) from=$&t3 to=$&t4
    else
      meas tran qup integ i(vtopn) from=$&t1 to=$&t2
      meas tran qdown integ i(vtopn) from=$&t3 to=$&t4
    end
    * the source delivers the up step's charge, so its current is negative
    let c = (qdown - qup) / (2 * dv) * 1e15
    if c <= 0
      let failures = failures + 1
    end
    if phase = 0
      echo case $&run: evaluation, side $&side (0 TOPP, 1 TOPN), $&c fF
    else
      echo case $&run: reset, side $&side (0 TOPP, 1 TOPN), $&c fF
    end

    * keep the worst of both sides and both common modes, reset and evaluation apart
    let slot = 2 * selv + phase
    if c > worst[slot]
      let worst[slot] = c
    end
    let k = k + 1
  end

  * every decision must go one way, or an evaluation window saw a latch in motion
  let k = 0
  while k < 4
    let tq = 220n + 50n * k
    let q = 0
    meas tran q find v(outp) at=$&tq
    if q < half
      let failures = failures + 1
    end
    let k = k + 1
  end
  let run = run + 1
end

if failures = 0
  let cin_eval_10b_ff = worst[0]
  let cin_10b_ff = worst[1]
  let cin_eval_8b_ff = worst[2]
  let cin_8b_ff = worst[3]
  echo cin_10b_ff = $&cin_10b_ff
  echo cin_8b_ff = $&cin_8b_ff
  echo cin_eval_10b_ff = $&cin_eval_10b_ff
  echo cin_eval_8b_ff = $&cin_eval_8b_ff
else
  echo $&failures measurements failed, no capacitance printed
end
.endc
.end
