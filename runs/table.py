#!/usr/bin/env python3
import argparse
import re
import sys

RUN = re.compile(r"(?P<bench>\S+) (?P<corner>[^\s:=]+)(?P<at>(?: [^\s:=]+=[^\s:]+)*): (?P<rest>.*)")
FIGURES = re.compile(r"[A-Za-z_]\w*=[^,\s]+(?:, [A-Za-z_]\w*=[^,\s]+)*")


def runs(lines, bench):
    for line in lines:
        match = RUN.fullmatch(line.strip())
        if not match or match["bench"] != bench:
            continue
        settings = match["at"].strip()
        rest = match["rest"]
        if FIGURES.fullmatch(rest):
            yield match["corner"], settings, dict(pair.split("=", 1) for pair in rest.split(", ")), None
        else:
            yield match["corner"], settings, {}, rest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="table.py",
                                     description="Tabulate the figures that signoff sim printed for one bench.")
    parser.add_argument("log")
    parser.add_argument("bench")
    parser.add_argument("figures", nargs="+")
    parser.add_argument("--count", type=int, help="the number of runs that the log must hold")
    parser.add_argument("--spread", action="store_true", help="add the greatest less the least of each figure")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.log, encoding="utf-8") as stream:
            found = list(runs(stream.read().splitlines(), arguments.bench))
    except OSError as error:
        print(f"table: {arguments.log}: {error.strerror}", file=sys.stderr)
        return 1
    if not found:
        print(f"table: {arguments.log}: no runs of {arguments.bench}", file=sys.stderr)
        return 1
    if arguments.count is not None and len(found) != arguments.count:
        print(f"table: {arguments.log}: {len(found)} runs of {arguments.bench}, expected {arguments.count}",
              file=sys.stderr)
        return 1

    print("| " + " | ".join(["corner", "settings"] + arguments.figures) + " |")
    print("|" + "---|" * (2 + len(arguments.figures)))
    failed = False
    for corner, settings, values, problem in found:
        cells = [corner, settings]
        if problem is not None:
            failed = True
            cells += [f"failed: {problem}"] + [""] * (len(arguments.figures) - 1)
        else:
            missing = [name for name in arguments.figures if name not in values]
            if missing:
                print(f"table: {arguments.bench} {corner}: no {', '.join(missing)}", file=sys.stderr)
                return 1
            cells += [values[name] for name in arguments.figures]
        print("| " + " | ".join(cells) + " |")

    if arguments.spread and not failed:
        spreads = []
        for name in arguments.figures:
            numbers = [float(values[name]) for _, _, values, _ in found]
            spreads.append(f"{max(numbers) - min(numbers):.6g}")
        print("| " + " | ".join(["spread", ""] + spreads) + " |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
