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
