# ---------------------------------------------------------------------------
# sweep.py   every bank code held, schematic at typical
# ---------------------------------------------------------------------------

import csv
import glob
import hashlib
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lastune import measure, post_cal
from lastune.measure import MeasureError

# The power figures come from post_cal, so its window and columns serve here too.
F0 = post_cal.F0
PERIODS = post_cal.PERIODS
CODES = list(range(16))
WORKERS = 5
CORNERS = ["tt", "slow", "slow_cold", "fast"]

CONFIG = "sweep/code_sweep.toml"
BENCH = "sweep"
RUNS = "build/sweep"
TABLE = "doc/code_sweep_{corner}.csv"
PLOT = "doc/code_sweep_{corner}.png"

DETECTOR = "v(xdut.det)"
DRAIN = "v(xdut.drain_p)"
GATE = "v(xdut.gate_p)"
COLUMNS = ["v(rf_out)", post_cal.LOAD, *post_cal.SUPPLIES, post_cal.RF_PIN, post_cal.RF_SOURCE, DETECTOR, DRAIN, GATE]

FIGURES = ["pout_dbm", "pae_pct", "pdc_mw", "det_v", "drain_peak_v", "drain_at_turn_on_v", "det_drift_mv"]


# ---------------------------------------------------------------------------
# Columns
# ---------------------------------------------------------------------------

def column(data, name):
    """The vector of a column under any of the names ngspice gives it."""
    inner = name[2:-1]
    keys = [name, inner + "#branch"] if name.startswith("i(") else [name, inner]
    for key in keys:
        if key in data:
            return data[key]
    raise MeasureError(f"sweep.dat has no column {name} (it has {', '.join(data)})")


# ---------------------------------------------------------------------------
# Figures of one code
# ---------------------------------------------------------------------------

def rising_crossings(t, x, level):
    """Times at which x rises through level, interpolated between samples."""
    below = x[:-1] < level
    above = x[1:] >= level
    index = np.flatnonzero(below & above)
    share = (level - x[index]) / (x[index + 1] - x[index])
    return t[index] + share * (t[index + 1] - t[index])


def figures(data, vdd):
    t = data["time"]
    start, stop = measure.window(t, F0, PERIODS)
    inside = (t >= start) & (t <= stop)

    pout, pin, pdc = post_cal.powers(data, vdd)

    # det drift over one window
    detector = column(data, DETECTOR)
    det = measure.mean(t, detector, F0, PERIODS)
    earlier = t <= start
    det_before = measure.mean(t[earlier], detector[earlier], F0, PERIODS)

    # drain at switch turn-on
    drain = column(data, DRAIN)
    if not np.isfinite(drain[inside]).all():
        raise MeasureError("the drain voltage holds NaN inside the window")
    turn_on = rising_crossings(t, column(data, GATE), vdd / 2)
    turn_on = turn_on[(turn_on >= start) & (turn_on <= stop)]
    if len(turn_on) < PERIODS - 1:
        raise MeasureError(f"the gate rises through vdd/2 {len(turn_on)} times in the {PERIODS} periods "
                           f"of the window, so the switch is not driven every period")
    drain_at_turn_on = np.interp(turn_on, t, drain).mean()

    return {
        "pout_dbm":           measure.dbm(pout),
        "pae_pct":            100 * measure.pae(pout, pin, pdc),
        "pdc_mw":             1e3 * pdc,
        "det_v":              det,
        "drain_peak_v":       drain[inside].max(),
        "drain_at_turn_on_v": drain_at_turn_on,
        "det_drift_mv":       1e3 * (det - det_before),
    }


# ---------------------------------------------------------------------------
# Optima over the codes
# ---------------------------------------------------------------------------

