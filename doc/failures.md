# Design failures

Each entry is a failure met while designing SCIRA, with its cause and its fix. The figures come from design runs of the named bench with `signoff sim`, outside CI, on the design as it was at that time.

## DAC driver too slow back to VREF
The MSB bottom plate, returning to VREF, was 0.20 LSB from its final value 15 ns after the edge at tt and 0.56 LSB at slow_cold (driver bench). Cause: the unit driver's PMOS was 1 um wide and sees only 1.2 V of gate drive, because its source is VREF. Fix: the PMOS is 3 um wide, which gives 0.011 LSB at slow_cold.

## Power bench read no figure
The power bench printed empty values. Cause: a `{vdd}` parameter inside a .control block is not expanded, so every `let` that used it failed. Fix: power is computed from the source voltages and currents recorded in the run.

## Conversion control
- A falling edge always lies between the synchronised reset release and the first conversion start, and it advanced the tracking counter by one. Fix: the counter resets to 0 and counts from 1, so that edge brings it to its start value.
- With a reset value of 15 on that counter, synthesis needed set flip-flops on a falling edge, which the library lacks, so Yosys put inverters on the gated clock. The fix above removed them.
- A mode register without reset went unnoticed when MODE8 was low at power-up, because the kit's clock-gate model gives an unknown-to-0 edge at time 0 that loaded a 0. Fix: the directed test also powers up with MODE8 high.
- Icarus 13 returned 1 from `$isunknown` on a fully known concatenation. Fix: the test checks for unknowns by XOR reduction.

## Co-simulation stopped by a time reversal
The function bench at slow_cold printed "time reversal in Icarus Shim VPI" once during the supply ramp, which voids the run. Cause: ngspice rejected an analog step 2.3 ps behind the time that Icarus had already reached, while clock edges of a still-rising supply crossed the bridge threshold. A coarser time precision in the RTL does not help, because the kit's cell models set 1 ps. Fix: the benches start the clock at 250 ns, once the supplies are up, as a timing generator would after power-good.

## Bootstrapped switch
- At the default reltol of 1e-3 the held samples carried integration error that read as a spur between 70 and 93 dB, and it moved with the integration method. Fix: the sampler bench runs at reltol 1e-4.
- A PMOS charger for the boost capacitor, with its well on the capacitor's top, forward-biased its source junction by 0.36 to 0.50 V at power-up and at every hold edge. Fix: an NMOS charger with a pumped gate.
- The cascode midpoint of the gate pull-down floated up to 2.27 V by coupling, so the pull-down device saw 2.27 V across it. Fix: a clamp that holds the midpoint at VDDA while tracking.
- The bottom of the boost capacitor went 0.16 to 0.46 V below VSS at the track edge, because charge sharing pulled the capacitor's top down while its bottom floated. Fix: the bottom's pull-down stays on until the gate has risen, and the gate's pass device was narrowed.
- A weak gate pull-down, tried to protect the cascode, lowered the SFDR to 66 to 72 dB. Fix: a fast pull-down with an 8 um LVT cascode.
- The gate's pass device saw 2.07 V across it while the gate fell with the capacitor's bottom still high. Fix: a stronger bottom pull-down, triggered directly from SAMPLE.
- PMOS devices at L = 0.15 um leaked 48 nA/um at fast_hot, which raised the energy to 0.8 pJ per sample. Fix: every PMOS in the switch is high-Vt.
- pfet_01v8_hvt at 0.42/0.5 um fails at ss and 0.55/0.5 um gives NaN at ff, which stopped the operating point. Fix: every geometry was checked at the three corners and those two are not used.
- A weak long-channel inverter in the delay stage over- and undershot by 0.07 to 0.1 V. Fix: a long-channel pass gate into a MIM capacitor.
- The charger's Vgs reached 2.09 V on the first cycle after power-up. Fix: a smaller pump capacitor and an LVT charger.

