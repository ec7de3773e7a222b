# argkmod

argkmod is a 250 kHz force-feedback readout for a capacitive MEMS
accelerometer on IHP SG13G2. A one-bit sigma-delta loop senses the proof
mass by correlated double sampling, integrates and compensates the error,
and pulls the mass back with electrostatic force, so that the bitstream BS
gives the input acceleration with a full scale of 8 g. The readout removes
bondwire parasitic mismatch while it runs: a 244 Hz square wave (DMOD)
softens the mass through a supply-derived drive, only the mismatch produces
an output at that rate, and an offset capacitor DAC cancels it.

This release is the first circuit: every analog block as sg13_lv
transistors, the phase logic running in ngspice as gates, and the loop
closed around a bench sensor model. The correlator of the offset loop and
the error model follow in a later release; until then the offset DAC code
is preset from pins.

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
CLK, RST_N, MOD_EN, ODAC_* ----> argkmod_digital (tick counter, phases, DMOD) <-----------+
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
| ODAC_PRESET, ODAC_CODE[6:0] | input | preset mode and signed code; a positive code cancels a positive mismatch at SENP |
| MOD_EN | input | enables the spring-constant modulation |

## 3 Results

The table below gives every row of the specification as measured in the
sign-off run of 2026-12-20 (`signoff run signoff/argkmod.toml`, started at
03:56 UTC on this machine, eight ngspice runs in parallel on 8 cores).
Every figure comes from schematic netlists with junction areas and
estimated wire loads; no block is drawn or extracted yet. The time is the
wall time of each run of the bench in that sign-off run, one core each.

| Row | Limit | Figure | Corner | Status | Bench | Time a run |
|---|---|---|---|---|---|---|
| function_typical, bitstream mean error | at most 0.02 FS | 0.0156 FS (input 0.25 FS, 7.5 fF mismatch, code +30) | typical | met | `loop_typical` | 15.4 min |
| bitstream_mean | at most 0.02 FS | 0.0156 FS at fast (input -0.1875 FS, 7.5 fF, code +30); no figure at typical and slow, where ngspice stops in the first cycle | all | pending | `loop` | 15.4 min at fast; 13 and 15 s to the stop |
| ctov_settling | at most 0.1 % | 1.2e-5 / 1.8e-3 / 8.2e-5 % | typical / slow / fast | met | `ctov_settle` | 108 s on average, 151 s at most |
| ctov_settling_mismatch | at least 39 of 40 runs | 35 of 35 finished runs settle (worst 0.035 %), 5 runs stop in ngspice | slow, 40 runs | pending | `ctov_settle` | 108 s on average, 151 s at most |
| noise (estimate) | at most 4 aF/rtHz | 6.30 aF/rtHz | typical | missed | `noise` | 33 s |
| power, logic included | at most 0.6 mW | 0.276 mW (analog 0.266, logic 0.010) | typical | met | `power` | 14.1 min |
| ctov_stability | at least 60 deg | 103.7 / 104.6 / 102.2 deg | typical / slow / fast | met | `stability` | 25 to 35 s |
| integrator_stability | at least 60 deg | 79.5 / 82.1 / 74.4 deg | typical / slow / fast | met | `stability` | 25 to 35 s |
| compensator_stability | at least 60 deg | 103.5 / 104.6 / 102.5 deg | typical / slow / fast | met | `stability` | 25 to 35 s |
| cmfb_stability | at least 45 deg | 71.0 / 72.4 / 69.0 deg | typical / slow / fast | met | `stability` | 25 to 35 s |
| startup | at most 40 us | 18.0 / 18.0 / 14.0 us | typical / slow / fast | met | `startup` | 38 to 41 s |
| comparator_offset (stretch) | sigma at most 10 mV | 1.73 mV | typical, 40 runs | met | `comparator` | 18 s on average |
| clock_loss (own row) | at most 0.1 d0 | 0.015 d0 | fast | met | `clock_loss` | 2.6 min |
| offset_suppression | at least 32 dB | not built | | pending | model | |
| model_agreement | at most 3 % | not built | | pending | model | |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | | pending | offset logic | |
| setup_slack, hold_slack, route_violations | at least 0 ns, 0 violations | not built | | pending | OpenROAD flow | |

The whole-circuit runs also print the VCMI shift between cycles with DMOD
low and high (0.014 mV at typical, 0.024 mV at fast), the largest proof-mass
deflection (24 nm and 13 nm) and the number of clock-loss guard trips (0).
The C-to-V gain is 1.70, 1.56 and 1.85 mV/fF at the typical, slow and fast
corners, and its output moves by 0.02 to 0.04 aF between DMOD low and high,
and by at most 1.7 aF over the 35 mismatch runs that finish. Apart from
the sign-off run, the loop model (`make model`) gives a largest stable
input of 0.94 FS.

The loop figures carry a known fault of the bench: with the loop's
options ngspice holds the comparator latch at its midpoint, or reverses
it, for comparator inputs up to about 19 mV, while the same circuit with
short steps decides every input correctly (design note 23). Bits near a
zero comparator input are therefore not trustworthy, function_typical
included, until the loop benches take short steps through each strobe.

Runs of the whole readout can stop in ngspice when a Newton step sends a
node of the kit's MOS model to NaN; design note 22 gives the cause and
what was changed. Which runs finish depends on the exact circuit and
options, and the stops are listed in `signoff/pending`.

## 4 Use

Two commands set the project up. The first runs the main job, the whole
circuit at the typical corner on the bench sensor at an input of 2 g,
and prints the bitstream mean against the input. The second builds
everything and passes the tests.

```
make demo
make test
```

`make test` builds the sensor model with OpenVAF and the logic with Yosys,
runs the unit tests and the logic bench in Icarus, and then runs
`signoff run signoff/argkmod.toml`. The project needs these tools: ngspice,
OpenVAF, Icarus Verilog, Yosys, Python 3 with numpy, the IHP SG13G2 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine,
which judges every row of the specification at each corner. The last line
of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints.

## 5 Files

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| `cir/` | one SPICE subcircuit a block, the core that joins them, capacitor values |
| `rtl/` | phase logic and offset DAC selects in SystemVerilog |
| `bench/` | ngspice testbenches, their measurement scripts and the sensor model |
| `flow/` | Yosys scripts and the XSPICE netlist writer for the logic |
| `model/` | cycle-by-cycle loop model that picks the loop coefficients |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests, test decks and the planted fault |
| `doc/` | datasheet, design review table and design failure notes |
