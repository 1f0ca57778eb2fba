* comparator offset against common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/scira_bootstrap.spice
.include ../build/xschem/scira_comparator.spice
.include ../cells/scira_core.spice

.param vdd=1.8 vref=1.2
.param vcm=0.6 sel=0 cm_count=4 rounds=3 first_span=36m next_span=2m next_rounds=2
* eight differential levels, lo+step to lo+8*step, split across the bottom plates
.param lo=-36m step=8m

* supplies from 0 V
vsupa supa 0 pwl(0 0 20n {vdd})
rsupa supa vdda 1
vsupd supd 0 pwl(0 0 20n {vdd})
rsupd supd vddd 1

* clock through a kit inverter, CLKC rising every 50 ns
vclk clkin 0 pulse({vdd} 0 49.5n 1n 1n 24n 50n)
xclk clkin 0 0 vddd vddd clkc sky130_fd_sc_hd__inv_2
* estimated top-level routes from the logic to the core, as in the ADC
cwck clkc 0 10f
cwsl sel8 0 6f

* pair select through a kit inverter (sel = 1 selects the 8-bit pair)
vsel selin 0 pwl(0 0 20n {vdd*(1-sel)})
xsel selin 0 0 vddd vddd sel8 sky130_fd_sc_hd__inv_2

* settings read by the control block: the first search span (first_span, doubled
* for the 8-bit pair), how many of the four common modes to search, how many
* rounds of eight levels to run at the first, and the span and rounds of each
* later common mode's search around the offset before it
vspan span 0 {first_span*(1+sel)}
vcount count 0 {cm_count}
vrounds rounds 0 {rounds}
vnspan nextspan 0 {next_span*(1+sel)}
vnrounds nextrounds 0 {next_rounds}

* common mode at the core's inputs through the column buffer model
vcmsrc cmsrc 0 pwl(0 0 20n {vcm})
rinp cmsrc vinp 2k
cinp vinp 0 1p
rinn cmsrc vinn 2k
cinn vinn 0 1p

* SAMPLE through kit cells: a first track phase and a 10 ns hold prime the
* switches, which then track the common mode until 80 ns
vsam samsrc 0 pwl(0 0 25n 0 26n {vdd} 50n {vdd} 51n 0 60n 0 61n {vdd} 80n {vdd} 81n 0)
xsam samsrc 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4

* top plates over the bench's bottom-plate capacitors
ctop_p inp botp 2.8p
ctop_n inn botn 2.8p

* bottom plates step in each reset half before the decisions at 100 ns to 450 ns
vbot_p botsp 0 pwl(0 0 85n 0 86n {(lo+1*step)/2} 135n {(lo+1*step)/2} 136n {(lo+2*step)/2}
+ 185n {(lo+2*step)/2} 186n {(lo+3*step)/2} 235n {(lo+3*step)/2} 236n {(lo+4*step)/2}
+ 285n {(lo+4*step)/2} 286n {(lo+5*step)/2} 335n {(lo+5*step)/2} 336n {(lo+6*step)/2}
+ 385n {(lo+6*step)/2} 386n {(lo+7*step)/2} 435n {(lo+7*step)/2} 436n {(lo+8*step)/2})
vbot_n botsn 0 pwl(0 0 85n 0 86n {-(lo+1*step)/2} 135n {-(lo+1*step)/2} 136n {-(lo+2*step)/2}
+ 185n {-(lo+2*step)/2} 186n {-(lo+3*step)/2} 235n {-(lo+3*step)/2} 236n {-(lo+4*step)/2}
+ 285n {-(lo+4*step)/2} 286n {-(lo+5*step)/2} 335n {-(lo+5*step)/2} 336n {-(lo+6*step)/2}
+ 385n {-(lo+6*step)/2} 386n {-(lo+7*step)/2} 435n {-(lo+7*step)/2} 436n {-(lo+8*step)/2})
rbot_p botsp botp 10
rbot_n botsn botn 10

* core under test, switches off while the comparator decides
xcore vinp vinn inp inn sample clkc sel8 outp outn vdda 0 scira_core

* a kit buffer and 5 fF of wire on each output
xldp outp 0 0 vddd vddd ldp sky130_fd_sc_hd__buf_2
xldn outn 0 0 vddd vddd ldn sky130_fd_sc_hd__buf_2
cwp outp 0 5f
cwn outn 0 5f

* bypass=1 skips a device's evaluation while its terminals hold still: a fifth
* less time, with the offsets within 6 uV.
.options reltol=1e-4 vntol=1e-7 abstol=1e-14 method=gear bypass=1

