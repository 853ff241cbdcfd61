# ---------------------------------------------------------------------------
# held_codes.py   sweep deck at chosen codes on a cell folder
# ---------------------------------------------------------------------------
# Design runs outside CI, for variants of the cells before a whole sweep.
# Run from the project's root:
#   python3 sweep/design_runs/held_codes.py CORNER --codes 0 4 8 [--cells DIR] [--tag NAME] [--workers N]
# The figures are those of the code sweep (lastune/sweep.py).

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lastune import measure, sweep
from kit import CORNERS

RUNS = os.path.join("build", "design_runs", "bench")


def run(corner, code, cells, tag):
    command = [sys.executable, "sweep/design_runs/bench_by_hand.py", "sweep", corner,
               "--cells", cells, "--tag", tag, "--param", f"code={code}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        return code, f"failed: {result.stderr.strip() or result.stdout.strip()}"
    folder = os.path.join(RUNS, f"{tag}_sweep_{corner}_code={code}")
    data = measure.read_wrdata(os.path.join(folder, "sweep.dat"))
    return code, sweep.figures(data, CORNERS[corner][1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--codes", type=int, nargs="+", required=True)
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--tag", default="base")
    parser.add_argument("--workers", type=int, default=4)
    options = parser.parse_args()

    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        results = list(pool.map(lambda code: run(options.corner, code, options.cells, options.tag), options.codes))

    print(",".join(["tag", "corner", "code", *sweep.FIGURES]))
    failed = False
    for code, figures in results:
        if isinstance(figures, str):
            print(f"{options.tag},{options.corner},{code},{figures}")
            failed = True
        else:
            print(",".join([options.tag, options.corner, str(code), *(f"{figures[name]:.4f}" for name in sweep.FIGURES)]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