def optima(rows):
    """Codes of highest PAE and of highest det, over a complete set of codes."""
    missing = [code for code in CODES if code not in rows]
    if missing:
        raise MeasureError(f"no figures for codes {', '.join(map(str, missing))}")
    for code in CODES:
        for name in ("pae_pct", "det_v"):
            value = rows[code].get(name)
            if value is None or not np.isfinite(value):
                raise MeasureError(f"code {code} has no finite {name}")
    best_pae = max(CODES, key=lambda code: rows[code]["pae_pct"])
    best_det = max(CODES, key=lambda code: rows[code]["det_v"])
    distance = abs(best_det - best_pae)
    return {"pae_code": best_pae, "det_code": best_det, "distance": distance, "within_one": distance <= 1}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def folder(code, corner):
    return os.path.join(RUNS, corner, f"code{code}")


def simulate(code, corner):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"code={code}", "--out", folder(code, corner)]
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        returncode, output = result.returncode, result.stdout
    except OSError as error:
        returncode, output = 127, f"{error}\n"
    os.makedirs(folder(code, corner), exist_ok=True)
    with open(os.path.join(folder(code, corner), "sweep.log"), "w") as log:
        log.write(" ".join(command) + "\n" + output)
    return returncode


def run_folder(code, corner):
    found = glob.glob(os.path.join(folder(code, corner), "spec", BENCH, "*", "run.sp"))
    if len(found) != 1:
        raise MeasureError(f"{folder(code, corner)} holds {len(found)} run folders, not one")
    return os.path.dirname(found[0])


