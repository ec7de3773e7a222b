#!/usr/bin/env python3
# ======================================================================
# logic.py  self-checking logic bench around the offset model
# ======================================================================
"""Writes one stimulus file a case, with the code that model/offset.py
gives for every cycle, runs the SystemVerilog benches on them in Icarus
and prints the failures and unknown outputs of all cases."""

import glob
import os
import random
import re
import subprocess
import sys
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import offset  # noqa: E402

PERIOD = offset.PERIOD
DEFAULT_LOG2 = 2
SEED = 20260611
RTL = ["rtl/argkmod_phases.sv", "rtl/argkmod_offset.sv", "rtl/argkmod_digital.sv"]
STORED = "tests/cases/logic"

UNIT_COLUMNS = "bs dmod period_start enable preset preset_code code"
DIGITAL_COLUMNS = "comp mod_en preset preset_code reset code"
REPORT_KEYS = ("case", "cycles", "failures", "unknown_outputs")


# ---------------------------------------------------------------- cases
@dataclass
class Pins:
    comp: int
    mod_en: int = 1
    preset: int = 0
    code: int = 0
    reset: int = 0


@dataclass
class Case:
    name: str
    bench: str                      # "offset" or "digital"
    window_log2: int
    rows: list                      # tuples in the order of the bench's columns
    properties: dict = field(default_factory=dict)


