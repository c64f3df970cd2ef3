import importlib.util
import math
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parent / "run.py"
spec = importlib.util.spec_from_file_location("scr_model_test_runner", RUNNER)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)

HEADER = ".subckt druvane_clamp pad vdd vss spread=1\n"
FOOTER = ".model druvane_scr_device druvane_scr\n.ends druvane_clamp\n"


def clamp_file(tmp_path, body):
    path = tmp_path / "clamp.spice"
    path.write_text(HEADER + body + FOOTER)
    return path


def test_all_parameters(tmp_path):
    path = clamp_file(tmp_path, "* scr\nnscr a nt pt k druvane_scr_device w=450 lac=1.0 dnw=90 dpw=1 rpw=40\n")
    assert runner.read_clamp_geometry(path) == {"w": 450.0, "lac": 1.0, "dnw": 90.0, "dpw": 1.0, "rpw": 40.0}


def test_absent_parameters_stay_with_the_model(tmp_path):
    path = clamp_file(tmp_path, "nscr a nt pt k druvane_scr_device w=300\n")
    geometry = runner.read_clamp_geometry(path)
    assert geometry == {"w": 300.0}
    assert "nscr a nt pt k druvane_scr_device w=300\n" in runner.device_include(geometry)


def test_expression_continuation_and_case(tmp_path):
    path = clamp_file(tmp_path, "NSCR a nt pt k DRUVANE_SCR_DEVICE W=450 lac = 1.0\n"
                                "+ rpw={12 * SPREAD + 0.5} ; spreading estimate\n")
    assert runner.read_clamp_geometry(path) == {"w": 450.0, "lac": 1.0, "rpw": 12.5}


def test_unrelated_parameter_is_left_alone(tmp_path):
    body = ".param rmetal=0.1k\nnscr a nt pt k druvane_scr_device w=450\n"
    assert runner.read_clamp_geometry(clamp_file(tmp_path, body)) == {"w": 450.0}
    body = ".param rmetal=0.1k\nnscr a nt pt k druvane_scr_device w=450 rpw={rmetal}\n"
    with pytest.raises(runner.GeometryError):
        runner.read_clamp_geometry(clamp_file(tmp_path, body))


@pytest.mark.parametrize("body", [
    "",
    "* nscr a nt pt k druvane_scr_device w=450\n",
    "nscr a nt pt k druvane_scr_device w=450\nnscr2 b nt pt k druvane_scr_device w=450\n",
    "nscr a nt pt k druvane_scr_device w=45o\n",
    "nscr a nt pt k druvane_scr_device w=450u\n",
    "nscr a nt pt k druvane_scr_device w=450 m=2\n",
    "nscr a nt pt k druvane_scr_device w={450 * width_scale}\n",
    "nscr a nt pt k druvane_scr_device w=0\n",
    "nscr a nt pt k druvane_scr_device w=450 rpw=-1\n",
    "nscr a nt pt k druvane_scr_device w=450 lac\n",
    "nscr a nt pt k druvane_scr_device w={450 / (spread - 1)}\n",
])
def test_garbled_or_missing_instance_fails(tmp_path, body):
    with pytest.raises(runner.GeometryError):
        runner.read_clamp_geometry(clamp_file(tmp_path, body))


def test_missing_model_or_file_fails(tmp_path):
    path = tmp_path / "clamp.spice"
    path.write_text(HEADER + "nscr a nt pt k druvane_scr_device w=450\n.ends druvane_clamp\n")
    with pytest.raises(runner.GeometryError):
        runner.read_clamp_geometry(path)
    with pytest.raises(runner.GeometryError):
        runner.read_clamp_geometry(tmp_path / "absent.spice")


def test_never_only_where_allowed():
    figures = runner.parse_figures("latch_open_ns = never\nlatch_peak_v = never\nlatch_end_v = 1.5\n",
                                   ("latch_open_ns", "latch_peak_v", "latch_end_v"))
    assert math.isinf(figures["latch_open_ns"])
    assert math.isnan(figures["latch_peak_v"])
    assert figures["latch_end_v"] == 1.5


def test_listed_misses_name_checks_that_run():
    checks = set()
    for name, geometry_names, temperatures, *_ in runner.BOUNDS:
        checks.update((geometry, name, temperature)
                      for geometry in geometry_names for temperature in temperatures)
    for name, geometry_names, *_ in runner.TRENDS:
        checks.update((geometry, name, "trend") for geometry in geometry_names)
    for lower, factor, higher, geometry_names, _ in runner.ORDERS:
        checks.update((geometry, runner.order_name(lower, factor, higher), temperature)
                      for geometry in geometry_names for temperature in runner.TEMPERATURES)
    assert set(runner.LISTED_MISSES) <= checks


def test_order_figures_are_printed():
    printed = {name for names in runner.DECKS.values() for name in names}
    for lower, factor, higher, *_ in runner.ORDERS:
        assert lower in printed and higher in printed and 0.0 < factor <= 1.0
    assert runner.order_name("latch_peak_v", 0.5, "latch_open_peak_v") == \
        "latch_peak_v < 0.5 x latch_open_peak_v"
