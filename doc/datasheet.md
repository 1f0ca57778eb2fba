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

Every figure below comes from one sign-off run: `.ci/run` on a clean clone of commit 04a8b3e, with an empty HOME (the CI run). It gave SIGNOFF PASS on scira, scira_cdac and scira_driver, and SIGNOFF OPEN on scira_core, whose one open item is the project's comparator_delay_margin row (listed in signoff/pending). The worst corner is given, over tt, slow_cold and fast_hot, and over 8 fixed-seed mismatch samples at tt where the row has them. The source column says what was simulated: "extracted" is the core (both switches and the comparator), both arrays and the drivers, each extracted from its layout, with the kit cells as schematics; "routed" is the conversion control from the OpenROAD flow; "model" is the real-number model with its parameters fitted at that corner from block simulations of the extracted blocks.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| sndr_10b: SNDR, near-Nyquist, -1 dBFS, 10-bit | at least 55 dB | 60.29 dB | fast_hot | model |
| sndr_8b: SNDR, near-Nyquist, -1 dBFS, 8-bit | at least 46 dB | 48.87 dB | tt | model |
| model_agreement: model against transistor codes at 8 static levels | at most 1 LSB | 1 LSB | slow_cold | model and extracted |
| static_error: 8 levels over 95% of full scale, 10-bit, after an endpoint fit | at most 1.5 LSB | 0.574 LSB | tt | extracted, routed logic |
| static_error_mismatch: the same, 8 mismatch samples | at most 1.5 LSB | 0.861 LSB | tt sample 5 | extracted, routed logic |
| function_tt: whole circuit from power-up, both modes | at most 1.5 LSB | 0.17 LSB | tt | extracted, routed logic |
| function: the same at every corner | at most 1.5 LSB | 0.72 LSB | fast_hot | extracted, routed logic |
| comparator_delay: 0.5 mV overdrive, 10-bit pair | at most 6 ns | 4.41 ns | slow_cold | extracted |
| sampler_sfdr: held samples, near-Nyquist input | at least 68 dB | 85.4 dB | fast_hot | extracted |
| power_10b: VDDA and VREF plus the logic | at most 80 uW | 37.1 uW | tt | extracted, routed logic |
| energy_ratio_8b: 8-bit energy per conversion against 10-bit | at most 65% | 64.0% | tt | extracted, routed logic |
| power_8b (stretch) | at most 60 uW | 47.4 uW | tt | extracted, routed logic |
| Walden figure of merit, 10-bit (stretch goal, recorded) | at most 100 fJ | 43.9 fJ per step | tt power, worst SNDR | model and power |
| logic_bench: failed checks of the bench around the model | 0 | 0 | | RTL and model |
| logic_reset: outputs unknown after reset | 0 | 0 | | RTL |
| flow_violations: routing violations | 0 | 0 | | routed |
| flow_setup_slack: slow corner (ss, -40 C, 1.60 V), 5% derate | at least 0 ns | 5.06 ns | | routed |
| flow_hold_slack: fast corner (ff, -40 C, 1.95 V), 5% derate | at least 0 ns | 0.143 ns | | routed |

The model's SFDR is 76 to 79 dB in 10-bit mode and 67 to 68 dB in 8-bit mode over the three corners, lower than the 82 to 83 dB of the model before the arrays were drawn, because the model now carries each bit's extracted weight. Its ENOB at tt is 9.75 bits in 10-bit and 7.83 bits in 8-bit mode. The comparator's noise is an estimate from .noise at an integration point, weighted with the input pair's integration window, because ngspice has no periodic noise analysis: at most 238 uV rms for the 10-bit pair and 421 uV rms for the 8-bit pair (budgets 600 and 1200 uV), both at fast_hot.

The figures of merit take the model's SNDR and the power at tt, and are computed by scripts/datasheet_plots.py with the FFT script's formulas (Walden P / (2^ENOB fs), Schreier SNDR + 10 log10(fs / 2P)):

| Mode | SNDR at tt | Power at tt | Walden | Schreier |
|---|---|---|---|---|
| 10-bit, 1 MS/s | 60.47 dB | 37.1 uW | 43 fJ per step | 161.8 dB |
| 8-bit, 2 MS/s | 48.87 dB | 47.4 uW | 104.5 fJ per step | 152.1 dB |

The project's own rows, from the same run:

