#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]

import figures  # noqa: E402
import fit  # noqa: E402
import waveform  # noqa: E402
from waveform import WaveformError  # noqa: E402

MODEL = ROOT / "models" / "druvane_clamp_model.sv"

# the corner's run folder, header and netlist, from signoff's environment
FOLDER = HEADER = NETLIST = None

HOLD_RAILS = (1.98, 3.3)
TLP_LEVELS = (30, 45, 60, 75, 90)
TLP_WINDOW = (70e-9, 90e-9)
TLP_FIT_FROM = 0.4
TURN_ON_END = 20e-9
JUNCTION_FIT = (0.2, 1.33)
TRIGGER_FIT = (1.2, 3.5)
HOLDING_START = 8e-6
HOLDING_SPAN = 2.0
RAMPS = {"firing": 50e-9, "quiet": 1e-6}

# ngspice's own failures, a failed measure, and the transient fallback of a failed
# operating point, which leaves the circuit unsettled
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|transient op|failed!$", re.I | re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


class BenchError(Exception):
    pass


# decks

def netlist_cells(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}


def deck_text(deck, parameters, header, netlist):
    """The deck with the corner's header and netlist, project includes made absolute and
    its own copies of the netlist's cells left out."""
    lines = deck.read_text().splitlines()
    held = netlist_cells(netlist)
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include:
            path = (ROOT / include[1]).resolve()
            if path.stem.lower() in held:
                continue
            line = f".include {path}"
        body.append(line)
    overrides = [f".param {name}={value}" for name, value in parameters.items()]
    ends = [number for number, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"{deck} has no .end")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body[:ends[-1]], *overrides,
                      *body[ends[-1]:]]) + "\n"


def simulate(name, deck, **parameters):
    """Run a deck in its own folder and return the folder and the values it echoed."""
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(ROOT / deck, parameters, HEADER, NETLIST))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problem = ERROR.search(log)
    if done.returncode != 0 or problem:
        reason = problem[0].strip() if problem else f"exit status {done.returncode}"
        raise BenchError(f"ngspice run {name} failed ({reason}), see {folder / 'run.log'}")
    return folder, {key.lower(): value for key, value in VALUE.findall(log)}


def echoed(values, name, folder):
    try:
        return float(values[name])
    except (KeyError, ValueError):
        raise BenchError(f"{folder / 'run.log'} holds no value for {name}") from None


# block characterisation

def detector():
    folder, values = simulate("detector", "benches/model/detector.sp")
    return {"TAU_DET": echoed(values, "tau_det_ns", folder) * 1e-9}


def driver():
    folder, values = simulate("driver", "benches/model/driver.sp")
    rail, current = waveform.read(folder / "trigger_current.txt", ["v-sweep", "i_source"], scale="v-sweep")
    k, vt = fit.square_law(rail, current, *TRIGGER_FIT)
    return {
        "V_LAG": echoed(values, "v_lag", folder),
        "K_TRIG": k,
        "VT_TRIG": vt,
        "V_TRIG_ON": fit.level_crossing(rail, current, fit.TRIGGER_LIMIT),
    }


def hold(tau_det):
    runs = []
    for rail in HOLD_RAILS:
        folder, _ = simulate(f"hold_{rail:g}", "benches/model/hold.sp", rail=rail)
        t, v_vdd, v_det, v_kickb = waveform.read(folder / "hold.txt", ["time", "v_vdd", "v_det", "v_kickb"])
        kick_start = waveform.first_below(t, v_kickb - 0.5 * v_vdd, 0.0, 10e-9)
        if kick_start is None:
            raise BenchError(f"the hold's kick never starts on the {rail:g} V rail")
        kick_end = waveform.first_above(t, v_kickb - 0.5 * v_vdd, 0.0, kick_start)
        release = None if kick_end is None else waveform.first_above(t, v_det - 0.5 * v_vdd, 0.0, kick_end)
        if release is None:
            raise BenchError(f"the hold does not end within the record on the {rail:g} V rail")
        runs.append((rail, kick_end, release, kick_end - kick_start))
    tau, release_level = fit.hold_timer([run[:3] for run in runs], tau_det)
    return {"T_KICK": runs[0][3], "TAU_HOLD": tau, "V_RELEASE": release_level}


def bleed():
    folder, values = simulate("bleed", "benches/model/bleed.sp")
    return {"R_BLEED": echoed(values, "r_bleed_mohm", folder) * 1e6}


