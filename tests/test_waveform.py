import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import waveform
from waveform import WaveformError
from wrdata_file import write_wrdata

NS = 1e-9
MA = 1e-3


def uneven_grid(end, corners, count=400, seed=7):
    random = np.random.default_rng(seed)
    return np.unique(np.concatenate(([0.0, end], corners, random.uniform(0.0, end, count))))


def pulse(t, begin, width, amplitude, edge=0.1 * NS):
    corners = [0.0, begin - edge / 2, begin + edge / 2, begin + width - edge / 2, begin + width + edge / 2, t[-1]]
    return np.interp(t, corners, [0.0, 0.0, amplitude, amplitude, 0.0, 0.0])


def pulse_corners(begin, width, edge=0.1 * NS):
    return [begin - edge / 2, begin + edge / 2, begin + width - edge / 2, begin + width + edge / 2]


# reading

def test_read_returns_columns_by_name(tmp_path):
    path = tmp_path / "bench.txt"
    write_wrdata(path, {"time": [0.0, 1e-9, 3e-9], "v_pad": [0.0, 1.5, -0.25], "i_pad": [-0.0, 2e-3, 1e-3]})

    i_pad, t = waveform.read(path, ["i_pad", "time"])

    assert t.tolist() == [0.0, 1e-9, 3e-9]
    assert i_pad.tolist() == [0.0, 2e-3, 1e-3]


def test_read_accepts_ngspice_layout(tmp_path):
    path = tmp_path / "bench.txt"
    path.write_text(" time            v_pad           i_pad          \n"
                    " 0.00000000e+00  0.00000000e+00 -0.00000000e+00 \n"
                    " 5.00000000e-13  1.25000000e-03 -1.25000000e-06 \n")

    t, v_pad, i_pad = waveform.read(path, ["time", "v_pad", "i_pad"])

    assert t[1] == 5e-13
    assert v_pad[1] == 1.25e-3
    assert i_pad[1] == -1.25e-6


BAD_FILES = {
    "garbled": (" time v_pad\n 0.0 0.0\n 1.0e-9 0.5x\n 2.0e-9 1.0\n", "not a number"),
    "short row": (" time v_pad\n 0.0 0.0\n 1.0e-9\n 2.0e-9 1.0\n", "1 fields, expected 2"),
    "long row": (" time v_pad\n 0.0 0.0 0.0\n 1.0e-9 1.0\n", "3 fields, expected 2"),
    "nan": (" time v_pad\n 0.0 0.0\n 1.0e-9 nan\n 2.0e-9 1.0\n", "NaN"),
    "negative nan": (" time v_pad\n 0.0 0.0\n 1.0e-9 -nan\n 2.0e-9 1.0\n", "NaN"),
    "overflow": (" time v_pad\n 0.0 0.0\n 1.0e-9 1e999\n", "floating-point range"),
    "repeated time": (" time v_pad\n 0.0 0.0\n 1.0e-9 1.0\n 1.0e-9 2.0\n", "line 4: time does not increase"),
    "falling time": (" time v_pad\n 0.0 0.0\n 2.0e-9 1.0\n 1.0e-9 2.0\n", "line 4: time does not increase"),
    "one row": (" time v_pad\n 0.0 0.0\n", "at least 2"),
    "no rows": (" time v_pad\n", "at least 2"),
    "empty": ("", "empty"),
    "not time first": (" v_pad time\n 0.0 0.0\n 1.0 1.0e-9\n", "expected 'time'"),
    "missing column": (" time i_pad\n 0.0 0.0\n 1.0e-9 1.0\n", "no column 'v_pad'"),
    "repeated column": (" time v_pad v_pad\n 0.0 0.0 0.0\n 1.0e-9 1.0 1.0\n", "more than once"),
}


@pytest.mark.parametrize("case", list(BAD_FILES))
def test_read_rejects_bad_file(tmp_path, case):
    text, message = BAD_FILES[case]
    path = tmp_path / "bench.txt"
    path.write_text(text)

    with pytest.raises(WaveformError, match=message):
        waveform.read(path, ["time", "v_pad"])