## Comparator offset moved with common mode
An early comparator cut, run in 8 mismatch samples at tt, moved its offset by 0.71 to 8.76 LSB between 0.6 V and 20 mV common mode (offset at 20 mV up to 27 mV), and two of eight static mismatch samples missed the 1.5 LSB row. Cause: PMOS-only isolation switches held the pair's drains about one threshold above the latch nodes, so the pair entered triode at low common mode, and with L = 0.15 um the pair's intrinsic gain of about 8 let latch mismatch reach the input. Fix: transmission-gate isolation, a regular-Vt pair at L = 0.17 um with its body on VDDA, and larger LVT latch PMOS devices. The shift is now 0.0001 to 0.335 LSB in the same 8 samples.

## Comparator, other failures
- A regular PMOS pair has a threshold of about 1 V at -40 C, so with L of 0.25 um or more it starved at 0.6 V common mode at slow_cold (8 to 13 ns). An LVT pair fixed the headroom but left no room for the latch at 20 mV. Fix: the regular pair at L = 0.17 um with its body on VDDA.
- A strong tail made slow_cold fast but doubled the offset shift, and a weak one did the reverse. Fix: an LVT tail of 1.2/0.5 um.
- Regular-Vt isolation gates dropped about 0.35 V mid-swing at slow_cold. Fix: LVT devices.
- A skewed output inverter with a threshold near 1 V added about 1 ns at slow_cold. Fix: balanced inverters, with the hold margin checked at 1 uV input.
- nfet_01v8_lvt at L = 0.15 um with 2 um fingers fails the BSIM4 parameter check at ff, which stopped every fast_hot run. Fix: L = 0.18 um.
- The offset search lost its bound when every decision came out the same way. Fix: the staircase keeps both bounds.
- A control variable named `e` clashed with ngspice's constant, so a failed run printed 2.718 pJ. Fix: renamed, and a failed measurement now raises `missed_measurements`.
- The 0.5 mV bottom-plate step reached the top plates as 497 uV at fast_hot. Fix: the bench's step is 0.255 mV per side.

## First sample after reset at slow_cold
In a design run of the sampler bench at slow_cold the first held sample after power-up was 49 mV off, while every later sample and every sample at tt and fast_hot was within 1.6 mV. Cause: during reset SAMPLE stays low, so the switch's boost capacitor charges only to VDDA minus a threshold (0.94 V) until the pump has run one SAMPLE cycle. A one-cycle SAMPLE pulse from the reset synchroniser was planned first and rejected in review, because it could glitch on reset assertion and its 50 ns low phase had no recharge budget. Fix: the first conversion after every reset is a priming conversion whose code is dropped, so the boost capacitors recharge in a normal hold phase before the first code. The function bench at slow_cold now reads the first code after power-up and after a mid-run reset exactly on the fitted line (first_error_lsb 0, design runs of the function bench with `signoff sim` at tt and slow_cold). The same bench on a copy of the logic without the priming conversion read the first code after power-up at +1.0 V as 986 against 944 for the same level later, 42 LSB off (design run at slow_cold, outside the project).

## Comparator noise bench
- At the latch's symmetric point of the evaluation phase the latch holds the pair's drains at 1.25 to 1.42 V, which puts the pair in triode at 0.3 and 0.02 V common mode and read 4.0 and 17.7 mV rms at tt. Cause: that point is not an integration point. Fix: two noiseless 100 ohm loads hold the integrating nodes halfway to the latch's takeover level during .noise only.
- `vector(6)` in ngspice counts 0 to 5, so the 10-bit cases at 0.3 and 0.02 V ran on the 8-bit pair. Fix: the case lists are set with `compose ... values`.
- A node and a control vector both named `cm` made `$&cm` expand to a whole waveform. Fix: distinct names.

## Offset bench on the core
- After the bench moved to the core, a vector named `span` read from a saved node was shadowed by that node's waveform in every later plot, so the search bounds of the second common mode carried over from the first and two of two samples reported offsets of 2 and 3 V at 0.15 and 0.02 V common mode (design run at tt). Fix: the control vector is named search_span and the operating point's plot is dropped.
- The vectors set after an `op` lived in its plot and vanished at the first transient. Fix: read the settings into control variables and drop the plot before any vector is set.

