# SCIRA

SCIRA is a differential 10-bit successive-approximation ADC on SKY130 for the column-group readout of a CMOS image sensor. The MODE8 pin selects 10 bits at 1 MS/s for low-light frames or 8 bits at 2 MS/s for fast preview. In 8-bit mode the conversion stops after eight decisions and the comparator switches to a smaller input pair, so the energy per conversion falls with resolution. Full scale is 2.4 V peak-to-peak differential around a 0.6 V common mode, with a 1.2 V reference from outside.

The input is sampled on the top plates of two binary MIM arrays through bootstrapped NMOS switches. The arrays then switch monotonically, so the comparator's common mode falls from 0.6 V to about 20 mV during a conversion, and a StrongARM comparator with PMOS inputs makes the decisions. An SR latch inside the comparator holds each decision. Inverter drivers powered from VREF move the bottom plates. The conversion control is synthesisable SystemVerilog.

```
 VINP -[bootstrap]- TOPP -+- CDAC P (256,128,...,1, dummy 1) <- BP[8:0] <- drivers <- DP[8:0] -+
                          +--> comparator (pair 10b | pair 8b) -> SR latch -> OUTP/OUTN -> scira_ctrl -+-> DOUT[9:0], DMODE, DVALID
 VINN -[bootstrap]- TOPN -+- CDAC N (256,128,...,1, dummy 1) <- BN[8:0] <- drivers <- DN[8:0] -+
                            SAMPLE, CLKC, SEL8 <- scira_ctrl <- CLK, RST_N, MODE8
```

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 8f89d72 (the CI run), with the core (both switches and the comparator) extracted from its layout and the arrays, drivers and kit cells as schematics, unless the row says otherwise. The worst corner is given, over tt, slow_cold and fast_hot, and over 8 fixed-seed mismatch samples at tt where the row has them.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| static_error: 8 levels over 95% of full scale, 10-bit, after an endpoint fit | at most 1.5 LSB | 0.85 LSB | fast_hot | met |
| static_error_mismatch: the same, 8 mismatch samples | at most 1.5 LSB | 0.86 LSB | tt, sample 6 | met |
| function_tt: whole circuit from power-up, both modes | at most 1.5 LSB | 0.45 LSB | tt | met |
| function: the same at every corner | at most 1.5 LSB | 1.00 LSB | fast_hot | met |
| comparator_delay: 0.5 mV overdrive, 10-bit setting, extracted | at most 6 ns | 5.93 ns | slow_cold | met, 1% margin |
| sampler_sfdr: held samples, near-Nyquist input, extracted | at least 68 dB | 85.2 dB | fast_hot | met |
| sndr_10b, sndr_8b, model_agreement | 55 dB, 46 dB, 1 LSB | not built | | pending: model |
| power_10b, energy_ratio_8b, power_8b (stretch) | 80 uW, 65%, 60 uW | analog part only | tt | pending: routed logic |
| logic_bench, logic_reset, flow rows | | not built | | pending |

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
| sampler_stress: largest abs(Vgs), abs(Vgd) or abs(Vds) of the switches | at most 1.95 V | 1.931 V (fast_hot) |
| driver_settling: MSB plate 15 ns after its edge | at most 0.25 LSB | 0.011 LSB |
| comparator_noise_10b, comparator_noise_8b: input-referred noise, .noise estimate | 600 uV, 1200 uV | 217 uV, 372 uV (fast_hot, see below) |

The noise bench gave no figure at slow_cold in the CI run, because its transient stopped before the 8-bit pair's integration window ended there. With the window lengthened, the noise bench alone on a fresh clone of commit 0377d53 (`signoff sim signoff/scira.toml comparator_noise --corner tt,slow_cold,fast_hot`) gave at most 217.1 uV for the 10-bit pair and 372.2 uV for the 8-bit pair, both at fast_hot, with no failed case. The noise is an estimate from .noise at an integration point of the comparator, weighted with the input pair's integration window, because ngspice has no periodic noise analysis.

The CI run took 61 minutes of wall time and 288 CPU minutes (17,138 s of user and 109 s of system time), on 8 cores that were also running the crossings and the offset sweep. At about 36 minutes of CPU-bound wall time on 8 cores it misses the 30-minute aim, and it was 105 CPU minutes before the core was drawn. One whole-circuit static run with the extracted core takes over 10 CPU minutes at tt, against about 4 on the schematic core, so the whole-circuit benches now cost most of the time. KLU, which the whole-ADC benches now use, took a fifth off a conversion run (design run of the convert bench); cutting further is open.

