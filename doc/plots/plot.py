#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "runs")]
import table
import waveform


def one(folder, pattern):
    files = sorted(Path(folder).glob(pattern))
    if len(files) != 1:
        raise SystemExit(f"plot: expected one {pattern} under {folder}, found {len(files)}")
    return files[0]


def load(folder, bench, names):
    return waveform.read(one(folder, f"spec/{bench}/*/{bench}.txt"), names)


def model_parameters(folder):
    text = one(folder, "spec/model/*/druvane_clamp_parameters.svh").read_text()
    return {name: float(value) for name, value in re.findall(r"\.(\w+)\(([^)]+)\)", text)}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def label(axis, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.legend(loc="lower right")
    axis.set_title(title)


def hbm_plot(runs, out):
    t, v_pad, i_pad = load(runs / "hbm", "hbm", ["time", "v_pad", "i_pad"])
    t_pnp, v_pnp = load(runs / "hbm_pnp", "hbm", ["time", "v_pad"])
    t_model, v_model = waveform.read(one(runs / "model", "spec/model/*/model_hbm/hbm_model.txt"), ["time", "pad_v"])
    figure, (early, whole) = plt.subplots(1, 2, figsize=(9, 3.4))

    early.plot(t * 1e9, v_pad, color="tab:blue", label="pad voltage")
    early.plot(t_pnp * 1e9, v_pnp, color="tab:blue", linestyle="--", label="with the PNPs, schematic")
    early.plot(t_model * 1e9, v_model, color="tab:green", linestyle="-.", label="real-number model")
    early.set_xlim(0, 20)
    early.set_xlabel("time (ns)")
    early.set_ylabel("pad voltage (V)", color="tab:blue")
    early.axhline(5.5, color="grey", linestyle=":", linewidth=1)
    early.legend(loc="lower right")
    current = early.twinx()
    current.plot(t * 1e9, i_pad, color="tab:red")
    current.set_ylabel("pad current (A)", color="tab:red")
    early.set_title("first 20 ns")

    whole.plot(t * 1e6, v_pad, color="tab:blue")
    whole.plot(t_pnp * 1e6, v_pnp, color="tab:blue", linestyle="--")
    whole.plot(t_model * 1e6, v_model, color="tab:green", linestyle="-.")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("pad voltage (V)")
    whole.axhline(5.5, color="grey", linestyle=":", linewidth=1)
    whole.set_title("whole discharge")

    figure.suptitle("2 kV HBM, 1.33 A peak, vdd floating, extracted core at tt")
    save(figure, out / "hbm_tt.png")


def turn_on_plot(runs, out):
    t, v_pad, v_ngate, v_vdd = load(runs / "turn_on", "turn_on", ["time", "v_pad", "v_ngate", "v_vdd"])
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(t * 1e9, v_pad, label="pad")
    axis.plot(t * 1e9, v_vdd, label="vdd (floating)")
    axis.plot(t * 1e9, v_ngate, label="ngate")
    axis.axhline(3.3, color="grey", linestyle=":", linewidth=1)
    axis.set_xlim(0, 100)
    label(axis, "time (ns)", "voltage (V)", "0 to 5 V step through 50 ohm, 10 ns rise, extracted core at tt")
    save(figure, out / "turn_on_tt.png")


def tlp_plot(runs, out):
    current, voltage = np.loadtxt(one(runs / "model", "spec/model/*/tlp_iv.txt"), ndmin=2).T
    model = model_parameters(runs / "model")
    fitted = np.linspace(model["I_HOLD"], 1.8, 200)
    line = np.minimum(model["V_HOLD"] + model["R_HOLD"] * (fitted - model["I_HOLD"]),
                      model["V_ON"] + model["R_ON"] * fitted)
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(voltage, current, "o", label="pulses, 70 to 90 ns mean")
    axis.plot(line, fitted, label="model's latched I-V")
    axis.plot([model["V_HOLD"]], [model["I_HOLD"]], "s", label="holding point, trigger off")
    axis.set_xlim(0, 6)
    axis.set_ylim(0, 1.8)
    label(axis, "pad voltage (V)", "pad current (A)", "100 ns pulses through 50 ohm, 1 ns rise, extracted core at tt")
    save(figure, out / "tlp_tt.png")


def rail_sweep_plot(log, out):
    with open(log, encoding="utf-8") as stream:
        found = list(table.runs(stream.read().splitlines(), "hbm_sweep", [log.parent / "rail-sweep"]))
    if not found or any(problem for *_, problem in found):
        raise SystemExit(f"plot: {log} holds no hbm_sweep runs, or a failed one")
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in dict.fromkeys(corner for corner, *_ in found):
        points = sorted((number(dict(pair.split("=", 1) for pair in settings.split())["crail"]),
                         float(values["peak_pad_v"]))
                        for name, settings, values, _ in found if name == corner)
        axis.plot(*zip(*points), "o-", label=corner)
    axis.set_xscale("log")
    axis.axhline(5.5, color="grey", linestyle=":", linewidth=1)
    axis.axvline(100e-12, color="grey", linestyle="--", linewidth=1)
    label(axis, "rail load on vdd (F)", "peak pad voltage (V)", "2 kV HBM against the rail load, extracted core")
    save(figure, out / "rail_sweep.png")


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def number(text):
    return float(text[:-1]) * SUFFIXES[text[-1]] if text[-1] in SUFFIXES else float(text)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot.py RUNS RAIL_SWEEP_LOG OUT")
    runs, rail_log, out = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    hbm_plot(runs, out)
    turn_on_plot(runs, out)
    tlp_plot(runs, out)
    rail_sweep_plot(rail_log, out)
