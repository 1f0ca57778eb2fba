# SCIRA crossings and offset sigma

The locked corners pair slow transistors with cold and fast with hot. This record covers the crossings that those corners leave out and the offset sigma of the comparator's two input pairs. Both were run once, outside CI, with the core extracted from its layout. The comparator, sampler and driver runs used commit 46da379, and the function runs started after commit 8f89d72, which differs from it only in the whole-ADC harness's solver (KLU).

## Crossings

`make crossings` runs the comparator, sampler, driver and function benches at four crossings, each defined in crossings/scira_crossings.toml. The figures below come from that run (logs in build/crossings/).

| Crossing | Process | VDDA | Temperature | Passives |
|---|---|---|---|---|
| ff_1v7_hot | ff | 1.7 V | 85 C | low (fast_hot at 1.7 V) |
| ss_1v7_hot | ss | 1.7 V | 85 C | high (slow_cold at 85 C) |
| ss_1v7_cold_passives_low | ss | 1.7 V | -40 C | low |
| ff_1v9_hot_passives_high | ff | 1.9 V | 85 C | high |

| Figure | Limit | ff_1v7_hot | ss_1v7_hot | ss_1v7_cold_passives_low | ff_1v9_hot_passives_high |
|---|---|---|---|---|---|
| comparator_delay, 10-bit (ns) | at most 6 | 2.62 | 3.95 | 5.94 | 1.95 |
| comparator delay, 8-bit (ns) | | 4.37 | 7.26 | 11.35 | 3.25 |
| comparator_decisions, comparator_hold | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| sampler_sfdr (dB) | at least 68 | 87.2 | 96.1 | 98.0 | 87.0 |
| sampler_stress (V) | at most 1.95 | 1.733 | 1.756 | 1.794 | 1.929 |
| droop (mV) | budget 0.6 | 0.527 | 0.346 | 0.499 | 0.338 |
| driver_settling (LSB) | at most 0.25 | 1.4e-9 | 0.0012 | 5.9e-9 | 5.0e-6 |
| function, worst error in each mode's LSB | at most 1.5 | 1.00 | 0.17 | 0.72 | 0.56 |
| function_first_code (LSB) | at most 1.5 | 1 | 1 | 1 | 1 |
| function_transfer, function_modes, function_overrange | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |

Every block works at every crossing and meets its rows there, and the whole circuit converts in both modes from power-up and after the mid-run reset. Two crossings are reachable from the locked corners with a row's `at` (ff_1v7_hot is fast_hot at 1.7 V, ss_1v7_hot is slow_cold at 85 C). None of them is worse than the locked corner that it varies, so no row was given an `at` for them. The passives crossings cannot be reached that way. The comparator's delay at ss_1v7_cold_passives_low equals that at slow_cold (5.94 ns), because the comparator holds no resistor or capacitor of the kit, and both sit 1% under the 6 ns limit.

## Comparator after its redesign

The comparator was redesigned for delay margin after the run above, so its bench was run again at the four crossings with `make crossings CROSSING_BENCHES=comparator` on commit 04a8b3e, with the core, arrays and drivers extracted (logs in build/crossings/). The comparator rows of the table above belong to the earlier design.

| Figure | Limit | ff_1v7_hot | ss_1v7_hot | ss_1v7_cold_passives_low | ff_1v9_hot_passives_high |
|---|---|---|---|---|---|
| comparator_delay, 10-bit (ns) | at most 6 | 2.27 | 3.20 | 4.41 | 1.70 |
| comparator delay, 8-bit (ns) | | 3.93 | 6.03 | 8.91 | 2.93 |
| comparator_decisions, comparator_hold | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| energy per decision, 10-bit and 8-bit (pJ) | | 0.84, 0.65 | 0.71, 0.51 | 0.62, 0.44 | 1.08, 0.84 |

The comparator decides correctly and holds its decision at every crossing. Its delay at ss_1v7_cold_passives_low equals that at slow_cold (4.41 ns), because it holds no resistor or capacitor of the kit, and the project's 4.2 ns target is missed there as at slow_cold (signoff/pending). No crossing is worse than the locked corner that it varies.

## Offset sigma

`make offset-sigma` searches the comparator's offset at 0.6 V common mode in fixed-seed mismatch samples at typical, for each input pair, and scripts/offset_sigma.py gives the sample standard deviation. The search takes two rounds of eight levels, which resolves the offset to about 1 mV. After the comparator's redesign the whole target was run again with today's offset bench, on commit 04a8b3e with the core extracted (`make offset-sigma OFFSET_JOBS=8`, logs in build/offset/).

| Pair | Budget | Samples | Core | Sigma | Mean | Range |
|---|---|---|---|---|---|---|
| 10-bit | 5 mV | 200 | extracted | 4.26 mV | -0.42 mV | -11.6 to 11.0 mV |
| 8-bit | 10 mV | 200 | extracted | 8.59 mV | -0.61 mV | -24.5 to 19.9 mV |

Both pairs are inside their budgets. The earlier design gave 4.11 mV and 9.50 mV in the same kind of sweep, on commits 6d54650 and e085452 with the older offset bench.
