# ---------------------------------------------------------------------------
# trim_samples.py   trim bench over seeded mismatch samples
# ---------------------------------------------------------------------------
# Design runs outside CI. Each sample gets the corner's mismatch models and
# its own seed, as signoff gives a sample of a row with samples = N. Run from
# the project's root:
#   python3 sweep/design_runs/trim_samples.py CORNER [--bench trim] [--samples 30]
#       [--jobs 2] [--cells DIR] [--runs DIR]
# Cells missing from DIR come from cells/.

import argparse
import os
import re
import statistics
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_by_hand import prepare, simulate
from kit import CORNERS, KIT

RUNS = os.path.join("build", "design_runs", "trim_samples")


def mismatch_models(corner, seed):
    """Mismatch model, seed, temperature and supply lines of a corner."""
    process, vdd, temp, res, cap, lspread = CORNERS[corner]
    hbt = res                                   # every corner gives the hbt the res case
    return (f".lib {KIT}/models/cornerMOSlv.lib mos_{process}_mismatch\n"
            f".lib {KIT}/models/cornerMOShv.lib mos_{process}_mismatch\n"
            f".lib {KIT}/models/cornerRES.lib res_{res}_mismatch\n"
            f".lib {KIT}/models/cornerCAP.lib cap_{cap}_mismatch\n"
            f".lib {KIT}/models/cornerHBT.lib hbt_{hbt}_mismatch\n"
            f".lib {KIT}/models/cornerDIO.lib dio_{process}\n"
            f".include {KIT}/models/sg13g2_bondpad.lib\n"
            f".option seed={seed} method=gear reltol=1e-4\n"
            f".temp {temp}\n"
            f".param vdd={vdd} lspread={lspread}")


def run_sample(options, seed):
    folder = os.path.join(options.runs, f"{options.bench}_{options.corner}_sample_{seed}")
    prepare(folder, options.bench, mismatch_models(options.corner, seed), options.cells)
    returncode, output, figures = simulate(folder)
    notes = re.findall(r"(?m)^(?:offset|trim) bench: .*$", output)
    if returncode:
        notes.append("ngspice failed")
    return seed, figures, notes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--bench", default="trim")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--runs", default=RUNS)
    options = parser.parse_args()

    # samples, one ngspice run a worker
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda seed: run_sample(options, seed),
                                range(1, options.samples + 1)))

    # one line a sample
    values = {}
    for seed, figures, notes in results:
        shown = " ".join(f"{name}={value}" for name, value in figures.items()
                         if name not in ("decision", "supply"))
        print(f"sample {seed:2d} {shown} {' '.join(notes)}".rstrip())
        for name, value in figures.items():
            values.setdefault(name, []).append(float(value))

    # statistics of the figures
    for name in ("trimmed_mv", "offset_mv"):
        if len(values.get(name, [])) > 1:
            figure = values[name]
            worst = max(figure, key=abs)
            print(f"{name}: samples {len(figure)} mean {statistics.mean(figure):.3f}"
                  f" sigma {statistics.stdev(figure):.3f} worst {worst:.3f}")
    if "trim_code" in values:
        codes = Counter(int(code) for code in values["trim_code"])
        print("trim_code: " + " ".join(f"{code}:{count}" for code, count in sorted(codes.items())))


if __name__ == "__main__":
    main()
