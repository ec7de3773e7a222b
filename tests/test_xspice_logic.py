# ======================================================================
# test_xspice_logic.py  XSPICE gate netlist against the RTL, cycle by cycle
# ======================================================================
# The whole-readout benches run argkmod_digital as the XSPICE netlist that
# flow/xspice.py writes. This test drives that netlist in ngspice and the
# RTL in Icarus with the same inputs, changed at the same times, and
# compares all 41 outputs at every falling clock edge over 400 cycles.

import os
import random
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import xspice  # noqa: E402

NETLIST = os.path.join(ROOT, "build", "logic", "argkmod_digital_xspice.sp")
GENERIC = os.path.join(ROOT, "build", "logic", "argkmod_digital_generic.json")
RTL = [os.path.join(ROOT, "rtl", name) for name in ("argkmod_phases.sv", "argkmod_offset.sv", "argkmod_digital.sv")]

VDD = 1.2
PERIOD = 125.0                      # ns
FIRST_RISE = 74.0                   # ns: enable crossing 10.5, bridge 1, half period 62.5
CYCLES = 400
INPUTS = ["RST_N", "COMP", "MOD_EN", "ODAC_PRESET"] + [f"ODAC_CODE_{i}" for i in range(6, -1, -1)]
OUTPUTS = ([f"phase_{i}" for i in range(10, -1, -1)] + ["BS", "BS_STB", "DMOD"]
           + [f"{name}_{i}" for name in ("selp", "selpb", "seln", "selnb") for i in range(5, -1, -1)])


def stimulus(seed=7):
    """Input values per cycle: (cycle, {input: bit}); changes 40 ns after a rising edge."""
    rng = random.Random(seed)
    events = []
    code = 0b1011110                 # -30: sign and magnitude
    for cycle in range(CYCLES):
        values = {
            "RST_N": int(cycle >= 3),
            "COMP": rng.randint(0, 1),
            "MOD_EN": int(cycle >= 40),
            "ODAC_PRESET": int(cycle < 300),
        }
        if cycle == 200:
            code = 0b0010001         # +17
        for bit in range(7):
            values[f"ODAC_CODE_{bit}"] = (code >> bit) & 1
        events.append((cycle, values))
    return events


def change_time(cycle):
    return FIRST_RISE + cycle * PERIOD + 40.0 - PERIOD    # cycle 0 values set before the first edge


def spice_deck(events, netlist):
    lines = ["* XSPICE logic against RTL", f".include {netlist}"]
    for name in INPUTS:
        points = []
        level = None
        for cycle, values in events:
            value = values[name] * VDD
            t = max(change_time(cycle), 1.0)
            if level is None:
                points = [f"0 {value}"]
            elif value != level:
                points.append(f"{t:.3f}n {level}")
                points.append(f"{t + 1:.3f}n {value}")
            level = value
        lines.append(f"v{name} a_{name} 0 pwl({' '.join(points)})")
    lines.append("ven a_en 0 pwl(0 0 10n 0 11n 1.2)")
    bridged = ["en"] + INPUTS
    lines.append(f"ain [{' '.join('a_' + n for n in bridged)}] [{' '.join('d_' + n for n in bridged)}] adcb")
    lines.append(".model adcb adc_bridge in_low=0.6 in_high=0.6")
    lines.append("aosc [d_en ~d_CLK] d_CLK osc")
    lines.append(".model osc d_and rise_delay=62.5n fall_delay=62.5n")
    ports = ["d_CLK"] + ["d_" + n for n in INPUTS] + ["d_" + n for n in OUTPUTS]
    lines.append(f"xdut {' '.join(ports)} argkmod_digital_xspice")
    dumped = ["CLK"] + OUTPUTS
    lines.append(f"aout [{' '.join('d_' + n for n in dumped)}] [{' '.join('o_' + n for n in dumped)}] dacb")
    lines.append(".model dacb dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n")
    for name in dumped:
        lines.append(f"r_{name} o_{name} 0 1meg")
    lines.append(f".tran 0.5n {FIRST_RISE + CYCLES * PERIOD}n 0 0.5n")
    lines.append(".control\nrun\nset wr_singlescale\nset numdgt=9")
    lines.append("wrdata out.dat " + " ".join(f"v(o_{n})" for n in dumped))
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def rtl_bench(events):
    lines = ["`timescale 1ns/1ps", "module tb;", "logic CLK = 0;"]
    lines += [f"logic {n} = 0;" for n in INPUTS]
    lines += ["logic [10:0] phase; logic BS, BS_STB, DMOD; logic [5:0] selp, selpb, seln, selnb;"]
    lines.append("argkmod_digital dut(.CLK(CLK), .RST_N(RST_N), .COMP(COMP), .MOD_EN(MOD_EN), "
                 ".ODAC_PRESET(ODAC_PRESET), .ODAC_CODE({" + ", ".join(f"ODAC_CODE_{i}" for i in range(6, -1, -1))
                 + "}), .phase(phase), .BS(BS), .BS_STB(BS_STB), .DMOD(DMOD), .selp(selp), .selpb(selpb), "
                 ".seln(seln), .selnb(selnb));")
    lines.append(f"initial begin #{FIRST_RISE}; forever begin CLK = 1; #{PERIOD / 2}; CLK = 0; #{PERIOD / 2}; end end")
    body = ["initial begin"]
    now = 0.0
    for cycle, values in events:
        t = max(change_time(cycle), 1.0) + 0.5
        body.append(f"#{t - now:.3f};")
        now = t
        body += [f"{n} = {values[n]};" for n in INPUTS]
    body.append("end")
    lines += body
    lines.append("initial begin")
    lines.append(f"#{FIRST_RISE + PERIOD / 2};")
    lines.append(f"repeat ({CYCLES}) begin $display(\"S %b %b %b %b %b %b %b %b\", phase, BS, BS_STB, DMOD, "
                 "selp, selpb, seln, selnb); "
                 f"#{PERIOD}; end")
    lines.append("$finish; end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spice_words(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields:
                rows.append([float(x) for x in fields])
    if not rows:
        raise RuntimeError("ngspice wrote no data")
    times = [r[0] * 1e9 for r in rows]
    clk = [r[1] for r in rows]
    rises = [times[i - 1] + (times[i] - times[i - 1]) * (VDD / 2 - clk[i - 1]) / (clk[i] - clk[i - 1])
             for i in range(1, len(rows)) if clk[i - 1] < VDD / 2 <= clk[i]]
    words = []
    j = 0
    for cycle in range(CYCLES):
        t = FIRST_RISE + cycle * PERIOD + PERIOD / 2
        while j + 1 < len(rows) and times[j + 1] <= t:
            j += 1
        words.append("".join("1" if v > VDD / 2 else "0" for v in rows[j][2:]))
    return rises, words


def rtl_words(log):
    words = []
    for line in log.splitlines():
        if line.startswith("S "):
            words.append("".join(line.split()[1:]))
    return words


class XspiceLogic(unittest.TestCase):

    def test_netlist_matches_rtl(self):
        if not os.path.exists(NETLIST):
            self.fail(f"{NETLIST} is missing: run 'make xspice' first")
        events = stimulus()
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "deck.sp"), "w") as deck:
                deck.write(spice_deck(events, NETLIST))
            run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
            if run.returncode != 0 or "Error" in run.stdout + run.stderr:
                self.fail("ngspice failed:\n" + (run.stdout + run.stderr)[-2000:])
            rises, spice = spice_words(os.path.join(folder, "out.dat"))
            with open(os.path.join(folder, "tb.sv"), "w") as bench:
                bench.write(rtl_bench(events))
            subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", "tb.vvp", "tb.sv"] + RTL, cwd=folder,
                           check=True, capture_output=True)
            log = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, check=True, capture_output=True,
                                 text=True).stdout
        rtl = rtl_words(log)
        self.assertEqual(len(rtl), CYCLES)
        # the clock of the deck rises where the bench assumes (bridge ramp 1 ns)
        self.assertAlmostEqual(rises[0], FIRST_RISE + 0.5, delta=0.5)
        self.assertAlmostEqual(rises[10] - rises[0], 10 * PERIOD, delta=0.1)
        misses = [c for c in range(CYCLES) if spice[c] != rtl[c]]
        self.assertEqual(misses, [], f"first miss at cycle {misses[:1]}: {spice[misses[0]] if misses else ''}"
                         f" against {rtl[misses[0]] if misses else ''}")
        # the run exercised the logic: phases move and the bit stream has both values
        self.assertGreater(len(set(w[:11] for w in rtl)), 5)
        self.assertEqual({w[11] for w in rtl[100:]}, {"0", "1"})


