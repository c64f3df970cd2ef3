import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import figures
from waveform import WaveformError
from wrdata_file import write_wrdata

NS = 1e-9
US = 1e-6
MA = 1e-3
UA = 1e-6


def piecewise(t, corners):
    times, values = zip(*corners)
    return np.interp(t, times, values)


def uneven_grid(end, corner_lists, count=300, seed=11):
    corners = [time for corner_list in corner_lists for time, _ in corner_list]
    random = np.random.default_rng(seed)
    return np.unique(np.concatenate(([0.0, end], corners, random.uniform(0.0, end, count))))


def build(tmp_path, bench, end, signals):
    t = uneven_grid(end, signals.values())
    columns = {"time": t}
    columns.update({name: piecewise(t, corners) for name, corners in signals.items()})
    path = tmp_path / f"{bench}.txt"
    write_wrdata(path, columns)
    return path


def as_dict(figure_list):
    names = [name for name, _ in figure_list]
    assert len(names) == len(set(names))
    return dict(figure_list)


# hbm

HBM_SIGNALS = {
    "v_pad": [(0, 0.0), (1 * NS, 9.0), (5 * NS, 3.0), (200 * NS, 2.0), (250 * NS, 4.5), (400 * NS, 0.5)],
    "i_pad": [(0, 0.0), (2 * NS, 1.3), (200 * NS, 0.1), (400 * NS, 0.05)],
    "ic_npn": [(0, 0.0), (2 * NS, 0.8), (302 * NS, 0.0), (400 * NS, 0.0)],
    "ic_pnp": [(0, 0.0), (2 * NS, 0.5), (202 * NS, 0.0), (400 * NS, 0.0)],
    "v_src": [(0, 2000.0), (400 * NS, 3.0)],
    # det held low, then let go: it passes half of the 3 V rail at 330 ns
    "v_det": [(0, 0.0), (300 * NS, 0.0), (360 * NS, 3.0), (400 * NS, 3.0)],
    "v_vdd": [(0, 0.0), (1 * NS, 3.0), (400 * NS, 3.0)],
}


@pytest.mark.parametrize("swap", [False, True])
def test_hbm_figures(tmp_path, swap):
    signals = dict(HBM_SIGNALS)
    if swap:
        signals["ic_npn"], signals["ic_pnp"] = signals["ic_pnp"], signals["ic_npn"]
    path = build(tmp_path, "hbm", 400 * NS, signals)

    result = as_dict(figures.hbm(path, 0.0))

    # ic_pnp reaches 100 uA at 201.96 ns, where i_pad is 99.51 mA
    assert list(result) == ["peak_pad_v", "scr_ma", "release_ma", "tail_peak_v", "hold_us"]
    assert result["peak_pad_v"] == pytest.approx(9.0)
    assert result["scr_ma"] == pytest.approx(500.0)
    assert result["release_ma"] == pytest.approx(99.51, rel=1e-6)
    assert result["tail_peak_v"] == pytest.approx(4.5)
    assert result["hold_us"] == pytest.approx(0.33)


def test_hbm_without_release_reports_end_values(tmp_path, capsys):
    signals = dict(HBM_SIGNALS)
    signals["ic_pnp"] = [(0, 0.0), (2 * NS, 0.5), (400 * NS, 0.2)]
    signals["ic_npn"] = [(0, 0.0), (2 * NS, 0.8), (400 * NS, 0.3)]
    path = build(tmp_path, "hbm", 400 * NS, signals)

    result = as_dict(figures.hbm(path, 0.0))

    assert result["release_ma"] == pytest.approx(50.0)
    assert result["tail_peak_v"] == pytest.approx(0.5)
    assert "does not release" in capsys.readouterr().err


def test_hbm_hold_follows_the_rail(tmp_path):
    # a rail that sags to 1 V makes det pass its half at 310 ns, not 330 ns
    signals = dict(HBM_SIGNALS)
    signals["v_vdd"] = [(0, 0.0), (1 * NS, 3.0), (200 * NS, 1.0), (400 * NS, 1.0)]
    path = build(tmp_path, "hbm", 400 * NS, signals)

    assert as_dict(figures.hbm(path, 0.0))["hold_us"] == pytest.approx(0.31)