.control
set num_threads=1
save v(clkc) v(outp) v(inp) v(inn) v(vdda) v(span) v(count) v(rounds) v(nextspan) v(nextrounds)

* read the first search span from its source, then drop the operating
* point's plot so that the vectors below stay visible to every run
op
set span = $&span
set count = $&count
set rounds = $&rounds
set nextspan = $&nextspan
set nextrounds = $&nextrounds
destroy all
let search_span = $span
let cm_count = $count
let round_count = $rounds
let next_width = $nextspan
let next_count = $nextrounds

let cms = vector(4)
let cms[0] = 0.6
let cms[1] = 0.3
let cms[2] = 0.15
let cms[3] = 0.02
let offsets = vector(4)
let failed = 0
let levels = vector(8)


let run = 0
while run < cm_count
  let cm = cms[run]

  * The first common mode is searched over the whole span. Each later one starts
  * from the narrow span around the offset before it, and is searched again over
  * the whole span when its offset lies outside.
  let wide = 1
  if run > 0
    let wide = 0
  end
  let searching = 1
  while searching > 0
    if wide > 0
      let width = search_span
      let centre = 0
      let lo = -width
      let nround = round_count
    else
      let width = next_width
      let centre = offsets[run - 1]
      let lo = (centre - shift) / gain - width
      let nround = next_count
    end
    let step = 2 * width / 9
    let low = centre - width
    let high = centre + width

    * Each round of eight levels narrows the interval ninefold: to about 0.1 mV
    * after three rounds over the whole span, and to 0.05 mV after two over the
    * narrow one.
    let round = 0
    while round < nround
      alterparam vcm=$&cm
      alterparam lo=$&lo
      alterparam step=$&step
      reset
      * A 100 ps step limit moved offsets by at most one search step against
      * 50 ps; at 200 ps a decision 0.22 mV from the threshold went wrong.
      tran 50p 500n 0 100p
      let supply = 0
      meas tran supply find v(vdda) at=90n
      if supply < 1
        let failed = failed + 1
      end
      let half = supply / 2

      * read each level on the top plates and count the low decisions
      let lows = 0
      let i = 0
      while i < 8
        let tfrom = 95n + 50n * i
        let tc = -1
        meas tran tc when v(clkc)=$&half rise=1 td=$&tfrom
        if tc < 0
          let failed = failed + 1
        end
        let tod = tc - 0.5n
        let tq = tc + 20n
        meas tran vtp find v(inp) at=$&tod
        meas tran vtn find v(inn) at=$&tod
        meas tran q find v(outp) at=$&tq
        let levels[i] = vtp - vtn
        if q < half
          let lows = lows + 1
        end
        let i = i + 1
      end

      * fit the top-plate levels to the bottom-plate steps, then place the next
      * staircase inside the interval between the last low and the first high decision
      let gain = (levels[7] - levels[0]) / (7 * step)
      let shift = levels[0] - gain * (lo + step)
      if lows = 0
        let high = levels[0]
      else
        if lows = 8
          let low = levels[7]
        else
          let low = levels[lows - 1]
          let high = levels[lows]
        end
      end
      let lo = (low - shift) / gain
      let step = (high - low) / 9 / gain
      echo common mode $&cm V, round $&round: $&lows low, offset between $&low and $&high V
      let round = round + 1
    end
    let searching = 0
    if low < centre - 0.97 * width
      let searching = 1
    end
    if high > centre + 0.97 * width
      let searching = 1
    end
    if searching > 0
      if wide > 0
        let failed = failed + 1
        let searching = 0
      else
        echo common mode $&cm V: the offset lies outside the narrow span, searching the whole span
        let wide = 1
      end
    end
  end
  let offsets[run] = (low + high) / 2
  let run = run + 1
end

let offset_0p6_mv = offsets[0] * 1e3
echo offset_0p6_mv = $&offset_0p6_mv

* the shift needs every common mode
if cm_count = 4
  let offset_0p3_mv = offsets[1] * 1e3
  let offset_0p15_mv = offsets[2] * 1e3
  let offset_0p02_mv = offsets[3] * 1e3
  let shift_lsb = (vecmax(offsets) - vecmin(offsets)) / 2.34e-3
  echo offset_0p3_mv = $&offset_0p3_mv
  echo offset_0p15_mv = $&offset_0p15_mv
  echo offset_0p02_mv = $&offset_0p02_mv
  echo shift_lsb = $&shift_lsb
end
echo search_failures = $&failed
.endc
.end
