#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import waveform


def load(folder, bench, names):
    files = sorted(Path(folder).glob(f"spec/{bench}/*/{bench}.txt"))
    if len(files) != 1:
        raise SystemExit(f"plot: expected one {bench}.txt under {folder}, found {len(files)}")
    return waveform.read(files[0], names)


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
    figure, (early, whole) = plt.subplots(1, 2, figsize=(9, 3.4))

    early.plot(t * 1e9, v_pad, color="tab:blue", label="pad voltage")
    early.plot(t_pnp * 1e9, v_pnp, color="tab:blue", linestyle="--", label="with the PNPs, schematic")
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


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py RUNS OUT")
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    hbm_plot(runs, out)
    turn_on_plot(runs, out)
