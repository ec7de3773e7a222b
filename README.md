# argkmod

argkmod is a 250 kHz force-feedback readout for a capacitive MEMS
accelerometer on IHP SG13G2. A one-bit sigma-delta loop senses the proof
mass by correlated double sampling, integrates and compensates the error,
and pulls the mass back with electrostatic force, so that the bitstream BS
gives the input acceleration with a full scale of 8 g. The readout removes
bondwire parasitic mismatch while it runs: a 244 Hz square wave (DMOD)
softens the mass through a supply-derived drive, only the mismatch produces
an output at that rate, and an offset capacitor DAC cancels it.

In this release every analog block is sg13_lv transistors, the C-to-V
amplifier is drawn, extracted and simulated in every bench, the logic
runs in ngspice as gates, and the loop is closed around a bench sensor
model. The offset loop (correlator, accumulator and dithered ODAC code)
is synthesisable SystemVerilog with a self-checking bench around the loop
model and goes through the kit's OpenROAD flow at 8 MHz. An error model
in numpy and scipy, with its parameters from block simulations at the
same corner, carries the offset loop over the seconds that it needs to
converge, which no transistor run can reach.

## 1 Block diagram

The signal path of the sense phase runs from left to right.

```
MASS ---+                +-------+    +------------+    +-------------+    +------------+
SENP ---+--- mux (tg) ---| ctov  |--->| integrator |--->| compensator |--->| comparator |--+--> BS
SENN ---+        ^       +-------+    +------------+    +-------------+    +------------+  |
                 |           ^   odac      ^                  ^                  ^         |
                 +-----------+-------------+------------------+------------------+         |
                                      phase_drv (11 lines, clock-loss guard)               |
                                           ^                                               |
CLK, RST_N, MOD_EN, ODAC_* ----> argkmod_digital (phases, DMOD, offset loop) <------------+
```

## 2 Pins

The pins of the readout are listed below.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | input | 1.0 V reference, sense step and feedback level |
| IBIAS | input | 5 uA bias current |
| CLK | input | 8 MHz clock, 32 ticks a cycle |
| RST_N | input | asynchronous reset, low active |
| MASS, SENP, SENN | analog | proof mass and sense electrodes |
| BS, BS_STB | output | bitstream and its strobe at 250 kHz |
| ODAC_PRESET, ODAC_CODE[6:0] | input | preset mode, which holds the offset loop, and its signed code; a positive code cancels a positive mismatch at SENP |
| MOD_EN | input | enables the spring-constant modulation and the offset loop |

## 3 Results

The table below gives every row of the specification and the project's
own rows, from run B: the CI run of 2026-12-21 started at 20:10 UTC,
`.ci/run` on a fresh clone of commit ffd4575 with an empty HOME, which
ran `make test` and so `signoff run` on `signoff/argkmod.toml` and
`signoff/ota_ctov.toml` on the 8 cores of this machine. The C-to-V
amplifier is the extracted layout in every bench, and the other blocks
are schematics with junction areas and estimated wire loads. Model
figures come from the error model with the block parameters of the same
corner, which the `model` bench simulates first. `signoff/argkmod.toml`
ended SIGNOFF PASS with all 26 items of the specification and the
project met and its three planted faults caught, and
`signoff/ota_ctov.toml` SIGNOFF PASS. The CPU time is that of one run,
read by ps inside the whole-readout decks, by the command benches for
their own simulations, otherwise the elapsed time of the run with one
run a core.

