# ---------------------------------------------------------------------------
# crossings.py   shortest benches at the crossing corners
# ---------------------------------------------------------------------------
# Design runs outside CI. Run from the project's root:
#   python3 sweep/design_runs/crossings.py [--workers N] [--cells DIR] [--benches ...] [--corners ...]
# Writes doc/crossings.csv. A partial run replaces only its own rows.

import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lastune import measure
from bench_by_hand import run_bench
from kit import CORNERS

CROSSINGS = ["typ_hot_low", "fast_hot_low", "slow_bcs", "fast_wcs"]
NEIGHBOURS = ["slow", "fast"]

# longest first, so that the pool ends together
BENCHES = ["cal", "startup", "stab", "calpath", "trim", "stack", "bank", "tank", "detector", "driver"]

PHASES = [0, 90, 180, 270]

OUTPUT = os.path.join("doc", "crossings.csv")
HEADER = "# written by sweep/design_runs/crossings.py, design runs outside CI on the cell folder that doc/crossings.rst names"


# ---------------------------------------------------------------------------
# Whole-circuit figures
# ---------------------------------------------------------------------------

def cal_figures(folder, corner):
    """Figures of the cal post and peak rail and drain voltages from power-up to the end."""
    vdd = CORNERS[corner][1]
    environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=str(vdd))
    post = subprocess.run([sys.executable, "-m", "lastune.post_cal"], capture_output=True, text=True,
                          env=environment)
    with open(os.path.join(folder, "post.log"), "w") as log:
        log.write(post.stdout + post.stderr)
    figures = {}
    for line in post.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = value.strip()
    if post.returncode:
        figures["post_failed"] = post.stderr.strip().replace(",", ";")

    data = measure.read_wrdata(os.path.join(folder, "cal.dat"))
    drains = np.maximum(data["v(xdut.drain_p)"], data["v(xdut.drain_n)"])
    figures["drain_peak_v"] = f"{drains.max():.4f}"
    figures["vdd_pa_peak_v"] = f"{data['v(vdd_pa)'].max():.4f}"
    return figures


# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------

def run(bench, corner, phase, cells):
    tag = "crossing" if corner in CROSSINGS else "crossing_ref"
    began = time.time()
    try:
        params = [f"vswr_phase={phase}"] if bench == "stab" else []
        folder, figures = run_bench(bench, corner, cells, tag, params)
        if bench == "cal":
            figures.update(cal_figures(folder, corner))
    except (ValueError, RuntimeError, OSError, KeyError, measure.MeasureError) as error:
        figures = {"failed": str(error).replace(",", ";")}
    if bench == "stab":
        figures = {f"{name}_phase_{phase}": value for name, value in figures.items()}
    seconds = time.time() - began
    values = " ".join(f"{name}={value}" for name, value in figures.items())
    print(f"{bench:9s} {corner:13s} {seconds:7.0f} s  {values}", flush=True)
    return bench, corner, figures


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def write(results, path):
    """Rows of this run replace the same run's rows in an existing table."""
    rows = []
    done = set()
    for bench, corner, figures in results:
        done |= {(bench, corner, name) for name in figures} if bench == "stab" else {(bench, corner, None)}
    if os.path.exists(path):
        with open(path) as table:
            lines = [line for line in table if not line.startswith("#")]
        rows = [row for row in csv.DictReader(lines)
                if not {(row["bench"], row["corner"], None), (row["bench"], row["corner"], row["figure"])} & done]
    for bench, corner, figures in results:
        rows += [{"bench": bench, "corner": corner, "figure": name, "value": value}
                 for name, value in figures.items()]

    order = {name: index for index, name in enumerate(BENCHES)}
    corners = {name: index for index, name in enumerate(NEIGHBOURS[:1] + CROSSINGS + NEIGHBOURS[1:])}
    rows.sort(key=lambda row: (order.get(row["bench"], 99), corners.get(row["corner"], 99)))
    with open(path, "w", newline="") as table:
        table.write(HEADER + "\n")
        writer = csv.DictWriter(table, fieldnames=["bench", "corner", "figure", "value"])
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--benches", nargs="*", default=BENCHES, choices=BENCHES)
    parser.add_argument("--corners", nargs="*", default=CROSSINGS + NEIGHBOURS, choices=CORNERS)
    parser.add_argument("--phases", nargs="*", type=int, default=PHASES)
    parser.add_argument("--output", default=OUTPUT)
    options = parser.parse_args()

    jobs = [(bench, corner, phase) for bench in options.benches for corner in options.corners
            for phase in (options.phases if bench == "stab" else [None])]
    with concurrent.futures.ThreadPoolExecutor(options.workers) as pool:
        results = list(pool.map(lambda job: run(*job, options.cells), jobs))
    write(results, options.output)


if __name__ == "__main__":
    main()
