# ---------------------------------------------------------------------------
# cascode_rg.py   cascode gate resistance at f0 by device grouping
# ---------------------------------------------------------------------------
# Design run outside CI. Run from the project's root:
#   python3 sweep/design_runs/cascode_rg.py [CORNER] [--gate V]
# An AC run of 768 um of sg13_hv cascode, drain and source at ground, grouped
# as N instances of ng fingers, gives the real part of the gate's impedance
# at 2.44 GHz and the capacitance of its imaginary part.

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_by_hand import simulate
from kit import CORNERS, models, run_folder

RUNS = os.path.join("build", "design_runs", "cascode_rg")
F0 = 2.44e9
# instances, fingers an instance, finger width (um)
GROUPS = [(1, 16, 48), (2, 8, 48), (4, 4, 48), (16, 1, 48), (2, 16, 24), (3, 16, 16), (4, 16, 12)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="?", default="typ_hot_low", choices=CORNERS)
    parser.add_argument("--gate", type=float, default=1.46)
    options = parser.parse_args()

    folder = os.path.join(RUNS, options.corner)
    run_folder(folder)
    lines = [f"cascode gate impedance, {options.corner}", models(options.corner)]
    for index, (count, fingers, width) in enumerate(GROUPS):
        lines.append(f"vg{index} g{index} 0 dc {options.gate} ac 1")
        lines += [f"xm{index}_{copy} 0 g{index} 0 0 sg13_hv_nmos w={fingers * width}u l=0.45u ng={fingers}"
                  for copy in range(count)]
    lines += [".control", "set num_threads=1", f"ac lin 1 {F0} {F0}"]
    for index in range(len(GROUPS)):
        lines += [f"let z{index} = -1/i(vg{index})",
                  f"let r{index} = real(z{index})",
                  f"let c{index} = -1e12/(2*pi*{F0}*imag(z{index}))",
                  f"print r{index} c{index}"]
    lines += [".endc", ".end"]
    with open(os.path.join(folder, "deck.sp"), "w") as deck:
        deck.write("\n".join(lines) + "\n")

    returncode, _, figures = simulate(folder)
    if returncode or len(figures) != 2 * len(GROUPS):
        sys.exit(f"ngspice failed, see {folder}/run.log")
    print("instances,fingers,finger_um,gate_ohm,gate_pf")
    for index, (count, fingers, width) in enumerate(GROUPS):
        print(f"{count},{fingers},{width},{float(figures[f'r{index}']):.1f},{float(figures[f'c{index}']):.2f}")


if __name__ == "__main__":
    main()