def test_read_takes_a_sweep_as_the_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i_source\n 0.0 0.0\n 1.0 1e-4\n 2.0 1e-2\n")
    rail, current = waveform.read(path, ["v-sweep", "i_source"], scale="v-sweep")
    assert list(rail) == [0.0, 1.0, 2.0]
    assert current[2] == 1e-2

    with pytest.raises(WaveformError, match="expected 'time'"):
        waveform.read(path, ["i_source"])
    path.write_text(" v-sweep i_source\n 0.0 0.0\n 2.0 1e-4\n 1.0 1e-2\n")
    with pytest.raises(WaveformError, match="line 4: v-sweep does not increase"):
        waveform.read(path, ["i_source"], scale="v-sweep")


def test_read_rejects_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        waveform.read(tmp_path / "absent.txt", ["time"])


# sampling and crossings

def test_value_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 4.0])
    y = np.array([0.0, 2.0, -4.0])

    assert waveform.value_at(t, y, 2.5) == pytest.approx(-1.0)
    with pytest.raises(WaveformError, match="outside"):
        waveform.value_at(t, y, 4.5)


def test_peak_and_minimum_use_interpolated_ends():
    t = np.array([0.0, 2.0, 4.0, 6.0])
    y = np.array([0.0, 10.0, -10.0, 0.0])

    assert waveform.peak(t, y, 2.5, 3.5) == pytest.approx(5.0)
    assert waveform.minimum(t, y, 2.5, 3.5) == pytest.approx(-5.0)
    assert waveform.peak(t, y, 0.0, 6.0) == pytest.approx(10.0)
    assert waveform.largest_magnitude(t, y, 3.0, 5.0) == pytest.approx(10.0)
    assert waveform.largest_magnitude(t, -y, 0.0, 1.0) == pytest.approx(5.0)


def test_lowest_point_gives_time_and_value():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([3.0, 1.0, 1.0, 2.0, 0.0])

    assert waveform.lowest_point(t, y, 0.0, 3.0) == (1.0, 1.0)
    assert waveform.lowest_point(t, y, 0.5, 3.5) == (1.0, 1.0)
    assert waveform.lowest_point(t, y, 1.5, 3.5) == (1.5, 1.0)
    assert waveform.lowest_point(t, y, 2.5, 4.0) == (4.0, 0.0)


def test_rising_crossing_skips_falling_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([2.0, 2.0, 0.0, 0.0, 2.0])

    assert waveform.crossing(t, y, 1.0, 0.0, rising=True) == pytest.approx(3.5)
    assert waveform.crossing(t, y, 1.0, 0.0, rising=False) == pytest.approx(1.5)
    assert waveform.crossing(t, y, 1.0, 2.0, rising=False) is None


def test_first_below_and_above_start_at_the_given_time():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 0.0, 4.0, 4.0])

    assert waveform.first_below(t, y, 1.0, 0.5) == 0.5
    assert waveform.first_above(t, y, 1.0, 0.5) == pytest.approx(1.25)
    assert waveform.first_below(t, y, 1.0, 1.5) is None


# window average

def test_window_average_of_short_pulse_spreads_over_window():
    corners = pulse_corners(30 * NS, 2 * NS)
    t = uneven_grid(100 * NS, corners)
    y = pulse(t, 30 * NS, 2 * NS, 1 * MA)

    assert waveform.window_average_peak(t, y, 10 * NS) == pytest.approx(200e-6, rel=1e-9)


def test_window_average_of_long_pulse_is_its_height():
    corners = pulse_corners(30 * NS, 20 * NS)
    t = uneven_grid(100 * NS, corners)
    y = pulse(t, 30 * NS, 20 * NS, 1 * MA)

    assert waveform.window_average_peak(t, y, 10 * NS) == pytest.approx(1 * MA, rel=1e-9)


def test_window_average_peak_keeps_the_sign():
    corners = pulse_corners(30 * NS, 2 * NS)
    t = uneven_grid(100 * NS, corners)
    y = pulse(t, 30 * NS, 2 * NS, -1 * MA)

    assert abs(waveform.window_average_peak(t, y, 10 * NS)) < 1e-15
    assert waveform.window_average_peak(t, -y, 10 * NS) == pytest.approx(200e-6, rel=1e-9)


