# ---------------------------------------------------------------------------
# test_stress.py   device enumeration and peak ratio of the stress check
# ---------------------------------------------------------------------------

import csv
from pathlib import Path

import pytest

from lastune import stress
from lastune.stress import Device, StressError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "stress_tiny"


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.temp 27\n.param vdd=1.2\n.param lspread=1.0\n")
    return path


def build(header, tmp_path, deck=CASE / "deck.sp"):
    return stress.build(deck, header, CASE / "cells.spice", ROOT, tmp_path)


# ---------------------------------------------------------------------------
# Enumeration
# ---------------------------------------------------------------------------

def test_devices_and_hierarchical_nodes(header, tmp_path):
    _, devices, _ = build(header, tmp_path)
    found = {device.path: (device.cell, device.nodes) for device in devices}
    assert found == {
        "xtop.xleaf_p.xm1": ("sg13_lv_nmos", {"d": "vdd", "g": "in", "s": "xtop.xleaf_p.mid", "b": "0"}),
        "xtop.xleaf_p.xm2": ("sg13_hv_nmos", {"d": "xtop.xleaf_p.mid", "g": "vbias", "s": "0", "b": "0"}),
        "xtop.xleaf_p.xc1": ("cap_cmim", {"plus": "vdd", "minus": "0"}),
        "xtop.xleaf_n.xm1": ("sg13_lv_nmos", {"d": "drain_n", "g": "in", "s": "xtop.xleaf_n.mid", "b": "0"}),
        "xtop.xleaf_n.xm2": ("sg13_hv_nmos", {"d": "xtop.xleaf_n.mid", "g": "vbias", "s": "0", "b": "0"}),
        "xtop.xleaf_n.xc1": ("cap_cmim", {"plus": "drain_n", "minus": "0"}),
        "xtop.xms": ("sg13_lv_pmos", {"d": "vdd", "g": "drain_n", "s": "0", "b": "0"}),
    }


def test_run_deck(header, tmp_path):
    text, _, found = build(header, tmp_path)
    lines = text.splitlines()
    assert lines[0] == "tiny stress bench"
    assert ".param vdd=1.2" in lines and ".param half={vdd / 2}" in lines
    assert not any("cornerMOSlv" in line for line in lines)
    assert any(line.startswith(".subckt tiny_top") for line in lines)
    assert "set num_threads=1" in lines

    assert ("vbias", "xtop.xleaf_p.mid") in found
    assert ("0", "vdd") in found
    assert all(one != other for one, other in found)
    assert sum(line.startswith("let peak_") for line in lines) == len(found)
    tran = lines.index("tran 1p 1n")
    assert lines[tran - 1].startswith("save ") and lines[tran + 1].startswith("let peak_1 ")
    assert 'v("xtop.xleaf_p.mid")' in text


@pytest.mark.parametrize("change, message", [
    ("XTOP vdd drain_n in 0 tiny_missing", "defined nowhere"),
    ("XTOP vdd drain_n in tiny_top", "gives tiny_top 3 nodes, not 4"),
    ("m1 vdd in 0 0 sg13g2_lv_nmos_psp", "MOS outside the kit"),
    ("tran 1p 2n", "2 tran commands"),
])
def test_bad_decks(header, tmp_path, change, message):
    text = (CASE / "deck.sp").read_text()
    anchor = "tran 1p 1n" if change.startswith("tran") else "XTOP vdd drain_n in 0 tiny_top"
    deck = tmp_path / "deck.sp"
    deck.write_text(text.replace(anchor, f"{anchor}\n{change}" if change.startswith("tran") else change))
    (tmp_path / "tiny_top.spice").write_text((CASE / "tiny_top.spice").read_text())
    with pytest.raises(StressError, match=message):
        build(header, tmp_path, deck)


# ---------------------------------------------------------------------------
# Worst pair
# ---------------------------------------------------------------------------

LV = Device("xa", "sg13_lv_nmos", {"d": "n1", "g": "n2", "s": "0", "b": "0"})
HV = Device("xb", "sg13_hv_nmos", {"d": "n3", "g": "n2", "s": "n1", "b": "0"})


PEAKS = {("0", "n1"): 1.2, ("0", "n2"): 1.0, ("n1", "n2"): 0.6, ("0", "n3"): 2.8, ("n2", "n3"): 2.0, ("n1", "n3"): 1.7}


