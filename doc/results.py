#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
MAIN = "druvane"
PNP = "druvane_pnp"
CORE = "druvane_core"
HRHC = "druvane_hrhc"

# the drawn core's figures: label, figure, unit, source
LAYOUT = (
    ("core area, drawn", "druvane_core.area_um2", "um2", "drawn layout"),
    ("core wiring capacitance", "druvane_core.wiring_fF", "fF", "extracted"),
)

LABELS = {
    "peak_pad_hbm": "peak pad voltage, 2 kV HBM",
    "turn_on": "turn-on, pad below 3.3 V",
    "holding_hot": "holding voltage at 105 C",
    "false_trigger_step_trigger": "trigger current, 0.5 V supply step",
    "false_trigger_step_scr": "SCR current, 0.5 V supply step",
    "false_trigger_ramp_trigger": "trigger current, 1 us power-up",
    "false_trigger_ramp_scr": "SCR current, 1 us power-up",
    "false_trigger_data_trigger": "trigger current, 1 GHz pad data",
    "false_trigger_data_scr": "SCR current, 1 GHz pad data",
    "pad_cap": "pad capacitance at 0.9 V, 1 GHz",
    "quiescent": "quiescent current, 27 C",
    "clamp_function_tt": "SCR latched under HBM, tt",
    "clamp_function": "SCR latched under HBM",
    "model_agreement": "real-number model against transistors",
    "model_peak_pad": "peak pad voltage, 2 kV HBM, model",
    "model_states": "ramps where the model's trigger state or flag disagrees",
    "peak_pad_fast_edge": "peak pad voltage, 1 ns rise (stretch)",
    "turn_on_fast": "turn-on within 8 ns (stretch)",
    "latchup": "SCR current after a latch-up kick",
    "hold_time_fast": "hold time, fast corner",
    "hold_time_slow": "hold time, slow corner",
    "hold_idle": "idle current of the hold at 1.98 V",
    "peak_pad_ns": "peak pad voltage magnitude, NS mode",
    "peak_pad_pd": "peak pad voltage, PD mode",
    "peak_pad_powered": "peak pad voltage, powered chip",
    "device_voltage_hbm": "largest core device voltage, PS mode",
    "device_voltage_hbm_fast": "largest core device voltage, 1 ns rise",
    "device_voltage_hbm_ns": "largest core device voltage, NS mode",
    "device_voltage_hbm_pd": "largest core device voltage, PD mode",
    "device_voltage_hbm_powered": "largest core device voltage, powered chip",
    "junction_d1": "d1 current per um of junction, PS mode",
    "metal_d1": "d1 metal rise, PS mode",
    "cuts_d1": "d1 current per cut, PS mode",
    "junction_d2": "d2 current per um of junction, PS mode",
    "metal_d2": "d2 metal rise, PS mode",
    "cuts_d2": "d2 current per cut, PS mode",
    "junction_d_up": "d_up current per um of junction, PD mode",
    "metal_d_up": "d_up metal rise, PD mode",
    "cuts_d_up": "d_up current per cut, PD mode",
    "junction_d_up_powered": "d_up current per um of junction, powered chip",
    "metal_d_up_powered": "d_up metal rise, powered chip",
    "cuts_d_up_powered": "d_up current per cut, powered chip",
    "junction_d_up_5n": "d_up current per um of junction, PS mode on 5 nF",
    "metal_d_up_5n": "d_up metal rise, PS mode on 5 nF",
    "cuts_d_up_5n": "d_up current per cut, PS mode on 5 nF",
    "junction_d_dn": "d_dn current per um of junction, NS mode",
    "metal_d_dn": "d_dn metal rise, NS mode",
    "cuts_d_dn": "d_dn current per cut, NS mode",
}

# the pad capacitance on the high-capacitance extraction, a configuration of its own
HRHC_ROW = ("pad_cap_hrhc", "pad capacitance at 0.9 V, 1 GHz, high-capacitance extraction", "ss_cold")
HRHC_CONFIG = "druvane_hrhc.toml"

# zap modes: bench and its mode, for the peak and device-voltage table
MODES = (
    ("hbm", "PS, vdd floating on 100 pF"),
    ("hbm_fast", "PS, 1 ns rise"),
    ("hbm_ns", "NS, vdd floating on 100 pF"),
    ("hbm_pd", "PD, vss floating on 100 pF"),
    ("hbm_powered", "PS on a powered chip, 1.98 V"),
)