| Row | Limit | Figure | Corner | Source | Status | Bench | CPU a run |
|---|---|---|---|---|---|---|---|
| function_typical, bitstream mean error | at most 0.02 FS | 0 FS (input 0.25 FS, 7.5 fF mismatch, code +30) | typical | transistors | met | `loop_typical` | 1514 s |
| bitstream_mean | at most 0.02 FS | 0.00625 / 0.00625 / 0.00625 FS (input -0.9 FS, codes +30 / -27 / +33, first window after the start-up) | typical / slow / fast | transistors | met | `loop` | 1723 to 1786 s |
| bitstream_mean_large (own) | at most 0.02 FS | 0.00625 / 0.00625 / 0.00625 FS (worst of 14 / 14 / 13 windows) | typical / slow / fast | transistors | met | `loop` | |
| wrong_decisions (own) | 0 | 0 in every loop run | all | transistors | met | `loop`, `loop_typical` | |
| ctov_settling | at most 0.1 % | 6.1e-6 / 4.7e-6 / 6.4e-5 % | typical / slow / fast | transistors | met | `ctov_settle` | 32 s on average |
| ctov_settling_mismatch | at least 39 of 40 | 40 of 40, worst 5.8e-5 % | slow, 40 runs | transistors | met | `ctov_settle` | |
| noise (estimate) | at most 4 aF/rtHz | 2.20 aF/rtHz | typical | transistors, .noise | met | `noise` | 36 s |
| power, logic included | at most 0.6 mW | 0.280 mW (analog 0.258, logic 0.022) | typical | transistors | met | `power` | 1693 s |
| offset_suppression | at least 32 dB | 47.7 / 46.6 / 52.8 dB | typical / slow / fast | model | met | `model` | 267 s on average |
| model_agreement | at most 3 % | 0.16 / 0.05 / 0.02 % | typical / slow / fast | model against transistors | met | `model` | |
| logic_bench | 0 failures | 0 in 15 cases, 960,152 cycles | | Icarus | met | `logic` | 77 s |
| logic_reset | 0 unknown outputs | 0 | | Icarus | met | `logic` | |
| setup_slack | at least 0 ns | 8.58 ns | slow Liberty, 5 % derate | routed logic | met | `flow` | 518 s |
| hold_slack | at least 0 ns | 0.082 ns | fast Liberty, 5 % derate | routed logic | met | `flow` | |
| route_violations | 0 | 0 (1077 cells, 102 flip-flops) | | routed logic | met | `flow` | |
| ctov_stability | at least 60 deg | 103.6 / 104.6 / 102.1 deg | typical / slow / fast | transistors | met | `stability` | 70 s on average |
| integrator_stability | at least 60 deg | 79.5 / 82.1 / 74.4 deg | typical / slow / fast | transistors | met | `stability` | |
| compensator_stability | at least 60 deg | 103.6 / 104.6 / 102.8 deg | typical / slow / fast | transistors | met | `stability` | |
| cmfb_stability | at least 45 deg | 71.0 / 72.3 / 69.0 deg | typical / slow / fast | transistors | met | `stability` | |
| ctov_1a_stability (own) | at least 60 deg | 88.2 / 91.9 / 84.6 deg | typical / slow / fast | transistors | met | `stability` | |
| integrator_1a_stability (own) | at least 60 deg | 88.3 / 93.0 / 85.1 deg | typical / slow / fast | transistors | met | `stability` | |
| compensator_1a_stability (own) | at least 60 deg | 86.2 / 91.9 / 79.7 deg | typical / slow / fast | transistors | met | `stability` | |
| startup | at most 40 us | 18.0 / 18.0 / 14.0 us | typical / slow / fast | transistors | met | `startup` | 36 s on average |
| clock_loss (own) | at most 0.1 d0 | 0.0049 d0 | fast | transistors | met | `clock_loss` | 198 s |
| odac_lsb (own) | 0.2375 to 0.2625 fF | 0.2510 fF (0.2742 at slow, 0.2269 at fast) | typical | transistors | met | `model` | |
| comparator_offset (stretch) | sigma at most 10 mV | 1.73 mV | typical, 40 runs | transistors | met | `comparator` | 8 s on average |
| odac_dmod_shift (stretch) | within +-20 aF | -0.100 to +0.205 aF | slow, 4 runs | transistors | met | `odac` | 120 s on average |
| unity_settling (`ota_ctov`) | at most 0.1 % | 4.2e-9 / 3.7e-8 / 5.6e-9 % | typical / slow / fast | extracted | met | `ota_unity` | 14 s on average |
| DRC and LVS of `ota_ctov` | clean, match | 0 errors, 44 devices and 15 ports match | | layout | met | `signoff/ota_ctov.toml` | |

Four planted faults are judged: `ctov_tail_units` (C-to-V tail at a
sixth of its current, row ctov_settling), `odac_unit_side` (the ODAC
unit typed 0.45 um, row odac_lsb of the model bench; a run of the model
bench at typical on a patched copy, started at 21:55 UTC on 2026-12-20,
also read a suppression of 2.4 dB), `offset_sign` (the offset logic
subtracts its update, row logic_bench) and, in `signoff/ota_ctov.toml`,
`pair_wrong_drain` (two fingers of the input pair on the wrong drain,
LVS). Run B caught all four.

The `loop` bench runs at -0.9 FS, where a 1% shortfall of the feedback
impulse moves the mean by 0.009 FS. The mass starts centred, the input
rises from cycle 4 to cycle 12, and every 128-cycle window is judged
that starts after the first reversal once the input is whole (cycle 31
or 32), and not before cycle 24. The whole-readout runs also print the
feedback impulse of each cycle against VREF across the gap for 1 us:
0.9989 / 1.0014 / 0.9982 at typical / slow / fast, a full scale of
7.991 / 8.011 / 7.986 g. They print the largest proof-mass excursion
after the start-up (4.4 to 5.0 nm at -0.9 FS, 1.6 nm in
`loop_typical`), the VCMI shift between cycles with DMOD low and high
and the number of clock-loss guard trips (0). The loop model fed the
same bits, the same input ramp and the impulse of the run stays within
0.06 nm of the transistors' mass over 30 cycles in every loop run.

