# ======================================================================
# spice.py  run a test deck of tests/cases in ngspice
# ======================================================================

import os
import re
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "osdi", "accel_sensor.osdi")


def run(case, count=1):
    """Figures that a deck prints as 'name = value'; a failed run raises."""
    if not os.path.exists(OSDI):
        raise RuntimeError(f"{OSDI} is missing: run 'make osdi' first")
    with open(os.path.join(ROOT, "tests", "cases", case)) as source:
        text = source.read().replace("@ROOT@", ROOT)
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write(f"osdi {OSDI}\n")
        with open(os.path.join(folder, "deck.sp"), "w") as deck:
            deck.write(text)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, check=False)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {case}:\n{log[-2000:]}")
    figures = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        figures[name] = float(value)
    return figures
