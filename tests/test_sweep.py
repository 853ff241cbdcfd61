# ---------------------------------------------------------------------------
# test_sweep.py   optima of the code sweep from synthetic figures
# ---------------------------------------------------------------------------

import math

import pytest

from lastune import sweep
from lastune.measure import MeasureError


def synthetic(pae_peak, det_peak):
    """Per-code figures with single peaks of unequal height."""
    return {code: {"pae_pct": 50 - 2 * (code - pae_peak) ** 2,
                   "det_v":   0.6 - 0.01 * abs(code - det_peak)}
            for code in sweep.CODES}


# ---------------------------------------------------------------------------
# Arg-max picking
# ---------------------------------------------------------------------------

def test_det_above_pae():
    best = sweep.optima(synthetic(pae_peak=6, det_peak=9))
    assert (best["pae_code"], best["det_code"]) == (6, 9)
    assert best["distance"] == 3
    assert not best["within_one"]


def test_det_below_pae():
    best = sweep.optima(synthetic(pae_peak=10, det_peak=9))
    assert (best["pae_code"], best["det_code"]) == (10, 9)
    assert best["distance"] == 1
    assert best["within_one"]


def test_peaks_at_the_ends():
    best = sweep.optima(synthetic(pae_peak=15, det_peak=0))
    assert (best["pae_code"], best["det_code"], best["distance"]) == (15, 0, 15)


# ---------------------------------------------------------------------------
# Incomplete sweeps
# ---------------------------------------------------------------------------

def test_missing_code_fails():
    rows = synthetic(pae_peak=8, det_peak=8)
    del rows[5]
    with pytest.raises(MeasureError, match="codes 5$"):
        sweep.optima(rows)


def test_nan_figure_fails():
    rows = synthetic(pae_peak=8, det_peak=8)
    rows[3]["det_v"] = math.nan
    with pytest.raises(MeasureError, match="code 3"):
        sweep.optima(rows)
