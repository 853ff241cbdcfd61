# ---------------------------------------------------------------------------
# mismatch.py   seeded mismatch runs of the matched blocks
# ---------------------------------------------------------------------------
# Design runs outside CI, on the schematic. Seed N is sample N of every run,
# with the corner's mismatch models as trim_samples.py gives them, and each
# run also has one nominal sample on the plain corner models. Run from the
# project's root:
#   python3 sweep/design_runs/mismatch.py [--seeds 30] [--workers 3] [--runs DIR] [--only RUN ...]

import argparse
import csv
import os
import shutil
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import signal_path
from bench_by_hand import prepare, simulate
from kit import CORNERS, models, run_folder
from lastune import measure
from trim_samples import mismatch_models

RUNS = os.path.join("build", "design_runs", "mismatch")
TABLE = os.path.join("doc", "mismatch.csv")
HOLD_DECK = os.path.relpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "hold_pair"), "benches")
CODES = range(16)
PATH_CODE = 0                                   # the code that the search settles on at every corner
PATH_NS = 150


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def checked(folder):
    returncode, _, figures = simulate(folder)
    if returncode:
        raise RuntimeError(f"ngspice failed, see {folder}/run.log")
    return figures


def hold_run(folder, corner, model_lines, cells):
    """Offset between the best and present holds on one det level."""
    prepare(folder, HOLD_DECK, model_lines, cells)
    figures = checked(folder)
    return {"hold_offset_mv": float(figures["hold_offset_mv"])}


def detector_run(folder, corner, model_lines, cells):
    """det, its slope and the port amplitude at the detector bench's low level."""
    prepare(folder, "detector", model_lines, cells)
    figures = checked(folder)
    level, slope, amplitude = (float(figures[name]) for name in ("det_level", "det_slope", "rf_low"))
    return {"det_mv": 1e3 * level, "det_slope": slope, "rf_out_peak_mv": 1e3 * amplitude}


# The tank bench takes its peak from an 801-point grid with 5 MHz steps,
# which hides the spread that mismatch gives. Each code here gets a second
# sweep of 0.1 MHz steps around the grid's peak, at every code.
TANK_CODES = ("foreach code_now 0 8 15\n", f"foreach code_now {' '.join(str(code) for code in CODES)}\n")
TANK_PEAK = ("  let fpk = mean(real(frequency)*top)/mean(top)\n",
             "  let fpk = mean(real(frequency)*top)/mean(top)\n"
             "  let flow = fpk - 10e6\n"
             "  let fhigh = fpk + 10e6\n"
             "  ac lin 201 $&flow $&fhigh\n"
             "  let zmag = abs(v(drain_n))\n"
             "  let zpk = vecmax(zmag)\n"
             "  let top = zmag ge zpk\n"
             "  let fpk = mean(real(frequency)*top)/mean(top)\n")


def tank_run(folder, corner, model_lines, cells):
    """Off-drain ring frequency at every code."""
    prepare(folder, "tank", model_lines, cells)
    path = os.path.join(folder, "deck.sp")
    with open(path) as deck:
        text = deck.read()
    for old, new in (TANK_CODES, TANK_PEAK):
        if text.count(old) != 1:
            raise ValueError(f"the tank deck holds {text.count(old)} copies of {old.strip()!r}, not one")
        text = text.replace(old, new)
    with open(path, "w") as deck:
        deck.write(text)
    figures = checked(folder)
    return {f"ring_mhz_c{code}": 1e3 * float(figures[f"ring_ghz_c{code}"]) for code in CODES}


def path_run(folder, corner, model_lines, cells):
    """h2 and Pout of driver, core and output network at the settled code."""
    run_folder(folder)
    text = signal_path.deck(corner, PATH_CODE, cells, PATH_NS, signal_path.SAVED)
    if text.count(models(corner)) != 1:
        raise ValueError("the signal path deck no longer holds the corner's model lines once")
    with open(os.path.join(folder, "deck.sp"), "w") as deck:
        deck.write(text.replace(models(corner), model_lines))
    checked(folder)
    data = measure.read_wrdata(os.path.join(folder, "path.dat"))
    figures = signal_path.figures(data, CORNERS[corner][1])
    return {"h2_dbc": figures["h2_dbc"], "pout_dbm": figures["pout_dbm"]}


# run, function and corners, longest first
PLAN = {
    "path":     (path_run,     ("tt", "fast")),
    "hold":     (hold_run,     ("tt", "slow")),
    "detector": (detector_run, ("tt", "slow")),
    "tank":     (tank_run,     ("tt",)),
}

