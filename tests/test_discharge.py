import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))

import core_devices
import figures
import robustness
from waveform import WaveformError
from wrdata_file import write_wrdata

NS = 1e-9
TALLY = CASES / "paths.tally"
PATH_COLUMNS = ["i_d1", "i_d2", "i_up", "i_dn", "i_scr"]
CORE_COLUMNS = ["core_vdd", "core_vss", "core_pt", "core_nt", "core_xinv_mid"]


def record(tmp_path, cells="core_cells.spice", **signals):
    t = np.linspace(0.0, 100 * NS, 1001)
    columns = {"time": t}
    for name in ["v_pad"] + PATH_COLUMNS + CORE_COLUMNS:
        corners = signals.get(name, [(0, 0.0), (100 * NS, 0.0)])
        times, values = zip(*corners)
        columns[name] = np.interp(t, times, values)
    path = tmp_path / "hbm.txt"
    write_wrdata(path, columns)
    (tmp_path / "cells.spice").write_text((CASES / cells).read_text())
    return path


def measured(tmp_path, monkeypatch, bench="hbm_ns", temperature="27", **signals):
    monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    path = record(tmp_path, **signals)
    return dict(figures.measure(bench, path, tally_path=TALLY))


# negative zaps

@pytest.mark.parametrize("pad, expected", [
    ([(0, 0.0), (2 * NS, -3.0), (5 * NS, 1.0), (100 * NS, 0.0)], 3.0),
    ([(0, 0.0), (2 * NS, 3.0), (5 * NS, -1.0), (100 * NS, 0.0)], 3.0),
    ([(0, 0.0), (2 * NS, -1.0), (5 * NS, 2.5), (100 * NS, 0.0)], 2.5),
])
def test_peak_pad_magnitude_of_either_sign(tmp_path, monkeypatch, pad, expected):
    result = measured(tmp_path, monkeypatch, v_pad=pad)

    assert result["peak_pad_mag_v"] == pytest.approx(expected)


@pytest.mark.parametrize("current, expected", [
    ([(0, 0.0), (2 * NS, -1.3), (10 * NS, 0.2), (100 * NS, 0.0)], 1300.0),
    ([(0, 0.0), (2 * NS, 0.4), (10 * NS, -0.9), (100 * NS, 0.0)], 900.0),
])
def test_path_peak_by_magnitude(tmp_path, monkeypatch, current, expected):
    result = measured(tmp_path, monkeypatch, i_dn=current)

    assert result["d_dn_peak_ma"] == pytest.approx(expected)


def test_path_i2t_of_a_triangle(tmp_path, monkeypatch):
    # a triangle of height 2 A and base 50 ns has an I2t of 4 A2 x 50 ns / 3
    result = measured(tmp_path, monkeypatch, i_up=[(0, 0.0), (10 * NS, -2.0), (50 * NS, 0.0), (100 * NS, 0.0)])

    assert result["d_up_i2t_a2us"] == pytest.approx(4 * 50e-3 / 3, rel=1e-3)
    assert result["d1_i2t_a2us"] == 0.0


def test_junction_and_cut_figures(tmp_path, monkeypatch):
    # d1 has 200 um of long edges and 200 via1 cuts on its pad side, d_up
    # 100 um and 80 via1 cuts on its far side
    result = measured(tmp_path, monkeypatch, i_d1=[(0, 0.0), (5 * NS, 1.0), (100 * NS, 0.0)],
                      i_up=[(0, 0.0), (5 * NS, -1.0), (100 * NS, 0.0)])

    assert result["d1_ma_per_um"] == pytest.approx(5.0)
    assert result["d1_ma_per_cut"] == pytest.approx(5.0)
    assert result["d_up_ma_per_um"] == pytest.approx(10.0)
    assert result["d_up_ma_per_cut"] == pytest.approx(12.5)
    assert "scr_ma_per_um" not in result


# metal

def linear_rise(metal, i2t, width, temperature):
    area = width * robustness.METALS[metal]["thickness"]
    return robustness.resistivity(metal, temperature) * i2t / (robustness.HEAT_CAPACITY * area ** 2)


def test_small_rise_follows_joule_heating():
    i2t, width = 1e-11, 2e-6
    rise = robustness.metal_rise(i2t, 1.0, width, ["met1"], 27.0)

    assert rise == pytest.approx(linear_rise("met1", i2t, width, 27.0), rel=0.01)
    assert robustness.metal_rise(i2t, 0.5, width, ["met1"], 27.0) == pytest.approx(rise / 4, rel=0.01)