## Switch layout
Design runs of the sampler bench on the extracted switch, with `signoff sim` and a scratch configuration, outside CI.
- The kit's generator takes the width of one finger, so `w 16 nf 4` drew the main switch four times too wide. Fix: `w 4 nf 4`.
- The generator silently raises a MIM capacitor to 2 um, so the 1.5 um pump and delay capacitors came out too large. Fix: pass `wmin 1.5 lmin 1.5`.
- Interleaved source and drain metal put 3.07 fF between VIN and VOUT and doubled the hold droop (0.80 mV at tt, 1.0 mV at fast_hot). Fix: metal 1 covers half of each strip, 1.54 fF, droop 0.40 and 0.51 mV.
- The PH1 and PH2 tracks side by side pushed the pump inverter to 1.964 V at fast_hot. Fix: the pump capacitors were reordered, cutting that coupling from 1.39 to 0.79 fF.
- Other first cuts failed DRC (metal 3 within 1.34 um of a capacitor plate, drains shorted to the SAMPLE track, two guard rings sharing an edge, metal 2 notches, an implant past the cell edge) and were redrawn.

## Device stress at fast_hot
With the wire-load estimates gone and SAMPLE from the ADC's own buffer, the largest terminal voltage of the switch at fast_hot read 1.983 V on the schematic and 1.979 V on the extracted switch (sampler bench, design runs), over the 1.95 V rule. Cause: the sharp SAMPLE edge kicked the outputs of the inverters that it drives 50 to 80 mV past VDDA through their gate-drain capacitance before they switched, and at 1.9 V there are only 50 mV of room. Fix: SAMPLE reaches the switch's gates through a 10 kohm poly resistor with a 60 fF gate capacitor (net SI), bypassed while SD is high so that the hold edge stays sharp, an NMOS clamp on MID in place of the PMOS, a wider bottom-plate pull-down and adjusted pump inverters. The worst is now 1.931 V extracted at fast_hot. Tried and dropped: filtering both edges of SAMPLE (SFDR fell from 92 to 77 dB), an LVT gate pull-down (XMTG saw 1.94 V at slow_cold), a narrower XMTG (2.13 V at slow_cold), long-channel XMKP or XMCGN2 (SI reached 1.98 V), PH2 from SD (the pump swing fell by 0.5 V), a 2 um or LVT clamp on MID (20 to 90 fJ more per sample). The boosted gate now sits 20 to 30 mV lower, which raises Ron by about 3%.

A Magic session that runs the full DRC style before `gds write` drops the RPM implant of the poly resistor, so LVS reads a generic poly resistor. The layout scripts write the GDS without running DRC first.

## Comparator layout
- With a gate contact left out, the kit centres a device on its lopsided bounding box, so its gates landed off the intended position and the diffusion hit the guard ring. Fix: place each device by the centre of its gate area.
- The extracted comparator answered OUTP high in every decision (wrong 8, hold_errors 16 at tt) while the schematic was right. Cause: uneven couplings of a few hundredths of a femtofarad on the latch nodes and up to 0.55 fF between the input lines and the pair drains, from trunks of unequal length and clock lines beside one latch node only. Fix: every paired net is drawn as an exact mirror, with VSS and VDDA shields.
- Extraction raised the comparator's delay at slow_cold from 3.78 to 5.79 ns with the 1.2 um tail. Nearly all of it is wiring capacitance (3.57 ns with the wiring removed). Drawing the pair and latch strips on local interconnect gained only 0.09 ns. A 1.6 um tail gave 4.81 ns but an offset shift of 0.536 LSB in one of 8 mismatch samples, over the 0.5 LSB row. Fix: a 1.4 um tail, 0.452 LSB worst shift in the same samples (design runs at tt with `signoff sim`).
- Once the comparator bench primed the switches like the logic does, the top plates held the 0.6 V common mode exactly and the delay at slow_cold rose to 5.97 ns on the extracted core (design run of the comparator bench under signoff/scira_core.toml); before, an unprimed switch had left them at 0.515 V, where the PMOS pair is faster. Driving CLKC with the clkbuf_4 that drives it in the ADC gave 5.94 ns. The margin to 6 ns is 1%. A faster tail costs offset shift, so the comparator needs a redesign to win margin back (open).