The drawn core is 5219 um2 with 494 fF of extracted wiring capacitance (scira_core.wiring_fF, from `signoff run signoff/scira_core.toml --only drc,lvs,pex` on commit 46da379). DRC and LVS are clean in the CI run. The crossings of the corners and the comparator's offset sigma are recorded in doc/crossings.md.

![Core layout](doc/scira_core_layout.png)

The switches sit on either side of the comparator, the N switch drawn as the mirror image of the P switch. Each input pair of the comparator is common-centroid with dummies, and the latch is mirror-symmetric about the comparator's axis.

## Using it

You need the sign-off command `signoff`, which judges every figure against the specification's locked limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

| Command | What it does |
|---|---|
| `make` | Builds every view (the xschem netlists, the core's layout and the Icarus image of the logic) and runs two whole conversions at typical, printing the code of the second (the first primes the switches) |
| `make check` | Runs the script tests, the directed RTL test and `signoff run` on each configuration in signoff/ |
| `make crossings` | Runs the comparator, sampler, driver and function benches once at the four crossings of the corners, with logs in build/crossings/ (about an hour of CPU time, outside CI) |
| `make offset-sigma` | Runs 200 fixed-seed mismatch samples of the comparator offset for each input pair at typical and prints each sigma (outside CI) |
| `make pictures` | Draws doc/scira_core_layout.png from the built layout |

The tools come with the machine image: ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog 13, the SKY130 PDK under `$PDK_ROOT` and `signoff`. The scripts need Python 3 with numpy, scipy and pytest. `.ci/run` installs these, makes the `.xschem` folder that xschem's batch mode needs under `$HOME`, runs `make check` and prints signoff/pending.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.7 to 1.9 V |
| VDDD | supply | Logic supply, same range |
| VSS | ground | Common ground |
| VREF | input | 1.2 V reference |
| VINP, VINN | analog input | 0 to 1.2 V each, common mode 0.6 V |
| CLK | input | 20 MHz, duty cycle 45 to 55% |
| RST_N | input | Active low, asynchronous assertion, synchronised release. Hold it low for at least one CLK cycle, and after power-up until both supplies are in range |
| MODE8 | input | 1 selects 8 bits at 2 MS/s. It is registered at each conversion start and must be synchronous to CLK |
| DOUT[9:0] | output | Offset binary code of the last finished conversion. 8-bit codes appear on DOUT[9:2] with DOUT[1:0] at 0 |
| DMODE | output | Mode of the code on DOUT (1 = 8-bit), registered with DOUT |
| DVALID | output | High for one CLK cycle when DOUT takes a new code |

A 10-bit conversion takes 20 CLK cycles, of which 9.5 track the input, and an 8-bit conversion takes 10 cycles with 1.5 of tracking. The first conversion starts at the third rising CLK edge after RST_N is released, or at the fourth when the release falls inside the synchroniser's setup or hold window. That first conversion primes the sampling switches and gives no code, because their boost capacitors charge fully only once SAMPLE has fallen. DOUT, DMODE and DVALID stay low through it, and the first code, that of the second conversion, appears with DVALID at the start of the third. Every code after a reset is therefore valid and none has to be discarded.

## Files

| Path | Contents |
|---|---|
| cells/ | Blocks: xschem leaves (bootstrap switch, comparator, driver) and SPICE (array, core, top level) |
| layout/ | Magic Tcl scripts that draw the core: one for each leaf and one that assembles them |
| rtl/scira_ctrl.sv | Conversion control |
| benches/ | ngspice testbenches, run by `signoff` at each corner |
| scripts/ | Measurement scripts run after the benches |
| tests/ | Script tests (pytest) and the directed RTL test |
| signoff/ | Sign-off configurations (scira for the whole ADC, scira_core for the drawn core), the locked limits and the pending list |
| crossings/ | The configuration that adds the four crossings, for `make crossings` |
| tests/faults/ | Planted faults, applied by `signoff` to a copy of the project |
| doc/ | Design review, design failures, the crossings record and the layout picture (made by `make pictures` with scripts/layout_png.py) |
