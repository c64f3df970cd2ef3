#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

import core_devices
import robustness
import waveform
from waveform import WaveformError

RELEASE_CURRENT = 100e-6
SOURCE_LIMIT = 5.0
SETTLE_LEVEL = 3.3
SETTLE_HOLD = 50e-9
PAD_SAMPLE_DELAY = 1e-6
TRIGGER_WINDOW = 10e-9
HOLD_TRIGGER_LIMIT = 100e-6
GATE_ON_LEVEL = 1.0
KICK_LENGTH = 10e-9
LATCHUP_DELAY = 1e-6

# what layout/druvane_core.tcl drew of each discharge path, written beside the GDS
TALLY = Path(__file__).resolve().parent.parent / "build" / "gds" / "druvane_core.paths"

# each path's current in the hbm record, by the resistor that carries it
PATH_CURRENTS = (("d1", "i_d1"), ("d2", "i_d2"), ("d_up", "i_up"), ("d_dn", "i_dn"), ("scr", "i_scr"))


def warn(message):
    print(f"figures: {message}", file=sys.stderr)


# trigger current

# only current into pt and out of nt counts, since m_tie draws current out of
# pt while the trigger is off and that is a shunt, not a trigger

def trigger_peak(t, i_pt, i_nt, start):
    # a window whose average flows the other way carries no trigger current
    return max(0.0,
               waveform.window_average_peak(t, i_pt, TRIGGER_WINDOW, start),
               waveform.window_average_peak(t, -i_nt, TRIGGER_WINDOW, start))


def trigger_before(t, i_pt, i_nt, end):
    return max(0.0,
               waveform.window_average(t, i_pt, TRIGGER_WINDOW, end),
               waveform.window_average(t, -i_nt, TRIGGER_WINDOW, end))


# per-bench figures

def hbm(path, start, discharged=True):
    t, v_pad, i_pad, ic_npn, ic_pnp, v_src, v_det, v_vdd = waveform.read(
        path, ["time", "v_pad", "i_pad", "ic_npn", "ic_pnp", "v_src", "v_det", "v_vdd"])
    if discharged and not v_src[-1] < SOURCE_LIMIT:
        raise WaveformError(f"v_src is {v_src[-1]:g} V at the end of the record, "
                            f"the run must last until it is below {SOURCE_LIMIT:g} V")

    scr = np.minimum(ic_npn, ic_pnp)
    peak = int(np.argmax(i_pad))
    release = waveform.first_below(t, scr, RELEASE_CURRENT, t[peak])
    if release is None:
        warn("the SCR does not release before the end of the record, end values are reported")
        release_current = i_pad[-1]
        tail_peak = v_pad[-1]
    else:
        release_current = waveform.value_at(t, i_pad, release)
        tail_peak = waveform.peak(t, v_pad, release, t[-1])

    hold_end = waveform.first_above(t, v_det - 0.5 * v_vdd, 0.0, t[peak])
    if hold_end is None:
        warn("the hold does not let det go before the end of the record, the record's length is reported")
        hold_end = t[-1]

    figures = [
        ("peak_pad_v", np.max(v_pad)),
        ("scr_ma", scr[peak] * 1e3),
        ("release_ma", release_current * 1e3),
        ("tail_peak_v", tail_peak),
        ("hold_us", hold_end * 1e6),
    ]
    if not discharged:
        figures.append(("source_end_v", v_src[-1]))
    return figures


def hbm_recorded(path, start):
    # recorded runs report a tail that never discharges instead of failing on it
    return hbm(path, start, discharged=False)


def hbm_second(path, start):
    t, v_pad, i_pad, ic_npn, ic_pnp, v_src, v_vdd = waveform.read(
        path, ["time", "v_pad", "i_pad", "ic_npn", "ic_pnp", "v_src", "v_vdd"])
    waveform.check_inside(t, start, "start")
    for moment, what in ((start, "the second zap"), (t[-1], "the end of the record")):
        left = waveform.value_at(t, v_src, moment)
        if not left < SOURCE_LIMIT:
            raise WaveformError(f"v_src is {left:g} V at {what}, the source must be below "
                                f"{SOURCE_LIMIT:g} V there")

    scr = np.minimum(ic_npn, ic_pnp)
    first_peak, first_scr = zap(t, v_pad, i_pad, scr, t[0], start)
    second_peak, second_scr = zap(t, v_pad, i_pad, scr, start, t[-1])

    return [
        ("first_peak_v", first_peak),
        ("second_peak_v", second_peak),
        ("peak_rise_v", second_peak - first_peak),
        ("first_scr_ma", first_scr * 1e3),
        ("second_scr_ma", second_scr * 1e3),
        ("rail_v", waveform.value_at(t, v_vdd, start)),
    ]


def zap(t, v_pad, i_pad, scr, begin, end):
    times, currents = waveform.span(t, i_pad, begin, end)
    current_peak = times[int(np.argmax(currents))]
    return waveform.peak(t, v_pad, begin, end), waveform.value_at(t, scr, current_peak)


