import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results

CONFIG = ROOT / "signoff" / "druvane.toml"
BEGIN = results.BEGIN.format(name="results")
END = results.END.format(name="results")


def write_layout(folder, figures):
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"figures": figures}))


def write_values(folder, records):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},V,schematic" for row, where, value in records]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


def document(tmp_path, text):
    path = tmp_path / "doc.md"
    path.write_text(text)
    return path


def table_line(path, label):
    lines = [line for line in path.read_text().splitlines() if line.startswith(f"| {label} |")]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    # unequal values in both orders, so the worst must be picked, not the first
    write_values(folder / "druvane", [
        ("peak_pad_hbm", "tt", 4.9), ("peak_pad_hbm", "ss_cold", 5.1), ("peak_pad_hbm", "ff_hot", 4.8),
        ("holding_hot", "tt temp=105", 2.7), ("holding_hot", "ss_cold temp=105", 2.6),
        ("holding_hot", "ff_hot temp=105", 2.8),
        ("false_trigger_step_trigger", "ss_cold vdd=1.98 sample 1", 6.0),
        ("false_trigger_step_trigger", "ss_cold vdd=1.98 sample 2", 9.0),
        ("false_trigger_step_trigger", "ff_hot vdd=1.98 sample 1", 12.0),
        ("false_trigger_step_trigger", "ff_hot vdd=1.98 sample 2", 7.0),
    ])
    write_values(folder / "druvane_pnp", [
        ("peak_pad_hbm", "tt", 5.2), ("peak_pad_hbm", "ss_cold", 5.0), ("peak_pad_hbm", "ff_hot", 4.7),
        ("holding_hot", "tt temp=105", 2.9), ("holding_hot", "ss_cold temp=105", 2.5),
    ])
    write_layout(folder / "druvane_core", {"druvane_core.area_um2": 35870.98, "druvane_core.wiring_fF": 2170.9})
    write_values(folder / "druvane_hrhc", [("pad_cap_hrhc", "ss_cold route_cap=28.6f", 231.4)])
    return folder


def test_rows_take_the_worst_at_each_corner(tmp_path, build):
    path = document(tmp_path, f"intro\n{BEGIN}\nstale table\n{END}\nafter\n")

    assert results.main(["--build", str(build), "--config", str(CONFIG), str(path)]) == 0

    assert table_line(path, "peak pad voltage, 2 kV HBM") == [
        "peak pad voltage, 2 kV HBM", "at most 5.5 V", "4.9", "5.1", "4.8", "5.2", "schematic"]
    assert table_line(path, "holding voltage at 105 C")[2:6] == ["2.7", "2.6", "2.8", "2.5"]
    assert table_line(path, "trigger current, 0.5 V supply step")[2:5] == ["", "9", "12"]
    assert table_line(path, "real-number model against transistors")[-1] == "not measured (signoff/pending)"
    assert table_line(path, "peak pad voltage, 2 kV HBM, model")[-1] == "not measured (signoff/pending)"
    assert table_line(path, "core area, drawn")[1:5] == ["no limit", "35871 um2", "35871 um2", "35871 um2"]
    assert table_line(path, "core wiring capacitance")[-1] == "extracted"
    assert table_line(path, "pad capacitance at 0.9 V, 1 GHz, high-capacitance extraction")[1:4] == [
        "at most 250 fF", "", "231"]
    text = path.read_text()
    assert text.startswith("intro\n") and text.endswith("after\n") and "stale table" not in text


def test_missing_values_fail(tmp_path, build):
    (build / "druvane_pnp" / "spec" / "values.csv").unlink()
    path = document(tmp_path, f"{BEGIN}\n{END}\n")

    assert results.main(["--build", str(build), "--config", str(CONFIG), str(path)]) == 1
    assert path.read_text() == f"{BEGIN}\n{END}\n"