# each drawn path in the mode that loads it: label, bench and figure prefix
PATHS = (
    ("d1", "hbm", "d1"),
    ("d2", "hbm", "d2"),
    ("d_up, PD", "hbm_pd", "d_up"),
    ("d_up, powered chip", "hbm_powered", "d_up"),
    ("d_up, PS on 5 nF", "hbm", "d_up_5n"),
    ("d_dn, NS", "hbm_ns", "d_dn"),
)
JUNCTION_LIMIT = 10.0
HBM_LEVEL = 2.0

# bench, figure and its unit, for the discharge table
DISCHARGE = (
    ("hbm", "peak_pad_v", "V"),
    ("hbm", "scr_ma", "mA"),
    ("hbm", "release_ma", "mA"),
    ("hbm", "tail_peak_v", "V"),
    ("hbm", "hold_us", "us"),
    ("hbm_fast", "peak_pad_v", "V"),
    ("turn_on", "below_3v3_ns", "ns"),
    ("turn_on", "on_time_ns", "ns"),
    ("turn_on", "pad_1us_v", "V"),
    ("holding", "hold_v", "V"),
    ("holding", "hold_ma", "mA"),
    ("holding", "hold_scr_ma", "mA"),
    ("holding", "hold_trigger_ua", "uA"),
)

# the real-number model's parameters and figures: SV parameter (or none), figure,
# unit, meaning and what it is taken from
MODEL = (
    ("TAU_DET", "tau_det_ns", "ns", "detector time constant", "schematic, detector, loaded by the driver"),
    ("V_LAG", "v_lag_v", "V", "lag of det behind the rail that fires the driver", "schematic, driver, det swept at 1.98 V"),
    ("K_TRIG", "k_trig_ma_v2", "mA/V2", "source current k (rail - VT_TRIG)^2 once fired", "schematic, driver and trigger, rail swept"),
    ("VT_TRIG", "vt_trig_v", "V", "threshold of that square law", "schematic, driver and trigger, rail swept"),
    ("V_TRIG_ON", "v_trig_on_v", "V", "rail at which the fired source reaches 100 uA", "schematic, driver and trigger, rail swept"),
    ("T_KICK", "t_kick_ns", "ns", "kick that charges the hold's timer to the rail", "schematic, hold, 1.98 V rail edge"),
    ("TAU_HOLD", "tau_hold_us", "us", "timer decay", "schematic, hold, 1.98 V and 3.3 V rail edges"),
    ("V_RELEASE", "v_release_v", "V", "timer level at which the hold lets det go", "schematic, hold, 1.98 V and 3.3 V rail edges"),
    ("R_BLEED", "r_bleed_mohm", "Mohm", "rail bleed", "schematic, bleed at 1.98 V"),
    ("VT_UP", "vt_up_v", "V", "d_up knee, pad to rail", "extracted, clamp, rail at 0 V, 0.2 to 1.33 A"),
    ("R_UP", "r_up_ohm", "ohm", "d_up slope", "extracted, clamp, rail at 0 V, 0.2 to 1.33 A"),
    ("F_RAIL", "f_rail", "", "share of d_up's current that reaches the rail", "extracted, clamp, rail at 0 V, 0.2 to 1.33 A"),
    ("VT_DN", "vt_dn_v", "V", "d_dn knee, vss to pad", "extracted, clamp, -0.2 to -1.33 A"),
    ("R_DN", "r_dn_ohm", "ohm", "d_dn slope", "extracted, clamp, -0.2 to -1.33 A"),
    ("V_ON", "v_on_v", "V", "latched I-V intercept, trigger on", "extracted, clamp, 100 ns pulses from 0.5 A, 70 to 90 ns"),
    ("R_ON", "r_on_ohm", "ohm", "latched I-V slope, trigger on", "extracted, clamp, 100 ns pulses from 0.5 A, 70 to 90 ns"),
    ("Q_ON", "q_on_pc", "pC", "trigger charge at which the SCR takes the whole current", "extracted, clamp, the same pulses' first 20 ns"),
    ("V_HOLD", "v_hold_v", "V", "holding voltage, trigger off, at the corner's temperature", "extracted, clamp, holding bench"),
    ("I_HOLD", "i_hold_ma", "mA", "holding current, trigger off, at the corner's temperature", "extracted, clamp, holding bench"),
    ("R_HOLD", "r_hold_ohm", "ohm", "I-V slope from the holding point to twice its current", "extracted, clamp, holding bench"),
    ("C_PAD", "c_pad_ff", "fF", "pad capacitance at 0.9 V, 1 GHz", "extracted, clamp, vdd powered"),
    ("C_VDD", "c_vdd_pf", "pF", "the macro's own rail capacitance", "extracted, clamp, 1 MHz"),
    ("", "model_peak_pad_v", "V", "model's hbm peak", "model in Icarus"),
    ("", "transistor_peak_pad_v", "V", "transistors' hbm peak", "extracted, hbm deck, same corner"),
    ("", "hbm_error_pct", "%", "difference against the transistors", "model, model_agreement row"),
    ("", "firing_trigger_model_us", "us", "model's trigger state on the 50 ns ramp", "model in Icarus"),
    ("", "firing_trigger_transistors_us", "us", "transistors' trigger state on the 50 ns ramp", "extracted, ramp deck, same corner"),
)

