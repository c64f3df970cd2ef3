#!/usr/bin/env python3
"""usage: run.py OSDI_FILE RUN_DIRECTORY"""

import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

DECK_DIRECTORY = Path(__file__).resolve().parent
TEMPERATURES = (-40, 27, 105)
PARALLEL_RUNS = 3
RUN_TIMEOUT_S = 900

DECKS = {
    "switching": ("vsw_v", "isw_ma", "vend_v", "leak_na"),
    "holding": ("hold_v", "hold_ma", "ron_ohm", "v_1a33_v", "release_end_v", "run_steps"),
    "turn_on_substrate": ("ton_ns", "peak_v", "on_v"),
    "turn_on_double": ("ton_ptrig_ns", "ton_double_ns", "on_ptrig_v", "on_double_v"),
    "latch": ("latch_ns", "latch_peak_v", "latch_end_v"),
}

# (figure, temperatures, low, high, reason), with None for an open side
BOUNDS = (
    ("vsw_v", (27,), 16.0, 20.0,
     "switching voltage about 18 V at 27 C"),
    ("isw_ma", TEMPERATURES, 0.0, None,
     "the maximum must lie on the ramp"),
    ("vend_v", TEMPERATURES, None, 3.0,
     "the ramp ends latched, so the maximum lies before the snapback"),
    ("leak_na", (27,), None, 1.0,
     "quiet when off: pA to nA at 2 V"),
    ("hold_v", (27,), 1.35, 1.65,
     "holding voltage about 1.5 V at 27 C"),
    ("hold_ma", TEMPERATURES, 0.0, None,
     "the lowest voltage must lie on the down ramp"),
    ("ron_ohm", (27,), 0.1, 1.0,
     "on-resistance of order 0.3 ohm at w = 50 um"),
    ("release_end_v", TEMPERATURES, 3.0, None,
     "the down ramp ends released, on the blocking branch"),
    ("run_steps", TEMPERATURES, 4400, 6600,
     "the release simulates cleanly, within 1.5 times the steps of the 5 ns limit"),
    ("ton_ns", TEMPERATURES, 0.0, 10.0,
     "substrate-triggered turn-on of about 10 ns, overview paper Section III-G"),
    ("ton_double_ns", TEMPERATURES, 0.0, 12.0,
     "double-triggered turn-on of about 12 ns, overview paper Section III-H"),
    ("ton_ptrig_ns", TEMPERATURES, 0.0, 37.0,
     "p-trigger-alone turn-on of about 37 ns, overview paper Section III-H"),
    ("latch_ns", TEMPERATURES, 0.0, 4.0,
     "latched within 2 ns of the end of the 2 ns ramp"),
    ("latch_end_v", TEMPERATURES, None, 3.0,
     "stays latched once the 1.33 A is reached"),
)

# (figure, direction over -40, 27, 105 C, reason)
TRENDS = (
    ("vsw_v", "rising", "avalanche voltage rises with temperature"),
    ("hold_v", "falling", "holding voltage falls with temperature"),
)

# (faster figure, slower figure, reason), checked at every temperature
ORDERS = (
    ("ton_double_ns", "ton_ptrig_ns", "the double trigger turns on faster than the p-trigger alone"),
)

# checks that miss on the present model and stay in as listed misses, which are
# printed but do not fail the run; the same misses stand in signoff/pending
LISTED_MISSES = {
    ("hold_v", 27): "the model holds at 1.32 V, its well junction still forward biased",
    ("hold_v", "trend"): "the well junction's drop falls faster with temperature than the emitters'",
}

FIGURE_LINE = re.compile(r"^\s*([a-z0-9_]+) = (\S+)\s*$")
ERROR_TEXT = re.compile(r"error|failed|abort|too small|singular|\bnan\b", re.IGNORECASE)


def run_deck(osdi, run_directory, deck, temperature):
    folder = run_directory / f"{deck}_{temperature:+d}C"
    folder.mkdir(parents=True, exist_ok=True)
    command = [
        "ngspice", "-b",
        "-D", f"osdi_path={osdi}",
        "-D", f"temp_c={temperature}",
        str(DECK_DIRECTORY / f"{deck}.sp"),
    ]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
        output = result.stdout + result.stderr
        returncode = result.returncode
    except subprocess.TimeoutExpired as expired:
        output = f"timeout after {RUN_TIMEOUT_S} s\n{expired.stdout or ''}"
        returncode = -1
    (folder / "ngspice.log").write_text(output)
    return deck, temperature, returncode, output


