import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path[:0] = [str(BENCHES), str(BENCHES / "model")]

import fit
import run
from waveform import WaveformError

NS = 1e-9


# lines and the trigger's square law

def test_line_known_answer_within_range():
    x = np.linspace(0.0, 2.0, 41)
    y = np.where(x < 0.2, 0.0, 1.03 + 0.77 * x)
    intercept, slope = fit.line(x, y, 0.2, 1.33)
    assert intercept == pytest.approx(1.03, abs=1e-9)
    assert slope == pytest.approx(0.77, abs=1e-9)


def test_line_needs_two_points():
    with pytest.raises(WaveformError, match="fewer than two points"):
        fit.line([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.4, 0.6)


def test_line_rejects_unequal_lengths():
    with pytest.raises(WaveformError, match="unequal length"):
        fit.line([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 2.0)


def test_square_law_known_answer():
    rail = np.linspace(0.0, 5.0, 501)
    current = np.where(rail > 0.7, 5.66e-3 * (rail - 0.7) ** 2, 0.0)
    k, vt = fit.square_law(rail, current, 1.2, 3.5)
    assert k == pytest.approx(5.66e-3, rel=1e-9)
    assert vt == pytest.approx(0.7, abs=1e-9)


def test_square_law_rejects_a_falling_current():
    rail = np.linspace(1.0, 4.0, 31)
    with pytest.raises(WaveformError, match="does not rise"):
        fit.square_law(rail, 1e-3 / rail ** 2, 1.2, 3.5)


def test_square_law_rejects_no_current():
    rail = np.linspace(1.0, 4.0, 31)
    with pytest.raises(WaveformError, match="no positive current"):
        fit.square_law(rail, np.zeros_like(rail), 1.2, 3.5)


def test_level_crossing_interpolates():
    x = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 50e-6, 250e-6])
    assert fit.level_crossing(x, y, 100e-6) == pytest.approx(1.25)


def test_level_crossing_fails_when_never_reached_or_already_above():
    with pytest.raises(WaveformError, match="does not rise through"):
        fit.level_crossing([0.0, 1.0], [0.0, 1e-6], 100e-6)
    with pytest.raises(WaveformError, match="does not rise through"):
        fit.level_crossing([0.0, 1.0], [1e-3, 2e-3], 100e-6)


def test_trigger_charge_counts_only_while_fired():
    t = np.linspace(0.0, 10 * NS, 1001)
    rail = np.full_like(t, 2.7)
    det = np.where(t < 4 * NS, 2.7, 0.0)
    charge = fit.trigger_charge(t, rail, det, 1.0, 5e-3, 0.7)
    # 5e-3 x 2^2 = 20 mA for the 6 ns with det low
    assert charge[-1] == pytest.approx(20e-3 * 6 * NS, rel=2e-3)
    assert charge[np.searchsorted(t, 3.9 * NS)] == 0.0


# hold

def hold_runs(tau, release_level, tau_det, rails=(1.98, 3.3), kick_end=200 * NS):
    return [(rail, kick_end, kick_end + tau * math.log(rail / release_level) + tau_det * math.log(2))
            for rail in rails]


def test_hold_timer_known_answer_in_both_orders():
    runs = hold_runs(1.7e-6, 0.8, 170 * NS)
    for order in (runs, runs[::-1]):
        tau, level = fit.hold_timer(order, 170 * NS)
        assert tau == pytest.approx(1.7e-6, rel=1e-9)
        assert level == pytest.approx(0.8, rel=1e-9)


def test_hold_timer_catches_a_factor_of_two():
    tau, _ = fit.hold_timer(hold_runs(3.4e-6, 0.8, 170 * NS), 170 * NS)
    assert tau == pytest.approx(3.4e-6, rel=1e-9)


def test_hold_timer_rejects_a_shorter_hold_on_the_higher_rail():
    runs = hold_runs(1.7e-6, 0.8, 170 * NS)
    swapped = [(runs[0][0], runs[0][1], runs[1][2]), (runs[1][0], runs[1][1], runs[0][2])]
    with pytest.raises(WaveformError, match="do not grow"):
        fit.hold_timer(swapped, 170 * NS)


def test_hold_timer_needs_two_rails():
    with pytest.raises(WaveformError, match="two rails"):
        fit.hold_timer(hold_runs(1.7e-6, 0.8, 170 * NS)[:1], 170 * NS)


# latched clamp

def test_window_mean_of_a_flat_top():
    t = np.linspace(0.0, 100 * NS, 1001)
    v = np.where(t < 10 * NS, 0.0, 4.3)
    assert fit.window_mean(t, v, 70 * NS, 90 * NS) == pytest.approx(4.3)


def test_window_mean_fails_outside_the_record():
    t = np.linspace(0.0, 50 * NS, 101)
    with pytest.raises(WaveformError):
        fit.window_mean(t, np.ones_like(t), 70 * NS, 90 * NS)


def test_charge_per_share_known_answer():
    charge = np.linspace(0.0, 20e-12, 201)
    share = np.minimum(charge / 18e-12, 1.0)
    rising = fit.turn_on(charge, share)
    assert fit.charge_per_share(*rising) == pytest.approx(18e-12, rel=1e-9)


