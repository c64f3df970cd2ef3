import re

import numpy as np


class WaveformError(Exception):
    pass


NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


# reading

def read(path, names, scale="time"):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    except ValueError:
        raise WaveformError(f"{path}: not a text file") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header_number, header_line = lines[0]
    header = header_line.split()
    if header[0] != scale:
        raise WaveformError(f"{path}: line {header_number}: first vector is '{header[0]}', expected '{scale}'")
    for name in names:
        if name not in header:
            raise WaveformError(f"{path}: no column '{name}' (columns: {' '.join(header)})")
        if header.count(name) > 1:
            raise WaveformError(f"{path}: column '{name}' appears more than once")

    width = len(header)
    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    try:
        values = np.loadtxt([line for _, line in rows], dtype=float, comments=None, ndmin=2)
    except ValueError:
        values = None
    if values is None or values.shape != (len(rows), width):
        number, problem = find_bad_row(rows, width)
        raise WaveformError(f"{path}: line {number}: {problem}")

    finite = np.isfinite(values).all(axis=1)
    if not finite.all():
        number, line = rows[int(np.argmin(finite))]
        raise WaveformError(f"{path}: line {number}: {describe_bad_row(line, width)}")

    # ngspice writes 9 significant digits unless the deck raises numdgt, and
    # steps finer than that print as repeated times
    steps = np.diff(values[:, 0])
    if not (steps > 0).all():
        number = rows[int(np.argmin(steps > 0)) + 1][0]
        raise WaveformError(f"{path}: line {number}: {scale} does not increase (check numdgt in the deck)")

    return tuple(values[:, header.index(name)].copy() for name in names)


def find_bad_row(rows, width):
    pattern = re.compile(rf"\s*{NUMBER}(?:\s+{NUMBER}){{{width - 1}}}\s*")
    for number, line in rows:
        if not pattern.fullmatch(line):
            return number, describe_bad_row(line, width)
    return rows[0][0], "unreadable rows"


def describe_bad_row(line, width):
    fields = line.split()
    if len(fields) != width:
        return f"{len(fields)} fields, expected {width}"
    for field in fields:
        if field.lower().lstrip("+-").startswith("nan"):
            return f"NaN value '{field}'"
        if not re.fullmatch(NUMBER, field):
            return f"'{field}' is not a number"
    return "value out of floating-point range"


# sampling

def check_inside(t, time, what="time"):
    if not t[0] <= time <= t[-1]:
        raise WaveformError(f"{what} {time:g} s is outside the record ({t[0]:g} s to {t[-1]:g} s)")


def value_at(t, y, time):
    check_inside(t, time)
    return float(np.interp(time, t, y))


def trace_from(t, y, begin):
    check_inside(t, begin)
    first = np.searchsorted(t, begin, side="right")
    return (np.concatenate(([begin], t[first:])),
            np.concatenate(([np.interp(begin, t, y)], y[first:])))


def span(t, y, begin, end):
    check_inside(t, begin)
    check_inside(t, end)
    if end < begin:
        raise WaveformError(f"interval ends at {end:g} s before it begins at {begin:g} s")
    inside = (t > begin) & (t < end)
    return (np.concatenate(([begin], t[inside], [end])),
            np.concatenate(([np.interp(begin, t, y)], y[inside], [np.interp(end, t, y)])))


def peak(t, y, begin, end):
    return float(np.max(span(t, y, begin, end)[1]))


def minimum(t, y, begin, end):
    return lowest_point(t, y, begin, end)[1]


def lowest_point(t, y, begin, end):
    times, values = span(t, y, begin, end)
    k = int(np.argmin(values))
    return float(times[k]), float(values[k])


def largest_magnitude(t, y, begin, end):
    return float(np.max(np.abs(span(t, y, begin, end)[1])))


# crossings

def level_time(t0, y0, t1, y1, level):
    return float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))


def crossing(t, y, level, after, rising):
    times, values = trace_from(t, y, after)
    before, following = values[:-1], values[1:]
    if rising:
        hits = np.flatnonzero((before <= level) & (following > level))
    else:
        hits = np.flatnonzero((before >= level) & (following < level))
    if not hits.size:
        return None
    k = hits[0]
    return level_time(times[k], values[k], times[k + 1], values[k + 1], level)


def first_above(t, y, level, after):
    if value_at(t, y, after) > level:
        return float(after)
    return crossing(t, y, level, after, rising=True)


def first_below(t, y, level, after):
    if value_at(t, y, after) < level:
        return float(after)
    return crossing(t, y, level, after, rising=False)


def settle_below(t, y, level, hold, start):
    times, values = trace_from(t, y, start)
    below = values < level
    last = len(values) - 1

    edges = np.diff(below.astype(np.int8))
    entries = np.flatnonzero(edges == 1) + 1
    exits = np.flatnonzero(edges == -1)
    if below[0]:
        entries = np.concatenate(([0], entries))
    if below[-1]:
        exits = np.concatenate((exits, [last]))

    for entry, departure in zip(entries, exits):
        if entry == 0:
            settled = float(start)
        else:
            settled = level_time(times[entry - 1], values[entry - 1], times[entry], values[entry], level)
        if departure == last:
            if settled + hold <= times[-1]:
                return settled - start
        else:
            risen = level_time(times[departure], values[departure],
                               times[departure + 1], values[departure + 1], level)
            if settled + hold < risen:
                return settled - start
    return None


# window average

def check_window(window):
    if not window > 0:
        raise WaveformError(f"window {window:g} s is not positive")


def running_integral(t, y):
    return np.concatenate(([0.0], np.cumsum(0.5 * np.diff(t) * (y[1:] + y[:-1]))))


def integral_at(t, y, cumulative, x):
    k = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
    step = x - t[k]
    value = y[k] + (y[k + 1] - y[k]) * step / (t[k + 1] - t[k])
    return cumulative[k] + 0.5 * step * (y[k] + value)


def window_average(t, y, window, end):
    check_window(window)
    check_inside(t, end - window, "window start")
    check_inside(t, end, "window end")
    cumulative = running_integral(t, y)
    return float((integral_at(t, y, cumulative, end) - integral_at(t, y, cumulative, end - window)) / window)


def window_average_peak(t, y, window, start=0.0):
    check_window(window)
    if start < t[0]:
        raise WaveformError(f"start {start:g} s is before the record begins at {t[0]:g} s")
    if t[-1] - start < window:
        raise WaveformError(f"record after {start:g} s is {t[-1] - start:g} s long, "
                            f"shorter than the {window:g} s window")

    cumulative = running_integral(t, y)

    first_end = start + window
    ends = np.unique(np.concatenate((
        [first_end, t[-1]],
        t[t > first_end],
        t[(t >= start) & (t + window < t[-1])] + window,
    )))
    ends = ends[ends >= first_end]

    # the average is quadratic between these ends and can peak where y is
    # equal at both window edges, which is added as a further end
    difference = np.interp(ends, t, y) - np.interp(ends - window, t, y)
    turning = np.flatnonzero(difference[:-1] * difference[1:] < 0)
    if turning.size:
        left, right = ends[turning], ends[turning + 1]
        ends = np.concatenate((ends, left + (right - left) * difference[turning]
                               / (difference[turning] - difference[turning + 1])))

    # signed, so a current that only flows the other way peaks at or below zero
    averages = (integral_at(t, y, cumulative, ends) - integral_at(t, y, cumulative, ends - window)) / window
    return float(np.max(averages))
