"""Figures taken from ngspice wrdata files: loop gain, bandwidth, settling, noise."""

import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into (scale, [vector, ...]).

    wrdata writes the scale before every vector, and real and imaginary parts
    side by side for complex data, so both layouts are recognised by width.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row: {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: empty")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: ragged rows")
    data = np.array(rows)
    if width == 2 * columns:
        scale = data[:, 0]
        vectors = [data[:, 2 * k + 1] for k in range(columns)]
    elif width == 3 * columns:
        scale = data[:, 0]
        vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    else:
        raise MeasureError(f"{path}: {width} columns for {columns} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale is not increasing")
    return scale, vectors


def loop_gain(tv, ti):
    """Middlebrook's combination of the voltage and current injection ratios."""
    tv = np.asarray(tv)
    ti = np.asarray(ti)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain_from_probe(v_driver, v_load, i_probe):
    """Loop gain from the two runs of a probe at one break point.

    v_driver and v_load are the break's two node voltages under voltage
    injection; i_probe is the current that flows from the load side into the
    probe source under unit current injection into the driver side.
    """
    tv = -np.asarray(v_driver) / np.asarray(v_load)
    i_load = -np.asarray(i_probe)
    ti = (1 - i_load) / i_load
    return loop_gain(tv, ti)


def crossing(freq, magnitude, level):
    """First frequency where magnitude falls through level, by log interpolation."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("no fall through the level inside the sweep")
    k = below[0]
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    y = math.log10(level)
    return 10 ** (x0 + (y - y0) * (x1 - x0) / (y1 - y0))


def gain_window(level, gain_db, floor_db):
    """Widest span of level over which gain_db stays at or above floor_db.

    Each edge is interpolated, linear in dB, between the last point inside and
    the first outside; a span that reaches the end of the sweep ends there.
    """
    level = np.asarray(level, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if level.ndim != 1 or len(level) < 2 or gain_db.shape != level.shape:
        raise MeasureError("the gain and its levels do not pair up")
    if not np.all(np.isfinite(level)) or not np.all(np.isfinite(gain_db)):
        raise MeasureError("non-finite gain or level")
    if np.any(np.diff(level) <= 0):
        raise MeasureError("levels are not increasing")
    holding = gain_db >= floor_db
    if not np.any(holding):
        raise MeasureError(f"the gain never reaches {floor_db:g} dB")

    def edge(inside, outside):
        fraction = (floor_db - gain_db[inside]) / (gain_db[outside] - gain_db[inside])
        return level[inside] + fraction * (level[outside] - level[inside])

    steps = np.diff(np.concatenate(([0], holding.astype(int), [0])))
    windows = []
    for start, end in zip(np.nonzero(steps == 1)[0], np.nonzero(steps == -1)[0] - 1):
        low = edge(start, start - 1) if start > 0 else level[0]
        high = edge(end, end + 1) if end < len(level) - 1 else level[-1]
        windows.append((high - low, low, high))
    _, low, high = max(windows)
    return low, high


def phase_margin(freq, gain):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain."""
    gain = np.asarray(gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the start of the sweep")
    unity = crossing(freq, magnitude, 1.0)
    phase = np.unwrap(np.angle(gain))
    phase_at_unity = np.interp(math.log10(unity), np.log10(freq), phase)
    margin = 180 + math.degrees(phase_at_unity)
    return unity, margin


def bandwidth(freq, response):
    """-3 dB frequency against the response at the first point of the sweep."""
    magnitude = np.abs(np.asarray(response))
    if magnitude[0] <= 0:
        raise MeasureError("zero response at the start of the sweep")
    return crossing(freq, magnitude / magnitude[0], 10 ** (-3 / 20))


def phase_lag(freq, response, degrees):
    """First frequency at which the response lags its first point by degrees, by log interpolation."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if np.abs(response[0]) == 0:
        raise MeasureError("zero response at the start of the sweep")
    lag = -np.degrees(np.unwrap(np.angle(response / response[0])))
    beyond = np.nonzero(lag >= degrees)[0]
    if len(beyond) == 0 or beyond[0] == 0:
        raise MeasureError(f"the response never lags {degrees:g} deg inside the sweep")
    k = beyond[0]
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    return 10 ** (x0 + (degrees - lag[k - 1]) * (x1 - x0) / (lag[k] - lag[k - 1]))


def settling_time(time, value, t_step, start, final, tolerance=0.01, absolute=None):
    """Time after t_step from which value stays within a band around final.

    The band is tolerance times the step's size, or the absolute band where one is given.
    The entry into the band is interpolated between the last sample outside it and the next.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    size = abs(final - start)
    if absolute is None and size == 0:
        raise MeasureError("a step of zero size")
    after = time >= t_step
    if not np.any(after):
        raise MeasureError("no samples after the step")
    band = tolerance * size if absolute is None else absolute
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the response has not settled by the end of the run")
    edge = final + band if value[last] > final else final - band
    fraction = (value[last] - edge) / (value[last] - value[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - t_step


def rise_time(time, value, level):
    """First time at which value reaches level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    reached = np.nonzero(value >= level)[0]
    if len(reached) == 0:
        raise MeasureError(f"never reaches {level:g}")
    k = reached[0]
    if k == 0:
        raise MeasureError(f"already at {level:g} at the start")
    return time[k - 1] + (level - value[k - 1]) * (time[k] - time[k - 1]) / (value[k] - value[k - 1])


def rms_noise(freq, density, low, high):
    """rms of a noise density (per root hertz) integrated from low to high."""
    freq = np.asarray(freq, dtype=float)
    density = np.abs(np.asarray(density, dtype=float))
    # the sweep's end points carry rounding from its log steps
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise MeasureError("the noise sweep does not span the band")
    low, high = max(low, freq[0]), min(high, freq[-1])
    grid = np.logspace(math.log10(low), math.log10(high), 2000)
    power = np.interp(np.log10(grid), np.log10(freq), density ** 2)
    return math.sqrt(np.trapezoid(power, grid))


def mean_after(time, value, start):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError("too few samples in the averaging window")
    return np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0])
