import math

import numpy as np


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


def _vectors(*arrays, minimum=2):
    out = []
    for array in arrays:
        values = np.asarray(array, dtype=float)
        if values.ndim != 1:
            raise MeasureError("expected a one-dimensional vector")
        if values.size < minimum:
            raise MeasureError(f"need at least {minimum} points, got {values.size}")
        if not np.all(np.isfinite(values)):
            raise MeasureError("vector holds a value that is not finite")
        out.append(values)
    if len({v.size for v in out}) != 1:
        raise MeasureError("vectors differ in length")
    return out


# TEMPERATURE COEFFICIENT

def box_tc_ppm(temperatures, values):
    """Box-method TC: (max - min) / (mean * temperature span), in ppm/C."""
    temperatures, values = _vectors(temperatures, values)
    span = temperatures.max() - temperatures.min()
    if span <= 0:
        raise MeasureError("temperatures span no range")
    mean = values.mean()
    if mean <= 0:
        raise MeasureError("mean value is not positive")
    return float((values.max() - values.min()) / (mean * span) * 1e6)


def box_tilt(temperatures, values):
    """The slope whose removal leaves the least box height, max - min of values - slope * T.

    The height is convex and piecewise linear in the slope, with its corners at the slopes between
    pairs of points, so the least is found among those. A flat least gives the middle of its range.
    """
    temperatures, values = _vectors(temperatures, values)
    first, second = np.triu_indices(temperatures.size, 1)
    apart = temperatures[first] != temperatures[second]
    if not apart.any():
        raise MeasureError("temperatures span no range")
    slopes = (values[first] - values[second])[apart] / (temperatures[first] - temperatures[second])[apart]
    residue = values[None, :] - slopes[:, None] * temperatures[None, :]
    height = residue.max(axis=1) - residue.min(axis=1)
    least = np.isclose(height, height.min(), rtol=1e-9, atol=0.0)
    return float((slopes[least].min() + slopes[least].max()) / 2)


def best_code(tc_by_code):
    """Code with the lowest TC; the lower code wins a tie."""
    if not tc_by_code:
        raise MeasureError("no codes")
    for code, tc in tc_by_code.items():
        if not math.isfinite(tc) or tc < 0:
            raise MeasureError(f"code {code} has TC {tc}")
    code = min(sorted(tc_by_code), key=lambda c: tc_by_code[c])
    return code, tc_by_code[code]


def slope_per_kelvin(temperatures, values):
    """Least-squares slope of value against temperature."""
    temperatures, values = _vectors(temperatures, values)
    if temperatures.max() == temperatures.min():
        raise MeasureError("temperatures span no range")
    return float(np.polyfit(temperatures, values, 1)[0])


# TIME-DOMAIN FIGURES

def settle_time(times, values, tolerance=0.01, final=None):
    """Time after which the value stays within tolerance of its final value.

    The final value defaults to the last sample. The crossing into the band is
    interpolated between the last sample outside it and the first inside it.
    """
    times, values = _vectors(times, values)
    if np.any(np.diff(times) < 0):
        raise MeasureError("time is not monotonic")
    if final is None:
        final = values[-1]
    band = abs(final) * tolerance
    if band <= 0:
        raise MeasureError("final value is zero, so a relative band is empty")
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise MeasureError("the value is outside the band at the end of the run")
    if not outside.any():
        return float(times[0])
    last = int(np.flatnonzero(outside)[-1])
    t0, t1 = times[last], times[last + 1]
    d0 = abs(values[last] - final) - band
    d1 = abs(values[last + 1] - final) - band
    if d0 == d1:
        return float(t1)
    return float(t0 + (t1 - t0) * d0 / (d0 - d1))


def value_at(times, values, when):
    """Value at a time, linearly interpolated; the time must lie inside the run."""
    times, values = _vectors(times, values)
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when} lies outside the run")
    return float(np.interp(when, times, values))


def peak_deviation(times, values, start, stop, reference=None):
    """Largest |value - reference| from start to stop.

    The reference defaults to the value at start.
    """
    times, values = _vectors(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the run")
    if reference is None:
        reference = value_at(times, values, start)
    inside = (times >= start) & (times <= stop)
    window = np.concatenate(([reference], values[inside],
                             [value_at(times, values, stop)]))
    return float(np.max(np.abs(window - reference)))


def edge_kick(times, values, edge, window, lead):
    """Largest |value - value at edge - lead| from edge - lead to edge + window."""
    if lead <= 0 or window <= 0:
        raise MeasureError("lead and window must be positive")
    before = value_at(times, values, edge - lead)
    return peak_deviation(times, values, edge - lead, edge + window, before)


def step_overshoot(times, values, edge, lead):
    """Largest excursion after an edge outside the span from the value before it to the final value.

    A step that moves straight to its new value gives zero; a kick either way past the
    old or the new value counts. The final value is the last sample.
    """
    times, values = _vectors(times, values)
    before = value_at(times, values, edge - lead)
    final = values[-1]
    after = values[times >= edge]
    if after.size == 0:
        raise MeasureError(f"no sample after the edge at {edge}")
    low, high = min(before, final), max(before, final)
    return float(max(0.0, after.max() - high, low - after.min()))


def worst_figure(figures):
    """Name and value of the largest figure; the first name wins a tie."""
    if not figures:
        raise MeasureError("no figures")
    for name, value in figures.items():
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{name} is {value}")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# NGSPICE OUTPUT

def read_wrdata(path, columns, rows=None):
    """Read an ngspice wrdata file of `columns` vectors against one scale.

    wrdata writes the scale before every vector, so a row holds 2 * columns
    numbers. The file must hold exactly `rows` rows where that is given, and
    at least two otherwise. Returns the scale and a list of the vectors.
    """
    values = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 2 * columns:
                    raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
                try:
                    values.append([float(f) for f in fields])
                except ValueError as error:
                    raise MeasureError(f"{path}:{number}: {error}") from None
    except OSError as error:
        raise MeasureError(str(error)) from None
    if rows is None and len(values) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if rows is not None and len(values) != rows:
        raise MeasureError(f"{path}: {len(values)} rows, expected {rows}")
    table = np.array(values)
    scale = table[:, 0]
    for column in range(2, 2 * columns, 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{path}: vectors are on different scales")
    return scale, [table[:, 2 * k + 1] for k in range(columns)]


def read_echoed(path, name):
    """The number that a deck printed as `name = number`, exactly once."""
    found = []
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split("=")
                if len(fields) == 2 and fields[0].strip() == name:
                    found.append(fields[1].strip())
    except OSError as error:
        raise MeasureError(str(error)) from None
    if len(found) != 1:
        raise MeasureError(f"{path}: '{name}' printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: '{name}' is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: '{name}' is {value}")
    return value