@pytest.mark.parametrize("devices", [[LV, HV], [HV, LV]])
@pytest.mark.parametrize("change, expected, ratio", [
    ({}, ("xb", ("d", "b")), 2.8 / 3.0),
    ({("0", "n1"): 1.5}, ("xa", ("d", "s")), 1.5 / 1.6),
    ({("0", "n2"): 1.55}, ("xa", ("g", "s")), 1.55 / 1.6),
    ({("n1", "n3"): 2.9}, ("xb", ("d", "s")), 2.9 / 3.0),
])
def test_worst_is_highest_ratio(devices, change, expected, ratio):
    found, device, pair, peak, rating = stress.worst(devices, PEAKS | change)
    assert (device.path, pair) == expected
    assert found == pytest.approx(ratio)
    assert peak / rating == pytest.approx(ratio)


def test_no_rated_device():
    with pytest.raises(StressError, match="no rated kit device"):
        stress.worst([], {})


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def test_peaks_from_ngspice(tmp_path):
    found = {("0", "a"): "peak_1", ("a", "b"): "peak_2"}
    control = stress.control_with_measures(["tran 10p 2n"], ["a", "b"], found)
    deck = ["divider", "va a 0 sin(0 1 1e9)", "r1 a b 1k", "r2 b 0 3k", ".control", *control, ".endc", ".end"]
    values = stress.peaks(stress.simulate_all([("\n".join(deck), tmp_path)])[0], found)
    assert values[("0", "a")] == pytest.approx(1.0, abs=2e-3)
    assert values[("a", "b")] == pytest.approx(0.25, abs=1e-3)


def test_ngspice_error_fails(tmp_path):
    deck = ["broken", "x1 a 0 nowhere", ".control", "tran 10p 1n", ".endc", ".end"]
    with pytest.raises(StressError, match="ngspice failed"):
        stress.simulate_all([("\n".join(deck), tmp_path)])[0]


def test_missing_or_garbled_peak():
    found = {("0", "a"): "peak_1", ("a", "b"): "peak_2"}
    with pytest.raises(StressError, match="printed no peak_2"):
        stress.peaks("peak_1 = 1.0e+00\n", found)
    with pytest.raises(StressError, match="not a number"):
        stress.peaks("peak_1 = 1.0e+00\npeak_2 = nan?\n", found)
    with pytest.raises(StressError, match="not a number"):
        stress.peaks("peak_1 = nan\npeak_2 = 1.0e+00\n", found)


# ---------------------------------------------------------------------------
# Several decks
# ---------------------------------------------------------------------------

CAP_A = Device("xc_a", "cap_cmim", {"plus": "n1", "minus": "0"})
CAP_B = Device("xc_b", "cap_cmim", {"plus": "n1", "minus": "n2"})


@pytest.mark.parametrize("swap", [False, True])
def test_merged_keeps_each_pairs_worst_deck(swap):
    runs = [("search.sp", [CAP_A, CAP_B], {("0", "n1"): 6.0, ("n1", "n2"): 2.0}),
            ("stop.sp", [CAP_A, CAP_B], {("0", "n1"): 4.5, ("n1", "n2"): 3.0})]
    rows = stress.merged(runs[::-1] if swap else runs)
    found = {row[1].path: (row[0], row[3], row[5]) for row in rows}
    assert found == {"xc_a": (pytest.approx(0.4), 6.0, "search.sp"), "xc_b": (pytest.approx(0.2), 3.0, "stop.sp")}


def test_merged_device_in_one_deck_only():
    rows = stress.merged([("search.sp", [CAP_A], {("0", "n1"): 3.0}),
                          ("stop.sp", [CAP_A, CAP_B], {("0", "n1"): 1.5, ("n1", "n2"): 4.5})])
    assert sorted((row[1].path, row[3], row[5]) for row in rows) == [("xc_a", 3.0, "search.sp"),
                                                                       ("xc_b", 4.5, "stop.sp")]


def test_merged_device_without_peak_fails():
    with pytest.raises(StressError, match="xc_b has no peak across n1 and n2"):
        stress.merged([("search.sp", [CAP_A, CAP_B], {("0", "n1"): 3.0, ("n1", "n2"): 1.0}),
                       ("stop.sp", [CAP_A, CAP_B], {("0", "n1"): 3.0})])