def test_hbm_hold_that_never_lets_go_reports_the_record(tmp_path, capsys):
    signals = dict(HBM_SIGNALS)
    signals["v_det"] = [(0, 0.0), (400 * NS, 0.0)]
    path = build(tmp_path, "hbm", 400 * NS, signals)

    assert as_dict(figures.hbm(path, 0.0))["hold_us"] == pytest.approx(0.4)
    assert "does not let det go" in capsys.readouterr().err


def test_hbm_refuses_record_without_det(tmp_path):
    signals = dict(HBM_SIGNALS)
    del signals["v_det"]
    path = build(tmp_path, "hbm", 400 * NS, signals)

    with pytest.raises(WaveformError, match="v_det"):
        figures.measure("hbm", path)


def test_hbm_refuses_record_that_ends_above_5v(tmp_path):
    signals = dict(HBM_SIGNALS)
    signals["v_src"] = [(0, 2000.0), (400 * NS, 5.0)]
    path = build(tmp_path, "hbm", 400 * NS, signals)

    with pytest.raises(WaveformError, match="v_src"):
        figures.measure("hbm", path)


def test_recorded_hbm_reports_a_source_left_charged(tmp_path):
    signals = dict(HBM_SIGNALS)
    signals["v_src"] = [(0, 2000.0), (400 * NS, 8.7)]
    path = build(tmp_path, "hbm_estimates", 400 * NS, signals)

    result = as_dict(figures.hbm_recorded(path, 0.0))

    assert result["source_end_v"] == pytest.approx(8.7)
    assert result["release_ma"] == pytest.approx(99.51, rel=1e-6)
    with pytest.raises(WaveformError, match="v_src"):
        figures.measure("hbm", path)


def test_hbm_fast_peak(tmp_path):
    path = build(tmp_path, "hbm_fast", 100 * NS, {"v_pad": [(0, 0.0), (1 * NS, 7.5), (100 * NS, 1.0)]})

    assert figures.hbm_fast(path, 0.0) == [("peak_pad_v", pytest.approx(7.5))]


def test_hbm_estimates_reports_a_source_left_charged(tmp_path):
    signals = dict(HBM_SIGNALS)
    signals["v_src"] = [(0, 2000.0), (400 * NS, 6.0)]
    path = build(tmp_path, "hbm_estimates", 400 * NS, signals)

    result = as_dict(figures.hbm_recorded(path, 0.0))

    assert result["peak_pad_v"] == pytest.approx(9.0)
    assert result["tail_peak_v"] == pytest.approx(4.5)
    assert result["source_end_v"] == pytest.approx(6.0)


# hbm_second

SECOND_SIGNALS = {
    "v_pad": [(0, 0.0), (1 * NS, 5.1), (300 * NS, 1.5), (20 * US, 1.5), (20.001 * US, 5.7),
              (20.3 * US, 1.5), (30 * US, 1.5)],
    "i_pad": [(0, 0.0), (2 * NS, 1.3), (300 * NS, 0.0), (20 * US, 0.0), (20.002 * US, 1.2),
              (20.3 * US, 0.0), (30 * US, 0.0)],
    "ic_npn": [(0, 0.0), (2 * NS, 0.9), (300 * NS, 0.0), (20 * US, 0.0), (20.002 * US, 0.4),
               (20.3 * US, 0.0), (30 * US, 0.0)],
    "ic_pnp": [(0, 0.0), (2 * NS, 0.6), (300 * NS, 0.0), (20 * US, 0.0), (20.002 * US, 0.7),
               (20.3 * US, 0.0), (30 * US, 0.0)],
    "v_src": [(0, 2000.0), (300 * NS, 1.5), (20 * US, 1.5), (20.0001 * US, 2001.5), (20.3 * US, 1.5),
              (30 * US, 1.5)],
    "v_vdd": [(0, 0.0), (1 * NS, 3.5), (10 * US, 0.9), (20 * US, 0.8), (20.001 * US, 3.5), (30 * US, 1.0)],
}