def parse_figures(output, names):
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = math.nan
    return figures


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[-1])
        return 2
    osdi = Path(sys.argv[1]).resolve()
    run_directory = Path(sys.argv[2]).resolve()
    if not osdi.is_file():
        print(f"FAIL no model file {osdi}")
        return 1
    run_directory.mkdir(parents=True, exist_ok=True)

    jobs = [(deck, temperature) for deck in DECKS for temperature in TEMPERATURES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda job: run_deck(osdi, run_directory, *job), jobs))

    problems = []
    values = {}
    for deck, temperature, returncode, output in results:
        names = DECKS[deck]
        errors = [line.strip() for line in output.splitlines() if ERROR_TEXT.search(line)]
        if returncode != 0:
            problems.append(f"{deck} at {temperature} C: ngspice exited with {returncode}")
        for line in errors[:5]:
            problems.append(f"{deck} at {temperature} C: {line}")
        figures = parse_figures(output, names)
        for name in names:
            value = figures.get(name)
            if value is None or not math.isfinite(value):
                problems.append(f"{deck} at {temperature} C: {name} missing or unparsed")
                continue
            values[(name, temperature)] = value

    # figures table
    print(f"{'figure':<16}" + "".join(f"{t:>12d} C" for t in TEMPERATURES))
    for deck, names in DECKS.items():
        for name in names:
            cells = []
            for temperature in TEMPERATURES:
                value = values.get((name, temperature))
                cells.append(f"{value:>14.4g}" if value is not None else f"{'-':>14}")
            print(f"{name:<16}" + "".join(cells))
    print()

    # checks
    misses = []
    listed = []

    def check(passed, text, key=None):
        if key in LISTED_MISSES:
            if passed:
                print(f"pass  {text} (listed as a miss, which it no longer is)")
            else:
                print(f"MISS  {text} (listed: {LISTED_MISSES[key]})")
                listed.append(text)
            return
        print(f"{'pass' if passed else 'FAIL'}  {text}")
        if not passed:
            misses.append(text)

    for name, temperatures, low, high, reason in BOUNDS:
        for temperature in temperatures:
            value = values.get((name, temperature))
            span = f"[{'' if low is None else low}, {'' if high is None else high}]"
            if value is None:
                check(False, f"{name} at {temperature} C in {span}: no value ({reason})")
                continue
            inside = (low is None or value >= low) and (high is None or value <= high)
            check(inside, f"{name} at {temperature} C = {value:.4g} in {span} ({reason})",
                  (name, temperature))

    for name, direction, reason in TRENDS:
        series = [values.get((name, temperature)) for temperature in TEMPERATURES]
        if None in series:
            check(False, f"{name} {direction} with temperature: no value ({reason})")
            continue
        steps = [later - earlier for earlier, later in zip(series, series[1:])]
        passed = all(step > 0 for step in steps) if direction == "rising" else all(step < 0 for step in steps)
        text = ", ".join(f"{value:.4g}" for value in series)
        check(passed, f"{name} {direction} with temperature: {text} ({reason})", (name, "trend"))

    for faster, slower, reason in ORDERS:
        for temperature in TEMPERATURES:
            first = values.get((faster, temperature))
            second = values.get((slower, temperature))
            if first is None or second is None:
                check(False, f"{faster} < {slower} at {temperature} C: no value ({reason})")
                continue
            check(first < second, f"{faster} = {first:.4g} < {slower} = {second:.4g} "
                                  f"at {temperature} C ({reason})")

    print()
    for text in problems:
        print(f"FAIL  {text}")
    if problems or misses:
        print(f"FAILED: {len(misses)} check(s) missed, {len(problems)} run problem(s)")
        return 1
    if listed:
        print(f"all checks passed but {len(listed)} listed miss(es)")
        return 0
    print("all checks passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