def test_merged_cell_differs_between_decks():
    other = Device("xc_a", "sg13_lv_nmos", {"d": "n1", "g": "n1", "s": "0", "b": "0"})
    with pytest.raises(StressError, match="xc_a is a cap_cmim in search.sp and a sg13_lv_nmos in stop.sp"):
        stress.merged([("search.sp", [CAP_A], {("0", "n1"): 3.0}), ("stop.sp", [other], {("0", "n1"): 3.0})])


def test_merged_nothing_rated():
    with pytest.raises(StressError, match="no rated kit device"):
        stress.merged([("search.sp", [], {}), ("stop.sp", [], {})])


# Stand-in capacitors, so that the whole command runs without the kit
STAND_IN_CELLS = """* stand-in cells of the several-deck test
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus 1f
.ends cap_cmim
.subckt tiny_caps drive half
xc1 drive 0 cap_cmim
xc2 drive half cap_cmim
.ends tiny_caps
"""


def stand_in_deck(title, amplitude, lower):
    return "\n".join([title, "xdut drive half tiny_caps", f"vdrive drive 0 sin(0 {amplitude} 1g)",
                      "rupper drive half 1k", f"rlower half 0 {lower}", ".control", "tran 5p 2n", ".endc", ".end", ""])


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* stand-in corner\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(STAND_IN_CELLS)
    # xc1 peaks at 6 V in search.sp, xc2 at 0.9 * 4 = 3.6 V in stop.sp
    (tmp_path / "search.sp").write_text(stand_in_deck("search stand-in", 6.0, "1k"))
    (tmp_path / "stop.sp").write_text(stand_in_deck("stop stand-in", 4.0, "111.1"))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    (tmp_path / "run").mkdir()
    return tmp_path


@pytest.mark.parametrize("decks", [["search.sp", "stop.sp"], ["stop.sp", "search.sp"]])
def test_command_over_two_decks(stand_in, capsys, decks):
    assert stress.main(decks) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "rating_ratio = 0.4000"
    assert printed[1] == "rated_devices = 2"
    assert printed[2].startswith("worst is xdut.xc1 (cap_cmim)") and printed[2].endswith("in search.sp")
    assert any(line.startswith("worst of stop.sp is xdut.xc1") and "ratio 0.2667" in line for line in printed)

    with open(stand_in / "run" / "stress.csv", newline="") as file:
        rows = list(csv.DictReader(file))
    assert [(row["device"], row["pair"], row["ratio"], row["deck"]) for row in rows] == [
        ("xdut.xc1", "v(plus,minus)", "0.4000", "search.sp"), ("xdut.xc2", "v(plus,minus)", "0.2400", "stop.sp")]
    assert (stand_in / "run" / "search" / "run.log").is_file()
    assert (stand_in / "run" / "stop" / "run.log").is_file()


def test_command_fails_on_one_bad_deck(stand_in, capsys):
    text = (stand_in / "stop.sp").read_text().replace("rlower", "x9 a 0 nowhere\nrlower")
    (stand_in / "stop.sp").write_text(text)
    assert stress.main(["search.sp", "stop.sp"]) == 1
    error = capsys.readouterr().err
    assert "stress failed" in error and "nowhere" in error
    assert not (stand_in / "run" / "stress.csv").exists()


def test_command_fails_when_ngspice_fails(stand_in, capsys):
    text = (stand_in / "stop.sp").read_text().replace("tran 5p 2n", "tran 5p 2n\nprint v(nowhere)")
    (stand_in / "stop.sp").write_text(text)
    assert stress.main(["search.sp", "stop.sp"]) == 1
    error = capsys.readouterr().err
    assert "ngspice failed" in error and "run/stop/run.log" in error and "run/search" not in error
    assert not (stand_in / "run" / "stress.csv").exists()


def test_command_within_one_instance(stand_in, capsys):
    assert stress.main(["--within", "xdut.xc2", "search.sp", "stop.sp"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "rating_ratio = 0.2400"
    assert printed[1] == "rated_devices = 1"
    assert printed[2].startswith("worst is xdut.xc2 (cap_cmim)") and printed[2].endswith("in stop.sp")


@pytest.mark.parametrize("arguments, message", [
    ([], "usage"),
    (["--within"], "needs an instance path"),
    (["--within", "xdut"], "usage"),
    (["--within", "xdut.xc", "search.sp"], "no kit device under xdut.xc"),
    (["search.sp", "missing.sp"], "missing.sp does not exist"),
    (["search.sp", "search.sp"], "share a name"),
])
def test_command_arguments(stand_in, capsys, arguments, message):
    assert stress.main(arguments) == 1
    assert message in capsys.readouterr().err
