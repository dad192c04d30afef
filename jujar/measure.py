"""Waveform measurements.

Waveforms are piecewise linear on uneven time points; integrals over them are exact.
"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The measurement could not be made; the caller must fail, never pass or skip."""


def read_columns(path, ncols=None):
    """Numbers of an ngspice `wrdata` file (or any whitespace table) as a 2-D float array.

    Raises MeasureError for a missing or empty file, a line that is not all numbers, a ragged
    table, or a value that is not finite.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a line of numbers: {line[:60]!r}") from None
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(row)} columns where earlier lines have {len(rows[0])}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    if ncols is not None and table.shape[1] != ncols:
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {ncols}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value that is not finite")
    return table


def _check_wave(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise MeasureError("a waveform needs equal-length time and value arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    return t, y


def _clip(t, y, t0, t1):
    """The piecewise-linear waveform on [t0, t1], with both edges interpolated."""
    if t1 <= t0:
        raise MeasureError(f"empty window [{t0:g}, {t1:g}]")
    # slack for a window ending at the last point
    slack = 1e-9 * max(abs(t[-1]), abs(t[0]), 1e-30)
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"window [{t0:g}, {t1:g}] lies outside the record [{t[0]:g}, {t[-1]:g}]")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    keep = np.concatenate(([True], np.diff(tt) > 0))
    return tt[keep], yy[keep]


def mean(t, y, t0, t1):
    """Time average of y over [t0, t1]: the exact integral of the piecewise-linear waveform."""
    t, y = _check_wave(t, y)
    tt, yy = _clip(t, y, t0, t1)
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def cycle_window(t_start, freq, cycles):
    """Edges of a window of whole cycles of a sine of frequency freq that starts at t_start."""
    if freq <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"a window needs a positive frequency and a whole number of cycles ({freq}, {cycles})")
    return t_start, t_start + cycles / freq


def cycle_mean(t, y, freq, t_start, cycles):
    """Mean of y over `cycles` whole cycles of freq from t_start (edges interpolated)."""
    t0, t1 = cycle_window(t_start, freq, cycles)
    return mean(t, y, t0, t1)


def harmonic(t, y, freq, t_start, cycles, order=1):
    """Complex amplitude of harmonic `order` of y over whole cycles: y ~ Re(c exp(j w t)).

    The integral of the piecewise-linear waveform against exp(-j w t) is exact per segment, so an
    uneven grid gives the same answer as an even one. |c| is the peak amplitude.
    """
    t, y = _check_wave(t, y)
    t0, t1 = cycle_window(t_start, freq, cycles)
    tt, yy = _clip(t, y, t0, t1)
    w = 2 * math.pi * freq * order
    a, b = tt[:-1], tt[1:]
    ya, yb = yy[:-1], yy[1:]
    h = b - a
    slope = (yb - ya) / h
    ea, eb = np.exp(-1j * w * a), np.exp(-1j * w * b)
    # each segment's integral, by parts
    integral = (ya * ea - yb * eb) / (1j * w) + slope * (eb - ea) / (w * w)
    return complex(2 * np.sum(integral) / (t1 - t0))


def first_harmonic(t, y, freq, t_start, cycles):
    """Peak amplitude of the first harmonic of y over whole cycles."""
    return abs(harmonic(t, y, freq, t_start, cycles, 1))


def settle_time(t, y, final, tol, t_from=0.0):
    """Time from t_from until y stays within tol * |final| of final to the end of the record.

    Raises MeasureError when the last point is outside the band (it never settled).
    """
    t, y = _check_wave(t, y)
    if tol <= 0 or final == 0:
        raise MeasureError("settling needs a positive tolerance and a non-zero final value")
    band = tol * abs(final)
    outside = np.abs(y - final) > band
    if outside[-1]:
        raise MeasureError(f"the record ends {y[-1]:g}, outside {final:g} +- {band:g}: it never settled")
    if not outside.any():
        return max(0.0, float(t[0] - t_from))
    last = int(np.nonzero(outside)[0][-1])
    # band entry after the last excursion
    y0, y1 = y[last] - final, y[last + 1] - final
    edge = band if y0 > 0 else -band
    frac = (y0 - edge) / (y0 - y1) if y0 != y1 else 1.0
    return float(t[last] + frac * (t[last + 1] - t[last]) - t_from)


def _log_crossing(f, g, level):
    """Frequencies where g crosses level, interpolated in log f, in increasing order."""
    out = []
    for i in range(len(f) - 1):
        a, b = g[i] - level, g[i + 1] - level
        if a == 0:
            out.append(float(f[i]))
        elif a * b < 0:
            x = a / (a - b)
            out.append(float(10 ** (math.log10(f[i]) + x * (math.log10(f[i + 1]) - math.log10(f[i])))))
    if g[-1] == level:
        out.append(float(f[-1]))
    return out


def _check_freq(f, values):
    f = np.asarray(f, dtype=float)
    values = np.asarray(values)
    if f.ndim != 1 or f.shape != values.shape or len(f) < 2:
        raise MeasureError("a frequency response needs equal-length arrays of two points or more")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a response holds a value that is not finite")
    return f, values


def loop_margins(f, loop):
    """Unity-gain frequency and phase margin of a complex loop gain L(f) (negative feedback
    already in L's sign convention: the loop is stable with margin PM when L = 1 at angle
    -180 + PM).

    The first crossing of |L| = 1 going down is the unity-gain frequency; the phase is unwrapped
    from the lowest frequency and interpolated in log f.
    """
    f, loop = _check_freq(f, loop)
    mag = 20 * np.log10(np.abs(loop))
    if mag[0] <= 0:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    crossings = _log_crossing(f, mag, 0.0)
    if not crossings:
        raise MeasureError("the loop gain never falls to 1 in the swept range")
    ugf = crossings[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # low-frequency phase near 0, not 360
    phase -= 360.0 * round(phase[0] / 360.0)
    at = float(np.interp(math.log10(ugf), np.log10(f), phase))
    return ugf, 180.0 + at


def band_corners(f, gain_db, f_mid):
    """Lower and upper -3 dB corners of a band-pass magnitude (dB) about its gain at f_mid.

    Raises MeasureError when either corner lies outside the swept range.
    """
    f, gain_db = _check_freq(f, gain_db)
    if not f[0] <= f_mid <= f[-1]:
        raise MeasureError(f"the mid-band frequency {f_mid:g} lies outside the sweep")
    ref = float(np.interp(math.log10(f_mid), np.log10(f), gain_db))
    below = f <= f_mid
    lo = _log_crossing(f[below], gain_db[below], ref - 3.0)
    hi = _log_crossing(f[~below], gain_db[~below], ref - 3.0)
    if not lo:
        raise MeasureError("no lower -3 dB corner in the sweep")
    if not hi:
        raise MeasureError("no upper -3 dB corner in the sweep")
    return lo[-1], hi[0]


def largest(values):
    """The largest of named values, as (name, value); the name says which one was worst."""
    if not values:
        raise MeasureError("nothing to pick the largest of")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


def smallest(values):
    """The smallest of named values, as (name, value)."""
    if not values:
        raise MeasureError("nothing to pick the smallest of")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


def double_injection(t_v, t_i):
    """Loop gain from Middlebrook's two injections at one break point: T = (Tv Ti - 1)/(Tv + Ti + 2).

    t_v = -v_return / v_forward with a series voltage source at the break (the returned side is
    the one the loop drives, the forward side the one that feeds the loop); t_i = -i_return /
    i_forward with a current injected into the joined node. Exact for any source and load
    impedance at the break.
    """
    t_v = np.asarray(t_v, dtype=complex)
    t_i = np.asarray(t_i, dtype=complex)
    denominator = t_v + t_i + 2
    if np.any(denominator == 0):
        raise MeasureError("the two injections give no loop gain (Tv + Ti + 2 = 0)")
    return (t_v * t_i - 1) / denominator


def decay_time(t, y, t_step, final=None, depth=6):
    """Slow time constant seen after a small step at t_step.

    The excursion |y - final| is followed from its largest value down through the levels
    peak / e^k, k = 1 ... depth. Over each span of two e-folds, from peak / e^k to peak / e^(k+2),
    the local time constant is half the time taken; the largest of them is returned, so a fast
    part does not hide a slower tail: with depth 6, a tail of a tenth of the fast part at the
    peak is found, one of a hundredth is not. Levels the record does not reach are left out.
    final defaults to the last value.

    Raises MeasureError when the step moved nothing or the excursion has not fallen to 1/e^3 of
    its peak by the end of the record.
    """
    t, y = _check_wave(t, y)
    after = t >= t_step
    if after.sum() < 3:
        raise MeasureError("no record after the step")
    ta, ya = t[after], y[after]
    final = ya[-1] if final is None else final
    dev = np.abs(ya - final)
    peak_at = int(np.argmax(dev))
    peak = dev[peak_at]
    if peak == 0:
        raise MeasureError("the step moved nothing")

    def last_above(level):
        """Time of the last fall through level, or None where the record ends above it."""
        above = np.nonzero(dev > level)[0]
        last = int(above[-1])
        if last >= len(ta) - 2:
            return None
        d0, d1 = dev[last], dev[last + 1]
        frac = (d0 - level) / (d0 - d1) if d0 != d1 else 0.0
        return ta[last] + frac * (ta[last + 1] - ta[last])

    crossings = [last_above(peak / math.e ** k) for k in range(1, depth + 1)]
    if crossings[2] is None:
        raise MeasureError("the excursion has not decayed to 1/e^3 by the end of the record")
    local = [(crossings[k + 2] - crossings[k]) / 2 for k in range(depth - 2)
             if crossings[k + 2] is not None]
    return float(max(local))
