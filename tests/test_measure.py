# ---------------------------------------------------------------------------
# test_measure.py   tones, power figures and the calibration post
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lastune import measure, post_cal
from lastune.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
F0 = 2.44e9
PERIOD = 1 / F0
OMEGA = 2 * math.pi * F0
VDD = 1.2


def uneven_time(start, stop, step, seed=1):
    """A time axis with steps between 0.3 and 1.7 times step, as ngspice's are."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.7, int(2 * (stop - start) / step))
    t = start + np.concatenate(([0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


# ---------------------------------------------------------------------------
# Tones and power
# ---------------------------------------------------------------------------

def test_known_power_on_uneven_steps():
    t = uneven_time(0, 50 * PERIOD, PERIOD / 60)
    amplitude = 0.02
    current = amplitude * np.cos(OMEGA * t + 0.7) + 0.003
    assert measure.pout_w(t, current, F0, 40, 50.0) == pytest.approx(0.01, rel=2e-3)
    assert measure.dbm(measure.pout_w(t, current, F0, 40, 50.0)) == pytest.approx(10.0, abs=0.01)
    assert measure.mean(t, current, F0, 40) == pytest.approx(0.003, abs=1e-5)


def test_tone_phase_from_window_start():
    t = uneven_time(0, 45 * PERIOD, PERIOD / 50)
    start, _ = measure.window(t, F0, 40)
    value = measure.tone(t, 0.5 * np.cos(OMEGA * (t - start) + 0.4), F0, 40)
    assert abs(value) == pytest.approx(0.5, rel=2e-3)
    assert np.angle(value) == pytest.approx(0.4, abs=5e-3)


def test_supply_sign():
    t = uneven_time(0, 45 * PERIOD, PERIOD / 50)
    source_current = -(0.03 + 0.01 * np.cos(2 * OMEGA * t))
    pdc = measure.pdc_w(t, VDD, [-source_current], F0, 40)
    assert pdc == pytest.approx(0.036, rel=1e-3)
    assert measure.pae(0.01, 0.001, pdc) == pytest.approx(0.25, rel=1e-3)
    with pytest.raises(MeasureError, match="not positive"):
        measure.pae(0.01, 0.001, measure.pdc_w(t, VDD, [source_current], F0, 40))


def test_input_power():
    t = uneven_time(0, 45 * PERIOD, PERIOD / 50)
    voltage = 0.5 * np.cos(OMEGA * t)
    current = 0.002 * np.cos(OMEGA * t - 0.3)
    assert measure.pin_w(t, voltage, current, F0, 40) == pytest.approx(0.5 * 0.5 * 0.002 * math.cos(0.3), rel=2e-3)


@pytest.mark.parametrize("first, second", [(0.02, 0.0004), (0.0004, 0.02)])
@pytest.mark.parametrize("second_first", [False, True])
def test_second_harmonic_in_either_order(first, second, second_first):
    t = uneven_time(0, 45 * PERIOD, PERIOD / 60)
    terms = [first * np.cos(OMEGA * t + 0.2), second * np.sin(2 * OMEGA * t + 1.1)]
    current = terms[1] + terms[0] if second_first else terms[0] + terms[1]
    assert measure.h2_dbc(t, current, F0, 40) == pytest.approx(20 * math.log10(second / first), abs=0.05)
    assert measure.pout_w(t, current, F0, 40, 50.0) == pytest.approx(0.5 * first ** 2 * 50, rel=3e-3)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------

def test_truncated_record():
    t = uneven_time(0, 30 * PERIOD, PERIOD / 50)
    with pytest.raises(MeasureError, match="shorter than the 40 periods"):
        measure.tone(t, np.cos(OMEGA * t), F0, 40)


def test_sparse_record():
    t = uneven_time(0, 45 * PERIOD, PERIOD / 5)
    with pytest.raises(MeasureError, match="points a period"):
        measure.tone(t, np.cos(OMEGA * t), F0, 40)


def test_time_not_monotonic():
    t = uneven_time(0, 45 * PERIOD, PERIOD / 50)
    t[100], t[101] = t[101], t[100]
    with pytest.raises(MeasureError, match="not monotonic"):
        measure.tone(t, np.cos(OMEGA * t), F0, 40)


def test_nan_in_window():
    t = uneven_time(0, 45 * PERIOD, PERIOD / 50)
    x = np.cos(OMEGA * t)
    x[-20] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.tone(t, x, F0, 40)


def test_repeated_time_points():
    t = uneven_time(0, 45 * PERIOD, PERIOD / 50)
    t = np.sort(np.concatenate((t, t[-300:-200])))
    assert abs(measure.tone(t, 0.1 * np.cos(OMEGA * t), F0, 40)) == pytest.approx(0.1, rel=2e-3)


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<14}" for name in names)]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_wrdata(tmp_path):
    path = tmp_path / "tone.dat"
    t = np.linspace(0, 1e-9, 11)
    write_wrdata(path, {"time": t, "v(out)": 2 * t, "i(vsense)": -t})
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(out)", "i(vsense)"]
    assert data["v(out)"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:3] + [lines[3].replace("e-", "x-", 1)] + lines[4:], "garbled data"),
    (lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:], "garbled data"),
    (lambda lines: [lines[0] + " v(extra)"] + lines[1:], "2 columns of data where the header names 3"),
    (lambda lines: lines[1:], "names no time column"),
    (lambda lines: lines[:1], "no data"),
])
def test_garbled_wrdata(tmp_path, damage, message):
    path = tmp_path / "tone.dat"
    t = np.linspace(1e-10, 1e-9, 10)
    write_wrdata(path, {"time": t, "v(out)": 2 * t})
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path)


# ---------------------------------------------------------------------------
# Calibration post
# ---------------------------------------------------------------------------

LOAD_AMPLITUDE = 0.02
SECOND_AMPLITUDE = 0.0002
DRAWN = {"i(vsup_pa)": 0.025, "i(vsup_drv)": 0.004, "i(vsup_aux)": 0.001}
PIN_VOLTAGE, PIN_CURRENT, PIN_PHASE = 0.5, 0.002, 0.3
EDGE = 30e-12
SKEW = 20e-12

# Drain swing, choke currents in phase with the voltage across them, the
# primary current lagging its voltage, and the winding capacitance at the hot
# end returning power to the drain
DRAIN_SWING = 1.0
CHOKE_P, CHOKE_N = 0.0005, 0.001
PRIMARY_CURRENT, PRIMARY_PHASE = 0.0125, 0.4
WINDING_RETURN = 0.0004
PCHOKE = 0.5 * DRAIN_SWING * (CHOKE_P + CHOKE_N)
PBALUN = 0.5 * 2 * DRAIN_SWING * PRIMARY_CURRENT * math.cos(PRIMARY_PHASE) - 0.5 * DRAIN_SWING * WINDING_RETURN


def logic(t, edges, start_high=False):
    """A logic level with edges of EDGE at the given times, toggling from its start."""
    level = np.full(len(t), VDD if start_high else 0.0)
    high = start_high
    for time in edges:
        ramp = np.clip((t - time) / EDGE, 0, 1)
        level = level + (-VDD if high else VDD) * ramp
        high = not high
    return level


def bit_edges(sequence, bit):
    """Times at which one bit toggles along a sequence of (time, code), later bits SKEW late."""
    edges, value = [], (sequence[0][1] >> bit) & 1
    for time, code in sequence[1:]:
        if (code >> bit) & 1 != value:
            edges.append(time + bit * SKEW)
            value ^= 1
    return edges


def network_columns(t):
    swing = DRAIN_SWING * np.cos(OMEGA * t)
    return {
        "v(vdd_pa)": VDD + 0.01 * np.cos(2 * OMEGA * t),
        "v(xdut.drain_p)": VDD + swing,
        "v(xdut.drain_n)": VDD - swing,
        "l.xdut.xchp.xl.l1#branch": 0.012 - CHOKE_P * np.cos(OMEGA * t),
        "l.xdut.xchn.xl.l1#branch": 0.012 + CHOKE_N * np.cos(OMEGA * t),
        "l.xdut.xbal.lpri#branch": PRIMARY_CURRENT * np.cos(OMEGA * t - PRIMARY_PHASE),
        "@c.xdut.xbal.cwps[i]": -WINDING_RETURN * np.cos(OMEGA * t) - 0.0002 * np.sin(OMEGA * t),
        "@c.xdut.xbal.cwns[i]": 0.0002 * np.sin(OMEGA * t),
    }


def write_cal(folder, sequence, done_edges, stop):
    coarse = np.arange(0, stop - 45 * PERIOD, 50e-12)
    around = [time + np.arange(-100e-12, 200e-12, 5e-12) for time, _ in sequence[1:]]
    around += [time + np.arange(-100e-12, 200e-12, 5e-12) for time in done_edges]
    fine = uneven_time(stop - 45 * PERIOD, stop, PERIOD / 40)
    t = np.unique(np.concatenate([coarse, *around, fine]))
    t = t[(t >= 0) & (t <= stop)]

    load = LOAD_AMPLITUDE * np.cos(OMEGA * t) + SECOND_AMPLITUDE * np.cos(2 * OMEGA * t + 0.5)
    columns = {
        "time": t,
        "v(rf_out)": 50 * load,
        "i(vsense_load)": load,
        **{name: -(drawn + 0.3 * drawn * np.cos(2 * OMEGA * t)) for name, drawn in DRAWN.items()},
        "v(rf_in)": PIN_VOLTAGE * np.cos(OMEGA * t),
        "i(vsrc_rf)": -PIN_CURRENT * np.cos(OMEGA * t - PIN_PHASE),
        **network_columns(t),
    }
    start_code = sequence[0][1]
    for bit in (3, 2, 1, 0):
        columns[f"v(code{bit})"] = logic(t, bit_edges(sequence, bit), bool((start_code >> bit) & 1))
    columns["v(done)"] = logic(t, done_edges)
    write_wrdata(folder / "cal.dat", columns)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = post_cal.main()
    captured = capsys.readouterr()
    values = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, values, captured.err


SEARCH = [(0, 8), (60e-9, 9), (120e-9, 10), (180e-9, 9)]


def test_post_cal_figures(tmp_path, monkeypatch, capsys):
    write_cal(tmp_path, SEARCH, [180e-9], 230e-9)
    status, values, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert list(values) == ["pout_dbm", "pae_pct", "pdc_mw", "h2_dbc", "steps", "pin_dbm", "final_code",
                            "pdc_pa_mw", "pdc_drv_mw", "pdc_aux_mw", "pswitch_mw", "pchoke_mw", "pnetwork_mw"]

    pout = 0.5 * LOAD_AMPLITUDE ** 2 * 50
    pin = 0.5 * PIN_VOLTAGE * PIN_CURRENT * math.cos(PIN_PHASE)
    pdc = VDD * sum(DRAWN.values())
    assert float(values["pout_dbm"]) == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.01)
    assert float(values["pdc_mw"]) == pytest.approx(1e3 * pdc, rel=2e-3)
    for rail in ("pa", "drv", "aux"):
        assert float(values[f"pdc_{rail}_mw"]) == pytest.approx(1e3 * VDD * DRAWN[f"i(vsup_{rail})"], rel=2e-3)
    assert float(values["pin_dbm"]) == pytest.approx(10 * math.log10(pin / 1e-3), abs=0.01)
    assert float(values["pae_pct"]) == pytest.approx(100 * (pout - pin) / pdc, abs=0.1)
    assert float(values["h2_dbc"]) == pytest.approx(20 * math.log10(SECOND_AMPLITUDE / LOAD_AMPLITUDE), abs=0.1)
    assert values["steps"] == "3"
    assert values["final_code"] == "9"

    pdc_pa = VDD * DRAWN["i(vsup_pa)"]
    assert float(values["pchoke_mw"]) == pytest.approx(1e3 * PCHOKE, rel=3e-3)
    assert float(values["pnetwork_mw"]) == pytest.approx(1e3 * (PBALUN - pout), rel=5e-3)
    assert float(values["pswitch_mw"]) == pytest.approx(1e3 * (pdc_pa - PCHOKE - PBALUN), rel=3e-3)
    parts = sum(float(values[name]) for name in ("pswitch_mw", "pchoke_mw", "pnetwork_mw"))
    assert parts + 1e3 * pout == pytest.approx(float(values["pdc_pa_mw"]), abs=1e-3)


def negated(*names):
    return lambda data: {**data, **{name: -data[name] for name in names}}


def swapped(one, other):
    return lambda data: {**data, one: data[other], other: data[one]}


@pytest.mark.parametrize("change, message", [
    (negated("l.xdut.xchp.xl.l1#branch", "l.xdut.xchn.xl.l1#branch"), "chokes take"),
    (negated("l.xdut.xbal.lpri#branch"), "less than the output power"),
    (swapped("v(xdut.drain_p)", "v(xdut.drain_n)"), "chokes take"),
    (swapped("l.xdut.xbal.lpri#branch", "@c.xdut.xbal.cwps[i]"), "less than the output power"),
])
def test_post_cal_breakdown_signs(tmp_path, monkeypatch, capsys, change, message):
    write_cal(tmp_path, SEARCH, [180e-9], 230e-9)
    write_wrdata(tmp_path / "cal.dat", change(measure.read_wrdata(tmp_path / "cal.dat")))
    status, values, error = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values
    assert message in error


def test_post_cal_unsaved_capacitor_current(tmp_path, monkeypatch, capsys):
    write_cal(tmp_path, SEARCH, [180e-9], 230e-9)
    data = measure.read_wrdata(tmp_path / "cal.dat")
    data["@c.xdut.xbal.cwps[i]"] = np.full(len(data["time"]), 3.9e-4)
    write_wrdata(tmp_path / "cal.dat", data)
    status, values, error = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values
    assert "@c.xdut.xbal.cwps[i] holds one value" in error


def test_breakdown_of_each_choke():
    t = uneven_time(0, 45 * PERIOD, PERIOD / 50)
    data = {"time": t, "i(vsup_pa)": np.full(len(t), -0.025), **network_columns(t)}
    base = post_cal.breakdown(data, VDD * 0.025, 0.01)
    data["l.xdut.xchn.xl.l1#branch"] = 0.012 + 2 * CHOKE_N * np.cos(OMEGA * t)
    doubled = post_cal.breakdown(data, VDD * 0.025, 0.01)
    assert base[1] == pytest.approx(PCHOKE, rel=3e-3)
    assert doubled[1] - base[1] == pytest.approx(0.5 * DRAIN_SWING * CHOKE_N, rel=3e-3)
    assert doubled[0] == pytest.approx(base[0] - 0.5 * DRAIN_SWING * CHOKE_N, rel=3e-3)
    assert doubled[2] == pytest.approx(base[2], rel=1e-6)


def test_post_cal_counts_from_first_mid_scale(tmp_path, monkeypatch, capsys):
    sequence = [(0, 0), (20e-9, 8), (80e-9, 7), (140e-9, 6)]
    write_cal(tmp_path, sequence, [140e-9], 190e-9)
    status, values, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert (values["steps"], values["final_code"]) == ("2", "6")


STAND_IN = """cal stand-in with known powers
.subckt stand_in_inductor a b
l1          a        m  1n
r1          m        b  100
.ends stand_in_inductor
.subckt stand_in_choke vdd drain
xl          vdd      drain  stand_in_inductor
.ends stand_in_choke
.subckt stand_in_balun drain_p drain_n
lpri        drain_p  pm  1n
rpri        pm       drain_n  150
cwps        drain_p  sec  40f
rsec        sec      0  1k
cwns        drain_n  0  40f
.ends stand_in_balun
.subckt stand_in_network vdd_pa
vdrain_p    drain_p  0  sin(1.2 1 2.44g)
vdrain_n    drain_n  0  sin(1.2 -1 2.44g)
xchp        vdd_pa   drain_p  stand_in_choke
xchn        vdd_pa   drain_n  stand_in_choke
xbal        drain_p  drain_n  stand_in_balun
.ends stand_in_network
vsup_pa     vdd_pa   0  1.2
rpa         vdd_pa   0  60
xdut        vdd_pa   stand_in_network
vsup_drv    vdd_drv  0  1.2
rdrv        vdd_drv  0  600
vsup_aux    vdd_aux  0  1.2
raux        vdd_aux  0  1200
vsrc_rf     source   0  sin(0 1 2.44g)
rsource     source   rf_in  50
rinput      rf_in    0  50
vdrive      rf_out   0  sin(0 1 2.44g)
vsense_load rf_out   load  0
rload       load     0  50
vcode3      code3    0  1.2
vcode2      code2    0  0
vcode1      code1    0  pwl(0 0 30n 0 30.03n 1.2 40n 1.2 40.03n 0)
vcode0      code0    0  pwl(0 0 20n 0 20.03n 1.2 30n 1.2 30.03n 0 40n 0 40.03n 1.2)
vdone       done     0  pwl(0 0 40n 0 40.03n 1.2)
.control
set num_threads=1
save all @c.xdut.xbal.cwps[i] @c.xdut.xbal.cwns[i]
tran 5p 80n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata cal.dat v(rf_out) i(vsense_load) i(vsup_pa) i(vsup_drv) i(vsup_aux) v(rf_in) i(vsrc_rf)
+ v(code3) v(code2) v(code1) v(code0) v(done)
+ v(vdd_pa) v(xdut.drain_p) v(xdut.drain_n)
+ l.xdut.xchp.xl.l1#branch l.xdut.xchn.xl.l1#branch l.xdut.xbal.lpri#branch
+ @c.xdut.xbal.cwps[i] @c.xdut.xbal.cwns[i]
.endc
.end
"""

# Mean power into a resistance in series with 1 nH, driven by 1 V at f0
CHOKE_W = 0.5 * 1.0 ** 2 * 100 / (100 ** 2 + (OMEGA * 1e-9) ** 2)
PRIMARY_W = 0.5 * 2.0 ** 2 * 150 / (150 ** 2 + (OMEGA * 1e-9) ** 2)
WINDING_W = 0.5 * 1.0 ** 2 * 1e3 / (1e3 ** 2 + (1 / (OMEGA * 40e-15)) ** 2)


def test_post_cal_on_ngspice_record(tmp_path, monkeypatch, capsys):
    (tmp_path / "stand_in.sp").write_text(STAND_IN)
    subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, check=True)
    status, values, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert float(values["pout_dbm"]) == pytest.approx(10.0, abs=0.01)
    assert float(values["pin_dbm"]) == pytest.approx(10 * math.log10(2.5), abs=0.01)
    assert float(values["pdc_mw"]) == pytest.approx(27.6, rel=1e-3)
    assert float(values["pae_pct"]) == pytest.approx(100 * 7.5 / 27.6, abs=0.05)
    assert (values["steps"], values["final_code"]) == ("3", "9")
    assert float(values["pchoke_mw"]) == pytest.approx(1e3 * 2 * CHOKE_W, rel=3e-3)
    assert float(values["pnetwork_mw"]) == pytest.approx(1e3 * (PRIMARY_W + WINDING_W - 0.01), rel=1e-2)
    assert float(values["pswitch_mw"]) == pytest.approx(24 - 1e3 * (2 * CHOKE_W + PRIMARY_W + WINDING_W), rel=1e-2)


def test_post_cal_as_module(tmp_path):
    write_cal(tmp_path, SEARCH, [180e-9], 230e-9)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "lastune.post_cal"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "steps = 3" in done.stdout.splitlines()


@pytest.mark.parametrize("done_edges, stop, message", [
    ([], 230e-9, "done never rises"),
    ([180e-9], 210e-9, "less than 20 ns"),
    ([150e-9, 170e-9, 180e-9], 230e-9, "did not stay high"),
])
def test_post_cal_unsettled(tmp_path, monkeypatch, capsys, done_edges, stop, message):
    write_cal(tmp_path, SEARCH, done_edges, stop)
    status, values, error = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "pout_dbm" not in values
    assert message in error


@pytest.mark.parametrize("name, damaged", [
    ("i(vsup_drv)", "i(vsup_dr) "),
    ("l.xdut.xbal.lpri#branch", "l.xdut.xbal.lpr#branch "),
    ("v(xdut.drain_n)", "v(xdut.drainn) "),
])
def test_post_cal_missing_column(tmp_path, monkeypatch, capsys, name, damaged):
    write_cal(tmp_path, SEARCH, [180e-9], 230e-9)
    lines = (tmp_path / "cal.dat").read_text().splitlines()
    lines[0] = lines[0].replace(name, damaged)
    (tmp_path / "cal.dat").write_text("\n".join(lines) + "\n")
    status, values, error = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values
    assert f"no column {name}" in error


def test_post_cal_missing_file(tmp_path, monkeypatch, capsys):
    status, values, error = run_post(tmp_path, monkeypatch, capsys)
    assert status != 0 and not values
    assert "does not exist" in error