def junctions():
    folder, _ = simulate("junctions", "benches/model/junctions.sp")
    current, v_pad, i_rail = waveform.read(folder / "junctions.txt", ["i-sweep", "v_pad", "i_rail"],
                                           scale="i-sweep")
    vt_up, r_up = fit.line(current, v_pad, *JUNCTION_FIT)
    _, f_rail = fit.line(current, i_rail, *JUNCTION_FIT)
    vt_dn, r_dn = fit.line(-current, -v_pad, *JUNCTION_FIT)
    return {"VT_UP": vt_up, "R_UP": r_up, "F_RAIL": f_rail, "VT_DN": vt_dn, "R_DN": r_dn}


def tlp(parameters):
    """Latched I-V from the pulses' flat tops, and Q_ON from their turn-on."""
    points, charges, shares = [], [], []
    for level in TLP_LEVELS:
        folder, _ = simulate(f"tlp_{level}", "benches/model/tlp.sp", vtlp=level)
        t, v_pad, i_pad, v_vdd, v_det, i_string, i_up = waveform.read(
            folder / "tlp.txt", ["time", "v_pad", "i_pad", "v_vdd", "v_det", "i_string", "i_up"])
        points.append((fit.window_mean(t, i_pad, *TLP_WINDOW), fit.window_mean(t, v_pad, *TLP_WINDOW)))
        charge = fit.trigger_charge(t, v_vdd, v_det, parameters["V_LAG"], parameters["K_TRIG"],
                                    parameters["VT_TRIG"])
        flowing = i_string + i_up
        turning = (t < TURN_ON_END) & (flowing > 0.05)
        rising = fit.turn_on(charge[turning], i_string[turning] / flowing[turning])
        charges.append(rising[0])
        shares.append(rising[1])
    current, voltage = np.array(points).T
    v_on, r_on = fit.line(current, voltage, TLP_FIT_FROM, np.inf)
    q_on = fit.charge_per_share(np.concatenate(charges), np.concatenate(shares))
    np.savetxt(FOLDER / "tlp_iv.txt", np.array(points), header="i_pad v_pad")
    return {"V_ON": v_on, "R_ON": r_on, "Q_ON": q_on}


def capacitance():
    folder, values = simulate("capacitance", "benches/model/capacitance.sp")
    return {"C_PAD": echoed(values, "c_pad_ff", folder) * 1e-15, "C_VDD": echoed(values, "c_vdd_pf", folder) * 1e-12}


def holding():
    folder, _ = simulate("holding", "benches/holding.sp")
    record = folder / "holding.txt"
    found = dict(figures.holding(record, HOLDING_START))
    if not found["hold_v"] > 0:
        raise BenchError(f"no holding point in {record}")
    i_hold = found["hold_ma"] * 1e-3
    t, v_pad, i_pad = waveform.read(record, ["time", "v_pad", "i_pad"])
    ramp = t >= HOLDING_START
    _, r_hold = fit.line(i_pad[ramp], v_pad[ramp], i_hold, HOLDING_SPAN * i_hold)
    return {"V_HOLD": found["hold_v"], "I_HOLD": i_hold, "R_HOLD": r_hold}


# model

PARAMETER_UNITS = {
    "TAU_DET": ("tau_det_ns", 1e9), "V_LAG": ("v_lag_v", 1), "K_TRIG": ("k_trig_ma_v2", 1e3),
    "VT_TRIG": ("vt_trig_v", 1), "V_TRIG_ON": ("v_trig_on_v", 1), "T_KICK": ("t_kick_ns", 1e9),
    "TAU_HOLD": ("tau_hold_us", 1e6), "V_RELEASE": ("v_release_v", 1), "VT_UP": ("vt_up_v", 1),
    "R_UP": ("r_up_ohm", 1), "F_RAIL": ("f_rail", 1), "VT_DN": ("vt_dn_v", 1), "R_DN": ("r_dn_ohm", 1), "V_ON": ("v_on_v", 1),
    "R_ON": ("r_on_ohm", 1), "Q_ON": ("q_on_pc", 1e12), "V_HOLD": ("v_hold_v", 1),
    "I_HOLD": ("i_hold_ma", 1e3), "R_HOLD": ("r_hold_ohm", 1), "C_PAD": ("c_pad_ff", 1e15),
    "C_VDD": ("c_vdd_pf", 1e12), "R_BLEED": ("r_bleed_mohm", 1e-6),
}


