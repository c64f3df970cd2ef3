#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

RUN = re.compile(r"(?P<bench>\S+) (?P<corner>[^\s:=]+)(?P<at>(?: [^\s:=]+=[^\s:]+)*): (?P<rest>.*)")
FIGURES = re.compile(r"[A-Za-z_]\w*=[^,\s]+(?:, [A-Za-z_]\w*=[^,\s]+)*")
# signoff sim cuts a long list of figures short and counts the rest
TRUNCATED = re.compile(r"(?P<figures>.*) and \d+ more")
LOG_FIGURE = re.compile(r"([A-Za-z_]\w*) = (\S+)")


def run_folder(folders, bench, corner, settings):
    """The folder of one run, named by its corner and settings."""
    pairs = [pair.split("=", 1) for pair in settings.split()]
    for folder in folders:
        for candidate in sorted((Path(folder) / "spec" / bench).glob(f"{corner}*")):
            rest = candidate.name[len(corner):]
            if all(f"_{name}_{value}" in rest for name, value in pairs) and \
                    len(rest) == sum(len(name) + len(value) + 2 for name, value in pairs):
                return candidate
    return None


def folder_figures(folder):
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text().splitlines():
                match = LOG_FIGURE.fullmatch(line.strip().strip('"'))
                if match:
                    figures[match.group(1)] = match.group(2)
    return figures


def runs(lines, bench, folders):
    for line in lines:
        match = RUN.fullmatch(line.strip())
        if not match or match["bench"] != bench:
            continue
        corner, settings, rest = match["corner"], match["at"].strip(), match["rest"]
        truncated = TRUNCATED.fullmatch(rest)
        if truncated and FIGURES.fullmatch(truncated["figures"]):
            folder = run_folder(folders, bench, corner, settings)
            if folder is None:
                yield corner, settings, {}, "figures cut short and no run folder found (--runs)"
            else:
                yield corner, settings, folder_figures(folder), None
        elif FIGURES.fullmatch(rest):
            yield corner, settings, dict(pair.split("=", 1) for pair in rest.split(", ")), None
        else:
            yield corner, settings, {}, rest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="table.py",
                                     description="Tabulate the figures that signoff sim printed for one bench.")
    parser.add_argument("log")
    parser.add_argument("bench")
    parser.add_argument("figures", nargs="+")
    parser.add_argument("--count", type=int, help="the number of runs that the log must hold")
    parser.add_argument("--spread", action="store_true", help="add the greatest less the least of each figure")
    parser.add_argument("--runs", nargs="*", default=[], help="--out folders of the runs, for figures the log cut short")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.log, encoding="utf-8") as stream:
            found = list(runs(stream.read().splitlines(), arguments.bench, arguments.runs))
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
