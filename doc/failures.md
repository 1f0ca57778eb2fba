# Design failures

Each entry is a failure met while designing SCIRA, with its cause and its fix.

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
