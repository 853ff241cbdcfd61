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
from kit import CORNERS, models, run_folder

LEAVES = ["pa_driver", "pa_core", "pa_bias", "pa_detector", "pa_track_hold", "pa_comparator", "pa_logic_io"]
LEVELS = ["lastune", "pa_output"]
RUNS = os.path.join("build", "design_runs", "bench")


def prepare(folder, bench, model_lines, cells="cells", params=()):
    """Run folder with its own copy of the cells and the deck as signoff gives it."""
    root = os.getcwd()
    run_folder(folder)
    os.makedirs(os.path.join(folder, "cells"), exist_ok=True)
    for name in LEAVES + LEVELS:
        source = os.path.join(cells, f"{name}.spice")
        if not os.path.exists(source):
            source = os.path.join("cells", f"{name}.spice")
        with open(source) as cell, open(os.path.join(folder, "cells", f"{name}.spice"), "w") as copy:
            copy.write(cell.read())

    # deck with the corner's models and the leaf cells
    with open(os.path.join("benches", f"{bench}.sp")) as deck:
        title, body = deck.read().split("\n", 1)
    body = re.sub(r"^\.include benches/", f".include {root}/benches/", body, flags=re.M)
    body = body.replace("$ROOT", root)
    for setting in params:
        name, value = setting.split("=", 1)
        body, count = re.subn(rf"(?mi)^(\.param\b.*\b{name}\s*=\s*)[^\s{{}}]+", rf"\g<1>{value}", body)
        if count != 1:
            raise ValueError(f"the deck sets {name} on {count} .param lines, not one")
    leaves = "".join(f".include cells/{name}.spice\n" for name in LEAVES)
    with open(os.path.join(folder, "deck.sp"), "w") as deck:
        deck.write(f"{title}\n{model_lines}\n{leaves}{body}")


def simulate(folder):
    """ngspice on the folder's deck: its return code, output and printed figures."""
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    figures = dict(re.findall(r"(?m)^\s*([a-z][a-z0-9_]*) = (\S+)\s*$", run.stdout))
    return run.returncode, run.stdout, figures


def run_bench(bench, corner, cells="cells", tag="base", params=()):
    """One deck at one corner: its run folder and printed figures."""
    suffix = "".join(f"_{setting}" for setting in params)
    folder = os.path.join(RUNS, f"{tag}_{bench}_{corner}{suffix}")
    prepare(folder, bench, models(corner), cells, params)
    returncode, _, figures = simulate(folder)
    if returncode:
        raise RuntimeError(f"ngspice failed, see {folder}/run.log")
    return folder, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--tag", default="base")
    parser.add_argument("--param", nargs="*", default=[])
    options = parser.parse_args()

    try:
        _, figures = run_bench(options.bench, options.corner, options.cells, options.tag, options.param)
    except (ValueError, RuntimeError) as error:
        sys.exit(str(error))
    print(options.tag, options.bench, options.corner, " ".join(f"{name}={value}" for name, value in figures.items()))


if __name__ == "__main__":
    main()
