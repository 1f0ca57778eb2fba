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

The datasheet, doc/datasheet.md, gives every row of the specification with its result, corner and source, the power by block, the measured full scale and gain, the first code after reset, how to integrate the core and the model, and the main curves. All of it comes from the CI run: `.ci/run` on a clean clone of commit b85d5d8 with an empty HOME, which gave SIGNOFF PASS on both configurations and caught all four planted faults.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| sndr_10b (model) | at least 55 dB | 60.80 dB | fast_hot |
| sndr_8b (model) | at least 46 dB | 49.02 dB | slow_cold |
| model_agreement | at most 1 LSB | 1 LSB | every corner |
| static_error, static_error_mismatch | at most 1.5 LSB | 0.853, 0.856 LSB | fast_hot, tt sample 1 |
| function_tt, function | at most 1.5 LSB | 0.45, 1.00 LSB | tt, fast_hot |
| comparator_delay (extracted) | at most 6 ns | 5.92 ns | slow_cold |
| sampler_sfdr (extracted) | at least 68 dB | 85.2 dB | fast_hot |
| power_10b | at most 80 uW | 36.2 uW | tt |
| energy_ratio_8b | at most 65% | 62.9% | tt |
| power_8b (stretch) | at most 60 uW | 45.6 uW | tt |
| Walden figure of merit (stretch goal) | at most 100 fJ | 40.4 fJ per step | |
| logic_bench, logic_reset, flow_violations | 0 | 0, 0, 0 | |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 5.06, 0.143 ns | |

Two energy budgets of the plan are missed, although the rows that they serve are met: the routed logic takes 25.4 and 15.2 pJ per conversion against 24 and 14 pJ, and the comparator 0.83 and 0.61 pJ per decision against 0.8 and 0.4 pJ. Both stand in signoff/pending. The comparator's delay meets its limit with about 1% margin at slow_cold.

That CI run took 22.6 minutes of wall time and 155 CPU minutes of user time on 8 cores, inside the 30-minute aim: 3 minutes of tests and flow, 17 minutes for the whole ADC's rows, with the drawn core's configuration and its planted faults beside them, and 2.5 minutes for the remaining planted faults. The whole-circuit benches cost most of it. doc/failures.md (CI time) records how the time came down from 76.7 minutes.

![Core layout](doc/scira_core_layout.png)

## Using it

You need the sign-off command `signoff`, which judges every figure against the specification's locked limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

| Command | What it does |
|---|---|
| `make` | Builds every view (the xschem netlists, the core's layout, the routed logic from the OpenROAD flow and its Icarus image for co-simulation) and runs two whole conversions at typical, printing the code of the second (the first primes the switches) |
| `make -j 3 check` | The test command: runs the script tests, the directed RTL test and `signoff run` on each configuration in signoff/ |
| `make flow` | Places and routes the conversion control with the stock OpenROAD flow into build/flow (about 3 minutes on 6 threads) |
| `make crossings` | Runs the comparator, sampler, driver and function benches once at the four crossings of the corners, with logs in build/crossings/ (about an hour of CPU time, outside CI) |
| `make offset-sigma` | Runs 200 fixed-seed mismatch samples of the comparator offset for each input pair at typical and prints each sigma (outside CI) |
| `make pictures` | Draws doc/scira_core_layout.png from the built layout |

The tools come with the machine image: ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog 13, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` and `signoff`. The scripts need Python 3 with numpy, scipy, pytest and matplotlib (for scripts/datasheet_plots.py). `.ci/run` installs them, makes the `.xschem` folder that xschem's batch mode needs under `$HOME`, runs the test command and prints signoff/pending.

## Ports and timing

The datasheet gives the pins, the conversion timing and the first code after reset. In short: a 10-bit conversion takes 20 CLK cycles at 20 MHz and an 8-bit conversion 10, the first conversion after each reset primes the sampling switches and gives no code, and every code after it is valid.

## Files

| Path | Contents |
|---|---|
| cells/ | Blocks: xschem leaves (bootstrap switch, comparator, driver) and SPICE (array, core, top level) |
| layout/ | Magic Tcl scripts that draw the core: one for each leaf and one that assembles them |
| rtl/scira_ctrl.sv | Conversion control |
| flow/ | OpenROAD flow of the conversion control (config.mk, constraint.sdc, run.sh) and its co-simulation wrapper |
| model/ | Real-number SystemVerilog model of the switches, arrays and comparator, with its runner and user guide |
| benches/ | ngspice testbenches, run by `signoff` at each corner |
| scripts/ | Measurement scripts and command benches (model, agreement, power, flow report, FFT) |
| tests/ | Script tests (pytest), the directed RTL test, and the logic bench and reset test (tests/logic) |
| signoff/ | Sign-off configurations (scira for the whole ADC, scira_core for the drawn core), the locked limits and the pending list |
| crossings/ | The configuration that adds the four crossings, for `make crossings` |
| tests/faults/ | Planted faults, applied by `signoff` to a copy of the project |
| doc/ | Datasheet with its curves (scripts/datasheet_plots.py), design review, design failures, the crossings record and the layout picture (made by `make pictures` with scripts/layout_png.py) |