The model bench runs the loop model on the inputs of the same benches,
with the code preset as they do and the feedback impulse that its own
six-cycle deck measures at the corner (0.9990 / 1.0017 / 0.9982). It
gives 0.00625 FS in the first window and 0.009375 FS in the worst of
18 / 18 / 22 windows at -0.9 FS, and 0 FS for `loop_typical`. Its own
start-up differs from the transistors' bit for bit, and its mass
excursion after it is 9.8 / 10.1 / 16.5 nm. The model's C-to-V gain is
1.688 / 1.540 / 1.860 mV/fF against 1.686 / 1.540 / 1.859 mV/fF from
the transistors of the odac deck; its maximum stable input is at least
0.98 FS (63/64, the largest step tried) at every corner, and a 1 g step
after convergence moves the code by 0.37 / 0.47 / 0.49 LSB. With the
offset DAC at code 0 and the mass centred, the C-to-V offset is -0.079
/ -0.075 / -0.081 fF, and four slow mismatch runs spread it from -0.24
to +0.39 fF.

The run used 13,031 s of CPU (user and system) for
`signoff/argkmod.toml` and 84 s for `signoff/ota_ctov.toml`, 219
core-minutes in all, against the 180
that the plan allows so that CI fits 120 minutes on a machine with 2
cores; the whole of `.ci/run` took 40 minutes on 8 cores. The table
below gives each bench's share against the budget of the plan, in the
elapsed times that `make signoff` prints for each run, which run above
the CPU time because the runs shared the cores.

| Bench | Runs | Core-minutes | Budget |
|---|---|---|---|
| `loop`, `loop_typical` | 4 | 113.1 | 85 |
| `power` | 1 | 28.2 | 15 |
| `ctov_settle` | 43 | 23.1 | 22 |
| `model` | 3 | 13.4 | 15 |
| `flow` | 1 | 8.6 | 10 |
| `odac` | 4 | 8.0 | 8 |
| `comparator` | 40 | 5.6 | 7 |
| planted faults | 4 | 3.9 | 8 |
| `noise`, `stability`, `startup`, `clock_loss`, `logic`, `ota_unity` | 12 | 11.2 | 10 |

The loop runs have 173 cycles since the bench moved to -0.9 FS, against
153, and took 1723 to 1786 s each (design note 62). The power bench
solves its logic run with KLU, which took it from 3253 s in the CI run
of 2026-12-20 at 23:00 UTC to 1693 s (design note 49). The overrun
stands in `signoff/pending` as `cpu_budget`.

## 4 Use

Two commands set the project up. The first runs the main job, the whole
circuit at the typical corner on the bench sensor at an input of 2 g with
a cancelled 7.5 fF mismatch, and prints the bitstream mean against the
input. The second builds everything and passes the tests.

```
make demo
make test
```

`make test` builds the sensor model with OpenVAF, the logic with Yosys and
the layout of the C-to-V amplifier with KLayout, runs the unit tests and
the phase logic bench in Icarus, runs `signoff run` on every
configuration in `signoff/`, and then draws the datasheet's curves from
that run into `build/plots` (`make plots` draws them into `doc/`). The
sign-off runs the offset logic bench in Icarus, the logic through
OpenROAD-flow-scripts and the model bench at every corner. The project
needs these tools: ngspice, OpenVAF, Icarus Verilog, Yosys, KLayout,
OpenROAD with OpenROAD-flow-scripts (in `$FLOW_HOME`), Python 3 with
numpy, scipy and matplotlib, the IHP SG13G2 PDK under `$PDK_ROOT`, and
`signoff`, the sign-off command of this machine, which judges every row
of the specification at each corner, and the drawn amplifier's DRC and
LVS. The last line of a `signoff run` is its verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, which CI prints.

`make corners` runs the shortest bench of each block at the crossings of
the supply, temperature, process and passive ranges, outside CI; the
results are in design note 46.

## 5 Files

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| `cir/` | one SPICE subcircuit a block, the core that joins them, capacitor values |
| `rtl/` | phase logic and offset loop in SystemVerilog |
| `tb/` | logic benches in SystemVerilog, the script of the offset logic bench and the generator of its model bitstreams |
| `bench/` | ngspice testbenches, their measurement scripts and the sensor model |
| `layout/` | klayout.db script of the C-to-V amplifier, its picture and the finger merge of its extraction |
| `flow/` | Yosys scripts, the XSPICE netlist writer, the OpenROAD flow of the logic and the run-time table of a sign-off |
| `model/` | loop model tick by tick and phase by phase, the offset loop, the figures of a corner |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `corners/` | configuration of the crossed corners |
| `tests/` | unit tests, test decks and bitstreams, and the planted faults |
| `doc/` | datasheet and its plot script, offset logic, design review table, block figures, design failure notes, curves and layout picture |