## Noise bench at slow_cold
The first sign-off run on the extracted core gave no noise figure at slow_cold, because the 8-bit pair at 0.6 V common mode needs 3.9 ns to hand over to the latch and the bench's transient stopped 3.6 ns after CLKC rose. Fix: the transient runs to 16 ns after CLKC. Before that run, a check that the latch rests at its metastable point with CLKC high failed on the extracted core in four of six cases, because Newton left the symmetric point once the devices were renumbered; that point was never used for the estimate, so the check was removed and the integration point's own symmetry check stays.

## CI time
With the core extracted, one whole-circuit static run took about 10 CPU minutes at tt, and the CI run of commit 8f89d72 took 288 CPU minutes, over the 30-minute aim on 8 cores. Attempts, each a design run of one bench at tt with `signoff sim`, outside CI:
- reltol 1e-3 in the whole-ADC harness cut the static run from 504 to 275 CPU seconds, but moved three of the eight codes by one and the fitted error from 0.569 to 1.144 LSB. Dropped: the top plates hold charge for a microsecond, and 1e-3 of 0.6 V is a quarter of an LSB at every step.
- The twelve kit buffers on DOUT, DMODE and DVALID were dropped (no analog block reads those pins, so the co-simulation bridge drives them), and the eighteen plate signals reach the drivers through a kit inverter each in place of a two-stage buffer. The static run fell from 504 to 277 CPU seconds with the same eight codes (0.569 LSB) and the same analog power (10.81 uW in 10-bit mode). Kept.
- The comparator and offset benches run with a 20 ps and 50 ps step limit. Without it the comparator bench took the same time and gave the same delays (5.9298 ns at slow_cold), and the offset bench the same time and offsets. The offset bench with the default vntol and abstol was 7% faster with offsets within 6 uV. Both dropped, as not worth a change of the benches' accuracy.
- The two sign-off configurations run side by side in `make signoff`, so that the core's comparator runs fill cores that the whole-ADC runs leave idle.
- The test command became `make -j 3 check`, so that the script and RTL tests run beside the build of the views. The first CI run of it failed at once: the flow's own make inherited the job server and raced its stages (no rule for 2_1_floorplan.sdc). Fix: flow/run.sh drops MAKEFLAGS for the flow's make.

The CI run of commit 4a9af3f, on an otherwise idle machine, still took 76.7 minutes and 388 CPU minutes: the rows 51.5 minutes and the planted faults 21. Each whole-circuit run takes 5 to 7 CPU minutes with the extracted core when all 8 cores are busy, against 4.6 on a lightly loaded machine, and the model bench 6 to 10.