def hbm_fast(path, start):
    t, v_pad = waveform.read(path, ["time", "v_pad"])
    return [("peak_pad_v", np.max(v_pad))]


def no_figures(path, start):
    return []


# every hbm deck: each path's peak current, I2t and robustness, and the
# largest voltage across any core device

def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise WaveformError("SIGNOFF_TEMP is not set, so the metal's starting temperature is unknown")
    try:
        return float(text)
    except ValueError:
        raise WaveformError(f"SIGNOFF_TEMP '{text}' is not a temperature") from None


def path_stress(t, current):
    """Peak magnitude (A) and I2t (A2 s) of a path's current."""
    return float(np.max(np.abs(current))), float(np.trapezoid(current * current, t))


def discharge(path, tally, temperature, cells):
    names = [column for _, column in PATH_CURRENTS]
    t, v_pad, *currents = waveform.read(path, ["time", "v_pad"] + names)

    figures = [("peak_pad_mag_v", np.max(np.abs(v_pad)))]
    for (name, _), current in zip(PATH_CURRENTS, currents):
        peak, i2t = path_stress(t, current)
        figures += [(f"{name}_peak_ma", peak * 1e3), (f"{name}_i2t_a2us", i2t * 1e6)]
        if name in tally:
            figures += robustness.path_figures(name, peak, i2t, tally[name], temperature)
    return figures + device_voltages(path, cells)


def device_voltages(path, cells):
    devices = core_devices.mos_devices(cells)
    nets = sorted({net for _, drain, gate, source in devices for net in (drain, gate, source)})
    t, *values = waveform.read(path, ["time"] + [core_devices.column(net) for net in nets])
    voltage = dict(zip(nets, values))

    largest = {"vgs": 0.0, "vgd": 0.0, "vds": 0.0}
    for terminals in {device[1:] for device in devices}:
        drain, gate, source = (voltage[net] for net in terminals)
        largest["vgs"] = max(largest["vgs"], float(np.max(np.abs(gate - source))))
        largest["vgd"] = max(largest["vgd"], float(np.max(np.abs(gate - drain))))
        largest["vds"] = max(largest["vds"], float(np.max(np.abs(drain - source))))
    return [(f"{name}_max_v", value) for name, value in largest.items()] + \
        [("device_max_v", max(largest.values()))]


def rail_load(path, tally, temperature):
    """d_up at the largest rail load, from the deck's second run."""
    t, i_up = waveform.read(path, ["time", "i_up"])
    peak, i2t = path_stress(t, i_up)
    figures = [("d_up_5n_peak_ma", peak * 1e3), ("d_up_5n_i2t_a2us", i2t * 1e6)]
    return figures + [(name.replace("d_up_", "d_up_5n_"), value)
                      for name, value in robustness.path_figures("d_up", peak, i2t, tally["d_up"], temperature)]


def turn_on(path, start):
    t, v_pad, v_ngate, v_vdd = waveform.read(path, ["time", "v_pad", "v_ngate", "v_vdd"])
    waveform.check_inside(t, start, "start")
    if t[-1] < start + PAD_SAMPLE_DELAY:
        raise WaveformError(f"record ends at {t[-1]:g} s, before start + {PAD_SAMPLE_DELAY:g} s")

    settle = waveform.settle_below(t, v_pad, SETTLE_LEVEL, SETTLE_HOLD, start)
    if settle is None:
        warn(f"v_pad does not stay below {SETTLE_LEVEL:g} V for {SETTLE_HOLD:g} s, "
             "the span to the end of the record is reported")
        settle = t[-1] - start

    # near zero the rail and ngate rise together, so the gate also has to pass 1 V
    overdrive = np.minimum(v_ngate - 0.5 * v_vdd, v_ngate - GATE_ON_LEVEL)
    on_begin = waveform.first_above(t, overdrive, 0.0, start)
    if on_begin is None:
        on_time = 0.0
    else:
        on_end = waveform.crossing(t, overdrive, 0.0, on_begin, rising=False)
        on_time = (t[-1] if on_end is None else on_end) - on_begin

    return [
        ("below_3v3_ns", settle * 1e9),
        ("on_time_ns", on_time * 1e9),
        ("pad_1us_v", waveform.value_at(t, v_pad, start + PAD_SAMPLE_DELAY)),
    ]


def holding(path, start):
    t, v_pad, i_pad, ic_npn, ic_pnp, i_pt, i_nt = waveform.read(
        path, ["time", "v_pad", "i_pad", "ic_npn", "ic_pnp", "i_pt", "i_nt"])
    waveform.check_inside(t, start, "start")

    scr = np.minimum(ic_npn, ic_pnp)
    release = waveform.first_below(t, scr, RELEASE_CURRENT, start)
    if release is None:
        warn("the SCR does not release before the end of the record, failing values are reported")
        return failed_hold()
    if release == start:
        warn("the SCR is not conducting at the start of the ramp, failing values are reported")
        return failed_hold()

    point, hold_voltage = waveform.lowest_point(t, v_pad, start, release)
    hold_current = waveform.value_at(t, i_pad, point)
    scr_current = max(waveform.value_at(t, ic_npn, point), waveform.value_at(t, ic_pnp, point))
    trigger = trigger_before(t, i_pt, i_nt, point)
    if trigger > HOLD_TRIGGER_LIMIT:
        warn(f"the holding point at {point:g} s was taken with the trigger on "
             f"({trigger * 1e6:.3g} uA), a failing hold_v is reported")
        hold_voltage = 0.0

    return [
        ("hold_v", hold_voltage),
        ("hold_ma", hold_current * 1e3),
        ("hold_scr_ma", scr_current * 1e3),
        ("hold_trigger_ua", trigger * 1e6),
    ]


