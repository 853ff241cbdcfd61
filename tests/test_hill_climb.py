# ---------------------------------------------------------------------------
# test_hill_climb.py   search logic bench in Icarus
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
SOURCES = [ROOT / "rtl" / "hill_climb_tb.sv", ROOT / "rtl" / "hill_climb.sv"]
IMAGE = BUILD / "hill_climb_tb.vvp"

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
CASE = re.compile(r"^(PASS|FAIL)  (\S.*?)(?:\s{2,}|$)")
REQUIRED = ["monotone falling", "monotone rising", "peak at 3", "peak at 8", "peak at 12", "flat",
            "en falls in mid-climb", "rf_on falls in mid-climb", "reset in mid-climb",
            "unknown outputs in the run"]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, so the search logic bench cannot run"
    return path


@pytest.fixture(scope="module")
def bench():
    BUILD.mkdir(parents=True, exist_ok=True)
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "hill_climb_tb", "-o", str(IMAGE),
                            *map(str, SOURCES)], cwd=ROOT, capture_output=True, text=True)
    run = None
    if build.returncode == 0:
        run = subprocess.run([tool("vvp"), "-n", str(IMAGE)], cwd=ROOT, capture_output=True, text=True)
    return build, run


def test_bench_builds_without_warnings(bench):
    build, _ = bench
    assert build.returncode == 0, build.stderr
    assert build.stdout.strip() == "" and build.stderr.strip() == "", build.stdout + build.stderr


def test_every_case_passes(bench):
    _, run = bench
    assert run is not None, "the bench did not build"
    assert run.returncode == 0, f"vvp exited with {run.returncode}\n{run.stdout}\n{run.stderr}"

    lines = [line for line in run.stdout.splitlines() if "$finish called" not in line]
    closing = SUMMARY.match(lines[-1]) if lines else None
    assert closing, f"the output does not end with its summary line\n{run.stdout}"
    passed, failed = (int(count) for count in closing.groups())

    cases = [CASE.match(line) for line in lines if CASE.match(line)]
    failures = [match.string for match in cases if match.group(1) == "FAIL"]
    assert not failures, "\n".join(failures)
    assert failed == 0 and passed == len(cases) > 0, run.stdout


def test_required_cases_ran(bench):
    _, run = bench
    assert run is not None, "the bench did not build"
    names = {match.group(2) for match in map(CASE.match, run.stdout.splitlines()) if match}
    missing = [name for name in REQUIRED if name not in names]
    assert not missing, f"cases missing from the bench: {', '.join(missing)}"