def modulation(cycle, mod_en):
    return int(bool(mod_en) and cycle % PERIOD < PERIOD // 2)


def steps(pins):
    """(bs, dmod, period_start, enable, preset) of each cycle of a run from
    reset, as argkmod_digital takes them: MOD_EN and ODAC_PRESET of a cycle
    are sampled at the edge that starts it, the preset code at its end."""
    for cycle, now in enumerate(pins):
        source = pins[cycle - 1] if cycle else now
        enable = int(bool(source.mod_en) and not source.preset)
        yield (now.comp, modulation(cycle, source.mod_en), int(cycle % PERIOD == 0), enable,
               now.code if now.preset else None)


def offset_case(name, pins, window_log2=DEFAULT_LOG2, **properties):
    loop = offset.OffsetLoop(window_log2)
    loop.accumulator = properties.get("accumulator_start", 0)
    rows = []
    for (bs, dmod, start, enable, preset), now in zip(steps(pins), pins):
        code = loop.step(bs, dmod, start, enable, preset)
        rows.append((bs, dmod, start, enable, now.preset, now.code, code))
    return Case(name, "offset", window_log2, rows, properties)


def digital_case(name, runs):
    """Runs of argkmod_digital, each from reset; every run but the last
    ends with a reset in its last cycle, whose bit is lost."""
    rows = []
    for index, pins in enumerate(runs):
        loop = offset.OffsetLoop(DEFAULT_LOG2)
        cut = index < len(runs) - 1
        for cycle, (step, now) in enumerate(zip(steps(pins), pins)):
            if cut and cycle == len(pins) - 1:
                rows.append((now.comp, now.mod_en, now.preset, now.code, 1, 0))
            else:
                rows.append((now.comp, now.mod_en, now.preset, now.code, 0, loop.step(*step)))
    return Case(name, "digital", DEFAULT_LOG2, rows)


# ---------------------------------------------------------------- bitstreams
def sigma_delta(densities):
    """First-order sigma-delta bits of a density a cycle, from phase 0."""
    total = 0.0
    for density in densities:
        total += density
        bit = int(total >= 1.0)
        total -= bit
        yield bit


def biased(cycles, excess, first=0, mod_en=1):
    """Bits whose density is 1/2 + excess with DMOD low and 1/2 - excess
    with it high, so that a window sees an excess of about W times excess;
    the phase of the sigma-delta at the DMOD edges adds a few counts."""
    densities = [0.5 + excess * (1 - 2 * modulation(cycle, mod_en)) for cycle in range(first, first + cycles)]
    return list(sigma_delta(densities))


def counted(cycles, excess):
    """Half of each DMOD half in ones, and the first excess zeros of the
    first DMOD-low half turned to ones, so a window that starts with
    these bits has an excess of exactly excess."""
    bits = []
    for cycle in range(cycles):
        place = cycle % PERIOD
        extra = cycle < PERIOD and place >= PERIOD // 2 and place // 2 - PERIOD // 4 < excess
        bits.append(int(place % 2 == 0 or extra))
    return bits


def pins_of(bits, **levels):
    return [Pins(bit, **levels) for bit in bits]


def window(window_log2=DEFAULT_LOG2):
    return PERIOD << window_log2


def dr4_cases():
    size = window()
    prelude = pins_of(biased(2 * size, 1 / 64))
    held = 2 * size - 1
    cases = [
        offset_case("dr4_overload_ones", prelude + pins_of([1] * 3 * size),
                    hold_code=(held, 5 * size - 1), hold_accumulator=(held, 5 * size - 1)),
        offset_case("dr4_overload_zeros", prelude + pins_of([0] * 3 * size),
                    hold_code=(held, 5 * size - 1), hold_accumulator=(held, 5 * size - 1)),
    ]

    # MOD_EN low for three windows under a bitstream that would step the
    # code every window, then high again
    low = pins_of(biased(3 * size, 1 / 8, mod_en=1), mod_en=0)
    after = pins_of(biased(size + PERIOD, 1 / 64))
    cases.append(offset_case("dr4_mod_en_low", prelude + low + after,
                             hold_code=(held, 5 * size - 1), hold_accumulator=(held, 5 * size - 1)))

    # preset codes over two windows, MOD_EN high
    codes = [30, -17, 0, 63, -63, 5, -1, 1]
    preset = []
    for index, bit in enumerate(biased(2 * size, 1 / 8)):
        preset.append(Pins(bit, preset=1, code=codes[index * len(codes) // (2 * size)]))
    cases.append(offset_case("dr4_preset", prelude + preset + after,
                             hold_accumulator=(held, 4 * size - 1)))

    # a change of enable mid-window abandons it; the next window opens at
    # the next period start and is the first to update
    bits = biased(2 * size + 3 * PERIOD, 1 / 64)
    pins = pins_of(bits)
    for cycle in range(2000, 2003):
        pins[cycle].mod_en = 0
    reopen = 2 * PERIOD
    cases.append(offset_case("dr4_restart_mod_en", pins,
                             hold_accumulator=(0, reopen + size - 2)))
    pins = pins_of(bits)
    pins[2000].preset = 1
    pins[2000].code = 12
    cases.append(offset_case("dr4_restart_preset", pins,
                             hold_accumulator=(0, reopen + size - 2)))
    return cases


def rv10_case():
    """A 1 g step, a ones fraction 1/16 higher, from the DMOD-low half of
    the last period of the second window: an excess of 32 counts."""
    size = window()
    step = size + 3 * PERIOD + PERIOD // 2
    densities = [0.5 if cycle < step else 0.5 + 1 / 16 for cycle in range(4 * size)]
    return offset_case("rv10_step", pins_of(sigma_delta(densities)),
                       accumulator_span=(0, 4 * size - 1, 255))


def rail_cases():
    """Clamped windows into each rail, from an accumulator 1.5 LSB short."""
    size = window(0)
    start = offset.LIMIT - 384
    up = pins_of(biased(4 * size, 1 / 16))
    down = pins_of(biased(4 * size, -1 / 16))
    return [offset_case("rail_high_n0", up, 0, accumulator_start=start),
            offset_case("rail_low_n0", down, 0, accumulator_start=-start)]


def overload_case():
    """Windows at the ones counts either side of 5% and 95%, all ones in
    the DMOD-low halves or all zeros in the DMOD-high halves, so that a
    kept window has an excess of +4 or more."""
    size = window()
    half = size // 2
    pins = []
    for ones in (204, 205, 3891, 3892, 3600):
        low_ones = min(ones, half)
        high_ones = ones - low_ones
        for cycle in range(size):
            place = cycle % PERIOD
            index = (cycle // PERIOD) * (PERIOD // 2) + place % (PERIOD // 2)
            bit = int(index < high_ones) if place < PERIOD // 2 else int(index < low_ones)
            pins.append(Pins(bit))
    return offset_case("overload_bounds", pins)


def window_cases():
    size = window(6)
    pins = pins_of(biased(size + PERIOD, 3 / size))
    return [offset_case("window_n6", pins, 6)]


def random_case():
    """Densities, MOD_EN and preset at random, fixed seed."""
    generator = random.Random(SEED)
    size = window()
    pins = []
    density, excess = 0.5, 0.0
    for cycle in range(14 * size):
        if cycle % PERIOD == 0:
            density = generator.choice([0.5, 0.45, 0.6, 0.97, 0.02, 0.3])
            excess = generator.choice([0.0, 1 / 512, -1 / 512, 1 / 2048, -1 / 128])
        pins.append(Pins(0, mod_en=int(generator.random() > 0.0004), preset=int(generator.random() < 0.0003),
                         code=generator.randint(-63, 63)))
    densities = [min(1.0, max(0.0, density + excess * (1 - 2 * modulation(cycle, 1)))) for cycle in range(len(pins))]
    for now, bit in zip(pins, sigma_delta(densities)):
        now.comp = bit
    return offset_case("random_n2", pins)


def reset_case():
    """argkmod_digital whole: a window that steps the code, a reset in the
    middle of the next one, then a run from code 0 whose first window has
    an excess of +2, so that a count left from before the reset shows."""
    size = window()
    first = pins_of(biased(size + 600, 1 / 16))
    second = pins_of(counted(size + 64, 2))
    return digital_case("reset_mid_run", [first, second])


def cases():
    return dr4_cases() + [rv10_case(), overload_case(), random_case(), reset_case()] + rail_cases() + window_cases()


# ---------------------------------------------------------------- files
def write_stimulus(path, case):
    with open(path, "w") as handle:
        handle.write(f"case {case.name}\n")
        if case.bench == "offset":
            handle.write(f"window_log2 {case.window_log2}\n")
        for key, values in case.properties.items():
            values = values if isinstance(values, tuple) else (values,)
            handle.write(f"{key} {' '.join(str(value) for value in values)}\n")
        handle.write(f"rows {len(case.rows)}\n")
        handle.write(f"columns {UNIT_COLUMNS if case.bench == 'offset' else DIGITAL_COLUMNS}\n")
        for row in case.rows:
            handle.write(" ".join(str(int(value)) for value in row) + "\n")


def read_stimulus(path):
    """A stored unit-bench case, its code column checked against the model."""
    header, rows = {}, []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                raise ValueError(f"{path}: empty line")
            if "columns" in header:
                if len(words) != 7:
                    raise ValueError(f"{path}: row {len(rows)} has {len(words)} columns")
                rows.append(tuple(int(word) for word in words))
            else:
                header[words[0]] = words[1:]
    if header.get("columns") != UNIT_COLUMNS.split():
        raise ValueError(f"{path}: no columns line '{UNIT_COLUMNS}'")
    for key in ("case", "window_log2", "rows"):
        if len(header.get(key, [])) != 1:
            raise ValueError(f"{path}: header has no {key}")
    if int(header["rows"][0]) != len(rows):
        raise ValueError(f"{path}: header says {header['rows'][0]} rows, file has {len(rows)}")
    properties = {key: tuple(int(value) for value in values) for key, values in header.items()
                  if key not in ("case", "window_log2", "rows", "columns")}
    if "accumulator_start" in properties:
        properties["accumulator_start"] = properties["accumulator_start"][0]
    case = Case(header["case"][0], "offset", int(header["window_log2"][0]), rows, properties)
    check_codes(case)
    return case


def read_bitstream(path):
    """A case from a model bitstream (tb/model_bitstreams.py): the bits of
    the closed loop with MOD_EN high from reset, and its target code."""
    header, words = {}, []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) == 1 and "cycles" in header:
                words.append(parts[0])
            elif parts:
                header[parts[0]] = parts[1:]
            else:
                raise ValueError(f"{path}: empty line")
    for key, count in (("case", 1), ("window_log2", 1), ("target", 2), ("cycles", 1)):
        if len(header.get(key, [])) != count:
            raise ValueError(f"{path}: header has no {key}")
    cycles = int(header["cycles"][0])
    if len(words) != (cycles + 255) // 256:
        raise ValueError(f"{path}: {len(words)} lines of bits for {cycles} cycles")
    bits = []
    for index, word in enumerate(words):
        length = min(256, cycles - 256 * index)
        value = int(word, 16)
        if value >> length:
            raise ValueError(f"{path}: line {index} of bits is longer than {length} bits")
        bits.extend((value >> place) & 1 for place in range(length))
    target = tuple(int(value) for value in header["target"])
    if target[1] <= 0:
        raise ValueError(f"{path}: target denominator {target[1]}")
    return offset_case(header["case"][0], pins_of(bits), int(header["window_log2"][0]), target=target)


def check_codes(case):
    loop = offset.OffsetLoop(case.window_log2)
    loop.accumulator = case.properties.get("accumulator_start", 0)
    for index, (bs, dmod, start, enable, preset, code_pin, code) in enumerate(case.rows):
        model = loop.step(bs, dmod, start, enable, code_pin if preset else None)
        if model != code:
            raise ValueError(f"{case.name}: row {index} says code {code}, the model gives {model}")


def parse_report(text):
    """Figures of one bench report; every key once, then 'end'."""
    lines = text.strip().splitlines()
    if not lines or lines[-1].strip() != "end":
        raise ValueError("report does not end with 'end'")
    report = {}
    for line in lines[:-1]:
        match = re.fullmatch(r"(\w+) (\S+)", line.strip())
        if not match or match.group(1) not in REPORT_KEYS or match.group(1) in report:
            raise ValueError(f"unexpected report line: {line!r}")
        key, value = match.groups()
        if key != "case":
            if not re.fullmatch(r"\d+", value):
                raise ValueError(f"report value is not a count: {line!r}")
            value = int(value)
        report[key] = value
    missing = [key for key in REPORT_KEYS if key not in report]
    if missing:
        raise ValueError(f"report lacks {', '.join(missing)}")
    return report


# ---------------------------------------------------------------- run
def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        sys.exit(f"logic.py: {' '.join(command)} failed:\n{output}")
    return output


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        sys.exit("logic.py: SIGNOFF_DIR is not set to a folder")
    sources = [os.path.join(ROOT, path) for path in RTL]

    all_cases = cases()
    for path in sorted(glob.glob(os.path.join(ROOT, STORED, "*.stim"))):
        all_cases.append(read_stimulus(path))
    for path in sorted(glob.glob(os.path.join(ROOT, STORED, "*.bits"))):
        all_cases.append(read_bitstream(path))
    names = [case.name for case in all_cases]
    if len(set(names)) != len(names):
        sys.exit("logic.py: two cases share a name")

    benches = {}
    for case in all_cases:
        key = (case.bench, case.window_log2 if case.bench == "offset" else None)
        if key in benches:
            continue
        if case.bench == "offset":
            image = os.path.join(folder, f"offset_tb_{case.window_log2}.vvp")
            run(["iverilog", "-g2012", "-s", "argkmod_offset_tb", "-P",
                 f"argkmod_offset_tb.WINDOW_LOG2={case.window_log2}", "-o", image,
                 sources[1], os.path.join(ROOT, "tb", "argkmod_offset_tb.sv")], folder)
        else:
            image = os.path.join(folder, "digital_tb.vvp")
            run(["iverilog", "-g2012", "-s", "argkmod_digital_tb", "-o", image, *sources,
                 os.path.join(ROOT, "tb", "argkmod_digital_tb.sv")], folder)
        benches[key] = image

    failures = unknown = cycles = 0
    for case in all_cases:
        stimulus = os.path.join(folder, f"{case.name}.stim")
        report = os.path.join(folder, f"{case.name}.report")
        write_stimulus(stimulus, case)
        if os.path.exists(report):
            os.remove(report)
        image = benches[(case.bench, case.window_log2 if case.bench == "offset" else None)]
        output = run(["vvp", "-n", image, f"+stimulus={stimulus}", f"+report={report}"], folder)
        with open(os.path.join(folder, f"{case.name}.log"), "w") as handle:
            handle.write(output)
        if not os.path.exists(report):
            sys.exit(f"logic.py: {case.name} wrote no report:\n{output}")
        with open(report) as handle:
            figures = parse_report(handle.read())
        if figures["case"] != case.name or figures["cycles"] != len(case.rows):
            sys.exit(f"logic.py: report of {case.name} is for {figures['case']}, {figures['cycles']} cycles")
        for line in output.splitlines():
            if line.startswith(("FAIL", "case ")):
                print(line)
        print(f"{case.name}: {figures['cycles']} cycles, {figures['failures']} failures, "
              f"{figures['unknown_outputs']} unknown outputs")
        failures += figures["failures"]
        unknown += figures["unknown_outputs"]
        cycles += figures["cycles"]

    print(f"cases = {len(all_cases)}")
    print(f"cycles = {cycles}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