def test_turn_on_stops_where_the_share_first_reaches_the_top():
    charge = np.linspace(0.0, 20e-12, 201)
    share = np.minimum(charge / 9e-12, 1.0)
    share[charge < 0.5e-12] = 0.0
    low, high = fit.turn_on(charge, share)
    assert high.min() > 0.1 and high.max() < 0.9
    assert fit.charge_per_share(low, high) == pytest.approx(9e-12, rel=1e-9)


def test_turn_on_ends_at_the_largest_share_of_a_path_that_settles_low():
    charge = np.linspace(0.0, 40e-12, 401)
    share = np.minimum(charge / 10e-12, 0.8)
    _, rising = fit.turn_on(charge, share)
    assert rising.max() < 0.8
    assert fit.charge_per_share(*fit.turn_on(charge, share)) == pytest.approx(10e-12, rel=1e-9)


def test_turn_on_needs_a_rising_share():
    with pytest.raises(WaveformError, match="never rises"):
        fit.turn_on(np.linspace(0.0, 1e-12, 11), np.zeros(11))


def test_charge_per_share_needs_a_turn_on():
    with pytest.raises(WaveformError, match="no turn-on"):
        fit.charge_per_share(np.zeros(5), np.zeros(5))


# states

def test_sliding_average_of_a_pulse():
    t = np.linspace(0.0, 100 * NS, 10001)
    i = np.where((t >= 40 * NS) & (t < 45 * NS), 300e-6, 0.0)
    ends, average = fit.sliding_average(t, i, 10 * NS)
    assert ends[0] == pytest.approx(10 * NS)
    assert average.max() == pytest.approx(150e-6, rel=1e-2)


def test_sliding_average_needs_a_window():
    t = np.linspace(0.0, 5 * NS, 11)
    with pytest.raises(WaveformError, match="shorter than"):
        fit.sliding_average(t, np.zeros_like(t), 10 * NS)


def test_transistor_states_count_pt_in_and_nt_out_only():
    t = np.linspace(0.0, 200 * NS, 2001)
    pulse = np.where((t >= 50 * NS) & (t < 100 * NS), 1e-3, 0.0)
    zero = np.zeros_like(t)
    _, trigger, flag = fit.transistor_states(t, pulse, zero, zero, zero)
    assert trigger.any() and flag.any()
    _, trigger, flag = fit.transistor_states(t, -pulse, pulse, zero, zero)
    assert not trigger.any() and not flag.any()
    _, trigger, _ = fit.transistor_states(t, zero, -pulse, zero, zero)
    assert trigger.any()


def test_transistor_states_flag_an_scr_current_alone():
    t = np.linspace(0.0, 200 * NS, 2001)
    zero = np.zeros_like(t)
    scr = np.where(t > 150 * NS, 2e-3, 0.0)
    _, trigger, flag = fit.transistor_states(t, zero, zero, zero, scr)
    assert not trigger.any()
    assert flag.any()
    _, _, flag = fit.transistor_states(t, zero, zero, zero, scr, powered=False)
    assert not flag.any()


def test_transistor_states_limit_is_100_ua():
    t = np.linspace(0.0, 200 * NS, 2001)
    zero = np.zeros_like(t)
    _, trigger, _ = fit.transistor_states(t, np.full_like(t, 90e-6), zero, zero, zero)
    assert not trigger.any()
    _, trigger, _ = fit.transistor_states(t, np.full_like(t, 110e-6), zero, zero, zero)
    assert trigger.all()


def test_asserted_first_time_and_length():
    t = np.arange(0.0, 10.0, 1.0)
    state = (t >= 3) & (t < 5) | (t == 7)
    on, first, length = fit.asserted(t, state)
    assert on and first == 3.0 and length == 3.0


def test_asserted_never():
    assert fit.asserted([0.0, 1.0, 2.0], [False, False, False]) == (False, 0.0, 0.0)


def test_error_pct_in_both_orders():
    assert fit.error_pct(5.0, 4.0) == pytest.approx(25.0)
    assert fit.error_pct(4.0, 5.0) == pytest.approx(20.0)


def test_error_pct_needs_a_positive_reference():
    with pytest.raises(WaveformError, match="not positive"):
        fit.error_pct(5.0, 0.0)


# decks


def test_deck_text_drops_the_netlist_cells_and_keeps_the_rest(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt druvane_core a b\n.ends\n.subckt druvane_hold a b\n.ends\n")
    header = tmp_path / "header.spice"
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include cells/druvane_core.spice\n.include cells/druvane_clamp.spice\n"
                    ".param ramp=50n\nx1 a b druvane_clamp\n.end\n")
    text = run.deck_text(deck, {"ramp": "1e-06"}, header, netlist).splitlines()
    assert text[0] == "title line"
    assert text[1:3] == [f".include {header}", f".include {netlist}"]
    assert not any("druvane_core.spice" in line for line in text)
    assert f".include {run.ROOT / 'cells' / 'druvane_clamp.spice'}" in text
    assert text[-2:] == [".param ramp=1e-06", ".end"]


def test_deck_text_needs_an_end(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\nr1 a 0 1k\n")
    with pytest.raises(run.BenchError, match="no .end"):
        run.deck_text(deck, {}, tmp_path / "header.spice", netlist)
