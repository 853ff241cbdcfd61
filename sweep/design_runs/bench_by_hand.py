# ---------------------------------------------------------------------------
# bench_by_hand.py   one sign-off deck at one corner on a cell folder
# ---------------------------------------------------------------------------
# Design runs outside CI, for benches without a row and for variants of the
# cells. Run from the project's root:
#   python3 sweep/design_runs/bench_by_hand.py BENCH CORNER [--cells DIR] [--tag NAME] [--param NAME=VALUE ...]
# Cells missing from DIR come from cells/. --param sets a value on the deck's
# own .param lines, for example code=4 in the sweep deck.

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import CORNERS, SPICEINIT, models

LEAVES = ["pa_driver", "pa_core", "pa_detector", "pa_track_hold", "pa_comparator", "pa_logic_io"]
LEVELS = ["lastune", "pa_output"]
RUNS = os.path.join("build", "design_runs", "bench")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--tag", default="base")
    parser.add_argument("--param", nargs="*", default=[])
    options = parser.parse_args()
    root = os.getcwd()

    # run folder with its own copy of the cells
    suffix = "".join(f"_{setting}" for setting in options.param)
    folder = os.path.join(RUNS, f"{options.tag}_{options.bench}_{options.corner}{suffix}")
    os.makedirs(os.path.join(folder, "cells"), exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(SPICEINIT)
    for name in LEAVES + LEVELS:
        source = os.path.join(options.cells, f"{name}.spice")
        if not os.path.exists(source):
            source = os.path.join("cells", f"{name}.spice")
        with open(source) as cell, open(os.path.join(folder, "cells", f"{name}.spice"), "w") as copy:
            copy.write(cell.read())

    # deck with the corner's models and the leaf cells, as signoff gives them
    with open(os.path.join("benches", f"{options.bench}.sp")) as bench:
        title, body = bench.read().split("\n", 1)
    body = re.sub(r"^\.include benches/", f".include {root}/benches/", body, flags=re.M)
    body = body.replace("$ROOT", root)
    for setting in options.param:
        name, value = setting.split("=", 1)
        body, count = re.subn(rf"(?mi)^(\.param\b.*\b{name}\s*=\s*)[^\s{{}}]+", rf"\g<1>{value}", body)
        if count != 1:
            sys.exit(f"the deck sets {name} on {count} .param lines, not one")
    leaves = "".join(f".include cells/{name}.spice\n" for name in LEAVES)
    with open(os.path.join(folder, "deck.sp"), "w") as deck:
        deck.write(f"{title}\n{models(options.corner)}\n{leaves}{body}")

    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode:
        sys.exit(f"ngspice failed, see {folder}/run.log")
    figures = re.findall(r"(?m)^\s*([a-z][a-z0-9_]*) = (\S+)\s*$", run.stdout)
    print(options.tag, options.bench, options.corner, " ".join(f"{name}={value}" for name, value in figures))


if __name__ == "__main__":
    main()
