# ---------------------------------------------------------------------------
# held_codes.py   sweep deck at chosen codes on a cell folder
# ---------------------------------------------------------------------------
# Design runs outside CI, for variants of the cells before a whole sweep.
# Run from the project's root:
#   python3 sweep/design_runs/held_codes.py CORNER --codes 0 4 8 [--cells DIR] [--tag NAME] [--workers N]
# The figures are those of the code sweep (lastune/sweep.py).

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lastune import measure, sweep
from bench_by_hand import run_bench
from kit import CORNERS


def run(corner, code, cells, tag):
    try:
        folder, _ = run_bench("sweep", corner, cells, tag, [f"code={code}"])
    except (ValueError, RuntimeError) as error:
        return code, f"failed: {error}"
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