Second round, design runs on copies of that CI run's decks with sign-off's start-up file, outside CI. Times are user CPU seconds on a busy machine, so compare them within one item only.
- The step-limit test above was void: ngspice's default step limit is the print step, so leaving out the fourth argument of `tran 20p 450n 0 20p` changed nothing. A profile of the time points showed 92% of the comparator and offset benches' points at the step limit, and a fifth of the static run's at the 1 ns print step.
- Comparator bench at slow_cold, delay against the step limit: 10 ps 5.9307 ns, 20 ps 5.9298, 50 ps 5.9227, 100 ps 5.9147, 200 ps 5.9081; with trtol=1, 50 ps 5.9262, 100 ps 5.9240 and 200 ps 5.9241. Kept: trtol=1 with 200 ps, 141 against 325 CPU s at tt. The delay reads 0.11% below the 10 ps run at slow_cold, and 0.10% and 0.04% below the 20 ps run at tt and fast_hot.
- Offset bench: at 200 ps a decision 0.22 mV from the threshold went wrong at 0.3 V common mode (the model's narrow search found -0.44 mV, where 50 and 100 ps find 0 within 0.22 mV). Kept 100 ps, where the offsets of two mismatch samples stayed within one search step (0.1 mV) of the 50 ps run. The later common modes now start from a 2 mV span around the offset before them and run two rounds, falling back to the whole span, so a sample takes 9 transients in place of 12. Together: 219 CPU s a sample against about 470.
- Noise bench: a 25 ps step limit in place of 5 ps gave the same windows within 1 ps and the same noise within 0.1 uV, at a fifth of the time. Kept.
- Whole-circuit harness: a 10 ns step limit in place of the 1 ns print step cut the static run at tt from 379 to 289 CPU s with the same codes and the residue within 1.2 uV. Kept. Gear integration on top of it gave no gain and was dropped.
- The model and agreement benches run their block simulations side by side, the agreement's static run among them. In a design run at tt, with the offset search's step limit still at 200 ps, the model bench took 292 CPU s and 100 s of wall time, against 703 CPU s and 18 minutes in CI.
- The planted comparator fault moved to the core's own configuration, whose single row ends early, so that it runs beside the whole ADC's rows instead of after them; sign-off runs each configuration's faults only after its rows.
- The OpenROAD flow runs on six threads in place of two: the routers' pin access took most of its 3.8 minutes. The routed netlist and its timing are the same.

The CI run of commit 17cb652 took 41.4 minutes and 262 CPU minutes, with the same figures except the comparator delay (5.9241 ns at slow_cold) and the offset shift (0.268 LSB). A whole-circuit run there took 450 CPU s under full load, against 290 s on a lightly loaded machine.

Third round, design runs as above:
- bypass=1 (a device is not evaluated again while its terminals hold still) in the whole-circuit harness: 273 against 348 CPU s for the static run at tt, the same codes at tt and slow_cold, the residue within 14 uV and the same function codes at fast_hot. In the comparator bench 13% less time with the delay within 0.5 ps, in the offset bench 23% less with the offsets within 6 uV, in the noise bench the same noise. Kept in those four. In the sampler bench it moved the SFDR by 0.1 to 0.2 dB (85.23 to 85.00 dB at fast_hot), so that bench and the held-sample deck keep full evaluation.
- The kit buffers on CLK, RST_N and MODE8 inside the top level, and the bench's kit drivers of those pins, fed only the co-simulation bridge. Without them the static run at tt took 145 against 244 CPU s (24930 against 34717 time points), with the same codes and the residue 45 uV away. Kept: the pins reach the bridge directly.
- The drawn core's configuration starts once the core's views exist, while the flow still runs, and its planted comparator fault rebuilds only those views.

The CI run of commit b85d5d8 took 22.6 minutes and 155 CPU minutes on an otherwise idle machine, inside the 30-minute aim: 3 minutes for the views and tests, 17 for the whole ADC's rows (the drawn core's configuration, with its two planted faults, ended beside them after 9.5 minutes) and 2.5 for the other two planted faults. SIGNOFF PASS on both configurations, with the same codes at every corner as the CI run of commit 67b3e92 and the comparator delay at 5.9237 ns.

## Logic flow and its energy
Energy of the routed conversion control per conversion at tt (scripts/logic_power.py on each flow run, design runs outside CI):

| Step | 10-bit | 8-bit |
|---|---|---|
| Stock flow settings | 113 pJ | 61 pJ |
| Clock tree on CLK only, of clkbuf_2 cells, no port buffers, 60% utilisation | 26.9 pJ | 15.9 pJ |
| The tree's two leaf buffers removed after CTS (flow/post_cts.tcl) | 25.1 pJ | 15.0 pJ |
| Slow corner changed to ss, -40 C, 1.60 V (final) | 25.4 pJ | 15.2 pJ |