def test_garbled_value_fails(tmp_path, build, capsys):
    values = build / "druvane" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("5.1,", "five,"))
    path = document(tmp_path, f"{BEGIN}\n{END}\n")

    assert results.main(["--build", str(build), "--config", str(CONFIG), str(path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_document_without_a_table_fails(tmp_path, build):
    path = document(tmp_path, "no table here\n")

    assert results.main(["--build", str(build), "--config", str(CONFIG), str(path)]) == 1


def test_discharge_table_reads_each_run(tmp_path, build):
    for config, scale in (("druvane", 1.0), ("druvane_pnp", 2.0)):
        for bench, names in (("hbm", ["peak_pad_v", "scr_ma", "release_ma", "tail_peak_v", "hold_us"]),
                             ("hbm_fast", ["peak_pad_v"]),
                             ("turn_on", ["below_3v3_ns", "on_time_ns", "pad_1us_v"]),
                             ("holding", ["hold_v", "hold_ma", "hold_scr_ma", "hold_trigger_ua"])):
            for index, corner in enumerate(results.CORNERS):
                folder = build / config / "spec" / bench / (corner + ("_temp_105.0" if bench == "holding" else ""))
                folder.mkdir(parents=True)
                log = "".join(f"{name} = {scale * (index + 1) * (position + 1)}\n" for position, name in enumerate(names))
                (folder / "post.log").write_text("hbm tt: something\n" + log)
    begin, end = results.BEGIN.format(name="discharge"), results.END.format(name="discharge")
    path = document(tmp_path, f"{begin}\n{end}\n")

    assert results.main(["--build", str(build), "--config", str(CONFIG), str(path)]) == 0

    hold = [line for line in path.read_text().splitlines() if "hold_v (V)" in line][0]
    assert hold.split("|")[3:9] == [" 1 ", " 2 ", " 3 ", " 2 ", " 4 ", " 6 "]
    release = [line for line in path.read_text().splitlines() if "release_ma" in line][0]
    assert release.split("|")[3:9] == [" 3 ", " 6 ", " 9 ", " 6 ", " 12 ", " 18 "]


def test_rows_come_through_the_includes():
    names = [row["name"] for row in results.read_rows(CONFIG)]
    assert "peak_pad_hbm" in names and "hold_time_fast" in names and "latchup" in names


def test_missing_layout_figure_fails(tmp_path, build, capsys):
    write = build / "druvane_core" / "report.json"
    write.write_text(json.dumps({"figures": {"druvane_core.area_um2": 1.0}}))
    path = document(tmp_path, f"{BEGIN}\n{END}\n")

    assert results.main(["--build", str(build), "--config", str(CONFIG), str(path)]) == 1
    assert "druvane_core.wiring_fF" in capsys.readouterr().err


def test_configured_netlist_reads_as_extracted(tmp_path, build):
    values = build / "druvane" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",schematic", ",configured"))
    path = document(tmp_path, f"{BEGIN}\n{END}\n")

    assert results.main(["--build", str(build), "--config", str(CONFIG), str(path)]) == 0
    assert table_line(path, "peak pad voltage, 2 kV HBM")[-1] == "extracted"


def test_unknown_netlist_fails(tmp_path, build, capsys):
    values = build / "druvane" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",schematic", ",guessed", 1))
    path = document(tmp_path, f"{BEGIN}\n{END}\n")

    assert results.main(["--build", str(build), "--config", str(CONFIG), str(path)]) == 1
    assert "unknown netlist" in capsys.readouterr().err