SECOND_FIGURES = ["first_peak_v", "second_peak_v", "peak_rise_v", "first_scr_ma", "second_scr_ma", "rail_v"]


@pytest.mark.parametrize("swap", [False, True])
def test_hbm_second_figures(tmp_path, swap):
    signals = dict(SECOND_SIGNALS)
    if swap:
        signals["ic_npn"], signals["ic_pnp"] = signals["ic_pnp"], signals["ic_npn"]
    path = build(tmp_path, "hbm_second", 30 * US, signals)

    result = figures.measure("hbm_second", path, 20 * US)

    assert [name for name, _ in result] == SECOND_FIGURES
    assert as_dict(result) == {
        "first_peak_v": pytest.approx(5.1),
        "second_peak_v": pytest.approx(5.7),
        "peak_rise_v": pytest.approx(0.6),
        "first_scr_ma": pytest.approx(600.0),
        "second_scr_ma": pytest.approx(400.0),
        "rail_v": pytest.approx(0.8),
    }


def test_hbm_second_lower_than_first(tmp_path):
    signals = dict(SECOND_SIGNALS)
    signals["v_pad"] = [(0, 0.0), (1 * NS, 5.7), (300 * NS, 1.5), (20 * US, 1.5), (20.001 * US, 5.1),
                        (20.3 * US, 1.5), (30 * US, 1.5)]
    path = build(tmp_path, "hbm_second", 30 * US, signals)

    result = as_dict(figures.measure("hbm_second", path, 20 * US))

    assert result["first_peak_v"] == pytest.approx(5.7)
    assert result["second_peak_v"] == pytest.approx(5.1)
    assert result["peak_rise_v"] == pytest.approx(-0.6)


@pytest.mark.parametrize("corners, where", [
    ([(0, 2000.0), (20 * US, 6.0), (20.0001 * US, 2006.0), (20.3 * US, 1.5), (30 * US, 1.5)], "second zap"),
    ([(0, 2000.0), (300 * NS, 1.5), (20 * US, 1.5), (20.0001 * US, 2001.5), (30 * US, 5.0)], "end of the record"),
])
def test_hbm_second_refuses_a_source_left_charged(tmp_path, corners, where):
    signals = dict(SECOND_SIGNALS)
    signals["v_src"] = corners
    path = build(tmp_path, "hbm_second", 30 * US, signals)

    with pytest.raises(WaveformError, match=f"v_src .* at the {where}"):
        figures.measure("hbm_second", path, 20 * US)


def test_hbm_second_refuses_bad_records(tmp_path):
    signals = dict(SECOND_SIGNALS)
    del signals["v_vdd"]
    path = build(tmp_path, "hbm_second", 30 * US, signals)
    with pytest.raises(WaveformError, match="no column 'v_vdd'"):
        figures.measure("hbm_second", path, 20 * US)

    path = build(tmp_path, "hbm_second", 30 * US, SECOND_SIGNALS)
    with pytest.raises(WaveformError, match="outside the record"):
        figures.measure("hbm_second", path, 31 * US)
    with pytest.raises(WaveformError, match="needs --start"):
        figures.measure("hbm_second", path)

    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="line 41: .* is not a number"):
        figures.measure("hbm_second", path, 20 * US)


# turn_on

TURN_ON_SIGNALS = {
    "v_pad": [(0, 0.0), (20 * NS, 0.0), (22 * NS, 5.0), (40 * NS, 3.0), (60 * NS, 3.6), (100 * NS, 2.0),
              (1.1 * US, 1.0), (1.2 * US, 1.0)],
    "v_ngate": [(0, 0.0), (5 * NS, 1.8), (10 * NS, 0.0), (20 * NS, 0.0), (22 * NS, 1.8), (200 * NS, 1.8),
                (400 * NS, 0.0), (1.2 * US, 0.0)],
    "v_vdd": [(0, 1.8), (1.2 * US, 1.8)],
}