- The stock clock tree put clkbuf_16 trees on every gated clock, with delay buffers, and took about three quarters of the logic's power. Fix: CTS_ARGS builds a tree on CLK alone, of clkbuf_2 cells, and each clock-gating cell drives its registers directly.
- Port buffering put a delay cell on every port, CLKC included. Fix: DONT_BUFFER_PORTS.
- The tree builder always split CLK into two leaf buffers. Fix: post_cts.tcl moves their sinks to the root buffer before timing repair.
- OpenSTA's read_vcd matched only the 38 ports, because the VCD held the top level alone. Fix: the activity bench dumps two levels, and all 651 pins are annotated.
- The routed netlist lists its ports alphabetically, and d_cosim connects by position. Fix: flow/scira_ctrl_cosim.sv restores the RTL's port order around the routed netlist.
- Removing the code register (DOUT loaded from the SAR registers at the start edge, DP and DN gated with convert) saved 0.6 uW in 10-bit and 0.2 uW in 8-bit mode, because the output gates and buffers that it needed ate the rest, and it raised the whole ADC's energy ratio by 0.8 points. Dropped. Power that runs in every cycle, such as the clock tree, lowers the 10-bit energy more than the 8-bit energy, so cuts there push energy_ratio_8b up. The logic ends about 1 pJ over its budget in both modes, while power_10b and energy_ratio_8b are met.

## Model characterisation
- The first array deck changed the input pins during the plate steps. The step reached the held top plates through the open switches (about 0.05% of the pin step) and raised atten_p by 0.13%, and four of the eight agreement levels at tt were off by one code. Fix: the pins change only after the plates return.
- The first array deck held the comparator in reset, so the top plates were not read in the state that the offset search refers to. Fix: the deck clocks the comparator as a conversion does.
- A full offset search took 5.5 CPU minutes for each pair. Fix: the model's search starts from a 2 mV span with one round, with the bench's own 36 mV span as a fallback when the offset lies outside.
- The agreement is met with no margin: at every corner exactly one level differs by one code, always with the model one code below the transistors (CI run of commit 67b3e92). The likely cause is hold feedthrough of the static bench's pin steps through the open switches, which the model does not carry.

## Planted switch fault
A boost capacitor of 5 x 5 um still gave 65 dB of held-sample SFDR at tt on the schematic, too little to fail the model's SNDR surely. At 4 x 4 um the held-sample SFDR falls to 22.9 dB at tt and 11.5 dB at slow_cold (sampler bench on the extracted core, design runs), and in the CI run of commit 67b3e92 the model's 10-bit SNDR reads 22.7, 11.5 and 43.5 dB at tt, slow_cold and fast_hot.


## Driver layout
Design runs of the driver bench with `signoff sim` under signoff/scira_driver.toml, outside CI.
- The generated devices were moved by their own bounding boxes, so both landed 0.545 um right and 1.82 um high, and Magic's DRC found 13 errors. Fix: each device is placed at the centre of its gate, measured inside the device cell.
- The PMOS brings its own n-well 0.5 um below its diffusion, 0.24 um from the NMOS diffusion, where 0.34 um is needed. Fix: the PMOS diffusion starts 0.84 um above the NMOS.
- The extracted driver instanced with m = 8 behaved as one driver: 58.65 LSB at tt against 1.8e-7 LSB on the schematic. Cause: ngspice applied an instance's m to the extracted leaf's devices only once their calls carried an m of their own. xschem writes m=1 on every device, and the schematic array carries m on its bits, so the schematic runs hid it, but signoff's extraction of the leaf writes no m. An operating-point test with the extracted leaf gave the same current for m = 8 and m = 1. First fix: each weight written as unit drivers in parallel. That held the figures, but the static run at tt then took 219 s of wall time against 163 s with m = 8 (side by side on the same busy machine), and a clean-clone CI run took 33.4 minutes, over the 30-minute aim. Fix: the driver's layout script extracts its own netlist from the same layout, capacitance only, gives each device m=1, and both configurations that draw the driver name that netlist with `extracted`, where signoff matches it against the schematic. The MSB settles to 0.00597 LSB at slow_cold with m = 8 on it, as with eight leaves in parallel.

