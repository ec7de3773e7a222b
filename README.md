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
amplifier is drawn, extracted and simulated in every bench, the phase
logic runs in ngspice as gates, and the loop is closed around a bench
sensor model. The correlator of the offset loop and the error model follow
in a later release; until then the offset DAC code is preset from pins.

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

RESULTS_TABLE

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
the logic bench in Icarus, and then runs `signoff run` on every
configuration in `signoff/`. The project needs these tools: ngspice,
OpenVAF, Icarus Verilog, Yosys, KLayout, Python 3 with numpy, scipy and
matplotlib, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command of this machine, which judges every row of the
specification at each corner, and the drawn amplifier's DRC and LVS. The
last line of a `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints.

`make corners` runs the shortest bench of each block at the crossings of
the supply, temperature, process and passive ranges, outside CI; the
results are in design note 46.

## 5 Files

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| `cir/` | one SPICE subcircuit a block, the core that joins them, capacitor values |
| `rtl/` | phase logic and offset DAC selects in SystemVerilog |
| `bench/` | ngspice testbenches, their measurement scripts and the sensor model |
| `layout/` | klayout.db script of the C-to-V amplifier, its picture and the finger merge of its extraction |
| `flow/` | Yosys scripts, the XSPICE netlist writer and the run-time table of a sign-off |
| `model/` | cycle-by-cycle loop model |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `corners/` | configuration of the crossed corners |
| `tests/` | unit tests, test decks and the planted faults |
| `doc/` | datasheet, design review table, block figures, design failure notes, layout picture |
