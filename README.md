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
own rows, from the CI run of 2026-12-20 started at 19:07 UTC: `.ci/run`
on a fresh clone of commit 625c244 with an empty HOME, which ran
`make test` and so `signoff run` on `signoff/argkmod.toml` and
`signoff/ota_ctov.toml` on the 8 cores of this machine. The C-to-V
amplifier is the extracted layout in every bench, and the other blocks are
schematics with junction areas and estimated wire loads.
`signoff/argkmod.toml` ended SIGNOFF OPEN, with only the rows of the next
release open, and `signoff/ota_ctov.toml` SIGNOFF PASS. The sign-off runs
`odac` at typical and in the slow mismatch runs; its LSB and offset at the
slow and fast corners come from `signoff sim signoff/argkmod.toml odac`
started at 16:54 UTC the same day, on the same bench. The CPU time is that
of one run, read by ps inside the whole-readout and `odac` decks, otherwise
the elapsed time of the run with one run a core.

| Row | Limit | Figure | Corner | Status | Bench | CPU a run |
|---|---|---|---|---|---|---|
| function_typical, bitstream mean error | at most 0.02 FS | 0 FS (input 0.25 FS, 7.5 fF mismatch, code +30) | typical | met | `loop_typical` | 1151 s |
| bitstream_mean | at most 0.02 FS | 0 / 0 / 0 FS (input -0.1875 FS, codes +30 / -27 / +33) | typical / slow / fast | met | `loop` | 1154 to 1231 s |
| wrong_decisions (own) | 0 | 0 in every loop run | all | met | `loop`, `loop_typical` | |
| ctov_settling | at most 0.1 % | 7.5e-6 / 6.1e-6 / 8.1e-5 % | typical / slow / fast | met | `ctov_settle` | 31 s on average |
| ctov_settling_mismatch | at least 39 of 40 | 40 of 40, worst 2.9e-4 % | slow, 40 runs | met | `ctov_settle` | 31 s on average |
| noise (estimate) | at most 4 aF/rtHz | 2.20 aF/rtHz | typical | met | `noise` | 34 s |
| power, logic included | at most 0.6 mW | 0.268 mW (analog 0.258, logic 0.010) | typical | met | `power` | 759 s |
| ctov_stability | at least 60 deg | 103.6 / 104.6 / 102.1 deg | typical / slow / fast | met | `stability` | 66 s on average |
| integrator_stability | at least 60 deg | 79.5 / 82.1 / 74.4 deg | typical / slow / fast | met | `stability` | |
| compensator_stability | at least 60 deg | 103.6 / 104.6 / 102.8 deg | typical / slow / fast | met | `stability` | |
| cmfb_stability | at least 45 deg | 71.0 / 72.3 / 69.0 deg | typical / slow / fast | met | `stability` | |
| ctov_1a_stability (own) | at least 60 deg | 88.2 / 91.9 / 84.6 deg | typical / slow / fast | met | `stability` | |
| integrator_1a_stability (own) | at least 60 deg | 88.3 / 93.0 / 85.1 deg | typical / slow / fast | met | `stability` | |
| compensator_1a_stability (own) | at least 60 deg | 86.2 / 91.9 / 79.7 deg | typical / slow / fast | met | `stability` | |
| startup | at most 40 us | 18.0 / 18.0 / 14.0 us | typical / slow / fast | met | `startup` | 36 s on average |
| clock_loss (own) | at most 0.1 d0 | 0.0049 d0 | fast | met | `clock_loss` | 165 s |
| odac_lsb (own) | 0.2375 to 0.2625 fF | 0.2510 fF (0.2742 at slow, 0.2269 at fast, from `signoff sim`) | typical | met | `odac` | 98 s |
| comparator_offset (stretch) | sigma at most 10 mV | 1.73 mV | typical, 40 runs | met | `comparator` | 8 s on average |
| odac_dmod_shift (stretch) | within +-20 aF | -0.025 to +0.200 aF | slow, 4 runs | met | `odac` | 97 to 104 s |
| unity_settling (`ota_ctov`) | at most 0.1 % | 4.2e-9 / 3.7e-8 / 5.6e-9 % | typical / slow / fast | met | `ota_unity` | 13 s on average |
| DRC and LVS of `ota_ctov` | clean, match | 0 errors, 44 devices and 15 ports match | | met | `signoff/ota_ctov.toml` | |
| offset_suppression | at least 32 dB | not built | | pending | model | |
| model_agreement | at most 3 % | not built | | pending | model | |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | | pending | offset logic | |
| setup_slack, hold_slack, route_violations | at least 0 ns, 0 violations | not built | | pending | OpenROAD flow | |

The whole-readout runs also print the largest proof-mass excursion after
the warm-up (3.3 to 7.1 nm), the VCMI shift between cycles with DMOD low
and high (0.013 to 0.080 mV) and the number of clock-loss guard trips (0).
Compared with the loop model fed the same bits over cycles 4 to 33, they
differ by at most 0.061 nm in mass position, 0.25 mV in C-to-V output,
2.3 mV in integrator output and 2.7 mV in compensator output. The C-to-V
gain is 1.69, 1.53 and 1.87 mV/fF at the typical, slow and fast corners.
With the offset DAC at code 0 and the mass centred, the C-to-V offset is
-0.079 fF at typical (-0.075 and -0.081 fF at slow and fast in the
`signoff sim` runs of 16:54 UTC), and four slow mismatch runs spread it
from -0.24 to +0.39 fF.

The run used 8212 s of CPU (user and system) for `signoff/argkmod.toml`
and 78 s for `signoff/ota_ctov.toml`, 138 core-minutes in all. The table
below gives each bench's share against the budget of the plan, in the
elapsed times that `make signoff` prints for each run, which run a little
above the CPU time because eight runs shared the cores. Earlier runs
of the same circuits with the same simulator options gave the same figures in more time: the CI run of 18:07
UTC on commit 65a0c72 took 148 core-minutes, 84.7 of them in the loop
runs, and the sign-off run of 16:15 UTC 168 and 100.5 (with `odac` then
at a looser tolerance, design note 47). The cause of that spread was not
examined.

| Bench | Runs | Core-minutes | Budget |
|---|---|---|---|
| `loop`, `loop_typical` | 4 | 78.8 | 80 |
| `ctov_settle` | 43 | 22.1 | 25 |
| `power` | 1 | 12.6 | 15 |
| `comparator` | 40 | 5.3 | 8 |
| planted faults | 3 | 1.2 | 15 |
| `noise`, `stability`, `startup`, `clock_loss`, `odac`, `ota_unity` | 16 | 17.7 | 15 |
| model, flow | | not built | 20 |

The small benches take 17.7 core-minutes against their 15, half of it
the five `odac` runs, and the loop runs, within their 80 in this run, took
84.7 in the run before. Design notes 28 and 45 give what was tried, and the
item stands in `signoff/pending`. The shares of the model, the flow and
the faults of the next release are still unspent; 42 core-minutes remain
for them.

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
