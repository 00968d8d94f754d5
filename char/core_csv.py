#!/usr/bin/env python3
"""Open-core table from the char runs"""
import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

COLUMNS = ("a_dc", "r_in_ohm", "r_out_ohm", "gm_ms", "rl_ohm", "r_unit_ohm", "cgs_ff", "cgd_ff", "cout_ff")
FLAGS = ("r_in_bound",)
BENCH = "char"
TYPICAL = "tt"
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
VARIABLE = re.compile(r"\$(\w+)")
NGSPICE_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class Refused(Exception):
    pass


def progress(text):
    print(f"core_csv: {text}", flush=True)


def expand(text, variables, origin):
    """Replace each $NAME of a path by its entry of [vars]."""
    def value(match):
        name = match.group(1)
        if name == "PDK_ROOT" and "PDK_ROOT" in os.environ:
            return os.environ["PDK_ROOT"]
        if name not in variables:
            raise Refused(f"{origin}: ${name} is not an entry of [vars] and not set with -D")
        return variables[name]
    return VARIABLE.sub(value, text)


def load(path, root):
    """Read one configuration file."""
    file = root / path
    try:
        with open(file, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise Refused(f"configuration {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise Refused(f"configuration {path} cannot be read: {error}") from None


def configuration(path, root, overrides):
    """Corner names in order, and the most samples of a row on the char bench."""
    top = load(path, root)
    variables = {}
    variables.update(top.get("vars", {}))
    variables.update(overrides)

    # follow the includes
    files, queue, seen = [], [(path, top)], set()
    while queue:
        name, data = queue.pop(0)
        if name in seen:
            raise Refused(f"configuration {name} is included twice")
        seen.add(name)
        files.append((name, data))
        included = data.get("include", [])
        if isinstance(included, str):
            included = [included]
        for entry in included:
            target = expand(entry, variables, name)
            queue.append((target, load(target, root)))

    # gather the corners and the rows
    corners, samples = [], 0
    for name, data in files:
        for corner in data.get("corner", []):
            if "name" not in corner:
                raise Refused(f"{name}: a corner has no name")
            if corner["name"] in corners:
                raise Refused(f"{name}: corner {corner['name']} appears twice")
            corners.append(corner["name"])
        for row in data.get("spec", []):
            if str(row.get("figure", "")).startswith(f"{BENCH}."):
                samples = max(samples, int(row.get("samples", 0)))
    if not corners:
        raise Refused(f"{path} and its includes name no corner")
    if samples and TYPICAL not in corners:
        raise Refused(f"{path}: rows have samples but no corner is named {TYPICAL}")
    return corners, samples


def read_run(folder):
    """The figures of one run.log, as text that parses, by name."""
    log = folder / "run.log"
    if not log.is_file():
        raise Refused(f"missing run: {log} does not exist")
    figures = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if NGSPICE_ERROR.match(line):
            raise Refused(f"{log}:{number}: ngspice reported an error: '{line.strip()}'")
        for name in COLUMNS + FLAGS:
            if not re.match(rf"^\s*{name}\b", line):
                continue
            match = re.match(rf"^\s*{name} = (\S+)\s*$", line)
            if not match:
                raise Refused(f"{log}:{number}: garbled line for {name}: '{line.strip()}'")
            text = match.group(1)
            if text.lower() in ("nan", "-nan", "+nan"):
                raise Refused(f"{log}:{number}: {name} is nan")
            if not NUMBER.match(text):
                raise Refused(f"{log}:{number}: {name} is not a number: '{text}'")
            value = float(text)
            if not math.isfinite(value):
                raise Refused(f"{log}:{number}: {name} is not finite: '{text}'")
            if name in figures:
                raise Refused(f"{log}:{number}: {name} is printed twice")
            figures[name] = value
    for name in COLUMNS + FLAGS:
        if name not in figures:
            raise Refused(f"{log}: missing figure {name}")
    if figures["r_in_bound"] not in (0.0, 1.0):
        raise Refused(f"{log}: r_in_bound must be 0 or 1, not {figures['r_in_bound']}")
    return figures


def table(corners, samples, runs):
    """Every expected run's figures, in the configuration's order."""
    names = corners + [f"{TYPICAL}_sample_{i}" for i in range(1, samples + 1)]
    if not runs.is_dir():
        raise Refused(f"missing runs: {runs} is not a folder")

    # refuse a folder that no corner or sample explains
    present = sorted(entry.name for entry in runs.iterdir() if entry.is_dir())
    extra = [name for name in present if name not in names]
    if extra:
        raise Refused(f"{runs} holds runs that the configuration does not name: {', '.join(extra)}")

    rows = []
    for name in names:
        folder = runs / name
        if not folder.is_dir():
            raise Refused(f"missing run: {folder} does not exist")
        rows.append((name, read_run(folder)))
    return rows


def spread(rows):
    """Least and greatest a = gm * r_out of some rows, and their spread about the middle."""
    gains = [(figures["gm_ms"] * 1e-3 * figures["r_out_ohm"], name) for name, figures in rows]
    low, high = min(gains), max(gains)
    middle = (high[0] + low[0]) / 2
    return (f"{low[0]:.4f} ({low[1]}) to {high[0]:.4f} ({high[1]}), "
            f"{(high[0] - low[0]) / 2 / middle * 100:.2f} % about the middle")


def write(rows, out, command):
    """Write the table, or nothing on a failure."""
    lines = [f"# generated by {command}; do not edit"]
    bounds = [name for name, figures in rows if figures["r_in_bound"] == 1.0]
    if bounds:
        which = "every row" if len(bounds) == len(rows) else ", ".join(bounds)
        lines.append(f"# r_in_ohm is a lower bound set by abstol, because the gate drew no current, at {which}")
    lines.append(",".join(("name",) + COLUMNS))
    for name, figures in rows:
        lines.append(",".join([name] + [repr(figures[column]) for column in COLUMNS]))

    # write beside the target and rename, so that a failure leaves no partial file
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = out.with_name(out.name + ".partial")
    scratch.write_text("\n".join(lines) + "\n")
    scratch.replace(out)


def main(argv):
    parser = argparse.ArgumentParser(description="write core.csv from the char runs")
    parser.add_argument("--config", required=True, help="signoff configuration of the char bench")
    parser.add_argument("-D", dest="defines", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--runs", required=True, help="folder of the char bench's runs")
    parser.add_argument("--out", required=True)
    parser.add_argument("--root", default=".", help="project root, for the configuration's paths")
    arguments = parser.parse_args(argv)
    command = " ".join(["char/core_csv.py", *argv])

    try:
        overrides = {}
        for define in arguments.defines:
            name, equals, value = define.partition("=")
            if not equals or not name:
                raise Refused(f"-D {define} is not NAME=VALUE")
            overrides[name] = value

        # read the configuration and every run
        root = Path(arguments.root)
        corners, samples = configuration(arguments.config, root, overrides)
        progress(f"{len(corners)} corners and {samples} samples in {arguments.config}")
        rows = table(corners, samples, Path(arguments.runs))
        progress(f"read {len(rows)} runs under {arguments.runs}")

        # report the spread of a = gm * r_out
        samples_only = [row for row in rows if row[0].startswith(f"{TYPICAL}_sample_")]
        corners_only = [row for row in rows if row not in samples_only]
        for label, group in (("corners", corners_only), ("samples", samples_only), ("rows", rows)):
            if group:
                progress(f"a = gm * r_out over the {len(group)} {label}: {spread(group)}")

        write(rows, Path(arguments.out), command)
        progress(f"wrote {arguments.out}")
    except Refused as error:
        progress(f"refused, nothing written: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