def test_rise_with_a_linear_coefficient_matches_its_closed_form(monkeypatch):
    monkeypatch.setitem(robustness.METALS, "met3", dict(robustness.METALS["met3"], tc2=0.0))
    i2t, width, start = 1.4e-7, 4e-6, 105.0
    layer = robustness.METALS["met3"]
    alpha = layer["tc1"]
    area = width * layer["thickness"]
    action = i2t / area ** 2
    rho30 = layer["sheet"] * layer["thickness"]
    begin = 1 + alpha * (start - 30)
    expected = begin * (np.exp(alpha * rho30 * action / robustness.HEAT_CAPACITY) - 1) / alpha

    assert robustness.metal_rise(i2t, 1.0, width, ["met3"], start) == pytest.approx(expected, rel=1e-4)


def test_stack_reports_its_hottest_layer():
    # the same width of met1 and met3: met3 conducts more and heats faster
    i2t, width = 1e-10, 1e-6
    rho1 = robustness.resistivity("met1", 27.0)
    rho3 = robustness.resistivity("met3", 27.0)
    g1 = robustness.METALS["met1"]["thickness"] / rho1
    g3 = robustness.METALS["met3"]["thickness"] / rho3
    share3 = g3 / (g1 + g3)

    rise = robustness.metal_rise(i2t, 1.0, width, ["met3", "met1"], 27.0)

    assert rise == pytest.approx(linear_rise("met3", share3 ** 2 * i2t, width, 27.0), rel=0.01)


def test_hot_metal_rises_more_than_cold():
    cold = robustness.metal_rise(1e-9, 1.0, 1e-6, ["met2"], -40.0)
    hot = robustness.metal_rise(1e-9, 1.0, 1e-6, ["met2"], 105.0)

    assert hot > 1.3 * cold


def test_molten_run_is_reported_at_the_ceiling():
    assert robustness.metal_rise(1.4e-7, 1.0, 0.44e-6, ["met1"], 27.0) == robustness.RISE_CEILING


def test_figures_take_the_corner_temperature(tmp_path, monkeypatch):
    current = [(0, 0.0), (5 * NS, 1.0), (60 * NS, 0.0), (100 * NS, 0.0)]
    cold = measured(tmp_path, monkeypatch, temperature="-40", i_dn=current)
    hot = measured(tmp_path, monkeypatch, temperature="105", i_dn=current)

    assert hot["d_dn_rise_k"] > cold["d_dn_rise_k"] > 0


def test_figures_need_the_corner_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    path = record(tmp_path)

    with pytest.raises(WaveformError, match="SIGNOFF_TEMP"):
        figures.measure("hbm_pd", path, tally_path=TALLY)


# tally

def test_path_resistance_takes_stacks_in_parallel():
    # 2.5 squares of met5 at 27.5 mohm, and 4 squares of met1 beside met2,
    # each 124 mohm, at 30 C
    paths = robustness.read_tally(TALLY)

    assert robustness.path_resistance(paths["d_dn"]) == pytest.approx(2.5 * 0.0275 + 4 * 0.062, rel=1e-6)
    assert robustness.path_resistance(paths["d1"]) == 0.0


@pytest.mark.parametrize("line, message", [
    ("cuts d1 pad via9 10", "cut layer"),
    ("cuts d1 side via1 10", "side"),
    ("cuts d1 pad via1 0", "no cuts"),
    ("run d1 finger 0.5 1 met7", "unknown metal"),
    ("junction d3 4 10 0.5", "unknown path"),
    ("junction d1 4 ten 0.5", "could not convert"),
    ("cuts d1 pad", "cannot read"),
])
def test_tally_refuses_garbled_lines(tmp_path, line, message):
    path = tmp_path / "paths.tally"
    path.write_text(TALLY.read_text() + line + "\n")

    with pytest.raises(WaveformError, match=message):
        robustness.read_tally(path)


def test_tally_needs_every_path_whole(tmp_path):
    text = TALLY.read_text()
    for drop in ("junction d2", "run d_up", "cuts d_dn far"):
        path = tmp_path / "paths.tally"
        path.write_text("\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n")
        with pytest.raises(WaveformError):
            robustness.read_tally(path)


def test_missing_tally_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    path = record(tmp_path)

    with pytest.raises(WaveformError, match="cannot read"):
        figures.measure("hbm_ns", path, tally_path=tmp_path / "none.tally")


# core devices

def test_core_devices_of_schematic_and_extraction_agree():
    hierarchical = core_devices.mos_devices(CASES / "core_cells.spice")
    flat = core_devices.mos_devices(CASES / "core_cells_flat.spice")

    assert sorted(device[1:] for device in hierarchical) == sorted(device[1:] for device in flat)
    assert ("xinv.xp", "xinv.mid", "pt", "vdd") in hierarchical


