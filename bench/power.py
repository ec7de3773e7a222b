# ======================================================================
# power.py  total power: whole readout plus logic on transistors
# ======================================================================
"""Runs two decks with the models and cells of the corner: a short
whole-readout run, averaged over whole cycles, and the synthesised
logic on the kit's standard cells over one cycle."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")


# the corner's header supplies these, as signoff does for a deck
CORNER_LINE = re.compile(r"^\s*(\.lib\s|\.temp\s|\.param\s+(vdd|vref)\s*=|\.end\s*$)", re.IGNORECASE)


def flatten(path, seen=()):
    """Deck text with every .include pulled in, paths relative to each file."""
    if path in seen:
        raise RuntimeError(f"{path} includes itself")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match:
                name = os.path.expandvars(match.group(1).strip("'\"").replace("$ROOT", ROOT))
                target = name if os.path.isabs(name) else os.path.join(os.path.dirname(path), name)
                lines.append(flatten(os.path.normpath(target), seen + (path,)))
            elif CORNER_LINE.match(line):
                continue
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return "".join(lines)


def run_deck(name, body, folder):
    """Run a deck behind the corner's header and cells; figures it prints."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = handle.read()
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"* {name}\n{header}\n{cells}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        sys.exit(f"{name}: ngspice failed, see {name}.log")
    return {key: float(value) for key, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            handle.write(f"osdi {os.path.join(KIT_OSDI, model)}\n")
        handle.write(f"osdi {os.path.join(ROOT, 'build', 'osdi', 'accel_sensor.osdi')}\n")

    analog = run_deck("power_analog", flatten(os.path.join(ROOT, "bench", "power_analog.sp")), folder)
    logic = run_deck("power_logic", flatten(os.path.join(ROOT, "bench", "logic_power.sp")), folder)
    if "analog_uw" not in analog:
        sys.exit("power_analog printed no analog_uw")
    if "logic_uw" not in logic:
        sys.exit("power_logic printed no logic_uw")
    total = analog["analog_uw"] + logic["logic_uw"]
    print(f"analog_mw = {analog['analog_uw'] * 1e-3:.6g}")
    print(f"logic_mw = {logic['logic_uw'] * 1e-3:.6g}")
    print(f"total_mw = {total * 1e-3:.6g}")


if __name__ == "__main__":
    main()