## Array layout
Design runs with `signoff extract signoff/scira_cdac.toml` and the array bench under that configuration, at tt unless stated, outside CI.
- The first cut's top plate had 60.6 fF to VSS, 1.88% of the array, over the 1% budget. Cause: the metal 4 mesh ran over the bare 1.14 um gaps between plates that the MIM spacing rule leaves, and coupled to the substrate. Fix: a metal 1 tab of each unit's own bit under its north and west gaps (and beside the east dummies for the east column), which took TOP to VSS down to 36.0, 23.9 and finally 21.7 fF (0.66%). The tabs put about 0.97 fF between TOP and each unit's own bit, so the array's capacitance to TOP is 3.30 pF at tt against 2.79 pF of MIM alone, with the bit ratios unchanged.
- A mesh strap across the centre gap only gave bit 4 an error of 0.37 unit and a sum of 0.77 unit, because only the two centre rows took its fringe. Fix: a strap in every gap, the outer ones included.
- Column straps that stopped at the edge rows raised the sum from 0.13 to 1.29 unit (the end-row units lost 12.7 aF each), and dropping the outer-gap straps raised it to 0.84. Fix: the edge rows see the same mesh as the interior.
- VSS metal 4 over the dummy columns ran beside the outer mesh columns. Moving it outside the ring saved 1.1 fF.
- Tabs pulled back 0.25 um from the next row's plate cut the MSB's coupling to the other bottom plates from 312 to 261 fF but raised TOP to VSS to 29.0 fF. Dropped. North tabs on metal 2 made the bottom-plate load and the driver settling slightly worse (0.210 against 0.198 LSB at slow_cold). Dropped.
- With the MSB's rows interleaved one at a time, the driver bench on the extracted array read 0.355 LSB at slow_cold, over the 0.25 LSB row. Fix: the MSB's rows lie side by side in twos, 0.198 LSB.
- A Tcl procedure named `port` hid Magic's own command. ngspice has no `sum()`, so the bench takes nine times the mean. A deck that never uses `{vdd}` needs a `reason` on its rows.

## Comparator delay margin
The comparator was redesigned for a 4.2 ns decision at 0.5 mV on the extracted core (30% under the 6 ns row). Attempts, each a design run of the comparator bench under signoff/scira_core.toml on the extracted core at slow_cold and 0.6 V common mode, the worst case, with the offset shift from `signoff sim signoff/scira.toml comparator_offset --corner tt --samples 8`:

| # | Change | Delay (0.6 / 0.3 / 0.02 V) | Result |
|---|---|---|---|
| 0 | The design before this work | 5.94 / 3.11 / 2.73 ns | 0.827 and 0.611 pJ per decision at tt |
| 1 | The reset switches of the pair's drains removed | 4.85 / 2.81 / 2.60 ns | About 1.07 ns of the gain. The shift on the same schematic draws rose by 15% (0.507 against 0.434 LSB). Kept |
| 1a | As 1, with the latch PMOS halved to 4 um | 4.57 ns | Shift 0.84 LSB on the schematic draws. Dropped |
| 1b | As 1, with the pair at L = 0.15 um | 4.26 ns | Shift up to 0.71 LSB on the schematic draws. Dropped |
| 2 | Latch NMOS from 4 to 2 um, output NANDs 1.0 and 1.5 um | 4.59 ns | Shift 0.403 LSB on the schematic draws. Kept |
| 3 | Tail 1.7 um, drain trunks moved out, input trunks 0.3 um, the 10-bit rows 0.8 um apart, 0.14 um gate lines | 4.11 / 2.41 / 2.25 ns | 0.774 and 0.562 pJ, input capacitance inside its rows, but the extracted offset moved 0.594 LSB across common mode in one of eight samples, over the 0.5 LSB row. Dropped |
| 4 | As 3 with a 1.5 um tail (final) | 4.41 / 2.57 / 2.39 ns | Shift 0.402 LSB worst in eight extracted samples. The 4.2 ns row is missed and stands in signoff/pending |