# sign-off's name for the netlist a value came from, as the tables print it
NETLISTS = {"configured": "extracted", "schematic": "schematic"}

FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
BEGIN = "<!-- {name}: generated by make results (doc/results.py) from the sign-off's values; edit the generator, not this table -->"
END = "<!-- {name}: end -->"


class ResultsError(Exception):
    pass


# reading

def read_rows(config, root=None):
    """The [[spec]] rows of a configuration and of every file it includes."""
    root = root if root is not None else config.parent.parent
    with open(config, "rb") as stream:
        data = tomllib.load(stream)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    rows = []
    for name in included:
        rows += read_rows(root / name, root)
    return rows + data.get("spec", [])


def read_layout(folder):
    path = folder / "report.json"
    try:
        with open(path) as stream:
            figures = json.load(stream).get("figures", {})
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError:
        raise ResultsError(f"{path}: not a report") from None
    values = {}
    for _, name, _, _ in LAYOUT:
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ResultsError(f"{path}: no figure {name}")
        values[name] = value
    return values


def read_values(folder):
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            records = list(csv.DictReader(stream))
    except OSError as error:
        raise ResultsError(f"{path}: cannot read ({error.strerror})") from None
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise ResultsError(f"{path}: not a values table")

    values = {}
    for number, record in enumerate(records, 2):
        corner = record["where"].split()[0]
        try:
            value = float(record["value"])
        except ValueError:
            raise ResultsError(f"{path}: line {number}: '{record['value']}' is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}: line {number}: value is not finite")
        if record["netlist"] not in NETLISTS:
            raise ResultsError(f"{path}: line {number}: unknown netlist '{record['netlist']}'")
        values.setdefault((record["row"], corner), []).append((value, NETLISTS[record["netlist"]]))
    return values


def read_figures(folder, bench, corner, log="post.log"):
    runs = sorted((folder / "spec" / bench).glob(f"{corner}*/{log}"))
    if len(runs) != 1:
        raise ResultsError(f"{folder}/spec/{bench}: expected one run at {corner}, found {len(runs)}")
    figures = {}
    for line in runs[0].read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# tables

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.3g}"


def worst(row, entries):
    pick = min if "min" in row else max
    return pick(value for value, _ in entries)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])} {unit}"
    if "min" in row:
        return f"at least {number(row['min'])} {unit}"
    return f"at most {number(row['max'])} {unit}"


