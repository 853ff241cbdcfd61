# ---------------------------------------------------------------------------
# measure.py   tones, power and efficiency from ngspice waveforms
# ---------------------------------------------------------------------------

import math
import warnings

import numpy as np

POINTS_PER_PERIOD = 256
LEAST_POINTS_PER_PERIOD = 16


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading wrdata files
# ---------------------------------------------------------------------------

def read_wrdata(path):
    with open(path) as file:
        header = file.readline()
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                table = np.loadtxt(file, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: garbled data ({error})") from None
    names = [name.lower() for name in header.split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line names no time column (set wr_vecnames and wr_singlescale)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name repeats in the header")
    if not table.size:
        raise MeasureError(f"{path}: the header is followed by no data")
    if table.shape[1] != len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns of data where the header names {len(names)}")
    return {name: table[:, column] for column, name in enumerate(names)}


# ---------------------------------------------------------------------------
# Window and resampling
# ---------------------------------------------------------------------------

def window(t, f0, periods):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("the record holds fewer than two time points")
    if np.isnan(t).any():
        raise MeasureError("the time column holds NaN")
    if (np.diff(t) < 0).any():
        raise MeasureError(f"time is not monotonic (it falls at {t[1:][np.diff(t) < 0][0]:.6g} s)")
    stop = t[-1]
    start = stop - periods / f0
    if start < t[0]:
        raise MeasureError(f"the record lasts {(stop - t[0]) * 1e9:.4g} ns, shorter than the "
                           f"{periods} periods ({periods / f0 * 1e9:.4g} ns) of the window")
    return start, stop


def resample(t, x, f0, periods):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape:
        raise MeasureError(f"the waveform has {x.size} points and its time {t.size}")
    start, stop = window(t, f0, periods)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < LEAST_POINTS_PER_PERIOD * periods:
        raise MeasureError(f"only {inside.sum() / periods:.1f} points a period in the window, "
                           f"fewer than {LEAST_POINTS_PER_PERIOD}")
    first = max(np.argmax(inside) - 2, 0)
    t, x = t[first:], x[first:]
    if np.isnan(x).any():
        raise MeasureError("the waveform holds NaN inside the window")

    # Printed times can repeat once ngspice's steps are finer than the digits,
    # so keep the last sample of each time before interpolating.
    last = np.append(np.diff(t) > 0, True)
    count = POINTS_PER_PERIOD * periods
    grid = start + np.arange(count) * (stop - start) / count
    return grid, hermite(grid, t[last], x[last])


def hermite(grid, t, x):
    """Cubic Hermite interpolation with slopes from the samples.

    Straight lines between ngspice's points lose 0.1 dB of fundamental and
    0.45 dB of second harmonic at 16 points a period, against 0.04 dB here.
    """
    slope = np.gradient(x, t)
    index = np.clip(np.searchsorted(t, grid, side="right") - 1, 0, len(t) - 2)
    step = t[index + 1] - t[index]
    s = (grid - t[index]) / step
    return ((2 * s**3 - 3 * s**2 + 1) * x[index] + (s**3 - 2 * s**2 + s) * step * slope[index]
            + (-2 * s**3 + 3 * s**2) * x[index + 1] + (s**3 - s**2) * step * slope[index + 1])


# ---------------------------------------------------------------------------
# Tones
# ---------------------------------------------------------------------------

def tone(t, x, f0, periods, k=1):
    """Complex amplitude A of harmonic k, with x = Re(A exp(j 2 pi k f0 t)) from the window's start."""
    if k >= POINTS_PER_PERIOD // 2:
        raise MeasureError(f"harmonic {k} is beyond the resampled band")
    _, samples = resample(t, x, f0, periods)
    spectrum = np.fft.rfft(samples) / len(samples)
    return spectrum[0] if k == 0 else 2 * spectrum[k * periods]


def mean(t, x, f0, periods):
    return tone(t, x, f0, periods, k=0).real


# ---------------------------------------------------------------------------
# Power and efficiency
# ---------------------------------------------------------------------------

def pout_w(t, i_load, f0, periods, r_load):
    current = tone(t, i_load, f0, periods, k=1)
    return 0.5 * abs(current) ** 2 * r_load


def h2_dbc(t, i_load, f0, periods):
    fundamental = abs(tone(t, i_load, f0, periods, k=1))
    second = abs(tone(t, i_load, f0, periods, k=2))
    if fundamental == 0:
        raise MeasureError("the load current has no fundamental")
    return 20 * math.log10(max(second, 1e-30) / fundamental)


def pdc_w(t, vdd, drawn, f0, periods):
    return sum(vdd * mean(t, current, f0, periods) for current in drawn)


def pin_w(t, v_pin, i_into_pin, f0, periods):
    return mean(t, np.asarray(v_pin) * np.asarray(i_into_pin), f0, periods)


def pae(pout, pin, pdc):
    if pdc <= 0:
        raise MeasureError(f"the supply power is {pdc:.4g} W, not positive (check the sign of the supply currents)")
    return (pout - pin) / pdc


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"{watts:.4g} W has no value in dBm")
    return 10 * math.log10(watts / 1e-3)
