# ---------------------------------------------------------------------------
# signal_path.py   driver, core and output network at a held code
# ---------------------------------------------------------------------------
# Design runs outside CI: the calibration path is left out, so no figure
# from here signs anything off. Run from the project's root:
#   python3 sweep/design_runs/signal_path.py CORNER CODE [--cells DIR] [--ns N] [--tag NAME]
# --cells takes pa_driver.spice, pa_core.spice and pa_output.spice from DIR.

import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lastune import measure
from kit import CORNERS, models, run_folder

F0 = 2.44e9
PERIODS = 40
RUNS = os.path.join("build", "design_runs", "signal_path")

SAVED = ["v(rf_out)", "i(vsense_load)", "i(vsup_pa)", "i(vsup_drv)", "v(rf_in)", "i(vsrc_rf)",
         "v(drain_p)", "v(gate_p)", "v(mid_p)", "v(bias_p)"]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(corner, code, cells, ns, saved):
    vdd = CORNERS[corner][1]
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    codes = "\n".join(f"vcode{3 - index} code{3 - index} 0 pwl(0 0 5n {bit * vdd})" for index, bit in enumerate(bits))
    include = "\n".join(f".include {os.path.abspath(os.path.join(cells, name))}"
                        for name in ("pa_driver.spice", "pa_core.spice", "pa_bias.spice", "pa_output.spice"))
    return f"""* signal path, {corner}, code {code}
{models(corner)}
.param per={1 / F0}
.option method=gear reltol=1e-3
{include}

vsup_pa   sup_pa  0      pwl(0 0 5n {vdd})
lpk_pa    sup_pa  pk_pa  1n
rpk_pa    pk_pa   vdd_pa 0.2
vsup_drv  sup_drv 0      pwl(0 0 5n {vdd})
lpk_drv   sup_drv pk_drv 1n
rpk_drv   pk_drv  vdd_drv 0.2
xdcpa     vdd_pa 0 cap_cmim w=75u l=75u
xdcpb     vdd_pa 0 cap_cmim w=75u l=75u
xdcd      vdd_drv 0 cap_cmim w=75u l=75u

vsrc_rf   rf_src  0      pulse(0 {vdd} 0 30p 30p {{per/2-30p}} {{per}})
rsrc_rf   rf_src  rf_in  50
ven       en_src  0      pwl(0 0 5n {vdd})
ren       en_src  en     50
{codes}

xdrv      rf_in en gate_p gate_n rf_on vdd_drv 0 pa_driver
xcore     gate_p gate_n drain_p drain_n bias_p bias_n mid_p mid_n dnw_p dnw_n
+ code3 code2 code1 code0 vdd_pa 0 pa_core
xbias     gate_p gate_n drain_p drain_n bias_p bias_n mid_p mid_n dnw_p dnw_n vdd_pa 0 pa_bias
xchp      vdd_pa drain_p pa_choke
xchn      vdd_pa drain_n pa_choke
xbal      drain_p drain_n rf_out 0 pa_balun
vsense_load rf_out load 0
rload     load    0      50
cwgp      gate_p 0 20f
cwgn      gate_n 0 20f
cwrf      rf_out 0 30f
con       rf_on 0 5f

.control
set wr_singlescale
set wr_vecnames
save {' '.join(saved)}
tran 4p {ns}n
wrdata path.dat {' '.join(saved)}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def column(data, name):
    inner = name[2:-1]
    for key in (name, inner + "#branch", inner):
        if key in data:
            return data[key]
    raise KeyError(name)


def figures(data, vdd):
    t = data["time"]
    start, stop = measure.window(t, F0, PERIODS)
    inside = (t >= start) & (t <= stop)
    pout = measure.pout_w(t, column(data, "i(vsense_load)"), F0, PERIODS, 50.0)
    pa = measure.pdc_w(t, vdd, [-column(data, "i(vsup_pa)")], F0, PERIODS)
    drv = measure.pdc_w(t, vdd, [-column(data, "i(vsup_drv)")], F0, PERIODS)
    pin = measure.pin_w(t, column(data, "v(rf_in)"), -column(data, "i(vsrc_rf)"), F0, PERIODS)
    drain, gate = column(data, "v(drain_p)"), column(data, "v(gate_p)")
    above = (gate[:-1] < vdd / 2) & (gate[1:] >= vdd / 2)
    index = np.flatnonzero(above)
    turn_on = t[index]
    turn_on = turn_on[(turn_on >= start) & (turn_on <= stop)]
    return {
        "pout_dbm": measure.dbm(pout),
        "pae_pct": 100 * measure.pae(pout, pin, pa + drv),
        "drain_eff_pct": 100 * pout / pa,
        "pdc_pa_mw": 1e3 * pa,
        "pdc_drv_mw": 1e3 * drv,
        "bias_v": measure.mean(t, column(data, "v(bias_p)"), F0, PERIODS),
        "mid_peak_v": column(data, "v(mid_p)")[inside].max(),
        "drain_peak_v": drain[inside].max(),
        "drain_at_turn_on_v": float(np.interp(turn_on, t, drain).mean()),
        "h2_dbc": measure.h2_dbc(t, column(data, "i(vsense_load)"), F0, PERIODS),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("code", type=int)
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--ns", type=float, default=150)
    parser.add_argument("--tag", default="base")
    parser.add_argument("--save", nargs="*", default=[])
    options = parser.parse_args()

    folder = os.path.join(RUNS, options.tag, f"{options.corner}_code{options.code}")
    run_folder(folder)
    with open(os.path.join(folder, "path.sp"), "w") as out:
        out.write(deck(options.corner, options.code, options.cells, options.ns, SAVED + options.save))
    with open(os.path.join(folder, "path.log"), "w") as log:
        run = subprocess.run(["ngspice", "-b", "path.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode:
        sys.exit(f"ngspice failed, see {folder}/path.log")
    data = measure.read_wrdata(os.path.join(folder, "path.dat"))
    values = figures(data, CORNERS[options.corner][1])
    for name in options.save:
        values[name + "_avg"] = measure.mean(data["time"], column(data, name), F0, PERIODS)
    print(options.tag, options.corner, options.code, " ".join(f"{key}={value:.4g}" for key, value in values.items()))


if __name__ == "__main__":
    main()