| Row | Limit | Result |
|---|---|---|
| model_agreement_estimate: model against transistors, each as code plus the last residue | at most 0.5 LSB | 0.187 LSB (slow_cold) |
| static_full_scale: full scale of the static endpoint fit | at least 2.315 V | 2.3417 V (fast_hot) |
| static_end_codes: end levels reading 0 or 1023 | 0 | 0 |
| static_transfer, function_transfer: slope, offset or clipped code out of bounds | 0 | 0 |
| function_first_code: first code after power-up and after a mid-run reset, against the fit | at most 1.5 LSB | 1 LSB (slow_cold) |
| function_modes: codes whose DMODE is wrong | 0 | 0 |
| function_overrange: 105% levels not reading exactly 0 and 1023 | 0 | 0 |
| comparator_delay_margin: the comparator_delay case on the core alone | at most 4.2 ns | 4.41 ns (slow_cold), missed, in signoff/pending |
| comparator_cin_10b, comparator_cin_8b: input capacitance at the top plates, reset phase | at most 47.7 fF, 58.1 fF | 47.4 fF, 56.9 fF |
| comparator_cin_10b_eval, comparator_cin_8b_eval: the same, evaluation phase | at most 70.8 fF, 61.7 fF | 69.6 fF, 60.5 fF |
| comparator_decisions, comparator_hold | 0 | 0 |
| comparator_offset_shift: offset change from 0.6 V to 20 mV common mode, 8 mismatch samples | at most 0.5 LSB | 0.406 LSB |
| comparator_noise_10b, comparator_noise_8b (.noise estimate) | 600 uV, 1200 uV | 238 uV, 421 uV (fast_hot) |
| sampler_stress: largest abs(Vgs), abs(Vgd) or abs(Vds) of the switches | at most 1.95 V | 1.931 V (fast_hot) |
| cdac_weight_error: sum of the nine bits' weight errors, extracted array | at most 0.3 unit | 0.138 unit (fast_hot) |
| cdac_top_parasitic: the array's own top-plate parasitic | at most 1% | 0.80% (fast_hot) |
| driver_settling: MSB plate 15 ns after its edge, into the extracted array | at most 0.25 LSB | 0.143 LSB (slow_cold) |
| driver_settling on the driver's own configuration, into the schematic array | at most 0.25 LSB | 0.0060 LSB |

The comparator_cin limits are the figures of the comparator before its redesign, the worst of the three corners, so that the new comparator adds no top-plate parasitic.

Five planted faults were applied to copies of the project in the same run, and each failed its row: a regular-Vt tail in the comparator's 10-bit pair (comparator_delay), a boost capacitor drawn at 4 x 4 um in the switch (sndr_10b), a contact left out of the core's layout (LVS), one unit of bit 3 wired to bit 2's bottom plate in the array's layout (LVS) and an 8-bit conversion that ends one bit early in the RTL (logic_bench).

The comparator's offset sigma, from 200 fixed-seed mismatch samples of each pair at tt on the extracted core outside CI (commit 04a8b3e), is 4.26 mV for the 10-bit pair and 8.59 mV for the 8-bit pair (budgets 5 and 10 mV). The crossings of the corners, with the redesigned comparator's own run, are recorded in doc/crossings.md. Every block met every row there, except that the project's 4.2 ns comparator target is missed at ss_1v7_cold_passives_low as at slow_cold.

## Full scale and gain

The top-plate parasitic and the core's load attenuate each bottom-plate step, so the converter's full scale is smaller than 2.4 V and its gain is above ideal. The static bench's endpoint fit on the extracted core, arrays and drivers gives (row static_full_scale, at least 2.315 V):

| Corner | Full scale (differential, peak-to-peak) | Gain error | Code at 0 V |
|---|---|---|---|
| tt | 2.356 V | +1.9% | 511.5 |
| slow_cold | 2.366 V | +1.5% | 511.5 |
| fast_hot | 2.342 V | +2.5% | 511.5 |

The model bench measures the same attenuation directly (0.980 at tt, 0.984 at slow_cold and 0.975 at fast_hot for each array). The drawn array's own top-plate parasitic is 0.55% to 0.80% of the array (row cdac_top_parasitic), and the sum of its bits' weight errors is 0.09 to 0.14 unit (row cdac_weight_error).

## Power

Power at tt, from the power bench: VDDA and VREF on transistors with the extracted core, arrays and drivers, and the logic from the routed netlist with the activity of its own gate-level simulation in each mode, read by OpenSTA with the typical Liberty and the flow's parasitics.

| Block | 10-bit, 1 MS/s | 8-bit, 2 MS/s |
|---|---|---|
| Switches and comparator (VDDA) | 7.94 uW | 9.76 uW |
| Arrays and drivers (VREF) | 3.71 uW | 7.26 uW |
| Logic (VDDD, routed) | 25.42 uW | 30.41 uW |
| Total | 37.08 uW | 47.43 uW |
| Energy per conversion | 37.1 pJ | 23.7 pJ (64.0% of 10-bit) |

