# ======================================================================
# command.py  decks of command benches behind the corner's header
# ======================================================================

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")


# the corner's header supplies these, as signoff does for a deck
CORNER_LINE = re.compile(r"^\s*(\.lib\s|\.temp\s|\.param\s+(vdd|vref)\s*=|\.end\s*$)", re.IGNORECASE)


def write_spiceinit(folder, settings=()):
    """Start-up file of ngspice: one thread, the kit's models and the sensor."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        for line in settings:
            handle.write(f"{line}\n")
        for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            handle.write(f"osdi {os.path.join(KIT_OSDI, model)}\n")
        handle.write(f"osdi {os.path.join(ROOT, 'build', 'osdi', 'accel_sensor.osdi')}\n")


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


def run_deck(name, body, folder, init=None):
    """Run a deck behind the corner's header and cells; figures it prints.

    The deck runs in folder, with the start-up file of init (default: folder)."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = handle.read()
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"* {name}\n{header}\n{cells}\n{body}\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=init or folder)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, check=False,
                            env=environment)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        sys.exit(f"{name}: ngspice failed, see {name}.log")
    return {key: float(value) for key, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)}