def test_window_average_peak_of_pulses_that_cancel():
    corners = pulse_corners(30 * NS, 2 * NS) + pulse_corners(33 * NS, 2 * NS)
    t = uneven_grid(100 * NS, corners)
    y = pulse(t, 30 * NS, 2 * NS, 1 * MA) + pulse(t, 33 * NS, 2 * NS, -1 * MA)

    # a window from 26 ns on holds both pulses or the negative one alone
    assert abs(waveform.window_average_peak(t, y, 10 * NS, start=26 * NS)) < 1e-15
    assert waveform.window_average_peak(t, -y, 10 * NS, start=26 * NS) == pytest.approx(200e-6, rel=1e-9)
    assert waveform.window_average_peak(t, y, 10 * NS) == pytest.approx(200e-6, rel=1e-9)


def test_window_average_finds_peak_between_samples():
    t = np.array([0.0, 1.0, 2.0, 4.0]) * NS
    y = np.array([0.0, 1.0, 0.0, 0.0]) * MA

    # best window is 0.5 ns to 1.5 ns, which holds 0.75 pC
    assert waveform.window_average_peak(t, y, 1 * NS) == pytest.approx(0.75 * MA, rel=1e-9)


def test_window_average_ignores_pulse_before_start():
    corners = pulse_corners(5 * NS, 2 * NS) + pulse_corners(40 * NS, 2 * NS)
    t = uneven_grid(100 * NS, corners)
    y = pulse(t, 5 * NS, 2 * NS, 5 * MA) + pulse(t, 40 * NS, 2 * NS, 1 * MA)

    assert waveform.window_average_peak(t, y, 10 * NS, start=20 * NS) == pytest.approx(200e-6, rel=1e-9)
    assert waveform.window_average_peak(t, y, 10 * NS) == pytest.approx(1 * MA, rel=1e-9)


@pytest.mark.parametrize("end, expected", [(31 * NS, 100e-6), (39 * NS, 200e-6), (41 * NS, 100e-6),
                                           (45 * NS, 0.0)])
def test_window_average_ends_at_the_given_time(end, expected):
    corners = pulse_corners(30 * NS, 2 * NS)
    t = uneven_grid(100 * NS, corners)
    y = pulse(t, 30 * NS, 2 * NS, 1 * MA)

    assert waveform.window_average(t, y, 10 * NS, end) == pytest.approx(expected, rel=1e-9, abs=1e-15)


def test_window_average_refuses_window_outside_record():
    t = np.linspace(0.0, 30 * NS, 31)
    y = np.ones_like(t)

    with pytest.raises(WaveformError, match="window start"):
        waveform.window_average(t, y, 10 * NS, 5 * NS)
    with pytest.raises(WaveformError, match="window end"):
        waveform.window_average(t, y, 10 * NS, 35 * NS)
    with pytest.raises(WaveformError, match="not positive"):
        waveform.window_average(t, y, 0.0, 20 * NS)


def test_window_average_refuses_short_record():
    t = np.linspace(0.0, 30 * NS, 31)
    y = np.ones_like(t)

    with pytest.raises(WaveformError, match="shorter than"):
        waveform.window_average_peak(t, y, 10 * NS, start=25 * NS)


# settling

def settling_trace():
    t = np.array([0, 20, 22, 40, 60, 100, 300]) * NS
    v = np.array([0.0, 0.0, 5.0, 3.0, 3.6, 2.0, 2.0])
    return t, v


def test_settle_below_ignores_dip_shorter_than_hold():
    t, v = settling_trace()

    # first dip lasts 37.3 ns to 50 ns, the second starts at 67.5 ns and stays
    assert waveform.settle_below(t, v, 3.3, 50 * NS, 20 * NS) == pytest.approx(47.5 * NS)


def test_settle_below_accepts_dip_longer_than_hold():
    t, v = settling_trace()

    assert waveform.settle_below(t, v, 3.3, 10 * NS, 20 * NS) == pytest.approx(17.3 * NS)


def test_settle_below_counts_from_start_when_already_below():
    t, v = settling_trace()

    assert waveform.settle_below(t, v, 3.3, 10 * NS, 0.0) == 0.0


def test_settle_below_needs_hold_inside_record():
    t, v = settling_trace()

    assert waveform.settle_below(t, v, 3.3, 250 * NS, 20 * NS) is None
    assert waveform.settle_below(t, v, 1.0, 10 * NS, 20 * NS) is None
