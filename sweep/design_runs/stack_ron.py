# ---------------------------------------------------------------------------
# stack_ron.py   on-resistance of one switch and cascode stack
# ---------------------------------------------------------------------------
# Design runs outside CI. Run from the project's root:
#   python3 sweep/design_runs/stack_ron.py CORNER GATE_V [--drain 0.1]
# The devices and sizes are those of pa_half in cells/pa_core.spice, the
# switch gate at the corner's vdd and the cascode gate at GATE_V, the level
# that cal prints as bias_v at that corner.

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_by_hand import simulate
from kit import CORNERS, models, run_folder

RUNS = os.path.join("build", "design_runs", "stack_ron")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("gate", type=float)
    parser.add_argument("--drain", type=float, default=0.1)
    options = parser.parse_args()

    # devices as in the cell
    cell = open(os.path.join("cells", "pa_core.spice")).read()
    switch = re.search(r"^XMSW .*?(sg13_lv_nmos.*?)\s*;", cell, re.M).group(1)
    cascode = re.search(r"^XMCA1 .*?(sg13_hv_nmos.*?)\s*;", cell, re.M).group(1)

    vdd = CORNERS[options.corner][1]
    folder = os.path.join(RUNS, options.corner)
    run_folder(folder)
    with open(os.path.join(folder, "deck.sp"), "w") as deck:
        deck.write(f"""stack on-resistance, {options.corner}
{models(options.corner)}
vgate  gate  0 {vdd}
vbias  bias  0 {options.gate}
vdrain drain 0 {options.drain}
XMSW   mid   gate vss vss {switch}
XMCA1  drain bias mid mid {cascode}
XMCA2  drain bias mid mid {cascode}
vvss   vss   0 0
.control
op
let stack_ohm = {options.drain}/(-i(vdrain))
let mid_v = v(mid)
print stack_ohm mid_v
.endc
.end
""")

    returncode, _, figures = simulate(folder)
    if returncode or not {"stack_ohm", "mid_v"} <= figures.keys():
        sys.exit(f"the operating point failed, see {folder}/run.log")
    print(options.corner, " ".join(f"{name}={figures[name]}" for name in ("stack_ohm", "mid_v")))


if __name__ == "__main__":
    main()
