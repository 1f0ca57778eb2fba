# SCIRA datasheet

SCIRA is a differential successive-approximation ADC for the column-group readout of a CMOS image sensor, on SKY130. It converts 10 bits at 1 MS/s, or 8 bits at 2 MS/s when MODE8 is high, from one 20 MHz clock. In 8-bit mode the conversion stops after eight decisions and the comparator uses a smaller input pair, so each conversion costs less energy.

The input is sampled on the top plates of two binary arrays of cap_mim_m3_1 units through bootstrapped NMOS switches. The arrays switch monotonically: after each decision the bottom plate of one capacitor on the higher side moves from VREF to VSS, so the comparator's common mode falls from 0.6 V to about 20 mV. A StrongARM comparator with PMOS input pairs makes the decisions, and an SR latch inside it holds each one. Inverter drivers powered from VREF move the bottom plates. The conversion control is synthesisable SystemVerilog, placed and routed with the stock OpenROAD flow on sky130_fd_sc_hd.

```
 VINP -[bootstrap]- TOPP -+- CDAC P (256,128,...,1, dummy 1) <- BP[8:0] <- drivers <- DP[8:0] -+
                          +--> comparator (pair 10b | pair 8b) -> SR latch -> OUTP/OUTN -> scira_ctrl -+-> DOUT[9:0], DMODE, DVALID
 VINN -[bootstrap]- TOPN -+- CDAC N (256,128,...,1, dummy 1) <- BN[8:0] <- drivers <- DN[8:0] -+
                            SAMPLE, CLKC, SEL8 <- scira_ctrl <- CLK, RST_N, MODE8
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply of the switches and the comparator, 1.7 to 1.9 V |
| VDDD | supply | Logic supply, 1.7 to 1.9 V |
| VSS | ground | Common ground |
| VREF | input | 1.2 V reference. It supplies the drivers and charges the arrays |
| VINP, VINN | analog input | 0 to 1.2 V each around a 0.6 V common mode, from a source of about 2 kohm and 1 pF (the column buffer) |
| CLK | input | 20 MHz, duty cycle 45 to 55% |
| RST_N | input | Active low, asynchronous assertion, synchronised release. Hold it low for at least one CLK cycle, and after power-up until both supplies are in range |
| MODE8 | input | 1 selects 8 bits at 2 MS/s. It is registered at each conversion start and must be synchronous to CLK |
| DOUT[9:0] | output | Offset binary code of the last finished conversion. 8-bit codes appear on DOUT[9:2] with DOUT[1:0] at 0 |
| DMODE | output | Mode of the code on DOUT (1 = 8-bit), registered with DOUT |
| DVALID | output | High for one CLK cycle when DOUT takes a new code |

## Timing

A conversion starts on a rising CLK edge with SAMPLE high. SAMPLE falls half a cycle before the first decision. In each decision cycle the comparator decides while CLK is high, and the falling edge registers the decision and moves one bottom plate. The falling edge that registers the last decision also loads the code and returns every bottom plate to VREF, and at the next rising edge DOUT and DMODE load, DVALID rises and the next conversion starts.

| Mode | CLK cycles | Tracking | Decisions | Rate |
|---|---|---|---|---|
| 10-bit | 20 | 9.5 cycles (475 ns) | 10 | 1 MS/s |
| 8-bit | 10 | 1.5 cycles (75 ns) | 8 | 2 MS/s |

A change of MODE8 takes effect at the next conversion start, and DMODE tells which mode each code was converted in.

### First code after reset

The first conversion starts at the third rising CLK edge after RST_N is released, or at the fourth when the release falls inside the synchroniser's setup or hold window. That conversion primes the sampling switches, whose boost capacitors charge fully only once SAMPLE has fallen, and it gives no code: DOUT, DMODE and DVALID stay low through it. The first code, that of the second conversion, appears with DVALID at the start of the third. Every code after a reset is valid. The function bench counts the first code after power-up and after a reset released in the middle of a conversion at every corner (row function_first_code).

## Operating conditions

| Condition | Range |
|---|---|
| VDDA, VDDD | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| VREF | 1.2 V, source impedance up to 10 ohm |
| Input | 2.4 V peak-to-peak differential full scale around 0.6 V common mode (10-bit LSB 2.34 mV) |
| CLK | 20 MHz, duty cycle 45 to 55%, edges of about 1 ns |
| Process corners signed off | tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, passives high), fast_hot (ff, 1.9 V, 85 C, passives low) |

## Results

Every figure below comes from one sign-off run: `.ci/run` on a clean clone of commit b85d5d8, with an empty HOME (the CI run). It gave SIGNOFF PASS on both configurations. The worst corner is given, over tt, slow_cold and fast_hot, and over 8 fixed-seed mismatch samples at tt where the row has them. The source column says what was simulated: "extracted" is the core (both switches and the comparator) extracted from its layout, with the arrays, drivers and kit cells as schematics; "routed" is the conversion control from the OpenROAD flow; "model" is the real-number model with its parameters fitted at that corner from block simulations of the extracted core.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| sndr_10b: SNDR, near-Nyquist, -1 dBFS, 10-bit | at least 55 dB | 60.80 dB | fast_hot | model |
| sndr_8b: SNDR, near-Nyquist, -1 dBFS, 8-bit | at least 46 dB | 49.02 dB | slow_cold | model |
| model_agreement: model against transistor codes at 8 static levels | at most 1 LSB | 1 LSB | every corner | model and extracted |
| static_error: 8 levels over 95% of full scale, 10-bit, after an endpoint fit | at most 1.5 LSB | 0.853 LSB | fast_hot | extracted, routed logic |
| static_error_mismatch: the same, 8 mismatch samples | at most 1.5 LSB | 0.856 LSB | tt, sample 1 | extracted, routed logic |
| function_tt: whole circuit from power-up, both modes | at most 1.5 LSB | 0.45 LSB | tt | extracted, routed logic |
| function: the same at every corner | at most 1.5 LSB | 1.00 LSB | fast_hot | extracted, routed logic |
| comparator_delay: 0.5 mV overdrive, 10-bit pair | at most 6 ns | 5.92 ns | slow_cold | extracted |
| sampler_sfdr: held samples, near-Nyquist input | at least 68 dB | 85.2 dB | fast_hot | extracted |
| power_10b: VDDA and VREF plus the logic | at most 80 uW | 36.2 uW | tt | extracted, routed logic |
| energy_ratio_8b: 8-bit energy per conversion against 10-bit | at most 65% | 62.9% | tt | extracted, routed logic |
| power_8b (stretch) | at most 60 uW | 45.6 uW | tt | extracted, routed logic |
| Walden figure of merit, 10-bit (stretch goal, recorded) | at most 100 fJ | 40.4 fJ per step | tt power, worst SNDR | model and power |
| logic_bench: failed checks of the bench around the model | 0 | 0 | | RTL and model |
| logic_reset: outputs unknown after reset | 0 | 0 | | RTL |
| flow_violations: routing violations | 0 | 0 | | routed |
| flow_setup_slack: slow corner (ss, -40 C, 1.60 V), 5% derate | at least 0 ns | 5.06 ns | | routed |
| flow_hold_slack: fast corner (ff, -40 C, 1.95 V), 5% derate | at least 0 ns | 0.143 ns | | routed |

The model's SFDR is 82 to 83 dB in 10-bit mode and 66 to 67 dB in 8-bit mode over the three corners. Its ENOB at tt is 9.81 bits in 10-bit and 7.87 bits in 8-bit mode. The comparator's noise is an estimate from .noise at an integration point, weighted with the input pair's integration window, because ngspice has no periodic noise analysis: at most 217 uV rms for the 10-bit pair and 372 uV rms for the 8-bit pair (budgets 600 and 1200 uV), both at fast_hot.

The figures of merit take the model's SNDR and the power at tt, and are computed by scripts/datasheet_plots.py with the FFT script's formulas (Walden P / (2^ENOB fs), Schreier SNDR + 10 log10(fs / 2P)):

| Mode | SNDR at tt | Power at tt | Walden | Schreier |
|---|---|---|---|---|
| 10-bit, 1 MS/s | 60.81 dB | 36.2 uW | 40.4 fJ per step | 162.2 dB |
| 8-bit, 2 MS/s | 49.16 dB | 45.6 uW | 97.1 fJ per step | 152.6 dB |

The project's own rows, from the same run:

| Row | Limit | Result |
|---|---|---|
| static_end_codes: end levels reading 0 or 1023 | 0 | 0 |
| static_transfer, function_transfer: slope, offset or clipped code out of bounds | 0 | 0 |
| function_first_code: first code after power-up and after a mid-run reset, against the fit | at most 1.5 LSB | 1 LSB (fast_hot) |
| function_modes: codes whose DMODE is wrong | 0 | 0 |
| function_overrange: 105% levels not reading exactly 0 and 1023 | 0 | 0 |
| comparator_decisions, comparator_hold | 0 | 0 |
| comparator_offset_shift: offset change from 0.6 V to 20 mV common mode, 8 mismatch samples | at most 0.5 LSB | 0.27 LSB |
| comparator_noise_10b, comparator_noise_8b (.noise estimate) | 600 uV, 1200 uV | 217 uV, 372 uV (fast_hot) |
| sampler_stress: largest abs(Vgs), abs(Vgd) or abs(Vds) of the switches | at most 1.95 V | 1.931 V (fast_hot) |
| driver_settling: MSB plate 15 ns after its edge | at most 0.25 LSB | 0.011 LSB |

Four planted faults were applied to copies of the project in the same run, and each failed its row: a regular-Vt tail in the comparator's 10-bit pair (comparator_delay), a boost capacitor drawn at 4 x 4 um in the switch (sndr_10b, 11.5 dB at slow_cold), a contact left out of the core's layout (LVS) and an 8-bit conversion that ends one bit early in the RTL (logic_bench).

The comparator's offset sigma, from 200 fixed-seed mismatch samples of each pair at tt on the extracted core outside CI, is 4.11 mV for the 10-bit pair and 9.50 mV for the 8-bit pair (budgets 5 and 10 mV). The crossings of the corners are recorded in doc/crossings.md. Every block met every row there.

## Full scale and gain

The top-plate parasitic and the core's load attenuate each bottom-plate step, so the converter's full scale is smaller than 2.4 V and its gain is above ideal. The static bench's endpoint fit gives:

| Corner | Full scale (differential, peak-to-peak) | Gain error | Code at 0 V |
|---|---|---|---|
| tt | 2.342 V | +2.5% | 511.5 |
| slow_cold | 2.356 V | +1.9% | 511.5 |
| fast_hot | 2.325 V | +3.2% | 512.0 |

The model bench measures the same attenuation directly (0.975 at tt, 0.980 at slow_cold and 0.967 at fast_hot for each array).

## Power

Power at tt, from the power bench: VDDA and VREF on transistors with the extracted core, and the logic from the routed netlist with the activity of its own gate-level simulation in each mode, read by OpenSTA with the typical Liberty and the flow's parasitics.

| Block | 10-bit, 1 MS/s | 8-bit, 2 MS/s |
|---|---|---|
| Switches and comparator (VDDA) | 8.51 uW | 10.63 uW |
| Arrays and drivers (VREF) | 2.30 uW | 4.51 uW |
| Logic (VDDD, routed) | 25.42 uW | 30.41 uW |
| Total | 36.23 uW | 45.55 uW |
| Energy per conversion | 36.2 pJ | 22.8 pJ (62.9% of 10-bit) |

The logic takes 25.4 pJ per 10-bit and 15.2 pJ per 8-bit conversion, about 1 pJ over the plan's budgets of 24 and 14 pJ. The comparator takes 0.83 pJ per 10-bit decision and 0.61 pJ per 8-bit decision at tt (comparator bench), against budgets of 0.8 and 0.4 pJ. The sampling switch takes 0.48 pJ per sample and side at tt, inside its 0.5 pJ. None of these budgets is a row of the specification, and the two that are missed stand in signoff/pending. Most of the logic's power goes to the clock: the clock tree and the clock-gating cells see CLK in every cycle.

## Curves

![Static transfer and error](datasheet_static.png)

![Model spectra in both modes](datasheet_spectra.png)

![Comparator delay against common mode](datasheet_comparator_delay.png)

![Power by block](datasheet_power.png)

![Core layout](scira_core_layout.png)

The core is 5219 um2. The switches sit on either side of the comparator, the N switch drawn as the mirror image of the P switch. Each input pair of the comparator is common-centroid with dummies, and the latch is mirror-symmetric about the comparator's axis. The curves are drawn by `python3 scripts/datasheet_plots.py SPEC --run NAME` from the spec folder of a sign-off run (here the CI run above); the layout picture by `make pictures`.
## Integrating the core

The IP is the SPICE top level cells/scira_adc.spice with its blocks: the drawn core scira_core (both switches and the comparator, built by `make layout` from layout/scira_core.tcl), the drawn array scira_cdac (layout/scira_cdac.tcl, `make cdac-views`), the drawn driver leaf scira_driver (layout/scira_driver.tcl, `make driver-views`) and the routed conversion control from the flow in flow/ (netlist, DEF and GDS under build/flow after `make`). One array cell serves both sides: place the N array as the mirror image of the P array. Each bit's driver is built from unit leaves in parallel (8, 4 and 2 for bits 8, 7 and 6, one for each other bit), as the top level writes them. Keep these points in mind when you place it:

- Drive VINP and VINN from the column buffer or a source of similar impedance. The switches track for 75 ns in 8-bit mode, which leaves about 2 mV of the previous sample with 2 kohm and 1 pF, under a quarter of an 8-bit LSB.
- Give VREF a low-impedance source (the benches use 10 ohm). The drivers draw their switching charge from it, and its power is counted in the table above.
- Keep VDDD separate from VDDA. The logic's power is counted from the routed netlist and the analog power from VDDA and VREF.
- Route the core's outputs OUTP and OUTN with equal loads, and keep the SAMPLE, CLKC and SEL8 routes from the logic short (the benches assume 15, 10 and 6 fF).
- Offset is left to the sensor's correlated double sampling and is not trimmed. Gain is 2 to 3% above ideal (see Full scale and gain).

## Using the model

model/ holds a real-number SystemVerilog model of the switches, arrays and comparator around the real rtl/scira_ctrl.sv, run in Icarus. Its equations and parameter file are described in model/README.md. The model bench writes the parameter file of each corner (model.params in its run folder), fitted from block simulations of the extracted core at that corner. To convert your own signal, run for example

    python3 model/run_model.py --params build/signoff/scira/spec/model/tt/model.params --mode 10b --out build/model/codes.txt --sine 4096

and analyse the codes with `python3 scripts/fft.py build/model/codes.txt --bits 10 --fs 1e6 --points 4096`. The agreement bench compares the model with the transistors at the eight static levels at every corner (row model_agreement).
