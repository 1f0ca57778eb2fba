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

The datasheet, doc/datasheet.md, gives every row of the specification with its result, corner and source, the power by block, the measured full scale and gain, the area of each drawn block, the first code after reset, how to integrate the IP and the model, and the main curves. All of it comes from the CI run: `.ci/run` on a clean clone of commit 04a8b3e with an empty HOME, which gave SIGNOFF PASS on scira, scira_cdac and scira_driver and SIGNOFF OPEN on scira_core, whose only open item is the project's comparator_delay_margin row (in signoff/pending), and caught all five planted faults. Every whole-circuit bench simulates the core, both arrays and the drivers extracted from their layouts.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| sndr_10b (model) | at least 55 dB | 60.29 dB | fast_hot |
| sndr_8b (model) | at least 46 dB | 48.87 dB | tt |
| model_agreement | at most 1 LSB | 1 LSB | slow_cold |
| model_agreement_estimate (project) | at most 0.5 LSB | 0.187 LSB | slow_cold |
| static_error, static_error_mismatch | at most 1.5 LSB | 0.574, 0.861 LSB | tt, tt sample 5 |
| static_full_scale (project) | at least 2.315 V | 2.3417 V | fast_hot |
| function_tt, function | at most 1.5 LSB | 0.17, 0.72 LSB | tt, fast_hot |
| comparator_delay (extracted) | at most 6 ns | 4.41 ns | slow_cold |
| comparator_delay_margin (project) | at most 4.2 ns | 4.41 ns, missed | slow_cold |
| comparator_cin_10b, comparator_cin_8b (project, reset phase) | at most 47.7, 58.1 fF | 47.4, 56.9 fF | slow_cold, fast_hot |
| sampler_sfdr (extracted) | at least 68 dB | 85.4 dB | fast_hot |
| cdac_weight_error, cdac_top_parasitic (project, extracted array) | at most 0.3 unit, 1% | 0.138 unit, 0.80% | fast_hot |
| driver_settling (project, extracted array) | at most 0.25 LSB | 0.143 LSB | slow_cold |
| power_10b | at most 80 uW | 37.1 uW | tt |
| energy_ratio_8b | at most 65% | 64.0% | tt |
| power_8b (stretch) | at most 60 uW | 47.4 uW | tt |
| Walden figure of merit (stretch goal) | at most 100 fJ | 43.9 fJ per step | |
| logic_bench, logic_reset, flow_violations | 0 | 0, 0, 0 | |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 5.06, 0.143 ns | |

The comparator was redesigned for delay margin. It now decides in 4.41 ns at slow_cold on the extracted core, against 5.92 ns before (CI run of commit b85d5d8), but the project's 4.2 ns target (30% under the 6 ns limit) is missed: a tail strong enough for it moved the offset by more than the 0.5 LSB row allows across common mode. The 8-bit setting takes 0.56 pJ per decision against a 0.4 pJ budget, and the routed logic 25.4 and 15.2 pJ per conversion against 24 and 14 pJ. All three stand in signoff/pending with their best figures; no row of the specification fails because of them.

That CI run took 31.3 minutes of wall time and 216 CPU minutes of user time on 8 cores, while a low-priority offset sweep ran beside it. A second clean-clone run, of commit 3b179e2 (the same design, with only the documents and the pending list changed) on an otherwise idle machine, gave the same verdicts in 29.5 minutes of wall time and 211 CPU minutes, inside the 30-minute aim. The whole-circuit benches cost most of the time; doc/failures.md (CI time) records what each addition cost and what was cut.

![Core layout](doc/scira_core_layout.png) ![Array layout](doc/scira_cdac_layout.png)

## Using it

You need the sign-off command `signoff`, which judges every figure against the specification's locked limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

| Command | What it does |
|---|---|
| `make` | Builds every view (the xschem netlists, the layouts of the core, the array and the driver, the routed logic from the OpenROAD flow and its Icarus image for co-simulation) and runs two whole conversions at typical, printing the code of the second (the first primes the switches) |
| `make -j 3 check` | The test command: runs the script tests, the directed RTL test and `signoff run` on each configuration in signoff/ |
| `make flow` | Places and routes the conversion control with the stock OpenROAD flow into build/flow (about 3 minutes on 6 threads) |
| `make crossings` | Runs the comparator, sampler, driver and function benches once at the four crossings of the corners, with logs in build/crossings/ (about an hour of CPU time, outside CI); `CROSSING_BENCHES=comparator` runs one bench |
| `make offset-sigma` | Runs 200 fixed-seed mismatch samples of the comparator offset for each input pair at typical and prints each sigma (outside CI) |
| `make pictures` | Draws doc/scira_core_layout.png and doc/scira_cdac_layout.png from the built layouts |

The tools come with the machine image: ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog 13, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` and `signoff`. The scripts need Python 3 with numpy, scipy, pytest and matplotlib (for scripts/datasheet_plots.py). `.ci/run` installs them, makes the `.xschem` folder that xschem's batch mode needs under `$HOME`, runs the test command and prints signoff/pending.

## Ports and timing

The datasheet gives the pins, the conversion timing and the first code after reset. In short: a 10-bit conversion takes 20 CLK cycles at 20 MHz and an 8-bit conversion 10, the first conversion after each reset primes the sampling switches and gives no code, and every code after it is valid.

## Files

| Path | Contents |
|---|---|
| cells/ | Blocks: xschem leaves (bootstrap switch, comparator, driver) and SPICE (array, core, top level) |
| layout/ | Magic Tcl scripts: the core (one for each of its leaves and one that assembles them), the array and the driver leaf |
| rtl/scira_ctrl.sv | Conversion control |
| flow/ | OpenROAD flow of the conversion control (config.mk, constraint.sdc, run.sh) and its co-simulation wrapper |
| model/ | Real-number SystemVerilog model of the switches, arrays and comparator, with its runner and user guide |
| benches/ | ngspice testbenches, run by `signoff` at each corner |
| scripts/ | Measurement scripts and command benches (model, agreement, power, flow report, FFT) |
| tests/ | Script tests (pytest), the directed RTL test, and the logic bench and reset test (tests/logic) |
| signoff/ | Sign-off configurations (scira for the whole ADC, scira_core for the drawn core, scira_cdac for the array and scira_driver for the driver leaf), the locked limits and the pending list |
| crossings/ | The configuration that adds the four crossings, for `make crossings` |
| tests/faults/ | Planted faults, applied by `signoff` to a copy of the project |
| doc/ | Datasheet with its curves (scripts/datasheet_plots.py), design review, design failures, the crossings record and the layout picture (made by `make pictures` with scripts/layout_png.py) |
