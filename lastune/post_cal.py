# ---------------------------------------------------------------------------
# post_cal.py   figures of the calibration run
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from lastune import measure
from lastune.measure import MeasureError

F0 = 2.44e9
PERIODS = 40
R_LOAD = 50.0
SETTLE_S = 20e-9
START_CODE = 8

# The four bits cross vdd/2 a few picoseconds apart, so a code must hold
# this long to count, well under the search's 10 ns clock period.
HOLD_S = 1e-9

LOAD = "i(vsense_load)"
SUPPLIES = ["i(vsup_pa)", "i(vsup_drv)", "i(vsup_aux)"]
RF_PIN = "v(rf_in)"
RF_SOURCE = "i(vsrc_rf)"
CODE_BITS = ["v(code3)", "v(code2)", "v(code1)", "v(code0)"]
DONE = "v(done)"

# Output network, each branch with the nodes that it runs between (None for vss)
PA_SUPPLY = "i(vsup_pa)"
CHOKES = [("v(vdd_pa)", "v(xdut.drain_p)", "l.xdut.xchp.xl.l1#branch"),
          ("v(vdd_pa)", "v(xdut.drain_n)", "l.xdut.xchn.xl.l1#branch")]
PRIMARY = ("v(xdut.drain_p)", "v(xdut.drain_n)", "l.xdut.xbal.lpri#branch")

# The winding capacitance at the hot end returns about 0.2 mW from the
# secondary at tt, 7 % of the network's loss, so the balun's input counts it.
WINDING = [("v(xdut.drain_p)", None, "@c.xdut.xbal.cwps[i]"),
           ("v(xdut.drain_n)", None, "@c.xdut.xbal.cwns[i]")]
NETWORK = list(dict.fromkeys(name for branch in [*CHOKES, PRIMARY, *WINDING] for name in branch if name))

COLUMNS = ["v(rf_out)", LOAD, *SUPPLIES, RF_PIN, RF_SOURCE, *CODE_BITS, DONE, *NETWORK]


# ---------------------------------------------------------------------------
# Columns and logic levels
# ---------------------------------------------------------------------------

def column(data, name):
    """The vector of a column, also where ngspice wrote i(vname) as vname#branch."""
    branch = name[2:-1] + "#branch" if name.startswith("i(") else None
    for key in (name, branch):
        if key in data:
            return data[key]
    raise MeasureError(f"the record has no column {name} (it has {', '.join(data)})")


def codes(data, vdd):
    value = np.zeros(len(data["time"]), dtype=int)
    for bit in CODE_BITS:
        value = 2 * value + (column(data, bit) > vdd / 2)
    return value


def stable_codes(t, code):
    """(start time, code) of each run of one code that holds at least HOLD_S, neighbours merged."""
    edges = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [len(t) - 1]))
    runs = []
    for start, stop in zip(starts, stops):
        last = stop == len(t) - 1
        if t[stop] - t[start] < HOLD_S and not last:
            continue
        if not runs or runs[-1][1] != code[start]:
            runs.append((t[start], int(code[start])))
    return runs


def done_rise(t, done, vdd):
    high = done > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    if not len(rises):
        state = "is high from the start" if high[0] else "never rises"
        raise MeasureError(f"done {state}, so the search did not finish in the record")
    if len(rises) > 1 or len(falls) and falls[-1] > rises[0]:
        raise MeasureError(f"done rose at {t[rises[0]] * 1e9:.4g} ns and did not stay high "
                           f"(it falls at {t[falls[-1]] * 1e9:.4g} ns)")
    before, after = rises[0] - 1, rises[0]
    share = (vdd / 2 - done[before]) / (done[after] - done[before])
    return t[before] + share * (t[after] - t[before])


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def search(data, vdd):
    t = data["time"]
    runs = stable_codes(t, codes(data, vdd))
    settled = done_rise(t, column(data, DONE), vdd)

    first = next((index for index, (_, code) in enumerate(runs) if code == START_CODE), None)
    if first is None:
        raise MeasureError(f"the code never holds {START_CODE}, so the search's start is not in the record")
    steps = sum(1 for start, _ in runs[first + 1:] if start <= settled + HOLD_S)
    return steps, runs[-1][1], settled


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def powers(data, vdd):
    """Output, input and supply power over the last PERIODS periods of a record, in W."""
    t = data["time"]

    # ngspice's i(v) enters the + terminal, so a source delivers -i.
    drawn = [-column(data, name) for name in SUPPLIES]
    i_into_pin = -column(data, RF_SOURCE)

    pout = measure.pout_w(t, column(data, LOAD), F0, PERIODS, R_LOAD)
    pdc = measure.pdc_w(t, vdd, drawn, F0, PERIODS)
    pin = measure.pin_w(t, column(data, RF_PIN), i_into_pin, F0, PERIODS)
    if pin <= 0:
        raise MeasureError(f"the input power is {pin:.4g} W, not positive (check the sign of {RF_SOURCE})")
    return pout, pin, pdc