UNITS = {"hold_offset_mv": "mV", "det_mv": "mV", "det_slope": "V/V", "rf_out_peak_mv": "mV", "h2_dbc": "dBc", "pout_dbm": "dBm"}


def run_sample(runs, cells, name, corner, seed):
    """One sample: seed None is the nominal run on the plain corner models."""
    function = PLAN[name][0]
    label = "nominal" if seed is None else f"seed_{seed}"
    folder = os.path.join(runs, f"{name}_{corner}_{label}")
    model_lines = models(corner) if seed is None else mismatch_models(corner, seed)
    try:
        return name, corner, seed, function(folder, corner, model_lines, cells), ""
    except (KeyError, ValueError, RuntimeError, measure.MeasureError) as error:
        return name, corner, seed, {}, f"{type(error).__name__} {error}"


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

def with_steps(figures):
    """Tank figures with the drop in ring frequency from each code to the next."""
    steps = {}
    for code in CODES[1:]:
        below, above = figures.get(f"ring_mhz_c{code - 1}"), figures.get(f"ring_mhz_c{code}")
        if below is not None and above is not None:
            steps[f"step_mhz_c{code - 1}_c{code}"] = below - above
    return {**figures, **steps}


def summary(results, seeds):
    rows = []
    for name, (_, corners) in PLAN.items():
        for corner in corners:
            samples = [(seed, figures) for run, at, seed, figures, _ in results
                       if run == name and at == corner]
            if not samples:
                continue
            if name == "tank":
                samples = [(seed, with_steps(figures)) for seed, figures in samples]
            nominal = next((figures for seed, figures in samples if seed is None), {})
            drawn = [figures for seed, figures in samples if seed is not None]
            names = list(dict.fromkeys(key for figures in [nominal] + drawn for key in figures))
            for figure in names:
                values = [figures[figure] for figures in drawn if figure in figures]
                unit = UNITS.get(figure, "MHz")
                row = {"run": name, "corner": corner, "figure": figure, "unit": unit,
                       "seeds": len(values), "missing": seeds - len(values),
                       "nominal": nominal.get(figure, ""), "mean": "", "sigma": "",
                       "minimum": "", "maximum": ""}
                if len(values) > 1:
                    row.update(mean=statistics.mean(values), sigma=statistics.stdev(values),
                               minimum=min(values), maximum=max(values))
                rows.append(row)
    return rows


def write_table(rows, path, seeds):
    columns = ["run", "corner", "figure", "unit", "seeds", "missing", "nominal", "mean", "sigma",
               "minimum", "maximum"]
    with open(path, "w", newline="") as table:
        table.write(f"# written by python3 sweep/design_runs/mismatch.py: schematic, kit mismatch models,"
                    f" seeds 1 to {seeds}, nominal on the plain corner models\n")
        writer = csv.DictWriter(table, columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.5g}" if isinstance(value, float) else value
                             for key, value in row.items()})


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--only", nargs="*", choices=PLAN, default=list(PLAN))
    parser.add_argument("--table", default=TABLE)
    options = parser.parse_args()

    # Every sample takes the cells from one copy made here, so that an edit
    # to cells/ during the run cannot split the samples between two circuits.
    cells = os.path.join(options.runs, "cells")
    shutil.copytree("cells", cells, dirs_exist_ok=True)

    # samples, one ngspice run a worker
    jobs = [(name, corner, seed) for name in PLAN if name in options.only
            for corner in PLAN[name][1] for seed in [None] + list(range(1, options.seeds + 1))]
    with ThreadPoolExecutor(options.workers) as pool:
        results = list(pool.map(lambda job: run_sample(options.runs, cells, *job), jobs))

    # one line a sample
    for name, corner, seed, figures, failure in results:
        label = "nominal" if seed is None else f"seed {seed}"
        shown = " ".join(f"{key}={value:.5g}" for key, value in figures.items())
        print(f"{name} {corner} {label} {shown} {failure}".rstrip())

    rows = summary(results, options.seeds)
    for row in rows:
        if row["seeds"] > 1:
            print(f"{row['run']} {row['corner']} {row['figure']}: nominal {row['nominal']:.5g}"
                  if row["nominal"] != "" else f"{row['run']} {row['corner']} {row['figure']}:",
                  f"mean {row['mean']:.5g} sigma {row['sigma']:.4g}"
                  f" range {row['minimum']:.5g} to {row['maximum']:.5g} {row['unit']},"
                  f" {row['seeds']} seeds, {row['missing']} missing")
    write_table(rows, options.table, options.seeds)
    if any(failure for *_, failure in results):
        sys.exit("some samples failed, see the lines above")


if __name__ == "__main__":
    main()
