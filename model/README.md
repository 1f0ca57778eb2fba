# SCIRA real-number model

The model converts in Icarus Verilog with the real conversion control, rtl/scira_ctrl.sv, and real-number models of the analog blocks in place of the transistors. It is used for records too long for ngspice: the 4096-point spectra of both modes, and the static levels that are compared with the transistor codes.

| File | Block |
|---|---|
| scira_switch_model.sv | Both bootstrapped switches. The top plates follow the input while SAMPLE is high and hold the fitted sample, with kT/C noise, when it falls |
| scira_cdac_model.sv | One binary array. A bottom plate whose DP or DN bit is high pulls its top plate down by its share of the step, with a mismatch drawn once per run |
| scira_comparator_model.sv | The StrongARM comparator and its SR latch. It decides at each rising CLKC with the offset and noise of the pair that SEL8 selects, and holds the decision until the next one |
| scira_adc_model.sv | The top level, wired to scira_ctrl as cells/scira_adc.spice wires the transistor blocks |
| scira_model_pkg.sv | Parameter reading and the one seeded random stream |
| scira_model_tb.sv | The testbench that run_model.py drives |

## Equations

The held differential sample is a fit of the extracted switches against the differential input x at the instant SAMPLE falls and its slope x' in V/s:

    held = h0 + h1 x + h2 x^2 + h3 x^3 + (t0 + t1 x + t2 x^2) x'

Each top plate holds held_cm_v plus or minus half of it, with its own kT/C draw of rms sqrt(kT/C). While SAMPLE is low, each plate also follows its own pin by held_feed times the pin's move since the sample was taken, because the open switch still couples the pin to the plate:

    top = held + held_feed (vin_pin - vin_pin_at_sample)

When bit k moves, its top plate falls by atten vref w_k / 512. The weight w_k is the drawn weight d_k (dac_weights, from the extracted array) times (1 + e_k), where e_k has a sigma of dac_unit_sigma / sqrt(2^k), and the nine weights and the dummy unit are scaled back to 512 units together. The comparator raises OUTP when

    (TOPP - TOPN) + offset(cm) + noise > 0

with cm the mean of the two top plates, the offset interpolated linearly in the table and held flat outside it, and the noise drawn afresh for each decision.

## Parameter file

The file holds one `name = value` line for each name below, in SI units. A `#` starts a comment. A name that is missing, unknown or given twice, or a value that does not read as a number, stops the run.

| Name | Meaning |
|---|---|
| temp_c | Temperature for kT/C, in C |
| vref_v | Reference voltage |
| c_array_f | Capacitance of one array at its top plate during hold, for kT/C |
| atten_p, atten_n | Top-plate step of each side per ideal step (the top-plate parasitic and the core's load) |
| held_cm_v | Common mode of the top plates just after SAMPLE falls |
| held_h0_v, held_h1, held_h2_per_v, held_h3_per_v2 | Polynomial terms of the held sample |
| held_t0_s, held_t1_s_per_v, held_t2_s_per_v2 | Slope terms of the held sample |
| held_feed | Share of a pin's move during hold that reaches its top plate |
| dac_weights | Ten weights in units: bits 0 to 8, then the dummy unit. Each is the bit's extracted capacitance to the top plate over the unit fitted to all nine bits |
| cmp_offset_cm_v | Four ascending common modes of the offset table |
| cmp_offset_10b_v, cmp_offset_8b_v | Offset of each pair at those common modes |
| cmp_noise_10b_v, cmp_noise_8b_v | Input-referred rms noise of each pair |
| dac_unit_sigma | Relative sigma of one unit capacitor (0.00285, see below) |
| seed | Seed of every random draw |

tests/cases/model_nominal.params holds near-ideal values for the tests and the logic bench.

The unit sigma comes from the kit's MIM model card: the SKY130 combined ngspice models give sky130_fd_pr__cap_mim_m3_1 a relative mismatch of sw_mm_cmim / sqrt(wc lc mult), with sw_mm_cmim = 4.7e-3 um ("MIM capacitor Ca CBCM data" in the global mismatch parameters) and wc = lc = 1.5 um plus the typical edge growth sw_cap_mim_dw of 0.15 um. For one 1.5 x 1.5 um unit that is 4.7e-3 / 1.65 = 0.285%. The same card gives the unit's 5.45 fF (2 fF/um2 over 1.65 x 1.65 um).

## Running it

    python3 model/run_model.py --params FILE --mode 10b --out build/model/codes.txt --sine 4096
    python3 model/run_model.py --params FILE --mode 10b --out build/model/static.txt --noise off --mismatch off --levels "-1.14 0 1.14"

    python3 model/run_model.py --params FILE --mode 10b --out build/model/levels.txt --noise off --mismatch off --levels "-1.14 0 1.14" --level-step-ns 25.5 --residues build/model/residues.txt

`--sine N` converts a coherent sine at -1 dBFS (1.069 V differential peak around 0.6 V) in the largest odd bin below N/2 that is coprime with N, at 1 MS/s in 10-bit mode and 2 MS/s in 8-bit mode. `--levels` converts one differential DC level each. `--noise off` removes the kT/C and comparator noise, and `--mismatch off` the capacitor mismatch. By default each level is applied as its conversion starts tracking. With `--level-step-ns T` the pins step to each next level T ns after SAMPLE falls, inside the hold phase of the conversion before, as the whole-ADC static bench does, so that held_feed acts. `--residues FILE` writes the top-plate difference that each code's last decision read, one `index residue_v` line per code.

The runner compiles the model in the folder of the codes file, runs it through a reset and the priming conversion, and writes one line for every counted conversion: its index, the differential input at the sampling instant and the code (DOUT[9:2] in 8-bit mode). A 4096-point run takes a few seconds. The runner fails if Icarus fails, a code is unknown or the count is short.

The spectral figures come from scripts/fft.py:

    python3 scripts/fft.py build/model/codes.txt --bits 10 --fs 1e6 --points 4096 --power-uw 36

It prints sndr_db, sfdr_db and enob_bits, and with a power also walden_fj and schreier_db. No window is applied, so the record must be coherent. A record whose largest tone is not in the expected bin, or whose signal leaks into the neighbouring bins as a windowed or non-coherent record does, is refused.

## Logic bench

`bash tests/logic/run.sh` runs two Icarus benches with the nominal parameters and the model's noise and mismatch off, so that every code is known exactly. tb_scira_logic converts random levels and over-range levels in both modes, toggles MODE8 at every cycle offset of a conversion in both clock phases, and resets the converter in every cycle of a conversion. It checks each code, its DMODE and its width, the conversion length, SEL8 at every decision, and DP and DN at every rising SAMPLE, and prints `failures = N`. tb_scira_reset holds RST_N low from power-up and again in a decision cycle, with MODE8 at 0, 1 and unknown, and counts the checks at which any output of scira_ctrl is unknown during reset and after the release. With MODE8 unknown the watch ends before the first conversion start, which loads MODE8. The script prints the total as `reset_unknowns = N`.