def row_table(rows, main, pnp, layout, hrhc_rows, hrhc):
    lines = ["| row | limit | tt | ss_cold | ff_hot | with the PNPs, worst | netlist |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        cells = []
        netlists = set()
        for corner in CORNERS:
            entries = main.get((name, corner))
            if entries:
                cells.append(number(worst(row, entries)))
                netlists.update(netlist for _, netlist in entries)
            else:
                cells.append("")
        pnp_entries = [entry for corner in CORNERS for entry in pnp.get((name, corner), [])]
        cells.append(number(worst(row, pnp_entries)) if pnp_entries else "")
        if not netlists:
            status = "not measured (signoff/pending)"
        elif row["figure"].startswith("model."):
            status = "model"
        else:
            status = ", ".join(sorted(netlists))
        label = LABELS.get(name, name.replace("_", " "))
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    name, label, corner = HRHC_ROW
    matches = [row for row in hrhc_rows if row["name"] == name]
    if len(matches) != 1:
        raise ResultsError(f"{HRHC_CONFIG}: expected one row {name}, found {len(matches)}")
    entries = hrhc.get((name, corner))
    value = number(worst(matches[0], entries)) if entries else ""
    status = "extracted, high capacitance" if entries else "not measured (signoff/pending)"
    lines.append(f"| {label} | {limit_text(matches[0])} |  | {value} |  |  | {status} |")
    for label, name, unit, source in LAYOUT:
        value = f"{number(layout[name])} {unit}"
        lines.append(f"| {label} | no limit | {value} | {value} | {value} |  | {source} |")
    return lines


class FigureCache:
    def __init__(self, folder):
        self.folder = folder
        self.logs = {}

    def __call__(self, bench, corner, name):
        key = (bench, corner)
        if key not in self.logs:
            self.logs[key] = read_figures(self.folder, bench, corner)
        if name not in self.logs[key]:
            raise ResultsError(f"{self.folder}/spec/{bench} at {corner}: no figure {name}")
        return self.logs[key][name]


def mode_table(main_folder):
    figure = FigureCache(main_folder)
    lines = ["| bench | mode | peak pad voltage, " + ", ".join(CORNERS) + " (V) | largest core device voltage, "
             + ", ".join(CORNERS) + " (V) |", "|---|---|---|---|"]
    for bench, mode in MODES:
        peaks = " / ".join(number(figure(bench, corner, "peak_pad_mag_v")) for corner in CORNERS)
        devices = " / ".join(number(figure(bench, corner, "device_max_v")) for corner in CORNERS)
        lines.append(f"| {bench} | {mode} | {peaks} | {devices} |")
    return lines


def path_table(main_folder):
    """Each path at its worst corner, and the HBM level at the junction figure and at half of it."""
    figure = FigureCache(main_folder)
    lines = ["| path | bench | peak current (mA) | I2t (A2 us) | junction (mA/um) | metal rise (K) | "
             "per cut (mA) | HBM level at 10 mA/um (kV) | at 5 mA/um (kV) |", "|---|---|---|---|---|---|---|---|---|"]
    for label, bench, prefix in PATHS:
        values = {name: max(figure(bench, corner, f"{prefix}_{name}") for corner in CORNERS)
                  for name in ("peak_ma", "i2t_a2us", "ma_per_um", "rise_k", "ma_per_cut")}
        level = HBM_LEVEL * JUNCTION_LIMIT / values["ma_per_um"]
        cells = [number(values[name]) for name in ("peak_ma", "i2t_a2us", "ma_per_um", "rise_k", "ma_per_cut")]
        lines.append(f"| {label} | {bench} | " + " | ".join(cells) + f" | {number(level)} | {number(level / 2)} |")
    return lines


def discharge_table(main_folder, pnp_folder):
    lines = ["| bench | figure | " + " | ".join(CORNERS) + " | " + " | ".join(f"{c} with the PNPs" for c in CORNERS) + " |",
             "|---|---|" + "---|" * (2 * len(CORNERS))]
    figures = [FigureCache(main_folder), FigureCache(pnp_folder)]
    for bench, name, unit in DISCHARGE:
        cells = [number(figure(bench, corner, name)) for figure in figures for corner in CORNERS]
        lines.append(f"| {bench} | {name} ({unit}) | " + " | ".join(cells) + " |")
    return lines


def model_table(main_folder):
    lines = ["| parameter | unit | meaning | taken from | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    logs = {corner: read_figures(main_folder, "model", corner, "command.log") for corner in CORNERS}
    for parameter, name, unit, meaning, source in MODEL:
        cells = []
        for corner in CORNERS:
            if name not in logs[corner]:
                raise ResultsError(f"{main_folder}/spec/model at {corner}: no figure {name}")
            cells.append(number(logs[corner][name]))
        label = parameter or name
        lines.append(f"| {label} | {unit} | {meaning} | {source} | " + " | ".join(cells) + " |")
    return lines


# documents

def replace_block(text, name, lines, path):
    begin, end = BEGIN.format(name=name), END.format(name=name)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ResultsError(f"{path}: needs exactly one '{begin}' and one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results.py", description="Write the sign-off's values into the documents.")
    parser.add_argument("--build", type=Path, default=Path("build/signoff"))
    parser.add_argument("--config", type=Path, default=Path("signoff/druvane.toml"))
    parser.add_argument("documents", nargs="+", type=Path)
    arguments = parser.parse_args(argv)

    try:
        rows = read_rows(arguments.config)
        main_folder, pnp_folder = arguments.build / MAIN, arguments.build / PNP
        builders = {
            "results": lambda: row_table(rows, read_values(main_folder), read_values(pnp_folder),
                                         read_layout(arguments.build / CORE),
                                         read_rows(arguments.config.parent / HRHC_CONFIG),
                                         read_values(arguments.build / HRHC)),
            "modes": lambda: mode_table(main_folder),
            "paths": lambda: path_table(main_folder),
            "discharge": lambda: discharge_table(main_folder, pnp_folder),
            "model": lambda: model_table(main_folder),
        }
        tables = {}
        texts = {}
        for path in arguments.documents:
            text = path.read_text()
            names = [name for name in builders if BEGIN.format(name=name) in text]
            if not names:
                raise ResultsError(f"{path}: holds no generated table")
            for name in names:
                if name not in tables:
                    tables[name] = builders[name]()
                text = replace_block(text, name, tables[name], path)
            texts[path] = text

        # every table is read before any document is written
        for path, text in texts.items():
            path.write_text(text)
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
