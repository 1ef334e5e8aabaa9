import math

import numpy as np
from scipy.integrate import trapezoid


class MeasureError(Exception):
    pass


def read_record(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    wanted = ["time"] + list(names)
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a row that is not numbers")
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name: table[:, header.index(name)] for name in wanted}
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path} goes back in time")
    return columns


def rising_crossings(time, signal, start, stop):
    """Times at which the signal rises through zero within [start, stop], interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    s = signal[inside]
    edges = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[edges] - s[edges]*(t[edges + 1] - t[edges])/(s[edges + 1] - s[edges])


def frequency(time, signal, start, stop, least_periods=5):
    """Frequency from the first and last rising zero crossing within [start, stop]."""
    edges = rising_crossings(time, signal, start, stop)
    if len(edges) < least_periods + 1:
        raise MeasureError(f"{len(edges)} rising crossings between {start:.4g} and {stop:.4g} s,"
                           f" fewer than {least_periods + 1}")
    return (len(edges) - 1)/(edges[-1] - edges[0]), edges[0], edges[-1]


def fundamental(time, signal, freq, start, stop):
    """Complex amplitude X of the fundamental, so that the signal is about Re(X exp(j w t)).

    Its real part is the in-phase (cosine) part and its imaginary part the negative of the
    quadrature (sine) part. The window should hold a whole number of periods."""
    if not freq > 0 or not stop > start:
        raise MeasureError("the fundamental needs a positive frequency and a window")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16:
        raise MeasureError("fewer than 16 points in the window of the fundamental")
    t = time[inside]
    s = signal[inside]
    w = 2*math.pi*freq
    span = t[-1] - t[0]
    in_phase = 2*trapezoid(s*np.cos(w*t), t)/span
    quadrature = 2*trapezoid(s*np.sin(w*t), t)/span
    return complex(in_phase, -quadrature)


def worst(values):
    """Index and value of the entry of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value to pick the worst from is not finite")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])