def write_model_logs(build, skip=None):
    for index, corner in enumerate(results.CORNERS):
        folder = build / "druvane" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        lines = [f"{name} = {(index + 1) * (position + 1)}" for position, (_, name, *_) in enumerate(results.MODEL)
                 if name != skip]
        (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_model_table_reads_each_corner(tmp_path, build):
    write_model_logs(build)
    begin, end = results.BEGIN.format(name="model"), results.END.format(name="model")
    path = document(tmp_path, f"{begin}\n{end}\n")

    assert results.main(["--build", str(build), "--config", str(CONFIG), str(path)]) == 0
    q_on = table_line(path, "Q_ON")
    position = [name for _, name, *_ in results.MODEL].index("q_on_pc") + 1
    assert q_on[1] == "pC"
    assert q_on[4:7] == [str(position), str(2 * position), str(3 * position)]
    assert table_line(path, "hbm_error_pct")[1] == "%"


def test_model_table_fails_on_a_missing_parameter(tmp_path, build, capsys):
    write_model_logs(build, skip="r_on_ohm")
    begin, end = results.BEGIN.format(name="model"), results.END.format(name="model")
    path = document(tmp_path, f"{begin}\n{end}\n")

    assert results.main(["--build", str(build), "--config", str(CONFIG), str(path)]) == 1
    assert "no figure r_on_ohm" in capsys.readouterr().err


def test_model_rows_read_as_model(tmp_path, build):
    values = build / "druvane" / "spec" / "values.csv"
    values.write_text(values.read_text() + "model_agreement,tt,1.3,%,schematic\n")
    path = document(tmp_path, f"{BEGIN}\n{END}\n")

    assert results.main(["--build", str(build), "--config", str(CONFIG), str(path)]) == 0
    assert table_line(path, "real-number model against transistors")[2] == "1.3"
    assert table_line(path, "real-number model against transistors")[-1] == "model"


def write_post(folder, bench, corner, figures):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True, exist_ok=True)
    (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


PATH_FIGURES = ("peak_ma", "i2t_a2us", "ma_per_um", "rise_k", "ma_per_cut")


@pytest.fixture
def discharges(tmp_path, build):
    folder = build / "druvane"
    # a different corner is worst for each figure, in both orders
    for number, corner in enumerate(results.CORNERS):
        for bench, _ in results.MODES:
            figures = {"peak_pad_mag_v": [5.0, 5.2, 4.9][number], "device_max_v": [3.1, 2.9, 3.3][number]}
            for _, path_bench, prefix in results.PATHS:
                if path_bench == bench:
                    figures.update({f"{prefix}_peak_ma": [1300, 1330, 1290][number],
                                    f"{prefix}_i2t_a2us": [0.13, 0.12, 0.14][number],
                                    f"{prefix}_ma_per_um": [8.0, 8.3, 7.9][number],
                                    f"{prefix}_rise_k": [40, 30, 60][number],
                                    f"{prefix}_ma_per_cut": [9.0, 9.5, 8.0][number]})
            write_post(folder, bench, corner, figures)
    return build


def test_paths_take_each_figure_at_its_worst_corner(tmp_path, discharges):
    path = document(tmp_path, "<!-- paths: generated by make results (doc/results.py) from the sign-off's values; "
                    "edit the generator, not this table -->\nold\n<!-- paths: end -->\n")

    assert results.main(["--build", str(discharges), "--config", str(CONFIG), str(path)]) == 0

    # 10 mA/um over 8.3 mA/um at 2 kV is 2.41 kV
    assert table_line(path, "d_dn, NS") == ["d_dn, NS", "hbm_ns", "1330", "0.14", "8.3", "60", "9.5", "2.41", "1.2"]


def test_modes_give_every_corner(tmp_path, discharges):
    path = document(tmp_path, "<!-- modes: generated by make results (doc/results.py) from the sign-off's values; "
                    "edit the generator, not this table -->\nold\n<!-- modes: end -->\n")

    assert results.main(["--build", str(discharges), "--config", str(CONFIG), str(path)]) == 0

    assert table_line(path, "hbm_pd")[2:] == ["5 / 5.2 / 4.9", "3.1 / 2.9 / 3.3"]


def test_paths_fail_without_a_figure(tmp_path, discharges):
    (discharges / "druvane" / "spec" / "hbm_ns" / "ff_hot" / "post.log").write_text("peak_pad_mag_v = 1\n")
    path = document(tmp_path, "<!-- paths: generated by make results (doc/results.py) from the sign-off's values; "
                    "edit the generator, not this table -->\nold\n<!-- paths: end -->\n")

    assert results.main(["--build", str(discharges), "--config", str(CONFIG), str(path)]) == 1