def supply(run):
    with open(os.path.join(run, "run.sp")) as deck:
        for line in deck:
            match = re.match(r"\s*\.param\s+vdd\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                return float(match.group(1))
    raise MeasureError(f"{run}/run.sp sets no vdd")


def fingerprint(run):
    """Hash of the cells and the deck as run, the code's own lines left out."""
    digest = hashlib.sha256()
    for name in ("cells.spice", "run.sp"):
        with open(os.path.join(run, name)) as file:
            for line in file:
                if not re.match(r"\s*\.param\s+code\s*=", line, re.IGNORECASE):
                    digest.update(line.encode())
    return digest.hexdigest()


def analyse(code, corner, returncode):
    if returncode != 0:
        raise MeasureError(f"signoff sim exited {returncode}, see {folder(code, corner)}/sweep.log")
    run = run_folder(code, corner)
    path = os.path.join(run, "sweep.dat")
    if not os.path.exists(path):
        raise MeasureError(f"{path} does not exist")
    data = measure.read_wrdata(path)
    for name in COLUMNS:
        column(data, name)
    return figures(data, supply(run))


def collect(returncodes, corner):
    """Figures of each code that ran, and the reason for each that did not."""
    rows, failures = {}, {}
    for code in CODES:
        try:
            rows[code] = analyse(code, corner, returncodes[code])
        except (MeasureError, OSError, ValueError) as error:
            failures[code] = str(error)

    # Cells can change while a sweep runs, so every code must have run the same netlist.
    prints = {}
    for code in rows:
        prints.setdefault(fingerprint(run_folder(code, corner)), []).append(code)
    if len(prints) > 1:
        groups = sorted(prints.values(), key=len)
        for group in groups[:-1]:
            for code in group:
                failures[code] = "its cells or deck differ from those of the other codes, rerun the sweep"
                rows.pop(code)
    return rows, failures


# ---------------------------------------------------------------------------
# Table and plot
# ---------------------------------------------------------------------------

def write_table(rows, corner):
    table = TABLE.format(corner=corner)
    os.makedirs(os.path.dirname(table), exist_ok=True)
    with open(table, "w", newline="") as file:
        file.write(f"# written by python3 -m lastune.sweep: code sweep, bench {BENCH} of {CONFIG}, schematic at {corner}, "
                   f"figures over the last {PERIODS} RF periods\n")
        writer = csv.writer(file)
        writer.writerow(["code", *FIGURES])
        for code in CODES:
            if code in rows:
                writer.writerow([code, *(f"{rows[code][name]:.4f}" for name in FIGURES)])
            else:
                writer.writerow([code, *(["failed"] * len(FIGURES))])


def write_plot(rows, best, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = [code for code in CODES if code in rows]
    figure, (power_axis, det_axis, drain_axis) = plt.subplots(3, 1, figsize=(8, 7), dpi=100, sharex=True)

    # Pout and PAE
    power_axis.plot(codes, [rows[code]["pout_dbm"] for code in codes], "o-", color="tab:blue")
    power_axis.set_ylabel("Pout (dBm)", color="tab:blue")
    pae_axis = power_axis.twinx()
    pae_axis.plot(codes, [rows[code]["pae_pct"] for code in codes], "s-", color="tab:red")
    pae_axis.set_ylabel("PAE (%)", color="tab:red")
    if best:
        pae_axis.axvline(best["pae_code"], color="tab:red", linestyle="--", linewidth=1)
        pae_axis.annotate(f"PAE max, code {best['pae_code']}", (best["pae_code"], rows[best["pae_code"]]["pae_pct"]),
                          textcoords="offset points", xytext=(5, -12), fontsize=8, color="tab:red")
    power_axis.set_title(f"Bank code sweep, schematic at {corner}")
    power_axis.grid(True, alpha=0.3)

    # det
    det_axis.plot(codes, [rows[code]["det_v"] for code in codes], "o-", color="tab:green")
    det_axis.set_ylabel("det (V)")
    if best:
        det_axis.axvline(best["det_code"], color="tab:green", linestyle="--", linewidth=1)
        det_axis.axvline(best["pae_code"], color="tab:red", linestyle=":", linewidth=1)
        det_axis.annotate(f"det max, code {best['det_code']}", (best["det_code"], rows[best["det_code"]]["det_v"]),
                          textcoords="offset points", xytext=(5, -12), fontsize=8, color="tab:green")
    det_axis.grid(True, alpha=0.3)

    # drain at turn-on and det drift
    drain_axis.plot(codes, [rows[code]["drain_at_turn_on_v"] for code in codes], "o-", color="tab:purple")
    drain_axis.set_ylabel("drain at turn-on (V)", color="tab:purple")
    drift_axis = drain_axis.twinx()
    drift_axis.plot(codes, [rows[code]["det_drift_mv"] for code in codes], "x-", color="tab:gray")
    drift_axis.set_ylabel("det drift (mV)", color="tab:gray")
    drain_axis.set_xlabel("code")
    drain_axis.set_xticks(CODES)
    drain_axis.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(PLOT.format(corner=corner))
    plt.close(figure)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def report(corner, returncodes):
    rows, failures = collect(returncodes, corner)

    best = None
    try:
        best = optima(rows)
    except MeasureError:
        pass
    write_table(rows, corner)
    if rows:
        write_plot(rows, best, corner)

    print(f"corner {corner}")
    print(",".join(["code", *FIGURES]))
    for code in sorted(rows):
        print(",".join([str(code), *(f"{rows[code][name]:.4f}" for name in FIGURES)]))
    for code, reason in sorted(failures.items()):
        print(f"code {code} failed: {reason}", file=sys.stderr)
    if failures:
        print(f"sweep failed at {corner}, codes {', '.join(map(str, sorted(failures)))}", file=sys.stderr)
        return 1

    print(f"highest PAE at code {best['pae_code']}")
    print(f"highest det at code {best['det_code']}")
    print(f"distance {best['distance']} codes")
    print(f"det maximum within one code of PAE maximum: {'yes' if best['within_one'] else 'no'}")
    return 0


def sweep(corners):
    runs = [(corner, code) for corner in corners for code in CODES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        returncodes = dict(zip(runs, pool.map(lambda run: simulate(run[1], run[0]), runs)))
    return max(report(corner, {code: returncodes[corner, code] for code in CODES}) for corner in corners)


def main(arguments):
    if not os.path.exists(CONFIG):
        print(f"sweep failed: {CONFIG} does not exist (run from the project's root)", file=sys.stderr)
        return 1
    corners = arguments or CORNERS
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        print(f"sweep failed: unknown corner {', '.join(unknown)} (known: {', '.join(CORNERS)})", file=sys.stderr)
        return 1
    return sweep(corners)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