- Most of the 1.5 ns comes from the latch: removing the drain resets saved about 1.07 ns, the lighter latch NMOS about 0.2 ns and the tail about 0.2 ns. Without the drain resets the pair's drains rest near 0.6 V instead of 0 V, so the overdrive seen on the top plates depends on the sign of the previous decision by about 20 uV (0.01 LSB).
- Moving the 8-bit tail's gate trunk inward put 0.2 fF more on TOPN than on TOPP, which gave two wrong 8-bit decisions and four hold errors at slow_cold. The trunks were put back.
- Removing the drain resets raised the reset-phase input capacitance to 48.34 fF at slow_cold, over the 47.7 fF row. The wider spacing of the 10-bit rows (TOPP to TOPN coupling from 2.19 to about 1.3 fF), thinner gate lines and input trunks won it back.
- The offset shift depends on the draw set as well as the design: any layout change reorders the devices and so changes the mismatch draws of the eight samples.
- With the 1.7 um tail a regular-Vt tail decided in 5.82 ns, under 6 ns, so the planted comparator fault no longer failed. With the 1.5 um tail it fails again (6.27 ns).
- Layout: the kit keeps a 0.48 um finger pitch at any length, so bars sized for a shorter length gave poly width errors; with 1 um latch NMOS fingers a reset drain via shorted an to clkb through a gate pad (moved below the centre line with a metal 2 step); the input pin between the gate-line stacks left metal 3 notches once the rows moved apart (a 0.4 um fill); NAND PMOS at 1.5 um clashed with the logic n-well ring (1.0 um); pfet_01v8_lvt has no model at L = 0.25 um.
- The first input capacitance deck stepped TOPN up to TOPP's level, so some decisions had no input. The deck now keeps TOPP two steps above and checks every decision.
- Still open: a tail biased as a current source in place of a switch, or latch NMOS of 1 um in all (0.36 against 0.42 LSB on the schematic draws and 0.12 ns faster), whose layout was not finished.

## Co-simulation image under a path with capitals
In a clean-clone run of `.ci/run` in a folder whose path held a capital letter, two of the agreement bench's static runs hung with no CPU time for 19 minutes, and their logs read "/tmp/cia/main/build/rtl/scira_ctrl.vvp: Unable to open input file". Cause: ngspice lowercases a .model line, quoted arguments too, so the d_cosim image path that the command benches wrote out in full no longer named the file, and ngspice then waited on a co-simulation that never started. signoff's own decks were not hit, because signoff copies the image beside each deck. Fix: scripts/bench_deck.py copies each co-simulation image into the run folder and names it there.

## CI time with the arrays and drivers drawn
Drawing the arrays and the driver made every whole-circuit run slower: in a profile of the static run at tt (ngspice's own analysis time, two runs side by side on a lightly loaded machine) 197.5 s against 160.9 s before, with 1706 against 1486 equations and the same number of time points. Each extracted array holds 612 MIM units, the 100 edge dummies among them, and 66 wiring capacitors. Attempts, each a clean-clone run of `.ci/run` in another folder with an empty HOME:
- Commit bb5bd78, with the drivers written as unit leaves in parallel: 33.4 minutes and 238 CPU minutes. SIGNOFF PASS on scira, scira_cdac and scira_driver, SIGNOFF OPEN on scira_core (comparator_delay_margin).
- The drivers back to m with the driver's own extraction (Driver layout), and the comparator's offset and noise rows moved to the core's configuration, which starts while the flow runs: commit 04a8b3e, 31.3 minutes and 216 CPU minutes, with the same verdicts. A low-priority 200-sample offset sweep and the comparator crossings ran beside it, so the figure is somewhat pessimistic.
- KLU in the sampler deck, which also serves the model's held-sample deck: 192 against 187 CPU s at tt in a design run. Dropped.
- Not tried for lack of time: fewer held samples in the model's characterisation (each of its nine runs takes about 190 CPU s under load), and device bypass in the held-sample and array decks.

- Commit 3b179e2, the same design with only documents changed, on an otherwise idle machine: 29.5 minutes and 211 CPU minutes, inside the aim, with the same verdicts.

A first clean-clone run in a folder whose path held a capital letter hung (see Co-simulation image under a path with capitals) and gave no time.