def write_parameters(parameters):
    listed = ", ".join(f".{name}({value:.6g})" for name, value in parameters.items())
    path = FOLDER / "druvane_clamp_parameters.svh"
    path.write_text(f"`define DRUVANE_PARAMETERS {listed}\n")
    return path


def icarus(bench, parameters_file, **overrides):
    folder = FOLDER / f"model_{bench}" / "_".join(f"{key}_{value}" for key, value in overrides.items())
    folder.mkdir(parents=True, exist_ok=True)
    flags = [f"-P{bench}_tb.{key}={value}" for key, value in overrides.items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", *flags, "-o", "run.vvp", str(parameters_file),
                               str(MODEL), str(HERE / f"{bench}_tb.sv")],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout.strip() or compiled.stderr.strip():
        raise BenchError(f"iverilog on the {bench} bench: {(compiled.stdout + compiled.stderr).strip()}")
    done = subprocess.run(["vvp", "-n", "run.vvp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^(fatal|error)", log):
        raise BenchError(f"the model's {bench} bench failed, see {folder / 'run.log'}")
    return folder, {key.lower(): value for key, value in VALUE.findall(log)}


def model_states(folder):
    t, trigger, flag = waveform.read(folder / "ramp_model.txt", ["time", "trigger", "false_trigger"])
    return fit.asserted(t, trigger > 0.5), fit.asserted(t, flag > 0.5)


def transistor_states(folder):
    t, i_pt, i_nt, ic_npn, ic_pnp = waveform.read(folder / "ramp.txt", ["time", "i_pt", "i_nt", "ic_npn", "ic_pnp"])
    ends, trigger, flag = fit.transistor_states(t, i_pt, i_nt, ic_npn, ic_pnp)
    return fit.asserted(ends, trigger), fit.asserted(ends, flag)


def main():
    global FOLDER, HEADER, NETLIST
    FOLDER, HEADER, NETLIST = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))

    parameters = detector()
    parameters |= driver()
    parameters |= hold(parameters["TAU_DET"])
    parameters |= bleed()
    parameters |= junctions()
    parameters |= tlp(parameters)
    parameters |= capacitance()
    parameters |= holding()
    parameters_file = write_parameters(parameters)
    for name, value in parameters.items():
        figure, scale = PARAMETER_UNITS[name]
        print(f"{figure} = {value * scale:.6g}")

    # hbm: model and transistors
    _, values = icarus("hbm", parameters_file)
    model_peak = echoed(values, "model_peak_pad_v", FOLDER / "model_hbm")
    folder, _ = simulate("hbm", "benches/hbm.sp")
    transistor_peak = dict(figures.hbm(folder / "hbm.txt", 0.0))["peak_pad_v"]
    print(f"model_peak_pad_v = {model_peak:.4f}")
    print(f"transistor_peak_pad_v = {transistor_peak:.4f}")
    print(f"hbm_error_pct = {fit.error_pct(model_peak, transistor_peak):.3f}")

    # ramps: trigger state and flag of the model against the transistors
    mismatches = 0
    for name, ramp in RAMPS.items():
        model_folder, _ = icarus("ramp", parameters_file, RAMP=ramp)
        transistor_folder, _ = simulate(f"ramp_{name}", "benches/model/ramp.sp", ramp=ramp)
        for kind, model, transistors in zip(("trigger", "flag"), model_states(model_folder),
                                            transistor_states(transistor_folder)):
            print(f"{name}_{kind}_model = {int(model[0])}")
            print(f"{name}_{kind}_transistors = {int(transistors[0])}")
            print(f"{name}_{kind}_model_us = {model[2] * 1e6:.4g}")
            print(f"{name}_{kind}_transistors_us = {transistors[2] * 1e6:.4g}")
            if model[0] != transistors[0]:
                print(f"model: the {kind} disagrees on the {name} ramp: model {model[0]}, transistors {transistors[0]}",
                      file=sys.stderr)
                mismatches += 1
    print(f"state_mismatches = {mismatches}")

    _, values = icarus("reset", parameters_file)
    failures = echoed(values, "reset_failures", FOLDER / "model_reset")
    if failures:
        raise BenchError(f"the model's reset bench found {failures:g} unknown outputs")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