def test_turn_on_figures(tmp_path):
    path = build(tmp_path, "turn_on", 1.2 * US, TURN_ON_SIGNALS)

    result = as_dict(figures.measure("turn_on", path, 20 * NS))

    # the dip below 3.3 V from 37.3 ns to 50 ns is too short, so settling is at 67.5 ns
    assert result["below_3v3_ns"] == pytest.approx(47.5)
    # ngate passes 1 V at 21.11 ns going up and at 288.89 ns coming down
    assert result["on_time_ns"] == pytest.approx(267.7778, rel=1e-5)
    assert result["pad_1us_v"] == pytest.approx(1.08)


def test_turn_on_gate_compared_with_half_supply(tmp_path):
    signals = dict(TURN_ON_SIGNALS)
    signals["v_vdd"] = [(0, 1.8), (100 * NS, 1.8), (300 * NS, 3.6), (1.2 * US, 3.6)]
    signals["v_ngate"] = [(0, 1.2), (1.2 * US, 1.2)]
    path = build(tmp_path, "turn_on", 1.2 * US, signals)

    # 1.2 V stays above half of v_vdd until v_vdd reaches 2.4 V at 166.7 ns
    result = as_dict(figures.measure("turn_on", path, 20 * NS))

    assert result["on_time_ns"] == pytest.approx(146.6667, rel=1e-5)


def test_turn_on_gate_still_on_at_end_and_never_on(tmp_path):
    signals = dict(TURN_ON_SIGNALS)
    signals["v_ngate"] = [(0, 0.0), (20 * NS, 0.0), (22 * NS, 1.8), (1.2 * US, 1.8)]
    path = build(tmp_path, "turn_on", 1.2 * US, signals)
    assert as_dict(figures.measure("turn_on", path, 20 * NS))["on_time_ns"] == pytest.approx(1178.8889, rel=1e-6)

    signals["v_ngate"] = [(0, 0.0), (1.2 * US, 0.85)]
    path = build(tmp_path, "turn_on", 1.2 * US, signals)
    assert as_dict(figures.measure("turn_on", path, 20 * NS))["on_time_ns"] == 0.0


def test_turn_on_gate_counted_only_above_one_volt(tmp_path):
    signals = dict(TURN_ON_SIGNALS)
    signals["v_vdd"] = [(0, 0.0), (20 * NS, 0.0), (40 * NS, 2.0), (1.2 * US, 2.0)]
    signals["v_ngate"] = [(0, 0.0), (20 * NS, 0.0), (25 * NS, 0.05), (30 * NS, 0.0),
                          (40 * NS, 2.0), (500 * NS, 2.0), (520 * NS, 0.0), (1.2 * US, 0.0)]
    path = build(tmp_path, "turn_on", 1.2 * US, signals)

    # the 50 mV blip while the rail is below 1 V is not the driver firing
    result = as_dict(figures.measure("turn_on", path, 20 * NS))

    assert result["on_time_ns"] == pytest.approx(510.0 - 35.0)


def test_turn_on_without_settling_reports_span(tmp_path, capsys):
    signals = dict(TURN_ON_SIGNALS)
    signals["v_pad"] = [(0, 0.0), (20 * NS, 0.0), (22 * NS, 5.0), (1.2 * US, 3.4)]
    path = build(tmp_path, "turn_on", 1.2 * US, signals)

    result = as_dict(figures.measure("turn_on", path, 20 * NS))

    assert result["below_3v3_ns"] == pytest.approx(1180.0)
    assert "does not stay below" in capsys.readouterr().err


def test_turn_on_refuses_record_shorter_than_1us(tmp_path):
    path = build(tmp_path, "turn_on", 1.2 * US, TURN_ON_SIGNALS)

    with pytest.raises(WaveformError, match="before start"):
        figures.measure("turn_on", path, 250 * NS)


# holding

