#!/usr/bin/env python3
"""Extracted-core table"""
import argparse
import math
import re
import sys
from pathlib import Path

# bench, run log, figure, column heading, format
FIGURES = (
    ("loop_x", "command.log", "abeta", "T", "{:.4f}"),
    ("dc_x", "run.log", "gain_enh_db", "gain enhancement (dB)", "{:.2f}"),
    ("ac_x", "run.log", "gbw_ghz", "GBW (GHz)", "{:.3f}"),
)
VIEWS = ("schematic", "extracted")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
CORNER = re.compile(r"^\w+$")


class Refused(Exception):
    pass


def progress(text):
    print(f"xcore_table: {text}", file=sys.stderr, flush=True)


def read_figure(log, name):
    """The one value printed as 'name = number' in a run's log."""
    if not log.is_file():
        raise Refused(f"missing run: {log} does not exist")
    values = []
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if not re.match(rf"^\s*{name}\b", line):
            continue
        match = re.match(rf"^\s*{name} = (\S+)\s*$", line)
        if not match or not NUMBER.match(match.group(1)):
            raise Refused(f"{log}:{number}: garbled line for {name}: '{line.strip()}'")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise Refused(f"{log}:{number}: {name} is not finite")
        values.append(value)
    if len(values) != 1:
        raise Refused(f"{log}: {name} is printed {len(values)} times, not once")
    return values[0]


def read_runs(folder, corners):
    """Every figure of one signoff sim folder, by corner and bench."""
    spec = folder / "spec"
    if not spec.is_dir():
        raise Refused(f"missing runs: {spec} is not a folder")
    figures = {}
    for corner in corners:
        for bench, log, name, _, _ in FIGURES:
            run = spec / bench / corner
            if not run.is_dir():
                raise Refused(f"missing corner: {run} does not exist")
            figures[corner, bench] = read_figure(run / log, name)
    return figures


def corner_list(text):
    corners = text.split(",")
    bad = [corner for corner in corners if not CORNER.match(corner)]
    if bad:
        raise Refused(f"--corners {text}: '{bad[0]}' is not a corner name")
    if len(set(corners)) != len(corners):
        raise Refused(f"--corners {text} names a corner twice")
    return corners


def table(corners, runs):
    """The table in Markdown, schematic and extracted side by side."""
    headings = ["corner"] + [f"{heading}, {view}" for _, _, _, heading, _ in FIGURES for view in VIEWS]
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    for corner in corners:
        cells = [corner] + [form.format(runs[view][corner, bench]) for bench, _, _, _, form in FIGURES
                            for view in VIEWS]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="print T, gain enhancement and GBW of two signoff sim runs")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--schematic", required=True, help="signoff sim folder of the schematic run")
    parser.add_argument("--extracted", required=True, help="signoff sim folder of the extracted run")
    arguments = parser.parse_args(argv)

    try:
        corners = corner_list(arguments.corners)
        runs = {}
        for view in VIEWS:
            folder = Path(getattr(arguments, view))
            runs[view] = read_runs(folder, corners)
            progress(f"read {len(corners)} corners of {', '.join(bench for bench, *_ in FIGURES)} from {folder}")
    except Refused as error:
        progress(f"refused: {error}")
        return 1
    print(table(corners, runs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