@pytest.mark.parametrize("cells", ["core_cells.spice", "core_cells_flat.spice"])
@pytest.mark.parametrize("case, expected", [
    # the inverter's pfet sees 4 V gate to source, its output nfet 4 V gate to source
    ({"core_vdd": [(0, 0.0), (5 * NS, 5.0), (100 * NS, 0.0)], "core_pt": [(0, 0.0), (5 * NS, 1.0), (100 * NS, 0.0)],
      "core_xinv_mid": [(0, 0.0), (5 * NS, 4.0), (100 * NS, 0.0)], "core_nt": [(0, 0.0), (5 * NS, 3.0), (100 * NS, 0.0)]},
     {"vgs_max_v": 4.0, "vgd_max_v": 3.0, "vds_max_v": 4.0}),
    # the sink's gate far below its drain
    ({"core_vdd": [(0, 0.0), (5 * NS, 2.0), (100 * NS, 0.0)], "core_pt": [(0, 0.0), (5 * NS, -0.5), (100 * NS, 0.0)],
      "core_xinv_mid": [(0, 0.0), (5 * NS, 1.0), (100 * NS, 0.0)], "core_nt": [(0, 0.0), (5 * NS, 5.2), (100 * NS, 0.0)]},
     {"vgs_max_v": 2.5, "vgd_max_v": 5.7, "vds_max_v": 5.2}),
])
def test_device_voltages(tmp_path, monkeypatch, cells, case, expected):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    path = record(tmp_path, cells=cells, **case)

    result = dict(figures.measure("hbm_pd", path, tally_path=TALLY))

    for name, value in expected.items():
        assert result[name] == pytest.approx(value)
    assert result["device_max_v"] == pytest.approx(max(expected.values()))


def test_device_voltages_need_every_net(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    path = record(tmp_path)
    text = (CASES / "core_cells.spice").read_text().replace("xsink nt pt vss", "xsink nt pt xinv_other")
    (tmp_path / "cells.spice").write_text(text)

    with pytest.raises(WaveformError, match="core_xinv_other"):
        figures.measure("hbm_pd", path, tally_path=TALLY)


def test_cells_without_the_core_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\nx1 a b a b sky130_fd_pr__nfet_g5v0d10v5\n.ends\n")

    with pytest.raises(WaveformError, match="druvane_core"):
        core_devices.mos_devices(path)


# hbm's second run at 5 nF

def test_hbm_reports_d_up_at_the_largest_rail_load(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    signals = {"v_pad": [(0, 0.0), (2 * NS, 5.0), (100 * NS, 1.0)], "i_pad": [(0, 0.0), (2 * NS, 1.3), (100 * NS, 0.0)],
               "ic_npn": [(0, 0.0), (2 * NS, 1.0), (60 * NS, 0.0), (100 * NS, 0.0)],
               "ic_pnp": [(0, 0.0), (2 * NS, 1.0), (60 * NS, 0.0), (100 * NS, 0.0)],
               "v_src": [(0, 2000.0), (100 * NS, 1.0)], "v_det": [(0, 0.0), (80 * NS, 0.0), (90 * NS, 3.0), (100 * NS, 3.0)],
               "v_vdd": [(0, 0.0), (2 * NS, 3.0), (100 * NS, 3.0)]}
    t = np.linspace(0.0, 100 * NS, 1001)
    columns = {"time": t}
    for name in ["v_pad", "i_pad", "ic_npn", "ic_pnp", "v_src", "v_det", "v_vdd"] + PATH_COLUMNS + CORE_COLUMNS:
        times, values = zip(*signals.get(name, [(0, 0.0), (100 * NS, 0.0)]))
        columns[name] = np.interp(t, times, values)
    write_wrdata(tmp_path / "hbm.txt", columns)
    (tmp_path / "cells.spice").write_text((CASES / "core_cells.spice").read_text())

    with pytest.raises(WaveformError, match="hbm_rail.txt"):
        figures.measure("hbm", tmp_path / "hbm.txt", tally_path=TALLY)

    write_wrdata(tmp_path / "hbm_rail.txt", {"time": t, "i_up": np.interp(t, [0, 5 * NS, 100 * NS], [0, 0.6, 0])})
    result = dict(figures.measure("hbm", tmp_path / "hbm.txt", tally_path=TALLY))

    assert result["d_up_5n_peak_ma"] == pytest.approx(600.0)
    assert result["d_up_5n_ma_per_um"] == pytest.approx(6.0)
    assert result["d_up_5n_ma_per_cut"] == pytest.approx(7.5)
    assert result["peak_pad_v"] == pytest.approx(5.0)