HOLDING_SIGNALS = {
    "v_pad": [(0, 0.5), (50 * NS, 0.5), (100 * NS, 1.5), (400 * NS, 1.1), (590 * NS, 1.4), (620 * NS, 1.8),
              (900 * NS, 0.9), (1.1 * US, 0.9)],
    "i_pad": [(0, 0.0), (100 * NS, 50 * MA), (1.1 * US, 0.0)],
    "ic_npn": [(0, 0.0), (100 * NS, 30 * MA), (1.1 * US, 0.0)],
    "ic_pnp": [(0, 0.0), (100 * NS, 20 * MA), (600 * NS, 0.0), (1.1 * US, 0.0)],
    "i_pt": [(0, 0.0), (100 * NS, -8 * MA), (1.1 * US, -8 * MA)],
    "i_nt": [(0, 0.0), (394.95 * NS, 0.0), (395.05 * NS, -40 * UA), (420 * NS, -40 * UA), (420.1 * NS, 0.0),
             (1.1 * US, 0.0)],
}

HOLDING_FIGURES = ["hold_v", "hold_ma", "hold_scr_ma", "hold_trigger_ua"]


def held_across_point(level):
    return [(0, 0.0), (379.95 * NS, 0.0), (380.05 * NS, level), (419.95 * NS, level), (420.05 * NS, 0.0),
            (1.1 * US, 0.0)]


@pytest.mark.parametrize("swap", [False, True])
def test_holding_figures(tmp_path, capsys, swap):
    signals = dict(HOLDING_SIGNALS)
    if swap:
        signals["ic_npn"], signals["ic_pnp"] = signals["ic_pnp"], signals["ic_npn"]
    path = build(tmp_path, "holding", 1.1 * US, signals)

    result = figures.measure("holding", path, 100 * NS)

    # release at 597.5 ns, and the lowest v_pad between the start and the
    # release is at 400 ns, where the window from 390 ns holds 5 ns of 40 uA
    # out of nt while m_tie's 8 mA out of pt does not count
    assert [name for name, _ in result] == HOLDING_FIGURES
    assert as_dict(result) == {
        "hold_v": pytest.approx(1.1),
        "hold_ma": pytest.approx(35.0),
        "hold_scr_ma": pytest.approx(21.0),
        "hold_trigger_ua": pytest.approx(20.0, rel=1e-6),
    }
    assert "trigger on" not in capsys.readouterr().err


@pytest.mark.parametrize("tap, level", [("i_pt", 150 * UA), ("i_nt", -150 * UA)])
def test_holding_with_trigger_on_fails(tmp_path, capsys, tap, level):
    signals = dict(HOLDING_SIGNALS)
    signals[tap] = held_across_point(level)
    path = build(tmp_path, "holding", 1.1 * US, signals)

    result = as_dict(figures.measure("holding", path, 100 * NS))

    assert result == {
        "hold_v": 0.0,
        "hold_ma": pytest.approx(35.0),
        "hold_scr_ma": pytest.approx(21.0),
        "hold_trigger_ua": pytest.approx(150.0, rel=1e-6),
    }
    assert "trigger on" in capsys.readouterr().err


def test_holding_with_trigger_below_limit_passes(tmp_path, capsys):
    signals = dict(HOLDING_SIGNALS)
    signals["i_pt"] = held_across_point(90 * UA)
    path = build(tmp_path, "holding", 1.1 * US, signals)

    result = as_dict(figures.measure("holding", path, 100 * NS))

    assert result["hold_v"] == pytest.approx(1.1)
    assert result["hold_trigger_ua"] == pytest.approx(90.0, rel=1e-6)
    assert "trigger on" not in capsys.readouterr().err


def test_holding_ignores_shunt_current(tmp_path, capsys):
    signals = dict(HOLDING_SIGNALS)
    signals["i_pt"] = [(0, 0.0), (100 * NS, -16 * MA), (1.1 * US, -16 * MA)]
    signals["i_nt"] = held_across_point(5 * MA)
    path = build(tmp_path, "holding", 1.1 * US, signals)

    result = as_dict(figures.measure("holding", path, 100 * NS))

    # m_tie's current out of pt and current into nt flow against the trigger
    assert result["hold_v"] == pytest.approx(1.1)
    assert result["hold_trigger_ua"] == 0.0
    assert "trigger on" not in capsys.readouterr().err


