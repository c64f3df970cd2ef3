import math

import numpy as np

import waveform
from figures import TRIGGER_WINDOW
from waveform import WaveformError

TRIGGER_LIMIT = 100e-6
SCR_LIMIT = 1e-3


def check_length(*arrays):
    sizes = {len(array) for array in arrays}
    if len(sizes) != 1:
        raise WaveformError(f"arrays of unequal length {sorted(sizes)}")
    if sizes.pop() < 2:
        raise WaveformError("fewer than two points")


def line(x, y, low, high):
    """Intercept and slope of y against x over low <= x <= high."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    check_length(x, y)
    chosen = (x >= low) & (x <= high)
    if np.count_nonzero(chosen) < 2:
        raise WaveformError(f"fewer than two points between {low:g} and {high:g}")
    slope, intercept = np.polyfit(x[chosen], y[chosen], 1)
    return float(intercept), float(slope)


# trigger

def square_law(rail, current, low, high):
    """k and vt of current = k (rail - vt)^2, fitted on the square root."""
    rail, current = np.asarray(rail, float), np.asarray(current, float)
    check_length(rail, current)
    chosen = (rail >= low) & (rail <= high)
    if np.count_nonzero(chosen) < 2 or np.any(current[chosen] <= 0):
        raise WaveformError(f"no positive current to fit between {low:g} and {high:g} V")
    intercept, slope = line(rail[chosen], np.sqrt(current[chosen]), low, high)
    if not slope > 0:
        raise WaveformError("the trigger current does not rise with the rail")
    return slope ** 2, -intercept / slope


def level_crossing(x, y, level):
    """First x at which y rises through level."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    check_length(x, y)
    above = np.flatnonzero(y >= level)
    if above.size == 0 or above[0] == 0:
        raise WaveformError(f"the curve does not rise through {level:g}")
    k = above[0]
    return float(waveform.level_time(x[k - 1], y[k - 1], x[k], y[k], level))


def trigger_current(rail, k, vt):
    rail = np.asarray(rail, float)
    return np.where(rail > vt, k * (rail - vt) ** 2, 0.0)


def trigger_charge(t, rail, det, v_lag, k, vt):
    """Charge that the model's fired trigger delivers, from the rail and det of a record."""
    t, rail, det = (np.asarray(array, float) for array in (t, rail, det))
    check_length(t, rail, det)
    current = np.where(rail - det > v_lag, trigger_current(rail, k, vt), 0.0)
    return waveform.running_integral(t, current)


# hold

def hold_timer(runs, tau_det):
    """tau and release level of the timer from (rail, kick end, det release) of two rails.

    After the kick the timer falls from the rail as exp(-t / tau) and lets det
    go at the release level; det then needs tau_det ln 2 to pass half the rail.
    """
    if len(runs) != 2:
        raise WaveformError(f"the hold needs two rails, got {len(runs)}")
    (rail_1, kick_1, release_1), (rail_2, kick_2, release_2) = sorted(runs)
    if not rail_2 > rail_1:
        raise WaveformError("the hold needs two different rails")
    decay_1 = release_1 - kick_1 - tau_det * math.log(2)
    decay_2 = release_2 - kick_2 - tau_det * math.log(2)
    if not (decay_1 > 0 and decay_2 > decay_1):
        raise WaveformError(f"hold decays of {decay_1:g} and {decay_2:g} s do not grow with the rail")
    tau = (decay_2 - decay_1) / math.log(rail_2 / rail_1)
    return tau, rail_1 * math.exp(-decay_1 / tau)


# latched clamp

def window_mean(t, y, begin, end):
    t, y = np.asarray(t, float), np.asarray(y, float)
    check_length(t, y)
    return waveform.window_average(t, y, end - begin, end)


def turn_on(charge, share, low=0.1, high=0.9):
    """Charge and share of one record while the share first rises from low to high.

    A share that settles below high ends at its largest value, so a path that
    keeps part of the current after the latch adds no later points.
    """
    charge, share = np.asarray(charge, float), np.asarray(share, float)
    check_length(charge, share)
    started = np.flatnonzero(share > low)
    if started.size == 0:
        raise WaveformError(f"the share never rises above {low:g}")
    first = started[0]
    reached = np.flatnonzero(share[first:] >= high)
    last = first + (reached[0] if reached.size else int(np.argmax(share[first:])))
    return charge[first:last], share[first:last]


def charge_per_share(charge, share):
    """Q_ON of share = charge / Q_ON, least squares through the origin."""
    charge, share = np.asarray(charge, float), np.asarray(share, float)
    check_length(charge, share)
    if not np.dot(charge, share) > 0:
        raise WaveformError("no turn-on to fit")
    return float(np.dot(charge, charge) / np.dot(charge, share))


# states

def sliding_average(t, y, window):
    """Average of y over the window that ends at each time, from the first full window on."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    check_length(t, y)
    waveform.check_window(window)
    cumulative = waveform.running_integral(t, y)
    ends = t[t >= t[0] + window]
    if ends.size == 0:
        raise WaveformError(f"record of {t[-1] - t[0]:g} s is shorter than the {window:g} s window")
    return ends, (waveform.integral_at(t, y, cumulative, ends)
                  - waveform.integral_at(t, y, cumulative, ends - window)) / window


def transistor_states(t, i_pt, i_nt, ic_npn, ic_pnp, powered=True):
    """Trigger state and false-trigger flag of a transistor record, on its own time points."""
    ends, into_pt = sliding_average(t, i_pt, TRIGGER_WINDOW)
    _, out_of_nt = sliding_average(t, -np.asarray(i_nt, float), TRIGGER_WINDOW)
    trigger = np.maximum(into_pt, out_of_nt) > TRIGGER_LIMIT
    scr = np.interp(ends, t, np.maximum(ic_npn, ic_pnp)) > SCR_LIMIT
    return ends, trigger, powered & (trigger | scr)


def asserted(t, state):
    """Whether a state is ever asserted, when it first is and for how long in all."""
    t, state = np.asarray(t, float), np.asarray(state, bool)
    check_length(t, state)
    if not state.any():
        return False, 0.0, 0.0
    first = float(t[np.argmax(state)])
    widths = np.diff(t)
    return True, first, float(np.sum(widths[state[:-1]]))


def error_pct(model, transistors):
    if not transistors > 0:
        raise WaveformError(f"transistor figure {transistors:g} is not positive")
    return 100.0 * abs(model - transistors) / transistors
