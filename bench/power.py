# ======================================================================
# power.py  total power: whole readout plus logic on transistors
# ======================================================================
"""Runs two decks with the models and cells of the corner: a short
whole-readout run, averaged over whole cycles, and the synthesised
logic on the kit's standard cells over one cycle."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from command import ROOT, flatten, run_deck, write_spiceinit  # noqa: E402,F401


def main():
    folder = os.environ["SIGNOFF_DIR"]
    write_spiceinit(folder)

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