The drawn arrays draw more from VREF than the schematic arrays did (2.30 and 4.51 uW before): their capacitance to the top plate is 3.35 pF at tt against 2.79 pF of MIM alone, because each unit's bottom-plate tab lies under the top-plate mesh, and the MSB's bottom plate carries 174 fF to VSS and 170 fF to the other bottom plates. The comparator takes 0.77 pJ per 10-bit decision and 0.56 pJ per 8-bit decision at tt (comparator bench), against budgets of 0.8 and 0.4 pJ. The logic takes 25.4 pJ per 10-bit and 15.2 pJ per 8-bit conversion, about 1 pJ over the plan's budgets of 24 and 14 pJ. The sampling switch takes 0.48 pJ per sample and side at tt, inside its 0.5 pJ. None of these budgets is a row of the specification, and the two that are missed stand in signoff/pending. Most of the logic's power goes to the clock: the clock tree and the clock-gating cells see CLK in every cycle.

## Curves

![Static transfer and error](datasheet_static.png)

![Model spectra in both modes](datasheet_spectra.png)

![Comparator delay against common mode](datasheet_comparator_delay.png)

![Power by block](datasheet_power.png)

![Core layout](scira_core_layout.png)

![Array layout](scira_cdac_layout.png)

| Drawn block | Area | Instances in the ADC |
|---|---|---|
| scira_core: both switches and the comparator | 5253 um2 | 1 |
| scira_cdac: one array, with its ring of edge dummies | 9726 um2 (92.1 x 105.6 um) | 2 (the N array mirrored) |
| scira_driver: one unit driver | 10.8 um2 | 20 unit drivers a side (m = 8, 4, 2 and six of 1) |

In the core the switches sit on either side of the comparator, the N switch drawn as the mirror image of the P switch. Each input pair of the comparator is common-centroid with dummies, and the latch is mirror-symmetric about the comparator's axis. In the array each bit's units are placed common-centroid about the centre, with bit 0 and the dummy unit beside it, under a metal 4 mesh that carries the top plate; the bottom plates leave on metal 2 under their own plates to the west edge, which faces the drivers. The curves are drawn by `python3 scripts/datasheet_plots.py SPEC --run NAME` from the spec folder of a sign-off run (here the CI run above); the layout pictures by `make pictures`.

## Integrating the core

The IP is the SPICE top level cells/scira_adc.spice with its blocks: the drawn core scira_core (both switches and the comparator, built by `make layout` from layout/scira_core.tcl), the drawn array scira_cdac (layout/scira_cdac.tcl, `make cdac-views`), the drawn driver leaf scira_driver (layout/scira_driver.tcl, `make driver-views`) and the routed conversion control from the flow in flow/ (netlist, DEF and GDS under build/flow after `make`). One array cell serves both sides: place the N array as the mirror image of the P array. Each bit's driver is the unit leaf instanced with m = 8, 4 and 2 for bits 8, 7 and 6 and m = 1 for the others; in the layout that is as many unit leaves in parallel. Keep these points in mind when you place it:

- Drive VINP and VINN from the column buffer or a source of similar impedance. The switches track for 75 ns in 8-bit mode, which leaves about 2 mV of the previous sample with 2 kohm and 1 pF, under a quarter of an 8-bit LSB.
- Give VREF a low-impedance source (the benches use 10 ohm). The drivers draw their switching charge from it, and its power is counted in the table above.
- Keep VDDD separate from VDDA. The logic's power is counted from the routed netlist and the analog power from VDDA and VREF.
- Route the core's outputs OUTP and OUTN with equal loads, and keep the SAMPLE, CLKC and SEL8 routes from the logic short (the benches assume 15, 10 and 6 fF).
- Offset is left to the sensor's correlated double sampling and is not trimmed. Gain is 1.5 to 2.5% above ideal (see Full scale and gain).

## Using the model

model/ holds a real-number SystemVerilog model of the switches, arrays and comparator around the real rtl/scira_ctrl.sv, run in Icarus. Its equations and parameter file are described in model/README.md. The model bench writes the parameter file of each corner (model.params in its run folder), fitted from block simulations of the extracted core and arrays at that corner, with each bit's extracted weight and the input's feedthrough into the held sample. To convert your own signal, run for example

    python3 model/run_model.py --params build/signoff/scira/spec/model/tt/model.params --mode 10b --out build/model/codes.txt --sine 4096

and analyse the codes with `python3 scripts/fft.py build/model/codes.txt --bits 10 --fs 1e6 --points 4096`. The agreement bench compares the model with the transistors at the eight static levels at every corner, code by code (row model_agreement) and as two estimates of the held input, each the code plus the top-plate residue after the last decision (row model_agreement_estimate, at most 0.5 LSB; 0.187 LSB at worst, at slow_cold). The model steps its pins at the same point of the hold phase as the static bench, 25.5 ns after SAMPLE falls, so that the feedthrough acts as it does on the transistors.