def test_holding_without_release_fails(tmp_path, capsys):
    signals = dict(HOLDING_SIGNALS)
    signals["ic_pnp"] = [(0, 0.0), (100 * NS, 20 * MA), (1.1 * US, 10 * MA)]
    signals["ic_npn"] = [(0, 0.0), (100 * NS, 30 * MA), (1.1 * US, 10 * MA)]
    path = build(tmp_path, "holding", 1.1 * US, signals)

    assert figures.measure("holding", path, 100 * NS) == [(name, 0.0) for name in HOLDING_FIGURES]
    assert "does not release" in capsys.readouterr().err


def test_holding_not_conducting_at_start_fails(tmp_path, capsys):
    path = build(tmp_path, "holding", 1.1 * US, HOLDING_SIGNALS)

    assert figures.measure("holding", path, 700 * NS) == [(name, 0.0) for name in HOLDING_FIGURES]
    assert "not conducting" in capsys.readouterr().err


def test_holding_refuses_record_without_tap_currents(tmp_path):
    signals = dict(HOLDING_SIGNALS)
    del signals["i_nt"]
    path = build(tmp_path, "holding", 1.1 * US, signals)

    with pytest.raises(WaveformError, match="no column 'i_nt'"):
        figures.measure("holding", path, 100 * NS)


def test_holding_refuses_garbled_line(tmp_path):
    path = build(tmp_path, "holding", 1.1 * US, HOLDING_SIGNALS)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(WaveformError, match="line 41: .* is not a number"):
        figures.measure("holding", path, 100 * NS)


def test_holding_refuses_short_record(tmp_path):
    path = build(tmp_path, "holding", 1.1 * US, HOLDING_SIGNALS)
    with pytest.raises(WaveformError, match="outside the record"):
        figures.measure("holding", path, 1.2 * US)

    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(WaveformError, match="at least 2"):
        figures.measure("holding", path, 0.0)


# supply_step, power_up, pad_toggle

def supply_signals():
    return {
        "i_pt": [(0, 0.0), (4.95 * NS, 0.0), (5.05 * NS, 5 * MA), (6.95 * NS, 5 * MA), (7.05 * NS, 0.0),
                 (29.95 * NS, 0.0), (30.05 * NS, 1 * MA), (31.95 * NS, 1 * MA), (32.05 * NS, 0.0), (200 * NS, 0.0)],
        "i_nt": [(0, 0.0), (59.95 * NS, 0.0), (60.05 * NS, -0.5 * MA), (79.95 * NS, -0.5 * MA),
                 (80.05 * NS, 0.0), (200 * NS, 0.0)],
        "ic_npn": [(0, 0.0), (5 * NS, -8 * MA), (10 * NS, 0.0), (100 * NS, -3 * MA), (120 * NS, 0.0), (200 * NS, 0.0)],
        "ic_pnp": [(0, 0.0), (100 * NS, 2 * MA), (120 * NS, 0.0), (200 * NS, 0.0)],
    }


def mirrored(signals):
    # pt and nt exchanged, each with the other's trigger direction
    result = dict(signals)
    result["i_pt"] = [(time, -value) for time, value in signals["i_nt"]]
    result["i_nt"] = [(time, -value) for time, value in signals["i_pt"]]
    result["ic_npn"], result["ic_pnp"] = signals["ic_pnp"], signals["ic_npn"]
    return result


def quiet_signals(end):
    return {name: [(0, 0.0), (end, 0.0)] for name in ["i_pt", "i_nt", "ic_npn", "ic_pnp"]}


@pytest.mark.parametrize("bench", ["supply_step", "power_up", "pad_toggle"])
@pytest.mark.parametrize("mirror", [False, True])
def test_supply_figures(tmp_path, bench, mirror):
    signals = supply_signals()
    if mirror:
        signals = mirrored(signals)
    path = build(tmp_path, bench, 200 * NS, signals)

    result = as_dict(figures.measure(bench, path, 20 * NS))

    # after 20 ns, 200 uA on one tap against 500 uA on the other
    assert result["trigger_ua"] == pytest.approx(500.0, rel=1e-9)
    assert result["scr_ma"] == pytest.approx(3.0)