def failed_hold():
    return [("hold_v", 0.0), ("hold_ma", 0.0), ("hold_scr_ma", 0.0), ("hold_trigger_ua", 0.0)]


def supply_transient(path, start):
    t, i_pt, i_nt, ic_npn, ic_pnp = waveform.read(path, ["time", "i_pt", "i_nt", "ic_npn", "ic_pnp"])
    waveform.check_inside(t, start, "start")

    trigger = trigger_peak(t, i_pt, i_nt, start)
    scr = max(waveform.largest_magnitude(t, ic_npn, start, t[-1]),
              waveform.largest_magnitude(t, ic_pnp, start, t[-1]))

    return [("trigger_ua", trigger * 1e6), ("scr_ma", scr * 1e3)]


def latchup(path, start):
    t, ic_npn, ic_pnp = waveform.read(path, ["time", "ic_npn", "ic_pnp"])
    waveform.check_inside(t, start, "start")
    sample = start + KICK_LENGTH + LATCHUP_DELAY
    if t[-1] < sample:
        raise WaveformError(f"record ends at {t[-1]:g} s, before the sample at {sample:g} s "
                            f"({LATCHUP_DELAY:g} s after the kick)")

    scr = max(abs(waveform.value_at(t, ic_npn, sample)), abs(waveform.value_at(t, ic_pnp, sample)))
    return [("scr_ma", scr * 1e3)]


# the start option is refused, required, or defaults to zero
BENCHES = {
    "hbm": (hbm, "refused"),
    "hbm_fast": (hbm_fast, "refused"),
    "hbm_ns": (no_figures, "refused"),
    "hbm_pd": (no_figures, "refused"),
    "hbm_powered": (no_figures, "refused"),
    "hbm_estimates": (hbm_recorded, "refused"),
    "hbm_sweep": (hbm, "refused"),
    "hbm_second": (hbm_second, "required"),
    "hbm_second_close": (hbm_second, "required"),
    "turn_on": (turn_on, "required"),
    "holding": (holding, "required"),
    "supply_step": (supply_transient, "optional"),
    "power_up": (supply_transient, "optional"),
    "pad_toggle": (supply_transient, "optional"),
    "latchup": (latchup, "required"),
}

# benches that read another bench's record
RECORDS = {"hbm_estimates": "hbm", "hbm_second_close": "hbm_second", "hbm_fast": "hbm", "hbm_ns": "hbm",
           "hbm_pd": "hbm", "hbm_powered": "hbm", "hbm_sweep": "hbm"}

# benches whose record is an hbm deck's, with the discharge figures; hbm
# also ran a second discharge with 5 nF on vdd, which the recorded sweeps
# (hbm_sweep) leave out
DISCHARGES = {"hbm", "hbm_fast", "hbm_ns", "hbm_pd", "hbm_powered", "hbm_estimates", "hbm_sweep"}
RAIL_LOAD = {"hbm": "hbm_rail.txt"}


def measure(bench, path, start=None, tally_path=TALLY):
    function, start_rule = BENCHES[bench]
    if start_rule == "refused" and start is not None:
        raise WaveformError(f"{bench} takes no --start")
    if start_rule == "required" and start is None:
        raise WaveformError(f"{bench} needs --start")
    if start is None:
        start = 0.0

    figures = list(function(path, start))
    if bench in DISCHARGES:
        tally = robustness.read_tally(tally_path)
        temperature = corner_temperature()
        folder = Path(path).parent
        figures += discharge(path, tally, temperature, folder / "cells.spice")
        if bench in RAIL_LOAD:
            figures += rail_load(folder / RAIL_LOAD[bench], tally, temperature)

    figures = [(name, float(value)) for name, value in figures]
    for name, value in figures:
        if not math.isfinite(value):
            raise WaveformError(f"{name} is not a finite number")
    return figures


# command line

def seconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a time in seconds") from None
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a time in seconds")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="figures.py", description="Print the sign-off figures of a bench.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--start", type=seconds, help="event start time in seconds")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        warn("SIGNOFF_DIR is not set")
        return 1
    path = Path(folder) / f"{RECORDS.get(arguments.bench, arguments.bench)}.txt"

    try:
        figures = measure(arguments.bench, path, arguments.start)
    except WaveformError as error:
        warn(f"{arguments.bench}: {error}")
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