class Converter(unittest.TestCase):

    def netlist(self, cells, ports=None):
        ports = ports or {"A": {"direction": "input", "bits": [2]},
                          "Y": {"direction": "output", "bits": [3]}}
        return {"modules": {"argkmod_digital": {"ports": ports, "cells": cells}}}

    def test_andnot_inverts_second_input(self):
        text = xspice.convert(self.netlist({"g": {"type": "$_ANDNOT_",
                                                  "connections": {"A": [2], "B": ["1"], "Y": [3]}}}))
        self.assertIn("[n2 ~c_hi] n3 xs_and", text)
        self.assertIn("ahi c_hi xs_hi", text)

    def test_reset_flop_takes_inverted_reset(self):
        ports = {"C": {"direction": "input", "bits": [2]}, "R": {"direction": "input", "bits": [4]},
                 "Y": {"direction": "output", "bits": [3]}}
        text = xspice.convert(self.netlist({"f": {"type": "$_DFF_PN0_",
                                                  "connections": {"C": [2], "D": [3], "R": [4], "Q": [3]}}},
                                           ports))
        self.assertIn("n3 n2 NULL ~n4 n3 NULL xs_dff", text)
        text = xspice.convert(self.netlist({"f": {"type": "$_DFF_PN1_",
                                                  "connections": {"C": [2], "D": [3], "R": [4], "Q": [3]}}},
                                           ports))
        self.assertIn("n3 n2 ~n4 NULL n3 NULL xs_dff", text)

    def test_bus_ports_most_significant_first(self):
        ports = {"D": {"direction": "input", "bits": [2, 3]}, "Y": {"direction": "output", "bits": [2]}}
        text = xspice.convert(self.netlist({}, ports))
        self.assertIn(".subckt argkmod_digital_xspice D_1 D_0 Y", text)

    def test_unknown_cell_fails(self):
        with self.assertRaises(SystemExit):
            xspice.convert(self.netlist({"g": {"type": "$_MUX_",
                                               "connections": {"A": [2], "B": [2], "S": [2], "Y": [3]}}}))

    def test_undriven_net_fails(self):
        with self.assertRaises(SystemExit):
            xspice.convert(self.netlist({"g": {"type": "$_NOT_", "connections": {"A": [9], "Y": [3]}}}))

    def test_missing_top_fails(self):
        with self.assertRaises(SystemExit):
            xspice.convert({"modules": {}})


if __name__ == "__main__":
    unittest.main()