@pytest.mark.parametrize("mirror", [False, True])
def test_supply_start_defaults_to_zero(tmp_path, mirror):
    signals = supply_signals()
    if mirror:
        signals = mirrored(signals)
    path = build(tmp_path, "supply_step", 200 * NS, signals)

    result = as_dict(figures.measure("supply_step", path))

    assert result["trigger_ua"] == pytest.approx(1000.0, rel=1e-9)
    assert result["scr_ma"] == pytest.approx(8.0)


@pytest.mark.parametrize("tap, level, expected", [
    ("i_pt", 1 * MA, 200.0),
    ("i_pt", -1 * MA, 0.0),
    ("i_nt", -1 * MA, 200.0),
    ("i_nt", 1 * MA, 0.0),
])
def test_trigger_counts_into_pt_and_out_of_nt(tmp_path, tap, level, expected):
    signals = quiet_signals(100 * NS)
    signals[tap] = [(0, 0.0), (29.95 * NS, 0.0), (30.05 * NS, level), (31.95 * NS, level), (32.05 * NS, 0.0),
                    (100 * NS, 0.0)]
    path = build(tmp_path, "supply_step", 100 * NS, signals)

    result = as_dict(figures.measure("supply_step", path))

    assert result["trigger_ua"] == pytest.approx(expected, rel=1e-9, abs=1e-6)


def test_trigger_ignores_shunt_on_the_other_tap(tmp_path):
    signals = supply_signals()
    signals["i_pt"] = [(0, 0.0), (10 * NS, -8 * MA), (200 * NS, -8 * MA)]
    path = build(tmp_path, "supply_step", 200 * NS, signals)

    result = as_dict(figures.measure("supply_step", path))

    assert result["trigger_ua"] == pytest.approx(500.0, rel=1e-9)


@pytest.mark.parametrize("tap, sign", [("i_pt", 1.0), ("i_nt", -1.0)])
def test_trigger_of_displacement_pulses_cancels(tmp_path, tap, sign):
    # a 1 GHz train of 50 ps, 1 mA pulses that alternate in direction
    edge = 10e-12
    corners = [(0, 0.0)]
    for cycle in range(40):
        for offset, direction in [(0.0, sign), (0.5 * NS, -sign)]:
            begin = 20 * NS + cycle * NS + offset
            corners += [(begin - edge / 2, 0.0), (begin + edge / 2, direction * MA),
                        (begin + 50e-12 - edge / 2, direction * MA), (begin + 50e-12 + edge / 2, 0.0)]
    corners.append((100 * NS, 0.0))
    signals = quiet_signals(100 * NS)
    signals[tap] = corners
    path = build(tmp_path, "pad_toggle", 100 * NS, signals)

    result = as_dict(figures.measure("pad_toggle", path))

    # only the first pulse of the train is left over in any window, 50 fC in 10 ns
    assert result["trigger_ua"] == pytest.approx(5.0, rel=1e-6)


# latchup

LATCHUP_SIGNALS = {
    "ic_npn": [(0, 0.0), (100 * NS, 0.0), (110 * NS, 6 * MA), (1010 * NS, 6 * MA), (1210 * NS, 2 * MA),
               (1.5 * US, 2 * MA)],
    "ic_pnp": [(0, 0.0), (100 * NS, 0.0), (110 * NS, 1 * MA), (1.5 * US, 1 * MA)],
}


@pytest.mark.parametrize("swap", [False, True])
def test_latchup_figure(tmp_path, swap):
    signals = dict(LATCHUP_SIGNALS)
    if swap:
        signals["ic_npn"], signals["ic_pnp"] = signals["ic_pnp"], signals["ic_npn"]
    path = build(tmp_path, "latchup", 1.5 * US, signals)

    # sampled at 1110 ns, where ic_npn falls 20 uA per ns
    assert figures.measure("latchup", path, 100 * NS) == [("scr_ma", pytest.approx(4.0, rel=1e-6))]


