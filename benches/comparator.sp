* comparator decision at 0.5 mV overdrive
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/scira_bootstrap.spice
.include ../build/xschem/scira_comparator.spice
.include ../cells/scira_core.spice

.param vdd=1.8 vref=1.2
.param vcm=0.6 sel=0
* Each bottom plate steps by vstep, so the top plates see just over 0.5 mV
* once the comparator's input and the switches' junctions have attenuated the
* step. overdrive_min_uv shows what arrived.
.param vstep=0.26m

* supplies from 0 V
vsupa supa 0 pwl(0 0 20n {vdd})
rsupa supa vdda 1
vsupd supd 0 pwl(0 0 20n {vdd})
rsupd supd vddd 1

* clock through the kit clock buffer that drives CLKC in the ADC, rising every 50 ns
vclk clkin 0 pulse(0 {vdd} 49.5n 1n 1n 24n 50n)
xclk clkin 0 0 vddd vddd clkc sky130_fd_sc_hd__clkbuf_4
* estimated top-level routes from the logic to the core, as in the ADC
cwck clkc 0 10f
cwsl sel8 0 6f

* select through a kit inverter
vsel selin 0 pwl(0 0 20n {vdd*(1-sel)})
xsel selin 0 0 vddd vddd sel8 sky130_fd_sc_hd__inv_2

* common mode at the core's inputs through the column buffer model
vcmsrc cmsrc 0 pwl(0 0 20n {vcm})
rinp cmsrc vinp 2k
cinp vinp 0 1p
rinn cmsrc vinn 2k
cinn vinn 0 1p

* SAMPLE through kit cells. A first track phase and a 20 ns hold prime the
* switches' boost capacitors, as the logic's priming conversion does; the
* switches then track the common mode until 180 ns and hold it.
vsam samsrc 0 pwl(0 0 30n 0 31n {vdd} 80n {vdd} 81n 0 100n 0 101n {vdd} 180n {vdd} 181n 0)
xsam samsrc 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4

* top plates over the bench's bottom-plate capacitors
ctop_p inp botp 2.8p
ctop_n inn botn 2.8p

* bottom plates: -10 mV warm-up, then +0.5, -0.5, +0.5, -0.5 mV
vbot_p botsp 0 pwl(0 0 185n 0 186n {-20*vstep} 235n {-20*vstep} 236n {vstep}
+ 285n {vstep} 286n {-vstep} 335n {-vstep} 336n {vstep} 385n {vstep} 386n {-vstep})
vbot_n botsn 0 pwl(0 0 185n 0 186n {20*vstep} 235n {20*vstep} 236n {-vstep}
+ 285n {-vstep} 286n {vstep} 335n {vstep} 336n {-vstep} 385n {-vstep} 386n {vstep})
rbot_p botsp botp 10
rbot_n botsn botn 10

* core under test, switches off while the comparator decides
xcore vinp vinn inp inn sample clkc sel8 outp outn vdda 0 scira_core

* a kit buffer and 5 fF of wire on each output
xldp outp 0 0 vddd vddd ldp sky130_fd_sc_hd__buf_2
xldn outn 0 0 vddd vddd ldn sky130_fd_sc_hd__buf_2
cwp outp 0 5f
cwn outn 0 5f

* trtol=1 holds each step to the truncation error itself, in place of the
* default sevenfold allowance, so that a 200 ps step limit reads the delay
* within 0.11% of a 10 ps one, in under half the time of a 20 ps one.
* bypass=1 skips a device's evaluation while its terminals hold still: 13%
* less time, with the delay within 0.5 ps.
.options reltol=1e-5 vntol=1e-7 abstol=1e-14 method=gear trtol=1 bypass=1

.control
set num_threads=1
save v(clkc) v(outp) v(outn) v(inp) v(inn) v(vdda) i(vsupa)

let delay_ns = 0
let wrong = 0
let hold_errors = 0
let missed = 0
let overdrive_min_uv = 1000
let energy_10b_pj = 0
let energy_8b_pj = 0
let delay_8b_ns = 0

* 10-bit at three common modes, then 8-bit
let cms = vector(4)
let cms[0] = 0.6
let cms[1] = 0.3
let cms[2] = 0.02
let cms[3] = 0.6
let run = 0
while run < 4
  let cm = cms[run]
  let selv = 0
  if run = 3
    let selv = 1
  end
  alterparam vcm=$&cm
  alterparam sel=$&selv
  reset
  tran 20p 450n 0 200p
  echo run $&run: common mode $&cm V, SEL8 $&selv

  let supply = 0
  meas tran supply find v(vdda) at=150n
  if supply < 1
    let missed = missed + 1
  end
  let half = supply / 2

  * measure decisions 1 to 4 after the warm-up
  let k = 1
  let sgn = 1
  let worst = 0
  while k <= 4
    let tfrom = 200n + 50n * k - 5n
    let tfall = 200n + 50n * k + 25n
    let tnext = 200n + 50n * k + 49.5n
    let tc = -1
    let to = -1
    meas tran tc when v(clkc)=$&half rise=1 td=$&tfrom
    meas tran to when v(outp)=$&half cross=1 td=$&tc
    let tod = tc - 0.5n
    meas tran vtp find v(inp) at=$&tod
    meas tran vtn find v(inn) at=$&tod
    meas tran qend find v(outp) at=$&tfall
    meas tran qmin min v(outp) from=$&tfall to=$&tnext
    meas tran qmax max v(outp) from=$&tfall to=$&tnext
    meas tran nmin min v(outn) from=$&tfall to=$&tnext
    meas tran nmax max v(outn) from=$&tfall to=$&tnext
    if tc < 0
      let missed = missed + 1
    end

    * A decision with no output edge counts as the whole 25 ns evaluation.
    let d = (to - tc) * 1e9
    if to < 0
      let d = 25
    end
    if d > 25
      let d = 25
    end
    if d > worst
      let worst = d
    end

    let od = abs(vtp - vtn) * 1e6
    if od < overdrive_min_uv
      let overdrive_min_uv = od
    end

    * check the direction, then the hold through the reset half
    if sgn * (qend - half) < 0
      let wrong = wrong + 1
    end
    if sgn > 0
      if qmin < half
        let hold_errors = hold_errors + 1
      end
      if nmax > half
        let hold_errors = hold_errors + 1
      end
    else
      if qmax > half
        let hold_errors = hold_errors + 1
      end
      if nmin < half
        let hold_errors = hold_errors + 1
      end
    end
    echo decision $&k: sign $&sgn, overdrive $&od uV, delay $&d ns
    let k = k + 1
    let sgn = -sgn
  end

  * energy from VDDA over the four measured cycles
  let qsup = 0
  meas tran qsup integ i(vsupa) from=245n to=445n
  if qsup = 0
    let missed = missed + 1
  end
  let energy = -qsup * supply / 4 * 1e12
  echo energy per decision $&energy pJ
  if run < 3
    if worst > delay_ns
      let delay_ns = worst
    end
    if energy > energy_10b_pj
      let energy_10b_pj = energy
    end
  else
    let delay_8b_ns = worst
    let energy_8b_pj = energy
  end
  let run = run + 1
end

echo delay_ns = $&delay_ns
echo wrong = $&wrong
echo hold_errors = $&hold_errors
echo delay_8b_ns = $&delay_8b_ns
echo energy_10b_pj = $&energy_10b_pj
echo energy_8b_pj = $&energy_8b_pj
echo overdrive_min_uv = $&overdrive_min_uv
echo missed_measurements = $&missed
.endc
.end