def branch_power(data, branch):
    """Mean power into a branch, its current taken from the first node to the second."""
    high, low, current = branch
    voltage = column(data, high) - (column(data, low) if low else 0)
    flow = column(data, current)

    # An @ vector that no save line named before the run holds its last value
    # at every point, so a current that never moves was not recorded.
    if np.ptp(flow) == 0:
        raise MeasureError(f"{current} holds one value throughout (save it before the run)")
    return measure.mean(data["time"], voltage * flow, F0, PERIODS)


def breakdown(data, supply, pout):
    """Switch-and-core, choke and network power of the amplifier rail, in W.

    The three parts and the output power add up to the rail's supply power
    (supply, in W). Harmonics that reach the load count as network power.
    """
    choke = sum(branch_power(data, branch) for branch in CHOKES)
    network = sum(branch_power(data, branch) for branch in [PRIMARY, *WINDING]) - pout
    if choke <= 0:
        raise MeasureError(f"the chokes take {choke:.4g} W, not a loss (check the sign of their currents)")
    if network <= 0:
        raise MeasureError(f"the balun takes {-network:.4g} W less than the output power "
                           f"(check the sign of {PRIMARY[2]})")
    return supply - choke - network - pout, choke, network


def figures(data, vdd):
    t = data["time"]
    steps, final_code, settled = search(data, vdd)
    start, _ = measure.window(t, F0, PERIODS)
    if start - settled < SETTLE_S:
        raise MeasureError(f"the FFT window starts {(start - settled) * 1e9:.4g} ns after done rose "
                           f"at {settled * 1e9:.4g} ns, less than {SETTLE_S * 1e9:.0f} ns: lengthen the run")

    pout, pin, pdc = powers(data, vdd)
    rails = {name: measure.pdc_w(t, vdd, [-column(data, name)], F0, PERIODS) for name in SUPPLIES}
    switch, choke, network = breakdown(data, rails[PA_SUPPLY], pout)
    return {
        "pout_dbm":    measure.dbm(pout),
        "pae_pct":     100 * measure.pae(pout, pin, pdc),
        "pdc_mw":      1e3 * pdc,
        "h2_dbc":      measure.h2_dbc(t, column(data, LOAD), F0, PERIODS),
        "steps":       steps,
        "pin_dbm":     measure.dbm(pin),
        "final_code":  final_code,
        **{f"pdc_{name[7:-1]}_mw": 1e3 * power for name, power in rails.items()},
        "pswitch_mw":  1e3 * switch,
        "pchoke_mw":   1e3 * choke,
        "pnetwork_mw": 1e3 * network,
    }


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        supply = os.environ.get("SIGNOFF_VDD")
        if not folder or not supply:
            raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
        try:
            vdd = float(supply)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is '{supply}', not a number") from None
        path = os.path.join(folder, "cal.dat")
        if not os.path.exists(path):
            raise MeasureError(f"{path} does not exist")
        data = measure.read_wrdata(path)
        for name in COLUMNS:
            column(data, name)
        values = figures(data, vdd)
    except MeasureError as error:
        print(f"post_cal failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