def test_latchup_counts_negative_current_by_magnitude(tmp_path):
    signals = dict(LATCHUP_SIGNALS)
    signals["ic_pnp"] = [(0, 0.0), (100 * NS, 0.0), (110 * NS, -7 * MA), (1.5 * US, -7 * MA)]
    path = build(tmp_path, "latchup", 1.5 * US, signals)

    assert figures.measure("latchup", path, 100 * NS) == [("scr_ma", pytest.approx(7.0, rel=1e-6))]


def test_latchup_refuses_record_ending_before_sample(tmp_path):
    path = build(tmp_path, "latchup", 1.5 * US, LATCHUP_SIGNALS)

    with pytest.raises(WaveformError, match="before the sample"):
        figures.measure("latchup", path, 500 * NS)
    with pytest.raises(WaveformError, match="outside the record"):
        figures.measure("latchup", path, 1.6 * US)


def test_start_option_rules(tmp_path):
    path = build(tmp_path, "hbm", 400 * NS, HBM_SIGNALS)

    with pytest.raises(WaveformError, match="takes no --start"):
        figures.measure("hbm", path, 0.0)
    for bench in ["holding", "turn_on", "latchup"]:
        with pytest.raises(WaveformError, match="needs --start"):
            figures.measure(bench, path)


# command

def run(bench, folder, *options):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(BENCHES / "figures.py"), bench, *options],
                          capture_output=True, text=True, env=environment)


def test_command_prints_each_figure_once(tmp_path):
    build(tmp_path, "power_up", 200 * NS, supply_signals())

    completed = run("power_up", tmp_path, "--start", "20e-9")

    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["trigger_ua", "scr_ma"]
    for line in lines:
        assert re.fullmatch(r"\w+ = \S+", line)
    assert float(lines[0].split(" = ")[1]) == pytest.approx(500.0, rel=1e-5)


def test_command_prints_failing_hold_with_trigger_on(tmp_path):
    signals = dict(HOLDING_SIGNALS)
    signals["i_pt"] = held_across_point(150 * UA)
    build(tmp_path, "holding", 1.1 * US, signals)

    completed = run("holding", tmp_path, "--start", "100e-9")

    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == HOLDING_FIGURES
    assert lines[0] == "hold_v = 0"
    assert float(lines[3].split(" = ")[1]) == pytest.approx(150.0, rel=1e-5)
    assert "trigger on" in completed.stderr


def test_command_prints_latchup_figure(tmp_path):
    build(tmp_path, "latchup", 1.5 * US, LATCHUP_SIGNALS)

    completed = run("latchup", tmp_path, "--start", "100e-9")

    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines() == ["scr_ma = 4"]


BAD_COMMANDS = {
    "missing file": None,
    "missing column": " time v_pad\n 0.0 0.0\n 1.0e-9 1.0\n",
    "garbled line": " time v_pad i_pt i_nt ic_npn ic_pnp\n 0 0 0 0 0 0\n 1e-9 0 0 -- 0 0\n 2e-8 0 0 0 0 0\n",
    "nan": " time i_pt i_nt ic_npn ic_pnp\n 0 0 0 0 0\n 1e-9 0 nan 0 0\n 2e-8 0 0 0 0\n",
    "time not increasing": " time i_pt i_nt ic_npn ic_pnp\n 0 0 0 0 0\n 2e-8 0 0 0 0\n 1e-8 0 0 0 0\n",
}


@pytest.mark.parametrize("case", list(BAD_COMMANDS))
def test_command_fails_on_bad_waveform(tmp_path, case):
    if BAD_COMMANDS[case] is not None:
        (tmp_path / "supply_step.txt").write_text(BAD_COMMANDS[case])

    completed = run("supply_step", tmp_path)

    assert completed.returncode != 0
    assert completed.stderr.strip()
    assert " = " not in completed.stdout


@pytest.mark.parametrize("options", [["--start", "abc"], ["--start", "nan"], ["--start", "-1e-9"], []])
def test_command_fails_on_bad_option(tmp_path, options):
    build(tmp_path, "holding", 1.1 * US, HOLDING_SIGNALS)

    completed = run("holding", tmp_path, *options)

    assert completed.returncode != 0
    assert " = " not in completed.stdout


def test_command_fails_without_signoff_dir():
    completed = run("hbm_fast", None)

    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stderr
